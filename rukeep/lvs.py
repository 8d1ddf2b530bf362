"""Kit LVS (run_lvs.py) judged from the .lvsdb, never from the exit code.

A tapless cell has a floating NWell and substrate on its own, so every cell is
checked in its row context: `<cell>_ctx` = tap | cell | tap (rukeep.library.context),
against the cell's schematic CDL wrapped in the same context.  The taps add no
devices; they only tie NWell to VDD and substrate to VSS as in a block.

Every context is on the library's sheet (rukeep.library.sheet) and one kit run in deep
mode compares them all (run_sheet): the schematic holds every context's subcircuit and a
top that places each once (sheet_netlist), and each context is its own circuit pair in
the .lvsdb, judged on its own (read_sheet): a fault in one context fails that context
only.  The deck's start-up, most of what a run of one context costs, is paid once (the
figures: README, Sign-off).
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import jobs, kit, library, netlist

RUN_LVS = kit.RUN_LVS
PYTHON = kit.PYTHON_EXE
GOOD = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)


class LvsError(Exception):
    pass


@dataclass
class LvsResult:
    top: str
    match: bool
    detail: str

    def summary(self):
        return f"{self.top}: LVS {'match' if self.match else 'MISMATCH: ' + self.detail}"


def place(inst: str, cell: str, ports: list, nets: dict | None = None) -> str:
    """The instance line that places `cell` by position: each of its ports, in the order
    `ports` (the cell's port order, cell.toml), on the net of that port's name or on
    nets[port]."""
    nets = nets or {}
    return f"{inst} {' '.join(nets.get(q, q) for q in ports)} {cell}"


def _declared(cell: str, cdl: str, ports: list) -> None:
    """The subcircuit line of `cell` in `cdl` must have the ports of `ports`, each once;
    their order is left to LVS (a swap fails its port check)."""
    line = netlist.ports(cdl, cell)
    if sorted(line) != sorted(ports):
        raise LvsError(f"{cell}: the schematic's subcircuit line has ports {' '.join(line)}; "
                       f"cell.toml ports are {' '.join(ports)}")


def context_netlist(cell: str, ports: list, cell_cdl: str, tap_cdl: str, tap: str, tap_ports: list) -> str:
    """Schematic of tap | cell | tap: `<cell>_ctx`, whose ports are the cell's in its port
    order `ports`, places the cell by that order, not by its subcircuit line: a line with
    two ports swapped connects each to the other's net, and the port check (read_sheet)
    finds the port named in the layout as the other."""
    _declared(cell, cell_cdl, ports)
    if tap != cell:
        _declared(tap, tap_cdl, tap_ports)
    body = [cell_cdl.strip(), tap_cdl.strip() if tap != cell else "",
            f".subckt {cell}_ctx {' '.join(ports)}",
            place("XT0", tap, tap_ports), place("XC", cell, ports), place("XT1", tap, tap_ports),
            ".ends", ""]
    return "\n".join(b for b in body if b != "") + "\n"


def probe_context_netlist(cell: str, ports: list, cell_cdl: str, tap_cdl: str, tap: str, tap_ports: list,
                          probe: str, probe_ports: list, probe_cdl: str) -> str:
    """Schematic of inv | tap | cell | tap | inv (rukeep.library.context with probe=True):
    the probes' signal pins renamed as the layout's labels (A0, Y0 left; A1, Y1 right),
    every cell placed by its port order."""
    for c, cdl, cp in ((cell, cell_cdl, ports), (tap, tap_cdl, tap_ports), (probe, probe_cdl, probe_ports)):
        _declared(c, cdl, cp)
    signal = [q for q in probe_ports if q not in ("VDD", "VSS")]
    side = [{q: f"{q}{i}" for q in signal} for i in (0, 1)]
    inner = [place("XT0", tap, tap_ports)]
    if cell != tap:
        inner += [place("XC", cell, ports), place("XT1", tap, tap_ports)]
    body = [cell_cdl.strip(), tap_cdl.strip() if tap != cell else "", probe_cdl.strip(),
            f".subckt {cell}_ctx {' '.join(side[0][q] for q in signal)} {' '.join(side[1][q] for q in signal)} VDD VSS",
            place("XP0", probe, probe_ports, side[0]), *inner,
            place("XP1", probe, probe_ports, side[1]), ".ends", ""]
    return "\n".join(b for b in body if b != "") + "\n"


def cell_context_netlist(cell: str, cell_cdl: str, tap_cdl: str, probe_cdl: str) -> str:
    """The schematic of `cell`'s context as library.context draws it for the build: between
    probe inverters if library.probed says so.  Every cell is placed by its port order
    (library.ports); a subcircuit line whose ports are not those is an LvsError naming the
    cell."""
    tap, probe = library.TAP, library.PROBE
    if library.probed(cell):
        return probe_context_netlist(cell, library.ports(cell), cell_cdl, tap_cdl, tap, library.ports(tap),
                                     probe, library.ports(probe), probe_cdl)
    return context_netlist(cell, library.ports(cell), cell_cdl, tap_cdl, tap, library.ports(tap))


SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)


def sheet_netlist(contexts: dict, top: str = library.SHEET) -> str:
    """The schematic of the sheet: every subcircuit of the contexts' netlists ({cell: the
    text of context_netlist or probe_context_netlist}) once, and the top `top`, which places
    each `<cell>_ctx` once with its ports on the nets library.sheet_net names (as the
    sheet's labels name them in the layout).  A subcircuit defined twice, differently, is
    an LvsError."""
    subs, inst = {}, []
    for cell, text in contexts.items():
        for m in SUBCKT.finditer(text):
            if subs.setdefault(m.group(1).lower(), m.group(0)) != m.group(0):
                raise LvsError(f"{cell}: subcircuit {m.group(1)} differs from the one of another context")
        ctx = f"{cell}_ctx"
        inst.append(f"X{cell} {' '.join(library.sheet_net(ctx, p) for p in netlist.ports(text, ctx))} {ctx}")
    return "\n".join([*subs.values(), f".subckt {top}", *inst, ".ends", ""])


def _sizes(d) -> str:
    """A MOS device's W and L (um), as the deck compares them."""
    try:
        return f" (W {d.parameter('W'):.4g} L {d.parameter('L'):.4g})"
    except Exception:
        return ""


def _faults(xref, cp) -> list:
    """What is wrong in one circuit pair, or []: every pin, net or device found on one side
    only (KLayout reports a pin present on one side only as a match; a port that the
    schematic has and the layout lacks, or the reverse, is a mismatch here); else, if the
    pair does not match, every device, pin or net pair that does not (devices first: a W
    or L off makes the nets around it mismatch too; each with its W and L)."""
    unpaired, unmatched = [], []
    for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                     ("device", xref.each_device_pair(cp))):
        for pp in it:
            a, b = pp.first(), pp.second()
            if a is None or b is None:
                unpaired.append(f"{kind} {(b or a).expanded_name()} missing in {'layout' if a is None else 'schematic'}")
            elif pp.status() not in GOOD or (kind == "device" and pp.status() != kdb.NetlistCrossReference.Match):
                # a device paired by topology whose parameters differ is a MatchWithWarning
                sizes = (_sizes(a), _sizes(b)) if kind == "device" else ("", "")
                unmatched.append(f"{kind} layout {a.expanded_name()}{sizes[0]} / schematic {b.expanded_name()}{sizes[1]}")
    if unpaired or cp.status() in GOOD:
        return unpaired
    unmatched.sort(key=lambda m: not m.startswith("device"))
    return unmatched or [f"circuit {(cp.first() or cp.second()).name} does not match"]


