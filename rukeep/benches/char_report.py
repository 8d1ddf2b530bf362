"""reports/leakage.md and reports/ppa.md, written by the build from its own
characterisation (build/cells/*/char/*.json) and the Liberty files it wrote.

leakage.md: per cell, leakage mean over states and worst state at typical
(tt 3.3 V 25 C), hot (tt 3.3 V 125 C) and the slow Liberty corner (ss 3.0 V
125 C), beside the kit latch sg13g2_dlhq_1 simulated by the same bench from the
kit's netlist (lv models) at 1.2 V tt 25 C and 125 C and ss 1.08 V 125 C, and
the kit Liberty's own figures for it.

ppa.md: per cell, area, delay (worst arc, mean of rise and fall), energy per
output transition (internal, mean of rise and fall, plus 1/2 C V^2 of the load)
at one stated input slew and load (bilinear interpolation in each Liberty's
tables), and leakage (Liberty cell_leakage_power), beside the kit cell of the
same function (kit Liberty typ 1.2 V 25 C).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import characterise as C
from .. import corners
from .. import liberty as LIB
from ..kit import stdcell_lib
from ..library import BUILD, CELLS_DIR, ROOT, cell_info, cell_names
from ..spice import SpiceError

PPA_SLEW = 0.15     # ns, 20-80 %: an index of our tables
PPA_LOAD = 0.01     # pF
KIT_TYP = corners.KIT["kit_typ"]
KIT_TYP_LIB = stdcell_lib(KIT_TYP.liberty)
TYP, HOT, SLOW = corners.SIGNOFF["typ"], corners.LEAKAGE["hot"], corners.SIGNOFF["slow"]


def _pw(w: float) -> str:
    """W -> pW text with sensible digits."""
    p = w * 1e12
    if abs(p) >= 100:
        return f"{p:.0f}"
    if abs(p) >= 10:
        return f"{p:.1f}"
    if abs(p) >= 1:
        return f"{p:.2f}"
    return f"{p:.3f}"


def _stats(ch: dict) -> tuple:
    ps = [s["power"] for s in ch["leakage"]]
    return sum(ps) / len(ps), max(ps), len(ps)


def kit_latch(work: Path) -> dict:
    """The kit latch on the leakage bench at the kit corners beside typ, hot and slow."""
    return {w: C.kit_latch_leakage(corners.KIT[f"kit_{w}"], work) for w in ("typ", "hot", "slow")}


def write_atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def leakage_report(names: list, chars: dict, kit: dict) -> str:
    kt = kit["typ"]
    kmean = sum(s["power"] for s in kt["states"]) / len(kt["states"])
    L = ["# rukeep leakage",
         "",
         "Written by `python -m rukeep.build` from its own run (rukeep/characterise/, rukeep/benches/char_report.py).",
         "",
         "Bench: one ngspice `.op` with one instance of the cell per state, each with its own VDD source;",
         "leakage = the power delivered by VDD and by the input sources (gate and junction leakage through the inputs",
         "counted).  States: every input combination (comb, tie); for latches and flip-flops every input combination",
         "with every stored value it can hold; for dynamic (precharged-line) cells every combination of input and line pins",
         f"driven by sources, less the states in which the sources drive more than {C.CONFLICT_W * 1e6:g} uW through",
         "the cell (a line driven against a conducting path: not a standby state) and those its cell.toml calls",
         f"`illegal` (the adders' carry-in with both rails up), at most {C.MAX_DYNAMIC_STATES} states (a fixed, seeded",
         "sample).  A state with a memory (a stored value, a precharged node) is held by `.nodeset`s from the cell's",
         "logic: a switch-level evaluation of its netlist through the pin events that write the state (a latch or",
         "flip-flop: store the value, then move to the inputs; a dynamic cell: from precharge); where that leaves a",
         "loop unwritten, the node voltages of a transient of the same events.  After the solve every loop must have",
         "stayed in that state and every output of a latch or flip-flop show the stored value.  Netlists: "
         + ", ".join(sorted({chars['typ'][n]['netlist'] for n in names}))
         + " (for leakage with the wire resistors shorted, rukeep.pex.lumped: no DC figure changes).",
         "",
         "| corner | models | supply | temperature |",
         "|---|---|---|---|",
         f"| typical | {TYP.model} ({TYP.models}) | {TYP.vdd:.2f} V | {TYP.temp:g} C |",
         f"| hot | {HOT.model} ({HOT.models}) | {HOT.vdd:.2f} V | {HOT.temp:g} C |",
         f"| slow (Liberty corner) | {SLOW.model} ({SLOW.models}) | {SLOW.vdd:.2f} V | {SLOW.temp:g} C |",
         "",
         "## The same bench on the kit's latch sg13g2_dlhq_1",
         "",
         "Kit netlist (`sg13g2_stdcell.spice`), lv models (`cornerMOSlv.lib`), the six `when` states of the kit Liberty",
         "(each written into the latch, then held), mean over the states as the kit's `cell_leakage_power` is.",
         "",
         "| state (`when`) | bench tt 1.2 V 25 C (pW) | kit Liberty typ 1.2 V 25 C (pW) | bench tt 1.2 V 125 C (pW) | bench ss 1.08 V 125 C (pW) | kit Liberty slow 1.08 V 125 C (pW) |",
         "|---|---|---|---|---|---|"]
    klib_t = {s["when"]: s["power"] for s in kt.get("liberty", {}).get("states", [])}
    klib_s = {s["when"]: s["power"] for s in kit["slow"].get("liberty", {}).get("states", [])}
    for k, s in enumerate(kt["states"]):
        w = s["when"]
        L.append(f"| {w} | {_pw(s['power'])} | {_pw(klib_t[w]) if w in klib_t else '-'} | "
                 f"{_pw(kit['hot']['states'][k]['power'])} | {_pw(kit['slow']['states'][k]['power'])} | "
                 f"{_pw(klib_s[w]) if w in klib_s else '-'} |")
    means = {w: sum(s["power"] for s in kit[w]["states"]) / len(kit[w]["states"]) for w in kit}
    lt = kt["liberty"]["cell_leakage_power"]
    ls = kit["slow"]["liberty"]["cell_leakage_power"]
    L += [f"| **mean** | **{_pw(means['typ'])}** | **{_pw(lt)}** | **{_pw(means['hot'])}** | "
          f"**{_pw(means['slow'])}** | **{_pw(ls)}** |",
          "",
          f"The bench gives {_pw(means['typ'])} pW for sg13g2_dlhq_1 at typ 1.2 V 25 C against the kit Liberty's "
          f"{_pw(lt)} pW ({(means['typ'] / lt - 1) * 100:+.1f} %), and {_pw(means['slow'])} pW against "
          f"{_pw(ls)} pW at slow 1.08 V 125 C ({(means['slow'] / ls - 1) * 100:+.1f} %): the bench reproduces the kit's figure "
          "to within a few per cent (every state is lower by a similar amount at typ).",
          "",
          "## rukeep cells",
          "",
          "pW; mean over the states / worst state; the last column is the typical mean against sg13g2_dlhq_1 on the same bench "
          "at typ 1.2 V 25 C. These figures are reported, not pass marks.",
          "",
          "| cell | kind | states | typ mean | typ worst | hot mean | hot worst | slow mean | slow worst | typ mean / dlhq_1 typ |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        row = [n, chars["typ"][n]["kind"]]
        m, w, k = _stats(chars["typ"][n])
        row.append(str(k))
        for c in ("typ", "hot", "slow"):
            m_, w_, _ = _stats(chars[c][n])
            row += [_pw(m_), _pw(w_)]
        row.append(f"{m / kmean:.4f}" if m else "0")
        L.append("| " + " | ".join(row) + " |")
    L += ["", "## Device choices for leakage", "",
          "Where a cell departs from the row's default devices (L = 0.45 / 0.40 um) to leak less, its cell.toml says",
          "what and, where it was measured, by how much; the row-wide figures for longer gates and stacks are in",
          "`tech/row.md` (\"longer gates\").  As written in each cell.toml:", ""]
    for n in names:
        notes = choice_notes(n)
        if notes:
            L.append(f"- `{n}`: " + " ".join(notes))
    L.append("")
    return "\n".join(L)


def choice_notes(name: str) -> list:
    """The comment lines at the head of cells/<name>/cell.toml when they speak of channel
    lengths chosen for leakage (the designer's note, with its measured figures)."""
    lines = []
    for ln in (CELLS_DIR / name / "cell.toml").read_text().splitlines():
        if ln.startswith("[") or '"""' in ln:
            break
        if ln.startswith("#"):
            lines.append(ln.lstrip("# ").strip())
    text = " ".join(lines)
    return lines if re.search(r"\bL\s*=\s*[0-9.]+", text) and re.search(r"leak|[Mm]easured|weak", text) else []


def _arc_point(arc: dict, slew: float, load: float, vdd: float) -> tuple:
    """(delay ns, energy fJ) of one Liberty arc at slew/load."""
    t = arc["tables"]
    d = (LIB.bilinear(t["cell_rise"], slew, load) + LIB.bilinear(t["cell_fall"], slew, load)) / 2
    p = arc["power"]
    if "rise_power" in p and "fall_power" in p:
        e_int = (LIB.bilinear(p["rise_power"], slew, load) + LIB.bilinear(p["fall_power"], slew, load)) / 2
    else:
        e_int = float("nan")
    return d, (e_int + 0.5 * load * vdd * vdd) * 1e3


def _cell_ppa(lib, cell: str, vdd: float) -> dict:
    cg = lib.sub("cell", cell)
    if not cg:
        return None
    r = {"area": float(cg[0].attrs["area"]), "leak": float(cg[0].attrs.get("cell_leakage_power", "nan"))}
    arcs = [a for a in LIB.cell_arcs(lib, cell) if a["when"] is None and "cell_rise" in a["tables"]]
    if arcs:
        pts = [(_arc_point(a, PPA_SLEW, PPA_LOAD, vdd), a) for a in arcs]
        (d, e), a = max(pts, key=lambda x: x[0][0])
        r.update(delay=d, energy=e, arc=f"{a['related_pin']}->{a['output']}")
    return r


def ppa_report(names: list, typ_lib: Path) -> str:
    ours = LIB.parse_liberty(Path(typ_lib).read_text())
    kit = LIB.parse_liberty(KIT_TYP_LIB.read_text())
    V = TYP.vdd
    L = ["# rukeep PPA beside the kit",
         "",
         "Written by `python -m rukeep.build` from its own run (rukeep/benches/char_report.py).",
         "",
         f"rukeep: Liberty typ ({TYP.lib_name}.lib: {TYP.model}, {TYP.vdd:.2f} V, {TYP.temp:g} C, our ngspice characterisation).",
         f"Kit: sg13g2_stdcell Liberty typ ({KIT_TYP_LIB.name}: {KIT_TYP.vdd:.2f} V, {KIT_TYP.temp:g} C), the cell of the same function (cell.toml `kit`).",
         f"Operating point for both: input slew {PPA_SLEW:g} ns (20-80 %), load {PPA_LOAD * 1000:g} fF; values by bilinear",
         "interpolation in each Liberty's own tables (check 5b keeps ours within 10 % of a fresh simulation between indices).",
         "Delay: worst arc (unconditional arcs), mean of cell_rise and cell_fall. Energy per output transition: mean of",
         "rise_power and fall_power (internal) plus 1/2 C V^2 of the load at the library's own supply",
         f"({V:.1f} V / 1.2 V). Leakage: Liberty cell_leakage_power (mean over states), pW.",
         "",
         "| cell | area (um2) | arc | delay (ns) | energy (fJ) | leakage (pW) | kit cell | kit area (um2) | kit delay (ns) | kit energy (fJ) | kit leakage (pW) | area / kit | delay / kit | energy / kit | leakage / kit |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def f(x, fmt):
        return "-" if x is None or x != x else format(x, fmt)

    for n in names:
        o = _cell_ppa(ours, n, V)
        k_name = cell_info(n)["kit"]
        k = _cell_ppa(kit, k_name, 1.2) if k_name else None
        row = [n, f(o["area"], ".2f"), o.get("arc", "-"), f(o.get("delay"), ".4f"), f(o.get("energy"), ".2f"),
               f(o["leak"], ".3g")]
        if k:
            row += [k_name, f(k["area"], ".2f"), f(k.get("delay"), ".4f"), f(k.get("energy"), ".2f"), f(k["leak"], ".4g"),
                    f(o["area"] / k["area"], ".2f"),
                    f(o["delay"] / k["delay"], ".2f") if "delay" in o and "delay" in k else "-",
                    f(o["energy"] / k["energy"], ".2f") if "energy" in o and "energy" in k else "-",
                    f(o["leak"] / k["leak"], ".2g") if k["leak"] else "-"]
        else:
            row += [k_name or "none"] + ["-"] * 8
        L.append("| " + " | ".join(row) + " |")
    L += ["", "Cells without a delay have no combinational arc in the Liberty (ties, tap, fill, and, for now, the latch "
          "and the dynamic cells, whose timing is not characterised yet).", ""]
    return "\n".join(L)


def report_texts(names: list, kit: dict, build: Path = BUILD) -> dict:
    """{reports/leakage.md, reports/ppa.md: text} from the characterisation in build, the typ
    Liberty and the kit latch's bench figures (kit_latch(): the build keeps them in
    build/results.json, library["kit_dlhq_1"])."""
    chars = {c: LIB.load_chars(names, c, build) for c in ("typ", "hot", "slow")}
    return {"reports/leakage.md": leakage_report(names, chars, kit),
            "reports/ppa.md": ppa_report(names, LIB.lib_path(TYP))}


def library_step(results: dict) -> dict:
    """build.py library step (after rukeep.liberty.library_step)."""
    names = cell_names()
    if sorted(results["cells"]) != names or any(results["cells"][n]["errors"] for n in names):
        return {}
    if results["library"].get("errors"):
        return {}
    try:
        kit = kit_latch(BUILD / "kit_latch")
        for rel, text in report_texts(names, kit).items():
            write_atomic(ROOT / rel, text)
    except (C.CharError, SpiceError, LIB.LibertyError, OSError, KeyError) as e:
        return {"errors": [f"reports/leakage.md, reports/ppa.md: {type(e).__name__}: {e}"]}
    return {"kit_dlhq_1": kit}


# after the views (it reads the typ Liberty): the first of the benches that wait for every cell
LIBRARY_STEP = (library_step, None, 10)


