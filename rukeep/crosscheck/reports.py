"""Re-measurement of published figures: one figure of each kind in reports/ppa.md,
reports/leakage.md, reports/memory.md and reports/adder.md, measured by the check's own
benches and compared with the report's text.

The benches share no code with the writers of those reports (rukeep/benches/char_report.py,
rukeep/characterise/, memory.py, adder.py, simulate.py): the decks, stimuli and measurements
are written here (netlists of lines and ripples in lines.py); corners, deck runs and run
folders come from sim.py, crossings and integrals from wave.py.  What the reports say of
their benches (corner, supply, slew, load, cycle, vectors, what is summed) is re-created
from their text; where the text leaves a detail open, the line says which it takes.

FIGURES lists every figure: where it is in its report (section, row, column), its kind
and so its tolerance (TOLERANCE), the bench that measures it and the conditions the
report must still state for the re-measurement to be the same measurement.

    measure(build, work, jobs) -> measured     every bench, once (CPU seconds per bench)
    check(fig, text, measured) -> [fault]      one figure: report text + measured value
    check_all(measured, reports) -> [fault]    every figure against the committed reports
    reports_section(measured) -> markdown      the section for reports/crosscheck.md

A comparison allows the figure's tolerance (of the measured value) plus half a unit of
the last digit the report prints (a value printed as 0.02 stands for 0.015 to 0.025):
numbers printed with more digits get no more than their tolerance.
"""
from __future__ import annotations

import json
import math
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cores
from . import lines as LN
from . import wave as W
from .measure import DEFAULT_BUILD
from .sim import PDK_ROOT, ROOT, SPEC, Corner, Runner, SimError, Tran, corners as spec_corners, header, num, \
    op_deck, read_print, tran_deck

REPORTS = ROOT / "reports"
WORK = ROOT / "build" / "crosscheck_reports"
VECTORS = ROOT / "tests" / "cases" / "adder_vectors.txt"
KIT_CELLS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

TOLERANCE = {"timing": 0.10, "energy": 0.15, "leakage": 0.30, "exact": 0.0, "count": 0, "word": 0}
TOLERANCE_TEXT = {"timing": "10 %", "energy": "15 %", "leakage": "30 %", "exact": "as printed",
                  "count": "exact", "word": "exact"}
SETTLE = 0.02                   # an output has settled within 2 % of VDD of its rail


class CheckError(Exception):
    pass


# =========================================================================== the figures
@dataclass(frozen=True)
class Figure:
    key: str
    report: str             # file name in reports/
    section: str            # heading the table follows ("" = the first table of the file)
    row: tuple              # ((column prefix, exact cell text), ...) picking the row
    column: str             # column prefix
    pattern: str            # regex; group 1 is the figure in the cell
    kind: str               # TOLERANCE key
    unit: str
    bench: str
    what: str               # one line for the section
    conditions: tuple = ()  # text the report must state: the bench's conditions

NUM = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
FIRST = r"^\s*" + NUM

PPA_COND = ("rukeep: Liberty typ (rukeep_typ_3p30V_25C.lib: mos_tt, 3.30 V, 25 C",
            "input slew 0.15 ns (20-80 %), load 10 fF", "mean of cell_rise and cell_fall",
            "mean of rise_power and fall_power (internal) plus 1/2 C V^2 of the load",
            "Leakage: Liberty cell_leakage_power (mean over states)")
LEAK_COND = ("leakage = the power delivered by VDD and by the input sources", "| typical | mos_tt (hv) | 3.30 V | 25 C |",
             "| hot | mos_tt (hv) | 3.30 V | 125 C |")
KIT_COND = ("Kit netlist (`sg13g2_stdcell.spice`), lv models (`cornerMOSlv.lib`)",)
HOLD_COND = ("Evaluate phase (REQ high, footer on) with no pull-down path, mos_ff, 125 C, 3.6 V, for 1 ms",
             "rom: 16 rk_rom1, all word lines low")
KEEP_COND = ("keeper current with the line at 90 % of VDD (output stage low)", "(precharge off, footer on), mos_ff 125 C 3.6 V",
             "current of one selected pull-down (cell + footer) over the keeper's (its gate held low",
             "contention margin sf_cold (mos_sf, 3 V, -40 C;")
ENERGY_COND = ("mos_tt, 25 C, 3.3 V; one cycle of 40 ns (REQ low: precharge; word line / search data valid at 5 ns; "
               "REQ high at 10 ns: evaluate; word line / search data null at 23 ns, then REQ low at 25 ns",
               "0.5 ns ramps), one line of 16 cells with its line cells and 5 fF on the output",
               "VDD: energy from the cells' supply; inputs: V x the charge pushed into REQ and the word / search lines")
STANDBY_COND = ("Standby: REQ low (precharged, footer off), word and search lines low",
                "Per bit = the line's total (its 16 cells and line cells, inputs included) / 16")
ADDER_COND = ("four cells in a ripple (8 bits), 10 fF on every output, the 100 vectors of `tests/cases/adder_vectors.txt`",
              "one four-phase cycle per vector (Req falls: precharge; the operands change 0.125 of a cycle later; "
              "Req rises with the carry-in rail: evaluate), tt, 25 C, ideal sources with 0.1 ns edges",
              "Energy: VDD x I(VDD) of the adders' own supply over the cycle, mean over the vectors",
              "Delay: Req rising (50 %) to the last carry-out rail rising (50 %), mean over the vectors",
              "outputs sampled 2 % of a cycle before each Req edge", "40 ns from 1.75 V",
              "## Extracted netlists (klayout-pex capacitances; wire resistors shorted)")


def _ppa(cell: str, arcs: str) -> list:
    """ppa.md: delay and energy of the cell's worst arc (the measured arcs: `arcs`)."""
    row = (("cell", cell),)
    return [
        Figure(f"ppa {cell} delay", "ppa.md", "", row, "delay (ns)", FIRST, "timing", "ns", f"comb {cell}",
               f"{cell}: delay of the worst arc ({arcs}), mean of rise and fall, typ, 0.15 ns slew, 10 fF", PPA_COND),
        Figure(f"ppa {cell} energy", "ppa.md", "", row, "energy (fJ)", FIRST, "energy", "fJ", f"comb {cell}",
               f"{cell}: energy per output transition of that arc", PPA_COND),
        Figure(f"ppa {cell} leakage", "ppa.md", "", row, "leakage (pW)", FIRST, "leakage", "pW", f"leakage {cell} typ",
               f"{cell}: leakage, typ, mean over the states", PPA_COND),
        Figure(f"ppa {cell} area", "ppa.md", "", row, "area (um2)", FIRST, "exact", "um2", "area",
               f"{cell}: area (layout boundary)"),
    ]


