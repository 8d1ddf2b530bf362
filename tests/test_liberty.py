"""Liberty view checks (issue 3, 5a / 5b / 5d): the committed Liberty files equal
the regenerated ones; one arc per cell re-simulated between table indices is
within 10 % of the committed table's bilinear interpolation; OpenSTA reads every
Liberty file without a warning.  Each check also runs on a damaged copy that it
must catch.  Plus: the views come from extracted netlists, and the arc finder
gives the expected arcs for a few functions."""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rukeep import characterise as C
from rukeep import corners, jobs, liberty, library
from rukeep.expr import when_string
from rukeep.library import BUILD

from rukeep.committed import check as check_committed, differences as committed_differences

import c7

ROOT = Path(__file__).resolve().parent.parent
NAMES = library.cell_names()
CORNERS = list(corners.SIGNOFF.values())
TOL = 0.10          # the table against a re-simulated arc: within 10 % ...
FLOOR_NS = 0.002    # ... or 2 ps (a delay of a few ps after a 3.2 ns ramp: 10 % of it is below 1 ps)


def within(value: float, ref: float, tol: float, floor: float = FLOOR_NS) -> bool:
    """|value - ref| at most tol x |ref|, or at most floor (ns)."""
    return abs(value - ref) <= max(tol * abs(ref), floor) * (1 + 1e-9)


def committed(c):
    return liberty.lib_path(c, ROOT / "views")


@pytest.fixture(scope="module")
def views(results):
    lib = results["library"]
    if not isinstance(lib.get("views"), list) or not all(committed(c).exists() for c in CORNERS):
        pytest.fail(f"the build wrote no Liberty files: {lib.get('views')} {lib.get('errors')}")
    return True


# --------------------------------------------------------------------------- 5a
@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_committed_liberty_equals_regenerated(views, corner):
    # the build rewrites views/, so compare what git holds (HEAD) with the regenerated file
    f = committed(corner)
    diffs = check_committed(f"views/{f.name}", f.read_bytes())
    assert not diffs, "\n".join(diffs)


def test_committed_liberty_compare_catches_a_modified_copy(views):
    c = CORNERS[0]
    text = committed(c).read_text()
    assert committed_differences(committed(c).name, text.replace("area : ", "area : 1", 1), text)


# --------------------------------------------------------------------------- 5b
def _mid(a, b):
    return (a * b) ** 0.5          # geometric middle of two table indices


def _comb_arcs(name: str) -> list:
    p = C.char_path(BUILD / "cells" / name, "typ")
    if not p.exists():
        return []
    return [a for a in json.loads(p.read_text())["arcs"] if a.get("timing_type", "combinational") == "combinational"]


def timing_cells():
    """Cells with a combinational arc (comb cells, a latch's data -> out, a clock
    gate's clock -> gated clock); a flip-flop has none and is not re-simulated here."""
    return [n for n in NAMES if _comb_arcs(n)]


def check_points(name: str) -> list:
    """The cell's first combinational arc, at typ, at two points: the geometric middle of slew
    indices 3-4 and load indices 3-4 ("mid"), and the tables' corner of the slowest input and the
    lightest load ("edge": where a buffered output's fast edge follows a slow ramp)."""
    ch = json.loads(C.char_path(BUILD / "cells" / name, "typ").read_text())
    a = _comb_arcs(name)[0]
    return [{"arc": a, "where": "mid", "slew": _mid(ch["slews"][3], ch["slews"][4]),
             "load": _mid(ch["loads"][3], ch["loads"][4])},
            {"arc": a, "where": "edge", "slew": ch["slews"][-1], "load": ch["loads"][0]}]


FINER = 4      # the re-simulation's last run is on a time step this many times finer than the tables'


@pytest.fixture(scope="module")
def resimulated(views, tmp_path_factory):
    """{cell: [point]}: each check point re-simulated on the full RC netlist and on the lumped one
    the tables come from, both on FINER times the step the tables' rules accept."""
    names = timing_cells()
    work = BUILD / "test" / "resim"

    def one(n):
        out = []
        for p in check_points(n):
            a = p["arc"]
            args = (n, BUILD / "cells" / n, corners.SIGNOFF["typ"], a["input"], a["output"], a["side"],
                    a["sense"], p["slew"], p["load"])
            w = work / n / p["where"]
            m = C.resimulate(*args, w, finer=FINER)                  # the full extracted RC netlist
            lumped = C.resimulate(*args, w / "lumped", finer=FINER,  # the one the tables come from
                                  netlist=C.sim_netlist(n, BUILD / "cells" / n, BUILD / "cells" / n / "pex" / f"{n}.spice"))
            out.append({**p, "measured": m, "lumped": lumped})
        return n, out

    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(ex.map(one, names))


def arcs_when(arc: dict) -> str | None:
    """The `when` of the Liberty arc that a characterised arc is written as (none for a pin with one side)."""
    return when_string(arc["side"]) if arc["n_sides"] > 1 else None


def _liberty_arcs(lib: liberty.Group, name: str, arc: dict) -> list:
    """The Liberty arcs of a parsed Liberty that a characterised arc is written as (one, if right)."""
    return [x for x in liberty.cell_arcs(lib, name) if x["related_pin"] == arc["input"]
            and x["output"] == arc["output"] and x["when"] == arcs_when(arc)]


def arc_faults(lib: liberty.Group, name: str, point: dict) -> list:
    """Compare a re-simulated arc with the bilinear interpolation of its tables in a parsed Liberty."""
    a = point["arc"]
    arcs = _liberty_arcs(lib, name, a)
    if len(arcs) != 1:
        return [f"{name}: {len(arcs)} Liberty arcs {a['input']} -> {a['output']} when {arcs_when(a)}"]
    faults = []
    for k, v in point["measured"].items():
        t = liberty.bilinear(arcs[0]["tables"][k], point["slew"], point["load"])
        if not within(t, v, TOL):
            faults.append(f"{name}: {a['input']} -> {a['output']} {k} at {point['where']}, slew {point['slew']:.4g} ns, "
                          f"load {point['load']:.4g} pF: table {t:.4g} ns, simulated {v:.4g} ns "
                          f"({(t / v - 1) * 100:+.1f} %)")
    return faults


def arc_check(lib_text: str, resimulated: dict) -> list:
    """The gate: every cell's re-simulated points against a Liberty text."""
    lib = liberty.parse_liberty(lib_text)
    return [f for n in sorted(resimulated) for p in resimulated[n] for f in arc_faults(lib, n, p)]


WIRE_R_TOL = 0.02     # shorting a cell's wire resistors (characterise.sim_netlist) may move a delay this much
                      # (or FLOOR_NS: rk_a21oi_1's -11 ps delay after a 3.2 ns ramp moves by 1.6 ps)


def wire_r_faults(name: str, point: dict) -> list:
    """The same arc point on the full RC netlist and on the lumped one the tables use."""
    return [f"{name}: {k} at {point['where']}: RC netlist {v:.4g} ns, lumped {point['lumped'][k]:.4g} ns "
            f"({(point['lumped'][k] / v - 1) * 100:+.2f} %)"
            for k, v in point["measured"].items() if not within(point["lumped"][k], v, WIRE_R_TOL)]


def wire_r_check(resimulated: dict) -> list:
    """The gate: every cell's points, lumped against RC."""
    return [f for n in sorted(resimulated) for p in resimulated[n] for f in wire_r_faults(n, p)]


