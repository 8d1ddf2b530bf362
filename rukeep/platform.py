"""The rukeep OpenROAD-flow-scripts platform, made at build time:  python -m rukeep.platform

Copies the technology part of the installed ihp-sg13g2 platform (tech LEF,
KLayout tech and layer map, RC and routing set-up, DRC decks) out of $FLOW_HOME
into build/block/platform, then lays our own settings over it from
block/platform/ (config.mk, pdn.tcl, tapcell.tcl, make_tracks.tcl and, once the
library has the cells, cells_latch.v / cells_clkgate.v), with the @NAME@
placeholders filled in: row-template numbers from rukeep.row, the absolute
paths of the views folder and of the cells' GDS (build/rukeep_cells.gds), the
fill cells and the dont-use list.  The kit's cell libraries (LEF, Liberty, GDS,
CDL, Verilog) are not copied: the platform points at the views folder.
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from pathlib import Path

from . import row as R
from .corners import SIGNOFF
from .library import BUILD, ROOT, cell_info, cell_names

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
OURS = ROOT / "block" / "platform"
VIEWS = ROOT / "views"
CELLS_GDS = BUILD / "rukeep_cells.gds"
OUT = BUILD / "block" / "platform"
TECH_PARTS = ["lef/sg13g2_tech.lef", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "setRC.tcl",
              "fastroute.tcl", "rcx_patterns.rules", "IHP_rcx_patterns.rules", "drc"]
# cells that only the design instantiates (memory side, dynamic, hold): never picked by
# synthesis or inserted by the resizer.  Kind tap / fill / dynamic are added from cell.toml.
DESIGN_ONLY = ("rk_lbit", "rk_bout", "rk_sighold")
# one Liberty file per sign-off corner (rukeep.corners); the first (typ) is the flow's LIB_FILES
LIB_FILES = {name: f"{c.lib_name}.lib" for name, c in SIGNOFF.items()}
VIEW_FILES = ("rukeep.lef", *LIB_FILES.values(), "rukeep.v", "rukeep.cdl")


class PlatformError(Exception):
    pass


def liberty_cells(views: Path = VIEWS) -> list:
    f = Path(views) / next(iter(LIB_FILES.values()))
    return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", f.read_text(), re.M) if f.exists() else []


def fill_cells(names: list) -> list:
    fills = [n for n in names if cell_info(n)["kind"] == "fill"]
    return sorted(fills, key=lambda n: -int(re.sub(r"\D", "", n) or 0))


def dont_use(names: list) -> list:
    return sorted(n for n in names if n in DESIGN_ONLY or cell_info(n)["kind"] in ("tap", "fill", "dynamic"))


def tm1_offset(views: Path = VIEWS) -> float:
    """Offset of the first TopMetal1 stripe from the core's left edge.  Where a stripe
    crosses a Metal1 rail, pdngen stacks vias Metal1 -> TopMetal1 through Metal2..Metal5,
    and it does not avoid a cell's pin shapes on those layers: over a cell that routes
    above Metal1 (the adders) the stack lands on its wiring (kit DRC V2.b / M3.b / M5.e
    and REQ shorted to VSS in rk_aon).  Such cells are the ones wider than the gap
    between two taps, which tapcell.tcl fixes at the left end of a row, after one rk_tap:
    the first stripe goes 2 um (plus half its width) beyond the widest of them."""
    from . import lef as LEF
    text = (Path(views) / LEF.LEF_NAME).read_text()
    sizes = {n: m["size"][0] for n, m in LEF.parse(text).items()}
    tap = sizes.get("rk_tap", 0.0)
    wide = [w for w in sizes.values() if w > 2 * R.TAP_PITCH - 2 * tap]
    return round(tap + max(wide) + 1.1 + 2.0, 2) if wide else 13.6


# direction of the straps on each layer that pdn.tcl strapes with a pitch: TopMetal1 vertical
# (they cross the core's width), TopMetal2 horizontal (its height)
STRAP_AXIS = {"TopMetal1": 0, "TopMetal2": 1}


def pdn_min_core(platform: Path = OUT) -> tuple:
    """(w, h) um: the smallest core in which pdngen fits the straps of a made platform's
    pdn.tcl.  add_pdn_stripe -width W -pitch P -offset O puts one strap per net (VDD, VSS),
    P / 2 - W apart, so the pair is P / 2 + W wide and the core across the straps must be at
    least O + P / 2 + W (PDN-0185 otherwise: rk_aon's TopMetal1 offset, set by the adders,
    is 79.9 um, more than a 100 um core leaves)."""
    text = (Path(platform) / "pdn.tcl").read_text().replace("\\\n", " ")
    need = [0.0, 0.0]
    for line in text.splitlines():
        if not line.startswith("add_pdn_stripe") or "-pitch" not in line or "-followpins" in line:
            continue                # followpins (Metal1 rails) follow the rows
        arg = lambda k: re.search(rf"-{k}\s+\{{?([^\s}}]+)\}}?", line).group(1)
        layer = arg("layer")
        if layer not in STRAP_AXIS:
            raise PlatformError(f"platform: pdn.tcl stripes {layer} with a pitch; its direction is not known")
        w, pitch, off = (float(arg(k)) for k in ("width", "pitch", "offset"))
        i = STRAP_AXIS[layer]
        need[i] = max(need[i], off + pitch / 2 + w)
    return need[0], need[1]


def _numbers(views: Path, gds: Path) -> dict:
    lib = set(liberty_cells(views))
    names = [n for n in cell_names() if n in lib]
    return {"@TM1_OFFSET@": f"{tm1_offset(views):g}","@RAIL_W@": f"{R.RAIL_W:g}", "@ROW_PITCH@": f"{2 * R.ROW_H:g}", "@TAP_PITCH@": f"{R.TAP_PITCH:g}",
            "@TX@": f"{R.TRACK_X_PITCH:g}", "@TX_OFF@": f"{R.TRACK_X_PITCH / 2:g}",
            "@TY@": f"{R.TRACK_Y_PITCH:g}", "@TY_OFF@": f"{R.TRACK_Y_PITCH / 2:g}",
            "@SITE@": R.SITE_NAME, "@VIEWS@": str(Path(views).resolve()), "@GDS@": str(Path(gds).resolve()),
            "@FILL@": " ".join(fill_cells(names)), "@DONT_USE@": " ".join(dont_use(names)),
            "@CORNER_LIBS@": "\n".join(f"export {n.upper()}_LIB_FILES = $(RUKEEP_VIEWS)/{f}" for n, f in LIB_FILES.items()),
            "@LIB_FILES@": f"$({next(iter(LIB_FILES)).upper()}_LIB_FILES)"}


def make(out: Path = OUT, views: Path = VIEWS, gds: Path = CELLS_GDS) -> Path:
    out, views, gds = Path(out), Path(views), Path(gds)
    missing = [str(views / f) for f in VIEW_FILES if not (views / f).exists()] + ([str(gds)] if not gds.exists() else [])
    if missing:
        raise PlatformError(f"platform: missing {', '.join(missing)} (run `make` and the views step first)")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for part in TECH_PARTS:
        src = KIT_PLATFORM / part
        if not src.exists():
            raise PlatformError(f"platform: {src} is missing from the installed ihp-sg13g2 platform")
        dst = out / part
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst)
        else:
            shutil.copy2(src, dst)
    # KLayout finds the map and layer properties only by absolute path from results/
    lyt = out / "sg13g2.lyt"
    text = lyt.read_text()
    text = text.replace("<map-file>sg13g2.map</map-file>", f"<map-file>{out / 'sg13g2.map'}</map-file>")
    text = text.replace("<layer-properties_file>sg13g2.lyp</layer-properties_file>",
                        f"<layer-properties_file>{out / 'sg13g2.lyp'}</layer-properties_file>")
    if str(out / "sg13g2.map") not in text:
        raise PlatformError("platform: could not point sg13g2.lyt at the map file")
    lyt.write_text(text)
    # a copy of the cells' GDS, so that a rebuild of the library during the flow changes nothing
    shutil.copy2(gds, out / "rukeep_cells.gds")
    subst = _numbers(views, out / "rukeep_cells.gds")
    for f in sorted(OURS.iterdir()):
        t = f.read_text()
        for k, v in subst.items():
            t = t.replace(k, v)
        left = re.findall(r"@[A-Z_]+@", t)
        if left:
            raise PlatformError(f"platform: {f.name} has unfilled placeholders {sorted(set(left))}")
        (out / f.name).write_text(t)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    views = Path(argv[0]) if argv else VIEWS
    try:
        print(f"wrote {make(views=views)}")
    except PlatformError as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
