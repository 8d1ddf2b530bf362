"""The sequential bench: a latch's or flip-flop's spec from cell.toml, the waveforms that store
a value, and one deck of independent transients (points), run in parts side by side, with the
settle-and-retry rule.  The arcs (seq.py), the constraints (constraints.py) and the leakage
states of sequential cells (leakage.py) are run on it.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cores, spice
from ..expr import evaluate, parse_function
from ..spice import fmt
from .bench import (BREAK_SOURCE, RETRIES, SLEWS, T0, TABLE_OPTIONS, TSTEP_FRACTION, CharError, Dut, Plan,
                    breakpoint_alter, edge_fields, edge_times, full_ramp, settle_guess)


# a sequential bench's points go to this many decks run side by side: 4 on 8 cores; on fewer
# cores one deck (rk_dfrbp_1 typ on one core: 271 CPU-s in 4 decks, 246 in one; same figures)
SEQ_PARTS = max(1, min(4, cores() // 2))
# ... but no deck of fewer than SEQ_MIN points: a deck costs its start (ngspice, the models, the
# netlist: 0.13 CPU-s for rk_dfrbp_1) besides its points (0.2-0.3 CPU-s each), and the constraint
# search's later rounds have a few points each
SEQ_MIN = 8


# --------------------------------------------------------------------------- spec and waveforms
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


def prep(sp: dict, old: int) -> dict:
    """Waveforms that store `old` by 2.1 ns and leave the clock inactive (latch: transparent
    then closed; flip-flop: one capture edge)."""
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    if sp["kind"] == "latch":
        w_clk = [(0, act), (1.0, act), (1.05, 1 - act)]
    else:
        w_clk = [(0, 1 - act), (1.0, 1 - act), (1.05, act), (2.0, act), (2.05, 1 - act)]
    return {clk: w_clk, d: [(0, old)], **{p: [(0, v)] for p, v in sp["idle"].items()}}


def expect(sp: dict, o: str, vec: dict, iq: int) -> int:
    """The level of output o at input vector vec with stored value iq."""
    return int(evaluate(sp["trees"][o], {**vec, "IQ": iq, "IQN": 1 - iq}))


def direct_outputs(sp: dict) -> list:
    """The outputs that show IQ / IQN directly."""
    return [o for o in (sp["q"], sp["qn"]) if o]


# --------------------------------------------------------------------------- the sequential bench
def first_step(slew: float, load: float, drv: int) -> float:
    """ns: the largest time step of a sequential table bench at (slew, load) (settle_points adds fine
    time points around an output edge that needs them): the one the combinational bench takes for
    the same point (TSTEP_FRACTION of its run), so that a clock edge's output is resolved as finely
    as a gate's, whatever prelude the bench needs (a step of TSTEP_FRACTION of the whole sequential
    run left rk_dfrbp_1's 70 ps fast-corner transitions 12-19 % long)."""
    full = full_ramp(slew)
    return (T0 * 1e9 + 2 * (full + settle_guess(slew, load, drv))) * TSTEP_FRACTION


