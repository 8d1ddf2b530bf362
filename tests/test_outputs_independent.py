"""A flip-flop or latch with more than one state output (IQ and IQN) gives each output its
own driver: an output's delay must not depend on the load on the other output, which an
NLDM Liberty table (delay against the arc's own load only) cannot express.

Bench (ngspice through rukeep.spice on the build's extracted netlist
build/cells/<name>/pex/<name>.spice, full R and C; the corner typ of rukeep.corners): the clock (a latch: its enable) has active edges at
1, 9 and 17 ns and data goes 0 -> 1 -> 0 between them, so IQ rises at the second edge
and falls at the third; clear and preset are held inactive.  One deck holds one instance
per (measured output, load on the others): the measured output drives LOAD_FF, every
other output OTHER_FF[0] or OTHER_FF[1].  Delay: 50 % of the edge to 50 % of the output.
Each output's delay, on both of its edges, moves by less than BOUND when the other
outputs' load goes from light to heavy.

The damaged case: the same bench on the extracted netlist with the IQ output's inverter
rewired to take the IQN output as its input (the old rk_dfrbp_1, Q = !Q_N) must break
the bound.  Decks are written under build/test/<test>/, one ngspice thread each.
"""
import re
from pathlib import Path

from conftest import ROOT
from rukeep import library, spice
from rukeep.corners import corner

BUILD = ROOT / "build"
TYP = corner("typ")
LOAD_FF = 12.0                       # the measured output
OTHER_FF = (1.0, 100.0)              # the other outputs: light, heavy
BOUND = 0.02                         # largest relative change of a delay
EDGE_NS = 0.2                        # input transitions, 0-100 %
PERIOD_NS = 8.0                      # an output at 100 fF is within 0.1 % of its rail before the next edge
ACTIVE_NS = (1.0, 9.0, 17.0)         # the clock's (enable's) active edges; inactive half a period later
DATA_NS = (7.0, 15.0)                # data 0 -> 1, 1 -> 0 (clock inactive, 2 ns before the next edge)
STOP_NS = 21.0
STEP_PS = 10.0                       # largest time step (5 ps gives the same delays within 0.1 ps)


def state_outputs(info: dict) -> dict:
    """{output pin: "IQ" | "IQN"} from cell.toml ([function] and the latch's out/out_n)."""
    st = info.get(info["kind"], {})
    fn = {p: f.replace(" ", "") for p, f in info["function"].items()}
    if "out" in st:
        fn.setdefault(st["out"], "IQ")
    if "out_n" in st:
        fn.setdefault(st["out_n"], "IQN")
    return {p: f for p, f in fn.items() if f in ("IQ", "IQN")}


def cells_to_check() -> list:
    """Every cell of kind ff or latch in cells/ with more than one IQ / IQN output."""
    out = []
    for n in library.cell_names():
        info = library.cell_info(n)
        if info["kind"] in ("ff", "latch") and len(state_outputs(info)) > 1:
            out.append(n)
    return out


def pin_level(expr: str, name: str, what: str) -> tuple:
    """(pin, level at which expr is true) for "X" or "!X"."""
    m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", expr)
    assert m, f"{name}: {what} = {expr!r}: the bench drives a pin or its inverse only"
    return m.group(2), 0 if m.group(1) else 1


