"""The published figures re-measured (rukeep/crosscheck/reports.py): one figure of each
kind in reports/ppa.md, leakage.md, memory.md and adder.md against the check's own
benches.  The benches run once per session (measured); every comparison is a pure
function of the report text and the measured value, so damaged copies of a report are
made from the measured value and must fail, and copies just inside the tolerance must
pass."""
import re

import pytest

from rukeep import cores
from rukeep.crosscheck import reports as R

NUMERIC = [f for f in R.FIGURES if f.kind in ("timing", "energy", "leakage")]
EXACT = [f for f in R.FIGURES if f.kind == "exact"]
COUNTS = [f for f in R.FIGURES if f.kind == "count"]
WORDS = [f for f in R.FIGURES if f.kind == "word"]
WITH_CONDITIONS = [f for f in R.FIGURES if f.conditions]
OTHER_WORD = {"holds": "fails", "fails": "holds"}


@pytest.fixture(scope="session")
def measured():
    return R.measure(jobs=cores())


def _text(fig):
    return (R.REPORTS / fig.report).read_text()


def _value(measured, fig):
    v = measured["values"].get(fig.key)
    assert v is not None, f"{fig.key} was not measured: {measured['errors']}"
    return v


def test_work_files_under_build(measured):
    assert R.WORK.is_relative_to(R.ROOT / "build")
    assert (R.WORK / "measured.json").exists()
    assert all(p.is_relative_to(R.ROOT / "build") for p in (R.WORK / "runs").rglob("*"))


def test_every_bench_ran(measured):
    assert measured["errors"] == {}
    missing = [f.key for f in R.FIGURES if measured["values"].get(f.key) is None]
    assert missing == []
    assert measured["details"]["adder"]["vectors"] == 100


def test_committed_reports_agree(measured):
    assert R.check_all(measured) == []


def test_every_figure_is_found_in_its_report():
    for fig in R.FIGURES:
        a, b = R.locate(fig, _text(fig))
        assert b > a, fig.key


@pytest.mark.parametrize("fig", NUMERIC, ids=lambda f: f.key)
def test_damaged_numbers(measured, fig):
    m = _value(measured, fig)
    text = _text(fig)
    tol = R.TOLERANCE[fig.kind]
    for factor in (2.0, 1 + tol + 0.005, 1 - tol - 0.005):
        bad = R.replace(fig, text, f"{m * factor:.6g}")
        assert R.check(fig, bad, m), f"{fig.key}: a report {factor:g} x the measured value passed"
    for factor in (1 + tol - 0.005, 1 - tol + 0.005, 1.0):
        good = R.replace(fig, text, f"{m * factor:.6g}")
        assert R.check(fig, good, m) == [], f"{fig.key}: a report {factor:g} x the measured value failed"


@pytest.mark.parametrize("fig", EXACT, ids=lambda f: f.key)
def test_damaged_exact(measured, fig):
    """Areas: as the report prints them (its number of decimals)."""
    m = _value(measured, fig)
    text = _text(fig)
    printed = R.reported(fig, text)
    d = len(printed.partition(".")[2])
    unit = 10.0 ** -d
    assert R.check(fig, R.replace(fig, text, f"{m:.{d}f}"), m) == []
    assert R.check(fig, R.replace(fig, text, f"{m:.6g}"), m) == []
    for bad in (f"{2 * m:.{d}f}", f"{m + unit:.{d}f}", f"{m - unit:.{d}f}", f"{m * 1.001:.6g}", f"{m * 0.999:.6g}"):
        assert R.check(fig, R.replace(fig, text, bad), m), f"{fig.key}: {bad} passed against {m}"


@pytest.mark.parametrize("fig", COUNTS, ids=lambda f: f.key)
def test_damaged_counts(measured, fig):
    m = _value(measured, fig)
    text = _text(fig)
    assert R.check(fig, R.replace(fig, text, str(m)), m) == []
    for bad in (2 * m, m + 1, m - 1):
        assert R.check(fig, R.replace(fig, text, str(bad)), m), f"{fig.key}: {bad} passed against {m}"


@pytest.mark.parametrize("fig", WORDS, ids=lambda f: f.key)
def test_damaged_words(measured, fig):
    m = _value(measured, fig)
    text = _text(fig)
    assert R.check(fig, R.replace(fig, text, m), m) == []
    assert R.check(fig, R.replace(fig, text, OTHER_WORD[m]), m)


@pytest.mark.parametrize("fig", WITH_CONDITIONS, ids=lambda f: f.key)
def test_changed_conditions_fail(measured, fig):
    """A report that no longer states the conditions the bench re-creates is a fault."""
    m = _value(measured, fig)
    text = _text(fig)
    for cond in fig.conditions:
        hit = R.stated(cond, text)
        assert hit, (fig.key, cond)
        changed = text[:hit.end() - 1] + ("#" if text[hit.end() - 1] != "#" else "%") + text[hit.end():]
        assert any("no longer states" in f for f in R.check(fig, changed, m)), (fig.key, cond)
        rewrapped = text[:hit.start()] + hit.group(0).replace(" ", "\n", 1) + text[hit.end():]
        assert not any("no longer states" in f for f in R.check(fig, rewrapped, m)), (fig.key, cond)


def test_missing_figure_and_missing_measurement_fail(measured):
    fig = R.BY_KEY["adder rk_add2_cnear 3.3 V energy"]
    text = _text(fig)
    m = _value(measured, fig)
    assert R.check(fig, text, None)
    row = re.search(r"^\| 3\.3 \|.*$", text[text.index("## Extracted netlists"):], re.M).group(0)
    assert R.check(fig, text.replace(row, ""), m)


def test_rounding_allowance():
    assert R.half_unit("0.02") == pytest.approx(0.005)
    assert R.half_unit("3534") == pytest.approx(0.5)
    assert R.half_unit("1.5e-3") == pytest.approx(0.5e-4)
    fig = R.BY_KEY["memory rom hold droop"]
    text = _text(fig)
    # 0.02 % printed stands for 0.015 .. 0.025: with 30 % of 0.015, 0.0105 .. 0.0195 agree
    assert R.check(fig, R.replace(fig, text, "0.02"), 0.015) == []
    assert R.check(fig, R.replace(fig, text, "0.02"), 0.01)


def test_section(measured):
    """One row per figure, its result what check() says; the faults listed when there are any."""
    s = R.reports_section(measured)
    rows = [l for l in s.splitlines() if l.startswith("| ") and l.endswith(("agrees |", "FAULT |"))]
    assert len(rows) == len(R.FIGURES)
    for fig, row in zip(R.FIGURES, rows):
        assert row.startswith(f"| {fig.what} | {fig.report} | ")
        faults = R.check(fig, _text(fig), measured["values"].get(fig.key))
        assert row.endswith("FAULT |" if faults else "agrees |"), fig.key
    assert ("Faults:" in s) == bool(R.check_all(measured))
    assert re.search(r"^\| all \| \d+ \| \d+ \| [0-9.]+ \|$", s, re.M)
