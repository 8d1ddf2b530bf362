"""The states a cell's leakage is solved in (rukeep/characterise/switchlevel.py and leakage.py):
the switch-level evaluation on a precharged node written here (kept, discharged, a stack node
that floats) and on a latch written here (stored 0 and 1, transparent and opaque, each written
by its waves event by event), the checks that a solve stays in the logic's state (a wrong
nodeset on a real adder and on rk_cam's latch, a flipped stored value on the latch: each
caught), the states the logic does not know (left to a transient), the real latches and
flip-flop all known, and the order of the fallbacks when a solve does not converge or ends in
another state."""
from pathlib import Path

import pytest

from rukeep import corners, spice
from rukeep.characterise import leakage as L
from rukeep.characterise.bench import CharError, Dut
from rukeep.characterise.netlists import cell_ports, sim_netlist
from rukeep.characterise.seqbench import seq_spec
from rukeep.characterise.switchlevel import STRONG, WEAK, Network, pin_steps
from rukeep.library import BUILD

TYP = corners.corner("typ")
SUPPLIES = {"VDD": 1, "VSS": 0}

# x: precharged while REQ is low, kept by XPK while Y is low, pulled down through m by A & B
DYN = """.subckt dyn REQ A B Y VDD VSS
XPP x REQ VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XPK x Y VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
XNA x A m VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XNB m B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XNI Y x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XPI Y x VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends
"""
DRIVEN = ["REQ", "A", "B"]


def dyn(text: str = DYN, driven: list = DRIVEN) -> Network:
    return Network.from_netlist(text, "dyn", SUPPLIES, driven)


# --------------------------------------------------------------------------- the switch-level model
def test_the_keeper_loop_is_weak_and_holds_x_and_y():
    net = dyn()
    weak = sorted(d.g for d, s in net.strength.items() if s == WEAK)
    assert weak == ["Y", "x", "x"]        # XPK (gate Y), the inverter XNI / XPI (gate x)
    assert sorted(d.g for d, s in net.strength.items() if s == STRONG) == ["A", "B", "REQ"]
    assert net.held == ["Y", "x"]


def test_kept_precharge_and_a_stack_node_that_floats():
    net = dyn()
    st = {"REQ": 1, "A": 0, "B": 0}
    assert net.state(st) == {"x": 1, "Y": 0, "m": None}
    assert net.levels(st) == {"x": 1, "Y": 0}          # m: no nodeset


def test_discharged_through_both_pull_downs_against_the_keeper():
    net = dyn()
    st = {"REQ": 1, "A": 1, "B": 1}
    assert net.state(st) == {"x": 0, "Y": 1, "m": 0}
    assert net.levels(st) == {"x": 0, "Y": 1, "m": 0}


def test_a_stack_node_is_at_its_level_only_through_the_right_device():
    net = dyn()
    top = {"REQ": 1, "A": 1, "B": 0}      # m joined to the kept x by an n-device: 1, a threshold short
    assert net.state(top) == {"x": 1, "Y": 0, "m": 1}
    assert net.levels(top) == {"x": 1, "Y": 0}
    bottom = {"REQ": 1, "A": 0, "B": 1}   # m pulled to VSS by an n-device: a full 0
    assert net.levels(bottom) == {"x": 1, "Y": 0, "m": 0}


def test_the_kept_value_comes_from_precharge():
    net = dyn()
    st = {"REQ": 1, "A": 0, "B": 0}
    assert net.settle(st, {})["x"] is None                  # from every node unknown: not determined
    pre = net.settle({"REQ": 0, "A": 0, "B": 0}, {})
    assert pre == {"x": 1, "Y": 0, "m": None}
    assert net.settle(st, pre)["x"] == 1


def test_a_fight_of_equal_strengths_is_not_determined():
    net = dyn()
    st = {"REQ": 0, "A": 1, "B": 1}       # precharge device against the pull-down, both strong
    assert net.state(st) == {"x": None, "Y": None, "m": None}
    assert net.levels(st) == {}


