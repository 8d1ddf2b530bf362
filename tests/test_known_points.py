"""Case c-1 (tests/fixtures/cases/c-1, a copy of ../shared/cases/c-1): the committed typ Liberty at
points whose timing is known from a converged simulation of the extracted cells.  Every row is
judged (the Liberty's value at the row's point within TOL of the expected value, or within FLOOR_NS),
and the verdict of every row is written to build/cases/c-1.md, which .ci/run prints at its end.  A
row that fails is a row of UNMET.md (`case c-1 row N: ...`) until the Liberty meets it; a row that
passes must not be there.  The judge and the Liberty lookup each have planted cases just past their
limits."""
import csv
import re
from pathlib import Path

import pytest

from rukeep import corners, liberty
from rukeep.expr import evaluate, parse_function, support

from test_liberty import FLOOR_NS, TOL, within

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-1"
UNMET = ROOT / "UNMET.md"
# the case's rule: within 10 % of the expected value or within 2 ps, whichever is larger: the same
# judge as the arc re-simulation's (test_liberty.within, TOL, FLOOR_NS)


def rows(path: Path = CASE / "points.csv") -> list:
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def same_condition(a: str, b: str) -> bool:
    """Two `when` expressions with the same truth table (None / "" = no condition)."""
    if not a or not b:
        return not a and not b
    ta, tb = parse_function(a), parse_function(b)
    pins = sorted(support(ta) | support(tb))
    for k in range(2 ** len(pins)):
        v = {p: (k >> n) & 1 for n, p in enumerate(pins)}
        if bool(evaluate(ta, v)) != bool(evaluate(tb, v)):
            return False
    return True


def liberty_value(lib, row: dict) -> float:
    """ns: the Liberty's value of the row's quantity at its point (bilinear between the indices, as
    an STA tool reads it), from the one arc of its related pin, output and condition; an arc
    whose sense contradicts the row's edges is an error naming the row."""
    arcs = [a for a in liberty.cell_arcs(lib, row["cell"])
            if a["related_pin"] == row["related_pin"] and a["output"] == row["output"]
            and same_condition(a["when"], row["when"])]
    if len(arcs) != 1:
        raise ValueError(f"{row['cell']} {row['related_pin']} -> {row['output']} when {row['when']!r}: "
                         f"{len(arcs)} Liberty arcs")
    a = arcs[0]
    same = row["input_edge"] == row["output_edge"]
    if (a["sense"] == "positive_unate" and not same) or (a["sense"] == "negative_unate" and same):
        raise ValueError(f"{row['cell']} {row['related_pin']} -> {row['output']}: a {a['sense']} arc cannot "
                         f"take input {row['input_edge']} to output {row['output_edge']}")
    if row["quantity"] not in a["tables"]:
        raise ValueError(f"{row['cell']}: no {row['quantity']} table on {row['related_pin']} -> {row['output']}")
    return liberty.bilinear(a["tables"][row["quantity"]], float(row["input_transition_ns"]), float(row["load_pF"]))


def meets(value: float, expected: float) -> bool:
    return within(value, expected, TOL)


def verdicts(lib) -> list:
    """[(row number from 1, row, Liberty value, met)] of every row of the case."""
    out = []
    for k, r in enumerate(rows(), 1):
        v = liberty_value(lib, r)
        out.append((k, r, v, meets(v, float(r["expected_ns"]))))
    return out


def describe(k: int, r: dict) -> str:
    when = f" when {r['when']}" if r["when"] else ""
    return (f"row {k}: {r['cell']} {r['related_pin']}->{r['output']}{when} {r['quantity']} at "
            f"{r['input_transition_ns']} ns, {r['load_pF']} pF")


def table(vs: list) -> str:
    lines = ["# Case c-1: the typ Liberty at known points", "",
             f"Met: within {TOL:.0%} of the expected value, or within {FLOOR_NS * 1e3:g} ps.", "",
             "| row | kind | cell | arc | quantity | point (ns, pF) | expected ns | Liberty ns | ratio | verdict |",
             "|---:|---|---|---|---|---|---:|---:|---:|---|"]
    for k, r, v, ok in vs:
        e = float(r["expected_ns"])
        when = f" when {r['when']}" if r["when"] else ""
        lines.append(f"| {k} | {r['kind']} | {r['cell']} | {r['related_pin']}->{r['output']}{when} | {r['quantity']} | "
                     f"{r['input_transition_ns']}, {r['load_pF']} | {e:.4f} | {v:.4f} | {v / e:.3f} | "
                     f"{'met' if ok else 'MISS'} |")
    return "\n".join(lines) + "\n"


def unmet_rows(text: str, case: str = "c-1") -> set:
    """Row numbers of the UNMET.md rows of a case (`| case c-1 row N: ...`)."""
    return {int(m.group(1)) for m in re.finditer(rf"^\|\s*case {re.escape(case)} row (\d+):", text, re.M)}


