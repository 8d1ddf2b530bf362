"""Does the extracted cell do what its Verilog model says?  python -m rukeep.benches.simulate CELL...

Per cell and corner, one ngspice run of the extracted netlist (rukeep.pex) and
one Icarus run of the cell's Verilog model (rukeep.verilog, the same text as in
views/rukeep.v) on the same input vectors:

  corners   CORNERS of the project's corner table (rukeep.corners): typ and slow
  vectors   comb: every input combination, in Gray-code order (one input changes
                  per step);  tie: one step (the constant);
            latch/ff: a walk over (input vector, stored bit) that takes every
                  one-input change from every reachable state with both stored
                  values, after a prefix that sets the stored bit; made from
                  the cell.toml [latch]/[ff] description.
  bench     inputs are PWL sources (0.1 ns edges) held for one step of 10 ns;
            every output drives 10 fF;  `.option rshunt=1e12` gives floating
            nodes a DC path (a cut node then reads as a level, not a failed run).
  compare   each output is sampled at 70 % and 90 % of every step and digitised
            (>= 0.8 VDD: 1, <= 0.2 VDD: 0, else X); a sample that is X, differs
            between the two times, or differs from the Icarus value at 90 % fails,
            naming cell, corner, step, input vector and both values.  Steps where
            the model output is still x (the stored bit not yet set) are skipped.
  tap/fill  a DC test: at the corner's supply, |I(VDD)| < 1 nA (leakage only,
            no short), and every extracted conductor is on VDD or VSS (no rail
            cut: rukeep.pex reports no inner net).

Work files: build/cells/<name>/sim/<corner>/.  Any difference is an error.
"""
from __future__ import annotations

import re
import shutil
import sys
import time
from collections import deque
from pathlib import Path

from .. import jobs, library, pex, spice, verilog
from ..corners import corner as corner_of
from ..library import BUILD, CELLS_DIR

CORNERS = ("typ", "slow")        # the check's corners, by name in rukeep.corners
STEP_NS = 10.0
EDGE_NS = 0.1
LOAD_FF = 10.0
SAMPLES = (0.7, 0.9)
HI, LO = 0.8, 0.2
DC_LIMIT_A = 1e-9


class SimError(Exception):
    pass


# ---------------------------------------------------------------------------
# vectors

def gray(n: int) -> list:
    return [i ^ (i >> 1) for i in range(1 << n)]


def _bits(code: int, inputs: list) -> dict:
    return {p: (code >> (len(inputs) - 1 - k)) & 1 for k, p in enumerate(inputs)}


def next_state(st: dict, prev: dict | None, cur: dict, q):
    """Stored bit after moving from input vector prev to cur (q may be None = unknown)."""
    ev = verilog.evaluate

    def one(qv):
        if st["type"] == "latch":
            if "clear" in st and ev(st["clear"], cur) == 1:
                return 0
            if "preset" in st and ev(st["preset"], cur) == 1:
                return 1
            return ev(st["data_in"], cur) if ev(st["enable"], cur) == 1 else qv
        if "clear" in st and ev(st["clear"], cur) == 1:
            return 0
        if "preset" in st and ev(st["preset"], cur) == 1:
            return 1
        if prev is not None and ev(st["clocked_on"], prev) == 0 and ev(st["clocked_on"], cur) == 1:
            return ev(st["next_state"], cur)
        return qv
    if q is None:
        a, b = one(0), one(1)
        return a if a == b else None
    return one(q)


