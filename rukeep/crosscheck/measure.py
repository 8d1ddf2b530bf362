"""The check's own measurements, written to <out>/measured.json: every measured point
with its conditions (cell, corner, pins, levels, measured input slew, loads, driver).

Benches (each its own decks; CPU seconds per kind in the result's "cpu"; transients with the
KLU solver, sim.KLU, except the capacitance bench):
  calib     the driver (rk_inv_1, extracted) at each corner: its output slew per load,
            to pick the capacitor that puts a driven input between two table indices
  function  a latch / flip-flop against the four behavioural models (cells.CANDIDATES):
            which edge captures, which level is transparent, clear / preset
  leakage   every state of every cell: a combinational cell's in one DC sweep; stored
            values written by a transient, held in an .op by .nodeset of every node;
            power = sum of V*I over VDD and the pins' sources
  cap       pins no timing bench toggles (dynamic cells, a flip-flop's data): charge / V
  comb      combinational arcs: every sensitising side assignment, the pin rising then
            falling; delay, transition, energy, pin charge (ideal ramp, or through rk_inv_1)
  clock     latches / flip-flops: a sequence of clock, data and clear edges; each edge's
            window is classified by the verified model (edge arc, combinational arc,
            clear / preset arc, no-switch edge of a pin, or internal)
  constraint  setup / hold / recovery / removal: the answer of a bisection (RESOLUTION),
            found from the runs' margins with fewer runs (search_keys)
  pulse     minimum pulse widths, the same search, worst over data values

Criteria of a met constraint (README): every output that switches does so no more
than PUSHOUT later after its event than with the constraint far met; every output
that must hold moves by less than GLITCH * VDD; every output ends at its level.
A pulse does its job by the same criterion: a flip-flop fed a low clock pulse just
long enough to end at the new value can give its clock->Q 50 % late (rk_dfrbp_1, typ),
which the tables do not describe."""
from __future__ import annotations

import bisect
import hashlib
import json
import math
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..expr import evaluate, support
from ..library import cell_names
from . import wave as W
from .bench import DRIVER, SLEW_HI, SLEW_LO, Fixture, Stimulus, node, pin_current
from .cells import (CANDIDATES, Cell, CellError, comb_arcs, declared_model, load, merge_wires, outputs_of,
                    subckt_nodes, subckt_ports)
from .libview import Lib, when_tree
from .sim import PDK_ROOT, ROOT, Runner, SimError, corners as spec_corners, header, num, op_deck, read_print, tran_deck

DEFAULT_BUILD = ROOT / "build"                # the project's build folder (rukeep.library.BUILD)
KIT_MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_OSDI = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
VIEWS = ROOT / "views"

SETTLE_TOL = 0.02          # an output has settled within 2 % of VDD of its rail
PUSHOUT = 0.10
GLITCH = 0.10
RESOLUTION = 2e-12         # s: the searches' bisection stops when the bracket is this narrow
DEBUG = bool(os.environ.get("RUKEEP_CROSSCHECK_DEBUG"))
MAX_STEPS = 16             # bisection / bracket-widening iterations (by count)
SECANT_REACH = 30e-12      # s: the farthest a guess from the margins of two runs is believed
REACH_MAX = 2 * SECANT_REACH   # s: a farther secant is followed that far, the reach doubled, up to this
GALLOP_MAX = RESOLUTION        # s: no margin to go by: the largest step out from the nearest run
START = 0.3e-9             # s: quiet time before the first edge of a run that starts from a held state
SPAN, SPAN_MIN = 0.1, 15e-12   # first bracket: the seed +- max(10 %, 15 ps), widened until it holds
PULSE_SLEW = 0.05e-9       # s: 20-80 % edges of the pulses
FAST = 0.05e-9             # s: edges of the preludes (not measured)
CAL_LOADS = (10e-15, 40e-15)
TMAX_MIN, TMAX_MAX = 2.5e-12, 15e-12   # largest time step: an eighth of the fastest edge, within these
OUT_STEPS = 8              # ... and at most an eighth of every output edge a timing run measures: a run
                           # whose output switches faster runs again (run_settled), whatever its input did
TMAX_SEARCH = 20e-12       # constraint / pulse searches (pass / fail and pin-to-pin times)
SETTLE_RETRIES = 2         # a run whose outputs did not settle runs again with 3x the gaps
B_REF = 1e4                # s/F: about the driver's output slew per load at typ
CONFLICT_A = 1e-7           # A: a pin whose source carries more in DC is driven by the cell (a conflict)

# coverage: these comb cells at every corner with two points per arc; every other comb
# cell at typ with one (driven) point per arc; every comb cell at every corner at the tables' corner
# of slowest input and lightest load (P3: a fast output edge after a slow ramp); every latch /
# flip-flop at every corner
FULL_COMB = ("rk_inv_1", "rk_nand2_1", "rk_xor2_1", "rk_a21oi_1")
MAIN_CORNER = "typ"
HEAVY = ("rk_add2_cfar", "rk_add2_cnear")      # leakage and capacitance at MAIN_CORNER only


def gm(a: float, b: float) -> float:
    return math.sqrt(a * b)


class Ctx:
    def __init__(self, build: Path, out: Path, jobs: int, corners: dict, libs: dict):
        self.build, self.out = Path(build), Path(out)
        self.runner = Runner(jobs)
        self.jobs = jobs
        self.corners = corners
        self.libs = libs
        self.cal = {}
        self.model = {}            # (cell, corner) -> cells.Model verified by simulation
        self.leak = {}             # (cell, corner) -> {state key: W}
        self.states = {}           # (cell, corner) -> {state key: {node: V}} of written states
        self.points = []
        self.errors = []
        self.lock = threading.Lock()
        self._cells = {}
        self._dc = {}
        self.step_scale = 1.0      # stepcheck: the same benches with a smaller time step
        self.driver = load(DRIVER, self.build)

    def cell(self, name: str) -> Cell:
        with self.lock:
            if name not in self._cells:
                self._cells[name] = load(name, self.build)
            return self._cells[name]

    def add(self, pt: dict):
        with self.lock:
            self.points.append(pt)

    def folder(self, *parts) -> Path:
        return self.out.joinpath("runs", *parts)

    def fixture(self, cell: Cell, corner, driven: list, dc: bool = False) -> Fixture:
        """dc: the DUT with its wire resistors shorted (cells.merge_wires), for benches
        whose result no resistor can change."""
        return Fixture(cell, corner, list(driven), self.driver.netlist,
                       subckt_ports(self.driver.netlist.read_text(), DRIVER),
                       self.dc_netlist(cell)[0] if dc else None)

    def dc_netlist(self, cell: Cell) -> tuple:
        """(path, {RC node: merged node}) of the cell's wire-merged netlist."""
        with self.lock:
            if cell.name not in self._dc:
                text, mapping = merge_wires(cell.netlist.read_text(), cell.name)
                path = self.out / "netlists" / f"{cell.name}_dc.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                self._dc[cell.name] = (path, mapping)
            return self._dc[cell.name]

    def held(self, cell: Cell, corner, key: str, dc: bool = False) -> dict:
        """A written state as .nodeset values on the RC netlist (dc: on the wire-merged one):
        every internal node at the voltage of its merged node, every output at its level."""
        rep = self.states.get((cell.name, corner.name), {}).get(key)
        if rep is None:
            return None
        _, mapping = self.dc_netlist(cell)
        ports = set(cell.ports)
        if dc:
            out = {m: v for m, v in rep.items() if m not in ports and m in set(mapping.values())}
        else:
            out = {n: rep[m] for n, m in mapping.items() if n not in ports and m in rep}
        out.update({f"pin:{o}": rep[o] for o in cell.outputs})
        return out


# --------------------------------------------------------------------------- running stimuli
def tmax_of(stims: list) -> float:
    """An eighth of the fastest measured edge (its slew at the DUT's pin), within
    TMAX_MIN..TMAX_MAX."""
    s = min((e.target for st in stims for e in st.edges if not e.prelude), default=TMAX_MAX * 8)
    return min(TMAX_MAX, max(TMAX_MIN, s / 8))


def run_stims(ctx: Ctx, fx: Fixture, stims: list, folder: Path, kind: str, tmax: float = None,
              nodeset: dict = None, klu: bool = True) -> list:
    """The waves of the stimuli, run in one deck; a stimulus's largest time step is the deck's
    (tmax, else tmax_of the stimuli) or its own cap if smaller, and is kept in st.used_tmax."""
    if not stims:
        return []
    tmax = tmax or tmax_of(stims)
    for st in stims:
        st.used_tmax = min(tmax, st.tmax or tmax) * ctx.step_scale
    deck, files = tran_deck(fx.netlist(f"{fx.cell.name} {fx.corner.name} {kind}", nodeset),
                            [fx.tran(st, st.used_tmax) for st in stims], klu)
    res = ctx.runner.run(deck, files, folder, kind)
    return [W.read(res[f]) for f in files]


def output_edges(fx: Fixture, st: Stimulus, wv) -> list:
    """s: the 20-80 % time of every output edge in the measured windows of a run."""
    V, out = fx.corner.vdd, []
    for e, ws, we in st.windows():
        if e.prelude:
            continue
        for o in fx.cell.outputs:
            vo = wv[f"v({node(o)})"]
            v0, v1 = W.at(wv.t, vo, ws), W.at(wv.t, vo, we - 1e-12)
            if min(v0, v1) < 0.5 * V <= max(v0, v1):
                eo = W.edge(wv.t, vo, V, v1 > v0, ws, we)
                if eo:
                    out.append(eo["slew"])
    return out


def unresolved(fx: Fixture, st: Stimulus, wv) -> float:
    """A cap for the largest time step of a run whose fastest output edge spans fewer than
    OUT_STEPS of its steps (a sixteenth of that edge as measured: too coarse a step makes an edge
    look longer), else None."""
    edges = output_edges(fx, st, wv)
    if edges and min(edges) < OUT_STEPS * st.used_tmax:
        return min(edges) / (2 * OUT_STEPS)
    return None


def unsettled(fx: Fixture, st: Stimulus, wv) -> list:
    """Outputs not within SETTLE_TOL of a rail at the end of any window."""
    V = fx.corner.vdd
    bad = []
    for e, ws, we in st.windows():
        for o in fx.cell.outputs:
            v = W.at(wv.t, wv[f"v({node(o)})"], we - 1e-12)
            if min(abs(v), abs(v - V)) > SETTLE_TOL * V:
                bad.append((o, we))
    return bad


