"""Build and sign off the whole library:  python -m rukeep.build [-j N] [cell ...]

Per cell (in parallel): schematic -> CDL/SPICE netlists (xschem) -> layout
(klayout.db) -> GDS.  Then the library: all cells in build/rukeep.gds with the sheet
(every cell's tap|cell|tap in one layout), the abutment array and the XOR against the
kit cells; one kit LVS run on the sheet signs off every cell against its schematic,
one kit DRC run on it finds each cell's DRC markers.  Then per cell again, once that
LVS run has signed it off: extraction, simulation, characterisation.  Every failure
is named (cell and cause); the other cells are still built, and the exit status is 1
if anything failed.  Results: build/results.json; report: reports/cells.md.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
import traceback
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from . import drc, jobs, library, lvs, netlist
from . import row as R
from .draw import LayoutError, cell_width, new_layout
from .library import BUILD, CELLS_DIR, TAP


def prepare_cell(name: str, build: Path = BUILD, cells_dir: Path = CELLS_DIR) -> dict:
    """A cell up to its sign-off: its CDL and SPICE netlists (xschem), its layout in
    build/cells/<name>/<name>.gds, its rails.  Its LVS and DRC run on the library's
    sheet (check_lvs, check_library)."""
    t0 = time.time()
    out = Path(build) / "cells" / name
    res = {"name": name, "errors": []}
    try:
        nl = netlist.export(cells_dir / name, out)
        res["transistors"] = nl["devices"]
        res["ports"] = netlist.ports(nl["cdl"].read_text(), name)
    except netlist.NetlistError as e:
        res["errors"].append(str(e))
        return res
    try:
        ly = new_layout()
        cell = library.draw_into(ly, name, cells_dir)
        library.write_gds(ly, out / f"{name}.gds")
        res["width"] = cell_width(cell) / 1000
        res["errors"] += library.rail_faults(cell)
        res["height"] = R.ROW_H
    except LayoutError as e:
        res["errors"].append(str(e))
    res["seconds"] = round(time.time() - t0, 1)
    return res


def finish_cell(name: str, res: dict, build: Path = BUILD) -> dict:
    """The cell steps (cell_steps) of a prepared cell, in order, if nothing failed so far:
    a cell is extracted and characterised only once its LVS on the sheet matched."""
    t0 = time.time()
    out = Path(build) / "cells" / name
    for step in cell_steps():
        if res["errors"]:
            break
        r = dict(step(name, out, res))
        errs = r.pop("errors", [])
        res.update(r)
        res["errors"] += errs
    res["seconds"] = round(res.get("seconds", 0) + time.time() - t0, 1)
    return res


def cell_steps() -> list:
    """Per-cell steps after sign-off, in order: each is f(name, out_dir, res) -> dict of
    results to merge into res; failures go in its "errors" list (a failure stops the cell's
    later steps).  Imported lazily so a step's module may be heavy."""
    from . import benches, characterise, pex
    return [pex.step,                   # klayout-pex extraction
            *benches.cell_steps(),      # the benches found in rukeep/benches (the functional check)
            characterise.step]          # Liberty data on the extracted netlist at every corner


def library_steps() -> list:
    """Steps after cells are built: (f(results) -> dict merged into results["library"],
    the cells it needs, or None for every cell).  A step that names its cells starts
    as soon as those are signed off, beside the cells still building; the others run
    in this order at the end: the views, then the benches found in rukeep/benches."""
    from . import benches, liberty, verilog
    return [(verilog.library_step, None),   # views/rukeep.v and views/rukeep.cdl
            (liberty.library_step, None),   # views/rukeep.lef and the Liberty file of every corner
            *benches.library_steps()]


