"""The library's benches: every module of this package is one, and the build finds them here.

rukeep.build runs, per cell after sign-off and extraction, each bench's

    CELL_STEP = f(name, out_dir, res) -> dict       # results merged into the cell's; failures in "errors"

and, once the views are written, each bench's

    LIBRARY_STEP = (f(results) -> dict, cells, order)

where `cells` is the set of cells the step needs (it starts as soon as those are signed off,
beside the cells still building) or None (every cell, after the views), and `order` places the
steps that wait for every cell.  A new bench is a new module here; the build does not name it.

  simulate     the extracted cell against its Verilog model (typ, slow)
  char_report  reports/leakage.md and reports/ppa.md from the Liberty data
  memory       the precharged lines (long hold, energy, leakage, keeper) and the arrays
  adder        the two-bit dynamic adders: the first vectors at the 3.3 V points against the
               committed sweep, vector by vector
"""
from __future__ import annotations

import importlib
import pkgutil


def modules() -> list:
    """Every bench module, by name."""
    return [importlib.import_module(f"{__name__}.{m.name}")
            for m in sorted(pkgutil.iter_modules(__path__), key=lambda m: m.name)]


def cell_steps() -> list:
    return [m.CELL_STEP for m in modules() if hasattr(m, "CELL_STEP")]


def library_steps() -> list:
    """[(f, cells or None)], the steps that need every cell in their `order`."""
    steps = [m.LIBRARY_STEP for m in modules() if hasattr(m, "LIBRARY_STEP")]
    return [(f, cells) for f, cells, _ in sorted(steps, key=lambda s: s[2])]
