"""The energy bench of the two-bit dynamic adders (issue 6):
    python -m rukeep.benches.adder --full        the full sweep: reports/adder.json, adder.md, adder.svg
    python -m rukeep.benches.adder               the build's check: its vectors at the check points
                                                 against reports/adder.json
    python -m rukeep.benches.adder --per-vector  re-run the check points with all vectors and put their
                                                 per-vector data into reports/adder.json (the rest unchanged)
    python -m rukeep.benches.adder --report      rewrite adder.md / adder.svg from reports/adder.json

Four cells in a ripple (an 8-bit adder), 10 fF on every output, the 100
vectors of tests/cases/adder_vectors.txt, one four-phase cycle per vector:

    t = 0         Req falls: precharge; the carry-in rails of stage 0 fall
    t = T/8       operands a, b change (bundled data, valid long before Req rises)
    t = T/2       Req rises and one carry-in rail of stage 0 rises: evaluate
    t = T         end of the cycle (Req falls again)

A cycle counts as correct when, at the end of the precharge half, every output
is low, and at the end of the evaluate half every sum bit and every carry pair
(dual-rail, exactly one rail high) is right.  Delay is Req rising (50 %) to the
last carry-out of stage 3 (co_t or co_f) rising through 50 %; energy is the
integral of VDD x I(VDD) of the adders' own supply over the cycle (the ideal
sources that drive a, b, Req and the carry-in are not counted).  A first
warm-up cycle is not counted.

One ngspice run per (netlist kind, ordering, supply) covers all 100 vectors;
runs go in parallel.  The full sweep goes down from the typical supply (3.3 V) in
0.1 V steps with the models and temperature of the typical corner (SWEEP_CORNER,
rukeep.corners), and stops at the first supply where not all 100 vectors are
correct; it also runs the checks (kit models unchanged at 3.3 V, SLOW_CORNERS).  It takes
hours of CPU (each run is three to four minutes of ngspice per 100 vectors at
3.3 V, and there are ~30 supplies x 2 orderings x 2 netlist kinds), too much for
every build.  reports/adder.json keeps every vector's energy, delay and correctness
at the check points (check_points(): 3.3 V of each sweep), and the build's step
(step()) re-runs the first SUBSET = 12 vectors of the list there (4 runs, in
parallel), each compared with its committed value: it fails if one is wrong, if its
energy or delay differs by more than REL_TOL, or if the report is not what the
sweep gives.

Why the first vectors of the list, and not a seeded random subset each run after
its predecessor as a warm-up cycle: at 3.3 V such a vector does not give the full
run's value within REL_TOL.  Every vector after only its predecessor (and another
vector before that than in the full run), at the four check points: 148 of the
400 differ by more than REL_TOL in energy or delay, by up to -2.3 % in energy and
+3.9 % in delay.  The cause is the state that a cycle inherits: nodes inside the
NMOS stacks (between series transistors, above the Req foot) are not precharged;
they keep the charge of the last evaluation that reached them, which may be several
vectors back.  Vector 59 (schematic rk_add2_cnear) at the end of its precharge half:
36 of the 152 stack nodes of the four cells differ by more than 0.1 V between the
full run and the run after its predecessor only (x3.m_s1_3: 0.21 against 1.69 V).
After 1, 2 and 3 warm-up cycles, seven of the vectors furthest off there differ by
up to 0.8 / 0.2 / 0.16 % in energy and 2.8 / 0.50 / 0.52 % in delay; the solver's
time steps, which depend on the whole run, add to that (the default options
against reltol=1e-4, on the same 100 vectors there: up to 1.1 % in a vector's energy
and 1.6 % in its delay).  The
first vectors of the list, in one run from the same start, are the same solve as
the full run's first cycles: the first 24 gave exactly the committed values.  They
are as random as any draw (the list is random.Random(SEED)); the first 12 have
both carry-in values, both carry-out rails, every sum bit both ways, and the
fastest and least-energy vector of every check point, and delays up to 91 to 99 %
of the slowest.  Cost: 13 cycles of a point's 101 (measured on two cores: 67 CPU-s
for the four points, against 507 for the four full points).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import random
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from .. import cores
from .. import kit, pex, spice
from ..corners import corner as corner_of

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
OUT = BUILD / "adder"
VECTORS = ROOT / "tests" / "cases" / "adder_vectors.txt"
REPORT = ROOT / "reports" / "adder.md"
PLOT = ROOT / "reports" / "adder.svg"
FULL = ROOT / "reports" / "adder.json"       # the full sweep the report is written from

ORDERINGS = {"cfar": "rk_add2_cfar", "cnear": "rk_add2_cnear"}   # carry-far is the reference
PORTS = ["a0", "b0", "a1", "b1", "ci_t", "ci_f", "Req", "s0", "s1", "co_t", "co_f", "VDD", "VSS"]
SEED = 6
N_VECTORS = 100
SUBSET = 12            # the build's vectors: the first SUBSET of the list (module docstring)
STAGES = 4
BITS = 2 * STAGES
# corners by name in the project's corner table (rukeep.corners): the sweep runs at the typical
# models and temperature from the typical supply down; the checks at the slow corners (keeper
# contention: slow NMOS stacks)
SWEEP_CORNER = "typ"
SLOW_CORNERS = ("slow", "sf_cold")
V_TOP, V_STEP, V_FLOOR = corner_of(SWEEP_CORNER).vdd, 0.1, 0.5
CLOAD = 10e-15
TEDGE = 0.1e-9
IN_AT = 1 / 8          # operands change at this fraction of the cycle, in the precharge half (Req low)
CI_DELAY = 0.0         # carry-in of stage 0 rises this long after Req rises
# Solver options.  ngspice 45 with the kit's PSP (OSDI) now and then stops a long
# run with "timestep too small" (a NaN: the reported node is always the first node
# of the netlist, whichever it is), mostly on the carry-far ripple below 1.5 V; the
# continuation run (run_point) then uses the next set.  Every point records its runs.
SIM_OPTIONS = ["method=gear", "method=gear reltol=1e-4 abstol=1e-13", "method=trap reltol=1e-4"]
STOPPED = r"Timestep too small.*"      # the stop that the continuation handles (spice.run's tolerate)


# --------------------------------------------------------------------------- model and vectors

def add2(a0, b0, a1, b1, ci):
    """Behavioural model of one cell (both orderings): (s0, s1, co)."""
    s = a0 + b0 + 2 * (a1 + b1) + ci
    return s & 1, (s >> 1) & 1, s >> 2


def ripple(a: int, b: int, ci: int):
    """8-bit ripple of four cells: (sum, carries after each stage)."""
    total, carries = 0, []
    for k in range(STAGES):
        bit = lambda v, i: (v >> (2 * k + i)) & 1
        s0, s1, ci = add2(bit(a, 0), bit(b, 0), bit(a, 1), bit(b, 1), ci)
        total |= (s0 | s1 << 1) << (2 * k)
        carries.append(ci)
    return total, carries


def make_vectors(seed: int = SEED, n: int = N_VECTORS) -> list:
    rnd = random.Random(seed)
    return [(rnd.randrange(256), rnd.randrange(256), rnd.randrange(2)) for _ in range(n)]


def write_vectors(path: Path = VECTORS, seed: int = SEED):
    lines = [f"# adder bench vectors: a b carry-in (8-bit a, b), random.Random({seed}); see rukeep/benches/adder.py"]
    lines += [f"{a} {b} {c}" for a, b, c in make_vectors(seed)]
    path.write_text("\n".join(lines) + "\n")


def read_vectors(path: Path = VECTORS) -> list:
    out = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            a, b, c = (int(x) for x in line.split())
            out.append((a, b, c))
    return out


# --------------------------------------------------------------------------- models
#
# The kit's sg13_hv_nmos (PSP 103, OSDI) makes ngspice 45 stop the carry-far
# ripple below ~1.5 V with "timestep too small" every few cycles: a Newton
# iterate evaluates to NaN (the reported node is always the first node of the
# netlist, whichever that is).  Switching off only the NMOS impact-ionisation
# current (swimpact = 0 in sg13g2_hv_nmos_psp) removes every such stop seen.
# The bench therefore runs on a copy of the kit's models with that one switch
# changed ("bench" models); the copy lives in a temporary folder outside the
# repository.  The unchanged kit models are run at 3.3 V for both orderings as a
# cross-check, and the report gives the difference.

def model_dir(kind: str, where: Path) -> Path:
    """A folder with the kit's ngspice models: kind 'kit' (unchanged) or 'bench'."""
    dst = Path(where) / f"models_{kind}"
    if dst.exists():
        return dst
    tmp = Path(str(dst) + ".tmp")
    if tmp.exists():
        shutil.rmtree(tmp)
    shutil.copytree(kit.NGSPICE / "models", tmp)
    if kind == "bench":
        f = tmp / "sg13g2_moshv_parm.lib"
        text = f.read_text()
        head, sep, rest = text.partition(".model sg13g2_hv_nmos_psp psp103va")
        body, nxt, tail = rest.partition(".model ")
        new, n = re.subn(r"swimpact(\s*)=(\s*)1\.0", r"swimpact\1=\g<2>0.0", body, count=1)
        if not sep or n != 1:
            raise RuntimeError("adder bench: cannot find swimpact of sg13g2_hv_nmos_psp in the kit's models")
        f.write_text(head + sep + new + nxt + tail)
    tmp.rename(dst)
    return dst


