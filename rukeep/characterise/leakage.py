"""Leakage per input state, and the same bench on the kit's latch for comparison.

* Leakage per input state: one `.op` of one cell instance per state, each with
  its own VDD source; power = sum of V*I over VDD and the input sources (gate
  and junction leakage through the inputs counted).  Latch states are first
  written by a transient, then held by `.nodeset`s from its final node voltages.
* States: every input combination (comb, tie); a latch / flip-flop's with every stored
  value it can hold; a dynamic (precharged-line) cell's every combination of its input and
  line pins (at most MAX_DYNAMIC_STATES, a seeded sample), less the states cell.toml calls
  `illegal` and those in which the sources drive more than CONFLICT_W through the cell (a
  driven conflict, not standby).
* A dynamic cell's state is held by `.nodeset`s from its logic (logic_nodesets): the
  switch-level evaluation of its own netlist (switchlevel.py), from precharge (every driven
  pin at 0) to the state's pin levels, gives each node that the state drives to a supply level
  (a precharged node kept or discharged, the gates behind it); a node it leaves undetermined
  gets none.  After the solve, every node a feedback loop holds (a keeper, a latch) must lie
  on its logic level's side of mid-supply (HELD), else the solve found another state and the
  cell fails.  A transient from precharge (state_nodesets) writes only the states the logic
  cannot: a loop that precharge does not set (rk_cam's latch while WE is low: whatever
  ngspice's power-up gives, as before) and a state whose solve does not converge from the
  logic (then the shunts of leakage()).  Against the transient-written states, every figure
  of every dynamic cell and corner moved by at most 0.02 %, but for rk_rdport at fast (a
  stack node between two lines at VDD: up to 1.9 %) and rk_keep's state with no leakage
  (|P| < 2e-18 W either way), where the solve's tolerance sets the figure; from the logic
  they are the converged ones (the same solve at abstol 1e-20, reltol 1e-6).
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
from ..expr import evaluate, parse_function, when_string
from ..spice import fmt
from .bench import CharError, Dut
from .netlists import has_devices, subckt_nets, subckt_ports
from .seqbench import expect, prep, seq_spec
from .switchlevel import Network

LEAK_CHUNK = 16      # cell instances per leakage deck
MAX_DYNAMIC_STATES = 16   # a dynamic cell with more pin states: a fixed sample of them (seeded, reproducible)
CONFLICT_W = 1e-6    # W: a dynamic-cell pin state drawing more is a driven conflict, not leakage
STEPPING_FAILED = "source stepping failed"   # the DC solve gave up: leakage() runs the state again with shunts
HELD = 0.5           # a node a feedback loop holds ends within HELD * VDD of its logic level, or the solve
                     # found another state (mid-supply: which side, not how close; leakage may pull a kept node)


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
                 held: list = None) -> str:
    """One instance per state; states: [{pin: 0/1}] over `inputs`.  shunt: with
    spice.OP_HELP (a shunt on every node), and the operating point written to
    op.raw so that the shunts' power can be taken off.  held: per state {node: 0/1}
    whose solved voltages the deck prints (R key=<state> held=<j> v=<V>, sorted by node)."""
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
        for j, n in enumerate(sorted(held[k]) if held and held[k] else []):
            lines += [f"let h{k}_{j} = v({n})", f'echo "R key={k} held={j} v=$&h{k}_{j}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_at(v, level: int, vdd: float) -> bool:
    """Whether a held node solved at v (V) is in its logic level's state: within HELD * vdd of it."""
    return isinstance(v, float) and abs(v - vdd * level) <= HELD * vdd