def run_settled(ctx: Ctx, fx: Fixture, makers: list, folder: Path, kind: str) -> list:
    """makers: [f(gap scale) -> Stimulus]; runs them, and again with 3x the gaps those
    whose outputs did not settle, and with a finer step those whose output edges were not
    resolved (unresolved), SETTLE_RETRIES times; returns [(stimulus, wave)]."""
    out = [None] * len(makers)
    todo = list(range(len(makers)))
    scale = {k: 1.0 for k in todo}
    cap = {}
    why = ""
    for attempt in range(SETTLE_RETRIES + 1):
        stims = [makers[k](scale[k]) for k in todo]
        for k, st in zip(todo, stims):
            st.tmax = cap.get(k)
        waves = run_stims(ctx, fx, stims, folder / f"try{attempt}", kind)
        again = []
        for k, st, wv in zip(todo, stims, waves):
            out[k] = (st, wv)
            if unsettled(fx, st, wv):
                again.append(k)
                scale[k] *= 3
                why = f"outputs did not settle {unsettled(fx, st, wv)[:3]}"
            elif unresolved(fx, st, wv):
                again.append(k)
                cap[k] = unresolved(fx, st, wv)
                why = f"an output edge of {min(output_edges(fx, st, wv)) * 1e12:.3g} ps on a " \
                      f"{st.used_tmax * 1e12:.3g} ps step"
        todo = again
        if not todo:
            return out
    raise SimError(f"{fx.cell.name} {fx.corner.name} {kind}: {why} after {SETTLE_RETRIES} more runs ({folder})")


def settle(ctx: Ctx, corner, slew: float, loads: dict, drive: int, driven_cap: float = 0.0) -> float:
    """Time from the end of an input ramp to the next edge: half the ramp again, an
    intrinsic 0.8 ns scaled by the corner's speed, and four times the output transition a
    drive-1 inverter would make on the load (the calibrated rk_inv_1 slope b), plus the
    driver's own transition on its capacitor.  run_settled checks that it was enough."""
    b = ctx.cal[corner.name]["b"]
    c = max(loads.values(), default=0.0) / max(1, drive)
    return 0.5 * slew / (SLEW_HI - SLEW_LO) + 0.8e-9 * b / B_REF + 4 * b * c + 3 * b * driven_cap


def drive_of(name: str) -> int:
    tail = name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def driver_cap(ctx: Ctx, corner, slew: float) -> float:
    """The driver's load capacitor for an input slew near `slew` (s)."""
    c = ctx.cal[corner.name]
    return max(1e-15, (slew - c["a"]) / c["b"])


# --------------------------------------------------------------------------- window measurements
def window_values(fx: Fixture, st: Stimulus, wv, e, ws: float, we: float) -> dict:
    """What happened in one edge's window: the pin's edge at the DUT, every output's
    edge (direction seen), the DUT's supply energy and the pin's charge."""
    V = fx.corner.vdd
    vin = wv[f"v({node(e.pin)})"]
    ein = W.edge(wv.t, vin, V, bool(e.level), ws, we)
    res = {"pin": e.pin, "pin_dir": "rise" if e.level else "fall", "window": we - ws,
           "energy": -V * W.integral(wv.t, wv["i(vdd)"], ws, we)}
    if ein:
        res["t50"], res["slew"] = ein["t50"], ein["slew"]
    vec, sign = pin_current(fx, e.pin)
    res["charge"] = sign * W.integral(wv.t, wv[vec], ws, we)
    outs = {}
    for o in fx.cell.outputs:
        vo = wv[f"v({node(o)})"]
        v0, v1 = W.at(wv.t, vo, ws), W.at(wv.t, vo, we - 1e-12)
        d = None
        if v0 < 0.5 * V <= v1:
            d = "rise"
        elif v0 > 0.5 * V >= v1:
            d = "fall"
        r = {"dir": d, "load": st.loads.get(o, 0.0), "start": v0 / V, "end": v1 / V}
        if d and ein:
            eo = W.edge(wv.t, vo, V, d == "rise", ws, we)
            if eo:
                r["delay"] = eo["t50"] - ein["t50"]
                r["transition"] = eo["slew"]
        lo, hi = W.extremes(wv.t, vo, ws, we)
        r["excursion"] = max(hi - max(v0, v1), min(v0, v1) - lo) / V
        outs[o] = r
    res["outputs"] = outs
    return res


# --------------------------------------------------------------------------- calibration
def calib_bench(ctx: Ctx, corner):
    cell = ctx.driver
    fx = ctx.fixture(cell, corner, [])
    o = cell.outputs[0]
    stims = []
    for c in CAL_LOADS:
        st = Stimulus({cell.inputs[0]: 0}, loads={o: c})
        st.add(cell.inputs[0], 1, 0.3e-9, FAST)
        st.add(cell.inputs[0], 0, 4.3e-9, FAST)
        st.tstop = 8.3e-9
        stims.append(st)
    waves = run_stims(ctx, fx, stims, ctx.folder("calib", corner.name), "calib")
    slews = []
    for st, wv in zip(stims, waves):
        s = [window_values(fx, st, wv, e, a, b)["outputs"][o].get("transition") for e, a, b in st.windows()]
        if None in s:
            raise SimError(f"calibration of {DRIVER} at {corner.name}: no output edge")
        slews.append(sum(s) / len(s))
    b = (slews[1] - slews[0]) / (CAL_LOADS[1] - CAL_LOADS[0])
    a = slews[0] - b * CAL_LOADS[0]
    ctx.cal[corner.name] = {"a": a, "b": b}
    ctx.add({"bench": "calib", "corner": corner.name, "driver": DRIVER, "a": a, "b": b,
             "loads": list(CAL_LOADS), "slews": slews})


# --------------------------------------------------------------------------- leakage
def _state_key(d: dict) -> str:
    return "&".join(f"{'' if v else '!'}{p}" for p, v in sorted(d.items()))


def write_steps(cell: Cell, model, vec: dict, iq: int) -> list:
    """Input vectors that store iq and then reach vec (checked with the model)."""
    r = cell.roles
    L = model.level
    idle = {p: 1 - a for p, a in r.ctl.values()}
    base = {p: 0 for p in cell.inputs}
    base.update(idle)
    if model.kind == "ff":
        s0 = {**base, r.clk: 1 - L, r.d: iq}
        steps = [s0, {**s0, r.clk: L}]
        order = [r.d] + [p for p in cell.inputs if p not in (r.d, r.clk)] + [r.clk]
    else:
        s0 = {**base, r.clk: L, r.d: iq}
        steps = [s0, {**s0, r.clk: 1 - L}]
        order = [p for p in cell.inputs if p not in (r.d, r.clk)] + [r.d, r.clk]
    cur = dict(steps[-1])
    for p in order:
        if cur[p] != vec[p]:
            cur = {**cur, p: vec[p]}
            steps.append(cur)
    return steps


def seq_states(cell: Cell, model) -> list:
    """[(input vector, iq, steps)] of every reachable (vector, stored value)."""
    out = []
    for combo in range(2 ** len(cell.inputs)):
        vec = {p: (combo >> (len(cell.inputs) - 1 - k)) & 1 for k, p in enumerate(cell.inputs)}
        for iq in (0, 1):
            steps = write_steps(cell, model, vec, iq)
            if model.trace(cell.roles, steps)[-1] == iq:
                out.append((vec, iq, steps))
    return out


def raw_rows(text: str) -> tuple:
    """(vector names, [[values] per point]) of an ASCII rawfile."""
    head, _, vals = text.partition("\nValues:\n")
    names = [l.split()[1] for l in head.partition("\nVariables:\n")[2].strip().splitlines()]
    nums = vals.split()
    n = len(names)
    return names, [[float(x) for x in nums[k + 1:k + 1 + n]] for k in range(0, len(nums) - n, n + 1)]


def _raw_last(text: str) -> dict:
    """{vector name: value at the last point} of an ASCII rawfile."""
    names, rows = raw_rows(text)
    return dict(zip(names, rows[-1]))


OP_FAILED = "source stepping failed"     # ngspice's last resort for an .op gave up: its values are no solution
SHUNT_OHM = 1e15                         # the fallback's shunt on every node (3.6 fA at 3.6 V, taken off)
WRITE_STEP = 1e-9                        # s between the input vectors that write a state
WRITE_SETTLE = 3e-9                      # s from a state's last vector to where it is read
SWEEP_POINTS = 10                        # points per input vector of a combinational cell's DC sweep


def _shunted_op(ctx: Ctx, lines: list, exprs: list, folder: Path) -> list:
    """The values of an .op that did not converge (one instance held by .nodeset: a dynamic
    cell's floating inner nodes can stop the solve, depending on how the extraction numbered
    them), solved again with SHUNT_OHM from every node to ground and more solver steps; the
    shunts' power (sum of v^2 / R over the nodes, every one of them fed by VDD or a pin
    source) is taken off the first expression, the power."""
    deck, files = op_deck(lines + [f".option rshunt={SHUNT_OHM:g} itl1=2000 gminsteps=100 srcsteps=100"], exprs)
    deck = deck.replace("\nop\n", "\nop\nset filetype=ascii\nwrite op.raw all\n", 1)
    res = ctx.runner.run(deck, files + ["op.raw"], folder, "leakage")
    if OP_FAILED in (folder / "ngspice.log").read_text(errors="replace").lower():
        raise SimError(f"the operating point did not converge, with shunts either ({folder})")
    vals = read_print(res["op.txt"])
    head = res["op.raw"].partition("\nValues:\n")[0].partition("\nVariables:\n")[2]
    kinds = {l.split()[1]: l.split()[2] for l in head.strip().splitlines()}
    volts = [v for k, v in _raw_last(res["op.raw"]).items() if kinds.get(k) == "voltage"]
    vals[0] -= sum(v * v for v in volts) / SHUNT_OHM
    return vals


def _pin_sources(L: list, i: int, pins: list, V: float, points: list, function: str = None):
    """Sources V<i>_<pin> of instance i's pins (nodes w<i>_<pin>): points [(x, vector)], each
    vector from its x on, reached over a FAST ramp (a pwl of time), or over half a unit of x
    (function: a B source, pwl of that expression, behind V<i>_<pin> at 0 V, whose current
    is then the pin's)."""
    for p in pins:
        pts = [points[0][0], V * points[0][1][p]]
        for (x, v), (_, u) in zip(points[1:], points):
            if v[p] != u[p]:
                pts += [x, V * u[p], x + (0.5 if function else FAST / (SLEW_HI - SLEW_LO)), V * v[p]]
        if function:
            pts += [points[-1][0] + 1, V * points[-1][1][p]]
            L.append(f"B{i}_{p} u{i}_{p.lower()} 0 V = pwl({function}, " + ", ".join(num(x) for x in pts) + ")")
            L.append(f"V{i}_{p} u{i}_{p.lower()} w{i}_{p.lower()} 0")
        else:
            L.append(f"V{i}_{p} w{i}_{p.lower()} 0 pwl(" + " ".join(num(x) for x in pts) + ")")


