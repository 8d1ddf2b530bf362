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
