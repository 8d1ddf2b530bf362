"""Each sign-off check must catch the damage it guards against.  Damaged copies
are made here, under build/test/, never in cells/."""
import klayout.db as kdb
import pytest

from rukeep import drc, library, lvs, netlist, xor
from rukeep import row as R
from rukeep.draw import CellSpec, D, G, LayoutError, cell_width, draw_cell, new_layout
from rukeep.library import CELLS_DIR, TAP, PROBE

from conftest import CASES, ROOT


def _li(ly, name):
    return ly.find_layer(*R.LAYERS[name])


def _net_polygon(ly, cell, net):
    """The Metal1 polygon of `cell` carrying the label `net`."""
    txt = [s.text for s in cell.shapes(_li(ly, "Metal1.text")).each() if s.is_text() and s.text_string == net]
    assert txt, f"no label {net} in {cell.name}"
    p = txt[0].trans.disp.to_p()
    m1 = kdb.Region(cell.shapes(_li(ly, "Metal1"))).merged()
    hits = [q for q in m1.each() if q.inside(p) or q.bbox().contains(p)]
    assert hits
    return hits[0]


def _write(ly, work, name):
    gds = work / f"{name}.gds"
    library.write_gds(ly, gds)
    return gds


def _metal1_spacing_cut(ly, cell):
    """Metal1 from A brought to 0.15 um of Y (M1.b asks 0.18); returns the gap's x (um, in the cell)."""
    a = _net_polygon(ly, cell, "A").bbox()
    y = _net_polygon(ly, cell, "Y").bbox()
    gap = 150
    cell.shapes(_li(ly, "Metal1")).insert(kdb.Box(a.right - 10, a.bottom, y.left - gap, a.bottom + 400))
    return (y.left - gap / 2) / 1000


def _gate_space_cut(ly):
    """Two gates of a stack brought to 0.20 um (Gat.b1 asks 0.25)."""
    spec = CellSpec("rk_dmg_stack", ["A", "B", "Y", "VDD", "VSS"],
                    [D("VSS", "VDD"), G("A"), D("~", "~"), G("B"), D("Y", "Y")])
    cell = draw_cell(ly, spec)
    gates = sorted(kdb.Region(cell.shapes(_li(ly, "GatPoly"))).merged().each(), key=lambda p: p.bbox().left)
    right = gates[1]
    cell.shapes(_li(ly, "GatPoly")).insert(kdb.Box(right.bbox().left - 50, right.bbox().bottom,
                                                   right.bbox().left, right.bbox().top))
    return cell


def test_drc_sheet_names_the_damaged_cells(work):
    """The sign-off path (build.check_library): contexts on one sheet, one flat run, markers
    split by cell.  A Metal1 spacing cut in rk_inv_1 and a gate spacing cut in a stack must
    come back as M1.b on rk_inv_1 (at the cut) and Gat.b1 on the stack; the undamaged
    rk_nand2_1 between them stays clean."""
    ly = new_layout()
    inv = library.draw_into(ly, "rk_inv_1")
    x_cut = _metal1_spacing_cut(ly, inv)
    ctxs = [("rk_inv_1", library.context(ly, inv)),
            ("rk_nand2_1", library.context(ly, library.draw_into(ly, "rk_nand2_1"))),
            ("rk_dmg_stack", library.context(ly, _gate_space_cut(ly)))]
    sheet, boxes = library.sheet(ly, ctxs)
    drc.run(_write(ly, work, "sheet"), sheet.name, work / "drc", flat=True)
    res = drc.split_by_region(work / "drc", sheet.name, boxes)
    assert "M1.b" in res["rk_inv_1"].counts, res["rk_inv_1"].summary()
    tap_w = cell_width(library.draw_into(ly, TAP)) / 1000
    assert any(abs(px - (tap_w + x_cut)) < 0.1 for _, px, _ in res["rk_inv_1"].places["M1.b"]), res["rk_inv_1"].summary()
    assert "Gat.b1" in res["rk_dmg_stack"].counts, res["rk_dmg_stack"].summary()
    assert "M1.b" not in res["rk_dmg_stack"].counts
    assert res["rk_nand2_1"].errors == 0, res["rk_nand2_1"].summary()