def _instance(L: list, cell: Cell, i: int, pins: list, V: float):
    """Instance X<i> of the cell with its own supply VDD<i>, its ports on nodes w<i>_<port>."""
    L.append(f"VDD{i} vdd{i} 0 {num(V)}")
    ports = {p: f"w{i}_{p.lower()}" for p in pins}
    ports.update({o: f"w{i}_{o.lower()}" for o in cell.outputs}, VDD=f"vdd{i}", VSS="0")
    L.append(f"X{i} " + " ".join(ports[p] for p in cell.ports) + f" {cell.name}")


def leakage_bench(ctx: Ctx, cell: Cell, corner):
    """Every state of the cell: a latch / flip-flop: every reachable input vector and stored
    value; a dynamic cell: the Liberty's states; else every input vector.
    * A combinational cell: one instance in one DC sweep through every input vector (each a
      ramp over half of its SWEEP_POINTS points, then held), read at each vector's last point
      (its DC solution is the only one: no state to keep).
    * States with a history are written by a transient, then held with .nodeset of every node
      in an .op, one deck per state (_held_op): a latch / flip-flop on one instance that
      steps through every state in turn (write_steps, WRITE_STEP apart, each read
      WRITE_SETTLE after its last vector); a dynamic cell on one instance per state, from all
      inputs 0 (the .op at t = 0).
    Power = sum of V*I over VDD and the pins' sources."""
    V = corner.vdd
    pins = cell.inputs + cell.inouts
    lib = ctx.libs[corner.name]
    states = []            # (pin levels, iq or None, write steps or None)
    if cell.netlist is None:
        ctx.add({"bench": "leakage", "cell": cell.name, "corner": corner.name, "state": {}, "iq": None,
                 "power": 0.0, "outputs": {}})
        return
    if cell.kind in ("latch", "ff"):
        model = ctx.model[(cell.name, corner.name)]
        states = [(vec, iq, steps) for vec, iq, steps in seq_states(cell, model)]
    elif cell.kind == "dynamic":
        lc = lib.cell(cell.name)
        whens = [w for w, _ in lib.leakages(lc)] if lc is not None else []
        for w in whens:
            tree = when_tree(w)
            names = sorted(support(tree) & set(pins))
            for combo in range(2 ** len(names)):
                v = {n: (combo >> k) & 1 for k, n in enumerate(names)}
                if evaluate(tree, {**{p: 0 for p in pins}, **v}):
                    vec = {p: v.get(p, 0) for p in pins}
                    states.append((vec, None, [{p: 0 for p in pins}, vec]))
                    break
        if not states:
            states = [({p: 0 for p in pins}, None, [{p: 0 for p in pins}])]
    else:
        for combo in range(2 ** len(pins)):
            states.append(({p: (combo >> (len(pins) - 1 - k)) & 1 for k, p in enumerate(pins)}, None, None))
    vals = [None] * len(states)
    if all(s[2] is None for s in states):
        vals = _comb_sweep(ctx, cell, corner, [s[0] for s in states])
    else:
        nodesets = _written(ctx, cell, corner, states)
        for k in range(len(states)):
            vals[k] = _held_op(ctx, cell, corner, states[k][0], nodesets[k], f"op{k}")
    table = {}
    for k, (vec, iq, _) in enumerate(states):
        p = vals[k][0]
        outs = {o: vals[k][1 + j] / V for j, o in enumerate(cell.outputs)}
        if iq is not None:
            want = outputs_of(cell, vec, iq)
            for o, lv in want.items():
                if lv is not None and abs(outs[o] - lv) > GLITCH:
                    raise SimError(f"{cell.name} {corner.name}: state {_state_key(vec)} stored {iq}: "
                                   f"{o} at {outs[o]:.2f} VDD in the .op, not {lv}")
        table[_state_key({**vec, **({'IQ': iq} if iq is not None else {})})] = p
        ctx.add({"bench": "leakage", "cell": cell.name, "corner": corner.name, "state": vec, "iq": iq,
                 "power": p, "outputs": outs})
    ctx.leak[(cell.name, corner.name)] = table


def _comb_sweep(ctx: Ctx, cell: Cell, corner, vecs: list) -> list:
    """[power, output voltages...] per input vector of a combinational cell (leakage_bench)."""
    V = corner.vdd
    pins = cell.inputs + cell.inouts
    L = header(f"{cell.name} {corner.name} leakage", corner, [ctx.dc_netlist(cell)[0]])
    L.append("VSWEEP s 0 0")
    _instance(L, cell, 0, pins, V)
    _pin_sources(L, 0, pins, V, list(enumerate(vecs)), "V(s)")
    L += [".control", "set filetype=ascii", f"dc VSWEEP 0 {num(len(vecs) - 0.5 / SWEEP_POINTS)} "
          f"{num(1 / SWEEP_POINTS)}", "write sweep.raw all", ".endc", ".end", ""]
    folder = ctx.folder("leakage", cell.name, corner.name)
    names, rows = raw_rows(ctx.runner.run("\n".join(L), ["sweep.raw"], folder, "leakage")["sweep.raw"])
    col = {n: k for k, n in enumerate(names)}
    at = {round(r[0] * SWEEP_POINTS): r for r in rows}        # the first vector: the swept source
    out = []
    for k, vec in enumerate(vecs):
        r = at.get((k + 1) * SWEEP_POINTS - 1)          # its last point
        if r is None:
            raise SimError(f"{cell.name} {corner.name}: no point of the leakage sweep for vector {k} ({folder})")
        p = -V * r[col["i(vdd0)"]] + sum(V * vec[q] * r[col[f"i(v0_{q.lower()})"]] for q in pins if vec[q])
        out.append([p] + [r[col[f"v(w0_{o.lower()})"]] for o in cell.outputs])
    return out


def _written(ctx: Ctx, cell: Cell, corner, states: list) -> list:
    """Per state its .nodeset for _held_op (x0.<node>, w0_<output>) from the transient that
    writes it (leakage_bench); every state also to ctx.states (every node at its voltage, for
    the runs that start from it)."""
    V = corner.vdd
    pins = cell.inputs + cell.inouts
    dcnet = ctx.dc_netlist(cell)[0]
    nodes = subckt_nodes(dcnet.read_text(), cell.name)
    groups = [[k] for k in range(len(states))] if cell.kind == "dynamic" else [list(range(len(states)))]
    L = header(f"{cell.name} {corner.name} state write", corner, [dcnet])
    read = {}                  # state -> (instance, time it is read)
    for i, ks in enumerate(groups):
        points, t = [], 0.0
        for k in ks:
            for j, v in enumerate(states[k][2]):
                points.append((t + j * WRITE_STEP, v))
            t += (len(states[k][2]) - 1) * WRITE_STEP + WRITE_SETTLE
            read[k] = (i, t)
        _instance(L, cell, i, pins, V)
        _pin_sources(L, i, pins, V, points)
    tend = max(t for _, t in read.values())
    tfirst = min(t for _, t in read.values())
    L += [".control", "set filetype=ascii", f"tran 50p {num(tend)} {num(tfirst - 0.05e-9)} 200p",
          "write state.raw all", ".endc", ".end", ""]
    res = ctx.runner.run("\n".join(L), ["state.raw"], ctx.folder("leakage", cell.name, corner.name, "write"),
                         "leakage")
    names, rows = raw_rows(res["state.raw"])
    col = {n: c for c, n in enumerate(names)}
    times = [r[0] for r in rows]
    out = []
    for k, (vec, iq, _) in enumerate(states):
        i, t = read[k]
        r = rows[max(0, bisect.bisect_right(times, t * (1 + 1e-9)) - 1)]
        at = {n: r[col[f"v(x{i}.{n.lower()})"]] for n in nodes if f"v(x{i}.{n.lower()})" in col}
        at.update({o: r[col[f"v(w{i}_{o.lower()})"]] for o in cell.outputs + cell.inouts})
        out.append({**{f"x0.{n.lower()}": v for n, v in at.items() if n in nodes},
                    **{f"w0_{o.lower()}": at[o] for o in cell.outputs + cell.inouts}})
        held = {n: at[n] for n in nodes if n in at}
        held.update({o: at[o] for o in cell.outputs})
        held.update({p: V * vec[p] for p in pins}, VDD=V, VSS=0.0)
        with ctx.lock:
            ctx.states.setdefault((cell.name, corner.name), {})[_state_key({**vec, "IQ": iq})] = held
    return out


def _held_op(ctx: Ctx, cell: Cell, corner, vec: dict, nodeset: dict, tag: str) -> list:
    """[power, output voltages...] of the cell at input vector vec, held by `nodeset`, in an
    .op deck of its own (a deck of many held instances takes as many Newton steps, for all of
    them, as the slowest one needs)."""
    V = corner.vdd
    pins = cell.inputs + cell.inouts
    L = header(f"{cell.name} {corner.name} leakage", corner, [ctx.dc_netlist(cell)[0]])
    L.append(f"VDD0 vdd0 0 {num(V)}")
    for p in pins:
        L.append(f"V0_{p} w0_{p.lower()} 0 {num(V * vec[p])}")
    ports = {p: f"w0_{p.lower()}" for p in pins}
    ports.update({o: f"w0_{o.lower()}" for o in cell.outputs}, VDD="vdd0", VSS="0")
    L.append("X0 " + " ".join(ports[p] for p in cell.ports) + f" {cell.name}")
    L.append(".nodeset " + " ".join(f"v({n})={num(v)}" for n, v in sorted(nodeset.items())))
    terms = [f"{num(V)}*i(vdd0)"] + [f"{num(V * vec[p])}*i(v0_{p.lower()})" for p in pins if vec[p]]
    exprs = ["-(" + " + ".join(terms) + ")"] + [f"v(w0_{o.lower()})" for o in cell.outputs]
    deck, files = op_deck(L, exprs)
    folder = ctx.folder("leakage", cell.name, corner.name, tag)
    got = read_print(ctx.runner.run(deck, files, folder, "leakage")["op.txt"])
    if OP_FAILED in (folder / "ngspice.log").read_text(errors="replace").lower():
        got = _shunted_op(ctx, L, exprs, folder.with_name(folder.name + "_shunted"))
    return got


# --------------------------------------------------------------------------- function of latches / flip-flops
PROBE = [("clk", 1), ("d", 1), ("clk", 0), ("d", 0), ("clk", 1), ("d", 1), ("clk", 0), ("clk", 1),
         ("d", 0), ("clk", 0), ("d", 1), ("clk", 1), ("clk", 0)]


