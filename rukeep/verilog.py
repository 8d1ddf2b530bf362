"""Verilog models and the library CDL:  python -m rukeep.verilog [--check]

Writes two committed views from the cells' sources:
  views/rukeep.v   -- per cell a functional model made from cells/<name>/cell.toml
                      (see library.cell_info for the schema), a `specify` block
                      whose paths name the Liberty's arcs with zero delays, as the
                      kit's models do: the delays come from the Liberty through an
                      SDF that OpenSTA writes (rukeep.sdf: for cells at a stated
                      corner, input transition and load; rukeep.block: for the
                      routed block from its parasitics), annotated with
                      $sdf_annotate (iverilog -gspecify), and the power pins
                      VDD/VSS (inout) under `ifdef USE_POWER_PINS`.
  views/rukeep.cdl -- every cell's CDL exported from its schematic, concatenated
                      (M-style, for block-level LVS next to OpenROAD's write_cdl).
Port order comes from cell.toml `ports` (the schematic netlist must have those
ports), directions from the schematic netlist (build/cells/<name>/<name>.spice,
`*.PININFO`), so `make` must have netlisted the cells.  Both files are deterministic and written atomically; `--check`
compares the files committed in git (HEAD) with freshly generated text and exits 1 on a
difference.

The expressions of cell.toml are read by rukeep.expr (the project's one Liberty
expression parser), which also renders them as Verilog.
"""
from __future__ import annotations

import argparse
import sys
import textwrap
from pathlib import Path

from . import library
from .expr import evaluate_x, parse_function, to_verilog, variables
from .library import BUILD, CELLS_DIR, ROOT

VIEWS = ROOT / "views"
SUPPLIES = ("VDD", "VSS")


class ModelError(Exception):
    pass


# three-valued evaluation of a parsed expression (0, 1, None = unknown), as the
# Verilog models see it; rukeep.benches.simulate reads it from here
evaluate = evaluate_x


def _parse(text: str, where: str):
    """A cell.toml expression read by rukeep.expr; a fault is a ModelError naming where."""
    if not isinstance(text, str):
        raise ModelError(f"{where}: {text!r} is not a string (a Liberty expression)")
    try:
        return parse_function(text)
    except ValueError as e:
        raise ModelError(f"{where}: cannot read {text!r}: {e}") from e


# ---------------------------------------------------------------------------
# a cell's ports and its behaviour

def cell_pins(name: str, build: Path = BUILD, cells_dir: Path = CELLS_DIR) -> list:
    """[(port, 'I'|'O'|'B')] in the cell's port order (cell.toml `ports`), each port's
    direction from the schematic SPICE netlist's *.PININFO; the schematic must have
    exactly those ports."""
    from .pex import PexError, pininfo
    f = Path(build) / "cells" / name / f"{name}.spice"
    if not f.exists():
        raise ModelError(f"{name}: {f} is missing (run the build first)")
    try:
        dirs = pininfo(f.read_text(), name)
        order = library.ports(name, cells_dir)
    except PexError as e:
        raise ModelError(str(e)) from e
    except library.draw.LayoutError as e:       # cell.toml
        raise ModelError(str(e)) from e
    if sorted(order) != sorted(dirs):
        raise ModelError(f"{name}: the schematic's ports {' '.join(dirs)} are not cell.toml's ports {' '.join(order)}")
    return [(q, dirs[q]) for q in order]