def _remove_input_contact(ly, cell):
    """rk_inv_1's one poly contact on A removed: A's Metal1 no longer reaches its gate."""
    act = kdb.Region(cell.shapes(_li(ly, "Activ")))
    a = kdb.Region(_net_polygon(ly, cell, "A"))
    conts = cell.shapes(_li(ly, "Cont"))
    gone = [s for s in conts.each() if not kdb.Region(s.box).interacting(a).is_empty()
            and kdb.Region(s.box).interacting(act).is_empty()]
    assert len(gone) == 1, "rk_inv_1 should have exactly one poly contact on A"
    conts.erase(gone[0])


def _remove_transistor(ly, cell):
    """The PMOS of the rightmost gate gone (its gate poly over Activ in NWell removed)."""
    li = _li(ly, "GatPoly")
    gates = kdb.Region(cell.shapes(li)) & kdb.Region(cell.shapes(_li(ly, "Activ"))) & kdb.Region(cell.shapes(_li(ly, "NWell")))
    gate = max(gates.each(), key=lambda p: p.bbox().left)
    poly = kdb.Region(cell.shapes(li)) - kdb.Region(gate)
    cell.shapes(li).clear()
    cell.shapes(li).insert(poly)


def _rename_port(ly, cell, old, new):
    for s in list(cell.shapes(_li(ly, "Metal1.text")).each(kdb.Shapes.STexts)):
        if s.text_string == old:
            s.text_string = new


def _remove_nwell_tie(ly, cell):
    """The tap's NWell tie contacts (in NWell, outside pSD: not a PMOS's) removed."""
    nw, psd = kdb.Region(cell.shapes(_li(ly, "NWell"))), kdb.Region(cell.shapes(_li(ly, "pSD")))
    conts = cell.shapes(_li(ly, "Cont"))
    gone = [s for s in conts.each() if not kdb.Region(s.box).inside(nw).is_empty()
            and kdb.Region(s.box).interacting(psd).is_empty()]
    assert gone
    for s in gone:
        conts.erase(s)


def _lvs_sheet(work, names, damage=None, cdl=None):
    """The sign-off path (build.check_lvs) on the contexts of `names`: one sheet, one deep
    kit LVS run, a verdict per cell.  damage(ly, {cell: its flattened context}) changes the
    layout after the sheet is drawn, so that it reaches that one context only; cdl = {cell:
    text} stands for the CDL exported from that cell's schematic (a damaged netlist)."""
    ly = new_layout()
    ctxs = [(n, library.context(ly, library.draw_into(ly, n), library.probed(n))) for n in names]
    sheet, _ = library.sheet(ly, ctxs)
    if damage:
        damage(ly, dict(ctxs))
    gds = _write(ly, work, "lvs_sheet")
    cdls = {n: netlist.export(CELLS_DIR / n, work / "nl" / n)["cdl"].read_text() for n in {*names, TAP, PROBE}}
    cdls.update(cdl or {})
    path = work / "sheet.cdl"
    path.write_text(lvs.sheet_netlist({n: lvs.cell_context_netlist(n, cdls[n], cdls[TAP], cdls[PROBE])
                                       for n in names}, sheet.name))
    return lvs.run_sheet(gds, sheet.name, path, work / "lvs", names)


def _exported(work, name):
    return netlist.export(CELLS_DIR / name, work / "nl" / name)["cdl"].read_text()


def _swap_ports(text, cell, a, b):
    """`cell`'s subcircuit line with ports a and b swapped; the body unchanged."""
    line = f".subckt {cell} " + " ".join(netlist.ports(text, cell))
    assert line in text, line
    swapped = [{a: b, b: a}.get(q, q) for q in netlist.ports(text, cell)]
    return text.replace(line, f".subckt {cell} " + " ".join(swapped), 1)


GRID_NM = 1     # the layout grid: the deck compares W and L with no tolerance, so one step must fail


def _step(text, device, param, nm):
    """Device `device`'s w or l moved by `nm` nanometres (the line otherwise unchanged)."""
    import re
    pat = re.compile(rf"^({re.escape(device)}\s.*\s{param}=)([0-9.]+)u\b", re.M)
    m = pat.search(text)
    assert m, f"no {param}= on {device}"
    um_new = round(float(m.group(2)) + nm / 1000, 6)
    return pat.sub(lambda q: f"{q.group(1)}{um_new:g}u", text, count=1)


