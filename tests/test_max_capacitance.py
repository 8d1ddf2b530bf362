"""max_capacitance of the output pins.

Case c-8 (tests/fixtures/cases/c-8, a copy of ../shared/cases/c-8): the committed Liberty files against
loads at which a converged simulation of the extracted cell gives a known largest output transition
after the tables' slowest input ramp.  A row whose transition is over the max transition needs the
pin's max_capacitance below the row's load; a row within it needs the max_capacitance at least
C8_FLOOR of the load.  Every row's verdict is written to build/cases/c-8.md (printed by .ci/run); a row
that fails is a row of UNMET.md (`case c-8 row N: ...`) until the Liberty meets it, and a row that
passes must not be there.

Beside it, the writer's own rule (liberty.max_capacitance): the least load over the arcs, on arcs
that differ, in both orders.  The independent check's comparison of every pin with a simulation is
in tests/test_crosscheck.py."""
import csv
import re
import tomllib
from pathlib import Path

import pytest

from rukeep import corners, liberty
from rukeep.crosscheck import compare

from test_known_points import check_case, unlisted_and_met, unmet_rows

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-8"
UNMET = ROOT / "UNMET.md"
SPEC = tomllib.loads((ROOT / "tests" / "fixtures" / "spec" / "signoff.toml").read_text())
MAX_TR = SPEC["limits"]["max_transition_ns"]
C8_FLOOR = 0.95     # the case's rule: a load the cell drives within the limit is at least this much of it


def rows(path: Path = CASE / "points.csv") -> list:
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def max_capacitance(lib, cell: str, pin: str) -> float:
    """pF: the pin's max_capacitance in a parsed Liberty; an error naming the cell and pin when
    there is none."""
    cs = lib.sub("cell", cell)
    ps = cs[0].sub("pin", pin) if cs else []
    if not ps or "max_capacitance" not in ps[0].attrs:
        raise ValueError(f"{cell} {pin}: no max_capacitance in the Liberty")
    return float(ps[0].attrs["max_capacitance"])


def meets(m: float, load: float, transition: float, limit: float = MAX_TR) -> bool:
    """The case's rule for one row: over the limit, the pin's max_capacitance m is below the load;
    within it, m is at least C8_FLOOR of the load."""
    return m < load if transition > limit else m >= C8_FLOOR * load


def verdicts(libs: dict) -> list:
    """[(row number from 1, row, the Liberty's max_capacitance, met)]; libs: {corner name: parsed}."""
    out = []
    for k, r in enumerate(rows(), 1):
        m = max_capacitance(libs[r["corner"]], r["cell"], r["output"])
        out.append((k, r, m, meets(m, float(r["load_pF"]), float(r["largest_transition_ns"]))))
    return out


def table(vs: list) -> str:
    lines = ["# Case c-8: max_capacitance of output pins against a simulation", "",
             f"Met: a row over the {MAX_TR:g} ns max transition has the pin's max_capacitance below its load; "
             f"a row within it, at least {C8_FLOOR:g} x its load.", "",
             "| row | cell | corner | pin | load pF | largest transition ns | Liberty max_capacitance pF | verdict |",
             "|---:|---|---|---|---:|---:|---:|---|"]
    for k, r, m, ok in vs:
        lines.append(f"| {k} | {r['cell']} | {r['corner']} | {r['output']} | {r['load_pF']} | "
                     f"{r['largest_transition_ns']} | {m:g} | {'met' if ok else 'MISS'} |")
    return "\n".join(lines) + "\n"


def _text(corner: str) -> str:
    return liberty.lib_path(corners.SIGNOFF[corner], ROOT / "views").read_text()


@pytest.fixture(scope="module")
def libs():
    return {c: liberty.parse_liberty(_text(c)) for c in corners.SIGNOFF}


def with_max_capacitance(text: str, cell: str, pin: str, value: float) -> str:
    """The Liberty text with one pin's max_capacitance replaced (an error when it has none)."""
    c = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", c + 1)
    end = len(text) if end < 0 else end
    p = text.index(f"pin ({pin})", c, end)
    nxt = text.find("pin (", p + 1, end)
    m = re.compile(r"max_capacitance : [^;]*;").search(text, p, end if nxt < 0 else nxt)
    if m is None:
        raise ValueError(f"{cell} {pin}: no max_capacitance in the text")
    return text[:m.start()] + f"max_capacitance : {value:g};" + text[m.end():]


