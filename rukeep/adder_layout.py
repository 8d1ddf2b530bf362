"""Layout of the two-bit dynamic adders (rk_add2_cnear, rk_add2_cfar) on the row template.

The adder has 82 transistors, far more than the column generator of
rukeep.draw handles in one row with Metal1 alone, so it gets its own small
generator:

* The pull-down network of each dynamic node is written here as a series /
  parallel expression (the same logic as the schematics, written again so that
  LVS compares two independent descriptions).  Carry-far is carry-near with
  every series chain reversed, so the carry transistors move from next to the
  precharged node to next to the footer.  Each network is cut into as few
  diffusion chains as its graph allows (Euler trails); a node shared by two
  devices of one chain and nothing else stays an uncontacted diffusion.
* The output stage of each node (precharge PMOS, keeper PMOS, inverter, footer)
  and the input inverters are small CMOS blocks of columns.
* Every contacted diffusion column and every gate column leaves its net through
  one Via1 (on the contact strip, or on the pad of a poly contact just beside the
  diffusion) and a vertical Metal2 to a horizontal track on Metal3; long nets
  (> LONG) take a track on Metal5 instead, reached through a Metal3 pad and a
  vertical Metal4 in the same column.  Columns are at least 0.415 apart, so the
  verticals of neighbouring columns keep Mn.b.  Each net gets one track (or two,
  cut at a pin), chosen greedily, longest nets first.  Metal1 stays in the
  columns.  Some 15 nets cross the middle of the cell (all eight operands and
  complements, both carry rails, Req and local nodes): Metal3 alone (9 tracks)
  cannot hold them, hence Metal5.  The LEF obstructs Metal1 to Metal5 over the cell.
* The cell is wider than the tap pitch allows for a tapless cell, so it holds
  its own taps (rk_tap, flattened) between parts; each part keeps the row
  template's edge rules, so a part meets a tap exactly as a cell meets a tap.

Numbers come from rukeep.row and the kit's rules (named where used).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from . import row as R
from .draw import LayoutError
from .row import nm

# ----------------------------------------------------------------------------- sizes
# These must equal the schematics (cells/rk_add2_*/rk_add2_*.sch); LVS checks it.
W_NET = 0.50                 # every pull-down NMOS and the footer
W_PRE = 0.60                 # precharge PMOS
W_KEEP, L_KEEP = 0.35, 1.20  # keeper PMOS: weak and long (leakage-aware; loses every fight with a stack); 0.35 leaves room for its drain contact
W_INV_N, W_INV_P = 0.60, 0.90  # output inverter
W_CN, W_CP = 0.40, 0.45      # input complement inverters (0.40: room for a contact on the N side)
L = R.L_GATE

# ----------------------------------------------------------------------------- logic
S = lambda *a: ("S", list(a))   # noqa: E731  series, listed from the dynamic node down
P = lambda *a: ("P", list(a))   # noqa: E731  parallel

# carry-near order: the carry transistor (ci_t / ci_f) right below the dynamic node x_<out>
NETWORKS = {
    "s0": P(S("ci_t", P(S("a0", "b0"), S("na0", "nb0"))),
            S("ci_f", P(S("a0", "nb0"), S("na0", "b0")))),
    "s1": P(S(P(S("ci_t", P("a0", "b0")), S("ci_f", "a0", "b0")), P(S("a1", "b1"), S("na1", "nb1"))),
            S(P(S("ci_t", "na0", "nb0"), S("ci_f", P("na0", "nb0"))), P(S("a1", "nb1"), S("na1", "b1")))),
    "co_t": P(S(P("ci_t", "ci_f"), "a1", "b1"),
              S(P(S("ci_t", P("a0", "b0")), S("ci_f", "a0", "b0")), P("a1", "b1"))),
    "co_f": P(S(P("ci_t", "ci_f"), "na1", "nb1"),
              S(P(S("ci_t", "na0", "nb0"), S("ci_f", P("na0", "nb0"))), P("na1", "nb1"))),
}
PORTS = ["a0", "b0", "a1", "b1", "ci_t", "ci_f", "Req", "s0", "s1", "co_t", "co_f", "VDD", "VSS"]


def reverse(e):
    """Carry-far: the same transistors with every series chain in the opposite order."""
    if isinstance(e, str):
        return e
    k, xs = e
    xs = [reverse(x) for x in xs]
    return (k, xs[::-1] if k == "S" else xs)


def edges(e, top, bot, prefix):
    """Expand an expression between nodes top and bot into [(node_a, gate, node_b)]."""
    out, count = [], [0]

    def new():
        count[0] += 1
        return f"{prefix}{count[0]}"

    def rec(e, a, b):
        if isinstance(e, str):
            out.append((a, e, b))
            return
        k, xs = e
        if k == "P":
            for x in xs:
                rec(x, a, b)
        else:
            nodes = [a] + [new() for _ in xs[:-1]] + [b]
            for i, x in enumerate(xs):
                rec(x, nodes[i], nodes[i + 1])

    rec(e, top, bot)
    return out


def trails(es, first=None):
    """Cover the edges of a multigraph with the fewest trails (lists node, gate, node, ...)."""
    es = list(es)
    adj = {}
    for i, (a, g, b) in enumerate(es):
        adj.setdefault(a, []).append(i)
        adj.setdefault(b, []).append(i)
    odd = sorted(n for n, l in adj.items() if len(l) % 2)
    # pair odd nodes with virtual edges; the first odd node (preferably `first`) starts
    if first in odd:
        odd.remove(first)
        odd.insert(0, first)
    virt = []
    for k in range(0, len(odd), 2):
        virt.append((odd[k], None, odd[k + 1]))
    allv = es + virt
    adj = {}
    for i, (a, g, b) in enumerate(allv):
        adj.setdefault(a, []).append(i)
        adj.setdefault(b, []).append(i)
    used = [False] * len(allv)
    start = odd[0] if odd else (first or es[0][0])
    # Hierholzer
    stack, circuit = [(start, None)], []
    ptr = {n: 0 for n in adj}
    while stack:
        node, via = stack[-1]
        lst = adj[node]
        while ptr[node] < len(lst) and used[lst[ptr[node]]]:
            ptr[node] += 1
        if ptr[node] == len(lst):
            circuit.append(stack.pop())
            continue
        i = lst[ptr[node]]
        used[i] = True
        a, g, b = allv[i]
        stack.append((b if a == node else a, i))
    circuit.reverse()
    # split at virtual edges
    out, cur = [], [circuit[0][0]]
    for node, i in circuit[1:]:
        if allv[i][1] is None:
            if len(cur) > 1:
                out.append(cur)
            cur = [node]
        else:
            cur += [allv[i][1], node]
    if len(cur) > 1:
        out.append(cur)
    return out


# ----------------------------------------------------------------------------- columns

@dataclass
class Dev:
    gate: str
    w: float
    l: float = L


@dataclass
class DCol:
    """Diffusion column: net on the N / P side; '~' uncontacted diffusion; None no diffusion."""
    n: str | None
    p: str | None


@dataclass
class GCol:
    n: Dev | None
    p: Dev | None


def network_blocks(out: str, expr) -> list:
    """The N-only blocks (each a column list) of the pull-down network of x_<out>, footer included."""
    x, f = f"x_{out}", f"f_{out}"
    es = edges(expr, x, f, f"m_{out}_")
    es.append((f, "Req", "VSS"))
    degree = {}
    for a, g, b in es:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    blocks = []
    for tr in trails(es, first="VSS"):
        if tr[-1] == "VSS":
            tr = tr[::-1]
        cols = []
        for i, item in enumerate(tr):
            if i % 2 == 0:
                inner = 0 < i < len(tr) - 1
                private = inner and degree[item] == 2 and item.startswith("m_")
                cols.append(DCol("~" if private else item, None))
            else:
                cols.append(GCol(Dev(item, W_NET), None))
        blocks.append(cols)
    return blocks


def out_stage(out: str) -> list:
    """Precharge, keeper, output inverter and footer-free CMOS block of node x_<out>:
         P:  out | x | VDD | Req | x | out(keeper) | VDD
         N:  out | x | VSS
    """
    x = f"x_{out}"
    return [DCol(out, out), GCol(Dev(x, W_INV_N), Dev(x, W_INV_P)), DCol("VSS", "VDD"),
            GCol(None, Dev("Req", W_PRE)), DCol(None, x), GCol(None, Dev(out, W_KEEP, L_KEEP)), DCol(None, "VDD")]


def inverters(a: str, b: str) -> list:
    """Two complement inverters sharing the rails: na | a | rails | b | nb."""
    return [DCol("n" + a, "n" + a), GCol(Dev(a, W_CN), Dev(a, W_CP)), DCol("VSS", "VDD"),
            GCol(Dev(b, W_CN), Dev(b, W_CP)), DCol("n" + b, "n" + b)]


def floorplan(carry: str) -> list:
    """Blocks left to right (rukeep places the taps between them).  Order chosen so that the
    nets that span far (operands, complements, carries, Req) overlap as little as possible."""
    nets = {k: (v if carry == "near" else reverse(v)) for k, v in NETWORKS.items()}
    plan = []
    for out in ("co_t", "s0", "s1", "co_f"):
        if out == "s0":
            plan.append(inverters("a0", "b0"))
        if out == "s1":
            plan.append(inverters("a1", "b1"))
        plan += network_blocks(out, nets[out])
        plan.append(out_stage(out))
    return plan


# ----------------------------------------------------------------------------- geometry constants (um)
C = R.CONT
HC = C / 2
ENC_ACT = R.ACT_ENC_CONT        # Cnt.c 0.07
ACT_SPACE = 0.21                # Act.b
STRIP = R.M1_STRIP              # 0.22: Metal1 strip / pad width, holds Via1 (0.19 + 2 x 0.01, V1.c)
V = 0.19                        # Via1..Via4 (V1.a, Vn.a)
V_END = 0.05                    # V1.c1, Mn.c1, Vn.c1 endcap enclosure
VE = V / 2 + V_END              # via centre to the end of the metal around it
ME_W = 0.20                     # Metal2..5 wire width (Mn.a)
ME_SPACE = 0.21                 # Mn.b
ME_LEN = 0.725                  # Mn.d: 0.144 um2 at 0.20 wide
PAD_H = 0.42                    # Metal1 pad on a poly contact: 0.22 x 0.42 >= M1.d 0.09
M1_LEN = PAD_H                  # shortest Metal1 strip of a signal net (M1.d)
POLY_ENC = 0.07                 # Cnt.d
CNT_ACT_POLY = 0.14             # Cnt.e: contact on poly to Activ
POLY_ACT = 0.07                 # Gat.d
ACT_EXT = 0.23                  # Act.c: drain/source extension past the gate
M1S = R.M1_SPACE
Y_TOP_M1 = R.Y_M1_MAX           # 3.42: highest non-rail Metal1
Y_BOT_M1 = R.Y_M1_MIN           # 0.36
# Horizontal routing tracks on Metal3 and Metal5: pitch 0.41 (Mn.a + Mn.b); a via's
# metal endcap stays Mn.b / 2 inside the row edges, where a flipped row mirrors it.
EDGE_M = ME_SPACE / 2           # 0.105
TRACK_PITCH = ME_W + ME_SPACE
TRACKS = [round(EDGE_M + VE + k * TRACK_PITCH, 3)
          for k in range(int((R.ROW_H - 2 * (EDGE_M + VE)) / TRACK_PITCH + 1e-6) + 1)]
LAYERS_EXTRA = {"Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
                "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}
DEBUG = False      # print the track occupation when routing fails
LONG = 12.0        # um: nets longer than this prefer Metal5, leaving Metal3 room for pads at every column


def r5(v: float) -> float:
    return round(v / 0.005) * 0.005


class Cell:
    """Collects shapes in um; writes them merged per layer at the end."""

    def __init__(self, ly, name):
        self.ly, self.cell = ly, ly.create_cell(name)
        self.shapes = []          # (layer, x0, y0, x1, y1)
        self.m1 = []              # (net, box): candidates for pin shapes

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        self.shapes.append((layer, x0, y0, x1, y1))
        if layer == "Metal1" and net:
            self.m1.append((net, (x0, y0, x1, y1)))

    def write(self):
        ids = {}
        for name, (l, d) in {**R.LAYERS, **LAYERS_EXTRA}.items():
            ids[name] = self.ly.layer(kdb.LayerInfo(l, d))
        regs = {}
        for layer, x0, y0, x1, y1 in self.shapes:
            regs.setdefault(layer, kdb.Region()).insert(kdb.Box(nm(r5(x0)), nm(r5(y0)), nm(r5(x1)), nm(r5(y1))))
        for layer, reg in regs.items():
            self.cell.shapes(ids[layer]).insert(reg.merged())
        return ids


# ----------------------------------------------------------------------------- placement

@dataclass
class Placed:
    x: float
    col: object
    left: object = None      # neighbouring columns (for diffusion extents)
    right: object = None


def _contacted(c):
    return isinstance(c, DCol) and any(v not in (None, "~") for v in (c.n, c.p))


def _pitch(a, b):
    d, g = (a, b) if isinstance(a, DCol) else (b, a)
    if not isinstance(d, DCol) or not isinstance(g, GCol):
        raise LayoutError(f"columns must alternate diffusion and gate: {a} {b}")
    lg = max(dv.l for dv in (g.n, g.p) if dv)
    if _contacted(d):
        return HC + R.CONT_GATE + lg / 2          # Cnt.f
    return R.GATE_SPACE / 2 + lg / 2              # Gat.b1


def block_width(cols) -> float:
    """Activ extent of a block (first to last column, contacts enclosed)."""
    w = 2 * (ENC_ACT + HC)
    for a, b in zip(cols, cols[1:]):
        w += _pitch(a, b)
    return w


def place(plan: list, tap_w: float, max_part: float):
    """Split the blocks into parts no wider than max_part (so that every diffusion
    is within max_part of a tap), put a tap between parts, and give every column
    its x.  Returns (placed blocks, part spans, tap x, cell width)."""
    widths = [block_width(b) for b in plan]
    parts, w = [[]], 2 * R.ACT_EDGE
    for b, bw in zip(plan, widths):
        add = bw + (ACT_SPACE if parts[-1] else 0)
        if parts[-1] and w + add > max_part:
            parts.append([])
            w, add = 2 * R.ACT_EDGE, bw
        parts[-1].append(b)
        w += add
    placed, spans, taps = [], [], []
    x0 = 0.0
    for pi, part in enumerate(parts):
        xa = x0 + R.ACT_EDGE + ENC_ACT + HC
        for bi, b in enumerate(part):
            if bi:
                xa += 2 * (ENC_ACT + HC) + ACT_SPACE
            blk = []
            for ci, c in enumerate(b):
                if ci:
                    xa += _pitch(b[ci - 1], c)
                blk.append(Placed(xa, c, b[ci - 1] if ci else None, b[ci + 1] if ci + 1 < len(b) else None))
            placed.append(blk)
        x1 = math.ceil(round((xa + ENC_ACT + HC + R.ACT_EDGE) / R.SITE_W, 6)) * R.SITE_W
        spans.append((x0, x1))
        if pi < len(parts) - 1:
            taps.append(x1)
            x0 = x1 + tap_w
    return placed, spans, taps, spans[-1][1]


# ----------------------------------------------------------------------------- devices

def _side_w(p: Placed, side: str):
    """Diffusion height of a column on one side (the common height of the gates beside it), or None."""
    c = p.col
    if isinstance(c, GCol):
        d = getattr(c, side)
        return d.w if d else None
    if getattr(c, side) is None:
        return None
    ws = [getattr(g, side).w for g in (p.left, p.right) if isinstance(g, GCol) and getattr(g, side)]
    if not ws:
        raise LayoutError(f"diffusion column {c} has no gate beside it on side {side}")
    return min(ws)


def _diff_y(side, w):
    return (R.Y_N0, R.Y_N0 + w) if side == "n" else (R.Y_P1 - w, R.Y_P1)


def _contacts_y(lo, hi):
    n = int((hi - lo + R.CONT_SPACE) // (C + R.CONT_SPACE) + 1e-9)
    if n < 1:
        return []
    used = n * C + (n - 1) * R.CONT_SPACE
    y0 = r5(lo + (hi - lo - used) / 2)
    return [y0 + HC + i * (C + R.CONT_SPACE) for i in range(n)]


@dataclass
class Pin:
    """Where a net leaves a column: a Via1 at y (anywhere in lo..hi for a strip that
    spans both diffusions), on the Metal1 strip or pad of the column."""
    net: str
    x: float
    y: float
    col: int
    lo: float = None
    hi: float = None


def _devices(cv, blocks, name):
    """Diffusion, contacts, Metal1 strips and gates; returns the pins."""
    index = {id(q.col): q for blk in blocks for q in blk}
    pins, col = [], 0
    H = R.ROW_H
    for blk in blocks:
        for p in blk:
            col += 1
            for side in ("n", "p"):
                w = _side_w(p, side)
                if w is None:
                    continue
                y0, y1 = _diff_y(side, w)
                if isinstance(p.col, GCol):
                    cv.rect("Activ", index[id(p.left)].x, y0, index[id(p.right)].x, y1)
                    continue
                # A diffusion column: the gates' rectangles (centre to centre) cover its inner
                # halves; a chain end gets its outer half, and next to a narrower gate the wider
                # device reaches Act.c (0.23) past its gate edge, no further (Gat.d for the
                # narrow gate's poly).  Contacts sit in the common height (_side_w).
                lw, rw = (getattr(g, side).w if isinstance(g, GCol) and getattr(g, side) else None
                          for g in (p.left, p.right))
                half = ENC_ACT + HC
                if lw is None:
                    cv.rect("Activ", p.x - half, y0, p.x, y1)
                elif rw is None:
                    cv.rect("Activ", p.x, y0, p.x + half, y1)
                elif lw != rw:
                    g = p.left if lw > rw else p.right
                    ext = ACT_EXT - (_pitch(p.col, g) - max(d.l for d in (g.n, g.p) if d) / 2)
                    wy0, wy1 = _diff_y(side, max(lw, rw))
                    if ext > 0:
                        cv.rect("Activ", p.x, wy0, p.x + (ext if lw > rw else -ext), wy1)
            if isinstance(p.col, DCol):
                ext = {}
                for side in ("n", "p"):
                    net = getattr(p.col, side)
                    if net in (None, "~"):
                        continue
                    y0, y1 = _diff_y(side, _side_w(p, side))
                    lo, hi = y0 + ENC_ACT, y1 - ENC_ACT
                    if side == "n" and net != "VSS":
                        lo = max(lo, Y_BOT_M1 + R.M1_ENDCAP)
                    if side == "p" and net != "VDD":
                        hi = min(hi, Y_TOP_M1 - R.M1_ENDCAP)
                    cys = _contacts_y(lo, hi)
                    if not cys:
                        raise LayoutError(f"{name}: no room for a contact at x {p.x:.3f} ({side}, {net})")
                    for cy in cys:
                        cv.rect("Cont", p.x - HC, cy - HC, p.x + HC, cy + HC)
                    ext[side] = (net, cys[0] - HC - R.M1_ENDCAP, cys[-1] + HC + R.M1_ENDCAP)
                n_, p_ = ext.get("n"), ext.get("p")
                if n_ and p_ and n_[0] == p_[0] and n_[0] not in ("VDD", "VSS"):
                    cv.rect("Metal1", p.x - STRIP / 2, n_[1], p.x + STRIP / 2, p_[2], n_[0])
                    pins.append(Pin(n_[0], p.x, (n_[1] + p_[2]) / 2, col, n_[1] + VE, p_[2] - VE))
                    continue
                for side, (net, y0, y1) in ext.items():
                    if net == "VSS":
                        y0 = 0
                    elif net == "VDD":
                        y1 = H
                    else:
                        if y1 - y0 < M1_LEN:            # M1.d area (and room for the Via1)
                            if side == "n":
                                y1 = y0 + M1_LEN
                            else:
                                y0 = y1 - M1_LEN
                        pins.append(Pin(net, p.x, (y0 + y1) / 2, col))
                    cv.rect("Metal1", p.x - STRIP / 2, y0, p.x + STRIP / 2, y1, net)
                continue
            # gate column: poly over the diffusion(s) and to one contact with its Metal1 pad
            dn, dp = p.col.n, p.col.p
            lg = max(d.l for d in (dn, dp) if d)
            x0, x1 = p.x - lg / 2, p.x + lg / 2
            if dn and dp:
                if dn.gate != dp.gate:
                    raise LayoutError(f"{name}: split gate {dn.gate}/{dp.gate} at x {p.x:.3f} is not supported")
                y = R.Y_N0 + dn.w + CNT_ACT_POLY + HC
                if y + HC + CNT_ACT_POLY > R.Y_P1 - dp.w:
                    raise LayoutError(f"{name}: no room for a gate contact at x {p.x:.3f}")
                cv.rect("GatPoly", x0, R.Y_N0 - R.ENDCAP, x1, R.Y_P1 + R.ENDCAP)
            elif dn:
                y = R.Y_N0 + dn.w + CNT_ACT_POLY + HC
                cv.rect("GatPoly", x0, R.Y_N0 - R.ENDCAP, x1, y + HC + POLY_ENC)
            else:
                # a P-only gate keeps Gat.d from the N diffusion of its neighbours
                nb = [(_side_w(index[id(q)], "n") or 0) for q in (p.left, p.right)]
                y = R.Y_P1 - dp.w - CNT_ACT_POLY - HC
                low = R.Y_N0 + max(nb) + POLY_ACT if any(nb) else Y_BOT_M1
                if y - HC - POLY_ENC < low:
                    raise LayoutError(f"{name}: P-only gate at x {p.x:.3f} too close to N diffusion")
                cv.rect("GatPoly", x0, y - HC - POLY_ENC, x1, R.Y_P1 + R.ENDCAP)
            net = (dn or dp).gate
            cv.rect("Cont", p.x - HC, y - HC, p.x + HC, y + HC)
            cv.rect("Metal1", p.x - STRIP / 2, y - PAD_H / 2, p.x + STRIP / 2, y + PAD_H / 2, net)
            pins.append(Pin(net, p.x, y, col))
    return pins


# ----------------------------------------------------------------------------- routing
#
# Every pin column owns a vertical Metal2 (and, for a net on Metal5, a vertical
# Metal4) from its Via1 to the horizontal track of its net.  Columns are at
# least 0.415 apart, so verticals of neighbouring columns keep Mn.b (0.21).
# Horizontal tracks: Metal3 first; a net that finds no free Metal3 track goes
# to Metal5, reached from its pins through a Metal3 pad on a Metal3 track that
# is free at that column and a Metal4 vertical.

class Router:
    def __init__(self, name):
        self.name = name
        self.h = {(ly, t): [] for ly in ("Metal3", "Metal5") for t in range(len(TRACKS))}  # (x0, x1, net)
        self.v = {}           # (layer, col) -> [(y0, y1, net)]
        self.out = []         # drawing: (layer, x0, y0, x1, y1) and vias

    # --- resources
    @staticmethod
    def _hfree(lst, a, b, net):
        return all(n == net or b + ME_SPACE <= x0 or x1 + ME_SPACE <= a for x0, x1, n in lst)

    @staticmethod
    def _span(y0, y1):
        """A vertical Metal2/4 from via to via: Mn.d length, inside the row edges (EDGE_M)."""
        lo, hi = min(y0, y1) - VE, max(y0, y1) + VE
        if hi - lo < ME_LEN:
            c = (lo + hi) / 2
            lo, hi = c - ME_LEN / 2, c + ME_LEN / 2
            if lo < EDGE_M:
                lo, hi = EDGE_M, EDGE_M + ME_LEN
            if hi > R.ROW_H - EDGE_M:
                lo, hi = R.ROW_H - EDGE_M - ME_LEN, R.ROW_H - EDGE_M
        return lo, hi

    def _vfree(self, layer, col, y0, y1, net):
        lo, hi = self._span(y0, y1)
        if lo < EDGE_M - 1e-9 or hi > R.ROW_H - EDGE_M + 1e-9:
            return False
        return all(n == net or hi + ME_SPACE <= a or b + ME_SPACE <= lo for a, b, n in self.v.get((layer, col), []))

    def _hseg(self, xs):
        a, b = min(xs) - VE, max(xs) + VE
        if b - a < ME_LEN:
            c = (a + b) / 2
            a, b = c - ME_LEN / 2, c + ME_LEN / 2
        return a, b

    # --- one segment of a net on one track
    def plan(self, net, pl, layer, t):
        """The Via1 y and access of each pin for (layer, track t), or None."""
        y = TRACKS[t]
        a, b = self._hseg([q.x for q in pl])
        if not self._hfree(self.h[(layer, t)], a, b, net):
            return None
        acc = []
        for q in pl:
            yv = min(max(y, q.lo), q.hi) if q.lo is not None else q.y
            if layer == "Metal3":
                if not self._vfree("Metal2", q.col, yv, y, net):
                    return None
                acc.append((q, yv, None))
                continue
            # Metal5: find a Metal3 track free at this column for the pad
            best = None
            for ta, ya in sorted(enumerate(TRACKS), key=lambda e: abs(e[1] - yv)):
                pa, pb = q.x - ME_LEN / 2, q.x + ME_LEN / 2
                if not self._hfree(self.h[("Metal3", ta)], pa, pb, net):
                    continue
                if not self._vfree("Metal2", q.col, yv, ya, net) or not self._vfree("Metal4", q.col, ya, y, net):
                    continue
                best = (ta, ya)
                break
            if best is None:
                return None
            acc.append((q, yv, best))
        cost = sum(abs((e[2][1] if e[2] else y) - e[1]) for e in acc)
        return cost, acc

    def commit(self, net, layer, t, acc):
        y = TRACKS[t]
        a, b = self._hseg([q.x for q, _, _ in acc])
        self.h[(layer, t)].append((a, b, net))
        self.out.append((layer, a, y - ME_W / 2, b, y + ME_W / 2))
        for q, yv, pad in acc:
            ytop = pad[1] if pad else y
            lo, hi = self._span(yv, ytop)
            self.v.setdefault(("Metal2", q.col), []).append((lo, hi, net))
            self.out.append(("Metal2", q.x - ME_W / 2, lo, q.x + ME_W / 2, hi))
            self.out.append(("Via1", q.x - V / 2, yv - V / 2, q.x + V / 2, yv + V / 2))
            self.out.append(("Via2", q.x - V / 2, ytop - V / 2, q.x + V / 2, ytop + V / 2))
            q.vias = getattr(q, "vias", []) + [yv]
            if pad:
                ta, ya = pad
                self.h[("Metal3", ta)].append((q.x - ME_LEN / 2, q.x + ME_LEN / 2, net))
                self.out.append(("Metal3", q.x - ME_LEN / 2, ya - ME_W / 2, q.x + ME_LEN / 2, ya + ME_W / 2))
                self.out.append(("Via3", q.x - V / 2, ya - V / 2, q.x + V / 2, ya + V / 2))
                lo4, hi4 = self._span(ya, y)
                self.v.setdefault(("Metal4", q.col), []).append((lo4, hi4, net))
                self.out.append(("Metal4", q.x - ME_W / 2, lo4, q.x + ME_W / 2, hi4))
                self.out.append(("Via4", q.x - V / 2, y - V / 2, q.x + V / 2, y + V / 2))

    def route_segment(self, net, pl):
        span = pl[-1].x - pl[0].x
        # long nets go up to Metal5 so that Metal3 keeps room at every column for
        # the short nets and for the pads through which Metal5 nets come down
        for layer in (("Metal5", "Metal3") if span > LONG else ("Metal3", "Metal5")):
            best = None
            for t in range(len(TRACKS)):
                r = self.plan(net, pl, layer, t)
                if r and (best is None or r[0] < best[0]):
                    best = (r[0], t, r[1])
            if best:
                self.commit(net, layer, best[1], best[2])
                return True
        return False

    def bridges(self):
        """Same-net pieces closer than Mn.b on one track or in one column would be a
        notch: fill the gap."""
        for (layer, t), lst in self.h.items():
            y = TRACKS[t]
            ivs = sorted(lst)
            for (a0, b0, n0), (a1, b1, n1) in zip(ivs, ivs[1:]):
                if n0 == n1 and b0 < a1 < b0 + ME_SPACE:
                    self.out.append((layer, b0, y - ME_W / 2, a1, y + ME_W / 2))
        for (layer, col), lst in self.v.items():
            x = self.col_x[col]
            ivs = sorted(lst)
            for (a0, b0, n0), (a1, b1, n1) in zip(ivs, ivs[1:]):
                if n0 == n1 and b0 < a1 < b0 + ME_SPACE:
                    self.out.append((layer, x - ME_W / 2, b0, x + ME_W / 2, a1))

    def route(self, pins):
        self.col_x = {q.col: q.x for q in pins}
        by_net = {}
        for q in pins:
            by_net.setdefault(q.net, []).append(q)
        order = sorted(by_net, key=lambda n: -(max(q.x for q in by_net[n]) - min(q.x for q in by_net[n])))
        for net in order:
            pl = sorted(by_net[net], key=lambda q: q.x)
            if len(pl) < 2:
                raise LayoutError(f"{self.name}: net {net} has a single pin")
            if self.route_segment(net, pl):
                continue
            # cut at a pin into two segments on different tracks; the pin at the cut has both
            ok = False
            for k in range(1, len(pl) - 1):
                saved = ({k_: list(v) for k_, v in self.h.items()}, {k_: list(v) for k_, v in self.v.items()},
                         list(self.out))
                if self.route_segment(net, pl[:k + 1]) and self.route_segment(net, pl[k:]):
                    ok = True
                    break
                self.h, self.v, self.out = saved
            if not ok:
                if DEBUG:
                    for key in sorted(self.h):
                        print(key, [(round(a, 1), round(b, 1), n) for a, b, n in sorted(self.h[key])])
                raise LayoutError(f"{self.name}: no routing track for net {net} "
                                  f"(pins at x {', '.join(f'{q.x:.2f}' for q in pl)})")


# ----------------------------------------------------------------------------- the cell

def draw(ly: kdb.Layout, name: str, carry: str) -> kdb.Cell:
    try:
        return _draw(ly, name, carry)
    except LayoutError:
        raise
    except Exception as e:
        raise LayoutError(f"{name}: adder layout failed: {type(e).__name__}: {e}") from e


def _draw(ly, name, carry):
    from . import draw as D
    from . import library
    tap_cell = library.draw_into(ly, library.TAP)
    tap_w = D.cell_width(tap_cell) / 1000
    blocks, spans, taps, width = place(floorplan(carry), tap_w, R.TAP_PITCH / 2)
    # both orderings get the same width (the larger), so that either replaces the other
    width = max(place(floorplan(c), tap_w, R.TAP_PITCH / 2)[3] for c in ("near", "far"))
    spans[-1] = (spans[-1][0], width)
    cv = Cell(ly, name)
    H = R.ROW_H
    rw = R.RAIL_W / 2
    cv.rect("prBoundary", 0, 0, width, H)
    cv.rect("Metal1", 0, -rw, width, rw, "VSS")
    cv.rect("Metal1", 0, H - rw, width, H + rw, "VDD")
    cv.rect("NWell", -R.NWELL_OVER_X, R.Y_WELL, width + R.NWELL_OVER_X, H)
    for x0, x1 in spans:          # row pSD over the parts only: a tap's N+ well tie must stay outside pSD
        cv.rect("pSD", x0 - R.PSD_OVER_X, R.Y_WELL, x1 + R.PSD_OVER_X, H + R.PSD_OVER_TOP)
    cv.rect("ThickGateOx", -R.TGO_OVER, -R.TGO_OVER, width + R.TGO_OVER, H + R.TGO_OVER)
    cv.rect("DigiBnd", 0, 0, width, H)
    pins = _devices(cv, blocks, name)
    rt = Router(name)
    rt.route(pins)
    rt.bridges()
    for sh in rt.out:
        cv.rect(*sh)
    # Metal1 around every Via1 on a strip that spans both diffusions (the via may sit anywhere on it)
    for q in pins:
        for yv in getattr(q, "vias", []):
            cv.rect("Metal1", q.x - STRIP / 2, yv - VE, q.x + STRIP / 2, yv + VE, q.net)
    ids = cv.write()
    for x in taps:
        inst = cv.cell.insert(kdb.CellInstArray(tap_cell.cell_index(), kdb.Trans(kdb.Vector(nm(x), 0))))
        inst.flatten()
    # one boundary: the flattened taps brought their own
    bl = ids["prBoundary"]
    cv.cell.shapes(bl).clear()
    cv.cell.shapes(bl).insert(kdb.Box(0, 0, nm(r5(width)), nm(R.ROW_H)))
    _pins(cv, ids)
    return cv.cell


def _pins(cv, ids):
    """Label every port on its largest Metal1 shape."""
    for net in PORTS:
        cands = [b for n, b in cv.m1 if n == net]
        if not cands:
            raise LayoutError(f"{cv.cell.name}: port {net} has no Metal1")
        box = max(cands, key=lambda b: (b[3] - b[1]) * (b[2] - b[0]))
        x0, y0, x1, y1 = (nm(r5(v)) for v in box)
        cv.cell.shapes(ids["Metal1.pin"]).insert(kdb.Box(x0, y0, x1, y1))
        cv.cell.shapes(ids["Metal1.text"]).insert(kdb.Text(net, kdb.Trans(kdb.Point((x0 + x1) // 2, (y0 + y1) // 2))))