def test_a_keeper_driven_from_a_pin_is_strong_and_no_longer_loses():
    text = DYN.replace("XPK x Y VDD VDD", "XPK x K VDD VDD").replace("REQ A B Y", "REQ A B K Y")
    net = dyn(text, DRIVEN + ["K"])
    assert net.held == [] and set(net.strength.values()) == {STRONG}     # no loop left
    assert net.state({"REQ": 1, "A": 1, "B": 1, "K": 0})["x"] is None


def test_nets_joined_by_a_resistor_answer_as_one():
    text = DYN.replace("XNA x A m", "XNA x2 A m").replace(".ends", "R1 x x2 12.5\nC1 x2 VSS 1f\n.ends")
    net = dyn(text)
    st = {"REQ": 1, "A": 1, "B": 1}
    v = net.state(st)
    assert v["x"] == v["x2"] == 0 and net.levels(st)["x2"] == 0


def test_an_element_the_model_does_not_know_is_an_error():
    with pytest.raises(CharError, match="knows MOS, R and C"):
        dyn(DYN.replace(".ends", "D1 m VSS diode\n.ends"))


def test_a_pin_state_must_give_every_driven_pin():
    with pytest.raises(CharError, match="without a level"):
        dyn().state({"REQ": 1, "A": 0})


# --------------------------------------------------------------------------- the check after the solve
def test_held_at_the_limit_and_just_past_it():
    V = TYP.vdd
    edge = L.HELD * V
    assert L.held_at(V - edge, 1, V) and L.held_at(edge, 0, V)
    assert not L.held_at(V - edge - 1e-3, 1, V) and not L.held_at(edge + 1e-3, 0, V)
    assert not L.held_at(None, 1, V)                # no voltage printed: not held


def real_dut(name: str, corner=TYP) -> tuple:
    out = BUILD / "cells" / name
    netlist, _, ports, dirs = cell_ports(name, out, extracted=True)
    dut = Dut(name, sim_netlist(name, out, netlist), ports, dirs, corner)
    driven = dut.inputs + [p for p in ports if dirs[p] == "B" and p not in ("VDD", "VSS")]
    return dut, driven


ADDER_KEPT = {"a0": 1, "b0": 0, "a1": 1, "b1": 1, "ci_t": 0, "ci_f": 0, "Req": 1}   # no carry in: all kept high
ADDER_EVAL = {"a0": 1, "b0": 0, "a1": 1, "b1": 1, "ci_t": 1, "ci_f": 0, "Req": 1}


def test_adder_solves_in_the_logic_state_and_a_wrong_logic_is_caught(results, work):
    dut, driven = real_dut("rk_add2_cnear")
    states = [ADDER_KEPT, ADDER_EVAL]
    nodesets, held = L.logic_nodesets(dut, driven, states)
    outs = ("s0", "s1", "co_t", "co_f")
    assert {o: held[0][f"o0_{o}"] for o in outs} == {o: 0 for o in outs}       # kept high: every output low
    assert {o: held[1][f"o1_{o}"] for o in outs} == {"s0": 0, "s1": 1, "co_t": 1, "co_f": 0}   # 1+0+1, 1+1+1

    def solve(ns, hs, where):
        return L.leakage("rk_add2_cnear test", dut.netlist, dut.name, dut.ports, ("VDD", "VSS"), driven,
                         states, dut.corner, work / where, nodesets=ns, held=hs)

    assert all(0 < v < L.CONFLICT_W for v in solve(nodesets, held, "logic"))
    # a logic that had the kept state discharged (its loops the other way round): the solve keeps
    # the lines high (no other DC state there) and the check finds it
    wrong_ns = [{n: (TYP.vdd - v if n in held[0] else v) for n, v in nodesets[0].items()}, nodesets[1]]
    wrong_held = [{n: 1 - v for n, v in held[0].items()}, held[1]]
    with pytest.raises(CharError, match=r"o0_(s0|s1|co_t|co_f) solved at .* its level is 1 \(held\): the solve found another"):
        solve(wrong_ns, wrong_held, "wrong")


