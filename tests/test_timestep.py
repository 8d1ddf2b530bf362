"""How the characteriser resolves an output edge (characterise/bench.py): the table benches' solver
options (TABLE_OPTIONS), and the edge rule (EDGE_POINTS, Plan): every output edge a table point
measures holds EDGE_POINTS time points between its 20 and 80 % crossings, whatever the run length;
a point that breaks it runs again with fine time points around that edge.  The rule at and just
past its limit, the plan it gives, the deck it writes, and the point that showed the fault
(rk_buf_1, typ, slowest input, lightest load) with each of the two and with neither."""
import pytest

from rukeep import characterise as C
from rukeep import corners, spice
from rukeep.characterise import bench, comb
from rukeep.characterise.bench import Plan
from rukeep.library import BUILD

def test_an_edge_is_resolved_at_the_limit_and_not_just_past_it():
    n = bench.EDGE_POINTS
    assert bench.unresolved([(0.08, 3.0, n), (2.0, 9.0, 40)]) == []
    assert bench.unresolved([(0.08, 3.0, n - 1), (2.0, 9.0, 40)]) == [(0.08, 3.0, n - 1)]   # one edge short
    assert bench.unresolved([(2.0, 9.0, 40), (0.08, 3.0, n - 1)]) == [(0.08, 3.0, n - 1)]   # ... either one
    assert bench.unresolved([]) == []


def test_edge_lines_count_the_time_points_of_the_edge():
    lines = bench.edge_lines("s1_0", "v(o_y)", 3.3, True, 0.1)
    assert lines[0] == "meas tran s1_0 trig v(o_y) val=0.66 td=0.1n rise=1 targ v(o_y) val=2.64 td=0.1n rise=1"
    assert lines[1:3] == ["meas tran a_s1_0 when v(o_y)=0.66 td=0.1n rise=1", "meas tran b_s1_0 when v(o_y)=2.64 td=0.1n rise=1"]
    assert lines[3] == "let n_s1_0 = mean((time ge a_s1_0) and (time le b_s1_0)) * length(time)"
    falling = bench.edge_lines("s2_0", "v(o_y)", 3.3, False, 5)
    assert "val=2.64 td=5n fall=1 targ v(o_y) val=0.66" in falling[0]
    rec = {"s2_0": 0.08e-9, "d2_0": 0.7e-9, "n_s2_0": 7.0}
    assert bench.edge_times(rec, [("s2_0", "d2_0", 10.0)]) == [(pytest.approx(0.08), pytest.approx(10.7), 7.0)]
    assert bench.edge_fields([("s2_0", "d2_0", 10.0)]) == ["s2_0", "n_s2_0"]


def test_windows_and_their_breakpoints():
    (w,) = bench.windows_for([(0.16, 3.0, 1)])
    assert (w.start, w.end) == pytest.approx((3.0 - bench.EDGE_WINDOW * 0.16, 3.0 + bench.EDGE_WINDOW * 0.16))
    assert w.step == pytest.approx(0.16 / (bench.EDGE_POINTS * bench.EDGE_REFINE))
    pts = bench.breakpoints([w], 30.0)
    assert pts[0] == pytest.approx(w.start) and pts[-1] == pytest.approx(w.end)
    assert max(b - a for a, b in zip(pts, pts[1:])) <= w.step * (1 + 1e-6)
    assert bench.breakpoints([w], 3.0) == [t for t in pts if t < 3.0]               # none past the run's end
    assert bench.breakpoint_alter((), 30.0) == "alter @VBRK[pwl] = [ 0n 0 60n 0 ]"   # no window: none inside


def test_plan_of_the_next_run():
    n = bench.EDGE_POINTS
    p = Plan(5.0)
    assert p.next(True, [(0.2, 3.0, n)]) == (None, "")
    nxt, why = p.next(True, [(0.16, 3.0, 1), (2.0, 9.0, 30)])
    assert nxt.settle == 5.0 and nxt.windows == tuple(bench.windows_for([(0.16, 3.0, 1)])) and "0.16 ns" in why
    assert nxt.next(True, [(0.084, 3.01, 20), (2.0, 9.0, 30)]) == (None, "")        # resolved in its window
    again, _ = nxt.next(True, [(0.084, 3.01, 20), (0.16, 12.0, 2)])               # another edge: windows add up
    assert again.windows[:1] == nxt.windows and len(again.windows) == 2
    longer, why = nxt.next(False, [])                                              # settling first: longer, no windows
    assert longer == Plan(20.0) and "settle" in why


def test_deck_carries_the_windows():
    dut = bench.Dut("rk_buf_1", BUILD / "x.spice", ["A", "Y", "VDD", "VSS"],
                    {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}, corners.SIGNOFF["typ"])
    plan = Plan(12.0, tuple(bench.windows_for([(0.16, 2.75, 1)])))
    deck = comb.timing_deck(dut, "A", [("k", {}, [("Y", "positive_unate")], 3.2, 0.001, plan)])
    line = next(l for l in deck.splitlines() if l.startswith("alter @VBRK"))
    _, _, tend = comb.point_times(3.2, 12.0)
    assert line == bench.breakpoint_alter(plan.windows, tend) and line.count(" 0 ") > 60


@pytest.fixture(scope="module")
def buf():
    name = "rk_buf_1"
    d = BUILD / "cells" / name
    if not (d / "pex" / f"{name}.spice").exists():
        pytest.fail(f"{name} is not extracted: run `make` (the build) first")
    return name, d, C.sim_netlist(name, d, d / "pex" / f"{name}.spice")


def _edge(buf, work, **kw):
    name, d, net = buf
    return C.resimulate(name, d, corners.SIGNOFF["typ"], "A", "Y", {}, "positive_unate", bench.SLEWS[-1],
                        bench.LOADS[0], work, netlist=net, **kw)


def test_options_and_windows_each_resolve_a_fast_edge_after_a_slow_ramp(buf, work, monkeypatch):
    """The point that showed the fault, against one run on a step four times finer throughout: the
    table benches' options alone, and the edge rule's windows alone (the options off), each agree
    within 1.5 % (or 0.5 ps); with both off the bench gives an edge half again too long."""
    finer = _edge(buf, work / "finer", finer=4)

    def agree(got):
        return all(abs(got[k] - v) <= max(0.015 * abs(v), 0.0005) for k, v in finer.items())

    assert agree(_edge(buf, work / "both"))
    with monkeypatch.context() as m:
        m.setattr(bench, "unresolved", lambda measured: [])                   # no windows
        assert agree(_edge(buf, work / "options"))
    with monkeypatch.context() as m:
        m.setattr(comb, "TABLE_OPTIONS", spice.OPTIONS)                       # ngspice's tolerances
        assert agree(_edge(buf, work / "windows"))
        m.setattr(bench, "unresolved", lambda measured: [])
        coarse = _edge(buf, work / "neither")
    assert coarse["rise_transition"] > 1.3 * finer["rise_transition"]
    assert not agree(coarse)
