"""The independent check of the Liberty views (rukeep.crosscheck): the committed views
pass it at every corner, and damaged copies of them fail it with a fault of the
right kind.  The measurement runs once per session (or is read back from
build/test/crosscheck/measured.json when that was measured from the same netlists,
views, spec, models and check code: measure.fingerprint); every damaged copy is a
string compared with the same measurement."""
import hashlib
import math
import os
import re
from pathlib import Path

import pytest

from rukeep import committed, cores
from rukeep.crosscheck import cells, compare, measure, report, sim
from rukeep.crosscheck import wave as W
from rukeep.crosscheck.bench import Fixture, Stimulus
from rukeep.crosscheck.libview import Lib

ROOT = Path(__file__).resolve().parent.parent
# CROSSCHECK_VIEWS: another folder of Liberty files to check (a candidate set of views)
VIEWS = Path(os.environ.get("CROSSCHECK_VIEWS", ROOT / "views"))
WORK = ROOT / "build" / "test" / ("crosscheck" if VIEWS == ROOT / "views" else
                                  "crosscheck_" + hashlib.sha256(str(VIEWS).encode()).hexdigest()[:8])
JOBS = int(os.environ.get("CROSSCHECK_JOBS", "0")) or cores()


@pytest.fixture(scope="session")
def measured():
    res = measure.load_or_measure(build=measure.DEFAULT_BUILD, out=WORK, jobs=JOBS, views=VIEWS)
    assert not res["errors"], res["errors"]
    return res


@pytest.fixture(scope="session")
def views(measured):
    return {cn: (VIEWS / f"{c['liberty']}.lib").read_text() for cn, c in measured["corners"].items()}


@pytest.fixture(scope="session")
def checks(measured, views):
    return compare.compare(views, measured)


def run(measured, views, corner, text):
    """The checks of one corner with its Liberty text replaced."""
    return compare.compare({corner: text}, measured)


def new_faults(measured, views, corner, text):
    """Faults of the damaged copy that the committed view of that corner does not have."""
    key = lambda c: (c["cell"], c["entry"], c["label"])
    before = {key(c) for c in compare.faults(run(measured, views, corner, views[corner]))}
    return [c for c in compare.faults(run(measured, views, corner, text)) if key(c) not in before]


def find(checks, **kw):
    out = [c for c in checks if all(c.get(k) == v for k, v in kw.items())]
    assert out, f"no check {kw}"
    return out


# --------------------------------------------------------------------------- Liberty text surgery
def _block_end(text: str, start: int) -> int:
    """Index just past the } that closes the group whose { is the first after start."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise ValueError("unbalanced")


def _children(text: str, lo: int, hi: int, head: str) -> list:
    """(start, end) of the groups `head (...) {` directly inside text[lo:hi]."""
    out = []
    pat = re.compile(rf"\b{head}\s*\(([^)]*)\)\s*\{{")
    k = text.index("{", lo) + 1
    while True:
        m = pat.search(text, k, hi)
        if not m:
            return out
        end = _block_end(text, m.start())
        out.append((m.start(), end, m.group(1).strip().strip('"')))
        k = end


def group_span(text: str, cell: str, pin: str, kind: str, related=None, when=None, ttype=None) -> tuple:
    """(start, end) of a timing / internal_power group of cell / pin."""
    c = [x for x in _children(text, text.index("library"), len(text), "cell") if x[2] == cell][0]
    p = [x for x in _children(text, c[0], c[1], "pin") if x[2] == pin][0]
    for s, e, _ in _children(text, p[0], p[1], kind):
        body = text[s:e]
        rel = re.search(r'related_pin\s*:\s*"([^"]*)"', body)
        wh = re.search(r'\bwhen\s*:\s*"([^"]*)"', body)
        ty = re.search(r"timing_type\s*:\s*(\w+)", body)
        if (related is None or (rel and rel.group(1) == related)) and (wh.group(1) if wh else None) == when \
                and (ttype is None or (ty and ty.group(1) == ttype)):
            return s, e
    raise KeyError(f"{cell} {pin} {kind} {related} {when} {ttype}")


def scale_table(text: str, span: tuple, table: str, f) -> str:
    """Multiply (f: a number) or replace (f: a function of the value list) a table's values."""
    s, e = span
    m = re.search(rf"\b{table}\s*\([^)]*\)\s*\{{", text[s:e])
    ts, te = s + m.start(), _block_end(text, s + m.start())
    body = text[ts:te]
    vm = re.search(r"values\s*\((.*?)\);", body, re.S)
    nums = [float(x) for x in re.findall(r"[-+0-9.eE]+", vm.group(1).replace("\\", " ")) if re.match(r"[-+]?[0-9.]", x)]
    rows = [r for r in re.findall(r'"([^"]*)"', vm.group(1))]
    shape = [len(r.split(",")) for r in rows]
    new = f(nums) if callable(f) else [v * f for v in nums]
    out, k = [], 0
    for n in shape:
        out.append('"' + ", ".join(f"{v:.8g}" for v in new[k:k + n]) + '"')
        k += n
    body = body[:vm.start(1)] + ", \\\n".join(out) + body[vm.end(1):]
    return text[:ts] + body + text[te:]