def build_library(names: list, on_sheet: list, build: Path = BUILD) -> dict:
    """All cells in one GDS (build/rukeep.gds) with the sheet of the contexts of the cells
    `on_sheet` and the abutment array (drawn, not yet checked), and the cells alone in
    build/rukeep_cells.gds.  A cell that does not draw is left out, with its error
    (prepare_cell names it too).  Returns {"gds", "sheet" (its top), "boxes" ({cell: its
    context's box on the sheet, (left, bottom, right, top) in dbu}), "on_sheet", "cells"
    (those drawn), "abutment" (its top), "cells_only", "errors"}."""
    ly = new_layout()
    cells, errors, ctxs = [], [], []
    for n in names:
        try:
            c = library.draw_into(ly, n)
        except LayoutError as e:
            errors.append(str(e))
            continue
        cells.append(c)
        if n in on_sheet:
            ctxs.append((n, library.context(ly, c, library.probed(n))))
    sheet, boxes = library.sheet(ly, ctxs)
    arr = library.abutment_array(ly, [c for c in cells if c.name != TAP])
    gds = Path(build) / "rukeep.gds"
    library.write_gds(ly, gds)
    cells_only = Path(build) / "rukeep_cells.gds"
    library.write_gds(ly, cells_only, cells)
    return {"gds": str(gds), "sheet": sheet.name, "on_sheet": [n for n, _ in ctxs],
            "boxes": {n: (b.left, b.bottom, b.right, b.top) for n, b in boxes.items()},
            "cells": [c.name for c in cells], "abutment": arr.name, "cells_only": str(cells_only),
            "errors": errors}


def check_lvs(drawn: dict, build: Path = BUILD) -> dict:
    """One kit LVS run on the sheet (lvs.run_sheet): res["cell_lvs"] = {cell: {"match",
    "summary"}} for every context on it, against the cell's CDL (prepare_cell) in its
    context.  The tap's and the probe inverter's CDL are exported here, once: every
    context holds them, and they need not be among the cells built.  A cell whose
    subcircuit line lacks a port of its cell.toml (or has one more) is left out of the
    schematic and fails with that cause; the others are judged as usual."""
    t0 = time.time()
    res = {"errors": []}
    if "gds" not in drawn:          # the library did not draw: check_library names why
        return res
    d = Path(build) / "sheet"
    contexts, refused = {}, {}
    try:
        tap = netlist.export(CELLS_DIR / TAP, d / "netlists" / TAP)["cdl"].read_text()
        probe = netlist.export(CELLS_DIR / library.PROBE, d / "netlists" / library.PROBE)["cdl"].read_text()
        for n in drawn["on_sheet"]:
            try:
                contexts[n] = lvs.cell_context_netlist(n, (Path(build) / "cells" / n / f"{n}.cdl").read_text(),
                                                       tap, probe)
            except lvs.LvsError as e:
                refused[n] = str(e)
        cdl = d / f"{drawn['sheet']}.cdl"
        cdl.write_text(lvs.sheet_netlist(contexts, drawn["sheet"]))
        verdicts = lvs.run_sheet(Path(drawn["gds"]), drawn["sheet"], cdl, d / "lvs", drawn["on_sheet"])
    except (netlist.NetlistError, lvs.LvsError) as e:
        res["errors"].append(f"LVS of the sheet: {e}")
        return res
    verdicts.update({n: lvs.LvsResult(f"{n}_ctx", False, why) for n, why in refused.items()})
    res["cell_lvs"] = {n: {"match": v.match, "summary": v.summary()} for n, v in verdicts.items()}
    res["lvs_seconds"] = round(time.time() - t0, 1)
    return res


def check_library(drawn: dict, build: Path = BUILD) -> dict:
    """The sheet's DRC (res["cell_drc"]: each cell's DRC between taps), the abutment
    array's DRC and the XOR.  Both DRC runs are flat: on these small layouts the kit
    deck runs 3-4x quicker than in deep mode, and every marker is in top coordinates."""
    from . import xor
    t0 = time.time()
    res = {"errors": list(drawn["errors"])}
    if "gds" not in drawn:
        return res
    gds, sheet = Path(drawn["gds"]), drawn["sheet"]
    boxes = {n: kdb.Box(*b) for n, b in drawn["boxes"].items()}
    try:
        drc.run(gds, sheet, Path(build) / "sheet" / "drc", flat=True)
        res["cell_drc"] = {n: {"errors": r.errors, "summary": r.summary().replace(f"{n}:", f"{n}: tap | cell | tap:", 1)}
                           for n, r in drc.split_by_region(Path(build) / "sheet" / "drc", sheet, boxes).items()}
    except drc.DrcError as e:
        res["errors"].append(str(e))
    d = drc.run(gds, drawn["abutment"], Path(build) / "abutment" / "drc", flat=True)
    res["abutment_drc_errors"] = d.errors
    res["abutment_drc"] = d.summary()
    if d.errors:
        res["errors"].append(d.summary())
    hits = xor.equal_cells(Path(drawn["cells_only"]), only=set(drawn["cells"]))
    res["xor_pairs_compared"] = xor.same_size_pairs(Path(drawn["cells_only"]), only=set(drawn["cells"]))
    res["xor_equal"] = hits
    for a, b in hits:
        res["errors"].append(f"{a}: equal to kit cell {b} on Activ, GatPoly and Metal1")
    res["seconds"] = round(time.time() - t0, 1)
    return res