# --------------------------------------------------------------------------- the case
def test_case_rows_against_committed_liberty(libs):
    """Every row judged and listed; every miss is a row of UNMET.md, every met row is not."""
    vs = verdicts(libs)
    check_case("c-8", vs, table(vs), len(rows()),
               lambda k, r, m: f"row {k}: {r['cell']} {r['output']} at {r['corner']}: max_capacitance {m:g} pF, "
                               f"but {r['largest_transition_ns']} ns at {r['load_pF']} pF")


@pytest.mark.parametrize("value,fail", [(0.2, {2, 3}), (0.04, {1})], ids=["greatest", "too-small"])
def test_case_fails_on_a_planted_liberty(value, fail):
    """The case's own planted copies: rk_nor3_1's Y at slow stating 0.2 pF (the greatest over its
    arcs, the tables' last load) fails rows 2 and 3; stating 0.04 pF fails row 1; nothing else moves."""
    ps = {c: liberty.parse_liberty(_text(c) if c != "slow" else
                                   with_max_capacitance(_text(c), "rk_nor3_1", "Y", value)) for c in corners.SIGNOFF}
    vs = verdicts(ps)
    assert max_capacitance(ps["slow"], "rk_nor3_1", "Y") == value
    assert {k for k, _, _, ok in vs if not ok} == fail


def test_judge_at_and_just_past_its_limits():
    load = 0.1
    over, within = MAX_TR * 1.001, MAX_TR
    assert meets(load * 0.999, load, over) and not meets(load, load, over)      # over the limit: below the load
    assert meets(C8_FLOOR * load, load, within) and not meets(C8_FLOOR * load * 0.999, load, within)
    assert meets(10 * load, load, within)                                         # within it: no upper bound


def test_unmet_list_catches_an_unlisted_miss_and_a_listed_met_row():
    vs = [(1, {}, 0.1, True), (2, {}, 0.1, False)]
    assert unlisted_and_met(vs, {2}) == ([], [])
    assert unlisted_and_met(vs, set()) == ([2], [])
    assert unlisted_and_met(vs, {1, 2}) == ([], [1])
    assert unmet_rows("| case c-8 row 2: x | y | z | 41 |\n| case c-1 row 3: x | y | z | 1 |\n", "c-8") == {2}


def test_a_pin_without_max_capacitance_is_an_error_naming_it(libs):
    with pytest.raises(ValueError, match="rk_nor3_1 A: no max_capacitance"):
        max_capacitance(libs["slow"], "rk_nor3_1", "A")


# --------------------------------------------------------------------------- the limit it is judged by
def limit_faults(lib) -> list:
    """What in a parsed Liberty disagrees with the spec's max transition, by which every
    max_capacitance is judged: default_max_transition, each input pin's max_transition, and the
    slowest input of every delay and transition table (the ramp the limit is found after)."""
    out = []
    v = lib.attrs.get("default_max_transition")
    if v is None or float(v) != MAX_TR:
        out.append(f"default_max_transition {v}, not {MAX_TR:g}")
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            if p.attrs.get("direction") == "input" and float(p.attrs.get("max_transition", MAX_TR)) != MAX_TR:
                out.append(f"{c.args[0]} {p.args[0]}: max_transition {p.attrs['max_transition']}, not {MAX_TR:g}")
            for t in p.sub("timing"):
                for g in t.groups:
                    if g.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        slews = liberty.table(g, lib)[0]
                        if slews and slews[-1] != MAX_TR:
                            out.append(f"{c.args[0]} {p.args[0]} {g.kind} of {t.attrs.get('related_pin')}: "
                                       f"slowest input {slews[-1]:g} ns, not {MAX_TR:g}")
    return out


@pytest.mark.parametrize("corner", list(corners.SIGNOFF))
def test_liberty_limits_are_the_specs(libs, corner):
    assert limit_faults(libs[corner]) == []


