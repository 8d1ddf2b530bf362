"""A routed block's SDF at one sign-off corner against that corner's Liberty.

rukeep.block writes the SDF of each corner with OpenSTA (write_block_sdf) and the gate-level
simulation annotates it; this module holds what must be true of it, so that a simulation at slow
or fast runs on that corner's delays and on no other's.  For the SDF of corner C:

  1. header   VOLTAGE and TEMPERATURE (each value of the triple) are C's in the sign-off spec
              (rukeep.corners.SIGNOFF);
  2. Liberty  the Liberty this check reads for C is C's: its library name is the spec's, its
              nom_voltage and nom_temperature are C's;
  3. IOPATH   every IOPATH value of every cell instance (each output edge; the max of the triple,
              and the min) equals that Liberty's delay table (cell_rise / cell_fall) of the arc
              it carries (the same `when` as the IOPATH's COND; the arc without `when` for an
              IOPATH without COND), at the instance's input slew (max or min; of an input edge the
              arc allows) and its output net's load, within TOL (or TOL_NS, whichever is larger);
              an IOPATH with no such arc, a value the Liberty has and the SDF leaves empty, and an
              instance of a cell with delay arcs that has no IOPATH, are faults too.

The slews come from an OpenSTA run of the checker's own (rukeep.block.sdf_check_script: the Liberty
read here, the routed block, its SDC, parasitics extracted with C's RC rules), which lists every
instance, every pin's max and min slews and the output ports (listing()).  The load of a net is
the SPEF's total capacitance of the net, plus each load pin's capacitance in the Liberty (the top
of its range for the max, the bottom for the min, of the output edge), plus the spec's output
load at an output port.  OpenSTA delays a driver by the effective capacitance of its RC net, at
most the total: the SDF's values lie up to a few per cent below the Liberty at the total load
(measured on rk_aon: 3.8 % at slow, 5.6 % at typ, 7.3 % at fast, on wire-heavy nets), which TOL
covers; the corners lie 30 % and more apart (the slow delays are about 1.6 times the typ ones).

A non-unate arc's IOPATH carries one input edge's delay for each output edge (OpenSTA writes the
last of its arcs per output edge): the value must match the Liberty at one of the input edges the
arc allows; the check does not say which.
"""
from __future__ import annotations

import re

from . import corners
from .libread import DELAY_TYPES, Group, LibertyError, arc_allows, bilinear, cell_arcs

TOL = 0.10          # relative: the effective capacitance of the RC net against its total (see above)
TOL_NS = 0.001      # absolute floor: the SDF's 4 digits and the interpolation of near-zero delays
EDGES = ("rise", "fall")
MINMAX = ("min", "max")
SHOW = 5            # faults named in an error line; the rest are counted (every one is in the detail)


class SdfCheckError(Exception):
    pass


def unescape(name: str) -> str:
    """An SDF or SPEF name without its escapes (rfw\\[0\\]\\.rkx_wen -> rfw[0].rkx_wen)."""
    return re.sub(r"\\(.)", r"\1", name)


# ---------------------------------------------------------------------------
# what must hold of the corner

def header(text: str) -> dict:
    """{'VOLTAGE': (min, typ, max), 'TEMPERATURE': (...)} of an SDF header (a key missing: absent)."""
    out = {}
    for key in ("VOLTAGE", "TEMPERATURE"):
        m = re.search(rf"^\s*\({key} ([-\d.]*):([-\d.]*):([-\d.]*)\)", text, re.M)
        if m:
            out[key] = tuple(float(v) if v else None for v in m.groups())
    return out


def header_faults(text: str, corner: str) -> list:
    """The SDF header's VOLTAGE and TEMPERATURE against the spec's corner (each value of the triple)."""
    c = corners.SIGNOFF[corner]
    h = header(text)
    out = []
    for key, want in (("VOLTAGE", c.vdd), ("TEMPERATURE", c.temp)):
        got = h.get(key)
        if got is None:
            out.append(f"the SDF has no {key}; {corner} is {want:g}")
        elif any(v is None or abs(v - want) > 5e-4 for v in got):
            out.append(f"the SDF's {key} is {':'.join('-' if v is None else f'{v:g}' for v in got)}; "
                       f"{corner} is {want:g}")
    return out


def liberty_faults(lib: Group, corner: str) -> list:
    """The Liberty this check reads for `corner` must be that corner's (name, nom_voltage, nom_temperature)."""
    c = corners.SIGNOFF[corner]
    out = []
    name = lib.args[0] if lib.args else None
    if name != c.lib_name:
        out.append(f"the Liberty read for {corner} is {name}; the spec's is {c.lib_name}")
    for key, want in (("nom_voltage", c.vdd), ("nom_temperature", c.temp)):
        v = lib.attrs.get(key)
        try:
            ok = abs(float(v) - want) <= 5e-4
        except (TypeError, ValueError):
            ok = False
        if not ok:
            out.append(f"the Liberty {name}'s {key} is {v}; {corner} is {want:g}")
    return out


