"""Benches of the memory-side cells on a line of 16, on extracted netlists:
python -m rukeep.benches.memory [--schematic] [--quick]

A line is what the array builds around one precharged node, every cell an
instance of its extracted netlist (rukeep.pex), wired as the router wires them
(no routing parasitics are added: the figures are those of the cells):

  rbl  read bitline:  16 x (rk_lbit -> rk_rdport) on RBL
  rom  ROM bitline:   16 x rk_rom1 / rk_rom0 on BL
  ml   CAM match line: 16 x rk_cam on ML (one 16-bit entry)
  and on each: rk_prech (REQ), rk_foot (REQ, VG), rk_keep, rk_bout (Y, 5 fF load).

Benches (results in build/memory/results.json; reports/memory.md is written from them), each
at the corners it names below (*_CORNER(S)) from the project's corner table, rukeep.corners:
  hold      HOLD_CORNER (leaky: fast devices, hot, highest supply): write the cells (bits 1,
            search = stored word), precharge, raise REQ (evaluate) with no pull-down path and
            hold 1 ms; the line must stay within 10 % of VDD.  The same line without rk_keep
            must fail (`keeper=False`).
  functional  FUNC_CORNERS (typ, slow): six accesses with writes between, the extracted line
            in ngspice against the same line of the cells' Verilog models in Icarus on the
            same events; Y sampled at the end of each evaluation must agree.
  energy    ENERGY_CORNER (typ): cycles of 40 ns (REQ low: precharge; word line / search data
            valid at 5 ns; REQ high at 10 ns: evaluate; word line / search data null at 23 ns,
            then REQ low at 25 ns, so that the precharge does not also charge the footer node
            through the selected cell), 0.5 ns ramps, one access per cycle; energy
            drawn from VDD, and V x the charge pushed into the REQ, word-line and
            search-line inputs (what CMOS drivers would draw from their supply), over one
            cycle, for a read of 1 and of 0 (match / one-bit miss for the CAM).
  leakage   LEAK_CORNERS (typ, hot): standby (REQ low, word and search lines low, WE low),
            DC operating point from the written state (nodesets), per bit = line total / 16,
            for all-0 and all-1 contents; rk_lbit alone over its four (D, Q) states;
            sg13g2_dlhq_1 by the same method (rukeep.characterise.kit_latch_leakage).
  keeper    margins: at HOLD_CORNER, keeper current at 0.9 VDD over the leakage of the
            16-cell line at 0.9 VDD (hold margin); at CONTENTION_CORNERS (sf_cold, sf_hot: slow
            NMOS, fast PMOS, low supply; cold and hot) the current of one selected pull-down
            over the keeper's, minimum over the line swinging from VDD down to the output
            stage's switching point (contention margin).
  arrays    rf8x8, rom16x8, cam4x8 abutted as an array abuts them (array_layouts), kit DRC.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cores
from .. import jobs, library, spice
from ..corners import corner as corner_of
from ..library import BUILD
from ..spice import OP_HELP

WORK = BUILD / "memory"

N = 16                                   # cells on a line
LINE_CELLS = ("rk_prech", "rk_foot", "rk_keep", "rk_bout")
LINES = {"rbl": ("read bitline", ("rk_lbit", "rk_rdport")),
         "rom": ("ROM bitline", ("rk_rom1", "rk_rom0")),
         "ml": ("CAM match line", ("rk_cam",))}
CELLS = sorted({c for _, cs in LINES.values() for c in cs} | set(LINE_CELLS))

# the benches' corners, by name in the project's corner table (rukeep.corners)
HOLD_CORNER = "leaky"                    # hold, hold margin: worst leakage (fast devices, hot, highest supply)
ENERGY_CORNER = "typ"
FUNC_CORNERS = ("typ", "slow")           # extracted lines against the Verilog models
LEAK_CORNERS = ("typ", "hot")
CONTENTION_CORNERS = ("sf_cold", "sf_hot")   # keeper against one pull-down: slow NMOS, fast PMOS
HOLD_S = 1e-3
HOLD_LIMIT = 0.10                        # fraction of VDD
T_CYCLE = 40.0                           # ns, energy bench
EDGE = 0.5                               # ns, every input ramp
LOAD_Y = 5.0                             # fF on the output stage
# what the DC solve of a line with floating nodes needs to converge (leakage and energy benches):
# spice.OP_HELP, a spice.RSHUNT ohm shunt on every node
# Transients that start a line from scratch skip the DC solve (`uic`: every node at 0 V): the
# footer node floats while REQ is low and can stop it; the first 20 ns (writes, precharge) are
# before any access.


class MemError(Exception):
    pass


# --------------------------------------------------------------------------- netlists
def netlists(source: str = "pex", names=CELLS) -> dict:
    """{cell: netlist path}: extracted (rukeep.pex, made here if missing or older than the GDS)
    or the schematic SPICE netlist."""
    out = {}
    for n in names:
        d = BUILD / "cells" / n
        if source == "schematic":
            p = d / f"{n}.spice"
        else:
            p = d / "pex" / f"{n}.spice"
            gds = d / f"{n}.gds"
            if not p.exists() or (gds.exists() and gds.stat().st_mtime > p.stat().st_mtime):
                from . import pex
                try:
                    p = pex.extract(n, d)
                except Exception as e:
                    raise MemError(f"{n}: extraction failed: {e}") from e
        if not p.exists():
            raise MemError(f"{n}: {p} is missing (build the cell first)")
        out[n] = p
    return out


def _nets_of(text: str, name: str) -> list:
    """Inner nets of subckt `name` (device and R/C terminals that are not ports)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise MemError(f"{name}: no .subckt {name}")
    ports = set(m.group(1).split())
    nets = set()
    for line in m.group(2).splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0] in "Xx":
            nets.update(t[1:5])
        elif t[0][0] in "RrCc":
            nets.update(t[1:3])
    return sorted(n for n in nets if n not in ports and n != "0")


# --------------------------------------------------------------------------- decks
def _pwl(events, vdd: float) -> str:
    """events: [(t_ns, level 0/1)] with the first at t=0 -> PWL with EDGE-ns ramps."""
    return f"PWL({spice.pwl(spice.ramps(events, EDGE), vdd)})"


def _triple(name: str) -> list:
    """A corner as the results record it: [model, VDD, temperature]."""
    c = corner_of(name)
    return [c.model, c.vdd, c.temp]


