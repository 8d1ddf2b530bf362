"""Column descriptions shared by cell families (inverters, buffers, ties).

Each function returns a rukeep.draw.CellSpec; cells/<name>/layout.py picks one.
Finger widths: WN/WP below; drive k = k parallel fingers.
"""
from .draw import BREAK, CellSpec, D, G, PolyBar, Wire
from . import row as R

WN, WP = 0.60, 0.90          # one finger; the schematics carry the same numbers
PORTS_1IN = ["A", "Y", "VDD", "VSS"]
S = D("VSS", "VDD")
PIN_PAD = (R.Y_M1_MIN, R.GAP_LEVELS["g0"] + 0.21)   # input pin: pad stretched down over the N gate


def _fingers(first_col: int, k: int, gate_net: str, drain: str):
    """k gates after a source column at first_col-1: G D G S G D ... (drains every other)."""
    cols, drains = [], []
    for i in range(k):
        cols.append(G(gate_net))
        if i % 2 == 0:
            cols.append(D(drain, drain))
            drains.append(first_col + 2 * i + 1)
        else:
            cols.append(S)
    return cols, drains


def inverter(name: str, k: int) -> CellSpec:
    cols, drains = _fingers(1, k, "A", "Y")
    cols = [S] + cols
    cols[1] = G("A", "g0", PIN_PAD)
    wires = [Wire("Y", "g1", drains[0], drains[-1])] if len(drains) > 1 else []
    bars = [PolyBar("g0", 1, 2 * k - 1)] if k > 1 else []
    return CellSpec(name, PORTS_1IN, cols, WN, WP, wires, bars)


def buffer(name: str, k: int) -> CellSpec:
    """Stage 1 (1 finger, 2 for k >= 8) drives stage 2 (k fingers)."""
    if k < 8:
        cols = [D("n1", "n1"), G("A", "g0", PIN_PAD), S]
        n1_col, bars = 0, []
    else:
        cols = [S, G("A", "g0", PIN_PAD), D("n1", "n1"), G("A"), S]
        n1_col, bars = 2, [PolyBar("g0", 1, 3)]
    g2 = len(cols)
    c2, drains = _fingers(g2, k, "n1", "Y")
    c2[0] = G("n1", "g1")
    cols += c2
    wires = [Wire("n1", "g1", n1_col, g2)]
    if len(drains) > 1:
        wires.append(Wire("Y", "g1", drains[0], drains[-1]))
    if k > 1:
        bars.append(PolyBar("g0", g2, g2 + 2 * (k - 1)))
    return CellSpec(name, PORTS_1IN, cols, WN, WP, wires, bars)


def tiehi(name: str) -> CellSpec:
    """NMOS diode holds n at VSS; PMOS with gate n drives HI."""
    cols = [S, G("n", "g0"), D("n", "HI")]
    return CellSpec(name, ["HI", "VDD", "VSS"], cols, WN, WP,
                    [Wire("n", "g0", 1, 2), Wire("HI", "g1", 2, 2)])


def tielo(name: str) -> CellSpec:
    """PMOS diode holds n at VDD; NMOS with gate n drives LO."""
    cols = [S, G("n", "g1"), D("LO", "n")]
    return CellSpec(name, ["LO", "VDD", "VSS"], cols, WN, WP,
                    [Wire("n", "g1", 1, 2), Wire("LO", "g0", 2, 2)])


# --- two- and three-input gates (issue 4) ---------------------------------------------
# Same finger widths as the inverter (WN/WP, L 0.45): a series stack of k devices drives
# 1/k of a finger but leaks through k off devices in series, which is what an always-on
# library wants.  Inputs are pins on their gate's poly contact; the pad runs down over the
# N gate (PIN_PAD) or, where a wire crosses below, up over the P gate (PIN_UP).
PIN_UP = (R.GAP_LEVELS["g1"], R.Y_M1_MAX)
PIN_UP_G2 = (R.GAP_LEVELS_NARROW["g2"], R.Y_M1_MAX)


def _pin(net, level="g0", pad=PIN_PAD):
    return G(net, level, pad)


def nand(name: str, inputs: str) -> CellSpec:
    """N stack VSS-A-B-..-Y, P devices in parallel; Y joins the P drains and the stack top on g1."""
    cols = [S]
    for i, a in enumerate(inputs):
        cols.append(_pin(a))
        last = i == len(inputs) - 1
        p_side = "Y" if i % 2 == 0 else "VDD"       # P drains and sources alternate
        cols.append(D("Y" if last else "~", p_side))
    y_cols = [k for k, c in enumerate(cols) if isinstance(c, D) and "Y" in (c.n, c.p)]
    return CellSpec(name, list(inputs) + ["Y", "VDD", "VSS"], cols, WN, WP,
                    [Wire("Y", "g1", y_cols[0], y_cols[-1])])


