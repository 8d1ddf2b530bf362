"""The cell list and the layouts made of many cells.

A cell is a folder cells/<name>/ holding <name>.sch (the source), <name>.sym and
cell.toml, whose [layout] table names the cell's layout family and its arguments
(FAMILIES below: the one list of layout generators).  This module finds the cells,
draws them, and builds the test layouts: a cell in its row context (tap | cell | tap)
and the abutment array (every cell side by side in rows of all four orientations).
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Callable, NamedTuple

import klayout.db as kdb

from . import adder_layout, draw, families, memcells
from . import row as R
from .row import nm

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build"
TAP = "rk_tap"


KINDS = ("comb", "tie", "tap", "fill", "latch", "ff", "dynamic")
CLOCK_GATES = ("latch_posedge", "latch_negedge")     # Liberty clock_gating_integrated_cell values


def cell_info(name: str, cells_dir: Path = CELLS_DIR) -> dict:
    """cells/<name>/cell.toml: kind, ports, kit (the sg13g2_stdcell cell of the same
    function, or ""), [function] (output -> Liberty expression of the inputs)
    and, for sequential cells, the Liberty latch/ff statement:

        ports = ["A1", "A2", "B1", "Y", "VDD", "VSS"]

    `ports` is the cell's port order, the one every netlist that places the cell by
    position relies on: the schematic's subcircuit line (its symbol's pin order) must
    give it, the Verilog module and the LEF are written in it, and LVS places the
    cell in its context by it (rukeep.lvs), so a subcircuit line with two ports
    swapped fails LVS.  Every port once, VDD and VSS among them.

        kind = "latch"            # Liberty latch(IQ, IQN)
        [latch]
        enable = "GATE"           # transparent while true (Liberty expression)
        data_in = "D"
        clear = "!RESET_B"        # optional: IQ = 0 while true (wins over preset)
        preset = "..."            # optional: IQ = 1 while true
        out = "Q"                 # optional shorthand for [function] Q = "IQ" (out_n: "IQN")
        [function]
        Q = "IQ"

        kind = "ff"               # Liberty ff(IQ, IQN)
        [ff]
        clocked_on = "CLK"        # IQ takes next_state when this rises ("!CLK": falling edge)
        next_state = "D"
        clear = "!RESET_B"        # optional, asynchronous; clear/preset/clocked_on must be a pin or its inverse
        [function]
        Q = "IQ"
        Q_N = "IQN"

    A clock gate is a latch: [latch] enable = "!CLK", data_in = "GATE",
    [function] GCLK = "CLK & IQ", and `clock_gate = "latch_posedge"` (the Liberty
    clock_gating_integrated_cell: the latch's enable pin is the clock-gate clock pin,
    data_in the enable pin, the outputs the gated clock).  Optional `verilog = (a TOML string)`: a hand-written
    module body used in views/rukeep.v instead of the generated one (required
    for kind dynamic, whose behaviour no Liberty statement describes); ports
    are declared in `ports` order, with the schematic's directions.  rukeep.verilog reads this schema.

    Optional `illegal = "ci_t & ci_f"` (a Liberty expression of the pins): input
    states the cell is never in by its protocol (a dual-rail pair with both rails
    up); rukeep.characterise leaves them out of the leakage states.

    [layout] (read by layout_of, when the cell is drawn): the layout family and
    every argument it takes, no defaults (the families and their arguments: FAMILIES):

        [layout]
        family = "inverter"
        fingers = 4"""
    import tomllib
    path = cells_dir / name / "cell.toml"
    if not path.exists():
        raise draw.LayoutError(f"{name}: {path} is missing")
    try:
        info = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise draw.LayoutError(f"{name}: cell.toml: {e}") from e
    if info.get("kind") not in KINDS:
        raise draw.LayoutError(f"{name}: cell.toml kind must be one of {KINDS}")
    if "clock_gate" in info and (info["kind"] != "latch" or info["clock_gate"] not in CLOCK_GATES):
        raise draw.LayoutError(f"{name}: cell.toml clock_gate must be one of {CLOCK_GATES}, on a latch")
    ports = info.get("ports")
    if (not isinstance(ports, list) or not all(isinstance(q, str) and q for q in ports)
            or len(set(ports)) != len(ports) or not {"VDD", "VSS"} <= set(ports)):
        raise draw.LayoutError(f"{name}: {_where(path)}: ports must list every port once, VDD and VSS "
                               f"among them, in the cell's port order (it is {ports!r})")
    info.setdefault("kit", "")
    info.setdefault("function", {})
    return info


def ports(name: str, cells_dir: Path = CELLS_DIR) -> list:
    """The cell's port order (cell.toml `ports`)."""
    return list(cell_info(name, cells_dir)["ports"])


