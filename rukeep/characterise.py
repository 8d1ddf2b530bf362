"""Characterise a cell with our own ngspice benches:  python -m rukeep.characterise CELL [CORNER ...]

What is measured (per cell and corner, on the extracted netlist
build/cells/<name>/pex/<name>.spice when it exists, else on the schematic one):

* Timing and energy arcs of combinational cells, found from cell.toml
  [function]: for every output and every input in the function's support, every
  assignment of the other inputs that makes the output depend on that input
  (the Boolean difference) is one arc, positive or negative unate by the sign of
  the difference.  A non-unate input (xor, mux select) gives several arcs, each
  unate under its side condition (`when` in the Liberty).
* One ngspice run per (input pin, corner) holds every arc of that pin: for each
  side assignment and each of the 7 x 7 (input slew, load) points an `alter`ed
  input ramp rises and falls once; `.meas` gives delay (50 % -> 50 %), output
  transition (20 % -> 80 %), the charge drawn from VDD in each half and the
  charge drawn from the input source.  A point whose output has not settled to
  within 2 % of its rail at the end of its half is run again with four times the
  settling time (up to three times); after that the cell fails with its name.
* Internal energy of an output transition = energy from VDD in that half, less
  C_load V^2 for a rising output (the energy that ends up in, or passes through,
  the load is the tool's switching power, 1/2 C V^2 per toggle), less the static
  (leakage) energy over the half.  Pin capacitance = charge from the input source
  during its edge / V (Miller charge included), averaged over the table.
* Leakage per input state: one `.op` of one cell instance per state, each with
  its own VDD source; power = sum of V*I over VDD and the input sources (gate
  and junction leakage through the inputs counted).  Latch states are first
  written by a transient, then held by `.nodeset`s from its final node voltages.

Table indices (for 3.3 V thick-oxide cells; measured: rk_inv_1 at typ drives
200 fF with a ~1.8 ns delay and ~2.7 ns transition):
  input slew (20-80 %, ns): SLEWS
  load (pF) for drive 1:    LOADS, multiplied by the drive strength (the _N
                            suffix of the cell name, 1 if none).
The ramp at the input is linear from 0 to 100 % in slew / 0.6.
max_transition of inputs = the last slew index; max_capacitance of an output =
the largest load (interpolated along the table, at the largest input slew) at
which its output transition stays within max_transition, at most the last load.

Results: build/cells/<name>/char/<corner>.json (written atomically).
"""
from __future__ import annotations

import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cores
from .expr import evaluate, parse_function, support, when_string
from .libread import bilinear
from .library import BUILD, CELLS_DIR, cell_info
from .simulate import OP_HELP, shunt_power, write_spiceinit

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "ihp-sg13g2"
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SLEWS = (0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2)            # ns, 20-80 %
LOADS = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)        # pF, drive 1
SLEW_LO, SLEW_HI = 0.2, 0.8
SETTLE_TOL = 0.02
LEAK_CHUNK = 16      # cell instances per leakage deck
MAX_DYNAMIC_STATES = 16   # a dynamic cell with more pin states: a fixed sample of them (seeded, reproducible)
CONFLICT_W = 1e-6    # W: a dynamic-cell pin state drawing more is a driven conflict, not leakage
TSTEP_FRACTION = 1 / 250   # transient print step (and largest step) / run length: delays within 0.2 %,
                           # transitions within 0.15 % of a 4x finer step (rk_inv_1, typ, all 49 points)
T0 = 0.1e-9          # s: first input edge starts here
RETRIES = 3
NGSPICE_TIMEOUT = 600


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str        # typ / slow / fast / hot
    model: str       # cornerMOShv.lib section
    vdd: float
    temp: float

    @property
    def lib_name(self) -> str:
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"{self.temp:g}".replace("-", "m")
        return f"rukeep_{self.name}_{v}V_{t}C"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 3.30, 25.0),
    "slow": Corner("slow", "mos_ss", 3.00, 125.0),
    "fast": Corner("fast", "mos_ff", 3.60, -40.0),
}
# leakage only, for reports/leakage.md
HOT = Corner("hot", "mos_tt", 3.30, 125.0)


