"""Switch-level evaluation of a cell's netlist: the logic value of every node in a pin state,
for the `.nodeset`s that hold a state with a memory (a latch / flip-flop's stored value, a
dynamic cell's precharged nodes) in its DC leakage solve (leakage.py).

The model (a switch-level model in the manner of Bryant's, with two device strengths):
* Sources: the supplies (VDD 1, VSS 0) and every driven pin at its level; nothing changes them.
* A transistor is a switch between its source and drain: an n-device conducts while its gate is 1,
  a p-device while its gate is 0, and either may conduct while its gate is unknown (X).  Bulk
  terminals are not switches; resistors are wires; capacitors are left out.
* Nodes joined by channels (not through a source) form a group; a group depends on the groups
  that hold its devices' gates.  A device whose gate depends, through such groups, on its own
  group is in a feedback loop (a keeper, a latch's holding inverter) and is weak; every other
  device is strong.  A path is as strong as its weakest device.
* A node is 1 when a conducting path joins it to a source at 1 and every path that may conduct
  to a source at 0 is weaker (0 the same way round).  A node that no path may join to a source
  keeps its value, shared with the nodes it may be joined to: kept when they all agree, else X.
  A node that only may be joined to sources of one value keeps its value if it is that one.
  Anything else is X: a fight of equal strengths, a conduction that hangs on an unknown gate.
* Order: the groups are evaluated after the groups that hold their gates (zero delay: the
  logic behind the pins settles after them, without the glitches of a race between a pin and
  its own inverse), the groups of a feedback loop together, again until nothing changes (a loop
  that does not settle: its changing nodes go to X).
* A state (Network.state): from every node X, the pin states that lead to it in time order
  (pin_steps of the waves that write it: each pin event, pins whose ramps end together at
  once), each settled from the last; by default the precharge state (every driven pin at 0).
  A dynamic node keeps its precharge where no path discharges it, a latch what its enable
  last let in, a flip-flop what its last clock edge took (a clock's inverse settles before the
  loops behind it: an ideal edge).
* Voltages (Network.levels): a node gets a `.nodeset` only where the state drives it to a
  supply level: a conducting path from a source at that level through p-devices (1) or
  n-devices (0), and nothing as strong that may conduct against it.  A 1 passed by an
  n-device (a threshold short of VDD) and charge that no path holds (in DC it sits where
  leakage puts it) are logic values, not voltages: a `.nodeset` at the supply there leaves the
  solve short of its converged figure (rk_rdport, typ, a stack node between two lines at VDD:
  2.6 %).
* Held nodes (Network.held): the gates of the weak devices, i.e. the state of each feedback
  loop; leakage.py checks them after the solve and leaves to a transient a state in which
  one is X (a latch that precharge does not write).

Limits: flat netlists of sg13 MOS devices, resistors and capacitors; no charge ratios (shared
charge that disagrees is X); strength by structure only (a keeper is taken to be weaker than
every path it fights, which the cells are designed for and the solve checks); no timing (the
pins of one step change together, the logic behind them after: the order a precharged cell's
inputs are designed to keep, and a clock edge's).  A node left X is not determined and
gets no `.nodeset`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .bench import CharError

X = None            # the unknown value
WEAK, STRONG = 1, 2
MOS = re.compile(r"sg13_(?:hv|lv)_([np])mos$", re.I)


@dataclass(frozen=True)
class Device:
    kind: str       # "n" | "p"
    d: str          # drain, gate, source nets
    g: str
    s: str


def _lub(a, b):
    """The least value above both: equal values stay, different ones are X."""
    return a if a == b else X


def pin_steps(waves: dict) -> list:
    """The pin states that step waveforms ({pin: [(t, level 0/1)]}, points in time order, a
    change ramped between two points) pass through, in time order: every pin's level at each
    point in time (a ramp's new level from its end), repeats dropped.  Pins whose ramps end
    together change together."""
    times = sorted({t for w in waves.values() for t, _ in w})
    steps = []
    for t in times:
        st = {p: [lv for tt, lv in w if tt <= t][-1] for p, w in waves.items()}
        if not steps or st != steps[-1]:
            steps.append(st)
    return steps


class Network:
    """A flat transistor netlist with its sources: sources {net: 0/1} are fixed (the supplies);
    `driven` nets are the pins the bench drives, also sources, at the levels each state gives."""

    def __init__(self, devices: list, supplies: dict, driven: list):
        self.supplies = dict(supplies)
        self.driven = list(driven)
        self.sources = set(self.supplies) | set(self.driven)
        self.devices = [d for d in devices if not (d.d in self.sources and d.s in self.sources)]
        self.nodes = sorted({n for d in devices for n in (d.d, d.g, d.s)} - self.sources)
        self.aliases = {}           # net -> the net it answers as (joined by resistors)
        self._groups()
        self._order()

    @classmethod
    def from_netlist(cls, text: str, subckt: str, supplies: dict, driven: list) -> "Network":
        """From the .subckt `subckt` of a SPICE netlist: X/M lines of sg13 n/p MOS models (drain gate
        source bulk model ...), R lines (wires), C lines (left out).  Nets joined by resistors
        answer as one; anything else is an error."""
        m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise CharError(f"{subckt}: netlist has no .subckt {subckt}")
        fixed = set(supplies) | set(driven)
        parent = {}

        def net(n):
            while parent.get(n, n) != n:
                n = parent[n]
            return n

        raw = []
        for line in m.group(1).splitlines():
            t = line.split()
            if not t or t[0][0] in "*.":
                continue
            c = t[0][0].upper()
            if c in "XM" and len(t) >= 6 and MOS.match(t[5]):
                raw.append((MOS.match(t[5]).group(1).lower(), t[1], t[2], t[3]))
            elif c == "R" and len(t) >= 3:
                a, b = net(t[1]), net(t[2])
                if a != b:                  # one name for the merged nets: a source's if one is
                    if a in fixed and b in fixed:
                        raise CharError(f"{subckt}: {line.strip()!r} joins two sources")
                    a, b = (b, a) if b in fixed else (a, b)
                    parent[b] = a
            elif c != "C":
                raise CharError(f"{subckt}: the switch-level evaluation knows MOS, R and C lines, "
                                f"not {line.strip()!r}")
        network = cls([Device(k, net(d), net(g), net(s)) for k, d, g, s in raw], supplies, driven)
        network.aliases = {n: net(n) for n in parent}
        return network

    # ------------------------------------------------------------------ structure
    def _groups(self):
        """Channel-connected groups of the nodes (not through a source), and which devices touch each."""
        self.group, gid = {}, -1
        for n in self.nodes:
            if n in self.group:
                continue
            gid, stack = gid + 1, [n]
            self.group[n] = gid
            while stack:
                a = stack.pop()
                for d in self.devices:
                    for x, y in ((d.d, d.s), (d.s, d.d)):
                        if x == a and y not in self.sources and y not in self.group:
                            self.group[y] = gid
                            stack.append(y)
        self.members = {}
        for n, g in self.group.items():
            self.members.setdefault(g, []).append(n)
        self.gdevs = {g: [] for g in self.members}
        for d in self.devices:
            g = self.group.get(d.d, self.group.get(d.s))
            if g is not None:
                self.gdevs[g].append(d)

    def _order(self):
        """Loops (strongly connected groups, by the gates) in the order they are evaluated, each
        device's strength, and the nodes that feedback loops hold (held: the gates of the weak
        devices, a loop's state)."""
        deps = {g: sorted({self.group[d.g] for d in devs if d.g in self.group}) for g, devs in self.gdevs.items()}
        index, low, on, st, sccs = {}, {}, set(), [], []

        def visit(v):               # Tarjan: a loop is emitted after every loop it depends on
            index[v] = low[v] = len(index)
            st.append(v)
            on.add(v)
            for w in deps[v]:
                if w not in index:
                    visit(w)
                    low[v] = min(low[v], low[w])
                elif w in on:
                    low[v] = min(low[v], index[w])
            if low[v] == index[v]:
                scc = []
                while True:
                    w = st.pop()
                    on.discard(w)
                    scc.append(w)
                    if w == v:
                        break
                sccs.append(sorted(scc))

        for g in sorted(deps):
            if g not in index:
                visit(g)
        self.loops = sccs
        scc_of = {g: k for k, scc in enumerate(sccs) for g in scc}
        self.strength = {}
        for g, devs in self.gdevs.items():
            for d in devs:
                fb = d.g in self.group and scc_of[self.group[d.g]] == scc_of[g]
                self.strength[d] = WEAK if fb else STRONG
        self.held = sorted({d.g for d, s in self.strength.items() if s == WEAK} - self.sources)

    # ------------------------------------------------------------------ evaluation
    def _conducts(self, d: Device, v: dict):
        """True / False / X (may conduct)."""
        g = v[d.g]
        if g is X:
            return X
        return bool(g) == (d.kind == "n")

    def _reach(self, devs: list, v: dict, val: int, strength: int, maybe: bool, kind: str = None) -> set:
        """Nodes joined to a source at `val` by devices (devs: [(device, conducts, strength)]) that
        conduct (maybe: or may), are at least `strength` strong (and of `kind`, if given)."""
        seen = set()
        front = [n for n in self.sources if v[n] == val]
        while front:
            a = front.pop()
            for d, c, s in devs:
                if s < strength or not (c or (maybe and c is X)) or (kind and d.kind != kind):
                    continue
                for x, y in ((d.d, d.s), (d.s, d.d)):
                    if x == a and y not in self.sources and y not in seen:
                        seen.add(y)
                        front.append(y)
        return seen

    def _drive(self, g: int, v: dict) -> tuple:
        """(devs, D, P) of group g at node values v: D[b][n] / P[b][n] the strength of the
        strongest path that conducts / may conduct from a source at b to node n (0: none)."""
        devs = [(d, self._conducts(d, v), self.strength[d]) for d in self.gdevs[g]]

        def level(val, maybe):
            strong, weak = (self._reach(devs, v, val, s, maybe) for s in (STRONG, WEAK))
            return {n: STRONG if n in strong else WEAK if n in weak else 0 for n in self.members[g]}

        return devs, {b: level(b, False) for b in (0, 1)}, {b: level(b, True) for b in (0, 1)}

    def _eval_group(self, g: int, v: dict) -> dict:
        """New values of group g's nodes from the current values v (sources included)."""
        devs, D, P = self._drive(g, v)
        charge = self._charge(g, devs, v)
        new = {}
        for n in self.members[g]:
            if D[1][n] > P[0][n]:
                new[n] = 1
            elif D[0][n] > P[1][n]:
                new[n] = 0
            elif P[0][n] == 0 and P[1][n] == 0:
                new[n] = charge[n]
            elif P[0][n] == 0:
                new[n] = 1 if charge[n] == 1 else X
            elif P[1][n] == 0:
                new[n] = 0 if charge[n] == 0 else X
            else:
                new[n] = X
        return new

    def _charge(self, g, devs, v) -> dict:
        """Per node: its value shared with every node it may be joined to (not through a source)."""
        out, done = {}, set()
        for n in self.members[g]:
            if n in done:
                continue
            part, front = {n}, [n]
            while front:
                a = front.pop()
                for d, c, _ in devs:
                    if c is False:
                        continue
                    for x, y in ((d.d, d.s), (d.s, d.d)):
                        if x == a and y not in self.sources and y not in part:
                            part.add(y)
                            front.append(y)
            val = v[n]
            for m in part:
                val = _lub(val, v[m])
            for m in part:
                out[m] = val
            done |= part
        return out

    def settle(self, pins: dict, start: dict) -> dict:
        """Every node's value with the driven pins at `pins` ({pin: 0/1}), from the node values
        `start` ({node: 0/1/X}; a node it lacks starts X): the loops in order, each repeated
        until nothing changes."""
        missing = [p for p in self.driven if p not in pins]
        if missing:
            raise CharError(f"switch-level state without a level for {missing}")
        v = {n: start.get(n, X) for n in self.nodes}
        v.update(self.supplies)
        v.update({p: int(bool(pins[p])) for p in self.driven})
        for scc in self.loops:
            size = sum(len(self.members[g]) for g in scc)
            for k in range(3 * size + 3):
                lub = k > 2 * size + 1      # not settled: from here what still changes goes to X
                changed = False
                for g in scc:
                    for n, x in self._eval_group(g, v).items():
                        x = _lub(v[n], x) if lub else x
                        if x != v[n]:
                            v[n], changed = x, True
                if not changed:
                    break
        return {n: v[n] for n in self.nodes}

    def precharge(self) -> list:
        """The pin states a dynamic cell is taken through before a state: every driven pin at 0."""
        return [{p: 0 for p in self.driven}]

    def state(self, pins: dict, before: list = None) -> dict:
        """Every node's value in a pin state: from every node X, the pin states `before` in
        time order (default: precharge()), each settled from the last, then `pins`.  Nets
        joined by resistors answer each."""
        return self._named(self._settled(pins, before))

    def levels(self, pins: dict, before: list = None) -> dict:
        """{node: 0/1} of the nodes that the pin state (reached as state() reaches it) drives to
        a supply level: a conducting path from a source at that level through p-devices (1) or
        n-devices (0), and no path as strong that may conduct to the other.  Left out: a level
        passed by the other kind of device (a threshold short of the supply), charge that only
        leakage holds (its DC voltage is not the logic's), and X."""
        v = {**self._settled(pins, before), **self.supplies, **{p: int(bool(pins[p])) for p in self.driven}}
        out = {}
        for g in self.members:
            devs, D, P = self._drive(g, v)
            full = {1: self._reach(devs, v, 1, WEAK, False, "p"), 0: self._reach(devs, v, 0, WEAK, False, "n")}
            for n in self.members[g]:
                for b in (0, 1):
                    if v[n] == b and D[b][n] > P[1 - b][n] and n in full[b]:
                        out[n] = b
        return self._named(out)

    def _settled(self, pins: dict, before: list = None) -> dict:
        v = {}
        for step in (self.precharge() if before is None else list(before)) + [pins]:
            v = self.settle(step, v)
        return v

    def _named(self, values: dict) -> dict:
        """values with every net that a resistor joins to a node answering as that node."""
        return {**values, **{a: values[r] for a, r in self.aliases.items() if r in values}}
