"""Latches and flip-flops: the clock pin's own energy and the timing arcs, on the sequential
bench (seqbench.py); seq_timing adds the constraints (constraints.py).
"""
from __future__ import annotations

from functools import partial
from pathlib import Path

from ..expr import support
from ..spice import fmt
from .bench import (LOADS, SETTLE_TOL, SLEWS, CharError, Dut, caps, edge_lines, empty_tables, full_ramp, ramp,
                    settle_guess)
from .comb import characterise_pin, find_arcs
from .constraints import constraints
from .seqbench import direct_outputs, first_step, expect, prep, seq_spec, settle_points, table_points


# --------------------------------------------------------------------------- the clock pin's own energy
def _pin_energy_bench(dut: Dut, sp: dict, i: int, v: int, st: float) -> tuple:
    """The clock / enable pin goes active and back at slew index i with the data pin holding
    the stored value v; the charge from VDD and from the pin's source over each edge (from just
    before it), and every output's level before the second edge and at the end."""
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    s = SLEWS[i]
    full = full_ramp(s)
    t0 = 3.0 + full / 2                  # after prep's store (it ends by 2.3 ns)
    t1 = t0 + full + st
    tend = t1 + full / 2 + st
    w = prep(sp, v)
    w[d] = [(0, v)]
    w[clk] = w[clk] + ramp(t0, s, 1 - act, act) + ramp(t1, s, act, 1 - act)
    a, b = t0 - full / 2 - 0.05, t1 - full / 2 - 0.05
    meas = [f"meas tran qa integ i(VDD) from={fmt(a)}n to={fmt(b)}n",
            f"meas tran qb integ i(VDD) from={fmt(b)}n to={fmt(tend)}n",
            f"meas tran ca integ {{i_{clk}}} from={fmt(a)}n to={fmt(b)}n",
            f"meas tran cb integ {{i_{clk}}} from={fmt(b)}n to={fmt(tend)}n"]
    want = {}
    for k, o in enumerate(dut.outputs):
        meas += [f"meas tran va_{k} find {{v_{o}}} at={fmt(b - 0.01)}n",
                 f"meas tran vb_{k} find {{v_{o}}} at={fmt(tend - 0.001)}n"]
        want[k] = (expect(sp, o, {**sp["idle"], clk: act, d: v}, v), expect(sp, o, {**sp["idle"], clk: 1 - act, d: v}, v))
    return w, tend, meas, (b - a, tend - b, want)


def clock_pin_energy(dut: Dut, sp: dict, work: Path, p_mean: float) -> tuple:
    """Internal energy (pJ) of the clock / enable pin's edges that change no output, per input
    slew index: {"rise": [..], "fall": [..]} (the Liberty's input-pin internal_power), and the
    pin's capacitance from the same runs.  The data pin holds the stored value (a flip-flop
    clocked with D = Q, a latch opened and closed with D = Q, the clock gate clocked with
    GATE = 0), mean over the stored values that move no output; energy from VDD from just before
    the edge until just before the next one (or the end), less the mean leakage over that time."""
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    V, drv = dut.V, dut.drive
    load = LOADS[2] * drv

    def level(o, c, v):
        return expect(sp, o, {**sp["idle"], clk: c, d: v}, v)

    # stored values at which neither clock level moves an output (the clock gate: GATE = 0 only)
    values = [v for v in (0, 1) if all(level(o, act, v) == level(o, 1 - act, v) for o in dut.outputs)]
    if not values:
        raise CharError(f"{dut.name}: every stored value lets a {clk} edge move an output: no pin energy bench")
    fields = ["qa", "qb", "ca", "cb"] + [f"{x}_{k}" for k in range(len(dut.outputs)) for x in ("va", "vb")]

    def point(key, st):
        w, tend, meas, ex = _pin_energy_bench(dut, sp, key[0], key[1], st)
        return w, load, tend, meas, ex, first_step(SLEWS[key[0]], load, drv), []

    def unmoved(key, r, ex):          # no output left its level at either edge
        return all(abs(r[f"va_{k}"] - V * wa) <= SETTLE_TOL * V and abs(r[f"vb_{k}"] - V * wb) <= SETTLE_TOL * V
                   for k, (wa, wb) in ex[2].items())

    todo = {(i, v): settle_guess(SLEWS[i], load, drv) + 1.0 for i in range(len(SLEWS)) for v in values}
    done = settle_points(dut, work, f"{clk} pin energy", todo, point, fields, unmoved,
                         lambda key: f"slew {SLEWS[key[0]]} ns with {d} = stored {key[1]} (or an output moved)")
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
    return energy, caps(c_rise, c_fall)


