"""Leakage per input state, and the same bench on the kit's latch for comparison.

* Leakage per input state: one `.op` of one cell instance per state, each with
  its own VDD source; power = sum of V*I over VDD and the input sources (gate
  and junction leakage through the inputs counted).
* States: every input combination (comb, tie); a latch / flip-flop's with every stored
  value it can hold; a dynamic (precharged-line) cell's every combination of its input and
  line pins (at most MAX_DYNAMIC_STATES, a seeded sample), less the states cell.toml calls
  `illegal` and those in which the sources drive more than CONFLICT_W through the cell (a
  driven conflict, not standby).
* A state with a memory (a latch / flip-flop's stored value, a dynamic cell's precharged
  nodes, keepers and latches) has no unique DC solution: it is held by `.nodeset`s from its
  logic (written_holds).  The switch-level evaluation of the cell's own netlist
  (switchlevel.py) takes it through the waves that write the state, each pin event in time
  order: a latch / flip-flop's write_waves (store the value, then move to the input vector),
  a dynamic cell's precharge_waves (every pin at 0, then its level); each node that the state
  drives to a supply level gets a `.nodeset` at it, a node left undetermined (floating charge,
  a level a threshold short, X) none.  After the solve every node a feedback loop holds must
  lie on its logic level's side of mid-supply (HELD), and every output of a latch / flip-flop
  show the stored value as its function says (SHOWN), else the solve found another state.
* A transient of the same waves (state_nodesets; every node voltage at its end is a
  `.nodeset`) writes only what the logic does not: a state in which it leaves a loop X or an
  output off its level (rk_cam's latch while WE is low, which precharge does not write:
  whatever ngspice's power-up gives), and a state whose solve from the logic does not converge
  or ends in another state; then the shunts of leakage() if that solve does not converge
  either, and a state that still ends in another state fails the cell.
* Against the transient-written states: every dynamic cell's figure moved by at most 0.02 %,
  but rk_rdport at fast (a stack node between two lines at VDD: up to 1.9 %) and rk_keep's
  state with no leakage (|P| < 2e-18 W either way), where the solve's tolerance sets the
  figure (from the logic they are the converged ones: the same solve at abstol 1e-20, reltol
  1e-6); every latch / flip-flop state of rk_dfrbp_1, rk_dlhq_1, rk_lbit and rk_lgcp_1 at typ,
  slow, fast and hot by at most 0.03 %, each in the same stored value: the solve's tolerance
  (at reltol 1e-6 and abstol 1e-17 the two still differ by up to 0.012 %, on rk_dlhq_1 and
  rk_dfrbp_1 at typ and rk_lbit at fast); the kit latch by at most 0.002 %.  The leakage step
  of rk_dfrbp_1 at typ: 29.8 CPU-s with the transient, 1.9 without.
* The kit's latch sg13g2_dlhq_1 by the same bench (kit netlist, lv models, the kit
  Liberty's `when` states), beside the kit Liberty's own figures (reports/leakage.md).
"""
from __future__ import annotations

import itertools
import random
import re
from pathlib import Path

from .. import corners, kit, spice
from ..corners import Corner
from ..expr import evaluate, parse_function
from ..spice import fmt
from .bench import CharError, Dut
from .netlists import has_devices, subckt_nets, subckt_ports
from .seqbench import expect, prep, seq_spec
from .switchlevel import Network, pin_steps

LEAK_CHUNK = 16      # cell instances per leakage deck
MAX_DYNAMIC_STATES = 16   # a dynamic cell with more pin states: a fixed sample of them (seeded, reproducible)
CONFLICT_W = 1e-6    # W: a dynamic-cell pin state drawing more is a driven conflict, not leakage
STEPPING_FAILED = "source stepping failed"   # the DC solve gave up: leakage() runs the state again with shunts
HELD = 0.5           # a node a feedback loop holds ends within HELD * VDD of its logic level, or the solve
                     # found another state (mid-supply: which side, not how close; leakage may pull a kept node)
WRITE_END = 20.0     # ns: a transient that writes a latch / flip-flop's state (write_waves: last event at 5 ns) ends here
PRECHARGE_END = 8.0  # ns: one that takes a dynamic cell from precharge to a state (last event at 1 ns) ends here
SHOWN = 0.1          # a latch's / flip-flop's output ends within SHOWN * VDD of the level its function gives
                     # for the stored value, or the state is not the one meant