def clock_gate(cell: Cell, model) -> dict:
    """An integrated clock gate: a latch transparent while the clock is low (high) whose
    output is clock AND (AND NOT) the stored enable: latch_posedge (latch_negedge)."""
    if model.kind != "latch":
        return None
    r = cell.roles
    for o in cell.outputs:
        if o not in cell.trees:
            continue
        ok = True
        for c in (0, 1):
            for iq in (0, 1):
                for dv in (0, 1):
                    v = {p: 0 for p in cell.inputs}
                    v.update({r.clk: c, r.d: dv, "IQ": iq, "IQN": 1 - iq})
                    want = (c if model.level == 0 else 1 - c) & iq
                    ok = ok and cell.out(o, v) == want
        if ok:
            return {"type": "latch_posedge" if model.level == 0 else "latch_negedge",
                    "clock": r.clk, "enable": r.d, "out": o}
    return None


def function_bench(ctx: Ctx, cell: Cell, corner):
    """Run the probe sequence; keep the candidate models that predict every settled
    output level; the cell.toml model must be among them."""
    r = cell.roles
    V = corner.vdd
    idle = {p: 1 - a for p, a in r.ctl.values()}
    vec = {p: 0 for p in cell.inputs}
    vec.update(idle)
    steps = [dict(vec)]
    for what, lv in PROBE:
        vec = {**vec, (r.clk if what == "clk" else r.d): lv}
        steps.append(dict(vec))
    for name, (p, a) in sorted(r.ctl.items()):           # assert and release each control
        fv = 0 if name == "clear" else 1
        vec = {**vec, r.d: 1 - fv}
        steps.append(dict(vec))
        vec = {**vec, r.clk: 1 - vec[r.clk]}
        steps.append(dict(vec))
        vec = {**vec, r.clk: 1 - vec[r.clk]}
        steps.append(dict(vec))
        vec = {**vec, p: a}
        steps.append(dict(vec))
        vec = {**vec, p: 1 - a}
        steps.append(dict(vec))
    T = 2e-9 if corner.name != "slow" else 3e-9
    st = Stimulus(dict(steps[0]))
    for j in range(1, len(steps)):
        for p in cell.inputs:
            if steps[j][p] != steps[j - 1][p]:
                st.add(p, steps[j][p], j * T, FAST)
    st.tstop = len(steps) * T
    fx = ctx.fixture(cell, corner, [], dc=True)
    wv = run_stims(ctx, fx, [st], ctx.folder("function", cell.name, corner.name), "function", 50e-12)[0]
    seen = []
    for j in range(len(steps)):
        t = (j + 1) * T - 0.05e-9
        lv = {}
        for o in cell.outputs:
            v = W.at(wv.t, wv[f"v({node(o)})"], t) / V
            lv[o] = 1 if v > 0.9 else 0 if v < 0.1 else None
        seen.append(lv)
    matching = []
    for m in CANDIDATES:
        tr = m.trace(r, steps)
        ok = all(pred is None or seen[j][o] == pred
                 for j in range(len(steps)) for o, pred in outputs_of(cell, steps[j], tr[j]).items())
        if ok:
            matching.append(m)
    decl = declared_model(r)
    # clear / preset: which way each output goes when the control is asserted
    ctl = {}
    for name, (p, a) in sorted(r.ctl.items()):
        for j in range(1, len(steps)):
            if steps[j][p] == a and steps[j - 1][p] != a:
                ctl[name] = {o: {"from": seen[j - 1][o], "to": seen[j][o]} for o in cell.outputs}
    ctx.add({"bench": "function", "cell": cell.name, "corner": corner.name,
             "matching": [m.label for m in matching], "declared": decl.label,
             "kind": decl.kind, "level": decl.level, "ok": decl in matching, "controls": ctl,
             "gating": clock_gate(cell, decl),
             "pins": {"clk": r.clk, "d": r.d, "ctl": {k: list(v) for k, v in r.ctl.items()}}})
    if decl not in matching:
        raise SimError(f"{cell.name} {corner.name}: the cell does not behave as a {decl.label} "
                       f"(matches: {[m.label for m in matching] or 'none'})")
    ctx.model[(cell.name, corner.name)] = decl


# --------------------------------------------------------------------------- table indices from the Liberty
def arc_indices(lib: Lib, lc, pin: str, output: str) -> dict:
    """{'slew': [...s], 'load': [...F]} of the Liberty's tables for pin -> output (any of
    its timing groups), else of any timing table of the output, else of any template."""
    cands = []
    if lc is not None:
        for t in lib.timings(lc):
            if t["pin"] == output and t["tables"]:
                cands.append((t["related"] != pin, t))
    for _, t in sorted(cands, key=lambda x: x[0]):
        for g in t["tables"].values():
            idx = lib.indices(g)
            if "slew" in idx and "load" in idx:
                return {"slew": [x * lib.time for x in idx["slew"]], "load": [x * lib.cap for x in idx["load"]]}
    for name, g in lib.templates.items():
        var = [g.attrs.get("variable_1"), g.attrs.get("variable_2")]
        if var == ["input_net_transition", "total_output_net_capacitance"]:
            nums = [[float(x) for x in " ".join(g.attrs[k]).replace(",", " ").split()] for k in ("index_1", "index_2")]
            return {"slew": [x * lib.time for x in nums[0]], "load": [x * lib.cap for x in nums[1]]}
    raise SimError("the Liberty has no delay table template")


def limit_loads(lib: Lib, lc, cell: Cell, fallback: float) -> dict:
    """{output: F}: each output pin's max_capacitance as the Liberty states it (P4 loads the output
    with it); an output without one at `fallback` (compare.py faults the missing attribute)."""
    pins = lib.pins(lc) if lc is not None else {}
    out = {}
    for o in cell.outputs:
        v = pins[o].attrs.get("max_capacitance") if o in pins else None
        out[o] = float(v) * lib.cap if v is not None else fallback
    return out


def typical_load(lib: Lib, lc, pin: str, output: str) -> float:
    """The load of constraint and pulse runs: the third load index of the output's tables
    (12 fF x drive in today's views).  A latch whose output is inside its loop needs
    longer pulses on larger loads; a scalar pulse width holds for one load only."""
    return arc_indices(lib, lc, pin, output)["load"][2]


def inner(idx: list) -> int:
    """The upper interval of a constraint table the check uses: the second (0.35..1.6 ns
    of a 3-index table; 0.35..0.8 ns of 0.02, 0.35, 0.8, 1.6, 3.2), not the slowest,
    whose ramps would make each run several times longer."""
    return max(0, min(len(idx) - 2, 1))


def mid(idx: list, k: int) -> float:
    k = max(0, min(k, len(idx) - 2))
    return gm(idx[k], idx[k + 1])


# --------------------------------------------------------------------------- combinational arcs
def comb_points(name: str, corner) -> list:
    """The points of comb_bench for a cell at a corner (see FULL_COMB)."""
    pts = ["P1", "P2"] if name in FULL_COMB else ["P2"] if corner.name == MAIN_CORNER else []
    return pts + ["P3", "P4"]


def comb_bench(ctx: Ctx, cell: Cell, corner, labels: list):
    """labels: P1 ideal ramps between the second and third slew and load indices; P2 through
    rk_inv_1 between the fourth and fifth; P3 ideal ramps at the last slew index and the first
    load index (on the table's own grid); P4 ideal ramps at the last slew index, every output
    loaded with its max_capacitance (with P3, where each arc's output transition reaches the
    Liberty's max_transition: compare._max_capacitance)."""
    lib = ctx.libs[corner.name]
    lc = lib.cell(cell.name)
    arcs = comb_arcs(cell)
    groups = {}
    for a in arcs:
        groups.setdefault((a.pin, a.side), []).append(a)
    drive = drive_of(cell.name)
    plans = {"ideal": [], "driven": []}
    for (pin, side), arcs_ in groups.items():
        idx = arc_indices(lib, lc, pin, arcs_[0].output)
        limits = limit_loads(lib, lc, cell, idx["load"][-1])
        pts = {"P1": ("ideal", mid(idx["slew"], 1), {o: mid(idx["load"], 1) for o in cell.outputs}),
               "P2": ("driven", mid(idx["slew"], 3), {o: mid(idx["load"], 3) for o in cell.outputs}),
               "P3": ("ideal", idx["slew"][-1], {o: idx["load"][0] for o in cell.outputs}),
               "P4": ("ideal", idx["slew"][-1], limits)}
        for label in labels:
            how, slew, load_ = pts[label]
            plans[how].append((pin, dict(side), arcs_, label, slew, load_))
    for how, plan in plans.items():
        if not plan:
            continue
        fx = ctx.fixture(cell, corner, cell.inputs if how == "driven" else [])
        makers = []
        for pin, side, arcs_, label, slew, load_ in plan:
            def make(scale, pin=pin, side=side, slew=slew, load_=load_, how=how):
                init = {p: side.get(p, 0) for p in cell.inputs}
                init[pin] = 0
                loads = dict(load_)
                st = Stimulus(init, loads=loads)
                cs = 0.0
                if how == "driven":
                    cs = driver_cap(ctx, corner, slew)
                    st.driven = {p: (cs if p == pin else 1e-15) for p in cell.inputs}
                g = scale * settle(ctx, corner, slew, loads, drive, cs)
                e1 = st.add(pin, 1, 0.2e-9 + slew / (SLEW_HI - SLEW_LO), slew)
                st.add(pin, 0, e1.end + g + slew / (SLEW_HI - SLEW_LO) / 2, slew)
                st.tstop = st.edges[-1].end + g
                return st
            makers.append(make)
        res = run_settled(ctx, fx, makers, ctx.folder("comb", cell.name, corner.name, how), "comb")
        for (pin, side, arcs_, label, slew, load_), (st, wv) in zip(plan, res):
            for k, (e, ws, we) in enumerate(st.windows()):
                w = window_values(fx, st, wv, e, ws, we)
                before = {**side, pin: 1 - e.level}
                after = {**side, pin: e.level}
                ctx.add({"bench": "comb", "cell": cell.name, "corner": corner.name, "point": label,
                         "driver": DRIVER if how == "driven" else "ideal", "related": pin, "side": side,
                         "n_sides": arcs_[0].n_sides, "target_slew": slew, "edge": k,
                         "expected": {a.output: a.sense for a in arcs_},
                         "state_before": before, "state_after": after,
                         "kind": "combinational", **w})


