"""Column descriptions of the rukeep cell families (rukeep.draw.CellSpec).

Each function returns a CellSpec; a cell's cell.toml [layout] names one and its
arguments (the keyword arguments below; rukeep.library.FAMILIES lists them).
  inverter, buffer, tiehi, tielo     drive: `fingers` parallel fingers of WN/WP (tie cells: one)
  nand, nor, and2, or2, a21oi, o21ai, nand2_x2, nor2_x2
                                     the same finger widths, series stacks uncontacted
  xor2 (and xnor2), mux2, latch, clock_gate, bus_keeper, flip_flop
                                     narrow diffusions (five gap levels), split clock gates,
                                     storage nodes joined through the poly of the gate they drive
The schematics carry the same device widths and lengths; LVS checks that they agree.
"""
from .draw import BREAK, CellSpec, D, G, M1, M2Path, PolyBar, Wire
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


def inverter(name: str, fingers: int) -> CellSpec:
    cols, drains = _fingers(1, fingers, "A", "Y")
    cols = [S] + cols
    cols[1] = G("A", "g0", PIN_PAD)
    wires = [Wire("Y", "g1", drains[0], drains[-1])] if len(drains) > 1 else []
    bars = [PolyBar("g0", 1, 2 * fingers - 1)] if fingers > 1 else []
    return CellSpec(name, PORTS_1IN, cols, WN, WP, wires, bars)


def buffer(name: str, fingers: int) -> CellSpec:
    """Stage 1 (1 finger, 2 for fingers >= 8) drives stage 2 (`fingers` fingers)."""
    if fingers < 8:
        cols = [D("n1", "n1"), G("A", "g0", PIN_PAD), S]
        n1_col, bars = 0, []
    else:
        cols = [S, G("A", "g0", PIN_PAD), D("n1", "n1"), G("A"), S]
        n1_col, bars = 2, [PolyBar("g0", 1, 3)]
    g2 = len(cols)
    c2, drains = _fingers(g2, fingers, "n1", "Y")
    c2[0] = G("n1", "g1")
    cols += c2
    wires = [Wire("n1", "g1", n1_col, g2)]
    if len(drains) > 1:
        wires.append(Wire("Y", "g1", drains[0], drains[-1]))
    if fingers > 1:
        bars.append(PolyBar("g0", g2, g2 + 2 * (fingers - 1)))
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


def and2(name: str, fingers: int) -> CellSpec:
    """nand2 (N stack VSS-B-A-n) into an inverter of 1 or 2 fingers."""
    cols = [D("n", "VDD"), _pin("A"), D("~", "n"), _pin("B"), S, G("n", "g1"), D("X", "X")]
    bars = []
    if fingers == 2:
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


# --- narrow cells: five gap levels --------------------------------------------------------
# Cells whose wiring needs more than g0..g2 use the narrow diffusions of the row template
# (N 0.45, P 0.60), which open the levels n0 and p0 as well.  They leak and drive 3/4 and
# 2/3 of a standard finger.
WN_NARROW, WP_NARROW = R.NARROW_WN, R.NARROW_WP
LV = {**R.GAP_LEVELS, **R.GAP_LEVELS_NARROW}
PIN_DOWN_N0 = (R.Y_M1_MIN, LV["n0"])                  # pad from an n0 contact down over the N gate
PIN_UP_P0 = (LV["p0"], R.Y_M1_MAX)                    # pad from a p0 contact up over the P gate


def xor2(name: str, xnor: bool = False) -> CellSpec:
    """xor2 = a21oi(A, B, nor2(A, B)); xnor2 = o21ai(A, B, nand2(A, B)), the same columns with
    N and P exchanged.  Two diffusion stretches:
      nor2  (VSS+n | A | ~ | B | n):   n full strip | A | VSS/~ | B | n/VDD
      a21oi (A, B stack, n across):    VSS/m | B | ~/VDD | A | Y/m | n | VSS/Y
    n runs on g0 (xnor: g2) from the first column to the n gate; A on g2 (g0) from its pin to
    its second gate; the B gates meet by a poly bar on g1 under everything; m and Y sit on the
    outer levels p0 and n0 (xnor: n0 and p0)."""
    lo, hi = ("n0", "p0") if not xnor else ("p0", "n0")
    n_lv, a_lv = ("g0", "g2") if not xnor else ("g2", "g0")
    a_pin = PIN_UP_G2 if not xnor else PIN_PAD
    b_pin = PIN_DOWN_N0 if not xnor else PIN_UP_P0
    if not xnor:
        cols = [D("n", "n"), G("A", a_lv, a_pin), D("VSS", "~"), G("B", lo, b_pin), D("n", "VDD"), BREAK,
                D("VSS", "m"), G("B"), D("~", "VDD"), G("A", a_lv), D("Y", "m"), G("n", n_lv), D("VSS", "Y")]
    else:
        cols = [D("n", "n"), G("A", a_lv, a_pin), D("~", "VDD"), G("B", lo, b_pin), D("VSS", "n"), BREAK,
                D("m", "VDD"), G("B"), D("VSS", "~"), G("A", a_lv), D("m", "Y"), G("n", n_lv), D("Y", "VDD")]
    wires = [Wire("n", n_lv, 0, 4), Wire("n", n_lv, 4, 11), Wire("A", a_lv, 1, 9),
             Wire("m", hi, 6, 10), Wire("Y", lo, 10, 12)]
    return CellSpec(name, ["A", "B", "Y", "VDD", "VSS"], cols, WN_NARROW, WP_NARROW, wires,
                    [PolyBar("g1", 3, 7)])