ROM = (("line", "ROM bitline"),)
FIGURES = _ppa("rk_inv_1", "A->Y") + _ppa("rk_nand2_1", "A->Y, B->Y") + [
    Figure("leakage rk_nand2_1 typ", "leakage.md", "## rukeep cells", (("cell", "rk_nand2_1"),), "typ mean", FIRST,
           "leakage", "pW", "leakage rk_nand2_1 typ", "rk_nand2_1: leakage, typ (tt 3.3 V 25 C), mean of 4 states", LEAK_COND),
    Figure("leakage rk_nand2_1 hot", "leakage.md", "## rukeep cells", (("cell", "rk_nand2_1"),), "hot mean", FIRST,
           "leakage", "pW", "leakage rk_nand2_1 hot", "rk_nand2_1: leakage, hot (tt 3.3 V 125 C), mean of 4 states", LEAK_COND),
    Figure("leakage sg13g2_dlhq_1 !D&!GATE&!Q", "leakage.md", "## The same bench on the kit's latch",
           (("state", "!D&!GATE&!Q"),), "bench tt 1.2 V 25 C", FIRST, "leakage", "pW", "kit latch",
           "kit sg13g2_dlhq_1, state !D&!GATE&!Q (Q = 0 held), kit netlist, lv tt 1.2 V 25 C", KIT_COND + LEAK_COND[:1]),
    Figure("memory rom hold droop", "memory.md", "## Long hold", ROM + (("keeper", "yes"),), "droop", FIRST,
           "leakage", "%", "rom hold",
           "ROM bitline with keeper: droop (lowest level in 1 ms), ff 125 C 3.6 V; solver reltol 1e-6 (1e-5 within 10 %)",
           HOLD_COND),
    Figure("memory rom hold result", "memory.md", "## Long hold", ROM + (("keeper", "yes"),), "result",
           r"^\s*(\S+)\s*$", "word", "", "rom hold", "ROM bitline with keeper: holds (droop <= 10 %)", HOLD_COND),
    Figure("memory rom hold result, keeper removed", "memory.md", "## Long hold", ROM + (("keeper", "removed"),), "result",
           r"^\s*(\S+)\s*$", "word", "", "rom hold", "ROM bitline without keeper: fails", HOLD_COND),
    Figure("memory rom keeper current", "memory.md", "## Keeper sizing", ROM, "keeper at 0.9 VDD", FIRST, "timing",
           "uA", "rom keeper", "keeper current at 0.9 VDD, ff 125 C 3.6 V (a drive current: timing tolerance)", KEEP_COND),
    Figure("memory rom line leakage", "memory.md", "## Keeper sizing", ROM, "line leakage at 0.9 VDD", FIRST, "leakage",
           "nA", "rom keeper", "leakage of the 16-cell line at 0.9 VDD, ff 125 C 3.6 V", KEEP_COND),
    Figure("memory rom hold margin", "memory.md", "## Keeper sizing", ROM, "hold margin", FIRST, "leakage", "x",
           "rom keeper", "hold margin: keeper current / line leakage (set by the leakage)", KEEP_COND),
    Figure("memory rom contention margin sf_cold", "memory.md", "## Keeper sizing", ROM, "contention margin sf_cold",
           FIRST, "timing", "x", "rom keeper",
           "contention margin, sf -40 C 3.0 V: pull-down over keeper current, minimum (drive currents: timing tolerance)",
           KEEP_COND),
    Figure("memory rom read 1 energy from VDD", "memory.md", "## Energy per access", (("access", "ROM bitline: read 1"),),
           "from VDD", FIRST, "energy", "fJ", "rom energy", "ROM bitline, read of a 1: energy from VDD, one 40 ns cycle",
           ENERGY_COND),
    Figure("memory rom read 1 energy total", "memory.md", "## Energy per access", (("access", "ROM bitline: read 1"),),
           "total", FIRST, "energy", "fJ", "rom energy", "ROM bitline, read of a 1: VDD + inputs", ENERGY_COND),
    Figure("memory rom standby per bit typ", "memory.md", "## Standby leakage per bit", (("what", "ROM bitline, per bit"),),
           "typ (mos_tt, 3.3 V, 25 C)", r":\s*" + NUM + r"\s*pW", "leakage", "pW", "rom standby typ",
           "ROM bitline, code 1010..., standby leakage per bit, tt 3.3 V 25 C", STANDBY_COND),
    Figure("memory rom standby per bit hot", "memory.md", "## Standby leakage per bit", (("what", "ROM bitline, per bit"),),
           "hot (mos_tt, 3.3 V, 125 C)", r":\s*" + NUM + r"\s*pW", "leakage", "pW", "rom standby hot",
           "ROM bitline, code 1010..., standby leakage per bit, tt 3.3 V 125 C", STANDBY_COND),
    Figure("memory rom area per bit", "memory.md", "## Area per bit", (("bit", "ROM bit"),), "um2 per bit", FIRST,
           "exact", "um2", "area", "ROM bit (rk_rom1): area per bit (layout boundary)"),
    Figure("memory rom area per bit with line cells", "memory.md", "## Area per bit", (("bit", "ROM bit"),),
           "with line cells / 16", FIRST, "exact", "um2", "area",
           "ROM bit + (rk_prech + rk_foot + rk_keep + rk_bout) / 16 (layout boundaries)"),
    Figure("adder rk_add2_cnear 3.3 V energy", "adder.md", "## Extracted netlists", (("VDD [V]", "3.3"),),
           "energy carry-near", FIRST, "energy", "pJ", "adder",
           "rk_add2_cnear ripple, extracted (wires shorted), 3.3 V: energy per cycle, mean of the 100 vectors", ADDER_COND),
    Figure("adder rk_add2_cnear 3.3 V delay", "adder.md", "## Extracted netlists", (("VDD [V]", "3.3"),),
           "delay carry-near", FIRST, "timing", "ns", "adder", "the same: Req to the last carry-out rail, mean", ADDER_COND),
    Figure("adder rk_add2_cnear 3.3 V correct", "adder.md", "## Extracted netlists", (("VDD [V]", "3.3"),),
           "correct far / near", r"^\s*\d+\s*/\s*(\d+)\s*$", "count", "of 100", "adder",
           "the same: vectors correct", ADDER_COND),
]
BY_KEY = {f.key: f for f in FIGURES}


# =========================================================================== reading a report
def _cells(line: str, offset: int) -> list:
    """[(text, start, end)] of the cells of a markdown table line (offsets in the file)."""
    bars = [k for k, ch in enumerate(line) if ch == "|"]
    return [(line[a + 1:b], offset + a + 1, offset + b) for a, b in zip(bars, bars[1:])]


