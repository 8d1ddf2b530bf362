# Two-bit dynamic adder: carry-near against carry-far

Written by `python -m rukeep.benches.adder --full` from the full sweep in `reports/adder.json`; do not edit.
The build re-runs the first 12 vectors at 3.3 V of every sweep (both orderings, schematic and
extracted) and fails if any vector's energy, delay or result differs from its value in `reports/adder.json`
(rukeep.benches.adder.step).

The cell of Low Energy Asynchronous Architectures (Sec. 2.2, 3 and 3.2), built twice from the same
transistors: `rk_add2_cfar` (carry transistors next to the Req footer, the reference, = 1) and
`rk_add2_cnear` (carry transistors next to the precharged node).  Bench: four cells in a ripple
(8 bits), 10 fF on every output, the 100 vectors of `tests/cases/adder_vectors.txt`
(random.Random(6)), one four-phase cycle per vector (Req falls: precharge; the operands change
0.125 of a cycle later; Req rises with the carry-in rail: evaluate), tt, 25 C, ideal sources with
0.1 ns edges.  Energy: VDD x I(VDD) of the adders' own supply over
the cycle, mean over the vectors.  Delay: Req rising (50 %) to the last carry-out rail rising (50 %),
mean over the vectors.  Supply from 3.3 V down in 0.1 V steps until a vector is wrong.
Cycle (half precharge, half evaluate; outputs sampled 2 % of a cycle before each Req edge; a vector
whose carry-out has not risen by then counts as wrong): 40 ns from 1.75 V, 100 ns from 1.25 V, 250 ns from 0.95 V, 1000 ns from 0.75 V, 5000 ns below.
Models: kit models with swimpact=0 in sg13g2_hv_nmos_psp (see rukeep/benches/adder.py).

**Result (extracted netlists): carry-near saves energy, -8.8 % on average against carry-far (-10.5 % to -5.3 %), and changes the delay by -11.4 % on average.**

## Extracted netlists (klayout-pex capacitances; wire resistors shorted)

| VDD [V] | energy carry-far [pJ] (= 1) | energy carry-near | delay carry-far [ns] (= 1) | delay carry-near | correct far / near |
|---|---|---|---|---|---|
| 3.3 | 5.5859 | 5.0013 (-10.5 %) | 3.394 | 2.947 (-13.2 %) | 100 / 100 |
| 3.2 | 5.2184 | 4.6756 (-10.4 %) | 3.494 | 3.036 (-13.1 %) | 100 / 100 |
| 3.1 | 4.8653 | 4.3615 (-10.4 %) | 3.605 | 3.135 (-13.0 %) | 100 / 100 |
| 3.0 | 4.5260 | 4.0595 (-10.3 %) | 3.728 | 3.246 (-12.9 %) | 100 / 100 |
| 2.9 | 4.2012 | 3.7706 (-10.2 %) | 3.866 | 3.369 (-12.9 %) | 100 / 100 |
| 2.8 | 3.8891 | 3.4931 (-10.2 %) | 4.019 | 3.507 (-12.7 %) | 100 / 100 |
| 2.7 | 3.5903 | 3.2278 (-10.1 %) | 4.192 | 3.662 (-12.6 %) | 100 / 100 |
| 2.6 | 3.3047 | 2.9742 (-10.0 %) | 4.387 | 3.838 (-12.5 %) | 100 / 100 |
| 2.5 | 3.0323 | 2.7323 (-9.9 %) | 4.608 | 4.038 (-12.4 %) | 100 / 100 |
| 2.4 | 2.7726 | 2.5017 (-9.8 %) | 4.864 | 4.268 (-12.2 %) | 100 / 100 |
| 2.3 | 2.5251 | 2.2821 (-9.6 %) | 5.157 | 4.534 (-12.1 %) | 100 / 100 |
| 2.2 | 2.2907 | 2.0737 (-9.5 %) | 5.500 | 4.845 (-11.9 %) | 100 / 100 |
| 2.1 | 2.0689 | 1.8763 (-9.3 %) | 5.904 | 5.212 (-11.7 %) | 100 / 100 |
| 2.0 | 1.8592 | 1.6900 (-9.1 %) | 6.384 | 5.648 (-11.5 %) | 100 / 100 |
| 1.9 | 1.6614 | 1.5141 (-8.9 %) | 6.964 | 6.177 (-11.3 %) | 100 / 100 |
| 1.8 | 1.4763 | 1.3481 (-8.7 %) | 7.670 | 6.823 (-11.0 %) | 100 / 100 |
| 1.7 | 1.3068 | 1.1942 (-8.6 %) | 8.583 | 7.636 (-11.0 %) | 100 / 100 |
| 1.6 | 1.1446 | 1.0489 (-8.4 %) | 9.711 | 8.664 (-10.8 %) | 100 / 100 |
| 1.5 | 0.9937 | 0.9135 (-8.1 %) | 11.191 | 10.014 (-10.5 %) | 100 / 100 |
| 1.4 | 0.8538 | 0.7880 (-7.7 %) | 13.181 | 11.831 (-10.2 %) | 100 / 100 |
| 1.3 | 0.7250 | 0.6717 (-7.4 %) | 15.967 | 14.377 (-10.0 %) | 100 / 100 |
| 1.2 | 0.6096 | 0.5662 (-7.1 %) | 20.164 | 18.183 (-9.8 %) | 100 / 100 |
| 1.1 | 0.5030 | 0.4692 (-6.7 %) | 26.697 | 24.184 (-9.4 %) | 100 / 100 |
| 1.0 | 0.4064 | 0.3813 (-6.2 %) | 38.054 | 34.585 (-9.1 %) | 100 / 100 |
| 0.9 | 0.3228 | 0.3037 (-5.9 %) | 61.242 | 55.475 (-9.4 %) | 100 / 100 |
| 0.8 | 0.2483 | 0.2352 (-5.3 %) | 118.128 | 107.152 (-9.3 %) | 100 / 100 |
| 0.7 | 0.1750 | 0.1664 (-4.9 %) | 325.743 | 295.546 (-9.3 %) | 95 / 91 |

