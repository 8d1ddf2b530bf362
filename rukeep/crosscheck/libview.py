"""The parts of a Liberty file the check reads, through rukeep.libread: units, cells,
pins, timing and internal_power groups, leakage states, and table look-up by the
template's own variable names (so a table may be 1-D or 2-D, any size, either variable
order).  Values are returned in SI units (s, F, J, W)."""
from __future__ import annotations

from ..expr import evaluate, parse_function, support
from ..libread import bilinear, parse_liberty, table


class LibError(Exception):
    pass


_TIME = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
_CAP = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
_POWER = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0, "1fW": 1e-15}
_VOLT = {"1V": 1.0, "1mV": 1e-3}
VARS = {"input_net_transition": "slew", "input_transition_time": "slew",
        "total_output_net_capacitance": "load", "constrained_pin_transition": "constrained",
        "related_pin_transition": "related"}


def _f(x):
    return float(str(x).strip('"'))


class Lib:
    def __init__(self, text: str):
        self.root = parse_liberty(text)
        a = self.root.attrs
        try:
            self.time = _TIME[a.get("time_unit", "1ns").strip('"')]
            cu = a.get("capacitive_load_unit", ["1", "pf"])
            self.cap = _f(cu[0]) * _CAP[str(cu[1]).lower()]
            self.leak = _POWER[a.get("leakage_power_unit", "1nW").strip('"')]
            self.volt = _VOLT[a.get("voltage_unit", "1V").strip('"')]
        except KeyError as e:
            raise LibError(f"unknown unit {e}") from None
        self.energy = self.cap * self.volt ** 2      # internal power tables: C x V^2
        self.templates = {}
        for g in self.root.groups:
            if g.kind in ("lu_table_template", "power_lut_template") and g.args:
                self.templates[g.args[0]] = g

    def attr(self, name: str):
        return self.root.attrs.get(name)

    def cell(self, name: str):
        c = self.root.sub("cell", name)
        return c[0] if c else None

    def cells(self) -> list:
        return [g.args[0] for g in self.root.sub("cell")]

    # ------------------------------------------------------------------ tables
    def variables(self, tg) -> list:
        """['slew', 'load'] etc. for the table's index_1, index_2 (from its template)."""
        t = self.templates.get(tg.args[0]) if tg.args else None
        if t is None:
            return []
        out = []
        for k in ("variable_1", "variable_2", "variable_3"):
            v = t.attrs.get(k)
            if v:
                out.append(VARS.get(v, v))
        return out

    def indices(self, tg) -> dict:
        """{variable: [index values in Liberty units]}"""
        i1, i2, _ = table(tg, self.root)
        var = self.variables(tg)
        res = {}
        if var and i1:
            res[var[0]] = i1
        if len(var) > 1 and i2:
            res[var[1]] = i2
        return res

    def lookup(self, tg, **at) -> float:
        """The table at the given variables (Liberty units), interpolated (and
        extrapolated) linearly in each index as an STA tool does."""
        i1, i2, rows = table(tg, self.root)
        var = self.variables(tg)
        if not i1:                      # scalar
            return rows[0][0]
        if not i2:                      # 1-D: values on index_1
            vals = rows[0] if len(rows) == 1 else [r[0] for r in rows]
            return _linear(i1, vals, at[var[0]])
        return bilinear((i1, i2, rows), at[var[0]], at[var[1]])

    # ------------------------------------------------------------------ groups
    def pins(self, cell) -> dict:
        return {p.args[0]: p for p in cell.sub("pin")}

    def timings(self, cell) -> list:
        """[{pin, related, type, sense, when, tables: {kind: group}, group}] of every pin."""
        out = []
        for p in cell.sub("pin"):
            for tg in p.sub("timing"):
                a = tg.attrs
                out.append({"pin": p.args[0], "related": str(a.get("related_pin", "")).strip('"'),
                            "type": a.get("timing_type", "combinational"),
                            "sense": a.get("timing_sense"),
                            "when": a.get("when").strip('"') if a.get("when") else None,
                            "tables": {g.kind: g for g in tg.groups}, "group": tg})
        return out

    def powers(self, cell) -> list:
        """[{pin, related (None: input-pin power), when, tables}] of every pin."""
        out = []
        for p in cell.sub("pin"):
            for ig in p.sub("internal_power"):
                a = ig.attrs
                rel = a.get("related_pin")
                out.append({"pin": p.args[0], "related": rel.strip('"') if rel else None,
                            "when": a.get("when").strip('"') if a.get("when") else None,
                            "tables": {g.kind: g for g in ig.groups}, "group": ig})
        return out

    def leakages(self, cell) -> list:
        """[(when or None, value in W)]"""
        out = []
        for g in cell.sub("leakage_power"):
            w = g.attrs.get("when")
            out.append((w.strip('"') if w else None, _f(g.attrs["value"]) * self.leak))
        return out


def _linear(idx: list, vals: list, x: float) -> float:
    if len(idx) == 1:
        return vals[0]
    k = 0
    while k < len(idx) - 2 and x > idx[k + 1]:
        k += 1
    f = (x - idx[k]) / (idx[k + 1] - idx[k])
    return vals[k] + f * (vals[k + 1] - vals[k])


def when_tree(when: str):
    return parse_function(when) if when else ("const", True)


def same_condition(when: str, side: dict) -> bool:
    """Does the Liberty `when` hold for exactly the assignments that agree with `side`
    (over the union of both supports)?"""
    tree = when_tree(when)
    names = sorted(support(tree) | set(side))
    for combo in range(2 ** len(names)):
        v = {n: (combo >> k) & 1 for k, n in enumerate(names)}
        want = all(v[p] == x for p, x in side.items())
        if bool(evaluate(tree, v)) != want:
            return False
    return True