def unlisted_and_met(vs: list, listed: set) -> tuple:
    """(rows that fail without an UNMET.md row, UNMET.md rows whose row is met or is not in the case)."""
    failing = {k for k, _, _, ok in vs if not ok}
    return sorted(failing - listed), sorted(listed - failing)


@pytest.fixture(scope="module")
def typ_liberty():
    return liberty.parse_liberty(liberty.lib_path(corners.SIGNOFF["typ"], ROOT / "views").read_text())


def check_case(case: str, vs: list, body: str, n_rows: int, describe_miss) -> None:
    """A case's verdicts [(row number, row, value, met)]: its table `body` written to
    build/cases/<case>.md (which .ci/run prints); every row judged, every miss a row of UNMET.md
    (describe_miss(k, row, value) names it), every met row not."""
    out = ROOT / "build" / "cases" / f"{case}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    print(body)
    assert len(vs) == n_rows > 0
    unlisted, met = unlisted_and_met(vs, unmet_rows(UNMET.read_text(), case))
    assert not unlisted, f"rows of case {case} that fail and are not in UNMET.md: " + "; ".join(
        describe_miss(k, r, v) for k, r, v, ok in vs if k in unlisted)
    assert not met, f"rows of case {case} in UNMET.md that are met (or not in the case): remove them: {met}"


def test_case_rows_against_committed_liberty(typ_liberty):
    """Every row judged and listed; every miss is a row of UNMET.md, every met row is not."""
    vs = verdicts(typ_liberty)
    check_case("c-1", vs, table(vs), len(rows()),
               lambda k, r, v: f"{describe(k, r)}: Liberty {v:.4f}, expected {r['expected_ns']}")


# --------------------------------------------------------------------------- the judge, just past its limits
@pytest.mark.parametrize("expected", [0.5, -0.5])
def test_judge_at_and_just_past_the_relative_limit(expected):
    lim = TOL * abs(expected)
    assert meets(expected + lim, expected) and meets(expected - lim, expected)
    assert not meets(expected + lim * 1.001, expected)      # too large
    assert not meets(expected - lim * 1.001, expected)      # too small


@pytest.mark.parametrize("expected", [0.0135, -0.0135, 0.0])
def test_judge_at_and_just_past_the_floor(expected):
    # below 20 ps the 2 ps floor is the larger term
    assert meets(expected + FLOOR_NS, expected) and meets(expected - FLOOR_NS, expected)
    assert not meets(expected + FLOOR_NS * 1.001, expected)
    assert not meets(expected - FLOOR_NS * 1.001, expected)


def test_unmet_list_catches_an_unlisted_miss_and_a_listed_met_row():
    vs = [(1, {}, 0.0, True), (2, {}, 0.0, False), (3, {}, 0.0, True)]
    assert unlisted_and_met(vs, {2}) == ([], [])
    assert unlisted_and_met(vs, set()) == ([2], [])           # a miss without its row
    assert unlisted_and_met(vs, {2, 3}) == ([], [3])          # a row whose figure is met
    assert unlisted_and_met(vs, {2, 25}) == ([], [25])        # a row the case does not have
    assert unmet_rows("| case c-1 row 2: x | y | z | 28 |\n| crosscheck: a b c | x | y | 11 |\n") == {2}


def test_lookup_picks_the_row_arc_and_rejects_a_wrong_one(typ_liberty):
    """One planted row per term of the lookup: a condition, a sense, a quantity, a point."""
    r = {"cell": "rk_mux2_1", "related_pin": "S", "output": "X", "when": "A1 & !A0", "input_edge": "rise",
         "output_edge": "rise", "input_transition_ns": "0.1095", "load_pF": "0.07", "quantity": "cell_rise"}
    v = liberty_value(typ_liberty, r)                          # the same condition written otherwise
    other = liberty_value(typ_liberty, {**r, "when": "A0&!A1", "input_edge": "rise", "output_edge": "fall",
                                        "quantity": "cell_fall"})
    assert v != other
    with pytest.raises(ValueError, match="cannot take"):
        liberty_value(typ_liberty, {**r, "output_edge": "fall"})           # sense against the edges
    with pytest.raises(ValueError, match="0 Liberty arcs"):
        liberty_value(typ_liberty, {**r, "when": "A0&A1"})                 # no such condition
    with pytest.raises(ValueError, match="no cell_rise_x table"):
        liberty_value(typ_liberty, {**r, "quantity": "cell_rise_x"})
    on_grid = liberty_value(typ_liberty, {**r, "input_transition_ns": "3.2", "load_pF": "0.001"})
    arc = [a for a in liberty.cell_arcs(typ_liberty, "rk_mux2_1") if a["related_pin"] == "S"
           and same_condition(a["when"], "!A0&A1")][0]
    assert on_grid == arc["tables"]["cell_rise"][2][-1][0]     # an index point reads the table itself