def table_values(text: str, span: tuple, table: str) -> list:
    vals = []
    scale_table(text, span, table, lambda v: vals.extend(v) or v)
    return vals


def set_attr(text: str, span: tuple, attr: str, value) -> str:
    s, e = span
    body = re.sub(rf"(\b{attr}\s*:\s*)[^;]*;", lambda m: f"{m.group(1)}{value};", text[s:e], count=1)
    return text[:s] + body + text[e:]


def pin_span(text: str, cell: str, pin: str) -> tuple:
    c = [x for x in _children(text, text.index("library"), len(text), "cell") if x[2] == cell][0]
    p = [x for x in _children(text, c[0], c[1], "pin") if x[2] == pin][0]
    return p[0], p[1]


def cell_span(text: str, cell: str) -> tuple:
    c = [x for x in _children(text, text.index("library"), len(text), "cell") if x[2] == cell][0]
    return c[0], c[1]


# --------------------------------------------------------------------------- the committed views
UNMET = ROOT / "UNMET.md"


def unmet_rows(text: str) -> set:
    """(cell, corner, entry) of the UNMET.md rows that name a crosscheck fault."""
    return {tuple(m.groups()) for m in re.finditer(r"^\|\s*crosscheck: (\S+) (\S+) ([^|]*?)\s*\|", text, re.M)}


def unlisted_and_met(faults: list, rows: set, corner: str) -> tuple:
    """(faults without an UNMET.md row, rows of this corner whose check no longer fails)."""
    keys = {(c["cell"], c["corner"], c["entry"]) for c in faults}
    unlisted = [c for c in faults if (c["cell"], c["corner"], c["entry"]) not in rows]
    met = sorted(r for r in rows if r[1] == corner and r not in keys)
    return unlisted, met


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_committed_views_pass(checks, corner):
    """Every fault on the committed views is a row of UNMET.md, and every such row of this
    corner still fails (a row whose figure is met must leave the list)."""
    bad = [c for c in compare.faults(checks) if c["corner"] == corner]
    unlisted, met = unlisted_and_met(bad, unmet_rows(UNMET.read_text()), corner)
    assert not unlisted, "\n".join(f"{c['cell']} {c['entry']} {c['label']}: Liberty {c.get('liberty')}, measured "
                                   f"{c.get('measured')} {c.get('why', '')}" for c in unlisted[:40])
    assert not met, f"figures met, remove their rows from UNMET.md: {met}"


def test_committed_report_is_this_runs(measured, views):
    """reports/crosscheck.md as committed is the report of this run's measurement (what
    `python -m rukeep.crosscheck` writes from it)."""
    assert VIEWS == ROOT / "views", f"CROSSCHECK_VIEWS={VIEWS}: the committed report is of views/, not of these"
    _, body = report.of(measured, views, "views", "build")
    diffs = committed.check("reports/crosscheck.md", body)
    assert not diffs, "\n".join(diffs)


def test_unmet_check_catches_an_unlisted_fault_and_a_met_row():
    fault = {"cell": "rk_inv_1", "corner": "typ", "entry": "cell_rise", "label": "A -> Y"}
    rows = unmet_rows("| crosscheck: rk_nand2_1 typ fall_power | x | y | 11 |\n")
    assert rows == {("rk_nand2_1", "typ", "fall_power")}
    unlisted, met = unlisted_and_met([fault], rows, "typ")
    assert unlisted == [fault] and met == [("rk_nand2_1", "typ", "fall_power")]
    listed = unmet_rows("| crosscheck: rk_inv_1 typ cell_rise | x | y | 11 |\n")
    assert unlisted_and_met([fault], listed, "typ") == ([], [])


def test_every_corner_and_kind_measured(measured):
    """Coverage: every corner, every latch / flip-flop with constraints and pulses at
    every corner, every cell's leakage at typ."""
    pts = measured["points"]
    seq = ["rk_dfrbp_1", "rk_dlhq_1", "rk_lbit", "rk_lgcp_1"]
    for cn in ("typ", "slow", "fast"):
        for c in seq:
            for b in ("constraint", "pulse", "clock", "leakage"):
                assert any(p["bench"] == b and p.get("cell") == c and p.get("corner") == cn for p in pts), (b, c, cn)
    cells = {p["cell"] for p in pts if p["bench"] == "leakage" and p["corner"] == "typ"}
    from rukeep.library import cell_names
    assert cells == set(cell_names())


# --------------------------------------------------------------------------- damaged copies
def _comb_point(measured, cell="rk_inv_1", corner="typ", point="P1", pin_dir="fall"):
    return next(p for p in measured["points"] if p["bench"] == "comb" and p["cell"] == cell
                and p["corner"] == corner and p["point"] == point and p["pin_dir"] == pin_dir)