def subckt_ports(text: str, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    assert m, f"{name}: no .subckt {name} in the netlist"
    return m.group(1).split()


def stimulus(name: str, info: dict, ports: list) -> tuple:
    """({input pin: PWL text}, event pin, event active level) for the sequence in the docstring."""
    st = info[info["kind"]]
    vdd = TYP.vdd
    if info["kind"] == "ff":
        ev, ev_on = pin_level(st["clocked_on"], name, "clocked_on")
        data, d_on = pin_level(st["next_state"], name, "next_state")
    else:
        ev, ev_on = pin_level(st["enable"], name, "enable")
        data, d_on = pin_level(st["data_in"], name, "data_in")

    def pwl(changes: list, start: int) -> str:
        """The level `start`, toggled at each of the times `changes`."""
        events = [(0.0, start)] + [(t, (start + k + 1) % 2) for k, t in enumerate(changes)]
        return spice.pwl(spice.ramps(events, EDGE_NS), vdd)

    edges = sorted(list(ACTIVE_NS) + [t + PERIOD_NS / 2 for t in ACTIVE_NS])
    src = {ev: pwl(edges, 1 - ev_on), data: pwl(list(DATA_NS), 1 - d_on)}
    for key in ("clear", "preset"):
        if key in st:
            pin, on = pin_level(st[key], name, key)
            src[pin] = f"0n {(1 - on) * vdd:g}"
    outs = state_outputs(info)
    rest = [p for p in ports if p not in src and p not in outs and p not in ("VDD", "VSS")]
    assert not rest, f"{name}: the bench does not know how to drive {rest}"
    return src, ev, ev_on


def deck(name: str, netlist: Path, info: dict) -> tuple:
    """The deck text and the instances: [(tag, measured output, other load fF, {port: node})]."""
    ports = subckt_ports(netlist.read_text(), name)
    src, ev, ev_on = stimulus(name, info, ports)
    outs = list(state_outputs(info))
    title = f"{name}: output delay against the other outputs' load ({TYP.model}, {TYP.vdd:g} V, {TYP.temp:g} C)"
    L = [spice.header(title, TYP, options=None) + f".include {netlist}", f"VVDD VDD 0 {TYP.vdd:g}", "VVSS VSS 0 0"]
    L += [f"V_{p} {p} 0 PWL({w})" for p, w in src.items()]
    inst = []
    for o in outs:
        for k, other in enumerate(OTHER_FF):
            tag = f"{o}_{k}"
            nodes = {p: (f"{p}_{tag}" if p in outs else p) for p in ports}
            L.append(f"X{tag} {' '.join(nodes[p] for p in ports)} {name}")
            for p in outs:
                L.append(f"C_{p}_{tag} {nodes[p]} 0 {LOAD_FF if p == o else other:g}f")
            inst.append((tag, o, other, nodes))
    probes = [ev] + [nodes[o] for _, o, _, nodes in inst]
    L += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p",
          f"wrdata out.txt {' '.join(f'v({p})' for p in probes)}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", inst, ev, ev_on


def run_ngspice(work: Path, text: str) -> tuple:
    """Run the deck in `work` (rukeep.spice.run); (column names, rows) of its out.txt."""
    spice.run(text, work, f"output delay bench ({work})")
    return spice.read_wrdata(work / "out.txt")


def crossing(rows: list, col: int, level: float, rising: bool, t0: float, t1: float) -> float:
    """First time in [t0, t1] where column col crosses level in the given direction (interpolated)."""
    for a, b in zip(rows, rows[1:]):
        if b[0] < t0 or a[0] > t1:
            continue
        va, vb = a[col], b[col]
        if (va < level <= vb) if rising else (va > level >= vb):
            return a[0] + (level - va) * (b[0] - a[0]) / (vb - va)
    return float("nan")


def delays(name: str, netlist: Path, work: Path) -> dict:
    """{(output, "rise" | "fall"): {other load fF: delay ps}} on netlist, one ngspice run."""
    info = library.cell_info(name)
    text, inst, ev, ev_on = deck(name, netlist.resolve(), info)
    head, rows = run_ngspice(work, text)
    col = {h.lower(): k for k, h in enumerate(head)}
    half = TYP.vdd / 2
    fn = state_outputs(info)
    out = {}
    for tag, o, other, nodes in inst:
        for t, iq in ((ACTIVE_NS[1], 1), (ACTIVE_NS[2], 0)):       # IQ after that edge
            lo, hi = t * 1e-9, (t + PERIOD_NS) * 1e-9
            t_ev = crossing(rows, col[f"v({ev.lower()})"], half, ev_on == 1, lo, hi)
            level = iq if fn[o] == "IQ" else 1 - iq
            t_o = crossing(rows, col[f"v({nodes[o].lower()})"], half, level == 1, lo, hi)
            edge = "rise" if level == 1 else "fall"
            assert t_ev == t_ev and t_o == t_o, \
                f"{name}: {o} ({tag}) does not {edge} after the active edge at {t:g} ns; see {work}"
            out.setdefault((o, edge), {})[other] = (t_o - t_ev) * 1e12
    return out


def spread(d: dict) -> dict:
    """{(output, edge): relative change of the delay from the light to the heavy other load}."""
    return {k: abs(v[OTHER_FF[1]] - v[OTHER_FF[0]]) / v[OTHER_FF[0]] for k, v in d.items()}


def report(d: dict) -> str:
    return "; ".join(f"{o} {e}: {v[OTHER_FF[0]]:.1f} ps / {v[OTHER_FF[1]]:.1f} ps ({spread(d)[(o, e)]:+.2%})"
                     for (o, e), v in sorted(d.items()))


def extracted(name: str) -> Path:
    nl = BUILD / "cells" / name / "pex" / f"{name}.spice"
    assert nl.exists(), f"{nl} is missing: run the build (make) first"
    return nl


def rewire_to_other_output(text: str, name: str, q: str, qn: str) -> str:
    """The devices that drive output q from a supply (its output inverter) take output qn
    as their gate instead: q = !qn, as in a buffer chain."""
    def net(node):
        return node.split(".")[0]
    lines, changed = text.splitlines(), []
    for i, ln in enumerate(lines):
        t = ln.split()
        if not ln.startswith("X") or len(t) < 6:
            continue
        d, s = net(t[1]), net(t[3])
        if {d, s} & {q} and {d, s} & {"VDD", "VSS"}:
            t[2] = qn
            lines[i] = " ".join(t)
            changed.append(t[5])
    assert sorted(changed) == ["sg13_hv_nmos", "sg13_hv_pmos"], \
        f"{name}: expected one NMOS and one PMOS from {q} to a supply, found {changed}"
    return "\n".join(lines) + "\n"


def test_some_cell_is_checked():
    cells = cells_to_check()
    assert "rk_dfrbp_1" in cells, cells


def test_output_delay_independent_of_other_load(work):
    failures, seen = [], []
    for n in cells_to_check():
        d = delays(n, extracted(n), work / n)
        seen.append(f"{n}: {report(d)}")
        failures += [f"{n}: {o} {e} delay moves {r:.2%} (bound {BOUND:.0%})"
                     for (o, e), r in spread(d).items() if not r < BOUND]
        assert len(d) == 2 * len(state_outputs(library.cell_info(n))), d
    print("\n".join(seen))
    assert not failures, "\n".join(failures + seen)


def test_output_driven_from_other_output_fails(work):
    """Damage: the IQ output's inverter takes the IQN output as its input."""
    for n in cells_to_check():
        fn = state_outputs(library.cell_info(n))
        q = next(p for p, f in fn.items() if f == "IQ")
        qn = next(p for p, f in fn.items() if f == "IQN")
        text = extracted(n).read_text()
        bad = work / n / f"{n}_damaged.spice"
        bad.parent.mkdir(parents=True)
        bad.write_text(rewire_to_other_output(text, n, q, qn))
        assert bad.read_text() != text
        d = delays(n, bad, work / n / "sim")
        worst = max(r for (o, e), r in spread(d).items() if o == q)
        print(f"{n} damaged: {report(d)}")
        assert worst >= BOUND, f"{n}: {q} driven from {qn}, yet its delay moves only {worst:.2%}: {report(d)}"