def _tristate_pair(ck, ckb, a, node):
    """Columns 0..11 shared by the mux and the latch: an inverter ck -> ckb (columns 0-2),
    a clocked inverter from gate `a` (column 3) into `node` enabled while ck is high (N clock
    ck, P clock ckb: split column 5), `node` (column 6), a second clocked inverter into `node`
    enabled while ck is low (split column 7; its data gate, column 9, is the caller's), and
    the gate of `node` (column 11).  The clock phases cross `node` on g0..g2: ck on g1 and g2,
    ckb on g0 and p0; the N and P strips of `node` meet through the poly of column 11
    (contacts on n0 and p0).  Column 12 (the output) is the caller's."""
    cols = [
        D(ckb, ckb),                                                  # 0
        G(ck, ("g1", "g2"), (LV["g1"], LV["g2"] + R.CONT)),           # 1  pin
        S,                                                            # 2
        G(a, "n0", PIN_DOWN_N0),                                      # 3  pin
        D("~", "~"),                                                  # 4
        G(ck, "g1", p=ckb, ppc="p0"),                                 # 5
        D(node, node, join=False),                                    # 6
        G(ckb, "g0", p=ck, ppc="g2"),                                 # 7
        D("~", "~"),                                                  # 8
        None,                                                         # 9  gate b: the caller's
        S,                                                            # 10
        G(node, ("n0", "p0")),                                        # 11
    ]
    wires = [Wire(ck, "g1", 1, 5), Wire(ck, "g2", 1, 7), Wire(ckb, "g0", 0, 7), Wire(ckb, "p0", 0, 5),
             Wire(node, "n0", 6, 11), Wire(node, "p0", 6, 11)]
    return cols, wires


def mux2(name: str) -> CellSpec:
    """X = S ? A1 : A0: clocked inverters A1 (on while S=1) and A0 (on while S=0) into nX,
    then an inverter nX -> X."""
    cols, wires = _tristate_pair("S", "Sb", "A1", "nX")
    cols[9] = G("A0", "g1", (LV["g0"], LV["g2"] + R.CONT))
    cols.append(D("X", "X"))
    return CellSpec(name, ["A0", "A1", "S", "X", "VDD", "VSS"], cols, WN_NARROW, WP_NARROW, wires)


L_KEEP = 0.90   # feedback (keeper) gates of latches: 1/6 the NMOS and 1/3 the PMOS off current of L 0.45


def latch(name: str) -> CellSpec:
    """D latch, transparent while GATE is high (sg13g2_dlhq_1): D -> clocked inverter -> m ->
    inverter -> Q, and Q -> clocked inverter (long channel, on while GATE is low) -> m."""
    cols, wires = _tristate_pair("GATE", "GN", "D", "m")
    cols[9] = G("Q", "g1", l=L_KEEP)
    cols.append(D("Q", "Q"))
    wires.append(Wire("Q", "g1", 9, 12))
    return CellSpec(name, ["D", "GATE", "Q", "VDD", "VSS"], cols, WN_NARROW, WP_NARROW, wires)


