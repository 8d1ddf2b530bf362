"""The committed reports against what this commit's run writes (rukeep.committed).

The reports the build writes (cells, leakage, PPA) must be, byte for byte, the text this run's
results give; the memory, block, crosscheck and adder reports are compared the same way by their
own test files (committed.REPORTS names each); `make test` ends with `python -m rukeep.committed`,
which compares every tracked view and report of the working tree with HEAD.  A copy with one
figure changed by one unit of its last digit fails and names the file, the line and the figure,
wherever that figure is; and case c-6 (tests/fixtures/cases/c-6): a checkout whose committed
reports/leakage.md has one figure wrong fails, naming it (on a scratch clone of this checkout,
whose verdict lands in build/cases/c-6.md for .ci/run to print)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rukeep import committed, library, report
from rukeep.benches import char_report

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-6"
OUT = ROOT / "build" / "cases" / "c-6.md"
BUILT = ("reports/cells.md", "reports/leakage.md", "reports/ppa.md")


def this_run(rel: str, results: dict) -> str:
    """The text the build of this run gives for one of BUILT, from its results."""
    if rel == "reports/cells.md":
        return report.cells_report(results)
    kit = results["library"].get("kit_dlhq_1")
    if kit is None:
        pytest.fail(f"{rel}: the build's report step did not run (build/results.json has no kit_dlhq_1): "
                    f"{results['library'].get('errors')}")
    return char_report.report_texts(library.cell_names(), kit)[rel]


@pytest.mark.parametrize("rel", BUILT)
def test_committed_report_is_this_runs(results, rel):
    diffs = committed.check(rel, this_run(rel, results))
    assert not diffs, "\n".join(diffs)


def test_every_committed_report_is_compared():
    """Every report git holds has its writer and the test that compares it; the one that no run
    can repeat is named in the README as such."""
    held = {r for r in committed.tracked() if r.startswith("reports/")}
    assert held == set(committed.REPORTS), (sorted(held - set(committed.REPORTS)),
                                            sorted(set(committed.REPORTS) - held))
    readme = (ROOT / "README.md").read_text()
    for rel, (writer, test) in committed.REPORTS.items():
        if test is None:
            assert re.search(re.escape(rel) + r"[^.]*not compared", readme), \
                f"{rel}: no test compares it and the README does not say so"
            continue
        path, name = test.split("::")
        source = (ROOT / path).read_text()
        assert re.search(rf"^def {name}\(", source, re.M), f"{rel}: {test} does not exist"
        assert f'"{rel}"' in source, f"{rel}: {path} never names it, so {name} cannot compare it"


# ------------------------------------------------------------------ the comparison at its limit
def _figures(text: str) -> list:
    return list(committed.NUMBER.finditer(text))


def _bump(num: str) -> str:
    """The number with its last digit one unit off (9 -> 8, else + 1)."""
    m = re.search(r"\d(?=\D*$)", num)
    d = m.group()
    return num[:m.start()] + ("8" if d == "9" else str(int(d) + 1)) + num[m.end():]


@pytest.mark.parametrize("rel", sorted(committed.REPORTS))
def test_one_figure_one_unit_off_fails(rel):
    """At the limit (the same bytes) the comparison passes; one figure one unit off in its last
    digit (the first, middle and last figure of the file in turn, the rest unchanged) fails with
    exactly that figure named."""
    text = committed.head(rel).decode()
    assert committed.differences(rel, text, text) == []
    figs = _figures(text)
    assert figs, f"{rel}: no figure"
    for m in {figs[0].start(): figs[0], figs[len(figs) // 2].start(): figs[len(figs) // 2],
              figs[-1].start(): figs[-1]}.values():
        bad = text[:m.start()] + _bump(m.group()) + text[m.end():]
        line = text.count("\n", 0, m.start()) + 1
        diffs = committed.differences(rel, bad, text)
        assert len(diffs) == 1, diffs
        assert diffs[0].startswith(f"{rel} line {line}") and \
            f"committed {_bump(m.group())}, this run {m.group()}" in diffs[0], diffs


def test_a_table_figure_is_named_by_row_and_column():
    text = "# r\n\n| cell | typ mean | typ worst |\n|---|---|---|\n| rk_a | 1.00 | 2.00 |\n| rk_b | 3.00 | 4.00 |\n"
    bad = text.replace("| 4.00 |", "| 4.01 |")
    assert committed.differences("r.md", bad, text) == ["r.md line 6: rk_b, typ worst: committed 4.01, this run 4.00"]
    bad = text.replace("| 3.00 |", "| 3.00 x 7 |")
    assert committed.differences("r.md", bad, text) == \
        ["r.md line 6: rk_b, typ mean: committed '3.00 x 7', this run '3.00'"]
    words = text.replace("| 3.00 |", "| 2 x 3 of rk_a |")
    assert committed.differences("r.md", words.replace("2 x 3", "2 x 4"), words) == \
        ["r.md line 6: rk_b, typ mean, after '2 x': committed 4, this run 3"]
    assert committed.differences("r.md", text, text + "| rk_c | 5 | 6 |\n") == \
        ["r.md line 7 of this run's file, not in the committed one: '| rk_c | 5 | 6 |'"]
    assert committed.differences("r.md", None, text) == ["r.md: git holds no committed copy at HEAD"]
    assert committed.differences("r.md", text, None) == ["r.md: this run wrote nothing"]
    assert committed.differences("r.md", text, text.replace("\n", "\r\n"))


def test_a_figure_in_prose_is_named_by_the_words_before_it():
    a = "worst hold slack 0.4626 / 1.0435 / 0.1121 ns (typ / slow / fast) on rk_inv_1\n"
    b = a.replace("1.0435", "1.0436")
    assert committed.differences("b.md", a, b) == \
        ["b.md line 1, after 'worst hold slack 0.4626 /': committed 1.0435, this run 1.0436"]
    assert committed.differences("b.md", "7 cells\n", "8 cells\n") == ["b.md line 1: committed 7, this run 8"]
    # a name that differs is no figure: the line is shown whole
    c = a.replace("rk_inv_1", "rk_inv_2")
    assert committed.differences("b.md", a, c)[0].startswith("b.md line 1: committed 'worst hold")


# ------------------------------------------------------------------ case c-6
def _git(repo: Path, *args) -> str:
    return subprocess.run(["git", "-C", str(repo), "-c", "user.name=rukeep", "-c", "user.email=rukeep@localhost",
                           *args], capture_output=True, text=True, check=True).stdout


def test_case_c6_a_committed_report_with_one_wrong_figure(results, work):
    """A scratch clone of this checkout with the case's leakage.md committed in place of the real
    one, and this run's report written over it as the build writes it: both the report's test and
    make test's last step fail, naming the file and the figure."""
    scratch = work / "repo"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(scratch)], check=True)
    shutil.copy(CASE / "leakage.md", scratch / "reports" / "leakage.md")
    _git(scratch, "commit", "-q", "-a", "-m", "case c-6: reports/leakage.md with one figure changed")
    run_text = this_run("reports/leakage.md", results)
    (scratch / "reports" / "leakage.md").write_text(run_text)
    # the case's figure: rk_inv_1's typical mean, committed as 0.0478 (pW)
    named = lambda lines: any(d.startswith("reports/leakage.md line ")  # noqa: E731
                              and "rk_inv_1, typ mean: committed 0.0478, this run " in d for d in lines)
    by_test = committed.check("reports/leakage.md", run_text, scratch)
    p = subprocess.run([sys.executable, "-m", "rukeep.committed", "--repo", str(scratch)], cwd=ROOT,
                       capture_output=True, text=True)
    met = named(by_test) and p.returncode == 1 and named(p.stdout.splitlines())
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("# Case c-6: a committed report with one wrong figure\n\n"
                   "| committed | must | what the run said | verdict |\n|---|---|---|---|\n"
                   f"| reports/leakage.md of the case | fail, naming the file and the figure | "
                   f"test: {'; '.join(by_test[:2]) or 'passed'}; `python -m rukeep.committed`: exit {p.returncode}, "
                   f"{'; '.join(p.stdout.splitlines()[:1])} | {'met' if met else 'NOT MET'} |\n")
    assert met, (by_test, p.returncode, p.stdout, p.stderr)
    # and the same scratch checkout with the real report committed passes
    _git(scratch, "commit", "-q", "-a", "-m", "the run's reports/leakage.md")
    assert committed.check("reports/leakage.md", run_text, scratch) == []
    assert subprocess.run([sys.executable, "-m", "rukeep.committed", "--repo", str(scratch)], cwd=ROOT,
                          capture_output=True).returncode == 0