def walk(name: str, st: dict, inputs: list) -> tuple:
    """Input vectors (codes) for a sequential cell, and (covered, reachable) edge counts."""
    n = len(inputs)
    vec = [_bits(c, inputs) for c in range(1 << n)]

    def move(c, q, bit):
        c2 = c ^ (1 << (n - 1 - bit))
        return c2, next_state(st, vec[c], vec[c2], q)

    # prefix: shortest path from (0, unknown) to a known stored bit
    start = (0, next_state(st, None, vec[0], None))
    seen, prev, dq = {start}, {start: None}, deque([start])
    goal = start if start[1] is not None else None
    while dq and goal is None:
        s = dq.popleft()
        for bit in range(n):
            t = move(s[0], s[1], bit)
            if t not in seen:
                seen.add(t)
                prev[t] = s
                dq.append(t)
                if t[1] is not None:
                    goal = t
                    break
    if goal is None:
        raise SimError(f"{name}: no input sequence sets the stored bit of the [{st['type']}] model")
    path, s = [], goal
    while s is not None:
        path.append(s)
        s = prev[s]
    path.reverse()
    seq = [p[0] for p in path]
    # every (state, one-input change) reachable from there
    reach, dq = {goal}, deque([goal])
    while dq:
        s = dq.popleft()
        for bit in range(n):
            t = move(s[0], s[1], bit)
            if t not in reach:
                reach.add(t)
                dq.append(t)
    todo = {(s, bit) for s in reach for bit in range(n)}
    cur = goal
    while todo:
        free = [bit for bit in range(n) if (cur, bit) in todo]
        if free:
            todo.discard((cur, free[0]))
            cur = move(cur[0], cur[1], free[0])
            seq.append(cur[0])
            continue
        # nearest state with an edge left
        back, dq, found = {cur: None}, deque([cur]), None
        while dq and found is None:
            s = dq.popleft()
            for bit in range(n):
                t = move(s[0], s[1], bit)
                if t not in back:
                    back[t] = (s, bit)
                    if any((t, b) in todo for b in range(n)):
                        found = t
                        break
                    dq.append(t)
        if found is None:
            raise SimError(f"{name}: state walk stuck with {len(todo)} transitions left")
        hops, s = [], found
        while back[s] is not None:
            hops.append(back[s])
            s = back[s][0]
        for s, bit in reversed(hops):
            todo.discard((s, bit))
            cur = move(s[0], s[1], bit)
            seq.append(cur[0])
    return seq, len(reach) * n


def vectors(name: str, beh: dict) -> tuple:
    """(list of input dicts, note) for the functional check."""
    inputs = beh["inputs"]
    if beh["kind"] == "tie":
        return [{}], "1 step (constant)"
    if beh["state"] is None:
        codes = gray(len(inputs))
        return [_bits(c, inputs) for c in codes], f"{len(codes)} input combinations"
    codes, edges = walk(name, beh["state"], inputs)
    return [_bits(c, inputs) for c in codes], f"{len(codes)} steps covering {edges} state transitions"


# ---------------------------------------------------------------------------
# ngspice (rukeep.spice: runner, deck pieces, readers)