def read_lvsdb(path: Path, top: str) -> LvsResult:
    """The verdict of a run whose top cell is `top`: every circuit pair must match, with
    nothing found on one side only."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return LvsResult(top, False, "no cross reference in the database")
    pairs = list(xref.each_circuit_pair())
    if not any((cp.first() and cp.first().name == top) or (cp.second() and cp.second().name.upper() == top.upper())
               for cp in pairs):
        return LvsResult(top, False, "no matched circuit pair")
    msgs = []
    for cp in pairs:
        f = _faults(xref, cp)
        if f:
            msgs += [f"circuit {(cp.first() or cp.second()).name}"] + f
    return LvsResult(top, not msgs, "; ".join(msgs[:8]))


def _port_names(lvs: kdb.LayoutVsSchematic, cp) -> list:
    """The kit's strict port check (flag_missing_ports, which the deck applies to the top
    cell of a run) on one circuit pair: every schematic port's net must carry the same name
    (its label) in the layout.  Returns the ports that do not, as "port A is Q in the layout"."""
    if lvs.flag_missing_ports(cp.first()):
        return []
    bad = [f"port {np_.second().name} is {np_.first().expanded_name()} in the layout"
           for np_ in lvs.xref().each_net_pair(cp)
           if np_.first() and np_.second() and np_.second().pin_count()
           and np_.first().name.upper() != np_.second().name.upper()]
    return bad or ["a port not labelled as in the schematic (flag_missing_ports)"]


def read_sheet(path: Path, cells: list) -> dict:
    """{cell: LvsResult} of a sheet run: the pair `<cell>_ctx` alone must match, with
    nothing on one side only, and its ports named in the layout as in the schematic (what
    the deck checks of the top cell of a per-cell run).  A context not in the database is
    a mismatch that says so."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    # the kit reads the schematic with SPICE's case-insensitive names; read back from the
    # .lvsdb it is case-sensitive, and the port check would fail `ci_t` against `CI_T`
    lvs.reference.case_sensitive = False
    xref = lvs.xref()
    pairs = {}
    for cp in xref.each_circuit_pair() if xref is not None else []:
        pairs[(cp.first() or cp.second()).name.lower()] = cp
    out = {}
    for cell in cells:
        ctx = f"{cell}_ctx"
        cp = pairs.get(ctx.lower())
        if cp is None:
            out[cell] = LvsResult(ctx, False, "not in the sheet's LVS database")
            continue
        if cp.first() is None or cp.second() is None:
            out[cell] = LvsResult(ctx, False, f"circuit missing in {'layout' if cp.first() is None else 'schematic'}")
            continue
        f = _faults(xref, cp) or _port_names(lvs, cp)
        out[cell] = LvsResult(ctx, not f, "; ".join(f[:8]))
    return out


def run_sheet(gds: Path, top: str, cdl: Path, run_dir: Path, cells: list) -> dict:
    """One kit run in deep mode (the hierarchy kept: each context its own circuit) on the
    sheet `top` (rukeep.library.sheet) against its schematic `cdl` (sheet_netlist):
    {cell: LvsResult} for every cell in `cells` (read_sheet).  The kit's log must agree:
    if it says the sheet does not match and no context shows why, no cell is signed off
    (a context failing here while the log says match stays failed)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [PYTHON, str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    p = jobs.run(cmd, capture_output=True, text=True, timeout=3000)
    (run_dir / "run_lvs.out").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LvsError(f"{top}: run_lvs.py wrote no .lvsdb (exit {p.returncode}); see {run_dir}/run_lvs.out")
    res = read_sheet(dbs[0], cells)
    said_pass = any("Comparison mode: PASS" in f.read_text(errors="replace") for f in run_dir.glob("lvs_run_*.log"))
    if not said_pass and all(r.match for r in res.values()):
        why = f"the kit's log says the sheet does not match, and no context shows why; see {run_dir}"
        res = {c: LvsResult(r.top, False, why) for c, r in res.items()}
    return res
