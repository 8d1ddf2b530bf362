"""Combinational timing and energy: the arcs of a cell's function and their 7 x 7 tables.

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
  charge drawn from the input source (solved with TABLE_OPTIONS: bench.py).  A point
  whose output has not settled to
  within 2 % of its rail at the end of its half is run again with four times the
  settling time, and one with an output edge solved on fewer than EDGE_POINTS time
  points with fine time points around that edge (bench.py: Plan), up to three times;
  after that the cell fails with its name.
* Internal energy of an output transition = energy from VDD in that half, less
  C_load V^2 for a rising output (the energy that ends up in, or passes through,
  the load is the tool's switching power, 1/2 C V^2 per toggle), less the static
  (leakage) energy over the half.  Pin capacitance = charge from the input source
  during its edge / V (Miller charge included), averaged over the table.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from .. import spice
from ..corners import Corner
from ..expr import evaluate, parse_function, support
from ..spice import fmt
from .bench import (BREAK_SOURCE, LOADS, RETRIES, SETTLE_TOL, SLEWS, T0, TABLE_OPTIONS, CharError, Dut, Plan,
                    breakpoint_alter,
                    caps, edge_lines, edge_times, empty_tables, full_ramp, settle_guess)
from .netlists import cell_netlist, pin_directions, subckt_ports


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


def timing_deck(dut: Dut, pin: str, points: list) -> str:
    """points: [(key, side, outputs[(out, sense)], slew ns, load pF, Plan)]."""
    V, ports = dut.V, dut.ports
    node = dut.nodes()
    lines = [spice.header(f"rukeep timing {dut.name} {dut.corner.name} pin {pin}", dut.corner, TABLE_OPTIONS),
             f".include {dut.netlist}", f"VDD vdd 0 {fmt(V)}", *BREAK_SOURCE]
    for p in dut.inputs:
        lines.append(f"VIN_{p} {node[p]} 0 " + ("pwl(0 0 1 0)" if p == pin else "0"))
    outs = dut.outputs
    for o in outs:
        lines.append(f"CL_{o} {node[o]} 0 1f")
    lines.append("XDUT " + " ".join(node[p] for p in ports) + f" {dut.name}")
    lines.append(".control")
    for key, side, souts, slew, load, plan in points:
        lines += _point_lines(dut, node, pin, key, side, souts, slew, load, plan)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_times(slew: float, settle: float) -> tuple:
    """ns: (first edge, second edge, end) of a timing_deck point."""
    t0 = T0 * 1e9
    t1 = t0 + full_ramp(slew) + settle
    return t0, t1, t1 + full_ramp(slew) + settle


def _point_lines(dut: Dut, node: dict, pin: str, key: str, side: dict, souts: list, slew: float,
                 load: float, plan: Plan) -> list:
    """One point of timing_deck: the input rises at T0 and falls at t1, each edge followed by
    plan.settle ns; delays, transitions, the outputs' levels at the end of each half, and the
    charges from VDD and the input source in each half; the largest time step (the record's
    `step`, ns) and the plan's windows of time points."""
    V = dut.V
    vi = f"v({node[pin]})"
    full = full_ramp(slew)
    t0, t1, tend = point_times(slew, plan.settle)
    step = plan.largest_step(tend)
    lines = [f"alter VIN_{p} dc = {fmt(V * side.get(p, 0))}" for p in dut.inputs if p != pin]
    lines.append(f"alter @VIN_{pin}[pwl] = [ 0 0 {fmt(t0)}n 0 {fmt(t0 + full)}n {fmt(V)} "
                 f"{fmt(t1)}n {fmt(V)} {fmt(t1 + full)}n 0 ]")
    lines.append(breakpoint_alter(plan.windows, tend))
    for o in dut.outputs:
        lines.append(f"alter CL_{o} = {fmt(load)}p")
    lines.append(f"tran {fmt(step)}n {fmt(tend)}n")
    rec = [f"R key={key} t1={fmt(t1 * 1e-9)} tend={fmt(tend * 1e-9)} step={fmt(step)}"]
    m = [f"meas tran qv1 integ i(VDD) from=0 to={fmt(t1)}n",
         f"meas tran qv2 integ i(VDD) from={fmt(t1)}n to={fmt(tend)}n",
         f"meas tran qi1 integ i(VIN_{pin}) from=0 to={fmt(t1)}n",
         f"meas tran qi2 integ i(VIN_{pin}) from={fmt(t1)}n to={fmt(tend)}n"]
    rec.append("qv1=$&qv1 qv2=$&qv2 qi1=$&qi1 qi2=$&qi2")
    for k, (o, sense) in enumerate(souts):
        vo = f"v({node[o]})"
        d1, d2 = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        for h, (td, idir, odir) in enumerate(((t0, "rise", d1), (t1, "fall", d2)), 1):
            m.append(f"meas tran d{h}_{k} trig {vi} val={fmt(V / 2)} td={fmt(td)}n {idir}=1 "
                     f"targ {vo} val={fmt(V / 2)} td={fmt(td)}n {odir}=1")
            m += edge_lines(f"s{h}_{k}", vo, V, odir == "rise", td)
        m.append(f"meas tran vo1_{k} find {vo} at={fmt(t1)}n")
        m.append(f"meas tran vo2_{k} find {vo} at={fmt(tend - 0.001)}n")
        rec.append(f"d1_{k}=$&d1_{k} d2_{k}=$&d2_{k} s1_{k}=$&s1_{k} s2_{k}=$&s2_{k} "
                   f"n_s1_{k}=$&n_s1_{k} n_s2_{k}=$&n_s2_{k} vo1_{k}=$&vo1_{k} vo2_{k}=$&vo2_{k}")
    return lines + m + ['echo "' + " ".join(rec) + '"', "destroy all"]