def test_damaged_value_x2_fails(measured, views):
    t = views["typ"]
    bad = scale_table(t, group_span(t, "rk_inv_1", "Y", "timing", "A"), "cell_rise", 2.0)
    f = new_faults(measured, views, "typ", bad)
    assert any(c["cell"] == "rk_inv_1" and c["entry"] == "cell_rise" for c in f)


def test_damaged_rise_fall_swapped_fails(measured, views, checks):
    t = views["typ"]
    # rk_inv_1 A -> Y: rise and fall delays differ by more than the tolerance at the checked point
    rise = find(checks, cell="rk_inv_1", corner="typ", entry="cell_rise")[0]
    fall = find(checks, cell="rk_inv_1", corner="typ", entry="cell_fall")[0]
    assert abs(rise["measured"] / fall["measured"] - 1) > 0.2
    s, e = group_span(t, "rk_inv_1", "Y", "timing", "A")
    body = t[s:e].replace("cell_rise", "@@").replace("cell_fall", "cell_rise").replace("@@", "cell_fall")
    f = new_faults(measured, views, "typ", t[:s] + body + t[e:])
    assert {"cell_rise", "cell_fall"} <= {c["entry"] for c in f if c["cell"] == "rk_inv_1"}


def test_damaged_timing_sense_fails(measured, views):
    t = views["typ"]
    span = group_span(t, "rk_inv_1", "Y", "timing", "A")
    f = new_faults(measured, views, "typ", set_attr(t, span, "timing_sense", "positive_unate"))
    assert any(c["cell"] == "rk_inv_1" and c["entry"] == "timing_sense" for c in f)


def test_damaged_edge_type_fails(measured, views):
    t = views["typ"]
    span = group_span(t, "rk_dfrbp_1", "Q", "timing", "CLK", ttype="rising_edge")
    f = new_faults(measured, views, "typ", set_attr(t, span, "timing_type", "falling_edge"))
    assert any(c["cell"] == "rk_dfrbp_1" and c["entry"] == "timing_type" and "CLK -> Q" in c["label"] for c in f)
    span = group_span(t, "rk_dfrbp_1", "D", "timing", "CLK", ttype="setup_rising")
    f = new_faults(measured, views, "typ", set_attr(t, span, "timing_type", "setup_falling"))
    assert any(c["cell"] == "rk_dfrbp_1" and c["entry"] == "timing_type" and "D " in c["label"] for c in f)


def test_damaged_setup_hold_swapped_fails(measured, views):
    t = views["typ"]
    s, e = pin_span(t, "rk_dfrbp_1", "D")
    body = t[s:e].replace("hold_rising", "@@").replace("setup_rising", "hold_rising").replace("@@", "setup_rising")
    f = new_faults(measured, views, "typ", t[:s] + body + t[e:])
    kinds = {c["entry"] for c in f if c["cell"] == "rk_dfrbp_1"}
    assert any(k.startswith("setup") for k in kinds) and any(k.startswith("hold") for k in kinds)


def test_damaged_leakage_states_swapped_fails(measured, views, checks):
    t = views["typ"]
    ls = [c for c in find(checks, cell="rk_inv_1", corner="typ", entry="leakage_power")]
    a, b = ls[0], ls[1]
    assert max(a["measured"], b["measured"]) / min(a["measured"], b["measured"]) > 1.3
    lib = Lib(t)
    vals = dict(lib.leakages(lib.cell("rk_inv_1")))
    wa, wb = a["label"].split("when ")[1], b["label"].split("when ")[1]
    s, e = cell_span(t, "rk_inv_1")
    body = t[s:e]
    for w, other in ((wa, wb), (wb, wa)):
        v = vals[other] / lib.leak
        body = re.sub(rf'(value\s*:\s*)[^;]*(;\s*when\s*:\s*"{re.escape(w)}")', rf"\g<1>{v:.6g}\g<2>", body)
    f = new_faults(measured, views, "typ", t[:s] + body + t[e:])
    assert len([c for c in f if c["cell"] == "rk_inv_1" and c["entry"] == "leakage_power"]) >= 2


def test_damaged_pulse_width_from_the_easy_data_value_fails(measured, views):
    t = views["typ"]
    ps = [p for p in measured["points"] if p["bench"] == "pulse" and p["cell"] == "rk_dlhq_1"
          and p["corner"] == "typ" and p["pin"] == "GATE" and p["level"] == "high"]
    easy, hard = min(p["value"] for p in ps), max(p["value"] for p in ps)
    assert hard / easy > 1.15
    lib = Lib(t)
    span = pin_span(t, "rk_dlhq_1", "GATE")
    bad = set_attr(t, span, "min_pulse_width_high", f"{easy / lib.time:.6g}")
    f = compare.faults(run(measured, views, "typ", bad))
    assert any(c["cell"] == "rk_dlhq_1" and c["entry"] == "min_pulse_width_high" for c in f)
    worst = set_attr(t, span, "min_pulse_width_high", f"{hard / lib.time:.6g}")
    assert not [c for c in compare.faults(run(measured, views, "typ", worst))
                if c["cell"] == "rk_dlhq_1" and c["entry"] == "min_pulse_width_high"]


