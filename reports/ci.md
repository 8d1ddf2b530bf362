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
running.  Two runs side by side slow each other: the same work costs up to 30 % more CPU than on
an otherwise idle machine (the adder bench: 374 s alone, 603 and 649 s here), so read a row's
difference against that noise; the rows that changed by design are the sequential constraints.

TABLE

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

QUIET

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
  cell.toml.  Every characterisation result (176 JSON files), the LEF, the Verilog, the CDL and
  the reports came out byte for byte as before (the Liberty files differ only in their header's
  module path and the constraint entries above).

## Not cut

- **klayout-pex** (4.6 to 8.7 CPU-s a cell, 73 and 57 s for the two adders, measured alone):
  every cell is characterised on its own extracted netlist, so every cell is extracted; one
  kpex run on rk_inv_1 took 3.85 s, of which 1.1 s its own LVS extraction and 0.4 s its start.
- **Leakage** (about 130 CPU-s a corner alone): two thirds of it is the transient that writes
  the 16 sampled states of each adder before the DC solves (39 s a deck; a coarser time step
  did not make it faster), which sets the `.nodeset`s the leakage figures come from.
- **The adder bench's four 3.3 V re-runs** (100 vectors each, compared with the committed sweep
  at 0.5 %) and **the independent check** (its own benches at every corner): checks, kept.