def cell_names() -> list:
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / f"{p.name}.sch").exists())


def device_count(name: str, cells_dir: Path = CELLS_DIR) -> int:
    """Transistors in the cell's schematic (0 for tap and fill: checked between probes)."""
    try:
        text = (cells_dir / name / f"{name}.sch").read_text()
    except OSError:
        return 0
    return len(re.findall(r"^C \{sg13g2_pr/sg13_hv_[np]mos\.sym\}", text, re.M))


def probed(name: str, cells_dir: Path = CELLS_DIR) -> bool:
    """A cell without transistors (tap, fill) is checked between probe inverters (context)."""
    return device_count(name, cells_dir) == 0


# ----------------------------------------------------------------------------- layout families

class Arg(NamedTuple):
    """An argument of a layout family: its TOML type, the values the family draws
    correctly, and those values in words (for the error message)."""
    type: type
    ok: Callable[[object], bool]
    what: str


def _at_least(n: int) -> Arg:
    return Arg(int, lambda v: v >= n, f"a whole number >= {n}")


def _one_of(*values) -> Arg:
    return Arg(type(values[0]), lambda v: v in values, " or ".join(repr(v) for v in values))


BOOL = Arg(bool, lambda v: True, "true or false")
FINGERS = _at_least(1)
INPUTS = Arg(str, lambda v: len(v) >= 2 and len(set(v)) == len(v) and all("A" <= c <= "Z" for c in v),
             'two or more distinct capital pin letters, in stack order ("AB", "ABC")')


class Family(NamedTuple):
    """A layout generator: draw(ly, name, **args) -> kdb.Cell, and its arguments."""
    draw: Callable
    args: dict          # argument name -> Arg


def _spec(generator) -> Callable:
    """A family that returns a CellSpec (rukeep.families, rukeep.memcells), drawn by draw.draw_cell."""
    return lambda ly, name, **args: draw.draw_cell(ly, generator(name, **args))


# cell.toml [layout] family = one of these; the arguments are the generator's keyword arguments
FAMILIES = {
    # rukeep.families: logic cells on the row template
    "inverter": Family(_spec(families.inverter), {"fingers": FINGERS}),
    "buffer": Family(_spec(families.buffer), {"fingers": FINGERS}),
    "nand": Family(_spec(families.nand), {"inputs": INPUTS}),
    "nor": Family(_spec(families.nor), {"inputs": INPUTS}),
    "and2": Family(_spec(families.and2), {"fingers": _one_of(1, 2)}),
    "or2": Family(_spec(families.or2), {}),
    "a21oi": Family(_spec(families.a21oi), {}),
    "o21ai": Family(_spec(families.o21ai), {}),
    "nand2_x2": Family(_spec(families.nand2_x2), {}),
    "nor2_x2": Family(_spec(families.nor2_x2), {}),
    "xor2": Family(_spec(families.xor2), {"xnor": BOOL}),
    "mux2": Family(_spec(families.mux2), {}),
    "latch": Family(_spec(families.latch), {}),
    "clock_gate": Family(_spec(families.clock_gate), {}),
    "flip_flop": Family(_spec(families.flip_flop), {}),
    "bus_keeper": Family(_spec(families.bus_keeper), {}),
    "tiehi": Family(_spec(families.tiehi), {}),
    "tielo": Family(_spec(families.tielo), {}),
    # rukeep.memcells: the memory-side cells
    "lbit": Family(_spec(memcells.lbit), {}),
    "rdport": Family(_spec(memcells.rdport), {}),
    "rom": Family(_spec(memcells.rom), {"bit": _one_of(0, 1)}),
    "cam": Family(_spec(memcells.cam), {}),
    "prech": Family(_spec(memcells.prech), {}),
    "foot": Family(_spec(memcells.foot), {}),
    "keep": Family(_spec(memcells.keep), {}),
    "bout": Family(_spec(memcells.bout), {}),
    # rukeep.draw: row cells without transistors
    "fill": Family(draw.draw_fill, {"sites": _at_least(1)}),
    "tap": Family(draw.draw_tap, {"sites": _at_least(1)}),
    # rukeep.adder_layout: the two-bit dynamic adders (own generator)
    "adder2": Family(adder_layout.draw, {"carry": _one_of("near", "far")}),
}