# --------------------------------------------------------------------------- arcs
def data_arcs(dut: Dut, sp: dict, work: Path, leak: dict) -> tuple:
    """(arcs, pins): data -> IQ / IQN outputs while a latch is transparent (combinational)."""
    clk, act, d, q = sp["clk"], sp["act"], sp["d"], sp["q"]
    direct = direct_outputs(sp)
    if sp["kind"] != "latch" or not direct:
        return [], {}
    side = {clk: act, **sp["idle"]}
    groups = [(side, [(o, "positive_unate" if o == q else "negative_unate") for o in direct])]
    tabs = characterise_pin(dut, d, groups, work / "d_q", leak)
    arcs = [{"input": d, "output": o, "side": side, "n_sides": 1, "timing_type": "combinational", **t}
            for o, t in tabs[0]["outputs"].items()]
    return arcs, {d: caps(tabs[0]["cap_rise"], tabs[0]["cap_fall"])}


def gated_arcs(dut: Dut, sp: dict, work: Path, leak: dict, pin_e: dict) -> tuple:
    """(arcs, pins) of outputs that are functions of inputs and IQ (a clock gate's CLK & IQ):
    their input arcs with the data pin holding IQ at the needed value.  An arc of the clock pin
    carries only the energy beyond the pin's own (pin_e)."""
    clk, d = sp["clk"], sp["d"]
    direct = direct_outputs(sp)
    arcs, pins = [], {}
    for o in dut.outputs:
        if o in direct:
            continue
        for a in find_arcs(dut.name, {o: sp["functions"][o]}, dut.inputs + ["IQ"]):
            if a["input"] in ("IQ", d) or "IQN" in support(sp["trees"][o]):
                continue
            side = {k: v for k, v in a["side"].items() if k != "IQ"}
            side[d] = a["side"].get("IQ", 1)
            side = {**sp["idle"], **side}
            tabs = characterise_pin(dut, a["input"], [(side, [(o, a["sense"])])], work / f"{a['input']}_{o}", leak)
            for oo, t in tabs[0]["outputs"].items():
                if a["input"] == clk:     # the output rises on the clock's rising edge if positive unate
                    up, dn = ("rise", "fall") if t["sense"] == "positive_unate" else ("fall", "rise")
                    for i in range(len(SLEWS)):
                        t["rise_energy"][i] = [e - pin_e[up][i] for e in t["rise_energy"][i]]
                        t["fall_energy"][i] = [e - pin_e[dn][i] for e in t["fall_energy"][i]]
                arcs.append({"input": a["input"], "output": oo, "side": side, "n_sides": 1,
                             "timing_type": "combinational", **t})
            pins[a["input"]] = caps(tabs[0]["cap_rise"], tabs[0]["cap_fall"])
    return arcs, pins