# --------------------------------------------------------------------------- netlists
def subckt_ports(text: str, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise CharError(f"{name}: netlist has no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def pin_directions(text: str, name: str) -> dict:
    """Port -> I/O/B from xschem's *.PININFO line, in port order."""
    ports = subckt_ports(text, name)
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not m:
        raise CharError(f"{name}: netlist has no *.PININFO line")
    d = dict(t.split(":") for t in m.group(1).split())
    missing = [p for p in ports if p not in d]
    if missing:
        raise CharError(f"{name}: *.PININFO lacks {missing}")
    return {p: d[p] for p in ports}


def sim_netlist(name: str, out_dir: Path, netlist: Path) -> Path:
    """The netlist every characterisation run uses: the extracted one with its wire
    resistors shorted (rukeep.pex.lumped), or `netlist` itself when it is not the
    extracted one.  Every device and every extracted capacitance is kept; the
    resistors klayout-pex finds inside a cell are at most a few tens of ohms (rk_dfrbp_1:
    0.03 to 34 ohm) against kilo-ohm channels, so delays move by well under 1 %, while
    ngspice runs about 5 times quicker (rk_dfrbp_1 constraint deck: 10.6 s -> 2.2 s).
    tests/test_liberty.py re-simulates one arc per cell on the full RC netlist
    against the tables, which keeps this choice checked."""
    from .pex import lumped_path
    lp = lumped_path(name, out_dir)
    if netlist == Path(out_dir) / "pex" / f"{name}.spice" and lp.exists():
        return lp
    return netlist


def cell_netlist(name: str, out_dir: Path) -> tuple:
    """(netlist path, 'extracted' | 'schematic')."""
    pex = Path(out_dir) / "pex" / f"{name}.spice"
    if pex.exists():
        return pex, "extracted"
    sch = Path(out_dir) / f"{name}.spice"
    if not sch.exists():
        raise CharError(f"{name}: no netlist ({pex} nor {sch})")
    return sch, "schematic"


def drive(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


# --------------------------------------------------------------------------- arcs
def find_arcs(name: str, functions: dict, inputs: list) -> list:
    """[{input, output, sense, side}] for every sensitising side assignment."""
    arcs = []
    for out, text in functions.items():
        try:
            tree = parse_function(text)
        except ValueError as e:
            raise CharError(f"{name}: function of {out} ({text!r}): {e}") from e
        sup = support(tree)
        unknown = sup - set(inputs)
        if unknown:
            raise CharError(f"{name}: function of {out} uses {sorted(unknown)}, not input pins")
        for pin in inputs:
            if pin not in sup:
                continue
            others = [p for p in inputs if p != pin and p in sup]
            for combo in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combo))
                f0 = evaluate(tree, {**side, pin: 0})
                f1 = evaluate(tree, {**side, pin: 1})
                if f0 != f1:
                    arcs.append({"input": pin, "output": out, "side": side,
                                 "sense": "positive_unate" if f1 else "negative_unate"})
    return arcs


# --------------------------------------------------------------------------- ngspice
def _fmt(x: float) -> str:
    return f"{x:.6g}"


def run_ngspice(deck: str, work: Path, label: str) -> str:
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    (work / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    for attempt in range(3):     # a run killed by a signal from outside (not a failure of the deck) is run again
        try:
            p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True,
                               text=True, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise CharError(f"{label}: ngspice timed out after {NGSPICE_TIMEOUT} s ({work})")
        if p.returncode >= 0:
            break
    (work / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "fatal" in (p.stdout + p.stderr).lower():
        tail = (p.stderr or p.stdout).strip()[-600:]
        raise CharError(f"{label}: ngspice failed ({p.returncode}): {tail} ({work})")
    return p.stdout + "\n" + p.stderr


def _records(out: str) -> list:
    """Lines 'R k=v k=v ...' -> dicts (a value that failed to measure is None)."""
    recs = []
    for line in out.splitlines():
        if not line.startswith("R "):
            continue
        d = {}
        for tok in line[2:].split():
            k, _, v = tok.partition("=")
            if k == "key":
                d[k] = v
                continue
            try:
                d[k] = float(v)
            except ValueError:
                d[k] = v if v else None
        recs.append(d)
    return recs


def _header(title: str, corner: Corner, models: str = "hv") -> str:
    lib = "cornerMOShv.lib" if models == "hv" else "cornerMOSlv.lib"
    return (f"* {title}\n.lib {lib} {corner.model}\n.temp {_fmt(corner.temp)}\n"
            f".option reltol=1e-3\n")


# --------------------------------------------------------------------------- timing
def _settle_guess(slew: float, load: float, drv: int) -> float:
    """ns after an input edge before the other edge: generous first guess."""
    return 0.5 + 2 * slew / (SLEW_HI - SLEW_LO) + 5 * 25.0 * load / drv


def timing_deck(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, pin: str,
                points: list) -> str:
    """points: [(key, side, outputs[(out, sense)], slew ns, load pF, settle ns)]."""
    V = corner.vdd
    node = {p: ("vdd" if p == "VDD" else "0" if p == "VSS" else
                f"i_{p.lower()}" if dirs[p] == "I" else f"o_{p.lower()}") for p in ports}
    lines = [_header(f"rukeep timing {name} {corner.name} pin {pin}", corner),
             f".include {netlist}", f"VDD vdd 0 {_fmt(V)}"]
    for p in ports:
        if dirs.get(p) == "I":
            lines.append(f"VIN_{p} {node[p]} 0 " + ("pwl(0 0 1 0)" if p == pin else "0"))
    outs = [p for p in ports if dirs.get(p) == "O"]
    for o in outs:
        lines.append(f"CL_{o} {node[o]} 0 1f")
    lines.append("XDUT " + " ".join(node[p] for p in ports) + f" {name}")
    lines.append(".control")
    vi = f"v({node[pin]})"
    for key, side, souts, slew, load, settle in points:
        full = slew / (SLEW_HI - SLEW_LO)
        t0 = T0 * 1e9
        t1 = t0 + full + settle
        tend = t1 + full + settle
        for p in ports:
            if dirs.get(p) == "I" and p != pin:
                lines.append(f"alter VIN_{p} dc = {_fmt(V * side.get(p, 0))}")
        lines.append(f"alter @VIN_{pin}[pwl] = [ 0 0 {_fmt(t0)}n 0 {_fmt(t0 + full)}n {_fmt(V)} "
                     f"{_fmt(t1)}n {_fmt(V)} {_fmt(t1 + full)}n 0 ]")
        for o in outs:
            lines.append(f"alter CL_{o} = {_fmt(load)}p")
        lines.append(f"tran {_fmt(tend * TSTEP_FRACTION)}n {_fmt(tend)}n")
        rec = [f"R key={key} t1={_fmt(t1 * 1e-9)} tend={_fmt(tend * 1e-9)}"]
        m = []
        m.append(f"meas tran qv1 integ i(VDD) from=0 to={_fmt(t1)}n")
        m.append(f"meas tran qv2 integ i(VDD) from={_fmt(t1)}n to={_fmt(tend)}n")
        m.append(f"meas tran qi1 integ i(VIN_{pin}) from=0 to={_fmt(t1)}n")
        m.append(f"meas tran qi2 integ i(VIN_{pin}) from={_fmt(t1)}n to={_fmt(tend)}n")
        rec.append("qv1=$&qv1 qv2=$&qv2 qi1=$&qi1 qi2=$&qi2")
        for k, (o, sense) in enumerate(souts):
            vo = f"v({node[o]})"
            d1, d2 = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            for h, (td, idir, odir) in enumerate(((t0, "rise", d1), (t1, "fall", d2)), 1):
                lo, hi = SLEW_LO * V, SLEW_HI * V
                a, b = (lo, hi) if odir == "rise" else (hi, lo)
                m.append(f"meas tran d{h}_{k} trig {vi} val={_fmt(V / 2)} td={_fmt(td)}n {idir}=1 "
                         f"targ {vo} val={_fmt(V / 2)} td={_fmt(td)}n {odir}=1")
                m.append(f"meas tran s{h}_{k} trig {vo} val={_fmt(a)} td={_fmt(td)}n {odir}=1 "
                         f"targ {vo} val={_fmt(b)} td={_fmt(td)}n {odir}=1")
            m.append(f"meas tran vo1_{k} find {vo} at={_fmt(t1)}n")
            m.append(f"meas tran vo2_{k} find {vo} at={_fmt(tend - 0.001)}n")
            rec.append(f"d1_{k}=$&d1_{k} d2_{k}=$&d2_{k} s1_{k}=$&s1_{k} s2_{k}=$&s2_{k} "
                       f"vo1_{k}=$&vo1_{k} vo2_{k}=$&vo2_{k}")
        lines += m
        lines.append('echo "' + " ".join(rec) + '"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _point_ok(r: dict, souts: list, V: float) -> bool:
    if r is None:
        return False
    for k, (o, sense) in enumerate(souts):
        for f in ("d1", "d2", "s1", "s2", "vo1", "vo2"):
            if not isinstance(r.get(f"{f}_{k}"), float):
                return False
        hi1 = sense == "positive_unate"
        v1, v2 = r[f"vo1_{k}"], r[f"vo2_{k}"]
        if abs(v1 - (V if hi1 else 0)) > SETTLE_TOL * V or abs(v2 - (0 if hi1 else V)) > SETTLE_TOL * V:
            return False
    for f in ("qv1", "qv2", "qi1", "qi2"):
        if not isinstance(r.get(f), float):
            return False
    return True


def characterise_pin(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, pin: str,
                     groups: list, work: Path, leak: dict) -> list:
    """groups: [(side, [(out, sense)])] for this pin; leak: {state tuple: W}.
    Returns per group a dict of 7x7 tables per output and the pin capacitance samples."""
    inputs = [p for p in ports if dirs.get(p) == "I"]

    def static(side, v):
        return leak[tuple(side.get(p, 0) if p != pin else v for p in inputs)]

    V = corner.vdd
    drv = drive(name)
    loads = [c * drv for c in LOADS]
    todo = {}
    for g, (side, souts) in enumerate(groups):
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(loads):
                todo[f"{g}_{i}_{j}"] = (g, i, j, s, c, _settle_guess(s, c, drv))
    done = {}
    for attempt in range(RETRIES + 1):
        pts = [(k, groups[g][0], groups[g][1], s, c, st) for k, (g, i, j, s, c, st) in todo.items()]
        deck = timing_deck(name, netlist, ports, dirs, corner, pin, pts)
        out = run_ngspice(deck, work / f"{pin}_{attempt}", f"{name} {corner.name} pin {pin}")
        recs = {r["key"]: r for r in _records(out)}
        again = {}
        for k, t in todo.items():
            r = recs.get(k)
            if _point_ok(r, groups[t[0]][1], V):
                done[k] = r
            else:
                again[k] = t[:5] + (t[5] * 4,)
        todo = again
        if not todo:
            break
    if todo:
        k = sorted(todo)[0]
        g, i, j = todo[k][:3]
        raise CharError(f"{name}: {corner.name}: arc {pin} -> {groups[g][1]} side {groups[g][0]} did not "
                        f"settle or measure at slew {SLEWS[i]} ns, load {loads[j]} pF "
                        f"after {RETRIES} retries ({work})")
    res = []
    for g, (side, souts) in enumerate(groups):
        tabs = {}
        caps_r, caps_f = [], []
        for k, (o, sense) in enumerate(souts):
            t = {x: [[None] * 7 for _ in range(7)] for x in
                 ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}
            for i in range(7):
                for j in range(7):
                    r = done[f"{g}_{i}_{j}"]
                    c = loads[j] * 1e-12
                    t1, tend = r["t1"], r["tend"]
                    # static energy: trapezoid of the settled supply currents at both ends of each half
                    # static energy from the DC leakage of the states before and after the edge
                    p0, p1 = static(side, 0), static(side, 1)
                    e1 = -V * r["qv1"] - (p0 * T0 + p1 * (t1 - T0))
                    e2 = -V * r["qv2"] - p0 * (tend - t1)
                    if sense == "positive_unate":     # output rises in half 1, falls in half 2
                        rise = (r[f"d1_{k}"], r[f"s1_{k}"], e1 - c * V * V)
                        fall = (r[f"d2_{k}"], r[f"s2_{k}"], e2)
                    else:
                        fall = (r[f"d1_{k}"], r[f"s1_{k}"], e1)
                        rise = (r[f"d2_{k}"], r[f"s2_{k}"], e2 - c * V * V)
                    t["cell_rise"][i][j] = rise[0] * 1e9
                    t["rise_transition"][i][j] = rise[1] * 1e9
                    t["rise_energy"][i][j] = rise[2] * 1e12      # pJ
                    t["cell_fall"][i][j] = fall[0] * 1e9
                    t["fall_transition"][i][j] = fall[1] * 1e9
                    t["fall_energy"][i][j] = fall[2] * 1e12
            tabs[o] = {"sense": sense, **t}
        for i in range(7):
            for j in range(7):
                r = done[f"{g}_{i}_{j}"]
                caps_r.append(-r["qi1"] / V * 1e12)      # pF, charge into the pin on its rising edge
                caps_f.append(r["qi2"] / V * 1e12)
        res.append({"side": side, "outputs": tabs, "cap_rise": caps_r, "cap_fall": caps_f})
    return res


def resimulate(name: str, out_dir: Path, corner: Corner, pin: str, output: str, side: dict, sense: str,
               slew: float, load: float, work: Path, netlist: Path = None) -> dict:
    """One arc at one (slew ns, load pF) point, by the same bench as the tables:
    {cell_rise, cell_fall, rise_transition, fall_transition} in ns.  On the full
    extracted RC netlist unless `netlist` is given (the tables use sim_netlist)."""
    netlist = netlist or cell_netlist(name, out_dir)[0]
    sch = (Path(out_dir) / f"{name}.spice").read_text()
    dirs = pin_directions(sch, name)
    ports = subckt_ports(netlist.read_text(), name)
    settle = _settle_guess(slew, load, drive(name))   # as the table bench: the run length sets the step
    for attempt in range(RETRIES + 1):
        deck = timing_deck(name, netlist, ports, dirs, corner, pin,
                           [("p", side, [(output, sense)], slew, load, settle)])
        recs = _records(run_ngspice(deck, Path(work) / f"re_{attempt}", f"{name} {corner.name} {pin}"))
        r = recs[0] if recs else None
        if _point_ok(r, [(output, sense)], corner.vdd):
            first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            return {f"cell_{first}": r["d1_0"] * 1e9, f"{first}_transition": r["s1_0"] * 1e9,
                    f"cell_{second}": r["d2_0"] * 1e9, f"{second}_transition": r["s2_0"] * 1e9}
        settle *= 4
    raise CharError(f"{name}: {corner.name}: arc {pin} -> {output} did not settle at slew {slew}, load {load}")


# --------------------------------------------------------------------------- latches
# ns: 5 x 5 constraint tables (setup, hold, recovery, removal) over the whole slew range.  A 7 x 7
# sweep at typ of rk_lbit, rk_dlhq_1, rk_lgcp_1 and rk_dfrbp_1 shows a kink near 0.35-0.8 ns clock
# slew; these five indices interpolate all 7 x 7 points within 20.6 ps, the 3 x 3 (0.06, 0.35, 1.6)
# used before within 359 ps (extrapolated to 3.2 ns) and 77 ps inside its range.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[3], SLEWS[4], SLEWS[5], SLEWS[6])
PULSE_SLEW = SLEWS[1]       # ns: the edges of a minimum-pulse-width bench (the Liberty value is a scalar)
CONSTRAINT_RANGE = (-2.5, 2.5)                      # ns: bisection window of setup / hold times
CONSTRAINT_STEPS = 10
CONSTRAINT_RES = (CONSTRAINT_RANGE[1] - CONSTRAINT_RANGE[0]) / 2 ** CONSTRAINT_STEPS   # 4.9 ps
STAGE_WINDOW = 0.3125                               # ns: +- around a predicted time (2^6 steps)
PUSHOUT = 0.10      # a constraint passes while clock->Q (latch: D->Q) is at most 10 % later than
                    # with the constraint far met (10 % of the larger of that delay and the same
                    # arc's at the fastest constrained-pin slew), and the output ends at the right level
GLITCH = 0.10       # ... and an output that must hold its level moves by less than 10 % of VDD


def seq_deck(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, points: list,
             title: str) -> str:
    """points: [(key, {pin: [(t ns, level 0/1)]}, load pF (or {output: pF}), tend ns, [meas lines],
    [record fields], optional largest time step ns)].  Every input pin gets a PWL source; every
    output the load."""
    V = corner.vdd
    node = {p: ("vdd" if p == "VDD" else "0" if p == "VSS" else
                f"i_{p.lower()}" if dirs[p] == "I" else f"o_{p.lower()}") for p in ports}
    lines = [_header(title, corner), f".include {netlist}", f"VDD vdd 0 {_fmt(V)}"]
    ins = [p for p in ports if dirs.get(p) == "I"]
    outs = [p for p in ports if dirs.get(p) == "O"]
    lines += [f"VIN_{p} {node[p]} 0 pwl(0 0 1 0)" for p in ins]
    lines += [f"CL_{o} {node[o]} 0 1f" for o in outs]
    lines.append("XDUT " + " ".join(node[p] for p in ports) + f" {name}")
    lines.append(".control")
    for key, waves, load, tend, meas, fields, *step in points:
        for p in ins:
            w = waves.get(p, [(0, 0)])
            lines.append(f"alter @VIN_{p}[pwl] = [ " + " ".join(f"{_fmt(t)}n {_fmt(V * v)}" for t, v in w) + " ]")
        for o in outs:
            lines.append(f"alter CL_{o} = {_fmt(load[o] if isinstance(load, dict) else load)}p")
        tstep = step[0] if step else tend * TSTEP_FRACTION
        lines.append(f"tran {_fmt(tstep)}n {_fmt(tend)}n")
        lines += [m.format(**{f"v_{p}": f"v({node[p]})" for p in ports if p not in ("VDD", "VSS")},
                           **{"i_" + p: f"i(VIN_{p})" for p in ins}) for m in meas]
        lines.append(f'echo "R key={key} ' + " ".join(f"{f}=$&{f}" for f in fields) + '"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# a sequential bench's points go to this many decks run side by side: 4 on 8 cores; on fewer
# cores one deck (rk_dfrbp_1 typ on one core: 271 CPU-s in 4 decks, 246 in one; same figures)
SEQ_PARTS = max(1, min(4, cores() // 2))


def run_seq_points(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, points: list,
                   title: str, work: Path, label: str) -> list:
    """The records of seq_deck points, split over SEQ_PARTS decks that run in parallel:
    the points are independent transients, and a flip-flop's setup / hold search would
    otherwise be the last job of the build, on one core per corner."""
    n = max(1, -(-len(points) // SEQ_PARTS))
    parts = [points[k:k + n] for k in range(0, len(points), n)]

    def one(k):
        deck = seq_deck(name, netlist, ports, dirs, corner, parts[k], title)
        return _records(run_ngspice(deck, Path(work) / f"part{k}", label))

    with ThreadPoolExecutor(max_workers=len(parts)) as ex:
        return [r for recs in ex.map(one, range(len(parts))) for r in recs]


def _ramp(t50: float, slew: float, frm: int, to: int) -> list:
    """A linear edge whose 50 % point is at t50 (ns), 20-80 % time slew (ns)."""
    full = slew / (SLEW_HI - SLEW_LO)
    return [(t50 - full / 2, frm), (t50 + full / 2, to)]


def seq_spec(name: str, info: dict, inputs: list, outputs: list) -> dict:
    """What the sequential benches need, from cell.toml [latch] / [ff]:
    clock (the enable pin of a latch, the clock pin of a flip-flop) and its
    active level, data pin, clear / preset pins and the level that asserts
    them, and every output's function of the inputs and IQ / IQN."""
    kind = info["kind"]
    st = info.get(kind) or {}
    ck = st.get("enable" if kind == "latch" else "clocked_on")
    dn = st.get("data_in" if kind == "latch" else "next_state")
    if not ck or not dn:
        raise CharError(f"{name}: kind {kind} needs [{kind}] {'enable' if kind == 'latch' else 'clocked_on'} "
                        f"and {'data_in' if kind == 'latch' else 'next_state'} in cell.toml")

    def pin_of(expr, what):
        e = expr.replace(" ", "")
        p = e.lstrip("!")
        if p not in inputs or e.count("!") > 1:
            raise CharError(f"{name}: [{kind}] {what} {expr!r} must be an input pin or its inverse "
                            f"(the benches drive it as one pin)")
        return p, 0 if e.startswith("!") else 1

    clk, act = pin_of(ck, "clock/enable")
    d, dact = pin_of(dn, "data")
    if dact != 1:
        raise CharError(f"{name}: [{kind}] inverted data is not supported by the benches")
    ctl = {}
    for k in ("clear", "preset"):
        if st.get(k):
            ctl[k] = pin_of(st[k], k)
    functions = dict(info["function"])
    if st.get("out"):
        functions.setdefault(st["out"], "IQ")
    if st.get("out_n"):
        functions.setdefault(st["out_n"], "IQN")
    for o in outputs:
        if o not in functions:
            raise CharError(f"{name}: output {o} has no function in cell.toml")
    trees = {o: parse_function(functions[o]) for o in outputs}
    q = next((o for o in outputs if functions[o].strip() == "IQ"), None)
    qn = next((o for o in outputs if functions[o].strip() == "IQN"), None)
    idle = {p: 1 - a for p, a in ctl.values()}          # clear / preset inactive
    others = {p: 0 for p in inputs if p not in (clk, d) and p not in idle}
    return {"kind": kind, "clk": clk, "act": act, "d": d, "ctl": ctl, "idle": {**idle, **others},
            "functions": functions, "trees": trees, "q": q, "qn": qn}


def _prep(sp: dict, old: int) -> dict:
    """Waveforms that store `old` by 2.1 ns and leave the clock inactive (latch: transparent
    then closed; flip-flop: one capture edge)."""
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    if sp["kind"] == "latch":
        w_clk = [(0, act), (1.0, act), (1.05, 1 - act)]
    else:
        w_clk = [(0, 1 - act), (1.0, 1 - act), (1.05, act), (2.0, act), (2.05, 1 - act)]
    return {clk: w_clk, d: [(0, old)], **{p: [(0, v)] for p, v in sp["idle"].items()}}


def _expect(sp: dict, o: str, vec: dict, iq: int) -> int:
    return int(evaluate(sp["trees"][o], {**vec, "IQ": iq, "IQN": 1 - iq}))


def _edge_step(slew: float, load: float, drv: int) -> float:
    """ns: the largest time step of a sequential table bench at (slew, load): the one the
    combinational bench takes for the same point (TSTEP_FRACTION of its run), so that a clock
    edge's output is resolved as finely as a gate's, whatever prelude the bench needs (a step of
    TSTEP_FRACTION of the whole sequential run left rk_dfrbp_1's 70 ps fast-corner transitions
    12-19 % long)."""
    full = slew / (SLEW_HI - SLEW_LO)
    return (T0 * 1e9 + 2 * (full + _settle_guess(slew, load, drv))) * TSTEP_FRACTION


def _settle_points(name, netlist, ports, dirs, corner, work, label, todo, make, fields, check, describe):
    """Run the points of a sequential bench with the settle-and-retry rule: todo {key: first
    settle time ns}; make(key, settle) -> (waves, load, tend, meas, extra, largest step ns);
    check(key, record, extra) -> the point settled where it should.  A point that fails is run
    again with four times the settle time, up to RETRIES times; then the cell fails, naming
    describe(key).  Returns {key: (record, extra)}."""
    done = {}
    for attempt in range(RETRIES + 1):
        pts, extra = [], {}
        for key, st in todo.items():
            waves, load, tend, meas, ex, step = make(key, st)
            extra[key] = ex
            pts.append(("_".join(map(str, key)), waves, load, tend, meas, fields, step))
        recs = {r["key"]: r for r in run_seq_points(
            name, netlist, ports, dirs, corner, pts, f"rukeep {name} {label}",
            work / f"{label.replace(' ', '_').replace('>', '')}_{attempt}", f"{name} {corner.name} {label}")}
        again = {}
        for key, st in todo.items():
            r = recs.get("_".join(map(str, key)))
            if r is not None and all(isinstance(r.get(f), float) for f in fields) and check(key, r, extra[key]):
                done[key] = (r, extra[key])
            else:
                again[key] = st * 4
        todo = again
        if not todo:
            return done
    raise CharError(f"{name}: {corner.name}: {label} did not settle or measure at {describe(sorted(todo)[0])} "
                    f"after {RETRIES} retries ({work})")


def _table_points(name, netlist, ports, dirs, corner, work, label, make, fields, check, swept=None):
    """Run make(slew, load, settle) -> (waves, tend, meas, extra) over the 7 x 7
    grid with the settle-and-retry rule; returns {(i, j): (record, extra)}.  swept: the one
    output whose load the grid sweeps, the others at the first load index (default: all)."""
    drv = drive(name)
    loads = [c * drv for c in LOADS]

    def point(key, st):
        i, j = key
        waves, tend, meas, ex = make(SLEWS[i], loads[j], st)
        load = loads[j] if swept is None else {o: loads[j] if o == swept else loads[0]
                                               for o in ports if dirs.get(o) == "O"}
        return waves, load, tend, meas, ex, _edge_step(SLEWS[i], loads[j], drv)

    todo = {(i, j): _settle_guess(s, c, drv) + 1.0 for i, s in enumerate(SLEWS) for j, c in enumerate(loads)}
    return _settle_points(name, netlist, ports, dirs, corner, work, label, todo, point, fields,
                          lambda key, r, ex: check(r),
                          lambda key: f"slew {SLEWS[key[0]]} ns, load {loads[key[1]]} pF")


def _caps(rise: list, fall: list = None) -> dict:
    """Pin capacitance from the charge samples of the pin's rising and falling edges (pF); one
    list for both where the bench has only one edge of the pin."""
    fall = rise if fall is None else fall
    return {"rise_capacitance": sum(rise) / len(rise), "fall_capacitance": sum(fall) / len(fall),
            "rise_capacitance_range": [min(rise), max(rise)], "fall_capacitance_range": [min(fall), max(fall)]}


def clock_pin_energy(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, sp: dict,
                     work: Path, p_mean: float) -> dict:
    """Internal energy (pJ) of the clock / enable pin's edges that change no output, per input
    slew index: {"rise": [..], "fall": [..]} (the Liberty's input-pin internal_power).  The data
    pin holds the stored value (a flip-flop clocked with D = Q, a latch opened and closed with
    D = Q, the clock gate clocked with GATE = 0), mean over the stored values that move no output;
    energy from VDD from
    just before the edge until just before the next one (or the end), less the mean leakage over
    that time."""
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    V = corner.vdd
    drv = drive(name)
    load = LOADS[2] * drv
    outputs = [p for p in ports if dirs.get(p) == "O"]

    def level(o, c, v):
        return _expect(sp, o, {**sp["idle"], clk: c, d: v}, v)

    # stored values at which neither clock level moves an output (the clock gate: GATE = 0 only)
    values = [v for v in (0, 1) if all(level(o, act, v) == level(o, 1 - act, v) for o in outputs)]
    if not values:
        raise CharError(f"{name}: every stored value lets a {clk} edge move an output: no pin energy bench")

    def make(i, v, st):
        s = SLEWS[i]
        full = s / (SLEW_HI - SLEW_LO)
        t0 = 3.0 + full / 2                  # after _prep's store (it ends by 2.3 ns)
        t1 = t0 + full + st
        tend = t1 + full / 2 + st
        w = _prep(sp, v)
        w[d] = [(0, v)]
        w[clk] = w[clk] + _ramp(t0, s, 1 - act, act) + _ramp(t1, s, act, 1 - act)
        a, b = t0 - full / 2 - 0.05, t1 - full / 2 - 0.05
        meas = [f"meas tran qa integ i(VDD) from={_fmt(a)}n to={_fmt(b)}n",
                f"meas tran qb integ i(VDD) from={_fmt(b)}n to={_fmt(tend)}n",
                f"meas tran ca integ {{i_{clk}}} from={_fmt(a)}n to={_fmt(b)}n",
                f"meas tran cb integ {{i_{clk}}} from={_fmt(b)}n to={_fmt(tend)}n"]
        want = {}
        for k, o in enumerate(outputs):
            meas += [f"meas tran va_{k} find {{v_{o}}} at={_fmt(b - 0.01)}n",
                     f"meas tran vb_{k} find {{v_{o}}} at={_fmt(tend - 0.001)}n"]
            want[k] = (level(o, act, v), level(o, 1 - act, v))
        return w, tend, meas, (b - a, tend - b, want)

    fields = ["qa", "qb", "ca", "cb"] + [f"{x}_{k}" for k in range(len(outputs)) for x in ("va", "vb")]

    def point(key, st):
        w, tend, meas, ex = make(key[0], key[1], st)
        return w, load, tend, meas, ex, _edge_step(SLEWS[key[0]], load, drv)

    def unmoved(key, r, ex):          # no output left its level at either edge
        return all(abs(r[f"va_{k}"] - V * wa) <= SETTLE_TOL * V and abs(r[f"vb_{k}"] - V * wb) <= SETTLE_TOL * V
                   for k, (wa, wb) in ex[2].items())

    todo = {(i, v): _settle_guess(SLEWS[i], load, drv) + 1.0 for i in range(len(SLEWS)) for v in values}
    done = _settle_points(name, netlist, ports, dirs, corner, work, f"{clk} pin energy", todo, point, fields,
                          unmoved, lambda key: f"slew {SLEWS[key[0]]} ns with {d} = stored {key[1]} "
                                               f"(or an output moved)")
    to_act, from_act = [], []
    c_rise, c_fall = [], []          # pF: charge into the pin on its rising edge, out on its falling one
    for i in range(len(SLEWS)):
        ea, eb = [], []
        for v in values:
            r, (wa, wb, _) = done[(i, v)]
            ea.append((-V * r["qa"] - p_mean * wa * 1e-9) * 1e12)
            eb.append((-V * r["qb"] - p_mean * wb * 1e-9) * 1e12)
            up, down = (r["ca"], r["cb"]) if act else (r["cb"], r["ca"])
            c_rise.append(-up / V * 1e12)
            c_fall.append(down / V * 1e12)
        to_act.append(sum(ea) / len(ea))
        from_act.append(sum(eb) / len(eb))
    energy = {"rise": to_act, "fall": from_act} if act else {"rise": from_act, "fall": to_act}
    return energy, _caps(c_rise, c_fall)


def bisect_windows(wins: dict, whole: dict, run_round, res: float = None) -> dict:
    """Bisection of many keys at once: key -> (fails, passes) bracket of width <= res.
    wins: key -> (lo, hi), the window to start from; whole: key -> (lo, hi), the whole window,
    whose lower end is taken to fail and upper end to pass.  run_round({key: tau}) -> {key:
    passes}, one call per round for every key still open.  A start window's end that no run
    moved away from is not known to bound the time (every run passed, or every run failed): the
    search then goes on from there to the whole window's end, so a poor start window costs runs,
    never accuracy."""
    res = CONSTRAINT_RES if res is None else res
    br = {k: list(w) for k, w in wins.items()}
    known = {k: [w[0] == whole[k][0], w[1] == whole[k][1]] for k, w in wins.items()}
    while True:
        todo = {}
        for k, (f_, p_) in br.items():
            if p_ - f_ > res * 1.001:
                todo[k] = (f_ + p_) / 2
            elif not known[k][0]:                      # every run passed: look below
                br[k], known[k][0] = [whole[k][0], p_], True
                todo[k] = (whole[k][0] + p_) / 2
            elif not known[k][1]:                      # every run failed: look above
                br[k], known[k][1] = [f_, whole[k][1]], True
                todo[k] = (f_ + whole[k][1]) / 2
        if not todo:
            return br
        for k, ok in run_round(todo).items():
            br[k][1 if ok else 0] = todo[k]
            known[k][1 if ok else 0] = True


def seq_timing(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, info: dict,
               work: Path, leak: dict) -> dict:
    """Arcs and constraints of a latch or flip-flop (cell.toml [latch] / [ff]):
      * data -> out while a latch is transparent (combinational, 7 x 7);
      * the clock's opening / capture edge -> IQ and IQN outputs (rising_edge /
        falling_edge, 7 x 7 over clock slew x load: the output rises with data 1,
        then falls with data 0);
      * outputs that are functions of inputs and IQ (a clock gate's CLK & IQ):
        their input arcs with the data pin holding IQ at the needed value;
      * clear / preset -> IQ and IQN outputs (timing_type clear / preset, 7 x 7);
      * setup and hold of data to the closing (latch) / capture (flip-flop) edge,
        5 x 5 over data slew x clock slew, by bisection: the shortest time at
        which the cell still stores the new value (setup) / keeps the old one
        (hold) at the end of the run;
      * recovery / removal of a flip-flop's clear / preset to the capture edge (5 x 5)
        and minimum pulse widths of the clock / enable and of clear / preset (scalar),
        by the same bisection."""
    V = corner.vdd
    inputs = [p for p in ports if dirs.get(p) == "I"]
    outputs = [p for p in ports if dirs.get(p) == "O"]
    sp = seq_spec(name, info, inputs, outputs)
    clk, act, d, q, qn = sp["clk"], sp["act"], sp["d"], sp["q"], sp["qn"]
    direct = [o for o in (q, qn) if o]
    res = {"arcs": [], "constraints": {}, "pins": {}}
    edge = "rise" if act else "fall"
    lo, hi = SLEW_LO * V, SLEW_HI * V
    p_mean = sum(leak.values()) / len(leak)
    # the clock / enable pin's own energy (edges that change no output): the Liberty charges it on
    # every edge of the pin, so an output arc of that pin carries only the energy beyond it
    pin_e, clk_caps = clock_pin_energy(name, netlist, ports, dirs, corner, sp, work / "pin_energy", p_mean)
    res["pin_power"] = {clk: pin_e}

    # data -> out while a latch is transparent
    if sp["kind"] == "latch" and direct:
        side = {clk: act, **sp["idle"]}
        groups = [(side, [(o, "positive_unate" if o == q else "negative_unate") for o in direct])]
        tabs = characterise_pin(name, netlist, ports, dirs, corner, d, groups, work / "d_q", leak)
        for o, t in tabs[0]["outputs"].items():
            res["arcs"].append({"input": d, "output": o, "side": side, "n_sides": 1,
                                "timing_type": "combinational", **t})
        res["pins"][d] = _caps(tabs[0]["cap_rise"], tabs[0]["cap_fall"])

    # outputs that are functions of inputs and IQ: arcs with data holding IQ
    for o in outputs:
        if o in direct:
            continue
        for a in find_arcs(name, {o: sp["functions"][o]}, inputs + ["IQ"]):
            if a["input"] in ("IQ", d) or "IQN" in support(sp["trees"][o]):
                continue
            side = {k: v for k, v in a["side"].items() if k != "IQ"}
            side[d] = a["side"].get("IQ", 1)
            side = {**sp["idle"], **side}
            tabs = characterise_pin(name, netlist, ports, dirs, corner, a["input"], [(side, [(o, a["sense"])])],
                                    work / f"{a['input']}_{o}", leak)
            for oo, t in tabs[0]["outputs"].items():
                if a["input"] == clk:     # the output rises on the clock's rising edge if positive unate
                    up, dn = ("rise", "fall") if t["sense"] == "positive_unate" else ("fall", "rise")
                    for i in range(len(SLEWS)):
                        t["rise_energy"][i] = [e - pin_e[up][i] for e in t["rise_energy"][i]]
                        t["fall_energy"][i] = [e - pin_e[dn][i] for e in t["fall_energy"][i]]
                res["arcs"].append({"input": a["input"], "output": oo, "side": side, "n_sides": 1,
                                    "timing_type": "combinational", **t})
            res["pins"][a["input"]] = _caps(tabs[0]["cap_rise"], tabs[0]["cap_fall"])

    # clock edge -> IQ / IQN outputs
    if direct:
        def make(s, c, st):
            full = s / (SLEW_HI - SLEW_LO)
            pre = _prep(sp, 0)
            t0 = 2.3 + st + full / 2        # after the stored value has settled
            ta = t0 + full / 2 + st
            t1 = ta + 2.0 + full / 2
            tend = t1 + full / 2 + st
            w = dict(pre)
            w[clk] = pre[clk] + _ramp(t0, s, 1 - act, act) + [(ta, act), (ta + 0.05, 1 - act)] + _ramp(t1, s, 1 - act, act)
            w[d] = [(0, 0), (2.2, 0), (2.25, 1), (ta + 1.0, 1), (ta + 1.05, 0)]
            meas = []
            for k, o in enumerate(direct):
                r1, r2 = ("rise", "fall") if o == q else ("fall", "rise")
                for h, (t, r) in enumerate(((t0, r1), (t1, r2)), 1):
                    a_, b_ = (lo, hi) if r == "rise" else (hi, lo)
                    meas += [f"meas tran d{h}_{k} trig {{v_{clk}}} val={_fmt(V / 2)} td={_fmt(t - full)}n {edge}=1 "
                             f"targ {{v_{o}}} val={_fmt(V / 2)} td={_fmt(t - full)}n {r}=1",
                             f"meas tran s{h}_{k} trig {{v_{o}}} val={_fmt(a_)} td={_fmt(t - full)}n {r}=1 "
                             f"targ {{v_{o}}} val={_fmt(b_)} td={_fmt(t - full)}n {r}=1"]
                meas += [f"meas tran vo1_{k} find {{v_{o}}} at={_fmt(ta)}n",
                         f"meas tran vo2_{k} find {{v_{o}}} at={_fmt(tend - 0.001)}n"]
            meas += [f"meas tran qv1 integ i(VDD) from={_fmt(t0 - full)}n to={_fmt(ta)}n",
                     f"meas tran qv2 integ i(VDD) from={_fmt(t1 - full)}n to={_fmt(tend)}n"]
            return w, tend, meas, (ta - (t0 - full), tend - (t1 - full))

        fields = [f"{x}_{k}" for k in range(len(direct)) for x in ("d1", "s1", "d2", "s2", "vo1", "vo2")] + ["qv1", "qv2"]

        def check(r):
            for k, o in enumerate(direct):
                v1, v2 = (V, 0) if o == q else (0, V)
                if abs(r[f"vo1_{k}"] - v1) > SETTLE_TOL * V or abs(r[f"vo2_{k}"] - v2) > SETTLE_TOL * V:
                    return False
            return True

        # Each output's tables come from a grid that sweeps its own load with the other output at
        # the first load index (each output has its own driver: its delay does not depend on the
        # other's load).  Energy: the first output's arc carries the whole edge (less the clock
        # pin's own energy and the C V^2 of every rising output at its bench load); another
        # output's arc carries what its own load adds beyond the first load index, so that the
        # arcs of any pair of loads add up to the edge's energy.
        c0 = LOADS[0] * drive(name)
        for k, o in enumerate(direct):
            done = _table_points(name, netlist, ports, dirs, corner, work, f"{clk} to {o}", make, fields, check,
                                 swept=o if len(direct) > 1 else None)
            t = {x: [[None] * 7 for _ in range(7)] for x in
                 ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}
            hr, hf = ("1", "2") if o == q else ("2", "1")      # the halves in which o rises / falls
            e = {}
            for (i, j), (r, w12) in done.items():
                e[(i, j)] = {h: (-V * r[f"qv{h}"] - p_mean * w12[int(h) - 1] * 1e-9) * 1e12 for h in ("1", "2")}
            for (i, j), (r, _) in done.items():
                cf = LOADS[j] * drive(name)             # pF: cf * V^2 in pJ, as the energies
                t["cell_rise"][i][j] = r[f"d{hr}_{k}"] * 1e9
                t["rise_transition"][i][j] = r[f"s{hr}_{k}"] * 1e9
                t["cell_fall"][i][j] = r[f"d{hf}_{k}"] * 1e9
                t["fall_transition"][i][j] = r[f"s{hf}_{k}"] * 1e9
                if k == 0:
                    pe = pin_e[edge][i]                  # both halves are active clock edges
                    t["rise_energy"][i][j] = e[(i, j)][hr] - pe - cf * V * V
                    t["fall_energy"][i][j] = e[(i, j)][hf] - pe - (len(direct) - 1) * c0 * V * V
                else:
                    t["rise_energy"][i][j] = e[(i, j)][hr] - e[(i, 0)][hr] - (cf - c0) * V * V
                    t["fall_energy"][i][j] = e[(i, j)][hf] - e[(i, 0)][hf]
            res["arcs"].append({"input": clk, "output": o, "side": {}, "n_sides": 1, "sense": "non_unate",
                                "timing_type": "rising_edge" if act else "falling_edge", **t})

    # clear / preset -> IQ / IQN outputs
    for kind_, (cp, ca) in sp["ctl"].items():
        if not direct:
            break
        old, new = (1, 0) if kind_ == "clear" else (0, 1)
        cedge = "rise" if ca else "fall"

        def make(s, c, st, cp=cp, ca=ca, old=old, cedge=cedge):
            full = s / (SLEW_HI - SLEW_LO)
            w = _prep(sp, old)
            t0 = 2.3 + st + full / 2        # after the stored value has settled
            tend = t0 + full / 2 + st
            w[cp] = [(0, 1 - ca)] + _ramp(t0, s, 1 - ca, ca)
            meas = []
            for k, o in enumerate(direct):
                r = "rise" if (new if o == q else 1 - new) else "fall"
                a_, b_ = (lo, hi) if r == "rise" else (hi, lo)
                meas += [f"meas tran d_{k} trig {{v_{cp}}} val={_fmt(V / 2)} td={_fmt(t0 - full)}n {cedge}=1 "
                         f"targ {{v_{o}}} val={_fmt(V / 2)} td={_fmt(t0 - full)}n {r}=1",
                         f"meas tran s_{k} trig {{v_{o}}} val={_fmt(a_)} td={_fmt(t0 - full)}n {r}=1 "
                         f"targ {{v_{o}}} val={_fmt(b_)} td={_fmt(t0 - full)}n {r}=1",
                         f"meas tran v_{k} find {{v_{o}}} at={_fmt(tend - 0.001)}n"]
            meas.append(f"meas tran qc integ {{i_{cp}}} from={_fmt(t0 - full / 2 - 0.05)}n to={_fmt(t0 + full / 2 + 0.05)}n")
            return w, tend, meas, None

        fields = [f"{x}_{k}" for k in range(len(direct)) for x in ("d", "s", "v")] + ["qc"]

        def check(r, new=new):
            return all(abs(r[f"v_{k}"] - V * (new if o == q else 1 - new)) < SETTLE_TOL * V
                       for k, o in enumerate(direct))

        done = _table_points(name, netlist, ports, dirs, corner, work, f"{cp} to out", make, fields, check)
        for k, o in enumerate(direct):
            up = (new if o == q else 1 - new) == 1
            t = {x: [[None] * 7 for _ in range(7)] for x in
                 (("cell_rise", "rise_transition") if up else ("cell_fall", "fall_transition"))}
            for (i, j), (r, _) in done.items():
                t["cell_rise" if up else "cell_fall"][i][j] = r[f"d_{k}"] * 1e9
                t["rise_transition" if up else "fall_transition"][i][j] = r[f"s_{k}"] * 1e9
            # typed by what the output does, as the kit types them: an output forced to 0 is a
            # `clear` arc, one forced to 1 a `preset` arc (rk_dfrbp_1: RESET_B -> Q clear,
            # RESET_B -> Q_N preset); the sense by the asserting edge
            res["arcs"].append({"input": cp, "output": o, "side": {}, "n_sides": 1,
                                "sense": "positive_unate" if (ca == 1) == up else "negative_unate",
                                "timing_type": "preset" if up else "clear", **t})
        res["pins"][cp] = _caps([abs(r["qc"]) / V * 1e12 for r, _ in done.values()])

    # setup and hold of data to the closing / capture edge
    obs = next((o for o in outputs if _expect(sp, o, {**sp["idle"], clk: 1 - act if sp["kind"] == "latch" else act, d: 0}, 0)
                != _expect(sp, o, {**sp["idle"], clk: 1 - act if sp["kind"] == "latch" else act, d: 0}, 1)), None)
    if obs is None:
        raise CharError(f"{name}: no output shows the stored value after the closing edge")
    load = LOADS[2] * drive(name)
    # the timing_type edge: a latch's closing edge, a flip-flop's capture edge
    ctype = ("falling" if act else "rising") if sp["kind"] == "latch" else ("rising" if act else "falling")
    # Every constraint is a bisection on a time tau in CONSTRAINT_RANGE, [fails, passes],
    # all keys of one iteration in one deck, after one reference run of every key at the
    # passing end.  key -> bench(key, tau):
    #  setup / hold of data (dv = the data value after its edge), over data slew a x
    #    clock slew b;
    #  recovery / removal of an asynchronous clear / preset of a flip-flop: it is released
    #    tau before (recovery: the edge captures the new data) / after (removal: the edge is
    #    still ignored) the capture edge, over its slew a x clock slew b (CONSTRAINT_SLEWS);
    #  min_pulse_width: the shortest pulse (tau = its width, 50 % to 50 %, at the second
    #    slew index) of the clock's active level (a flip-flop: also the inactive one, in
    #    which the master follows the data) and of clear / preset that still does its job.
    # Pass criterion (PUSHOUT, GLITCH): where the observed output switches (clock->Q, or a
    # transparent latch's D->Q), it must switch no more than PUSHOUT later after its event
    # than in the reference run; where it must hold, it may move by less than GLITCH * VDD;
    # always it ends at the wanted level.  Pulse widths: the wanted level at the end.
    lo_hi = {}
    nc = len(CONSTRAINT_SLEWS)
    for a in range(nc):
        for b in range(nc):
            for kind_ in ("setup", "hold"):
                for dv in (1, 0):
                    lo_hi[(kind_, dv, a, b)] = list(CONSTRAINT_RANGE)     # [fails, passes]
            if sp["kind"] == "ff":
                for kind_ in ("recovery", "removal"):
                    for cname in sp["ctl"]:
                        lo_hi[(kind_, cname, a, b)] = list(CONSTRAINT_RANGE)
    pulses = [(clk, act)] + ([(clk, 1 - act)] if sp["kind"] == "ff" else []) + list(sp["ctl"].values())
    # a clock / enable pulse stores new data: once writing 1 and once writing 0 (the width is the
    # worse of the two); clear / preset have one job (dv unused)
    pulse_keys = [("pulse", pin_, lvl, dv) for pin_, lvl in pulses
                  for dv in ((1, 0) if pin_ == clk else (1,))]
    for key in pulse_keys:        # narrower than one ramp (20-80 % slew / 0.6) the pulse has no shape
        lo_hi[key] = [PULSE_SLEW / (SLEW_HI - SLEW_LO), CONSTRAINT_RANGE[1]]
    tc = 6.5          # the clock edge: after the 2.3 ns prelude plus the widest window and ramp
    tend = tc + 5.5
    t_quiet = 2.6     # the prelude's stored value has settled
    sw = PULSE_SLEW
    latch = sp["kind"] == "latch"
    close = 1 - act if latch else act       # the clock level after the closing / capture edge

    def ob(d_, clk_, iq):
        return _expect(sp, obs, {**sp["idle"], clk: clk_, d: d_}, iq)

    def mode(levels: list, events: list):
        """levels: the wanted obs level before the first event and after each event (in
        time order of the reference run), events their 50 % times: ("moves", t of the
        event that switches obs) or ("stays", None)."""
        for k, t in enumerate(events):
            if levels[k + 1] != levels[k]:
                return "moves", t
        return "stays", None

    def bench(key, tau):
        """(waves, wanted level of obs at the end, mode, time of the switching event)."""
        kind_ = key[0]
        if kind_ in ("setup", "hold"):
            _, dv, a, b = key
            sd, se = CONSTRAINT_SLEWS[a], CONSTRAINT_SLEWS[b]
            if kind_ == "setup":           # stored 1-dv, data to dv tau before the edge: captures dv
                w = _prep(sp, 1 - dv)
                td = tc - tau
                w[d] = [(0, 1 - dv)] + _ramp(td, sd, 1 - dv, dv)
                iq0 = 1 - dv
                lv = [ob(1 - dv, act if latch else 1 - act, iq0), ob(dv, act if latch else 1 - act, dv if latch else iq0),
                      ob(dv, close, dv)]
                m, te = mode(lv, [td, tc])
            else:                          # stored dv, data 1-dv at the edge, to dv tau after it: captures 1-dv
                w = _prep(sp, dv)
                td = tc + tau
                w[d] = ([(0, 1 - dv)] if latch else [(0, dv), (2.2, dv), (2.25, 1 - dv)]) + _ramp(td, sd, 1 - dv, dv)
                iq0 = 1 - dv if latch else dv
                lv = [ob(1 - dv, act if latch else 1 - act, iq0), ob(1 - dv, close, 1 - dv), ob(dv, close, 1 - dv)]
                m, te = mode(lv, [tc, td])
            w[clk] = ([(0, act)] + _ramp(tc, se, act, 1 - act)) if latch else (w[clk] + _ramp(tc, se, 1 - act, act))
            return w, lv[-1], m, te
        if kind_ in ("recovery", "removal"):
            _, cname, a, b = key
            cp, ca = sp["ctl"][cname]
            forced = 0 if cname == "clear" else 1
            sc, se = CONSTRAINT_SLEWS[a], CONSTRAINT_SLEWS[b]
            w = _prep(sp, forced)
            w[d] = [(0, 1 - forced)]                     # new data; the asserted control holds IQ
            w[cp] = [(0, ca)] + _ramp(tc - tau if kind_ == "recovery" else tc + tau, sc, ca, 1 - ca)
            w[clk] = w[clk] + _ramp(tc, se, 1 - act, act)
            iq = 1 - forced if kind_ == "recovery" else forced
            lv = [ob(1 - forced, 1 - act, forced), ob(1 - forced, act, iq)]
            m, te = mode(lv, [tc])
            return w, lv[-1], m, te
        # a pulse of width tau at level lvl, writing dv; judged like a constraint: the output that
        # shows the new value switches no more than PUSHOUT later after its edge than with a wide
        # pulse (a pulse that only just writes gives a clock->Q far beyond the Liberty's)
        _, pin_, lvl, dv = key
        if pin_ == clk and lvl == act:                   # store new data: a latch opens, a flip-flop captures
            w = _prep(sp, 1 - dv)
            w[d] = [(0, 1 - dv), (2.2, 1 - dv), (2.25, dv)]
            w[clk] = w[clk] + _ramp(tc, sw, 1 - act, act) + _ramp(tc + tau, sw, act, 1 - act)
            lv = [ob(dv, 1 - act, 1 - dv), ob(dv, act, dv), ob(dv, 1 - act, dv)]
        elif pin_ == clk:                                # flip-flop: master follows data in the other level
            w = _prep(sp, 1 - dv)
            w[d] = [(0, 1 - dv), (3.5, 1 - dv), (3.55, dv)]
            w[clk] = w[clk] + [(3.0, 1 - act), (3.05, act)] + _ramp(tc, sw, act, 1 - act) \
                + _ramp(tc + tau, sw, 1 - act, act)
            lv = [ob(dv, act, 1 - dv), ob(dv, 1 - act, 1 - dv), ob(dv, act, dv)]
        else:                                            # clear / preset
            forced = 0 if next(k for k, v in sp["ctl"].items() if v[0] == pin_) == "clear" else 1
            w = _prep(sp, 1 - forced)
            w[pin_] = [(0, 1 - lvl)] + _ramp(tc, sw, 1 - lvl, lvl) + _ramp(tc + tau, sw, lvl, 1 - lvl)
            lv = [ob(1 - forced, 1 - act, 1 - forced), ob(1 - forced, 1 - act, forced),
                  ob(1 - forced, 1 - act, forced)]
        m, te = mode(lv, [tc, tc + tau])
        return w, lv[-1], m, te

    def run_points(taus: dict, label: str) -> dict:
        """key -> (passes at the wanted end level, delay event -> obs 50 % or None, worst
        excursion from the wanted level / VDD) for the keys' taus, one deck set."""
        pts, info_ = [], {}
        for key, tau in taus.items():
            w, want, m, te = bench(key, tau)
            info_[key] = (want, m, te)
            meas = [f"meas tran vq find {{v_{obs}}} at={_fmt(tend - 0.001)}n",
                    f"meas tran tq when {{v_{obs}}}={_fmt(V / 2)} td={_fmt(t_quiet)}n cross=LAST",
                    f"meas tran vlo min {{v_{obs}}} from={_fmt(t_quiet)}n to={_fmt(tend)}n",
                    f"meas tran vhi max {{v_{obs}}} from={_fmt(t_quiet)}n to={_fmt(tend)}n"]
            fields = ["vq", "tq", "vlo", "vhi"] if m == "moves" else ["vq", "vlo", "vhi"]
            pts.append(("{}_{}_{}_{}".format(*key), w, load, tend, meas, fields))
        recs = {r["key"]: r for r in run_seq_points(name, netlist, ports, dirs, corner, pts,
                                                    f"rukeep {name} constraints", work / f"constraint_{label}",
                                                    f"{name} {corner.name} constraints")}
        out = {}
        for key in taus:
            want, m, te = info_[key]
            r = recs.get("{}_{}_{}_{}".format(*key))
            if r is None or not isinstance(r.get("vq"), float):
                raise CharError(f"{name}: {corner.name}: {key[0]} run gave no result ({work})")
            ok = abs(r["vq"] - V * want) < GLITCH * V
            dl = (r["tq"] * 1e9 - te) if m == "moves" and isinstance(r.get("tq"), float) else None
            exc = max(abs(r["vlo"] - V * want), abs(r["vhi"] - V * want)) / V \
                if isinstance(r.get("vlo"), float) and isinstance(r.get("vhi"), float) else 1.0
            out[key] = (ok, m, dl, exc)
        return out

    ref = run_points({k: v[1] for k, v in lo_hi.items()}, "ref")
    ref_delay = {}
    for key, (ok, m, dl, exc) in ref.items():
        if not ok or (m == "moves" and dl is None) or (m == "stays" and exc >= GLITCH):
            raise CharError(f"{name}: {corner.name}: {key[0]} {key[1:]} fails even at tau = {lo_hi[key][1]} ns "
                            f"(ends right: {ok}, delay {dl}, excursion {exc:.3f} VDD) ({work})")
        ref_delay[key] = dl

    def pushout_scale(key) -> float:
        """The delay that PUSHOUT is a fraction of: this point's reference delay, or the same
        arc's at the fastest constrained-pin slew (index a = 0) when that is larger.  A slow
        ramp can put the output's 50 % point at or before the input's (rk_lbit, fast, data
        3.2 ns: D->Q -0.025 ns), where 10 % of the point's own delay allows no push-out at all."""
        base = ref_delay[key]
        if key[0] in ("setup", "hold", "recovery", "removal"):
            k0 = ref_delay.get((key[0], key[1], 0, key[3]))
            if k0 is not None:
                return max(abs(base), abs(k0))
        return abs(base)

    def passes(key, r) -> bool:
        ok, m, dl, exc = r
        if not ok:
            return False
        if m == "moves":
            return dl is not None and dl - ref_delay[key] <= PUSHOUT * pushout_scale(key)
        if m == "stays":
            return exc < GLITCH
        return True

    # The search, in three stages over each table (every stage a bisection to CONSTRAINT_RES):
    #  0. the table's four corners (and the pulse widths) over the whole window;
    #  1. the middle row / column points, in a window of +-STAGE_WINDOW around the bilinear
    #     interpolation of the corners;
    #  2. the rest, likewise around the interpolation of the 3 x 3 points found by then.
    # A window end that the bisection never moved away from is not known to bound the time: the
    # search goes on from there to the end of the whole window, so every time is found as by a
    # bisection of the whole window, within one step; the narrower windows save a quarter of the
    # runs (a 7 x 7 sweep of the four sequential cells: interpolation errors 0.23 ns from the
    # corners, 0.16 ns from the 3 x 3 points).
    window = {k: tuple(v) for k, v in lo_hi.items()}           # the whole window of each key

    def search(wins: dict, label: str):
        rounds = itertools.count()

        def run_round(todo: dict) -> dict:
            rs = run_points(todo, f"{label}_{next(rounds)}")
            return {k: passes(k, rs[k]) for k in todo}

        lo_hi.update(bisect_windows(wins, window, run_round))

    def table_keys(stage: int) -> list:
        ends, mid = (0, nc - 1), (0, nc // 2, nc - 1)
        out = []
        for k in lo_hi:
            if k[0] == "pulse":
                continue
            a, b = k[2], k[3]
            st = 0 if a in ends and b in ends else 1 if a in mid and b in mid else 2
            if st == stage:
                out.append(k)
        return out

    def predicted(k, rows: tuple) -> float:
        """Bilinear interpolation at key k's slews of the times found on the index rows `rows`."""
        xs = [CONSTRAINT_SLEWS[i] for i in rows]
        tab = [[lo_hi[k[:2] + (i, j)][1] for j in rows] for i in rows]
        return bilinear((xs, xs, tab), CONSTRAINT_SLEWS[k[2]], CONSTRAINT_SLEWS[k[3]])

    def snapped(k, centre: float) -> tuple:
        lo, hi = window[k]
        a = max(lo, min(hi - 2 * STAGE_WINDOW, centre - STAGE_WINDOW))
        return (a, min(hi, a + 2 * STAGE_WINDOW))

    search({k: w for k, w in window.items() if k[0] == "pulse" or k in table_keys(0)}, "s0")
    search({k: snapped(k, predicted(k, (0, nc - 1))) for k in table_keys(1)}, "s1")
    search({k: snapped(k, predicted(k, (0, nc // 2, nc - 1))) for k in table_keys(2)}, "s2")
    for key, (f_, p_) in lo_hi.items():
        lo = PULSE_SLEW / (SLEW_HI - SLEW_LO) if key[0] == "pulse" else CONSTRAINT_RANGE[0]
        if p_ >= CONSTRAINT_RANGE[1] - 1e-9 or (key[0] != "pulse" and f_ <= lo + 1e-9):
            raise CharError(f"{name}: {corner.name}: {key[0]} {key[1:]} time outside {lo, CONSTRAINT_RANGE[1]} ns")
    for kind_ in ("setup", "hold"):
        res["constraints"][kind_] = {
            "timing_type": f"{kind_}_{ctype}", "related_pin": clk, "pin": d,
            "rise_constraint": [[lo_hi[(kind_, 1, a, b)][1] for b in range(nc)] for a in range(nc)],
            "fall_constraint": [[lo_hi[(kind_, 0, a, b)][1] for b in range(nc)] for a in range(nc)]}
    if sp["kind"] == "ff":
        for cname, (cp, ca) in sp["ctl"].items():
            for kind_ in ("recovery", "removal"):
                # the release of the control is its edge to the inactive level
                edge_ = "rise_constraint" if ca == 0 else "fall_constraint"
                res["constraints"][f"{kind_}_{cname}"] = {
                    "timing_type": f"{kind_}_{ctype}", "related_pin": clk, "pin": cp,
                    edge_: [[lo_hi[(kind_, cname, a, b)][1] for b in range(nc)] for a in range(nc)]}
    res["min_pulse_width"] = {}
    res["min_pulse_width_by_data"] = {}
    for key in pulse_keys:
        _, pin_, lvl, dv = key
        side = "high" if lvl else "low"
        res["min_pulse_width_by_data"].setdefault(pin_, {}).setdefault(side, {})[str(dv)] = lo_hi[key][1]
        mpw = res["min_pulse_width"].setdefault(pin_, {})
        mpw[side] = max(mpw.get(side, 0.0), lo_hi[key][1])       # the worst over data values
    # the clock / enable pin's capacitance from its own bench: both edges, every slew index
    res["pins"][clk] = clk_caps
    return res


# --------------------------------------------------------------------------- leakage
def leakage_deck(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
                 states: list, corner: Corner, models: str = "hv", nodesets: list = None,
                 shunt: bool = False) -> str:
    """One instance per state; states: [{pin: 0/1}] over `inputs`.  shunt: with
    simulate.OP_HELP (a shunt on every node), and the operating point written to
    op.raw so that the shunts' power can be taken off."""
    vdd, vss = supplies
    V = corner.vdd
    lines = [_header(title, corner, models)] + ([OP_HELP] if shunt else []) + [f".include {netlist}"]
    for k, st in enumerate(states):
        node = {}
        for p in ports:
            if p == vdd:
                node[p] = f"vdd{k}"
            elif p == vss:
                node[p] = "0"
            elif p in inputs:
                node[p] = f"i{k}_{p.lower()}"
            else:
                node[p] = f"o{k}_{p.lower()}"
        lines.append(f"VDD{k} vdd{k} 0 {_fmt(V)}")
        for p in inputs:
            lines.append(f"VI{k}_{p} {node[p]} 0 {_fmt(V * st[p])}")
        lines.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {subckt}")
        if nodesets and nodesets[k]:
            lines.append(".nodeset " + " ".join(f"v({n})={_fmt(v)}" for n, v in sorted(nodesets[k].items())))
    lines += [".control", "op"] + (["set filetype=ascii", "write op.raw"] if shunt else [])
    for k, st in enumerate(states):
        terms = [f"{_fmt(V)}*i(VDD{k})"] + [f"{_fmt(V * st[p])}*i(VI{k}_{p})" for p in inputs if st[p]]
        lines.append(f"let p{k} = -({' + '.join(terms)})")
        lines.append(f'echo "R key={k} p=$&p{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
            states: list, corner: Corner, work: Path, models: str = "hv", nodesets: list = None) -> list:
    """Leakage power (W) per state.  Small decks keep the DC solve quick; states held by
    .nodeset get a deck each (several kept / bistable instances at once can fail to
    solve where each alone converges).  A deck whose solve fails is run again state by
    state with a shunt on every node (simulate.OP_HELP), whose power is taken off:
    nodes that float but for leakage (a dynamic cell's inner stack nodes at -40 C) can
    stop the plain solve (rk_add2_cfar, fast, one state in 16)."""
    if not states:
        return []
    chunk = 1 if nodesets else LEAK_CHUNK

    def renumbered(ns, first):     # the deck numbers its instances from 0
        return [{re.sub(rf"^(x|o|i){k + first}([._])", rf"\g<1>{k}\2", n): v for n, v in d.items()}
                for k, d in enumerate(ns)] if ns else None

    def solve(first, n, where, shunt=False):
        sl = slice(first, first + n)
        ns = renumbered(nodesets[sl], first) if nodesets else None
        deck = leakage_deck(title, netlist, subckt, ports, supplies, inputs, states[sl], corner, models, ns, shunt)
        out = run_ngspice(deck, where, title)
        if "source stepping failed" in out.lower():
            return None
        recs = {int(r["key"]): r.get("p") for r in _records(out) if "p" in r}
        vals = []
        for k in range(n):
            v = recs.get(k)
            if not isinstance(v, float):
                raise CharError(f"{title}: no leakage result for state {states[first + k]} ({where})")
            vals.append(v)
        if shunt:
            vals[0] -= shunt_power(where / "op.raw")
        return vals

    vals = []
    for c0 in range(0, len(states), chunk):
        n = min(chunk, len(states) - c0)
        got = solve(c0, n, Path(work) / f"chunk{c0 // chunk}")
        if got is None:
            got = []
            for k in range(c0, c0 + n):
                one = solve(k, 1, Path(work) / f"shunt{k}", shunt=True)
                if one is None:
                    raise CharError(f"{title}: the DC solve did not converge, with shunts either, "
                                    f"state {states[k]} ({Path(work) / f'shunt{k}'})")
                got += one
        vals += got
    return vals


def subckt_nets(text: str, name: str) -> list:
    """Internal nets of a subckt (terminals of its X/M devices that are not ports)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise CharError(f"{name}: netlist has no .subckt {name}")
    ports = set(subckt_ports(text, name))
    nets = set()
    for line in m.group(1).splitlines():
        t = line.split()
        if t and t[0][0] in "XxMm" and len(t) >= 6:
            nets.update(t[1:5])
    return sorted(n for n in nets if n not in ports)


def state_nodesets(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
                   waves: list, corner: Corner, work: Path, models: str = "hv", t_end: float = 20.0) -> list:
    """Write each state into a sequential cell by a transient (waves: per state
    {pin: [(t ns, level)]}, settled by t_end ns) and return, per state, every node
    voltage at the end ({node name in the leakage deck: V}), to hold the state
    with .nodeset in the DC leakage solve."""
    vdd, vss = supplies
    V = corner.vdd
    nets = subckt_nets(netlist.read_text(), subckt)
    lines = [_header(title + " (state write)", corner, models), f".include {netlist}"]
    probes = []
    for k, w in enumerate(waves):
        node = {p: (f"vdd{k}" if p == vdd else "0" if p == vss else
                    f"i{k}_{p.lower()}" if p in inputs else f"o{k}_{p.lower()}") for p in ports}
        lines.append(f"VDD{k} vdd{k} 0 {_fmt(V)}")
        for p in inputs:
            lines.append(f"VI{k}_{p} {node[p]} 0 pwl(" + " ".join(f"{_fmt(t)}n {_fmt(V * v)}" for t, v in w[p]) + ")")
        lines.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {subckt}")
        probes += [(k, node[p]) for p in ports if p not in inputs and p not in supplies]
        probes += [(k, f"x{k}.{n.lower()}") for n in nets]
    lines += [".control", f"tran 10p {_fmt(t_end)}n"]
    for j, (k, n) in enumerate(probes):
        lines.append(f"meas tran n{j} find v({n}) at={_fmt(t_end - 0.1)}n")
        lines.append(f'echo "R key={j} v=$&n{j}"')
    lines += [".endc", ".end", ""]
    out = run_ngspice("\n".join(lines), work, title + " (state write)")
    recs = {int(r["key"]): r.get("v") for r in _records(out) if "v" in r}
    res = [dict() for _ in waves]
    for j, (k, n) in enumerate(probes):
        if not isinstance(recs.get(j), float):
            raise CharError(f"{title}: no value of {n} after the state write ({work})")
        res[k][n] = recs[j]
    return res


def seq_states(name: str, info: dict, inputs: list, outputs: list) -> tuple:
    """(states, waves, spec) of a latch / flip-flop: every input vector with every
    stored value it can hold (a latch's follows data while enabled; clear forces
    0, preset 1), and the waveforms that write it: store the value, then (latch)
    the other inputs and last the enable / (flip-flop) the clock first, then the
    other inputs."""
    sp = seq_spec(name, info, inputs, outputs)
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    states, waves = [], []
    for v in all_states(inputs):
        asserted = {k for k, (p, a) in sp["ctl"].items() if v[p] == a}
        for iq in (0, 1):
            if "clear" in asserted and iq:
                continue
            if "preset" in asserted and "clear" not in asserted and not iq:
                continue
            if sp["kind"] == "latch" and not asserted and v[clk] == act and v[d] != iq:
                continue
            states.append({**v, "IQ": iq})
            waves.append(write_waves(sp, inputs, v, iq))
    return states, waves, sp


def write_waves(sp: dict, inputs: list, vec: dict, iq: int) -> dict:
    """Store iq, then move to the input vector: a latch's other inputs first and its
    enable last, a flip-flop's clock first and its other inputs after."""
    clk = sp["clk"]
    w = _prep(sp, iq)
    first = [clk] if sp["kind"] == "ff" else [p for p in inputs if p != clk]
    for p in inputs:
        t = 4.0 if p in first else 5.0
        prev = w.get(p, [(0, 0)])
        w[p] = prev + [(t, prev[-1][1]), (t + 0.05, vec[p])]
    return w


CAP_DRIVEN_A = 1e-7     # A: a pin drawing more DC current than this is driven by the cell itself


def cap_deck(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, pins: list,
             others: int = 0, slew: float = 0.15) -> str:
    """Input-capacitance bench for cells without timing tables: each signal pin in
    turn rises and falls (slew ns, 20-80 %) with every other signal pin held at `others`
    (0 or 1) by a source; charge from the pin's source / V, and the pin's DC current at
    the end of each half (a pin that the cell itself drives in that state draws it)."""
    V = corner.vdd
    node = {p: ("vdd" if p == "VDD" else "0" if p == "VSS" else f"n_{p.lower()}") for p in ports}
    lines = [_header(f"rukeep pin capacitance {name} {corner.name}", corner),
             ".option rshunt=1e12", f".include {netlist}", f"VDD vdd 0 {_fmt(V)}"]
    for p in ports:
        if p in ("VDD", "VSS"):
            continue
        if dirs[p] == "O":
            lines.append(f"CL_{p} {node[p]} 0 1f")
        else:
            lines.append(f"VP_{p} {node[p]} 0 pwl(0 0 1 0)")
    lines.append("XDUT " + " ".join(node[p] for p in ports) + f" {name}")
    lines.append(".control")
    full = slew / (SLEW_HI - SLEW_LO)
    t0, t1, tend = 0.1, 5.0, 10.0
    held = _fmt(V * others)
    sources = [p for p in ports if p not in ("VDD", "VSS") and dirs[p] != "O"]
    for k, pin in enumerate(pins):
        for p in sources:
            w = (f"[ 0 0 {_fmt(t0)}n 0 {_fmt(t0 + full)}n {_fmt(V)} {_fmt(t1)}n {_fmt(V)} "
                 f"{_fmt(t1 + full)}n 0 ]") if p == pin else f"[ 0 {held} 1 {held} ]"
            lines.append(f"alter @VP_{p}[pwl] = {w}")
        lines.append(f"tran {_fmt(tend * TSTEP_FRACTION)}n {_fmt(tend)}n")
        lines.append(f"meas tran qr integ i(VP_{pin}) from=0 to={_fmt(t1)}n")
        lines.append(f"meas tran qf integ i(VP_{pin}) from={_fmt(t1)}n to={_fmt(tend)}n")
        lines.append(f"meas tran jr avg i(VP_{pin}) from={_fmt(t1 - 0.5)}n to={_fmt(t1)}n")
        lines.append(f"meas tran jf avg i(VP_{pin}) from={_fmt(tend - 0.5)}n to={_fmt(tend)}n")
        lines.append(f'echo "R key={k} qr=$&qr qf=$&qf jr=$&jr jf=$&jf"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pin_caps(name: str, netlist: Path, ports: list, dirs: dict, corner: Corner, pins: list, work: Path) -> dict:
    """Each pin's capacitance with the other pins at 0; a pin that the cell drives in that
    state (rk_prech's BL with REQ = 0: the charge is the precharge current, not a capacitance)
    is measured with the others at 1 instead, and must not be driven there."""
    if not pins:
        return {}
    V = corner.vdd
    res = {}
    todo = list(pins)
    for others in (0, 1):
        if not todo:
            break
        out = run_ngspice(cap_deck(name, netlist, ports, dirs, corner, todo, others), work / f"others{others}",
                          f"{name} {corner.name} pin caps")
        recs = {int(r["key"]): r for r in _records(out)}
        again = []
        for k, p in enumerate(todo):
            r = recs.get(k, {})
            if not all(isinstance(r.get(f), float) for f in ("qr", "qf", "jr", "jf")):
                raise CharError(f"{name}: {corner.name}: no capacitance result for pin {p} ({work})")
            if max(abs(r["jr"]), abs(r["jf"])) > CAP_DRIVEN_A:
                again.append(p)
                continue
            cr, cf = -r["qr"] / V * 1e12, r["qf"] / V * 1e12
            res[p] = {"rise_capacitance": cr, "fall_capacitance": cf,
                      "rise_capacitance_range": [cr, cr], "fall_capacitance_range": [cf, cf]}
        todo = again
    if todo:
        raise CharError(f"{name}: {corner.name}: pins {todo} are driven by the cell with the other pins at 0 "
                        f"and at 1: no state to measure their capacitance in ({work})")
    return res


# --------------------------------------------------------------------------- the cell step
def all_states(inputs: list) -> list:
    return [dict(zip(inputs, c)) for c in itertools.product((0, 1), repeat=len(inputs))]


def _has_devices(netlist: Path) -> bool:
    return bool(re.search(r"^\s*[XM]\S*\s.*sg13_hv_[np]mos", netlist.read_text(), re.M | re.I))


def characterise_corner(name: str, out_dir: Path, corner: Corner, timing: bool = True,
                        cells_dir: Path = CELLS_DIR, extracted: bool = False) -> dict:
    """extracted=True (the build): the extracted netlist must exist."""
    out_dir = Path(out_dir)
    info = cell_info(name, cells_dir)
    netlist, source = cell_netlist(name, out_dir)
    if extracted and source != "extracted":
        raise CharError(f"{name}: no extracted netlist {out_dir / 'pex' / (name + '.spice')} "
                        f"(the extraction step must run first)")
    sch = (out_dir / f"{name}.spice").read_text()
    dirs = pin_directions(sch, name)
    ports = subckt_ports(netlist.read_text(), name)
    if ports != subckt_ports(sch, name):
        raise CharError(f"{name}: extracted netlist ports {ports} differ from the schematic's "
                        f"{subckt_ports(sch, name)}")
    for p in ("VDD", "VSS"):
        if p not in ports:
            raise CharError(f"{name}: no {p} port")
    inputs = [p for p in ports if dirs[p] == "I"]
    outputs = [p for p in ports if dirs[p] == "O"]
    kind = info["kind"]
    res = {"cell": name, "corner": corner.name, "model": corner.model, "vdd": corner.vdd,
           "temp": corner.temp, "netlist": source, "kind": kind, "inputs": inputs, "outputs": outputs,
           "functions": dict(info["function"]), "drive": drive(name)}
    work = Path(tempfile.mkdtemp(prefix=f"{corner.name}_", dir=_mkdir(out_dir / "char" / "work")))
    if kind in ("tap", "fill") and len(ports) > 2:
        raise CharError(f"{name}: a {kind} cell must have no signal pins, has {ports}")
    if kind == "comb":
        missing = [o for o in outputs if o not in info["function"]]
        if missing:
            raise CharError(f"{name}: cell.toml [function] has no entry for output(s) {missing}")
    inouts = [p for p in ports if dirs[p] == "B" and p not in ("VDD", "VSS")]
    res["inouts"] = inouts
    # leakage states: inputs (and inout lines of dynamic cells) at every combination;
    # latches also with every stored value
    nodesets = None
    netlist = sim_netlist(name, out_dir, netlist)     # RC wires shorted: see sim_netlist
    driven = inputs + inouts
    if kind in ("latch", "ff"):
        states, waves, sp = seq_states(name, info, inputs, outputs)
        res["seq"] = {k: info[kind][k] for k in sorted(info[kind])}
        finals = [{p: s[p] for p in inputs} for s in states]
        nodesets = state_nodesets(f"{name} {corner.name} leakage", netlist, name, ports, ("VDD", "VSS"),
                                  inputs, waves, corner, work / "write")
        # every output must show the stored value as its function says
        for k, st in enumerate(states):
            for o in outputs:
                want = _expect(sp, o, finals[k], st["IQ"])
                vo = nodesets[k][f"o{k}_{o.lower()}"]
                if abs(vo - corner.vdd * want) > 0.1 * corner.vdd:
                    raise CharError(f"{name}: {corner.name}: state {when_string(finals[k])}, stored {st['IQ']}: "
                                    f"{o} is {vo:.3f} V after the write, expected {want}")
        # `when` names an output that shows IQ (or IQN) directly, else the states of one input
        # vector are merged (mean over the stored values)
        qpin, inv = (sp["q"], 0) if sp["q"] else (sp["qn"], 1) if sp["qn"] else (None, 0)
        if qpin:
            states = [{**{p: s[p] for p in inputs}, qpin: s["IQ"] ^ inv} for s in states]
        leak_states = finals
    else:
        states = all_states(driven)
        if info.get("illegal"):
            bad = parse_function(info["illegal"])
            states = [s for s in states if not evaluate(bad, s)]
            res["illegal"] = info["illegal"]
        if kind == "dynamic" and len(states) > MAX_DYNAMIC_STATES:
            import random
            rnd = random.Random(f"rukeep {name}")
            states_all = states
            states = [states[k] for k in sorted(rnd.sample(range(len(states)), MAX_DYNAMIC_STATES))]
            res["sampled_states"] = f"{MAX_DYNAMIC_STATES} of {len(states_all)}"
        leak_states = states
        if kind == "dynamic" and _has_devices(netlist):
            # precharged and kept nodes have no unique DC state: reach each state by a transient
            # (every pin from 0 V, i.e. precharge, to its level at 1 ns, read at 7.9 ns) and
            # hold it with .nodeset in the DC solve
            waves = [{q: [(0, 0), (1.0, 0), (1.05, st[q])] for q in driven} for st in states]
            nodesets = state_nodesets(f"{name} {corner.name} leakage", netlist, name, ports, ("VDD", "VSS"),
                                      driven, waves, corner, work / "write", t_end=8.0)
    if _has_devices(netlist):
        p = leakage(f"{name} {corner.name} leakage", netlist, name, ports, ("VDD", "VSS"), driven,
                    leak_states, corner, work / "leak", nodesets=nodesets)
    else:
        p = [0.0] * len(states)
    p = [v + 0.0 for v in p]
    if kind == "dynamic" and inouts:
        # a state whose sources drive current through the cell (a line driven high
        # against a conducting path to a line driven low) is a conflict, not standby
        keep = [k for k, v in enumerate(p) if abs(v) < CONFLICT_W]
        if not keep:
            raise CharError(f"{name}: {corner.name}: every pin state draws more than {CONFLICT_W} W")
        res["conflict_states"] = len(states) - len(keep)
        states, p = [states[k] for k in keep], [p[k] for k in keep]
    if kind in ("latch", "ff") and "IQ" in states[0]:
        # no output shows the stored value: one `when` per input vector, mean over the stored values
        merged = {}
        for st, v in zip(states, p):
            merged.setdefault(tuple((q, st[q]) for q in inputs), []).append(v)
        states = [dict(k) for k in merged]
        p = [sum(v) / len(v) for v in merged.values()]
    res["leakage"] = [{"state": s, "power": v} for s, v in zip(states, p)]
    res["arcs"] = []
    res["pins"] = {}
    if kind == "comb" and timing:
        arcs = find_arcs(name, info["function"], inputs)
        by_pin = {}
        for a in arcs:
            key = tuple(sorted(a["side"].items()))
            by_pin.setdefault(a["input"], {}).setdefault(key, []).append((a["output"], a["sense"]))
        for pin in inputs:
            if pin not in by_pin:
                raise CharError(f"{name}: input {pin} drives no output (not in any [function])")
            groups = [(dict(k), v) for k, v in by_pin[pin].items()]
            leak = {tuple(s[q] for q in inputs): v for s, v in zip(states, p)}
            tabs = characterise_pin(name, netlist, ports, dirs, corner, pin, groups, work / "timing", leak)
            caps_r = [c for g in tabs for c in g["cap_rise"]]
            caps_f = [c for g in tabs for c in g["cap_fall"]]
            res["pins"][pin] = {"rise_capacitance": sum(caps_r) / len(caps_r),
                                "fall_capacitance": sum(caps_f) / len(caps_f),
                                "rise_capacitance_range": [min(caps_r), max(caps_r)],
                                "fall_capacitance_range": [min(caps_f), max(caps_f)]}
            for g in tabs:
                for o, t in g["outputs"].items():
                    res["arcs"].append({"input": pin, "output": o, "side": g["side"],
                                        "n_sides": len(groups), **t})
    elif kind in ("latch", "ff") and timing:
        leak = {tuple(s[q] for q in inputs): v for s, v in zip(states, p)}
        lt = seq_timing(name, netlist, ports, dirs, corner, info, work / "seq", leak)
        res["arcs"], res["pins"], res["constraints"] = lt["arcs"], lt["pins"], lt["constraints"]
        res["min_pulse_width"] = lt["min_pulse_width"]
        res["min_pulse_width_by_data"] = lt["min_pulse_width_by_data"]
        res["pin_power"] = lt["pin_power"]
        res["constraint_slews"] = list(CONSTRAINT_SLEWS)
    elif kind == "dynamic" and timing:
        res["pins"] = pin_caps(name, netlist, ports, dirs, corner, driven, work / "caps")
    if timing:
        rest = [q for q in driven if q not in res["pins"]]
        if rest:
            res["pins"].update(pin_caps(name, netlist, ports, dirs, corner, rest, work / "caps"))
    res["slews"] = list(SLEWS)
    res["loads"] = [c * drive(name) for c in LOADS]
    shutil.rmtree(work, ignore_errors=True)
    return res


def _mkdir(p: Path) -> Path:
    p.mkdir(parents=True, exist_ok=True)
    return p


def write_json(path: Path, data: dict):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(path)


def char_path(out_dir: Path, corner: str) -> Path:
    return Path(out_dir) / "char" / f"{corner}.json"


def step(name: str, out_dir: Path, res: dict) -> dict:
    """build.py cell step: every corner (timing) plus the hot leakage corner."""
    import resource
    import time
    t0 = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = [(c, True) for c in CORNERS.values()] + [(HOT, False)]
    errors = []
    # every corner at once: the build starts the longest cells first, and a flip-flop's
    # corners run beside the small cells instead of one after another at the end
    threads = min(len(jobs), max(2, cores()))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("RUKEEP_CHAR_THREADS", str(threads)))) as ex:
        futs = {c.name: ex.submit(characterise_corner, name, out_dir, c, t, CELLS_DIR, True) for c, t in jobs}
        for cn, f in futs.items():
            try:
                write_json(char_path(out_dir, cn), f.result())
            except CharError as e:
                errors.append(str(e))
            except Exception as e:
                errors.append(f"{name}: characterisation {cn} failed: {type(e).__name__}: {e}")
    if errors:
        for cn in futs:
            char_path(out_dir, cn).unlink(missing_ok=True)
    src = None
    if not errors:
        src = json.loads(char_path(out_dir, "typ").read_text())["netlist"]
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    return {"char_netlist": src, "char_seconds": round(time.time() - t0, 1),
            "char_cpu_seconds": round(cpu, 1), "errors": errors}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__.splitlines()[0])
        return 2
    name, corners = argv[0], argv[1:] or list(CORNERS)
    out = BUILD / "cells" / name
    for cn in corners:
        c = CORNERS.get(cn) or (HOT if cn == "hot" else None)
        if c is None:
            print(f"unknown corner {cn}", file=sys.stderr)
            return 2
        r = characterise_corner(name, out, c, cn != "hot")
        write_json(char_path(out, cn), r)
        print(f"{name} {cn}: {len(r['arcs'])} arcs, leakage {[x['power'] for x in r['leakage']]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# --------------------------------------------------------------------------- the kit latch, for comparison
KIT_LIB_DIR = KIT / "libs.ref/sg13g2_stdcell/lib"
KIT_CORNERS = {
    "typ": (Corner("kit_typ", "mos_tt", 1.20, 25.0), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "hot": (Corner("kit_hot", "mos_tt", 1.20, 125.0), None),
    "slow": (Corner("kit_slow", "mos_ss", 1.08, 125.0), "sg13g2_stdcell_slow_1p08V_125C.lib"),
}


def kit_leakage_states(cell: str, lib: Path) -> list:
    """[(when, pW)] of a kit cell's Liberty leakage_power groups, and its cell_leakage_power."""
    text = lib.read_text()
    m = re.search(rf"cell \({re.escape(cell)}\) \{{(.*?)\n    pin \(", text, re.S)
    if not m:
        raise CharError(f"{cell}: not in {lib}")
    body = m.group(1)
    states = [(w, float(v)) for v, w in
              re.findall(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "([^"]+)";', body)]
    total = float(re.search(r"cell_leakage_power : ([-\d.eE+]+);", body).group(1))
    return states, total


def _parse_when(when: str) -> dict:
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}


def kit_latch_leakage(which: str, work: Path, cell: str = "sg13g2_dlhq_1", enable: str = "GATE",
                      data: str = "D", q: str = "Q") -> dict:
    """The same leakage bench on the kit's latch (kit netlist, lv models) over
    the kit Liberty's `when` states (of the typ Liberty for every corner)."""
    corner, libname = KIT_CORNERS[which]
    states_lib, _ = kit_leakage_states(cell, KIT_LIB_DIR / KIT_CORNERS["typ"][1])
    whens = [w for w, _ in states_lib]
    text = KIT_SPICE.read_text()
    ports = subckt_ports(text, cell)
    inputs = [p for p in ports if p in (enable, data)]
    states, stored = [], []
    for w in whens:
        d = _parse_when(w)
        states.append({p: d[p] for p in inputs})
        stored.append(d[q])
    title = f"{cell} {corner.name} leakage"
    sp = seq_spec(cell, {"kind": "latch", "latch": {"enable": enable, "data_in": data}, "function": {q: "IQ"}},
                  inputs, [q])
    waves = [write_waves(sp, inputs, st, q_) for st, q_ in zip(states, stored)]
    ns = state_nodesets(title, KIT_SPICE, cell, ports, ("VDD", "VSS"), inputs, waves, corner,
                        work / f"{which}_write", models="lv")
    for k, st in enumerate(states):
        vq = ns[k][f"o{k}_{q.lower()}"]
        if abs(vq - corner.vdd * stored[k]) > 0.1 * corner.vdd:
            raise CharError(f"{title}: state {whens[k]}: Q is {vq:.3f} V after the write")
    p = leakage(title, KIT_SPICE, cell, ports, ("VDD", "VSS"), inputs, states, corner,
                work / f"{which}_op", models="lv", nodesets=ns)
    res = {"cell": cell, "corner": corner.name, "model": corner.model, "vdd": corner.vdd,
           "temp": corner.temp, "states": [{"when": w, "power": v} for w, v in zip(whens, p)]}
    if libname:
        sl, tot = kit_leakage_states(cell, KIT_LIB_DIR / libname)
        res["liberty"] = {"states": [{"when": w, "power": v * 1e-12} for w, v in sl], "cell_leakage_power": tot * 1e-12}
    return res