# --------------------------------------------------------------------------- decks
def port_nodes(k: int, ports: list, supplies: tuple, inputs: list) -> dict:
    """The deck's node of each port of instance k: vdd{k}, 0 (VSS), i{k}_<pin> (driven),
    o{k}_<pin> (the others); an inner net n of instance k is inner_node(k, n)."""
    vdd, vss = supplies
    return {p: (f"vdd{k}" if p == vdd else "0" if p == vss else
                f"i{k}_{p.lower()}" if p in inputs else f"o{k}_{p.lower()}") for p in ports}


def inner_node(k: int, net: str) -> str:
    return f"x{k}.{net.lower()}"


def renumber(nodes: dict, k: int, to: int) -> dict:
    """{node of instance k: v} -> the same nodes of instance `to`."""
    return {re.sub(rf"^(x|o|i){k}([._])", rf"\g<1>{to}\2", n): v for n, v in nodes.items()}


def leakage_deck(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
                 states: list, corner: Corner, nodesets: list = None, shunt: bool = False,
                 probes: list = None) -> str:
    """One instance per state; states: [{pin: 0/1}] over `inputs`.  shunt: with
    spice.OP_HELP (a shunt on every node), and the operating point written to
    op.raw so that the shunts' power can be taken off.  probes: per state the nodes
    whose solved voltages the deck prints (R key=<state> probe=<j> v=<V>)."""
    V = corner.vdd
    lines = [spice.header(title, corner)] + ([spice.OP_HELP] if shunt else []) + [f".include {netlist}"]
    for k, st in enumerate(states):
        node = port_nodes(k, ports, supplies, inputs)
        lines.append(f"VDD{k} vdd{k} 0 {fmt(V)}")
        for p in inputs:
            lines.append(f"VI{k}_{p} {node[p]} 0 {fmt(V * st[p])}")
        lines.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {subckt}")
        if nodesets and nodesets[k]:
            lines.append(".nodeset " + " ".join(f"v({n})={fmt(v)}" for n, v in sorted(nodesets[k].items())))
    lines += [".control", "op"] + (["set filetype=ascii", "write op.raw"] if shunt else [])
    for k, st in enumerate(states):
        terms = [f"{fmt(V)}*i(VDD{k})"] + [f"{fmt(V * st[p])}*i(VI{k}_{p})" for p in inputs if st[p]]
        lines.append(f"let p{k} = -({' + '.join(terms)})")
        lines.append(f'echo "R key={k} p=$&p{k}"')
        for j, n in enumerate(probes[k] if probes else []):
            lines += [f"let v{k}_{j} = v({n})", f'echo "R key={k} probe={j} v=$&v{k}_{j}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_at(v, level: int, vdd: float) -> bool:
    """Whether a held node solved at v (V) is in its logic level's state: within HELD * vdd of it."""
    return isinstance(v, float) and abs(v - vdd * level) <= HELD * vdd


def shows(v, level: int, vdd: float) -> bool:
    """Whether an output at v (V) shows its level: within SHOWN * vdd of it."""
    return isinstance(v, float) and abs(v - vdd * level) <= SHOWN * vdd


class OtherState(CharError):
    """A solve that ended in another state than the one its nodesets were to hold."""


def leakage(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
            states: list, corner: Corner, work: Path, nodesets: list = None, held: list = None,
            shown: list = None, rewrite=None) -> list:
    """Leakage power (W) per state.  Small decks keep the DC solve quick; states held by
    .nodeset get a deck each (several kept / bistable instances at once can fail to
    solve where each alone converges).  Checked after the solve, per state: held {node: 0/1},
    nodes that must end on their level's side (held_at), and shown {node: 0/1}, outputs that
    must end at their level (shows); a state that fails either is OtherState.  A deck whose
    solve fails (STEPPING_FAILED) or whose state fails its check is run again state by state:
    with the nodesets rewrite(k) gives (if given: a transient that writes state k), then, if
    that solve fails too, with a shunt on every node (spice.OP_HELP), whose power is taken off:
    nodes that float but for leakage (a dynamic cell's inner stack nodes at -40 C) can stop the
    plain solve (rk_add2_cfar at fast, one state in 16, from a transient's node voltages).  A
    state that fails its check without rewrite, or after it, is a CharError."""
    if not states:
        return []
    chunk = 1 if nodesets else LEAK_CHUNK
    nodesets = list(nodesets) if nodesets else None

    def part(ns, first, n):     # the deck numbers its instances from 0
        return [renumber(d, first + k, k) for k, d in enumerate(ns[first:first + n])] if ns else None

    def checks(k):              # [(node, level, test)] of state k, in the order the deck prints them
        c = {**{n: (lv, held_at) for n, lv in (held[k] if held and held[k] else {}).items()},
             **{n: (lv, shows) for n, lv in (shown[k] if shown and shown[k] else {}).items()}}
        return [(n, *c[n]) for n in sorted(c)]

    def solve(first, n, where, shunt=False):
        sl = slice(first, first + n)
        probes = [list(renumber(dict.fromkeys(c[0] for c in checks(first + k)), first + k, k)) for k in range(n)]
        deck = leakage_deck(title, netlist, subckt, ports, supplies, inputs, states[sl], corner,
                            part(nodesets, first, n), shunt, probes)
        out = spice.run(deck, where, title, tolerate=STEPPING_FAILED)
        if STEPPING_FAILED in out.lower():
            return None
        recs = spice.records(out)
        power = {int(r["key"]): r.get("p") for r in recs if "p" in r}
        vals = []
        for k in range(n):
            v = power.get(k)
            if not isinstance(v, float):
                raise CharError(f"{title}: no leakage result for state {states[first + k]} ({where})")
            vals.append(v)
        solved = {(int(r["key"]), int(r["probe"])): r.get("v") for r in recs if "probe" in r}
        for k in range(n):
            for j, (node, level, test) in enumerate(checks(first + k)):
                v = solved.get((k, j))
                if not test(v, level, corner.vdd):
                    raise OtherState(f"{title}: state {states[first + k]}: {node} solved at {v} V, its level "
                                     f"is {level} ({'held' if test is held_at else 'shown'}): the solve found "
                                     f"another state ({where})")
        if shunt:
            vals[0] -= spice.shunt_power(where / "op.raw")
        return vals

    vals = []
    for c0 in range(0, len(states), chunk):
        n = min(chunk, len(states) - c0)
        try:
            got = solve(c0, n, Path(work) / f"chunk{c0 // chunk}")
        except OtherState:
            if not rewrite:
                raise
            got = None
        if got is None:
            got = []
            for k in range(c0, c0 + n):
                one = None
                if rewrite:
                    nodesets[k] = rewrite(k)
                    one = solve(k, 1, Path(work) / f"rewritten{k}")
                if one is None:
                    one = solve(k, 1, Path(work) / f"shunt{k}", shunt=True)
                if one is None:
                    raise CharError(f"{title}: the DC solve did not converge, with shunts either, "
                                    f"state {states[k]} ({Path(work) / f'shunt{k}'})")
                got += one
        vals += got
    return vals


def state_nodesets(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
                   waves: list, corner: Corner, work: Path, t_end: float) -> list:
    """Write each state into a sequential cell by a transient (waves: per state
    {pin: [(t ns, level)]}, settled by t_end ns) and return, per state, every node
    voltage at the end ({node name in the leakage deck: V}), to hold the state
    with .nodeset in the DC leakage solve."""
    V = corner.vdd
    nets = subckt_nets(netlist.read_text(), subckt)
    lines = [spice.header(title + " (state write)", corner), f".include {netlist}"]
    probes = []
    for k, w in enumerate(waves):
        node = port_nodes(k, ports, supplies, inputs)
        lines.append(f"VDD{k} vdd{k} 0 {fmt(V)}")
        for p in inputs:
            lines.append(f"VI{k}_{p} {node[p]} 0 pwl(" + spice.pwl(w[p], V) + ")")
        lines.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {subckt}")
        probes += [(k, node[p]) for p in ports if p not in inputs and p not in supplies]
        probes += [(k, inner_node(k, n)) for n in nets]
    lines += [".control", f"tran 10p {fmt(t_end)}n"]
    for j, (k, n) in enumerate(probes):
        lines.append(f"meas tran n{j} find v({n}) at={fmt(t_end - 0.1)}n")
        lines.append(f'echo "R key={j} v=$&n{j}"')
    lines += [".endc", ".end", ""]
    out = spice.run("\n".join(lines), work, title + " (state write)")
    recs = {int(r["key"]): r.get("v") for r in spice.records(out) if "v" in r}
    res = [dict() for _ in waves]
    for j, (k, n) in enumerate(probes):
        if not isinstance(recs.get(j), float):
            raise CharError(f"{title}: no value of {n} after the state write ({work})")
        res[k][n] = recs[j]
    return res


# --------------------------------------------------------------------------- states
def all_states(inputs: list) -> list:
    return [dict(zip(inputs, c)) for c in itertools.product((0, 1), repeat=len(inputs))]


def write_waves(sp: dict, inputs: list, vec: dict, iq: int) -> dict:
    """Store iq, then move to the input vector: a latch's other inputs first and its
    enable last, a flip-flop's clock first and its other inputs after."""
    clk = sp["clk"]
    w = prep(sp, iq)
    first = [clk] if sp["kind"] == "ff" else [p for p in inputs if p != clk]
    for p in inputs:
        t = 4.0 if p in first else 5.0
        prev = w.get(p, [(0, 0)])
        w[p] = prev + [(t, prev[-1][1]), (t + 0.05, vec[p])]
    return w


def seq_states(name: str, info: dict, inputs: list, outputs: list) -> tuple:
    """(states, spec) of a latch / flip-flop: every input vector with every stored value it
    can hold ({input: 0/1, "IQ": 0/1}; a latch's follows data while enabled; clear forces 0,
    preset 1)."""
    sp = seq_spec(name, info, inputs, outputs)
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    states = []
    for v in all_states(inputs):
        asserted = {k for k, (p, a) in sp["ctl"].items() if v[p] == a}
        for iq in (0, 1):
            if "clear" in asserted and iq:
                continue
            if "preset" in asserted and "clear" not in asserted and not iq:
                continue
            if sp["kind"] == "latch" and not asserted and v[clk] == act and v[d] != iq:
                continue
            states.append({**v, "IQ": iq})
    return states, sp


def stored_holds(dut: Dut, sp: dict, states: list, work: Path) -> dict:
    """holds (leakage()'s nodesets, held, shown, rewrite) of a latch / flip-flop's states
    ([{input: 0/1, "IQ": stored value}]): each written by its waves (write_waves) in the
    switch-level evaluation (written_holds), every output shown at the level its function
    gives for the stored value (expect)."""
    inputs = dut.inputs
    vecs = [{p: s[p] for p in inputs} for s in states]
    waves = [write_waves(sp, inputs, v, s["IQ"]) for v, s in zip(vecs, states)]
    shown = [{o: expect(sp, o, v, s["IQ"]) for o in dut.outputs} for v, s in zip(vecs, states)]
    return written_holds(dut, inputs, vecs, waves, work, WRITE_END, shown)


def _stored_states(dut: Dut, info: dict, work: Path) -> tuple:
    """(states named for `when`, input vectors, holds for leakage()) of a latch / flip-flop
    (seq_states, stored_holds).  `when` names an output that shows IQ (or IQN) directly, else
    the states keep IQ (and are merged per input vector after the solve)."""
    states, sp = seq_states(dut.name, info, dut.inputs, dut.outputs)
    holds = stored_holds(dut, sp, states, work)
    finals = [{p: s[p] for p in dut.inputs} for s in states]
    qpin, inv = (sp["q"], 0) if sp["q"] else (sp["qn"], 1) if sp["qn"] else (None, 0)
    if qpin:
        states = [{**f, qpin: s["IQ"] ^ inv} for f, s in zip(finals, states)]
    return states, finals, holds


def _pin_states(dut: Dut, info: dict, driven: list) -> tuple:
    """(states, notes) of a cell without stored state: every combination of the driven pins
    less the `illegal` ones; a dynamic cell's at most MAX_DYNAMIC_STATES of them."""
    states, notes = all_states(driven), {}
    if info.get("illegal"):
        bad = parse_function(info["illegal"])
        states = [s for s in states if not evaluate(bad, s)]
        notes["illegal"] = info["illegal"]
    if info["kind"] == "dynamic" and len(states) > MAX_DYNAMIC_STATES:
        rnd = random.Random(f"rukeep {dut.name}")
        notes["sampled_states"] = f"{MAX_DYNAMIC_STATES} of {len(states)}"
        states = [states[k] for k in sorted(rnd.sample(range(len(states)), MAX_DYNAMIC_STATES))]
    return states, notes


def logic_nodesets(dut: Dut, driven: list, states: list, before: list = None, shown: list = None,
                   supplies: tuple = ("VDD", "VSS")) -> tuple:
    """(nodesets, held) per state, from the switch-level evaluation of the cell's netlist
    (switchlevel.py): each state reached from every node X through the pin states `before`
    (per state, in time order; default: from precharge, Network.state), every node the state
    drives to a supply level (Network.levels: not a level a threshold short, nor charge, nor X),
    at that level; and of those the nodes its feedback loops hold ({node: 0/1}), which leakage()
    checks after the solve.  A state in which a held node is X (a latch that precharge does not
    write: rk_cam with WE low), or an output (shown: per state {pin: 0/1}) is not at its level,
    has nodesets None: the logic does not know that state.  Deck node names (port_nodes,
    inner_node)."""
    vdd, vss = supplies
    net = Network.from_netlist(dut.netlist.read_text(), dut.name, {vdd: 1, vss: 0}, driven)
    nodesets, held = [], []
    for k, st in enumerate(states):
        ports = port_nodes(k, dut.ports, supplies, driven)
        steps = before[k] if before else None
        levels, logic = net.levels(st, steps), net.state(st, steps)
        name = {n: ports.get(n) or inner_node(k, n) for n in levels}
        unknown = any(logic[n] is None for n in net.held) or \
            any(logic[o] != lv for o, lv in (shown[k] if shown else {}).items())
        nodesets.append(None if unknown else {name[n]: dut.corner.vdd * v for n, v in levels.items()})
        held.append({name[n]: levels[n] for n in net.held if n in levels})
    return nodesets, held


def precharge_waves(driven: list, states: list) -> list:
    """Per state the waves that take a dynamic cell to it from precharge: every pin from 0 V to
    its level at 1 ns."""
    return [{q: [(0, 0), (1.0, 0), (1.05, st[q])] for q in driven} for st in states]


def written_holds(dut: Dut, driven: list, states: list, waves: list, work: Path, t_end: float,
                  shown: list = None) -> dict:
    """holds (leakage()'s nodesets, held, shown, rewrite) of the states that the waves (per
    state {pin: [(t ns, level)]}, ending at the state's levels) write: from the logic, each pin
    event in time order (pin_steps, logic_nodesets); the states the logic does not know written
    by one transient of their waves read at t_end ns (state_nodesets), and rewrite(k) the same
    for state k alone (a solve that does not converge or ends in another state).  shown: per
    state {output pin: level}."""
    steps = [pin_steps(w) for w in waves]
    for k, st in enumerate(states):
        if steps[k][-1] != {p: st[p] for p in driven}:
            raise CharError(f"{dut.name}: the waves of state {st} end at {steps[k][-1]}")
    nodesets, held = logic_nodesets(dut, driven, states, [s[:-1] for s in steps], shown)

    def written(ks: list, where: Path) -> dict:
        ns = state_nodesets(f"{dut.name} {dut.corner.name} leakage", dut.netlist, dut.name, dut.ports,
                            ("VDD", "VSS"), driven, [waves[k] for k in ks], dut.corner, where, t_end)
        return {k: renumber(ns[j], j, k) for j, k in enumerate(ks)}

    unknown = [k for k, ns in enumerate(nodesets) if ns is None]
    if unknown:
        for k, ns in written(unknown, work / "write").items():
            nodesets[k] = ns
    shown_at = [{port_nodes(k, dut.ports, ("VDD", "VSS"), driven)[o]: lv for o, lv in sh.items()}
                for k, sh in enumerate(shown)] if shown else None
    return {"nodesets": nodesets, "held": held, "shown": shown_at,
            "rewrite": lambda k: written([k], work / f"write{k}")[k]}


def cell_leakage(dut: Dut, info: dict, inouts: list, work: Path) -> tuple:
    """(states, leakage W per state, notes for the result) of a cell: its inputs and inout
    lines (dynamic cells) driven by sources at every state."""
    kind = info["kind"]
    driven = dut.inputs + inouts
    holds = {}
    if kind in ("latch", "ff"):
        states, leak_states, holds = _stored_states(dut, info, work)
        notes = {"seq": {k: info[kind][k] for k in sorted(info[kind])}}
    else:
        states, notes = _pin_states(dut, info, driven)
        leak_states = states
        if kind == "dynamic" and has_devices(dut.netlist):
            holds = written_holds(dut, driven, states, precharge_waves(driven, states), work, PRECHARGE_END)
    if has_devices(dut.netlist):
        p = leakage(f"{dut.name} {dut.corner.name} leakage", dut.netlist, dut.name, dut.ports, ("VDD", "VSS"),
                    driven, leak_states, dut.corner, work / "leak", **holds)
    else:
        p = [0.0] * len(states)
    p = [v + 0.0 for v in p]
    if kind == "dynamic" and inouts:
        # a state whose sources drive current through the cell (a line driven high
        # against a conducting path to a line driven low) is a conflict, not standby
        keep = [k for k, v in enumerate(p) if abs(v) < CONFLICT_W]
        if not keep:
            raise CharError(f"{dut.name}: {dut.corner.name}: every pin state draws more than {CONFLICT_W} W")
        notes["conflict_states"] = len(states) - len(keep)
        states, p = [states[k] for k in keep], [p[k] for k in keep]
    if kind in ("latch", "ff") and "IQ" in states[0]:
        # no output shows the stored value: one `when` per input vector, mean over the stored values
        merged = {}
        for st, v in zip(states, p):
            merged.setdefault(tuple((q, st[q]) for q in dut.inputs), []).append(v)
        states = [dict(k) for k in merged]
        p = [sum(v) / len(v) for v in merged.values()]
    return states, p, notes


# --------------------------------------------------------------------------- the kit latch, for comparison
def kit_corner(which) -> Corner:
    """A kit corner (corners.KIT) by Corner, by name (kit_typ) or by the rukeep corner it sits
    beside in the reports (typ -> kit_typ)."""
    if isinstance(which, Corner):
        return which
    c = corners.KIT.get(which) or corners.KIT.get(f"kit_{which}")
    if c is None:
        raise CharError(f"no kit corner {which!r} (known: {', '.join(corners.KIT)})")
    return c


def kit_leakage_states(cell: str, lib: Path) -> tuple:
    """([(when, pW)] of a kit cell's Liberty leakage_power groups, its cell_leakage_power)."""
    text = lib.read_text()
    m = re.search(rf"cell \({re.escape(cell)}\) \{{(.*?)\n    pin \(", text, re.S)
    if not m:
        raise CharError(f"{cell}: not in {lib}")
    body = m.group(1)
    states = [(w, float(v)) for v, w in
              re.findall(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "([^"]+)";', body)]
    total = float(re.search(r"cell_leakage_power : ([-\d.eE+]+);", body).group(1))
    return states, total


def _parse_when(when: str) -> dict:
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}


