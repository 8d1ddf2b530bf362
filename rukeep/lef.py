"""views/rukeep.lef, written from the layouts:  python -m rukeep.lef [--install]

Per cell, from build/cells/<name>/<name>.gds (cell <name>):
  SIZE     = the prBoundary (189/4) box; ORIGIN 0 0 (the boundary starts at 0,0);
  PIN      = every Metal1 pin shape (8/2), named by the Metal1 text (8/25) on it;
             VDD / VSS are USE POWER / GROUND with SHAPE ABUTMENT (the rails and
             their stubs); DIRECTION from the schematic's *.PININFO;
  OBS      = every other Metal1 (8/0 minus the pin shapes), and Metal2 / Via1 if drawn;
  CLASS    = CORE, or CORE WELLTAP (tap), CORE SPACER (fill), CORE TIEHIGH /
             TIELOW (tie cells, by the constant of their [function]);
  SITE     = row.SITE_NAME (defined at the top from row.SITE_W x row.ROW_H), SYMMETRY X Y.
Polygons are cut into rectangles (horizontal trapezoid decomposition, Manhattan
layouts only).  Coordinates are in um with at most 3 decimals (the layout's 1 nm grid).

The build writes build/views/rukeep.lef; `--install` copies it to views/ (the
committed copy, which CI compares byte for byte with the regenerated one).
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb

from . import row as R
from .library import BUILD, ROOT, cell_info, cell_names

LEF_NAME = "rukeep.lef"
VIEWS = ROOT / "views"
BUILD_VIEWS = BUILD / "views"
POWER = {"VDD": "POWER", "VSS": "GROUND"}
OBS_LAYERS = (("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)))
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(Exception):
    pass


def um(v: int) -> str:
    """dbu (nm) -> um text, deterministic, no trailing zeros."""
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rects(region: kdb.Region, name: str, what: str) -> list:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            if kdb.Polygon(b) != t:
                raise LefError(f"{name}: {what} is not Manhattan near {b}")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def layout_cell(name: str, gds: Path = None):
    gds = Path(gds or BUILD / "cells" / name / f"{name}.gds")
    if not gds.exists():
        raise LefError(f"{name}: layout {gds} is missing (run the build)")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    if c is None:
        raise LefError(f"{name}: {gds} has no cell {name}")
    if ly.dbu != R.DBU:
        raise LefError(f"{name}: {gds} dbu {ly.dbu}, expected {R.DBU}")
    return ly, c


def geometry(name: str, gds: Path = None) -> dict:
    """{'size': (w, h) dbu, 'pins': {pin: [rect]}, 'pin_regions': {pin: Region}, 'obs': {layer: [rect]}}."""
    ly, c = layout_cell(name, gds)

    def region(lp):
        li = ly.find_layer(*lp)
        return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li))

    bnd = region(R.LAYERS["prBoundary"])
    if bnd.count() != 1 or not bnd.is_box():
        raise LefError(f"{name}: needs exactly one prBoundary box, has {bnd.count()} shapes")
    b = bnd.bbox()
    if (b.left, b.bottom) != (0, 0):
        raise LefError(f"{name}: prBoundary starts at {b.left},{b.bottom}, not 0,0")
    pin_layer = region(R.LAYERS["Metal1.pin"]).merged()
    texts = []
    li = ly.find_layer(*R.LAYERS["Metal1.text"])
    if li is not None:
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                texts.append((sh.text_string, sh.text.transformed(it.trans()).trans.disp))
            it.next()
    # power pins: the pin shapes on the rails (VSS centred on y = 0, VDD on y = ROW_H);
    # signal pins: by the label on the shape
    H = R.nm(R.ROW_H)
    pins, warnings = {}, []
    for poly in pin_layer.each():
        bb = poly.bbox()
        rail = "VSS" if bb.bottom < 0 < bb.top else "VDD" if bb.bottom < H < bb.top else None
        labels = sorted({t for t, p in texts if poly.inside(kdb.Point(p.x, p.y))})
        if rail:
            if labels and labels != [rail]:
                raise LefError(f"{name}: the {rail} rail pin shape carries label(s) {labels}")
            pins.setdefault(rail, kdb.Region()).insert(poly)
            continue
        if not labels:
            raise LefError(f"{name}: Metal1 pin shape at {bb} has no label")
        if len(labels) > 1:
            raise LefError(f"{name}: Metal1 pin shape at {bb} has labels {labels}")
        if labels[0] in POWER:
            raise LefError(f"{name}: {labels[0]} pin shape at {bb} is not on its rail")
        pins.setdefault(labels[0], kdb.Region()).insert(poly)
    for t, p in texts:
        if t not in pins:
            raise LefError(f"{name}: label {t} at {p} is on no Metal1 pin shape")
        if not any(poly.inside(kdb.Point(p.x, p.y)) for poly in pins[t].each()):
            if t not in POWER:
                raise LefError(f"{name}: label {t} at {p} is not on its pin shape")
            warnings.append(f"{name}: label {t} at {p.x / 1000:.3f},{p.y / 1000:.3f} um lies off its "
                            f"pin shape (the pin is taken from the rail)")
    obs = {}
    for lname, lp in OBS_LAYERS:
        r = region(lp)
        if lname == "Metal1":
            r = r - pin_layer
        rects = _rects(r, name, lname + " obstruction")
        if rects:
            obs[lname] = rects
    return {"size": (b.right, b.top), "pin_regions": pins, "warnings": warnings,
            "pins": {p: _rects(r, name, f"pin {p}") for p, r in pins.items()}, "obs": obs}


def directions(name: str) -> dict:
    from .characterise import pin_directions
    spice = BUILD / "cells" / name / f"{name}.spice"
    if not spice.exists():
        raise LefError(f"{name}: schematic netlist {spice} is missing (run the build)")
    return pin_directions(spice.read_text(), name)


def macro_class(name: str) -> str:
    info = cell_info(name)
    kind = info["kind"]
    if kind == "tap":
        return "CORE WELLTAP"
    if kind == "fill":
        return "CORE SPACER"
    if kind == "tie":
        vals = set(info["function"].values())
        if vals == {"1"}:
            return "CORE TIEHIGH"
        if vals == {"0"}:
            return "CORE TIELOW"
        raise LefError(f"{name}: tie cell function {info['function']} is neither 1 nor 0")
    return "CORE"


def macro(name: str, gds: Path = None) -> str:
    g = geometry(name, gds)
    dirs = directions(name)
    w, h = g["size"]
    if h != R.nm(R.ROW_H):
        raise LefError(f"{name}: height {um(h)} um is not the row height {R.ROW_H}")
    if w % R.nm(R.SITE_W):
        raise LefError(f"{name}: width {um(w)} um is not a whole number of {R.SITE_W} um sites")
    missing = [p for p in dirs if p not in g["pins"]]
    extra = [p for p in g["pins"] if p not in dirs]
    if missing or extra:
        raise LefError(f"{name}: layout pins differ from the schematic ports: "
                       f"missing {missing}, not ports {extra}")
    L = [f"MACRO {name}", f"  CLASS {macro_class(name)} ;", f"  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {um(w)} BY {um(h)} ;", "  SYMMETRY X Y ;", f"  SITE {R.SITE_NAME} ;"]
    for p in dirs:     # schematic port order
        L += [f"  PIN {p}", f"    DIRECTION {DIRECTION[dirs[p]] if p not in POWER else 'INOUT'} ;",
              f"    USE {POWER.get(p, 'SIGNAL')} ;"]
        if p in POWER:
            L.append("    SHAPE ABUTMENT ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in g["pins"][p]]
        L += ["    END", f"  END {p}"]
    if g["obs"]:
        L.append("  OBS")
        for lname, rects in g["obs"].items():
            L.append(f"    LAYER {lname} ;")
            L += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rects]
        L.append("  END")
    L += [f"END {name}", ""]
    return "\n".join(L)


def lef_text(names: list) -> str:
    L = ["# rukeep: 3.3 V thick-oxide standard cells for IHP SG13G2 (sg13_hv_nmos / sg13_hv_pmos only).",
         "# Written by rukeep/lef.py from the layouts; do not edit.",
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"SITE {R.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
         f"  SIZE {um(R.nm(R.SITE_W))} BY {um(R.nm(R.ROW_H))} ;", f"END {R.SITE_NAME}", ""]
    for n in names:
        L.append(macro(n))
    L += ["END LIBRARY", ""]
    return "\n".join(L)


def write_atomic(path: Path, text: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def write(names: list = None, path: Path = BUILD_VIEWS / LEF_NAME) -> Path:
    text = lef_text(names or cell_names())
    write_atomic(path, text)
    return Path(path)


# --------------------------------------------------------------------------- reading and checking
def parse(text: str) -> dict:
    """{macro: {'size': (w, h) um, 'class': str, 'pins': {pin: [(x0, y0, x1, y1) um]}}} (Metal1 rects)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
        cls = re.search(r"CLASS ([^;]+) ;", body)
        pins = {}
        for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", body, re.M | re.S):
            pins[pm.group(1)] = [tuple(float(v) for v in r) for r in
                                 re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pm.group(2))]
        out[m.group(1)] = {"size": (float(size.group(1)), float(size.group(2))) if size else None,
                           "class": cls.group(1).strip() if cls else None, "pins": pins}
    return out


