# The rk_aon block: every rukeep cell placed, routed and signed off

Written by `python -m rukeep.block` (run by `make test` through tests/test_block.py) from
build/block/results.json; every figure is measured by that run.

rk_aon (block/src) is an always-on wake-up controller: a 16-bit timer with a compare register
reloaded through an 8-bit dynamic adder (rk_add2 carry-near and carry-far stages), an 8 x 8
latch register file with a precharged read port, a 16 x 8 ROM, a 4 x 8 CAM matching
asynchronous wake-up event codes (held by bus keepers, caught by a latch), interrupt and wake
outputs.  Yosys maps it onto the typ Liberty; OpenROAD-flow-scripts places and routes it on
the rukeep platform (rukeep/platform.py, block/platform); the kit's DRC and LVS check the
merged GDS.

## Checks

| check | result |
|---|---|
| detailed routing | 0 violations |
| kit DRC (run_drc.py --no_density --run_mode=flat, full deck) on the merged GDS | 0 errors |
| kit LVS (--run_mode=deep) against write_cdl + views/rukeep.cdl | match |
| gate-level simulation of the routed netlist (block/tb), the typ SDF annotated (delays from the typ Liberty and parasitics; 4699 of 7172 wire delays left out (nets with an inout pin, at most 0.534 ns); its header and all 11292 IOPATH values of 968 instances checked against the typ Liberty, within 10 % or 1 ps: 0 faults, the largest difference 56 % of its tolerance) | pass, 203 checks |
| gate-level simulation of the routed netlist (block/tb), the slow SDF annotated (delays from the slow Liberty and parasitics; 4699 of 7172 wire delays left out (nets with an inout pin, at most 0.860 ns); its header and all 11292 IOPATH values of 968 instances checked against the slow Liberty, within 10 % or 1 ps: 0 faults, the largest difference 38 % of its tolerance) | pass, 203 checks |
| gate-level simulation of the routed netlist (block/tb), the fast SDF annotated (delays from the fast Liberty and parasitics; 4699 of 7172 wire delays left out (nets with an inout pin, at most 0.358 ns); its header and all 11292 IOPATH values of 968 instances checked against the fast Liberty, within 10 % or 1 ps: 0 faults, the largest difference 73 % of its tolerance) | pass, 203 checks |
| every cell of cells/ in the routed block | pass |
| largest distance from a row centre line to a tie, at most 20 um (a guide; LU.a/LU.b in the DRC decide) | pass: 16.853 um (303 ties) |

## Area

- die 255.36 x 260.82 um = 66603.0 um^2; core 45918.8 um^2 (CORE_AREA 21.120 22.680 234.240 238.140)
- cells (without fill) 24964.3 um^2: utilisation 54.4 % of the core (synthesis: 20370.2688 um^2; the power ring asks for a core of about 100 um)

## Timing

OpenSTA in OpenROAD on the routed block (6_final.odb) at each sign-off corner: that corner's Liberty,
parasitics extracted with the kit's OpenRCX rules of the RC corner the spec pairs with it, and
block/constraint.sdc, which carries the spec's set-up:

clock clk 50 ns, uncertainty 0.5 ns setup / 0.1 ns hold, input / output delays 0.3 / 0.3 of the period, loads 0.02 pF, inputs driven by rk_buf_2/Y, max transition 3.2 ns, max fanout 16, derates cell 0.95 early / 1.05 late, net 0.95 early / 1.05 late.

`python -m rukeep.sta_setup` checks the SDC and every corner's script against the spec.  Design
rules: pins over the SDC's max transition / max capacitance / max fanout.

| corner | Liberty | RC | worst setup slack (ns) | worst hold slack (ns) | setup TNS (ns) | design rules (pins over: transition / capacitance / fanout) | leakage |
|---|---|---|---|---|---|---|---|
| typ | rukeep_typ_3p30V_25C.lib | nom | 0.0 | 0.6308 | 0.0 | 0 / 0 / 280 | 1.4 nW |
| slow | rukeep_slow_3p00V_125C.lib | max | 0.0 | 1.0496 | 0.0 | 151 / 16 / 280 | 114 nW |
| fast | rukeep_fast_3p60V_m40C.lib | min | 0.0 | 0.4128 | 0.0 | 0 / 0 / 280 | 8.29 nW |

Design rules not met: max slew: typ 0, slow 151, fast 0 pins over the limit; max capacitance: typ 0, slow 16, fast 0 pins over the limit; max fanout: typ 280, slow 280, fast 280 pins over the limit (a row of UNMET.md).

The dynamic cells (precharged lines, the adder) have no timing arcs through their
precharged nodes in the Liberty; their evaluation is checked by the gate-level simulation
and by the cells' own benches, not by STA.

## Power at typ (3.3 V, 25 C)

