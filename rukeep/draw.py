"""Draw rukeep cells on the row template with klayout.db.

A logic cell is described left to right as a list of columns shared by the N
and P diffusion (see `D`, `G`, `BREAK`), plus wiring in the gap between the
diffusions: Metal1 wires on the gap levels (`Wire`), Metal1 paths with jogs
(`M1`), poly bars joining gates (`PolyBar`, also the halves of split gates) and,
for the few nets a cell cannot cross in Metal1, Metal2 over Via1 (`M2Path`).
Gates may be split (N and P halves of different nets), one-sided, or longer
than row.L_GATE (`G.l`).  `draw_cell` turns that into geometry on the row
template (rukeep.row): diffusion, gates, contacts, Metal1 strips, rails, wells
and implants, pins and labels.  It refuses a description whose Metal1 or Metal2
of two nets touch, or whose net falls apart; DRC and LVS check the rest.  Tap and
fill cells have their own functions.  Every coordinate comes from rukeep.row.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import row as R
from .row import nm

RAILS = ("VDD", "VSS")


class LayoutError(Exception):
    """A cell description that cannot be drawn; the message names cell and cause."""


@dataclass
class D:
    """Diffusion column. n/p: net contacted on the N/P side; '~' = diffusion without contact;
    '' = no diffusion on that side (N-only or P-only stretches; see G.p).
    join=False keeps the N and P strips of one net apart (they meet elsewhere, e.g. through a gate's poly)."""
    n: str
    p: str
    join: bool = True


@dataclass
class G:
    """Gate column.  pc: gap level of its poly contact, a tuple of levels (several contacts on
    one poly), or None.  pad: (y_lo, y_hi) in um to stretch the contact's Metal1 pad into a longer pin
    (with several contacts, one pad over all of them), or {level: (y_lo, y_hi)} to stretch each pad apart.
    By default one poly serves N and P (net).  With p set the column is split: `net` gates the N
    diffusion only and `p` the P diffusion only, each poly with its own contact (ppc, ppad); an
    empty name leaves that side without a gate, so G("A", "g0", p="") is an N-only gate and
    G("", p="B", ppc="g1") a P-only one.  Where a side has no gate its diffusion runs on.
    l: gate length in um (both halves); longer than row.L_GATE for low-leakage keepers."""
    net: str
    pc: str | tuple | None = None
    pad: tuple | None = None
    p: str | None = None
    ppc: str | tuple | None = None
    ppad: tuple | None = None
    l: float = R.L_GATE

    def parts(self):
        """[(side, net, levels, pad)] with side 'np', 'n' or 'p'."""
        lv = lambda v: () if v is None else ((v,) if isinstance(v, str) else tuple(v))
        if self.p is None:
            return [("np", self.net, lv(self.pc), self.pad)]
        out = []
        if self.net:
            out.append(("n", self.net, lv(self.pc), self.pad))
        if self.p:
            out.append(("p", self.p, lv(self.ppc), self.ppad))
        return out


BREAK = "break"   # diffusion ends; both sides restart after Act.b


@dataclass
class Wire:
    """Horizontal Metal1 on a gap level between the centres of columns a and b (inclusive)."""
    net: str
    level: str
    a: int
    b: int


@dataclass
class PolyBar:
    """Horizontal poly on a gap level joining gate columns a..b (only diffusion columns
    between).  net: needed where an end is a split column: the bar joins the half of that
    net, which reaches into the gap as far as the bar."""
    level: str
    a: int
    b: int
    net: str | None = None


@dataclass
class M2Path:
    """Metal2 of `net` through (column, track) points, Manhattan: a track is a name in
    row.M2_TRACKS.  A Via1 at both ends lands on Metal1 of the net (a gate's pin pad, or a
    full diffusion strip) that must cover it: pads down over the N side for the m2n tracks,
    up over the P side for m2p, over g1..g2 for m2g.  For the few nets a cell cannot cross
    in Metal1; rukeep.lef declares the Metal2 as OBS."""
    net: str
    pts: list


@dataclass
class M1:
    """Metal1 path of `net` through points (column, level), Manhattan, M1_WIRE wide, square ends.
    column: an index into the columns, or (index, dx in um); level: a gap level name, or "n" / "p"
    for the middle of that column's N / P contacts.  For jogs and wires that Wire cannot draw."""
    net: str
    pts: list


@dataclass
class CellSpec:
    name: str
    ports: list                       # port order as in the schematic
    cols: list
    wn: float = 0.60
    wp: float = 0.90
    wires: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    sites: int | None = None          # force a width; default: smallest that fits
    paths: list = field(default_factory=list)    # M1 paths
    metal2: list = field(default_factory=list)   # M2Path elements


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = R.DBU
    for name, (l, d) in R.LAYERS.items():
        ly.layer(kdb.LayerInfo(l, d, name))
    return ly


def _li(ly, name):
    l, d = R.LAYERS[name]
    return ly.find_layer(l, d)


def _box(x0, y0, x1, y1) -> kdb.Box:
    return kdb.Box(nm(x0) if isinstance(x0, float) else x0, nm(y0) if isinstance(y0, float) else y0,
                   nm(x1) if isinstance(x1, float) else x1, nm(y1) if isinstance(y1, float) else y1)


class _Canvas:
    """Shapes of one cell in dbu, Metal1 kept per net for pins."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        self.m1 = {}            # net -> kdb.Region
        self.m2 = {}            # net -> kdb.Region (M2Path)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(_li(self.ly, layer)).insert(kdb.Box(x0, y0, x1, y1))

    def metal(self, net, x0, y0, x1, y1):
        self.m1.setdefault(net, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))

    def finish(self, ports, poly_joined=()):
        m1 = _li(self.ly, "Metal1")
        pin = _li(self.ly, "Metal1.pin")
        txt = _li(self.ly, "Metal1.text")
        for net in sorted(self.m1):
            reg = self.m1[net].merged()
            self.cell.shapes(m1).insert(reg)
            if net in ports:
                self.cell.shapes(pin).insert(reg)
                # a label on every piece (pieces joined through poly or Metal2 are one pin), at its
                # centre, else at the centre of its largest convex part (a corner guess may miss)
                for piece in reg.each():
                    c = piece.bbox().center()
                    if not piece.inside(c):
                        part = max(piece.decompose_convex(), key=lambda p: p.area())
                        c = part.bbox().center()
                    self.cell.shapes(txt).insert(kdb.Text(net, kdb.Trans(c)))
        m2 = _li(self.ly, "Metal2")
        for net in sorted(self.m2):
            self.cell.shapes(m2).insert(self.m2[net].merged())
        for i, a in enumerate(sorted(self.m2)):
            for b in sorted(self.m2)[i + 1:]:
                if not self.m2[a].merged().interacting(self.m2[b].merged()).is_empty():
                    raise LayoutError(f"{self.cell.name}: Metal2 of nets {a} and {b} touch")
        # Metal1 of two nets touching is a short the description made
        nets = sorted(self.m1)
        for i, a in enumerate(nets):
            ra = self.m1[a].merged()
            for b in nets[i + 1:]:
                if not ra.interacting(self.m1[b].merged()).is_empty():
                    raise LayoutError(f"{self.cell.name}: Metal1 of nets {a} and {b} touch")
        # two separate pieces of one net in a cell are a drawing fault
        for net, reg in self.m1.items():
            pieces = reg.merged().count()
            if pieces != 1 and net not in poly_joined:
                raise LayoutError(f"{self.cell.name}: Metal1 of net {net} is in {pieces} pieces")


def frame(cv: _Canvas, width: int, psd_row=True):
    """Boundary, rails, NWell, row pSD, ThickGateOx and DigiBnd of a cell `width` dbu wide."""
    H = nm(R.ROW_H)
    rw = nm(R.RAIL_W) // 2
    cv.rect("prBoundary", 0, 0, width, H)
    cv.metal("VSS", 0, -rw, width, rw)
    cv.metal("VDD", 0, H - rw, width, H + rw)
    cv.rect("NWell", -nm(R.NWELL_OVER_X), nm(R.Y_WELL), width + nm(R.NWELL_OVER_X), H)
    if psd_row:
        cv.rect("pSD", -nm(R.PSD_OVER_X), nm(R.Y_WELL), width + nm(R.PSD_OVER_X), H + nm(R.PSD_OVER_TOP))
    o = nm(R.TGO_OVER)
    cv.rect("ThickGateOx", -o, -o, width + o, H + o)
    cv.rect("DigiBnd", 0, 0, width, H)


def _contacts(lo: int, hi: int):
    """Centres of as many contacts as fit between lo and hi (contact edges), centred."""
    c, s = nm(R.CONT), nm(R.CONT_SPACE)
    n = (hi - lo + s) // (c + s)
    if n < 1:
        return []
    used = n * c + (n - 1) * s
    y0 = lo + (hi - lo - used) // 2
    y0 -= y0 % 5
    return [y0 + i * (c + s) + c // 2 for i in range(n)]


def draw_cell(ly: kdb.Layout, spec: CellSpec) -> kdb.Cell:
    """Draw a logic cell from its column description."""
    try:
        return _draw_cell(ly, spec)
    except LayoutError:
        raise
    except Exception as e:  # a generator bug must still name the cell
        raise LayoutError(f"{spec.name}: generator failed: {type(e).__name__}: {e}") from e


def _draw_cell(ly, spec: CellSpec):
    name = spec.name
    if not (0.30 <= spec.wn <= R.WN_MAX and 0.30 <= spec.wp <= R.WP_MAX):
        raise LayoutError(f"{name}: widths wn={spec.wn} wp={spec.wp} outside 0.30..{R.WN_MAX}/{R.WP_MAX}")
    cols = spec.cols
    if not cols or not isinstance(cols[0], D) or not isinstance(cols[-1], D):
        raise LayoutError(f"{name}: columns must start and end with a diffusion column D")

    half_c = nm(R.CONT) // 2
    for i, c in enumerate(cols):
        if isinstance(c, G) and not (R.L_GATE <= c.l <= 10.0):
            raise LayoutError(f"{name}: column {i}: gate length {c.l} outside {R.L_GATE}..10 um")
    c2g = lambda g: half_c + nm(R.CONT_GATE) + nm(g.l) // 2   # contact centre to gate centre
    u2g = lambda g: nm(R.GATE_SPACE) // 2 + nm(g.l) // 2      # uncontacted diffusion centre to gate centre
    edge2c = nm(R.ACT_ENC_CONT) + half_c               # Activ edge to contact centre

    def contacted(c):
        return isinstance(c, D) and (c.n not in ("~", "") or c.p not in ("~", ""))

    # x positions (centre of each column); activ segments per break
    xs, segs, seg_cols = [], [], [[]]
    x = nm(R.ACT_EDGE)
    seg_start = x
    prev = None
    for i, c in enumerate(cols):
        if c == BREAK:
            if not isinstance(prev, D):
                raise LayoutError(f"{name}: column {i}: a break must follow a diffusion column")
            segs.append((seg_start, xs[-1] + edge2c))
            seg_cols.append([])
            xs.append(None)
            prev = c
            continue
        if prev is None:
            x += edge2c
        elif prev == BREAK:
            x = segs[-1][1] + nm(0.21)                   # Act.b
            seg_start = x
            x += edge2c
            if not isinstance(c, D):
                raise LayoutError(f"{name}: column {i}: a break must be followed by a diffusion column")
        else:
            if isinstance(c, D) == isinstance(prev, D):
                raise LayoutError(f"{name}: column {i}: diffusion and gate columns must alternate")
            d, g = (c, prev) if isinstance(c, D) else (prev, c)
            x += c2g(g) if contacted(d) else u2g(g)
        xs.append(x)
        seg_cols[-1].append(i)
        prev = c
    segs.append((seg_start, xs[-1] + edge2c))
    act_right = segs[-1][1]
    need = act_right + nm(R.ACT_EDGE)
    site = nm(R.SITE_W)
    sites = spec.sites or math.ceil(need / site)
    width = sites * site
    if width < need:
        raise LayoutError(f"{name}: needs {need / 1000:.3f} um but was given {sites} sites")
    shift = (width - need) // 2
    shift -= shift % 5
    xs = [None if v is None else v + shift for v in xs]
    segs = [(a + shift, b + shift) for a, b in segs]

    cell = ly.create_cell(name)
    cv = _Canvas(ly, cell)
    frame(cv, width)

    yn0, yn1 = nm(R.Y_N0), nm(R.Y_N0 + spec.wn)
    yp1, yp0 = nm(R.Y_P1), nm(R.Y_P1 - spec.wp)
    # per segment and side, diffusion spans the D columns that have that side ('' = none)
    span = {}          # (side, column) -> True where that side has diffusion
    for cis in seg_cols:
        for side in ("n", "p"):
            present = [i for i in cis if isinstance(cols[i], D) and getattr(cols[i], side) != ""]
            if not present:
                continue
            lo, hi = present[0], present[-1]
            gaps = [i for i in cis if lo < i < hi and isinstance(cols[i], D) and i not in present]
            if gaps:
                raise LayoutError(f"{name}: column {gaps[0]}: no {side.upper()} diffusion inside a {side.upper()} stretch")
            for i in cis:
                if lo <= i <= hi:
                    span[(side, i)] = True
            y0, y1 = (yn0, yn1) if side == "n" else (yp0, yp1)
            cv.rect("Activ", xs[lo] - edge2c, y0, xs[hi] + edge2c, y1)
    # pSD over the P diffusion is the row pSD (frame); N diffusion stays outside pSD.

    lv = {k: nm(v) for k, v in R.GAP_LEVELS.items()}
    has_n = any(s == "n" for s, _ in span)
    has_p = any(s == "p" for s, _ in span)
    if (not has_n or spec.wn <= R.NARROW_WN) and (not has_p or spec.wp <= R.NARROW_WP):
        lv.update({k: nm(v) for k, v in R.GAP_LEVELS_NARROW.items()})
    elif not has_p or spec.wp <= R.G2_WP_MAX:
        lv["g2"] = nm(R.GAP_LEVELS_NARROW["g2"])
    C = nm(R.CONT)
    enc = nm(R.M1_ENDCAP)
    hs = nm(R.M1_STRIP) // 2
    n_cont = _contacts(max(yn0 + nm(R.ACT_ENC_CONT), nm(R.Y_M1_MIN) + enc), yn1 - nm(R.ACT_ENC_CONT))
    p_cont = _contacts(yp0 + nm(R.ACT_ENC_CONT), min(yp1 - nm(R.ACT_ENC_CONT), nm(R.Y_M1_MAX) - enc))
    if not n_cont or not p_cont:
        raise LayoutError(f"{name}: diffusion too narrow for a contact")
    H = nm(R.ROW_H)

    strips = {}   # (col, side) -> (net, y0, y1)
    for i, c in enumerate(cols):
        if not isinstance(c, D):
            continue
        x = xs[i]
        for side, net, cy in (("n", c.n, n_cont), ("p", c.p, p_cont)):
            if net in ("~", ""):
                continue
            for y in cy:
                cv.rect("Cont", x - half_c, y - half_c, x + half_c, y + half_c)
            y0, y1 = cy[0] - half_c - enc, cy[-1] + half_c + enc
            if net == "VSS":
                if side != "n":
                    raise LayoutError(f"{name}: column {i}: VSS on the P side")
                y0 = 0
            if net == "VDD":
                if side != "p":
                    raise LayoutError(f"{name}: column {i}: VDD on the N side")
                y1 = H
            strips[(i, side)] = (net, y0, y1)
        if c.join and c.n == c.p and c.n not in RAILS and c.n not in ("~", ""):
            strips[(i, "n")] = (c.n, strips[(i, "n")][1], strips[(i, "p")][2])
            del strips[(i, "p")]
    for (i, side), (net, y0, y1) in strips.items():
        cv.metal(net, xs[i] - hs, y0, xs[i] + hs, y1)

    # gates: one poly per part (common, N-only or P-only); poly contacts on gap levels
    ext = nm(R.ENDCAP)
    pe = nm(0.07)                      # poly enclosure of a contact / poly bar beyond its level
    bar_ends = {}
    for b in spec.bars:
        if b.level not in lv:
            raise LayoutError(f"{name}: poly bar {b.a}..{b.b}: unknown gap level {b.level}")
        for i in (b.a, b.b):
            g = cols[i] if 0 <= i < len(cols) else None
            if not isinstance(g, G):
                raise LayoutError(f"{name}: poly bar {b.a}..{b.b} must end on gate columns")
            if len(g.parts()) != 1:
                if b.net is None or b.net not in (g.net, g.p):
                    raise LayoutError(f"{name}: poly bar {b.a}..{b.b}: column {i} is split; the bar must name one of its nets")
                bar_ends.setdefault((i, b.net), []).append(lv[b.level])
            else:
                bar_ends.setdefault((i, None), []).append(lv[b.level])
    poly_joined = set()
    for i, c in enumerate(cols):
        if not isinstance(c, G):
            continue
        x = xs[i]
        L = nm(c.l)
        ranges = []
        for side, net, levels, pad in c.parts():
            for sd in side:
                if not span.get((sd, i)):
                    raise LayoutError(f"{name}: column {i}: gate {net} has no {sd.upper()} diffusion under it")
            for l in levels:
                if l not in lv:
                    raise LayoutError(f"{name}: column {i}: unknown gap level {l}"
                                      + (" (narrow levels need narrow diffusions)" if l in R.GAP_LEVELS_NARROW else ""))
            ys = [lv[l] for l in levels] + bar_ends.get((i, None), []) + bar_ends.get((i, net), [])
            if side == "np":
                lo, hi = yn0 - ext, yp1 + ext
            elif side == "n":
                lo, hi = yn0 - ext, max([yn1 + ext] + [y + C + pe for y in ys])
            else:
                lo, hi = min([yp0 - ext] + [y - pe for y in ys]), yp1 + ext
            ranges.append((lo, hi))
            cv.rect("GatPoly", x - L // 2, lo, x + L // 2, hi)
            if pad and not levels:
                raise LayoutError(f"{name}: column {i}: a pad needs a poly contact")
            for l in levels:
                y = lv[l]
                cv.rect("Cont", x - half_c, y, x + half_c, y + C)
                cv.metal(net, x - hs, y - enc, x + hs, y + C + enc)
            if isinstance(pad, dict):          # one stretch per contact: {level: (y_lo, y_hi)}
                for l, (y0, y1) in pad.items():
                    if l not in levels:
                        raise LayoutError(f"{name}: column {i}: pad for {l}, which has no contact")
                    cv.metal(net, x - hs, min(lv[l] - enc, nm(y0)), x + hs, max(lv[l] + C + enc, nm(y1)))
                if len(levels) > 1:
                    poly_joined.add(net)
            elif pad:
                ly_ = [lv[l] for l in levels]
                cv.metal(net, x - hs, min(min(ly_) - enc, nm(pad[0])), x + hs, max(max(ly_) + C + enc, nm(pad[1])))
            elif len(levels) > 1:
                poly_joined.add(net)
        if len(ranges) == 2 and ranges[1][0] - ranges[0][1] < nm(R.GATE_SPACE):
            raise LayoutError(f"{name}: column {i}: N and P gate polys {(ranges[1][0] - ranges[0][1]) / 1000:.3f} um apart")

    for b in spec.bars:
        y = lv[b.level]
        cv.rect("GatPoly", xs[b.a] - nm(cols[b.a].l) // 2, y - pe, xs[b.b] + nm(cols[b.b].l) // 2, y + C + pe)

    def path_x(pl, what):
        i, dx = (pl, 0.0) if isinstance(pl, int) else pl
        if not (0 <= i < len(cols)) or xs[i] is None:
            raise LayoutError(f"{name}: {what}: no column {i}")
        return xs[i] + nm(dx)

    def path_y(level, i, what):
        """Centre line of a path point: a gap level's contact centre, or a side's contacts."""
        if level in ("n", "p"):
            cy = n_cont if level == "n" else p_cont
            return (cy[0] + cy[-1]) // 2
        if level not in lv:
            raise LayoutError(f"{name}: {what}: unknown gap level {level}")
        return lv[level] + C // 2

    hw = nm(R.M1_WIRE) // 2
    for k, pth in enumerate(spec.paths):
        what = f"path {k} ({pth.net})"
        pts = [(path_x(pl, what), path_y(lvl, pl if isinstance(pl, int) else pl[0], what)) for pl, lvl in pth.pts]
        if len(pts) < 2:
            raise LayoutError(f"{name}: {what}: needs two points")
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"{name}: {what}: segment ({xa / 1000}, {ya / 1000})-({xb / 1000}, {yb / 1000}) is not horizontal or vertical")
            cv.metal(pth.net, min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)

    for w in spec.wires:
        if w.level not in lv:
            raise LayoutError(f"{name}: wire {w.net}: unknown gap level {w.level}")
        y = lv[w.level]
        xa, xb = xs[w.a], xs[w.b]
        cv.metal(w.net, min(xa, xb) - hs, y, max(xa, xb) + hs, y + C)
        # a stub from the nearest diffusion strip of the same net to the wire
        for i in {w.a, w.b}:
            near = [st for side in ("n", "p") if (st := strips.get((i, side))) and st[0] == w.net]
            if near:
                _, y0, y1 = min(near, key=lambda st: max(0, st[1] - (y + C), y - st[2]))
                cv.metal(w.net, xs[i] - hs, min(y0, y), xs[i] + hs, max(y1, y + C))

    v, ve = nm(R.VIA1), nm(R.M2_ENDCAP)
    w2 = nm(R.M2_WIRE) // 2
    for j in spec.metal2:
        pts = []
        for pl, track in j.pts:
            if track not in R.M2_TRACKS:
                raise LayoutError(f"{name}: Metal2 of {j.net}: unknown track {track}")
            pts.append((path_x(pl, f"Metal2 of {j.net}"), nm(R.M2_TRACKS[track])))
        for k in (0, len(pts) - 1):
            i = j.pts[k][0] if isinstance(j.pts[k][0], int) else j.pts[k][0][0]
            col = cols[i]
            if not ((isinstance(col, G) and j.net in (col.net, col.p)) or (isinstance(col, D) and j.net == col.n == col.p)):
                raise LayoutError(f"{name}: Metal2 of {j.net}: column {i} is not a gate or full strip of {j.net}")
            x, y = pts[k]
            via = kdb.Box(x - v // 2, y - v // 2, x + v // 2, y + v // 2)
            need = via.enlarged(nm(0.01), ve)       # V1.c all round, endcap above and below
            if not (kdb.Region(need) - cv.m1.get(j.net, kdb.Region()).merged()).is_empty():
                raise LayoutError(f"{name}: Metal2 of {j.net}: no Metal1 of {j.net} under its Via1 at column {i}")
            cv.rect("Via1", via.left, via.bottom, via.right, via.top)
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"{name}: Metal2 of {j.net}: a segment is not horizontal or vertical")
            ext = v // 2 + ve                        # Vn.c endcap beyond the vias at the ends
            cv.m2.setdefault(j.net, kdb.Region()).insert(
                kdb.Box(min(xa, xb) - ext, min(ya, yb) - (ext if ya != yb else w2),
                        max(xa, xb) + ext, max(ya, yb) + (ext if ya != yb else w2)))
        poly_joined.add(j.net)

    cv.finish(spec.ports, poly_joined)
    return cell


TAP_W = 0.60   # tie height: its pSD stays pSD.b (0.31) clear of the row pSD of a neighbour


def draw_tap(ly, name: str, sites: int = 2) -> kdb.Cell:
    """Tap: a substrate tie (P+ in pSD) to VSS and an NWell tie (N+ in NWell) to VDD.
    No row pSD over the P side so that the NWell tie stays N+."""
    cell = ly.create_cell(name)
    cv = _Canvas(ly, cell)
    width = sites * nm(R.SITE_W)
    frame(cv, width, psd_row=False)
    x0, x1 = nm(0.25), width - nm(0.25)
    enc = nm(R.M1_ENDCAP)
    hc = nm(R.CONT) // 2
    hs = nm(R.M1_STRIP) // 2
    xc = width // 2
    # substrate tie
    a0, a1 = nm(R.Y_N0), nm(R.Y_N0 + TAP_W)
    cv.rect("Activ", x0, a0, x1, a1)
    # pSD: 0.16 in from every side: pSD.b (0.31) to the pSD of a tap beside it or across the
    # VSS rail, pSD.d (0.18) to a neighbour's N+, pSD.j1 (0.40) to an N gate across the rail
    cv.rect("pSD", nm(0.16), nm(0.16), width - nm(0.16), a1 + nm(0.18))
    ys = _contacts(a0 + nm(R.ACT_ENC_CONT), a1 - nm(R.ACT_ENC_CONT))
    for y in ys:
        cv.rect("Cont", xc - hc, y - hc, xc + hc, y + hc)
    cv.metal("VSS", xc - hs, 0, xc + hs, ys[-1] + hc + enc)
    # NWell tie
    b0, b1 = nm(R.Y_P1 - TAP_W), nm(R.Y_P1)
    cv.rect("Activ", x0, b0, x1, b1)
    ys = _contacts(b0 + nm(R.ACT_ENC_CONT), b1 - nm(R.ACT_ENC_CONT))
    for y in ys:
        cv.rect("Cont", xc - hc, y - hc, xc + hc, y + hc)
    cv.metal("VDD", xc - hs, ys[0] - hc - enc, xc + hs, nm(R.ROW_H))
    cv.finish(RAILS)
    return cell


def draw_fill(ly, name: str, sites: int) -> kdb.Cell:
    cell = ly.create_cell(name)
    cv = _Canvas(ly, cell)
    frame(cv, sites * nm(R.SITE_W))
    cv.finish(RAILS)
    return cell


def cell_width(cell: kdb.Cell) -> int:
    """Width in dbu from the prBoundary."""
    li = _li(cell.layout(), "prBoundary")
    return cell.bbox_per_layer(li).width()


def place_row(top: kdb.Cell, cells, y: int, flip: bool, mirror: bool, x: int = 0) -> int:
    """Place cells side by side from x; row at y (flipped rows share the upper rail). Returns end x."""
    H = nm(R.ROW_H)
    for c in cells:
        w = cell_width(c)
        if flip and mirror:
            t = kdb.Trans(kdb.Trans.R180, kdb.Vector(x + w, y + H))
        elif flip:
            t = kdb.Trans(kdb.Trans.M0, kdb.Vector(x, y + H))
        elif mirror:
            t = kdb.Trans(kdb.Trans.M90, kdb.Vector(x + w, y))
        else:
            t = kdb.Trans(kdb.Vector(x, y))
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        x += w
    return x