def _where(path: Path) -> str:
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def layout_of(name: str, cells_dir: Path = CELLS_DIR) -> tuple:
    """(family name, {argument: value}) from cells/<name>/cell.toml [layout], checked
    against FAMILIES: a known family, every argument it takes, of its type and range,
    and nothing else.  A fault raises LayoutError naming the cell, the cause and the file."""
    info = cell_info(name, cells_dir)
    where = f"{name}: {_where(cells_dir / name / 'cell.toml')}"
    table = info.get("layout")
    if not isinstance(table, dict):
        raise draw.LayoutError(f"{where}: no [layout] table (family = one of {', '.join(sorted(FAMILIES))})")
    args = dict(table)
    family = args.pop("family", None)
    if family not in FAMILIES:
        what = "has no family" if family is None else f"family {family!r} is unknown"
        raise draw.LayoutError(f"{where}: [layout] {what} (known: {', '.join(sorted(FAMILIES))})")
    takes = FAMILIES[family].args
    unknown = sorted(set(args) - set(takes))
    if unknown:
        raise draw.LayoutError(f"{where}: [layout] family {family} takes no argument {', '.join(unknown)} "
                               f"(it takes: {', '.join(takes) or 'none'})")
    for a, spec in takes.items():
        if a not in args:
            raise draw.LayoutError(f"{where}: [layout] family {family} needs {a} ({spec.what})")
        v = args[a]
        if type(v) is not spec.type or not spec.ok(v):
            raise draw.LayoutError(f"{where}: [layout] {a} = {v!r}: family {family} takes {spec.what}")
    return family, args


def draw_into(ly: kdb.Layout, name: str, cells_dir: Path = CELLS_DIR) -> kdb.Cell:
    """The cell `name` in ly, drawn by the family its cell.toml names (once per layout)."""
    existing = ly.cell(name)
    if existing is not None:
        return existing
    family, args = layout_of(name, cells_dir)
    try:
        c = FAMILIES[family].draw(ly, name, **args)
    except draw.LayoutError:
        raise
    except Exception as e:
        raise draw.LayoutError(f"{name}: layout family {family} failed: {type(e).__name__}: {e}") from e
    if c.name != name:
        raise draw.LayoutError(f"{name}: layout family {family} made a cell called {c.name}")
    return c


PROBE = "rk_inv_1"


def context(ly: kdb.Layout, cell: kdb.Cell, probe: bool = False) -> kdb.Cell:
    """tap | cell | tap in one row: the cell as a block places it.

    A cell without transistors (tap, fill) gives LVS nothing to compare, so it
    is checked between two probe inverters instead: inv | tap | cell | tap | inv
    (inv | tap | inv for the tap).  A broken rail or a missing tie then splits a
    net or floats a bulk, and LVS fails.  The probes are flattened into the
    context and their signal pins (cell.toml ports) get 0 on the left, 1 on the right (A0, Y1)."""
    tap = draw_into(ly, TAP)
    top = ly.create_cell(f"{cell.name}_ctx")
    if not probe:
        draw.place_row(top, [tap, cell, tap], 0, False, False)
        return top
    inv = draw_into(ly, PROBE)
    seq = [inv, tap, inv] if cell.name == TAP else [inv, tap, cell, tap, inv]
    draw.place_row(top, seq, 0, False, False)
    mid = top.bbox().center().x
    for inst in list(top.each_inst()):
        if inst.cell.name == PROBE:
            inst.flatten()
    txt = ly.find_layer(*R.LAYERS["Metal1.text"])
    signal = [q for q in ports(PROBE) if q not in ("VDD", "VSS")]     # as rukeep.lvs names them
    for sh in top.shapes(txt).each():
        if sh.is_text() and sh.text_string in signal:
            sh.text_string = sh.text_string + ("0" if sh.text_pos.x < mid else "1")
    return top


