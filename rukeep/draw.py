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


@dataclass
class _Plan:
    """Where a cell's parts go, in dbu: what the drawing steps of `_draw_cell` share.
    `_place` gives the columns' x and the cell width, `_diffusion_rows` the y of the
    diffusions; the diffusion step adds `span`, and `lv` (gap levels) and the contact rows
    follow from it."""
    name: str
    cols: list
    xs: list                  # centre x of each column; None at a BREAK
    width: int
    yn0: int                  # N diffusion from yn0 up to yn1
    yn1: int
    yp0: int                  # P diffusion from yp0 up to yp1
    yp1: int
    span: dict = field(default_factory=dict)   # (side, column) -> True where that side has diffusion
    lv: dict = field(default_factory=dict)     # gap level -> y of its poly contacts' lower edge
    n_cont: list = field(default_factory=list)  # y of the contact centres on N diffusion
    p_cont: list = field(default_factory=list)  # and on P diffusion

    def error(self, msg: str) -> LayoutError:
        return LayoutError(f"{self.name}: {msg}")

    def point_x(self, pl, what: str) -> int:
        """x of a path point: a column index, or (index, dx in um)."""
        i, dx = (pl, 0.0) if isinstance(pl, int) else pl
        if not (0 <= i < len(self.cols)) or self.xs[i] is None:
            raise self.error(f"{what}: no column {i}")
        return self.xs[i] + nm(dx)

    def point_y(self, level: str, what: str) -> int:
        """Centre line of a path point: a gap level's contact centre, or "n" / "p" for the
        middle of the contacts on that side."""
        if level in ("n", "p"):
            cy = self.n_cont if level == "n" else self.p_cont
            return (cy[0] + cy[-1]) // 2
        if level not in self.lv:
            raise self.error(f"{what}: unknown gap level {level}")
        return self.lv[level] + nm(R.CONT) // 2


def _draw_cell(ly, spec: CellSpec):
    """The drawing steps in order; each refuses what it cannot draw (the first refusal wins)."""
    _check_spec(spec)
    xs, width = _place(spec)
    cell = ly.create_cell(spec.name)
    cv = _Canvas(ly, cell)
    frame(cv, width)
    p = _Plan(spec.name, spec.cols, xs, width, *_diffusion_rows(spec))
    p.span = _draw_diffusion(cv, p)
    p.lv = _gap_levels(spec, p.span)
    p.n_cont, p.p_cont = _contact_rows(p)
    strips = _draw_strips(cv, p)
    poly_joined = _draw_gates(cv, p, _poly_bar_ends(p, spec.bars))
    _draw_poly_bars(cv, p, spec.bars)
    _draw_m1_paths(cv, p, spec.paths)
    _draw_wires(cv, p, spec.wires, strips)
    poly_joined |= _draw_metal2(cv, p, spec.metal2)
    cv.finish(spec.ports, poly_joined)
    return cell


def _check_spec(spec: CellSpec):
    """Device sizes the kit's hv devices allow (widths R.W_MIN..R.WN_MAX / R.WP_MAX, gate
    lengths R.L_GATE..R.L_MAX), and columns that start and end on diffusion."""
    name = spec.name
    if not (R.W_MIN <= spec.wn <= R.WN_MAX and R.W_MIN <= spec.wp <= R.WP_MAX):
        raise LayoutError(f"{name}: widths wn={spec.wn} wp={spec.wp} outside {R.W_MIN:.2f}..{R.WN_MAX}/{R.WP_MAX}")
    cols = spec.cols
    if not cols or not isinstance(cols[0], D) or not isinstance(cols[-1], D):
        raise LayoutError(f"{name}: columns must start and end with a diffusion column D")
    for i, c in enumerate(cols):
        if isinstance(c, G) and not (R.L_GATE <= c.l <= R.L_MAX):
            raise LayoutError(f"{name}: column {i}: gate length {c.l} outside {R.L_GATE}..{R.L_MAX:g} um")


def _edge_to_contact() -> int:
    """Activ edge to the centre of a contact inside it (R.ACT_ENC_CONT, Cnt.c)."""
    return nm(R.ACT_ENC_CONT) + nm(R.CONT) // 2


def _contacted(c) -> bool:
    return isinstance(c, D) and (c.n not in ("~", "") or c.p not in ("~", ""))


