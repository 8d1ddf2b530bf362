"""reports/crosscheck.md: what the independent check measured, what it cost, and how
the Liberty compares: per entry type and corner the number of checks, the faults and
the worst ratio Liberty / measured among those that agree; then every fault."""
from __future__ import annotations

import math
from pathlib import Path

from . import compare as C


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


def text(measured: dict, checks: list, views: str, build: str) -> str:
    faults = C.faults(checks)
    cpu = measured["cpu"]
    L = ["# Independent check of the Liberty views (rukeep.crosscheck)", "",
         f"`python -m rukeep.crosscheck` on the views in `{views}` and the netlists in `{build}`: "
         f"{len(checks)} checks, **{len(faults)} faults**"
         + (f", {len(measured['errors'])} bench errors" if measured["errors"] else "") + ".", "",
         "The check shares no code with the characteriser: its own decks (full extracted RC netlists), "
         "stimulus (ideal ramps and, for at least one point of every arc, the extracted rk_inv_1 "
         "driving the pin), measurements from the waveforms, and searches.  Points lie between the "
         "table indices (geometric middles) and are compared with the Liberty's own interpolation "
         "at the slew the pin really saw.", "",
         "## Cost", "",
         f"{measured['jobs']} ngspice processes at a time, {measured['wall']:.0f} s wall.", "",
         "| bench | ngspice runs | CPU s |", "|---|---:|---:|"]
    for k, v in cpu.items():
        L.append(f"| {k} | {measured['runs'].get(k, 0)} | {v:.1f} |")
    L += [f"| **total** | {sum(measured['runs'].values())} | **{sum(cpu.values()):.1f}** |", "",
          "## Tolerances and floors", "",
          "A check fails when |Liberty - measured| > max(tolerance x |measured|, floor).", "",
          f"- timing (delay, transition, constraints, pulse widths): {C.TOL['timing']:.0%}; "
          f"internal power and capacitance: {C.TOL['power']:.0%}; leakage: {C.TOL['leakage']:.0%}; "
          "senses, timing types, edges, the ff / latch statement, clock-gate attributes: exact.",
          f"- floor for constraints and minimum pulse widths: {C.FLOOR_TIME * 1e12:.0f} ps "
          "(the searches resolve 2 ps).",
          f"- floor for output-arc internal power: {C.FLOOR_ENERGY_CV2:.0%} of the arc's C_load x VDD^2; "
          f"for input-pin internal power: {C.FLOOR_PIN_ENERGY * 1e15:.0f} fJ.",
          f"- floor for leakage: {C.FLOOR_LEAK * 1e12:g} pW.",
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
    return "\n".join(L) + "\n"


def write(path: Path, measured: dict, checks: list, views: str, build: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(measured, checks, views, build))