# --------------------------------------------------------------------------- the deck

CYCLES = ((1.75, 40e-9), (1.25, 100e-9), (0.95, 250e-9), (0.75, 1e-6), (0.0, 5e-6))   # (from VDD, cycle)


def cycle_time(vdd: float) -> float:
    """Length of one four-phase cycle.  Each half is long enough for the slowest
    vector at that supply with a wide margin (measured delays are in the report):
    the cycle does not end on the adder's completion signal, so a too-short
    half would show as a failure that is the bench's, not the adder's."""
    for v_min, t in CYCLES:
        if vdd >= v_min - 1e-9:
            return t
    return CYCLES[-1][1]


def deck(cell: str, cell_netlist: Path, vdd: float, vectors: list, raw: Path, options: str = SIM_OPTIONS[0],
         corner: str = SWEEP_CORNER, warmup=(0, 0, 0), models: Path = kit.NGSPICE / "models") -> str:
    """The bench at `vdd` with the models and temperature of `corner` (from the model folder
    `models`); times in seconds."""
    c = corner_of(corner)
    T = cycle_time(vdd)
    cyc = [warmup] + list(vectors)          # a warm-up cycle first, not counted
    t_end = T * len(cyc)
    ev = {}

    def step(name, t, v):
        ev.setdefault(name, []).append((t, v))

    for k, (a, b, ci) in enumerate(cyc):
        t0 = k * T
        step("req", t0, 0)
        step("req", t0 + T / 2, vdd)
        step("cit0", t0, 0)
        step("cif0", t0, 0)
        step("cit0", t0 + T / 2 + CI_DELAY, vdd if ci else 0)
        step("cif0", t0 + T / 2 + CI_DELAY, 0 if ci else vdd)
        for i in range(BITS):
            step(f"a{i}", t0 + T * IN_AT, vdd * ((a >> i) & 1))
            step(f"b{i}", t0 + T * IN_AT, vdd * ((b >> i) & 1))
    lines = [spice.header(f"rukeep adder bench: {cell}, VDD {vdd:.1f} V, {c.model} {c.temp:g} C, {len(vectors)} vectors",
                          c, f".option {options}", models) + f".include {cell_netlist}",
             f"Vdd vdd 0 {vdd:g}",
             "Vss vss 0 0"]
    for name in sorted(ev):
        pts = spice.ramps(sorted(ev[name], key=lambda e: e[0]), TEDGE, t_end)
        lines.append(f"V{name} {name} 0 PWL({spice.pwl(pts, unit='')})")
    outs = []
    for k in range(STAGES):
        cit, cif = f"cit{k}", f"cif{k}"
        s0, s1, cot, cof = f"s{2 * k}", f"s{2 * k + 1}", f"cit{k + 1}", f"cif{k + 1}"
        lines.append(f"X{k} a{2 * k} b{2 * k} a{2 * k + 1} b{2 * k + 1} {cit} {cif} req {s0} {s1} {cot} {cof} vdd vss {cell}")
        outs += [s0, s1, cot, cof]
    for o in outs:
        lines.append(f"C{o} {o} 0 {CLOAD:g}")
    save = " ".join(f"v({o})" for o in ["req"] + outs) + " i(vdd)"
    lines += [f".save {save}",
              f".tran {T / 20:.4e} {t_end:.5e} 0 {T / 8:.4e}",
              ".control",
              "set filetype=binary",
              "set num_threads=1",
              "run",
              f"write {raw} {save}",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------- waveforms (spice.read_raw)

def _index(t, tq):
    """The last index whose time is <= tq (the first if none; t ascending)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    return lo


def _at(t, y, tq):
    """y at time tq (linear interpolation); t ascending."""
    lo = _index(t, tq)
    hi = min(lo + 1, len(t) - 1)
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (tq - t[lo]) / (t[hi] - t[lo])


def _crossing(t, y, level, t_from, t_to):
    """First rising crossing of `level` in [t_from, t_to], or None."""
    i, j = _index(t, t_from), _index(t, t_to)
    for k in range(i, min(j + 1, len(t) - 1)):
        if y[k] < level <= y[k + 1]:
            return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return None


def _integral(t, y, t_from, t_to):
    i, j = _index(t, t_from), _index(t, t_to)
    s = 0.0
    for k in range(i, min(j, len(t) - 2) + 1):
        a, b = max(t[k], t_from), min(t[k + 1], t_to)
        if b <= a:
            continue
        ya = y[k] + (y[k + 1] - y[k]) * (a - t[k]) / (t[k + 1] - t[k])
        yb = y[k] + (y[k + 1] - y[k]) * (b - t[k]) / (t[k + 1] - t[k])
        s += 0.5 * (ya + yb) * (b - a)
    return s


def evaluate(w: dict, vdd: float, vectors: list) -> list:
    """Per-vector correctness, energy and delay from the waveforms, for every
    cycle that the waveforms cover completely (a run that stopped early covers fewer)."""
    T = cycle_time(vdd)
    t = w["time"]
    i_vdd = w["i(vdd)"]
    half = vdd / 2
    per = []
    for k, (a, b, c) in enumerate(vectors, start=1):
        t0 = k * T
        if t[-1] < (t0 + T) * (1 - 1e-9):
            break
        s_exp, carries = ripple(a, b, c)
        faults = []
        tp = t0 + T / 2 - 0.02 * T           # end of precharge
        te = t0 + T - 0.02 * T               # end of evaluation
        for n in [f"s{i}" for i in range(BITS)] + [f"cit{j}" for j in range(1, STAGES + 1)] + \
                 [f"cif{j}" for j in range(1, STAGES + 1)]:
            if _at(t, w[f"v({n})"], tp) > half:
                faults.append(f"{n} high in precharge")
        for i in range(BITS):
            got = _at(t, w[f"v(s{i})"], te) > half
            if got != bool((s_exp >> i) & 1):
                faults.append(f"s{i}={int(got)}")
        for j in range(1, STAGES + 1):
            ct, cf = (_at(t, w[f"v({r}{j})"], te) > half for r in ("cit", "cif"))
            if (ct, cf) != (bool(carries[j - 1]), not carries[j - 1]):
                faults.append(f"carry {j} = ({int(ct)},{int(cf)})")
        t_req = _crossing(t, w["v(req)"], half, t0 + T / 4, t0 + T)
        last = f"cit{STAGES}" if carries[-1] else f"cif{STAGES}"
        t_done = _crossing(t, w[f"v({last})"], half, t0 + T / 2, t0 + T)
        delay = (t_done - t_req) if (t_done is not None and t_req is not None) else None
        if delay is None:
            faults.append("no completion")
        energy = -vdd * _integral(t, i_vdd, t0, t0 + T)
        per.append({"ok": not faults, "faults": faults, "energy": energy, "delay": delay})
    return per


# what a point keeps of each vector (evaluate()'s fields; vector: its number in the list, from 1)
PER_VECTOR = ("vector", "ok", "energy", "delay")


def means(pv: dict) -> dict:
    """A point's mean energy and delay from its per-vector data (the delay over the vectors
    that completed; None if none did)."""
    good = [d for d in pv["delay"] if d is not None]
    return {"energy_mean": sum(pv["energy"]) / len(pv["energy"]),
            "delay_mean": sum(good) / len(good) if good else None}


def summarise(per: list, vdd: float) -> dict:
    """A point from its vectors (evaluate(), in the order of the list from its first vector):
    counts, means, and the vectors one by one (per_vector: what the build's subset is compared with)."""
    pv = {key: [p[key] for p in per] for key in PER_VECTOR}
    good = [d for d in pv["delay"] if d is not None]
    return {
        "vdd": round(vdd, 2),
        "correct": sum(pv["ok"]),
        **means(pv),
        "delay_max": max(good) if good else None,
        "faults": [f"vector {p['vector']}: " + ", ".join(p["faults"]) for p in per if p["faults"]][:5],
        "per_vector": pv,
    }


# --------------------------------------------------------------------------- runs

def run_point(cell: str, netlist: Path, vdd: float, vectors: list, work: Path, models: Path,
              corner: str = SWEEP_CORNER) -> dict:
    """All vectors at one supply in one ngspice run.  If ngspice stops early
    ("timestep too small", see SIM_OPTIONS), the complete cycles are kept and a
    continuation run starts at the first missing vector, with the vector before
    it as its warm-up cycle (so every vector sees the same input transition; not
    the same state of the floating stack nodes, see the module docstring), using
    the next option set.  Every vector is measured exactly once.  Any other
    failed run (rukeep.spice.run's rule) ends the point with its error."""
    work.mkdir(parents=True, exist_ok=True)
    # a result already in `work` from the same inputs is reused (an interrupted sweep resumes)
    key = hashlib.sha256("\n".join([
        deck(cell, Path("NETLIST"), vdd, vectors, Path("RAW"), "|".join(SIM_OPTIONS), corner, models=Path("MODELS")),
        Path(netlist).read_text(), (Path(models) / "sg13g2_moshv_parm.lib").read_text(),
        spice.spiceinit(models)]).encode()).hexdigest()
    cache = work / "result.json"
    if cache.exists():
        old = json.loads(cache.read_text())
        if old.get("key") == key and "per_vector" in old["result"]:     # (older results have none)
            return old["result"]
    raw = work / "bench.raw"
    t0 = time.time()
    per, runs, stuck = [], [], 0

    def failed(error: str) -> dict:
        return {"vdd": round(vdd, 2), "correct": None, "runs": runs, "faults": [], "error": error,
                "energy_mean": None, "delay_mean": None, "delay_max": None}

    while len(per) < len(vectors):
        start = len(per)
        options = SIM_OPTIONS[(len(runs)) % len(SIM_OPTIONS)]
        warm = vectors[start - 1] if start else (0, 0, 0)
        if raw.exists():
            raw.unlink()
        text = deck(cell, Path(netlist).resolve(), vdd, vectors[start:], raw, options, corner, warm, models)
        try:
            log = spice.run(text, work, f"adder bench {cell} {vdd:.1f} V", models=models,
                            tolerate=STOPPED, log=f"ngspice_{len(runs)}.log")
        except spice.SpiceError as e:
            return failed(str(e))
        got = evaluate(spice.read_raw(raw), vdd, vectors[start:]) if raw.exists() else []
        for n, p in enumerate(got, start=start + 1):
            p["vector"] = n                  # its number in the list
        m = re.search(STOPPED, log, re.I)
        why = m.group(0) if m else "ngspice ended early"
        runs.append({"first": start + 1, "measured": len(got), "options": options,
                     **({"stopped": why} if len(got) < len(vectors) - start else {})})
        per += got
        stuck = 0 if got else stuck + 1
        if stuck >= len(SIM_OPTIONS):
            return failed(f"ngspice could not get past vector {start + 1} with any option set; see {work}")
    if raw.exists():
        raw.unlink()                      # waveforms are large and never kept
    res = summarise(per, vdd)
    res["runs"] = runs
    res["seconds"] = round(time.time() - t0, 1)
    cache.write_text(json.dumps({"key": key, "result": res}))
    return res


def netlists(kind: str, build: Path = BUILD, work: Path = OUT) -> dict:
    """{ordering: netlist path} for kind 'schematic' (xschem) or 'extracted'
    (klayout-pex through rukeep.pex, wire resistors shorted: see pex.lumped())."""
    out = {}
    for order, cell in ORDERINGS.items():
        if kind == "schematic":
            out[order] = Path(build) / "cells" / cell / f"{cell}.spice"
        else:
            src = Path(build) / "cells" / cell / "pex" / f"{cell}.spice"
            if not src.exists():
                raise FileNotFoundError(f"adder bench: extracted netlist of {cell} is missing ({src})")
            out[order] = pex.lumped(src, Path(work) / "lumped" / f"{cell}.spice")
    return out


def _short(c) -> str:
    """A corner's model section as the sweep records it: tt, ss, sf, ..."""
    return c.model.removeprefix("mos_")


def supplies() -> list:
    n = int(round((V_TOP - V_FLOOR) / V_STEP)) + 1
    return [round(V_TOP - i * V_STEP, 2) for i in range(n)]


def run(kinds=("schematic", "extracted"), jobs: int | None = None, work: Path = OUT) -> dict:
    """Every sweep and check, as one pool of ngspice runs.  Each sweep (kind,
    ordering) goes down in supply; the next supplies are started ahead while
    workers are free, and a sweep stops at its first supply with a wrong vector
    (runs already started below it are discarded)."""
    jobs = max(1, jobs or cores())
    vectors = read_vectors()
    t0 = time.time()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix="rukeep_adder_"))
    try:
        models = {k: model_dir(k, tmp) for k in ("bench", "kit")}
        nls = {k: netlists(k) for k in kinds}
        for k, d in nls.items():
            for o, p in d.items():
                if not p.exists():
                    raise FileNotFoundError(f"adder bench: {k} netlist of {ORDERINGS[o]} is missing ({p})")
        sweeps = {(k, o): list(supplies()) for k in kinds for o in ORDERINGS}
        stop_at = {}                      # sweep -> supply of its first failure
        points = {key: {} for key in sweeps}
        checks = {}
        check_kind = "extracted" if "extracted" in kinds else kinds[0]
        # (name, kind, ordering, models, corner, supply)
        extra = [("kit_models_3v3", k, o, "kit", SWEEP_CORNER, V_TOP) for k in kinds for o in ORDERINGS]
        for c in map(corner_of, SLOW_CORNERS):
            extra += [(f"corner_{_short(c)}_{c.temp:g}C_{c.vdd:.1f}V", check_kind, o, "bench", c.name, c.vdd)
                      for o in ORDERINGS]
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            running = {}

            def launch():
                while len(running) < jobs:
                    todo = [key for key in sweeps if sweeps[key] and key not in stop_at]
                    if todo:
                        # the sweep that is furthest behind goes first
                        key = max(todo, key=lambda kk: (sweeps[kk][0], -len(points[kk])))
                        v = sweeps[key].pop(0)
                        k, o = key
                        f = ex.submit(run_point, ORDERINGS[o], nls[k][o], v, vectors,
                                      work / k / o / f"{v:.1f}", models["bench"])
                        running[f] = ("sweep", key, v)
                    elif extra:
                        name, k, o, m, c, v = extra.pop(0)
                        f = ex.submit(run_point, ORDERINGS[o], nls[k][o], v, vectors,
                                      work / "checks" / name / k / o, models[m], c)
                        running[f] = ("check", (name, k, o, m, c), v)
                    else:
                        return

            launch()
            while running:
                done, _ = wait(list(running), return_when=FIRST_COMPLETED)
                for f in done:
                    what, key, v = running.pop(f)
                    r = f.result()
                    if what == "check":
                        name, k, o, m, c = key
                        r.update({"models": m, "corner": _short(corner_of(c)), "temp": corner_of(c).temp})
                        checks.setdefault(name, {}).setdefault(k, {})[o] = r
                        continue
                    if key in stop_at and v < stop_at[key]:
                        continue
                    points[key][v] = r
                    if r["correct"] != len(vectors):
                        stop_at[key] = v
                        for vv in [x for x in points[key] if x < v]:
                            del points[key][vv]
                launch()
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    res = {"vectors": len(vectors), "seed": SEED, "stages": STAGES, "cload_fF": CLOAD * 1e15, "jobs": jobs,
           "v_step": V_STEP, "models": "kit models with swimpact=0 in sg13g2_hv_nmos_psp (see rukeep/benches/adder.py)"}
    for k in kinds:
        res[k] = {}
        for o in ORDERINGS:
            pts = [points[(k, o)][v] for v in sorted(points[(k, o)], reverse=True)]
            ok = []
            for p_ in pts:
                if p_["correct"] != len(vectors):
                    break
                ok.append(p_["vdd"])
            res[k][o] = {"cell": ORDERINGS[o], "points": pts, "min_vdd": min(ok) if ok else None,
                         "first_failure": stop_at.get((k, o))}
    res["checks"] = checks
    res["seconds"] = round(time.time() - t0, 1)
    return res