# ---------------------------------------------------------------------------
# reading the SDF, the SPEF and the checker's OpenSTA listing

_TRIPLE = r"\(([^()]*)\)"
_IOPATH = re.compile(r"(?:\(COND ([^\n(]*?)\s*\n?\s*)?\(IOPATH (\((?:posedge|negedge) \S+\)|\S+) (\S+)((?: " + _TRIPLE + r")+)\)")


def _triple(s: str):
    """'a:b:c' -> {'min': a, 'max': c} (floats); '' -> None."""
    s = s.strip()
    if not s:
        return None
    parts = s.split(":")
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3 or not parts[0] or not parts[2]:
        raise SdfCheckError(f"an SDF value {s!r} is not min:typ:max")
    return {"min": float(parts[0]), "max": float(parts[2])}


def cond_terms(cond: str | None):
    """An SDF COND (A0 == 1'b1 && S == 1'b0) as a set of (pin, value); None for no COND."""
    if cond is None:
        return None
    terms = [t.strip() for t in cond.split("&&")]
    out = set()
    for t in terms:
        m = re.fullmatch(r"(\w+) == 1'b([01])", t)
        if not m:
            raise SdfCheckError(f"an SDF COND {cond!r} is not a conjunction of pin == 1'bV")
        out.add((m.group(1), int(m.group(2))))
    return frozenset(out)


def when_terms(when: str | None):
    """A Liberty `when` (A0&!S) as a set of (pin, value); None for none."""
    if not when:
        return None
    out = set()
    for t in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)(\w+)", t)
        if not m:
            raise SdfCheckError(f"a Liberty when {when!r} is not a conjunction of pins")
        out.add((m.group(2), 0 if m.group(1) else 1))
    return frozenset(out)


def iopaths(text: str) -> list:
    """Every IOPATH of an SDF's cell instances: {instance, cell, cond,
    pin, in_edge (None, 'rise', 'fall'), output, values: {'rise': {min, max} | None, 'fall': ...}}
    (one value given: it stands for both edges, 'both')."""
    out = []
    for blk in re.finditer(r'\(CELLTYPE "([^"]+)"\)\s*\(INSTANCE ([^)]*)\)(.*?)(?=\n \(CELL\b|\Z)', text, re.S):
        cell, inst, body = blk.group(1), unescape(blk.group(2).strip()), blk.group(3)
        if not inst:
            continue                               # the top's own INSTANCE (its INTERCONNECTs)
        for m in _IOPATH.finditer(body):
            pin, edge = m.group(2), None
            e = re.fullmatch(r"\((posedge|negedge) (\S+)\)", pin)
            if e:
                edge, pin = {"posedge": "rise", "negedge": "fall"}[e.group(1)], e.group(2)
            vals = re.findall(_TRIPLE, m.group(4))
            if len(vals) == 1:
                v = {"both": _triple(vals[0])}
            elif len(vals) >= 2:
                v = {"rise": _triple(vals[0]), "fall": _triple(vals[1])}
            out.append({"instance": inst, "cell": cell, "cond": cond_terms(m.group(1)),
                        "cond_text": m.group(1), "pin": pin, "in_edge": edge, "output": m.group(3), "values": v})
    return out


