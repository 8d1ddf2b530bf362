"""Delays for the Verilog models, from the Liberty through SDF:  python -m rukeep.sdf

    python -m rukeep.sdf --corner typ --transition 0.15 --load 0.01 rk_inv_1 rk_nand2_1
    python -m rukeep.sdf --corner slow --transition 0.4 --load 0.03 --measure      # every cell with arcs

The models in views/rukeep.v carry zero path delays, as the kit's do; their `specify` paths name
the Liberty's arcs, and the delays come from the Liberty through an SDF that OpenSTA writes
(write_sdf): each instance's IOPATH delays interpolated from the corner's tables at the input
transition and load the instance sees, and, for a routed block, the INTERCONNECT delays of its
wires from the extracted parasitics.  Icarus annotates it with $sdf_annotate (iverilog -gspecify
-ginterconnect).

For cells (this command): a netlist (<out>/rk_sdf_cells.v) with one instance u_<cell> of each cell,
every pin a port of its own (<cell>_<pin>); every input driven with --transition (ns, 20-80 %),
every output loaded with --load (pF); OpenSTA writes <out>/rk_sdf_cells_<corner>.sdf.  With
--measure, Icarus walks every input of every cell with arcs (each input vector, then each pin
toggled alone) and the table gives every output edge's delay beside the Liberty's value there:
the arc without `when` of that pin to that output, bilinear in the tables (rukeep.libread).
For a block, rukeep.block writes one SDF per sign-off corner from the routed design and simulates
its netlist with each (block_sdf_script, for_icarus).

What Icarus 13 does with an SDF, and so what the models show:
  - it ignores COND: a state-dependent arc (xor2, xnor2, mux2, a21oi and o21ai B1) takes the SDF's
    unconditional IOPATH, which is the Liberty's arc without `when` (the characteriser writes the
    slowest state's there: tests/test_sdf.py holds it);
  - it reads TIMINGCHECK and drops it (no timing check runs in Icarus): setup, hold, recovery,
    removal and pulse widths are the STA's;
  - it cannot annotate INTERCONNECT on a net with an inout pin (the precharged lines and the held
    event inputs of a block), nor resolve the escaped names that a synthesised netlist holds: for a
    block, for_icarus renames those instances in a copy of the netlist and its SDF and leaves those
    nets' INTERCONNECT lines out, and counts them;
  - any other SDF error or warning from Icarus is an error here (icarus_problems).
"""
from __future__ import annotations

import argparse
import itertools
import random
import re
import sys
from pathlib import Path

from . import corners, jobs
from . import verilog as V
from .libread import DELAY_TYPES, arc_allows, bilinear, cell_arcs, parse_liberty
from .sdfcheck import unescape
from .library import BUILD, CELLS_DIR, ROOT

VIEWS = ROOT / "views"
OUT = BUILD / "sdf"
TOP = "rk_sdf_cells"
STEP_NS = 20.0          # time between two input steps of the walk (longer than any delay at its point)
TOL_NS = 0.001          # a model's delay against the Liberty's: Icarus rounds to 1 ps (timescale 1ns/1ps)
TIMEOUT = 600
ICARUS = ("-g2012", "-gspecify", "-ginterconnect")
# Icarus reads TIMINGCHECK and drops it; nothing else it says about an SDF is accepted
DROPPED = re.compile(r"SDF WARNING: .*TIMINGCHECK not supported")
DIR_WORD = {"I": "input", "O": "output", "B": "inout"}


class SdfError(Exception):
    pass


def liberty_path(corner: str, views: Path = VIEWS) -> Path:
    if corner not in corners.SIGNOFF:
        raise SdfError(f"corner {corner!r} is not a sign-off corner ({', '.join(corners.SIGNOFF)})")
    return Path(views) / f"{corners.SIGNOFF[corner].lib_name}.lib"


