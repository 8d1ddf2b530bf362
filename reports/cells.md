# rukeep cells

Written by `python -m rukeep.build` from its own run (build/results.json).
DRC: kit `run_drc.py --no_density` (full deck, 3.3 V rules included, flat mode) on tap | cell | tap: every cell's context on one sheet, 30 um apart, its markers split by cell.
LVS: kit `run_lvs.py` (deep mode) once on the same sheet, each context its own circuit pair, against the CDL exported from the cell's xschem schematic between the same taps.
Kit cell: the sg13g2_stdcell (1.2 V) cell of the same function; area from the kit LEF.

| cell | W x H (um) | area (um2) | transistors | DRC | LVS | kit cell | kit area (um2) | rukeep / kit |
|---|---|---|---|---|---|---|---|---|
| rk_a21oi_1 | 3.36 x 3.78 | 12.70 | 6 | clean | match | sg13g2_a21oi_1 | 9.07 | 1.40 |
| rk_add2_cfar | 75.84 x 3.78 | 286.68 | 82 | clean | match | none | - | - |
| rk_add2_cnear | 75.84 x 3.78 | 286.68 | 82 | clean | match | none | - | - |
| rk_and2_1 | 3.36 x 3.78 | 12.70 | 6 | clean | match | sg13g2_and2_1 | 9.07 | 1.40 |
| rk_and2_2 | 4.32 x 3.78 | 16.33 | 6 | clean | match | sg13g2_and2_2 | 10.89 | 1.50 |
| rk_bout | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_inv_1 | 5.44 | 1.00 |
| rk_buf_1 | 2.40 x 3.78 | 9.07 | 4 | clean | match | sg13g2_buf_1 | 7.26 | 1.25 |
| rk_buf_2 | 3.36 x 3.78 | 12.70 | 4 | clean | match | sg13g2_buf_2 | 9.07 | 1.40 |
| rk_buf_4 | 4.80 x 3.78 | 18.14 | 4 | clean | match | sg13g2_buf_4 | 14.52 | 1.25 |
| rk_buf_8 | 9.12 x 3.78 | 34.47 | 4 | clean | match | sg13g2_buf_8 | 23.59 | 1.46 |
| rk_cam | 9.12 x 3.78 | 34.47 | 16 | clean | match | none | - | - |
| rk_dfrbp_1 | 18.24 x 3.78 | 68.95 | 36 | clean | match | sg13g2_dfrbp_1 | 52.62 | 1.31 |
| rk_dlhq_1 | 6.24 x 3.78 | 23.59 | 12 | clean | match | sg13g2_dlhq_1 | 30.84 | 0.76 |
| rk_fill_1 | 0.48 x 3.78 | 1.81 | 0 | clean | match | sg13g2_fill_1 | 1.81 | 1.00 |
| rk_fill_2 | 0.96 x 3.78 | 3.63 | 0 | clean | match | sg13g2_fill_2 | 3.63 | 1.00 |
| rk_fill_4 | 1.92 x 3.78 | 7.26 | 0 | clean | match | sg13g2_fill_4 | 7.26 | 1.00 |
| rk_fill_8 | 3.84 x 3.78 | 14.52 | 0 | clean | match | sg13g2_fill_8 | 14.52 | 1.00 |
| rk_foot | 1.44 x 3.78 | 5.44 | 1 | clean | match | none | - | - |
| rk_inv_1 | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_inv_1 | 5.44 | 1.00 |
| rk_inv_2 | 2.40 x 3.78 | 9.07 | 2 | clean | match | sg13g2_inv_2 | 7.26 | 1.25 |
| rk_inv_4 | 4.32 x 3.78 | 16.33 | 2 | clean | match | sg13g2_inv_4 | 10.89 | 1.50 |
| rk_inv_8 | 7.68 x 3.78 | 29.03 | 2 | clean | match | sg13g2_inv_8 | 18.14 | 1.60 |
| rk_keep | 3.36 x 3.78 | 12.70 | 2 | clean | match | none | - | - |
| rk_lbit | 5.76 x 3.78 | 21.77 | 12 | clean | match | sg13g2_dlhq_1 | 30.84 | 0.71 |
| rk_lgcp_1 | 9.12 x 3.78 | 34.47 | 18 | clean | match | sg13g2_lgcp_1 | 27.22 | 1.27 |
| rk_mux2_1 | 5.76 x 3.78 | 21.77 | 12 | clean | match | sg13g2_mux2_1 | 18.14 | 1.20 |
| rk_nand2_1 | 2.40 x 3.78 | 9.07 | 4 | clean | match | sg13g2_nand2_1 | 7.26 | 1.25 |
| rk_nand2_2 | 4.32 x 3.78 | 16.33 | 6 | clean | match | sg13g2_nand2_2 | 10.89 | 1.50 |
| rk_nand3_1 | 3.36 x 3.78 | 12.70 | 6 | clean | match | sg13g2_nand3_1 | 9.07 | 1.40 |
| rk_nor2_1 | 2.40 x 3.78 | 9.07 | 4 | clean | match | sg13g2_nor2_1 | 7.26 | 1.25 |
| rk_nor2_2 | 4.32 x 3.78 | 16.33 | 6 | clean | match | sg13g2_nor2_2 | 10.89 | 1.50 |
| rk_nor3_1 | 3.36 x 3.78 | 12.70 | 6 | clean | match | sg13g2_nor3_1 | 9.07 | 1.40 |
| rk_o21ai_1 | 3.36 x 3.78 | 12.70 | 6 | clean | match | sg13g2_o21ai_1 | 9.07 | 1.40 |
| rk_or2_1 | 3.36 x 3.78 | 12.70 | 6 | clean | match | sg13g2_or2_1 | 9.07 | 1.40 |
| rk_prech | 1.44 x 3.78 | 5.44 | 1 | clean | match | none | - | - |
| rk_rdport | 2.40 x 3.78 | 9.07 | 2 | clean | match | none | - | - |
| rk_rom0 | 1.44 x 3.78 | 5.44 | 1 | clean | match | none | - | - |
| rk_rom1 | 1.44 x 3.78 | 5.44 | 1 | clean | match | none | - | - |
| rk_sighold | 2.88 x 3.78 | 10.89 | 4 | clean | match | sg13g2_sighold | 9.07 | 1.20 |
| rk_tap | 0.96 x 3.78 | 3.63 | 0 | clean | match | none | - | - |
| rk_tiehi | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_tiehi | 7.26 | 0.75 |
| rk_tielo | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_tielo | 7.26 | 0.75 |
| rk_xnor2_1 | 5.28 x 3.78 | 19.96 | 10 | clean | match | sg13g2_xnor2_1 | 14.52 | 1.38 |
| rk_xor2_1 | 5.28 x 3.78 | 19.96 | 10 | clean | match | sg13g2_xor2_1 | 14.52 | 1.38 |

Abutment array (every cell, rows R0 / MX / MY / R180 sharing rails, taps at both ends and every <= 35 um): rk_abutment: DRC clean.
XOR against the kit: 191 same-size pairs compared in four orientations on Activ, GatPoly and Metal1; equal cells: none.