def test_limit_check_catches_one_changed_limit():
    t = _text("slow")
    assert limit_faults(liberty.parse_liberty(t.replace("default_max_transition : 3.2;",
                                                        "default_max_transition : 3.3;"))) == \
        ["default_max_transition 3.3, not 3.2"]
    i = t.index("max_transition : 3.2;", t.index("cell (rk_nor3_1)"))
    one = t[:i] + "max_transition : 1.6;" + t[i + len("max_transition : 3.2;"):]
    assert limit_faults(liberty.parse_liberty(one)) == ["rk_nor3_1 A: max_transition 1.6, not 3.2"]
    # the drive-2 delay template's slowest input: every table of the drive-2 cells, and only those
    i = t.index("3.2", t.index("lu_table_template (delay_7x7_x2)"))
    f = limit_faults(liberty.parse_liberty(t[:i] + "3.1" + t[i + 3:]))
    users = {c for c in re.findall(r"cell \((rk_\w+_2)\)", t) if not c.startswith("rk_fill")}   # fill: no tables
    assert f and all("slowest input 3.1 ns" in x for x in f) and {x.split()[0] for x in f} == users, (f[:3], users)


# --------------------------------------------------------------------------- the writer's rule
LOADS = [0.01, 0.05, 0.1, 0.2]


def _arc(row: list) -> dict:
    """An arc whose rise and fall transitions at the largest input slew are `row` (ns) over LOADS."""
    flat = [x * 0.5 for x in row]
    return {"rise_transition": [flat, row], "fall_transition": [flat, flat]}


@pytest.mark.parametrize("order", [1, -1], ids=["strong-first", "weak-first"])
def test_writer_takes_the_least_load_over_the_arcs(order):
    """Two arcs reaching the limit at different loads, in both orders: the least (0.075 pF) is
    the pin's; the greatest (0.15 pF) would not be."""
    weak = _arc([1.0, 2.0, 4.0, 8.0])           # 3.0 ns at 0.075 pF
    strong = _arc([1.0, 1.5, 2.0, 4.0])         # 3.0 ns at 0.15 pF
    arcs = [strong, weak][::order]
    assert liberty.max_capacitance(arcs, LOADS, 3.0) == pytest.approx(0.075)
    # the fall table of an arc counts as much as its rise table
    fall_weak = {"rise_transition": strong["rise_transition"], "fall_transition": weak["rise_transition"]}
    assert liberty.max_capacitance([strong, fall_weak][::order], LOADS, 3.0) == pytest.approx(0.075)


@pytest.mark.parametrize("order", [1, -1], ids=["driven-first", "over-first"])
def test_writer_at_the_ends_of_the_tables(order):
    """An arc within the limit at every load leaves the last load; one over it at the first load
    gives the first load, whatever the order."""
    easy = _arc([1.0, 1.0, 1.0, 1.0])
    over = _arc([3.5, 4.0, 5.0, 6.0])
    assert liberty.max_capacitance([easy], LOADS, 3.0) == LOADS[-1]
    assert liberty.max_capacitance([easy, over][::order], LOADS, 3.0) == LOADS[0]
    at = _arc([1.0, 2.0, 3.0, 4.0])                # exactly the limit at 0.1 pF
    assert liberty.max_capacitance([easy, at][::order], LOADS, 3.0) == pytest.approx(0.1)


# --------------------------------------------------------------------------- the independent check's rule
def test_check_places_the_limit_on_the_line_through_two_loads():
    assert compare.limit_load(0.01, 1.0, 0.05, 3.0, 3.2) == pytest.approx(0.054)      # beyond the upper load
    assert compare.limit_load(0.01, 1.0, 0.05, 4.0, 3.2) == pytest.approx(0.01 + 2.2 / 75)
    assert compare.limit_load(0.01, 4.0, 0.05, 5.0, 3.2) < 0.01                      # over it at both
    assert compare.limit_load(0.01, 2.0, 0.05, 2.0, 3.2) == float("inf")             # level, within
    assert compare.limit_load(0.01, 4.0, 0.05, 4.0, 3.2) == 0.0                      # level, over
    with pytest.raises(ValueError, match="rising order"):
        compare.limit_load(0.05, 1.0, 0.05, 3.0, 3.2)


@pytest.mark.parametrize("order", [1, -1], ids=["least-first", "least-last"])
def test_check_takes_the_least_limit_at_most_the_last_load(order):
    items = [(0.06, "A rise"), (0.09, "B fall"), (0.3, "C rise")][::order]
    assert compare.least_limit(items, 0.2) == (0.06, "A rise")
    assert compare.least_limit([x for x in items if x[0] > 0.2], 0.2) == (0.2, None)
    assert compare.least_limit([], 0.2) == (0.2, None)