def kit_latch_leakage(which, work: Path, cell: str = "sg13g2_dlhq_1", enable: str = "GATE",
                      data: str = "D", q: str = "Q") -> dict:
    """The same leakage bench on the kit's latch (kit netlist, lv models) at kit corner `which`
    (kit_corner) over the kit Liberty's `when` states (of the typ Liberty for every corner)."""
    corner = kit_corner(which)
    states_lib, _ = kit_leakage_states(cell, kit.stdcell_lib(corners.KIT["kit_typ"].liberty))
    whens = [w for w, _ in states_lib]
    ports = subckt_ports(kit.STDCELL_SPICE.read_text(), cell)
    inputs = [p for p in ports if p in (enable, data)]
    states, stored = [], []
    for w in whens:
        d = _parse_when(w)
        states.append({p: d[p] for p in inputs})
        stored.append(d[q])
    sp = seq_spec(cell, {"kind": "latch", "latch": {"enable": enable, "data_in": data}, "function": {q: "IQ"}},
                  inputs, [q])
    dut = Dut(cell, kit.STDCELL_SPICE, ports, {**{p: "I" for p in inputs}, q: "O"}, corner)
    holds = stored_holds(dut, sp, [{**st, "IQ": iq} for st, iq in zip(states, stored)], Path(work) / corner.name)
    p = leakage(f"{cell} {corner.name} leakage", kit.STDCELL_SPICE, cell, ports, ("VDD", "VSS"), inputs, states,
                corner, Path(work) / corner.name / "leak", **holds)
    res = {"cell": cell, "corner": corner.name, "model": corner.model, "vdd": corner.vdd,
           "temp": corner.temp, "states": [{"when": w, "power": v} for w, v in zip(whens, p)]}
    if corner.liberty:
        sl, tot = kit_leakage_states(cell, kit.stdcell_lib(corner.liberty))
        res["liberty"] = {"states": [{"when": w, "power": v * 1e-12} for w, v in sl], "cell_leakage_power": tot * 1e-12}
    return res