def test_shorted_wire_resistors_move_no_delay_beyond_2_percent(resimulated):
    pts = [p for n in sorted(resimulated) for p in resimulated[n]]
    worst = max(abs(p["lumped"][k] / v - 1) for p in pts for k, v in p["measured"].items())
    print(f"largest RC vs lumped difference: {worst * 100:.2f} %")
    faults = wire_r_check(resimulated)
    assert faults == [], "\n".join(faults)


def test_wire_r_check_catches_a_netlist_with_wrong_capacitors(resimulated, work):
    # a lumped netlist whose extracted capacitances came out 10x too large must be caught
    n = "rk_inv_1"
    p = resimulated[n][0]
    src = C.sim_netlist(n, BUILD / "cells" / n, BUILD / "cells" / n / "pex" / f"{n}.spice")
    bad = work / f"{n}_10x_c.spice"
    lines = []
    for l in src.read_text().splitlines():
        f = l.split()
        if f and f[0][:1] in ("C", "c"):
            f[3] = f"{float(f[3]) * 10:.6g}"
            l = " ".join(f)
        lines.append(l)
    bad.write_text("\n".join(lines) + "\n")
    a = p["arc"]
    m = C.resimulate(n, BUILD / "cells" / n, corners.SIGNOFF["typ"], a["input"], a["output"], a["side"],
                     a["sense"], p["slew"], p["load"], work / "10x_c", netlist=bad, finer=FINER)
    assert wire_r_faults(n, {**p, "lumped": m})


# the planted cases of case c-7: one value of one point of one cell at its limit (NEAR of it: passes)
# and just past it (PAST: fails, naming that cell alone), on each side; the limit is the gate's own,
# max(tol x |value|, FLOOR_NS)
NEAR, PAST = 0.99, 1.01


def _limit(v: float, tol: float) -> float:
    return max(tol * abs(v), FLOOR_NS)


def _largest(points: list, of: str = "measured") -> tuple:
    """(point, key) of a cell's largest |value|: where the gate's relative term governs if anywhere."""
    return max(((p, k) for p in points for k in p[of]), key=lambda pk: abs(pk[0][of][pk[1]]))


def test_wire_r_check_one_cell_at_and_just_past_its_limit(resimulated):
    """Case c-7: for every cell in turn, its largest delay's lumped value at x(1 +- 0.995 x 2 %) of the
    RC one passes, at x(1 +- 1.005 x 2 %) fails naming that cell alone; every other value unchanged.
    (Where 2 % of the value is under FLOOR_NS, the floor is the limit.)"""
    tries = []
    for n in sorted(resimulated):
        p, k = _largest(resimulated[n])
        v = p["measured"][k]
        lim = _limit(v, WIRE_R_TOL)
        for f, want in ((NEAR, "pass"), (PAST, "fail")):
            for side in (1, -1):
                planted = {**resimulated, n: [dict(q, lumped={**q["lumped"], k: v + side * f * lim}) if q is p else q
                                              for q in resimulated[n]]}
                tries.append((f"{n} {k} at {p['where']}: lumped {v + side * f * lim:.5g} ns against RC {v:.5g} ns "
                              f"({side * f * lim / abs(v) * 100:+.3f} %)", want, wire_r_check(planted), f"{n}: {k} at {p['where']}:"))
    wrong = c7.verdict("wire resistors shorted (RC vs lumped netlist)", tries)
    assert wrong == [], "\n".join(wrong)


TIMED = [n for n in NAMES if library.cell_info(n)["kind"] in ("comb", "latch")]   # cells with a combinational arc


def test_every_timed_cell_has_a_check_point():
    assert set(TIMED) <= set(timing_cells())


@pytest.mark.parametrize("name", TIMED)
def test_arc_resimulated_at_middle_and_edge_matches_table(resimulated, name):
    assert name in resimulated, f"{name} has no re-simulated arc"
    lib = liberty.parse_liberty(committed(CORNERS[0]).read_text())
    faults = [f for p in resimulated[name] for f in arc_faults(lib, name, p)]
    assert faults == [], "\n".join(faults)


def _group_end(text: str, i: int) -> int:
    """The index of the brace that closes the group whose opening brace is at text[i]."""
    depth = 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k
    raise AssertionError(f"unclosed group at {i}")


def _table_values(text: str, name: str, arc: dict, kind: str) -> tuple:
    """(start, end) of the values ( ... ) of the `kind` table of the arc's timing group (in the cell,
    its output pin; its related_pin and `when`) in a Liberty text."""
    when = arcs_when(arc)
    c = re.compile(rf"^\s*cell \({re.escape(name)}\) \{{", re.M).search(text)
    c_end = _group_end(text, c.end() - 1)
    p = re.compile(rf"^\s*pin \({re.escape(arc['output'])}\) \{{", re.M).search(text, c.end(), c_end)
    p_end = _group_end(text, p.end() - 1)
    for t in re.compile(r"^\s*timing \(\) \{", re.M).finditer(text, p.end(), p_end):
        t_end = _group_end(text, t.end() - 1)
        body, k = "", t.end()                       # the group's own attributes: its sub-groups cut out
        while (j := text.find("{", k, t_end)) >= 0:
            body += text[k:j]
            k = _group_end(text, j) + 1
        body += text[k:t_end]
        w = re.search(r'^\s*when : "([^"]*)";', body, re.M)
        if f'related_pin : "{arc["input"]}";' not in body or (w.group(1) if w else None) != when:
            continue
        m = re.compile(rf"{kind} \(\S+\) \{{\s*values \((.*?)\);", re.S).search(text, t.end(), t_end)
        return m.start(1), m.end(1)
    raise AssertionError(f"{name}: no timing group for {arc['input']} -> {arc['output']} when {when}")


def _with_table(text: str, name: str, arc: dict, kind: str, change) -> str:
    """The Liberty text with the arc's `kind` table replaced by change(rows)."""
    a, b = _table_values(text, name, arc, kind)
    rows = [[float(v) for v in r.replace(",", " ").split()] for r in re.findall(r'"([^"]*)"', text[a:b])]
    new = change(rows)
    return text[:a] + " \\\n" + ", \\\n".join('"' + ", ".join(f"{v:.12g}" for v in r) + '"' for r in new) + text[b:]


def _support(tab: tuple, x: float, y: float) -> set:
    """The table entries that the bilinear interpolation at (x, y) weighs."""
    i1, i2, rows = tab
    out = set()
    for i in range(len(rows)):
        for j in range(len(rows[0])):
            unit = [[1.0 if (a, b) == (i, j) else 0.0 for b in range(len(rows[0]))] for a in range(len(rows))]
            if liberty.bilinear((i1, i2, unit), x, y) != 0:
                out.add((i, j))
    return out


