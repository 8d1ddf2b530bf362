"""Build and sign off the whole library:  python -m rukeep.build [-j N] [cell ...]

Per cell (in parallel): schematic -> CDL/SPICE netlists (xschem) -> layout
(klayout.db) -> GDS -> kit LVS of tap|cell|tap against the schematic ->
extraction, simulation, characterisation.  Beside them, the library: all cells
in build/rukeep.gds, the DRC sheet (every cell's tap|cell|tap in one layout:
one kit DRC run, its markers split by cell), the abutment array and its DRC,
and the XOR against the kit cells.  Every failure is named
(cell and cause); the other cells are still built, and the exit status is 1 if
anything failed.  Results: build/results.json; report: reports/cells.md.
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

from . import drc, jobs, library, lvs, netlist
from . import row as R
from .draw import LayoutError, cell_width, new_layout
from .library import BUILD, CELLS_DIR, TAP


def build_cell(name: str, build: Path = BUILD, cells_dir: Path = CELLS_DIR) -> dict:
    t0 = time.time()
    out = Path(build) / "cells" / name
    res = {"name": name, "errors": []}
    try:
        nl = netlist.export(cells_dir / name, out)
        tapnl = netlist.export(cells_dir / TAP, out / "tap")
        cdl = nl["cdl"].read_text()
        res["transistors"] = nl["devices"]
        res["ports"] = netlist.ports(cdl, name)
    except netlist.NetlistError as e:
        res["errors"].append(str(e))
        return res
    try:
        ly = new_layout()
        cell = library.draw_into(ly, name, cells_dir)
        probe = res["transistors"] == 0
        ctx = library.context(ly, cell, probe)
        gds = out / f"{name}.gds"
        library.write_gds(ly, gds)
        res["width"] = cell_width(cell) / 1000
        res["errors"] += library.rail_faults(cell)
        res["height"] = R.ROW_H
    except LayoutError as e:
        res["errors"].append(str(e))
        return res
    ctx_cdl = out / f"{name}_ctx.cdl"
    if probe:
        try:
            pnl = netlist.export(cells_dir / library.PROBE, out / "probe")
        except netlist.NetlistError as e:
            res["errors"].append(str(e))
            return res
        ctx_cdl.write_text(lvs.probe_context_netlist(name, cdl, tapnl["cdl"].read_text(), TAP,
                                                     library.PROBE, pnl["cdl"].read_text()))
    else:
        ctx_cdl.write_text(lvs.context_netlist(name, res["ports"], cdl, tapnl["cdl"].read_text(), TAP))
    # DRC of tap | cell | tap: on the library's DRC sheet (check_library), one run for every cell
    try:
        v = lvs.run(gds, ctx.name, ctx_cdl, out / "lvs")
        res["lvs_match"] = v.match
        res["lvs"] = v.summary()
        if not v.match:
            res["errors"].append(v.summary())
    except lvs.LvsError as e:
        res["errors"].append(str(e))
    for step in cell_steps():
        if res["errors"]:
            break
        r = dict(step(name, out, res))
        errs = r.pop("errors", [])
        res.update(r)
        res["errors"] += errs
    res["seconds"] = round(time.time() - t0, 1)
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


def build_library(names: list, build: Path = BUILD) -> tuple:
    """All cells in one GDS with the DRC sheet and the abutment array (drawn, not yet
    checked).  A cell that does not draw is left out of both, with its error (build_cell
    names it too).  Returns (gds, sheet top, {cell: its box on the sheet}, abutment top,
    cells-only gds, errors)."""
    ly = new_layout()
    cells, errors, ctxs = [], [], []
    for n in names:
        try:
            c = library.draw_into(ly, n)
        except LayoutError as e:
            errors.append(str(e))
            continue
        cells.append(c)
        ctxs.append((n, library.context(ly, c, library.device_count(n) == 0)))
    sheet, boxes = library.drc_sheet(ly, ctxs)
    arr = library.abutment_array(ly, [c for c in cells if c.name != TAP])
    gds = Path(build) / "rukeep.gds"
    library.write_gds(ly, gds)
    cells_only = Path(build) / "rukeep_cells.gds"
    library.write_gds(ly, cells_only, cells)
    return gds, sheet.name, boxes, arr.name, cells_only, errors


def check_library(names: list, build: Path = BUILD) -> dict:
    """The DRC sheet (res["cell_drc"]: each cell's DRC between taps), the abutment
    array's DRC and the XOR.  Both DRC runs are flat: on these small layouts the kit
    deck runs 3-4x quicker than in deep mode, and every marker is in top coordinates."""
    from . import xor
    t0 = time.time()
    res = {"errors": []}
    try:
        gds, sheet, boxes, top, cells_only, errs = build_library(names, build)
    except LayoutError as e:
        res["errors"].append(str(e))
        return res
    res["errors"] += errs
    try:
        drc.run(gds, sheet, Path(build) / "sheet" / "drc", flat=True)
        res["cell_drc"] = {n: {"errors": r.errors, "summary": r.summary().replace(f"{n}:", f"{n}: tap | cell | tap:", 1)}
                           for n, r in drc.split_by_region(Path(build) / "sheet" / "drc", sheet, boxes).items()}
    except drc.DrcError as e:
        res["errors"].append(str(e))
    d = drc.run(gds, top, Path(build) / "abutment" / "drc", flat=True)
    res["abutment_drc_errors"] = d.errors
    res["abutment_drc"] = d.summary()
    if d.errors:
        res["errors"].append(d.summary())
    hits = xor.equal_cells(cells_only, only=set(names))
    res["xor_pairs_compared"] = xor.same_size_pairs(cells_only, only=set(names))
    res["xor_equal"] = hits
    for a, b in hits:
        res["errors"].append(f"{a}: equal to kit cell {b} on Activ, GatPoly and Metal1")
    res["seconds"] = round(time.time() - t0, 1)
    return res


def merge_cell_drc(cells: dict, lib: dict):
    """Each cell's result from the DRC sheet into its own result; a cell the sheet
    did not check (it did not draw) keeps the error build_cell gave it."""
    for n, r in cells.items():
        d = (lib.get("cell_drc") or {}).get(n)
        if d is None:
            if "drc" not in r and not r["errors"]:
                r["errors"].append(f"{n}: not on the DRC sheet: {'; '.join(lib.get('errors', [])) or 'library check failed'}")
            continue
        r["drc_errors"], r["drc"] = d["errors"], d["summary"]
        if d["errors"]:
            r["errors"].append(d["summary"])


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
        except Exception:      # a broken cell fails in build_cell, with its name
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
    progress = Progress(len(names) + 1 + len(steps))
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
        lib_f = ex.submit(_safe, check_library, library.cell_names() if not args.cells else names)
        lib_f.add_done_callback(lambda f: progress.done("library check", not f.result()["errors"],
                                                        f.result().get("seconds"), f.result()["errors"]))
        futs = {n: ex.submit(_safe, build_cell, n) for n in start_order(names)}
        for n, f in futs.items():
            f.add_done_callback(lambda fut, n=n: start_early(n, fut))
        cells = {n: futs[n].result() for n in names}
        lib = lib_f.result()
    all_done.wait()           # every cell's callback has run (a result can come before its callback)
    merge_cell_drc(cells, lib)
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