def compact(res: dict) -> dict:
    """The sweep without per-run details (what reports/adder.json keeps): the vectors one by
    one only at the check points (check_points()), which the build's subset is compared with."""
    def pt(p, per_vector=False):
        q = {k: v for k, v in p.items() if k not in ("runs", "seconds", "per_vector")}
        q["faults"] = p.get("faults", [])[:2]
        q["continued"] = sum(1 for r in p.get("runs", []) if r.get("stopped"))
        q["ngspice_runs"] = len(p.get("runs", []))
        if per_vector and "per_vector" in p:
            q["per_vector"] = p["per_vector"]
        return q
    keep = check_points()
    out = {k: v for k, v in res.items() if k not in ("schematic", "extracted", "checks")}
    for k in ("schematic", "extracted"):
        if k in res:
            out[k] = {o: {**{kk: vv for kk, vv in r.items() if kk != "points"},
                          "points": [pt(p, p["vdd"] in keep.get((k, o), ())) for p in r["points"]]}
                      for o, r in res[k].items()}
    out["checks"] = {n: {k: {o: pt(p) for o, p in byo.items()} for k, byo in d.items()}
                     for n, d in res.get("checks", {}).items()}
    return out


def write_results(res: dict, path: Path = OUT / "results.json"):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True))
    tmp.replace(path)