def _devices(text):
    return [ln.split()[0] for ln in text.splitlines() if ln[:1] in "MX" and "sg13_hv_" in ln]


def test_lvs_sheet_names_the_damaged_cells(work):
    """Every cell's context on one sheet, four of them damaged: rk_inv_1 without its input
    contact, rk_nand2_1 without a transistor, rk_nor2_1 with port A labelled Q (a renamed
    port matches by topology; only the port check sees it), and the tap (between probe
    inverters) without its NWell tie.  Exactly those four fail, each with its cause; the
    other contexts, beside them on the same sheet, match."""
    def damage(ly, ctx):
        _remove_input_contact(ly, ctx["rk_inv_1"])
        _remove_transistor(ly, ctx["rk_nand2_1"])
        _rename_port(ly, ctx["rk_nor2_1"], "A", "Q")
        _remove_nwell_tie(ly, ctx[TAP])
    names = library.cell_names()
    res = _lvs_sheet(work, names, damage)
    assert sorted(res) == names
    failed = {n: r.detail for n, r in res.items() if not r.match}
    assert sorted(failed) == sorted(["rk_inv_1", "rk_nand2_1", "rk_nor2_1", TAP]), failed
    assert "pin A missing in layout" in failed["rk_inv_1"]
    assert "device" in failed["rk_nand2_1"] and "missing in layout" in failed["rk_nand2_1"]
    assert failed["rk_nor2_1"] == "port A is Q in the layout"
    assert "missing in layout" in failed[TAP]


def test_lvs_fails_a_device_one_step_off_and_two_ports_swapped(work):
    """LVS alone, on the schematic side: every cell's context on one sheet, seven of them
    given a damaged CDL.  One device's W, or L, one grid step (1 nm) above or below the
    drawn value (the deck's tolerance is none: the value itself matches); two ports
    swapped on the subcircuit line, the body unchanged (rk_a21oi_1: A1 and B1; a
    flip-flop: CLK and D; rk_buf_1: VDD and VSS).  Exactly those seven fail, each with its
    cause, and every other context on the sheet matches."""
    names = library.cell_names()
    cdl = {n: _exported(work, n) for n in ("rk_a21oi_1", "rk_dfrbp_1", "rk_buf_1", "rk_nand2_1", "rk_nor2_1",
                                           "rk_o21ai_1", "rk_buf_2")}
    swaps = {"rk_a21oi_1": ("A1", "B1"), "rk_dfrbp_1": ("CLK", "D"), "rk_buf_1": ("VDD", "VSS")}
    steps = {"rk_nand2_1": (0, "w", GRID_NM), "rk_nor2_1": (0, "w", -GRID_NM),
             "rk_o21ai_1": (0, "l", GRID_NM), "rk_buf_2": (-1, "l", -GRID_NM)}
    for n, (a, b) in swaps.items():
        cdl[n] = _swap_ports(cdl[n], n, a, b)
    for n, (i, param, nm) in steps.items():
        cdl[n] = _step(cdl[n], _devices(cdl[n])[i], param, nm)
    res = _lvs_sheet(work, names, cdl=cdl)
    failed = {n: r.detail for n, r in res.items() if not r.match}
    assert sorted(failed) == sorted([*swaps, *steps]), failed
    for n, (a, b) in swaps.items():
        assert _names_swap(failed[n], a, b), failed[n]
    for n, (i, param, nm) in steps.items():
        assert failed[n].startswith("device"), failed[n]


def _names_swap(detail, a, b):
    """The port check's words for ports a and b swapped (the schematic's names may come back
    in capitals: SPICE names are case-insensitive)."""
    d = detail.lower()
    return f"port {a} is {b} in the layout".lower() in d and f"port {b} is {a} in the layout".lower() in d


def _signal(ports):
    return [q for q in ports if q not in ("VDD", "VSS")]


