"""reports/crosscheck.md: what the independent check measured, what it cost, and how
the Liberty compares: per entry type and corner the number of checks, the faults and
the worst ratio Liberty / measured among those that agree; then every fault."""
from __future__ import annotations

import math
from pathlib import Path

from . import compare as C
from . import measure as M


def _fmt(v, unit: str) -> str:
    if v is None:
        return "-"
    if isinstance(v, (tuple, list)):
        return ", ".join(str(x) for x in v)
    if not isinstance(v, float):
        return str(v)
    scale = {"s": (1e12, "ps"), "J": (1e15, "fJ"), "F": (1e15, "fF"), "W": (1e12, "pW")}.get(unit)
    if scale:
        return f"{v * scale[0]:.4g} {scale[1]}"
    return f"{v:.4g}"


def _dev(c: dict) -> float:
    r = c.get("ratio")
    if not isinstance(r, float) or r <= 0 or math.isinf(r):
        return float("inf")
    return abs(math.log(r))


def summary(checks: list) -> list:
    """[(entry, corner, checks, faults, floored, worst ratio among the agreeing)]"""
    rows = {}
    for c in checks:
        rows.setdefault((c["entry"], c["corner"]), []).append(c)
    out = []
    for (entry, corner), cs in sorted(rows.items()):
        agree = [c for c in cs if c["ok"] and not c.get("exact") and not c.get("floored") and "ratio" in c]
        worst = max(agree, key=_dev)["ratio"] if agree else None
        out.append((entry, corner, len(cs), sum(not c["ok"] for c in cs), sum(bool(c.get("floored")) for c in cs),
                    worst))
    return out