def test_arc_check_one_cell_at_and_just_past_its_limit(resimulated):
    """Case c-7: for every cell in turn, the table entries its largest value's point is interpolated
    from, scaled so the table there is its simulated value +- 0.99 x the limit (x1.099, x0.901 where
    10 % governs): the check over every cell passes; +- 1.01 x (x1.101, x0.899): it fails, naming
    that cell's value alone (no other point of any cell moves)."""
    text = committed(CORNERS[0]).read_text()
    lib = liberty.parse_liberty(text)
    assert arc_check(text, resimulated) == []
    tries = []
    for n in sorted(resimulated):
        p, k = _largest(resimulated[n])
        tab = _liberty_arcs(lib, n, p["arc"])[0]["tables"][k]
        sup = _support(tab, p["slew"], p["load"])
        others = [_support(tab, q["slew"], q["load"]) for q in resimulated[n] if q is not p]
        assert all(not (sup & o) for o in others), f"{n}: its check points share table entries"
        v, t = p["measured"][k], liberty.bilinear(tab, p["slew"], p["load"])
        lim = _limit(v, TOL)
        for f, want in ((NEAR, "pass"), (PAST, "fail")):
            for side in (1, -1):
                scale = (v + side * f * lim) / t
                bad = _with_table(text, n, p["arc"], k, lambda rows: [[x * scale if (i, j) in sup else x
                                                                       for j, x in enumerate(r)] for i, r in enumerate(rows)])
                tries.append((f"{n} {k} at {p['where']}: table {v + side * f * lim:.5g} ns against simulated {v:.5g} ns "
                              f"(x{(v + side * f * lim) / v:.4f})", want, arc_check(bad, resimulated),
                              f"{n}: {p['arc']['input']} -> {p['arc']['output']} {k} at {p['where']},"))
    wrong = c7.verdict("one arc a cell re-simulated against its table", tries)
    assert wrong == [], "\n".join(wrong)


def test_arc_check_catches_a_halved_delay(resimulated):
    """Far from the limit: each cell's checked arc with its delay table halved."""
    text = committed(CORNERS[0]).read_text()
    for name in sorted(resimulated):
        arc = resimulated[name][0]["arc"]
        kind = next(k for k in resimulated[name][0]["measured"] if k.startswith("cell_"))
        bad = liberty.parse_liberty(_with_table(text, name, arc, kind, lambda rows: [[x / 2 for x in r] for r in rows]))
        for p in resimulated[name]:
            assert arc_faults(bad, name, p), f"{name}: a Liberty with a delay table halved passed at {p['where']}"


@pytest.mark.parametrize("tol", [TOL, WIRE_R_TOL])
@pytest.mark.parametrize("ref", [0.5, -0.5, 0.011, -0.011])
def test_gates_at_and_just_past_their_limits(tol, ref):
    """Each gate (the table within TOL, the lumped netlist within WIRE_R_TOL; or FLOOR_NS) passes at
    its limit and fails just past it, above and below, by its relative term (0.5 ns) and by its
    floor (11 ps)."""
    lim = max(tol * abs(ref), FLOOR_NS)
    assert within(ref + lim, ref, tol) and within(ref - lim, ref, tol)
    assert not within(ref + lim * 1.001, ref, tol) and not within(ref - lim * 1.001, ref, tol)


