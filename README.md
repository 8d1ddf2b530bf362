# rukeep

A 3.3 V standard-cell library for IHP SG13G2 built only from the thick-oxide
`sg13_hv_nmos` and `sg13_hv_pmos`, for always-on blocks that sit in standby
and must leak as little as possible.

Every cell starts as an xschem schematic (`cells/<name>/<name>.sch`, kit
symbols); our Python code (`klayout.db`) draws its layout on one row template
(`rukeep/row.py`, explained in `tech/row.md`); the kit's DRC (full deck, 3.3 V
rules included) and LVS (against the netlist exported from the schematic)
sign it off.

## Two commands
On a fresh machine of this kind (ihp-sg13g2 under `$PDK_ROOT`, xschem, KLayout, `$PYTHON_EXE`):

    make          # builds the whole library from source and signs it off (installs build/venv
                  # and, for klayout-pex, a Python 3.12 venv build/pexvenv itself)
    make test     # the build above, then every test; this is what .ci/run runs

All output goes to `build/` (git-ignored): GDS, netlists, DRC and LVS databases,
extracted netlists, characterisation runs.  `JOBS` (the cores the process may use, so
`taskset -c 0,1 make test` runs two) is the number of programs that run at once, build and tests
alike: every program the project starts (ngspice, the kit's decks, extraction, xschem, the flow,
OpenSTA, Icarus) takes a slot of one pool (`rukeep/jobs.py`: lock files in `build/slots`), and a
flow that runs N threads takes N slots.  The build starts the longest cells first and prints each
cell and library step as it finishes (`[17/44] rk_nand3_1 ok 97 s (elapsed 6:12)`); every ngspice
run is on one thread (the kit's ngspice 45 otherwise runs two OpenMP threads that spin against
each other when runs share the cores).  The tests run one file per worker, `JOBS` workers, and
print each file as it finishes.
`make ci-cost` runs `.ci/run` on a clean clone of HEAD on two cores (`CI_CORES`) with a CPU
meter and prints what each step cost (`reports/ci.md`; `python -m rukeep.cicost table BEFORE AFTER`
puts two such logs side by side, `python -m rukeep.cicost kinds LOG` gives the cells' CPU by kind).

`make block` runs only the `rk_aon` block (OpenROAD-flow-scripts place and route from
every cell, OpenSTA at three corners, gate-level simulation at each corner with its SDF, kit
DRC and LVS on the merged GDS) and writes `reports/block.md`.  The STA carries the sign-off spec's set-up: the SDC
(`block/constraint.sdc`) holds its clock, setup and hold uncertainty, I/O delays, load,
driving cell, max transition, max fanout and derates, and each corner reads its own Liberty
and the SPEF extracted with the kit's OpenRCX rules of the RC corner the spec pairs with it.
`python -m rukeep.sta_setup` reads the SDC and every corner's STA script as OpenSTA would and
names each difference from `tests/fixtures/spec/signoff.toml` (the block's STA check fails on
any; `tests/test_sta_setup.py` plants each value just past the spec on either side); `make test` runs the same flow through
`tests/test_block.py`, with its damaged cases.  The moved-LEF-pin case runs on the small
block `rk_small` (`block/small`: a few flip-flops and three `rk_nand3_1`; routing and LVS),
once with the good views, which must pass, and once with one pin of `rk_nand3_1` moved
by a site, which must fail: `python -m rukeep.block --design rk_small` runs it alone.

## Layout of the project
| where | what |
|---|---|
| `rukeep/row.py`, `tech/row.md` | the row template: every number and the rule behind it |
| `cells/<name>/` | `<name>.sch` (source), `<name>.sym`, `cell.toml` (kind, `ports`: the port order of the subcircuit line, the Verilog module and the LEF, function, kit counterpart, and `[layout]`: the layout family that draws the cell and its arguments, e.g. `family = "inverter"`, `fingers = 4`) |
| `rukeep/netlist.py` | xschem -> CDL (KLayout LVS) and SPICE (ngspice) netlists |
| `rukeep/draw.py`, `rukeep/families.py` | the layout generator and the column descriptions of cell families |
| `rukeep/library.py` | the cell list, `FAMILIES` (every layout family a `cell.toml` `[layout]` can name, with its arguments), context (tap / cell / tap), the sheet of every context (one DRC and one LVS run) and abutment layouts |
| `rukeep/drc.py`, `rukeep/lvs.py`, `rukeep/xor.py` | kit DRC, kit LVS, the XOR against kit cells |
| `rukeep/kit.py`, `rukeep/corners.py`, `tech/corners.toml`, `rukeep/spice.py` | the kit's paths; the one corner table (sign-off corners from `tests/fixtures/spec/signoff.toml`, bench and kit corners from `tech/corners.toml`); the one ngspice layer of the benches and the characteriser (runner, deck pieces, readers) |
| `rukeep/pex.py` | klayout-pex extraction (2.5D, R+C; `build/cells/<name>/pex/<name>.spice`) |
| `rukeep/benches/` | the benches, found by the build (a module with `CELL_STEP` or `LIBRARY_STEP`): `simulate.py` (each extracted cell against its Verilog model in ngspice at typ and slow), `memory.py`, `adder.py`, `char_report.py` |
| `rukeep/expr.py` | the one reader of Liberty boolean expressions (`cell.toml` functions, latch / ff statements, `when`; Liberty precedence: `^` before `&` before `|`): parse, evaluate (two- and three-valued), Verilog text; used by the characteriser, the Liberty writer, the Verilog models and the independent check |
| `rukeep/verilog.py`, `views/rukeep.v`, `views/rukeep.cdl` | Verilog models (from `cell.toml`; `specify` paths that name the Liberty's arcs, zero until an SDF is annotated; `USE_POWER_PINS`) and the library CDL; written by the build, committed |
| `rukeep/sdf.py` | the models' delays from the Liberty: OpenSTA's SDF of the cells at a corner, input transition and load (`python -m rukeep.sdf`, `--measure` to walk every cell in Icarus beside the Liberty), and the copies of a routed block's netlist and SDF that Icarus reads |
| `rukeep/sdfcheck.py` | a routed block's SDF at a corner against that corner's Liberty (header, the Liberty read, every IOPATH at the routed slews and loads); `rukeep.block` runs it on each SDF its simulations annotate |
| `rukeep/memcells.py`, `rukeep/benches/memory.py` | column descriptions of the memory-side cells (bit cell, read port, ROM, CAM, line cells), and their benches on lines of 16 extracted cells (long hold, functional vs Verilog, energy, leakage, keeper margins, abutted arrays) writing `reports/memory.md` |
| `rukeep/adder_layout.py`, `rukeep/benches/adder.py` | the two-bit dynamic adders `rk_add2_cnear` / `rk_add2_cfar` (own layout generator: diffusion chains, Metal2-5 routing, internal taps) and their energy bench (ripple of four, 100 vectors, supply sweep on schematic and extracted netlists) writing `reports/adder.{json,md,svg}`; `python -m rukeep.benches.adder --full` redoes the sweep, the build re-runs the first `SUBSET` vectors at its four 3.3 V points and compares them vector by vector with the committed ones (`--per-vector` re-runs those four points with all vectors to rewrite them) |
| `rukeep/characterise/` | our own ngspice characterisation of every cell on its extracted netlist at the sign-off corners of `rukeep/corners.py` (typ, slow, fast; and hot for leakage), one module per job: `comb.py` arcs found from `cell.toml` with 7x7 delay / transition / energy, `seq.py` / `constraints.py` latch / flip-flop arcs and constraints on the bench of `seqbench.py`, `leakage.py` leakage per state, `pincap.py` pin capacitance, `driver.py` the cell step; `build/cells/<name>/char/*.json` |
| `rukeep/liberty.py`, `rukeep/lef.py`, `views/rukeep_{typ_3p30V_25C,slow_3p00V_125C,fast_3p60V_m40C}.lib`, `views/rukeep.lef` | the Liberty files and the LEF (from the layouts); written by the build, committed |
| `rukeep/crosscheck/` | the independent check of the Liberty views (`python -m rukeep.crosscheck [--jobs N]`): no code shared with the characteriser; its own decks on the full extracted RC netlists (wires shorted by its own merge for DC runs and constraint searches), stimulus (ideal ramps and the extracted rk_inv_1 as a driver), searches and measurements, compared with the Liberty's own interpolation between the indices; `reports/crosscheck.md`, `tests/test_crosscheck.py` |
| `rukeep/benches/char_report.py` | `reports/leakage.md` (beside the kit latch sg13g2_dlhq_1 on the same bench) and `reports/ppa.md` (beside the kit cell of the same function) |
| `rukeep/platform.py`, `rukeep/block.py`, `block/` | the ORFS platform for rukeep made at build time from the installed ihp-sg13g2 platform plus `block/platform/` (site, tracks on the pin grid, Metal1 followpins as wide as the rails, taps, latch / clock-gate maps); the `rk_aon` block (`block/src`, testbench `block/tb`), its flow and checks, `reports/block.md`; the small block `rk_small` (`block/small`) through the same flow (`rukeep.block.DESIGNS`) |
| `rukeep/build.py`, `rukeep/jobs.py`, `rukeep/report.py`, `rukeep/cicost.py` | the build (parallel per cell), the one pool of running programs, `reports/cells.md`, and the CPU meter of `make ci-cost` (`reports/ci.md`) |
| `rukeep/sta_setup.py` | a block's SDC and per-corner STA scripts read as OpenSTA would (a Tcl interpreter whose STA commands record) and compared with the sign-off spec: clock, uncertainties, I/O delays, load, driving cell, limits, derates, each corner's Liberty and RC corner |
| `rukeep/committed.py` | the committed views and reports against what this run writes, each differing figure named (`python -m rukeep.committed`: the last step of `make test`) |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere (`spec/` and `cases/`: copies of `../shared/spec` and `../shared/cases`, `make spec cases`) |

## Sign-off (what "a cell counts" means here)
- DRC: `run_drc.py --no_density --run_mode=flat` with the full deck (never `--disable_extra_rules`) on tap | cell | tap and on the abutment array: 0 errors.  Every tap | cell | tap goes on one sheet (`library.sheet`, 30 um apart) and one run checks them all; `drc.split_by_region` gives each marker to its cell (23 s for all 44 cells, against about 20 s a cell run alone).
- LVS: `run_lvs.py --run_mode=deep` once on the same sheet, against a schematic of every cell's tap | cell | tap (`<cell>_ctx`: the cell's CDL between the taps, the cell placed by the port order of its `cell.toml`, not by its own subcircuit line, so that a line with two ports swapped connects each to the other's net and fails the port check below) under a top that places each once (`lvs.sheet_netlist`).  The deck compares each device's W and L with no tolerance: one nanometre off either way fails.  On the sheet each context is flattened and its labels are repeated at the top (`<cell>_ctx.A`; VSS, which the deck joins through the substrate, is one net), so that each is one circuit with the pins it has as the top of a run alone.  Each cell's verdict is its own circuit pair in the `.lvsdb` (`lvs.read_sheet`): matched, nothing on one side only, and its ports named as in the schematic (the kit's `flag_missing_ports`, which the deck applies only to a run's top); a fault in one context fails that cell alone.  Judged from the `.lvsdb` and the log, not the exit code: if the log says the sheet does not match and no context shows why (a short at the sheet's top), no cell is signed off.  One run for the 44 cells: 7-8 CPU-s, against 206 CPU-s for 44 runs of one context each (same core); on two cores every cell is signed off 15 s after the build starts, against 161 s.  A cell's extraction and characterisation start once this run has signed it off.  Cells with no transistors (tap, fill) are checked between two probe inverters.
- XOR: no cell equals an `sg13g2_stdcell` cell of the same size on Activ, GatPoly and Metal1.
- Rails: both rails unbroken across every cell.
Each check has a damaged case in `tests/test_damage.py` that it must catch; for LVS, also on the schematic side: one device's W or L 1 nm above or below its drawn value, two ports swapped on a subcircuit line (in one cell beside good ones, and in every cell with transistors at once), and case c-4 (`build/cases/c-4.md`).

## Views, characterisation and reports
- Liberty (`views/rukeep_{typ_3p30V_25C,slow_3p00V_125C,fast_3p60V_m40C}.lib`): NLDM 7x7 delay, transition and
  internal power per arc, pin capacitance, leakage per state; latches and flip-flops also setup / hold (5x5
  over 0.02-3.2 ns: a 7x7 sweep of all four sequential cells interpolates within 21 ps), recovery / removal
  of clear (5x5), minimum pulse widths (the worst over data values), `clock : true` on clock / enable pins
  and their own input-pin internal power (1-D over the input slew: the energy of an edge that changes no
  output; an output arc of that pin carries only the energy beyond it).  A flip-flop's clear / preset arcs are
  typed by what each output does (RESET_B -> Q `clear`, RESET_B -> Q_N `preset`, with their timing_sense), as
  the kit does; the clock gate carries `clock_gating_integrated_cell` and its clock-gate pin attributes
  (`clock_gate` in its cell.toml).  A cell with both Q and Q_N drives each from its own stage, so that an
  output's delay does not depend on the other's load, which NLDM cannot express
  (`tests/test_outputs_independent.py`: under 2 % from 1 to 100 fF on the other output).  A constraint is met while clock->Q (a
  transparent latch: D->Q) is at most 10 % later than with the constraint far met (10 % of the larger of that
  delay and the same arc's at the fastest data slew: a 3.2 ns data ramp can put Q's 50 % point before D's)
  and an output that must
  hold moves by less than 10 % of VDD (`characterise/constraints.py`: `PUSHOUT`, `GLITCH`), so setup + hold is a real window.
  Every run uses the extracted netlist (klayout-pex, R and C) with its wire resistors shorted
  (`rukeep.pex.lumped`: every device and capacitance kept; a cell's wires are 0.03-34 ohm against kilo-ohm
  channels; one rk_dfrbp_1 constraint deck ran in 2.2 s instead of 10.6 s).  The table benches solve with
  tighter charge and truncation-error tolerances than ngspice's (`characterise/bench.py`: `TABLE_OPTIONS`;
  the default ones leave a light load's edge alone), and every output edge a table point measures must
  hold `EDGE_POINTS` (6) time points between its 20 and 80 % crossings, or the point runs again with fine
  time points around that edge: the run length alone set the step before, and a buffered output after a
  3.2 ns ramp got one point and a transition up to twice too long (`tests/test_timestep.py`).  `make test`
  re-simulates one arc per cell at two points, the middle of its tables and their corner of slowest input
  and lightest load, on the full RC netlist on one time step four times finer than the tables' rules
  accepted, and holds the two within 2 % and the table within 10 % (each or 2 ps).  Shorting the wires
  has one effect beyond 2 ps: after the slowest ramps a delay is where on the ramp the cell switches, and
  a wire's drop under the ramp's crowbar current moves that point by a few mV (1 mV is 1.6 ps on a 3.2 ns
  ramp), so such delays, often within a few ps of zero, are only as good as 6 ps (rk_o21ai_1 fast at
  3.2 ns and 1 fF: -48.5 ps in the Liberty, -43.0 ps with the wires; the characterisation on the RC
  netlist cost 2.9 times the CPU for rk_dfrbp_1's arcs).
- Cases with known answers (`tests/fixtures/cases/`, a copy of `../shared/cases` made by `make cases`;
  `.ci/run` checks the copy where `../shared` is beside the checkout): c-1, the typ Liberty at 24 points
  of a converged simulation, within 10 % or 2 ps (`tests/test_known_points.py`); `.ci/run` prints each
  row with its verdict, and a row that fails is a row of `UNMET.md`.  c-7, each gate with a limit at the
  limit and just past it on each side, one item changed while the rest of the check stays as measured:
  the arc table against its re-simulation (10 %, every cell in turn), the lumped against the RC netlist
  (2 %, every cell in turn), the long hold with and without keeper (10 % of VDD, judged from the record's
  droop, every line in turn), the block's STA (slack >= 0, every corner and side in turn) and the block's
  tap reach (20 um, LU.a / LU.b; the farthest point of a row found exactly, not on the site grid).  Each
  row's test is beside its check (`tests/c7.py` maps them); `build/cases/c-7.md` has every try and its
  verdict, and a row whose test ran and wrote none fails the run.  c-8, each output's `max_capacitance`
  in the committed Liberty files against loads where a simulation of the extracted cell gives a known
  largest output transition after the slowest ramp: over 3.2 ns, the `max_capacitance` must be below the
  load; within it, at least 0.95 of it (`tests/test_max_capacitance.py`, `build/cases/c-8.md`; a row that
  fails is a row of `UNMET.md`).
- The independent check (`rukeep/crosscheck/`, in `make test`): every Liberty entry type at every corner
  on at least two cells that carry it (all four latches / flip-flops for the sequential types), every cell's
  main arc, leakage and pin capacitance, re-measured between the table indices with its own decks, stimulus
  (ideal ramps, and the extracted rk_inv_1 driving every input at a second point) and measurement, and at
  the tables' corner of slowest input and lightest load and, after the same slowest ramp, with every
  output loaded with its `max_capacitance` (every combinational cell and every latch / flip-flop at every
  corner), each run on a largest time step of at most an eighth of every input and output edge it
  measures.  An output's `max_capacitance` is held to the least load over its measured arcs at which the
  output transition after the slowest ramp reaches the Liberty's `default_max_transition` (each arc's
  transitions at the two loads placed on a line), at most the tables' last load; timing
  10 % (delays: or 0.2 % of the input slew, 6.4 ps after a 3.2 ns ramp), power and capacitance 15 %,
  leakage 30 %, senses / edges / timing types exact (floors in
  `reports/crosscheck.md`).  It also re-measures one figure of each kind in `reports/ppa.md`, `leakage.md`,
  `memory.md` and `adder.md` (`rukeep/crosscheck/reports.py`).  Damaged Liberty and report copies (x2,
  rise / fall swapped, sense flipped, edges, setup / hold swapped, leakage states swapped, easy-data pulse
  width, min for max, a `max_capacitance` that is the greatest over the arcs or the last load of a cell
  that cannot drive it, just past each tolerance on both sides) must fail it.  What it still finds is a row of
  `UNMET.md`, which `.ci/run` prints at the end; a fault without its row, or a row whose check passes, fails.
- Verilog delays come from the Liberty, through SDF: the `specify` paths of `views/rukeep.v` name the
  Liberty's arcs with zero delays, as the kit's models do, and OpenSTA (`write_sdf`) writes the delays
  from a corner's tables.  `python -m rukeep.sdf --corner C --transition T --load L [cells]` writes the
  SDF of the cells at that corner, input transition (ns) and load (pF); annotate it with `$sdf_annotate`
  (`iverilog -gspecify -ginterconnect`).  `tests/test_sdf.py` walks every cell with arcs in Icarus
  (every input vector, each pin toggled alone, then 48 random toggles per input) at every corner at 0.4 ns
  and 30 fF, and holds every output edge to the Liberty's value there within 1 ps (Icarus keeps 1 ps);
  damaged SDFs (an edge swapped, a factor of 2, a fast state in place of the slowest, none) fail.  The
  block's gate-level simulation runs at typ, slow and fast, each with the SDF that OpenSTA writes from
  that corner's Liberty and the routed parasitics (without the STA's derates), and its testbench drives
  and reads the bus when the SDC says (inputs the input delay after a rising edge, outputs the output
  delay before the next); a delay that brings `ready` to the read point fails it.  The SDF writer's
  script must read the corner's Liberty and RC rules (`rukeep.sta_setup`, as the STA's), and
  `rukeep/sdfcheck.py` holds the SDF each simulation annotates to its corner: the header's VOLTAGE
  and TEMPERATURE are the spec's, and every IOPATH value of every instance (each edge, max and min)
  equals the corner's Liberty at the instance's input slew and output load within 10 % or 1 ps.  The
  slews come from an OpenSTA run of the check's own, the loads from the SPEF's net totals, the
  Liberty's pin capacitances and the spec's output load; OpenSTA delays a driver by the RC net's
  effective capacitance, below the total (measured on rk_aon: at most 7.3 % below, at fast).  The
  corners lie 30 % and more apart, so an SDF written from another corner's Liberty fails that corner
  (case c-9, `build/cases/c-9.md`); a min taken for a max fails only where the two differ by more than
  about 20 %, and a non-unate arc's IOPATH may carry either input edge's delay (OpenSTA writes one per
  output edge).  Case c-5 holds the
  models of rk_inv_1 and rk_nand2_1 at typ, 0.15 ns and 10 fF within 10 % of ngspice on the extracted
  layouts (`build/cases/c-5.md`).  What Icarus 13 leaves out, and so these models do not show:
  - `COND`: a state-dependent arc (rk_xor2_1, rk_xnor2_1, rk_mux2_1, B1 of rk_a21oi_1 and rk_o21ai_1)
    takes the Liberty's arc without `when`, which is the slowest state's at every table index (a test
    holds it): in a faster state the model is slow by up to the difference of the states (rk_xor2_1
    A -> Y fall with B = 1 at typ, 0.15 ns, 10 fF: 0.335 ns in the model, 0.196 ns in that state's arc;
    a row of `UNMET.md`, with the walk's figure, which a test keeps to this run's);
  - timing checks: Icarus reads `TIMINGCHECK` and drops it; setup, hold, recovery, removal and pulse
    width are checked by the STA only;
  - wire delays on nets with an inout pin (the precharged lines and the held event inputs of rk_aon;
    `reports/block.md` gives how many `INTERCONNECT` lines are left out at each corner and the largest);
    the cells on those lines have no arcs in the Liberty, and their models are functional.  Icarus also cannot read
    an SDF's escaped names: the simulation runs on a copy of the netlist and SDF whose escaped instance
    names are plain identifiers.
