"""Column descriptions of the memory-side cells (bit cell, read port, ROM, CAM, line cells).

Each function returns a rukeep.draw.CellSpec; a cell's cell.toml [layout] names one
(rukeep.library.FAMILIES).
The design choices (footer, keeper, signal order) are written in each cell's
schematic and in reports/memory.md; this module only places the devices.

Memory cells use narrow diffusions (WN = WP = 0.40: leakage scales with width,
and speed is not what these cells are for), which frees the narrow gap levels
n0 / g2 / p0 of the row template for the latch's crossing wires.
"""
from .draw import BREAK, CellSpec, D, G, PolyBar, Wire
from . import row as R

WN = WP = 0.40
PAD_DOWN = (R.Y_M1_MIN, R.Y_M1_MIN)      # stretch a gate pin down over its N gate
SIDE_N = ""                                # G(..., p=SIDE_N): N-only gate
KEEP_L = 0.90                              # keeper gate length (two in series): see reports/memory.md


def _latch_cols():
    """The 12-transistor latch, 13 columns:
    WE inverter | clocked inverter D -> X (N clock WE, P clock WB) | X | clocked inverter
    Q -> X (N clock WB, P clock WE) | inverter X -> Q.  The clock columns are split gates.
    X's N and P strips meet through the poly of the X gate (contacts at n0 and p0) so that
    WE and WB cross column 6 on g0..g2."""
    cols = [
        D("WB", "WB"),                                               # 0
        G("WE", "g1", (R.GAP_LEVELS["g1"], R.GAP_LEVELS_NARROW["g2"] + R.CONT)),  # 1  pin WE
        D("VSS", "VDD"),                                             # 2
        G("D", "n0", PAD_DOWN),                                      # 3  pin D
        D("~", "~"),                                                 # 4
        G("WE", "g1", p="WB", ppc="p0"),                             # 5  input clock
        D("X", "X", join=False),                                     # 6
        G("WB", "g0", p="WE", ppc="g2"),                             # 7  feedback clock
        D("~", "~"),                                                 # 8
        G("Q", "g1"),                                                # 9
        D("VSS", "VDD"),                                             # 10
        G("X", ("n0", "p0")),                                        # 11
        D("Q", "Q"),                                                 # 12
    ]
    wires = [Wire("WE", "g1", 1, 5), Wire("WE", "g2", 1, 7),
             Wire("WB", "g0", 0, 7), Wire("WB", "p0", 0, 5),
             Wire("X", "n0", 6, 11), Wire("X", "p0", 6, 11),
             Wire("Q", "g1", 9, 12)]
    return cols, wires


def lbit(name: str) -> CellSpec:
    cols, wires = _latch_cols()
    return CellSpec(name, ["D", "WE", "Q", "VDD", "VSS"], cols, WN, WP, wires)


def cam(name: str) -> CellSpec:
    """Latch, then an N-only compare: ML |SL| . |X| VG |Q| . |SLB| ML.
    X reaches the compare as a poly bar on g1 (under the Q strip), Q as a Metal1 wire on p0."""
    cols, wires = _latch_cols()
    c0 = len(cols) + 1
    cols += [BREAK,
             D("ML", ""), G("SL", "n0", PAD_DOWN, p=SIDE_N), D("~", ""), G("X", p=SIDE_N),
             D("VG", ""), G("Q", "p0", p=SIDE_N), D("~", ""), G("SLB", "n0", PAD_DOWN, p=SIDE_N), D("ML", "")]
    wires += [Wire("ML", "g0", c0, c0 + 8), Wire("Q", "p0", 12, c0 + 5), Wire("VG", "n0", c0 + 4, c0 + 4)]
    bars = [PolyBar("g1", 11, c0 + 3)]
    return CellSpec(name, ["D", "WE", "SL", "SLB", "ML", "VG", "VDD", "VSS"], cols, WN, WP, wires, bars)


def rdport(name: str) -> CellSpec:
    """RBL |RWL| . |Q| VG, N only."""
    cols = [D("RBL", ""), G("RWL", "g0", PAD_DOWN, p=SIDE_N), D("~", ""),
            G("Q", "g1", (R.GAP_LEVELS["g1"], R.GAP_LEVELS_NARROW["p0"] + R.CONT), p=SIDE_N), D("VG", "")]
    wires = [Wire("RBL", "g2", 0, 0), Wire("VG", "g2", 4, 4)]
    return CellSpec(name, ["RWL", "Q", "RBL", "VG", "VDD", "VSS"], cols, WN, WP, wires)


def rom(name: str, bit: int) -> CellSpec:
    """One NMOS on WL.  rom1: drain on BL.  rom0: drain on VG (BL is a pin only).
    Same columns, same gate, same pin places; only Metal1 of column 0 differs."""
    left = "BL" if bit else "VG"
    wl_pad = (R.GAP_LEVELS["g0"], R.GAP_LEVELS["g1"] + R.CONT)
    cols = [D(left, ""), G("WL", "g0", wl_pad, p=SIDE_N), D("VG", "")]
    wires = [Wire("VG", "g2", 2, 2), Wire("BL", "g2", 0, 1)]
    if not bit:
        wires.append(Wire("VG", "n0", 0, 2))
    return CellSpec(name, ["WL", "BL", "VG", "VDD", "VSS"], cols, WN, WP, wires)


def prech(name: str) -> CellSpec:
    """P only: VDD |REQ| BL."""
    cols = [D("", "VDD"), G("", p="REQ", ppc="g1", ppad=PAD_DOWN), D("", "BL")]
    return CellSpec(name, ["REQ", "BL", "VDD", "VSS"], cols, WN, 0.80, [Wire("BL", "g0", 2, 2)])


def foot(name: str) -> CellSpec:
    """N only: VSS |REQ| VG."""
    cols = [D("VSS", ""), G("REQ", "g0", PAD_DOWN, p=SIDE_N), D("VG", "")]
    return CellSpec(name, ["REQ", "VG", "VDD", "VSS"], cols, 0.80, WP, [Wire("VG", "g1", 2, 2)])


def keep(name: str) -> CellSpec:
    """P only: VDD |Y| . |Y| BL, the two gates (L = KEEP_L) joined by a poly bar."""
    cols = [D("", "VDD"), G("", p="Y", ppc="g1", ppad=PAD_DOWN, l=KEEP_L), D("", "~"), G("", p="Y", l=KEEP_L),
            D("", "BL")]
    return CellSpec(name, ["Y", "BL", "VDD", "VSS"], cols, WN, WP, [Wire("BL", "g0", 4, 4)],
                    [PolyBar("g1", 1, 3)])


def bout(name: str) -> CellSpec:
    """Inverter BL -> Y."""
    cols = [D("VSS", "VDD"), G("BL", "g0", PAD_DOWN), D("Y", "Y")]
    return CellSpec(name, ["BL", "Y", "VDD", "VSS"], cols, WN, 0.80)
