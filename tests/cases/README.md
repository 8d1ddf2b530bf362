Inputs written for the tests.
- `rk_broken/rk_broken.sch`: a schematic cut off in the middle of a device; the netlist step must name the cell and fail.
- `rk_case_anb/`: a transistor netlist of Y = A & !B (asymmetric) with its cell.toml; the functional check must pass it and fail it with A and B swapped.
- `rk_case_dlatch/`: a transistor D latch (transparent on E high) with its cell.toml; exercises the sequential walk in ngspice against the generated latch model.
