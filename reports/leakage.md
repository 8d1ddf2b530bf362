# rukeep leakage

Written by `python -m rukeep.build` from its own run (rukeep/characterise/, rukeep/benches/char_report.py).

Bench: one ngspice `.op` with one instance of the cell per state, each with its own VDD source;
leakage = the power delivered by VDD and by the input sources (gate and junction leakage through the inputs
counted).  States: every input combination (comb, tie); for latches and flip-flops every input combination
with every stored value it can hold; for dynamic (precharged-line) cells every combination of input and line pins
driven by sources, less the states in which the sources drive more than 1 uW through
the cell (a line driven against a conducting path: not a standby state) and those its cell.toml calls
`illegal` (the adders' carry-in with both rails up), at most 16 states (a fixed, seeded
sample).  A state with a memory (a stored value, a precharged node) is held by `.nodeset`s from the cell's
logic: a switch-level evaluation of its netlist through the pin events that write the state (a latch or
flip-flop: store the value, then move to the inputs; a dynamic cell: from precharge); where that leaves a
loop unwritten, the node voltages of a transient of the same events.  After the solve every loop must have
stayed in that state and every output of a latch or flip-flop show the stored value.  Netlists: extracted (for leakage with the wire resistors shorted, rukeep.pex.lumped: no DC figure changes).

| corner | models | supply | temperature |
|---|---|---|---|
| typical | mos_tt (hv) | 3.30 V | 25 C |
| hot | mos_tt (hv) | 3.30 V | 125 C |
| slow (Liberty corner) | mos_ss (hv) | 3.00 V | 125 C |

## The same bench on the kit's latch sg13g2_dlhq_1

Kit netlist (`sg13g2_stdcell.spice`), lv models (`cornerMOSlv.lib`), the six `when` states of the kit Liberty
(each written into the latch, then held), mean over the states as the kit's `cell_leakage_power` is.

| state (`when`) | bench tt 1.2 V 25 C (pW) | kit Liberty typ 1.2 V 25 C (pW) | bench tt 1.2 V 125 C (pW) | bench ss 1.08 V 125 C (pW) | kit Liberty slow 1.08 V 125 C (pW) |
|---|---|---|---|---|---|
| !D&!GATE&!Q | 332 | 354 | 12274 | 1632 | 1649 |
| !D&!GATE&Q | 317 | 340 | 11812 | 1375 | 1392 |
| !D&GATE&!Q | 361 | 382 | 13388 | 1840 | 1857 |
| D&!GATE&!Q | 395 | 417 | 16088 | 2107 | 2125 |
| D&!GATE&Q | 329 | 350 | 12559 | 1549 | 1566 |
| D&GATE&Q | 347 | 369 | 13018 | 1598 | 1615 |
| **mean** | **347** | **369** | **13190** | **1683** | **1701** |

The bench gives 347 pW for sg13g2_dlhq_1 at typ 1.2 V 25 C against the kit Liberty's 369 pW (-5.9 %), and 1683 pW against 1701 pW at slow 1.08 V 125 C (-1.0 %): the bench reproduces the kit's figure to within a few per cent (every state is lower by a similar amount at typ).

## rukeep cells

pW; mean over the states / worst state; the last column is the typical mean against sg13g2_dlhq_1 on the same bench at typ 1.2 V 25 C. These figures are reported, not pass marks.