def point_ok(r: dict, souts: list, V: float) -> bool:
    """Every value of a timing_deck point measured, and every output settled at its rail at the
    end of each half."""
    if r is None:
        return False
    for k, (o, sense) in enumerate(souts):
        for f in ("d1", "d2", "s1", "s2", "n_s1", "n_s2", "vo1", "vo2"):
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


def point_edges(souts: list, slew: float, settle: float) -> list:
    """The output edges of a timing_deck point: [(transition field, delay field, time in ns of the
    input's 50 % point the delay starts from)]."""
    t0, t1, _ = point_times(slew, settle)
    half = full_ramp(slew) / 2
    return [(f"s{h}_{k}", f"d{h}_{k}", t + half) for k in range(len(souts)) for h, t in ((1, t0), (2, t1))]


def next_plan(r: dict, souts: list, V: float, slew: float, plan: Plan) -> tuple:
    """(the plan of a timing_deck point's next run, why), or (None, "") where its record is final:
    measured, settled and every output edge resolved (Plan.next)."""
    ok = point_ok(r, souts, V)
    return plan.next(ok, edge_times(r, point_edges(souts, slew, plan.settle)) if ok else [])


def _run_pin(dut: Dut, pin: str, groups: list, work: Path) -> dict:
    """Every (group, slew, load) point of one input pin, each run until its record is final
    (next_plan: the settle-and-retry rule and the edge rule): {"g_i_j": record}."""
    drv, loads = dut.drive, dut.loads
    todo = {}
    for g, (side, souts) in enumerate(groups):
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(loads):
                todo[f"{g}_{i}_{j}"] = (g, i, j, Plan(settle_guess(s, c, drv)))
    done, why = {}, {}
    for attempt in range(RETRIES + 1):
        pts = [(k, *groups[g], SLEWS[i], loads[j], plan) for k, (g, i, j, plan) in todo.items()]
        out = spice.run(timing_deck(dut, pin, pts), work / f"{pin}_{attempt}",
                        f"{dut.name} {dut.corner.name} pin {pin}")
        recs = {r["key"]: r for r in spice.records(out)}
        again = {}
        for k, (g, i, j, plan) in todo.items():
            nxt, why[k] = next_plan(recs.get(k), groups[g][1], dut.V, SLEWS[i], plan)
            if nxt is None:
                done[k] = recs[k]
            else:
                again[k] = (g, i, j, nxt)
        todo = again
        if not todo:
            return done
    k = sorted(todo)[0]
    g, i, j = todo[k][:3]
    raise CharError(f"{dut.name}: {dut.corner.name}: arc {pin} -> {groups[g][1]} side {groups[g][0]} {why[k]} "
                    f"at slew {SLEWS[i]} ns, load {loads[j]} pF after {RETRIES} retries ({work})")