def _clock_bench(V: float, sp: dict, s: float, c: float, st: float) -> tuple:
    """The capture (opening) edge at slew s stores 1 (the IQ output rises), then, after an
    inactive pulse and new data, stores 0: delays and transitions of every direct output at
    both edges, their levels after each, and the charge from VDD over each edge (from just
    before its ramp starts: the inactive pulse and the new data come 1.95 and 0.95 ns before the
    second one, whatever the slew); the output edges (settle_points)."""
    clk, act, q = sp["clk"], sp["act"], sp["q"]
    edge = "rise" if act else "fall"
    full = full_ramp(s)
    pre = prep(sp, 0)
    t0 = 2.3 + st + full / 2        # after the stored value has settled
    ta = t0 + full / 2 + st
    t1 = ta + 2.0 + full / 2
    tend = t1 + full / 2 + st
    a, b = t0 - full / 2 - 0.05, t1 - full / 2 - 0.05      # the two capture ramps start 50 ps later
    w = dict(pre)
    w[clk] = pre[clk] + ramp(t0, s, 1 - act, act) + [(ta, act), (ta + 0.05, 1 - act)] + ramp(t1, s, 1 - act, act)
    w[sp["d"]] = [(0, 0), (2.2, 0), (2.25, 1), (ta + 1.0, 1), (ta + 1.05, 0)]
    meas = []
    for k, o in enumerate(direct_outputs(sp)):
        r1, r2 = ("rise", "fall") if o == q else ("fall", "rise")
        for h, (td, r) in enumerate(((a, r1), (b, r2)), 1):
            meas.append(f"meas tran d{h}_{k} trig {{v_{clk}}} val={fmt(V / 2)} td={fmt(td)}n {edge}=1 "
                        f"targ {{v_{o}}} val={fmt(V / 2)} td={fmt(td)}n {r}=1")
            meas += edge_lines(f"s{h}_{k}", f"{{v_{o}}}", V, r == "rise", td)
        meas += [f"meas tran vo1_{k} find {{v_{o}}} at={fmt(ta)}n",
                 f"meas tran vo2_{k} find {{v_{o}}} at={fmt(tend - 0.001)}n"]
    meas += [f"meas tran qv1 integ i(VDD) from={fmt(a)}n to={fmt(ta)}n",
             f"meas tran qv2 integ i(VDD) from={fmt(b)}n to={fmt(tend)}n"]
    edges = [(f"s{h}_{k}", f"d{h}_{k}", t) for k in range(len(direct_outputs(sp))) for h, t in ((1, t0), (2, t1))]
    return w, tend, meas, (ta - a, tend - b), edges


def _clock_tables(dut: Dut, sp: dict, k: int, done: dict, p_mean: float, pin_e: dict) -> dict:
    """The tables of the k-th direct output's clock arc from its grid (see clock_arcs)."""
    V, o = dut.V, direct_outputs(sp)[k]
    n_direct = len(direct_outputs(sp))
    edge = "rise" if sp["act"] else "fall"
    c0 = LOADS[0] * dut.drive
    t = empty_tables()
    hr, hf = ("1", "2") if o == sp["q"] else ("2", "1")      # the halves in which o rises / falls
    e = {}
    for (i, j), (r, w12) in done.items():
        e[(i, j)] = {h: (-V * r[f"qv{h}"] - p_mean * w12[int(h) - 1] * 1e-9) * 1e12 for h in ("1", "2")}
    for (i, j), (r, _) in done.items():
        cf = LOADS[j] * dut.drive             # pF: cf * V^2 in pJ, as the energies
        t["cell_rise"][i][j] = r[f"d{hr}_{k}"] * 1e9
        t["rise_transition"][i][j] = r[f"s{hr}_{k}"] * 1e9
        t["cell_fall"][i][j] = r[f"d{hf}_{k}"] * 1e9
        t["fall_transition"][i][j] = r[f"s{hf}_{k}"] * 1e9
        if k == 0:
            pe = pin_e[edge][i]                  # both halves are active clock edges
            t["rise_energy"][i][j] = e[(i, j)][hr] - pe - cf * V * V
            t["fall_energy"][i][j] = e[(i, j)][hf] - pe - (n_direct - 1) * c0 * V * V
        else:
            t["rise_energy"][i][j] = e[(i, j)][hr] - e[(i, 0)][hr] - (cf - c0) * V * V
            t["fall_energy"][i][j] = e[(i, j)][hf] - e[(i, 0)][hf]
    return t