- minimum operating point of `rk_add2_cfar`: 0.8 V (lowest supply of the sweep with all 100 vectors correct; at 0.7 V: 95 of 100 correct (first: vector 32: s4 high in precharge, s7 high in precharge, cit1 high in precharge, cit2 high in precharge, cit3 high in precharge, cit4 high in precharge))
- minimum operating point of `rk_add2_cnear`: 0.8 V (lowest supply of the sweep with all 100 vectors correct; at 0.7 V: 91 of 100 correct (first: vector 21: s0=0, s1=0, s3=0, s4=0, s6=0, carry 1 = (0,0), carry 2 = (0,0), carry 3 = (0,0), carry 4 = (0,0)))
- carry-near saves energy here: -8.8 % on average over the 26 supplies where both are correct (-10.5 % at 3.3 V to -5.3 % at 0.8 V); delay -11.4 % on average.

## Schematic netlists

| VDD [V] | energy carry-far [pJ] (= 1) | energy carry-near | delay carry-far [ns] (= 1) | delay carry-near | correct far / near |
|---|---|---|---|---|---|
| 3.3 | 3.5418 | 3.0292 (-14.5 %) | 2.202 | 1.792 (-18.6 %) | 100 / 100 |
| 3.2 | 3.3047 | 2.8288 (-14.4 %) | 2.263 | 1.844 (-18.5 %) | 100 / 100 |
| 3.1 | 3.0774 | 2.6364 (-14.3 %) | 2.330 | 1.902 (-18.4 %) | 100 / 100 |
| 3.0 | 2.8590 | 2.4520 (-14.2 %) | 2.404 | 1.966 (-18.2 %) | 100 / 100 |
| 2.9 | 2.6496 | 2.2755 (-14.1 %) | 2.488 | 2.038 (-18.1 %) | 100 / 100 |
| 2.8 | 2.4492 | 2.1063 (-14.0 %) | 2.582 | 2.119 (-17.9 %) | 100 / 100 |
| 2.7 | 2.2576 | 1.9442 (-13.9 %) | 2.687 | 2.210 (-17.8 %) | 100 / 100 |
| 2.6 | 2.0741 | 1.7895 (-13.7 %) | 2.805 | 2.313 (-17.5 %) | 100 / 100 |
| 2.5 | 1.8991 | 1.6419 (-13.5 %) | 2.940 | 2.431 (-17.3 %) | 100 / 100 |
| 2.4 | 1.7330 | 1.5011 (-13.4 %) | 3.094 | 2.565 (-17.1 %) | 100 / 100 |
| 2.3 | 1.5752 | 1.3671 (-13.2 %) | 3.272 | 2.720 (-16.9 %) | 100 / 100 |
| 2.2 | 1.4257 | 1.2402 (-13.0 %) | 3.479 | 2.902 (-16.6 %) | 100 / 100 |
| 2.1 | 1.2843 | 1.1201 (-12.8 %) | 3.722 | 3.114 (-16.3 %) | 100 / 100 |
| 2.0 | 1.1508 | 1.0067 (-12.5 %) | 4.010 | 3.368 (-16.0 %) | 100 / 100 |
| 1.9 | 1.0252 | 0.8997 (-12.2 %) | 4.357 | 3.674 (-15.7 %) | 100 / 100 |
| 1.8 | 0.9079 | 0.7991 (-12.0 %) | 4.779 | 4.048 (-15.3 %) | 100 / 100 |
| 1.7 | 0.7997 | 0.7058 (-11.7 %) | 5.325 | 4.518 (-15.2 %) | 100 / 100 |
| 1.6 | 0.6973 | 0.6182 (-11.4 %) | 5.995 | 5.110 (-14.8 %) | 100 / 100 |
| 1.5 | 0.6022 | 0.5365 (-10.9 %) | 6.866 | 5.883 (-14.3 %) | 100 / 100 |
| 1.4 | 0.5146 | 0.4606 (-10.5 %) | 8.024 | 6.918 (-13.8 %) | 100 / 100 |
| 1.3 | 0.4342 | 0.3908 (-10.0 %) | 9.640 | 8.371 (-13.2 %) | 100 / 100 |
| 1.2 | 0.3620 | 0.3273 (-9.6 %) | 12.066 | 10.514 (-12.9 %) | 100 / 100 |
| 1.1 | 0.2954 | 0.2690 (-9.0 %) | 15.781 | 13.867 (-12.1 %) | 100 / 100 |
| 1.0 | 0.2361 | 0.2166 (-8.3 %) | 22.177 | 19.680 (-11.3 %) | 100 / 100 |
| 0.9 | 0.1847 | 0.1703 (-7.8 %) | 35.183 | 31.278 (-11.1 %) | 100 / 100 |
| 0.8 | 0.1396 | 0.1300 (-6.9 %) | 66.672 | 59.873 (-10.2 %) | 100 / 100 |
| 0.7 | 0.0992 | 0.0880 (-11.2 %) | 176.702 | 154.530 (-12.5 %) | 98 / 93 |

