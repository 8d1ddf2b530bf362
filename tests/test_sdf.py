"""The Verilog models' delays come from the Liberty (rukeep.sdf): OpenSTA writes an SDF from a
corner's Liberty for a stated input transition and load, Icarus annotates it on views/rukeep.v,
and every output edge of every cell with arcs must show the Liberty's delay there within a
picosecond, at every corner.  Damaged SDFs (an edge swapped, a factor of 2, a fast state's delay
in place of the slowest's, none at all) must fail; the tolerance and case c-5's band are held at
their limits.  Case c-5: Icarus against the delays measured in ngspice on the extracted layouts."""
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from rukeep import corners
from rukeep import sdf as S
from rukeep.libread import bilinear, parse_liberty, table

POINT = (0.4, 0.03)          # ns, pF: inside the tables, on no index (both axes interpolate)
C5 = ROOT / "tests" / "fixtures" / "cases" / "c-5"
C5_OUT = ROOT / "build" / "cases" / "c-5.md"


@pytest.fixture(scope="module")
def typ_check():
    """The whole library at typ and POINT: the SDF, the events and their comparison."""
    return S.check("typ", *POINT, work=_folder("typ"))


def _folder(corner):
    """One folder per pytest worker (the workers of a run never share one)."""
    return ROOT / "build" / "test" / os.environ.get("PYTEST_XDIST_WORKER", "main") / f"sdf_{corner}"


@pytest.mark.parametrize("corner", list(corners.SIGNOFF))
def test_models_show_the_liberty_delays(corner, typ_check):
    """Every output edge that a lone input toggle causes, in every cell with delay arcs, equals
    the Liberty's arc there (the arc without `when`; bilinear in its tables) within TOL_NS, and
    every arc table is measured."""
    r = typ_check if corner == "typ" else S.check(corner, *POINT, work=_folder(corner))
    assert not r["errors"], "\n".join(r["errors"][:20])
    assert set(r["cells"]) == set(S.timed_cells(corner)) and len(r["cells"]) >= 27, r["cells"]
    assert all(row["ok"] for row in r["rows"]) and len(r["rows"]) > 1000


def test_a_cell_without_sdf_shows_no_delay(typ_check, work):
    """The same walk with no SDF: the models are zero-delay, and every edge fails."""
    pins = S.cell_pins(["rk_inv_1", "rk_nand2_1"])
    evs = S.simulate(pins, None, work)
    r = S.compare(evs, S.liberty_path("typ").read_text(), *POINT)
    assert evs and all(e["delay"] == 0 for e in evs)
    assert len(r["errors"]) == len(evs), r["errors"]


def _damaged(sdf_text, cell, edit):
    """The SDF with `edit` applied to the IOPATH lines of the one instance of `cell`."""
    lines, inside, n = sdf_text.splitlines(), False, 0
    for i, ln in enumerate(lines):
        m = re.match(r'\s*\(CELLTYPE "(\w+)"\)', ln)
        if m:
            inside = m.group(1) == cell
        elif inside and "IOPATH" in ln:
            lines[i] = edit(ln)
            n += lines[i] != ln
    assert n, f"no IOPATH of {cell} changed"
    return "\n".join(lines) + "\n"


def _triples(ln):
    return re.findall(r"\(([-\d.]+):([-\d.]+):([-\d.]+)\)", ln)


def _swap(ln):
    a, b = re.findall(r"\([-\d.]+:[-\d.]+:[-\d.]+\)", ln)[-2:]
    return ln.replace(f"{a} {b}", f"{b} {a}")


def _times2(ln):
    return re.sub(r"[-\d.]+(?=[:)])", lambda m: f"{2 * float(m.group(0)):.4f}", ln)


@pytest.mark.parametrize("cell,edit,why", [
    ("rk_nand2_1", _swap, "rise and fall swapped"),
    ("rk_nor2_1", _times2, "every delay doubled"),
])
def test_a_damaged_sdf_fails_that_cell_alone(typ_check, work, cell, edit, why):
    """One cell's IOPATHs damaged in the library's SDF: that cell's edges fail, naming it, and
    every other cell's still pass."""
    sdf = work / "damaged.sdf"
    sdf.write_text(_damaged(typ_check["sdf"].read_text(), cell, edit))
    r = S.compare(S.simulate(S.cell_pins(typ_check["cells"]), sdf, work), S.liberty_path("typ").read_text(), *POINT)
    bad = {e.split()[0] for e in r["errors"]}
    assert bad == {cell}, (why, r["errors"][:10])