def check_against_layout(lef: dict, names: list, gds_of=None) -> list:
    """Faults: a LEF pin rectangle not on the layout pin shape of the same name,
    a pin missing on either side, a SIZE that is not the layout boundary."""
    faults = []
    for n in names:
        if n not in lef:
            faults.append(f"{n}: no MACRO in the LEF")
            continue
        g = geometry(n, gds_of(n) if gds_of else None)
        w, h = g["size"]
        if lef[n]["size"] != (w / 1000, h / 1000):
            faults.append(f"{n}: LEF SIZE {lef[n]['size']} is not the layout boundary {(w / 1000, h / 1000)}")
        for p, rects in lef[n]["pins"].items():
            if p not in g["pin_regions"]:
                faults.append(f"{n}: LEF pin {p} has no layout pin shape")
                continue
            if not rects:
                faults.append(f"{n}: LEF pin {p} has no rectangle")
            lr = kdb.Region()
            for r in rects:
                lr.insert(kdb.Box(*(round(v * 1000) for v in r)))
            off = lr - g["pin_regions"][p]
            if not off.is_empty():
                faults.append(f"{n}: LEF pin {p} leaves its layout pin shape at {off.bbox()} (nm)")
        for p in g["pin_regions"]:
            if p not in lef[n]["pins"]:
                faults.append(f"{n}: layout pin {p} is not in the LEF")
    return faults


def install(src: Path = BUILD_VIEWS, dst: Path = VIEWS):
    """Copy the regenerated views (LEF, Liberty) to the committed folder."""
    dst.mkdir(exist_ok=True)
    for f in sorted(Path(src).glob("*")):
        if f.suffix in (".lef", ".lib"):
            shutil.copy(f, dst / f.name)
            print(f"installed {dst / f.name}")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--install"]:
        install()
        return 0
    p = write()
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