def leakage(title: str, netlist: Path, subckt: str, ports: list, supplies: tuple, inputs: list,
            states: list, corner: Corner, work: Path, nodesets: list = None, held: list = None,
            rewrite=None) -> list:
    """Leakage power (W) per state.  Small decks keep the DC solve quick; states held by
    .nodeset get a deck each (several kept / bistable instances at once can fail to
    solve where each alone converges).  A deck whose solve fails (STEPPING_FAILED) is run
    again state by state: with the nodesets rewrite(k) gives (if given: a transient that
    writes state k), then with a shunt on every node (spice.OP_HELP), whose power is taken off:
    nodes that float but for leakage (a dynamic cell's inner stack nodes at -40 C) can
    stop the plain solve (rk_add2_cfar at fast, one state in 16, from a transient's node
    voltages).  held: per state {node: 0/1}, nodes that must end on their level's side
    (held_at), else CharError."""
    if not states:
        return []
    chunk = 1 if nodesets else LEAK_CHUNK
    nodesets = list(nodesets) if nodesets else None

    def part(ns, first, n):     # the deck numbers its instances from 0
        return [renumber(d, first + k, k) for k, d in enumerate(ns[first:first + n])] if ns else None

    def solve(first, n, where, shunt=False):
        sl = slice(first, first + n)
        hs = part(held, first, n)
        deck = leakage_deck(title, netlist, subckt, ports, supplies, inputs, states[sl], corner,
                            part(nodesets, first, n), shunt, hs)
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
        for r in recs:
            if "held" in r:
                k = int(r["key"])
                node, level = sorted(hs[k].items())[int(r["held"])]
                if not held_at(r.get("v"), level, corner.vdd):
                    raise CharError(f"{title}: state {states[first + k]}: {node} solved at {r.get('v')} V, "
                                    f"its logic level is {level}: the solve found another state ({where})")
        if shunt:
            vals[0] -= spice.shunt_power(where / "op.raw")
        return vals

    vals = []
    for c0 in range(0, len(states), chunk):
        n = min(chunk, len(states) - c0)
        got = solve(c0, n, Path(work) / f"chunk{c0 // chunk}")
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
                   waves: list, corner: Corner, work: Path, t_end: float = 20.0) -> list:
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
    """(states, waves, spec) of a latch / flip-flop: every input vector with every
    stored value it can hold (a latch's follows data while enabled; clear forces
    0, preset 1), and the waveforms that write it: store the value, then (latch)
    the other inputs and last the enable / (flip-flop) the clock first, then the
    other inputs."""
    sp = seq_spec(name, info, inputs, outputs)
    clk, act, d = sp["clk"], sp["act"], sp["d"]
    states, waves = [], []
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
            waves.append(write_waves(sp, inputs, v, iq))
    return states, waves, sp


def _stored_states(dut: Dut, info: dict, work: Path) -> tuple:
    """(states named for `when`, input vectors, nodesets) of a latch / flip-flop: each state
    written by a transient, every output checked to show the stored value as its function
    says.  `when` names an output that shows IQ (or IQN) directly, else the states keep IQ
    (and are merged per input vector after the solve)."""
    name, corner, inputs = dut.name, dut.corner, dut.inputs
    states, waves, sp = seq_states(name, info, inputs, dut.outputs)
    finals = [{p: s[p] for p in inputs} for s in states]
    nodesets = state_nodesets(f"{name} {corner.name} leakage", dut.netlist, name, dut.ports, ("VDD", "VSS"),
                              inputs, waves, corner, work / "write")
    for k, st in enumerate(states):
        for o in dut.outputs:
            want = expect(sp, o, finals[k], st["IQ"])
            vo = nodesets[k][f"o{k}_{o.lower()}"]
            if abs(vo - corner.vdd * want) > 0.1 * corner.vdd:
                raise CharError(f"{name}: {corner.name}: state {when_string(finals[k])}, stored {st['IQ']}: "
                                f"{o} is {vo:.3f} V after the write, expected {want}")
    qpin, inv = (sp["q"], 0) if sp["q"] else (sp["qn"], 1) if sp["qn"] else (None, 0)
    if qpin:
        states = [{**{p: s[p] for p in inputs}, qpin: s["IQ"] ^ inv} for s in states]
    return states, finals, nodesets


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


def logic_nodesets(dut: Dut, driven: list, states: list, supplies: tuple = ("VDD", "VSS")) -> tuple:
    """(nodesets, held) per state of a dynamic cell, from the switch-level evaluation of its
    netlist (switchlevel.py; precharged and kept nodes have no unique DC state): every node the
    state drives to a supply level (Network.levels: not a level a threshold short, nor charge,
    nor X), at that level; and of those the nodes its feedback loops hold ({node: 0/1}), which
    leakage() checks after the solve.  A state in which a held node is X (a latch that
    precharge does not write: rk_cam with WE low) has nodesets None: the logic does not know
    the value the loop came up with.  Deck node names (port_nodes, inner_node)."""
    vdd, vss = supplies
    net = Network.from_netlist(dut.netlist.read_text(), dut.name, {vdd: 1, vss: 0}, driven)
    nodesets, held = [], []
    for k, st in enumerate(states):
        ports = port_nodes(k, dut.ports, supplies, driven)
        levels, logic = net.levels(st), net.state(st)
        name = {n: ports.get(n) or inner_node(k, n) for n in levels}
        undetermined = any(logic[n] is None for n in net.held)
        nodesets.append(None if undetermined else {name[n]: dut.corner.vdd * v for n, v in levels.items()})
        held.append({name[n]: levels[n] for n in net.held if n in levels})
    return nodesets, held