class Line:
    """One line of N cells with its column cells; inputs are PWL sources."""

    def __init__(self, kind: str, nl: dict, corner_name: str, keeper: bool = True, contents=None):
        if kind not in LINES:
            raise MemError(f"unknown line {kind}")
        self.kind, self.nl, self.keeper = kind, nl, keeper
        self.corner = corner_of(corner_name)
        self.vdd = self.corner.vdd
        self.contents = list(contents) if contents is not None else [1] * N
        self.src = {}        # node -> events
        self.extra = []

    def instances(self) -> list:
        L = []
        for i, b in enumerate(self.contents):
            if self.kind == "rbl":
                L.append(f"XL{i} d{i} we q{i} VDD VSS rk_lbit")
                L.append(f"XC{i} rwl{i} q{i} line vg VDD VSS rk_rdport")
            elif self.kind == "rom":
                L.append(f"XC{i} wl{i} line vg VDD VSS rk_rom{b}")
            else:
                L.append(f"XC{i} d{i} we sl{i} slb{i} line vg VDD VSS rk_cam")
        L += ["XP req line VDD VSS rk_prech", "XF req vg VDD VSS rk_foot",
              "XB line y VDD VSS rk_bout", f"CY y 0 {LOAD_Y:g}f"]
        if self.keeper:
            L.append("XK y line VDD VSS rk_keep")
        return L

    def used_cells(self) -> list:
        used = set(LINE_CELLS) - (set() if self.keeper else {"rk_keep"})
        used |= {"rbl": {"rk_lbit", "rk_rdport"}, "ml": {"rk_cam"}}.get(self.kind, set())
        if self.kind == "rom":
            used |= {f"rk_rom{b}" for b in self.contents}
        return sorted(used)

    def write_phase(self, data):
        """Sources that write `data` (per cell) into the latches in the first 10 ns, then hold WE low."""
        if self.kind == "rom":
            return
        self.src["we"] = [(0, 0), (1, 1), (6, 0)]
        for i, b in enumerate(data):
            self.src[f"d{i}"] = [(0, b)]

    def deck(self, title: str, analysis: list, nodesets: dict | None = None) -> str:
        L = [spice.header(title, self.corner, options=None).rstrip("\n")]
        L += [f".include {self.nl[c]}" for c in self.used_cells()]
        L += [f"VVDD VDD 0 {self.vdd:g}", "VVSS VSS 0 0"]
        for node, ev in sorted(self.src.items()):
            L.append(f"V_{node} {node} 0 {_pwl(ev, self.vdd)}")
        L += self.instances() + self.extra
        if nodesets:
            items = sorted(nodesets.items())
            for k in range(0, len(items), 8):
                L.append(".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in items[k:k + 8]))
        L += [".control"] + analysis + ["quit", ".endc", ".end", ""]
        return "\n".join(L)


def run_ngspice(deck: str, work: Path, label: str) -> dict:
    """spice.run; the 'R name=value' lines the deck echoes -> {name: float or None}."""
    try:
        return spice.values(spice.run(deck, work, label))
    except spice.SpiceError as e:
        raise MemError(str(e)) from None


def _rows(path: Path, columns: int) -> list:
    """The rows of a wrdata file with `columns` columns (the scale and the vectors)."""
    try:
        head, rows = spice.read_wrdata(path)
    except spice.SpiceError as e:
        raise MemError(str(e)) from None
    if len(head) != columns:
        raise MemError(f"{path}: columns {head}, {columns} expected")
    return rows


def _echo(names) -> list:
    return [f'echo "R {n}=$&{n}"' for n in names]


def _need(r: dict, names, label: str, work: Path) -> dict:
    """r, if every one of `names` was measured (a measurement that found nothing reads None)."""
    missing = [n for n in names if not isinstance(r.get(n), float)]
    if missing:
        raise MemError(f"{label}: no value for {', '.join(missing)} ({work})")
    return r


# --------------------------------------------------------------------------- hold
def hold(kind: str, nl: dict, keeper: bool = True, work: Path = WORK, seconds: float = HOLD_S) -> dict:
    """Evaluate with no pull-down path for `seconds` at the hold corner; min and end level of the line."""
    ln = Line(kind, nl, HOLD_CORNER, keeper)
    V = ln.vdd
    t_req = 20.0
    if kind == "rbl":
        ln.write_phase([1] * N)
        for i in range(N):
            ln.src[f"rwl{i}"] = [(0, 0)]
    elif kind == "rom":
        for i in range(N):
            ln.src[f"wl{i}"] = [(0, 0)]
    else:
        ln.write_phase([1] * N)
        for i in range(N):                  # search for the stored word: every cell matches
            ln.src[f"sl{i}"] = [(0, 0), (12, 1)]
            ln.src[f"slb{i}"] = [(0, 0)]
    ln.src["req"] = [(0, 0), (t_req, 1)]
    stop = t_req * 1e-9 + seconds
    tag = f"{kind}_{'keeper' if keeper else 'nokeeper'}"
    # reltol 1e-5: at the default 1e-3 the solver's error at 3.6 V (3.6 mV) is larger than the droop
    # itself (rom, keeper: 3.59938 V at 1e-3, 3.59988 V at 1e-5 and at 1e-6)
    an = ["option reltol=1e-5", f"tran 1n {stop:.6g} 0 {seconds / 200:.6g}",
          f"meas tran vmin min v(line) from={t_req + 1:g}n to={stop:.6g}",
          f"meas tran vend find v(line) at={stop:.6g}",
          f"meas tran ymax max v(y) from={t_req + 1:g}n to={stop:.6g}",
          f"meas tran vpre find v(line) at={t_req:g}n"] + _echo(["vmin", "vend", "ymax", "vpre"])
    w = work / "hold" / tag
    r = _need(run_ngspice(ln.deck(f"hold {tag}", an), w, f"hold {tag}"), ("vmin", "vend", "ymax", "vpre"),
              f"hold {tag}", w)
    droop = (V - r["vmin"]) / V
    return {"line": kind, "keeper": keeper, "corner": _triple(HOLD_CORNER), "seconds": seconds,
            "cells": N, "vpre": r["vpre"], "vmin": r["vmin"], "vend": r["vend"], "ymax": r["ymax"],
            "droop": droop}


def held(h: dict) -> bool:
    """A hold record's verdict, from its own droop: the line stayed within HOLD_LIMIT of VDD."""
    return h["droop"] <= HOLD_LIMIT


# --------------------------------------------------------------------------- energy
def _integrate(rows, f) -> float:
    s = 0.0
    for a, b in zip(rows, rows[1:]):
        s += 0.5 * (f(a) + f(b)) * (b[0] - a[0])
    return s


def _pull_up(events) -> list:
    """[(a, b)] in s: where a CMOS driver of these events has its pull-up on (from the start of a
    rising ramp to the start of the next falling one)."""
    out, start = [], 0.0 if events[0][1] else None
    for t, v in events[1:]:
        if v and start is None:
            start = t
        elif not v and start is not None:
            out.append((start * 1e-9, t * 1e-9))
            start = None
    if start is not None:
        out.append((start * 1e-9, float("inf")))
    return out


def energy(kind: str, nl: dict, work: Path = WORK) -> dict:
    """Energy per access over one 40 ns four-phase cycle: cycle 0 warms up, cycle 1 reads a 1
    (selects cell 0), cycle 2 reads a 0 (selects cell 1).  CAM: cycle 1 searches the stored
    word (match), cycle 2 the word with bit 0 flipped (miss)."""
    contents = [1, 0] + [(i // 2) % 2 for i in range(2, N)]     # 1, 0, then 0 0 1 1 0 0 ...
    ln = Line(kind, nl, ENERGY_CORNER, True, contents)
    T = T_CYCLE
    t0 = 20.0                       # after the write phase
    starts = [t0 + k * T for k in range(3)]
    req = [(0, 0)]
    for s in starts:
        req += [(s + 10, 1), (s + 25, 0)]
    ln.src["req"] = req
    drivers = ["req"]
    if kind in ("rbl", "rom"):
        if kind == "rbl":
            ln.write_phase(contents)
        wl = "rwl" if kind == "rbl" else "wl"
        sel = [0, 0, 1]             # cycle -> selected cell
        for i in range(N):
            ev = [(0, 0)]
            for k, s in enumerate(starts):
                if sel[k] == i:
                    ev += [(s + 5, 1), (s + 23, 0)]
            ln.src[f"{wl}{i}"] = ev
            drivers.append(f"{wl}{i}")
    else:
        ln.write_phase(contents)
        keys = [contents, contents, [1 - contents[0]] + contents[1:]]
        for i in range(N):
            sl, slb = [(0, 0)], [(0, 0)]
            for k, s in enumerate(starts):
                (sl if keys[k][i] else slb).extend([(s + 5, 1), (s + 23, 0)])
            ln.src[f"sl{i}"], ln.src[f"slb{i}"] = sl, slb
            drivers += [f"sl{i}", f"slb{i}"]
    stop = starts[-1] + T
    ln.extra.append(OP_HELP)        # the shunts take < 0.01 fJ a cycle
    cols = ["v(line)", "v(y)", "i(VVDD)"] + [f"v({d})" for d in drivers] + [f"i(V_{d})" for d in drivers]
    an = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
          f"tran 0.05n {stop:g}n 0 0.05n uic", f"wrdata out.txt {' '.join(cols)}"]
    w = work / "energy" / kind
    run_ngspice(ln.deck(f"energy {kind}", an), w, f"energy {kind}")
    rows = _rows(w / "out.txt", 1 + len(cols))
    V = ln.vdd
    nd = len(drivers)
    ups = [_pull_up(ln.src[d]) for d in drivers]

    def window(k):
        a, b = starts[k] * 1e-9, (starts[k] + T) * 1e-9
        return [r for r in rows if a <= r[0] <= b]

    res = {"line": kind, "corner": _triple(ENERGY_CORNER), "cycle_ns": T, "cells": N}
    for k, what in ((1, "access1"), (2, "access0")):
        win = window(k)
        e_vdd = _integrate(win, lambda r: -V * r[3])
        # a CMOS driver's supply gives the charge its pull-up pushes into the input: V x that charge
        e_in = V * _integrate(win, lambda r: sum(max(0.0, -r[4 + nd + j]) for j in range(nd)
                                                 if any(a <= r[0] < b for a, b in ups[j])))
        ys = [r[2] for r in win]
        res[what] = {"vdd_fJ": e_vdd * 1e15, "inputs_fJ": e_in * 1e15, "total_fJ": (e_vdd + e_in) * 1e15,
                     "y_max": max(ys), "line_min": min(r[1] for r in win)}
    # the outputs must say what was read: a discharge (Y high) for access1, none for access0
    res["reads_correctly"] = res["access1"]["y_max"] > 0.8 * V and res["access0"]["y_max"] < 0.2 * V
    if kind == "ml":
        res["match"], res["miss"] = res.pop("access1"), res.pop("access0")
        res["reads_correctly"] = res["match"]["y_max"] < 0.2 * V and res["miss"]["y_max"] > 0.8 * V
    return res


# --------------------------------------------------------------------------- functional check
def _access_plan(kind: str, ln: Line) -> list:
    """Sources for a sequence of accesses on line `ln`; returns the sample times (ns) of Y,
    one per access, at the end of each evaluation.  rbl / ml also rewrite cell 0 on the way
    (WE high between accesses, REQ low) so that a write and a read-back of both values are seen."""
    T = T_CYCLE
    t0 = 20.0
    if kind == "rom":
        order = [0, 1, 2, 3, 0, 5]                  # cells to read
    elif kind == "rbl":
        order = [0, 1, 2, 0, 4, 0]
    else:
        order = ["match", 0, 5, "match", 0, "match"]   # search the stored word, or miss on bit k
    data = list(ln.contents)
    starts = [t0 + k * T for k in range(len(order))]
    req = [(0, 0)]
    for st in starts:
        req += [(st + 10, 1), (st + 25, 0)]
    ln.src["req"] = req
    if kind in ("rbl", "ml"):
        # write the contents, then rewrite cell 0 with its complement after access 2 and back after 4
        we = [(0, 0), (1, 1), (6, 0)]
        d0 = [(0, data[0])]
        for k, val in ((2, 1 - data[0]), (4, data[0])):
            at = starts[k] + T - 8          # in the precharge phase after access k
            d0 += [(at - 1, val)]
            we += [(at, 1), (at + 4, 0)]
        ln.src["we"] = we
        ln.src["d0"] = d0
        for i in range(1, N):
            ln.src[f"d{i}"] = [(0, data[i])]
    if kind in ("rbl", "rom"):
        wl = "rwl" if kind == "rbl" else "wl"
        for i in range(N):
            ev = [(0, 0)]
            for k, st in enumerate(starts):
                if order[k] == i:
                    ev += [(st + 5, 1), (st + 23, 0)]
            ln.src[f"{wl}{i}"] = ev
    else:
        cur = list(data)
        sl = {i: [(0, 0)] for i in range(N)}
        slb = {i: [(0, 0)] for i in range(N)}
        for k, st in enumerate(starts):
            if k in (3, 5):                  # after the rewrites of cell 0
                cur[0] = 1 - data[0] if k == 3 else data[0]
            key = list(cur)
            if order[k] != "match":
                key[order[k]] = 1 - key[order[k]]
            for i in range(N):
                (sl if key[i] else slb)[i].extend([(st + 5, 1), (st + 23, 0)])
        for i in range(N):
            ln.src[f"sl{i}"], ln.src[f"slb{i}"] = sl[i], slb[i]
    return [st + 20 for st in starts]


def verilog_line(ln: Line, samples: list, models: dict | None = None) -> str:
    """The line as a Verilog netlist of the cells' models (views/rukeep.v text, or `models`
    {cell: module text} instead), driven by the same events as the SPICE deck, printing Y at
    each sample time."""
    from .. import verilog
    names = ln.used_cells()
    models = models or {}
    L = ["`timescale 1ns / 1ps"] + [models.get(n) or verilog.cell_model(n) for n in names]
    L += ["module line_tb;"]
    insts, nets = [], set()
    for inst in ln.instances():
        t = inst.split()
        if t[0][0] != "X":
            continue
        cell = t[-1]
        pins = [p for p, _ in verilog.cell_pins(cell)]
        conn = [f".{p}({n})" for p, n in zip(pins, t[1:-1]) if p not in ("VDD", "VSS")]
        nets.update(n for p, n in zip(pins, t[1:-1]) if p not in ("VDD", "VSS"))
        insts.append(f"    {cell} {t[0]} ({', '.join(conn)});")
    L += [f"    reg {n} = 1'b{ev[0][1]};" for n, ev in sorted(ln.src.items())]
    L += [f"    wire {n};" for n in sorted(nets - set(ln.src))]
    L += insts
    for n, ev in sorted(ln.src.items()):
        steps = " ".join(f"#{t - prev:.6g} {n} = 1'b{v};"
                         for (prev, _), (t, v) in zip(ev, ev[1:]))
        if steps:
            L.append(f"    initial begin {steps} end")
    prints = []
    last = 0.0
    for t in samples:
        prints.append(f"#{t - last:.6g} $display(\"S %0t %b\", $time, y);")
        last = t
    L += ["    initial begin " + " ".join(prints) + " $finish; end", "endmodule", ""]
    return "\n".join(L)


def _func_line(kind: str, nl: dict, corner: str) -> tuple:
    ln = Line(kind, nl, corner, True, [1, 0] + [(i // 2) % 2 for i in range(2, N)])
    return ln, _access_plan(kind, ln)


def icarus_samples(kind: str, corner: str, work: Path, models: dict | None = None) -> str:
    """Y of the line of Verilog models at the sample times of `functional` ('0', '1', 'x', 'z')."""
    ln, samples = _func_line(kind, {c: Path(c) for c in CELLS}, corner)
    work.mkdir(parents=True, exist_ok=True)
    (work / "line_tb.v").write_text(verilog_line(ln, samples, models))
    p = jobs.run(["iverilog", "-g2012", "-o", str(work / "line_tb.vvp"), str(work / "line_tb.v")],
                       capture_output=True, text=True)
    if p.returncode:
        raise MemError(f"functional {kind} {corner}: iverilog failed: {p.stderr.strip()[-300:]}")
    p = jobs.run(["vvp", "-n", str(work / "line_tb.vvp")], capture_output=True, text=True, timeout=120)
    out = [line.split()[2] for line in p.stdout.splitlines() if line.startswith("S ")]
    if len(out) != len(samples):
        raise MemError(f"functional {kind} {corner}: Icarus printed {len(out)} samples, not {len(samples)}")
    return "".join(out)


def agree(spice: str, model: str) -> bool:
    """Every sample a clean 0/1, equal in both, and both values seen."""
    return spice == model and set(model) == {"0", "1"}


def functional(kind: str, nl: dict, corner: str, work: Path = WORK) -> dict:
    """A line of extracted cells in ngspice against the same line of Verilog models in Icarus, on
    the same events: Y sampled at the end of every evaluation, digitised (>= 0.8 VDD: 1,
    <= 0.2 VDD: 0, else X)."""
    ln, samples = _func_line(kind, nl, corner)
    ln.extra.append(OP_HELP)
    V = ln.vdd
    an = [f"tran 0.5n {samples[-1] + 10:g}n uic"]
    an += [f"meas tran y{k} find v(y) at={t:g}n" for k, t in enumerate(samples)] + _echo([f"y{k}" for k in range(len(samples))])
    w = work / "func" / f"{kind}_{corner}"
    r = run_ngspice(ln.deck(f"functional {kind} {corner}", an), w, f"functional {kind} {corner}")
    read = ""
    for k in range(len(samples)):
        v = r.get(f"y{k}")
        read += "X" if not isinstance(v, float) else "1" if v >= 0.8 * V else "0" if v <= 0.2 * V else "X"
    model = icarus_samples(kind, corner, w / "icarus")
    return {"line": kind, "corner": corner, "spice": read, "model": model, "agree": agree(read, model)}


# --------------------------------------------------------------------------- leakage
def _state_nodesets(ln: Line, work: Path, label: str) -> dict:
    """Write the line's contents by a transient and return the voltage of every net at its end
    (extracted sub-nodes such as `X.P0.nSD`, a resistor away from their net, are left out)."""
    nets = {c: [n for n in _nets_of(ln.nl[c].read_text(), c) if "." not in n] for c in ln.used_cells()}
    probes = []
    for line in ln.instances():
        t = line.split()
        if t[0][0] != "X":
            continue
        probes += [f"{t[0]}.{n}".lower() for n in nets[t[-1]]]
        probes += [n.lower() for n in t[1:-1] if n not in ("VDD", "VSS", "0")]
    probes = sorted(set(probes))
    an = ["tran 0.5n 30n uic"] + [f"meas tran p{k} find v({n}) at=29.9n" for k, n in enumerate(probes)]
    an += _echo([f"p{k}" for k in range(len(probes))])
    r = run_ngspice(ln.deck(label + " (write)", an), work, label + " (write)")
    ns = {}
    for k, n in enumerate(probes):
        if not isinstance(r.get(f"p{k}"), float):
            raise MemError(f"{label}: no value for {n} after the write ({work})")
        ns[n] = r[f"p{k}"]
    return ns


def line_leakage(kind: str, nl: dict, corner: str, data: int, work: Path = WORK) -> dict:
    """Standby power of a line of N cells storing `data` everywhere (ROM: alternating 1/0)."""
    contents = [data] * N if kind != "rom" else [i % 2 for i in range(N)]
    ln = Line(kind, nl, corner, True, contents)
    ln.src["req"] = [(0, 0)]
    if kind == "rbl":
        ln.write_phase(contents)
        for i in range(N):
            ln.src[f"rwl{i}"] = [(0, 0)]
    elif kind == "rom":
        for i in range(N):
            ln.src[f"wl{i}"] = [(0, 0)]
    else:
        ln.write_phase(contents)
        for i in range(N):
            ln.src[f"sl{i}"] = [(0, 0)]
            ln.src[f"slb{i}"] = [(0, 0)]
    label = f"leakage {kind} {corner} data {data}"
    w = work / "leak" / f"{kind}_{corner}_{data}"
    ln.extra.append(OP_HELP)
    ns = _state_nodesets(ln, w / "write", label)
    # standby: the write sources fall to their final levels (D stays; WE, REQ, word and search lines 0)
    srcs = {n: ev[-1][1] for n, ev in ln.src.items()}
    ln.src = {n: [(0, v)] for n, v in srcs.items()}
    terms = [f"{ln.vdd:g}*i(VVDD)"] + [f"{ln.vdd:g}*i(V_{n})" for n, v in sorted(srcs.items()) if v]
    # Floating nodes (VG and the stacks' inner nodes with the footer off) can stop the DC solve:
    # a 1e15 ohm shunt on every node (and more solver steps) makes it converge; the power those
    # shunts take, the sum of v^2 / R over the operating point, is taken off again.  (The shunts
    # also pull floating nodes a little; against 1e14 ohm the result moved by a quarter, so the
    # 1e15 figure is within a few per cent of no shunt at all.)
    an = ["op", f"let p = -({' + '.join(terms)})", "let line = v(line)", "set filetype=ascii", "write op.raw"]
    if kind == "rbl":
        an += [f"let q{i} = v(q{i})" for i in range(N)]
    names = ["p", "line"] + [f"q{i}" for i in range(N) if kind == "rbl"]
    r = _need(run_ngspice(ln.deck(label, an + _echo(names), ns), w / "op", label), names, label, w / "op")
    try:
        shunt = spice.shunt_power(w / "op" / "op.raw")
    except spice.SpiceError as e:
        raise MemError(f"{label}: {e}") from None
    p = r["p"] - shunt
    bad = [n for n in ("line", *(f"q{i}" for i in range(N) if kind == "rbl"))
           if abs(r[n] - (ln.vdd if n == "line" else ln.vdd * contents[int(n[1:])])) > 0.1 * ln.vdd]
    if bad:
        raise MemError(f"{label}: the operating point is not the written standby state ({', '.join(bad)}; {w})")
    return {"line": kind, "corner": corner, "data": data, "line_W": p, "per_bit_W": p / N, "shunt_W": shunt}


def lbit_leakage(nl: dict, corner: str, work: Path = WORK) -> dict:
    """rk_lbit alone, WE low, over (D, stored) in {0,1}^2: one instance per state."""
    c = corner_of(corner)
    V = c.vdd
    states = [(d, q) for d in (0, 1) for q in (0, 1)]
    inner = _nets_of(nl["rk_lbit"].read_text(), "rk_lbit")
    head = [spice.header(f"rk_lbit leakage {corner}", c, options=None).rstrip("\n"),
            f".include {nl['rk_lbit']}", "VVSS VSS 0 0"]
    wr, st = list(head), list(head)
    for k, (d, q) in enumerate(states):
        for L in (wr, st):
            L += [f"VDD{k} vdd{k} 0 {V:g}", f"X{k} d{k} we{k} q{k} vdd{k} VSS rk_lbit"]
        wr += [f"VD{k} d{k} 0 {_pwl([(0, q), (8, d)], V)}", f"VW{k} we{k} 0 {_pwl([(0, 0), (1, 1), (5, 0)], V)}"]
        st += [f"VD{k} d{k} 0 {d * V:g}", f"VW{k} we{k} 0 0"]
    probes = [(k, n) for k in range(len(states)) for n in [f"q{k}"] + [f"x{k}.{m}".lower() for m in inner]]
    an = ["tran 0.05n 15n"] + [f"meas tran p{j} find v({n}) at=14.9n" for j, (k, n) in enumerate(probes)]
    an += _echo([f"p{j}" for j in range(len(probes))])
    w = work / "leak" / f"lbit_{corner}"
    r = run_ngspice("\n".join(wr + [".control"] + an + ["quit", ".endc", ".end", ""]), w / "write",
                    f"rk_lbit leakage {corner} (write)")
    ns = [f"v({n})={r[f'p{j}']:.6g}" for j, (k, n) in enumerate(probes) if isinstance(r.get(f"p{j}"), float)]
    if len(ns) != len(probes):
        raise MemError(f"rk_lbit leakage {corner}: write probes missing ({w})")
    for k, (d, q) in enumerate(states):
        vq = r[f"p{probes.index((k, f'q{k}'))}"]
        if abs(vq - q * V) > 0.1 * V:
            raise MemError(f"rk_lbit leakage {corner}: state D={d} Q={q}: Q is {vq:.3f} V after the write")
    st += [".nodeset " + " ".join(ns[i:i + 8]) for i in range(0, len(ns), 8)]
    an = ["op"]
    for k, (d, q) in enumerate(states):
        an.append(f"let p{k} = -({V:g}*i(VDD{k})" + (f" + {V:g}*i(VD{k})" if d else "") + ")")
    r = run_ngspice("\n".join(st + [".control"] + an + _echo([f"p{k}" for k in range(4)])
                              + ["quit", ".endc", ".end", ""]), w / "op", f"rk_lbit leakage {corner}")
    vals = [r.get(f"p{k}") for k in range(4)]
    if not all(isinstance(v, float) for v in vals):
        raise MemError(f"rk_lbit leakage {corner}: no result ({w})")
    return {"corner": corner, "states": [{"D": d, "Q": q, "W": v} for (d, q), v in zip(states, vals)],
            "mean_W": sum(vals) / 4, "worst_W": max(vals)}


# --------------------------------------------------------------------------- keeper margins
def _dc_current(nl: dict, corner: str, body: list, cells: list, sweep: str, out_vec: str,
                work: Path, label: str) -> list:
    """Rows (sweep value, out_vec) of a DC sweep at `corner`."""
    c = corner_of(corner)
    L = [spice.header(label, c, options=None).rstrip("\n")]
    L += [f".include {nl[n]}" for n in cells] + [f"VVDD VDD 0 {c.vdd:g}", "VVSS VSS 0 0"] + body
    an = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", sweep, f"wrdata out.txt {out_vec}"]
    run_ngspice("\n".join(L + [".control"] + an + ["quit", ".endc", ".end", ""]), work, label)
    return _rows(work / "out.txt", 2)


def keeper_margins(nl: dict, work: Path = WORK) -> dict:
    res = {"hold": {}, "contention": {}}
    vh = (1 - HOLD_LIMIT) * corner_of(HOLD_CORNER).vdd
    # keeper current into the line at 0.9 VDD, output stage low (its input is the line)
    kc = _dc_current(nl, HOLD_CORNER, ["XK y line VDD VSS rk_keep", "XB line y VDD VSS rk_bout",
                                        f"VL line 0 {vh:g}"], ["rk_keep", "rk_bout"],
                     f"dc VL {vh:g} {vh:g} 0.1", "i(VL)", work / "keeper" / "hold_keeper", "keeper at hold")
    # ngspice: i(VL) is the current into VL's + node (the line): > 0 when the line is pushed up
    i_keep = kc[0][1]
    for kind in LINES:
        # the hold state of bench `hold`: word lines low, stored 1, footer on, precharge off
        if kind == "rbl":
            body, cells = [f"XC{i} 0 VDD line vg VDD VSS rk_rdport" for i in range(N)], ["rk_rdport"]
        elif kind == "rom":
            body, cells = [f"XC{i} 0 line vg VDD VSS rk_rom1" for i in range(N)], ["rk_rom1"]
        else:
            # every cell matches: stored 1 (pinned here by D high with WE high; the latch's own
            # leakage does not flow into the line), searching 1
            body, cells = [f"XC{i} VDD VDD VDD 0 line vg VDD VSS rk_cam" for i in range(N)], ["rk_cam"]
        body += ["XP VDD line VDD VSS rk_prech", "XF VDD vg VDD VSS rk_foot", "XB line y VDD VSS rk_bout",
                 f"VL line 0 {vh:g}"]
        rows = _dc_current(nl, HOLD_CORNER, body, cells + ["rk_prech", "rk_foot", "rk_bout"],
                           f"dc VL {vh:g} {vh:g} 0.1", "i(VL)", work / "keeper" / f"hold_{kind}",
                           f"line leakage {kind}")
        i_leak = -rows[0][1]                    # current the line sinks at 0.9 VDD
        res["hold"][kind] = {"v_line": vh, "i_keeper_A": i_keep, "i_leak_A": i_leak,
                             "margin": i_keep / i_leak if i_leak > 0 else None}
    for cname in CONTENTION_CORNERS:
        Vc = corner_of(cname).vdd
        # the output stage's switching point: sweep its input
        rows = _dc_current(nl, cname, ["XB bl y VDD VSS rk_bout", "VB bl 0 0"], ["rk_bout"],
                           f"dc VB 0 {Vc:g} 0.005", "v(y)", work / "keeper" / f"trip_{cname}", "trip point")
        trip = next(r[0] for r in rows if r[1] <= Vc / 2)
        # keeper (Y pinned low: fully on, the start of an evaluation) against one selected pull-down
        kc = _dc_current(nl, cname, ["XK 0 line VDD VSS rk_keep", "VL line 0 0"], ["rk_keep"],
                         f"dc VL {trip:.4g} {Vc:g} 0.01", "i(VL)", work / "keeper" / f"keep_{cname}", "keeper")
        res["contention"][cname] = {"corner": _triple(cname), "trip_V": trip, "lines": {}}
        for kind in LINES:
            if kind == "rbl":
                body, cells = ["XC0 VDD VDD line vg VDD VSS rk_rdport"], ["rk_rdport"]
            elif kind == "rom":
                body, cells = ["XC0 VDD line vg VDD VSS rk_rom1"], ["rk_rom1"]
            else:   # one mismatching cell: stored 0 (D low, WE high), searching 1
                body, cells = ["XC0 0 VDD VDD 0 line vg VDD VSS rk_cam"], ["rk_cam"]
            body += ["XF VDD vg VDD VSS rk_foot", "VL line 0 0"]
            pd = _dc_current(nl, cname, body, cells + ["rk_foot"], f"dc VL {trip:.4g} {Vc:g} 0.01", "i(VL)",
                             work / "keeper" / f"pd_{kind}_{cname}", f"pull-down {kind}")
            # (at the very top the keeper's current goes to 0 and the ratio to infinity)
            ratios = [(-p[1] / k[1], p[0]) for p, k in zip(pd, kc) if k[1] > 1e-9]
            if not ratios:
                raise MemError(f"contention {kind} {cname}: the keeper does not pull up over the sweep")
            worst = min(ratios)
            res["contention"][cname]["lines"][kind] = {"min_ratio": worst[0], "at_V": worst[1],
                                                        "i_pd_at_vdd_A": -pd[-1][1], "i_keep_at_vdd_A": kc[-1][1]}
    return res


# --------------------------------------------------------------------------- arrays, abutted
ARRAYS = {"rf8x8": "8 words x 8 bits of rk_lbit + rk_rdport, one word a row; the line cells of each bit "
                   "(rk_prech, rk_foot, rk_keep, rk_bout, fill) in a row below, under their column",
          "rom16x8": "16 words x 8 bits of rk_rom1 / rk_rom0, one word a row; line cells in two rows below",
          "cam4x8": "4 entries x 8 bits of rk_cam, one entry (and its match line) a row, its line cells at the row end"}
ROM_WORD = lambda w: (w * 37 + 11) & 0xFF       # the code drawn in rom16x8


def array_layouts(path: Path = WORK / "arrays.gds") -> tuple:
    """The three arrays as the router sees them: cells abutted in rows of alternating
    orientation (R0 / MX) sharing rails, a tap at both row ends and at most R.TAP_PITCH apart.
    Bitlines, word lines, search and match lines are left to the router (Metal2 and up).
    Returns (gds, [top cell names])."""
    import klayout.db as kdb
    from .. import draw
    from .. import row as R
    from ..row import nm
    ly = draw.new_layout()
    c = {n: library.draw_into(ly, n) for n in CELLS + ["rk_tap", "rk_fill_1"]}
    H = nm(R.ROW_H)

    def place(top, rows):
        """rows: lists of cells; taps added at the ends and wherever the run would pass the pitch."""
        for r, seq in enumerate(rows):
            placed, run = [c["rk_tap"]], 0
            for cell in seq:
                w = draw.cell_width(cell)
                if run + w > nm(R.TAP_PITCH) - 2 * draw.cell_width(c["rk_tap"]):
                    placed.append(c["rk_tap"])
                    run = 0
                placed.append(cell)
                run += w
            placed.append(c["rk_tap"])
            draw.place_row(top, placed, r * H, r % 2 == 1, False)

    line = [c[n] for n in LINE_CELLS]
    tops = []
    # register file: a bit is lbit + rdport; the line cells of a column padded to the bit's width
    top = ly.create_cell("rk_arr_rf8x8")
    bit = [c["rk_lbit"], c["rk_rdport"]]
    pad = (sum(draw.cell_width(x) for x in bit) - sum(draw.cell_width(x) for x in line)) // draw.cell_width(c["rk_fill_1"])
    if pad < 0:
        raise MemError("rf8x8: the line cells are wider than a bit column")
    place(top, [bit * 8 for _ in range(8)] + [(line + [c["rk_fill_1"]] * pad) * 8])
    tops.append(top.name)
    top = ly.create_cell("rk_arr_rom16x8")
    words = [[c[f"rk_rom{(ROM_WORD(w) >> b) & 1}"] for b in range(8)] for w in range(16)]
    place(top, words + [line * 4, line * 4])
    tops.append(top.name)
    top = ly.create_cell("rk_arr_cam4x8")
    place(top, [[c["rk_cam"]] * 8 + line for _ in range(4)])
    tops.append(top.name)
    # one top for one DRC run: the arrays stacked 10 um apart
    alltop = ly.create_cell("rk_arr_all")
    y = 0
    for t in tops:
        cell = ly.cell(t)
        alltop.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(0, y))))
        y += cell.bbox().height() + nm(10.0)
    library.write_gds(ly, path)
    return path, alltop.name, tops


def array_drc(work: Path = WORK) -> dict:
    """Kit DRC (full deck) of the three arrays, in one run."""
    from .. import drc
    gds, top, arrays = array_layouts(work / "arrays.gds")
    d = drc.run(gds, top, work / "arrays" / "drc", flat=True)
    return {"top": top, "arrays": arrays, "errors": d.errors, "summary": d.summary()}


# --------------------------------------------------------------------------- the whole set
def run_all(source: str = "pex", quick: bool = False, jobs: int | None = None) -> dict:
    t0 = time.time()
    nl = netlists(source)
    jobs = jobs or cores()
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for kind in LINES:
            for keeper in (True, False):
                tasks[("hold", kind, keeper)] = ex.submit(hold, kind, nl, keeper)
        if not quick:
            for kind in LINES:
                tasks[("energy", kind)] = ex.submit(energy, kind, nl)
                for corner in FUNC_CORNERS:
                    tasks[("func", kind, corner)] = ex.submit(functional, kind, nl, corner)
                for corner in LEAK_CORNERS:
                    for data in ((0, 1) if kind != "rom" else (0,)):
                        tasks[("leak", kind, corner, data)] = ex.submit(line_leakage, kind, nl, corner, data)
            for corner in LEAK_CORNERS:
                tasks[("lbit", corner)] = ex.submit(lbit_leakage, nl, corner)
                tasks[("dlhq", corner)] = ex.submit(_kit_latch, corner)
            tasks[("keeper",)] = ex.submit(keeper_margins, nl)
            tasks[("arrays",)] = ex.submit(array_drc)
        res = {"source": source, "cells_per_line": N, "hold": [], "functional": [], "energy": {}, "leakage": {},
               "lbit_leakage": {}, "dlhq_1": {}, "errors": []}
        for key, f in tasks.items():
            try:
                r = f.result()
            except Exception as e:
                res["errors"].append(f"{' '.join(map(str, key))}: {e}")
                continue
            if key[0] == "hold":
                res["hold"].append(r)
            elif key[0] == "energy":
                res["energy"][key[1]] = r
            elif key[0] == "func":
                res["functional"].append(r)
            elif key[0] == "leak":
                res["leakage"].setdefault(key[1], {}).setdefault(key[2], []).append(r)
            elif key[0] == "lbit":
                res["lbit_leakage"][key[1]] = r
            elif key[0] == "dlhq":
                res["dlhq_1"][key[1]] = r
                if "error" in r:        # a comparison figure, not a check of ours
                    res.setdefault("notes", []).append(f"sg13g2_dlhq_1 {key[1]}: {r['error']}")
            elif key[0] == "arrays":
                res["arrays"] = r
            else:
                res["keeper"] = r
    res["area"] = areas()
    res["seconds"] = round(time.time() - t0, 1)
    return res


def _kit_latch(corner: str) -> dict:
    try:
        from ..characterise import kit_latch_leakage
        r = kit_latch_leakage(corner, WORK / "dlhq_1")
    except Exception as e:
        return {"error": f"not measured ({type(e).__name__}: {e})"}
    vals = [s["power"] for s in r["states"]]
    return {"corner": r["corner"], "vdd": r["vdd"], "temp": r["temp"], "mean_W": sum(vals) / len(vals),
            "worst_W": max(vals)}


def areas() -> dict:
    """Cell sizes (um) from the drawn layouts."""
    from ..draw import cell_width, new_layout
    from .. import row as R
    ly = new_layout()
    return {c: {"w": cell_width(library.draw_into(ly, c)) / 1000, "h": R.ROW_H} for c in CELLS}


def checks(res: dict) -> list:
    """What the build asks of the benches: every keeper line holds, every keeper-less one fails."""
    errs = list(res.get("errors", []))
    seen = {(h["line"], h["keeper"]): h for h in res["hold"]}
    for kind in LINES:
        for keeper in (True, False):
            h = seen.get((kind, keeper))
            if h is None:
                errs.append(f"hold {kind} keeper={keeper}: did not run")
            elif keeper and not held(h):
                errs.append(f"hold {kind}: the line drooped {h['droop'] * 100:.2f} % of VDD in {h['seconds'] * 1e3:g} ms "
                            f"(at most {HOLD_LIMIT * 100:g} %)")
            elif not keeper and held(h):
                errs.append(f"hold {kind} without keeper: held ({h['droop'] * 100:.2f} % of VDD, at most "
                            f"{HOLD_LIMIT * 100:g} %): the bench cannot fail")
    ad = res.get("arrays")
    if ad is not None and ad["errors"]:
        errs.append(f"arrays: {ad['summary']}")
    for f in res.get("functional", []):
        if not f["agree"]:
            errs.append(f"functional {f['line']} {f['corner']}: ngspice read {f['spice']}, the Verilog models {f['model']}")
    for kind, e in res.get("energy", {}).items():
        if not e["reads_correctly"]:
            errs.append(f"energy {kind}: the output stage did not read the expected values")
    return errs


# --------------------------------------------------------------------------- the report
REPORT = library.ROOT / "reports" / "memory.md"


def _spelt(name: str) -> str:
    c = corner_of(name)
    return f"{c.model}, {c.vdd:g} V, {c.temp:g} C"


def _e(x: float, unit: str, scale: float) -> str:
    return f"{x * scale:.3g} {unit}"


def _cells_section(res: dict) -> list:
    """Title, provenance and the cells with their design choices."""
    L = []
    a = res["area"]
    L += ["# rukeep memory-side cells", "",
         "Written by `python -m rukeep.build` (library step `rukeep.benches.memory.step`) from its own run "
         "(build/memory/results.json); every figure below is measured by ngspice "
         f"({'extracted netlists (rukeep.pex, klayout-pex 2.5D RC), cells only: no routing parasitics' if res['source'] == 'pex' else 'schematic netlists'}) "
         f"on a line of {res['cells_per_line']} cells, except areas (drawn layouts) and the kit latch (its own netlist and models).",
         "",
         "## Cells and design choices",
         "",
         "Energy rules of Low Energy Asynchronous Architectures, Sec. 3: an NMOS Req footer gates evaluation, a keeper "
         "sits on the precharged node, the latest-arriving signal is next to the precharged node, dual-rail only where "
         "completion must be detected. The same text is on each cell's schematic.",
         "",
         "| cell | W x H (um) | what | next to the precharged node | footer | keeper | rails |",
         "|---|---|---|---|---|---|---|"]
    rows = [
        ("rk_lbit", "latch bit cell: Q follows D while WE = 1, holds while WE = 0 (12 T, static, WE inverter inside)",
         "none (static); WE is next to the storage node in both clocked inverters: it is the latest signal of a write", "-", "- (static feedback)", "single"),
        ("rk_rdport", "read port: RBL pulled to VG while RWL & Q", "RWL: the word line changes every access, Q only at a write; "
         "unselected cells keep their inner node off RBL, so precharge charges 16 drains, not 16 stacks", "rk_foot on VG", "rk_keep", "single: a bit read is bundled with REQ"),
        ("rk_rom1 / rk_rom0", "ROM bit 1 / 0, one NMOS on WL, same footprint; rom0's drain is on VG", "WL (the only per-cell signal)", "rk_foot on VG", "rk_keep", "single"),
        ("rk_cam", "CAM bit: latch written like rk_lbit + compare, ML pulled to VG on (SL and not Q) or (SLB and Q)", "SL / SLB: search data arrive last, the stored bit is static",
         "rk_foot on VG", "rk_keep", "search data dual-rail (both 0 = null, nothing discharges during precharge); ML single-rail: a match is the absence of a discharge, bundled with REQ"),
        ("rk_prech", "precharge PMOS, REQ low", "-", "-", "-", "-"),
        ("rk_foot", "NMOS Req footer, one per line at the foot of every cell's stack", "REQ arrives last of all but is shared: one device per line instead of one per cell; "
         "the cells' own latest signal shields VG from the line", "itself", "-", "-"),
        ("rk_keep", "keeper: two PMOS in series (L = 0.9 um), gate = output stage", "-", "-", "itself", "-"),
        ("rk_bout", "output stage: Y = !line", "-", "-", "drives rk_keep", "-"),
    ]
    for n, what, near, foot, keep, rails in rows:
        cs = n.split(" / ")
        size = f"{a[cs[0]]['w']:.2f} x {a[cs[0]]['h']:.2f}"
        L.append(f"| {n} | {size} | {what} | {near} | {foot} | {keep} | {rails} |")
    return L


def _area_section(res: dict) -> list:
    """Area per bit, beside the kit latch."""
    from ..report import kit_sizes
    a = res["area"]
    A = lambda *cs: sum(a[c]["w"] * a[c]["h"] for c in cs)
    line_area = A(*LINE_CELLS)
    kit = kit_sizes().get("sg13g2_dlhq_1", (0.0, 0.0))
    kit_area = kit[0] * kit[1]
    L = []
    L += ["", "## Area per bit", "",
          f"Line cells (rk_prech + rk_foot + rk_keep + rk_bout): {line_area:.2f} um2 per line, shared by the "
          f"{res['cells_per_line']} bits of the line here (the arrays below: see rk_arr_*).",
          "",
          "| bit | cells | um2 per bit | with line cells / 16 | sg13g2_dlhq_1 (1.2 V, kit LEF) |",
          "|---|---|---|---|---|"]
    nb = res["cells_per_line"]
    for what, cs in (("register-file bit", ("rk_lbit", "rk_rdport")), ("latch alone", ("rk_lbit",)),
                     ("ROM bit", ("rk_rom1",)), ("CAM bit", ("rk_cam",))):
        L.append(f"| {what} | {' + '.join(cs)} | {A(*cs):.2f} | {A(*cs) + line_area / nb:.2f} | {kit_area:.2f} |")
    return L


def _hold_section(res: dict) -> list:
    """The long-hold check at the leaky corner."""
    hc = corner_of(HOLD_CORNER)
    L = []
    L += ["", "## Long hold (the CI check)", "",
          f"Evaluate phase (REQ high, footer on) with no pull-down path, {hc.model}, {hc.temp:g} C, "
          f"{hc.vdd:g} V, for {HOLD_S * 1e3:g} ms; the line must stay within {HOLD_LIMIT * 100:g} % of VDD. "
          "rbl: 16 read ports, all word lines low, every latch storing 1 (one off device per stack); rom: 16 rk_rom1, "
          "all word lines low; ml: 16 CAM cells storing 1, searched for 1 (both compare branches of every cell have one "
          "off device). The copy without rk_keep must fail.",
          "",
          "| line | keeper | level before | lowest in 1 ms | droop | result |", "|---|---|---|---|---|---|"]
    for h in sorted(res["hold"], key=lambda h: (h["line"], not h["keeper"])):
        ok = "holds" if held(h) else "fails"
        L.append(f"| {LINES[h['line']][0]} | {'yes' if h['keeper'] else 'removed'} | {h['vpre']:.3f} V | {h['vmin']:.3f} V | "
                 f"{h['droop'] * 100:.2f} % | {ok} |")
    return L


def _functional_section(res: dict) -> list:
    """Extracted lines against the Verilog models."""
    L = []
    fn = res.get("functional")
    if fn:
        L += ["", "## Extracted lines against the Verilog models", "",
              "Each line (16 extracted cells and its line cells) in ngspice and the same line of the cells' Verilog "
              "models (views/rukeep.v) in Icarus, on the same events: six accesses of 40 ns (rbl: reads of cells 0, 1, 2, "
              "0, 4, 0 with cell 0 rewritten to its complement after access 2 and back after access 4; rom: cells 0, 1, "
              "2, 3, 0, 5; ml: searches for the stored word or with one bit flipped, cell 0 rewritten likewise). Y at "
              "the end of each evaluation, digitised at 20 % / 80 % of VDD.", "",
              "| line | corner | ngspice | Verilog | result |", "|---|---|---|---|---|"]
        for f in sorted(fn, key=lambda f: (f["line"], f["corner"])):
            L.append(f"| {LINES[f['line']][0]} | {f['corner']} ({_spelt(f['corner'])}) | {f['spice']} | "
                     f"{f['model']} | {'agree' if f['agree'] else 'DIFFER'} |")
    return L


def _keeper_section(res: dict) -> list:
    """Keeper sizing: hold and contention margins."""
    hc = corner_of(HOLD_CORNER)
    L = []
    k = res.get("keeper")
    if k:
        L += ["", "## Keeper sizing", "",
              f"Hold margin: keeper current with the line at {(1 - HOLD_LIMIT) * 100:g} % of VDD (output stage low) over the "
              f"leakage the 16-cell line draws at that level (precharge off, footer on), {hc.model} "
              f"{hc.temp:g} C {hc.vdd:g} V. Contention margin: current of one selected pull-down "
              "(cell + footer) over the keeper's (its gate held low, as at the start of an evaluation), minimum over "
              "the line from VDD down to the output stage's switching point; above 1 the evaluation wins.",
              "",
              "| line | keeper at 0.9 VDD | line leakage at 0.9 VDD | hold margin | " +
              " | ".join(f"contention margin {c} ({v['corner'][0]}, {v['corner'][1]:g} V, {v['corner'][2]:g} C; trip {v['trip_V']:.2f} V)"
                         for c, v in k["contention"].items()) + " |",
              "|---|---|---|---|" + "---|" * len(k["contention"])]
        for kind in LINES:
            h = k["hold"][kind]
            L.append(f"| {LINES[kind][0]} | {_e(h['i_keeper_A'], 'uA', 1e6)} | {_e(h['i_leak_A'], 'nA', 1e9)} | "
                     f"{h['margin']:.0f} x | " + " | ".join(f"{v['lines'][kind]['min_ratio']:.2f} x at {v['lines'][kind]['at_V']:.2f} V"
                                                          for v in k["contention"].values()) + " |")
    return L


def _energy_section(res: dict) -> list:
    """Energy per access."""
    ec = corner_of(ENERGY_CORNER)
    L = []
    en = res.get("energy")
    if en:
        L += ["", "## Energy per access", "",
              f"{ec.model}, {ec.temp:g} C, {ec.vdd:g} V; one cycle of {T_CYCLE:g} ns "
              "(REQ low: precharge; word line / search data valid at 5 ns; REQ high at 10 ns: evaluate; word line / search "
              "data null at 23 ns, then REQ low at 25 ns, so that the precharge does not also charge the footer node through "
              "the selected cell; 0.5 ns ramps), one line of 16 cells with its line cells "
              f"and {LOAD_Y:g} fF on the output. VDD: energy from the cells' supply; inputs: V x the charge pushed into "
              "REQ and the word / search lines of this line (a CMOS driver draws that from its supply). A read is per "
              "bit (one bitline); a search is per entry of 16 bits (one match line and its 16 search-line pairs).",
              "",
              "| access | from VDD | inputs | total | output |", "|---|---|---|---|---|"]
        for kind, acc in (("rbl", ("access1", "read 1 (bitline discharges)")), ("rbl", ("access0", "read 0")),
                          ("rom", ("access1", "read 1")), ("rom", ("access0", "read 0")),
                          ("ml", ("match", "match")), ("ml", ("miss", "one-bit miss"))):
            if kind not in en:
                continue
            e = en[kind][acc[0]]
            L.append(f"| {LINES[kind][0]}: {acc[1]} | {e['vdd_fJ']:.1f} fJ | {e['inputs_fJ']:.1f} fJ | {e['total_fJ']:.1f} fJ | "
                     f"Y peaks at {e['y_max']:.2f} V |")
    return L


def _leakage_section(res: dict) -> list:
    """Standby leakage per bit."""
    L = []
    lk = res.get("leakage")
    if lk:
        L += ["", "## Standby leakage per bit", "",
              "Standby: REQ low (precharged, footer off), word and search lines low, WE low; DC operating point from the "
              "written state. Per bit = the line's total (its 16 cells and line cells, inputs included) / 16; rk_lbit "
              "alone over its four (D, Q) states with WE low. sg13g2_dlhq_1: the kit's netlist and 1.2 V models by "
              "the same method (rukeep.characterise.kit_latch_leakage), mean over its Liberty `when` states.",
              "",
              "| what | " + " | ".join(f"{c} ({_spelt(c)})" for c in LEAK_CORNERS) + " |",
              "|---|" + "---|" * len(LEAK_CORNERS)]
        for kind in LINES:
            cells = []
            for c in LEAK_CORNERS:
                rs = sorted(lk.get(kind, {}).get(c, []), key=lambda r: r["data"])
                cells.append(", ".join(f"{'data ' + str(r['data']) if kind != 'rom' else 'code 1010...'}: {r['per_bit_W'] * 1e12:.3g} pW" for r in rs))
            L.append(f"| {LINES[kind][0]}, per bit | " + " | ".join(cells) + " |")
        lb = res.get("lbit_leakage", {})
        if lb:
            L.append("| rk_lbit alone, mean (worst) | " + " | ".join(
                f"{lb[c]['mean_W'] * 1e12:.3g} pW ({lb[c]['worst_W'] * 1e12:.3g})" for c in LEAK_CORNERS if c in lb) + " |")
        dl = {c: v for c, v in res.get("dlhq_1", {}).items() if "error" not in v}
        if dl:
            L.append("| sg13g2_dlhq_1 at 1.2 V, mean (worst) | " + " | ".join(
                f"{dl[c]['mean_W'] * 1e12:.3g} pW ({dl[c]['worst_W'] * 1e12:.3g})" for c in LEAK_CORNERS if c in dl) + " |")
    return L


def _arrays_section(res: dict) -> list:
    """The abutted arrays, notes, errors and the benches' time."""
    L = []
    ad = res.get("arrays")
    if ad:
        drc_text = "clean" if ad["errors"] == 0 else ad["summary"]
        L += ["", "## Arrays, abutted", "",
              "Cells abut in rows of alternating orientation (R0 / MX) sharing rails, taps at the row ends and at most "
              "35 um apart; bit, word, search and match lines are the router's (Metal2 and up). Kit DRC, full deck, "
              f"on the three arrays together ({ad['top']}): {drc_text}.", "",
              "| array | arrangement |", "|---|---|"]
        for t in ad["arrays"]:
            L.append(f"| {t} | {ARRAYS[t.replace('rk_arr_', '')]} |")
    if res.get("notes"):
        L += ["", "## Notes", ""] + [f"- {e}" for e in res["notes"]]
    if res.get("errors"):
        L += ["", "## Errors", ""] + [f"- {e}" for e in res["errors"]]
    L += [""]      # no wall-clock time: the report regenerates byte for byte (reports/ci.md has the costs)
    return L


def report_text(res: dict) -> str:
    L = []
    for section in (_cells_section, _area_section, _hold_section, _functional_section, _keeper_section,
                    _energy_section, _leakage_section, _arrays_section):
        L += section(res)
    return "\n".join(L)


def write_report(res: dict, path: Path = REPORT):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(report_text(res))
    tmp.replace(path)


def step(results: dict) -> dict:
    """Library step of rukeep.build: run the benches, write build/memory/results.json and reports/memory.md."""
    if not set(CELLS) <= set(results["cells"]):
        return {"memory": "not run (a subset of cells was built)"}
    failed = [c for c in CELLS if results["cells"][c].get("errors")]
    if failed:
        return {"memory": "not run", "errors": [f"memory benches: cell(s) not signed off: {', '.join(failed)}"]}
    try:
        res = run_all()
    except MemError as e:
        return {"memory": "failed", "errors": [f"memory benches: {e}"]}
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    errs = checks(res)
    write_report(res)
    return {"memory": {"seconds": res["seconds"], "errors": len(errs)}, "errors": [f"memory: {e}" for e in errs]}


# starts as soon as the line cells are signed off
LIBRARY_STEP = (step, set(CELLS), 20)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--schematic", action="store_true", help="schematic netlists instead of extracted ones")
    ap.add_argument("--quick", action="store_true", help="hold benches only")
    a = ap.parse_args(argv)
    res = run_all("schematic" if a.schematic else "pex", a.quick)
    errs = checks(res)
    if a.schematic or a.quick:
        print(json.dumps(res, indent=1, sort_keys=True))
    else:
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True))
        write_report(res)
        print(f"wrote {WORK / 'results.json'} and {REPORT}")
    for e in errs:
        print("FAILED:", e)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