def clock_gate(name: str) -> CellSpec:
    """Integrated clock gate (sg13g2_lgcp_1): a latch transparent while CLK is low holds GATE
    as Q; GCLK = CLK & Q from a nand2 and an inverter after a diffusion break.
    CN (inverter of CLK) crosses X on g1 and g2, CLK on p0 and g0; CLK then jogs up beside
    column 7 and runs on g2 to the nand.  Q and the nand output nn meet their N and P strips
    through the poly of the gate they drive (contacts on g1/p0 and n0/p0)."""
    cols = [
        D("CN", "CN"),                                                # 0
        G("CLK", ("g0", "p0"), {"p0": PIN_UP_P0}),                    # 1  pin
        S,                                                            # 2
        G("GATE", "n0", PIN_DOWN_N0),                                 # 3  pin
        D("~", "~"),                                                  # 4
        G("CN", "g1", p="CLK", ppc="p0"),                             # 5  latch input, on while CLK low
        D("X", "X", join=False),                                      # 6
        G("CLK", "g0", p="CN", ppc="g2"),                             # 7  keeper, on while CLK high
        D("~", "~"),                                                  # 8
        G("Q", "g1", l=L_KEEP),                                       # 9
        S,                                                            # 10
        G("X", ("n0", "p0")),                                         # 11
        D("Q", "Q", join=False),                                      # 12
        BREAK,                                                        # 13
        D("nn", "VDD"),                                               # 14
        G("Q", ("g1", "p0")),                                         # 15
        D("~", "nn"),                                                 # 16
        G("CLK", "g2"),                                               # 17
        S,                                                            # 18
        G("nn", ("n0", "p0")),                                        # 19
        D("GCLK", "GCLK"),                                            # 20
    ]
    wires = [Wire("CN", "g1", 0, 5), Wire("CN", "g2", 0, 7), Wire("CLK", "p0", 1, 5), Wire("CLK", "g0", 1, 7),
             Wire("X", "n0", 6, 11), Wire("X", "p0", 6, 11),
             Wire("Q", "g1", 9, 12), Wire("Q", "g1", 12, 15), Wire("Q", "p0", 12, 15),
             Wire("nn", "n0", 14, 19), Wire("nn", "p0", 16, 19)]
    jog = (8, 0.03)   # column 8 is uncontacted: 0.35 from the pads of column 7, so shift the jog right
    paths = [M1("CLK", [(7, "g0"), (jog, "g0"), (jog, "g2"), (17, "g2")])]
    return CellSpec(name, ["CLK", "GATE", "GCLK", "VDD", "VSS"], cols, WN_NARROW, WP_NARROW, wires, paths=paths)


L_HOLD = 1.00   # the bus keeper's feedback inverter: weak enough for any rukeep driver to overturn


def bus_keeper(name: str) -> CellSpec:
    """Hold cell on SH (sg13g2_sighold): SH -> inverter -> x, x -> long-channel inverter -> SH."""
    cols = [D("SH", "SH"), G("x", "g1", l=L_HOLD), S, G("SH", "g0"), D("x", "x")]
    return CellSpec(name, ["SH", "VDD", "VSS"], cols, WN_NARROW, WP_NARROW,
                    [Wire("SH", "g0", 0, 3), Wire("x", "g1", 1, 4)])


PIN_DOWN_G0 = (R.Y_M1_MIN, LV["g0"])
MID = (LV["g1"], LV["g2"] + R.CONT)         # one pad over contacts on g1 and g2: holds a Via1 on m2g


