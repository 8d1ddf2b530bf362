# Independent check of the Liberty views (rukeep.crosscheck)

`python -m rukeep.crosscheck` on the views in `views` and the netlists in `build`: 7685 checks, **6 faults**.

The check shares no code with the characteriser: its own decks (full extracted RC netlists), stimulus (ideal ramps and, for at least one point of every arc, the extracted rk_inv_1 driving the pin), measurements from the waveforms, and searches.  Points P1 and P2 lie between the table indices (geometric middles), P3 on the tables' corner of slowest input and lightest load, P4 at the slowest input with every output loaded with its max_capacitance; each is compared with the Liberty's own interpolation at the slew the pin really saw.

## Method

- Points: P1 with ideal ramps at the geometric middles of slew indices 2-3 and load indices 2-3; P2 with every input through rk_inv_1 (its capacitor picked from its slope, calibrated per corner) near the middles of indices 4-5; P3 with ideal ramps at the last slew index and the first load index; P4 with ideal ramps at the last slew index and every output loaded with the Liberty's max_capacitance.  Comb cells rk_inv_1, rk_nand2_1, rk_xor2_1, rk_a21oi_1 at every corner (P1 and P2), every other comb cell at typ (P2, every arc and condition); every comb cell at every corner at P3 and P4; every latch and flip-flop at every corner (P1, P2, P3, P4).
- max_capacitance: each measured arc of an output (every input edge and condition, clock edge, clear / preset) puts a line through its output transitions at P3 and P4; where that line reaches the Liberty's default_max_transition is the load the arc can drive.  The least over the arcs, at most the tables' last load index, is compared with the output's max_capacitance (timing tolerance).
- Latches / flip-flops: which edge captures or closes and which level is transparent are found by a probe run against four behavioural models; a flip-flop's outputs get different loads (so a table of Q that depends on Q_N's load shows).  Clock-pin energy with no output and no stored value changing is the input-pin power (mean over data values); an output arc's energy is the edge's energy less that, less C V^2 of the rising outputs, less leakage.
- Constraints (setup, hold, recovery, removal) at P1 (typ) and P2 (driven, every corner), minimum pulse widths at 50 ps edges, worst over data values; output load: the third load index.  Met: the outputs end right, an output that switches does so at most 10% later after its event than with the constraint far met, one that holds moves less than 10% of VDD (pulses too: a pulse that leaves the flip-flop's clock->Q much later has not done its job).  The answer of a bisection to 2 ps from a bracket around the Liberty's value (widened until it holds a failing and a passing end), found with fewer runs: each run's margin to those criteria places a guess of the limit (first the Liberty's value less the drivers' delays, then regula falsi or a secant on the margins), the bisection is replayed as if the limit were there, and its last failing and passing times are run; once they fail and pass, the runs made answer every step of the bisection (a pass passes every longer time, a failure fails every shorter one).  An item whose runs contradict that order runs the bisection's own steps.  Runs start from the stored state held by .nodeset; those from the same state run in one ngspice process, step after step.
- Delays, transitions and energies of every arc use the extracted RC netlist.  The DC runs (leakage states, the transients that write them, the logic probe, the charge of the dynamic cells' pins) and the constraint and pulse-width searches use it with its wire resistors shorted by the check's own merge (same devices, same capacitances; the wires are at most tens of ohms: rk_dfrbp_1's fast hold point moved 0.1 ps, the searches cost 40 % less).
- Leakage: a combinational cell's states in one DC sweep of one instance through every input vector (its solution is the only one); stored values written by a transient (a latch or flip-flop: one instance through every state in turn; a dynamic cell: one instance per state, from all inputs 0), each then held by .nodeset in an .op of its own.
- Transient runs use ngspice's KLU solver (its default solver's waveforms, in fewer CPU seconds on the RC netlists).  A clock-bench run starts from whatever state its first .op finds, which can differ between the solvers (its values then moved by at most 0.2 %); the capacitance bench, whose dynamic cells keep that state, uses the default solver.

## Runs

What the check costs in time is measured with the rest of CI (reports/ci.md); here only what it ran, which does not change from run to run.

| bench | ngspice processes | transient runs |
|---|---:|---:|
| calib | 3 | 6 |
| cap | 29 | 172 |
| clock | 62 | 62 |
| comb | 130 | 492 |
| constraint | 44 | 476 |
| function | 12 | 12 |
| leakage | 390 | 38 |
| pulse | 33 | 275 |
| stepcheck | 6 | 8 |
| **total** | 709 | 1541 |

Time step: the largest step of a timing run is an eighth of its fastest input slew (2.5..15 ps) and at most 1/8 of every output edge it measures (a run whose output switched faster runs again on a finer step), of a constraint / pulse search 20 ps.  The same benches (comb rk_inv_1, clock rk_dlhq_1) with half the step change by at most: charge 0.02%, delay 0.62%, energy 0.09%, transition 0.15%.

## Tolerances and floors

A check fails when |Liberty - measured| > max(tolerance x |measured|, floor).

- timing (delay, transition, constraints, pulse widths, max_capacitance): 10%; internal power and capacitance: 15%; leakage: 30%; senses, timing types, edges, the ff / latch statement, clock-gate attributes: exact.
- floor for constraints and minimum pulse widths: 10 ps (the searches resolve 2 ps).
- floor for delays: 0.2% of the input's measured 20-80 % time (6.4 ps after a 3.2 ns ramp): there a delay is where on the ramp the cell switches, and the Liberty's tables short the cells' wires, whose drop under the ramp's crowbar current moves that point by a few mV (1 mV is 1.6 ps on a 3.2 ns ramp at 3.3 V).
- floor for output-arc internal power: 2% of the arc's C_load x VDD^2; for input-pin internal power: 1 fJ.
- floor for leakage: 1 fW (numerical noise of states that leak nothing is below 5e-5 pW).
- 'floored' below: checks that pass only by their floor.

## Per entry type and corner

| entry | corner | checks | faults | floored | worst ratio Liberty / measured (agreeing) |
|---|---|---:|---:|---:|---:|
| capacitance | fast | 74 | 0 | 0 | 0.968 |
| capacitance | slow | 74 | 0 | 0 | 0.930 |
| capacitance | typ | 88 | 0 | 0 | 0.952 |
| cell_fall | fast | 186 | 0 | 2 | 0.919 |
| cell_fall | slow | 186 | 0 | 7 | 0.931 |
| cell_fall | typ | 233 | 0 | 2 | 0.922 |
| cell_leakage_power | fast | 42 | 0 | 2 | 0.918 |
| cell_leakage_power | slow | 42 | 0 | 2 | 0.950 |
| cell_leakage_power | typ | 44 | 0 | 2 | 0.942 |
| cell_rise | fast | 190 | 0 | 0 | 0.908 |
| cell_rise | slow | 190 | 0 | 0 | 0.940 |
| cell_rise | typ | 237 | 0 | 5 | 1.085 |
| clock_gate | fast | 4 | 0 | 0 | - |
| clock_gate | slow | 4 | 0 | 0 | - |
| clock_gate | typ | 4 | 0 | 0 | - |
| corner | fast | 2 | 0 | 0 | - |
| corner | slow | 2 | 0 | 0 | - |
| corner | typ | 2 | 0 | 0 | - |
| energy balance | fast | 312 | 0 | 10 | 0.886 |
| energy balance | slow | 312 | 0 | 8 | 1.061 |
| energy balance | typ | 394 | 0 | 32 | 0.876 |
| fall_capacitance | fast | 74 | 0 | 0 | 0.938 |
| fall_capacitance | slow | 74 | 0 | 0 | 0.930 |
| fall_capacitance | typ | 88 | 0 | 0 | 0.945 |
| fall_power | fast | 178 | 0 | 10 | 0.886 |
| fall_power | slow | 178 | 0 | 9 | 1.061 |
| fall_power | typ | 225 | 0 | 33 | 0.876 |
| fall_transition | fast | 186 | 0 | 0 | 0.966 |
| fall_transition | slow | 186 | 0 | 0 | 0.914 |
| fall_transition | typ | 233 | 0 | 0 | 0.934 |
| function | fast | 5 | 0 | 0 | - |
| function | slow | 5 | 0 | 0 | - |
| function | typ | 5 | 0 | 0 | - |
| hold fall_constraint | fast | 4 | 0 | 0 | 1.051 |
| hold fall_constraint | slow | 4 | 0 | 0 | 1.052 |
| hold fall_constraint | typ | 8 | 0 | 2 | 1.054 |
| hold rise_constraint | fast | 4 | 0 | 0 | 0.900 |
| hold rise_constraint | slow | 4 | 0 | 0 | 1.011 |
| hold rise_constraint | typ | 8 | 0 | 0 | 0.942 |
| leakage_power | fast | 181 | 0 | 5 | 1.019 |
| leakage_power | slow | 180 | 0 | 4 | 1.001 |
| leakage_power | typ | 213 | 0 | 5 | 1.002 |
| max_capacitance | fast | 28 | 0 | 0 | 0.996 |
| max_capacitance | slow | 28 | 0 | 0 | 0.989 |
| max_capacitance | typ | 28 | 0 | 0 | 0.994 |
| min_pulse_width_high | fast | 3 | 0 | 0 | 0.976 |
| min_pulse_width_high | slow | 3 | 0 | 0 | 1.009 |
| min_pulse_width_high | typ | 3 | 0 | 0 | 0.982 |
| min_pulse_width_low | fast | 3 | 0 | 0 | 1.039 |
| min_pulse_width_low | slow | 3 | 0 | 0 | 0.979 |
| min_pulse_width_low | typ | 3 | 0 | 0 | 1.022 |
| pin fall_power | fast | 16 | 0 | 0 | 0.992 |
| pin fall_power | slow | 16 | 0 | 0 | 0.985 |
| pin fall_power | typ | 16 | 0 | 0 | 0.993 |
| pin rise_power | fast | 16 | 1 | 0 | 1.126 |
| pin rise_power | slow | 16 | 3 | 1 | 0.968 |
| pin rise_power | typ | 16 | 2 | 0 | 1.149 |
| recovery rise_constraint | fast | 1 | 0 | 0 | 1.023 |
| recovery rise_constraint | slow | 1 | 0 | 0 | 0.994 |
| recovery rise_constraint | typ | 2 | 0 | 0 | 0.991 |
| removal rise_constraint | fast | 1 | 0 | 0 | 0.968 |
| removal rise_constraint | slow | 1 | 0 | 0 | 1.034 |
| removal rise_constraint | typ | 2 | 0 | 0 | 1.019 |
| rise_capacitance | fast | 74 | 0 | 0 | 0.943 |
| rise_capacitance | slow | 74 | 0 | 0 | 0.930 |
| rise_capacitance | typ | 88 | 0 | 0 | 0.941 |
| rise_power | fast | 182 | 0 | 0 | 1.103 |
| rise_power | slow | 182 | 0 | 0 | 1.083 |
| rise_power | typ | 229 | 0 | 0 | 1.143 |
| rise_transition | fast | 190 | 0 | 0 | 0.937 |
| rise_transition | slow | 190 | 0 | 0 | 0.973 |
| rise_transition | typ | 237 | 0 | 0 | 0.928 |
| setup fall_constraint | fast | 4 | 0 | 0 | 1.051 |
| setup fall_constraint | slow | 4 | 0 | 0 | 1.048 |
| setup fall_constraint | typ | 8 | 0 | 0 | 1.096 |
| setup rise_constraint | fast | 4 | 0 | 0 | 1.061 |
| setup rise_constraint | slow | 4 | 0 | 0 | 0.974 |
| setup rise_constraint | typ | 8 | 0 | 0 | 1.052 |
| timing_sense | fast | 352 | 0 | 0 | - |
| timing_sense | slow | 352 | 0 | 0 | - |
| timing_sense | typ | 440 | 0 | 0 | - |
| timing_type | fast | 58 | 0 | 0 | - |
| timing_type | slow | 58 | 0 | 0 | - |
| timing_type | typ | 76 | 0 | 0 | - |

## Faults (6)

| cell | corner | entry | where | Liberty | measured | ratio / why |
|---|---|---|---|---|---|---|
| rk_dfrbp_1 | slow | pin rise_power | CLK rise (P1, ideal, data [0, 1]) | -16.19 fJ | -19.37 fJ | 0.836 |
| rk_dfrbp_1 | slow | pin rise_power | CLK rise (P2, rk_inv_1, data [0, 1]) | 15.78 fJ | 10.78 fJ | 1.464 |
| rk_dlhq_1 | slow | pin rise_power | GATE rise (P2, rk_inv_1, data [0, 1]) | 4.394 fJ | 3.328 fJ | 1.321 |
| rk_lbit | typ | pin rise_power | WE rise (P2, rk_inv_1, data [0, 1]) | 13.58 fJ | 11.59 fJ | 1.171 |
| rk_lgcp_1 | fast | pin rise_power | CLK rise (P2, rk_inv_1, data [0]) | 30.3 fJ | 26.16 fJ | 1.158 |
| rk_lgcp_1 | typ | pin rise_power | CLK rise (P2, rk_inv_1, data [0]) | 1.885 fJ | 0.3856 fJ | 4.889 |

## Liberty tables no check looked up

Of the cells whose tables were checked at a corner (comb cells other than rk_inv_1, rk_nand2_1, rk_xor2_1, rk_a21oi_1 only at P3 but at typ):

- fast: 0 groups
- slow: 0 groups
- typ: 0 groups