def _group_tables(dut: Dut, g: int, side: dict, souts: list, done: dict, p0: float, p1: float) -> dict:
    """The tables of one side assignment from its records: delays and transitions (ns),
    internal energies (pJ: from VDD, less C V^2 of a rising output, less the static energy
    from the DC leakage p0 / p1 (W) of the states before and after the pin's rising edge), and
    the pin's charge samples (pF)."""
    V, loads = dut.V, dut.loads
    tabs = {}
    for k, (o, sense) in enumerate(souts):
        t = empty_tables()
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                r = done[f"{g}_{i}_{j}"]
                c = loads[j] * 1e-12
                t1, tend = r["t1"], r["tend"]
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
    caps_r, caps_f = [], []
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            r = done[f"{g}_{i}_{j}"]
            caps_r.append(-r["qi1"] / V * 1e12)      # pF, charge into the pin on its rising edge
            caps_f.append(r["qi2"] / V * 1e12)
    return {"side": side, "outputs": tabs, "cap_rise": caps_r, "cap_fall": caps_f}


def characterise_pin(dut: Dut, pin: str, groups: list, work: Path, leak: dict) -> list:
    """groups: [(side, [(out, sense)])] for this pin; leak: {state tuple over the inputs: W}.
    Returns per group a dict of 7x7 tables per output and the pin capacitance samples."""
    inputs = dut.inputs

    def static(side, v):
        return leak[tuple(side.get(p, 0) if p != pin else v for p in inputs)]

    done = _run_pin(dut, pin, groups, work)
    return [_group_tables(dut, g, side, souts, done, static(side, 0), static(side, 1))
            for g, (side, souts) in enumerate(groups)]


def comb_timing(dut: Dut, functions: dict, leak: dict, work: Path) -> tuple:
    """(arcs, pins) of a combinational cell: the arcs of find_arcs, one characterise_pin run
    set per input pin; each pin's capacitance over every point of its runs."""
    by_pin = {}
    for a in find_arcs(dut.name, functions, dut.inputs):
        key = tuple(sorted(a["side"].items()))
        by_pin.setdefault(a["input"], {}).setdefault(key, []).append((a["output"], a["sense"]))
    arcs, pins = [], {}
    for pin in dut.inputs:
        if pin not in by_pin:
            raise CharError(f"{dut.name}: input {pin} drives no output (not in any [function])")
        groups = [(dict(k), v) for k, v in by_pin[pin].items()]
        tabs = characterise_pin(dut, pin, groups, work, leak)
        pins[pin] = caps([c for g in tabs for c in g["cap_rise"]], [c for g in tabs for c in g["cap_fall"]])
        for g in tabs:
            for o, t in g["outputs"].items():
                arcs.append({"input": pin, "output": o, "side": g["side"], "n_sides": len(groups), **t})
    return arcs, pins


def resimulate(name: str, out_dir: Path, corner: Corner, pin: str, output: str, side: dict, sense: str,
               slew: float, load: float, work: Path, netlist: Path = None, finer: float = 1.0) -> dict:
    """One arc at one (slew ns, load pF) point, by the same bench and rules as the tables:
    {cell_rise, cell_fall, rise_transition, fall_transition} in ns.  On the full
    extracted RC netlist unless `netlist` is given (the tables use sim_netlist).  finer > 1: the
    point's last run is on one largest time step throughout, `finer` times finer than the
    finest the rules accepted (a check that they converge)."""
    netlist = netlist or cell_netlist(name, out_dir)[0]
    dirs = pin_directions((Path(out_dir) / f"{name}.spice").read_text(), name)
    dut = Dut(name, netlist, subckt_ports(netlist.read_text(), name), dirs, corner)
    souts = [(output, sense)]
    plan, why = Plan(settle_guess(slew, load, dut.drive)), ""    # as the table bench
    for attempt in range(RETRIES + 2):
        deck = timing_deck(dut, pin, [("p", side, souts, slew, load, plan)])
        recs = spice.records(spice.run(deck, Path(work) / f"re_{attempt}", f"{name} {corner.name} {pin}"))
        r = recs[0] if recs else None
        nxt, why = next_plan(r, souts, corner.vdd, slew, plan)
        if nxt is None and finer > 1:
            fine = min([w.step for w in plan.windows] + [r["step"]]) / finer
            nxt, why, finer = Plan(plan.settle, (), fine), "runs again on a finer step", 1.0
        if nxt is None:
            first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            return {f"cell_{first}": r["d1_0"] * 1e9, f"{first}_transition": r["s1_0"] * 1e9,
                    f"cell_{second}": r["d2_0"] * 1e9, f"{second}_transition": r["s2_0"] * 1e9}
        plan = nxt
    raise CharError(f"{name}: {corner.name}: arc {pin} -> {output} {why} at slew {slew}, load {load} "
                    f"after {RETRIES} retries")