def nor(name: str, inputs: str) -> CellSpec:
    """N devices in parallel, P stack VDD-A-B-..-Y; Y joins the N drains and the stack end on g1."""
    cols = [S]
    for i, a in enumerate(inputs):
        cols.append(_pin(a))
        last = i == len(inputs) - 1
        n_side = "Y" if i % 2 == 0 else "VSS"       # N drains and sources alternate
        cols.append(D(n_side, "Y" if last else "~"))
    y_cols = [k for k, c in enumerate(cols) if isinstance(c, D) and "Y" in (c.n, c.p)]
    return CellSpec(name, list(inputs) + ["Y", "VDD", "VSS"], cols, WN, WP,
                    [Wire("Y", "g1", y_cols[0], y_cols[-1])])


def and2(name: str, k: int = 1) -> CellSpec:
    """nand2 (N stack VSS-B-A-n) into an inverter of k fingers (k = 1 or 2)."""
    cols = [D("n", "VDD"), _pin("A"), D("~", "n"), _pin("B"), S, G("n", "g1"), D("X", "X")]
    bars = []
    if k == 2:
        cols += [G("n"), S]
        bars = [PolyBar("g1", 5, 7)]
    return CellSpec(name, ["A", "B", "X", "VDD", "VSS"], cols, WN, WP,
                    [Wire("n", "g1", 0, 2), Wire("n", "g1", 2, 5)], bars)


def or2(name: str) -> CellSpec:
    """nor2 (P stack VDD-B-A-n) into an inverter."""
    cols = [D("VSS", "n"), _pin("A"), D("n", "~"), _pin("B"), S, G("n", "g1"), D("X", "X")]
    return CellSpec(name, ["A", "B", "X", "VDD", "VSS"], cols, WN, WP,
                    [Wire("n", "g1", 0, 2), Wire("n", "g1", 2, 5)])


def a21oi(name: str) -> CellSpec:
    """N: VSS-A2-A1-Y stack and B1 Y-VSS; P: A2 and A1 VDD-m in parallel, B1 m-Y.
    m runs on g2 over the A pins, Y on g1 over the B1 pin."""
    cols = [D("VSS", "m"), _pin("A2"), D("~", "VDD"), _pin("A1"), D("Y", "m"), _pin("B1"), D("VSS", "Y")]
    return CellSpec(name, ["A1", "A2", "B1", "Y", "VDD", "VSS"], cols, WN, WP,
                    [Wire("m", "g2", 0, 4), Wire("Y", "g1", 4, 6)])


def o21ai(name: str) -> CellSpec:
    """The dual of a21oi: N: A2 and A1 m-VSS in parallel, B1 Y-m; P: VDD-A2-A1-Y stack and B1.
    m runs on g0 under the A pins (their pads go up), Y on g1 over the B1 pin."""
    cols = [D("m", "VDD"), _pin("A2", "g2", PIN_UP_G2), D("VSS", "~"), _pin("A1", "g2", PIN_UP_G2),
            D("m", "Y"), _pin("B1"), D("Y", "VDD")]
    return CellSpec(name, ["A1", "A2", "B1", "Y", "VDD", "VSS"], cols, WN, WP,
                    [Wire("m", "g0", 0, 4), Wire("Y", "g1", 4, 6)])


def nand2_x2(name: str) -> CellSpec:
    """Two nand2 fingers mirrored about a shared VSS column: Y | B A | VSS | A B | Y.
    The A gates meet by a poly bar under the Y strip, the B pins by a wire on g1, Y on g2."""
    cols = [D("Y", "Y"), _pin("B", "g1"), D("~", "VDD"), _pin("A"), D("VSS", "Y"), G("A"),
            D("~", "VDD"), _pin("B", "g1"), D("Y", "Y")]
    return CellSpec(name, ["A", "B", "Y", "VDD", "VSS"], cols, WN, WP,
                    [Wire("B", "g1", 1, 7), Wire("Y", "g2", 0, 4), Wire("Y", "g2", 4, 8)],
                    [PolyBar("g0", 3, 5)])


def nor2_x2(name: str) -> CellSpec:
    """Two nor2 fingers mirrored about a shared VDD column: Y | B A | VDD | A B | Y.
    Y on g0, the B pins on g1 (pads up), the A gates by a poly bar on g2 (pin pad up)."""
    cols = [D("Y", "Y"), _pin("B", "g1", PIN_UP), D("VSS", "~"), _pin("A", "g2", PIN_UP_G2), D("Y", "VDD"), G("A"),
            D("VSS", "~"), _pin("B", "g1", PIN_UP), D("Y", "Y")]
    return CellSpec(name, ["A", "B", "Y", "VDD", "VSS"], cols, WN, WP,
                    [Wire("B", "g1", 1, 7), Wire("Y", "g0", 0, 4), Wire("Y", "g0", 4, 8)],
                    [PolyBar("g2", 3, 5)])
