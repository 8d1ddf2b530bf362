"""The committed views and reports against what this commit's run writes.

Every file of views/ and reports/ is committed as the run of its commit writes it.  The tests
compare the bytes git holds at HEAD with the text this run gives, byte for byte, and name every
figure that differs: a table cell by its row and column, any other number by the words before
it.  Byte for byte because every figure repeats to its last digit from run to run and from host
to host: every program takes the same maths whatever the CPU (rukeep.SAME_MATH), and the
extracted netlists do not depend on klayout-pex's numbering (rukeep.pex).  A figure that moves
all the same is named like any other.

    python -m rukeep.committed [--repo DIR]

compares every file of views/ and reports/ that git tracks in DIR (default: this checkout)
with DIR's HEAD and prints each difference; exit status 1 if there is any.  It is the last
step of `make test`: a writer whose file differs from the text its test rendered, or a report
that a test does not render, is caught there.

    REPORTS                      every committed report: what writes it, and the test that
                                 compares it (or why no run can)
    head(rel, repo)              the bytes git holds at HEAD (None: not committed)
    differences(rel, committed, written)   -> ["reports/x.md line 7: rk_inv_1, typ mean: ..."]
    check(rel, text, repo)       differences() of HEAD's bytes and a run's text
    changed(repo)                {file: differences()} of every tracked view and report whose
                                 working copy differs from HEAD
"""
from __future__ import annotations

import argparse
import difflib
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRACKED = ("views", "reports")
SHOWN = 20          # differences named per file; the rest are counted

# Every committed report: (what writes it, the test that compares HEAD's bytes with this run's
# text).  A report that CI does not write names why, and what checks it instead.
REPORTS = {
    "reports/cells.md": ("python -m rukeep.build (make library)",
                         "tests/test_reports.py::test_committed_report_is_this_runs"),
    "reports/leakage.md": ("python -m rukeep.build (rukeep/benches/char_report.py)",
                           "tests/test_reports.py::test_committed_report_is_this_runs"),
    "reports/ppa.md": ("python -m rukeep.build (rukeep/benches/char_report.py)",
                       "tests/test_reports.py::test_committed_report_is_this_runs"),
    "reports/memory.md": ("python -m rukeep.build (rukeep/benches/memory.py)",
                          "tests/test_memory.py::test_committed_report_is_this_runs"),
    "reports/block.md": ("python -m rukeep.block (tests/test_block.py runs it)",
                         "tests/test_block.py::test_committed_report_is_this_runs"),
    "reports/crosscheck.md": ("python -m rukeep.crosscheck (tests/test_crosscheck.py measures the same)",
                              "tests/test_crosscheck.py::test_committed_report_is_this_runs"),
    # the full supply sweep takes hours: CI re-runs its check points and compares every
    # vector's figures with the committed sweep, whose report and plot it renders again
    "reports/adder.json": ("python -m rukeep.benches.adder --full",
                           "tests/test_adder.py::test_rerun_matches_the_committed_sweep"),
    "reports/adder.md": ("python -m rukeep.benches.adder --full (or --report)",
                         "tests/test_adder.py::test_report_matches_the_sweep"),
    "reports/adder.svg": ("python -m rukeep.benches.adder --full (or --report)",
                          "tests/test_adder.py::test_report_matches_the_sweep"),
    # CPU seconds of one metered clean-clone run: no run repeats them
    "reports/ci.md": ("make ci-cost", None),
}

# a figure: a number not inside a name (rk_inv_1, sg13g2, 3p30V are words)
NUMBER = re.compile(r"(?<![A-Za-z_\d.])(-?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?)(?![A-Za-z_\d])")


def head(rel: str, repo: Path = ROOT) -> bytes | None:
    """The bytes git holds for rel (a path inside repo) at HEAD, or None."""
    p = subprocess.run(["git", "-C", str(repo), "show", f"HEAD:{rel}"], capture_output=True)
    return p.stdout if p.returncode == 0 else None


def _text(b) -> str:
    return b.decode(errors="replace") if isinstance(b, bytes) else b


def _cells(line: str) -> list:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _header(lines: list, k: int) -> list | None:
    """The header cells of the markdown table that holds line k, or None."""
    j = k
    while j >= 0 and lines[j].lstrip().startswith("|"):
        if re.fullmatch(r"\s*\|[\s:|-]+\|\s*", lines[j]) and j > 0:
            return _cells(lines[j - 1])
        j -= 1
    return None


def _short(s: str, n: int = 120) -> str:
    s = s.strip()
    return s if len(s) <= n else s[:n - 3] + "..."


