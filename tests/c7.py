"""Case c-7 (tests/fixtures/cases/c-7, a copy of ../shared/cases/c-7): each gate of the CI at its limit
and just past it, one item changed while the rest of the same check stays good.

Each gate's planted cases live beside its check, in the test GATES names; that test gives its tries
to `verdict`, which writes the gate's row under build/cases/c-7/ before the test asserts.  At the
session's end (conftest.py) `assemble` puts the rows in the case table's order into
build/cases/c-7.md, which .ci/run prints; a gate whose test was in the session and wrote no row
fails the run (tests/test_c7.py: every gate of the case has its test, and the test is there)."""
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-7" / "README.md"
OUT = ROOT / "build" / "cases" / "c-7.md"
ROWS = ROOT / "build" / "cases" / "c-7"

# the case table's gates (its first column) -> the test whose planted cases answer the row
GATES = {
    "one arc a cell re-simulated against its table": "test_liberty.py::test_arc_check_one_cell_at_and_just_past_its_limit",
    "wire resistors shorted (RC vs lumped netlist)": "test_liberty.py::test_wire_r_check_one_cell_at_and_just_past_its_limit",
    "long hold of a line with its keeper": "test_memory.py::test_hold_check_one_keeper_line_at_and_just_past_its_limit",
    "long hold without keeper must fail": "test_memory.py::test_hold_check_one_keeperless_line_at_and_just_past_its_limit",
    "block STA, every corner": "test_block.py::test_sta_gate_one_corner_at_and_just_past_its_limit",
    "tap reach in the block": "test_block.py::test_tap_reach_one_row_at_and_just_past_its_limit",
}


def case_rows() -> dict:
    """{gate: limit} of the case table, in its order."""
    out = {}
    for line in CASE.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) >= 2 and cells[0] not in ("gate",) and not set(cells[0]) <= set("-"):
            out[cells[0]] = cells[1]
    return out


def _slug(gate: str) -> str:
    return re.sub(r"[^a-z0-9]+", "-", gate.lower()).strip("-")


def verdict(gate: str, tries: list) -> list:
    """tries: [(input, want, faults, item)]: the check's faults for an input that must "pass" (none)
    or "fail" (exactly one, naming `item`, the one thing changed).  Writes the gate's row; returns
    what is wrong (nothing when every try went as wanted)."""
    assert gate in GATES, f"{gate!r} is not a row of case c-7"
    lines, wrong = [], []
    for inp, want, faults, item in tries:
        if want == "pass":
            ok = faults == []
        else:
            ok = len(faults) == 1 and item in faults[0]
        got = "pass" if not faults else "; ".join(faults)
        lines.append({"input": inp, "want": want, "got": got, "ok": ok})
        if not ok:
            wrong.append(f"{gate}: {inp}: wanted {want}"
                         f"{' (one fault naming ' + item + ')' if want == 'fail' else ''}, got {got}")
    ROWS.mkdir(parents=True, exist_ok=True)
    (ROWS / f"{_slug(gate)}.json").write_text(json.dumps({"gate": gate, "tries": lines, "met": not wrong}, indent=1))
    return wrong


def clear():
    for f in ROWS.glob("*.json") if ROWS.exists() else []:
        f.unlink()
    if OUT.exists():
        OUT.unlink()


def test_id(nodeid: str) -> str:
    """<file name>::<test> of a pytest node id (its folder and parameters dropped)."""
    f, _, rest = nodeid.partition("::")
    return f"{Path(f).name}::{rest.split('[')[0]}"


def assemble(tests_run: set) -> list:
    """Write build/cases/c-7.md from the rows: one line per gate (its tries counted by side), then
    each gate's first tries and every try that went otherwise than wanted.  Returns the gates that
    should have a row (their test was in this session: `tests_run` holds test_id's) and have none,
    or that missed."""
    rows = case_rows()
    L = ["# Case c-7: each gate at its limit and just past it, one item changed", "",
         "| gate | limit | tries | at the limit: pass | just past: fail, naming the one item changed | verdict |",
         "|---|---|---|---|---|---|"]
    detail = []
    bad, missing, met = [], [], 0
    for gate, limit in rows.items():
        f = ROWS / f"{_slug(gate)}.json"
        if not f.exists():
            ran = GATES.get(gate) in tests_run
            L.append(f"| {gate} | {limit} | - | - | - | {'NO ROW' if ran else 'not in this session'} |")
            if ran or gate not in GATES:
                missing.append(gate)
            continue
        r = json.loads(f.read_text())
        side = {w: [t for t in r["tries"] if t["want"] == w] for w in ("pass", "fail")}
        count = {w: f"{sum(t['ok'] for t in side[w])} of {len(side[w])}" for w in side}
        L.append(f"| {gate} | {limit} | {len(r['tries'])} | {count['pass']} | {count['fail']} | "
                 f"{'met' if r['met'] else 'MISSED'} |")
        if not r["met"]:
            bad.append(gate)
        met += r["met"]
        shown = r["tries"][:4] + [t for t in r["tries"][4:] if not t["ok"]]
        detail += [f"- {gate}: {t['input']}: wanted {t['want']}, got {t['got']}"
                   f"{'' if t['ok'] else ' (MISSED)'}" for t in shown]
        if len(shown) < len(r["tries"]):
            detail.append(f"- {gate}: {len(r['tries']) - len(shown)} more tries, as wanted")
    L += ["", f"Gates met: {met} of {len(rows)}" + (f"; missed: {', '.join(bad)}" if bad else "")
          + (f"; no row: {', '.join(missing)}" if missing else "") + ".", ""] + detail
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(L) + "\n")
    return missing + bad
