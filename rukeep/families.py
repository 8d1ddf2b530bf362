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