def text(measured: dict, checks: list, views: str, build: str, unchecked: dict = None) -> str:
    faults = C.faults(checks)
    cpu = measured["cpu"]
    L = ["# Independent check of the Liberty views (rukeep.crosscheck)", "",
         f"`python -m rukeep.crosscheck` on the views in `{views}` and the netlists in `{build}`: "
         f"{len(checks)} checks, **{len(faults)} faults**"
         + (f", {len(measured['errors'])} bench errors" if measured["errors"] else "") + ".", "",
         "The check shares no code with the characteriser: its own decks (full extracted RC netlists), "
         "stimulus (ideal ramps and, for at least one point of every arc, the extracted rk_inv_1 "
         "driving the pin), measurements from the waveforms, and searches.  Points P1 and P2 lie between "
         "the table indices (geometric middles), P3 on the tables' corner of slowest input and lightest "
         "load, P4 at the slowest input with every output loaded with its max_capacitance; each is compared "
         "with the Liberty's own interpolation at the slew the pin really saw.", "",
         "## Method", "",
         f"- Points: P1 with ideal ramps at the geometric middles of slew indices 2-3 and load indices 2-3; "
         f"P2 with every input through {M.DRIVER} (its capacitor picked from its slope, calibrated per corner) "
         "near the middles of indices 4-5; P3 with ideal ramps at the last slew index and the first load index; "
         "P4 with ideal ramps at the last slew index and every output loaded with the Liberty's max_capacitance.  "
         "Comb cells " + ", ".join(measured.get("full_comb", [])) + f" at every corner (P1 and P2), every other "
         f"comb cell at {measured.get('main_corner', 'typ')} (P2, every arc and condition); every comb cell at every "
         "corner at P3 and P4; every latch and flip-flop at every corner (P1, P2, P3, P4).",
         "- max_capacitance: each measured arc of an output (every input edge and condition, clock edge, clear / "
         "preset) puts a line through its output transitions at P3 and P4; where that line reaches the Liberty's "
         "default_max_transition is the load the arc can drive.  The least over the arcs, at most the tables' last "
         "load index, is compared with the output's max_capacitance (timing tolerance).",
         "- Latches / flip-flops: which edge captures or closes and which level is transparent are found by a probe "
         "run against four behavioural models; a flip-flop's outputs get different loads (so a table of Q that "
         "depends on Q_N's load shows).  Clock-pin energy with no output and no stored value changing is the "
         "input-pin power (mean over data values); an output arc's energy is the edge's energy less that, less "
         "C V^2 of the rising outputs, less leakage.",
         f"- Constraints (setup, hold, recovery, removal) at P1 ({measured.get('main_corner', 'typ')}) and P2 (driven, "
         "every corner), minimum pulse widths at "
         f"{M.PULSE_SLEW * 1e12:g} ps edges, worst over data values; output load: the third load index.  "
         f"Met: the outputs end right, an output that switches does so at most {M.PUSHOUT:.0%} later after its "
         f"event than with the constraint far met, one that holds moves less than {M.GLITCH:.0%} of VDD "
         "(pulses too: a pulse that leaves the flip-flop's clock->Q much later has not done its job).  "
         f"The answer of a bisection to {M.RESOLUTION * 1e12:g} ps from a bracket around the Liberty's value "
         "(widened until it holds a failing and a passing end), found with fewer runs: each run's margin to "
         "those criteria places a guess of the limit (first the Liberty's value less the drivers' delays, then "
         "regula falsi or a secant on the margins), the bisection is replayed as if the limit were there, and "
         "its last failing and passing times are run; once they fail and pass, the runs made answer every step "
         "of the bisection (a pass passes every longer time, a failure fails every shorter one).  An item whose "
         "runs contradict that order runs the bisection's own steps.  Runs start from the stored state held by "
         ".nodeset; those from the same state run in one ngspice process, step after step.",
         "- Delays, transitions and energies of every arc use the extracted RC netlist.  The DC runs (leakage "
         "states, the transients that write them, the logic probe, the charge of the dynamic cells' pins) and "
         "the constraint and pulse-width searches use it with its wire resistors shorted by the check's own "
         "merge (same devices, same capacitances; the wires are at most tens of ohms: rk_dfrbp_1's fast hold "
         "point moved 0.1 ps, the searches cost 40 % less).",
         "- Leakage: a combinational cell's states in one DC sweep of one instance through every input vector "
         "(its solution is the only one); stored values written by a transient (a latch or flip-flop: one "
         "instance through every state in turn; a dynamic cell: one instance per state, from all inputs 0), "
         "each then held by .nodeset in an .op of its own.",
         "- Transient runs use ngspice's KLU solver (its default solver's waveforms, in fewer CPU seconds on the "
         "RC netlists).  A clock-bench run starts from whatever state its first .op finds, which can differ "
         "between the solvers (its values then moved by at most 0.2 %); the capacitance bench, whose dynamic "
         "cells keep that state, uses the default solver.", "",
         "## Runs", "",
         "What the check costs in time is measured with the rest of CI (reports/ci.md); here only what it ran, "
         "which does not change from run to run.", "",
         "| bench | ngspice processes | transient runs |", "|---|---:|---:|"]
    trans = measured.get("transients", {})
    for k in cpu:
        L.append(f"| {k} | {measured['runs'].get(k, 0)} | {trans.get(k, 0)} |")
    L += [f"| **total** | {sum(measured['runs'].values())} | {sum(trans.values())} |", ""]
    st = measured.get("stepcheck") or {}
    if st:
        ch = st["max_relative_change"]
        L += [f"Time step: the largest step of a timing run is an eighth of its fastest input slew "
              f"({M.TMAX_MIN * 1e12:g}..{M.TMAX_MAX * 1e12:g} ps) and at most 1/{M.OUT_STEPS} of every output "
              "edge it measures (a run whose output switched faster runs again on a finer step), of a "
              "constraint / pulse search "
              f"{M.TMAX_SEARCH * 1e12:g} ps.  The same benches ({', '.join(st['cells'])}) with half the step "
              "change by at most: " + ", ".join(f"{k} {v:.2%}" for k, v in sorted(ch.items())) + ".", ""]
    L += ["## Tolerances and floors", "",
          "A check fails when |Liberty - measured| > max(tolerance x |measured|, floor).", "",
          f"- timing (delay, transition, constraints, pulse widths, max_capacitance): {C.TOL['timing']:.0%}; "
          f"internal power and capacitance: {C.TOL['power']:.0%}; leakage: {C.TOL['leakage']:.0%}; "
          "senses, timing types, edges, the ff / latch statement, clock-gate attributes: exact.",
          f"- floor for constraints and minimum pulse widths: {C.FLOOR_TIME * 1e12:.0f} ps "
          f"(the searches resolve {M.RESOLUTION * 1e12:g} ps).",
          f"- floor for delays: {C.FLOOR_SLEW:.1%} of the input's measured 20-80 % time "
          f"({C.FLOOR_SLEW * 3.2e-9 * 1e12:.1f} ps after a 3.2 ns ramp): there a delay is where on the ramp the "
          "cell switches, and the Liberty's tables short the cells' wires, whose drop under the ramp's crowbar "
          "current moves that point by a few mV (1 mV is 1.6 ps on a 3.2 ns ramp at 3.3 V).",
          f"- floor for output-arc internal power: {C.FLOOR_ENERGY_CV2:.0%} of the arc's C_load x VDD^2; "
          f"for input-pin internal power: {C.FLOOR_PIN_ENERGY * 1e15:.0f} fJ.",
          f"- floor for leakage: {C.FLOOR_LEAK * 1e15:g} fW (numerical noise of states that leak nothing "
          "is below 5e-5 pW).",
          "- 'floored' below: checks that pass only by their floor.", "",
          "## Per entry type and corner", "",
          "| entry | corner | checks | faults | floored | worst ratio Liberty / measured (agreeing) |",
          "|---|---|---:|---:|---:|---:|"]
    for entry, corner, n, nf, nfl, worst in summary(checks):
        L.append(f"| {entry} | {corner} | {n} | {nf} | {nfl} | {'-' if worst is None else f'{worst:.3f}'} |")
    L += ["", f"## Faults ({len(faults)})", ""]
    if faults:
        L += ["| cell | corner | entry | where | Liberty | measured | ratio / why |", "|---|---|---|---|---|---|---|"]
        for c in sorted(faults, key=lambda c: (c["cell"], c["corner"], c["entry"], c["label"])):
            why = c.get("why") or (f"{c['ratio']:.3f}" if isinstance(c.get("ratio"), float) else "differs")
            L.append(f"| {c['cell']} | {c['corner']} | {c['entry']} | {c['label']} | "
                     f"{_fmt(c.get('liberty'), c.get('unit', ''))} | {_fmt(c.get('measured'), c.get('unit', ''))} | "
                     f"{why} |")
    if measured["errors"]:
        L += ["", "## Bench errors", ""] + [f"- {e}" for e in measured["errors"]]
    if unchecked is not None:
        L += ["", "## Liberty tables no check looked up", "",
              "Of the cells whose tables were checked at a corner (comb cells other than "
              + ", ".join(measured.get("full_comb", [])) + f" only at P3 but at {measured.get('main_corner', 'typ')}):", ""]
        for cn, rows in unchecked.items():
            L.append(f"- {cn}: {len(rows)} groups" + (":" if rows else ""))
            for name, pin, kind, rel, ty, when, tabs in rows:
                L.append(f"  - {name} {pin} {kind} related {rel or '-'} {ty} {('when ' + when) if when else ''}: "
                         f"{', '.join(tabs)}")
    return "\n".join(L) + "\n"


def of(measured: dict, texts: dict, views: str, build: str) -> tuple:
    """(checks, the report's text): the Liberty texts {corner: text} against a measurement;
    views and build are the folders as the report names them."""
    track = {}
    checks = C.compare(texts, measured, track)
    return checks, text(measured, checks, views, build, C.unchecked(track))


def write(path: Path, body: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(body)
    tmp.replace(path)
