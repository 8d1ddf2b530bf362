# What CI costs

Measured with `make ci-cost` (rukeep/cicost.py): `.ci/run` on a clean clone, as CI runs it (`CI=true`,
empty `HOME`, venvs built first), pinned to two cores with `taskset`, with a CPU meter in the clone's
venv.  The meter logs, for every program a Python of the project waits for, its CPU seconds
(user + system of it and everything it waited for, from `wait4`), its folder and the test that ran
it; each Python logs its own CPU at exit.  `python -m rukeep.cicost table LOG [LOG2]` sorts the
lines into the steps below, `python -m rukeep.cicost kinds LOG` the cells' steps by kind of cell.
The figures are measurements of one run each, not estimates.

CPU seconds of the same work differ from run to run on this (virtual) machine by more than many of
the cuts: commit 1eec56f cost 5221 CPU-s in one run (four cores, alone) and 5525 in another (two
cores, beside the run below); with other jobs on the machine's other cores (load average 8-9) a
step cost up to 40 % more (extraction 722 CPU-s against 520).  Only runs side by side compare.

## Before and after, per step (CPU seconds)

Both at the same time on the same 8-core machine, each on two cores of its own, nothing else
running: before, commit 1eec56f (`taskset -c 0,1`); after, commit a4cd615 (`taskset -c 2,3`; the
commits after it change reports and this file only).

| step | CPU s before | CPU s after |
|---|---:|---:|
| bench: adder | 560 | 80 |
| bench: memory | 175 | 186 |
| bench: memory (array DRC) | 19 | 23 |
| build: DRC (kit deck, sheet and abutment array) | 47 | 43 |
| build: LVS (kit deck: per cell, or once on the sheet) | 256 | 8 |
| build: Python (layouts, decks, results; workers included) | 24 | 34 |
| build: extraction (klayout-pex, per cell) | 598 | 572 |
| build: functional check (ngspice vs Verilog) | 25 | 24 |
| build: netlists (xschem) | 11 | 6 |
| characterisation: the kit latch (leakage beside rk_dlhq_1) | 13 | 4 |
| characterisation fast: combinational arcs | 99 | 101 |
| characterisation fast: leakage | 169 | 25 |
| characterisation fast: pin capacitance | 9 | 8 |
| characterisation fast: sequential arcs and pin energy | 96 | 101 |
| characterisation fast: sequential constraints | 391 | 267 |
| characterisation hot: leakage | 165 | 25 |
| characterisation slow: combinational arcs | 108 | 108 |
| characterisation slow: leakage | 165 | 25 |
| characterisation slow: pin capacitance | 9 | 11 |
| characterisation slow: sequential arcs and pin energy | 99 | 95 |
| characterisation slow: sequential constraints | 364 | 250 |
| characterisation typ: combinational arcs | 102 | 100 |
| characterisation typ: leakage | 157 | 25 |
| characterisation typ: pin capacitance | 9 | 12 |
| characterisation typ: sequential arcs and pin energy | 99 | 99 |
| characterisation typ: sequential constraints | 375 | 249 |
| tests: Python of pytest and its workers, with the independent check's ngspice runs (it waits for them itself) | 586 | 455 |
| tests: test_block.py | 648 | 650 |
| tests: test_damage.py | 42 | 33 |
| tests: test_leakage_states.py | 0 | 8 |
| tests: test_liberty.py | 7 | 9 |
| tests: test_memory.py | 1 | 1 |
| tests: test_outputs_independent.py | 36 | 43 |
| tests: test_pex_sim.py | 61 | 63 |
| **total** | **5525** | **3745** |