def test_the_fastest_state_in_place_of_the_slowest_fails(typ_check, work):
    """rk_xor2_1's unconditional IOPATHs (the ones Icarus applies) given the fastest COND's
    values: the model then shows a delay below the Liberty's arc without `when`, and fails."""
    text = typ_check["sdf"].read_text()
    block = re.search(r'\(CELLTYPE "rk_xor2_1"\).*?\n \)', text, re.S).group(0)
    fastest = {}
    for pin, r, f in re.findall(r"\(COND [^\n]*\n\s*\(IOPATH (\w+) Y (\([^)]*\)) (\([^)]*\))\)\)", block):
        key = float(_triples(r + f)[1][1])
        if pin not in fastest or key < fastest[pin][0]:
            fastest[pin] = (key, r, f)
    assert set(fastest) == {"A", "B"}, block
    new = block
    for pin, (_, r, f) in fastest.items():
        new = re.sub(rf"(\n    \(IOPATH {pin} Y )\([^)]*\) \([^)]*\)\)", lambda m: f"{m.group(1)}{r} {f})", new)
    assert new != block
    sdf = work / "fastest.sdf"
    sdf.write_text(text.replace(block, new))
    r = S.compare(S.simulate(S.cell_pins(typ_check["cells"]), sdf, work), S.liberty_path("typ").read_text(), *POINT)
    assert r["errors"] and {e.split()[0] for e in r["errors"]} == {"rk_xor2_1"}, r["errors"]


def test_the_slowest_state_is_the_arc_without_when():
    """What the README says of Icarus and COND: the Liberty's arc without `when` is, at every
    index of its tables, at least every state's arc of that pin (so the model is never faster
    than the Liberty's states), in every corner's Liberty."""
    for c in corners.SIGNOFF:
        lib = parse_liberty(S.liberty_path(c).read_text())
        n = 0
        for cg in lib.sub("cell"):
            for pin in cg.sub("pin"):
                arcs = pin.sub("timing")
                for tg in arcs:
                    if not tg.attrs.get("when"):
                        continue
                    dflt = [a for a in arcs if a.attrs.get("related_pin") == tg.attrs.get("related_pin")
                            and not a.attrs.get("when")]
                    assert len(dflt) == 1, (c, cg.args[0], tg.attrs)
                    for g in tg.groups:
                        if g.kind in ("cell_rise", "cell_fall"):
                            mine = table(g, lib)[2]
                            worst = table(dflt[0].sub(g.kind)[0], lib)[2]
                            assert all(w >= m for rw, rm in zip(worst, mine) for w, m in zip(rw, rm)), \
                                (c, cg.args[0], tg.attrs.get("when"), g.kind)
                            n += 1
        assert n >= 40, (c, n)


def _events(delay_by_edge):
    """Synthetic measured edges of rk_inv_1 (at POINT) with the given delays."""
    return [{"cell": "rk_inv_1", "pin": "A", "in_edge": ie, "output": "Y", "out_edge": oe, "delay": d, "inputs": {}}
            for (ie, oe), d in delay_by_edge.items()]