# --------------------------------------------------------------------------- latches and flip-flops: clock bench
def seq_sequence(cell: Cell, model, slew: float) -> tuple:
    """(initial levels, [(pin, level, slew, prelude)]): a prelude, then for data 1 and 0:
    the data edge and four clock edges; a latch: data edges while transparent; every
    clear / preset asserted and released."""
    r = cell.roles
    L = model.level
    idle = {p: 1 - a for p, a in r.ctl.values()}
    init = {p: 0 for p in cell.inputs}
    init.update(idle)
    seq = []
    if model.kind == "ff":
        init[r.clk] = 1 - L
        seq += [(r.clk, L, FAST, True), (r.clk, 1 - L, FAST, True)]
    else:
        init[r.clk] = L
        seq += [(r.clk, 1 - L, FAST, True)]
    for dv in (1, 0):
        seq += [(r.d, dv, FAST, True)] + [(r.clk, lv, slew, False) for lv in (L, 1 - L, L, 1 - L)]
    if model.kind == "latch":
        seq += [(r.clk, L, FAST, True), (r.d, 1, slew, False), (r.d, 0, slew, False), (r.clk, 1 - L, FAST, True)]
    for name, (p, a) in sorted(r.ctl.items()):
        fv = 0 if name == "clear" else 1
        seq += [(r.d, 1 - fv, FAST, True), (r.clk, L, FAST, True), (r.clk, 1 - L, FAST, True),
                (p, a, slew, False), (p, 1 - a, slew, False)]
    return init, seq


def classify(cell: Cell, model, before: dict, after: dict, iq0, iq1, pin: str) -> str:
    o0, o1 = outputs_of(cell, before, iq0), outputs_of(cell, after, iq1)
    moved = [o for o in cell.outputs if o0[o] is not None and o1[o] is not None and o0[o] != o1[o]]
    r = cell.roles
    direct = [o for o in cell.outputs if cell.functions.get(o, "").strip() in ("IQ", "IQN")]
    if not moved:
        return "noswitch" if iq0 == iq1 and iq0 is not None else "internal"
    if pin in [p for p, _ in r.ctl.values()]:
        return "control"
    if pin == r.clk:
        if iq0 == iq1:
            return "combinational"
        return "edge" if set(moved) <= set(direct) and model.kind in ("ff", "latch") else "internal"
    if pin == r.d and model.kind == "latch":
        return "combinational"
    return "internal"


def clock_bench(ctx: Ctx, cell: Cell, corner):
    """Four points: P1 all pins ideal ramps; P2 every pin through rk_inv_1; P3 ideal ramps at
    the last slew index and every output at the first load index (on the tables' grid); P4 ideal
    ramps at the last slew index and every output at its max_capacitance.  At P1 and P2 output
    loads differ between outputs (a flip-flop's Q and Q_N), so that each output's table is
    checked with the other output loaded differently."""
    lib = ctx.libs[corner.name]
    lc = lib.cell(cell.name)
    model = ctx.model[(cell.name, corner.name)]
    r = cell.roles
    o0 = cell.outputs[0]
    idx = arc_indices(lib, lc, r.clk, o0)
    drive = drive_of(cell.name)
    limits = limit_loads(lib, lc, cell, idx["load"][-1])
    for label, how, slew, loads in (
            ("P1", "ideal", mid(idx["slew"], 1), {o: mid(idx["load"], (1, 3)[k % 2]) for k, o in enumerate(cell.outputs)}),
            ("P2", "driven", mid(idx["slew"], 3), {o: mid(idx["load"], (3, 1)[k % 2]) for k, o in enumerate(cell.outputs)}),
            ("P3", "ideal", idx["slew"][-1], {o: idx["load"][0] for o in cell.outputs}),
            ("P4", "ideal", idx["slew"][-1], limits)):
        fx = ctx.fixture(cell, corner, cell.inputs if how == "driven" else [])
        cs = driver_cap(ctx, corner, slew) if how == "driven" else 0.0

        def make(scale):
            init, seq = seq_sequence(cell, model, slew)
            st = Stimulus(init, loads=loads)
            if how == "driven":
                st.driven = {p: cs for p in cell.inputs}
            t = 0.3e-9
            for p, lv, s, pre in seq:
                full = s / (SLEW_HI - SLEW_LO)
                e = st.add(p, lv, t + full / 2, s, pre)
                t = e.end + scale * settle(ctx, corner, s, loads, drive, cs)
            st.tstop = t
            return st
        (st, wv), = run_settled(ctx, fx, [make], ctx.folder("clock", cell.name, corner.name, label), "clock")
        iq = None
        cur = dict(st.init)
        iq = model.trace(r, [cur])[0]
        for k, (e, ws, we) in enumerate(st.windows()):
            before = dict(cur)
            cur = {**cur, e.pin: e.level}
            iq1 = model.step(r, iq, before, cur)
            kind = classify(cell, model, before, cur, iq, iq1, e.pin)
            w = window_values(fx, st, wv, e, ws, we)
            ctx.add({"bench": "clock", "cell": cell.name, "corner": corner.name, "point": label,
                     "driver": DRIVER if how == "driven" else "ideal", "related": e.pin,
                     "state_before": before, "state_after": cur, "iq_before": iq, "iq_after": iq1,
                     "kind": kind, "data": cur[r.d], "prelude": e.prelude,
                     "target_slew": slew, "edge": k, **w})
            iq = iq1


# --------------------------------------------------------------------------- constraints and pulses
def _start(cell: Cell, levels: dict, iq: int) -> dict:
    """Every input's level at t = 0 (controls inactive and other inputs 0 unless given);
    the run starts from this input vector with `iq` stored, held by .nodeset."""
    init = {p: 0 for p in cell.inputs}
    init.update({p: 1 - a for p, a in cell.roles.ctl.values()})
    init.update(levels)
    return init


def constraint_keys(cell: Cell, model) -> list:
    """(kind, variant, constrained pin, its edge level, related edge level) of every
    constraint: setup / hold for data 1 and 0 (the data edge's new level); recovery /
    removal of each clear / preset of a flip-flop (the release edge)."""
    r = cell.roles
    L = model.level
    close = L if model.kind == "ff" else 1 - L        # the capture / closing edge goes to this level
    keys = []
    for kind in ("setup", "hold"):
        for dv in (1, 0):
            keys.append((kind, dv, r.d, dv, close))
    if model.kind == "ff":
        for name, (p, a) in sorted(r.ctl.items()):
            for kind in ("recovery", "removal"):
                keys.append((kind, name, p, 1 - a, close))
    return keys


def constraint_stim(cell: Cell, model, key: tuple, tau: float, sc: float, sr: float, g: tuple,
                    driven: dict, loads: dict) -> tuple:
    """Stimulus of one constraint run (tau s: the constraint time) and (event of the
    constrained pin, event of the related clock edge).  g: (settling time after a
    prelude edge, after the last edge)."""
    kind, var, cp, clv, rlv = key
    r = cell.roles
    L = model.level
    fc, fr = sc / (SLEW_HI - SLEW_LO), sr / (SLEW_HI - SLEW_LO)
    ff = model.kind == "ff"
    if kind in ("setup", "hold"):
        dv = var
        iq = dv if kind == "hold" and ff else 1 - dv          # a flip-flop's hold: the edge captures 1 - dv
        init = _start(cell, {r.clk: 1 - L if ff else L, r.d: 1 - dv}, iq)
    else:
        p, a = r.ctl[var]
        fv = 0 if var == "clear" else 1
        iq = fv
        init = _start(cell, {r.clk: 1 - L, r.d: 1 - fv, p: a}, iq)
    st = Stimulus(init, driven=dict(driven), loads=dict(loads), iq0=iq)
    before = kind in ("setup", "recovery")
    tc = g[0] + fr / 2 + fc + (max(0.0, tau) if before else max(0.0, -tau))
    ec = st.add(r.clk, rlv, tc, sr)
    ed = st.add(cp, clv, tc - tau if before else tc + tau, sc)
    st.tstop = max(ec.end, ed.end) + g[1]
    return st, ed, ec


def expectations(cell: Cell, model, st: Stimulus) -> dict:
    """What the model says a stimulus does (used on the reference run of a constraint,
    where it is far met): per output its level at the start of the check and at the
    end, and the edge (pin, level) after which it switches, if it does."""
    r = cell.roles
    cur = dict(st.init)
    iq = st.iq0 if st.iq0 is not None else model.trace(r, [cur])[0]
    start, moves = None, {}
    for e in sorted(st.edges, key=lambda e: e.t50):
        before = dict(cur)
        cur = {**cur, e.pin: e.level}
        iq1 = model.step(r, iq, before, cur)
        if e.t50 >= st.quiet:
            if start is None:
                start = outputs_of(cell, before, iq)
            o0, o1 = outputs_of(cell, before, iq), outputs_of(cell, cur, iq1)
            for o in cell.outputs:
                if o0[o] != o1[o]:
                    moves[o] = (e.pin, e.level)
        iq = iq1
    final = outputs_of(cell, cur, iq)
    return {o: {"start": start[o], "want": final[o],
                "after": moves.get(o) if start[o] is not None and start[o] != final[o] else None}
            for o in cell.outputs}


def judge(cell: Cell, st: Stimulus, wv, V: float, expect: dict, ref: dict = None) -> dict:
    """Per output: it ends at the wanted level; if it switches, its delay after the
    edge that switches it is at most (1 + PUSHOUT) times the reference run's; if it
    holds, it moves by less than GLITCH * VDD."""
    res = {"ok": True, "outputs": {}}
    for o in cell.outputs:
        x = expect[o]
        vo = wv[f"v({node(o)})"]
        v0 = W.at(wv.t, vo, st.quiet) / V
        if x["start"] is None or abs(v0 - x["start"]) > GLITCH:
            raise SimError(f"{cell.name}: {o} starts at {v0:.2f} VDD, not {x['start']} (the held state was lost)")
        want = x["want"]
        end = W.at(wv.t, vo, st.tstop - 1e-12) / V
        d = {"end": end, "want": want}
        ok = want is not None and abs(end - want) < GLITCH
        if x["after"]:
            e = next(e for e in st.edges if (e.pin, e.level) == tuple(x["after"]) and e.t50 >= st.quiet)
            ein = pin_edge(wv, e, V)
            tout = W.crossings(wv.t, vo, 0.5 * V, bool(want), st.quiet)
            if ein and tout:
                d["delay"] = tout[-1] - ein["t50"]
                if ref is not None:
                    ok = ok and d["delay"] <= (1 + PUSHOUT) * ref["outputs"][o]["delay"]
            else:
                ok = False
            d["mode"] = "moves"
        else:
            lo, hi = W.extremes(wv.t, vo, st.quiet, st.tstop)
            d["excursion"] = max(hi / V - want, want - lo / V) if want is not None else 1.0
            ok = ok and d["excursion"] < GLITCH
            d["mode"] = "holds"
        d["ok"] = ok
        res["outputs"][o] = d
        res["ok"] = res["ok"] and ok
    return res


def pin_edge(wv, e, V: float) -> dict:
    """The edge e as the DUT's pin sees it: 50 % time and 20-80 % slew."""
    return W.edge(wv.t, wv[f"v({node(e.pin)})"], V, bool(e.level), e.start - 1e-12)