# --------------------------------------------------------------------------- 5d (OpenSTA)
def sta_faults(lib: Path, work: Path) -> list:
    script = work / "read.tcl"
    script.write_text(f"read_liberty {{{lib}}}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = jobs.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    faults = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    m = re.search(r"CELLS (\d+)", out)
    if p.returncode != 0 or not m:
        faults.append(f"sta exit {p.returncode}: {out[-400:]}")
    elif int(m.group(1)) != len(NAMES):
        faults.append(f"sta read {m.group(1)} cells, the library has {len(NAMES)}")
    return faults


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_opensta_reads_liberty_without_warnings(corner, work):
    assert sta_faults(committed(corner), work) == []


def test_opensta_check_catches_a_broken_liberty(work):
    bad = work / "broken.lib"
    text = committed(CORNERS[0]).read_text()
    bad.write_text(text.replace("timing_sense : negative_unate;", "timing_sense : sideways_unate;", 1))
    assert sta_faults(bad, work), "a Liberty with an unknown timing_sense passed"


def sta_async_edges(lib: Path, work: Path) -> dict:
    """What OpenSTA builds from a Liberty's clear / preset arcs: for every latch / flip-flop
    with clear or preset in its cell.toml, {(cell, control pin, output): {(in edge, out edge)}}
    from `report_edges` on a one-instance design (v = fall, ^ = rise)."""
    cells = [n for n in NAMES if library.cell_info(n)["kind"] in ("latch", "ff")
             and any(library.cell_info(n)[library.cell_info(n)["kind"]].get(k) for k in ("clear", "preset"))]
    out = {}
    for n in cells:
        info = library.cell_info(n)
        st = info[info["kind"]]
        sch = (BUILD / "cells" / n / f"{n}.spice").read_text()
        dirs = C.pin_directions(sch, n)
        pins = [q for q in dirs if q not in ("VDD", "VSS")]
        d = work / n
        d.mkdir(parents=True, exist_ok=True)
        decl = ", ".join(f"{'input' if dirs[q] == 'I' else 'output'} {q.lower()}_p" for q in pins)
        conn = ", ".join(f".{q}({q.lower()}_p)" for q in pins)
        (d / "t.v").write_text(f"module t ({decl});\n  {n} u ({conn});\nendmodule\n")
        ctl = sorted({st[k].lstrip("!") for k in ("clear", "preset") if st.get(k)})
        (d / "t.tcl").write_text(f"read_liberty {{{lib}}}\nread_verilog {d / 't.v'}\nlink_design t\n"
                                 + "".join(f"report_edges -from u/{c}\n" for c in ctl) + "exit\n")
        r = jobs.run(["sta", "-no_init", "-exit", str(d / "t.tcl")], capture_output=True, text=True,
                           timeout=300)
        arc = None
        for line in r.stdout.splitlines():
            m = re.match(r"^(\w+) -> (\w+) (.*)$", line)
            if m:
                arc = (n, m.group(1), m.group(2)) if "Set/Clr" in m.group(3) else None
                if arc:
                    out.setdefault(arc, set())
                continue
            m = re.match(r"^\s+([v^]) -> ([v^]) ", line)
            if m and arc:
                out[arc].add((m.group(1), m.group(2)))
    return out


def async_faults(lib: Path, work: Path) -> list:
    """Every clear / preset arc as OpenSTA builds it: the control's asserting edge only, to the
    value it forces on each output (IQ: 0 for clear, 1 for preset; IQN the other), and no
    output left without its arc (the kit types them so: RESET_B -> Q clear, -> Q_N preset)."""
    got = sta_async_edges(lib, work)
    faults = []
    for n in sorted({k[0] for k in got} | {n for n in NAMES if library.cell_info(n)["kind"] == "ff"}):
        info = library.cell_info(n)
        if info["kind"] not in ("latch", "ff"):
            continue
        st = info[info["kind"]]
        fn = {**info["function"], **({st["out"]: "IQ"} if st.get("out") else {})}
        for k, forced in (("clear", 0), ("preset", 1)):
            if not st.get(k):
                continue
            pin = st[k].lstrip("!")
            edge = "v" if st[k].startswith("!") else "^"
            for o, f in fn.items():
                if f.strip() not in ("IQ", "IQN"):
                    continue
                val = forced if f.strip() == "IQ" else 1 - forced
                want = {(edge, "^" if val else "v")}
                have = got.get((n, pin, o), set())
                if have != want:
                    faults.append(f"{n}: {pin} -> {o}: OpenSTA builds {sorted(have)}, want {sorted(want)}")
    return faults


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_opensta_builds_clear_and_preset_arcs(corner, work):
    assert async_faults(committed(corner), work) == []


def test_async_arc_check_catches_the_old_typing(work):
    """rk_dfrbp_1 as it was: RESET_B -> Q_N typed `clear` with cell_rise only, no timing_sense
    (OpenSTA built no RESET_B -> Q_N arc, and timed the release of RESET_B as a clear)."""
    text = committed(CORNERS[0]).read_text()
    start = text.index("  cell (rk_dfrbp_1) {")
    end = text.find("\n  cell (", start + 1)
    cell = text[start:end]
    bad = re.sub(r'(related_pin : "RESET_B";)\s*timing_sense : \w+;\s*timing_type : \w+;',
                 r"\1\n      timing_type : clear;", cell)
    assert bad != cell
    lib = work / "old.lib"
    lib.write_text(text[:start] + bad + text[end:])
    faults = async_faults(lib, work / "sta")
    assert any("RESET_B -> Q_N" in f for f in faults) and any("RESET_B -> Q:" in f for f in faults), faults


ICG_RTL = """module t (input clk, input en, input [3:0] d, output reg [3:0] q);
  always @(posedge clk) if (en) q <= d;
endmodule
"""


def icg_selected(lib: Path, work: Path) -> tuple:
    """(the rising-edge ICG Yosys' clockgate pass picks from the Liberty, FFs it gated): it takes
    cells with clock_gating_integrated_cell and their clock-gate pin attributes, as synthesis does."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "t.v").write_text(ICG_RTL)
    r = jobs.run(["yosys", "-p", f"read_verilog {work / 't.v'}; synth -top t -run begin:fine; techmap; opt; "
                        f"clockgate -liberty {lib}"], capture_output=True, text=True, timeout=300)
    m = re.search(r"Selected rising edge ICG \\?(\S+) from Liberty file", r.stdout)
    n = re.search(r"Converted (\d+) FFs", r.stdout)
    return (m.group(1) if m else None), (int(n.group(1)) if n else 0)


def test_clock_gate_is_found_by_synthesis(work):
    """Every Liberty offers rk_lgcp_1 as the rising-edge integrated clock gate."""
    for c in CORNERS:
        assert icg_selected(committed(c), work / c.name) == ("rk_lgcp_1", 4), c.name


def test_clock_gate_check_catches_missing_attributes(work):
    text = committed(CORNERS[0]).read_text()
    bad = work / "no_icg.lib"
    bad.write_text(re.sub(r"\n\s*clock_gating_integrated_cell : [^;]*;", "", text))
    assert icg_selected(bad, work / "bad") == (None, 0)


# --------------------------------------------------------------------------- provenance and content
@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_liberty_made_from_extracted_netlists(corner):
    head = committed(corner).read_text()[:2000]
    assert " extracted netlists" in head and "schematic" not in head


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_liberty_content(corner):
    lib = liberty.parse_liberty(committed(corner).read_text())
    assert lib.attrs["nom_voltage"] == f"{corner.vdd:g}" and lib.attrs["nom_temperature"] == f"{corner.temp:g}"
    for n in NAMES:
        cg = lib.sub("cell", n)[0]
        kind = library.cell_info(n)["kind"]
        assert [g.args[0] for g in cg.sub("pg_pin")] == ["VDD", "VSS"], n
        assert "cell_leakage_power" in cg.attrs and cg.sub("leakage_power"), n
        assert (cg.attrs.get("dont_use") == "true") == (kind in ("tap", "fill", "dynamic")), n
        if kind == "comb":
            for pin in cg.sub("pin"):
                if pin.attrs["direction"] == "input":
                    assert float(pin.attrs["capacitance"]) > 0 and "max_transition" in pin.attrs, (n, pin)
                else:
                    assert "max_capacitance" in pin.attrs and pin.sub("timing") and pin.sub("internal_power"), n
                    for tg in pin.sub("timing"):
                        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            i1, i2, rows = liberty.table(tg.sub(t)[0], lib)
                            assert len(i1) == len(i2) == len(rows) == 7 and all(len(r) == 7 for r in rows)
        if kind in ("latch", "ff"):
            assert not seq_pin_faults(lib, n), seq_pin_faults(lib, n)


def seq_pin_faults(lib, n: str) -> list:
    """A latch's enable / a flip-flop's clock pin is `clock : true` and carries its own
    internal_power (rise and fall over the slew indices); every timing arc of the cell has
    a timing_sense."""
    info = library.cell_info(n)
    st = info[info["kind"]]
    clk = st["enable" if info["kind"] == "latch" else "clocked_on"].lstrip("!")
    pins = {p.args[0]: p for p in lib.sub("cell", n)[0].sub("pin")}
    faults = []
    if pins[clk].attrs.get("clock") != "true":
        faults.append(f"{n}: {clk} is not clock : true")
    ip = pins[clk].sub("internal_power")
    if not ip or not all(ip[0].sub(k) and len(liberty.table(ip[0].sub(k)[0], lib)[2][0]) == len(C.SLEWS)
                         for k in ("rise_power", "fall_power")):
        faults.append(f"{n}: {clk} has no input-pin internal_power over the slews")
    for pin in pins.values():
        for tg in pin.sub("timing"):
            tt = tg.attrs.get("timing_type", "combinational")
            if not tt.startswith(("setup", "hold", "recovery", "removal")) and "timing_sense" not in tg.attrs:
                faults.append(f"{n}: {tt} arc {tg.attrs.get('related_pin')} -> {pin.args[0]} has no timing_sense")
    return faults


def test_seq_pin_check_catches_a_missing_clock_power():
    text = committed(CORNERS[0]).read_text()
    start = text.index("  cell (rk_dlhq_1) {")
    end = text.index("\n  cell (", start + 1)
    cell = re.sub(r"clock : true;", "", text[start:end], count=1)
    cell = re.sub(r"(pin \(GATE\) \{.*?)internal_power \(\)", r"\1internal_energy ()", cell, count=1, flags=re.S)
    faults = seq_pin_faults(liberty.parse_liberty(text[:start] + cell + text[end:]), "rk_dlhq_1")
    assert any("clock : true" in f for f in faults) and any("internal_power" in f for f in faults), faults


def sequential_faults(lib_text: str) -> list:
    """Issue 4: every latch / flip-flop has setup and hold on its data pin and a minimum
    pulse width on its clock / enable pin; a flip-flop with clear / preset has recovery
    and removal of it and a minimum pulse width on it."""
    lib = liberty.parse_liberty(lib_text)
    faults = []
    for n in NAMES:
        info = library.cell_info(n)
        kind = info["kind"]
        if kind not in ("latch", "ff"):
            continue
        st = info[kind]
        clk = st["enable" if kind == "latch" else "clocked_on"].lstrip("!")
        data = st["data_in" if kind == "latch" else "next_state"]
        ctl = [st[k].lstrip("!") for k in ("clear", "preset") if st.get(k)]
        pins = {p.args[0]: p for p in lib.sub("cell", n)[0].sub("pin")}
        types = {p: {tg.attrs.get("timing_type") for tg in pins[p].sub("timing")} for p in pins}
        if not any(t.startswith("setup_") for t in types[data]) or not any(t.startswith("hold_") for t in types[data]):
            faults.append(f"{n}: no setup / hold on {data}")
        if not any(k.startswith("min_pulse_width_") for k in pins[clk].attrs):
            faults.append(f"{n}: no minimum pulse width on {clk}")
        for p in ctl:
            if kind == "ff" and not ({"recovery_rising", "removal_rising"} <= types[p]
                                     or {"recovery_falling", "removal_falling"} <= types[p]):
                faults.append(f"{n}: no recovery / removal on {p}")
            if not any(k.startswith("min_pulse_width_") for k in pins[p].attrs):
                faults.append(f"{n}: no minimum pulse width on {p}")
    return faults


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_sequential_constraints(corner):
    assert sequential_faults(committed(corner).read_text()) == []


def test_sequential_check_catches_missing_recovery():
    text = committed(CORNERS[0]).read_text()
    bad = re.sub(r"timing_type : recovery_", "timing_type : nochange_", text)
    bad = re.sub(r"min_pulse_width_high : ", "max_xx : ", bad)
    faults = sequential_faults(bad)
    assert any("recovery / removal" in f for f in faults), faults
    assert any("minimum pulse width" in f for f in faults), faults


def window_faults(lib_text: str) -> list:
    """Setup + hold of every latch / flip-flop, entry by entry of its 3 x 3 tables, is a
    window of more than two bisection steps (characterise.PUSHOUT).  The final-value
    criterion used before gave setup = -hold + one step (3.9 ps) everywhere."""
    step = (C.CONSTRAINT_RANGE[1] - C.CONSTRAINT_RANGE[0]) / 2 ** C.CONSTRAINT_STEPS
    lib = liberty.parse_liberty(lib_text)
    faults = []
    for n in NAMES:
        if library.cell_info(n)["kind"] not in ("latch", "ff"):
            continue
        for pin in lib.sub("cell", n)[0].sub("pin"):
            tabs = {}
            for tg in pin.sub("timing"):
                tt = tg.attrs.get("timing_type", "")
                for edge in ("rise_constraint", "fall_constraint"):
                    if tt.startswith(("setup_", "hold_")) and tg.sub(edge):
                        tabs[(tt.split("_")[0], tg.attrs["related_pin"], edge)] = liberty.table(tg.sub(edge)[0], lib)[2]
            for (kind, rel, edge), su in tabs.items():
                ho = tabs.get(("hold", rel, edge)) if kind == "setup" else None
                if ho is None:
                    continue
                worst = min(a + b for ra, rb in zip(su, ho) for a, b in zip(ra, rb))
                if worst <= 2 * step:
                    faults.append(f"{n}: {pin.args[0]} {edge}: setup + hold {worst:.4g} ns")
    return faults


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_setup_hold_is_a_window(corner):
    assert window_faults(committed(corner).read_text()) == []


def test_window_check_catches_a_closed_window():
    """Every setup table negated (setup = -0.39 ns against hold -0.15 ns): no window."""
    text = committed(CORNERS[0]).read_text()

    def neg(m):
        vals = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda v: f"{-float(v.group(0)):.5g}", m.group(2))
        return m.group(1) + vals + m.group(3)
    bad = re.sub(r"(timing_type : setup_\w+;\s*(?:rise|fall)_constraint \(\w+\) \{\s*values \()(.*?)(\);)",
                 neg, text, flags=re.S)
    assert bad != text
    faults = window_faults(bad)
    assert any("rk_dfrbp_1" in f for f in faults), faults


# --------------------------------------------------------------------------- the arc finder
def _arcs(fn, inputs):
    return sorted((a["input"], tuple(sorted(a["side"].items())), a["sense"])
                  for a in C.find_arcs("t", {"Y": fn}, inputs))


def test_arcs_of_functions():
    assert _arcs("!(A&B)", ["A", "B"]) == [("A", (("B", 1),), "negative_unate"),
                                          ("B", (("A", 1),), "negative_unate")]
    assert _arcs("A^B", ["A", "B"]) == [("A", (("B", 0),), "positive_unate"), ("A", (("B", 1),), "negative_unate"),
                                       ("B", (("A", 0),), "positive_unate"), ("B", (("A", 1),), "negative_unate")]
    mux = _arcs("(A0&!S) | (A1&S)", ["A0", "A1", "S"])
    assert [x for x in mux if x[0] == "S"] == [("S", (("A0", 0), ("A1", 1)), "positive_unate"),
                                               ("S", (("A0", 1), ("A1", 0)), "negative_unate")]
    a21oi = _arcs("!((A1&A2)|B1)", ["A1", "A2", "B1"])
    assert len([x for x in a21oi if x[0] == "B1"]) == 3 and all(x[2] == "negative_unate" for x in a21oi)
    with pytest.raises(C.CharError):
        C.find_arcs("t", {"Y": "A & C"}, ["A", "B"])


# --------------------------------------------------------------------------- the constraint search
def _bracket_faults(got: dict, truth: dict) -> list:
    """Keys whose final bracket does not hold the true switch (lo fails, hi passes) or is wider
    than one step: the constraint is the passing end, so it must be within one step above."""
    return [(k, t, got[k].lo, got[k].hi) for k, t in truth.items()
            if not (got[k].lo < t <= got[k].hi and got[k].hi - got[k].lo <= C.CONSTRAINT_RES * 1.001)]


def _counting(truth: dict, margin=None):
    """run_round for switches at `truth` (a run passes at tau >= the time) with margin(key, tau)
    or none usable; counts the runs per key and the rounds."""
    runs, rounds = {k: 0 for k in truth}, []

    def run_round(todo):
        rounds.append(len(todo))
        for k in todo:
            runs[k] += 1
        return {k: (tau >= truth[k], None if margin is None else margin(k, tau)) for k, tau in todo.items()}
    return run_round, runs, rounds


def test_bracket_check_catches_one_step_off():
    """The check above, just past its limits: a bracket that ends a hair below the switch, and one
    a thousandth of a step too wide, are both faults; the exact ones are not."""
    t, res = 0.1234, C.CONSTRAINT_RES
    b = {"ok": C.Bracket((t - res, t), (-2.5, 2.5), res), "below": C.Bracket((t - res, t - 1e-9), (-2.5, 2.5), res),
         "wide": C.Bracket((t - 1.002 * res, t), (-2.5, 2.5), res)}
    assert [f[0] for f in _bracket_faults(b, dict.fromkeys(b, t))] == ["below", "wide"]


def test_search_windows_finds_times_outside_their_start_windows():
    """No usable margin (an output that never switches gives none): the search is a bisection.
    A start window that misses the time (above, below) costs runs, not accuracy: every time comes
    out within one step above the true one, as a bisection of the whole window would."""
    truth = {"in": 0.1234, "below": -1.777, "above": 2.01, "edge": 0.5}
    whole = {k: C.CONSTRAINT_RANGE for k in truth}
    wins = {"in": (0.0, 0.625), "below": (0.0, 0.625), "above": (0.0, 0.625), "edge": (0.5, 1.125)}
    run_round, runs, rounds = _counting(truth)
    got = C.search_windows(wins, whole, run_round)
    assert _bracket_faults(got, truth) == []
    assert runs["in"] == 7 and len(rounds) < 2 * C.CONSTRAINT_STEPS, (runs, rounds)


def test_search_windows_check_catches_a_search_that_trusts_its_window():
    """The same times searched as if the start windows bounded them (the whole window = the
    start window) come out wrong: the fallback above is what makes them right."""
    truth = {"below": -1.777, "above": 2.01}
    wins = {k: (0.0, 0.625) for k in truth}
    run_round, _, _ = _counting(truth, lambda k, tau: tau - truth[k])
    got = C.search_windows(wins, wins, run_round)
    assert len(_bracket_faults(got, truth)) == 2, got


def _ln_margin(truth, slope, span=3.0, cliff=None):
    """A margin like the benches': ln(limit / push-out) ~ slope * (tau - switch), usable within
    +-span; cliff: no usable margin that far below the switch (the output no longer switches)."""
    def m(k, tau):
        x = slope[k] * (tau - truth[k])
        if abs(x) > span or (cliff is not None and tau < truth[k] - cliff):
            return None
        return x
    return m


def test_search_windows_on_a_margin_takes_fewer_runs_than_bisection():
    """A monotone margin, straight (the benches' ln push-out near the switch) or usable only just
    below the switch (a cliff): every final bracket holds the switch and is <= one step, in clearly
    fewer runs than the same search without margins (a bisection), from the whole window and from
    predicted start windows (some 0.1-0.25 ns off, one in six beyond its window)."""
    times = [-1.777, -0.3, 0.1234, 0.4004, 0.9, 2.01]
    truth = {(t, s): t for t in times for s in (4.0, 10.0, 30.0)}
    slope = {k: k[1] for k in truth}
    whole = {k: C.CONSTRAINT_RANGE for k in truth}
    wins = {}
    for i, k in enumerate(truth):
        c = k[0] + (-0.25, -0.1, 0.0, 0.07, 0.2, 0.4)[i % 6]
        a = max(-2.5, min(2.5 - 0.625, c - 0.3125))
        wins[k] = (a, a + 0.625)
    for start, cliff, most in ((whole, None, 0.7), (wins, None, 0.6), (wins, 0.01, 0.8)):
        total = {}
        for margin in (None, _ln_margin(truth, slope, cliff=cliff)):
            run_round, runs, _ = _counting(truth, margin)
            got = C.search_windows(start, whole, run_round)
            assert _bracket_faults(got, truth) == []
            assert all(got[k].runs == runs[k] for k in truth)
            total[margin is None] = sum(runs.values())
        assert total[True] >= (C.CONSTRAINT_STEPS if start is whole else 7) * len(truth)
        assert total[False] <= most * total[True], (start is whole, cliff, total)


def test_search_windows_misleading_margins_cost_at_most_the_slack():
    """Margins of the right sign that point the wrong way (tiny where it passes, huge where it
    fails, or a slope guess 100 times off): the pass / fail of the runs still decides, and the
    schedule keeps every window within a bisection's runs + SEARCH_SLACK."""
    truth = {("skew", t): t for t in (-2.2, -0.61, 0.003, 1.3, 2.45)}
    truth.update({("slope", t): t for t in (-2.2, -0.61, 0.003, 1.3, 2.45)})
    whole = {k: C.CONSTRAINT_RANGE for k in truth}

    def skew(k, tau):
        if k[0] == "slope":
            return 10.0 * (tau - truth[k])
        return 1e-6 * (tau - truth[k] + 1e-9) if tau >= truth[k] else -1e6 * (truth[k] - tau)
    run_round, runs, _ = _counting(truth, skew)
    got = C.search_windows(whole, whole, run_round, slope={k: 1000.0 for k in truth if k[0] == "slope"})
    assert _bracket_faults(got, truth) == []
    assert max(runs.values()) <= C.CONSTRAINT_STEPS + C.SEARCH_SLACK, runs


def test_margin_agrees_with_the_pass_criterion():
    """ConstraintSearch.margin is >= 0 exactly where passes() passes, just past the limits too
    (push-out / excursion 1e-3 inside and beyond the limit), and None where the output ends wrong,
    gives no delay, or is beyond MARGIN_SPAN of the limit (noise, no switch)."""
    from rukeep.characterise.constraints import GLITCH, MARGIN_SPAN, ConstraintSearch
    cs = ConstraintSearch.__new__(ConstraintSearch)
    key = ("setup", 1, 2, 3)
    cs.ref_delay = {key: 0.5, ("setup", 1, 0, 3): 0.8}
    allowed = C.PUSHOUT * cs.pushout_scale(key)           # 10 % of the larger reference delay, 0.8 ns
    assert allowed == pytest.approx(0.08)
    for f in (0.2, 0.999, 1.001, 3.0):
        r = (True, "moves", 0.5 + f * allowed, 0.0)
        assert (cs.margin(key, r) >= 0) == cs.passes(key, r) == (f <= 1.0), f
    for x in (0.05, 0.0999, 0.1001, 0.9):
        r = (True, "stays", None, x)
        m = cs.margin(key, r)
        assert (m is not None and m >= 0) == cs.passes(key, r) == (x < GLITCH), x
    assert cs.margin(key, (False, "moves", 0.5 + 0.5 * allowed, 0.0)) is None        # ends wrong
    assert cs.margin(key, (True, "moves", None, 0.0)) is None                         # no switch
    assert cs.margin(key, (True, "moves", 0.5 + allowed / MARGIN_SPAN * 0.99, 0.0)) is None   # noise
    assert cs.margin(key, (True, "moves", 0.5 + allowed / MARGIN_SPAN * 1.01, 0.0)) is not None
    assert cs.margin(key, (True, "moves", 0.5 + allowed * MARGIN_SPAN * 1.01, 0.0)) is None


def test_bracket_guess_closes_in_two_runs_within_a_step_and_finds_a_switch_just_past_it():
    """No usable margin (a step-like removal): a guess of the time (a neighbour's prediction) at the
    middle of the start window puts the second run one step beside the first, so a switch within
    a step of the guess closes in two runs; one just past that step, or beyond the start window
    (on either side), is still found within one step, in more runs."""
    res, g = C.CONSTRAINT_RES, 0.3001
    win = (g - 4 * res, g + 4 * res)
    cases = {"below": g - 0.5 * res, "above": g + 0.5 * res, "past": g - 1.01 * res, "out": g - 9.3 * res,
             "out_hi": g + 30.2 * res}
    run_round, runs, _ = _counting(cases)
    got = C.search_windows(dict.fromkeys(cases, win), dict.fromkeys(cases, C.CONSTRAINT_RANGE), run_round,
                           guess=dict.fromkeys(cases, g))
    assert _bracket_faults(got, cases) == []
    assert runs["below"] == runs["above"] == 2 and runs["past"] > 2 and runs["out"] > 2, runs
    # without the guess the same switches take a bisection of the window
    run_round, plain, _ = _counting(cases)
    C.search_windows(dict.fromkeys(cases, win), dict.fromkeys(cases, C.CONSTRAINT_RANGE), run_round)
    assert plain["below"] == plain["above"] == 3, plain


def test_bracket_target_margin_of_an_output_that_stops_switching():
    """A margin that stops short of 0 (the output stops switching while the push-out is still well
    inside the limit: no usable margin below the switch, a margin of about 1 just above it):
    aiming at the margin the neighbour had at its switch takes fewer runs than aiming at 0, and a
    wrong target (0 where it is 1, 2 where it is 0) still finds every switch within one step."""
    truth = {(t, c): t for t in (-0.41, 0.0123, 0.35, 1.1) for c in (0.0, 1.0)}

    def margin(k, tau):
        x = 8.0 * (tau - truth[k])
        if k[1] and tau < truth[k]:
            return None                         # the cliff
        return x + k[1] if abs(x) < 3.0 else None
    runs = {}
    for target in ("right", 0.0, 2.0):
        run_round, n, _ = _counting(truth, margin)
        wins = {k: (t + 0.013 - 8 * C.CONSTRAINT_RES, t + 0.013 + 8 * C.CONSTRAINT_RES) for k, t in truth.items()}
        got = {}
        brs = {k: C.Bracket(w, C.CONSTRAINT_RANGE, C.CONSTRAINT_RES, 8.0, None,
                            k[1] if target == "right" else target) for k, w in wins.items()}
        while brs:
            todo = {k: b.next() for k, b in brs.items()}
            for k in [k for k, t in todo.items() if t is None]:
                got[k] = brs.pop(k)
                del todo[k]
            if todo:
                for k, (ok, m) in run_round(todo).items():
                    brs[k].update(todo[k], ok, m)
        assert _bracket_faults(got, truth) == [], target
        runs[target] = sum(n[k] for k in truth if k[1])
    assert runs["right"] < runs[0.0], runs


def _table_search(truth: dict):
    """The table-order search of ConstraintSearch (seeds over the whole window, every other point
    from its neighbours) on switches at `truth` with a margin like the benches'."""
    from rukeep.characterise.constraints import ConstraintSearch
    cs = ConstraintSearch.__new__(ConstraintSearch)
    cs.window = dict.fromkeys(truth, tuple(C.CONSTRAINT_RANGE))
    run_round, runs, rounds = _counting(truth, _ln_margin(truth, dict.fromkeys(truth, 12.0)))
    seeds = {k: cs.window[k] for k in truth if k[2:] == (0, 0)}
    return C.search_windows(seeds, cs.window, run_round, follow=cs.neighbours), runs, rounds


def test_table_order_search_finds_every_point_from_its_neighbours():
    """A smooth 5 x 5 table (a plane plus a bend along the clock slew, like the benches'): every
    point is found within one step, the seed from the whole window and the others, started from
    their neighbours, in under 3 runs each.  A table with a step of 0.2 ns in it (the predictions
    of the points past it miss their start windows) is still found exactly, in more runs."""
    S = C.CONSTRAINT_SLEWS
    smooth = {("setup", 1, a, b): 0.3 + 0.08 * S[a] + 0.25 * S[b] ** 1.5 - 0.03 * S[a] * S[b]
              for a in range(5) for b in range(5)}
    stepped = {("hold", 0, a, b): t - 0.2 * (a >= 3) for (_, _, a, b), t in smooth.items()}
    for truth, most in ((smooth, 3.0), (stepped, 3.5)):
        got, runs, rounds = _table_search(truth)
        assert sorted(got) == sorted(truth) and _bracket_faults(got, truth) == []
        per = sum(n for k, n in runs.items() if k[2:] != (0, 0)) / (len(truth) - 1)
        assert per <= most, (per, runs)
    assert sum(_table_search(stepped)[1].values()) > sum(_table_search(smooth)[1].values())


def test_neighbour_predictions_are_exact_on_planes_and_lines():
    """predict(): inside the table the mean of the plane through the three neighbours before the
    point and the planes with the row / column differences carried on linearly: exact on a table
    linear in both slews; on the first row the line through the two points before it: exact on a
    row linear in slew; next to the first point, that point."""
    from rukeep.characterise.constraints import ConstraintSearch
    S = C.CONSTRAINT_SLEWS
    res = C.CONSTRAINT_RES
    t = {("setup", 1, a, b): 0.1 + 0.2 * S[a] - 0.05 * S[b] for a in range(5) for b in range(5)}
    done = {k: C.Bracket((v - res / 2, v + res / 2), C.CONSTRAINT_RANGE, res) for k, v in t.items()}
    cs = ConstraintSearch.__new__(ConstraintSearch)
    for k in t:
        if k[2:] == (0, 0):
            continue
        p, half, guess = cs.predict(k, done)
        if k[2] and k[3]:
            assert p == pytest.approx(t[k], abs=1e-12) and guess == p and half == 4, k
        elif max(k[2:]) >= 2:
            assert p == pytest.approx(t[k], abs=1e-12) and guess is None and half == 16, k
        else:
            assert p == pytest.approx(t[("setup", 1, 0, 0)], abs=1e-12) and half == 32, k
    # just past: 1 ps off the plane at (1, 1) moves the prediction at (2, 2) by -1 ps in the plane
    # and by -(1 + r) ps in each carried difference (r: the ratio of the slew steps)
    bent = dict(t)
    bent[("setup", 1, 1, 1)] += 0.001
    done = {k: C.Bracket((v - res / 2, v + res / 2), C.CONSTRAINT_RANGE, res) for k, v in bent.items()}
    r = (S[2] - S[1]) / (S[1] - S[0])
    assert cs.predict(("setup", 1, 2, 2), done)[0] - t[("setup", 1, 2, 2)] == \
        pytest.approx(-0.001 * (1 + 2 * (1 + r)) / 3, abs=1e-12)


def _one_pin_dut():
    """A cell under test of one input and one output (no netlist is read: decks are only written)."""
    return C.Dut("x", Path("x.spice"), ["D", "Q", "VDD", "VSS"], {"D": "I", "Q": "O", "VDD": "B", "VSS": "B"},
                 CORNERS[0])


def test_trimmed_runs_start_from_dc_and_end_after_the_last_edge():
    """trimmed(): a run that starts from its DC state has its edges moved together to T_EDGES (the
    delay to its event unchanged) and ends TAIL after its last edge; a run with an edge in its
    prelude (a flip-flop's capture at 1 ns, or a data edge at 2.25 ns) is not moved and ends TAIL
    after its last edge or at TEND; no run ends later than the bench at TC."""
    from rukeep.characterise.constraints import TAIL, TEND, T_EDGES, trimmed
    dc = {"E": [(0, 1), (6.4, 1), (6.6, 0)], "D": [(0, 0), (6.1, 0), (6.12, 1)]}
    w, te, tend = trimmed(dc, 6.11)
    assert w == {"E": [(0, 1), (pytest.approx(T_EDGES + 0.3), 1), (pytest.approx(T_EDGES + 0.5), 0)],
                 "D": [(0, 0), (T_EDGES, 0), (pytest.approx(T_EDGES + 0.02), 1)]}
    assert te == pytest.approx(T_EDGES + 0.01) and tend == pytest.approx(T_EDGES + 0.5 + TAIL)
    for prelude in ([(0, 0), (1.0, 0), (1.05, 1), (2.0, 1), (2.05, 0), (6.4, 0), (6.6, 1)],
                    [(0, 0), (2.2, 0), (2.25, 1), (6.4, 1), (6.6, 0)]):
        w, te, tend = trimmed({"C": prelude, "D": [(0, 1)]}, 6.5)
        assert w["C"] == prelude and te == 6.5 and tend == pytest.approx(6.6 + TAIL)
    late = {"C": [(0, 0), (1.0, 0), (1.05, 1), (11.0, 1), (11.5, 0)]}
    assert trimmed(late, None)[2] == TEND


def test_seq_deck_keeps_only_the_measured_voltages():
    """A deck whose meas lines name pin voltages only saves just those; one that names a current,
    through a placeholder or written out (i(VDD)), keeps every vector."""
    from rukeep.characterise.seqbench import seq_deck
    dut = _one_pin_dut()

    def saves(meas):
        deck = seq_deck(dut, [("k", {"D": [(0, 0)]}, 0.01, 2.0, meas, ["a"])], "t")
        return [line for line in deck.splitlines() if line.startswith("save")]
    assert saves(["meas tran a find {v_Q} at=1n", "meas tran b when {v_D}=1.65 cross=LAST"]) == ["save v(i_d) v(o_q)"]
    assert saves(["meas tran a find {v_Q} at=1n", "meas tran q integ i(VDD) from=0n to=1n"]) == []
    assert saves(["meas tran a integ {i_D} from=0n to=1n"]) == []


def test_diverge_finds_where_two_benches_part():
    """diverge(): never for the same waves; the earlier of the two points where the point lists
    part (a clock that starts closing earlier), however little they differ (1 fs)."""
    from rukeep.characterise.constraints import diverge
    d = [(0, 1), (3.0, 1), (3.02, 0)]
    a = {"D": d, "E": [(0, 1), (6.49, 1), (6.51, 0)]}
    assert diverge(a, {"D": list(d), "E": list(a["E"])}) == float("inf")
    assert diverge(a, {"D": d, "E": [(0, 1), (5.1, 1), (7.9, 0)]}) == 5.1
    assert diverge(a, {"D": d, "E": [(0, 1), (6.49 + 1e-6, 1), (6.51, 0)]}) == 6.49
    assert diverge(a, {"D": d[:2], "E": a["E"]}) == 3.02


def test_reference_is_shared_only_until_the_output_has_crossed():
    """A reference run stands for another (same_until_crossed) where the two are the same transient
    until SHARE_GAP after its output crossed; not where they part SHARE_GAP less 1 ps after it, nor
    where the event or its mode differ."""
    from rukeep.characterise.constraints import SHARE_GAP, ConstraintSearch
    cs = ConstraintSearch.__new__(ConstraintSearch)
    data = [(0, 1), (0.5, 1), (0.52, 0)]                 # a latch's setup from its DC state: the data
    te, dl = 0.51, 0.4                                   # edge (50 % at te) and its D->Q delay
    part = {"b0": 6.0, "ok": te + dl + SHARE_GAP, "past": te + dl + SHARE_GAP - 0.001, "stays": 6.0}

    def bench(key, tau):
        t = part[key[0]]
        return ({"D": data, "E": [(0, 1), (t, 1), (t + 0.3, 0)]}, 0, "stays" if key[0] == "stays" else "moves", te)
    cs.bench = bench
    cs.window = {(k, 1, 0, 0): (-2.5, 2.5) for k in part}
    s, rs = ("b0", 1, 0, 0), (True, "moves", dl, 0.0)
    assert cs.same_until_crossed(("ok", 1, 0, 0), s, rs)
    assert not cs.same_until_crossed(("past", 1, 0, 0), s, rs)
    assert not cs.same_until_crossed(("stays", 1, 0, 0), s, rs)
    assert not cs.same_until_crossed(("ok", 1, 0, 0), s, (True, "moves", None, 0.0))


def test_bracket_gallops_past_a_window_that_misses():
    """No usable margin and a start window that every run falls short of: probes GALLOP times 0.98
    steps on from the last run, then the whole window.  A switch in the window's last step costs
    one run more than the window's bisection, one just beyond either end (0.5 steps) or just past
    the second probe (1.5 steps) three, one past the third (9 steps) six, a far one at most the
    whole window's bisection more; all are found within one step."""
    res = C.CONSTRAINT_RES
    win = (0.3, 0.3 + 8 * res)
    beyond = {"last": -0.5, "near": 0.5, "past1": 1.5, "past2": 9.0, "far": 300.0}
    truth = {k: win[0] - d * res for k, d in beyond.items()}
    truth["hi"] = win[1] + 0.5 * res
    run_round, runs, _ = _counting(truth)
    got = C.search_windows(dict.fromkeys(truth, win), dict.fromkeys(truth, C.CONSTRAINT_RANGE), run_round)
    assert _bracket_faults(got, truth) == []
    assert runs["last"] == 3 + 1, runs
    assert runs["near"] == runs["hi"] == runs["past1"] == 3 + 3 and runs["past2"] == 3 + 6, runs
    from rukeep.characterise.constraints import GALLOP
    assert runs["far"] <= 3 + len(GALLOP) + C.CONSTRAINT_STEPS + C.SEARCH_SLACK, runs


def test_bracket_switch_within_its_ends():
    """switch(): where the line through the margins of the bracket's ends reaches 0; the middle
    where an end has none (or they do not rise)."""
    res = C.CONSTRAINT_RES
    b = C.Bracket((0.1, 0.1 + res), C.CONSTRAINT_RANGE, res)
    assert b.switch() == pytest.approx(0.1 + res / 2)
    b = C.Bracket((0.0, 1.0), C.CONSTRAINT_RANGE, res)
    b.update(0.1, False, -0.3)
    b.update(0.1 + res, True, 0.1)
    assert b.switch() == pytest.approx(0.1 + 0.75 * res)
    b.update(0.1 + res / 2, False, None)             # the failing end has no margin now
    assert b.switch() == pytest.approx(0.1 + 0.75 * res)


def test_small_rounds_go_to_one_deck(monkeypatch):
    """run_seq_points: SEQ_PARTS decks, but none of fewer than SEQ_MIN (8) points: 8 points or
    fewer in one deck, one more in two."""
    from rukeep import spice
    from rukeep.characterise import seqbench
    decks = []

    def run(deck, work, label):
        keys = re.findall(r"R key=(\S+)", deck)
        decks.append(len(keys))
        return "\n".join(f"R key={k} a=1" for k in keys)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(seqbench, "SEQ_PARTS", 4)
    dut = _one_pin_dut()
    for n, want in ((1, [1]), (8, [8]), (9, [8, 1]), (40, [10, 10, 10, 10])):
        decks.clear()
        pts = [(f"k{i}", {"D": [(0, 0)]}, 0.01, 1.0, ["meas tran a find {v_Q} at=0.5n"], ["a"]) for i in range(n)]
        recs = seqbench.run_seq_points(dut, pts, "t", Path("/nonexistent"), "t")
        assert sorted(decks, reverse=True) == want and len(recs) == n, (n, decks)


def test_hints_aim_at_the_margin_a_neighbour_switched_at():
    """hints(): the slope of the nearest found point's margin line, and the margin to aim at: the
    one at its passing end where its failing end gave none (its output stopped switching), else
    0; just past: a failing end with a margin of its own gives 0."""
    from rukeep.characterise.constraints import ConstraintSearch
    res = C.CONSTRAINT_RES
    cs = ConstraintSearch.__new__(ConstraintSearch)

    def found(margins):
        b = C.Bracket((0.0, 1.0), C.CONSTRAINT_RANGE, res)
        for tau, ok, m in margins:
            b.update(tau, ok, m)
        return b
    cliff = found([(0.3 + 2 * res, True, 1.5), (0.3 + res, True, 1.2), (0.3, False, None)])
    smooth = found([(0.3 + res, True, 0.05), (0.3, False, -0.1)])
    k = ("setup", 0, 1, 1)
    assert cs.hints(k, {("setup", 0, 0, 1): cliff}) == (pytest.approx(0.3 / res), 1.2)
    assert cs.hints(k, {("setup", 0, 0, 1): smooth}) == (pytest.approx(0.15 / res), 0.0)
    # the nearest point decides the target; another table's points are not neighbours
    assert cs.hints(k, {("setup", 0, 0, 0): cliff, ("setup", 0, 1, 0): smooth})[1] == 0.0
    assert cs.hints(k, {("setup", 1, 0, 1): cliff}) == (None, 0.0)
