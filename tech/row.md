# The rukeep row template

The numbers live in `rukeep/row.py` and nowhere else; this page says why each is what it is.
Rules are the kit's (ihp-sg13g2 layout rules, as checked by `libs.tech/klayout/tech/drc`); "hv" = inside ThickGateOx.

## Row and site
| what | value | set by |
|---|---|---|
| site width | 0.48 um | the platform's Metal2 vertical routing pitch (0.48), so every cell edge is on a Metal2 track grid |
| row height | 3.78 um | 9 horizontal Metal1/Metal3 tracks of 0.42; the smallest height that holds n 0.90 + p 1.35 um fingers with the hv gap rules below and two wiring levels between the diffusions |
| Metal1 rails | 0.36 um wide, centred on the row edges (VSS at y = 0, VDD at y = 3.78) | shared by flipped rows; the PDN followpin width must equal this |
| pin grid | Metal2 vertical at 0.48 pitch (offset 0.24), horizontal at 0.42 (offset 0.21) | ORFS tracks for this row; input pins are stretched vertically so several horizontal tracks cross them |

## Devices
| what | value | set by |
|---|---|---|
| gate length | 0.45 um, both devices | Gat.a3 (hv nmos >= 0.45); pmos could be 0.40 (Gat.a4) but one poly width keeps columns straight and cuts pmos leakage |
| gate-to-gate on uncontacted diffusion | 0.25 | Gat.b1 |
| contact to gate | 0.11 | Cnt.f |
| diffusion break | Activ of the next segment 0.21 after the last | Act.b |
| poly around a contact | 0.07 (poly contacts; a poly bar reaches this far past its level) | Cnt.d |
| device limits | W >= 0.30, L <= 10 um; `draw` refuses other descriptions | the kit's sg13_hv_nmos / sg13_hv_pmos limits (minW 0.30u, maxL 10u in `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json`) |
| Activ to left/right cell edge | 0.155 | >= half of Act.b (0.21); chosen so that a one-finger inverter is 3 sites |
| N diffusion | from y = 0.31 up, at most 0.90 wide | contacts of non-VSS nets keep Metal1 0.18 (M1.b) from the rail |
| P diffusion | from y = 3.47 down, at most 1.35 wide | NW.c1.dig: the NWell ends at the row edge, 0.31 above the P+ |
| NWell / row pSD lower edge | y = 1.665 | pSD.j1 0.40 to the highest N gate (1.21), pSD.i1 0.40 to the lowest P gate (2.12), NW.d1.dig / NW.c1.dig 0.31 |
| gap levels g0 / g1 | poly contacts and Metal1 wires at y = 1.37 / 1.76 (contact lower edge) | Cnt 0.14 to Activ, M1.b 0.18 between the levels and to the diffusion strips |
| narrow levels n0 / g2 / p0 | 0.90 / 2.17 / 2.57, only in cells with N diffusion <= 0.45 and P diffusion <= 0.60 wide; g2 alone also in cells with P diffusion <= 0.90 | n0: Cnt 0.14 above N Activ ending at 0.76; p0: Cnt 0.14 below P Activ starting at 2.87; M1.b 0.18 wire-to-wire and wire-to-pad between neighbouring levels |
| longer gates | L 0.90 on the data gates of latch and flip-flop keepers, 1.00 in the bus keeper (`G.l`) | leakage where speed does not matter: ngspice, tt, 3.3 V across an off device (Vgs 0): NMOS W 0.6 28.9 pA at L 0.45, 4.8 pA at L 0.90 (125 C; 76 fA / 6.3 fA at 27 C); PMOS W 0.9 40.5 pA / 11.8 pA (125 C); a stack of two L 0.45 NMOS 6.5 pA (125 C) |
| Metal2 tracks | y = 0.52 / 0.93 (over N), 2.05 (in the gap), 2.80 / 3.21 (over P), wire 0.20 | only where a net cannot cross a cell in Metal1 (the flip-flop: CLK, the master output, the clear line and the slave output e to both output stages); Mn.a 0.20 + Mn.b 0.21 between tracks; each Via1 sits on a pin pad or full strip with V1.c 0.01 and 0.05 endcaps; rukeep.lef declares the Metal2 as OBS |

## Edges: how cells abut and how rows end
Every cell draws the same layers at its edges, so any two cells abut in any orientation, and a row end needs no end cell:
- **DigiBnd** covers the cell boundary. Inside it the kit relaxes the hv NWell rules (NW.c1/d1/e1 become 0.31/0.31/0.24, layout rules section 8.1 for ThickGateOx digital); without it the row would be ~1 um taller.
- **ThickGateOx** overhangs the boundary by 0.20 on all sides (TGO.a 0.27 over Activ, TGO.c 0.34 over the N gate at 0.31 from the edge); neighbours' oxide merges.
- **NWell** spans x -0.16 .. W + 0.16 and y 1.665 .. 3.78 (NW.c1.dig at a row end: P+ is 0.155 from the edge).
- **pSD** over the P half spans x -0.03 .. W + 0.03 (pSD.c 0.18 around P+) and up to 3.87 (pSD.i1 0.40 beyond the P gate). N diffusion is N+ by having no pSD.
- Metal1 other than rails stays 0.09 from the left/right edges; poly and Activ stay >= 0.105.

## Taps
Cells are tapless. `rk_tap` (2 sites) ties the substrate to VSS (P+ in its own pSD, 0.16 inside every side: pSD.b to a neighbouring tap, pSD.j1 to an N gate across the rail) and the NWell to VDD (N+ with no pSD). LU.a/LU.b ask every diffusion to be within 20 um of a tie, so taps go at most 40 um apart; the block flow uses 35 um (`TAP_PITCH`).

## How this is checked
`python -m rukeep.build` places every cell between two taps and runs the full kit DRC; it also builds an abutment array (every cell, rows R0/MX/MY/R180 sharing rails, taps at row ends and every <= 35 um) and runs the full deck on it. See `reports/cells.md`.
