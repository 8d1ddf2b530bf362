# What CI costs

Measured with `make ci-cost` (rukeep/cicost.py): `.ci/run` on a clean clone, as CI runs it (`CI=true`,
empty `HOME`, venvs built first), pinned to two cores with `taskset`, with a CPU meter in the clone's
venv.  The meter logs, for every program a Python of the project waits for, its CPU seconds
(user + system of it and everything it waited for, from `wait4`), its folder and the test that ran
it; each Python logs its own CPU at exit.  `python -m rukeep.cicost table LOG [LOG2]` sorts the
lines into the steps below.  The figures are measurements of one run each, not estimates.

## Before and after, per step (CPU seconds)

Both runs at the same time on the same 8-core machine, each on two cores of its own (before:
`taskset -c 0,1`, commit da621ee with the one-line fix that lets the independent check find the
build folder in a clone, f89aa27; after: `taskset -c 2,3`, commit 6174887), and nothing else
running.  Runs at different times on this (virtual) machine differ by more than these changes
(below), so only runs side by side are compared; within the pair, rows whose code did not change
still differ by up to 8 % (the adder bench: 603 and 649 s).  The rows changed by design are the
sequential constraint searches.

| step | CPU s before | CPU s after |
|---|---:|---:|
| bench: adder | 603 | 649 |
| bench: memory | 180 | 173 |
| bench: memory (array DRC) | 16 | 16 |
| build: DRC (kit deck, sheet and abutment array) | 40 | 40 |
| build: LVS (kit deck, per cell) | 239 | 246 |
| build: Python (layouts, decks, results; workers included) | 20 | 22 |
| build: extraction (klayout-pex, per cell) | 541 | 503 |
| build: functional check (ngspice vs Verilog) | 22 | 23 |
| build: netlists (xschem) | 11 | 11 |
| characterisation: the kit latch (leakage beside rk_dlhq_1) | 12 | 12 |
| characterisation fast: combinational arcs | 106 | 112 |
| characterisation fast: leakage | 180 | 178 |
| characterisation fast: pin capacitance | 9 | 9 |
| characterisation fast: sequential arcs and pin energy | 88 | 89 |
| characterisation fast: sequential constraints | 533 | 372 |
| characterisation hot: leakage | 175 | 167 |
| characterisation slow: combinational arcs | 112 | 113 |
| characterisation slow: leakage | 167 | 161 |
| characterisation slow: pin capacitance | 8 | 9 |
| characterisation slow: sequential arcs and pin energy | 94 | 93 |
| characterisation slow: sequential constraints | 505 | 355 |
| characterisation typ: combinational arcs | 106 | 107 |
| characterisation typ: leakage | 159 | 154 |
| characterisation typ: pin capacitance | 9 | 10 |
| characterisation typ: sequential arcs and pin energy | 95 | 95 |
| characterisation typ: sequential constraints | 513 | 367 |
| tests: Python of pytest and its workers, with the independent check's ngspice runs (it waits for them itself) | 625 | 593 |
| tests: test_block.py | 591 | 663 |
| tests: test_damage.py | 40 | 35 |
| tests: test_liberty.py | 7 | 7 |
| tests: test_memory.py | 1 | 1 |
| tests: test_outputs_independent.py | 37 | 40 |
| tests: test_pex_sim.py | 51 | 48 |
| **total** | **5895** | **5473** |

| group | before | after |
|---|---:|---:|
| build: netlists, DRC, LVS, extraction, functional check | 872 | 845 |
| characterisation (every corner) | 2871 | 2402 |
| of which the sequential constraint searches | 1550 | 1094 |
| benches (memory lines, adders) | 800 | 838 |
| tests | 1352 | 1388 |
| of which the block flows | 591 | 663 |
| **total** | **5895** | **5473** |

Wall time of these two runs (`CI time` of `.ci/run`): before 3190 s (53 min: build 2284 s, tests
874 s), after 2886 s (48 min: build 2055 s, tests 799 s).

## The after state alone on two cores

`.ci/run` of commit 2b0dfb0 on a clean clone, `taskset -c 0,1`, the rest of the machine idle:
**2674 s (44.6 min)**, green (384 passed): build 1861 s (3697 CPU-s), tests 792 s (1489 CPU-s:
block flows 649, the independent check with the workers' Python 672).  **The target, 25 minutes
on two cores, is not met** (a row in UNMET.md).

Figures of runs at different times differ more than the changes above: the kit LVS of the 44
cells, whose code did not change, took 153 CPU-s in a run of da621ee at 22:51 (beside other
jobs) and 245 CPU-s in this one; the extraction of the 44 cells (one call fewer per cell now) 375 and 448.  The machine
is a virtual one; only runs side by side compare.  That is why the table above is of a pair.

## What was cut, and what it does to the results

- **The sequential constraint search** (rukeep/characterise/constraints.py): a bracketed root
  search on the margin every run already measures (the push-out of the observed output against
  PUSHOUT, or its excursion against GLITCH), regula falsi / secant steps with bisection as the
  fallback, instead of bisection alone; the same pass criterion decides every bracket.  On the
  four sequential cells at typ, slow and fast it needs 6840 transients instead of 10395 (the
  reference runs, 1383, unchanged), and 861 instead of 1394 ngspice CPU-s measured alone on
  `-j 2`; here 1094 against 1550.  Every setup, hold, recovery and removal entry and every
  minimum pulse width is within 4.81 ps of the bisection's (one step is 4.88 ps); the views
  changed in those entries only, and the independent check finds the same faults.
- **kpex --version** was asked once per cell (0.5 s each): now once per process.
- **The damaged-LEF block flow** runs on the small block rk_small (block/small) since issue 11,
  beside its undamaged run: both are in `tests: test_block.py`.
- **The tests run one file per worker** (pytest-xdist, `-n JOBS --dist loadfile`): the block
  flows (mostly one core) run beside the independent check instead of after it.  On two cores
  the test phase went from 874 s to 799 s.
- **Refactoring without a change of results**: one corner table, one ngspice layer, the
  characteriser split by job, the benches found by the build, layout families named in
  cell.toml.  Every characterisation result (176 JSON files), the LEF, the Verilog and the CDL
  came out byte for byte as before; the Liberty files differ only in their header's module path
  and the constraint entries above, the reports only in module paths and in the wall-clock times
  they no longer carry (reports/block.md was stale: the old and the new code regenerate the same
  one).

## Not cut

- **klayout-pex** (4.6 to 8.7 CPU-s a cell, 73 and 57 s for the two adders, in the first run of da621ee):
  every cell is characterised on its own extracted netlist, so every cell is extracted; one
  kpex run on rk_inv_1 took 3.85 s, of which 1.1 s its own LVS extraction and 0.4 s its start.
- **Leakage** (110 to 135 CPU-s a corner): two thirds of it is the transient that writes
  the 16 sampled states of each adder before the DC solves (39 s a deck; a coarser time step
  did not make it faster), which sets the `.nodeset`s the leakage figures come from.
- **The adder bench's four 3.3 V re-runs** (100 vectors each, compared with the committed sweep
  at 0.5 %) and **the independent check** (its own benches at every corner): checks, kept.