def test_damaged_default_arc_as_min_fails(measured, views, checks):
    """The default (no-when) arc of a multi-condition input replaced by the least of its
    conditions: on an arc whose conditions differ by more than the tolerance."""
    t = views["typ"]
    lib = Lib(t)
    for c in find(checks, corner="typ", entry="cell_rise"):
        if "default of" not in c["label"]:
            continue
        cell = c["cell"]
        pin, out = c["label"].split(" -> ")[0], c["label"].split(" -> ")[1].split()[0]
        conds = [g for g in lib.timings(lib.cell(cell)) if g["pin"] == out and g["related"] == pin and g["when"]]
        tabs = [table_values(t, group_span(t, cell, out, "timing", pin, g["when"]), "cell_rise") for g in conds]
        mins = [min(col) for col in zip(*tabs)]
        maxs = [max(col) for col in zip(*tabs)]
        if max(b / a for a, b in zip(mins, maxs)) < 1.3:
            continue
        bad = scale_table(t, group_span(t, cell, out, "timing", pin, None), "cell_rise", lambda v: mins)
        f = new_faults(measured, views, "typ", bad)
        assert any(x["cell"] == cell and x["entry"] == "cell_rise" and "default of" in x["label"] for x in f)
        return
    pytest.fail("no multi-condition arc whose conditions differ by more than 30 %")


def test_damaged_missing_clock_pin_power_fails(measured, views):
    """(Today's views have no input-pin power at all: this copy equals them there.)"""
    t = views["typ"]
    s, e = pin_span(t, "rk_dfrbp_1", "CLK")
    body = t[s:e]
    for gs, ge, _ in reversed(_children(t, s, e, "internal_power")):
        body = body[:gs - s] + body[ge - s:]
    f = compare.faults(run(measured, views, "typ", t[:s] + body + t[e:]))
    assert any(c["cell"] == "rk_dfrbp_1" and c["entry"] == "pin internal_power" for c in f)


# --------------------------------------------------------------------------- max_capacitance
def _arc_limits(lib: Lib, cell: str, pin: str) -> list:
    """pF: for each timing table of the pin's output transitions, the load (linear between the
    loads, at the largest input slew) where the Liberty's own table reaches default_max_transition
    (the last load where it never does, the first where it always does)."""
    lc, mt = lib.cell(cell), float(lib.attr("default_max_transition"))
    out = []
    for t in lib.timings(lc):
        for k, tg in t["tables"].items():
            if t["pin"] != pin or not k.endswith("_transition"):
                continue
            idx = lib.indices(tg)
            loads = idx["load"]
            vals = [lib.lookup(tg, slew=idx["slew"][-1], load=c) for c in loads]
            at = next((j for j, v in enumerate(vals) if v > mt), None)
            out.append(loads[-1] if at is None else loads[0] if at == 0 else
                       loads[at - 1] + (mt - vals[at - 1]) / (vals[at] - vals[at - 1]) * (loads[at] - loads[at - 1]))
    return out


def _output_pins(lib: Lib) -> list:
    """(cell, pin, its max_capacitance pF, the last load index pF) of every output with one."""
    out = []
    for cell in lib.cells():
        for pin, g in lib.pins(lib.cell(cell)).items():
            if "max_capacitance" in g.attrs:
                last = max(lib.indices(tg)["load"][-1] for t in lib.timings(lib.cell(cell)) if t["pin"] == pin
                           for k, tg in t["tables"].items() if k.endswith("_transition"))
                out.append((cell, pin, float(g.attrs["max_capacitance"]), last))
    return out


def _max_cap_faults(faults: list, corner: str) -> set:
    return {(c["cell"], c["label"].split()[0]) for c in faults if c["entry"] == "max_capacitance" and c["corner"] == corner}