def fix_header(text: str) -> str:
    """write_sdf gives VOLTAGE and TEMPERATURE as min::max; Icarus takes the typical value
    (which it finds missing): the one corner's value is all three."""
    def one(m):
        lo, hi = m.group(2), m.group(3)
        if float(lo) != float(hi):
            raise SdfError(f"SDF {m.group(1)} {lo}::{hi}: one corner has one value")
        return f"({m.group(1)} {lo}:{lo}:{hi})"
    return re.sub(r"\((VOLTAGE|TEMPERATURE) ([-\d.]+)::([-\d.]+)\)", one, text)


WRITE_SDF = ("set sta_preset_clear_arcs_enabled 1",       # else the clear / preset IOPATHs are 0
             "unset_timing_derate")                       # the Liberty's delays: derates are the STA's margin


def write_sdf_lines(sdf: Path) -> list:
    return [*WRITE_SDF, f"write_sdf -include_typ -no_timestamp -no_version -digits 4 {{{sdf}}}"]


# ---------------------------------------------------------------------------
# cells

def cell_pins(names: list, build: Path = BUILD, cells_dir: Path = CELLS_DIR) -> dict:
    """{cell: [(pin, 'I'|'O'|'B')]} without the supplies, for the cells that have signal pins."""
    out = {}
    for n in names:
        try:
            pins = [(p, d) for p, d in V.cell_pins(n, build, cells_dir) if p not in V.SUPPLIES]
        except V.ModelError as e:
            raise SdfError(str(e)) from e
        if pins:
            out[n] = pins
    return out


def cells_netlist(pins: dict) -> str:
    """One instance u_<cell> of each cell, every pin a port <cell>_<pin>."""
    ports, inst = [], []
    for n, pl in pins.items():
        ports += [f"  {DIR_WORD[d]} {n}_{p}" for p, d in pl]
        inst.append(f"  {n} u_{n} ({', '.join(f'.{p}({n}_{p})' for p, _ in pl)});")
    return "\n".join([f"module {TOP} (", ",\n".join(ports), ");", *inst, "endmodule", ""])


