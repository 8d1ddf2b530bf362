"""What every bench of the characteriser shares: the table indices, the thresholds and
run-length rules, and the device under test (one cell's netlist at one corner).

Table indices (for 3.3 V thick-oxide cells; measured: rk_inv_1 at typ drives
200 fF with a ~1.8 ns delay and ~2.7 ns transition):
  input slew (20-80 %, ns): SLEWS
  load (pF) for drive 1:    LOADS, multiplied by the drive strength (the _N
                            suffix of the cell name, 1 if none).
The ramp at the input is linear from 0 to 100 % in slew / 0.6.
max_transition of inputs = the last slew index; max_capacitance of an output =
the largest load (interpolated along the table, at the largest input slew) at
which its output transition stays within max_transition, at most the last load.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner

SLEWS = (0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2)            # ns, 20-80 %
LOADS = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)        # pF, drive 1
SLEW_LO, SLEW_HI = 0.2, 0.8
SETTLE_TOL = 0.02
TSTEP_FRACTION = 1 / 250   # transient print step (and largest step) / run length: delays within 0.2 %,
                           # transitions within 0.15 % of a 4x finer step (rk_inv_1, typ, all 49 points)
# ... but the run length says nothing about how fast an output switches, and the truncation-error
# control that shortens the step on an edge ignores a charge below ngspice's default chgtol (1e-14 C,
# 3 fF at 3.3 V): a buffered output's edge on a light load after a slow ramp got one time point between
# its 20 and 80 % crossings (rk_buf_1, typ, 3.2 ns input, 1 fF: 0.127 ns for 0.0783 on a 1 ps step).
# The table benches solve with TABLE_OPTIONS: rk_buf_1, typ, its 49 points x 2 edges against one step
# 8 times finer throughout: 20-80 % times within 1.1 % (default options: up to 59 %), delays within
# 1.6 ps (25 ps), every edge on 6 time points or more (1), 1.86 CPU-s for the 49 points against 0.90.
TABLE_OPTIONS = ".option reltol=1e-3 chgtol=1e-18 trtol=0.5"
# ... and every output edge a table point measures must hold EDGE_POINTS time points between its 20 and
# 80 % crossings (ngspice counts them: edge_lines); a point with an edge that holds fewer runs again with
# a window of time points EDGE_WINDOW edges either side of that edge's middle, 1 / (EDGE_POINTS *
# EDGE_REFINE) of the edge apart (breakpoints of a source that drives nothing: ngspice solves at each),
# the rest of the run as before (measured on too few points an edge can be twice too long: rk_and2_1
# 0.160 for 0.0835 ns).  With the default options, rk_buf_1's point above with its windows: 0.07841 /
# 0.08189 ns rising / falling, delays -13.53 / 708.58 ps, against 0.07830 / 0.08184 ns and -13.45 /
# 708.61 ps on a 1 ps step throughout.
EDGE_POINTS = 6
EDGE_REFINE = 2
EDGE_WINDOW = 4
T0 = 0.1e-9          # s: first input edge starts here
RETRIES = 3          # a point that has not settled is run again with four times the settling time


class CharError(Exception):
    pass


def drive(name: str) -> int:
    """The drive strength: the _N suffix of the cell name, 1 if none."""
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


@dataclass(frozen=True, eq=False)
class Dut:
    """The cell under test: the netlist the benches include, its ports in order, their
    directions (I / O / B, from the schematic) and the corner."""
    name: str
    netlist: Path
    ports: list
    dirs: dict
    corner: Corner

    @property
    def V(self) -> float:
        return self.corner.vdd

    @property
    def inputs(self) -> list:
        return [p for p in self.ports if self.dirs.get(p) == "I"]

    @property
    def outputs(self) -> list:
        return [p for p in self.ports if self.dirs.get(p) == "O"]

    @property
    def drive(self) -> int:
        return drive(self.name)

    @property
    def loads(self) -> list:
        """pF: the table's load index of this cell (LOADS x drive)."""
        return [c * self.drive for c in LOADS]

    def nodes(self) -> dict:
        """Port -> node of a one-instance bench: vdd, 0, i_<pin> for an input, o_<pin> else."""
        return {p: ("vdd" if p == "VDD" else "0" if p == "VSS" else
                    f"i_{p.lower()}" if self.dirs[p] == "I" else f"o_{p.lower()}") for p in self.ports}


@dataclass(frozen=True)
class Window:
    """ns: time points `step` apart from `start` to `end` (a re-run point's output edge)."""
    start: float
    end: float
    step: float