# --------------------------------------------------------------------------- checks and report

def checks(res: dict) -> list:
    """What the build insists on: the bench ran for both orderings on every kind it
    was asked for, and every vector it measured (all, or the build's subset) is correct at 3.3 V."""
    errs = []
    for k in ("schematic", "extracted"):
        if k not in res:
            errs.append(f"adder bench: no {k} sweep")
            continue
        for o in ORDERINGS:
            pts = res[k][o]["points"]
            top = [p for p in pts if p["vdd"] == V_TOP]
            if not top:
                errs.append(f"adder bench: {k} {ORDERINGS[o]}: no run at {V_TOP} V")
                continue
            p = top[0]
            n = len(p.get("per_vector", {}).get("vector", []))
            if not n or p["correct"] != n or not all(p["per_vector"]["ok"]):
                errs.append(f"adder bench: {k} {ORDERINGS[o]}: {p['correct']} of {n} measured "
                            f"vectors correct at {V_TOP} V: {p.get('error') or p['faults'][:2]}")
    return errs


def _fmt(v, scale, digits):
    return "-" if v is None else f"{v * scale:.{digits}f}"


def _rel(a, b):
    """Relative change of b against reference a, in %."""
    return "-" if (a is None or b is None) else f"{(b / a - 1) * 100:+.1f} %"


