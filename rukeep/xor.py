"""No kit cell in rukeep: XOR every rukeep cell against every sg13g2_stdcell cell
of the same size on Activ, GatPoly and Metal1, in all four orientations.  A pair
whose XOR is empty on all three layers is a copy and fails the check."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import kit

KIT_GDS = kit.STDCELL_GDS
LAYERS = ((1, 0), (5, 0), (8, 0))          # Activ, GatPoly, Metal1
BOUNDARY = (189, 4)
ORIENTS = (kdb.Trans.R0, kdb.Trans.M0, kdb.Trans.M90, kdb.Trans.R180)


def _size(ly, cell):
    li = ly.find_layer(*BOUNDARY)
    b = cell.bbox_per_layer(li) if li is not None else kdb.Box()
    return (b.width(), b.height()) if not b.empty() else None, b


def _regions(ly, cell, box, orient):
    """Layer regions of a cell, flattened, moved so its boundary sits at the origin in orientation `orient`."""
    t = kdb.Trans(orient, kdb.Vector(0, 0))
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        r = r.moved(-box.left, -box.bottom).transformed(t)
        tb = box.moved(-box.left, -box.bottom).transformed(t)
        out.append(r.moved(-tb.left, -tb.bottom).merged())
    return out


def equal_cells(ours: Path, kit: Path = KIT_GDS, only=None) -> list:
    """[(rukeep cell, kit cell)] pairs that are equal on Activ, GatPoly and Metal1."""
    a = kdb.Layout(); a.read(str(ours))
    k = kdb.Layout(); k.read(str(kit))
    kit_by_size = {}
    for c in k.each_cell():
        s, box = _size(k, c)
        if s:
            kit_by_size.setdefault(s, []).append((c, _regions(k, c, box, kdb.Trans.R0)))
    hits = []
    for c in a.each_cell():
        if only is not None and c.name not in only:
            continue
        s, box = _size(a, c)
        if not s or s not in kit_by_size:
            continue
        for o in ORIENTS:
            mine = _regions(a, c, box, o)
            for kc, theirs in kit_by_size[s]:
                if all((x ^ y).is_empty() for x, y in zip(mine, theirs)):
                    hits.append((c.name, kc.name))
    return sorted(set(hits))


def same_size_pairs(ours: Path, kit: Path = KIT_GDS, only=None) -> int:
    a = kdb.Layout(); a.read(str(ours))
    k = kdb.Layout(); k.read(str(kit))
    sizes = {}
    for c in k.each_cell():
        s, _ = _size(k, c)
        if s:
            sizes[s] = sizes.get(s, 0) + 1
    n = 0
    for c in a.each_cell():
        if only is not None and c.name not in only:
            continue
        s, _ = _size(a, c)
        n += sizes.get(s, 0) if s else 0
    return n