def _numbers(where: str, a: str, b: str) -> list | None:
    """Each number that differs between a and b, by the words before it; None when a and b
    differ in more than their numbers."""
    pa, pb = NUMBER.split(a), NUMBER.split(b)
    if len(pa) != len(pb) or pa[0::2] != pb[0::2]:
        return None
    out = []
    for i in range(1, len(pa), 2):
        if pa[i] != pb[i]:
            words = "".join(pb[:i]).strip()[-48:].lstrip()
            out.append(f"{where}" + (f", after '{words}'" if words else "") + f": committed {pa[i]}, this run {pb[i]}")
    return out


def _line_figures(rel: str, k: int, a: str, b: str, lines_b: list) -> list:
    """Name what differs between committed line a and written line b (line k of the written text):
    a table cell by its row (first cell) and column, a number by the words before it."""
    where = f"{rel} line {k + 1}"
    if a.lstrip().startswith("|") and b.lstrip().startswith("|"):
        ca, cb, hd = _cells(a), _cells(b), _header(lines_b, k)
        if len(ca) == len(cb):
            out = []
            for i, (x, y) in enumerate(zip(ca, cb)):
                if x != y:
                    cell = f"{where}: {cb[0]}, {hd[i] if hd and i < len(hd) else f'column {i + 1}'}"
                    out += _numbers(cell, x, y) or [f"{cell}: committed {_short(x)!r}, this run {_short(y)!r}"]
            return out
    return _numbers(where, a, b) or [f"{where}: committed {_short(a)!r}, this run {_short(b)!r}"]


def differences(rel: str, committed, written) -> list:
    """What differs between the committed bytes (or text) of rel and what the run wrote,
    each figure named; [] when they are equal byte for byte."""
    if committed is None:
        return [f"{rel}: git holds no committed copy at HEAD"]
    if written is None:
        return [f"{rel}: this run wrote nothing"]
    ca = committed if isinstance(committed, bytes) else committed.encode()
    wb = written if isinstance(written, bytes) else written.encode()
    if ca == wb:
        return []
    la, lb = _text(ca).split("\n"), _text(wb).split("\n")
    out = []
    for op, i1, i2, j1, j2 in difflib.SequenceMatcher(None, la, lb, autojunk=False).get_opcodes():
        if op == "equal":
            continue
        pairs = min(i2 - i1, j2 - j1) if op == "replace" else 0
        for d in range(pairs):
            out += _line_figures(rel, j1 + d, la[i1 + d], lb[j1 + d], lb)
        for i in range(i1 + pairs, i2):
            out.append(f"{rel} line {i + 1} of the committed file, not in this run's: {_short(la[i])!r}")
        for j in range(j1 + pairs, j2):
            out.append(f"{rel} line {j + 1} of this run's file, not in the committed one: {_short(lb[j])!r}")
    if not out:          # equal lines, different bytes (line ends, encoding)
        out = [f"{rel}: the committed bytes differ from this run's ({len(ca)} vs {len(wb)} bytes)"]
    if len(out) > SHOWN:
        out = out[:SHOWN] + [f"{rel}: {len(out) - SHOWN} more differences"]
    return out


def check(rel: str, text, repo: Path = ROOT) -> list:
    """The committed rel (HEAD of repo) against this run's text, with the remedy."""
    out = differences(rel, head(rel, repo), text)
    if out:
        out.append(f"{rel}: the committed file is not what this commit's run writes; commit the regenerated one")
    return out


def tracked(repo: Path = ROOT) -> list:
    p = subprocess.run(["git", "-C", str(repo), "ls-files", "--", *TRACKED], capture_output=True, text=True,
                       check=True)
    return [r for r in p.stdout.split("\n") if r]


def changed(repo: Path = ROOT) -> dict:
    """{rel: its differences} of every tracked file of views/ and reports/ whose working copy
    differs from HEAD."""
    out = {}
    for rel in tracked(repo):
        f = Path(repo) / rel
        diffs = check(rel, f.read_bytes() if f.exists() else None, repo)
        if diffs:
            out[rel] = diffs
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m rukeep.committed", description=__doc__.split("\n\n")[0])
    ap.add_argument("--repo", type=Path, default=ROOT, help="the checkout to compare (default: this one)")
    a = ap.parse_args(argv)
    bad = changed(a.repo)
    for diffs in bad.values():
        print("\n".join(diffs))
    print(f"committed views and reports: {len(tracked(a.repo))} files compared with HEAD, "
          + (f"{len(bad)} differ: {', '.join(bad)}" if bad else "all equal"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