def _by_vdd(res, kind, order):
    return {p["vdd"]: p for p in res[kind][order]["points"]}


def render_report(res: dict) -> str:
    n = res["vectors"]
    sc = corner_of(SWEEP_CORNER)
    L = ["# Two-bit dynamic adder: carry-near against carry-far",
         "",
         "Written by `python -m rukeep.benches.adder --full` from the full sweep in `reports/adder.json`; do not edit.",
         f"The build re-runs the first {SUBSET} vectors at {V_TOP:g} V of every sweep (both orderings, schematic and",
         "extracted) and fails if any vector's energy, delay or result differs from its value in `reports/adder.json`",
         "(rukeep.benches.adder.step).",
         "",
         "The cell of Low Energy Asynchronous Architectures (Sec. 2.2, 3 and 3.2), built twice from the same",
         "transistors: `rk_add2_cfar` (carry transistors next to the Req footer, the reference, = 1) and",
         "`rk_add2_cnear` (carry transistors next to the precharged node).  Bench: four cells in a ripple",
         f"(8 bits), {res['cload_fF']:g} fF on every output, the {n} vectors of `tests/cases/adder_vectors.txt`",
         f"(random.Random({res['seed']})), one four-phase cycle per vector (Req falls: precharge; the operands change",
         f"{IN_AT:g} of a cycle later; Req rises with the carry-in rail: evaluate), {_short(sc)}, {sc.temp:g} C, ideal sources with",
         f"{TEDGE * 1e9:g} ns edges.  Energy: VDD x I(VDD) of the adders' own supply over",
         "the cycle, mean over the vectors.  Delay: Req rising (50 %) to the last carry-out rail rising (50 %),",
         f"mean over the vectors.  Supply from {V_TOP} V down in {V_STEP} V steps until a vector is wrong.",
         "Cycle (half precharge, half evaluate; outputs sampled 2 % of a cycle before each Req edge; a vector",
         "whose carry-out has not risen by then counts as wrong): " + ", ".join(
             f"{t * 1e9:g} ns from {v:.2f} V" if v else f"{t * 1e9:g} ns below" for v, t in CYCLES) + ".",
         "Models: " + res["models"] + ".",
         ""]
    summary = []
    for kind, title in (("extracted", "Extracted netlists (klayout-pex capacitances; wire resistors shorted)"),
                        ("schematic", "Schematic netlists")):
        if kind not in res:
            continue
        far, near = _by_vdd(res, kind, "cfar"), _by_vdd(res, kind, "cnear")
        L += [f"## {title}", "",
              "| VDD [V] | energy carry-far [pJ] (= 1) | energy carry-near | delay carry-far [ns] (= 1) "
              "| delay carry-near | correct far / near |",
              "|---|---|---|---|---|---|"]
        rel_e = []
        for v in sorted(set(far) | set(near), reverse=True):
            a, b = far.get(v), near.get(v)
            ea, eb = (a or {}).get("energy_mean"), (b or {}).get("energy_mean")
            da, db = (a or {}).get("delay_mean"), (b or {}).get("delay_mean")
            ca = "-" if a is None else (a["correct"] if a["correct"] is not None else "error")
            cb = "-" if b is None else (b["correct"] if b["correct"] is not None else "error")
            L.append(f"| {v:.1f} | {_fmt(ea, 1e12, 4)} | {_fmt(eb, 1e12, 4)} ({_rel(ea, eb)}) | "
                     f"{_fmt(da, 1e9, 3)} | {_fmt(db, 1e9, 3)} ({_rel(da, db)}) | {ca} / {cb} |")
            if a and b and a["correct"] == n and b["correct"] == n:
                rel_e.append((v, eb / ea - 1, db / da - 1))
        L.append("")
        for o in ORDERINGS:
            r = res[kind][o]
            fail = r.get("first_failure")
            fp = _by_vdd(res, kind, o).get(fail) if fail is not None else None
            why = ""
            if fp:
                why = (f"; at {fail:.1f} V: {fp['correct']} of {n} correct" if fp["correct"] is not None
                       else f"; at {fail:.1f} V the simulation failed: {fp.get('error')}")
                if fp.get("faults"):
                    why += f" (first: {fp['faults'][0]})"
            mv = r["min_vdd"]
            L.append(f"- minimum operating point of `{r['cell']}`: "
                     f"{'none' if mv is None else f'{mv:.1f} V'} (lowest supply of the sweep with all {n} vectors "
                     f"correct{why})")
        if rel_e:
            lo = min(rel_e, key=lambda e: e[1])
            hi = max(rel_e, key=lambda e: e[1])
            mean = sum(e[1] for e in rel_e) / len(rel_e)
            dmean = sum(e[2] for e in rel_e) / len(rel_e)
            verdict = "saves" if hi[1] < 0 else ("costs" if lo[1] > 0 else "neither saves nor costs consistently")
            L.append(f"- carry-near {verdict} energy here: {mean * 100:+.1f} % on average over the {len(rel_e)} "
                     f"supplies where both are correct ({lo[1] * 100:+.1f} % at {lo[0]:.1f} V to "
                     f"{hi[1] * 100:+.1f} % at {hi[0]:.1f} V); delay {dmean * 100:+.1f} % on average.")
            summary.append((kind, verdict, mean, lo, hi, dmean))
        L.append("")
    if summary:
        kind, verdict, mean, lo, hi, dmean = summary[0]
        L[L.index("Models: " + res["models"] + ".") + 1:L.index("Models: " + res["models"] + ".") + 1] = [
            "", f"**Result ({kind} netlists): carry-near {verdict} energy, {mean * 100:+.1f} % on average against "
                f"carry-far ({lo[1] * 100:+.1f} % to {hi[1] * 100:+.1f} %), and changes the delay by "
                f"{dmean * 100:+.1f} % on average.**"]
    L += ["![energy and delay against supply](adder.svg)", "", "## Checks", ""]
    chk = res.get("checks", {})
    for name in sorted(chk):
        for kind in sorted(chk[name]):
            for o in ORDERINGS:
                p = chk[name][kind].get(o)
                if not p:
                    continue
                L.append(f"- {name} ({kind}, `{ORDERINGS[o]}`, {p['corner']} {p['temp']:g} C, {p['vdd']:.1f} V, "
                         f"{p['models']} models): {p['correct']} of {n} correct, energy "
                         f"{_fmt(p.get('energy_mean'), 1e12, 4)} pJ, delay {_fmt(p.get('delay_mean'), 1e9, 3)} ns "
                         f"(max {_fmt(p.get('delay_max'), 1e9, 3)} ns)")
                if name == "kit_models_3v3":
                    ref = _by_vdd(res, kind, o).get(V_TOP)
                    if ref and ref.get("energy_mean") and p.get("energy_mean"):
                        L[-1] += (f"; against the bench models at {V_TOP} V: energy "
                                  f"{_rel(ref['energy_mean'], p['energy_mean'])}, delay "
                                  f"{_rel(ref['delay_mean'], p['delay_mean'])}")
    runs = sum(p.get("ngspice_runs", 0) for k in ("schematic", "extracted") if k in res for o in ORDERINGS
               for p in res[k][o]["points"])
    conts = sum(p.get("continued", 0) for k in ("schematic", "extracted") if k in res for o in ORDERINGS
                for p in res[k][o]["points"])
    L += ["", f"Sweep: {runs} ngspice runs, of which {conts} stopped early and were continued "
              f"(see `SIM_OPTIONS` in `rukeep/benches/adder.py`); {res['seconds'] / 60:.0f} min on {res.get('jobs', '?')} "
              f"parallel jobs on a shared 8-core machine.", ""]
    return "\n".join(L)