- LEF (`views/rukeep.lef`): pins from the layout's Metal1 pin shapes; a pin's own net above Metal1 inside
  the cell (the adders' Metal2..Metal5) is part of its PORT, everything else is OBS.
- The build compares nothing by hand: `make test` checks the committed views and reports (the bytes git
  holds at HEAD) byte for byte against what this run writes, and names every figure that differs (a table
  cell by its row and column, any other number by the words before it: `rukeep/committed.py`).  The tests
  render each report from this run's results (`committed.REPORTS` names the test of each; the adder's
  sweep, which takes hours, is re-run at its check points and compared vector by vector), and `make test`
  ends with `python -m rukeep.committed`, which compares every view and report of the working tree with
  HEAD.  After a change that moves a figure, commit the regenerated `views/` and `reports/`.  The figures
  repeat to the last digit from run to run and from host to host: every program runs glibc's SSE2 maths,
  whatever the x86-64 CPU (`rukeep.SAME_MATH`, exported by the Makefile; `tests/test_same_math.py`),
  and the extracted netlists name their inner nets and the nets' pieces and order their devices by
  what they connect, not by klayout-pex's numbers, which change from run to run (`rukeep.pex`;
  `tests/test_pex_sim.py`).  klayout-pex also splits the adders' Metal2 coupling among pieces
  differently from run to run (45 of rk_add2_cnear's 7486 lines); no figure comes from that netlist
  as it stands: the adders' figures come from it with its wires merged (the lumped netlist, the
  check's DC netlist), which is the same bytes.  A figure that still moves is a fault to mend, not
  a file to regenerate.  `reports/ci.md` holds the CPU seconds of
  one metered run (`make ci-cost`), which no run repeats: it is not compared.

## Packages
`build/venv` gets `klayout` and `pytest` from PyPI (`requirements.txt`); `build/pexvenv` (Python 3.12)
gets `klayout-pex` (pinned in the Makefile); the kit's `run_drc.py`/`run_lvs.py` run under `$PYTHON_EXE`.