def margin(res: dict, ref: dict) -> float:
    """How far a judged run is from its limits, as a fraction of each limit's room (the
    least over the outputs): 1 for an output that switches as fast as in the reference
    run or holds without a ripple, 0 at PUSHOUT / GLITCH, negative beyond; None when an
    output ends at the wrong level or gives no delay (no distance to read)."""
    ms = []
    for o, d in res["outputs"].items():
        if d["want"] is None or abs(d["end"] - d["want"]) >= GLITCH:
            return None
        if d["mode"] == "moves":
            r = (ref or {}).get("outputs", {}).get(o, {}).get("delay")
            if d.get("delay") is None or not r:
                return None
            ms.append(((1 + PUSHOUT) * r - d["delay"]) / (PUSHOUT * r))
        else:
            ms.append((GLITCH - d["excursion"]) / GLITCH)
    return min(ms) if ms else None


def replay(it: dict, answer) -> tuple:
    """The bisection (RESOLUTION, MAX_STEPS) of one item, its pass / fail answers asked
    of answer(tau) -> True / False / None (not known).  The bracket starts at the seed
    +- max(SPAN, SPAN_MIN) and is widened (doubled) until it holds a failing and a passing
    end, then halved; a failure above a pass (not monotonic) reopens the upper end.
    Returns ("stuck", [taus not known]) at the first step that needs a run, ("done",
    (failing tau or None, passing tau, at_limit)) or ("open", None) after MAX_STEPS."""
    span = max(SPAN * abs(it["seed"]), SPAN_MIN)
    lo = max(it["lo_limit"], it["seed"] - span)
    hi = max(lo + 2 * RESOLUTION, it["seed"] + span)
    span = hi - lo
    lo_known = hi_known = at_limit = False
    fail = None
    for _ in range(MAX_STEPS):
        asked = [lo] if not lo_known else []
        asked += [hi] if not hi_known else []
        asked += [0.5 * (lo + hi)] if lo_known and hi_known else []
        got = [answer(tau) for tau in asked]
        if None in got:
            return "stuck", [tau for tau, ok in zip(asked, got) if ok is None]
        for tau, ok in zip(asked, got):
            if ok:              # the smallest passing tau above every failing one
                if not (lo_known and tau < lo) and (not hi_known or tau < hi):
                    hi, hi_known = tau, True
            elif not lo_known or tau > lo:
                lo, lo_known, fail = tau, True, tau
                if hi_known and tau >= hi:
                    hi_known = False
        if not lo_known:                                # everything passed so far: widen downwards
            if hi <= it["lo_limit"] + 1e-15:
                lo, lo_known, at_limit = hi, True, True
            else:
                span *= 2
                lo = max(it["lo_limit"], hi - span)
        elif not hi_known:                              # everything failed so far: widen upwards
            span *= 2
            hi = lo + span
        if lo_known and hi_known and (at_limit or hi - lo <= RESOLUTION):
            return "done", (fail, hi, at_limit)
    return "open", None


def guess(it: dict) -> tuple:
    """(tau, side): where the margin crosses 0, from the item's runs {tau: (ok, margin,
    measured)}, and which of the two runs around it to make (None: both; "fail" / "pass":
    the one on that side only); (None, None): no guess, the bisection's own step.
    * The reference run alone: the seed less the reference run's offset (tau at the pins
      less tau at the sources: the drivers' delays), the first guess.
    * The line through the nearest failing and passing runs when both have a margin and
      they are within SECANT_REACH (regula falsi); else the secant through the two nearest
      runs of one side whose margins grow with tau, the run beyond it only; a secant that
      crosses 0 farther than it["reach"] (SECANT_REACH, doubled each time, while at most
      REACH_MAX) goes that far.
    * No margin to go by: a step out from the nearest pass down or the nearest failure up
      (whichever is nearer the first guess), RESOLUTION / 2 and then twice the last, up to
      GALLOP_MAX (a limit just beside the first guess), the run beyond it only.
    Always within (nearest failure, nearest pass]."""
    runs = it["runs"]
    fails = sorted(t for t, r in runs.items() if not r[0])
    passes = sorted(t for t, r in runs.items() if r[0])
    f = fails[-1] if fails else None
    p = passes[0] if passes else None
    m = {t: r[1] for t, r in runs.items()}
    if len(runs) == 1:
        ref = runs[it["ref_tau"]][2]
        it["first"] = it["seed"] - ((ref["tau"] - it["ref_tau"]) if ref else 0.0)
        return it["first"], None
    g = side = None
    if f is not None and p is not None and None not in (m[f], m[p]) and m[p] > m[f] and p - f <= SECANT_REACH:
        g = f + (p - f) * m[f] / (m[f] - m[p])
    else:
        for a, b, s in ((p, passes[1] if len(passes) > 1 else None, "fail"),
                        (fails[-2] if len(fails) > 1 else None, f, "pass")):
            if a is None or b is None or None in (m[a], m[b]) or m[b] <= m[a]:
                continue
            x = a - m[a] * (b - a) / (m[b] - m[a])
            if not b - it["reach"] <= x <= a + it["reach"]:     # too far to believe: go that far
                if it["reach"] > REACH_MAX:
                    continue
                x = min(max(x, a - it["reach"]), b + it["reach"])
                it["reach"] *= 2
            g, side = x, s
            break
        if g is None and it["step"] <= GALLOP_MAX:
            it["step"] *= 2
            if f is None or p is not None and abs(p - it["first"]) <= abs(f - it["first"]):
                g, side = p - it["step"] / 2, "fail"
            else:
                g, side = f + it["step"] / 2, "pass"
    if g is None or (f is not None and g <= f):
        return None, None
    return (g if p is None else min(g, p)), side


def search_items(its: list, run, label: str = "") -> None:
    """The search of search_keys for items that share one way of running: run(batch: [(item,
    tau)]) -> [(judge result, measured tau or None)].  The reference runs first (an item
    that fails there gets it["failed"]), then rounds: per item the runs its bisection needs,
    or those its guess asks for.  Leaves it["done"] = (failing tau or None, passing tau,
    at_limit) of the items that converge, it["open"] on those that do not in MAX_STEPS, and
    it["runs"] = {tau: (ok, margin, measured)}."""
    for it, (res, mt) in zip(its, run([(it, it["ref_tau"]) for it in its])):
        it["failed"] = not res["ok"]
        it["ref"] = res
        it["runs"] = {it["ref_tau"]: (True, margin(res, res), mt)}
        it["ordered"] = True
        it["step"], it["reach"] = RESOLUTION / 2, SECANT_REACH
    live = [it for it in its if not it["failed"]]
    for rnd in range(3 * MAX_STEPS):
        batch = []
        for it in live:
            state, got = replay(it, known(it))
            if state == "open":
                it["open"] = True
                continue
            if state == "done":
                want = [t for t in got[:2] if t is not None and t not in it["runs"]]
                if not want:
                    it["done"] = got
                    continue
            else:
                want = got
                g, side = guess(it) if it["ordered"] and rnd < MAX_STEPS else (None, None)
                if g is not None:
                    ask = known(it)
                    hstate, hgot = replay(it, lambda tau: ask(tau) if ask(tau) is not None else tau >= g)
                    pair = [t for t in (hgot[:2] if hstate == "done" else ()) if t is not None
                            and t not in it["runs"]]
                    if side:        # an extrapolation: the run beyond the guess only, if not made yet
                        pair = [t for t in pair if (t < g) == (side == "fail")]
                    want = pair or want
            batch += [(it, tau) for tau in want]
        for (it, tau), (res, mt) in zip(batch, run(batch) if batch else []):
            ok = res["ok"]
            if DEBUG:
                print("search", label, it["key"], f"{tau * 1e12:.2f}", ok, margin(res, it["ref"]))
            if any((t <= tau and r[0] and not ok) or (t >= tau and ok and not r[0]) for t, r in it["runs"].items()):
                it["ordered"] = False
            it["runs"][tau] = (ok, margin(res, it["ref"]), mt)
        live = [it for it in live if "done" not in it and "open" not in it]
        if not live:
            break
    for it in live:
        it["open"] = True


def known(it: dict):
    """answer(tau) of an item: a run's answer, or what its runs say by order (a pass passes
    every larger tau, a failure fails every smaller one) unless they are not in order, or
    None."""
    runs = it["runs"]

    def answer(tau):
        if tau in runs:
            return runs[tau][0]
        if it["ordered"]:
            if any(ok and t <= tau for t, (ok, _, _) in runs.items()):
                return True
            if any(not ok and t >= tau for t, (ok, _, _) in runs.items()):
                return False
        return None
    return answer


def search_keys(ctx: Ctx, cell: Cell, corner, items: list, bench: str) -> list:
    """items: [{key, make(tau) -> (stimulus, measured-tau function), seed, lo_limit,
    ref_tau, fx}]: per item the smallest tau that passes (judge) within RESOLUTION: the
    answer of the bisection that replay() describes, found with fewer runs (search_items).
    Every run's margin (margin()) places a guess of the limit (guess()); the bisection is
    replayed as if the limit were there, and its last failing and passing taus are run.
    Where they fail and pass, every step of the bisection is answered by runs made (a pass
    at tau passes every larger tau, a failure every smaller one) and the answer is the
    bisection's; otherwise the next guess knows more.  A run that contradicts that order
    (not monotonic), or more than MAX_STEPS rounds, and the item runs the bisection's own
    steps from there.  The items that start from the same held state run in one session
    (sim.Session: one ngspice process, the netlist loaded once), round after round.
    Returns the items found; an item that fails even far met or does not converge is a
    bench error (ctx.errors), the others go on."""
    V = corner.vdd
    model = ctx.model[(cell.name, corner.name)]
    groups = {}
    for it in items:
        st = it["make"](it["ref_tau"])[0]
        groups.setdefault((it["how"], _state_key({**st.init, "IQ": st.iq0})), []).append(it)
    for g, ((how, skey), its) in enumerate(sorted(groups.items())):
        fx = its[0]["fx"]
        held = ctx.held(cell, corner, skey, dc=fx.dut_netlist is not None)
        if held is None:
            raise SimError(f"{cell.name} {corner.name}: no written state {skey} to start {bench} runs from")
        netlist = fx.netlist(f"{cell.name} {corner.name} {bench}", held)
        with ctx.runner.session(netlist, ctx.folder(bench, cell.name, corner.name, how, f"state{g}"), bench) as s:
            def run(batch: list, s=s, fx=fx) -> list:
                made = [it["make"](tau) for it, tau in batch]
                res = s.run([fx.tran(m[0], TMAX_SEARCH * ctx.step_scale) for m in made])
                out = []
                for (it, tau), m, text in zip(batch, made, res.values()):
                    wv = W.read(text)
                    if "expect" not in it:          # the reference run: what the cell must do
                        it["expect"] = expectations(cell, model, m[0])
                    out.append((judge(cell, m[0], wv, V, it["expect"], it.get("ref")), m[1](wv)))
                return out
            search_items(its, run, f"{cell.name} {corner.name}")
    failed = [f"{cell.name} {corner.name} {bench} {it['key']}: fails even at {it['ref_tau']:.3g} s "
              f"({it['ref']['outputs']})" for it in items if it["failed"]]
    items = [it for it in items if not it["failed"]]
    for it in items:
        if "done" in it:
            fail, hi, at_limit = it["done"]
            it["pass_m"] = it["runs"][hi][2]
            it["fail_m"] = it["runs"][fail][2] if fail is not None else None
            it["at_limit"] = at_limit
            it["searched"] = len(it["runs"])
            if it["pass_m"] is None:
                failed.append(f"{cell.name} {corner.name} {bench} {it['key']}: the pin edges were not measured")
    stuck = [it["key"] for it in items if "done" not in it]
    if stuck:
        failed.append(f"{cell.name} {corner.name} {bench}: {stuck} did not converge in {MAX_STEPS} steps")
    with ctx.lock:
        ctx.errors.extend(failed)
    return [it for it in items if "done" in it and it["pass_m"] is not None]