def behaviour(name: str, info: dict, pins: list) -> dict:
    """The cell's behaviour checked against its pins:
    {'kind', 'inputs', 'outputs': {pin: tree}, 'state': None | {...}, 'custom': body or None}.
    state (latch/ff): {'type', 'enable'|'clocked_on', 'data_in'|'next_state', 'clear', 'preset'}
    as trees; the outputs may use IQ / IQN.  A dynamic cell has no generated
    behaviour: it must give its model body in `verilog` (outputs map to None)."""
    kind = info["kind"]
    inputs = [p for p, d in pins if d == "I"]
    outputs = [p for p, d in pins if d == "O"]
    funcs = dict(info.get("function", {}))
    custom = info.get("verilog")
    if custom is not None and not isinstance(custom, str):
        raise ModelError(f"{name}: cell.toml verilog must be a string (the module body)")
    res = {"kind": kind, "inputs": inputs, "outputs": {}, "state": None, "custom": custom}
    if kind in ("tap", "fill"):
        if funcs or outputs or inputs:
            raise ModelError(f"{name}: a {kind} cell has no signal pins or function")
        return res
    if kind == "dynamic":
        if custom is None:
            raise ModelError(f"{name}: a dynamic cell needs its Verilog model body in cell.toml `verilog`")
        res["outputs"] = {o: None for o in outputs}
        return res
    state_vars = []
    if kind in ("latch", "ff"):
        spec = info.get(kind)
        if not isinstance(spec, dict):
            raise ModelError(f"{name}: kind {kind} needs a [{kind}] table in cell.toml")
        keys = ("enable", "data_in") if kind == "latch" else ("clocked_on", "next_state")
        st = {"type": kind}
        for k in keys + ("clear", "preset"):
            if k in spec:
                st[k] = _parse(spec[k], f"{name}: [{kind}] {k}")
                bad = [v for v in variables(st[k]) if v not in inputs]
                if bad:
                    raise ModelError(f"{name}: [{kind}] {k} uses {', '.join(bad)}, not input pins")
            elif k in keys:
                raise ModelError(f"{name}: [{kind}] needs {k}")
        for k, var in (("out", "IQ"), ("out_n", "IQN")):
            if k in spec:
                if spec[k] in funcs and funcs[spec[k]] != var:
                    raise ModelError(f"{name}: [{kind}] {k} = {spec[k]} contradicts [function] {spec[k]}")
                funcs[spec[k]] = var
        unknown = set(spec) - set(keys) - {"clear", "preset", "out", "out_n"}
        if unknown:
            raise ModelError(f"{name}: [{kind}] has unknown key(s) {', '.join(sorted(unknown))}")
        res["state"] = st
        state_vars = ["IQ", "IQN"]
    elif kind not in ("comb", "tie"):
        raise ModelError(f"{name}: no Verilog model for kind {kind}")
    for out in outputs:
        if out not in funcs:
            raise ModelError(f"{name}: output {out} has no [function] entry in cell.toml")
    for out, text in funcs.items():
        if out not in outputs:
            raise ModelError(f"{name}: [function] {out} is not an output pin of the schematic")
        tree = _parse(text, f"{name}: [function] {out}")
        bad = [v for v in variables(tree) if v not in inputs + state_vars]
        if bad:
            raise ModelError(f"{name}: [function] {out} uses {', '.join(bad)}, not input pins")
        res["outputs"][out] = tree
    res["functions"] = funcs
    if kind == "tie" and (inputs or any(variables(t) for t in res["outputs"].values())):
        raise ModelError(f"{name}: a tie cell has constant outputs and no inputs")
    return res


def _edge(tree, name: str, what: str) -> tuple:
    """A clock/clear expression 'X' or '!X' -> (edge keyword that makes it true, X)."""
    if tree[0] == "var":
        return "posedge", tree[1]
    if tree[0] == "not" and tree[1][0] == "var":
        return "negedge", tree[1][1]
    raise ModelError(f"{name}: {what} must be a pin or its inverse for the Verilog model")