def clock_arcs(dut: Dut, sp: dict, work: Path, p_mean: float, pin_e: dict) -> list:
    """The clock's opening / capture edge -> IQ and IQN outputs (rising_edge / falling_edge,
    7 x 7 over clock slew x load: the output rises with data 1, then falls with data 0).

    Each output's tables come from a grid that sweeps its own load with the other output at
    the first load index (each output has its own driver: its delay does not depend on the
    other's load).  Energy: the first output's arc carries the whole edge (less the clock
    pin's own energy and the C V^2 of every rising output at its bench load); another
    output's arc carries what its own load adds beyond the first load index, so that the
    arcs of any pair of loads add up to the edge's energy."""
    V, clk, act, q = dut.V, sp["clk"], sp["act"], sp["q"]
    direct = direct_outputs(sp)
    fields = [f"{x}_{k}" for k in range(len(direct)) for x in ("d1", "s1", "d2", "s2", "vo1", "vo2")] + ["qv1", "qv2"]

    def check(r):
        for k, o in enumerate(direct):
            v1, v2 = (V, 0) if o == q else (0, V)
            if abs(r[f"vo1_{k}"] - v1) > SETTLE_TOL * V or abs(r[f"vo2_{k}"] - v2) > SETTLE_TOL * V:
                return False
        return True

    arcs = []
    for k, o in enumerate(direct):
        done = table_points(dut, work, f"{clk} to {o}", partial(_clock_bench, V, sp), fields, check,
                            swept=o if len(direct) > 1 else None)
        arcs.append({"input": clk, "output": o, "side": {}, "n_sides": 1, "sense": "non_unate",
                     "timing_type": "rising_edge" if act else "falling_edge",
                     **_clock_tables(dut, sp, k, done, p_mean, pin_e)})
    return arcs


def _control_bench(V: float, sp: dict, cp: str, ca: int, new: int, s: float, c: float, st: float) -> tuple:
    """Clear / preset pin cp asserted (to level ca) at slew s over the opposite stored value:
    every direct output's delay, transition and final level, and the charge into the pin; the
    output edges (settle_points)."""
    q = sp["q"]
    cedge = "rise" if ca else "fall"
    full = full_ramp(s)
    w = prep(sp, 1 - new)
    t0 = 2.3 + st + full / 2        # after the stored value has settled
    tend = t0 + full / 2 + st
    w[cp] = [(0, 1 - ca)] + ramp(t0, s, 1 - ca, ca)
    meas = []
    for k, o in enumerate(direct_outputs(sp)):
        r = "rise" if (new if o == q else 1 - new) else "fall"
        meas.append(f"meas tran d_{k} trig {{v_{cp}}} val={fmt(V / 2)} td={fmt(t0 - full)}n {cedge}=1 "
                    f"targ {{v_{o}}} val={fmt(V / 2)} td={fmt(t0 - full)}n {r}=1")
        meas += edge_lines(f"s_{k}", f"{{v_{o}}}", V, r == "rise", t0 - full)
        meas.append(f"meas tran v_{k} find {{v_{o}}} at={fmt(tend - 0.001)}n")
    meas.append(f"meas tran qc integ {{i_{cp}}} from={fmt(t0 - full / 2 - 0.05)}n to={fmt(t0 + full / 2 + 0.05)}n")
    return w, tend, meas, None, [(f"s_{k}", f"d_{k}", t0) for k in range(len(direct_outputs(sp)))]