def test_damaged_max_capacitance_greatest_over_the_arcs_fails(measured, views):
    """Each output whose arcs reach the max transition at loads more than the tolerance apart,
    stating the greatest of them (the writer's min taken as a max), one pin and corner at a time:
    a fault naming that pin at that corner and no other."""
    tried = []
    for corner, t in sorted(views.items()):
        lib = Lib(t)
        for cell, pin, m, last in _output_pins(lib):
            great = min(max(_arc_limits(lib, cell, pin)), last)
            if not great > m * (1 + compare.TOL["timing"]) * 1.05:
                continue
            bad = set_attr(t, pin_span(t, cell, pin), "max_capacitance", f"{great:.5g}")
            assert _max_cap_faults(new_faults(measured, views, corner, bad), corner) == {(cell, pin)}, \
                (corner, cell, pin, great)
            tried.append((corner, cell, pin))
    assert ("slow", "rk_xnor2_1", "Y") in tried, tried


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_damaged_max_capacitance_at_the_last_load_fails(measured, views, corner):
    """Every output that cannot drive the tables' last load stating it: one copy with one pin
    (rk_nor3_1 at slow: 0.2 pF where it drives 0.052 pF) faults that pin alone; one copy with every
    such pin of the corner at once faults each of them."""
    t = views[corner]
    lib = Lib(t)
    pins = [(c, p, last) for c, p, m, last in _output_pins(lib) if last > m * (1 + compare.TOL["timing"]) * 1.05]
    assert pins, f"no output at {corner} below its last load"
    every = t
    for cell, pin, last in pins:
        every = set_attr(every, pin_span(every, cell, pin), "max_capacitance", f"{last:.5g}")
    assert _max_cap_faults(new_faults(measured, views, corner, every), corner) == {(c, p) for c, p, _ in pins}
    cell, pin, last = next((x for x in pins if x[:2] == ("rk_nor3_1", "Y")), pins[0])
    one = set_attr(t, pin_span(t, cell, pin), "max_capacitance", f"{last:.5g}")
    f = new_faults(measured, views, corner, one)
    assert _max_cap_faults(f, corner) == {(cell, pin)}
    assert [c for c in f if c["entry"] == "max_capacitance"][0]["ratio"] > 1 + compare.TOL["timing"]


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_every_output_max_capacitance_checked(views, checks, corner):
    """Every output pin with max_capacitance in the committed Liberty has its check at every corner."""
    want = {(c, p) for c, p, _, _ in _output_pins(Lib(views[corner]))}
    got = {(c["cell"], c["label"].split()[0]) for c in checks if c["entry"] == "max_capacitance"
           and c["corner"] == corner and "ratio" in c}
    assert len(want) >= 28 and want == got, (sorted(want - got), sorted(got - want))


def test_max_capacitance_faults_what_it_cannot_judge(measured, views):
    """An output without max_capacitance, a Liberty without default_max_transition, and a P4 run
    at no more than the first load index are each a max_capacitance fault naming the pin."""
    import copy
    t = views["slow"]
    s, e = pin_span(t, "rk_nor3_1", "Y")
    one = t[:s] + re.sub(r"\s*max_capacitance : [^;]*;", "", t[s:e], count=1) + t[e:]
    f = [c for c in compare.faults(run(measured, views, "slow", one)) if c["entry"] == "max_capacitance"]
    assert [(c["cell"], c["why"]) for c in f] == [("rk_nor3_1", "an output with timing arcs and no max_capacitance")]
    none = re.sub(r"\n\s*default_max_transition : [^;]*;", "", t, count=1)
    f = [c for c in compare.faults(run(measured, views, "slow", none)) if c["entry"] == "max_capacitance"]
    assert len(f) == 28 and {c["why"] for c in f} == {"no default_max_transition to judge it by"}
    m2 = copy.deepcopy(measured)
    q, p = _p4_arcs(m2, "slow", "rk_inv_1", "Y")[0]
    p["outputs"]["Y"]["load"] = q["outputs"]["Y"]["load"]
    f = [c for c in compare.faults(compare.compare({"slow": t}, m2)) if c["entry"] == "max_capacitance"]
    assert [c["cell"] for c in f] == ["rk_inv_1"] and "not above the first load index" in f[0]["why"]


def test_an_output_without_its_p4_runs_is_a_fault(measured, views):
    """rk_inv_1's P4 runs at typ left out of the measurement: its Y is a max_capacitance fault, not
    a pin without a check."""
    m2 = {**measured, "points": [p for p in measured["points"] if not (
        p.get("cell") == "rk_inv_1" and p.get("corner") == "typ" and p.get("point") == "P4")]}
    f = [c for c in compare.faults(compare.compare({"typ": views["typ"]}, m2)) if c["entry"] == "max_capacitance"]
    assert [(c["cell"], c["label"], c["why"]) for c in f] == [("rk_inv_1", "Y", "no arc of this output measured at P3 and P4")]


def _max_cap_check(checks, corner, cell):
    return [c for c in find(checks, corner=corner, cell=cell, entry="max_capacitance") if "ratio" in c][0]


# (corner, cell): one pin whose measured limit is below its last load index at each corner, and
# one that drives the last load index (its measured limit is that index)
MAX_CAP_PINS = [("slow", "rk_nor3_1"), ("typ", "rk_a21oi_1"), ("fast", "rk_xor2_1"), ("typ", "rk_inv_1")]


