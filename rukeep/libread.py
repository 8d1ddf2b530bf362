"""Reading Liberty files (ours and the kit's): a small parser of groups, simple and
complex attributes; tables with their indices; bilinear interpolation as an STA tool
does it; the delay arcs of a cell and the edges each allows.  Imports nothing of the characteriser, so
the independent check (rukeep.crosscheck) can read the views with it."""
from __future__ import annotations

import re


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind: str, args: list):
        self.kind, self.args = kind, args
        self.attrs = {}          # name -> value (simple) or list of args (complex)
        self.groups = []

    def sub(self, kind: str, name: str = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def _tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    for m in re.finditer(r'"((?:[^"\\]|\\.)*)"|([^\s(){}:;,"]+)|([(){}:;,])', text):
        if m.group(1) is not None:
            yield ("str", m.group(1))
        elif m.group(2) is not None:
            yield ("word", m.group(2))
        else:
            yield ("p", m.group(3))


def parse_liberty(text: str) -> Group:
    """A small Liberty reader: groups, simple attributes (a : b;) and complex
    attributes (a (x, y);).  Enough for tables, areas and leakage."""
    toks = list(_tokens(text))
    i = 0
    root = Group("root", [])
    stack = [root]
    while i < len(toks):
        t = toks[i]
        if t == ("p", "}"):
            stack.pop()
            i += 1
            continue
        if t[0] not in ("word", "str"):
            i += 1
            continue
        name = t[1]
        nxt = toks[i + 1] if i + 1 < len(toks) else None
        if nxt == ("p", ":"):
            j = i + 2
            vals = []
            while j < len(toks) and toks[j] not in (("p", ";"), ("p", "}")):
                vals.append(toks[j][1])
                j += 1
            stack[-1].attrs[name] = " ".join(vals)
            i = j + 1 if j < len(toks) and toks[j] == ("p", ";") else j
            continue
        if nxt == ("p", "("):
            j = i + 2
            args = []
            while toks[j] != ("p", ")"):
                if toks[j][0] in ("word", "str"):
                    args.append(toks[j][1])
                j += 1
            j += 1
            if j < len(toks) and toks[j] == ("p", "{"):
                g = Group(name, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
            else:
                stack[-1].attrs.setdefault(name, args)
                i = j + 1 if j < len(toks) and toks[j] == ("p", ";") else j
            continue
        i += 1
    lib = root.groups[0] if root.groups else root
    return lib


def _floats(s) -> list:
    if s is None:          # a one-dimensional table has no index_2 (the kit's input-pin power)
        return []
    if isinstance(s, list):
        s = ",".join(s)
    return [float(v) for v in s.replace(",", " ").split()]


def table(group: Group, lib: Group) -> tuple:
    """(index_1, index_2, rows) of a table group, indices from the group or its template."""
    tmpl = None
    if group.args and group.args[0] != "scalar":
        found = [g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")
                 and g.args and g.args[0] == group.args[0]]
        tmpl = found[0] if found else None
    i1 = group.attrs.get("index_1") or (tmpl.attrs.get("index_1") if tmpl else None)
    i2 = group.attrs.get("index_2") or (tmpl.attrs.get("index_2") if tmpl else None)
    rows = [_floats(r) for r in group.attrs["values"]]
    return _floats(i1), _floats(i2), rows


def bilinear(tab: tuple, x: float, y: float) -> float:
    """Interpolate (extrapolate at the edges) like an STA tool: x on index_1, y on index_2."""
    i1, i2, rows = tab

    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])

    a, fx = seg(i1, x)
    b, fy = seg(i2, y)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


def cell_arcs(lib: Group, cell: str, types: tuple = ("combinational",)) -> list:
    """[{output, related_pin, when, sense, type, tables: {kind: table}, power: {rise_power, fall_power}}]
    of the timing groups whose timing_type is one of `types`."""
    cg = lib.sub("cell", cell)
    if not cg:
        raise LibertyError(f"{cell}: not in the Liberty")
    out = []
    for pin in cg[0].sub("pin"):
        pw = {}
        for ip in pin.sub("internal_power"):
            pw[(ip.attrs.get("related_pin"), ip.attrs.get("when"))] = {
                g.kind: table(g, lib) for g in ip.groups if g.kind in ("rise_power", "fall_power")}
        for tg in pin.sub("timing"):
            typ = tg.attrs.get("timing_type", "combinational")
            if typ not in types:
                continue
            rp, wh = tg.attrs.get("related_pin"), tg.attrs.get("when")
            out.append({"output": pin.args[0], "related_pin": rp, "when": wh,
                        "sense": tg.attrs.get("timing_sense"), "type": typ,
                        "tables": {g.kind: table(g, lib) for g in tg.groups},
                        "power": pw.get((rp, wh)) or pw.get((rp, None)) or {}})
    return out


# the timing types of a delay arc (an SDF IOPATH carries each); the others are constraints
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")


def arc_allows(arc: dict, in_edge: str, out_edge: str) -> bool:
    """Whether an input edge and an output edge are this arc's (its type and its sense)."""
    typ, sense = arc["type"], arc["sense"]
    if typ == "rising_edge" and in_edge != "rise" or typ == "falling_edge" and in_edge != "fall":
        return False
    if typ == "clear" and out_edge != "fall" or typ == "preset" and out_edge != "rise":
        return False
    if sense == "positive_unate":
        return in_edge == out_edge
    if sense == "negative_unate":
        return in_edge != out_edge
    return True
