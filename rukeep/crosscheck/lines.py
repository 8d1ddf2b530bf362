"""Netlists for the re-measurement of the published reports (reports.py): a ROM bitline
of 16 cells with its line cells, the 8-bit ripple of four two-bit adders, and an
extracted netlist with its wire resistors shorted.

Written for the check alone: nothing here comes from rukeep/benches/memory.py, adder.py or
pex.py.  The line and the ripple are wired as the reports describe them
(reports/memory.md "a line of 16 cells ... and its line cells", reports/adder.md
"four cells in a ripple (8 bits), 10 fF on every output")."""
from __future__ import annotations

import re
from pathlib import Path

N_LINE = 16                     # cells on a line (reports/memory.md)
LINE_CELLS = ("rk_prech", "rk_foot", "rk_keep", "rk_bout")
LOAD_Y = 5e-15                  # F on the line's output stage (reports/memory.md)
ADDER_STAGES = 4                # four two-bit cells: an 8-bit ripple (reports/adder.md)
ADDER_LOAD = 10e-15             # F on every adder output


class NetlistError(Exception):
    pass


def extracted(build: Path, name: str) -> Path:
    p = Path(build) / "cells" / name / "pex" / f"{name}.spice"
    if not p.exists():
        raise NetlistError(f"{name}: no extracted netlist {p}")
    return p


def ports(text: str, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise NetlistError(f"no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def pininfo(text: str) -> dict:
    """{port: I / O / B} of the netlist's *.PININFO line."""
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not m:
        raise NetlistError("no *.PININFO line")
    return dict(t.split(":") for t in m.group(1).split())


def _si(x: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", x)
    if not m:
        raise NetlistError(f"cannot read the value {x!r}")
    mult = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    unit = m.group(2).lower()
    if unit not in mult:
        raise NetlistError(f"unknown unit in {x!r}")
    return float(m.group(1)) * mult[unit]


def short_wires(text: str, name: str) -> str:
    """The subckt `name` with every resistor shorted: the two nodes of a resistor become
    one (a port keeps its name), capacitors between the same two merged nodes are
    added, a capacitor whose ends merged is dropped; devices are kept as they are.
    (reports/adder.md: "Extracted netlists (klayout-pex capacitances; wire resistors
    shorted)".)"""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise NetlistError(f"no .subckt {name}")
    body = []
    for line in m.group(2).splitlines():
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            body.append(line)
    pins = m.group(1).split()
    up = {}

    def root(n: str) -> str:
        while up.get(n, n) != n:
            n = up[n]
        return n

    for line in body:
        t = line.split()
        if t[0][0] in "Rr":
            a, b = root(t[1]), root(t[2])
            if a != b:
                # a port, then the shorter name, survives
                keep, drop = sorted((a, b), key=lambda n: (n not in pins, len(n), n))
                up[drop] = keep
    caps = {}
    out = [f".subckt {name} {m.group(1).strip()}"]
    for line in body:
        t = line.split()
        k = t[0][0].lower()
        if k == "r":
            continue
        if k == "c":
            a, b = sorted((root(t[1]), root(t[2])))
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + _si(t[3])
            continue
        if k in "xm":
            out.append(" ".join([t[0]] + [root(n) for n in t[1:5]] + t[5:]))
            continue
        raise NetlistError(f"{name}: unexpected netlist line {line!r}")
    for j, ((a, b), c) in enumerate(sorted(caps.items())):
        out.append(f"C{j} {a} {b} {c:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def write_shorted(build: Path, name: str, work: Path) -> Path:
    """short_wires() of the extracted netlist, written to work/<name>_shorted.spice."""
    src = extracted(build, name)
    dst = Path(work) / f"{name}_shorted.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* {name}: {src} with its wire resistors shorted (rukeep.crosscheck.lines)\n"
                   + short_wires(src.read_text(), name))
    return dst


def rom_line(code: list, wl: list, keeper: bool = True) -> list:
    """Instance lines of one ROM bitline: cell i is rk_rom<code[i]> on word line wl[i],
    bitline `line`, footer node `vg`; rk_prech and rk_foot on `req`, rk_bout from `line`
    to `y` (LOAD_Y), rk_keep from `y` back onto `line`.  Supplies: vdd, 0."""
    if len(code) != N_LINE or len(wl) != N_LINE:
        raise NetlistError(f"a line has {N_LINE} cells")
    L = [f"XC{i} {wl[i]} line vg vdd 0 rk_rom{code[i]}" for i in range(N_LINE)]
    L += ["XP req line vdd 0 rk_prech", "XF req vg vdd 0 rk_foot", "XB line y vdd 0 rk_bout",
          f"CY y 0 {LOAD_Y:.6g}"]
    if keeper:
        L.append("XK y line vdd 0 rk_keep")
    return L


def rom_cells(code: list, keeper: bool = True) -> list:
    return sorted({f"rk_rom{b}" for b in code} | set(LINE_CELLS) - (set() if keeper else {"rk_keep"}))


def adder_ripple(cell: str) -> tuple:
    """(instance lines, outputs) of four `cell`s in a ripple: stage k adds a(2k), b(2k),
    a(2k+1), b(2k+1) and the dual-rail carry ct<k> / cf<k>, giving s(2k), s(2k+1) and
    ct<k+1> / cf<k+1>; every output loaded by ADDER_LOAD.  Pin order of the cells:
    a0 b0 a1 b1 ci_t ci_f Req s0 s1 co_t co_f VDD VSS (checked by the caller)."""
    L, outs = [], []
    for k in range(ADDER_STAGES):
        o = [f"s{2 * k}", f"s{2 * k + 1}", f"ct{k + 1}", f"cf{k + 1}"]
        L.append(f"XA{k} a{2 * k} b{2 * k} a{2 * k + 1} b{2 * k + 1} ct{k} cf{k} req "
                 + " ".join(o) + f" vdd 0 {cell}")
        outs += o
    L += [f"CL_{o} {o} 0 {ADDER_LOAD:.6g}" for o in outs]
    return L, outs


ADDER_PORTS = ["a0", "b0", "a1", "b1", "ci_t", "ci_f", "Req", "s0", "s1", "co_t", "co_f", "VDD", "VSS"]
