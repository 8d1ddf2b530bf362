"""What the check knows of a cell before it simulates it: ports and their directions
(the schematic netlist's *.PININFO), the extracted netlist, the function of each output
and, for latches and flip-flops, the roles of their pins (cell.toml [latch] / [ff]).

From these it derives, with its own code, the combinational arcs (every input in a
function's support and every assignment of the other inputs under which the output
follows it) and a behavioural model of a latch or flip-flop (`Model`), used to
predict what each stimulus should do.  Which model a cell really is, is decided by
simulation (measure.function_bench): the four candidates (flip-flop on either edge,
latch transparent at either level) are run against one probe sequence."""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..expr import evaluate, parse_function, support
from ..library import cell_info


class CellError(Exception):
    pass


def subckt_ports(text: str, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise CellError(f"{name}: no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def subckt_nodes(text: str, name: str) -> list:
    """Every node inside the subckt that is not a port (devices, R and C)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise CellError(f"{name}: no .subckt {name}")
    ports = set(subckt_ports(text, name))
    nodes = set()
    for line in m.group(1).splitlines():
        t = line.split()
        if not t or t[0][0] in "*.+":
            continue
        n = {"x": 4, "m": 4, "r": 2, "c": 2}.get(t[0][0].lower(), 0)
        nodes.update(t[1:1 + n])
    return sorted(n for n in nodes if n not in ports)


@dataclass
class Roles:
    """A latch / flip-flop as cell.toml states it."""
    kind: str            # "latch" | "ff"
    clk: str             # latch enable / flip-flop clock pin
    act: int             # latch: transparent while clk == act; ff: captures on the edge to act
    d: str               # data pin
    ctl: dict            # "clear" / "preset" -> (pin, asserted level)


@dataclass
class Cell:
    name: str
    kind: str
    ports: list
    dirs: dict
    inputs: list
    outputs: list
    inouts: list
    functions: dict          # output -> Liberty expression (of inputs, IQ, IQN)
    roles: Roles = None
    netlist: Path = None     # the extracted RC netlist
    schematic: Path = None
    illegal: str = ""
    trees: dict = field(default_factory=dict)

    def out(self, o: str, values: dict) -> int:
        return int(evaluate(self.trees[o], values))


def _pin_role(expr: str, inputs: list, name: str, what: str) -> tuple:
    e = expr.replace(" ", "")
    p = e.lstrip("!")
    if p not in inputs or e.count("!") > 1:
        raise CellError(f"{name}: {what} {expr!r} is not an input pin or its inverse")
    return p, 0 if e.startswith("!") else 1


def load(name: str, build: Path) -> Cell:
    cdir = Path(build) / "cells" / name
    sch, pex = cdir / f"{name}.spice", cdir / "pex" / f"{name}.spice"
    if not sch.exists():
        raise CellError(f"{name}: no schematic netlist {sch}")
    text = sch.read_text()
    ports = subckt_ports(text, name)
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not m:
        raise CellError(f"{name}: {sch} has no *.PININFO")
    dirs = dict(t.split(":") for t in m.group(1).split())
    info = cell_info(name)
    kind = info["kind"]
    has_devices = bool(re.search(r"sg13_hv_[np]mos", text))
    if has_devices:
        if not pex.exists():
            raise CellError(f"{name}: no extracted netlist {pex}")
        if subckt_ports(pex.read_text(), name) != ports:
            raise CellError(f"{name}: extracted ports {subckt_ports(pex.read_text(), name)} differ from {ports}")
    supplies = ("VDD", "VSS")
    inputs = [p for p in ports if dirs.get(p) == "I"]
    outputs = [p for p in ports if dirs.get(p) == "O"]
    inouts = [p for p in ports if dirs.get(p) == "B" and p not in supplies]
    functions = dict(info.get("function", {}))
    roles = None
    if kind in ("latch", "ff"):
        st = info.get(kind, {})
        ck = st.get("enable" if kind == "latch" else "clocked_on")
        dn = st.get("data_in" if kind == "latch" else "next_state")
        clk, act = _pin_role(ck, inputs, name, "clock/enable")
        d, dact = _pin_role(dn, inputs, name, "data")
        if dact != 1:
            raise CellError(f"{name}: inverted data is not modelled")
        ctl = {k: _pin_role(st[k], inputs, name, k) for k in ("clear", "preset") if st.get(k)}
        roles = Roles(kind, clk, act, d, ctl)
        if st.get("out"):
            functions.setdefault(st["out"], "IQ")
        if st.get("out_n"):
            functions.setdefault(st["out_n"], "IQN")
    cell = Cell(name, kind, ports, dirs, inputs, outputs, inouts, functions, roles,
                pex if has_devices else None, sch, info.get("illegal", ""))
    cell.trees = {o: parse_function(f) for o, f in functions.items()}
    return cell


# --------------------------------------------------------------------------- DC netlists
def merge_wires(text: str, name: str) -> tuple:
    """The subckt with its wire resistors shorted (their nodes merged, a port's name
    kept) and parallel capacitors summed: (netlist text, {node: merged node}).

    Used where resistors cannot matter: operating points (leakage states: the wires
    are at most tens of ohms, leakage currents pA), the transients that only write a
    state before such an operating point, the charge a pin takes over a settled
    window (capacitance of the dynamic cells), the logic-level probe, and the
    constraint and pulse-width searches (a pass / fail against kilo-ohm channels).  Every
    device and every capacitance of the extracted netlist is kept."""
    ports = subckt_ports(text, name)
    m = re.search(rf"^(\.subckt\s+{re.escape(name)}\s[^\n]*\n)(.*?)^(\.ends[^\n]*)", text, re.M | re.S | re.I)
    if not m:
        raise CellError(f"{name}: no .subckt {name}")
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            parent[n] = parent.get(parent[n], parent[n])
            n = parent[n]
        return n

    body = [l.split() for l in m.group(2).splitlines() if l.strip() and not l.startswith("*")]
    for t in body:
        if t[0][0] in "Rr":
            a, b = find(t[1]), find(t[2])
            if a != b:
                # keep a port's name; otherwise the shorter (then smaller) name
                keep = sorted((a, b), key=lambda n: (n not in ports, len(n), n))[0]
                parent[a if keep == b else b] = keep
    caps, lines = {}, []
    for t in body:
        c = t[0][0].lower()
        if c == "r":
            continue
        if c == "c":
            a, b = sorted((find(t[1]), find(t[2])))
            if a != b:
                v = t[3]
                val = float(v[:-1]) * 1e-15 if v.lower().endswith("f") else float(v)
                caps.setdefault((a, b), []).append(val)
            continue
        if c in "xm":
            t = [t[0]] + [find(n) for n in t[1:5]] + t[5:]
        lines.append(" ".join(t))
    # exact sums (math.fsum): the same whatever order the extraction wrote the pieces in
    lines += [f"C{k} {a} {b} {math.fsum(v):.6g}" for k, ((a, b), v) in enumerate(sorted(caps.items()))]
    nodes = {n for t in body if t[0][0] in "XxMmCcRr" for n in t[1:5 if t[0][0] in "XxMm" else 3]}
    mapping = {n: find(n) for n in nodes}
    out = m.group(1) + "\n".join(lines) + "\n" + m.group(3) + "\n"
    return f"* {name}: extracted netlist, wire resistors shorted by rukeep.crosscheck (DC only)\n" + out, mapping


# --------------------------------------------------------------------------- combinational arcs
@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple          # ((pin, level), ...) of the other inputs in the function's support
    sense: str           # what the function says: positive_unate / negative_unate
    n_sides: int         # sensitising assignments of this pin for this output


def comb_arcs(cell: Cell, inputs: list = None, extra: dict = None) -> list:
    """Arcs of every output function over `inputs` (default: the cell's inputs);
    `extra` fixes further variables (a clock gate's IQ)."""
    inputs = inputs or cell.inputs
    arcs = []
    for o in cell.outputs:
        tree = cell.trees.get(o)
        if tree is None:
            continue
        sup = support(tree) - set(extra or {})
        for p in inputs:
            if p not in sup:
                continue
            others = [q for q in inputs if q != p and q in sup]
            found = []
            for combo in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combo))
                v = {**(extra or {}), **side}
                f0, f1 = evaluate(tree, {**v, p: 0}), evaluate(tree, {**v, p: 1})
                if f0 != f1:
                    found.append((tuple(side.items()), "positive_unate" if f1 else "negative_unate"))
            for side, sense in found:
                arcs.append(Arc(p, o, side, sense, len(found)))
    return arcs


# --------------------------------------------------------------------------- latch / flip-flop models
@dataclass(frozen=True)
class Model:
    """kind "ff": IQ takes the data on the clock edge to level `level`;
    kind "latch": IQ follows the data while the clock is at `level`.
    clear (IQ = 0) wins over preset (IQ = 1); both asynchronous."""
    kind: str
    level: int

    @property
    def label(self) -> str:
        if self.kind == "ff":
            return "flip-flop capturing on the " + ("rising" if self.level else "falling") + " edge"
        return "latch transparent while the clock is " + ("high" if self.level else "low")

    def step(self, roles: Roles, iq, prev: dict, now: dict):
        """IQ after the inputs go from prev to now (iq None: unknown)."""
        for k, (p, a) in sorted(roles.ctl.items()):
            if now[p] == a:
                return 0 if k == "clear" else 1
        if self.kind == "ff":
            if prev[roles.clk] != self.level and now[roles.clk] == self.level:
                return prev[roles.d]
            return iq
        if now[roles.clk] == self.level:
            return now[roles.d]
        return iq

    def trace(self, roles: Roles, steps: list, iq=None) -> list:
        out = []
        prev = steps[0]
        for now in steps:
            iq = self.step(roles, iq, prev, now)
            out.append(iq)
            prev = now
        return out


CANDIDATES = [Model("ff", 1), Model("ff", 0), Model("latch", 1), Model("latch", 0)]


def declared_model(roles: Roles) -> Model:
    return Model(roles.kind, roles.act)


def outputs_of(cell: Cell, vec: dict, iq) -> dict:
    """Output levels for input vector vec and stored iq (None where they depend on an unknown iq)."""
    res = {}
    for o in cell.outputs:
        if iq is None:
            a = cell.out(o, {**vec, "IQ": 0, "IQN": 1})
            b = cell.out(o, {**vec, "IQ": 1, "IQN": 0})
            res[o] = a if a == b else None
        else:
            res[o] = cell.out(o, {**vec, "IQ": iq, "IQN": 1 - iq})
    return res