def write_cells_sdf(corner: str, transition: float, load: float, names: list, out: Path = OUT,
                    views: Path = VIEWS, build: Path = BUILD) -> dict:
    """OpenSTA's SDF of the cells at one corner, input transition (ns) and load (pF):
    {'netlist', 'sdf', 'pins'}."""
    if not (transition > 0 and load > 0):
        raise SdfError(f"the input transition ({transition} ns) and the load ({load} pF) must be positive")
    lib = liberty_path(corner, views)
    if not lib.exists():
        raise SdfError(f"{lib} is missing (run the build first)")
    pins = cell_pins(names, build)
    if not pins:
        raise SdfError(f"none of {' '.join(names)} has a signal pin")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tag = f"{corner}_{transition:g}ns_{load:g}pF"
    net = out / f"{TOP}_{tag}.v"
    sdf = out / f"{TOP}_{tag}.sdf"
    net.write_text(cells_netlist(pins))
    tcl = out / f"{TOP}_{tag}.tcl"
    lines = [f"read_liberty {{{lib}}}", f"read_verilog {{{net}}}", f"link_design {TOP}"]
    if any(d == "I" for pl in pins.values() for _, d in pl):
        lines.append(f"set_input_transition {transition} [all_inputs]")
    if any(d == "O" for pl in pins.values() for _, d in pl):
        lines.append(f"set_load {load} [all_outputs]")
    tcl.write_text("\n".join(lines + write_sdf_lines(sdf) + ["exit", ""]))
    sdf.unlink(missing_ok=True)
    p = jobs.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                 timeout=TIMEOUT)
    log = p.stdout + p.stderr
    (out / f"{TOP}_{tag}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(r"\b(error|warning)\b", ln, re.I)]
    if p.returncode != 0 or bad or not sdf.exists():
        raise SdfError(f"OpenSTA did not write {sdf}: {(bad or log.splitlines()[-3:] or ['no output'])[0]}")
    sdf.write_text(fix_header(sdf.read_text()))
    return {"netlist": net, "sdf": sdf, "pins": pins}


# ---------------------------------------------------------------------------
# what Icarus says

def icarus_problems(log: str) -> list:
    """Every SDF error or warning of an Icarus run, except the timing checks it drops."""
    out = []
    for ln in log.splitlines():
        if re.search(r"SDF (ERROR|WARNING)|VPI error|Could not find net|intermodpath", ln) and not DROPPED.search(ln):
            out.append(ln.strip())
    return out


def compile_log(log: str) -> str:
    """iverilog's output without its note on each timing check it drops."""
    return "\n".join(ln for ln in log.splitlines() if "Timing checks are not supported" not in ln)


# ---------------------------------------------------------------------------
# a block's netlist and SDF for Icarus

def _instances(netlist: str) -> list:
    """[(master, instance, {pin: net})] of a flat structural netlist (escaped names kept as written,
    without the backslash and the closing blank)."""
    body = re.sub(r"//[^\n]*", "", netlist)
    out = []
    name = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
    for m in re.finditer(rf"^\s*([A-Za-z_][\w$]*)\s+({name})\s*\((.*?)\)\s*;", body, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "inout", "wire", "assign", "reg"):
            continue
        conns = {}
        for c in re.finditer(rf"\.(\w+)\s*\(\s*({name}(?:\s*\[\d+\])?)?\s*\)", m.group(3)):
            if c.group(2):
                conns[c.group(1)] = _plain(c.group(2))
        out.append((m.group(1), _plain(m.group(2)), conns))
    return out


def _plain(name: str) -> str:
    name = name.strip()
    return name[1:].strip() if name.startswith("\\") else re.sub(r"\s+", "", name)


def for_icarus(netlist: str, sdf_texts: dict, directions: dict) -> tuple:
    """(netlist, {key: sdf}, summary): a copy of a routed netlist and its SDFs that Icarus reads.
    Escaped instance names become plain identifiers (rk_sim_<name, \\W as _>), the same in both
    (nets keep their names: the VCD of the simulation names them as the STA does); the
    INTERCONNECT lines on a net with an inout pin (directions: {master: {pin: 'I'|'O'|'B'}}) are
    left out.  summary: {'renamed', 'interconnect', 'interconnect_left_out', 'left_out_max_ns'}."""
    insts = _instances(netlist)
    escaped = sorted({inst for _, inst, _ in insts if not re.fullmatch(r"[A-Za-z_][\w$]*", inst)})
    plain = set(re.findall(r"\b[A-Za-z_][\w$]*\b", re.sub(r"\\\S+\s", " ", netlist)))
    new = {}
    for e in escaped:
        n = "rk_sim_" + re.sub(r"\W", "_", e)
        if n in plain or n in new.values():
            raise SdfError(f"renaming the escaped name {e!r} for Icarus gives {n}, which the netlist already has")
        new[e] = n
    masters = "|".join(sorted({re.escape(m) for m, _, _ in insts})) or "(?!)"
    net_out = re.sub(rf"^(\s*(?:{masters})\s+)\\(\S+)\s", lambda m: m.group(1) + new.get(m.group(2), "\\" + m.group(2)) + " ",
                     netlist, flags=re.M)
    inout_nets = set()
    pin_net = {}
    for master, inst, conns in insts:
        for pin, net in conns.items():
            pin_net[(inst, pin)] = net
            if directions.get(master, {}).get(pin) == "B":
                inout_nets.add(net)

    def end_net(end: str) -> str:
        end = unescape(end)
        if "/" in end:
            inst, pin = end.rsplit("/", 1)
            return pin_net.get((inst, pin), end)
        return end

    def rename(end: str) -> str:
        raw = unescape(end)
        if "/" in raw:
            inst, pin = raw.rsplit("/", 1)
            return f"{new.get(inst, inst)}/{pin}" if inst in new else end
        return new.get(raw, end)

    sdf_out, summary = {}, {"renamed": len(new), "interconnect": 0, "interconnect_left_out": 0, "left_out_max_ns": 0.0}
    for key, text in sdf_texts.items():
        lines = []
        for ln in text.splitlines():
            m = re.match(r"(\s*\(INTERCONNECT )(\S+) (\S+)( .*)$", ln)
            if m:
                summary["interconnect"] += 1
                if end_net(m.group(2)) in inout_nets or end_net(m.group(3)) in inout_nets:
                    summary["interconnect_left_out"] += 1
                    vals = [float(v) for v in re.findall(r"[-\d.]+(?=[:)])", m.group(4))]
                    summary["left_out_max_ns"] = max([summary["left_out_max_ns"], *vals])
                    continue
                ln = m.group(1) + rename(m.group(2)) + " " + rename(m.group(3)) + m.group(4)
            else:
                m = re.match(r"(\s*\(INSTANCE )(\S+)(\).*)$", ln)
                if m:
                    ln = m.group(1) + rename(m.group(2)) + m.group(3)
            lines.append(ln)
        sdf_out[key] = "\n".join(lines) + "\n"
    return net_out, sdf_out, summary


# ---------------------------------------------------------------------------
# the delays the models show

RANDOM_TOGGLES = 48     # per input: the walk's tail of single toggles (the states a flip-flop reaches)


def walk(name: str, pl: list) -> list:
    """The stimulus of one cell: [(kind, {pin: value})], kind 'apply' (a whole input vector)
    or 'toggle' (one pin flipped).  Every input vector, and from each every pin flipped alone;
    then RANDOM_TOGGLES per input of single toggles drawn with a fixed seed (the cell's name),
    which take a stateful cell through its states (compare() names an arc no edge measured)."""
    ins = [p for p, d in pl if d == "I"]
    steps = []
    for vec in itertools.product((0, 1), repeat=len(ins)):
        for k, p in enumerate(ins):
            steps.append(("apply", dict(zip(ins, vec))))
            steps.append(("toggle", {p: 1 - vec[k]}))
    if ins:
        rng = random.Random(name)
        state = dict(zip(ins, (0,) * len(ins)))
        steps.append(("apply", dict(state)))
        for _ in range(RANDOM_TOGGLES * len(ins)):
            p = rng.choice(ins)
            state[p] = 1 - state[p]
            steps.append(("toggle", {p: state[p]}))
    return steps


def testbench(pins: dict, sdf: Path | None) -> tuple:
    """(Verilog text, {cell: [(time ns, kind, {pin: value}, {input: value} after it)]}): the walk of
    every cell at once, one step each STEP_NS; every output change printed as
    'E <cell> <pin> <value> <time ns>'."""
    L = ["`timescale 1ns / 1ps", "module tb;"]
    plan = {}
    for n, pl in pins.items():
        for p, d in pl:
            L.append(f"  {'reg' if d == 'I' else 'wire'} {n}_{p};")
    L.append(f"  {TOP} dut ({', '.join(f'.{n}_{p}({n}_{p})' for n, pl in pins.items() for p, _ in pl)});")
    for n, pl in pins.items():
        for p, d in pl:
            if d == "O":
                L.append(f'  always @({n}_{p}) $display("E {n} {p} %b %0.4f", {n}_{p}, $realtime);')
    L.append("  initial begin")
    if sdf is not None:
        L.append(f'    $sdf_annotate("{sdf}", dut);')
    L.append("  end")
    for n, pl in pins.items():
        steps = walk(n, pl)
        plan[n], state = [], {}
        L.append("  initial begin")
        for k, (kind, vals) in enumerate(steps):
            t = (k + 1) * STEP_NS
            state = {**state, **vals}
            plan[n].append((t, kind, vals, state))
            L.append(f"    #{STEP_NS:g} " + " ".join(f"{n}_{p} = 1'b{v};" for p, v in vals.items()))
        L.append("  end")
    last = max((len(v) for v in plan.values()), default=0)
    L.append(f"  initial #{(last + 2) * STEP_NS:g} $finish;")
    L.append("endmodule")
    return "\n".join(L) + "\n", plan


def events(log: str, plan: dict) -> list:
    """[{cell, pin, in_edge, output, out_edge, delay, inputs}] of the output changes that follow a
    lone toggle (inputs: every input's value after it); changes after a whole vector is applied
    are not arcs, and are dropped."""
    state = {}
    out = []
    for m in re.finditer(r"^E (\S+) (\S+) (\S) ([\d.]+)$", log, re.M):
        cell, pin, val, t = m.group(1), m.group(2), m.group(3), float(m.group(4))
        old = state.get((cell, pin))
        state[(cell, pin)] = val
        if old not in ("0", "1") or val not in ("0", "1"):
            continue
        steps = [s for s in plan[cell] if s[0] <= t + 1e-9]
        if not steps or steps[-1][1] != "toggle":
            continue
        t0, _, vals, inputs = steps[-1]
        (p, v), = vals.items()
        out.append({"cell": cell, "pin": p, "in_edge": "rise" if v else "fall", "output": pin,
                    "out_edge": "rise" if val == "1" else "fall", "delay": round(t - t0, 4), "inputs": inputs})
    return out


def simulate(pins: dict, sdf: Path | None, work: Path) -> list:
    """Icarus on the views' models: the walk, with `sdf` annotated (None: none); events()."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb, plan = testbench(pins, sdf)
    (work / "tb.v").write_text(tb)
    net = work / f"{TOP}.v"
    net.write_text(cells_netlist(pins))
    p = jobs.run(["iverilog", *ICARUS, "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(net),
                  str(VIEWS / "rukeep.v")], capture_output=True, text=True, timeout=TIMEOUT)
    if p.returncode != 0:
        raise SdfError(f"iverilog failed: {compile_log(p.stdout + p.stderr)[-600:]}")
    p = jobs.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True, timeout=TIMEOUT)
    log = p.stdout + p.stderr
    (work / "tb.log").write_text(log)
    probs = icarus_problems(log)
    if probs:
        raise SdfError(f"Icarus on {sdf}: {probs[0]} ({len(probs)} such lines; see {work / 'tb.log'})")
    return events(log, plan)


# ---------------------------------------------------------------------------
# the Liberty's values

def liberty_arcs(lib, cell: str) -> list:
    """The cell's delay arcs without `when` (the ones an SDF's unconditional IOPATH carries):
    rukeep.libread.cell_arcs of DELAY_TYPES."""
    if not lib.sub("cell", cell):
        raise SdfError(f"{cell}: not in the Liberty")
    return [a for a in cell_arcs(lib, cell, DELAY_TYPES) if not a["when"]]


def expected(arcs: list, ev: dict, transition: float, load: float) -> tuple:
    """(Liberty delay ns or None, why not)."""
    found = [a for a in arcs if a["related_pin"] == ev["pin"] and a["output"] == ev["output"]
             and arc_allows(a, ev["in_edge"], ev["out_edge"])]
    if not found:
        return None, f"no arc of the Liberty from {ev['pin']} {ev['in_edge']} to {ev['output']} {ev['out_edge']}"
    tab = found[0]["tables"].get(f"cell_{ev['out_edge']}")
    if tab is None:
        return None, f"the arc {ev['pin']} -> {ev['output']} has no cell_{ev['out_edge']} table"
    return bilinear(tab, transition, load), ""


def compare(evs: list, libtext: str, transition: float, load: float, tol: float = TOL_NS) -> dict:
    """Every measured edge against the Liberty: {'rows': [...], 'errors': [...], 'missing': [...]}.
    An edge fails when it differs from the Liberty by more than tol (ns), or has no arc; an arc
    table never measured is named in 'missing' (an error too)."""
    lib = parse_liberty(libtext)
    arcs = {}
    rows, errors, seen = [], [], set()
    for ev in evs:
        c = ev["cell"]
        if c not in arcs:
            arcs[c] = liberty_arcs(lib, c)
        want, why = expected(arcs[c], ev, transition, load)
        row = dict(ev, liberty=want, ok=want is not None and abs(ev["delay"] - want) <= tol + 1e-12)
        rows.append(row)
        where = f"{c} {ev['pin']} {ev['in_edge']} -> {ev['output']} {ev['out_edge']}"
        if want is None:
            errors.append(f"{where}: {why}")
        else:
            seen.add((c, ev["pin"], ev["output"], ev["out_edge"]))
            if not row["ok"]:
                errors.append(f"{where}: the model shows {ev['delay']:.4f} ns, the Liberty {want:.4f} ns")
    missing = []
    for c, al in arcs.items():
        for a in al:
            for edge in ("rise", "fall"):
                if f"cell_{edge}" in a["tables"] and (c, a["related_pin"], a["output"], edge) not in seen:
                    missing.append(f"{c} {a['related_pin']} -> {a['output']} {edge}: no edge of the walk measured it")
    return {"rows": rows, "errors": errors + missing, "missing": missing}


def timed_cells(corner: str, names: list | None = None, views: Path = VIEWS) -> list:
    """The cells (of names, else all) that have a delay arc in the corner's Liberty (the precharged
    cells have none: their models are functional)."""
    lib = parse_liberty(liberty_path(corner, views).read_text())
    out = []
    for n in sorted(names if names is not None else V.library.cell_names()):
        if lib.sub("cell", n) and liberty_arcs(lib, n):
            out.append(n)
    return out


def check(corner: str, transition: float, load: float, names: list | None = None, work: Path = OUT,
          tol: float = TOL_NS, sdf: Path | None = None) -> dict:
    """Write the cells' SDF, simulate their models with it, compare with the Liberty.
    sdf: annotate this file instead of the one written (a damaged copy, in the tests)."""
    names = timed_cells(corner, names)
    if not names:
        raise SdfError("no cell with a delay arc in the Liberty among those asked for")
    w = write_cells_sdf(corner, transition, load, names, work)
    bad = [n for n, pl in w["pins"].items() if any(d == "B" for _, d in pl)]
    if bad:
        raise SdfError(f"{' '.join(bad)}: an inout pin; the walk drives inputs only")
    evs = simulate(w["pins"], sdf or w["sdf"], Path(work) / f"icarus_{corner}_{transition:g}ns_{load:g}pF")
    res = compare(evs, liberty_path(corner).read_text(), transition, load, tol)
    res.update(sdf=w["sdf"], netlist=w["netlist"], cells=names)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells (default: every cell with a delay arc)")
    ap.add_argument("--corner", default="typ", help=f"sign-off corner ({', '.join(corners.SIGNOFF)})")
    ap.add_argument("--transition", type=float, required=True, help="input transition, ns (20-80 %%)")
    ap.add_argument("--load", type=float, required=True, help="output load, pF")
    ap.add_argument("--out", type=Path, default=OUT, help="folder for the netlist, SDF and logs")
    ap.add_argument("--measure", action="store_true", help="simulate the models with it and compare with the Liberty")
    a = ap.parse_args(argv)
    try:
        if not a.measure:
            names = a.cells or timed_cells(a.corner)
            w = write_cells_sdf(a.corner, a.transition, a.load, names, a.out)
            print(f"{w['sdf']} (netlist {w['netlist']}, {len(w['pins'])} cells)")
            return 0
        r = check(a.corner, a.transition, a.load, a.cells or None, a.out)
    except SdfError as e:
        print(f"rukeep.sdf: {e}", file=sys.stderr)
        return 1
    print(f"{r['sdf']}: {a.corner}, {a.transition:g} ns, {a.load:g} pF")
    print("| cell | arc | edges | model (ns) | Liberty (ns) | |")
    print("|---|---|---|---|---|---|")
    arcs = {}
    for row in r["rows"]:
        arcs.setdefault((row["cell"], f"{row['pin']} {row['in_edge']} -> {row['output']} {row['out_edge']}"), []).append(row)
    for (cell, arc), rows in sorted(arcs.items()):
        ds = sorted({x["delay"] for x in rows})
        libs = sorted({round(x["liberty"], 4) for x in rows if x["liberty"] is not None})
        print(f"| {cell} | {arc} | {len(rows)} | {' '.join(f'{d:.4f}' for d in ds)} | "
              f"{' '.join(f'{v:.4f}' for v in libs) or '-'} | {'ok' if all(x['ok'] for x in rows) else 'DIFFERS'} |")
    for e in r["errors"]:
        print(e, file=sys.stderr)
    return 1 if r["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