- minimum operating point of `rk_add2_cfar`: 0.8 V (lowest supply of the sweep with all 100 vectors correct; at 0.7 V: 98 of 100 correct (first: vector 26: no completion))
- minimum operating point of `rk_add2_cnear`: 0.8 V (lowest supply of the sweep with all 100 vectors correct; at 0.7 V: 93 of 100 correct (first: vector 26: no completion))
- carry-near saves energy here: -12.0 % on average over the 26 supplies where both are correct (-14.5 % at 3.3 V to -6.9 % at 0.8 V); delay -15.6 % on average.

![energy and delay against supply](adder.svg)

## Checks

- corner_sf_-40C_3.0V (extracted, `rk_add2_cfar`, sf -40 C, 3.0 V, bench models): 100 of 100 correct, energy 4.4869 pJ, delay 3.117 ns (max 3.619 ns)
- corner_sf_-40C_3.0V (extracted, `rk_add2_cnear`, sf -40 C, 3.0 V, bench models): 100 of 100 correct, energy 4.0497 pJ, delay 2.727 ns (max 3.291 ns)
- corner_ss_125C_3.0V (extracted, `rk_add2_cfar`, ss 125 C, 3.0 V, bench models): 100 of 100 correct, energy 4.4800 pJ, delay 5.361 ns (max 6.268 ns)
- corner_ss_125C_3.0V (extracted, `rk_add2_cnear`, ss 125 C, 3.0 V, bench models): 100 of 100 correct, energy 4.0178 pJ, delay 4.660 ns (max 5.635 ns)
- kit_models_3v3 (extracted, `rk_add2_cfar`, tt 25 C, 3.3 V, kit models): 100 of 100 correct, energy 5.5900 pJ, delay 3.395 ns (max 3.947 ns); against the bench models at 3.3 V: energy +0.1 %, delay +0.0 %
- kit_models_3v3 (extracted, `rk_add2_cnear`, tt 25 C, 3.3 V, kit models): 100 of 100 correct, energy 5.0044 pJ, delay 2.946 ns (max 3.585 ns); against the bench models at 3.3 V: energy +0.1 %, delay -0.0 %
- kit_models_3v3 (schematic, `rk_add2_cfar`, tt 25 C, 3.3 V, kit models): 100 of 100 correct, energy 3.5455 pJ, delay 2.202 ns (max 2.583 ns); against the bench models at 3.3 V: energy +0.1 %, delay -0.0 %
- kit_models_3v3 (schematic, `rk_add2_cnear`, tt 25 C, 3.3 V, kit models): 100 of 100 correct, energy 3.0316 pJ, delay 1.791 ns (max 2.189 ns); against the bench models at 3.3 V: energy +0.1 %, delay -0.0 %

Sweep: 109 ngspice runs, of which 1 stopped early and were continued (see `SIM_OPTIONS` in `rukeep/benches/adder.py`); 84 min on 6 parallel jobs on a shared 8-core machine.