def render_svg(res: dict) -> str:
    """Energy and delay against supply, log scale, both orderings and netlist kinds."""
    W, H, ml, mr, mt, mb, gap = 760, 330, 60, 150, 20, 40, 60
    pw = (W - ml - mr - gap) / 2
    ph = H - mt - mb
    series = []
    styles = {("extracted", "cfar"): ("#c0392b", ""), ("extracted", "cnear"): ("#2471a3", ""),
              ("schematic", "cfar"): ("#c0392b", "4 3"), ("schematic", "cnear"): ("#2471a3", "4 3")}
    for kind in ("extracted", "schematic"):
        if kind not in res:
            continue
        for o in ORDERINGS:
            pts = [(p["vdd"], p["energy_mean"], p["delay_mean"]) for p in res[kind][o]["points"]
                   if p["correct"] == res["vectors"]]
            series.append((kind, o, pts))
    vs = [v for _, _, pts in series for v, _, _ in pts] or [1, 3.3]
    vmin, vmax = min(vs) - 0.05, max(vs) + 0.05
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" '
           f'font-size="11">', f'<rect width="{W}" height="{H}" fill="white"/>']
    for pi, (idx, label, scale, unit) in enumerate(((1, "energy per operation", 1e12, "pJ"),
                                                    (2, "delay, Req to completion", 1e9, "ns"))):
        x0 = ml + pi * (pw + gap)
        ys = [e[idx] * scale for _, _, pts in series for e in pts if e[idx]] or [1, 10]
        lo, hi = math.floor(math.log10(min(ys))), math.ceil(math.log10(max(ys)))
        if hi == lo:
            hi += 1
        fx = lambda v: x0 + (v - vmin) / (vmax - vmin) * pw  # noqa: E731
        fy = lambda y: mt + ph - (math.log10(y) - lo) / (hi - lo) * ph  # noqa: E731
        out.append(f'<rect x="{x0:.1f}" y="{mt}" width="{pw:.1f}" height="{ph}" fill="none" stroke="#444"/>')
        for d in range(lo, hi + 1):
            y = fy(10 ** d)
            out.append(f'<line x1="{x0:.1f}" y1="{y:.1f}" x2="{x0 + pw:.1f}" y2="{y:.1f}" stroke="#ddd"/>')
            out.append(f'<text x="{x0 - 4:.1f}" y="{y + 4:.1f}" text-anchor="end">{10 ** d:g}</text>')
        v = math.ceil(vmin * 2) / 2
        while v <= vmax:
            x = fx(v)
            out.append(f'<line x1="{x:.1f}" y1="{mt + ph}" x2="{x:.1f}" y2="{mt + ph + 4}" stroke="#444"/>')
            out.append(f'<text x="{x:.1f}" y="{mt + ph + 16}" text-anchor="middle">{v:.1f}</text>')
            v += 0.5
        out.append(f'<text x="{x0 + pw / 2:.1f}" y="{H - 6}" text-anchor="middle">VDD [V]</text>')
        out.append(f'<text x="{x0 + 4:.1f}" y="{mt + 12}">{label} [{unit}]</text>')
        for kind, o, pts in series:
            col, dash = styles[(kind, o)]
            xy = " ".join(f"{fx(v):.1f},{fy(val * scale):.1f}"
                          for v, e, d in pts for val in [e if idx == 1 else d] if val)
            out.append(f'<polyline points="{xy}" fill="none" stroke="{col}" stroke-width="1.5"'
                       + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
    for i, (kind, o, _) in enumerate(series):
        col, dash = styles[(kind, o)]
        y = mt + 10 + 16 * i
        x = W - mr + 10
        out.append(f'<line x1="{x}" y1="{y}" x2="{x + 24}" y2="{y}" stroke="{col}" stroke-width="1.5"'
                   + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
        out.append(f'<text x="{x + 28}" y="{y + 4}">{"carry-far" if o == "cfar" else "carry-near"}, {kind}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def write_report(res: dict, report: Path = REPORT, plot: Path = PLOT):
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render_report(res))
    plot.write_text(render_svg(res))


def report_differences(res: dict, report: Path = REPORT, plot: Path = PLOT) -> list:
    """Lines of the report (and the plot) that differ from what the run gives."""
    diffs = []
    for path, text in ((report, render_report(res)), (plot, render_svg(res))):
        if not Path(path).exists():
            diffs.append(f"{path} is missing")
            continue
        have = Path(path).read_text().splitlines()
        want = text.splitlines()
        for i in range(max(len(have), len(want))):
            a = have[i] if i < len(have) else "<none>"
            b = want[i] if i < len(want) else "<none>"
            if a != b:
                diffs.append(f"{Path(path).name} line {i + 1}: has {a!r}, the run gives {b!r}")
    return diffs


def check_points() -> dict:
    """The points the build re-runs: {(kind, ordering): [supplies]}: 3.3 V of each
    sweep (a lower point costs as much and more; the full sweep has them all)."""
    return {(k, o): [V_TOP] for k in ("schematic", "extracted") for o in ORDERINGS}


def run_points(points: dict, jobs: int | None = None, work: Path = OUT / "check", first: int | None = None) -> dict:
    """Run the given (kind, ordering) -> supplies, in parallel; same bench as the sweep, on its
    `first` vectors (all if None); "vectors" is the length of the list, as in the sweep."""
    jobs = max(1, jobs or cores())
    vectors = read_vectors()
    t0 = time.time()
    tmp = Path(tempfile.mkdtemp(prefix="rukeep_adder_"))
    out = {}
    try:
        models = model_dir("bench", tmp)
        nls = {k: netlists(k) for k in {k for k, _ in points}}
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            futs = {(k, o, v): ex.submit(run_point, ORDERINGS[o], nls[k][o], v, vectors[:first],
                                         Path(work) / k / o / f"{v:.1f}", models)
                    for (k, o), vs in points.items() for v in vs}
            for (k, o, v), f in futs.items():
                out.setdefault(k, {}).setdefault(o, {})[v] = f.result()
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return {"vectors": len(vectors), "points": {k: {o: [out[k][o][v] for v in sorted(out[k][o], reverse=True)]
                                                    for o in out[k]} for k in out},
            "seconds": round(time.time() - t0, 1)}


def as_sweep(rerun: dict) -> dict:
    """Re-run points (run_points()) in the form of a sweep, for checks()."""
    return {"vectors": rerun["vectors"],
            **{k: {o: {"points": v} for o, v in byo.items()} for k, byo in rerun["points"].items()}}


REL_TOL = 0.005      # energy and delay of a re-run vector (or point) against the committed sweep


def _off(a, b) -> bool:
    """a differs from the reference b by more than REL_TOL of b (or only one of them is missing)."""
    return (a is None) != (b is None) or (a is not None and abs(a - b) > REL_TOL * abs(b))


def compare(full: dict, rerun: dict) -> list:
    """Differences between re-run vectors and the committed sweep, vector by vector: each must
    be in the committed per-vector data of its point, equally correct, and within REL_TOL of it
    in energy and in delay."""
    errs = []
    if rerun["vectors"] != full["vectors"]:
        errs.append(f"adder bench: {rerun['vectors']} vectors now, {full['vectors']} in {FULL.name}")
    for k, byo in rerun["points"].items():
        for o, pts in byo.items():
            ref = {p["vdd"]: p.get("per_vector") for p in full[k][o]["points"]}
            for p in pts:
                where = f"adder bench: {k} {ORDERINGS[o]} {p['vdd']:.1f} V"
                got, r = p.get("per_vector"), ref.get(p["vdd"])
                if got is None:
                    errs.append(f"{where}: not measured: {p.get('error')}")
                    continue
                if r is None:
                    errs.append(f"{where}: no per-vector data in {FULL.name}")
                    continue
                at = {n: i for i, n in enumerate(r["vector"])}
                for j, n in enumerate(got["vector"]):
                    i = at.get(n)
                    if i is None:
                        errs.append(f"{where}: vector {n} is not in the per-vector data of {FULL.name}")
                        continue
                    if got["ok"][j] != r["ok"][i]:
                        errs.append(f"{where}: vector {n} is {'right' if got['ok'][j] else 'wrong'} now, "
                                    f"{'right' if r['ok'][i] else 'wrong'} in {FULL.name}")
                    for key in ("energy", "delay"):
                        if _off(got[key][j], r[key][i]):
                            errs.append(f"{where}: vector {n}: {key} {got[key][j]} now, {r[key][i]} in {FULL.name}")
    return errs


def per_vector_errors(full: dict) -> list:
    """The committed per-vector data must be the sweep's own: at every check point, all the
    vectors, as many of them right as the point says, and their means (means()) within
    REL_TOL of the point's."""
    errs = []
    for (k, o), vs in check_points().items():
        pts = {p["vdd"]: p for p in full[k][o]["points"]}
        for v in vs:
            where = f"adder bench: {FULL.name}: {k} {ORDERINGS[o]} {v:.1f} V"
            p = pts.get(v, {})
            pv = p.get("per_vector")
            if pv is None:
                errs.append(f"{where}: no per-vector data (python -m rukeep.benches.adder --per-vector)")
            elif pv["vector"] != list(range(1, full["vectors"] + 1)):
                errs.append(f"{where}: per-vector data of {len(pv['vector'])} vectors, not of the {full['vectors']}")
            else:
                if sum(pv["ok"]) != p["correct"]:
                    errs.append(f"{where}: {sum(pv['ok'])} vectors right, the point says {p['correct']}")
                for key, m in means(pv).items():
                    if _off(m, p[key]):
                        errs.append(f"{where}: {key} {m} over the vectors, {p[key]} for the point")
    return errs


def check_subset(full: dict, jobs: int | None = None) -> tuple:
    """Re-run the first SUBSET vectors at the check points; (the re-run, what differs from
    the committed sweep `full`, its per-vector data or its report)."""
    errs = per_vector_errors(full)
    rerun = run_points(check_points(), jobs, first=SUBSET)
    write_results(rerun)
    errs += checks(as_sweep(rerun)) + compare(full, rerun)
    errs += [f"adder report: {d}" for d in report_differences(full)[:5]]
    return rerun, errs


def step(results: dict) -> dict:
    """Library step of rukeep.build: re-run the first SUBSET vectors at 3.3 V of every sweep
    (schematic and extracted, both orderings) and compare them vector by vector with the
    committed full sweep (reports/adder.json); the report and plot must be what that sweep
    gives.  The full sweep itself is `python -m rukeep.benches.adder --full` (see the report
    for its cost)."""
    cells = list(ORDERINGS.values())
    if not set(cells) <= set(results["cells"]):
        return {"adder": "not run (a subset of cells was built)"}
    bad = [c for c in cells if results["cells"][c].get("errors")]
    if bad:
        return {"adder": "not run", "errors": [f"adder bench: cell(s) not signed off: {', '.join(bad)}"]}
    if not FULL.exists():
        return {"adder": "not run", "errors": [f"adder bench: {FULL} is missing: run python -m rukeep.benches.adder --full"]}
    try:
        rerun, errs = check_subset(json.loads(FULL.read_text()))
    except (FileNotFoundError, RuntimeError) as e:
        return {"adder": "failed", "errors": [str(e)]}
    return {"adder": {"seconds": rerun["seconds"], "vectors": SUBSET,
                      "points": sum(len(v) for byo in rerun["points"].values() for v in byo.values())},
            "errors": errs}


def write_per_vector(jobs: int | None = None) -> list:
    """Re-run the check points with all the vectors, in the sweep's own run folders (the same
    runs as the sweep's: run_point is deterministic), and put their per-vector data into
    reports/adder.json, the rest of it unchanged.  Nothing is written if that data is not the
    committed sweep's (per_vector_errors); returns the errors."""
    full = json.loads(FULL.read_text())
    rerun = run_points(check_points(), jobs, work=OUT)
    for k, byo in rerun["points"].items():
        for o, pts in byo.items():
            committed = {p["vdd"]: p for p in full[k][o]["points"]}
            for p in pts:
                if p["vdd"] in committed:
                    committed[p["vdd"]]["per_vector"] = p.get("per_vector")
    errs = per_vector_errors(full)
    if not errs:
        write_results(full, FULL)
    return errs


# starts as soon as both adders are signed off
LIBRARY_STEP = (step, set(ORDERINGS.values()), 30)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--kind", action="append", choices=["schematic", "extracted"])
    ap.add_argument("--write-vectors", action="store_true", help="(re)write tests/cases/adder_vectors.txt")
    ap.add_argument("--full", action="store_true", help="the full sweep: writes reports/adder.json, .md and .svg")
    ap.add_argument("--per-vector", action="store_true",
                    help="re-run the check points with all vectors: their per-vector data into reports/adder.json")
    ap.add_argument("--report", action="store_true", help="only rewrite the report and plot from reports/adder.json")
    args = ap.parse_args(argv)
    if args.write_vectors:
        write_vectors()
        return 0
    if args.report:
        write_report(json.loads(FULL.read_text()))
        return 0
    if args.per_vector:
        errs = write_per_vector(args.jobs)
        for e in errs:
            print("FAILED:", e)
        print("not written" if errs else f"wrote the per-vector data of the check points into {FULL}")
        return 1 if errs else 0
    if not args.full:
        rerun, errs = check_subset(json.loads(FULL.read_text()), args.jobs)
        for e in errs:
            print("FAILED:", e)
        print(f"re-ran {SUBSET} vectors at {sum(len(v) for b in rerun['points'].values() for v in b.values())} "
              f"points in {rerun['seconds']} s")
        return 1 if errs else 0
    kinds = tuple(args.kind or ("schematic", "extracted"))
    res = run(kinds, args.jobs)
    write_results(res, OUT / "full.json")
    if set(kinds) == {"schematic", "extracted"}:
        write_results(compact(res), FULL)
        write_report(compact(res))
    for e in checks(res):
        print("FAILED:", e)
    print(json.dumps({k: {o: res[k][o]["min_vdd"] for o in ORDERINGS} for k in kinds}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