| group | before | after |
|---|---:|---:|
| build: netlists, LVS, DRC, extraction, functional check, Python | 962 | 686 |
| characterisation (every corner) | 2427 | 1506 |
| of which the sequential constraint searches | 1130 | 766 |
| of which leakage (every corner) | 669 | 104 |
| benches (memory lines, adders) | 753 | 288 |
| tests | 1382 | 1265 |
| of which the block flows | 648 | 650 |
| of which the independent check (pytest's Python and the runs it reaps itself) | 586 | 455 |
| **total** | **5525** | **3745** |

**After / before: 3745 / 5525 = 0.68 of the CPU.  The target, 0.6, is not met** (a row in UNMET.md).
Wall time of the two runs (`CI time` of `.ci/run`): before 2882 s (48.0 min: build 2085 s, tests
762 s), after 2031 s (33.9 min: build 1271 s, tests 723 s).

## The after state alone on two cores

`.ci/run` of commit f1ed04b on a clean clone (`CI=true`, empty `HOME`), `taskset -c 0,1`, the rest
of the machine idle: **1930 s (32.2 min), green (455 passed)**: the build 1073 s, the tests 818 s,
the venvs the rest.  Within the 40 minutes asked; the 25 of UNMET.md's earlier row, which left room
for the library to double, are not (see the projection below).

## What was cut, and what it does to the results

- **One pool of running programs** (`rukeep/jobs.py`): `JOBS` is the number of programs at work at
  once, build and tests alike.  Every program the project starts (ngspice, the kit's DRC and LVS,
  klayout-pex, xschem, the flow, OpenSTA, Icarus) holds a slot (an exclusive `flock` on one of JOBS
  files in `build/slots`, freed by the kernel if its holder dies); a flow run with N threads holds N.
  Before, `rukeep.build -j 2` ran the cells' corners and parts side by side (load average 14 on a
  4-core run), and the block flow's OpenMP threads spun while other programs held the cores: the
  rk_aon placement took 93 CPU-s in CI against 2 CPU-s alone.  The flow's threads now wait
  passively (`OMP_WAIT_POLICY=PASSIVE`); the routed rk_aon is the same with 1, 2 and 4 cores (its
  DEF byte for byte).  Results do not change.
- **Kit LVS once, on the sheet** (`lvs.run_sheet`): one deep-mode run over the sheet of every
  cell's tap | cell | tap (each context flattened, its labels repeated at the top), each cell judged
  by its own circuit pair and its ports' names; 7-8 CPU-s for the 44 cells instead of 44 runs.
  Verdicts only: no view changes.
- **Leakage states held by the cells' logic** (`rukeep/characterise/switchlevel.py`): a dynamic
  cell's, latch's and flip-flop's states get their `.nodeset`s from a switch-level evaluation of
  the write waveforms instead of a transient (the adders' transient was 39 s a deck).  The
  transient stays for a state the logic leaves undetermined (rk_cam with WE low) or whose solve
  does not converge.  Leakage figures move by solver tolerance (below).
- **The adder bench in the build**: the first 12 of the 100 vectors at each of the four 3.3 V
  points, compared vector by vector with the per-vector values now kept in `reports/adder.json`
  (same 0.5 % tolerance), instead of all 100 vectors.  The first vectors of the list are the same
  solve as the full run's first cycles (exactly the committed values); a seeded subset each after
  its predecessor was not: the NMOS stack nodes keep charge from several vectors back (148 of 400
  vector-points off by more than 0.5 %; `rukeep/benches/adder.py`).  `--per-vector` writes the
  per-vector data; `--full` redoes the sweep.
- **The constraint search in table order** (`rukeep/characterise/constraints.py`): each table
  point starts from a window its found neighbours predict, with their slope; runs simulate no
  quiet time they do not need; a reference run that is the same transient as another's is not run
  twice; a deck keeps only the voltages it measures.  Same pass criterion, same resolution
  (4.88 ps): 6247 runs instead of 8223.
- **The independent check, same points with fewer runs** (`rukeep/crosscheck/`): its constraint and
  pulse-width searches give the bisection's answer with regula falsi / secant steps from the
  Liberty's value; runs from the same stored state share one ngspice process; KLU for transients;
  leakage states written by one instance stepping through them.  Same checks, points and the same
  11 faults.

## What moved in the views and reports

- **Leakage** (Liberty `leakage_power` / `cell_leakage_power` of the dynamic cells, latches and the
  flip-flop; `reports/leakage.md`): every state within solver tolerance of the transient-written
  value (at most 0.03 % for the latches and the flip-flop, 0.02 % for the adders and rk_cam), but
  two: rk_rdport at fast, one state +1.93 % and two +0.46 % (the new value is the one the same
  solve reaches at abstol 1e-20, reltol 1e-6 from any start: the old one had stopped short), and
  rk_keep's BL=1, Y=1 state, whose leakage is about 1e-18 W (numerical noise either way).
  `cell_leakage_power` moved by at most 0.07 %.  The internal energies, which have each state's
  leakage taken off, moved by at most 7.6e-5 of their value.
- **Constraints** (setup, hold, recovery, removal tables and minimum pulse widths of rk_dfrbp_1,
  rk_lgcp_1, rk_dlhq_1, rk_lbit): every entry within one search step (4.88 ps) of the staged
  search's but three (rk_dfrbp_1 fast recovery 7.1 ps, rk_dfrbp_1 fast setup 6.0 ps, rk_dlhq_1
  fast hold 5.2 ps), each where pass / fail of the runs is not monotone in the time.  With them
  the independent check's rk_dfrbp_1 fast hold point now agrees (its UNMET row left), and the
  block's hold slack moved (`reports/block.md`: fast 0.1045 -> 0.1121 ns; the testbench's
  switching power 891 -> 894 uW).
