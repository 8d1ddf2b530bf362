"""The rukeep row template: every number that shapes a row, in one place.

Units are micrometres here; `nm()` turns them into layout database units (1 nm).
tech/row.md explains each number and the kit rule that sets it.  Nothing else in
the project may restate these numbers: import them.
"""

def nm(um: float) -> int:
    """Micrometres to database units (1 dbu = 1 nm), rounded to the 5 nm grid."""
    v = int(round(um * 1000))
    if v % 5:
        raise ValueError(f"{um} um is off the 5 nm manufacturing grid")
    return v


DBU = 0.001

# --- kit layers (GDS layer, datatype) -------------------------------------------
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# --- row and site ----------------------------------------------------------------
SITE_W = 0.48        # = Metal2 vertical routing pitch of the ihp-sg13g2 platform
ROW_H = 3.78         # = 9 x 0.42 horizontal routing pitch
SITE_NAME = "rukeep_site"

# --- rails (Metal1, centred on the row edges, shared by flipped rows) -------------
RAIL_W = 0.36        # VSS at y=0, VDD at y=ROW_H

# --- devices -----------------------------------------------------------------------
L_GATE = 0.45        # one poly width for both devices: Gat.a3 (nmos >= 0.45) and Gat.a4 (pmos >= 0.40)
GATE_SPACE = 0.25    # Gat.b1: space between 3.3 V gates on one diffusion (uncontacted stack)
CONT = 0.16          # Cnt.a
CONT_SPACE = 0.18    # Cnt.b
CONT_GATE = 0.11     # Cnt.f: contact on Activ to GatPoly
ACT_ENC_CONT = 0.07  # Cnt.c: Activ enclosure of Cont
ACT_EDGE = 0.155     # Activ to left/right cell edge (>= half of Act.b 0.21; sized so inv_1 fits 3 sites)
ENDCAP = 0.18        # Gat.c: poly end cap over Activ
POLY_ENC_CONT = 0.07  # Cnt.d: GatPoly enclosure of Cont (poly contacts; poly bars reach this far past their level)
ACT_SPACE = 0.21     # Act.b: Activ to Activ across a diffusion break
W_MIN = 0.30         # narrowest diffusion: the kit's sg13_hv_nmos/pmos minimum W
L_MAX = 10.0         # longest gate: the kit's sg13_hv_nmos/pmos maximum L

# N diffusion grows up from Y_N0, P diffusion grows down from Y_P1.
Y_N0 = 0.31
Y_P1 = ROW_H - 0.31  # NW.c1.dig: NWell (ends at the row edge) encloses P+ by 0.31
WN_MAX = 0.90
WP_MAX = 1.35
# NWell and the row's pSD both start at Y_WELL.  pSD.j1 (0.40 to N gate) and
# pSD.i1 (0.40 around P gate) and NW.d1.dig/NW.c1.dig (0.31) all hold with margin.
Y_WELL = 1.665

# Lowest/highest Metal1 of a non-rail net: M1.b (0.18) from the rail edge.
Y_M1_MIN = RAIL_W / 2 + 0.18
Y_M1_MAX = ROW_H - RAIL_W / 2 - 0.18

# --- Metal1 ----------------------------------------------------------------------
M1_SPACE = 0.18      # M1.b
M1_STRIP = 0.22      # width of a contact strip / pin: holds a Via1 (0.19 + 2 x 0.01 V1.c)
M1_WIRE = 0.16       # M1.a: horizontal wire in the gap
M1_ENDCAP = 0.05     # M1.c1
M1_EDGE = 0.09       # Metal1 (except rails) to left/right cell edge: half of M1.b

# Horizontal wiring levels in the gap between N and P diffusion: poly contacts
# sit on them and Metal1 wires run along them (y of the contact's lower edge).
GAP_LEVELS = {"g0": 1.37, "g1": 1.76}
# Three more levels for cells whose diffusions are narrow (wn <= NARROW_WN, wp <= NARROW_WP):
# n0 keeps Cnt 0.14 above N Activ up to 0.76, p0 keeps it below P Activ from 2.87;
# g2 and p0 keep M1.b 0.18 (wire to wire and wire to pad) from g1 and from each other.
GAP_LEVELS_NARROW = {"n0": 0.90, "g2": 2.17, "p0": 2.57}
NARROW_WN = 0.45
NARROW_WP = 0.60
# g2 alone needs only the P side narrow enough: Cnt 0.14 below P Activ (from 2.57 at wp 0.90)
# and M1.b 0.18 from the P strips; cells of the standard widths (wp 0.90) may use it.
G2_WP_MAX = 0.90

# Metal2 (rukeep.draw.M2Path): a few cells join far gates of one net in Metal2, wires on
# these tracks (y of the wire's centre) with a Via1 on a pin pad or full strip at each end.
# Two tracks over the N side (pads down from n0 reach 1.11) and two over the P side (pads
# up from p0 start at 2.52), 0.41 apart: Mn.a 0.20 + Mn.b 0.21.  The via keeps V1.c (0.01)
# and a 0.05 endcap inside the 0.22 pad; the wire keeps Vn.c (0.005) and a 0.05 endcap.
# m2g sits in the gap on pads that span g1..g2 (1.71..2.38): 0.05 endcaps above and below its via.
M2_TRACKS = {"m2n0": 0.52, "m2n1": 0.93, "m2g": 2.05, "m2p1": 2.80, "m2p0": 3.21}
VIA1 = 0.19
M1_ENC_VIA1 = 0.01   # V1.c: Metal1 enclosure of Via1 at its sides (M2_ENDCAP above and below)
M2_WIRE = 0.20
M2_ENDCAP = 0.05

# --- overhangs past the cell boundary so abutted cells merge and row ends stay clean
NWELL_OVER_X = 0.16  # P+ is ACT_EDGE from the edge; NW.c1.dig needs 0.31
PSD_OVER_X = 0.03    # pSD.c needs 0.18 around P+; ACT_EDGE is 0.155
PSD_OVER_TOP = 0.09  # pSD.i1: 0.40 beyond the P gate at Y_P1
TGO_OVER = 0.20      # TGO.a 0.27 over Activ, TGO.c 0.34 over gate (N gate at Y_N0)

# --- taps --------------------------------------------------------------------------
TAP_REACH = 20.0       # LU.a/LU.b: every portion of P+ / N+ Activ within 20 um of a substrate or NWell tie
TAP_PITCH_MAX = 2 * TAP_REACH   # taps in a row at most this far apart
TAP_PITCH = 35.0       # what the block flow uses (margin for the cell widths)

# --- pin grid (for LEF and OpenROAD tracks) ------------------------------------------
TRACK_X_PITCH = 0.48   # Metal2 vertical, offset half a pitch
TRACK_Y_PITCH = 0.42   # Metal1/Metal3 horizontal, offset half a pitch