@pytest.mark.parametrize("edge", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("side", [+1, -1])
def test_tolerance_at_its_limit(edge, side):
    """One edge of rk_inv_1 off by exactly TOL_NS passes; by TOL_NS + 0.1 ps it fails, naming
    that edge; the other edge is the Liberty's throughout."""
    text = S.liberty_path("typ").read_text()
    lib = parse_liberty(text)
    want = {}
    for a in S.liberty_arcs(lib, "rk_inv_1"):
        for ie, oe in (("rise", "fall"), ("fall", "rise")):
            want[(ie, oe)] = bilinear(a["tables"][f"cell_{oe}"], *POINT)
    at = {**want, edge: want[edge] + side * S.TOL_NS}
    past = {**want, edge: want[edge] + side * (S.TOL_NS + 0.0001)}
    assert not S.compare(_events(at), text, *POINT)["errors"]
    errs = S.compare(_events(past), text, *POINT)["errors"]
    assert len(errs) == 1 and errs[0].startswith(f"rk_inv_1 A {edge[0]} -> Y {edge[1]}:"), errs


def test_an_edge_the_liberty_lacks_and_an_arc_never_measured_are_named():
    text = S.liberty_path("typ").read_text()
    r = S.compare([{"cell": "rk_inv_1", "pin": "A", "in_edge": "rise", "output": "Y", "out_edge": "rise",
                    "delay": 0.1, "inputs": {}}], text, *POINT)
    assert any("no arc of the Liberty from A rise to Y rise" in e for e in r["errors"]), r["errors"]
    assert any("rk_inv_1 A -> Y fall: no edge of the walk measured it" in e for e in r["errors"]), r["errors"]


def test_icarus_problems_are_errors():
    log = ("SDF WARNING: x.sdf:250: TIMINGCHECK not supported.\n"
           "SDF ERROR: x.sdf:24: Could not find intermodpath!\nTB PASS 3 checks\n")
    assert S.icarus_problems(log) == ["SDF ERROR: x.sdf:24: Could not find intermodpath!"]
    assert S.icarus_problems("SDF WARNING: x.sdf:250: TIMINGCHECK not supported.\n") == []


def test_a_bad_corner_or_point_is_refused(work):
    with pytest.raises(S.SdfError, match="corner 'nocorner' is not a sign-off corner"):
        S.write_cells_sdf("nocorner", 0.15, 0.01, ["rk_inv_1"], work)
    with pytest.raises(S.SdfError, match="must be positive"):
        S.write_cells_sdf("typ", 0.0, 0.01, ["rk_inv_1"], work)


NETLIST = """module top (a, y);
  input a;
  output y;
  wire \\n[1] ;
  wire line;
  rk_inv_1 \\u.x[0]  (.A(a), .Y(\\n[1] ));
  rk_inv_1 plain (.A(\\n[1] ), .Y(y));
  rk_keep k (.BL(line));
  rk_bout b (.BL(line), .Y(y2));
endmodule
"""
SDF_TEXT = """(DELAYFILE
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u\\.x\\[0\\]/A (0.0100:0.0100:0.0100) (0.0100:0.0100:0.0100))
    (INTERCONNECT u\\.x\\[0\\]/Y plain/A (0.0200:0.0200:0.0200) (0.0200:0.0200:0.0200))
    (INTERCONNECT k/BL b/BL (0.3000:0.3000:0.3000) (0.2000:0.2000:0.2000))
   )
  )
 )
 (CELL
  (CELLTYPE "rk_inv_1")
  (INSTANCE u\\.x\\[0\\])
 )
)
"""


def test_for_icarus_renames_escaped_instances_and_leaves_inout_nets_out():
    dirs = {"rk_inv_1": {"A": "I", "Y": "O"}, "rk_keep": {"BL": "B"}, "rk_bout": {"BL": "I", "Y": "O"}}
    net, sdfs, s = S.for_icarus(NETLIST, {"typ": SDF_TEXT}, dirs)
    assert re.search(r"rk_inv_1 rk_sim_u_x_0_\s+\(\.A\(a\), \.Y\(\\n\[1\] \)\);", net), net
    assert "(INSTANCE rk_sim_u_x_0_)" in sdfs["typ"]
    assert "(INTERCONNECT a rk_sim_u_x_0_/A " in sdfs["typ"] and "(INTERCONNECT rk_sim_u_x_0_/Y plain/A " in sdfs["typ"]
    assert "k/BL" not in sdfs["typ"]
    assert s == {"renamed": 1, "interconnect": 3, "interconnect_left_out": 1, "left_out_max_ns": 0.3}
    with pytest.raises(S.SdfError, match="rk_sim_u_x_0_, which the netlist already has"):
        S.for_icarus(NETLIST.replace("plain", "rk_sim_u_x_0_"), {}, dirs)


def test_the_command_writes_an_sdf(work):
    # the command is Python of ours: it takes no slot of the pool (the OpenSTA run inside it does)
    p = subprocess.run([sys.executable, "-m", "rukeep.sdf", "--corner", "fast", "--transition", "0.2", "--load", "0.02",
                  "--out", str(work), "rk_inv_1"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    sdf = work / "rk_sdf_cells_fast_0.2ns_0.02pF.sdf"
    assert "(IOPATH A Y (" in sdf.read_text() and "(VOLTAGE 3.600:3.600:3.600)" in sdf.read_text()
    p = subprocess.run([sys.executable, "-m", "rukeep.sdf", "--corner", "nokit", "--transition", "0.2", "--load", "0.02",
                  "--out", str(work), "rk_inv_1"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1 and "corner 'nokit' is not a sign-off corner" in p.stderr


# --------------------------------------------------------------------------- case c-5
def case_c5(readme):
    """The case's point and rows from its README: (corner, transition ns, load pF, band,
    [(cell, pin, output, {other input: value}, input edge, output edge, known ns)])."""
    text = readme.read_text()
    corner = re.search(r"Known answers \((\w+):", text).group(1)
    tr = float(re.search(r"input transition ([\d.]+) ns", text).group(1))
    load = float(re.search(r"([\d.]+) fF on the output", text).group(1)) / 1000
    band = float(re.search(r"within (\d+(?:\.\d+)?) %", text).group(1)) / 100
    rows = []
    for m in re.finditer(r"^\| (rk_\w+) \| (\w+) -> (\w+)(?: \(([^)]*)\))? \| (rise|fall) \| (rise|fall) \| ([\d.]+) \|$",
                         text, re.M):
        side = dict((k.strip(), int(v)) for k, v in (s.split("=") for s in m.group(4).split(","))) if m.group(4) else {}
        rows.append((m.group(1), m.group(2), m.group(3), side, m.group(5), m.group(6), float(m.group(7))))
    assert rows, f"no rows in {readme}"
    return corner, tr, load, band, rows


def within(model, known, band):
    """Case c-5's verdict: the model's delay within `band` (a fraction) of the known delay."""
    return abs(model / known - 1) <= band + 1e-12


@pytest.mark.parametrize("side", [+1, -1])
def test_case_band_at_its_limit(side):
    assert within(0.1101 * (1 + side * 0.10), 0.1101, 0.10)
    assert not within(0.1101 * (1 + side * 0.1001), 0.1101, 0.10)


def test_case_c5_model_delays(work):
    """Case c-5: the cells' models in Icarus with OpenSTA's SDF at the case's corner, transition
    and load: each row's output edge within the case's band of the delay ngspice measured on the
    extracted layout.  The verdicts go to build/cases/c-5.md (printed by .ci/run)."""
    corner, tr, load, band, rows = case_c5(C5 / "README.md")
    r = S.check(corner, tr, load, sorted({row[0] for row in rows}), work=work)
    out, met = [], True
    for cell, pin, o, side, ie, oe, known in rows:
        evs = [e for e in r["rows"] if e["cell"] == cell and e["pin"] == pin and e["output"] == o
               and e["in_edge"] == ie and e["out_edge"] == oe
               and all(e["inputs"].get(k) == v for k, v in side.items())]
        model = sorted({e["delay"] for e in evs})
        lib = sorted({round(e["liberty"], 4) for e in evs if e["liberty"] is not None})
        ok = bool(model) and all(within(d, known, band) for d in model)
        met &= ok
        cond = f" ({', '.join(f'{k} = {v}' for k, v in side.items())})" if side else ""
        dev = ", ".join(f"{100 * (d / known - 1):+.1f} %" for d in model) or "-"
        out.append(f"| {cell} | {pin} -> {o}{cond} | {ie} | {oe} | {known:.4f} | "
                   f"{', '.join(f'{v:.4f}' for v in lib) or '-'} | {', '.join(f'{d:.4f}' for d in model) or 'no edge'} | "
                   f"{dev} | {'met' if ok else 'NOT MET'} |")
    C5_OUT.parent.mkdir(parents=True, exist_ok=True)
    C5_OUT.write_text(
        "# Case c-5: the Verilog models' delays come from the Liberty\n\n"
        f"`python -m rukeep.sdf --corner {corner} --transition {tr:g} --load {load:g} --measure`: OpenSTA writes the "
        "SDF from the committed Liberty, Icarus annotates it on `views/rukeep.v` and walks the inputs; each "
        f"row against the delay measured in ngspice on the extracted layout (band {100 * band:g} %):\n\n"
        "| cell | arc | input edge | output edge | ngspice (ns) | Liberty (ns) | model in Icarus (ns) | model vs ngspice | verdict |\n"
        "|---|---|---|---|---|---|---|---|---|\n" + "\n".join(out) + "\n\n"
        f"Case {'met' if met else 'NOT MET'}.\n")
    assert met, "\n".join(out)


# --------------------------------------------------------------------------- states that Icarus cannot see
UNMET = ROOT / "UNMET.md"
STATE_ROW = "Verilog model delays of the state-dependent arcs in Icarus"


def state_misses(r, lib_text, transition, load, tol=S.TOL_NS):
    """The walk's edges (r['rows']) against the Liberty arc of their state (the arc whose `when`
    the other inputs meet): [(model - state arc ns, cell, arc text)] of those off by more than tol,
    and the number of edges that have such an arc."""
    from rukeep.expr import evaluate, parse_function
    lib = parse_liberty(lib_text)
    out, n = [], 0
    for e in r["rows"]:
        cg = lib.sub("cell", e["cell"])[0]
        for pin in cg.sub("pin", e["output"]):
            for tg in pin.sub("timing"):
                w = tg.attrs.get("when")
                if not w or tg.attrs.get("related_pin") != e["pin"]:
                    continue
                if not evaluate(parse_function(w), e["inputs"]):
                    continue
                g = tg.sub(f"cell_{e['out_edge']}")
                if not g:
                    continue
                n += 1
                d = e["delay"] - bilinear(table(g[0], lib), transition, load)
                if abs(d) > tol + 1e-12:
                    out.append((d, e["cell"], f"{e['pin']} {e['in_edge']} -> {e['output']} {e['out_edge']} when {w}"))
    return sorted(out, reverse=True), n


def state_row_text(misses, n, transition, load):
    if not misses:
        return None
    d, cell, arc = misses[0]
    return (f"typ, {transition:g} ns, {load * 1000:g} fF: {len(misses)} of {n} edges with a `when` arc slower than "
            f"their state's arc, by up to {d:.3f} ns ({cell} {arc}): Icarus 13 ignores the SDF's COND, so every "
            "state takes the arc without `when` (the slowest state's)")


def test_state_dependent_arcs_or_their_unmet_row(typ_check):
    """In a state other than the slowest, a state-dependent arc's model is slower than its state's
    arc (README).  While it is, UNMET.md holds the row with this run's figure; when it is not, the
    row must leave."""
    misses, n = state_misses(typ_check, S.liberty_path("typ").read_text(), *POINT)
    assert n > 50, n
    want = state_row_text(misses, n, *POINT)
    rows = [ln for ln in UNMET.read_text().splitlines() if ln.startswith(f"| {STATE_ROW} |")]
    if want is None:
        assert not rows, f"every state's edge meets its arc: remove the UNMET.md row {STATE_ROW!r}"
    else:
        assert len(rows) == 1, f"UNMET.md lacks the row {STATE_ROW!r}: | {STATE_ROW} | ... | {want} | ... |"
        now = [c.strip() for c in rows[0].strip("|").split("|")][2]
        assert now == want, f"UNMET.md row {STATE_ROW!r}: now {now!r}, this run {want!r}"


def test_state_check_at_its_limit():
    """One synthetic edge of rk_xor2_1 (A rise with B = 1) at its state's arc plus TOL_NS is met;
    plus TOL_NS + 0.1 ps it is a miss; the row text follows."""
    text = S.liberty_path("typ").read_text()
    lib = parse_liberty(text)
    tg = [t for t in lib.sub("cell", "rk_xor2_1")[0].sub("pin", "Y")[0].sub("timing")
          if t.attrs.get("related_pin") == "A" and t.attrs.get("when") == "B"]
    assert len(tg) == 1, "rk_xor2_1 has no A arc when B"
    v = bilinear(table(tg[0].sub("cell_fall")[0], lib), *POINT)
    ev = {"cell": "rk_xor2_1", "pin": "A", "in_edge": "rise", "output": "Y", "out_edge": "fall", "inputs": {"A": 1, "B": 1}}
    for d, missed in ((S.TOL_NS, False), (S.TOL_NS + 0.0001, True), (-S.TOL_NS - 0.0001, True)):
        misses, n = state_misses({"rows": [dict(ev, delay=v + d)]}, text, *POINT)
        assert n == 1 and bool(misses) == missed, (d, misses)
        assert (state_row_text(misses, n, *POINT) is None) == (not missed)