def merge_sheet(cells: dict, lib: dict, check: str):
    """Each cell's verdict of one check of the sheet ("drc": lib["cell_drc"], "lvs":
    lib["cell_lvs"]) into its own result; a cell the sheet did not check keeps the error
    it has, or is given one that names the check and why."""
    for n, r in cells.items():
        v = (lib.get(f"cell_{check}") or {}).get(n)
        if v is None:
            if not r["errors"]:
                r["errors"].append(f"{n}: not checked by the sheet's {check.upper()}: "
                                   f"{'; '.join(lib.get('errors', [])) or 'see the library errors'}")
            continue
        if check == "drc":
            r["drc_errors"], r["drc"], ok = v["errors"], v["summary"], not v["errors"]
        else:
            r["lvs_match"], r["lvs"], ok = v["match"], v["summary"], v["match"]
        if not ok:
            r["errors"].append(v["summary"])


def start_order(names: list) -> list:
    """Cells in the order the pool starts them: the longest first, so that the last
    minutes of the build are not one sequential cell's setup/hold search running on
    its own.  Cost guess: flip-flops and latches (setup/hold bisection at three
    corners), then by the number of transistors drawn in the schematic."""
    weight = {"ff": 3, "latch": 2}

    def cost(n):
        try:
            kind = library.cell_info(n)["kind"]
            devices = library.device_count(n)
        except Exception:      # a broken cell fails in prepare_cell, with its name
            kind, devices = "", 0
        return (-weight.get(kind, 0), -devices, n)
    return sorted(names, key=cost)


def _safe_step(step, results: dict) -> dict:
    """A library step; an exception in it is a named build error, not a crash."""
    try:
        return step(results)
    except Exception as e:
        return {"errors": [f"{step.__module__}: internal error: {type(e).__name__}: {e}\n{traceback.format_exc()}"]}


def _safe(fn, *a):
    try:
        return fn(*a)
    except Exception as e:
        return {"name": a[0] if a and isinstance(a[0], str) else "library",
                "errors": [f"internal error: {type(e).__name__}: {e}\n{traceback.format_exc()}"]}


