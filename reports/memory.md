# rukeep memory-side cells

Written by `python -m rukeep.build` (library step `rukeep.benches.memory.step`) from its own run (build/memory/results.json); every figure below is measured by ngspice (extracted netlists (rukeep.pex, klayout-pex 2.5D RC), cells only: no routing parasitics) on a line of 16 cells, except areas (drawn layouts) and the kit latch (its own netlist and models).

## Cells and design choices

Energy rules of Low Energy Asynchronous Architectures, Sec. 3: an NMOS Req footer gates evaluation, a keeper sits on the precharged node, the latest-arriving signal is next to the precharged node, dual-rail only where completion must be detected. The same text is on each cell's schematic.

| cell | W x H (um) | what | next to the precharged node | footer | keeper | rails |
|---|---|---|---|---|---|---|
| rk_lbit | 5.76 x 3.78 | latch bit cell: Q follows D while WE = 1, holds while WE = 0 (12 T, static, WE inverter inside) | none (static); WE is next to the storage node in both clocked inverters: it is the latest signal of a write | - | - (static feedback) | single |
| rk_rdport | 2.40 x 3.78 | read port: RBL pulled to VG while RWL & Q | RWL: the word line changes every access, Q only at a write; unselected cells keep their inner node off RBL, so precharge charges 16 drains, not 16 stacks | rk_foot on VG | rk_keep | single: a bit read is bundled with REQ |
| rk_rom1 / rk_rom0 | 1.44 x 3.78 | ROM bit 1 / 0, one NMOS on WL, same footprint; rom0's drain is on VG | WL (the only per-cell signal) | rk_foot on VG | rk_keep | single |
| rk_cam | 9.12 x 3.78 | CAM bit: latch written like rk_lbit + compare, ML pulled to VG on (SL and not Q) or (SLB and Q) | SL / SLB: search data arrive last, the stored bit is static | rk_foot on VG | rk_keep | search data dual-rail (both 0 = null, nothing discharges during precharge); ML single-rail: a match is the absence of a discharge, bundled with REQ |
| rk_prech | 1.44 x 3.78 | precharge PMOS, REQ low | - | - | - | - |
| rk_foot | 1.44 x 3.78 | NMOS Req footer, one per line at the foot of every cell's stack | REQ arrives last of all but is shared: one device per line instead of one per cell; the cells' own latest signal shields VG from the line | itself | - | - |
| rk_keep | 3.36 x 3.78 | keeper: two PMOS in series (L = 0.9 um), gate = output stage | - | - | itself | - |
| rk_bout | 1.44 x 3.78 | output stage: Y = !line | - | - | drives rk_keep | - |

## Area per bit

Line cells (rk_prech + rk_foot + rk_keep + rk_bout): 29.03 um2 per line, shared by the 16 bits of the line here (the arrays below: see rk_arr_*).

| bit | cells | um2 per bit | with line cells / 16 | sg13g2_dlhq_1 (1.2 V, kit LEF) |
|---|---|---|---|---|
| register-file bit | rk_lbit + rk_rdport | 30.84 | 32.66 | 30.84 |
| latch alone | rk_lbit | 21.77 | 23.59 | 30.84 |
| ROM bit | rk_rom1 | 5.44 | 7.26 | 30.84 |
| CAM bit | rk_cam | 34.47 | 36.29 | 30.84 |

## Long hold (the CI check)

Evaluate phase (REQ high, footer on) with no pull-down path, mos_ff, 125 C, 3.6 V, for 1 ms; the line must stay within 10 % of VDD. rbl: 16 read ports, all word lines low, every latch storing 1 (one off device per stack); rom: 16 rk_rom1, all word lines low; ml: 16 CAM cells storing 1, searched for 1 (both compare branches of every cell have one off device). The copy without rk_keep must fail.

| line | keeper | level before | lowest in 1 ms | droop | result |
|---|---|---|---|---|---|
| CAM match line | yes | 3.600 V | 3.599 V | 0.02 % | holds |
| CAM match line | removed | 3.600 V | 0.004 V | 99.88 % | fails |
| read bitline | yes | 3.600 V | 3.600 V | 0.00 % | holds |
| read bitline | removed | 3.600 V | 0.011 V | 99.70 % | fails |
| ROM bitline | yes | 3.600 V | 3.600 V | 0.00 % | holds |
| ROM bitline | removed | 3.600 V | 0.011 V | 99.70 % | fails |

## Extracted lines against the Verilog models

Each line (16 extracted cells and its line cells) in ngspice and the same line of the cells' Verilog models (views/rukeep.v) in Icarus, on the same events: six accesses of 40 ns (rbl: reads of cells 0, 1, 2, 0, 4, 0 with cell 0 rewritten to its complement after access 2 and back after access 4; rom: cells 0, 1, 2, 3, 0, 5; ml: searches for the stored word or with one bit flipped, cell 0 rewritten likewise). Y at the end of each evaluation, digitised at 20 % / 80 % of VDD.