def _pitch(d: D, g: G) -> int:
    """Centre to centre of neighbouring diffusion and gate columns: contact to gate
    R.CONT_GATE (Cnt.f) where the diffusion is contacted, else half of R.GATE_SPACE (Gat.b1)."""
    if _contacted(d):
        return nm(R.CONT) // 2 + nm(R.CONT_GATE) + nm(g.l) // 2
    return nm(R.GATE_SPACE) // 2 + nm(g.l) // 2


def _place(spec: CellSpec) -> tuple:
    """x of every column, left to right from R.ACT_EDGE: diffusion and gate columns alternate
    at `_pitch`; after a BREAK the next diffusion starts R.ACT_SPACE (Act.b) on.  The cell is
    the fewest R.SITE_W sites that hold it with R.ACT_EDGE at the right (or spec.sites), the
    columns centred in it.  Returns (x of every column, None at a BREAK; cell width)."""
    name, cols = spec.name, spec.cols
    edge2c = _edge_to_contact()
    xs, segs = [], []                    # segs: (left, right) Activ edge of each segment
    x = nm(R.ACT_EDGE)
    seg_start = x
    prev = None
    for i, c in enumerate(cols):
        if c == BREAK:
            if not isinstance(prev, D):
                raise LayoutError(f"{name}: column {i}: a break must follow a diffusion column")
            segs.append((seg_start, xs[-1] + edge2c))
            xs.append(None)
            prev = c
            continue
        if prev is None:
            x += edge2c
        elif prev == BREAK:
            x = segs[-1][1] + nm(R.ACT_SPACE)
            seg_start = x
            x += edge2c
            if not isinstance(c, D):
                raise LayoutError(f"{name}: column {i}: a break must be followed by a diffusion column")
        else:
            if isinstance(c, D) == isinstance(prev, D):
                raise LayoutError(f"{name}: column {i}: diffusion and gate columns must alternate")
            x += _pitch(*((c, prev) if isinstance(c, D) else (prev, c)))
        xs.append(x)
        prev = c
    need = xs[-1] + edge2c + nm(R.ACT_EDGE)
    site = nm(R.SITE_W)
    sites = spec.sites or math.ceil(need / site)
    width = sites * site
    if width < need:
        raise LayoutError(f"{name}: needs {need / 1000:.3f} um but was given {sites} sites")
    shift = (width - need) // 2
    shift -= shift % 5
    return [None if v is None else v + shift for v in xs], width


def _diffusion_rows(spec: CellSpec) -> tuple:
    """(yn0, yn1, yp0, yp1): N diffusion spec.wn up from R.Y_N0, P diffusion spec.wp down from R.Y_P1."""
    return nm(R.Y_N0), nm(R.Y_N0 + spec.wn), nm(R.Y_P1 - spec.wp), nm(R.Y_P1)


def _segments(cols) -> list:
    """Column indices of each diffusion segment (the stretches between BREAKs)."""
    out = [[]]
    for i, c in enumerate(cols):
        if c == BREAK:
            out.append([])
        else:
            out[-1].append(i)
    return out


def _draw_diffusion(cv: _Canvas, p: _Plan) -> dict:
    """Activ: per segment and side one strip over the D columns that have that side
    ('' = none), each end R.ACT_ENC_CONT (Cnt.c) beyond its column's contacts.  N Activ
    stays outside pSD (N+); P Activ lies in the row pSD that `frame` draws (P+).
    Returns the span: (side, column) -> True where that side has diffusion."""
    cols, xs = p.cols, p.xs
    edge2c = _edge_to_contact()
    span = {}
    for cis in _segments(cols):
        for side in ("n", "p"):
            present = [i for i in cis if isinstance(cols[i], D) and getattr(cols[i], side) != ""]
            if not present:
                continue
            lo, hi = present[0], present[-1]
            gaps = [i for i in cis if lo < i < hi and isinstance(cols[i], D) and i not in present]
            if gaps:
                raise p.error(f"column {gaps[0]}: no {side.upper()} diffusion inside a {side.upper()} stretch")
            for i in cis:
                if lo <= i <= hi:
                    span[(side, i)] = True
            y0, y1 = (p.yn0, p.yn1) if side == "n" else (p.yp0, p.yp1)
            cv.rect("Activ", xs[lo] - edge2c, y0, xs[hi] + edge2c, y1)
    return span