@pytest.mark.parametrize("corner,cell", MAX_CAP_PINS, ids=[f"{c}-{n}" for c, n in MAX_CAP_PINS])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_max_capacitance_just_past_the_tolerance(measured, views, checks, corner, cell, side):
    """The Liberty's max_capacitance of one pin at one corner moved to just inside the tolerance
    passes and just past it fails; no other check of the corner moves."""
    c = _max_cap_check(checks, corner, cell)
    assert c["ok"], c
    pin = c["label"].split()[0]
    t = views[corner]
    lib = Lib(t)
    for margin, should_fail in ((0.005, True), (-0.005, False)):
        target = c["measured"] * (1 + side * (compare.TOL["timing"] + margin))
        bad = set_attr(t, pin_span(t, cell, pin), "max_capacitance", f"{target / lib.cap:.8g}")
        after = run(measured, views, corner, bad)
        again = [x for x in after if x["cell"] == cell and x["entry"] == "max_capacitance" and x["label"] == c["label"]][0]
        assert math.isclose(again["liberty"], target, rel_tol=1e-6), (again["liberty"], target)
        assert again["ok"] is (not should_fail), (side, margin, again)
        assert [x["label"] for x in compare.faults(after) if x["entry"] == "max_capacitance"] == \
            ([c["label"]] if should_fail else [])


def _p4_arcs(measured, corner, cell, pin):
    """[(P3 point, P4 point)] of the cell's measured arcs at a corner in which the pin switched."""
    cp = [p for p in measured["points"] if p.get("cell") == cell and p.get("corner") == corner]
    return [(q, p) for q, p in compare.p3_p4_pairs(cp) if p["outputs"][pin]["dir"] and p["outputs"][pin].get("transition")]


@pytest.mark.parametrize("corner,cell", MAX_CAP_PINS[:3], ids=[f"{c}-{n}" for c, n in MAX_CAP_PINS[:3]])
def test_max_capacitance_one_arc_just_past_the_tolerance(measured, views, checks, corner, cell):
    """One arc that does not set the pin's limit made to reach the max transition at a load just
    past the tolerance below the Liberty's value (its P4 transition raised, every other arc as
    measured) fails, naming that arc; just inside it passes."""
    import copy
    c = _max_cap_check(checks, corner, cell)
    pin = c["label"].split()[0]
    lib = Lib(views[corner])
    mt = float(lib.attr("default_max_transition")) * lib.time
    arcs = _p4_arcs(measured, corner, cell, pin)
    lims = [compare.limit_load(q["outputs"][pin]["load"], q["outputs"][pin]["transition"],
                               p["outputs"][pin]["load"], p["outputs"][pin]["transition"], mt) for q, p in arcs]
    assert len(arcs) >= 2, (cell, corner, len(arcs))
    j = max(range(len(arcs)), key=lambda k: lims[k])          # the arc farthest from setting the limit
    for margin, should_fail in ((0.005, True), (-0.005, False)):
        target = c["liberty"] / (1 + compare.TOL["timing"] + margin)
        m2 = copy.deepcopy(measured)
        q, p = [(a, b) for a, b in _p4_arcs(m2, corner, cell, pin)][j]
        r3, r4 = q["outputs"][pin], p["outputs"][pin]
        r4["transition"] = r3["transition"] + (mt - r3["transition"]) / (target - r3["load"]) * (r4["load"] - r3["load"])
        after = compare.compare({corner: views[corner]}, m2)
        mc = [x for x in after if x["cell"] == cell and x["entry"] == "max_capacitance"]
        assert len(mc) == 1 and math.isclose(mc[0]["measured"], target, rel_tol=1e-9), mc
        assert mc[0]["ok"] is (not should_fail), (margin, mc[0])
        assert f"{p['related']} {p['pin_dir']} -> {pin}" in mc[0]["label"]
        assert [x["cell"] for x in compare.faults(after) if x["entry"] == "max_capacitance"] == \
            ([cell] if should_fail else [])


# --------------------------------------------------------------------------- just past each tolerance
CASES = [  # (entry, tolerance, how to find the check, how to scale the Liberty)
    ("timing", 0.10, dict(cell="rk_inv_1", entry="cell_rise"),
     lambda t, f: scale_table(t, group_span(t, "rk_inv_1", "Y", "timing", "A"), "cell_rise", f)),
    ("power", 0.15, dict(cell="rk_inv_1", entry="rise_power"),
     lambda t, f: scale_table(t, group_span(t, "rk_inv_1", "Y", "internal_power", "A"), "rise_power", f)),
    ("cap", 0.15, dict(cell="rk_inv_1", entry="rise_capacitance"),
     lambda t, f: set_attr(t, pin_span(t, "rk_inv_1", "A"), "rise_capacitance",
                           f"{float(re.search(r'rise_capacitance : ([^;]*);', t[slice(*pin_span(t, 'rk_inv_1', 'A'))]).group(1)) * f:.8g}")),
    ("leakage", 0.30, dict(cell="rk_inv_1", entry="leakage_power", label="when A"),
     lambda t, f: re.sub(r'(cell \(rk_inv_1\)(?:(?!cell \().)*?value\s*:\s*)([^;]*)(;\s*when\s*:\s*"A")',
                         lambda m: f"{m.group(1)}{float(m.group(2)) * f:.8g}{m.group(3)}", t, count=1, flags=re.S)),
]