def edge_lines(name: str, vo: str, V: float, rising: bool, td: float) -> list:
    """The meas lines of one output edge after td (ns) of the voltage vo: its 20-80 % time `name`
    (s) and n_<name>, the number of time points the run solved within it."""
    a, b = (SLEW_LO * V, SLEW_HI * V) if rising else (SLEW_HI * V, SLEW_LO * V)
    d = "rise" if rising else "fall"
    at = f"td={td:.6g}n {d}=1"
    return [f"meas tran {name} trig {vo} val={a:.6g} {at} targ {vo} val={b:.6g} {at}",
            f"meas tran a_{name} when {vo}={a:.6g} {at}", f"meas tran b_{name} when {vo}={b:.6g} {at}",
            f"let n_{name} = mean((time ge a_{name}) and (time le b_{name})) * length(time)"]


def edge_times(r: dict, edges: list) -> list:
    """[(20-80 % time ns, 50 % time ns, time points within)] of the output edges of a record;
    edges: [(transition field (of edge_lines), delay field, time (ns) the delay starts from)]."""
    return [(r[s] * 1e9, t + r[d] * 1e9, r[f"n_{s}"]) for s, d, t in edges]


def edge_fields(edges: list) -> list:
    """The record fields of edges (as edge_times) besides their delays: 20-80 % times and counts."""
    return [f for s, d, t in edges for f in (s, f"n_{s}")]


def unresolved(measured: list) -> list:
    """The measured edges [(s, t50, points)] with fewer than EDGE_POINTS time points."""
    return [e for e in measured if e[2] < EDGE_POINTS]


def windows_for(edges: list) -> list:
    """The windows of a point's next run around the edges [(s, t50, points)] it did not resolve."""
    return [Window(t - EDGE_WINDOW * s, t + EDGE_WINDOW * s, s / (EDGE_POINTS * EDGE_REFINE)) for s, t, _ in edges]


def breakpoints(windows: list, tend: float) -> list:
    """ns: the time points of the windows within (0, tend), sorted, none closer than 0.01 fs."""
    pts = set()
    for w in windows:
        n = max(1, round((w.end - w.start) / w.step))
        pts.update(round(w.start + k * (w.end - w.start) / n, 8) for k in range(n + 1))
    return sorted(t for t in pts if 0 < t < tend)


# the source whose breakpoints make a window's time points; it drives a resistor alone
BREAK_SOURCE = ("VBRK nbrk 0 pwl(0 0 1 0)", "RBRK nbrk 0 1meg")


def breakpoint_alter(windows, tend: float) -> str:
    """The alter line that gives BREAK_SOURCE the time points of `windows` (0 V throughout)."""
    pts = [0.0] + breakpoints(windows, tend) + [2 * tend]
    return "alter @VBRK[pwl] = [ " + " ".join(f"{t:.8g}n 0" for t in pts) + " ]"


@dataclass(frozen=True)
class Plan:
    """How a table point runs: its settle time (ns), its windows of fine time points and its largest
    time step (ns; None: TSTEP_FRACTION of the run)."""
    settle: float
    windows: tuple = ()
    step: float = None

    def largest_step(self, tend: float) -> float:
        return min(self.step or tend, tend * TSTEP_FRACTION)

    def next(self, settled: bool, measured: list) -> tuple:
        """(the plan of the point's next run, why) after a run whose output edges measured
        [(s, t50 ns, time points)]; (None, "") where that run is final.  A point that did not settle
        runs four times longer (and its windows, which moved with it, go); one with an unresolved
        edge gets a window around it."""
        if not settled:
            return Plan(self.settle * 4, (), self.step), "did not settle or measure"
        bad = unresolved(measured)
        if bad:
            s, t, n = min(bad)
            return Plan(self.settle, self.windows + tuple(windows_for(bad)), self.step), \
                f"has a {s:.4g} ns output edge at {t:.4g} ns solved on {n:.0f} time points"
        return None, ""


def settle_guess(slew: float, load: float, drv: int) -> float:
    """ns after an input edge before the other edge: generous first guess."""
    return 0.5 + 2 * slew / (SLEW_HI - SLEW_LO) + 5 * 25.0 * load / drv


def full_ramp(slew: float) -> float:
    """ns: 0 to 100 % of a linear edge whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def ramp(t50: float, slew: float, frm: int, to: int) -> list:
    """A linear edge whose 50 % point is at t50 (ns), 20-80 % time slew (ns)."""
    full = full_ramp(slew)
    return [(t50 - full / 2, frm), (t50 + full / 2, to)]


def empty_tables(kinds=("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                        "rise_energy", "fall_energy")) -> dict:
    """{kind: 7 x 7 table of None} over (slew index, load index)."""
    return {x: [[None] * len(LOADS) for _ in SLEWS] for x in kinds}


def caps(rise: list, fall: list = None) -> dict:
    """Pin capacitance from the charge samples of the pin's rising and falling edges (pF); one
    list for both where the bench has only one edge of the pin."""
    fall = rise if fall is None else fall
    return {"rise_capacitance": sum(rise) / len(rise), "fall_capacitance": sum(fall) / len(fall),
            "rise_capacitance_range": [min(rise), max(rise)], "fall_capacitance_range": [min(fall), max(fall)]}