def precharge_nodesets(dut: Dut, driven: list, states: dict, work: Path) -> dict:
    """{k: nodesets} of a dynamic cell's states {k: state} (deck node names of instance k) from
    one transient that writes them: every pin from 0 V (precharge) to its level at 1 ns, read
    at 7.9 ns."""
    ks = sorted(states)
    waves = [{q: [(0, 0), (1.0, 0), (1.05, states[k][q])] for q in driven} for k in ks]
    ns = state_nodesets(f"{dut.name} {dut.corner.name} leakage", dut.netlist, dut.name, dut.ports,
                        ("VDD", "VSS"), driven, waves, dut.corner, work, t_end=8.0)
    return {k: renumber(ns[j], j, k) for j, k in enumerate(ks)}


def _dynamic_holds(dut: Dut, driven: list, states: list, work: Path) -> tuple:
    """(nodesets, held, rewrite) of a dynamic cell's states for leakage(): the logic's
    (logic_nodesets); the states whose loops it leaves undetermined written by one transient
    from precharge, and rewrite(k) the same for a state whose solve fails."""
    nodesets, held = logic_nodesets(dut, driven, states)
    unknown = {k: states[k] for k, ns in enumerate(nodesets) if ns is None}
    if unknown:
        for k, ns in precharge_nodesets(dut, driven, unknown, work / "write").items():
            nodesets[k] = ns

    def rewrite(k):
        return precharge_nodesets(dut, driven, {k: states[k]}, work / f"write{k}")[k]

    return nodesets, held, rewrite


def cell_leakage(dut: Dut, info: dict, inouts: list, work: Path) -> tuple:
    """(states, leakage W per state, notes for the result) of a cell: its inputs and inout
    lines (dynamic cells) driven by sources at every state."""
    kind = info["kind"]
    driven = dut.inputs + inouts
    nodesets = held = rewrite = None
    if kind in ("latch", "ff"):
        states, leak_states, nodesets = _stored_states(dut, info, work)
        notes = {"seq": {k: info[kind][k] for k in sorted(info[kind])}}
    else:
        states, notes = _pin_states(dut, info, driven)
        leak_states = states
        if kind == "dynamic" and has_devices(dut.netlist):
            nodesets, held, rewrite = _dynamic_holds(dut, driven, states, work)
    if has_devices(dut.netlist):
        p = leakage(f"{dut.name} {dut.corner.name} leakage", dut.netlist, dut.name, dut.ports, ("VDD", "VSS"),
                    driven, leak_states, dut.corner, work / "leak", nodesets=nodesets, held=held, rewrite=rewrite)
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
    title = f"{cell} {corner.name} leakage"
    sp = seq_spec(cell, {"kind": "latch", "latch": {"enable": enable, "data_in": data}, "function": {q: "IQ"}},
                  inputs, [q])
    waves = [write_waves(sp, inputs, st, q_) for st, q_ in zip(states, stored)]
    ns = state_nodesets(title, kit.STDCELL_SPICE, cell, ports, ("VDD", "VSS"), inputs, waves, corner,
                        Path(work) / f"{corner.name}_write")
    for k, st in enumerate(states):
        vq = ns[k][f"o{k}_{q.lower()}"]
        if abs(vq - corner.vdd * stored[k]) > 0.1 * corner.vdd:
            raise CharError(f"{title}: state {whens[k]}: Q is {vq:.3f} V after the write")
    p = leakage(title, kit.STDCELL_SPICE, cell, ports, ("VDD", "VSS"), inputs, states, corner,
                Path(work) / f"{corner.name}_op", nodesets=ns)
    res = {"cell": cell, "corner": corner.name, "model": corner.model, "vdd": corner.vdd,
           "temp": corner.temp, "states": [{"when": w, "power": v} for w, v in zip(whens, p)]}
    if corner.liberty:
        sl, tot = kit_leakage_states(cell, kit.stdcell_lib(corner.liberty))
        res["liberty"] = {"states": [{"when": w, "power": v * 1e-12} for w, v in sl], "cell_leakage_power": tot * 1e-12}
    return res