def module_text(name: str, info: dict, pins: list) -> str:
    b = behaviour(name, info, pins)
    sig = [(p, d) for p, d in pins if p not in SUPPLIES]
    missing = [s for s in SUPPLIES if s not in dict(pins)]
    if missing:
        raise ModelError(f"{name}: the schematic has no {' or '.join(missing)} port")
    dirword = {"I": "input", "O": "output", "B": "inout"}
    fn = "; ".join(f'{o} = "{b["functions"][o]}"' for o in b["outputs"]) if "functions" in b else ""
    L = [f"// {name}: {b['kind']}" + (f"; {fn}" if fn else "") + (f" (kit: {info['kit']})" if info.get("kit") else ""),
         "`celldefine", f"module {name} ("]
    L.append("`ifdef USE_POWER_PINS")
    L.append("    inout VDD,")
    L.append("    inout VSS" + ("," if sig else ""))
    L.append("`endif")
    for i, (p, d) in enumerate(sig):
        L.append(f"    {dirword[d]} {p}" + ("," if i < len(sig) - 1 else ""))
    L.append(");")
    body = []
    st = b["state"]
    paths = []
    checks = []
    if b["kind"] == "dynamic":
        pass
    elif st is None:
        for out, tree in b["outputs"].items():
            body.append(f"    assign {out} = {to_verilog(tree)};")
            paths += [f"({i} => {out}) = (0, 0);" for i in b["inputs"] if i in variables(tree)]
    else:
        body.append("    reg IQ;")
        body.append("    wire IQN = ~IQ;")
        clr = st.get("clear")
        pre = st.get("preset")
        if st["type"] == "latch":
            en, d = st["enable"], st["data_in"]
            body.append("    always @* begin")
            chain = []
            if clr is not None:
                chain.append((to_verilog(clr), "1'b0"))
            if pre is not None:
                chain.append((to_verilog(pre), "1'b1"))
            chain.append((to_verilog(en), to_verilog(d)))
            for k, (cond, val) in enumerate(chain):
                body.append(f"        {'if' if k == 0 else 'else if'} ({cond}) IQ = {val};")
            body.append("    end")
            e_edge, e_pin = _edge(en, name, "[latch] enable")
            close = "negedge" if e_edge == "posedge" else "posedge"
            for out, tree in b["outputs"].items():
                if not {"IQ", "IQN"} & set(variables(tree)):
                    continue
                for i in variables(d):
                    paths.append(f"({i} => {out}) = (0, 0);")
                paths.append(f"({e_edge} {e_pin} => ({out} : {to_verilog(d)})) = (0, 0);")
            for i in variables(d):
                checks.append(f"$setuphold({close} {e_pin}, {i}, 0, 0);")
            checks.append(f"$width({e_edge} {e_pin}, 0);")          # min_pulse_width of the open level
        else:
            ck_edge, ck = _edge(st["clocked_on"], name, "[ff] clocked_on")
            sens = [f"{ck_edge} {ck}"]
            asyn = []
            for tree, val in ((clr, "1'b0"), (pre, "1'b1")):
                if tree is not None:
                    e, p = _edge(tree, name, "[ff] clear/preset")
                    sens.append(f"{e} {p}")
                    asyn.append((to_verilog(tree), val, e, p))
            body.append(f"    always @({' or '.join(sens)}) begin")
            for k, (cond, val, _, _) in enumerate(asyn):
                body.append(f"        {'if' if k == 0 else 'else if'} ({cond}) IQ <= {val};")
            body.append(f"        {'else ' if asyn else ''}IQ <= {to_verilog(st['next_state'])};")
            body.append("    end")
            for out, tree in b["outputs"].items():
                if not {"IQ", "IQN"} & set(variables(tree)):
                    continue
                paths.append(f"({ck_edge} {ck} => ({out} : {to_verilog(st['next_state'])})) = (0, 0);")
                for _, val, e, p in asyn:
                    paths.append(f"({e} {p} => ({out} : {val})) = (0, 0);")
            for i in variables(st["next_state"]):
                checks.append(f"$setuphold({ck_edge} {ck}, {i}, 0, 0);")
            for _, _, e, p in asyn:
                rel = "posedge" if e == "negedge" else "negedge"
                checks.append(f"$recrem({rel} {p}, {ck_edge} {ck}, 0, 0);")
            # min_pulse_width: both clock levels, and the asserted level of clear / preset
            checks += [f"$width(posedge {ck}, 0);", f"$width(negedge {ck}, 0);"]
            checks += [f"$width({e} {p}, 0);" for _, _, e, p in asyn]
        for out, tree in b["outputs"].items():
            body.append(f"    assign {out} = {to_verilog(tree)};")
            paths += [f"({i} => {out}) = (0, 0);" for i in variables(tree)
                      if i in b["inputs"] and f"({i} => {out}) = (0, 0);" not in paths]
    if b["custom"] is not None:
        text = textwrap.dedent(b["custom"].strip("\n"))
        body = [("    " + ln.rstrip()) if ln.strip() else "" for ln in text.splitlines()]
        body.insert(0, "    // model body from cell.toml")
    L += body
    if paths or checks:
        L.append("    specify")
        L += [f"        {p}" for p in paths + checks]
        L.append("    endspecify")
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def cell_model(name: str, build: Path = BUILD, cells_dir: Path = CELLS_DIR) -> str:
    """The Verilog model of one cell (as it appears in views/rukeep.v)."""
    try:
        info = library.cell_info(name, cells_dir)
    except Exception as e:  # LayoutError from cell_info
        raise ModelError(str(e)) from e
    return module_text(name, info, cell_pins(name, build, cells_dir))


