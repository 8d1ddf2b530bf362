# Unmet figures

Every figure or check the project has not met yet: one row each (what, its goal, where it stands,
the issue that will meet it).  `.ci/run` prints this list at the end of every run, and no release is
cut while it holds a row.  A row that names a check (`crosscheck: <cell> <corner> <entry>`) is read
by `tests/test_crosscheck.py`: every fault of the independent check must have its row here, and a row
whose check no longer fails must leave the list (the test fails until it does).

| what | goal | now | issue |
|---|---|---|---|
| crosscheck: rk_dfrbp_1 slow pin rise_power | a clock / enable pin's rising-edge energy with no output change within 15 % (or 1 fJ), under a driven slow edge and with ideal ramps | driven: 1.46 x (15.8 vs 10.8 fJ); ideal ramps (P1): 0.84 x (-16.2 vs -19.4 fJ) | 11 (follow-up) |
| crosscheck: rk_dlhq_1 slow pin rise_power | as above | 1.32 x (4.4 vs 3.3 fJ) | 11 (follow-up) |
| crosscheck: rk_lbit typ pin rise_power | as above | 1.17 x (13.6 vs 11.6 fJ) | 11 (follow-up) |
| crosscheck: rk_lgcp_1 typ pin rise_power | as above | 4.9 x (1.9 vs 0.39 fJ) | 11 (follow-up) |
| crosscheck: rk_lgcp_1 fast pin rise_power | as above | 1.16 x (30.3 vs 26.2 fJ) | 11 (follow-up) |
| timing arcs of the precharged cells (rk_rdport, rk_rom0/1, rk_cam, rk_prech, rk_foot, rk_keep, rk_bout) and the adders | evaluation / precharge arcs, data setup / hold to REQ, pulse widths in the Liberty | none: checked by their own benches and the block's gate-level simulation only | 15 |
| CI cost and time on two cores | `.ci/run`'s CPU at most 0.6 of commit 1eec56f's, side by side (`make ci-cost`); a clean clone under `taskset -c 0,1` within 40 min; the library of the open issues (reports/ci.md, projection) within 60 min | 0.68 (3745 against 5525 CPU-s, side by side); since then the resolved output edges and the independent check's slow-input corner (issue 28) cost 1.25 x: 3777 against 3021 CPU-s of 99cf6bc side by side (`/usr/bin/time` of `.ci/run`, two cores each), 33.9 min (2031 s: build 1321 s, tests 668 s) against 27.1 min, green; projected 75 min (8221 CPU-s) before that | 21 (left: extraction, the flip-flops' constraint searches, the block flows) |
| block design rules | no pin of rk_aon over the max transition and max fanout of the spec ([limits], set in the SDC) or the Liberty's max capacitance, at every sign-off corner with its RC corner | max slew: typ 0, slow 151, fast 0 pins over the limit; max capacitance: typ 0, slow 16, fast 0 pins over the limit; max fanout: typ 280, slow 280, fast 280 pins over the limit (reports/block.md: at slow the word-line, write-data and CAM-data nets of the hand-placed drivers, which the flow's repair on the typ Liberty does not reach; the fanout, at every corner, on the ROM's precharged bit lines and footer nodes, 16 cells a line) | none yet (found when the block's STA took the spec's set-up, issue 30) |
| Verilog model delays of the state-dependent arcs in Icarus | every output edge of a model as the Liberty's arc of its state (the `when` the other inputs meet), within 1 ps (tests/test_sdf.py) | typ, 0.4 ns, 30 fF: 207 of 386 edges with a `when` arc slower than their state's arc, by up to 0.368 ns (rk_xnor2_1 A rise -> Y rise when B): Icarus 13 ignores the SDF's COND, so every state takes the arc without `when` (the slowest state's) | none: the simulator (found by issue 32) |