def _gap_levels(spec: CellSpec, span: dict) -> dict:
    """The gap levels this cell may use, in dbu: R.GAP_LEVELS, plus R.GAP_LEVELS_NARROW where
    every diffusion is narrow (R.NARROW_WN, R.NARROW_WP), or only their g2 where the P side is
    at most R.G2_WP_MAX wide (tech/row.md says why)."""
    lv = {k: nm(v) for k, v in R.GAP_LEVELS.items()}
    has_n = any(s == "n" for s, _ in span)
    has_p = any(s == "p" for s, _ in span)
    if (not has_n or spec.wn <= R.NARROW_WN) and (not has_p or spec.wp <= R.NARROW_WP):
        lv.update({k: nm(v) for k, v in R.GAP_LEVELS_NARROW.items()})
    elif not has_p or spec.wp <= R.G2_WP_MAX:
        lv["g2"] = nm(R.GAP_LEVELS_NARROW["g2"])
    return lv


def _contact_rows(p: _Plan) -> tuple:
    """y of the contact centres on N and on P diffusion: as many as fit R.ACT_ENC_CONT (Cnt.c)
    inside the Activ and, with their R.M1_ENDCAP (M1.c1), between R.Y_M1_MIN and R.Y_M1_MAX."""
    enc, ae = nm(R.M1_ENDCAP), nm(R.ACT_ENC_CONT)
    n_cont = _contacts(max(p.yn0 + ae, nm(R.Y_M1_MIN) + enc), p.yn1 - ae)
    p_cont = _contacts(p.yp0 + ae, min(p.yp1 - ae, nm(R.Y_M1_MAX) - enc))
    if not n_cont or not p_cont:
        raise p.error("diffusion too narrow for a contact")
    return n_cont, p_cont


def _draw_strips(cv: _Canvas, p: _Plan) -> dict:
    """Contacts and Metal1 strips of the diffusion columns: a column of contacts on each
    contacted side, a Metal1 strip R.M1_STRIP wide over them with R.M1_ENDCAP (M1.c1); VSS
    strips (N side only) run down into the VSS rail, VDD strips (P side only) up into the
    VDD rail; a D column joining one signal net on both sides gets one strip over both.
    Returns the strips: (column, side) -> (net, y0, y1); a joined strip is under side 'n'."""
    half_c, enc, hs, H = nm(R.CONT) // 2, nm(R.M1_ENDCAP), nm(R.M1_STRIP) // 2, nm(R.ROW_H)
    strips = {}
    for i, c in enumerate(p.cols):
        if not isinstance(c, D):
            continue
        x = p.xs[i]
        for side, net, cy in (("n", c.n, p.n_cont), ("p", c.p, p.p_cont)):
            if net in ("~", ""):
                continue
            for y in cy:
                cv.rect("Cont", x - half_c, y - half_c, x + half_c, y + half_c)
            y0, y1 = cy[0] - half_c - enc, cy[-1] + half_c + enc
            if net == "VSS":
                if side != "n":
                    raise p.error(f"column {i}: VSS on the P side")
                y0 = 0
            if net == "VDD":
                if side != "p":
                    raise p.error(f"column {i}: VDD on the N side")
                y1 = H
            strips[(i, side)] = (net, y0, y1)
        if c.join and c.n == c.p and c.n not in RAILS and c.n not in ("~", ""):
            strips[(i, "n")] = (c.n, strips[(i, "n")][1], strips[(i, "p")][2])
            del strips[(i, "p")]
    for (i, side), (net, y0, y1) in strips.items():
        cv.metal(net, p.xs[i] - hs, y0, p.xs[i] + hs, y1)
    return strips


def _poly_bar_ends(p: _Plan, bars: list) -> dict:
    """Checks the poly bars (known level, gate columns at both ends, a net named where an end
    is a split column) and returns where they meet gates: (column, net or None) -> [level y],
    so that `_draw_gate` reaches a one-sided gate's poly out to its bars."""
    bar_ends = {}
    for b in bars:
        if b.level not in p.lv:
            raise p.error(f"poly bar {b.a}..{b.b}: unknown gap level {b.level}")
        for i in (b.a, b.b):
            g = p.cols[i] if 0 <= i < len(p.cols) else None
            if not isinstance(g, G):
                raise p.error(f"poly bar {b.a}..{b.b} must end on gate columns")
            if len(g.parts()) != 1:
                if b.net is None or b.net not in (g.net, g.p):
                    raise p.error(f"poly bar {b.a}..{b.b}: column {i} is split; the bar must name one of its nets")
                bar_ends.setdefault((i, b.net), []).append(p.lv[b.level])
            else:
                bar_ends.setdefault((i, None), []).append(p.lv[b.level])
    return bar_ends


