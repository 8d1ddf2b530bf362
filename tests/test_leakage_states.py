"""The states a dynamic cell's leakage is solved in (rukeep/characterise/switchlevel.py and
leakage.py): the switch-level evaluation on a precharged node written here (kept, discharged,
a stack node that floats), the check that a solve stays in the logic's state (a wrong nodeset
on a real adder is caught), the latch that precharge does not write, and the order of the
fallbacks when a solve does not converge."""
from pathlib import Path

import pytest

from rukeep import corners, spice
from rukeep.characterise import leakage as L
from rukeep.characterise.bench import CharError, Dut
from rukeep.characterise.netlists import cell_ports, sim_netlist
from rukeep.characterise.switchlevel import STRONG, WEAK, Network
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
    with pytest.raises(CharError, match=r"o0_(s0|s1|co_t|co_f) solved at .* its logic level is 1: the solve found another"):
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
