"""Each sign-off check must catch the damage it guards against.  Damaged copies
are made here, under build/test/, never in cells/."""
import shutil

import klayout.db as kdb
import pytest

from rukeep import drc, library, lvs, netlist, xor
from rukeep import row as R
from rukeep.draw import CellSpec, D, G, LayoutError, cell_width, draw_cell, new_layout
from rukeep.library import CELLS_DIR, TAP, PROBE

from conftest import CASES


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


def _ctx_netlist(work, name, probe=False):
    nl = netlist.export(CELLS_DIR / name, work / "nl")
    tap = netlist.export(CELLS_DIR / TAP, work / "nl_tap")
    out = work / f"{name}_ctx.cdl"
    if probe:
        pr = netlist.export(CELLS_DIR / PROBE, work / "nl_probe")
        out.write_text(lvs.probe_context_netlist(name, nl["cdl"].read_text(), tap["cdl"].read_text(), TAP,
                                                 PROBE, pr["cdl"].read_text()))
    else:
        text = nl["cdl"].read_text()
        out.write_text(lvs.context_netlist(name, netlist.ports(text, name), text, tap["cdl"].read_text(), TAP))
    return out


def _write(ly, work, name):
    gds = work / f"{name}.gds"
    library.write_gds(ly, gds)
    return gds


def test_undamaged_inverter_passes(work):
    """The control for the damaged cases below: the same path, no damage."""
    ly = new_layout()
    cell = library.draw_into(ly, "rk_inv_1")
    ctx = library.context(ly, cell)
    gds = _write(ly, work, "ok")
    assert drc.run(gds, ctx.name, work / "drc", flat=True).errors == 0
    assert lvs.run(gds, ctx.name, _ctx_netlist(work, "rk_inv_1"), work / "lvs").match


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
    sheet, boxes = library.drc_sheet(ly, ctxs)
    drc.run(_write(ly, work, "sheet"), sheet.name, work / "drc", flat=True)
    res = drc.split_by_region(work / "drc", sheet.name, boxes)
    assert "M1.b" in res["rk_inv_1"].counts, res["rk_inv_1"].summary()
    tap_w = cell_width(library.draw_into(ly, TAP)) / 1000
    assert any(abs(px - (tap_w + x_cut)) < 0.1 for _, px, _ in res["rk_inv_1"].places["M1.b"]), res["rk_inv_1"].summary()
    assert "Gat.b1" in res["rk_dmg_stack"].counts, res["rk_dmg_stack"].summary()
    assert "M1.b" not in res["rk_dmg_stack"].counts
    assert res["rk_nand2_1"].errors == 0, res["rk_nand2_1"].summary()


def test_lvs_catches_removed_input_contact(work):
    ly = new_layout()
    cell = library.draw_into(ly, "rk_inv_1")
    act = kdb.Region(cell.shapes(_li(ly, "Activ")))
    a = kdb.Region(_net_polygon(ly, cell, "A"))
    conts = cell.shapes(_li(ly, "Cont"))
    gone = [s for s in conts.each() if not kdb.Region(s.box).interacting(a).is_empty()
            and kdb.Region(s.box).interacting(act).is_empty()]
    assert len(gone) == 1, "rk_inv_1 should have exactly one poly contact on A"
    conts.erase(gone[0])
    ctx = library.context(ly, cell)
    res = lvs.run(_write(ly, work, "nocont"), ctx.name, _ctx_netlist(work, "rk_inv_1"), work / "lvs")
    assert not res.match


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


def test_lvs_catches_tap_without_nwell_tie(work):
    ly = new_layout()
    cell = library.draw_into(ly, TAP)
    nw = kdb.Region(cell.shapes(_li(ly, "NWell")))
    conts = cell.shapes(_li(ly, "Cont"))
    for s in list(conts.each()):
        if not kdb.Region(s.box).inside(nw).is_empty():
            conts.erase(s)
    ctx = library.context(ly, cell, probe=True)
    res = lvs.run(_write(ly, work, "notie"), ctx.name, _ctx_netlist(work, TAP, probe=True), work / "lvs")
    assert not res.match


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