def constraint_tables(lib: Lib, lc, pin: str, related: str, kind: str) -> list:
    if lc is None:
        return []
    return [t for t in lib.timings(lc) if t["pin"] == pin and t["related"] == related
            and t["type"].startswith(kind + "_")]


def constraint_bench(ctx: Ctx, cell: Cell, corner):
    lib = ctx.libs[corner.name]
    lc = lib.cell(cell.name)
    model = ctx.model[(cell.name, corner.name)]
    r = cell.roles
    V = corner.vdd
    loads = {o: typical_load(lib, lc, r.clk, o) for o in cell.outputs}
    drive = drive_of(cell.name)
    items = []
    for key in constraint_keys(cell, model):
        kind, var, cp, clv, rlv = key
        tabs = constraint_tables(lib, lc, cp, r.clk, kind)
        tkind = "rise_constraint" if clv else "fall_constraint"
        tg = next((t["tables"][tkind] for t in tabs if tkind in t["tables"]), None)
        if tg is not None:
            idx = lib.indices(tg)
            ci = [x * lib.time for x in idx.get("constrained", [0.06, 0.35, 1.6])]
            ri = [x * lib.time for x in idx.get("related", [0.06, 0.35, 1.6])]
        else:
            ci = ri = [x * 1e-9 for x in (0.06, 0.35, 1.6)]
        points = [("P1", "ideal", mid(ci, 0), mid(ri, inner(ri))), ("P2", "driven", mid(ci, inner(ci)), mid(ri, 0))]
        for label, how, sc, sr in points if corner.name == MAIN_CORNER else points[1:]:
            seed = 0.0
            if tg is not None:
                at = {"constrained": sc / lib.time, "related": sr / lib.time}
                seed = lib.lookup(tg, **at) * lib.time
            driven = {}
            if how == "driven":
                driven = {p: driver_cap(ctx, corner, sc if p == cp else sr) for p in cell.inputs}
            fx = ctx.fixture(cell, corner, cell.inputs if how == "driven" else [], dc=True)
            cs = max(driven.values(), default=0.0)
            g = (START, settle(ctx, corner, max(sc, sr), loads, drive, cs))
            before = kind in ("setup", "recovery")

            def make(tau, key=key, sc=sc, sr=sr, g=g, driven=driven, before=before):
                st, ed, ec = constraint_stim(cell, model, key, tau, sc, sr, g, driven, loads)

                def measured(wv, ed=ed, ec=ec, before=before):
                    a, b = pin_edge(wv, ed, V), pin_edge(wv, ec, V)
                    if a is None or b is None:
                        return None
                    tau = (b["t50"] - a["t50"]) if before else (a["t50"] - b["t50"])
                    return {"tau": tau, "slew_constrained": a["slew"], "slew_related": b["slew"]}
                return st, measured
            # far met: well beyond the seed, and beyond both ramps (t50 to t50)
            ref_tau = max(1.5e-9, 3 * abs(seed)) + 0.5 * (sc + sr) / (SLEW_HI - SLEW_LO)
            items.append({"key": (kind, var, label), "how": how, "fx": fx, "make": make, "seed": seed,
                          "lo_limit": -5e-9, "ref_tau": ref_tau, "sc": sc, "sr": sr, "tkind": tkind,
                          "pin": cp, "related": r.clk, "rlv": rlv})
    for it in search_keys(ctx, cell, corner, items, "constraint"):
        kind, var, label = it["key"]
        ctx.add({"bench": "constraint", "cell": cell.name, "corner": corner.name, "kind": kind,
                 "variant": var, "point": label, "driver": DRIVER if it["how"] == "driven" else "ideal",
                 "pin": it["pin"], "related": it["related"], "table": it["tkind"],
                 "related_edge": "rising" if it["rlv"] else "falling",
                 "target_constrained": it["sc"], "target_related": it["sr"],
                 "slew_constrained": it["pass_m"]["slew_constrained"],
                 "slew_related": it["pass_m"]["slew_related"],
                 "value": it["pass_m"]["tau"], "failing": (it["fail_m"] or {}).get("tau"), "seed": it["seed"],
                 "at_limit": it.get("at_limit", False), "runs": it["searched"]})


def pulse_keys(cell: Cell, model) -> list:
    """(pin, level, data value or control name) of every pulse the cell needs to work."""
    r = cell.roles
    L = model.level
    keys = [(r.clk, L, dv) for dv in (1, 0)]
    if model.kind == "ff":
        keys += [(r.clk, 1 - L, dv) for dv in (1, 0)]
    keys += [(p, a, name) for name, (p, a) in sorted(r.ctl.items())]
    return keys


def pulse_stim(cell: Cell, model, key: tuple, w: float, g: tuple, loads: dict) -> tuple:
    pin, lvl, var = key
    r = cell.roles
    L = model.level
    s = PULSE_SLEW
    ff = model.kind == "ff"
    if pin in [p for p, _ in r.ctl.values()]:
        fv = 0 if var == "clear" else 1
        iq = 1 - fv
        init = _start(cell, {r.clk: 1 - L if ff else 1 - L, r.d: iq}, iq)
    else:
        dv = var
        iq = 1 - dv
        # data ready, 1 - dv stored; a pulse to L opens (latch) / captures (ff); a flip-flop's
        # pulse to 1 - L lets the master follow the data, its end captures it
        init = _start(cell, {r.clk: 1 - lvl, r.d: dv}, iq)
    st = Stimulus(init, loads=dict(loads), iq0=iq)
    full = s / (SLEW_HI - SLEW_LO)
    e1 = st.add(pin, lvl, g[0] + full, s)
    e2 = st.add(pin, 1 - lvl, e1.t50 + w, s)
    st.tstop = e2.end + g[1]
    return st, e1, e2


def pulse_bench(ctx: Ctx, cell: Cell, corner):
    lib = ctx.libs[corner.name]
    lc = lib.cell(cell.name)
    model = ctx.model[(cell.name, corner.name)]
    V = corner.vdd
    loads = {o: typical_load(lib, lc, cell.roles.clk, o) for o in cell.outputs}
    g = (START, settle(ctx, corner, PULSE_SLEW, loads, drive_of(cell.name)))
    fx = ctx.fixture(cell, corner, [], dc=True)
    pins = lib.pins(lc) if lc is not None else {}
    items = []
    for key in pulse_keys(cell, model):
        pin, lvl, var = key
        seed = 0.3e-9
        pg = pins.get(pin)
        if pg is not None:
            a = pg.attrs.get(f"min_pulse_width_{'high' if lvl else 'low'}")
            if a is not None:
                seed = float(a) * lib.time

        def make(w, key=key):
            st, e1, e2 = pulse_stim(cell, model, key, w, g, loads)

            def measured(wv, e1=e1, e2=e2):
                a, b = pin_edge(wv, e1, V), pin_edge(wv, e2, V)
                return None if a is None or b is None else {"tau": b["t50"] - a["t50"], "slew": a["slew"]}
            return st, measured
        items.append({"key": key, "how": "ideal", "fx": fx, "make": make, "seed": seed,
                      "lo_limit": PULSE_SLEW / (SLEW_HI - SLEW_LO) * 1.01, "ref_tau": max(3e-9, 3 * seed)})
    for it in search_keys(ctx, cell, corner, items, "pulse"):
        pin, lvl, var = it["key"]
        ctx.add({"bench": "pulse", "cell": cell.name, "corner": corner.name, "pin": pin,
                 "level": "high" if lvl else "low", "variant": var, "slew": PULSE_SLEW,
                 "value": it["pass_m"]["tau"], "failing": (it["fail_m"] or {}).get("tau"),
                 "seed": it["seed"], "at_limit": it.get("at_limit", False), "runs": it["searched"]})


# --------------------------------------------------------------------------- pin capacitance of pins no timing bench toggles
def cap_bench(ctx: Ctx, cell: Cell, corner, pins: list):
    """Each pin rises and falls (an ideal ramp at the middle slew) with the other pins
    at all 0 and at all 1 (latch / flip-flop controls inactive, the clock at both
    levels); states in which the pin's source carries a DC current (the cell drives
    the pin) are left out."""
    V = corner.vdd
    allp = cell.inputs + cell.inouts
    slew = 0.2e-9
    fx = ctx.fixture(cell, corner, [], dc=True)
    makers, meta = [], []
    for pin in pins:
        others = [p for p in allp if p != pin]
        if cell.roles:
            ctl = {p: 1 - a for p, a in cell.roles.ctl.values()}
            bases = [{**{p: v for p in others}, **{p: x for p, x in ctl.items() if p != pin}} for v in (0, 1)]
        else:
            bases = [{p: v for p in others} for v in (0, 1)]
        for base in bases:
            def make(scale, pin=pin, base=base):
                st = Stimulus({**base, pin: 0}, loads={o: 5e-15 for o in cell.outputs})
                g = scale * 3e-9
                e = st.add(pin, 1, 0.3e-9 + slew, slew)
                st.add(pin, 0, e.end + g, slew)
                st.tstop = st.edges[-1].end + g
                return st
            makers.append(make)
            meta.append((pin, base))
    # outputs of dynamic cells need not settle at a rail: no settle rule here.  The default
    # solver: a dynamic cell starts from the state the first .op finds, and with KLU that can
    # be another one
    stims = [m(1.0) for m in makers]
    waves = run_stims(ctx, fx, stims, ctx.folder("cap", cell.name, corner.name), "cap", klu=False)
    for (pin, base), st, wv in zip(meta, stims, waves):
        vec, sign = pin_current(fx, pin)
        # the pin's current over the last fifth of each window (settled: the mean, since
        # the trapezoidal rule rings on a capacitor driven by an ideal source)
        dc = [abs(W.integral(wv.t, wv[vec], we - 0.2 * (we - ws), we) / (0.2 * (we - ws)))
              for e, ws, we in st.windows()]
        for e, ws, we in st.windows():
            w = window_values(fx, st, wv, e, ws, we)
            ctx.add({"bench": "cap", "cell": cell.name, "corner": corner.name, "pin": pin,
                     "pin_dir": w["pin_dir"], "state": base, "slew": w.get("slew"), "charge": w["charge"],
                     "dc_current": max(dc), "conflict": max(dc) > CONFLICT_A})