def flip_flop(name: str) -> CellSpec:
    """D flip-flop on the rising CLK edge with asynchronous clear (sg13g2_dfrbp_1).

    Master latch (transparent while CLK low; the clock-gate latch of clock_gate):
        D -> clocked inverter -> a -> nor2(a, R) -> b, b -> clocked inverter -> a
    an inverter RESET_B -> R;
    slave latch (transparent while CLK high; the latch of `latch`), with its own clock inverter:
        b -> clocked inverter -> c -> nor2(c, R) -> e, e -> clocked inverter -> c
    outputs, each with its own driver: e -> inverter -> Q_N, and e -> inverter -> x -> inverter -> Q.
    Q's inverter loads only x, which is not on Q_N's path; Q_N's inverter loads e, so Q_N's load
    still reaches Q through that inverter's gate-drain (Miller) capacitance on e, within the 2 %
    that tests/test_outputs_independent.py allows (1 against 100 fF on the other output).
    Q = !c would save a stage and two devices, but c rises slowly (clocked PMOS stack after CN2)
    and the Miller capacitance of Q's inverter on c moved Q_N's rise by 2.2 %.
    R = 1 forces b = 0 and e = 0 in both loops, so Q = 0 and Q_N = 1 whatever CLK does.
    Each clock inverter's (and each output stage's) output is a full strip that no Metal1 can
    cross, so four nets cross in Metal2 (row.M2_TRACKS): CLK to the slave's clock inverter, b to
    the slave's input, R to the slave's nor2, e to the inverters of x and Q_N (over x and Q, so
    that Q_N's strip stays clear of e and x).  The keepers' data gates are L_KEEP long."""
    g1, g2c = LV["g1"], LV["g2"] + R.CONT
    cols = [
        D("CN", "CN"),                                                # 0  master clock inverter
        G("CLK", ("g0", "p0"), {"p0": PIN_UP_P0}),                    # 1  pin; Via1 on m2p0
        S,                                                            # 2
        G("D", "n0", PIN_DOWN_N0),                                    # 3  pin
        D("~", "~"),                                                  # 4
        G("CN", "g1", p="CLK", ppc="p0"),                             # 5  input, on while CLK low
        D("a", "a", join=False),                                      # 6
        G("CLK", "g0", p="CN", ppc="g2"),                             # 7  keeper, on while CLK high
        D("~", "~"),                                                  # 8
        G("b", ("g1", "g2"), MID, l=L_KEEP),                          # 9  Via1 on m2g
        S,                                                            # 10
        G("a", ("n0", "p0")),                                         # 11 nor2(a, R) -> b
        D("b", "~"),                                                  # 12
        G("R", "g0", PIN_DOWN_G0),                                    # 13 Via1 on m2n0
        D("VSS", "b"),                                                # 14
        BREAK,                                                        # 15
        S,                                                            # 16 RESET_B -> R
        G("RESET_B", "g2", PIN_UP_G2),                               # 17 pin
        D("R", "R"),                                                  # 18
        BREAK,                                                        # 19
        D("CN2", "CN2"),                                              # 20 slave clock inverter
        G("CLK", ("g1", "g2"), MID),                                  # 21 Via1 on m2g
        S,                                                            # 22
        G("b", "n0", PIN_DOWN_N0),                                    # 23 Via1 on m2n1
        D("~", "~"),                                                  # 24
        G("CLK", "g1", p="CN2", ppc="p0"),                            # 25 input, on while CLK high
        D("c", "c", join=False),                                      # 26
        G("CN2", "g0", p="CLK", ppc="g2"),                            # 27 keeper, on while CLK low
        D("~", "~"),                                                  # 28
        G("e", ("g1", "g2"), MID, l=L_KEEP),                          # 29
        S,                                                            # 30
        G("c", ("n0", "p0")),                                         # 31 nor2(c, R) -> e
        D("e", "~"),                                                  # 32
        G("R", "g0", PIN_DOWN_G0),                                    # 33 Via1 on m2n0
        D("VSS", "e"),                                                # 34
        BREAK,                                                        # 35
        D("x", "x"),                                                  # 36 e -> x
        G("e", ("g1", "g2"), MID),                                    # 37 Via1 on m2g
        S,                                                            # 38
        G("x", "g0"),                                                 # 39 x -> Q
        D("Q", "Q"),                                                  # 40
        BREAK,                                                        # 41
        S,                                                            # 42 e -> Q_N
        G("e", ("g1", "g2"), MID),                                    # 43 Via1 on m2g
        D("Q_N", "Q_N"),                                              # 44
    ]
    wires = [Wire("CN", "g1", 0, 5), Wire("CN", "g2", 0, 7), Wire("CLK", "p0", 1, 5), Wire("CLK", "g0", 1, 7),
             Wire("a", "n0", 6, 11), Wire("a", "p0", 6, 11),
             Wire("b", "g1", 9, 12), Wire("b", "g2", 9, 14),
             Wire("R", "g0", 13, 18),
             Wire("CLK", "g1", 21, 25), Wire("CLK", "g2", 21, 27), Wire("CN2", "g0", 20, 27), Wire("CN2", "p0", 20, 25),
             Wire("c", "n0", 26, 31), Wire("c", "p0", 26, 31),
             Wire("e", "g1", 29, 32), Wire("e", "g2", 29, 34),
             Wire("x", "g0", 36, 39)]
    metal2 = [M2Path("CLK", [(1, "m2p0"), (21, "m2p0"), (21, "m2g")]),
              M2Path("b", [(9, "m2g"), (10, "m2g"), (10, "m2n1"), (23, "m2n1")]),
              M2Path("R", [(13, "m2n0"), (33, "m2n0")]),
              M2Path("e", [(29, "m2g"), (37, "m2g")]), M2Path("e", [(37, "m2g"), (43, "m2g")])]
    return CellSpec(name, ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"], cols, WN_NARROW, WP_NARROW,
                    wires, metal2=metal2)