def control_arcs(dut: Dut, sp: dict, work: Path) -> tuple:
    """(arcs, pins): clear / preset -> IQ and IQN outputs (7 x 7 over the control's slew x load).
    Typed by what the output does, as the kit types them: an output forced to 0 is a `clear`
    arc, one forced to 1 a `preset` arc (rk_dfrbp_1: RESET_B -> Q clear, RESET_B -> Q_N preset);
    the sense by the asserting edge."""
    V, q = dut.V, sp["q"]
    direct = direct_outputs(sp)
    arcs, pins = [], {}
    for kind_, (cp, ca) in sp["ctl"].items():
        if not direct:
            break
        new = 0 if kind_ == "clear" else 1
        fields = [f"{x}_{k}" for k in range(len(direct)) for x in ("d", "s", "v")] + ["qc"]

        def check(r, new=new):
            return all(abs(r[f"v_{k}"] - V * (new if o == q else 1 - new)) < SETTLE_TOL * V
                       for k, o in enumerate(direct))

        done = table_points(dut, work, f"{cp} to out", partial(_control_bench, V, sp, cp, ca, new), fields, check)
        for k, o in enumerate(direct):
            up = (new if o == q else 1 - new) == 1
            t = empty_tables(("cell_rise", "rise_transition") if up else ("cell_fall", "fall_transition"))
            for (i, j), (r, _) in done.items():
                t["cell_rise" if up else "cell_fall"][i][j] = r[f"d_{k}"] * 1e9
                t["rise_transition" if up else "fall_transition"][i][j] = r[f"s_{k}"] * 1e9
            arcs.append({"input": cp, "output": o, "side": {}, "n_sides": 1,
                         "sense": "positive_unate" if (ca == 1) == up else "negative_unate",
                         "timing_type": "preset" if up else "clear", **t})
        pins[cp] = caps([abs(r["qc"]) / V * 1e12 for r, _ in done.values()])
    return arcs, pins


def seq_timing(dut: Dut, info: dict, work: Path, leak: dict) -> dict:
    """Arcs and constraints of a latch or flip-flop (cell.toml [latch] / [ff]):
      * data -> out while a latch is transparent (combinational, 7 x 7);
      * the clock's opening / capture edge -> IQ and IQN outputs (rising_edge /
        falling_edge, 7 x 7 over clock slew x load: the output rises with data 1,
        then falls with data 0);
      * outputs that are functions of inputs and IQ (a clock gate's CLK & IQ):
        their input arcs with the data pin holding IQ at the needed value;
      * clear / preset -> IQ and IQN outputs (timing_type clear / preset, 7 x 7);
      * setup and hold of data to the closing (latch) / capture (flip-flop) edge,
        5 x 5 over data slew x clock slew, by a bracketed search: the shortest time
        at which the cell still stores the new value (setup) / keeps the old one
        (hold) by the criterion of constraints.py (end level, push-out, glitch);
      * recovery / removal of a flip-flop's clear / preset to the capture edge (5 x 5)
        and minimum pulse widths of the clock / enable and of clear / preset (scalar),
        by the same search (constraints.py)."""
    sp = seq_spec(dut.name, info, dut.inputs, dut.outputs)
    clk = sp["clk"]
    p_mean = sum(leak.values()) / len(leak)
    # the clock / enable pin's own energy (edges that change no output): the Liberty charges it on
    # every edge of the pin, so an output arc of that pin carries only the energy beyond it
    pin_e, clk_caps = clock_pin_energy(dut, sp, work / "pin_energy", p_mean)
    arcs, pins = data_arcs(dut, sp, work, leak)
    a, p = gated_arcs(dut, sp, work, leak, pin_e)
    arcs += a
    pins.update(p)
    if direct_outputs(sp):
        arcs += clock_arcs(dut, sp, work, p_mean, pin_e)
    a, p = control_arcs(dut, sp, work)
    arcs += a
    pins.update(p)
    res = {"arcs": arcs, "pins": pins, "pin_power": {clk: pin_e}, **constraints(dut, sp, work)}
    # the clock / enable pin's capacitance from its own bench: both edges, every slew index
    res["pins"][clk] = clk_caps
    return res
