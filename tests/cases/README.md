Inputs written for the tests.
- `rk_broken/rk_broken.sch`: a schematic cut off in the middle of a device; the netlist step must name the cell and fail.
- `rk_case_anb/`: a transistor netlist of Y = A & !B (asymmetric) with its cell.toml; the functional check must pass it and fail it with A and B swapped.
- `rk_case_dlatch/`: a transistor D latch (transparent on E high) with its cell.toml; exercises the sequential walk in ngspice against the generated latch model.
- `memory/`: small arrays built from the memory cells' Verilog models (`rf8x8.v`: 8 x 8 rk_lbit + rk_rdport, `rom16x8.v`, `cam4x8.v`, each line with rk_prech / rk_foot / rk_keep / rk_bout) and `tb.v`, a randomised write / read / search test against behavioural references (fixed seed); tests/test_memory.py runs it with the library models and with rk_lbit's WE and D swapped (must fail).
- `adder_vectors.txt`: the 100 operand vectors (a, b: 8 bit; carry-in) of the adder energy bench, `random.Random(6)` (`python -m rukeep.benches.adder --write-vectors` rewrites them; tests/test_adder.py checks they are that seed).