def deck(name: str, netlist: Path, ports: list, inputs: list, outputs: list, vecs: list, corner: str) -> str:
    c = corner_of(corner)
    stop = len(vecs) * STEP_NS
    L = [spice.header(f"rukeep functional check of {name} at {corner} ({c.model}, {c.vdd} V, {c.temp:g} C)", c,
                      ".option rshunt=1e12") + f".include {netlist}",
         f"VVDD VDD 0 {c.vdd:g}",
         "VVSS VSS 0 0"]
    for p in inputs:
        steps = [(k * STEP_NS, v[p]) for k, v in enumerate(vecs)]
        L.append(f"V_{p} {p} 0 PWL({spice.pwl(spice.ramps(steps, EDGE_NS), c.vdd)})")
    for p in outputs:
        L.append(f"C_{p} {p} 0 {LOAD_FF:g}f")
    L.append(f"XDUT {' '.join(ports)} {name}")
    L += [".control", "set wr_singlescale", "set wr_vecnames",
          f"tran {STEP_NS / 50:g}n {stop:g}n", f"wrdata out.txt {' '.join(f'v({p})' for p in outputs)}",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_ngspice(name: str, text: str, work: Path, what: str) -> str:
    """spice.run, its failure named as this check's."""
    try:
        return spice.run(text, work, f"{name}: {what}")
    except spice.SpiceError as e:
        raise SimError(str(e)) from None


def sample(rows: list, col: int, t: float) -> float:
    lo, hi = 0, len(rows) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rows[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    (t0, v0), (t1, v1) = (rows[lo][0], rows[lo][col]), (rows[hi][0], rows[hi][col])
    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def digitise(v: float, vdd: float) -> str:
    return "1" if v >= HI * vdd else "0" if v <= LO * vdd else "X"


# ---------------------------------------------------------------------------
# Icarus

def run_icarus(name: str, model: str, inputs: list, outputs: list, vecs: list, work: Path) -> list:
    """Outputs of the Verilog model sampled at 90 % of every step: list of {pin: '0'|'1'|'x'|'z'}."""
    work.mkdir(parents=True, exist_ok=True)
    step = 10
    tb = ["`timescale 1ns / 1ps", "module rk_tb;"]
    tb += [f"    reg {p};" for p in inputs] + [f"    wire {p};" for p in outputs]
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    tb.append(f"    {name} dut ({conns});")
    tb.append("    initial begin")
    for v in vecs:
        assigns = " ".join(f"{p} = 1'b{v[p]};" for p in inputs)
        fmt = "".join("%b" for _ in outputs)
        args = ", ".join(outputs)
        tb.append(f"        {assigns} #{step * 0.9:g} $display(\"S {fmt}\"{', ' if outputs else ''}{args}); #{step * 0.1:g};")
    tb += ["        $finish;", "    end", "endmodule", ""]
    (work / "model.v").write_text(model)
    (work / "tb.v").write_text("\n".join(tb))
    p = jobs.run(["iverilog", "-g2012", "-o", "tb.vvp", "model.v", "tb.v"], cwd=work,
                       capture_output=True, text=True, timeout=120)
    if p.returncode != 0:
        raise SimError(f"{name}: Icarus cannot compile the Verilog model: {(p.stderr or p.stdout).strip()[-300:]}")
    p = jobs.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True, timeout=120)
    got = [l[2:] for l in p.stdout.splitlines() if l.startswith("S ")]
    if p.returncode != 0 or len(got) != len(vecs):
        raise SimError(f"{name}: Icarus run of the Verilog model failed: {(p.stderr or p.stdout).strip()[-300:]}")
    return [dict(zip(outputs, g.lower())) for g in got]


# ---------------------------------------------------------------------------
# the checks

def functional(name: str, netlist: Path, beh: dict, ports: list, model: str, corner: str, work: Path) -> dict:
    inputs, outputs = beh["inputs"], list(beh["outputs"])
    vecs, note = vectors(name, beh)
    c = corner_of(corner)
    lib, vdd, temp = c.model, c.vdd, c.temp
    ref = run_icarus(name, model, inputs, outputs, vecs, work / "icarus")
    run_ngspice(name, deck(name, netlist, ports, inputs, outputs, vecs, corner), work, f"the {corner} run")
    try:
        head, rows = spice.read_wrdata(work / "out.txt")
    except spice.SpiceError as e:
        raise SimError(f"{name}: {e}") from None
    if len(head) != len(outputs) + 1:
        raise SimError(f"{name}: ngspice wrote columns {head}, expected time and {outputs}")
    errors, compared = [], 0
    for k, v in enumerate(vecs):
        for j, o in enumerate(outputs):
            want = ref[k][o]
            if want not in "01":
                if beh["state"] is None:
                    errors.append(f"{name}: {corner}: step {k} inputs {_fmt(v)}: the Verilog model gives {o}={want}")
                continue
            got = [digitise(sample(rows, j + 1, (k + f) * STEP_NS * 1e-9), vdd) for f in SAMPLES]
            compared += 1
            if got[-1] != want or got[0] != got[-1]:
                volts = sample(rows, j + 1, (k + SAMPLES[-1]) * STEP_NS * 1e-9)
                errors.append(f"{name}: {corner} ({lib} {vdd:g} V {temp:g} C): step {k} inputs {_fmt(v)}: "
                              f"extracted {o}={got[-1]} ({volts:.3f} V"
                              + (f", {got[0]} at {SAMPLES[0]:.0%}" if got[0] != got[-1] else "")
                              + f"), Verilog model {o}={want}")
    return {"errors": errors, "vectors": len(vecs), "compared": compared, "note": note}


def dc_test(name: str, netlist: Path, ports: list, corner: str, work: Path, inner: list) -> dict:
    c = corner_of(corner)
    lib, vdd, temp = c.model, c.vdd, c.temp
    errors = []
    if inner:
        errors.append(f"{name}: extracted net(s) {', '.join(inner)} are on neither VDD nor VSS (a rail or strap is cut)")
    for s in ("VDD", "VSS"):
        if s not in ports:
            errors.append(f"{name}: no {s} port")
    if errors:
        return {"errors": errors}
    text = spice.header(f"rukeep DC test of {name} at {corner}", c, options=None) + "\n".join([
        f".include {netlist}", f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0", f"XDUT {' '.join(ports)} {name}",
        ".control", "op", "print i(VVDD)", "quit", ".endc", ".end", ""])
    log = run_ngspice(name, text, work, f"the {corner} DC test")
    m = re.search(r"i\(vvdd\)\s*=\s*([-+0-9.eE]+)", log, re.I)
    if not m:
        raise SimError(f"{name}: no supply current in the ngspice output; see {work}/ngspice.log")
    i = abs(float(m.group(1)))
    if i >= DC_LIMIT_A:
        errors.append(f"{name}: {corner} ({lib} {vdd:g} V {temp:g} C): supply current {i:.3g} A "
                      f">= {DC_LIMIT_A:g} A (more than leakage)")
    return {"errors": errors, "supply_current_A": float(f"{i:.4g}")}


def _fmt(v: dict) -> str:
    return " ".join(f"{p}={b}" for p, b in v.items()) or "(none)"


def check(name: str, out_dir: Path, corner: str, netlist: Path | None = None, model: str | None = None,
          work: Path | None = None, cells_dir: Path = CELLS_DIR, build: Path = BUILD) -> dict:
    """One corner of the check on the extracted netlist (or another netlist / model, for tests)."""
    out_dir = Path(out_dir)
    netlist = Path(netlist or out_dir / "pex" / f"{name}.spice").resolve()
    work = Path(work or out_dir / "sim" / corner)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if not netlist.exists():
        raise SimError(f"{name}: extracted netlist {netlist} is missing")
    ports, _ = pex.schematic_ports(netlist.read_text(), name)
    try:
        info = library.cell_info(name, cells_dir)
        pins = verilog.cell_pins(name, build, cells_dir)
        beh = verilog.behaviour(name, info, pins)
        model = model if model is not None else verilog.module_text(name, info, pins)
    except verilog.ModelError as e:
        return {"errors": [str(e)]}
    except Exception as e:
        return {"errors": [f"{name}: {e}"]}
    if [p for p, _ in pins] != ports:
        return {"errors": [f"{name}: netlist ports {ports} differ from the schematic's {[p for p, _ in pins]}"]}
    if beh["kind"] == "dynamic":
        return {"errors": [], "note": "dynamic cell: no static vectors; checked by its own precharge/evaluate bench"}
    if beh["kind"] in ("tap", "fill"):
        inner = []
        js = netlist.parent / f"{name}.json"
        if js.exists():
            import json
            inner = json.loads(js.read_text()).get("inner_nets", [])
        return dc_test(name, netlist, ports, corner, work, inner)
    return functional(name, netlist, beh, ports, model, corner, work)


def step(name: str, out_dir: Path, res: dict) -> dict:
    """The build's cell step (after the extraction): the check at every corner of CORNERS."""
    t0 = time.time()
    out = {"errors": []}
    sims = {}
    for corner in CORNERS:
        t1 = time.time()
        try:
            r = check(name, out_dir, corner)
        except SimError as e:
            r = {"errors": [str(e)]}
        errs = r.pop("errors")
        out["errors"] += errs
        r["failures"] = len(errs)
        r["seconds"] = round(time.time() - t1, 1)
        sims[corner] = r
    out["sim"] = sims
    out["sim_seconds"] = round(time.time() - t0, 1)
    return out


CELL_STEP = step


def main(argv=None) -> int:
    """Extract each named cell (or every cell) of the build again, then check it."""
    names = (argv if argv is not None else sys.argv[1:]) or library.cell_names()
    bad = 0
    for n in names:
        out = BUILD / "cells" / n
        r = pex.step(n, out, {})
        if not r["errors"]:
            r = step(n, out, {})
        print(f"{n:14s} {'ok' if not r['errors'] else 'FAILED'}  {r.get('sim_seconds', '-')} s  {r.get('sim', '')}")
        for e in r["errors"]:
            print(f"    {e}")
        bad += bool(r["errors"])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
