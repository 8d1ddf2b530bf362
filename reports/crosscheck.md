# Independent check of the Liberty views (rukeep.crosscheck)

`python -m rukeep.crosscheck` on the views in `views` and the netlists in `/work/main/build`: 3167 checks, **182 faults**.

The check shares no code with the characteriser: its own decks (full extracted RC netlists), stimulus (ideal ramps and, for at least one point of every arc, the extracted rk_inv_1 driving the pin), measurements from the waveforms, and searches.  Points lie between the table indices (geometric middles) and are compared with the Liberty's own interpolation at the slew the pin really saw.

## Method

- Points: P1 with ideal ramps at the geometric middles of slew indices 2-3 and load indices 2-3; P2 with every input through rk_inv_1 (its capacitor picked from its slope, calibrated per corner) near the middles of indices 4-5.  Comb cells rk_inv_1, rk_nand2_1, rk_xor2_1, rk_a21oi_1 at every corner (P1 and P2), every other comb cell at typ (P2, every arc and condition); every latch and flip-flop at every corner.
- Latches / flip-flops: which edge captures or closes and which level is transparent are found by a probe run against four behavioural models; a flip-flop's outputs get different loads (so a table of Q that depends on Q_N's load shows).  Clock-pin energy with no output and no stored value changing is the input-pin power (mean over data values); an output arc's energy is the edge's energy less that, less C V^2 of the rising outputs, less leakage.
- Constraints (setup, hold, recovery, removal) at P1 (typ) and P2 (driven, every corner), minimum pulse widths at 50 ps edges, worst over data values; output load: the third load index.  Met: the outputs end right, an output that switches does so at most 10% later after its event than with the constraint far met, one that holds moves less than 10% of VDD (pulses too: a pulse that leaves the flip-flop's clock->Q much later has not done its job).  Bisection to 2 ps from a bracket around the Liberty's value, widened until it holds a failing and a passing end; runs start from the stored state held by .nodeset.
- Every run uses the extracted RC netlist, except the DC ones (leakage states, the transients that write them, the logic probe, the charge of the dynamic cells' pins), which use it with its wire resistors shorted (same devices, same capacitances; at most tens of ohms against pA currents).

## Cost

3 ngspice processes at a time, 241 s wall.

| bench | ngspice processes | CPU s |
|---|---:|---:|
| calib | 3 | 0.5 |
| cap | 29 | 35.2 |
| clock | 24 | 75.4 |
| comb | 44 | 23.3 |
| constraint | 507 | 355.9 |
| function | 12 | 4.7 |
| leakage | 390 | 69.2 |
| pulse | 303 | 94.7 |
| stepcheck | 4 | 4.5 |
| **total** | 1316 | **663.4** |

Time step: the largest step of a timing run is an eighth of its fastest input slew (2.5..15 ps), of a constraint / pulse search 20 ps.  The same benches (comb rk_inv_1, clock rk_dlhq_1) with half the step change by at most: charge 0.02%, delay 0.02%, energy 0.46%, transition 0.48%.

## Tolerances and floors

A check fails when |Liberty - measured| > max(tolerance x |measured|, floor).

- timing (delay, transition, constraints, pulse widths): 10%; internal power and capacitance: 15%; leakage: 30%; senses, timing types, edges, the ff / latch statement, clock-gate attributes: exact.
- floor for constraints and minimum pulse widths: 10 ps (the searches resolve 2 ps).
- floor for output-arc internal power: 2% of the arc's C_load x VDD^2; for input-pin internal power: 1 fJ.
- floor for leakage: 1 fW (numerical noise of states that leak nothing is below 5e-5 pW).
- 'floored' below: checks that pass only by their floor.

## Per entry type and corner

| entry | corner | checks | faults | floored | worst ratio Liberty / measured (agreeing) |
|---|---|---:|---:|---:|---:|
| capacitance | fast | 40 | 2 | 0 | 1.045 |
| capacitance | slow | 40 | 2 | 0 | 0.941 |
| capacitance | typ | 88 | 2 | 0 | 1.034 |
| cell_fall | fast | 46 | 6 | 0 | 0.933 |
| cell_fall | slow | 46 | 6 | 0 | 0.931 |
| cell_fall | typ | 93 | 6 | 0 | 0.942 |
| cell_leakage_power | fast | 42 | 0 | 0 | 0.918 |
| cell_leakage_power | slow | 42 | 0 | 0 | 0.924 |
| cell_leakage_power | typ | 44 | 0 | 0 | 0.910 |
| cell_rise | fast | 46 | 1 | 0 | 0.945 |
| cell_rise | slow | 46 | 1 | 0 | 0.940 |
| cell_rise | typ | 93 | 1 | 0 | 0.934 |
| clock_gate | fast | 4 | 4 | 0 | - |
| clock_gate | slow | 4 | 4 | 0 | - |
| clock_gate | typ | 4 | 4 | 0 | - |
| corner | fast | 2 | 0 | 0 | - |
| corner | slow | 2 | 0 | 0 | - |
| corner | typ | 2 | 0 | 0 | - |
| energy balance | fast | 74 | 6 | 10 | 0.880 |
| energy balance | slow | 74 | 7 | 8 | 1.115 |
| energy balance | typ | 156 | 6 | 32 | 0.864 |
| fall_capacitance | fast | 40 | 4 | 0 | 1.103 |
| fall_capacitance | slow | 40 | 2 | 0 | 1.142 |
| fall_capacitance | typ | 88 | 4 | 0 | 1.089 |
| fall_power | fast | 42 | 6 | 10 | 0.880 |
| fall_power | slow | 42 | 4 | 9 | 0.893 |
| fall_power | typ | 89 | 6 | 33 | 0.864 |
| fall_transition | fast | 46 | 5 | 0 | 1.065 |
| fall_transition | slow | 46 | 4 | 0 | 0.920 |
| fall_transition | typ | 93 | 4 | 0 | 0.939 |
| function | fast | 5 | 0 | 0 | - |
| function | slow | 5 | 0 | 0 | - |
| function | typ | 5 | 0 | 0 | - |
| hold fall_constraint | fast | 4 | 0 | 0 | 0.962 |
| hold fall_constraint | slow | 4 | 0 | 0 | 1.051 |
| hold fall_constraint | typ | 8 | 2 | 0 | 1.046 |
| hold rise_constraint | fast | 4 | 4 | 0 | - |
| hold rise_constraint | slow | 4 | 0 | 0 | 0.939 |
| hold rise_constraint | typ | 8 | 3 | 0 | 0.904 |
| leakage_power | fast | 181 | 0 | 1 | 0.762 |
| leakage_power | slow | 180 | 0 | 1 | 0.882 |
| leakage_power | typ | 213 | 0 | 3 | 0.847 |
| min_pulse_width_high | fast | 3 | 3 | 0 | - |
| min_pulse_width_high | slow | 3 | 3 | 0 | - |
| min_pulse_width_high | typ | 3 | 3 | 0 | - |
| min_pulse_width_low | fast | 3 | 2 | 0 | 0.909 |
| min_pulse_width_low | slow | 3 | 2 | 0 | 0.914 |
| min_pulse_width_low | typ | 3 | 2 | 0 | 0.907 |
| pin internal_power | fast | 4 | 4 | 0 | - |
| pin internal_power | slow | 4 | 4 | 0 | - |
| pin internal_power | typ | 4 | 4 | 0 | - |
| recovery rise_constraint | fast | 1 | 0 | 0 | 0.936 |
| recovery rise_constraint | slow | 1 | 0 | 0 | 0.965 |
| recovery rise_constraint | typ | 2 | 0 | 0 | 0.941 |
| removal rise_constraint | fast | 1 | 1 | 0 | - |
| removal rise_constraint | slow | 1 | 0 | 0 | 0.977 |
| removal rise_constraint | typ | 2 | 0 | 0 | 1.096 |
| rise_capacitance | fast | 40 | 2 | 0 | 0.943 |
| rise_capacitance | slow | 40 | 2 | 0 | 0.941 |
| rise_capacitance | typ | 88 | 2 | 0 | 0.941 |
| rise_power | fast | 44 | 9 | 0 | 1.122 |
| rise_power | slow | 44 | 8 | 0 | 0.853 |
| rise_power | typ | 91 | 7 | 1 | 1.140 |
| rise_transition | fast | 46 | 2 | 0 | 1.090 |
| rise_transition | slow | 46 | 1 | 0 | 1.082 |
| rise_transition | typ | 93 | 1 | 0 | 1.085 |
| setup fall_constraint | fast | 4 | 0 | 0 | 1.027 |
| setup fall_constraint | slow | 4 | 0 | 0 | 1.047 |
| setup fall_constraint | typ | 8 | 2 | 0 | 1.037 |
| setup rise_constraint | fast | 4 | 0 | 0 | 0.902 |
| setup rise_constraint | slow | 4 | 0 | 0 | 0.964 |
| setup rise_constraint | typ | 8 | 0 | 0 | 1.070 |
| timing_sense | fast | 70 | 2 | 0 | - |
| timing_sense | slow | 70 | 2 | 0 | - |
| timing_sense | typ | 158 | 2 | 0 | - |
| timing_type | fast | 38 | 2 | 0 | - |
| timing_type | slow | 38 | 2 | 0 | - |
| timing_type | typ | 56 | 2 | 0 | - |

## Faults (182)

| cell | corner | entry | where | Liberty | measured | ratio / why |
|---|---|---|---|---|---|---|
| rk_dfrbp_1 | fast | cell_fall | CLK -> Q CLK rise (P1, ideal) | 517.9 ps | 468.7 ps | 1.105 |
| rk_dfrbp_1 | fast | cell_fall | CLK -> Q CLK rise (P2, rk_inv_1) | 1002 ps | 612.3 ps | 1.636 |
| rk_dfrbp_1 | fast | cell_fall | CLK -> Q_N CLK rise (P1, ideal) | 569.5 ps | 651.5 ps | 0.874 |
| rk_dfrbp_1 | fast | cell_fall | CLK -> Q_N CLK rise (P2, rk_inv_1) | 360.3 ps | 412.3 ps | 0.874 |
| rk_dfrbp_1 | fast | cell_fall | RESET_B -> Q RESET_B fall (P1, ideal) | 441.9 ps | 392.7 ps | 1.125 |
| rk_dfrbp_1 | fast | cell_fall | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | 1035 ps | 669.3 ps | 1.546 |
| rk_dfrbp_1 | fast | cell_rise | CLK -> Q CLK rise (P2, rk_inv_1) | 996.6 ps | 720.9 ps | 1.382 |
| rk_dfrbp_1 | fast | energy balance | CLK -> Q fall_power + Q_N rise_power CLK rise (P2, rk_inv_1) | 949.9 fJ | 438.9 fJ | 2.164 |
| rk_dfrbp_1 | fast | energy balance | CLK -> Q rise_power + Q_N fall_power CLK rise (P2, rk_inv_1) | 1256 fJ | 853.9 fJ | 1.471 |
| rk_dfrbp_1 | fast | fall_power | CLK -> Q fall_power + Q_N rise_power CLK rise (P1, ideal) | 278.8 fJ | 237.6 fJ | 1.173 |
| rk_dfrbp_1 | fast | fall_power | CLK -> Q fall_power + Q_N rise_power CLK rise (P2, rk_inv_1) | 849.5 fJ | 236.2 fJ | 3.596 |
| rk_dfrbp_1 | fast | fall_transition | CLK -> Q CLK rise (P1, ideal) | 100.6 ps | 70.88 ps | 1.419 |
| rk_dfrbp_1 | fast | fall_transition | CLK -> Q CLK rise (P2, rk_inv_1) | 354.4 ps | 260.3 ps | 1.362 |
| rk_dfrbp_1 | fast | fall_transition | CLK -> Q_N CLK rise (P2, rk_inv_1) | 155.4 ps | 138.8 ps | 1.119 |
| rk_dfrbp_1 | fast | fall_transition | RESET_B -> Q RESET_B fall (P1, ideal) | 93.79 ps | 70.19 ps | 1.336 |
| rk_dfrbp_1 | fast | fall_transition | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | 347.7 ps | 260.2 ps | 1.336 |
| rk_dfrbp_1 | fast | hold rise_constraint | D rise_constraint vs CLK rising (P2, rk_inv_1) | -72.69 ps | -99.08 ps | 0.734 |
| rk_dfrbp_1 | fast | min_pulse_width_high | CLK (worst of ['0', '1']) | 156.2 ps | 226.6 ps | 0.690 |
| rk_dfrbp_1 | fast | min_pulse_width_low | CLK (worst of ['0', '1']) | 191.4 ps | 339.8 ps | 0.563 |
| rk_dfrbp_1 | fast | pin internal_power | CLK | - | - | a clock / enable pin without input-pin internal_power |
| rk_dfrbp_1 | fast | removal rise_constraint | RESET_B rise_constraint vs CLK rising (P2, rk_inv_1) | -84.49 ps | -100.2 ps | 0.843 |
| rk_dfrbp_1 | fast | rise_power | CLK -> Q rise_power + Q_N fall_power CLK rise (P2, rk_inv_1) | 798.1 fJ | 293.4 fJ | 2.720 |
| rk_dfrbp_1 | fast | rise_transition | CLK -> Q CLK rise (P1, ideal) | 125.9 ps | 113.5 ps | 1.110 |
| rk_dfrbp_1 | fast | rise_transition | CLK -> Q_N CLK rise (P2, rk_inv_1) | 173.2 ps | 123 ps | 1.408 |
| rk_dfrbp_1 | fast | timing_sense | RESET_B -> Q RESET_B fall (P1, ideal) | - | positive_unate | differs |
| rk_dfrbp_1 | fast | timing_sense | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | - | positive_unate | differs |
| rk_dfrbp_1 | fast | timing_type | RESET_B -> Q_N RESET_B fall (P1, ideal) | clear | preset | differs |
| rk_dfrbp_1 | fast | timing_type | RESET_B -> Q_N RESET_B fall (P2, rk_inv_1) | clear | preset | differs |
| rk_dfrbp_1 | slow | cell_fall | CLK -> Q CLK rise (P1, ideal) | 1140 ps | 997.1 ps | 1.143 |
| rk_dfrbp_1 | slow | cell_fall | CLK -> Q CLK rise (P2, rk_inv_1) | 2317 ps | 1356 ps | 1.709 |
| rk_dfrbp_1 | slow | cell_fall | CLK -> Q_N CLK rise (P1, ideal) | 1246 ps | 1454 ps | 0.857 |
| rk_dfrbp_1 | slow | cell_fall | CLK -> Q_N CLK rise (P2, rk_inv_1) | 939.1 ps | 1094 ps | 0.859 |
| rk_dfrbp_1 | slow | cell_fall | RESET_B -> Q RESET_B fall (P1, ideal) | 946.2 ps | 804.3 ps | 1.176 |
| rk_dfrbp_1 | slow | cell_fall | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | 2155 ps | 1219 ps | 1.768 |
| rk_dfrbp_1 | slow | cell_rise | CLK -> Q CLK rise (P2, rk_inv_1) | 2319 ps | 1805 ps | 1.284 |
| rk_dfrbp_1 | slow | energy balance | CLK -> Q fall_power + Q_N rise_power CLK rise (P2, rk_inv_1) | 609 fJ | 230.8 fJ | 2.639 |
| rk_dfrbp_1 | slow | energy balance | CLK -> Q rise_power + Q_N fall_power CLK rise (P1, ideal) | 231.7 fJ | 201 fJ | 1.153 |
| rk_dfrbp_1 | slow | energy balance | CLK -> Q rise_power + Q_N fall_power CLK rise (P2, rk_inv_1) | 769.8 fJ | 492.9 fJ | 1.562 |
| rk_dfrbp_1 | slow | fall_power | CLK -> Q fall_power + Q_N rise_power CLK rise (P1, ideal) | 181.4 fJ | 149.1 fJ | 1.216 |
| rk_dfrbp_1 | slow | fall_power | CLK -> Q fall_power + Q_N rise_power CLK rise (P2, rk_inv_1) | 539.3 fJ | 150.3 fJ | 3.589 |
| rk_dfrbp_1 | slow | fall_transition | CLK -> Q CLK rise (P1, ideal) | 192.8 ps | 142.4 ps | 1.354 |
| rk_dfrbp_1 | slow | fall_transition | CLK -> Q CLK rise (P2, rk_inv_1) | 731.1 ps | 507.5 ps | 1.441 |
| rk_dfrbp_1 | slow | fall_transition | RESET_B -> Q RESET_B fall (P1, ideal) | 190.6 ps | 142 ps | 1.342 |
| rk_dfrbp_1 | slow | fall_transition | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | 722.3 ps | 507.4 ps | 1.424 |
| rk_dfrbp_1 | slow | min_pulse_width_high | CLK (worst of ['0', '1']) | 348.4 ps | 495.4 ps | 0.703 |
| rk_dfrbp_1 | slow | min_pulse_width_low | CLK (worst of ['0', '1']) | 402.3 ps | 797.1 ps | 0.505 |
| rk_dfrbp_1 | slow | pin internal_power | CLK | - | - | a clock / enable pin without input-pin internal_power |
| rk_dfrbp_1 | slow | rise_power | CLK -> Q rise_power + Q_N fall_power CLK rise (P2, rk_inv_1) | 451.6 fJ | 163.9 fJ | 2.755 |
| rk_dfrbp_1 | slow | rise_transition | CLK -> Q_N CLK rise (P2, rk_inv_1) | 372.4 ps | 286.6 ps | 1.299 |
| rk_dfrbp_1 | slow | timing_sense | RESET_B -> Q RESET_B fall (P1, ideal) | - | positive_unate | differs |
| rk_dfrbp_1 | slow | timing_sense | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | - | positive_unate | differs |
| rk_dfrbp_1 | slow | timing_type | RESET_B -> Q_N RESET_B fall (P1, ideal) | clear | preset | differs |
| rk_dfrbp_1 | slow | timing_type | RESET_B -> Q_N RESET_B fall (P2, rk_inv_1) | clear | preset | differs |
| rk_dfrbp_1 | typ | cell_fall | CLK -> Q CLK rise (P1, ideal) | 733.9 ps | 653.1 ps | 1.124 |
| rk_dfrbp_1 | typ | cell_fall | CLK -> Q CLK rise (P2, rk_inv_1) | 1452 ps | 869.3 ps | 1.670 |
| rk_dfrbp_1 | typ | cell_fall | CLK -> Q_N CLK rise (P1, ideal) | 806.5 ps | 929.9 ps | 0.867 |
| rk_dfrbp_1 | typ | cell_fall | CLK -> Q_N CLK rise (P2, rk_inv_1) | 561.2 ps | 651.1 ps | 0.862 |
| rk_dfrbp_1 | typ | cell_fall | RESET_B -> Q RESET_B fall (P1, ideal) | 613.8 ps | 533.5 ps | 1.150 |
| rk_dfrbp_1 | typ | cell_fall | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | 1417 ps | 856.5 ps | 1.654 |
| rk_dfrbp_1 | typ | cell_rise | CLK -> Q CLK rise (P2, rk_inv_1) | 1455 ps | 1099 ps | 1.323 |
| rk_dfrbp_1 | typ | energy balance | CLK -> Q fall_power + Q_N rise_power CLK rise (P2, rk_inv_1) | 736.5 fJ | 312.1 fJ | 2.360 |
| rk_dfrbp_1 | typ | energy balance | CLK -> Q rise_power + Q_N fall_power CLK rise (P2, rk_inv_1) | 978.4 fJ | 641.6 fJ | 1.525 |
| rk_dfrbp_1 | typ | fall_power | CLK -> Q fall_power + Q_N rise_power CLK rise (P1, ideal) | 223.7 fJ | 188.6 fJ | 1.186 |
| rk_dfrbp_1 | typ | fall_power | CLK -> Q fall_power + Q_N rise_power CLK rise (P2, rk_inv_1) | 652.1 fJ | 187.7 fJ | 3.474 |
| rk_dfrbp_1 | typ | fall_transition | CLK -> Q CLK rise (P1, ideal) | 131.2 ps | 94.91 ps | 1.382 |
| rk_dfrbp_1 | typ | fall_transition | CLK -> Q CLK rise (P2, rk_inv_1) | 486.3 ps | 345.3 ps | 1.408 |
| rk_dfrbp_1 | typ | fall_transition | RESET_B -> Q RESET_B fall (P1, ideal) | 125.6 ps | 94.77 ps | 1.325 |
| rk_dfrbp_1 | typ | fall_transition | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | 473.3 ps | 345.4 ps | 1.370 |
| rk_dfrbp_1 | typ | hold rise_constraint | D rise_constraint vs CLK rising (P2, rk_inv_1) | -154.6 ps | -173.6 ps | 0.891 |
| rk_dfrbp_1 | typ | min_pulse_width_high | CLK (worst of ['0', '1']) | 231.3 ps | 320.9 ps | 0.721 |
| rk_dfrbp_1 | typ | min_pulse_width_low | CLK (worst of ['0', '1']) | 261.7 ps | 495.6 ps | 0.528 |
| rk_dfrbp_1 | typ | pin internal_power | CLK | - | - | a clock / enable pin without input-pin internal_power |
| rk_dfrbp_1 | typ | rise_power | CLK -> Q rise_power + Q_N fall_power CLK rise (P2, rk_inv_1) | 593.3 fJ | 216.6 fJ | 2.739 |
| rk_dfrbp_1 | typ | rise_transition | CLK -> Q_N CLK rise (P2, rk_inv_1) | 238.2 ps | 179.6 ps | 1.326 |
| rk_dfrbp_1 | typ | timing_sense | RESET_B -> Q RESET_B fall (P1, ideal) | - | positive_unate | differs |
| rk_dfrbp_1 | typ | timing_sense | RESET_B -> Q RESET_B fall (P2, rk_inv_1) | - | positive_unate | differs |
| rk_dfrbp_1 | typ | timing_type | RESET_B -> Q_N RESET_B fall (P1, ideal) | clear | preset | differs |
| rk_dfrbp_1 | typ | timing_type | RESET_B -> Q_N RESET_B fall (P2, rk_inv_1) | clear | preset | differs |
| rk_dlhq_1 | fast | energy balance | GATE -> Q rise_power GATE rise (P1, ideal) | 267.2 fJ | 165.3 fJ | 1.617 |
| rk_dlhq_1 | fast | energy balance | GATE -> Q rise_power GATE rise (P2, rk_inv_1) | 1084 fJ | 614.4 fJ | 1.764 |
| rk_dlhq_1 | fast | fall_capacitance | GATE (8 edges) | 8.091 fF | 6.815 fF | 1.187 |
| rk_dlhq_1 | fast | fall_power | GATE -> Q fall_power GATE rise (P2, rk_inv_1) | 170.6 fJ | 113.3 fJ | 1.505 |
| rk_dlhq_1 | fast | hold rise_constraint | D rise_constraint vs GATE falling (P2, rk_inv_1) | -76.08 ps | -90.43 ps | 0.841 |
| rk_dlhq_1 | fast | min_pulse_width_high | GATE (worst of ['0', '1']) | 153.9 ps | 223.2 ps | 0.690 |
| rk_dlhq_1 | fast | pin internal_power | GATE | - | - | a clock / enable pin without input-pin internal_power |
| rk_dlhq_1 | fast | rise_power | GATE -> Q rise_power GATE rise (P1, ideal) | 166.8 fJ | 75.24 fJ | 2.217 |
| rk_dlhq_1 | fast | rise_power | GATE -> Q rise_power GATE rise (P2, rk_inv_1) | 625.3 fJ | 110.7 fJ | 5.648 |
| rk_dlhq_1 | slow | energy balance | GATE -> Q rise_power GATE rise (P1, ideal) | 181.3 fJ | 110.9 fJ | 1.634 |
| rk_dlhq_1 | slow | energy balance | GATE -> Q rise_power GATE rise (P2, rk_inv_1) | 698.1 fJ | 377.9 fJ | 1.847 |
| rk_dlhq_1 | slow | min_pulse_width_high | GATE (worst of ['0', '1']) | 332 ps | 496 ps | 0.669 |
| rk_dlhq_1 | slow | pin internal_power | GATE | - | - | a clock / enable pin without input-pin internal_power |
| rk_dlhq_1 | slow | rise_power | GATE -> Q rise_power GATE rise (P1, ideal) | 111.6 fJ | 49.46 fJ | 2.256 |
| rk_dlhq_1 | slow | rise_power | GATE -> Q rise_power GATE rise (P2, rk_inv_1) | 379.9 fJ | 56.35 fJ | 6.742 |
| rk_dlhq_1 | typ | energy balance | GATE -> Q rise_power GATE rise (P1, ideal) | 220.4 fJ | 135 fJ | 1.633 |
| rk_dlhq_1 | typ | energy balance | GATE -> Q rise_power GATE rise (P2, rk_inv_1) | 867.2 fJ | 478.7 fJ | 1.812 |
| rk_dlhq_1 | typ | fall_capacitance | GATE (8 edges) | 7.725 fF | 6.615 fF | 1.168 |
| rk_dlhq_1 | typ | fall_power | GATE -> Q fall_power GATE rise (P2, rk_inv_1) | 112.4 fJ | 90.9 fJ | 1.237 |
| rk_dlhq_1 | typ | hold fall_constraint | D fall_constraint vs GATE falling (P1, ideal) | -34.34 ps | -19.34 ps | 1.775 |
| rk_dlhq_1 | typ | min_pulse_width_high | GATE (worst of ['0', '1']) | 217.2 ps | 319 ps | 0.681 |
| rk_dlhq_1 | typ | pin internal_power | GATE | - | - | a clock / enable pin without input-pin internal_power |
| rk_dlhq_1 | typ | rise_power | GATE -> Q rise_power GATE rise (P1, ideal) | 136 fJ | 60.68 fJ | 2.242 |
| rk_dlhq_1 | typ | rise_power | GATE -> Q rise_power GATE rise (P2, rk_inv_1) | 482.1 fJ | 77.1 fJ | 6.253 |
| rk_dlhq_1 | typ | setup fall_constraint | D fall_constraint vs GATE falling (P1, ideal) | 145 ps | 116.8 ps | 1.241 |
| rk_keep | fast | capacitance | BL (2 edges) | 25.99 fF | 0.4106 fF | 63.287 |
| rk_keep | fast | fall_capacitance | BL (1 edges) | 54.04 fF | 0.4106 fF | 131.619 |
| rk_keep | fast | rise_capacitance | BL (1 edges) | -2.062 fF | 0.4106 fF | -5.021 |
| rk_keep | slow | capacitance | BL (2 edges) | 10.9 fF | 0.4356 fF | 25.019 |
| rk_keep | slow | fall_capacitance | BL (1 edges) | 22.01 fF | 0.4356 fF | 50.536 |
| rk_keep | slow | rise_capacitance | BL (1 edges) | -0.2143 fF | 0.4356 fF | -0.492 |
| rk_keep | typ | capacitance | BL (2 edges) | 17.42 fF | 0.4213 fF | 41.338 |
| rk_keep | typ | fall_capacitance | BL (1 edges) | 35.85 fF | 0.4212 fF | 85.117 |
| rk_keep | typ | rise_capacitance | BL (1 edges) | -1.024 fF | 0.4213 fF | -2.430 |
| rk_lbit | fast | energy balance | WE -> Q rise_power WE rise (P1, ideal) | 245.3 fJ | 143.7 fJ | 1.707 |
| rk_lbit | fast | energy balance | WE -> Q rise_power WE rise (P2, rk_inv_1) | 1043 fJ | 575.8 fJ | 1.812 |
| rk_lbit | fast | fall_capacitance | WE (8 edges) | 6.921 fF | 5.842 fF | 1.185 |
| rk_lbit | fast | fall_power | WE -> Q fall_power WE rise (P2, rk_inv_1) | 122.2 fJ | 78.6 fJ | 1.555 |
| rk_lbit | fast | hold rise_constraint | D rise_constraint vs WE falling (P2, rk_inv_1) | -39.99 ps | -57.19 ps | 0.699 |
| rk_lbit | fast | min_pulse_width_high | WE (worst of ['0', '1']) | 158.6 ps | 239.9 ps | 0.661 |
| rk_lbit | fast | pin internal_power | WE | - | - | a clock / enable pin without input-pin internal_power |
| rk_lbit | fast | rise_power | WE -> Q rise_power WE rise (P1, ideal) | 144.9 fJ | 51.07 fJ | 2.838 |
| rk_lbit | fast | rise_power | WE -> Q rise_power WE rise (P2, rk_inv_1) | 585.2 fJ | 83.46 fJ | 7.012 |
| rk_lbit | slow | energy balance | WE -> Q rise_power WE rise (P1, ideal) | 167.7 fJ | 97.44 fJ | 1.721 |
| rk_lbit | slow | energy balance | WE -> Q rise_power WE rise (P2, rk_inv_1) | 679.9 fJ | 358.2 fJ | 1.898 |
| rk_lbit | slow | min_pulse_width_high | WE (worst of ['0', '1']) | 367.2 ps | 548.5 ps | 0.669 |
| rk_lbit | slow | pin internal_power | WE | - | - | a clock / enable pin without input-pin internal_power |
| rk_lbit | slow | rise_power | WE -> Q rise_power WE rise (P1, ideal) | 97.99 fJ | 33.86 fJ | 2.894 |
| rk_lbit | slow | rise_power | WE -> Q rise_power WE rise (P2, rk_inv_1) | 361.7 fJ | 38.37 fJ | 9.428 |
| rk_lbit | typ | energy balance | WE -> Q rise_power WE rise (P1, ideal) | 203.3 fJ | 118.1 fJ | 1.721 |
| rk_lbit | typ | energy balance | WE -> Q rise_power WE rise (P2, rk_inv_1) | 842.3 fJ | 452.6 fJ | 1.861 |
| rk_lbit | typ | fall_capacitance | WE (8 edges) | 6.651 fF | 5.689 fF | 1.169 |
| rk_lbit | typ | fall_power | WE -> Q fall_power WE rise (P2, rk_inv_1) | 79.08 fJ | 63.09 fJ | 1.254 |
| rk_lbit | typ | hold fall_constraint | D fall_constraint vs WE falling (P1, ideal) | -20.67 ps | -3.795 ps | 5.447 |
| rk_lbit | typ | hold rise_constraint | D rise_constraint vs WE falling (P2, rk_inv_1) | -115.6 ps | -134.1 ps | 0.862 |
| rk_lbit | typ | min_pulse_width_high | WE (worst of ['0', '1']) | 228.9 ps | 349.1 ps | 0.656 |
| rk_lbit | typ | pin internal_power | WE | - | - | a clock / enable pin without input-pin internal_power |
| rk_lbit | typ | rise_power | WE -> Q rise_power WE rise (P1, ideal) | 119 fJ | 41.33 fJ | 2.879 |
| rk_lbit | typ | rise_power | WE -> Q rise_power WE rise (P2, rk_inv_1) | 457.2 fJ | 55.97 fJ | 8.170 |
| rk_lbit | typ | setup fall_constraint | D fall_constraint vs WE falling (P1, ideal) | 151.4 ps | 121.1 ps | 1.250 |
| rk_lgcp_1 | fast | clock_gate | CLK clock_gate_clock_pin | - | true | differs |
| rk_lgcp_1 | fast | clock_gate | GATE clock_gate_enable_pin | - | true | differs |
| rk_lgcp_1 | fast | clock_gate | GCLK clock_gate_out_pin | - | true | differs |
| rk_lgcp_1 | fast | clock_gate | clock_gating_integrated_cell | - | latch_posedge | differs |
| rk_lgcp_1 | fast | fall_power | CLK -> GCLK fall_power CLK fall (P1, ideal) | 151.9 fJ | 50.59 fJ | 3.002 |
| rk_lgcp_1 | fast | fall_power | CLK -> GCLK fall_power CLK fall (P2, rk_inv_1) | 226.5 fJ | 86.45 fJ | 2.620 |
| rk_lgcp_1 | fast | hold rise_constraint | GATE rise_constraint vs CLK rising (P2, rk_inv_1) | -64.63 ps | -81.87 ps | 0.789 |
| rk_lgcp_1 | fast | min_pulse_width_low | CLK (worst of ['0', '1']) | 160.9 ps | 272.6 ps | 0.590 |
| rk_lgcp_1 | fast | pin internal_power | CLK | - | - | a clock / enable pin without input-pin internal_power |
| rk_lgcp_1 | fast | rise_power | CLK -> GCLK rise_power CLK rise (P1, ideal) | 22.32 fJ | 56.49 fJ | 0.395 |
| rk_lgcp_1 | fast | rise_power | CLK -> GCLK rise_power CLK rise (P1, ideal) | 22.32 fJ | 54.91 fJ | 0.406 |
| rk_lgcp_1 | fast | rise_power | CLK -> GCLK rise_power CLK rise (P2, rk_inv_1) | 150.8 fJ | 113.9 fJ | 1.324 |
| rk_lgcp_1 | fast | rise_power | CLK -> GCLK rise_power CLK rise (P2, rk_inv_1) | 150.8 fJ | 112.5 fJ | 1.340 |
| rk_lgcp_1 | slow | clock_gate | CLK clock_gate_clock_pin | - | true | differs |
| rk_lgcp_1 | slow | clock_gate | GATE clock_gate_enable_pin | - | true | differs |
| rk_lgcp_1 | slow | clock_gate | GCLK clock_gate_out_pin | - | true | differs |
| rk_lgcp_1 | slow | clock_gate | clock_gating_integrated_cell | - | latch_posedge | differs |
| rk_lgcp_1 | slow | fall_power | CLK -> GCLK fall_power CLK fall (P1, ideal) | 97.1 fJ | 31.92 fJ | 3.042 |
| rk_lgcp_1 | slow | fall_power | CLK -> GCLK fall_power CLK fall (P2, rk_inv_1) | 107.5 fJ | 37.01 fJ | 2.905 |
| rk_lgcp_1 | slow | min_pulse_width_low | CLK (worst of ['0', '1']) | 332 ps | 609.1 ps | 0.545 |
| rk_lgcp_1 | slow | pin internal_power | CLK | - | - | a clock / enable pin without input-pin internal_power |
| rk_lgcp_1 | slow | rise_power | CLK -> GCLK rise_power CLK rise (P1, ideal) | 12.28 fJ | 35.78 fJ | 0.343 |
| rk_lgcp_1 | slow | rise_power | CLK -> GCLK rise_power CLK rise (P1, ideal) | 12.28 fJ | 34.52 fJ | 0.356 |
| rk_lgcp_1 | slow | rise_power | CLK -> GCLK rise_power CLK rise (P2, rk_inv_1) | 39.57 fJ | 47.57 fJ | 0.832 |
| rk_lgcp_1 | typ | clock_gate | CLK clock_gate_clock_pin | - | true | differs |
| rk_lgcp_1 | typ | clock_gate | GATE clock_gate_enable_pin | - | true | differs |
| rk_lgcp_1 | typ | clock_gate | GCLK clock_gate_out_pin | - | true | differs |
| rk_lgcp_1 | typ | clock_gate | clock_gating_integrated_cell | - | latch_posedge | differs |
| rk_lgcp_1 | typ | fall_power | CLK -> GCLK fall_power CLK fall (P1, ideal) | 120.4 fJ | 39.65 fJ | 3.037 |
| rk_lgcp_1 | typ | fall_power | CLK -> GCLK fall_power CLK fall (P2, rk_inv_1) | 150.3 fJ | 53.61 fJ | 2.803 |
| rk_lgcp_1 | typ | hold rise_constraint | GATE rise_constraint vs CLK rising (P2, rk_inv_1) | -125.6 ps | -147.4 ps | 0.852 |
| rk_lgcp_1 | typ | min_pulse_width_low | CLK (worst of ['0', '1']) | 217.2 ps | 385.5 ps | 0.563 |
| rk_lgcp_1 | typ | pin internal_power | CLK | - | - | a clock / enable pin without input-pin internal_power |
| rk_lgcp_1 | typ | rise_power | CLK -> GCLK rise_power CLK rise (P1, ideal) | 15.53 fJ | 44.44 fJ | 0.350 |
| rk_lgcp_1 | typ | rise_power | CLK -> GCLK rise_power CLK rise (P1, ideal) | 15.53 fJ | 43.02 fJ | 0.361 |
| rk_prech | fast | capacitance | BL (2 edges) | 183.2 fF | 0.604 fF | 303.331 |
| rk_prech | fast | fall_capacitance | BL (1 edges) | 388.1 fF | 0.6038 fF | 642.785 |
| rk_prech | fast | rise_capacitance | BL (1 edges) | -21.67 fF | 0.604 fF | -35.879 |
| rk_prech | slow | capacitance | BL (2 edges) | 80.51 fF | 0.6488 fF | 124.099 |
| rk_prech | slow | fall_capacitance | BL (1 edges) | 169.8 fF | 0.6485 fF | 261.872 |
| rk_prech | slow | rise_capacitance | BL (1 edges) | -8.806 fF | 0.6488 fF | -13.574 |
| rk_prech | typ | capacitance | BL (2 edges) | 126.4 fF | 0.6231 fF | 202.858 |
| rk_prech | typ | fall_capacitance | BL (1 edges) | 267.3 fF | 0.6229 fF | 429.175 |
| rk_prech | typ | rise_capacitance | BL (1 edges) | -14.52 fF | 0.6231 fF | -23.298 |

## Liberty tables no check looked up

Of the cells whose tables were checked at a corner (comb cells other than rk_inv_1, rk_nand2_1, rk_xor2_1, rk_a21oi_1 only at typ):

- fast: 1 groups:
  - rk_dfrbp_1 Q_N timing related RESET_B clear : cell_rise, rise_transition
- slow: 1 groups:
  - rk_dfrbp_1 Q_N timing related RESET_B clear : cell_rise, rise_transition
- typ: 1 groups:
  - rk_dfrbp_1 Q_N timing related RESET_B clear : cell_rise, rise_transition
