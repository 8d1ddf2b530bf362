"""Liberty view checks (issue 3, 5a / 5b / 5d): the committed Liberty files equal
the regenerated ones; one arc per cell re-simulated between table indices is
within 10 % of the committed table's bilinear interpolation; OpenSTA reads every
Liberty file without a warning.  Each check also runs on a damaged copy that it
must catch.  Plus: the views come from extracted netlists, and the arc finder
gives the expected arcs for a few functions."""
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rukeep import characterise as C
from rukeep import liberty, library
from rukeep.library import BUILD

from test_lef import differences, git_head

ROOT = Path(__file__).resolve().parent.parent
NAMES = library.cell_names()
CORNERS = list(C.CORNERS.values())
TOL = 0.10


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
    assert differences(git_head(committed(corner)), committed(corner)) == []


def test_committed_liberty_compare_catches_a_modified_copy(views, work):
    c = CORNERS[0]
    bad = work / committed(c).name
    bad.write_text(committed(c).read_text().replace("area : ", "area : 1", 1))
    assert differences(committed(c).read_bytes(), bad)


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


def check_point(name: str) -> dict:
    """The cell's first combinational arc, at typ, at the geometric middle of slew
    indices 3-4 and load indices 3-4."""
    ch = json.loads(C.char_path(BUILD / "cells" / name, "typ").read_text())
    a = _comb_arcs(name)[0]
    slew = _mid(ch["slews"][3], ch["slews"][4])
    load = _mid(ch["loads"][3], ch["loads"][4])
    return {"arc": a, "slew": slew, "load": load}


@pytest.fixture(scope="module")
def resimulated(views, tmp_path_factory):
    names = timing_cells()
    work = BUILD / "test" / "resim"

    def one(n):
        p = check_point(n)
        a = p["arc"]
        args = (n, BUILD / "cells" / n, C.CORNERS["typ"], a["input"], a["output"], a["side"],
                a["sense"], p["slew"], p["load"])
        m = C.resimulate(*args, work / n)                  # the full extracted RC netlist
        lumped = C.resimulate(*args, work / n / "lumped",   # the one the tables come from
                              netlist=C.sim_netlist(n, BUILD / "cells" / n, BUILD / "cells" / n / "pex" / f"{n}.spice"))
        return n, {**p, "measured": m, "lumped": lumped}

    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(ex.map(one, names))


def arc_faults(lib_text: str, name: str, point: dict) -> list:
    """Compare a re-simulated arc with the bilinear interpolation of its tables."""
    lib = liberty.parse_liberty(lib_text)
    a = point["arc"]
    when = C.when_string(a["side"]) if a["n_sides"] > 1 else None
    arcs = [x for x in liberty.cell_arcs(lib, name)
            if x["related_pin"] == a["input"] and x["output"] == a["output"] and x["when"] == when]
    if len(arcs) != 1:
        return [f"{name}: {len(arcs)} Liberty arcs {a['input']} -> {a['output']} when {when}"]
    faults = []
    for k, v in point["measured"].items():
        t = liberty.bilinear(arcs[0]["tables"][k], point["slew"], point["load"])
        if abs(t - v) > TOL * abs(v):
            faults.append(f"{name}: {a['input']} -> {a['output']} {k} at slew {point['slew']:.4g} ns, "
                          f"load {point['load']:.4g} pF: table {t:.4g} ns, simulated {v:.4g} ns "
                          f"({(t / v - 1) * 100:+.1f} %)")
    return faults


WIRE_R_TOL = 0.02     # shorting a cell's wire resistors (characterise.sim_netlist) may move a delay this much


def wire_r_faults(name: str, point: dict) -> list:
    """The same arc point on the full RC netlist and on the lumped one the tables use."""
    return [f"{name}: {k}: RC netlist {v:.4g} ns, lumped {point['lumped'][k]:.4g} ns "
            f"({(point['lumped'][k] / v - 1) * 100:+.2f} %)"
            for k, v in point["measured"].items() if abs(point["lumped"][k] - v) > WIRE_R_TOL * abs(v)]


def test_shorted_wire_resistors_move_no_delay_beyond_2_percent(resimulated):
    faults = [f for n in sorted(resimulated) for f in wire_r_faults(n, resimulated[n])]
    worst = max(abs(p["lumped"][k] / v - 1) for p in resimulated.values() for k, v in p["measured"].items())
    print(f"largest RC vs lumped difference: {worst * 100:.2f} %")
    assert faults == []


def test_wire_r_check_catches_a_netlist_with_wrong_capacitors(resimulated, work):
    # a lumped netlist whose extracted capacitances came out 10x too large must be caught
    n = "rk_inv_1"
    p = resimulated[n]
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
    m = C.resimulate(n, BUILD / "cells" / n, C.CORNERS["typ"], a["input"], a["output"], a["side"],
                     a["sense"], p["slew"], p["load"], work / "10x_c", netlist=bad)
    assert wire_r_faults(n, {**p, "lumped": m})


def test_every_timed_cell_has_a_check_point():
    want = [n for n in NAMES if library.cell_info(n)["kind"] in ("comb", "latch")]
    assert set(want) <= set(timing_cells())


@pytest.mark.parametrize("name", NAMES)
def test_arc_resimulated_between_indices_matches_table(resimulated, name):
    if name not in resimulated:
        pytest.skip(f"{name} has no timing arc")
    text = committed(CORNERS[0]).read_text()
    assert arc_faults(text, name, resimulated[name]) == []


def _halve_checked_delay(text: str, name: str, arc: dict) -> str:
    """The cell_rise / cell_fall table of the checked arc (its related_pin and `when`;
    the writer also puts an unconditional arc first for a pin with several sides)
    with every value halved."""
    when = C.when_string(arc["side"]) if arc["n_sides"] > 1 else None
    start = text.index(f"  cell ({name}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    for t in re.finditer(r"timing \(\) \{\n(.*?)(?=\n\s*timing \(\) \{|\n    \}\n)", text[start:end], re.S):
        body = t.group(1)
        if f'related_pin : "{arc["input"]}";' not in body:
            continue
        w = re.search(r'when : "([^"]*)";', body.split("cell_")[0])
        if (w.group(1) if w else None) != when:
            continue
        m = re.compile(r"(cell_(?:rise|fall) \(\S+\) \{\s*values \()(.*?)(\);)", re.S).search(body)
        halved = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda v: f"{float(v.group(0)) / 2:.5g}", m.group(2))
        a = start + t.start(1) + m.start(2)
        b = start + t.start(1) + m.end(2)
        return text[:a] + halved + text[b:]
    raise AssertionError(f"{name}: no timing group for {arc['input']} when {when}")


def test_arc_check_catches_a_halved_delay(resimulated):
    text = committed(CORNERS[0]).read_text()
    for name in sorted(resimulated):
        bad = _halve_checked_delay(text, name, resimulated[name]["arc"])
        faults = arc_faults(bad, name, resimulated[name])
        assert faults, f"{name}: a Liberty with a delay table halved passed the check"


# --------------------------------------------------------------------------- 5d (OpenSTA)
def sta_faults(lib: Path, work: Path) -> list:
    script = work / "read.tcl"
    script.write_text(f"read_liberty {{{lib}}}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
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