| line | corner | ngspice | Verilog | result |
|---|---|---|---|---|
| CAM match line | slow (mos_ss, 3 V, 125 C) | 011010 | 011010 | agree |
| CAM match line | typ (mos_tt, 3.3 V, 25 C) | 011010 | 011010 | agree |
| read bitline | slow (mos_ss, 3 V, 125 C) | 101001 | 101001 | agree |
| read bitline | typ (mos_tt, 3.3 V, 25 C) | 101001 | 101001 | agree |
| ROM bitline | slow (mos_ss, 3 V, 125 C) | 101110 | 101110 | agree |
| ROM bitline | typ (mos_tt, 3.3 V, 25 C) | 101110 | 101110 | agree |

## Keeper sizing

Hold margin: keeper current with the line at 90 % of VDD (output stage low) over the leakage the 16-cell line draws at that level (precharge off, footer on), mos_ff 125 C 3.6 V. Contention margin: current of one selected pull-down (cell + footer) over the keeper's (its gate held low, as at the start of an evaluation), minimum over the line from VDD down to the output stage's switching point; above 1 the evaluation wins.

| line | keeper at 0.9 VDD | line leakage at 0.9 VDD | hold margin | contention margin sf_cold (mos_sf, 3 V, -40 C; trip 1.40 V) | contention margin sf_hot (mos_sf, 3 V, 125 C; trip 1.45 V) |
|---|---|---|---|---|---|
| read bitline | 6.8 uA | 1.92 nA | 3534 x | 4.34 x at 1.40 V | 4.48 x at 1.45 V |
| ROM bitline | 6.8 uA | 1.92 nA | 3534 x | 6.15 x at 1.40 V | 6.85 x at 1.45 V |
| CAM match line | 6.8 uA | 3.72 nA | 1831 x | 4.34 x at 1.40 V | 4.48 x at 1.45 V |

## Energy per access

mos_tt, 25 C, 3.3 V; one cycle of 40 ns (REQ low: precharge; word line / search data valid at 5 ns; REQ high at 10 ns: evaluate; word line / search data null at 23 ns, then REQ low at 25 ns, so that the precharge does not also charge the footer node through the selected cell; 0.5 ns ramps), one line of 16 cells with its line cells and 5 fF on the output. VDD: energy from the cells' supply; inputs: V x the charge pushed into REQ and the word / search lines of this line (a CMOS driver draws that from its supply). A read is per bit (one bitline); a search is per entry of 16 bits (one match line and its 16 search-line pairs).

| access | from VDD | inputs | total | output |
|---|---|---|---|---|
| read bitline: read 1 (bitline discharges) | 460.9 fJ | 76.0 fJ | 537.0 fJ | Y peaks at 3.34 V |
| read bitline: read 0 | 1.7 fJ | 60.0 fJ | 61.7 fJ | Y peaks at 0.00 V |
| ROM bitline: read 1 | 355.8 fJ | 77.3 fJ | 433.0 fJ | Y peaks at 3.35 V |
| ROM bitline: read 0 | 0.5 fJ | 66.7 fJ | 67.2 fJ | Y peaks at 0.00 V |
| CAM match line: match | 0.6 fJ | 184.0 fJ | 184.6 fJ | Y peaks at 0.01 V |
| CAM match line: one-bit miss | 670.6 fJ | 363.1 fJ | 1033.6 fJ | Y peaks at 3.35 V |

## Standby leakage per bit

Standby: REQ low (precharged, footer off), word and search lines low, WE low; DC operating point from the written state. Per bit = the line's total (its 16 cells and line cells, inputs included) / 16; rk_lbit alone over its four (D, Q) states with WE low. sg13g2_dlhq_1: the kit's netlist and 1.2 V models by the same method (rukeep.characterise.kit_latch_leakage), mean over its Liberty `when` states.

| what | typ (mos_tt, 3.3 V, 25 C) | hot (mos_tt, 3.3 V, 125 C) |
|---|---|---|
| read bitline, per bit | data 0: 0.697 pW, data 1: 0.776 pW | data 0: 299 pW, data 1: 348 pW |
| ROM bitline, per bit | code 1010...: 0.0547 pW | code 1010...: 11.7 pW |
| CAM match line, per bit | data 0: 2.03 pW, data 1: 2.06 pW | data 0: 301 pW, data 1: 348 pW |
| rk_lbit alone, mean (worst) | 0.851 pW (0.941) | 345 pW (400) |
| sg13g2_dlhq_1 at 1.2 V, mean (worst) | 347 pW (395) | 1.32e+04 pW (1.61e+04) |

## Arrays, abutted

Cells abut in rows of alternating orientation (R0 / MX) sharing rails, taps at the row ends and at most 35 um apart; bit, word, search and match lines are the router's (Metal2 and up). Kit DRC, full deck, on the three arrays together (rk_arr_all): clean.

| array | arrangement |
|---|---|
| rk_arr_rf8x8 | 8 words x 8 bits of rk_lbit + rk_rdport, one word a row; the line cells of each bit (rk_prech, rk_foot, rk_keep, rk_bout, fill) in a row below, under their column |
| rk_arr_rom16x8 | 16 words x 8 bits of rk_rom1 / rk_rom0, one word a row; line cells in two rows below |
| rk_arr_cam4x8 | 4 entries x 8 bits of rk_cam, one entry (and its match line) a row, its line cells at the row end |