| activity | internal | switching | leakage | total |
|---|---|---|---|---|
| testbench (VCD of the routed-netlist simulation) | 912 uW | 1 mW | 1.37 nW | 1.92 mW |
| OpenSTA default activity | 1.05 mW | 1.12 mW | 1.4 nW | 2.17 mW |

## Cells used (instances in the routed block, by master)

| cell | instances |
|---|---|
| rk_a21oi_1 | 46 |
| rk_add2_cfar | 2 |
| rk_add2_cnear | 2 |
| rk_and2_1 | 30 |
| rk_and2_2 | 8 |
| rk_bout | 20 |
| rk_buf_1 | 85 |
| rk_buf_2 | 8 |
| rk_buf_4 | 10 |
| rk_buf_8 | 76 |
| rk_cam | 32 |
| rk_dfrbp_1 | 91 |
| rk_dlhq_1 | 8 |
| rk_fill_1 | 409 |
| rk_fill_2 | 402 |
| rk_fill_4 | 318 |
| rk_fill_8 | 1133 |
| rk_foot | 20 |
| rk_inv_1 | 40 |
| rk_inv_2 | 1 |
| rk_inv_4 | 1 |
| rk_inv_8 | 8 |
| rk_keep | 20 |
| rk_lbit | 64 |
| rk_lgcp_1 | 12 |
| rk_mux2_1 | 66 |
| rk_nand2_1 | 85 |
| rk_nand2_2 | 8 |
| rk_nand3_1 | 58 |
| rk_nor2_1 | 93 |
| rk_nor2_2 | 17 |
| rk_nor3_1 | 41 |
| rk_o21ai_1 | 36 |
| rk_or2_1 | 14 |
| rk_prech | 20 |
| rk_rdport | 64 |
| rk_rom0 | 80 |
| rk_rom1 | 48 |
| rk_sighold | 9 |
| rk_tap | 287 |
| rk_tiehi | 1 |
| rk_tielo | 1 |
| rk_xnor2_1 | 24 |
| rk_xor2_1 | 18 |
| all | 3816 |

## How the block is built and checked

- **Platform** (rukeep/platform.py): the tech LEF, KLayout tech, RC and routing set-up of the installed
  ihp-sg13g2 platform copied to build/block/platform; our config.mk, pdn.tcl (Metal1 followpins as wide
  as the cell rails), tapcell.tcl, make_tracks.tcl (Metal1-5 tracks on the cells' pin grid, 0.48 x 0.42,
  half a pitch in) and the latch / clock-gate maps laid over it; LEF, Liberty, CDL from views/, GDS from
  build/rukeep_cells.gds.  Die and core corners sit on the site and track grids.
- **Taps**: OpenROAD's `tapcell -distance d` puts a tap every 2 d along a row and staggers neighbouring
  rows by d; rows sharing a rail share a well, so each diffusion has a tap within about d / 2.  The taps
  stop short of the row ends, so rk_tap is also the end cap of every row.  d = rukeep.row.TAP_PITCH.
- **Timing scheme**: every precharged line and the adder work in a two-cycle slot (precharge while the
  `ph` flop is 0, evaluate while it is 1); REQ is a buffered copy of `ph`, so no dynamic node is
  sampled on the edge that starts its precharge.  Register-file and CAM writes pulse WE through
  rk_lgcp_1 clock gates in the high half of the evaluate cycle, while the write-data flops are steady.
- **LVS**: rukeep cells are tapless, so a cell's NWell and substrate reach VDD / VSS only through the
  block's taps and no cell is a circuit on its own.  The merged GDS goes to the kit LVS (deep mode) with
  the cell instances flattened into the top cell (same geometry), the cells' own pin labels left out,
  and a label with its DEF name on the first routed point of every routed net: without names KLayout
  leaves the symmetric register-file array ambiguous.  A label cannot hide a fault: the named net must
  still connect exactly the schematic net's devices, and two names on one net show as a short.  The
  schematic is write_cdl's netlist plus views/rukeep.cdl, unchanged.  The kit's log must say the
  netlists match and the database must pair every schematic port, net and device.
- **Damaged cases** (tests/test_block.py): the small block rk_small (block/small: a few flip-flops and three
  rk_nand3_1, the same flow, routing and LVS checked) routes clean and matches with the good views, and fails
  LVS on views whose LEF has rk_nand3_1's pin A moved by one site; a cell removed from the DEF, a route log
  with violations, a 0.5 ns clock in STA (tests/test_sta_setup.py: the set-up against the spec), a ROM bit flipped in the routed netlist and a Metal2 spacing
  fault in the merged GDS are each caught by their check; an SDF script that reads another corner's
  Liberty or RC rules is refused, and the slow or the fast SDF written from the typ Liberty fails that
  corner's simulation alone (case c-9: `build/cases/c-9.md`).
