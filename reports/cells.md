# rukeep cells

Written by `python -m rukeep.build` from its own run (build/results.json).
DRC: kit `run_drc.py --no_density` (full deck, 3.3 V rules included) on tap | cell | tap.
LVS: kit `run_lvs.py` on the same, against the CDL exported from the cell's xschem schematic.
Kit cell: the sg13g2_stdcell (1.2 V) cell of the same function; area from the kit LEF.

| cell | W x H (um) | area (um2) | transistors | DRC | LVS | kit cell | kit area (um2) | rukeep / kit |
|---|---|---|---|---|---|---|---|---|
| rk_buf_1 | 2.40 x 3.78 | 9.07 | 4 | clean | match | sg13g2_buf_1 | 7.26 | 1.25 |
| rk_buf_2 | 3.36 x 3.78 | 12.70 | 4 | clean | match | sg13g2_buf_2 | 9.07 | 1.40 |
| rk_buf_4 | 4.80 x 3.78 | 18.14 | 4 | clean | match | sg13g2_buf_4 | 14.52 | 1.25 |
| rk_buf_8 | 9.12 x 3.78 | 34.47 | 4 | clean | match | sg13g2_buf_8 | 23.59 | 1.46 |
| rk_fill_1 | 0.48 x 3.78 | 1.81 | 0 | clean | match | sg13g2_fill_1 | 1.81 | 1.00 |
| rk_fill_2 | 0.96 x 3.78 | 3.63 | 0 | clean | match | sg13g2_fill_2 | 3.63 | 1.00 |
| rk_fill_4 | 1.92 x 3.78 | 7.26 | 0 | clean | match | sg13g2_fill_4 | 7.26 | 1.00 |
| rk_fill_8 | 3.84 x 3.78 | 14.52 | 0 | clean | match | sg13g2_fill_8 | 14.52 | 1.00 |
| rk_inv_1 | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_inv_1 | 5.44 | 1.00 |
| rk_inv_2 | 2.40 x 3.78 | 9.07 | 2 | clean | match | sg13g2_inv_2 | 7.26 | 1.25 |
| rk_inv_4 | 4.32 x 3.78 | 16.33 | 2 | clean | match | sg13g2_inv_4 | 10.89 | 1.50 |
| rk_inv_8 | 7.68 x 3.78 | 29.03 | 2 | clean | match | sg13g2_inv_8 | 18.14 | 1.60 |
| rk_tap | 0.96 x 3.78 | 3.63 | 0 | clean | match | none | - | - |
| rk_tiehi | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_tiehi | 7.26 | 0.75 |
| rk_tielo | 1.44 x 3.78 | 5.44 | 2 | clean | match | sg13g2_tielo | 7.26 | 0.75 |

Abutment array (every cell, rows R0 / MX / MY / R180 sharing rails, taps at both ends and every <= 35 um): rk_abutment: DRC clean.
XOR against the kit: 68 same-size pairs compared in four orientations on Activ, GatPoly and Metal1; equal cells: none.
