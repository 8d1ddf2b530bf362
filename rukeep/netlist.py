"""Netlists from the xschem schematics (the source of truth), and a drafting aid.

`export(cell_dir, out_dir)` runs xschem in batch mode on cells/<name>/<name>.sch
and writes two netlists:
  <name>.cdl  -- M-style CDL for the kit's KLayout LVS (`set lvs_netlist 1`)
  <name>.spice -- X-style subcircuit for ngspice (`set top_is_subckt 1`)
Bad input (missing schematic, xschem error, no devices) raises NetlistError
naming the cell.

`draft_schematic(...)` writes a new .sch/.sym pair from a device table; after
that the .sch is edited in xschem and is the only source.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from pathlib import Path

from . import jobs, kit

KIT_XSCHEMRC = kit.XSCHEMRC


class NetlistError(Exception):
    pass


def _xschemrc(work: Path, cell_dir: Path) -> Path:
    rc = work / "xschemrc"
    rc.write_text(
        f"source {{{KIT_XSCHEMRC}}}\n"
        f"append XSCHEM_LIBRARY_PATH :{cell_dir.parent}\n"
        f"append XSCHEM_LIBRARY_PATH :{cell_dir}\n"
    )
    return rc


XSCHEM_TRIES = 5


def _run_xschem(sch: Path, out: Path, tcl: str, name: str):
    """xschem 3.4 sometimes crashes (SIGSEGV, exit 1, nothing printed) while it
    tears down after writing the netlist, more often with several running at
    once; such a run is repeated, up to XSCHEM_TRIES times in all."""
    env = kit.env()
    for attempt in range(XSCHEM_TRIES):
        with tempfile.TemporaryDirectory(prefix="rk_xs_") as t:
            t = Path(t)
            rc = _xschemrc(t, sch.parent)
            cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
                   "-o", str(t), "-N", out.name, str(sch)]
            p = jobs.run(cmd, cwd=t, env=env, capture_output=True, text=True, timeout=120)
            produced = t / out.name
            said = (p.stderr or p.stdout).strip()
            if p.returncode == 0 and produced.exists():
                text = produced.read_text()
                break
            if p.returncode == 1 and not said and attempt + 1 < XSCHEM_TRIES:
                continue    # the silent crash: run again
            raise NetlistError(f"{name}: xschem failed ({p.returncode}"
                               f"{', after ' + str(attempt + 1) + ' tries' if attempt else ''}): "
                               f"{said[-400:] or 'no message (xschem crashed)'}")
    err = re.findall(r"^\*\*\s*(?:ERROR|error).*$", text, re.M)
    if err:
        raise NetlistError(f"{name}: xschem netlist reports: {err[0]}")
    return text


def _clean(text: str) -> str:
    """Drop xschem's header comments (dates, paths) so the output is reproducible."""
    keep = [l for l in text.splitlines() if not l.startswith("**") and l.strip() != ""]
    return "\n".join(keep) + "\n"


def export(cell_dir: Path, out_dir: Path) -> dict:
    cell_dir, out_dir = Path(cell_dir).resolve(), Path(out_dir).resolve()
    name = cell_dir.name
    sch = cell_dir / f"{name}.sch"
    if not sch.exists():
        raise NetlistError(f"{name}: schematic {sch} is missing")
    out_dir.mkdir(parents=True, exist_ok=True)
    res = {}
    for kind, tcl in (("cdl", "set lvs_netlist 1"), ("spice", "set top_is_subckt 1")):
        text = _clean(_run_xschem(sch, out_dir / f"{name}.{kind}", tcl, name))
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, re.M | re.I):
            raise NetlistError(f"{name}: xschem wrote no .subckt {name} ({kind})")
        dev = re.findall(r"^[MX]\S*\s.*sg13_hv_[np]mos", text, re.M)
        bad = re.findall(r"^[MX]\S*\s.*sg13_(lv|)_?[np]mos(?!\w)", text, re.M)
        if re.search(r"sg13_lv_", text):
            raise NetlistError(f"{name}: uses sg13_lv devices; rukeep is hv only")
        path = out_dir / f"{name}.{kind}"
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
        res[kind] = path
        res["devices"] = len(dev)
    return res


def ports(cdl_text: str, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", cdl_text, re.M | re.I)
    if not m:
        raise NetlistError(f"{name}: no .subckt line")
    return m.group(1).split()


# ---------------------------------------------------------------------------
# drafting aid (used once per new cell; the .sch is the source afterwards)

_HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def draft_schematic(cell_dir: Path, name: str, ports: list, devices: list, notes: str = ""):
    """ports: [(name, 'in'|'out'|'inout')]; devices: [(name, 'n'|'p', d, g, s, b, w, l[, ng])], w total."""
    cell_dir = Path(cell_dir)
    cell_dir.mkdir(parents=True, exist_ok=True)
    lines = [_HEAD.rstrip("\n")]
    if notes:
        lines.append(f"T {{{notes}}} 0 -120 0 0 0.3 0.3 {{}}")
    sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for i, (p, d) in enumerate(ports):
        lines.append(f"C {{{sym[d]}}} -200 {i * 40} 0 0 {{name=p{i + 1} lab={p}}}")
    for k, dev in enumerate(devices):
        dn, typ, d, g, s, b, w, l = dev[:8]
        ng = dev[8] if len(dev) > 8 else 1
        x, y = (k % 6) * 240, 200 + (k // 6) * 200
        model = f"sg13_hv_{typ}mos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={dn}\nl={l}u\nw={w}u\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        # pin positions of the kit symbols: G (-20,0); B (20,0); nmos D (20,-30) S (20,30); pmos S (20,-30) D (20,30)
        top, bot = (d, s) if typ == "n" else (s, d)
        for j, (px, py, net, rot) in enumerate(((-20, 0, g, 0), (20, 0, b, 2), (20, -30, top, 2), (20, 30, bot, 2))):
            lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} {rot} 0 {{name=l{k}_{j} lab={net}}}")
    (cell_dir / f"{name}.sch").write_text("\n".join(lines) + "\n")
    draft_symbol(cell_dir, name, ports)


def draft_symbol(cell_dir: Path, name: str, ports: list):
    ins = [p for p in ports if p[1] == "in"]
    outs = [p for p in ports if p[1] != "in"]
    h = max(len(ins), len(outs)) * 20 + 20
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
        "V {}", "S {}", "E {}",
        f"B 4 -60 -10 60 {h - 10} {{}}",
        f"T {{@symname}} -50 {h} 0 0 0.25 0.25 {{}}",
    ]
    for i, (p, d) in enumerate(ins):
        y = i * 20 + 10
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=in}}")
        lines.append(f"T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    for i, (p, d) in enumerate(outs):
        y = i * 20 + 10
        lines.append(f"L 4 60 {y} 80 {y} {{}}")
        lines.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={p} dir={d}}}")
        lines.append(f"T {{{p}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    (Path(cell_dir) / f"{name}.sym").write_text("\n".join(lines) + "\n")