class Progress:
    """One line as each piece of the build finishes, at once: `[17/44] rk_nand3_1 ok 97 s`, with
    the time since the build started (a long build must not look hung)."""

    def __init__(self, total: int):
        self.total, self.count, self.t0, self.lock = total, 0, time.time(), threading.Lock()

    def done(self, what: str, ok: bool, seconds, errors=()):
        with self.lock:
            self.count += 1
            el = int(time.time() - self.t0)
            print(f"[{self.count}/{self.total}] {what:14s} {'ok' if ok else 'FAILED'}  {seconds if seconds is not None else '-'} s"
                  f"   (elapsed {el // 60}:{el % 60:02d})", flush=True)
            for e in errors:
                print(f"    {e}", flush=True)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=jobs.jobs(),
                    help="programs running at once (ngspice, the kit's decks, extraction): the build's one pool")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    names = args.cells or library.cell_names()
    unknown = [n for n in names if not (CELLS_DIR / n).is_dir()]
    if unknown:
        print(f"unknown cell(s): {', '.join(unknown)}", file=sys.stderr)
        return 2
    os.environ["RUKEEP_JOBS"] = str(max(1, args.jobs))      # the worker processes share this pool
    jobs.folder()
    t0 = time.time()
    BUILD.mkdir(exist_ok=True)
    steps = library_steps()
    early, done, lock, all_done = {}, {}, threading.Lock(), threading.Event()
    side = ThreadPoolExecutor(max_workers=len(steps))
    progress = Progress(len(names) + 2 + len(steps))   # cells, the sheet's LVS, the library check, its steps
    print(f"building {len(names)} cells and the library, {args.jobs} programs at once", flush=True)

    def step_done(step, fut):
        r = fut.result()
        progress.done(step.__module__.rsplit(".", 1)[-1], not r.get("errors"), None, r.get("errors", [])[:3])

    def start_early(name, fut):
        with lock:
            done[name] = fut.result()
            r = done[name]
            progress.done(name, not r["errors"], r.get("seconds"), r["errors"])
            for step, need in steps:
                if need and step not in early and need <= set(names) and need <= set(done):
                    early[step] = side.submit(_safe_step, step, {"cells": {k: done[k] for k in need}})
                    early[step].add_done_callback(lambda f, step=step: step_done(step, f))
            if len(done) == len(names):
                all_done.set()

    # as many cell workers as programs may run: a worker waits for its programs' slots (rukeep.jobs)
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        # every cell up to its sign-off (netlists, layout: a fraction of a CPU-s a cell), then the
        # library with the sheet of those that drew; the sheet's LVS signs off every cell in one
        # kit run, and a cell's later steps start once it has (its DRC and the rest beside them)
        preps = {n: ex.submit(_safe, prepare_cell, n) for n in start_order(names)}
        cells = {n: preps[n].result() for n in names}
        drawn = ex.submit(_safe, build_library, names, [n for n in names if "width" in cells[n]]).result()
        lvs_f = ex.submit(_safe, check_lvs, drawn)          # first: the cells wait for it
        lib_f = ex.submit(_safe, check_library, drawn)
        lib_f.add_done_callback(lambda f: progress.done("library check", not f.result()["errors"],
                                                        f.result().get("seconds"), f.result()["errors"]))
        lvs_res = lvs_f.result()
        merge_sheet(cells, lvs_res, "lvs")
        matched = sum(r.get("lvs_match") is True for r in cells.values())
        progress.done("sheet LVS", matched == len(names), lvs_res.get("lvs_seconds"),
                      [f"{matched} of {len(names)} cells match"] if matched != len(names) else [])
        futs = {n: ex.submit(_safe, finish_cell, n, cells[n]) for n in start_order(names)}
        for n, f in futs.items():
            f.add_done_callback(lambda fut, n=n: start_early(n, fut))
        cells = {n: futs[n].result() for n in names}
        lib = lib_f.result()
    all_done.wait()           # every cell's callback has run (a result can come before its callback)
    lib["errors"] = lvs_res.pop("errors") + lib["errors"]
    lib.update(lvs_res)
    merge_sheet(cells, lib, "drc")
    for n in names:
        if cells[n].get("drc_errors"):
            print(f"{n:14s} FAILED  {cells[n]['drc']}", flush=True)
    results = {"cells": cells, "library": lib}
    for step, _ in steps:
        with lock:
            fut = early.get(step)
        if fut:
            r = dict(fut.result())
        else:
            r = dict(_safe_step(step, results))
            progress.done(step.__module__.rsplit(".", 1)[-1], not r.get("errors"), None, r.get("errors", [])[:3])
        errs = r.pop("errors", [])
        lib.update(r)
        lib["errors"] += errs
    side.shutdown()
    results["seconds"] = round(time.time() - t0, 1)
    tmp = BUILD / "results.json.tmp"
    tmp.write_text(json.dumps(results, indent=1, sort_keys=True))
    tmp.replace(BUILD / "results.json")
    if not args.cells:
        from . import report
        report.write_cells_report(results)
    failed = [n for n, r in cells.items() if r["errors"]] + (["library"] if lib["errors"] else [])
    print(f"built {len(cells)} cells in {results['seconds']} s; "
          + ("all signed off" if not failed else f"FAILED: {', '.join(failed)}"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