| cell | kind | states | typ mean | typ worst | hot mean | hot worst | slow mean | slow worst | typ mean / dlhq_1 typ |
|---|---|---|---|---|---|---|---|---|---|
| rk_a21oi_1 | comb | 8 | 0.543 | 0.716 | 174 | 309 | 50.7 | 119 | 0.0016 |
| rk_add2_cfar | dynamic | 16 | 4.90 | 6.27 | 1408 | 1946 | 373 | 478 | 0.0141 |
| rk_add2_cnear | dynamic | 16 | 4.89 | 5.61 | 1422 | 1731 | 371 | 435 | 0.0141 |
| rk_and2_1 | comb | 4 | 1.07 | 1.67 | 277 | 423 | 80.0 | 123 | 0.0031 |
| rk_and2_2 | comb | 4 | 1.66 | 1.90 | 423 | 520 | 124 | 141 | 0.0048 |
| rk_bout | comb | 2 | 0.412 | 0.650 | 119 | 151 | 31.5 | 48.7 | 0.0012 |
| rk_buf_1 | comb | 2 | 0.956 | 0.956 | 261 | 261 | 70.9 | 70.9 | 0.0028 |
| rk_buf_2 | comb | 2 | 1.43 | 1.67 | 391 | 423 | 106 | 123 | 0.0041 |
| rk_buf_4 | comb | 2 | 2.38 | 3.10 | 651 | 747 | 176 | 229 | 0.0069 |
| rk_buf_8 | comb | 2 | 4.75 | 6.19 | 1301 | 1495 | 352 | 458 | 0.0137 |
| rk_cam | dynamic | 13 | 0.995 | 1.33 | 353 | 519 | 81.9 | 126 | 0.0029 |
| rk_dfrbp_1 | ff | 12 | 3.35 | 4.66 | 1121 | 1456 | 304 | 419 | 0.0097 |
| rk_dlhq_1 | latch | 6 | 0.988 | 1.25 | 327 | 392 | 91.6 | 125 | 0.0028 |
| rk_fill_1 | fill | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |
| rk_fill_2 | fill | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |
| rk_fill_4 | fill | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |
| rk_fill_8 | fill | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |
| rk_foot | dynamic | 3 | 0.105 | 0.315 | 39.0 | 117 | 7.23 | 21.7 | 0.0003 |
| rk_inv_1 | comb | 2 | 0.478 | 0.716 | 130 | 163 | 35.5 | 53.4 | 0.0014 |
| rk_inv_2 | comb | 2 | 0.951 | 1.43 | 260 | 325 | 70.3 | 106 | 0.0027 |
| rk_inv_4 | comb | 2 | 1.90 | 2.86 | 520 | 650 | 141 | 212 | 0.0055 |
| rk_inv_8 | comb | 2 | 3.80 | 5.72 | 1040 | 1299 | 281 | 424 | 0.0110 |
| rk_keep | dynamic | 3 | 0.080 | 0.241 | 8.34 | 25.0 | 3.95 | 11.9 | 0.0002 |
| rk_lbit | latch | 6 | 0.892 | 1.03 | 344 | 400 | 81.6 | 100 | 0.0026 |
| rk_lgcp_1 | latch | 4 | 1.84 | 2.18 | 565 | 634 | 157 | 183 | 0.0053 |
| rk_mux2_1 | comb | 8 | 1.15 | 1.41 | 393 | 480 | 106 | 145 | 0.0033 |
| rk_nand2_1 | comb | 4 | 0.474 | 1.43 | 130 | 325 | 35.5 | 106 | 0.0014 |
| rk_nand2_2 | comb | 4 | 0.948 | 2.86 | 261 | 651 | 71.3 | 213 | 0.0027 |
| rk_nand3_1 | comb | 8 | 0.364 | 2.15 | 102 | 488 | 27.7 | 159 | 0.0010 |
| rk_nor2_1 | comb | 4 | 0.495 | 0.716 | 154 | 195 | 48.5 | 73.4 | 0.0014 |
| rk_nor2_2 | comb | 4 | 0.993 | 1.43 | 308 | 391 | 97.0 | 147 | 0.0029 |
| rk_nor3_1 | comb | 8 | 0.458 | 0.716 | 146 | 293 | 52.9 | 96.7 | 0.0013 |
| rk_o21ai_1 | comb | 8 | 0.600 | 1.43 | 173 | 334 | 50.5 | 126 | 0.0017 |
| rk_or2_1 | comb | 4 | 0.854 | 1.19 | 268 | 358 | 74.9 | 90.9 | 0.0025 |
| rk_prech | dynamic | 3 | 0.217 | 0.650 | 50.5 | 151 | 16.2 | 48.7 | 0.0006 |
| rk_rdport | dynamic | 14 | 0.053 | 0.174 | 24.6 | 86.2 | 4.27 | 14.2 | 0.0002 |
| rk_rom0 | dynamic | 8 | 0.007 | 0.014 | 0.196 | 0.392 | 0.175 | 0.351 | 0.0000 |
| rk_rom1 | dynamic | 6 | 0.063 | 0.174 | 28.9 | 86.2 | 4.87 | 14.2 | 0.0002 |
| rk_sighold | dynamic | 2 | 0.556 | 0.561 | 137 | 142 | 39.8 | 43.9 | 0.0016 |
| rk_tap | tap | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |
| rk_tiehi | tie | 1 | -0.000 | -0.000 | 0.000 | 0.000 | -0.000 | -0.000 | -0.0000 |
| rk_tielo | tie | 1 | -0.000 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.0000 |
| rk_xnor2_1 | comb | 4 | 0.904 | 1.23 | 295 | 350 | 79.3 | 106 | 0.0026 |
| rk_xor2_1 | comb | 4 | 0.761 | 0.900 | 301 | 308 | 81.4 | 108 | 0.0022 |

## Device choices for leakage

Where a cell departs from the row's default devices (L = 0.45 / 0.40 um) to leak less, its cell.toml says
what and, where it was measured, by how much; the row-wide figures for longer gates and stacks are in
`tech/row.md` ("longer gates").  As written in each cell.toml:

- `rk_dfrbp_1`: rising-edge D flip-flop with asynchronous clear; master and slave loops close through nor2(., R), R = !RESET_B; the keepers' data devices are L = 0.9 (leakage); CLK, the master output and R cross to the slave in Metal2. Each output has its own driver (Q_N = !e; Q through a two-inverter buffer from e), so neither output's delay depends on the other's load; e reaches both in Metal2. Measured (schematic netlist, ngspice tt 3.3 V, RESET_B = 1, operating point holding Q = D, mean over CLK and D): 1.05 pA at 25 C and 360 pA at 125 C, against 1.10 pA and 384 pA with L = 0.45 keepers.
- `rk_dlhq_1`: transparent while GATE is high; the keeper's data devices are L = 0.9 (leakage), the rest L = 0.45. Measured (schematic netlist, ngspice tt 3.3 V, hold with GATE = 0, mean of the four D/Q states): 0.27 pA at 25 C and 93.9 pA at 125 C, against 0.30 pA and 112.9 pA with an L = 0.45 keeper.
- `rk_sighold`: bus keeper: holds the last level driven onto SH through a weak (L = 1.0) inverter; no Liberty function. Measured (schematic netlist, ngspice tt 3.3 V, SH held at 0 and at 1, mean): 0.17 pA at 25 C and 41.6 pA at 125 C, against 0.22 pA and 66.0 pA with an L = 0.45 keeper.
