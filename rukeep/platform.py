"""The rukeep OpenROAD-flow-scripts platform, made at build time.

Copies the technology part of the installed ihp-sg13g2 platform (tech LEF,
KLayout tech and layer map, RC and routing set-up, DRC decks) out of $FLOW_HOME
into build/block/platform, then lays our own settings over it from
block/platform/ (config.mk, pdn.tcl, tapcell.tcl, latch and clock-gate maps),
with the row-template numbers filled in from rukeep.row.  The kit's cell
libraries (LEF, Liberty, GDS, CDL, Verilog) are not copied: the platform points
at views/ and build/rukeep_cells.gds.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from . import row as R
from .library import BUILD, ROOT

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
OURS = ROOT / "block" / "platform"
TECH_PARTS = ["lef/sg13g2_tech.lef", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "setRC.tcl",
              "fastroute.tcl", "make_tracks.tcl", "rcx_patterns.rules", "IHP_rcx_patterns.rules", "drc"]


class PlatformError(Exception):
    pass


def _numbers() -> dict:
    return {"@RAIL_W@": f"{R.RAIL_W:g}", "@ROW_PITCH@": f"{2 * R.ROW_H:g}", "@TAP_PITCH@": f"{R.TAP_PITCH:g}"}


def make(out: Path = BUILD / "block" / "platform") -> Path:
    out = Path(out)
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
    subst = _numbers()
    for f in sorted(OURS.iterdir()):
        t = f.read_text()
        for k, v in subst.items():
            t = t.replace(k, v)
        if "@" in t and any(k in t for k in subst):
            raise PlatformError(f"platform: {f.name} has an unfilled placeholder")
        (out / f.name).write_text(t)
    return out