def _table(text: str, section: str) -> tuple:
    """(header cells, [row cells]) of the first table after the heading `section`
    (a line starting with it), up to the next heading of its level."""
    lines, offs, pos = text.split("\n"), [], 0
    for line in lines:
        offs.append(pos)
        pos += len(line) + 1
    k = 0
    if section:
        level = section.split(" ", 1)[0] + " "
        k = next((i for i, l in enumerate(lines) if l.startswith(section)), None)
        if k is None:
            raise LookupError(f"no section {section!r}")
        k += 1
    while k < len(lines) and not lines[k].startswith("|"):
        if section and lines[k].startswith(level):
            raise LookupError(f"no table in section {section!r}")
        k += 1
    if k + 1 >= len(lines):
        raise LookupError(f"no table{' in ' + repr(section) if section else ''}")
    head = _cells(lines[k], offs[k])
    rows = []
    k += 2
    while k < len(lines) and lines[k].startswith("|"):
        rows.append(_cells(lines[k], offs[k]))
        k += 1
    return head, rows


def locate(fig: Figure, text: str) -> tuple:
    """(start, end) of the figure's text in the report."""
    head, rows = _table(text, fig.section)
    names = [h[0].strip() for h in head]

    def col(prefix):
        for j, n in enumerate(names):
            if n.startswith(prefix):
                return j
        raise LookupError(f"no column {prefix!r} in {fig.report} {fig.section or '(first table)'}")

    want = [(col(p), v) for p, v in fig.row]
    j = col(fig.column)
    hits = [r for r in rows if len(r) == len(head) and all(r[c][0].strip() == v for c, v in want)]
    if len(hits) != 1:
        raise LookupError(f"{len(hits)} rows with {dict(fig.row)} in {fig.report} {fig.section or '(first table)'}")
    cell, a, _ = hits[0][j]
    m = re.search(fig.pattern, cell)
    if not m:
        raise LookupError(f"column {fig.column!r} of {dict(fig.row)}: {cell.strip()!r} does not read as the figure")
    return a + m.start(1), a + m.end(1)


def half_unit(s: str) -> float:
    """Half a unit of the last digit printed in the number s."""
    m = re.fullmatch(r"[-+]?\d*(?:\.(\d*))?(?:[eE]([-+]?\d+))?", s.strip())
    if not m:
        raise ValueError(f"not a number: {s!r}")
    return 0.5 * 10.0 ** (int(m.group(2) or 0) - len(m.group(1) or ""))


def stated(condition: str, text: str):
    """The match of `condition` in the report text, any run of white space in it
    matching any run (the report may wrap its lines anywhere), or None."""
    return re.search(r"\s+".join(re.escape(w) for w in condition.split()), text)


def check(fig: Figure, text: str, value) -> list:
    """Faults of one figure: the report text against the measured value (in the
    report's unit; a word for "word" figures, an int for counts; None: not measured)."""
    faults = [f"{fig.key}: {fig.report} no longer states {c!r}: the re-measurement's conditions may differ"
              for c in fig.conditions if not stated(c, text)]
    try:
        a, b = locate(fig, text)
    except LookupError as e:
        return faults + [f"{fig.key}: not found in {fig.report}: {e}"]
    got = text[a:b]
    if value is None:
        return faults + [f"{fig.key}: not measured"]
    if fig.kind == "word":
        if got != value:
            faults.append(f"{fig.key}: {fig.report} says {got!r}, measured {value!r}")
        return faults
    if fig.kind == "count":
        if not re.fullmatch(r"\d+", got) or int(got) != int(value):
            faults.append(f"{fig.key}: {fig.report} says {got}, measured {value} (counts are exact)")
        return faults
    r = float(got)
    m = float(value)
    if not math.isfinite(m):
        return faults + [f"{fig.key}: measured value {m}"]
    allowed = TOLERANCE[fig.kind] * abs(m) + half_unit(got) + 1e-12 * abs(m)
    if abs(r - m) > allowed:
        faults.append(f"{fig.key}: {fig.report} says {got} {fig.unit}, measured {m:.6g} {fig.unit} "
                      f"({(r / m - 1) * 100 if m else float('inf'):+.1f} %; allowed {TOLERANCE_TEXT[fig.kind]}"
                      f"{'' if fig.kind == 'exact' else ' of the measured value'} and the report's rounding)")
    return faults


def replace(fig: Figure, text: str, new: str) -> str:
    """The report text with the figure's text replaced (for damaged copies)."""
    a, b = locate(fig, text)
    return text[:a] + new + text[b:]


def reported(fig: Figure, text: str) -> str:
    a, b = locate(fig, text)
    return text[a:b]


def check_all(measured: dict, reports: Path = REPORTS) -> list:
    texts = {}
    faults = []
    for fig in FIGURES:
        if fig.report not in texts:
            texts[fig.report] = (Path(reports) / fig.report).read_text()
        faults += check(fig, texts[fig.report], measured["values"].get(fig.key))
    return faults + [f"bench {k}: {e}" for k, e in measured.get("errors", {}).items()]


# =========================================================================== benches
def leak_corner(name: str = "hot") -> Corner:
    c = tomllib.loads(SPEC.read_text())["leakage_corners"][name]
    return Corner(name, c["model"], float(c["vdd"]), float(c["temperature"]), "")