@pytest.mark.parametrize("kind,tol,where,edit", CASES, ids=[c[0] for c in CASES])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_just_past_the_tolerance(measured, views, checks, kind, tol, where, edit, side):
    c = [x for x in find(checks, corner="typ", **where) if not x.get("exact") and "ratio" in x][0]
    assert abs(c["measured"]) * tol > c["floor"], "a check decided by its floor"
    # a band check (capacitance: the band of the measured edges) is just past at its end
    base = c["measured"] if "band" not in c else (c["band"][1] if side > 0 else c["band"][0])
    for margin, should_fail in ((0.005, True), (-0.005, False)):
        target = base * (1 + side * (tol + margin))
        bad = edit(views["typ"], target / c["liberty"])
        again = [x for x in run(measured, views, "typ", bad)
                 if x["cell"] == c["cell"] and x["entry"] == c["entry"] and x["label"] == c["label"]][0]
        assert math.isclose(again["liberty"], target, rel_tol=1e-4), (again["liberty"], target)
        assert again["ok"] is (not should_fail), (kind, side, margin, again)


@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_just_past_the_delay_floor(measured, views, checks, side):
    """A delay after the slowest ramp decided by its floor (FLOOR_SLEW of the input slew, above
    10 % of the delay): the one table entry at that point moved to just inside the floor passes
    and to just past it fails, the rest of the views unchanged."""
    c = [x for x in find(checks, corner="typ", cell="rk_buf_1", entry="cell_rise")
         if "(P3" in x["label"] and "ratio" in x][0]
    assert c["floor"] > abs(c["measured"]) * 0.10, "a check decided by its relative tolerance"
    assert c["floor"] == pytest.approx(compare.FLOOR_SLEW * 3.2e-9, rel=0.01)
    span = group_span(views["typ"], "rk_buf_1", "Y", "timing", "A")
    for margin, should_fail in ((0.005, True), (-0.005, False)):
        target = c["measured"] + side * c["floor"] * (1 + margin)

        def move(v, target=target):           # the last slew index, the first load index only
            n = int(round(len(v) ** 0.5))
            return [x + (target - c["liberty"]) / 1e-9 if k == (n - 1) * n else x for k, x in enumerate(v)]
        bad = scale_table(views["typ"], span, "cell_rise", move)
        again = [x for x in run(measured, views, "typ", bad)
                 if x["cell"] == c["cell"] and x["entry"] == c["entry"] and x["label"] == c["label"]][0]
        assert abs(again["liberty"] - target) < 0.002 * c["floor"], (again["liberty"], target)
        assert again["ok"] is (not should_fail), (side, margin, again)
        others = [x for x in compare.faults(run(measured, views, "typ", bad)) if x["cell"] == "rk_buf_1"]
        assert [x["label"] for x in others] == ([c["label"]] if should_fail else [])


def test_output_edge_rule_at_and_just_past_its_limit(monkeypatch):
    """The check's own time-step rule (measure.unresolved): a run whose fastest output edge spans
    OUT_STEPS largest steps is kept; one just short of it runs again on a sixteenth of that edge."""
    st = Stimulus({"A": 0})
    st.used_tmax = 10e-12
    at = measure.OUT_STEPS * st.used_tmax
    monkeypatch.setattr(measure, "output_edges", lambda fx, st, wv: [2e-9, at])
    assert measure.unresolved(None, st, None) is None
    monkeypatch.setattr(measure, "output_edges", lambda fx, st, wv: [2e-9, at * 0.999])
    assert measure.unresolved(None, st, None) == pytest.approx(at * 0.999 / (2 * measure.OUT_STEPS))
    monkeypatch.setattr(measure, "output_edges", lambda fx, st, wv: [])
    assert measure.unresolved(None, st, None) is None          # no output switched: nothing to resolve


# --------------------------------------------------------------------------- the searches, sessions, solver
def _item(seed, theta, offset=0.0):
    return {"key": ("t", theta), "seed": seed, "lo_limit": -5e-9, "ref_tau": 2e-9, "theta": theta, "offset": offset}


def _judged(tau, it, kind):
    """A judged run of a made-up cell whose limit is it["theta"]: 'smooth' (its delay grows
    as tau nears the limit, 10 % late exactly there), 'step' (on time, or not switching at
    all), 'island' (smooth, but failing within 1 ps of the seed as well)."""
    r, th = 1e-10, it["theta"]
    if kind == "island" and abs(tau - it["seed"]) <= 1e-12:
        return {"ok": False, "outputs": {"Q": {"want": 1, "end": 0.0, "mode": "moves"}}}
    delay = r if kind == "step" else r * (1 + 0.1 * math.exp(min(50.0, (th - tau) / 20e-12)))
    if tau < th and (kind == "step" or delay > 3 * r):
        return {"ok": False, "outputs": {"Q": {"want": 1, "end": 0.0, "mode": "moves"}}}
    ok = tau >= th
    return {"ok": ok, "outputs": {"Q": {"want": 1, "end": 1.0, "mode": "moves", "delay": delay if ok else max(delay, 1.1 * r * (1 + 1e-12))}}}