- **The independent check** (`reports/crosscheck.md`): constraint and pulse searches end where the
  bisection ends (within 0.002 ps); with KLU, clock-pin figures moved up to 0.19 %, leakage of
  states above 0.1 pW up to 0.06 %; 10 faults (the 11 of before less the hold point above).
- **The adder report**: `reports/adder.json` keeps each vector's energy, delay and result at the
  four check points; `adder.md` says what the build re-runs; its figures and `adder.svg` did not
  change.
- Every other view (LEF, Verilog, CDL) and report came out byte for byte as before.

## CPU per kind of cell (`cicost kinds`: extraction, LVS, functional check, characterisation)

Before:

| kind of cell | cells | CPU s | per cell, mean | largest |
|---|---:|---:|---:|---|
| sequential | 4 | 1665 | 416 | rk_dfrbp_1 1028 |
| adders | 2 | 701 | 350 | rk_add2_cfar 363 |
| combinational | 23 | 677 | 29 | rk_mux2_1 80 |
| dynamic line cells | 8 | 154 | 19 | rk_cam 48 |
| tie, tap, fill | 7 | 95 | 14 | rk_fill_2 15 |

After:

| kind of cell | cells | CPU s | per cell, mean | largest |
|---|---:|---:|---:|---|
| sequential | 4 | 1145 | 286 | rk_dfrbp_1 722 |
| combinational | 23 | 529 | 23 | rk_mux2_1 74 |
| adders | 2 | 269 | 135 | rk_add2_cfar 137 |
| dynamic line cells | 8 | 98 | 12 | rk_cam 29 |
| tie, tap, fill | 7 | 55 | 8 | rk_tielo 8 |

Per test file (after; the Python row of the table holds both independent-check files):
test_block.py 650 CPU-s (the rk_aon flow and its checks, the two rk_small flows, the damaged
block DRC); test_crosscheck.py 282 CPU-s of ngspice (the Liberty check) and test_crosscheck_reports.py
130 (of it the adder ripple 126), with the workers' own Python 455 in all; test_pex_sim.py 63;
test_outputs_independent.py 43; test_damage.py 33; test_liberty.py 9; test_leakage_states.py 8;
the rest under 2 each.

## Projection: the library the open issues ask for, on two cores

From the after figures: per cell its kind's mean (the largest where the new cell is of that size);
checks that do not exist yet at the cost of their nearest measured kin.  Estimates, to be measured.

| what | like | CPU-s |
|---|---|---:|
| today (after) | measured | 3745 |
| two flip-flops (reset, Q only; reset at drive 2) | rk_dfrbp_1, 722 each | 1444 |
| twenty combinational cells, two delay cells | 23 each (mux4 / a221oi nearer rk_mux2_1's 74) | 506 |
| antenna diode | tie / tap / fill, 8 | 8 |
| three level shifters (two supplies, four more corners) | combinational x 2 | 138 |
| timing of the eight precharged cells and two adders (arcs, setup / hold to REQ, pulse widths) | a latch's characterisation, 141 each | 1410 |
| Monte Carlo keeper check (fixed seeds, counted samples) | a budget to size it to | 300 |
| a second block | the rk_aon flow and checks, about 500 | 500 |
| the independent check over the new cells | +60 % of its 282 | 170 |
| **total** | | **8221** |

At the after run's use of two cores (3745 CPU-s in 2031 s: 92 % of 2 x 2031), 8221 CPU-s is about
4470 s, 75 minutes: **the library of the open issues would not fit 60 minutes on two cores at
today's cost per cell.**  What dominates: the flip-flops' constraint searches (rk_dfrbp_1 722 CPU-s
a cell, 512 of it constraint runs), extraction (572 CPU-s for 44 cells, 13 a small cell: the
klayout-pex start and its own LVS are about 3 of those), and the block flows.

## Not cut

- **klayout-pex** (572 CPU-s; the adders 137 and 134 of the cells' totals): every cell is
  characterised on its own extracted netlist; a run's start (Python, its LVS deck) is about 3
  CPU-s of a small cell's 5-13.
- **The block flows** (650 CPU-s): the routed block does not depend on the cores, and the spinning
  placement is gone, but detailed routing of rk_aon (about 270 CPU-s) is the flow's own work.
- **Combinational and sequential arcs** (about 600 CPU-s): their time step and run length set
  their figures; `save` of the measured nodes only saved nothing measurable on rk_mux2_1.
- **The independent check's adder ripple** (126 CPU-s): 100 vectors on the full RC netlists; a
  subset would drop points it covers.