# conditions the reports state that the sign-off spec does not hold
HOLD = Corner("hold", "mos_ff", 3.6, 125.0, "")          # memory.md: long hold, hold margin
SF_COLD = Corner("sf_cold", "mos_sf", 3.0, -40.0, "")    # memory.md: contention margin sf_cold
KIT_TYP = Corner("kit_typ", "mos_tt", 1.2, 25.0, "")     # leakage.md: the kit latch bench, lv models
PPA_SLEW = 0.15e-9      # ppa.md: 20-80 %
PPA_LOAD = 10e-15       # ppa.md
HOLD_S = 1e-3           # memory.md: 1 ms
HOLD_LIMIT = 0.10       # memory.md: within 10 % of VDD
T_MEM = 40e-9           # memory.md: one cycle of 40 ns
EDGE_MEM = 0.5e-9       # memory.md: 0.5 ns ramps
# memory.md leaves the ROM's code open for the energy bench; rukeep/benches/memory.py's energy bench
# has cell 0 = 1, cell 1 = 0, then 0 0 1 1 ... (a rk_rom0 does not load the bitline): the same here
ROM_ENERGY_CODE = [1, 0] + [(i // 2) % 2 for i in range(2, LN.N_LINE)]
ROM_STANDBY_CODE = [1 - i % 2 for i in range(LN.N_LINE)]      # memory.md "code 1010..."
T_ADDER = 40e-9         # adder.md: 40 ns cycle from 1.75 V
EDGE_ADDER = 0.1e-9     # adder.md: 0.1 ns edges
ADDER_IN_AT = 0.125     # adder.md: operands change 0.125 of a cycle after Req falls
ADDER_SAMPLE = 0.02     # adder.md: outputs sampled 2 % of a cycle before each Req edge
ADDER_VDD = 3.3


class Ctx:
    def __init__(self, build: Path, work: Path, jobs: int):
        self.build, self.work = Path(build), Path(work)
        self.runner = Runner(jobs)
        self.jobs = jobs
        self.typ = spec_corners()["typ"]
        self.hot = leak_corner("hot")

    def nl(self, name: str) -> Path:
        return LN.extracted(self.build, name)

    def run(self, deck: str, files: list, folder: str, kind: str) -> dict:
        return self.runner.run(deck, files, self.work / "runs" / folder, kind)


def dc_deck(netlist_lines: list, source: str, start: float, stop: float, step: float, vectors: list) -> tuple:
    """(deck text, [file]): one DC sweep of `source`, the vectors written to dc.txt
    (sim.py has transient and operating-point decks only)."""
    lines = list(netlist_lines) + [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                                   f"dc {source} {num(start)} {num(stop)} {num(step)}",
                                   "wrdata dc.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), ["dc.txt"]


def _pwl(events: list, vdd: float, edge: float) -> str:
    """[(t, level)] steps -> pwl text with `edge`-long linear ramps (0-100 %)."""
    pts = [(0.0, events[0][1])]
    for t, v in events[1:]:
        if v != pts[-1][1]:
            if t <= pts[-1][0]:
                raise CheckError(f"overlapping edges at {t:.4g} s")
            pts += [(t, pts[-1][1]), (t + edge, v)]
    return "pwl(" + " ".join(f"{num(t)} {num(v * vdd)}" for t, v in pts) + ")"


def _settled(v: float, level: int, vdd: float) -> bool:
    return abs(v - level * vdd) <= SETTLE * vdd


# --------------------------------------------------------------------------- combinational cells (ppa.md)
def leakage_states(ctx: Ctx, cell: str, corner: Corner) -> list:
    """Power (W) of every input state of a combinational cell: one .op, one instance per
    state with its own VDD source; VDD's power plus the inputs' sources' power."""
    text = ctx.nl(cell).read_text()
    ports = LN.ports(text, cell)
    dirs = LN.pininfo(text)
    ins = [p for p in ports if dirs.get(p) == "I"]
    if [p for p in ports if dirs.get(p) not in ("I", "O")] != ["VDD", "VSS"]:
        raise CheckError(f"{cell}: not a cell of inputs and outputs only ({dirs})")
    V = corner.vdd
    L = header(f"{cell} leakage {corner.name}", corner, [ctx.nl(cell)])
    expr = []
    for k in range(2 ** len(ins)):
        lv = {p: (k >> (len(ins) - 1 - j)) & 1 for j, p in enumerate(ins)}
        L.append(f"VDD{k} vdd{k} 0 {num(V)}")
        L += [f"VI{k}_{p} i{k}_{p.lower()} 0 {num(V * lv[p])}" for p in ins]
        node = {p: f"i{k}_{p.lower()}" for p in ins}
        node.update(VDD=f"vdd{k}", VSS="0")
        L.append(f"X{k} " + " ".join(node.get(p, f"o{k}_{p.lower()}") for p in ports) + f" {cell}")
        expr.append(f"-({num(V)}*i(VDD{k})" + "".join(f" + {num(V * lv[p])}*i(VI{k}_{p})" for p in ins if lv[p]) + ")")
    deck, files = op_deck(L, expr)
    out = ctx.run(deck, files, f"leak_{cell}_{corner.name}", f"leakage {cell} {corner.name}")
    vals = read_print(out["op.txt"])
    if len(vals) != len(expr):
        raise CheckError(f"{cell} {corner.name}: {len(vals)} leakage values for {len(expr)} states")
    return vals


def comb_arc(ctx: Ctx, cell: str, pin: str, side: dict, out: str, leak_w: float) -> dict:
    """One arc at typ: the pin rises then falls (ideal ramps, PPA_SLEW 20-80 %, i.e.
    0-100 % in PPA_SLEW / 0.6), PPA_LOAD on the output.  Delay 50 % -> 50 % of each edge;
    energy per output transition = (energy from VDD over both edges - leakage) / 2,
    i.e. the mean internal energy of the two plus 1/2 C V^2 of the load (ppa.md)."""
    c = ctx.typ
    V = c.vdd
    text = ctx.nl(cell).read_text()
    ports = LN.ports(text, cell)
    full = PPA_SLEW / 0.6
    gap = 3e-9
    t1 = 0.2e-9
    t2 = t1 + full + gap
    tend = t2 + full + gap
    node = {p: f"n_{p.lower()}" for p in ports}
    node.update(VDD="vdd", VSS="0")
    L = header(f"{cell} {pin}->{out} typ", c, [ctx.nl(cell)]) + [f"VDD vdd 0 {num(V)}"]
    for p in ports:
        if p == pin:
            L.append(f"VIN n_{p.lower()} 0 pwl(0 0 {num(t1)} 0 {num(t1 + full)} {num(V)} {num(t2)} {num(V)} "
                     f"{num(t2 + full)} 0)")
        elif p in side:
            L.append(f"VS_{p} n_{p.lower()} 0 {num(V * side[p])}")
    L.append(f"CL n_{out.lower()} 0 {num(PPA_LOAD)}")
    L.append("XDUT " + " ".join(node[p] for p in ports) + f" {cell}")
    vi, vo = f"v(n_{pin.lower()})", f"v(n_{out.lower()})"
    deck, files = tran_deck(L, [Tran([], tend, 5e-12, [vi, vo, "i(vdd)"])])
    res = ctx.run(deck, files, f"comb_{cell}_{pin}", f"comb {cell}")
    w = W.read(res[files[0]])
    o0, o1, o2 = (W.at(w.t, w[vo], x) for x in (t1, t2, tend))
    lo0 = 1 if o0 > V / 2 else 0
    if not (_settled(o0, lo0, V) and _settled(o1, 1 - lo0, V) and _settled(o2, lo0, V)):
        raise CheckError(f"{cell} {pin}->{out}: the output did not switch and settle ({o0:.3f}, {o1:.3f}, {o2:.3f} V)")
    a1 = W.cross(w.t, w[vi], V / 2, True, 0.0)
    b1 = W.cross(w.t, w[vo], V / 2, lo0 == 0, t1)
    a2 = W.cross(w.t, w[vi], V / 2, False, t2)
    b2 = W.cross(w.t, w[vo], V / 2, lo0 == 1, t2)
    d1, d2 = b1 - a1, b2 - a2
    rise, fall = (d1, d2) if lo0 == 0 else (d2, d1)
    e = -V * W.integral(w.t, w["i(vdd)"], 0.0, tend)
    return {"cell_rise": rise, "cell_fall": fall, "delay": (rise + fall) / 2,
            "energy": (e - leak_w * tend) / 2}


# --------------------------------------------------------------------------- the kit latch (leakage.md)
def kit_latch_state(ctx: Ctx, state: str = "!D&!GATE&!Q") -> float:
    """Power (W) of sg13g2_dlhq_1 in one Liberty `when` state: D and GATE from their
    sources, the stored value held by .nodeset of the two storage nodes of the kit's
    netlist (qint = Q, qint_b = !Q: Q is qint through two inverters), checked on Q."""
    lv = {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in state.split("&")}
    c = KIT_TYP
    V = c.vdd
    ports = LN.ports(KIT_CELLS.read_text(), "sg13g2_dlhq_1")
    if ports != ["Q", "D", "GATE", "VDD", "VSS"]:
        raise CheckError(f"sg13g2_dlhq_1 ports are {ports}")
    # sim.header() writes the hv models; the kit latch needs the lv ones
    L = [f"* rukeep crosscheck: sg13g2_dlhq_1 {state}", f".lib cornerMOSlv.lib {c.model}", f".temp {num(c.temp)}",
         f".include {KIT_CELLS}", f"VDD vdd 0 {num(V)}", f"VD d 0 {num(V * lv['D'])}",
         f"VG g 0 {num(V * lv['GATE'])}", "X1 q d g vdd 0 sg13g2_dlhq_1",
         f".nodeset v(x1.qint)={num(V * lv['Q'])} v(x1.qint_b)={num(V * (1 - lv['Q']))}"]
    expr = [f"-({num(V)}*i(VDD) + {num(V * lv['D'])}*i(VD) + {num(V * lv['GATE'])}*i(VG))", "v(q)"]
    deck, files = op_deck(L, expr)
    p, vq = read_print(ctx.run(deck, files, "kit_latch", "kit latch")["op.txt"])
    if not _settled(vq, lv["Q"], V):
        raise CheckError(f"sg13g2_dlhq_1 {state}: Q is {vq:.3f} V at the operating point")
    return p


# --------------------------------------------------------------------------- the ROM bitline (memory.md)
def rom_hold(ctx: Ctx, keeper: bool, reltol: float) -> dict:
    """Precharge (REQ low), REQ rises at 20 ns (footer on), every word line low, for
    HOLD_S at HOLD; the lowest level of the line after REQ has risen.  `reltol`: the
    solver's relative tolerance (its default, 1e-3, allows 3.6 mV at 3.6 V: more than
    the droop with the keeper)."""
    c = HOLD
    V = c.vdd
    code = [1] * LN.N_LINE
    t_req = 20e-9
    L = header(f"rom hold keeper={keeper}", c, [ctx.nl(n) for n in LN.rom_cells(code, keeper)])
    L += [f".option reltol={num(reltol)}", f"VDD vdd 0 {num(V)}",
          f"VREQ req 0 {_pwl([(0, 0), (t_req, 1)], V, EDGE_MEM)}", "VWL wl 0 0"]
    L += LN.rom_line(code, ["wl"] * LN.N_LINE, keeper)
    stop = t_req + HOLD_S
    deck, files = tran_deck(L, [Tran([], stop, HOLD_S / 200, ["v(line)", "v(y)"])])
    w = W.read(ctx.run(deck, files, f"rom_hold_{'keeper' if keeper else 'nokeeper'}_{reltol:g}", "rom hold")[files[0]])
    before = W.at(w.t, w["v(line)"], t_req)
    low, _ = W.extremes(w.t, w["v(line)"], t_req + EDGE_MEM, stop)
    droop = (V - low) / V
    return {"reltol": reltol, "before": before, "lowest": low, "end": W.at(w.t, w["v(line)"], stop),
            "droop": droop, "holds": droop <= HOLD_LIMIT}


HOLD_RELTOL = (1e-5, 1e-6)     # the droop with the keeper at both; they must agree (HOLD_CONVERGED)
HOLD_CONVERGED = 0.10


def rom_hold_both(ctx: Ctx) -> dict:
    """The line with its keeper at both solver tolerances (the droop is taken from the
    tighter one, and must not move by more than HOLD_CONVERGED between them), and
    without its keeper (at the tighter one)."""
    a, b = (rom_hold(ctx, True, r) for r in HOLD_RELTOL)
    if abs(a["droop"] - b["droop"]) > HOLD_CONVERGED * b["droop"]:
        raise CheckError(f"rom hold: the droop moves from {a['droop'] * 100:.4g} % to {b['droop'] * 100:.4g} % "
                         f"between reltol {HOLD_RELTOL[0]:g} and {HOLD_RELTOL[1]:g}: not converged")
    return {"keeper": b, "keeper_looser": a, "removed": rom_hold(ctx, False, HOLD_RELTOL[1])}


def rom_keeper(ctx: Ctx) -> dict:
    """Hold margin at HOLD: the keeper's current into the line held at 0.9 VDD, its gate
    from the output stage on the line, over the current the line sinks at 0.9 VDD
    (16 rk_rom1 with word lines low, precharge off, footer on, output stage).
    Contention at SF_COLD: one DC sweep of the line voltage drives the output stage
    (its switching point: Y = VDD / 2), the keeper with its gate at 0 and one selected
    rk_rom1 with its footer on; the margin is the least pull-down / keeper current from
    the switching point up to VDD."""
    out = {}
    c = HOLD
    V = c.vdd
    vh = (1 - HOLD_LIMIT) * V
    L = header("rom hold margin", c, [ctx.nl(n) for n in ("rk_rom1",) + LN.LINE_CELLS])
    L += [f"VDD vdd 0 {num(V)}", f"VLK lk 0 {num(vh)}", "XBK lk yk vdd 0 rk_bout", "XK yk lk vdd 0 rk_keep",
          f"VLL ll 0 {num(vh)}", f"VREQ req 0 {num(V)}"]
    L += [f"XC{i} 0 ll vg vdd 0 rk_rom1" for i in range(LN.N_LINE)]
    L += ["XP req ll vdd 0 rk_prech", "XF req vg vdd 0 rk_foot", "XB ll yl vdd 0 rk_bout"]
    deck, files = op_deck(L, ["i(VLK)", "-i(VLL)", "v(yk)"])
    ik, il, yk = read_print(ctx.run(deck, files, "rom_hold_margin", "rom keeper")["op.txt"])
    if yk > 0.5 * V:
        raise CheckError(f"hold margin: the output stage is not low with the line at {vh:.2f} V")
    out.update(keeper_A=ik, line_leak_A=il, hold_margin=ik / il)
    c = SF_COLD
    V = c.vdd
    L = header("rom contention", c, [ctx.nl(n) for n in ("rk_rom1", "rk_foot", "rk_keep", "rk_bout")])
    L += [f"VDD vdd 0 {num(V)}", "VS s 0 0", "XB s y vdd 0 rk_bout", "VK s k 0", "XK 0 k vdd 0 rk_keep",
          "VP s p 0", "XC p_wl p vg vdd 0 rk_rom1", f"VWL p_wl 0 {num(V)}", "XF p_wl vg vdd 0 rk_foot"]
    deck, files = dc_deck(L, "VS", 0.0, V, 0.005, ["v(y)", "i(VK)", "i(VP)"])
    w = W.read(ctx.run(deck, files, "rom_contention", "rom keeper")["dc.txt"])
    vs = w.t
    trip = W.cross(vs, w["v(y)"], V / 2, False, 0.0)
    if trip is None:
        raise CheckError("contention: the output stage does not switch over the sweep")
    # VK, VP: 0 V sources from the swept line into the keeper / the pull-down; i(VK) < 0
    # where the keeper pushes current into the line, i(VP) > 0 where the pull-down sinks it
    ratios = [(W.at(vs, w["i(vp)"], trip) / -W.at(vs, w["i(vk)"], trip), trip)]
    for v, ik, ip in zip(vs, w["i(vk)"], w["i(vp)"]):
        if v > trip and -ik > 1e-9:
            ratios.append((ip / -ik, v))
    worst = min(ratios)
    out.update(trip_V=trip, contention_margin=worst[0], contention_at_V=worst[1])
    return out


def rom_energy(ctx: Ctx) -> dict:
    """A warm-up cycle that selects no cell, then a read of cell 0 (a rk_rom1): the
    cycles of memory.md (40 ns: word line up at 5 ns, REQ up at 10 ns, word line down
    at 23 ns, REQ down at 25 ns; 0.5 ns ramps).  Energy of the read cycle from VDD, and
    VDD x the charge the sources push into REQ and the word line while they are high
    (from the start of the rise to the start of the fall: what a CMOS driver's pull-up
    delivers)."""
    c = ctx.typ
    V = c.vdd
    code = ROM_ENERGY_CODE
    s1, s2 = 5e-9, 5e-9 + T_MEM
    req = [(0, 0), (s1 + 10e-9, 1), (s1 + 25e-9, 0), (s2 + 10e-9, 1), (s2 + 25e-9, 0)]
    wl0 = [(0, 0), (s2 + 5e-9, 1), (s2 + 23e-9, 0)]
    L = header("rom energy", c, [ctx.nl(n) for n in LN.rom_cells(code)])
    L += [f"VDD vdd 0 {num(V)}", f"VREQ req 0 {_pwl(req, V, EDGE_MEM)}", f"VWL0 wl0 0 {_pwl(wl0, V, EDGE_MEM)}",
          "VWLX wlx 0 0"]
    L += LN.rom_line(code, ["wl0"] + ["wlx"] * (LN.N_LINE - 1))
    stop = s2 + T_MEM
    deck, files = tran_deck(L, [Tran([], stop, 50e-12, ["v(line)", "v(y)", "i(vdd)", "i(vreq)", "i(vwl0)"])])
    w = W.read(ctx.run(deck, files, "rom_energy", "rom energy")[files[0]])
    e_vdd = -V * W.integral(w.t, w["i(vdd)"], s2, stop)
    e_in = -V * (W.integral(w.t, w["i(vreq)"], s2 + 10e-9, s2 + 25e-9)
                 + W.integral(w.t, w["i(vwl0)"], s2 + 5e-9, s2 + 23e-9))
    _, y_warm = W.extremes(w.t, w["v(y)"], s1, s2)
    _, y_read = W.extremes(w.t, w["v(y)"], s2, stop)
    if y_warm > 0.2 * V or y_read < 0.8 * V:
        raise CheckError(f"rom energy: the line did not read 0 then 1 (Y peaks {y_warm:.2f} V, {y_read:.2f} V)")
    return {"vdd_J": e_vdd, "inputs_J": e_in, "total_J": e_vdd + e_in, "y_max": y_read}


def rom_standby(ctx: Ctx, corner: Corner) -> dict:
    """Standby (REQ low: precharge on, footer off; word lines low) of a line coded
    1010...: one .op; power from VDD (the inputs are at 0 V and deliver none) / 16."""
    V = corner.vdd
    code = ROM_STANDBY_CODE
    L = header(f"rom standby {corner.name}", corner, [ctx.nl(n) for n in LN.rom_cells(code)])
    L += [f"VDD vdd 0 {num(V)}", "VREQ req 0 0", "VWL wl 0 0"] + LN.rom_line(code, ["wl"] * LN.N_LINE)
    deck, files = op_deck(L, [f"-{num(V)}*i(VDD)", "v(line)", "v(y)"])
    p, vline, vy = read_print(ctx.run(deck, files, f"rom_standby_{corner.name}", f"rom standby {corner.name}")["op.txt"])
    if not (_settled(vline, 1, V) and _settled(vy, 0, V)):
        raise CheckError(f"rom standby {corner.name}: not the precharged state (line {vline:.3f} V, Y {vy:.3f} V)")
    return {"line_W": p, "per_bit_W": p / LN.N_LINE}


# --------------------------------------------------------------------------- areas (ppa.md, memory.md)
def areas(build: Path, names: list) -> dict:
    """um2 of each cell: its layout's boundary (prBoundary 189/4) in build/cells/<n>/<n>.gds."""
    import klayout.db as kdb
    out = {}
    for n in names:
        ly = kdb.Layout()
        ly.read(str(Path(build) / "cells" / n / f"{n}.gds"))
        li = ly.find_layer(189, 4)
        cell = ly.cell(n)
        if li is None or cell is None:
            raise CheckError(f"{n}: no cell or no prBoundary in its GDS")
        b = cell.dbbox_per_layer(li)
        if b.empty():
            raise CheckError(f"{n}: empty prBoundary")
        out[n] = b.width() * b.height()
    return out


# --------------------------------------------------------------------------- the adder ripple (adder.md)
def read_vectors(path: Path = VECTORS) -> list:
    out = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            a, b, c = (int(x) for x in line.split())
            out.append((a, b, c))
    return out


def expected_sum(a: int, b: int, ci: int) -> tuple:
    """(8 sum bits, carries out of the four 2-bit stages) of a + b + ci."""
    carries = [((a & ((4 << 2 * k) - 1)) + (b & ((4 << 2 * k) - 1)) + ci) >> (2 * k + 2) for k in range(4)]
    return (a + b + ci) & 0xFF, carries


def adder_chunk(ctx: Ctx, cell: str, netlist: Path, vectors: list, first: int, warm: tuple) -> list:
    """One run: a warm-up cycle (`warm`), then one cycle per vector: Req and both
    carry-in rails fall at the cycle's start, the operands change ADDER_IN_AT of a cycle
    later, Req and one carry-in rail rise at half the cycle.  Per vector: energy from VDD
    over its cycle, delay Req (50 %) -> the carry-out rail that must rise (50 %), and
    whether every output was low before Req rose and right before it fell."""
    c = ctx.typ
    V = ADDER_VDD
    if abs(c.vdd - V) > 1e-9 or c.model != "mos_tt" or c.temp != 25.0:
        raise CheckError(f"adder bench: the typ corner is not tt 25 C 3.3 V ({c})")
    T = T_ADDER
    ev = {}
    cyc = [warm] + list(vectors)
    for k, (a, b, ci) in enumerate(cyc):
        t0 = k * T
        for n, t, v in [("req", t0, 0), ("req", t0 + T / 2, 1), ("ct0", t0, 0), ("cf0", t0, 0),
                        ("ct0" if ci else "cf0", t0 + T / 2, 1)]:
            ev.setdefault(n, []).append((t, v))
        for i in range(8):
            ev.setdefault(f"a{i}", []).append((t0 + ADDER_IN_AT * T, (a >> i) & 1))
            ev.setdefault(f"b{i}", []).append((t0 + ADDER_IN_AT * T, (b >> i) & 1))
    tend = T * len(cyc)
    L = header(f"{cell} ripple, vectors {first + 1}..{first + len(vectors)}", c, [netlist])
    L += [f"VDD vdd 0 {num(V)}"]
    for n, e in sorted(ev.items()):
        e = sorted(e, key=lambda x: x[0])
        L.append(f"V_{n} {n} 0 {_pwl(e, V, EDGE_ADDER)}")
    inst, outs = LN.adder_ripple(cell)
    L += inst
    deck, files = tran_deck(L, [Tran([], tend, T / 16, ["v(req)"] + [f"v({o})" for o in outs] + ["i(vdd)"])])
    w = W.read(ctx.run(deck, files, f"adder_{first + 1}", "adder")[files[0]])
    per = []
    for k, (a, b, ci) in enumerate(vectors, start=1):
        t0 = k * T
        s, carries = expected_sum(a, b, ci)
        tp, te = t0 + T / 2 - ADDER_SAMPLE * T, t0 + T - ADDER_SAMPLE * T
        ok = all(W.at(w.t, w[f"v({o})"], tp) < V / 2 for o in outs)
        for i in range(8):
            ok &= (W.at(w.t, w[f"v(s{i})"], te) > V / 2) == bool((s >> i) & 1)
        for j in range(1, 5):
            ok &= (W.at(w.t, w[f"v(ct{j})"], te) > V / 2) == bool(carries[j - 1])
            ok &= (W.at(w.t, w[f"v(cf{j})"], te) > V / 2) == (not carries[j - 1])
        tr = W.cross(w.t, w["v(req)"], V / 2, True, t0 + T / 4, t0 + T)
        td = W.cross(w.t, w["v(ct4)" if carries[3] else "v(cf4)"], V / 2, True, t0 + T / 2, t0 + T)
        if tr is None or td is None:
            ok = False
        per.append({"vector": first + k, "ok": bool(ok), "energy": -V * W.integral(w.t, w["i(vdd)"], t0, t0 + T),
                    "delay": (td - tr) if (tr is not None and td is not None) else None})
    return per


def adder(ctx: Ctx, cell: str = "rk_add2_cnear", chunks: int = None) -> dict:
    vec = read_vectors()
    netlist = LN.write_shorted(ctx.build, cell, ctx.work / "netlists")
    if LN.ports(netlist.read_text(), cell) != LN.ADDER_PORTS:
        raise CheckError(f"{cell}: ports differ from {LN.ADDER_PORTS}")
    n = max(1, min(chunks or ctx.jobs, 4))
    size = -(-len(vec) // n)
    parts = [(k, vec[k:k + size]) for k in range(0, len(vec), size)]
    with ThreadPoolExecutor(max_workers=len(parts)) as ex:
        runs = list(ex.map(lambda p: adder_chunk(ctx, cell, netlist, p[1], p[0],
                                                 vec[p[0] - 1] if p[0] else (0, 0, 0)), parts))
    per = [p for r in runs for p in r]
    good = [p["delay"] for p in per if p["delay"] is not None]
    return {"cell": cell, "vectors": len(per), "correct": sum(p["ok"] for p in per),
            "energy_mean_J": sum(p["energy"] for p in per) / len(per),
            "delay_mean_s": sum(good) / len(good) if good else None, "per_vector": per}


# =========================================================================== everything once
PPA_ARCS = {"rk_inv_1": [("A", {}, "Y")], "rk_nand2_1": [("A", {"B": 1}, "Y"), ("B", {"A": 1}, "Y")]}


def measure(build: Path = DEFAULT_BUILD, work: Path = WORK, jobs: int = None, log=print) -> dict:
    """Every bench once.  Returns {"values": {figure key: value in the report's unit},
    "cpu": {bench: CPU s}, "details": {...}, "errors": {bench: text}} and writes it
    to work/measured.json."""
    jobs = jobs or cores()
    ctx = Ctx(build, work, jobs)
    t_wall = time.time()
    values, details, errors, pycpu = {}, {}, {}, {}

    def guarded(name, fn, *args):
        t = time.process_time()
        try:
            return fn(*args)
        except (SimError, CheckError, W.WaveError, LN.NetlistError, OSError, ValueError) as e:
            errors[name] = str(e)
            log(f"error: {name}: {e}")
            return None
        finally:
            pycpu[name] = pycpu.get(name, 0.0) + time.process_time() - t

    def ppa_cell(cell):
        leak = guarded(f"leakage {cell} typ", leakage_states, ctx, cell, ctx.typ)
        if leak is None:
            return
        lw = sum(leak) / len(leak)
        arcs = {}
        for pin, side, out in PPA_ARCS[cell]:
            r = guarded(f"comb {cell}", comb_arc, ctx, cell, pin, side, out, lw)
            if r is not None:
                arcs[f"{pin}->{out}"] = r
        details[f"ppa {cell}"] = {"leakage_states_W": leak, "arcs": arcs}
        values[f"ppa {cell} leakage"] = lw * 1e12
        if len(arcs) == len(PPA_ARCS[cell]):
            worst = max(arcs, key=lambda a: arcs[a]["delay"])
            details[f"ppa {cell}"]["worst"] = worst
            values[f"ppa {cell} delay"] = arcs[worst]["delay"] * 1e9
            values[f"ppa {cell} energy"] = arcs[worst]["energy"] * 1e15

    def nand2_hot():
        leak = guarded("leakage rk_nand2_1 hot", leakage_states, ctx, "rk_nand2_1", ctx.hot)
        if leak is not None:
            values["leakage rk_nand2_1 hot"] = sum(leak) / len(leak) * 1e12
            details["leakage rk_nand2_1 hot"] = leak

    def kit():
        p = guarded("kit latch", kit_latch_state, ctx, "!D&!GATE&!Q")
        if p is not None:
            values["leakage sg13g2_dlhq_1 !D&!GATE&!Q"] = p * 1e12

    def hold():
        r = guarded("rom hold", rom_hold_both, ctx)
        if r is not None:
            details["rom hold"] = r
            values["memory rom hold droop"] = r["keeper"]["droop"] * 100
            values["memory rom hold result"] = "holds" if r["keeper"]["holds"] else "fails"
            values["memory rom hold result, keeper removed"] = "holds" if r["removed"]["holds"] else "fails"

    def keeper():
        r = guarded("rom keeper", rom_keeper, ctx)
        if r is not None:
            details["rom keeper"] = r
            values.update({"memory rom keeper current": r["keeper_A"] * 1e6,
                           "memory rom line leakage": r["line_leak_A"] * 1e9,
                           "memory rom hold margin": r["hold_margin"],
                           "memory rom contention margin sf_cold": r["contention_margin"]})

    def energy():
        r = guarded("rom energy", rom_energy, ctx)
        if r is not None:
            details["rom energy"] = r
            values["memory rom read 1 energy from VDD"] = r["vdd_J"] * 1e15
            values["memory rom read 1 energy total"] = r["total_J"] * 1e15

    def standby():
        for cn, corner in (("typ", ctx.typ), ("hot", ctx.hot)):
            r = guarded(f"rom standby {cn}", rom_standby, ctx, corner)
            if r is not None:
                details[f"rom standby {cn}"] = r
                values[f"memory rom standby per bit {cn}"] = r["per_bit_W"] * 1e12

    def area():
        cells = ["rk_inv_1", "rk_nand2_1", "rk_rom1"] + list(LN.LINE_CELLS)
        a = guarded("area", areas, ctx.build, cells)
        if a is not None:
            details["area um2"] = a
            values["ppa rk_inv_1 area"] = a["rk_inv_1"]
            values["ppa rk_nand2_1 area"] = a["rk_nand2_1"]
            values["memory rom area per bit"] = a["rk_rom1"]
            values["memory rom area per bit with line cells"] = a["rk_rom1"] + sum(a[c] for c in LN.LINE_CELLS) / LN.N_LINE

    def add():
        r = guarded("adder", adder, ctx)
        if r is not None:
            details["adder"] = {k: v for k, v in r.items()}
            values["adder rk_add2_cnear 3.3 V energy"] = r["energy_mean_J"] * 1e12
            if r["delay_mean_s"] is not None:
                values["adder rk_add2_cnear 3.3 V delay"] = r["delay_mean_s"] * 1e9
            values["adder rk_add2_cnear 3.3 V correct"] = r["correct"]

    tasks = [add, lambda: ppa_cell("rk_inv_1"), lambda: ppa_cell("rk_nand2_1"), nand2_hot, kit, hold, keeper,
             energy, standby, area]
    with ThreadPoolExecutor(max_workers=max(2, jobs)) as ex:
        list(ex.map(lambda f: f(), tasks))
    values["leakage rk_nand2_1 typ"] = values.get("ppa rk_nand2_1 leakage")
    cpu = {k: round(v, 2) for k, v in sorted(ctx.runner.cpu.items())}
    cpu["area (python)"] = round(pycpu.get("area", 0.0), 2)
    res = {"build": str(build), "jobs": jobs, "wall_s": round(time.time() - t_wall, 1), "cpu": cpu,
           "runs": dict(sorted(ctx.runner.count.items())), "values": values, "details": details, "errors": errors}
    Path(work).mkdir(parents=True, exist_ok=True)
    tmp = Path(work) / "measured.json.tmp"
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True, default=str))
    tmp.replace(Path(work) / "measured.json")
    return res


# which run kinds (Runner.cpu keys) each bench of FIGURES is
BENCH_KINDS = {"area": ["area (python)"]}


def bench_cpu(measured: dict, bench: str) -> float:
    kinds = BENCH_KINDS.get(bench, [bench])
    return sum(measured["cpu"].get(k, 0.0) for k in kinds)


# =========================================================================== the section
def _fmt(v) -> str:
    if isinstance(v, str):
        return v
    if isinstance(v, int):
        return str(v)
    return f"{v:.4g}"


def reports_section(measured: dict, reports: Path = REPORTS) -> str:
    """Markdown for reports/crosscheck.md: every figure, its report value, the measured
    value, their ratio and the tolerance, the faults, and the CPU seconds per bench."""
    texts = {}
    L = ["## Published figures re-measured", "",
         "One figure of each kind in reports/ppa.md, leakage.md, memory.md and adder.md, measured again by the "
         "check's own benches (rukeep/crosscheck/reports.py; extracted netlists of the build, full RC, except the "
         "adder ripple, whose report is of extracted netlists with the wire resistors shorted). Allowed: the "
         "tolerance of the figure's kind (of the measured value) plus half a unit of the report's last printed digit.",
         "", "| figure | report | report value | measured | report / measured | tolerance | result |", "|---|---|---|---|---|---|---|"]
    faults_all = []
    for fig in FIGURES:
        if fig.report not in texts:
            texts[fig.report] = (Path(reports) / fig.report).read_text()
        text = texts[fig.report]
        v = measured["values"].get(fig.key)
        try:
            rv = reported(fig, text)
        except LookupError:
            rv = "(not found)"
        faults = check(fig, text, v)
        faults_all += faults
        ratio = "-"
        if fig.kind not in ("word", "count") and v not in (None, 0):
            try:
                ratio = f"{float(rv) / float(v):.3f}"
            except ValueError:
                pass
        unit = f" {fig.unit}" if fig.unit else ""
        L.append(f"| {fig.what} | {fig.report} | {rv}{unit} | {'-' if v is None else _fmt(v)}{unit} | {ratio} | "
                 f"{TOLERANCE_TEXT[fig.kind]} ({fig.kind}) | {'agrees' if not faults else 'FAULT'} |")
    L += ["", "| bench | figures | ngspice runs | CPU s |", "|---|---|---|---|"]
    for b in dict.fromkeys(f.bench for f in FIGURES):
        n = sum(1 for f in FIGURES if f.bench == b)
        runs = sum(measured["runs"].get(k, 0) for k in BENCH_KINDS.get(b, [b]))
        L.append(f"| {b} | {n} | {runs} | {bench_cpu(measured, b):.1f} |")
    L.append(f"| all | {len(FIGURES)} | {sum(measured['runs'].values())} | {sum(measured['cpu'].values()):.1f} |")
    errs = [f"bench {k}: {e}" for k, e in measured.get("errors", {}).items()]
    if faults_all or errs:
        L += ["", "Faults:", ""] + [f"- {f}" for f in faults_all + errs]
    L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="re-measure figures of reports/ppa.md, leakage.md, memory.md, adder.md")
    ap.add_argument("--build", type=Path, default=DEFAULT_BUILD)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    m = measure(a.build, WORK, a.jobs)
    print(reports_section(m))
    faults = check_all(m)
    for f in faults:
        print("FAULT:", f)
    return 1 if faults else 0


if __name__ == "__main__":
    raise SystemExit(main())
