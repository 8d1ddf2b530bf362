"""The characteriser's driver: one cell at one corner (characterise_corner), the build's cell
step (every sign-off corner with timing, every leakage corner without, side by side) and the
command line."""
from __future__ import annotations

import json
import resource
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import corners
from ..corners import Corner
from ..library import BUILD, CELLS_DIR, cell_info
from ..spice import SpiceError
from .bench import LOADS, SLEWS, CharError, Dut, drive
from .comb import comb_timing
from .constraints import CONSTRAINT_SLEWS
from .leakage import cell_leakage
from .netlists import cell_ports, sim_netlist
from .pincap import pin_caps
from .seq import seq_timing

USAGE = "python -m rukeep.characterise CELL [CORNER ...]   (default: the sign-off corners)"


def _check_kind(name: str, info: dict, ports: list, outputs: list):
    kind = info["kind"]
    if kind in ("tap", "fill") and len(ports) > 2:
        raise CharError(f"{name}: a {kind} cell must have no signal pins, has {ports}")
    if kind == "comb":
        missing = [o for o in outputs if o not in info["function"]]
        if missing:
            raise CharError(f"{name}: cell.toml [function] has no entry for output(s) {missing}")


def cell_timing(dut: Dut, info: dict, inouts: list, states: list, powers: list, work: Path) -> dict:
    """Arcs, constraints and pin data of one cell by its kind: combinational arcs (comb.py),
    sequential arcs and constraints (seq.py), and the capacitance of every driven pin that no
    timing bench measured (pincap.py).  states / powers: the leakage states, for the static
    energy taken off the internal energies."""
    kind = info["kind"]
    driven = dut.inputs + inouts
    leak = {tuple(s[q] for q in dut.inputs): v for s, v in zip(states, powers)}
    out = {"arcs": [], "pins": {}}
    if kind == "comb":
        out["arcs"], out["pins"] = comb_timing(dut, info["function"], leak, work / "timing")
    elif kind in ("latch", "ff"):
        out.update(seq_timing(dut, info, work / "seq", leak))
        out["constraint_slews"] = list(CONSTRAINT_SLEWS)
    elif kind == "dynamic":
        out["pins"] = pin_caps(dut, driven, work / "caps")
    rest = [q for q in driven if q not in out["pins"]]
    if rest:
        out["pins"].update(pin_caps(dut, rest, work / "caps"))
    return out


def characterise_corner(name: str, out_dir: Path, corner: Corner, timing: bool = True,
                        cells_dir: Path = CELLS_DIR, extracted: bool = False) -> dict:
    """One cell at one corner: leakage per state, and with timing its arcs, constraints and
    pin data.  extracted=True (the build): the extracted netlist must exist."""
    out_dir = Path(out_dir)
    info = cell_info(name, cells_dir)
    netlist, source, ports, dirs = cell_ports(name, out_dir, extracted)
    dut = Dut(name, sim_netlist(name, out_dir, netlist), ports, dirs, corner)   # RC wires shorted: see sim_netlist
    kind = info["kind"]
    _check_kind(name, info, ports, dut.outputs)
    inouts = [p for p in ports if dirs[p] == "B" and p not in ("VDD", "VSS")]
    res = {"cell": name, "corner": corner.name, "model": corner.model, "vdd": corner.vdd,
           "temp": corner.temp, "netlist": source, "kind": kind, "inputs": dut.inputs, "outputs": dut.outputs,
           "functions": dict(info["function"]), "drive": drive(name), "inouts": inouts}
    work = Path(tempfile.mkdtemp(prefix=f"{corner.name}_", dir=_mkdir(out_dir / "char" / "work")))
    states, powers, notes = cell_leakage(dut, info, inouts, work)
    res.update(notes)
    res["leakage"] = [{"state": s, "power": v} for s, v in zip(states, powers)]
    res["arcs"], res["pins"] = [], {}
    if timing:
        res.update(cell_timing(dut, info, inouts, states, powers, work))
    res["slews"] = list(SLEWS)
    res["loads"] = [c * drive(name) for c in LOADS]
    shutil.rmtree(work, ignore_errors=True)
    return res


def _mkdir(p: Path) -> Path:
    p.mkdir(parents=True, exist_ok=True)
    return p


def write_json(path: Path, data: dict):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(path)


def char_path(out_dir: Path, corner: str) -> Path:
    return Path(out_dir) / "char" / f"{corner}.json"


def step(name: str, out_dir: Path, res: dict) -> dict:
    """build.py cell step: every sign-off corner (timing) plus the leakage corners."""
    t0 = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = [(c, True) for c in corners.SIGNOFF.values()] + [(c, False) for c in corners.LEAKAGE.values()]
    # every corner at once: the build starts the longest cells first, and a flip-flop's
    # corners run beside the small cells instead of one after another at the end; what runs at
    # once is bounded by the build's one pool of programs (rukeep.jobs), not here
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {c.name: ex.submit(characterise_corner, name, out_dir, c, t, CELLS_DIR, True) for c, t in jobs}
        failed = {}
        for f in as_completed(futs.values()):        # progress as each corner ends; errors in corner order
            cn = next(k for k, v in futs.items() if v is f)
            try:
                write_json(char_path(out_dir, cn), f.result())
                print(f"    {name}: {cn} characterised ({time.time() - t0:.0f} s)", flush=True)
            except (CharError, SpiceError) as e:
                failed[cn] = str(e)
            except Exception as e:
                failed[cn] = f"{name}: characterisation {cn} failed: {type(e).__name__}: {e}"
        errors = [failed[cn] for cn in futs if cn in failed]
    if errors:
        for cn in futs:
            char_path(out_dir, cn).unlink(missing_ok=True)
    src = None
    if not errors:
        src = json.loads(char_path(out_dir, "typ").read_text())["netlist"]
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    return {"char_netlist": src, "char_seconds": round(time.time() - t0, 1),
            "char_cpu_seconds": round(cpu, 1), "errors": errors}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(USAGE)
        return 2
    name, names = argv[0], argv[1:] or list(corners.SIGNOFF)
    out = BUILD / "cells" / name
    for cn in names:
        c = corners.SIGNOFF.get(cn) or corners.LEAKAGE.get(cn)
        if c is None:
            print(f"unknown corner {cn} (sign-off: {', '.join(corners.SIGNOFF)}; "
                  f"leakage only: {', '.join(corners.LEAKAGE)})", file=sys.stderr)
            return 2
        r = characterise_corner(name, out, c, cn in corners.SIGNOFF)
        write_json(char_path(out, cn), r)
        print(f"{name} {cn}: {len(r['arcs'])} arcs, leakage {[x['power'] for x in r['leakage']]}")
    return 0