def spef_caps(text: str) -> dict:
    """{net: total capacitance (pF)} of a SPEF's *D_NET lines (names unescaped)."""
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    if not unit:
        raise SdfCheckError("the SPEF has no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}.get(unit.group(2).upper(), float("nan"))
    if scale != scale:
        raise SdfCheckError(f"the SPEF's *C_UNIT {unit.group(2)} is neither PF nor FF")
    names = {}
    nm = re.search(r"^\*NAME_MAP\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text, re.M | re.S)
    if nm:
        names = dict(re.findall(r"^\*(\d+)\s+(\S+)", nm.group(1), re.M))
    out = {}
    for m in re.finditer(r"^\*D_NET (\S+) ([\d.eE+-]+)", text, re.M):
        n = m.group(1)
        n = names.get(n[1:], n) if n.startswith("*") else n
        out[unescape(n)] = float(m.group(2)) * scale
    return out


def listing(log: str) -> dict:
    """The checker's OpenSTA listing (lines rk-lib, rk-cell, rk-pin, rk-port of
    rukeep.block.sdf_check_script): {'libraries': [...], 'cells': {inst: master},
    'pins': {inst/pin: {'dir', 'net', 'slew': {'max': {rise, fall}, 'min': {...}}}}, 'ports': {name}}."""
    out = {"libraries": [], "cells": {}, "pins": {}, "ports": set()}
    for ln in log.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0] == "rk-lib" and len(f) == 2:
            out["libraries"].append(f[1])
        elif f[0] == "rk-cell" and len(f) == 3:
            out["cells"][f[1]] = f[2]
        elif f[0] == "rk-port" and len(f) == 2:
            out["ports"].add(f[1])
        elif f[0] == "rk-pin" and len(f) == 8:
            s = [float(v) for v in f[3:7]]
            out["pins"][f[1]] = {"dir": f[2], "net": None if f[7] == "-" else f[7],
                                 "slew": {"max": {"rise": s[0], "fall": s[1]}, "min": {"rise": s[2], "fall": s[3]}}}
    if not out["cells"] or not out["pins"]:
        raise SdfCheckError("the checker's OpenSTA run listed no instance or no pin")
    return out


# ---------------------------------------------------------------------------
# the Liberty's values

class _Cells:
    """Each cell's delay arcs and pin capacitances from one Liberty, read once."""

    def __init__(self, lib: Group):
        self.lib, self._arcs, self._caps = lib, {}, {}

    def arcs(self, cell: str) -> list:
        if cell not in self._arcs:
            try:
                self._arcs[cell] = cell_arcs(self.lib, cell, DELAY_TYPES)
            except LibertyError:
                self._arcs[cell] = None
        return self._arcs[cell]

    def cap(self, cell: str, pin: str, edge: str, k: str) -> float:
        """The pin's capacitance for an output `edge` of its net: the range's bottom (min) or top (max)."""
        if cell not in self._caps:
            g = self.lib.sub("cell", cell)
            self._caps[cell] = {p.args[0]: p.attrs for p in g[0].sub("pin")} if g else {}
        a = self._caps[cell].get(pin)
        if a is None:
            raise SdfCheckError(f"{cell} has no pin {pin} in the Liberty")
        r = a.get(f"{edge}_capacitance_range")
        if isinstance(r, list) and len(r) == 2:
            return float(r[0] if k == "min" else r[1])
        return float(a.get(f"{edge}_capacitance", a.get("capacitance", 0.0)))


def net_loads(lst: dict, caps: dict, lc: _Cells, output_load: float) -> dict:
    """{net: {'min': {rise, fall}, 'max': {...}}}: the SPEF's total, the load pins' capacitances
    (every input or inout instance pin on the net) and the output load at an output port."""
    on_net = {}
    for pin, p in lst["pins"].items():
        if p["net"] is not None:
            on_net.setdefault(p["net"], []).append((pin, p))
    out = {}
    for net, pins in on_net.items():
        v = {}
        for k in MINMAX:
            v[k] = {}
            for e in EDGES:
                c = caps.get(net, 0.0) + (output_load if net in lst["ports"] else 0.0)
                for pin, p in pins:
                    if p["dir"] in ("input", "inout"):
                        inst, pn = pin.rsplit("/", 1)
                        c += lc.cap(lst["cells"][inst], pn, e, k)
                v[k][e] = c
        out[net] = v
    return out


def _arc_edges(arc: dict, in_edge: str | None, out_edge: str) -> list:
    """The input edges of `arc` that give `out_edge` (only `in_edge` when the IOPATH names one)."""
    return [ie for ie in EDGES if in_edge in (None, ie) and arc_allows(arc, ie, out_edge)]


def expected(path: dict, arcs: list, slews: dict, loads: dict | None, edge: str, k: str) -> list:
    """The Liberty's delays that the IOPATH's `edge` value (k: min or max) may equal: one for each
    input edge of each matching arc, at that edge's slew and the output net's load."""
    out = []
    for a in arcs:
        if a["related_pin"] != path["pin"] or a["output"] != path["output"]:
            continue
        if when_terms(a["when"]) != path["cond"]:
            continue
        tab = a["tables"].get(f"cell_{edge}")
        if tab is None:
            continue
        load = loads[k][edge] if loads else 0.0
        for ie in _arc_edges(a, path["in_edge"], edge):
            out.append({"value": bilinear(tab, slews[k][ie], load), "in_edge": ie,
                        "slew": slews[k][ie], "load": load})
    return out


# ---------------------------------------------------------------------------
# the check

def check(sdf_text: str, corner: str, lib: Group, lst: dict, spef_text: str, output_load: float,
          tol: float = TOL, tol_ns: float = TOL_NS) -> dict:
    """Every item of the module's list for the SDF of `corner`: {'corner', 'values' (IOPATH values
    compared), 'instances', 'worst' (the largest difference as a fraction of its tolerance, and
    where), 'compared' (each value compared: where, the SDF's, the Liberty's nearest of its
    `choices`, the difference allowed), 'faults' (every one, a line each), 'errors' (a few lines that name the corner and
    count the faults)}."""
    if corner not in corners.SIGNOFF:
        raise SdfCheckError(f"corner {corner!r} is not a sign-off corner ({', '.join(corners.SIGNOFF)})")
    kinds = {}

    def fault(kind, text):
        kinds.setdefault(kind, []).append(text)

    for t in header_faults(sdf_text, corner):
        fault("header", t)
    for t in liberty_faults(lib, corner):
        fault("liberty", t)
    libs = lst["libraries"]
    if libs != [corners.SIGNOFF[corner].lib_name]:
        fault("liberty", f"the checker's OpenSTA run read {', '.join(libs) or 'no Liberty'}; "
                         f"the spec's is {corners.SIGNOFF[corner].lib_name}")
    lc = _Cells(lib)
    loads = net_loads(lst, spef_caps(spef_text), lc, output_load)
    paths = iopaths(sdf_text)
    n_values, worst, compared = 0, None, []
    timed = set()
    for path in paths:
        inst, cell = path["instance"], path["cell"]
        where = (f"{cell} {inst} {'COND ' + path['cond_text'] + ' ' if path['cond_text'] else ''}"
                 f"{path['pin']} -> {path['output']}")
        if lst["cells"].get(inst) != cell:
            fault("instance", f"{where}: the routed block has {lst['cells'].get(inst) or 'no such instance'}")
            continue
        arcs = lc.arcs(cell)
        if not arcs:
            fault("arc", f"{where}: the Liberty has no delay arc of {cell}")
            continue
        timed.add(inst)
        pin = lst["pins"].get(f"{inst}/{path['pin']}")
        opin = lst["pins"].get(f"{inst}/{path['output']}")
        if pin is None:
            fault("arc", f"{where}: the routed block has no pin {inst}/{path['pin']}")
            continue
        load = loads.get(opin["net"]) if opin and opin["net"] else None
        given = path["values"]
        for edge in EDGES:
            v = given.get(edge, given.get("both"))
            for k in MINMAX:
                want = expected(path, arcs, pin["slew"], load, edge, k)
                if v is None:
                    if want and "both" not in given:
                        fault("empty", f"{where} {edge}: the SDF gives no value; the Liberty {want[0]['value']:.4f} ns")
                    continue
                if not want:
                    if "both" in given:
                        continue                  # one value for both edges: the arc has this edge only
                    fault("arc", f"{where} {edge}: no arc of the Liberty gives it")
                    continue
                got = v[k]
                best = min(want, key=lambda w: abs(got - w["value"]))
                diff = abs(got - best["value"])
                allowed = max(tol * abs(best["value"]), tol_ns)
                n_values += 1
                compared.append({"instance": inst, "cell": cell, "cond": path["cond"], "pin": path["pin"],
                                 "output": path["output"], "edge": edge, "k": k, "sdf": got,
                                 "liberty": best["value"], "allowed": allowed, "choices": len(want)})
                if worst is None or diff / allowed > worst["of_tolerance"]:
                    worst = {"of_tolerance": diff / allowed, "where": f"{where} {edge} {k}", "sdf": got,
                             "liberty": best["value"]}
                if diff > allowed + 1e-12:
                    fault("value", f"{where} {edge} {k}: SDF {got:.4f} ns, the Liberty {best['value']:.4f} ns "
                                   f"({best['in_edge']} input, slew {best['slew']:.4f} ns, load "
                                   f"{best['load'] * 1e3:.2f} fF)")
    for inst, cell in sorted(lst["cells"].items()):
        if inst not in timed and lc.arcs(cell):
            fault("instance", f"{cell} {inst}: a cell with delay arcs, and the SDF gives it no IOPATH")
    if n_values == 0 and "value" not in kinds:
        fault("value", "no IOPATH value was compared")
    word = {"header": "header", "liberty": "Liberty", "instance": "instances", "arc": "IOPATHs without an arc",
            "empty": "empty values", "value": f"IOPATH values off the {corner} Liberty by more than "
                                               f"{100 * tol:g} % (or {tol_ns * 1e3:g} ps)"}
    errors = []
    for kind, lines in kinds.items():
        more = f" (and {len(lines) - SHOW} more)" if len(lines) > SHOW else ""
        n = f" of {n_values}" if kind == "value" and n_values else ""
        errors.append(f"the {corner} SDF: {len(lines)}{n} {word[kind]}: {'; '.join(lines[:SHOW])}{more}")
    return {"corner": corner, "values": n_values, "instances": len(timed), "worst": worst, "compared": compared,
            "faults": [f"{kind}: {t}" for kind, lines in kinds.items() for t in lines], "errors": errors}