def test_a_latch_held_from_the_wrong_nodeset_lands_in_another_state_and_is_caught(results, work):
    """rk_cam's latch is bistable while WE is low: written with D = 1, then held; its two loop
    nodes set the other way round make the solve land in the other state."""
    dut, driven = real_dut("rk_cam")
    write = {"D": 1, "WE": 1, "SL": 0, "SLB": 0, "ML": 0, "VG": 0}
    (ns,), (held,) = L.logic_nodesets(dut, driven, [write])
    assert sorted(held.values()) == [0, 1]          # X low, Q high
    loop = {n: ns[n] for n in held}

    def solve(nodeset, where):
        return L.leakage("rk_cam test", dut.netlist, dut.name, dut.ports, ("VDD", "VSS"), driven,
                         [{**write, "WE": 0}], dut.corner, work / where, nodesets=[nodeset], held=[held])

    (p,) = solve(loop, "held")
    assert 0 < p < L.CONFLICT_W
    with pytest.raises(CharError, match="the solve found another state"):
        solve({n: TYP.vdd - v for n, v in loop.items()}, "flipped")


def test_the_cam_latch_precharge_does_not_write_is_left_to_the_transient(results):
    dut, driven = real_dut("rk_cam")
    states = L.all_states(driven)
    nodesets, held = L.logic_nodesets(dut, driven, states)
    assert [ns is None for ns in nodesets] == [s["WE"] == 0 for s in states]
    assert [len(h) for h in held] == [2 * s["WE"] for s in states]   # written: the loop's X and Q checked


# --------------------------------------------------------------------------- the fallbacks
class FailFirst:
    """spice.run that reports a DC solve that gave up for its first `fails` decks, then runs."""

    def __init__(self, fails: int):
        self.fails, self.decks, self.real = fails, [], spice.run

    def __call__(self, deck, work, label, **kw):
        self.decks.append(deck)
        if len(self.decks) <= self.fails:
            return L.STEPPING_FAILED
        return self.real(deck, work, label, **kw)


@pytest.mark.parametrize("fails, last", [(1, "rewritten"), (2, "shunt")])
def test_a_state_that_does_not_solve_is_rewritten_then_shunted(work, monkeypatch, fails, last):
    netlist = work / "dyn.spice"
    netlist.write_text(DYN)
    st = [{"REQ": 1, "A": 0, "B": 0}]
    net = dyn()
    ns = [{(L.inner_node(0, n) if n != "Y" else "o0_y"): TYP.vdd * v for n, v in net.levels(st[0]).items()}]
    asked = []

    def rewrite(k):
        asked.append(k)
        return {"x0.x": TYP.vdd * 0.99, "o0_y": 0.0}

    args = ("dyn test", netlist, "dyn", ["REQ", "A", "B", "Y", "VDD", "VSS"], ("VDD", "VSS"), DRIVEN, st, TYP)
    (direct,) = L.leakage(*args, work / "direct", nodesets=[rewrite(0)])
    asked.clear()
    run = FailFirst(fails)
    monkeypatch.setattr(spice, "run", run)
    (p,) = L.leakage(*args, work / "fallback", nodesets=ns, rewrite=rewrite)
    assert asked == [0] and len(run.decks) == fails + 1
    assert "v(x0.x)=3.267" in run.decks[1]              # the rewritten nodesets, in the shunted deck too
    assert "v(x0.x)=3.267" in run.decks[-1] and (spice.OP_HELP in run.decks[-1]) == (last == "shunt")
    assert p == direct if last == "rewritten" else abs(p - direct) <= 0.01 * abs(direct)
    assert (Path(work) / "fallback" / f"{last}0").is_dir()


