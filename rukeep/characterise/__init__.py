"""Characterise a cell with our own ngspice benches:  python -m rukeep.characterise CELL [CORNER ...]

What is measured, per cell and corner (the sign-off corners of rukeep.corners with timing, the
leakage corners for leakage only), on the extracted netlist build/cells/<name>/pex/<name>.spice
when it exists (its wire resistors shorted: netlists.sim_netlist), else on the schematic one:

  comb.py         timing and energy arcs of combinational cells (7 x 7 tables);
  seq.py          latches and flip-flops: the clock pin's own energy and the clock, data,
                  clear / preset arcs;
  constraints.py  their setup / hold, recovery / removal and minimum pulse widths, by a bracketed search;
  seqbench.py     the sequential bench both run on (spec from cell.toml, waveforms, decks);
  leakage.py      leakage per input state, and the kit latch by the same bench;
  switchlevel.py  the logic value of every node of a cell in a pin state (a dynamic cell's
                  leakage states are held from it);
  pincap.py       the capacitance of the pins that no timing bench measures;
  bench.py        what the benches share: the table indices (SLEWS, LOADS), thresholds, run
                  lengths, the cell under test (Dut);
  netlists.py     the netlists, their ports and pin directions;
  driver.py       one cell at one corner, the build's cell step, the command line.
Every deck is run by rukeep.spice.run (its own run folder, one solver thread, one rule for a
failed run); corners come from rukeep.corners.

Results: build/cells/<name>/char/<corner>.json (written atomically).
"""
from .bench import LOADS, SLEW_HI, SLEW_LO, SLEWS, CharError, Dut, drive  # noqa: F401
from .comb import find_arcs, resimulate  # noqa: F401
from .constraints import (CONSTRAINT_RANGE, CONSTRAINT_RES, CONSTRAINT_SLEWS, CONSTRAINT_STEPS,  # noqa: F401
                          PUSHOUT, SEARCH_SLACK, Bracket, search_windows)
from .driver import char_path, characterise_corner, main, step, write_json  # noqa: F401
from .leakage import CONFLICT_W, MAX_DYNAMIC_STATES, kit_latch_leakage  # noqa: F401
from .netlists import cell_netlist, pin_directions, sim_netlist  # noqa: F401
