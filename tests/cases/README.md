Inputs written for the tests.
- `rk_broken/rk_broken.sch`: a schematic cut off in the middle of a device; the netlist step must name the cell and fail.