# --------------------------------------------------------------------------- a latch written event by event
# transparent while G is high: the input clocked inverter (D) drives m, the feedback clocked
# inverter (Q, long devices) holds it while G is low; Q = !m = the stored value
LATCH = """.subckt lat D G Q VDD VSS
XNG GN G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XPG GN G VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XNID s1 D VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XNIC m G s1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XPID s2 D VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XPIC m GN s2 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XNFC m GN s3 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XNFQ s3 Q VSS VSS sg13_hv_nmos w=0.45u l=0.9u ng=1 m=1
XPFC m G s4 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XPFQ s4 Q VDD VDD sg13_hv_pmos w=0.6u l=0.9u ng=1 m=1
XNQ Q m VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XPQ Q m VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends
"""
LATCH_PORTS = ["D", "G", "Q", "VDD", "VSS"]
LATCH_INFO = {"kind": "latch", "latch": {"enable": "G", "data_in": "D"}, "function": {"Q": "IQ"}}


def latch_dut(work: Path) -> Dut:
    netlist = work / "lat.spice"
    netlist.write_text(LATCH)
    return Dut("lat", netlist, LATCH_PORTS, {"D": "I", "G": "I", "Q": "O", "VDD": "B", "VSS": "B"}, TYP)


def latch_states() -> tuple:
    """(states, spec, waves) of the latch: every input vector with every value it can store."""
    states, sp = L.seq_states("lat", LATCH_INFO, ["D", "G"], ["Q"])
    return states, sp, [L.write_waves(sp, ["D", "G"], {p: s[p] for p in "DG"}, s["IQ"]) for s in states]


def test_pin_steps_take_the_pin_events_in_time_order():
    waves = {"A": [(0, 0), (1.0, 0), (1.05, 1)], "B": [(0, 1), (1.0, 1), (1.05, 0), (2.0, 0), (2.05, 1)],
             "C": [(0, 0), (3.0, 0), (3.05, 0)]}
    assert pin_steps(waves) == [{"A": 0, "B": 1, "C": 0}, {"A": 1, "B": 0, "C": 0}, {"A": 1, "B": 1, "C": 0}]
    _, _, lw = latch_states()            # stored 1, then opaque with D = 0: D moves before G closes
    assert pin_steps(lw[1]) == [{"D": 1, "G": 1}, {"D": 1, "G": 0}, {"D": 0, "G": 0}]


def test_the_latch_keeps_each_stored_value_transparent_and_opaque():
    net = Network.from_netlist(LATCH, "lat", SUPPLIES, ["D", "G"])
    assert net.held == ["Q", "m"]
    states, _, waves = latch_states()
    assert [(s["D"], s["G"], s["IQ"]) for s in states] == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    for st, w in zip(states, waves):
        steps = pin_steps(w)
        v = net.state(steps[-1], steps[:-1])
        assert (v["Q"], v["m"]) == (st["IQ"], 1 - st["IQ"]), st
    # opaque with 1 stored and D = 0: the loop and the nodes its devices drive to a full level;
    # s1 floats (both its devices off), s4 is m's 0 passed by a p-device: no nodeset
    steps = pin_steps(waves[1])
    assert net.levels(steps[-1], steps[:-1]) == {"GN": 1, "Q": 1, "m": 0, "s2": 1, "s3": 0}
    # transparent: D passes whatever was stored before
    assert net.state({"D": 1, "G": 1}, [{"D": 0, "G": 1}, {"D": 0, "G": 0}])["Q"] == 1
    # the stored value is the history's: the same pins from every node X do not know it
    assert net.state({"D": 0, "G": 0}, [])["Q"] is None


def test_the_logic_that_shows_an_output_off_its_level_does_not_hold_that_state(work):
    dut = latch_dut(work)
    states, sp, waves = latch_states()
    vecs = [{p: s[p] for p in "DG"} for s in states]
    before = [pin_steps(w)[:-1] for w in waves]
    right = [{"Q": s["IQ"]} for s in states]
    wrong = right[:1] + [{"Q": 1 - s["IQ"]} for s in states[1:2]] + right[2:]
    assert all(ns is not None for ns in L.logic_nodesets(dut, ["D", "G"], vecs, before, right)[0])
    assert [ns is None for ns in L.logic_nodesets(dut, ["D", "G"], vecs, before, wrong)[0]] == \
        [False, True, False, False, False, False]