def seq_deck(dut: Dut, points: list, title: str, options: str = TABLE_OPTIONS) -> str:
    """points: [(key, {pin: [(t ns, level 0/1)]}, load pF (or {output: pF}), tend ns, [meas lines],
    [record fields], optional largest time step ns, optional windows of fine time points
    (bench.Window))]; options: the solver's (the table benches': bench.TABLE_OPTIONS).  Every input
    pin gets a PWL source; every output the load.  A meas line names a pin's voltage {v_<pin>} and
    an input source's current {i_<pin>}.  Where the meas lines name pin voltages only, the runs
    keep only those (ngspice otherwise keeps every node of the netlist at every time step: a
    rk_dfrbp_1 constraint deck takes about a sixth more CPU; the solution is the same)."""
    V, ports = dut.V, dut.ports
    node = dut.nodes()
    lines = [spice.header(title, dut.corner, options), f".include {dut.netlist}", f"VDD vdd 0 {fmt(V)}",
             *BREAK_SOURCE]
    ins, outs = dut.inputs, dut.outputs
    lines += [f"VIN_{p} {node[p]} 0 pwl(0 0 1 0)" for p in ins]
    lines += [f"CL_{o} {node[o]} 0 1f" for o in outs]
    lines.append("XDUT " + " ".join(node[p] for p in ports) + f" {dut.name}")
    lines.append(".control")
    names = {**{f"v_{p}": f"v({node[p]})" for p in ports if p not in ("VDD", "VSS")},
             **{"i_" + p: f"i(VIN_{p})" for p in ins}}
    meas = [m for pt in points for m in pt[4]]
    used = sorted({n for m in meas for n in re.findall(r"\{(\w+)\}", m)})
    if used and all(n.startswith("v_") for n in used) and not any(re.search(r"\b[iv]\(", m) for m in meas):
        lines.append("save " + " ".join(names[n] for n in used))
    for key, waves, load, tend, meas, fields, *rest in points:
        step = rest[0] if rest and rest[0] else tend * TSTEP_FRACTION
        windows = rest[1] if len(rest) > 1 else ()
        for p in ins:
            lines.append(f"alter @VIN_{p}[pwl] = [ " + spice.pwl(waves.get(p, [(0, 0)]), V) + " ]")
        lines.append(breakpoint_alter(windows, tend))
        for o in outs:
            lines.append(f"alter CL_{o} = {fmt(load[o] if isinstance(load, dict) else load)}p")
        lines.append(f"tran {fmt(step)}n {fmt(tend)}n")
        lines += [m.format(**names) for m in meas]
        lines.append(f'echo "R key={key} ' + " ".join(f"{f}=$&{f}" for f in fields) + '"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_seq_points(dut: Dut, points: list, title: str, work: Path, label: str,
                   options: str = TABLE_OPTIONS) -> list:
    """The records of seq_deck points, split over SEQ_PARTS decks (of SEQ_MIN points at least) that
    run in parallel: the points are independent transients, and a flip-flop's setup / hold search
    would otherwise be the last job of the build, on one core per corner."""
    n = max(1, SEQ_MIN, -(-len(points) // SEQ_PARTS))
    parts = [points[k:k + n] for k in range(0, len(points), n)]

    def one(k):
        return spice.records(spice.run(seq_deck(dut, parts[k], title, options), Path(work) / f"part{k}", label))

    with ThreadPoolExecutor(max_workers=len(parts)) as ex:
        return [r for recs in ex.map(one, range(len(parts))) for r in recs]


def settle_points(dut: Dut, work: Path, label: str, todo: dict, make, fields: list, check, describe) -> dict:
    """Run the points of a sequential bench until each record is final, by the rules of the
    combinational bench (bench.Plan): todo {key: first settle time ns}; make(key, settle) -> (waves,
    load, tend, meas, extra, largest step ns, edges: [(transition field, delay field, time ns the
    delay starts from)] of the output edges to resolve); check(key, record, extra) -> the point
    settled where it should; the meas lines of each edge come from bench.edge_lines.  A point that
    fails is run again with four times the settle time, one with an edge solved on fewer than
    EDGE_POINTS time points with fine time points around it, up to RETRIES times; then the cell
    fails, naming describe(key).  Returns {key: (record, extra)}."""
    todo = {key: Plan(st) for key, st in todo.items()}
    done, why = {}, {}
    for attempt in range(RETRIES + 1):
        pts, extra, runs = [], {}, {}
        for key, plan in todo.items():
            waves, load, tend, meas, ex, step, edges = make(key, plan.settle)
            extra[key], runs[key] = ex, edges
            pts.append(("_".join(map(str, key)), waves, load, tend, meas, fields + edge_fields(edges),
                        min(step, plan.step or step), plan.windows))
        recs = {r["key"]: r for r in run_seq_points(
            dut, pts, f"rukeep {dut.name} {label}",
            work / f"{label.replace(' ', '_').replace('>', '')}_{attempt}", f"{dut.name} {dut.corner.name} {label}")}
        again = {}
        for key, plan in todo.items():
            r = recs.get("_".join(map(str, key)))
            ok = r is not None and all(isinstance(r.get(f), float) for f in fields + edge_fields(runs[key])) \
                and check(key, r, extra[key])
            nxt, why[key] = plan.next(ok, edge_times(r, runs[key]) if ok else [])
            if nxt is None:
                done[key] = (r, extra[key])
            else:
                again[key] = nxt
        todo = again
        if not todo:
            return done
    key = sorted(todo)[0]
    raise CharError(f"{dut.name}: {dut.corner.name}: {label} {why[key]} at {describe(key)} after {RETRIES} "
                    f"retries ({work})")


def table_points(dut: Dut, work: Path, label: str, make, fields: list, check, swept: str = None) -> dict:
    """Run make(slew, load, settle) -> (waves, tend, meas, extra, edges) over the 7 x 7 grid until
    each record is final (settle_points); returns {(i, j): (record, extra)}.  swept: the one output
    whose load the grid sweeps, the others at the first load index (default: all)."""
    drv, loads = dut.drive, dut.loads

    def point(key, st):
        i, j = key
        waves, tend, meas, ex, edges = make(SLEWS[i], loads[j], st)
        load = loads[j] if swept is None else {o: loads[j] if o == swept else loads[0] for o in dut.outputs}
        return waves, load, tend, meas, ex, first_step(SLEWS[i], loads[j], drv), edges

    todo = {(i, j): settle_guess(s, c, drv) + 1.0 for i, s in enumerate(SLEWS) for j, c in enumerate(loads)}
    return settle_points(dut, work, label, todo, point, fields, lambda key, r, ex: check(r),
                         lambda key: f"slew {SLEWS[key[0]]} ns, load {loads[key[1]]} pF")