# ---------------------------------------------------------------------------
# the library views

HEADER_V = """// rukeep: functional models of the 3.3 V thick-oxide cells (sg13_hv_nmos/pmos, IHP SG13G2).
// Written by rukeep.verilog from cells/<name>/cell.toml and the schematic ports; do not edit.
// The specify paths name the Liberty's arcs; their delays are zero until an SDF written from the
// Liberty is annotated ($sdf_annotate; iverilog -gspecify -ginterconnect): python -m rukeep.sdf
// writes one for the cells at a corner, input transition and load; the block flow (rukeep.block)
// one per corner for the routed block.
// Define USE_POWER_PINS for the variant with VDD/VSS ports.
`timescale 1ns / 1ps
"""


def library_texts(names: list | None = None, build: Path = BUILD, cells_dir: Path = CELLS_DIR) -> tuple:
    """(verilog text, cdl text, errors) for every cell."""
    names = sorted(names if names is not None else library.cell_names())
    v, c, errors = [HEADER_V], ["* rukeep: the cells' CDL netlists exported from their xschem schematics (rukeep.netlist),",
                                "* concatenated by rukeep.verilog for block-level LVS; do not edit.", ""], []
    for n in names:
        try:
            v.append(cell_model(n, build, cells_dir))
        except ModelError as e:
            errors.append(str(e))
        f = Path(build) / "cells" / n / f"{n}.cdl"
        if f.exists():
            c.append(f.read_text().rstrip("\n") + "\n")
        else:
            errors.append(f"{n}: {f} is missing (run the build first)")
    return "\n".join(v), "\n".join(c), errors


def _write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def write_views(views: Path = VIEWS, build: Path = BUILD, names: list | None = None) -> dict:
    """Write views/rukeep.v and views/rukeep.cdl; nothing is written if any cell fails."""
    vt, ct, errors = library_texts(names, build)
    if errors:
        return {"errors": errors}
    _write(Path(views) / "rukeep.v", vt)
    _write(Path(views) / "rukeep.cdl", ct)
    return {"errors": [], "verilog_modules": vt.count("\nmodule ")}


def committed_texts() -> dict:
    """views/rukeep.v and views/rukeep.cdl as committed in git at HEAD (None where absent).
    The build rewrites the files in views/, so the committed text is the reference."""
    from .committed import head
    out = {}
    for fname in ("rukeep.v", "rukeep.cdl"):
        b = head(f"views/{fname}")
        out[fname] = None if b is None else b.decode()
    return out


def differences(views: Path = VIEWS, build: Path = BUILD, committed: dict | None = None) -> list:
    """Views that differ from freshly generated text: the files in `views`, or the
    texts given in `committed` (file name -> text, None = not committed)."""
    vt, ct, errors = library_texts(None, build)
    if errors:
        return errors
    out = []
    for fname, text in (("rukeep.v", vt), ("rukeep.cdl", ct)):
        if committed is not None:
            old, where = committed.get(fname), f"committed views/{fname}"
        else:
            f = Path(views) / fname
            old, where = (f.read_text() if f.exists() else None), str(f)
        if old is None:
            out.append(f"{where} is missing")
        elif old != text:
            out.append(f"{where} differs from the regenerated text (`make` rewrites views/: commit them)")
    return out


def library_step(results: dict) -> dict:
    """build.py library step: (re)write the views."""
    return write_views()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare the committed views, write nothing")
    args = ap.parse_args(argv)
    if args.check:
        diffs = differences(committed=committed_texts())
        for d in diffs:
            print(d, file=sys.stderr)
        return 1 if diffs else 0
    r = write_views()
    for e in r["errors"]:
        print(e, file=sys.stderr)
    return 1 if r["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