# --------------------------------------------------------------------------- post-processing
def derive(points: list, leak: dict) -> None:
    """Energies less leakage, C V^2 of rising outputs and the pin's own no-switch energy;
    pin capacitance from charge."""
    nos = {}
    for p in points:
        if p["bench"] == "clock" and p["kind"] == "noswitch" and not p["prelude"] and p.get("slew"):
            nos.setdefault((p["cell"], p["corner"], p["point"], p["related"], p["pin_dir"]), []).append(p)
    for p in points:
        if p["bench"] not in ("comb", "clock"):
            continue
        V = p["vdd"]
        lk = leak.get((p["cell"], p["corner"]), {})
        pl = sum(lk.values()) / len(lk) if lk else 0.0
        p["leak_energy"] = pl * p["window"]
        p["static_energy"] = p["energy"] - p["leak_energy"]
        cv2 = sum(o["load"] * V * V for o in p["outputs"].values() if o["dir"] == "rise")
        p["cv2"] = cv2
        p["cap"] = abs(p["charge"]) / V
        key = (p["cell"], p["corner"], p["point"], p["related"], p["pin_dir"])
        if p["kind"] == "noswitch":
            continue
        ns = nos.get(key)
        p["pin_energy"] = sum(x["energy"] - pl * x["window"] for x in ns) / len(ns) if ns else 0.0
        p["arc_energy"] = p["static_energy"] - cv2 - p["pin_energy"]


# --------------------------------------------------------------------------- the whole measurement
STEPCHECK = (("comb", "rk_inv_1"), ("clock", "rk_dlhq_1"))


def cap_pins(cell: Cell) -> list:
    """The pins of cap_bench: those no timing bench toggles (every pin of a dynamic cell, a
    flip-flop's data)."""
    if cell.kind == "dynamic":
        return cell.inputs + cell.inouts
    return [cell.roles.d] if cell.kind == "ff" else []


def stepcheck(ctx: Ctx, corners: dict) -> dict:
    """The timing benches of STEPCHECK cells at MAIN_CORNER again with half the time step:
    the largest relative change of every measured kind (0 when nothing to compare)."""
    c = corners.get(MAIN_CORNER)
    if c is None:
        return {}
    half = Ctx(ctx.build, ctx.out / "stepcheck", ctx.jobs, ctx.corners, ctx.libs)
    half.step_scale = 0.5
    half.cal, half.model, half.leak, half.states = ctx.cal, ctx.model, ctx.leak, ctx.states
    done = []
    for bench, name in STEPCHECK:
        if (name, c.name) not in [(p["cell"], p["corner"]) for p in ctx.points if p["bench"] == bench]:
            continue
        cell = ctx.cell(name)
        if bench == "comb":
            comb_bench(half, cell, c, comb_points(name, c))
        else:
            clock_bench(half, cell, c)
        done.append((bench, name))
    for p in half.points:
        p["vdd"] = c.vdd
    derive(half.points, half.leak)
    worst = {}
    for bench, name in done:
        a = [p for p in ctx.points if p["bench"] == bench and p["cell"] == name and p["corner"] == c.name]
        b = [p for p in half.points if p["bench"] == bench and p["cell"] == name]
        for p, q in zip(a, b):
            if p.get("prelude"):
                continue
            pairs = [(p["charge"], q["charge"], "charge")]
            if "arc_energy" in p and any(r["dir"] for r in p["outputs"].values()):
                pairs.append((p["arc_energy"], q["arc_energy"], "energy"))
            for o, r in p["outputs"].items():
                for k in ("delay", "transition"):
                    if r.get(k) and q["outputs"][o].get(k):
                        pairs.append((r[k], q["outputs"][o][k], k))
            for x, y, k in pairs:
                worst[k] = max(worst.get(k, 0.0), abs(x - y) / max(abs(y), 1e-30))
    return {"cells": [f"{b} {n}" for b, n in done], "max_relative_change": worst,
            "cpu": round(sum(half.runner.cpu.values()), 1), "runs": sum(half.runner.count.values()),
            "transients": sum(half.runner.trans.values())}


MEASURE_CODE = ("sim.py", "wave.py", "bench.py", "cells.py", "libview.py", "measure.py")


def fingerprint(build: Path, views: Path, names: list, corners: dict) -> dict:
    """What a measurement depends on: the check's measuring code (and the modules it
    reads cells and Liberty with), the spec, every netlist and cell.toml, the views
    (their indices place the points, their values seed the searches), the models
    and ngspice, and the maths ngspice runs with (GLIBC_TUNABLES: rukeep.SAME_MATH)."""
    import shutil
    h = hashlib.sha256()
    h.update(os.environ.get("GLIBC_TUNABLES", "").encode())
    here = Path(__file__).parent
    files = [here / f for f in MEASURE_CODE] + [ROOT / "rukeep" / f for f in ("expr.py", "libread.py", "library.py")]
    files += [ROOT / "tests/fixtures/spec/signoff.toml"]
    for n in sorted(set(names) | {DRIVER}):
        d = Path(build) / "cells" / n
        files += [d / f"{n}.spice", d / "pex" / f"{n}.spice", ROOT / "cells" / n / "cell.toml"]
    files += [Path(views) / f"{c.liberty}.lib" for c in corners.values()]
    models = KIT_MODELS
    files += [models / f for f in ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")] + [KIT_OSDI]
    ng = shutil.which("ngspice")
    files += [Path(ng)] if ng else []
    for f in files:
        h.update(str(f).encode())
        h.update(hashlib.sha256(f.read_bytes()).digest() if f.exists() else b"-")
    return {"sha256": h.hexdigest(), "cells": sorted(names)}


def load_or_measure(names: list = None, build: Path = DEFAULT_BUILD, out: Path = None, jobs: int = 3,
                    views: Path = VIEWS, corner_names: list = None, log=print) -> dict:
    """out/measured.json when it holds a complete measurement (no bench errors) of the same
    cells and corners with the same fingerprint; else a new measurement."""
    names = names or cell_names()
    out = Path(out) if out else Path(build) / "crosscheck"
    corners = spec_corners()
    if corner_names:
        corners = {k: v for k, v in corners.items() if k in corner_names}
    f = out / "measured.json"
    if f.exists():
        try:
            old = json.loads(f.read_text())
        except ValueError:
            old = None
        if old and not old["errors"] and old["fingerprint"] == fingerprint(build, views, names, corners) \
                and sorted(old["corners"]) == sorted(corners):
            log(f"reusing {f} (same fingerprint)")
            return old
    return measure(names, build, out, jobs, views, corner_names, log)


def measure(names: list = None, build: Path = DEFAULT_BUILD, out: Path = None, jobs: int = 3,
            views: Path = VIEWS, corner_names: list = None, log=print) -> dict:
    build = Path(build)
    out = Path(out) if out else build / "crosscheck"
    names = names or cell_names()
    corners = spec_corners()
    if corner_names:
        corners = {k: v for k, v in corners.items() if k in corner_names}
    libs = {cn: Lib((Path(views) / f"{c.liberty}.lib").read_text()) for cn, c in corners.items()}
    ctx = Ctx(build, out, jobs, corners, libs)
    t0 = time.time()
    fp = fingerprint(build, views, names, corners)      # of the inputs as this run reads them
    cells = {n: ctx.cell(n) for n in names}
    seq = [n for n in names if cells[n].kind in ("latch", "ff")]
    comb = [n for n in names if cells[n].kind == "comb"]

    def guarded(fn, *args):
        try:
            fn(*args)
        except (SimError, CellError, W.WaveError) as e:
            with ctx.lock:
                ctx.errors.append(str(e))
            log(f"error: {e}")

    def phase(tasks: list, label: str):
        t = time.time()
        with ThreadPoolExecutor(max_workers=max(1, 3 * ctx.jobs)) as ex:
            list(ex.map(lambda a: guarded(*a), tasks))
        log(f"{label}: {len(tasks)} tasks, {time.time() - t:.0f} s")

    phase([(calib_bench, ctx, c) for c in corners.values()]
          + [(function_bench, ctx, cells[n], c) for n in seq for c in corners.values()], "calibration, function")
    def wanted(n, c):          # the adders (82 devices, 7400 R and C) at typ only
        return c.name == MAIN_CORNER or n not in HEAVY
    tasks = [(leakage_bench, ctx, cells[n], c) for n in names for c in corners.values()
             if (n not in seq or (n, c.name) in ctx.model) and wanted(n, c)]
    for n in names:
        cell = cells[n]
        others = cap_pins(cell)
        if others:
            tasks += [(cap_bench, ctx, cell, c, others) for c in corners.values() if wanted(n, c)]
    phase(tasks, "leakage, capacitance")
    tasks = []
    for n in comb:
        for c in corners.values():
            tasks.append((comb_bench, ctx, cells[n], c, comb_points(n, c)))
    for n in seq:
        for c in corners.values():
            if (n, c.name) in ctx.model:
                tasks += [(clock_bench, ctx, cells[n], c), (constraint_bench, ctx, cells[n], c),
                          (pulse_bench, ctx, cells[n], c)]
    phase(tasks, "timing")
    for p in ctx.points:
        if "corner" in p:
            p["vdd"] = corners[p["corner"]].vdd
    derive(ctx.points, ctx.leak)
    step = {}
    try:
        step = stepcheck(ctx, corners)
    except (SimError, CellError, W.WaveError) as e:
        ctx.errors.append(f"stepcheck: {e}")
    cpu = dict(ctx.runner.cpu)
    runs = dict(ctx.runner.count)
    trans = dict(ctx.runner.trans)
    if step:
        cpu["stepcheck"], runs["stepcheck"], trans["stepcheck"] = step["cpu"], step["runs"], step["transients"]
    res = {"fingerprint": fp, "stepcheck": step,
           "full_comb": list(FULL_COMB), "main_corner": MAIN_CORNER,
           "corners": {k: vars(v) for k, v in corners.items()},
           "cpu": {k: round(v, 1) for k, v in sorted(cpu.items())},
           "runs": dict(sorted(runs.items())), "transients": dict(sorted(trans.items())),
           "wall": round(time.time() - t0, 1), "jobs": jobs, "errors": ctx.errors,
           "points": ctx.points}
    out.mkdir(parents=True, exist_ok=True)
    tmp = out / "measured.json.tmp"
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True, default=str))
    tmp.replace(out / "measured.json")
    return res