def _draw_gates(cv: _Canvas, p: _Plan, bar_ends: dict) -> set:
    """Every gate column (`_draw_gate`).  Returns the nets whose Metal1 may come in pieces
    because their poly joins them (several contacts on one poly without one pad over all)."""
    poly_joined = set()
    for i, c in enumerate(p.cols):
        if isinstance(c, G):
            _draw_gate(cv, p, i, c, bar_ends, poly_joined)
    return poly_joined


def _draw_gate(cv: _Canvas, p: _Plan, i: int, g: G, bar_ends: dict, poly_joined: set):
    """One gate column: a GatPoly of length g.l per part.  A gate over both sides runs
    R.ENDCAP (Gat.c) past both diffusions; a one-sided half runs R.ENDCAP past its own
    diffusion and towards the gap to its contacts and bars with R.POLY_ENC_CONT (Cnt.d);
    split halves keep R.GATE_SPACE apart.  Poly contacts and pin pads: `_draw_poly_contacts`."""
    x, L = p.xs[i], nm(g.l)
    C, pe, ext = nm(R.CONT), nm(R.POLY_ENC_CONT), nm(R.ENDCAP)
    ranges = []
    for side, net, levels, pad in g.parts():
        for sd in side:
            if not p.span.get((sd, i)):
                raise p.error(f"column {i}: gate {net} has no {sd.upper()} diffusion under it")
        for l in levels:
            if l not in p.lv:
                raise p.error(f"column {i}: unknown gap level {l}"
                              + (" (narrow levels need narrow diffusions)" if l in R.GAP_LEVELS_NARROW else ""))
        ys = [p.lv[l] for l in levels] + bar_ends.get((i, None), []) + bar_ends.get((i, net), [])
        if side == "np":
            lo, hi = p.yn0 - ext, p.yp1 + ext
        elif side == "n":
            lo, hi = p.yn0 - ext, max([p.yn1 + ext] + [y + C + pe for y in ys])
        else:
            lo, hi = min([p.yp0 - ext] + [y - pe for y in ys]), p.yp1 + ext
        ranges.append((lo, hi))
        cv.rect("GatPoly", x - L // 2, lo, x + L // 2, hi)
        if pad and not levels:
            raise p.error(f"column {i}: a pad needs a poly contact")
        if _draw_poly_contacts(cv, p, i, net, levels, pad):
            poly_joined.add(net)
    if len(ranges) == 2 and ranges[1][0] - ranges[0][1] < nm(R.GATE_SPACE):
        raise p.error(f"column {i}: N and P gate polys {(ranges[1][0] - ranges[0][1]) / 1000:.3f} um apart")


def _draw_poly_contacts(cv: _Canvas, p: _Plan, i: int, net: str, levels: tuple, pad) -> bool:
    """The poly contacts of one gate (part) of column i, each on its gap level with a Metal1
    pad R.M1_STRIP wide and R.M1_ENDCAP (M1.c1) over it; `pad` stretches the pads into a pin
    (G.pad: one (y_lo, y_hi) over all of them, or one per level).  True where the gate's
    Metal1 stays in several pieces that only its poly joins."""
    x, C = p.xs[i], nm(R.CONT)
    half_c, enc, hs = C // 2, nm(R.M1_ENDCAP), nm(R.M1_STRIP) // 2
    for l in levels:
        y = p.lv[l]
        cv.rect("Cont", x - half_c, y, x + half_c, y + C)
        cv.metal(net, x - hs, y - enc, x + hs, y + C + enc)
    if isinstance(pad, dict):          # one stretch per contact: {level: (y_lo, y_hi)}
        for l, (y0, y1) in pad.items():
            if l not in levels:
                raise p.error(f"column {i}: pad for {l}, which has no contact")
            cv.metal(net, x - hs, min(p.lv[l] - enc, nm(y0)), x + hs, max(p.lv[l] + C + enc, nm(y1)))
        return len(levels) > 1
    if pad:
        ys = [p.lv[l] for l in levels]
        cv.metal(net, x - hs, min(min(ys) - enc, nm(pad[0])), x + hs, max(max(ys) + C + enc, nm(pad[1])))
        return False
    return len(levels) > 1


def _draw_poly_bars(cv: _Canvas, p: _Plan, bars: list):
    """Poly bars: GatPoly on a gap level from the outer edge of gate column a to that of b,
    R.POLY_ENC_CONT (Cnt.d) beyond the level's contacts above and below."""
    C, pe = nm(R.CONT), nm(R.POLY_ENC_CONT)
    for b in bars:
        y = p.lv[b.level]
        cv.rect("GatPoly", p.xs[b.a] - nm(p.cols[b.a].l) // 2, y - pe, p.xs[b.b] + nm(p.cols[b.b].l) // 2, y + C + pe)


def _draw_m1_paths(cv: _Canvas, p: _Plan, paths: list):
    """M1 paths: Manhattan Metal1 R.M1_WIRE (M1.a) wide through their points, each segment
    with square ends half a width past its points."""
    hw = nm(R.M1_WIRE) // 2
    for k, pth in enumerate(paths):
        what = f"path {k} ({pth.net})"
        pts = [(p.point_x(pl, what), p.point_y(lvl, what)) for pl, lvl in pth.pts]
        if len(pts) < 2:
            raise p.error(f"{what}: needs two points")
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise p.error(f"{what}: segment ({xa / 1000}, {ya / 1000})-({xb / 1000}, {yb / 1000}) is not horizontal or vertical")
            cv.metal(pth.net, min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)


def _draw_wires(cv: _Canvas, p: _Plan, wires: list, strips: dict):
    """Wires: Metal1 on a gap level, a contact high, between columns a and b and R.M1_STRIP
    wide past their centres, and at each end a stub from the nearest diffusion strip of the
    same net to the wire."""
    C, hs = nm(R.CONT), nm(R.M1_STRIP) // 2
    xs = p.xs
    for w in wires:
        if w.level not in p.lv:
            raise p.error(f"wire {w.net}: unknown gap level {w.level}")
        y = p.lv[w.level]
        xa, xb = xs[w.a], xs[w.b]
        cv.metal(w.net, min(xa, xb) - hs, y, max(xa, xb) + hs, y + C)
        for i in {w.a, w.b}:
            near = [st for side in ("n", "p") if (st := strips.get((i, side))) and st[0] == w.net]
            if near:
                _, y0, y1 = min(near, key=lambda st: max(0, st[1] - (y + C), y - st[2]))
                cv.metal(w.net, xs[i] - hs, min(y0, y), xs[i] + hs, max(y1, y + C))


def _draw_metal2(cv: _Canvas, p: _Plan, metal2: list) -> set:
    """M2Paths: Metal2 R.M2_WIRE wide on R.M2_TRACKS through their points, R.VIA1 at both
    ends on the net's Metal1 (a gate of the net or a strip of it on both sides), which must
    cover the via by R.M1_ENC_VIA1 (V1.c) at its sides and R.M2_ENDCAP above and below; the
    Metal2 runs R.M2_ENDCAP past the end vias.  Returns the nets so joined (their Metal1 may
    be in pieces)."""
    v, ve = nm(R.VIA1), nm(R.M2_ENDCAP)
    w2 = nm(R.M2_WIRE) // 2
    joined = set()
    for j in metal2:
        pts = []
        for pl, track in j.pts:
            if track not in R.M2_TRACKS:
                raise p.error(f"Metal2 of {j.net}: unknown track {track}")
            pts.append((p.point_x(pl, f"Metal2 of {j.net}"), nm(R.M2_TRACKS[track])))
        for k in (0, len(pts) - 1):
            i = j.pts[k][0] if isinstance(j.pts[k][0], int) else j.pts[k][0][0]
            col = p.cols[i]
            if not ((isinstance(col, G) and j.net in (col.net, col.p)) or (isinstance(col, D) and j.net == col.n == col.p)):
                raise p.error(f"Metal2 of {j.net}: column {i} is not a gate or full strip of {j.net}")
            x, y = pts[k]
            via = kdb.Box(x - v // 2, y - v // 2, x + v // 2, y + v // 2)
            need = via.enlarged(nm(R.M1_ENC_VIA1), ve)
            if not (kdb.Region(need) - cv.m1.get(j.net, kdb.Region()).merged()).is_empty():
                raise p.error(f"Metal2 of {j.net}: no Metal1 of {j.net} under its Via1 at column {i}")
            cv.rect("Via1", via.left, via.bottom, via.right, via.top)
        ext = v // 2 + ve
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise p.error(f"Metal2 of {j.net}: a segment is not horizontal or vertical")
            cv.m2.setdefault(j.net, kdb.Region()).insert(
                kdb.Box(min(xa, xb) - ext, min(ya, yb) - (ext if ya != yb else w2),
                        max(xa, xb) + ext, max(ya, yb) + (ext if ya != yb else w2)))
        joined.add(j.net)
    return joined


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