def test_lvs_fails_a_port_swap_in_every_cell(work):
    """Every cell with transistors, each with its first port and its last signal port swapped
    on the subcircuit line (a cell with one signal port: that port and VDD), all on one
    sheet: every context fails, naming the two ports.  (A cell without transistors, tap or
    fill, has nothing a swap changes.)  rk_inv_1 is the probe of the probed contexts, so
    those are left off this sheet."""
    names = [n for n in library.cell_names() if not library.probed(n)]
    pairs = {}
    for n in names:
        ports = library.ports(n)
        sig = _signal(ports)
        pairs[n] = (sig[0], sig[-1]) if len(sig) > 1 else (sig[0], "VDD")
    cdl = {n: _swap_ports(_exported(work, n), n, *pairs[n]) for n in names}
    res = _lvs_sheet(work, names, cdl=cdl)
    passed = [n for n, r in res.items() if r.match]
    assert not passed, passed
    for n, (a, b) in pairs.items():
        assert _names_swap(res[n].detail, a, b), (n, res[n].detail)


@pytest.mark.parametrize("line", ["A B C Y VDD VSS", "A Y VDD VSS"])
def test_lvs_names_a_port_that_cell_toml_lacks(work, line):
    """A subcircuit line with a port the cell's port list lacks, or without one it has, is
    refused before the run, naming the cell and both lists."""
    text = _exported(work, "rk_nand2_1").replace(".subckt rk_nand2_1 A B Y VDD VSS", f".subckt rk_nand2_1 {line}")
    with pytest.raises(lvs.LvsError, match=f"rk_nand2_1: the schematic's subcircuit line has ports {line}; "
                                           "cell.toml ports are A B Y VDD VSS"):
        lvs.cell_context_netlist("rk_nand2_1", text, _exported(work, TAP), _exported(work, PROBE))


def test_build_fails_only_the_cell_whose_line_lacks_a_port(work):
    """The build's LVS (build.check_lvs): a cell whose subcircuit line has a port its cell.toml
    lacks is left out of the sheet's schematic and fails with that cause; the cell beside it
    is still signed off."""
    from rukeep import build
    names = ["rk_a21oi_1", "rk_nand2_1"]
    ly = new_layout()
    sheet, _ = library.sheet(ly, [(n, library.context(ly, library.draw_into(ly, n))) for n in names])
    gds = _write(ly, work, "sheet")
    for n in names:
        text = _exported(work, n)
        if n == "rk_nand2_1":
            text = text.replace(".subckt rk_nand2_1 A B Y VDD VSS", ".subckt rk_nand2_1 A B C Y VDD VSS")
        (work / "cells" / n).mkdir(parents=True)
        (work / "cells" / n / f"{n}.cdl").write_text(text)
    res = build.check_lvs({"gds": str(gds), "sheet": sheet.name, "on_sheet": names}, build=work)
    assert res["errors"] == [], res
    assert res["cell_lvs"]["rk_a21oi_1"]["match"], res
    bad = res["cell_lvs"]["rk_nand2_1"]
    assert not bad["match"] and "cell.toml ports are A B Y VDD VSS" in bad["summary"], bad


C4 = ROOT / "tests" / "fixtures" / "cases" / "c-4"
C4_OUT = ROOT / "build" / "cases" / "c-4.md"


def _case_rows(readme):
    """The case's table: [(file, edit, expected verdict)], from its README."""
    import re
    rows = re.findall(r"^\| `([^`]+\.cdl)` \| (.*?) \| (match|mismatch) \|$", readme.read_text(), re.M)
    assert rows, f"no rows in {readme}"
    return rows


