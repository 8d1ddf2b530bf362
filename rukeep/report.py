"""reports/cells.md from build/results.json, beside the kit cell of the same function."""
from __future__ import annotations

import re
from pathlib import Path

from . import kit
from .library import ROOT

KIT_LEF = kit.STDCELL_LEF


def kit_sizes(lef: Path = KIT_LEF) -> dict:
    text = lef.read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)}


def kit_name(name: str) -> str:
    """The kit cell of the same function (cells/<name>/cell.toml), or ""."""
    from .library import cell_info
    return cell_info(name)["kit"]


def cells_report(results: dict) -> str:
    """reports/cells.md from the build's results (build/results.json)."""
    kit = kit_sizes()
    lines = [
        "# rukeep cells",
        "",
        "Written by `python -m rukeep.build` from its own run (build/results.json).",
        "DRC: kit `run_drc.py --no_density` (full deck, 3.3 V rules included, flat mode) on tap | cell | tap: "
        "every cell's context on one sheet, 30 um apart, its markers split by cell.",
        "LVS: kit `run_lvs.py` (deep mode) once on the same sheet, each context its own circuit pair, against the CDL "
        "exported from the cell's xschem schematic between the same taps.",
        "Kit cell: the sg13g2_stdcell (1.2 V) cell of the same function; area from the kit LEF.",
        "",
        "| cell | W x H (um) | area (um2) | transistors | DRC | LVS | kit cell | kit area (um2) | rukeep / kit |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for n, r in sorted(results["cells"].items()):
        if "width" not in r:
            lines.append(f"| {n} | - | - | - | not built | - | - | - | - |")
            continue
        a = r["width"] * r["height"]
        d = "clean" if r.get("drc_errors") == 0 else f"{r.get('drc_errors', '?')} errors"
        v = "match" if r.get("lvs_match") else "MISMATCH"
        k = kit_name(n)
        if k in kit:
            ka = kit[k][0] * kit[k][1]
            kcol = f"{k} | {ka:.2f} | {a / ka:.2f}"
        else:
            kcol = "none | - | -"
        lines.append(f"| {n} | {r['width']:.2f} x {r['height']:.2f} | {a:.2f} | {r.get('transistors', 0)} | {d} | {v} | {kcol} |")
    lib = results["library"]
    lines += [
        "",
        f"Abutment array (every cell, rows R0 / MX / MY / R180 sharing rails, taps at both ends and every "
        f"<= 35 um): {lib.get('abutment_drc', 'not run')}.",
        f"XOR against the kit: {lib.get('xor_pairs_compared', '?')} same-size pairs compared in four orientations "
        f"on Activ, GatPoly and Metal1; equal cells: {lib.get('xor_equal') or 'none'}.",
        "",
    ]
    return "\n".join(lines)


def write_cells_report(results: dict, path: Path = ROOT / "reports" / "cells.md"):
    tmp = path.with_suffix(".tmp")
    tmp.write_text(cells_report(results))
    tmp.replace(path)