def abutment_array(ly: kdb.Layout, cells: list) -> kdb.Cell:
    """Four rows sharing rails: R0, MX (flipped), MY (mirrored), R180; every row
    holds every cell, with a tap at both ends and between cells so that no
    diffusion is further than R.TAP_PITCH / 2 from a tap.  Rows 1 and 3 list the
    cells in reverse so that each cell meets other neighbours."""
    tap = draw_into(ly, TAP)
    top = ly.create_cell("rk_abutment")
    H = nm(R.ROW_H)
    orders = [(False, False, cells), (True, False, cells[::-1]), (False, True, cells), (True, True, cells[::-1])]
    for r, (flip, mirror, seq) in enumerate(orders):
        runs, cur, w = [], [], 0
        for c in seq:
            cw = draw.cell_width(c)
            if cur and w + cw > nm(R.TAP_PITCH) - 2 * draw.cell_width(tap):
                runs.append(cur)
                cur, w = [], 0
            cur.append(c)
            w += cw
        runs.append(cur)
        placed = [tap]
        for run in runs:
            placed += run + [tap]
        draw.place_row(top, placed, r * H, flip, mirror)
    return top


SHEET_GAP = 30.0   # um between two contexts on the sheet: beyond every DRC rule's reach (LU.a/b: 20 um)
SHEET = "rk_sheet"
SUBSTRATE_NET = "VSS"   # the rail every tap ties to the substrate


def sheet_net(ctx: str, label: str) -> str:
    """The sheet's top-level name of the net labelled `label` in context `ctx`:
    `<ctx>.<label>`, one net per context, except VSS.  The kit's LVS deck makes the
    substrate one net (sub!) across the whole sheet, and every context ties VSS to it
    through its taps, so every context's VSS is one net, VSS, at the top.  The layout's
    labels (sheet) and the schematic's top (rukeep.lvs.sheet_netlist) both use this."""
    return label if label == SUBSTRATE_NET else f"{ctx}.{label}"


def sheet(ly: kdb.Layout, contexts: list) -> tuple:
    """Every cell's context (tap | cell | tap, or its probe context) in one column,
    SHEET_GAP apart, so that one kit DRC run and one kit LVS run sign off every cell
    between taps: each deck's fixed start-up (DRC about 15 s a run; LVS most of what
    a run of one context costs) is paid once, not once a cell.  For LVS (deep mode:
    the deck compares circuit by circuit), each context is flattened in place into
    one circuit, since a tapless cell alone has floating wells (only the taps beside
    it tie them), and each of the context's labels is repeated at the top, named by
    sheet_net: KLayout makes a pin of a cell's net only where it reaches the parent,
    so these labels give each context the pins it has when it is the top cell of a
    run alone, and name the top nets the schematic's top (rukeep.lvs.sheet_netlist)
    names.  Flattening changes nothing for the flat DRC run.
    Returns (top cell, {cell name: its context's box on the sheet, in dbu})."""
    top = ly.create_cell(SHEET)
    txt = ly.find_layer(*R.LAYERS["Metal1.text"])
    y, boxes = 0, {}
    for name, ctx in contexts:
        ctx.flatten(-1, False)
        at = kdb.Trans(kdb.Vector(0, y))
        top.insert(kdb.CellInstArray(ctx.cell_index(), at))
        for sh in ctx.shapes(txt).each(kdb.Shapes.STexts):
            top.shapes(txt).insert(kdb.Text(sheet_net(ctx.name, sh.text_string), at * sh.text_trans))
        boxes[name] = ctx.bbox().moved(kdb.Vector(0, y))
        y += ctx.bbox().height() + nm(SHEET_GAP)
    return top, boxes


def write_gds(ly: kdb.Layout, path: Path, cells=None):
    """Deterministic GDS (no time stamps), written atomically."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    if cells is not None:
        opt.clear_cells()
        for c in cells:
            opt.add_cell(c.cell_index())
    tmp = path.with_suffix(".tmp.gds")
    ly.write(str(tmp), opt)
    tmp.replace(path)


def rail_faults(cell: kdb.Cell) -> list:
    """Both rails must be unbroken Metal1 across the whole cell width (LVS cannot
    see a cut rail where NWell or substrate bridges it)."""
    ly = cell.layout()
    m1 = kdb.Region(cell.begin_shapes_rec(ly.find_layer(*R.LAYERS["Metal1"]))).merged()
    w, H, rw = draw.cell_width(cell), nm(R.ROW_H), nm(R.RAIL_W) // 2
    faults = []
    for net, band in (("VSS", kdb.Box(0, -rw, w, rw)), ("VDD", kdb.Box(0, H - rw, w, H + rw))):
        gap = kdb.Region(band) - m1
        if not gap.is_empty():
            b = gap.bbox()
            faults.append(f"{cell.name}: {net} rail not continuous at x {b.left / 1000:.3f}..{b.right / 1000:.3f} um")
    return faults