def test_case_c4_lvs_verdicts(work):
    """Case c-4: rk_a21oi_1's schematic netlist as given (unedited, W + 1 nm, L + 1 nm, two
    ports swapped), each in place of the one exported from the schematic, on the sign-off
    path (the contexts of rk_a21oi_1 and rk_nand2_1 on one sheet, one kit run each): each
    must get the case's verdict, and rk_nand2_1 beside it must match."""
    rows, out, met = _case_rows(C4 / "README.md"), [], True
    for i, (f, edit, want) in enumerate(rows):
        text = (C4 / f).read_text()
        res = _lvs_sheet(work / str(i), ["rk_a21oi_1", "rk_nand2_1"], cdl={"rk_a21oi_1": text})
        got = "match" if res["rk_a21oi_1"].match else "mismatch"
        ok = got == want and res["rk_nand2_1"].match
        met &= ok
        out.append(f"| `{f}` | {edit} | {want} | {got}: {res['rk_a21oi_1'].detail[:160] or '-'} | "
                   f"{'match' if res['rk_nand2_1'].match else 'MISMATCH'} | {'met' if ok else 'NOT MET'} |")
    C4_OUT.parent.mkdir(parents=True, exist_ok=True)
    C4_OUT.write_text("# Case c-4: LVS of rk_a21oi_1 against four schematic netlists\n\n"
                      "The sign-off LVS (`rukeep.lvs`: the kit's `run_lvs.py --run_mode=deep` on a sheet of the "
                      "contexts of rk_a21oi_1 and rk_nand2_1, the cell placed by its cell.toml port order), one run "
                      "per file of `tests/fixtures/cases/c-4`:\n\n"
                      "| file | edit | must be | LVS said (rk_a21oi_1) | rk_nand2_1 beside it | verdict |\n"
                      "|---|---|---|---|---|---|\n" + "\n".join(out) + "\n\n"
                      f"Case {'met' if met else 'NOT MET'}.\n")
    assert met, "\n".join(out)


def test_lvs_sheet_fails_every_cell_when_the_kit_disagrees(work):
    """A short at the sheet's top (Metal1 across rk_inv_1's A and Y): each context alone
    still matches, but the kit says the sheet does not; then no cell is signed off."""
    def short(ly, ctx):
        a, y = (_net_polygon(ly, ctx["rk_inv_1"], n).bbox() for n in ("A", "Y"))
        top = ly.cell(library.SHEET)
        top.shapes(_li(ly, "Metal1")).insert(kdb.Box(a.left, a.center().y - 100, y.right, a.center().y + 100))
    res = _lvs_sheet(work, ["rk_inv_1", "rk_buf_1"], short)
    assert not any(r.match for r in res.values())
    assert all("the kit's log says the sheet does not match" in r.detail for r in res.values()), res


def test_cell_off_the_sheet_is_named():
    """A cell the sheet's LVS did not check (it did not draw, or the run failed) is not
    signed off: it keeps its own error, or is given one naming the check and the cause."""
    from rukeep import build
    cells = {"rk_a": {"errors": []}, "rk_b": {"errors": ["rk_b: xschem failed"]}, "rk_c": {"errors": []}}
    lib = {"cell_lvs": {"rk_c": {"match": True, "summary": "rk_c_ctx: LVS match"}},
           "errors": ["LVS of the sheet: run_lvs.py wrote no .lvsdb"]}
    build.merge_sheet(cells, lib, "lvs")
    assert cells["rk_a"]["errors"] == ["rk_a: not checked by the sheet's LVS: LVS of the sheet: run_lvs.py wrote no .lvsdb"]
    assert "lvs_match" not in cells["rk_a"]
    assert cells["rk_b"]["errors"] == ["rk_b: xschem failed"]
    assert cells["rk_c"]["errors"] == [] and cells["rk_c"]["lvs_match"] is True


def test_rail_check_catches_cut_rail():
    """LVS cannot see a cut rail in a fill (NWell and substrate bridge it), so
    the rail check must."""
    ly = new_layout()
    cell = library.draw_into(ly, "rk_fill_2")
    assert library.rail_faults(cell) == []
    m1 = cell.shapes(_li(ly, "Metal1"))
    m1.insert(kdb.Box(0, 3000, 960, 4100))          # something on the VDD rail, then cut it
    reg = kdb.Region(m1) - kdb.Region(kdb.Box(400, 3500, 560, 4000))
    m1.clear()
    m1.insert(reg)
    faults = library.rail_faults(cell)
    assert faults and "VDD" in faults[0]


