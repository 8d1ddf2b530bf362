"""Kit LVS (run_lvs.py) judged from the .lvsdb, never from the exit code.

A tapless cell has a floating NWell and substrate on its own, so every cell is
checked in its row context: `<cell>_ctx` = tap | cell | tap (rukeep.cells.context),
against the cell's schematic CDL wrapped in the same context.  The taps add no
devices; they only tie NWell to VDD and substrate to VSS as in a block.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import jobs, kit

RUN_LVS = kit.RUN_LVS
PYTHON = kit.PYTHON_EXE


class LvsError(Exception):
    pass


@dataclass
class LvsResult:
    top: str
    match: bool
    detail: str

    def summary(self):
        return f"{self.top}: LVS {'match' if self.match else 'MISMATCH: ' + self.detail}"


def context_netlist(cell: str, ports: list, cell_cdl: str, tap_cdl: str, tap: str) -> str:
    p = " ".join(ports)
    body = [cell_cdl.strip(), tap_cdl.strip() if tap != cell else "",
            f".subckt {cell}_ctx {p}",
            f"XT0 VDD VSS {tap}",
            f"XC {p} {cell}",
            f"XT1 VDD VSS {tap}",
            ".ends", ""]
    return "\n".join(b for b in body if b != "") + "\n"


def probe_context_netlist(cell: str, cell_cdl: str, tap_cdl: str, tap: str, probe: str, probe_cdl: str) -> str:
    """Schematic of inv | tap | cell | tap | inv (rukeep.library.context with probe=True)."""
    inner = [f"XT0 VDD VSS {tap}"] + ([f"XC VDD VSS {cell}", f"XT1 VDD VSS {tap}"] if cell != tap else [])
    body = [cell_cdl.strip(), tap_cdl.strip() if tap != cell else "", probe_cdl.strip(),
            f".subckt {cell}_ctx A0 Y0 A1 Y1 VDD VSS",
            f"XP0 A0 Y0 VDD VSS {probe}", *inner,
            f"XP1 A1 Y1 VDD VSS {probe}", ".ends", ""]
    return "\n".join(b for b in body if b != "") + "\n"


def _mismatch_detail(lvs: kdb.LayoutVsSchematic) -> str:
    msgs = []
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        st = cp.status()
        if st == kdb.NetlistCrossReference.Match:
            continue
        a, b = cp.first(), cp.second()
        name = (a or b).name
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                la = np_.first().expanded_name() if np_.first() else "-"
                sb = np_.second().expanded_name() if np_.second() else "-"
                msgs.append(f"net layout {la} / schematic {sb}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                la = dp.first().expanded_name() if dp.first() else "-"
                sb = dp.second().expanded_name() if dp.second() else "-"
                msgs.append(f"device layout {la} / schematic {sb}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                la = pp.first().expanded_name() if pp.first() else "-"
                sb = pp.second().expanded_name() if pp.second() else "-"
                msgs.append(f"pin layout {la} / schematic {sb}")
        msgs.insert(0, f"circuit {name}")
    return "; ".join(msgs[:8]) or "no matched circuit pair"


def read_lvsdb(path: Path, top: str) -> LvsResult:
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return LvsResult(top, False, "no cross reference in the database")
    pairs = list(xref.each_circuit_pair())
    topp = [cp for cp in pairs if (cp.first() and cp.first().name == top) or (cp.second() and cp.second().name.upper() == top.upper())]
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    ok = bool(topp) and all(cp.status() in good for cp in pairs)
    # KLayout reports a pin present on one side only as a match; a port that the
    # schematic has and the layout lacks (or the reverse) is a mismatch here.
    unpaired = []
    for cp in pairs:
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                         ("device", xref.each_device_pair(cp))):
            for pp in it:
                if pp.first() is None or pp.second() is None:
                    side = "layout" if pp.first() is None else "schematic"
                    other = pp.second() if pp.first() is None else pp.first()
                    unpaired.append(f"{kind} {other.expanded_name()} missing in {side}")
    if unpaired:
        return LvsResult(top, False, "; ".join(unpaired[:8]))
    return LvsResult(top, ok, "" if ok else _mismatch_detail(lvs))


def run(gds: Path, top: str, netlist: Path, run_dir: Path) -> LvsResult:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [PYTHON, str(RUN_LVS), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}",
           f"--run_dir={run_dir}"]
    p = jobs.run(cmd, capture_output=True, text=True, timeout=3000)
    (run_dir / "run_lvs.out").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LvsError(f"{top}: run_lvs.py wrote no .lvsdb (exit {p.returncode}); see {run_dir}/run_lvs.out")
    res = read_lvsdb(dbs[0], top)
    said_pass = any("Comparison mode: PASS" in f.read_text(errors="replace") for f in run_dir.glob("lvs_run_*.log"))
    if res.match and not said_pass:
        return LvsResult(top, False, f"the kit's log does not say the netlists match; see {run_dir}")
    return res