def test_shows_at_the_limit_and_just_past_it():
    V = TYP.vdd
    edge = L.SHOWN * V - 1e-12                      # at the limit, but for the rounding of V - edge
    assert L.shows(V - edge, 1, V) and L.shows(edge, 0, V)
    assert not L.shows(V - edge - 1e-3, 1, V) and not L.shows(edge + 1e-3, 0, V)
    assert not L.shows(None, 0, V)                  # no voltage printed: not shown


def latch_solve(dut, holds, where, **kw):
    states = latch_states()[0]
    return L.leakage("lat test", dut.netlist, "lat", LATCH_PORTS, ("VDD", "VSS"), ["D", "G"],
                     [{p: s[p] for p in "DG"} for s in states], TYP, where, **{**holds, **kw})


def test_the_latch_solves_in_each_stored_value_from_its_logic_as_from_a_transient(work):
    dut = latch_dut(work)
    states, sp, waves = latch_states()
    holds = L.stored_holds(dut, sp, states, work / "holds")
    assert not (work / "holds" / "write").exists()              # the logic knew every state
    assert holds["shown"] == [{f"o{k}_q": s["IQ"]} for k, s in enumerate(states)]
    assert [sorted(h) for h in holds["held"]] == [[f"o{k}_q", f"x{k}.m"] for k in range(len(states))]
    p = latch_solve(dut, holds, work / "logic")
    assert all(0 < v < L.CONFLICT_W for v in p)
    assert p[0] != p[1]                                         # opaque, D = 0: stored 0 and 1 differ
    written = L.state_nodesets("lat test", dut.netlist, "lat", LATCH_PORTS, ("VDD", "VSS"), ["D", "G"], waves,
                               TYP, work / "write", L.WRITE_END)
    q = latch_solve(dut, {**holds, "nodesets": written}, work / "transient")
    assert all(abs(a - b) <= 1e-3 * b for a, b in zip(p, q))   # the same states: within the solve's tolerance


def test_a_flipped_stored_value_is_caught_by_the_output_check_and_rewritten(work):
    """State 1 (opaque, D = 0, stored 1) held by the nodesets of state 0 (the same pins, stored 0):
    the solve lands in stored 0, Q low where it must show 1."""
    dut = latch_dut(work)
    states, sp, _ = latch_states()
    holds = L.stored_holds(dut, sp, states, work / "holds")
    right = latch_solve(dut, holds, work / "right")
    planted = list(holds["nodesets"])
    planted[1] = L.renumber(planted[0], 0, 1)
    assert planted[1]["o1_q"] == 0 and holds["nodesets"][1]["o1_q"] == TYP.vdd
    with pytest.raises(L.OtherState, match=r"o1_q solved at [-\d.e]+ V, its level is 1 \(shown\): the solve found another"):
        latch_solve(dut, holds, work / "planted", nodesets=planted, held=None, rewrite=None)
    # with a transient to write it, that state is written again and solves as it should
    p = latch_solve(dut, holds, work / "fallback", nodesets=planted)
    assert (work / "fallback" / "rewritten1").is_dir() and not (work / "fallback" / "rewritten0").exists()
    assert abs(p[1] - right[1]) <= 1e-3 * right[1] and p[0] == right[0]


@pytest.mark.parametrize("name", ["rk_dfrbp_1", "rk_dlhq_1", "rk_lbit", "rk_lgcp_1"])
def test_the_logic_knows_every_stored_state_of_the_real_latches_and_flip_flop(results, work, name):
    """No state of the library's latches and flip-flop is left to a transient: each is written by
    its waves to the stored value every output shows."""
    from rukeep.library import CELLS_DIR, cell_info
    dut, _ = real_dut(name)
    states, sp = L.seq_states(name, cell_info(name, CELLS_DIR), dut.inputs, dut.outputs)
    assert len(states) == {"rk_dfrbp_1": 12, "rk_dlhq_1": 6, "rk_lbit": 6, "rk_lgcp_1": 6}[name]
    holds = L.stored_holds(dut, sp, states, work)
    assert all(ns is not None for ns in holds["nodesets"]) and not (work / "write").exists()
    assert all(len(h) >= 2 for h in holds["held"])              # every loop's nodes checked after the solve