def test_xor_finds_a_copied_kit_cell(work):
    kit = kdb.Layout()
    kit.read(str(xor.KIT_GDS))
    src = kit.cell("sg13g2_inv_1")
    ly = kdb.Layout()
    ly.dbu = kit.dbu
    copy = ly.create_cell("rk_copied_inv")
    copy.copy_tree(src)
    gds = work / "copy.gds"
    ly.write(str(gds))
    assert xor.equal_cells(gds) == [("rk_copied_inv", "sg13g2_inv_1")]
    # and a mirrored copy too
    ly2 = kdb.Layout(); ly2.dbu = kit.dbu
    top = ly2.create_cell("rk_mirrored_inv")
    tmp = ly2.create_cell("tmp"); tmp.copy_tree(src)
    top.insert(kdb.CellInstArray(tmp.cell_index(), kdb.Trans(kdb.Trans.M90, kdb.Vector(1440, 0))))
    top.flatten(True)
    gds2 = work / "mirror.gds"
    ly2.write(str(gds2))
    assert ("rk_mirrored_inv", "sg13g2_inv_1") in xor.equal_cells(gds2)


def test_broken_schematic_is_named(work):
    with pytest.raises(netlist.NetlistError, match="rk_broken"):
        netlist.export(CASES / "rk_broken", work)
    assert not list(work.glob("rk_broken.*")), "nothing half-written"


def test_missing_schematic_is_named(work):
    d = work / "rk_nothing"
    d.mkdir()
    with pytest.raises(netlist.NetlistError, match="rk_nothing: schematic"):
        netlist.export(d, work)


def test_bad_cell_description_is_named():
    ly = new_layout()
    with pytest.raises(LayoutError, match="rk_bad"):
        draw_cell(ly, CellSpec("rk_bad", ["A"], [D("VSS", "VDD"), G("A")]))
    with pytest.raises(LayoutError, match="rk_wide.*widths"):
        draw_cell(ly, CellSpec("rk_wide", ["A"], [D("VSS", "VDD"), G("A"), D("Y", "Y")], wn=2.0))


def test_layout_is_deterministic(work):
    outs = []
    for i in range(2):
        ly = new_layout()
        library.context(ly, library.draw_into(ly, "rk_buf_2"))
        outs.append(_write(ly, work, f"det{i}").read_bytes())
    assert outs[0] == outs[1]


def test_generator_refuses_metal1_short():
    """A wire drawn across another net's strip is a short the generator must name."""
    ly = new_layout()
    from rukeep.draw import Wire
    spec = CellSpec("rk_dmg_short", ["A", "Y", "VDD", "VSS"],
                    [D("n", "n"), G("A", "g0"), D("Y", "Y")], wires=[Wire("n", "g1", 0, 2)])
    with pytest.raises(LayoutError, match="Metal1 of nets Y and n touch|Metal1 of nets n and Y touch"):
        draw_cell(ly, spec)


def test_generator_refuses_metal2_without_pad():
    """A Metal2 path whose Via1 lands where its net has no Metal1 must be refused."""
    from rukeep.draw import M2Path
    ly = new_layout()
    spec = CellSpec("rk_dmg_via", ["A", "B", "Y", "VDD", "VSS"],
                    [D("VSS", "VDD"), G("A", "g0"), D("Y", "Y"), G("B", "g1"), D("VSS", "VDD")],
                    metal2=[M2Path("A", [(1, "m2n0"), (3, "m2n0")])])
    with pytest.raises(LayoutError, match="no Metal1 of A under its Via1"):
        draw_cell(ly, spec)


def test_generator_refuses_metal2_short():
    from rukeep.draw import M2Path
    from rukeep.families import PIN_PAD
    ly = new_layout()
    from rukeep.draw import Wire
    S = D("VSS", "VDD")
    spec = CellSpec("rk_dmg_m2", ["A", "B", "Y", "VDD", "VSS"],
                    [S, G("A", "g0", PIN_PAD), D("Y", "Y"), G("B", "g0", PIN_PAD), S,
                     G("A", "g0", PIN_PAD), D("Y", "Y"), G("B", "g0", PIN_PAD), S],
                    wires=[Wire("Y", "g1", 2, 6)],
                    metal2=[M2Path("A", [(1, "m2n0"), (5, "m2n0")]), M2Path("B", [(3, "m2n0"), (7, "m2n0")])])
    with pytest.raises(LayoutError, match="Metal2 of nets A and B touch"):
        draw_cell(ly, spec)