def _bisection(it, kind):
    """The bisection itself (replay asking a run at every step): its answer and its runs."""
    asked = set()

    def ask(tau):
        asked.add(tau)
        return _judged(tau, it, kind)["ok"]
    state, got = measure.replay(it, ask)
    assert state == "done"
    return got, len(asked)


@pytest.mark.parametrize("kind", ["smooth", "step", "island"])
def test_search_gives_the_bisections_answer_with_fewer_runs(kind):
    """search_items ends where the bisection (replay) ends, at the same failing and passing
    times, for limits near and far from the seed, with drivers' delays (the pin-to-pin time
    measured 300 ps off the source's); with margins it takes at most two thirds of the
    bisection's runs, without them (a step) at most 3 runs more per item (its first guess
    and steps out); a run that contradicts the order (an island of failures) makes the item
    run the bisection's own steps and it still ends there."""
    items = [_item(s, s + d - off, off) for s in (300e-12, -150e-12) for d in (-31e-12, 3.3e-12, 0.4e-12, -240e-12)
             for off in ((0.0, 300e-12) if kind != "island" else (0.0,))]

    def run(batch):
        return [(_judged(tau, it, kind), {"tau": tau + it["offset"]}) for it, tau in batch]
    measure.search_items(items, run)
    new = old = 0
    for it in items:
        want, runs = _bisection(it, kind)
        assert "done" in it and it["done"] == want, (it["key"], it["done"], want)
        assert it["done"][1] - it["done"][0] <= measure.RESOLUTION
        new += len(it["runs"]) - 1
        old += runs
        if kind == "step":
            assert len(it["runs"]) - 1 <= runs + 3, (it["key"], len(it["runs"]) - 1, runs)
    if kind == "island":
        assert not all(it["ordered"] for it in items)
    if kind == "smooth":
        assert new <= 2 / 3 * old, (new, old)


def _rc(tmp):
    lines = ["* session test", "V1 a 0 pwl(0 0 1 0)", "R1 a b 1k", "C1 b 0 1p"]
    runs = [sim.Tran([f"alter @V1[pwl] = [ 0 0 {t0} 0 {t0 + 1e-10} 1 ]"], 3e-9, 1e-11, ["v(a)", "v(b)"])
            for t0 in (0.2e-9, 0.5e-9, 1e-9)]
    return lines, runs


def test_a_session_runs_what_a_deck_runs(work):
    """Transients asked of one session, list after list, give the deck's results to the
    digit; an error line in a list's output is a SimError."""
    lines, runs = _rc(work)
    r = sim.Runner(1)
    deck, files = sim.tran_deck(lines, runs)
    want = r.run(deck, files, work / "deck", "deck")
    with r.session(lines, work / "session", "session") as s:
        got = s.run(runs[:1])
        got.update(s.run(runs[1:]))
    assert list(got) == files and all(got[f] == want[f] for f in files)
    assert r.count == {"deck": 1, "session": 1} and r.trans == {"deck": 3, "session": 3} and r.cpu["session"] > 0
    with pytest.raises(sim.SimError):
        with r.session(lines, work / "bad", "session") as s:
            s.run([sim.Tran([], 1e-9, 1e-11, ["v(nowhere)"])])


def test_klu_gives_the_default_solvers_solution(work):
    """A transient deck with KLU (sim.KLU) and the same deck with ngspice's default solver:
    rk_inv_1 (its RC netlist) switching, every vector within 1e-6 of its range; the
    option is in the KLU deck only."""
    corner = sim.corners()["typ"]
    cell = cells.load("rk_inv_1", measure.DEFAULT_BUILD)
    fx = Fixture(cell, corner, [])
    st = Stimulus({"A": 0}, loads={"Y": 10e-15})
    st.add("A", 1, 0.3e-9, 0.1e-9)
    st.add("A", 0, 2e-9, 0.1e-9)
    st.tstop = 4e-9
    r = sim.Runner(1)
    waves = {}
    for klu in (True, False):
        deck, files = sim.tran_deck(fx.netlist("klu test"), [fx.tran(st, 5e-12)], klu)
        assert (sim.KLU in deck.splitlines()) is klu
        waves[klu] = W.read(r.run(deck, files, work / str(klu), "t")[files[0]])
    a, b = waves[True], waves[False]
    assert a.t == b.t
    for n in a.names[1:]:
        scale = max(abs(x) for x in b[n])
        assert max(abs(x - y) for x, y in zip(a[n], b[n])) <= 1e-6 * scale, n
