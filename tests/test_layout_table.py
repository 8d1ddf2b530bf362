"""cell.toml [layout]: the family that draws a cell and its arguments (rukeep.library.FAMILIES).
A fault must name the cell, the cause and the file; every range has its last good
value drawn and its first bad value refused."""
import re

import klayout.db as kdb
import pytest

from rukeep import library
from rukeep import row as R
from rukeep.draw import LayoutError, new_layout


def _cell(work, layout: str, name: str = "rk_x", ports: str = 'ports = ["A", "Y", "VDD", "VSS"]\n'):
    """A cell folder under work/ whose cell.toml holds `layout` (the [layout] table, or none)."""
    d = work / "cells" / name
    d.mkdir(parents=True)
    (d / "cell.toml").write_text('kind = "comb"\n' + ports + 'kit = ""\n' + layout)
    return work / "cells"


def _m1(cell):
    ly = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(ly.find_layer(*R.LAYERS["Metal1"])))


def test_every_cell_names_a_family():
    for n in library.cell_names():
        family, args = library.layout_of(n)
        assert family in library.FAMILIES, n
        assert set(args) == set(library.FAMILIES[family].args), n
        assert not (library.CELLS_DIR / n / "layout.py").exists(), f"{n}: cell.toml [layout] draws the cell"


@pytest.mark.parametrize("layout,like", [
    ('[layout]\nfamily = "inverter"\nfingers = 1\n', "rk_inv_1"),      # lowest finger count
    ('[layout]\nfamily = "and2"\nfingers = 2\n', "rk_and2_2"),         # highest finger count of and2
    ('[layout]\nfamily = "rom"\nbit = 1\n', "rk_rom1"),
    ('[layout]\nfamily = "nand"\ninputs = "AB"\n', "rk_nand2_1"),       # fewest inputs
    ('[layout]\nfamily = "fill"\nsites = 1\n', "rk_fill_1"),
])
def test_a_good_table_draws_the_cell(work, layout, like):
    """The controls of the faults below: the same table at its last good value draws
    the same Metal1 as the committed cell."""
    cells = _cell(work, layout)
    ly = new_layout()
    got = library.draw_into(ly, "rk_x", cells)
    want = library.draw_into(ly, like)
    assert got.name == "rk_x"
    assert (_m1(got) ^ _m1(want)).is_empty()


FAULTS = [
    ("", r"no \[layout\] table"),
    ('[layout]\nfingers = 1\n', r"\[layout\] has no family"),
    ('[layout]\nfamily = "invertr"\nfingers = 1\n', r"\[layout\] family 'invertr' is unknown \(known: .*inverter"),
    ('[layout]\nfamily = "inverter"\n', r"family inverter needs fingers \(a whole number >= 1\)"),
    ('[layout]\nfamily = "inverter"\nfingers = 1\nfinger = 2\n', r"family inverter takes no argument finger"),
    ('[layout]\nfamily = "inverter"\nfingers = 0\n', r"fingers = 0: family inverter takes a whole number >= 1"),
    ('[layout]\nfamily = "inverter"\nfingers = "1"\n', r"fingers = '1': family inverter takes"),
    ('[layout]\nfamily = "inverter"\nfingers = 1.0\n', r"fingers = 1.0: family inverter takes"),
    ('[layout]\nfamily = "inverter"\nfingers = true\n', r"fingers = True: family inverter takes"),
    ('[layout]\nfamily = "and2"\nfingers = 3\n', r"fingers = 3: family and2 takes 1 or 2"),
    ('[layout]\nfamily = "rom"\nbit = 2\n', r"bit = 2: family rom takes 0 or 1"),
    ('[layout]\nfamily = "nand"\ninputs = "A"\n', r"inputs = 'A': family nand takes two or more"),
    ('[layout]\nfamily = "nand"\ninputs = "AA"\n', r"inputs = 'AA': family nand takes two or more distinct"),
    ('[layout]\nfamily = "fill"\nsites = 0\n', r"sites = 0: family fill takes a whole number >= 1"),
    ('[layout]\nfamily = "adder2"\ncarry = "middle"\n', r"carry = 'middle': family adder2 takes 'near' or 'far'"),
    ('[layout]\nfamily = "xor2"\nxnor = 1\n', r"xnor = 1: family xor2 takes true or false"),
    ('[layout]\nfamily = "a21oi"\nfingers = 1\n', r"family a21oi takes no argument fingers \(it takes: none\)"),
    ('[layout]\nfamily = "inverter"\nfingers = 1\n[layout.extra]\n', r"takes no argument extra"),
]


@pytest.mark.parametrize("layout,cause", FAULTS)
def test_a_bad_table_is_named(work, layout, cause):
    cells = _cell(work, layout)
    with pytest.raises(LayoutError) as e:
        library.draw_into(new_layout(), "rk_x", cells)
    msg = str(e.value)
    assert msg.startswith("rk_x: "), msg                                      # the cell
    assert "/rk_x/cell.toml: [layout]" in msg or "/rk_x/cell.toml: no [layout]" in msg, msg   # the file
    assert re.search(cause, msg), msg                                         # the cause


GOOD = '[layout]\nfamily = "inverter"\nfingers = 1\n'


@pytest.mark.parametrize("ports", [
    "",                                              # none
    'ports = "A Y VDD VSS"\n',                       # not a list
    'ports = ["A", "Y", "A", "VDD", "VSS"]\n',       # a port twice
    'ports = ["A", "Y", "VDD"]\n',                   # no VSS
    'ports = ["A", "", "VDD", "VSS"]\n',             # an empty name
    'ports = ["A", 1, "VDD", "VSS"]\n',              # not a name
])
def test_a_bad_port_list_is_named(work, ports):
    """cell.toml `ports` (the cell's port order: LVS places the cell by it) must list every
    port once, VDD and VSS among them; a fault names the cell, the cause and the file.
    The same table with a good list draws (test_a_good_table_draws_the_cell)."""
    cells = _cell(work, GOOD, ports=ports)
    with pytest.raises(LayoutError) as e:
        library.draw_into(new_layout(), "rk_x", cells)
    msg = str(e.value)
    assert msg.startswith("rk_x: ") and "/rk_x/cell.toml: ports must list every port once" in msg, msg


def test_every_cell_lists_its_schematic_ports():
    """Every cell's cell.toml `ports` are its schematic symbol's pins, in the same order (the
    order xschem writes on the subcircuit line; LVS fails a line in another order)."""
    for n in library.cell_names():
        sym = (library.CELLS_DIR / n / f"{n}.sym").read_text()
        pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", sym, re.M)
        assert pins == library.ports(n), (n, pins)
