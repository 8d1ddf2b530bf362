"""Liberty text + measured points -> checks and faults (pure: no simulation, no files).

A check compares one Liberty figure with one measured figure at the measured
conditions (input slew as the DUT's pin saw it, output load), the Liberty side
interpolated by the Liberty's own tables (rukeep.libread.bilinear, 1-D linear).
ratio = Liberty / measured.  A check fails when

    |Liberty - measured| > max(TOL[entry] * |measured|, floor)

Tolerances: timing (delays, transitions, constraints, pulse widths, max_capacitance) 10 %; internal
power and pin capacitance 15 %; leakage 30 %.  Senses, timing types, edges, clock-gate
attributes, the latch / flip-flop statement and the corner are compared exactly.

Floors (absolute allowances where a figure is close to zero; every one listed in
reports/crosscheck.md):
  * constraints and minimum pulse widths: FLOOR_TIME = 10 ps (the bisection resolves
    2 ps; a hold time of a few ps has no meaningful ratio);
  * delays: FLOOR_SLEW = 0.2 % of the input's measured 20-80 % time (6.4 ps after a 3.2 ns
    ramp, 0.2 ps after 0.1 ns).  After a slow ramp a delay is where on the ramp the cell
    switches, often within a few ps of the input's 50 % point: a 1 mV shift of that point is
    1.6 ps on a 3.2 ns ramp at 3.3 V, and the Liberty's tables short the cells' wires (up to
    34 ohm), whose drop under the ramp's crowbar current moves it by a few mV (rk_o21ai_1, fast,
    3.2 ns, 1 fF: -47.3 ps with the wires shorted, -43.0 ps with them, on the same bench with a
    converged step); every delay of the tables' corner of slowest input and lightest load
    (369 at the three corners) is within 5.4 ps of this check's;
  * output-arc internal power: 2 % of the arc's C_load * VDD^2 (FLOOR_ENERGY_CV2), the
    energy scale of the transition (its load's switching energy); input-pin internal
    power (no load): FLOOR_PIN_ENERGY = 1 fJ;
  * leakage: FLOOR_LEAK = 1 fW (states that leak nothing but numerical noise, a
    precharged line held at its precharge level or a tie cell: the largest such value
    seen is 5e-5 pW, and two solves of states that must be equal differ by 2e-6 pW).

What is compared (Liberty entry <- measured):
  cell_rise / cell_fall / rise_transition / fall_transition of every timing group that
    a measured edge exercises (combinational with its `when`, rising_edge /
    falling_edge, clear / preset);
  timing_sense (the direction the output moved when the pin rose), timing_type (the
    edge that made the output move; clear vs preset by the output's direction; the
    constraint's edge: the capture / closing edge found by simulation);
  the default (no-`when`) arc of an input with several conditions: its delay and
    transition tables against the WORST (largest) of the conditions measured at the
    same point, its sense (non_unate when the conditions disagree), its internal power
    within the conditions' range;
  internal power: the energy of the edge from VDD, less leakage over the window, less
    C_load V^2 of every output that rose, less the pin's own no-switch energy when the
    pin is a clock / enable pin (that is the input-pin internal_power); when one edge
    switches several outputs (a flip-flop's Q and Q_N), the sum of their arcs;
  input-pin internal_power (rise_power / fall_power over the pin's slew) of clock /
    enable pins: the mean energy of the pin's edges that change no output and no stored
    value, over data values; a clock / enable pin without it is a fault;
  energy balance of every switching edge: input-pin power + arc power(s) + C V^2 of the
    rising outputs + leakage against the whole measured supply energy;
  rise_capacitance / fall_capacitance / capacitance: within the band (min..max) of the
    charge / VDD of the pin's measured edges, widened by the tolerance (a pin's charge
    depends on the cell's state; cap bench: states where the cell drives the pin are
    left out);
  leakage_power per `when`: the mean of the measured states it covers; every measured
    state must be covered; cell_leakage_power: the mean of the states;
  setup / hold / recovery / removal (rise_ / fall_constraint by the constrained pin's
    edge) at the measured pin slews; min_pulse_width (attribute or timing group), the
    worst over data values, and one for every pulse the cell needs;
  the ff / latch statement against the model simulation confirmed, and for a latch
    whose output is CLK & IQ (transparent while CLK is low) the clock-gate attributes;
  max_capacitance of every output pin: the least, over the pin's measured arcs (every input
    edge, condition, clock edge, clear / preset), of the load at which the arc's output
    transition after the slowest input ramp reaches the Liberty's default_max_transition
    (placed on the line through its transitions at P3, the first load index, and P4, the
    Liberty's max_capacitance: limit_load), at most the tables' last load index (the
    spec's [limits]); timing tolerance."""
from __future__ import annotations

import math

from .libview import Lib, LibError, same_condition, when_tree
from ..expr import evaluate

TOL = {"timing": 0.10, "power": 0.15, "cap": 0.15, "leakage": 0.30}
FLOOR_TIME = 10e-12
FLOOR_SLEW = 0.002
FLOOR_ENERGY_CV2 = 0.02
FLOOR_PIN_ENERGY = 1e-15
FLOOR_LEAK = 1e-15

KIND = {"cell_rise": "timing", "cell_fall": "timing", "rise_transition": "timing", "fall_transition": "timing",
        "rise_power": "power", "fall_power": "power", "pin rise_power": "power", "pin fall_power": "power",
        "energy balance": "power",
        "rise_capacitance": "cap", "fall_capacitance": "cap", "capacitance": "cap",
        "leakage_power": "leakage", "cell_leakage_power": "leakage"}


class Checks:
    def __init__(self):
        self.items = []

    def value(self, cell, corner, entry, label, lib_v, meas, tol, floor=0.0, unit="", **extra):
        diff = abs(lib_v - meas)
        ok = diff <= max(tol * abs(meas), floor)
        ratio = lib_v / meas if meas else float("inf") if lib_v else 1.0
        self.items.append({"cell": cell, "corner": corner, "entry": entry, "label": label, "liberty": lib_v,
                           "measured": meas, "ratio": ratio, "tol": tol, "floor": floor, "ok": ok,
                           "floored": ok and diff > tol * abs(meas), "unit": unit, **extra})

    def exact(self, cell, corner, entry, label, lib_v, meas):
        self.items.append({"cell": cell, "corner": corner, "entry": entry, "label": label,
                           "liberty": lib_v, "measured": meas, "ok": lib_v == meas, "exact": True})

    def fault(self, cell, corner, entry, label, why):
        self.items.append({"cell": cell, "corner": corner, "entry": entry, "label": label,
                           "liberty": None, "measured": None, "ok": False, "why": why})


def _avg(xs):
    return sum(xs) / len(xs)


_USED = None      # compare(..., track=): ids of the table groups a check looked up


def _lookup(lib: Lib, tg, slew=None, load=None, constrained=None, related=None) -> float:
    if _USED is not None:
        _USED.add(id(tg))
    at = {}
    if slew is not None:
        at["slew"] = slew / lib.time
    if load is not None:
        at["load"] = load / lib.cap
    if constrained is not None:
        at["constrained"] = constrained / lib.time
    if related is not None:
        at["related"] = related / lib.time
    need = lib.variables(tg)
    missing = [v for v in need if v not in at]
    if missing:
        raise LibError(f"table {tg.kind} needs {missing}")
    return lib.lookup(tg, **{v: at[v] for v in need})


def _arc_groups(lib: Lib, lc, out: str, related: str) -> list:
    return [t for t in lib.timings(lc) if t["pin"] == out and t["related"] == related
            and not any(t["type"].startswith(k) for k in ("setup", "hold", "recovery", "removal",
                                                           "min_pulse", "skew", "nochange"))]


def _pick(groups: list, side: dict, n_sides: int) -> tuple:
    """(the group for this condition, the default group or None)."""
    default = [g for g in groups if g["when"] is None]
    cond = [g for g in groups if g["when"] is not None and same_condition(g["when"], side)]
    if n_sides > 1:
        return (cond[0] if cond else None), (default[0] if default else None)
    return ((cond or default or [None])[0]), None


def _timing_values(chk, lib, lc, cell, corner, label, g, out_dir, slew, load, delay, trans):
    for entry, meas in ((f"cell_{out_dir}", delay), (f"{out_dir}_transition", trans)):
        tg = g["tables"].get(entry)
        if tg is None:
            chk.fault(cell, corner, entry, label, f"no {entry} table")
        elif meas is not None:
            chk.value(cell, corner, entry, label, _lookup(lib, tg, slew=slew, load=load) * lib.time, meas,
                      TOL["timing"], FLOOR_SLEW * slew if entry.startswith("cell_") else 0.0, unit="s")


def _power_group(lib, lc, out, related, side, n_sides, default=False):
    gs = [p for p in lib.powers(lc) if p["pin"] == out and p["related"] == related]
    if default:
        return next((p for p in gs if p["when"] is None), None)
    if n_sides > 1:
        return next((p for p in gs if p["when"] is not None and same_condition(p["when"], side)), None)
    return next((p for p in gs if p["when"] is None or same_condition(p["when"], side)), None)


def _pin_power(lib, lc, pin):
    return [p for p in lib.powers(lc) if p["pin"] == pin and p["related"] is None]


# --------------------------------------------------------------------------- the comparison
def compare(texts: dict, measured: dict, track: dict = None) -> list:
    """texts: {corner name: Liberty text}; measured: measure.measure()'s result.
    Returns every check (dicts with ok False for the faults).  track (a dict): filled
    with the parsed libraries ("libs") and the ids of the tables looked up ("used")."""
    global _USED
    chk = Checks()
    pts = measured["points"]
    if track is not None:
        track.setdefault("libs", {})
        _USED = track.setdefault("used", set())
    try:
        _compare(chk, texts, pts, measured, track)
    finally:
        _USED = None
    return chk.items


def unchecked(track: dict) -> dict:
    """{corner: [(cell, pin, group kind, related pin, timing_type, when, [tables])]} of the
    timing and internal_power tables that no check looked up, of the cells whose tables
    were checked at that corner (at a corner where a cell is only measured for leakage
    and capacitance, none of its tables is looked up)."""
    out = {}
    for cn, (lib, cells) in sorted(track["libs"].items()):
        rows = []
        for name in cells:
            lc = lib.cell(name)
            groups = lib.timings(lc) + lib.powers(lc)
            if not any(id(t) in track["used"] for g in groups for t in g["tables"].values()):
                continue
            for g in groups:
                left = [k for k, t in g["tables"].items() if id(t) not in track["used"]]
                if left:
                    kind = "timing" if "type" in g else "internal_power"
                    rows.append((name, g["pin"], kind, g["related"], g.get("type", ""), g["when"], left))
        out[cn] = rows
    return out


def _compare(chk, texts, pts, measured, track):
    for cn, text in sorted(texts.items()):
        spec = measured["corners"].get(cn)
        if spec is None:
            continue
        lib = Lib(text)
        for entry, want in (("nom_voltage", spec["vdd"]), ("nom_temperature", spec["temp"])):
            got = lib.attr(entry)
            chk.exact("-", cn, "corner", entry, float(got) if got is not None else None, float(want))
        mine = [p for p in pts if p.get("corner") == cn]
        names = sorted({p["cell"] for p in mine if "cell" in p})
        if track is not None:
            track["libs"][cn] = (lib, [n for n in names if lib.cell(n) is not None])
        for name in names:
            lc = lib.cell(name)
            cp = [p for p in mine if p.get("cell") == name]
            if lc is None:
                chk.fault(name, cn, "cell", name, "not in the Liberty")
                continue
            _function(chk, lib, lc, name, cn, cp)
            _leakage(chk, lib, lc, name, cn, cp)
            _caps(chk, lib, lc, name, cn, cp)
            _arcs(chk, lib, lc, name, cn, cp)
            _pin_powers(chk, lib, lc, name, cn, cp)
            _constraints(chk, lib, lc, name, cn, cp)
            _pulses(chk, lib, lc, name, cn, cp)
            _max_capacitance(chk, lib, lc, name, cn, cp)


def faults(checks: list) -> list:
    return [c for c in checks if not c["ok"]]


# --------------------------------------------------------------------------- pieces
def _function(chk, lib, lc, name, cn, cp):
    fn = [p for p in cp if p["bench"] == "function"]
    if not fn:
        return
    f = fn[0]
    pins = f["pins"]
    want_kind, lvl = f["kind"], f["level"]
    clk = pins["clk"] if lvl else "!" + pins["clk"]
    if want_kind == "ff":
        g = lc.sub("ff")
        got = (g[0].attrs.get("clocked_on", "").replace(" ", ""), g[0].attrs.get("next_state", "").replace(" ", "")) \
            if g else None
        chk.exact(name, cn, "function", "ff clocked_on, next_state", got, (clk, pins["d"]))
    else:
        g = lc.sub("latch")
        got = (g[0].attrs.get("enable", "").replace(" ", ""), g[0].attrs.get("data_in", "").replace(" ", "")) \
            if g else None
        chk.exact(name, cn, "function", "latch enable, data_in", got, (clk, pins["d"]))
    for k, (p, a) in pins["ctl"].items():
        got = g[0].attrs.get(k, "").replace(" ", "") if g else None
        chk.exact(name, cn, "function", f"{want_kind} {k}", got, p if a else "!" + p)
    gate = f.get("gating")
    if gate:
        pg = lib.pins(lc)
        chk.exact(name, cn, "clock_gate", "clock_gating_integrated_cell",
                  lc.attrs.get("clock_gating_integrated_cell"), gate["type"])
        for attr, pin in (("clock_gate_clock_pin", gate["clock"]), ("clock_gate_enable_pin", gate["enable"]),
                          ("clock_gate_out_pin", gate["out"])):
            v = pg[pin].attrs.get(attr) if pin in pg else None
            chk.exact(name, cn, "clock_gate", f"{pin} {attr}", v, "true")


def _leakage(chk, lib, lc, name, cn, cp):
    lk = [p for p in cp if p["bench"] == "leakage"]
    if not lk:
        return
    groups = lib.leakages(lc)
    env = []
    for p in lk:
        v = dict(p["state"])
        v.update({o: int(x > 0.5) for o, x in p["outputs"].items()})
        if p["iq"] is not None:
            v["IQ"], v["IQN"] = p["iq"], 1 - p["iq"]
        env.append((v, p["power"]))
    covered = [False] * len(env)
    for when, val in groups:
        tree = when_tree(when)
        hit = []
        for k, (v, pw) in enumerate(env):
            try:
                ok = evaluate(tree, v)
            except KeyError as e:
                chk.fault(name, cn, "leakage_power", f"when {when}", f"names {e}, not a pin of the cell")
                hit = None
                break
            if ok:
                hit.append(pw)
                covered[k] = True
        if hit is None:
            continue
        if not hit:
            chk.fault(name, cn, "leakage_power", f"when {when}", "no state of the cell satisfies it")
            continue
        chk.value(name, cn, "leakage_power", f"when {when}" if when else "(no when)", val, _avg(hit),
                  TOL["leakage"], FLOOR_LEAK, "W")
    for k, (v, pw) in enumerate(env):
        if not covered[k]:
            st = "&".join(f"{'' if x else '!'}{n}" for n, x in sorted(v.items()) if n != "IQN")
            chk.fault(name, cn, "leakage_power", st, "a state of the cell without leakage_power")
    tot = lc.attrs.get("cell_leakage_power")
    if tot is not None and groups:
        chk.value(name, cn, "cell_leakage_power", "mean over states", float(tot) * lib.leak,
                  _avg([pw for _, pw in env]), TOL["leakage"], FLOOR_LEAK, "W")


def _caps(chk, lib, lc, name, cn, cp):
    """A pin's capacitance depends on the state of the cell (a gate over an inverted or
    an empty channel, Miller charge when the output moves): the Liberty value must lie
    in the band of the measured samples (its edges in every measured state), widened by
    the tolerance; `measured` is the band's nearest end (the value itself inside)."""
    samples = {}
    for p in cp:
        if p["bench"] in ("comb", "clock") and not p.get("prelude") and p.get("slew"):
            samples.setdefault(p["related"], {}).setdefault(p["pin_dir"], []).append(abs(p["charge"]) / p["vdd"])
        elif p["bench"] == "cap" and not p["conflict"]:
            samples.setdefault(p["pin"], {}).setdefault(p["pin_dir"], []).append(abs(p["charge"]) / p["vdd"])
    pins = lib.pins(lc)
    for pin, d in sorted(samples.items()):
        pg = pins.get(pin)
        if pg is None:
            chk.fault(name, cn, "capacitance", pin, "pin not in the Liberty")
            continue
        both = d.get("rise", []) + d.get("fall", [])
        for entry, xs in (("rise_capacitance", d.get("rise")), ("fall_capacitance", d.get("fall")),
                          ("capacitance", both)):
            if not xs:
                continue
            v = pg.attrs.get(entry)
            if v is None:
                chk.fault(name, cn, entry, pin, "missing")
                continue
            v = float(v) * lib.cap
            lo, hi = min(xs), max(xs)
            chk.value(name, cn, entry, f"{pin} ({len(xs)} edges)", v, min(max(v, lo), hi), TOL["cap"], unit="F",
                      band=[lo, hi])


def _arcs(chk, lib, lc, name, cn, cp):
    arcs = [p for p in cp if p["bench"] in ("comb", "clock") and p["kind"] in ("combinational", "edge", "control")
            and not p.get("prelude")]
    defaults = {}
    for p in arcs:
        moved = {o: r for o, r in p["outputs"].items() if r["dir"]}
        side = p.get("side") or {}
        n_sides = p.get("n_sides", 1)
        pin = p["related"]
        where = f"{pin} {p['pin_dir']} ({p['point']}, {p['driver']}" + \
                (f", {'&'.join(('' if v else '!') + k for k, v in side.items())})" if n_sides > 1 else ")")
        if p["bench"] == "comb":
            for o, sense in p["expected"].items():
                if o not in moved:
                    chk.fault(name, cn, "function", f"{pin} -> {o} {where}", "the output did not switch")
        slew = p.get("slew")
        for o, r in moved.items():
            label = f"{pin} -> {o} {where}"
            groups = _arc_groups(lib, lc, o, pin)
            if p["kind"] == "edge":
                want = "rising_edge" if p["pin_dir"] == "rise" else "falling_edge"
                g = next((x for x in groups if x["type"] == want), None)
                if g is None:
                    chk.exact(name, cn, "timing_type", label, sorted(x["type"] for x in groups) or None, want)
                    continue
                chk.exact(name, cn, "timing_type", label, g["type"], want)
                if g["sense"] is not None:
                    chk.exact(name, cn, "timing_sense", label, g["sense"], "non_unate")
            elif p["kind"] == "control":
                want = "clear" if r["dir"] == "fall" else "preset"
                g = next((x for x in groups if x["type"] == want), None)
                if g is None:
                    chk.exact(name, cn, "timing_type", label, sorted(x["type"] for x in groups) or None, want)
                    continue
                chk.exact(name, cn, "timing_type", label, g["type"], want)
                sense = "positive_unate" if r["dir"] == p["pin_dir"] else "negative_unate"
                chk.exact(name, cn, "timing_sense", label, g["sense"], sense)
                other = "fall" if r["dir"] == "rise" else "rise"
                extra = [k for k in (f"cell_{other}", f"{other}_transition") if k in g["tables"]]
                if extra:
                    chk.fault(name, cn, "timing_type", label, f"tables {extra} for a transition the {want} arc never makes")
            else:
                comb = [x for x in groups if x["type"] == "combinational"]
                g, dflt = _pick(comb, side, n_sides)
                if g is None:
                    chk.exact(name, cn, "timing_type", label, sorted(x["type"] for x in groups) or None,
                              "combinational" + (f" when {side}" if n_sides > 1 else ""))
                    continue
                sense = "positive_unate" if r["dir"] == p["pin_dir"] else "negative_unate"
                chk.exact(name, cn, "timing_sense", label, g["sense"], sense)
                if n_sides > 1:
                    defaults.setdefault((o, pin, p["point"]), []).append((p, r, sense))
            if slew is None:
                chk.fault(name, cn, "slew", label, "the pin's edge was not measured")
                continue
            _timing_values(chk, lib, lc, name, cn, label, g, r["dir"], slew, r["load"], r.get("delay"),
                           r.get("transition"))
        # internal power of this edge (the sum over the outputs it switched)
        if moved and p["kind"] in ("combinational", "edge") and slew is not None:
            lib_e, parts, missing = 0.0, [], []
            for o, r in moved.items():
                pg = _power_group(lib, lc, o, pin, side, n_sides)
                tname = f"{r['dir']}_power"
                if pg is None or tname not in pg["tables"]:
                    missing.append(f"{o} {tname}")
                    continue
                lib_e += _lookup(lib, pg["tables"][tname], slew=slew, load=r["load"]) * lib.energy
                parts.append(f"{o} {tname}")
            first = next(iter(moved))
            entry = f"{moved[first]['dir']}_power"
            label = f"{pin} -> {' + '.join(parts or missing)} {where}"
            if missing:
                chk.fault(name, cn, entry, label, f"no internal_power {missing}")
                continue
            cv2 = sum(r["load"] * p["vdd"] ** 2 for r in moved.values())
            chk.value(name, cn, entry, label, lib_e, p["arc_energy"], TOL["power"], FLOOR_ENERGY_CV2 * cv2, "J")
            pp = _pin_power(lib, lc, pin)
            pin_lib = 0.0
            if pp:
                t = pp[0]["tables"].get(f"{p['pin_dir']}_power")
                pin_lib = _lookup(lib, t, slew=slew) * lib.energy if t is not None else 0.0
            total = lib_e + pin_lib + p["cv2"] + p["leak_energy"]
            chk.value(name, cn, "energy balance", label, total, p["energy"], TOL["power"],
                      FLOOR_ENERGY_CV2 * cv2, "J")
    # the default arc of an input with several conditions: the worst of them
    for (o, pin, point), lst in sorted(defaults.items()):
        groups = [x for x in _arc_groups(lib, lc, o, pin) if x["type"] == "combinational"]
        dflt = next((x for x in groups if x["when"] is None), None)
        label = f"{pin} -> {o} ({point}, default of {len({tuple(sorted(p['side'].items())) for p, _, _ in lst})} conditions)"
        if dflt is None:
            chk.fault(name, cn, "default arc", label, "no timing group without `when`")
            continue
        senses = {s for _, _, s in lst}
        chk.exact(name, cn, "timing_sense", label, dflt["sense"], senses.pop() if len(senses) == 1 else "non_unate")
        pg = _power_group(lib, lc, o, pin, {}, 2, default=True)
        for odir in ("rise", "fall"):
            these = [(p, r) for p, r, _ in lst if r["dir"] == odir]
            if not these:
                continue
            # each condition at its own measured slew: the default must not be below any
            # of them, and must equal the worst (the least Liberty - measured: a ratio would pick
            # a condition whose delay is below zero, as after a slow ramp)
            for entry, key in ((f"cell_{odir}", "delay"), (f"{odir}_transition", "transition")):
                tg = dflt["tables"].get(entry)
                if tg is None:
                    chk.fault(name, cn, entry, label, f"default arc without {entry}")
                    continue
                pairs = [(_lookup(lib, tg, slew=p["slew"], load=r["load"]) * lib.time, r[key], p["slew"])
                         for p, r in these if r.get(key) is not None]
                if pairs:
                    lv, mv, sl = min(pairs, key=lambda x: x[0] - x[1])
                    chk.value(name, cn, entry, label + f" {odir}: the worst condition", lv, mv, TOL["timing"],
                              FLOOR_SLEW * sl if key == "delay" else 0.0, unit="s")
            # energy: the default lies within the conditions' range (each at its slew)
            if pg is None or f"{odir}_power" not in pg["tables"]:
                chk.fault(name, cn, f"{odir}_power", label, "default arc without internal power")
                continue
            d = [(_lookup(lib, pg["tables"][f"{odir}_power"], slew=p["slew"], load=r["load"]) * lib.energy,
                  p["arc_energy"], r["load"] * p["vdd"] ** 2) for p, r in these]
            diffs = [lv - mv for lv, mv, _ in d]
            if min(diffs) <= 0 <= max(diffs):
                lv = _avg([x[0] for x in d])
                chk.value(name, cn, f"{odir}_power", label + f" {odir}: within the conditions", lv, lv, TOL["power"])
            else:
                lv, mv, cv2 = min(d, key=lambda x: abs(x[0] - x[1]))
                chk.value(name, cn, f"{odir}_power", label + f" {odir}: the nearest condition", lv, mv,
                          TOL["power"], FLOOR_ENERGY_CV2 * cv2, "J")


def _pin_powers(chk, lib, lc, name, cn, cp):
    ns = [p for p in cp if p["bench"] == "clock" and p["kind"] == "noswitch" and not p["prelude"] and p.get("slew")]
    fn = [p for p in cp if p["bench"] == "function"]
    if not fn:
        return
    clk = fn[0]["pins"]["clk"]
    pp = _pin_power(lib, lc, clk)
    if not pp:
        chk.fault(name, cn, "pin internal_power", clk, "a clock / enable pin without input-pin internal_power")
    groups = {}
    for p in ns:
        if p["related"] == clk:
            groups.setdefault((p["point"], p["pin_dir"]), []).append(p)
    for (point, pdir), lst in sorted(groups.items()):
        meas = _avg([p["energy"] - p["leak_energy"] for p in lst])
        slew = _avg([p["slew"] for p in lst])
        label = f"{clk} {pdir} ({point}, {lst[0]['driver']}, data {sorted({p['data'] for p in lst})})"
        if not pp:
            continue
        t = pp[0]["tables"].get(f"{pdir}_power")
        if t is None:
            chk.fault(name, cn, f"pin {pdir}_power", label, "missing")
            continue
        chk.value(name, cn, f"pin {pdir}_power", label, _lookup(lib, t, slew=slew) * lib.energy, meas,
                  TOL["power"], FLOOR_PIN_ENERGY, "J")


def _constraints(chk, lib, lc, name, cn, cp):
    for p in [p for p in cp if p["bench"] == "constraint"]:
        want = f"{p['kind']}_{p['related_edge']}"
        label = f"{p['pin']} {p['table']} vs {p['related']} {p['related_edge']} ({p['point']}, {p['driver']})"
        ts = [t for t in lib.timings(lc) if t["pin"] == p["pin"] and t["related"] == p["related"]
              and t["type"].startswith(p["kind"] + "_")]
        g = next((t for t in ts if t["type"] == want), None)
        chk.exact(name, cn, "timing_type", label, g["type"] if g else (sorted(t["type"] for t in ts) or None), want)
        if g is None:
            continue
        tg = g["tables"].get(p["table"])
        if tg is None:
            chk.fault(name, cn, f"{p['kind']} {p['table']}", label, "missing")
            continue
        v = _lookup(lib, tg, constrained=p["slew_constrained"], related=p["slew_related"]) * lib.time
        chk.value(name, cn, f"{p['kind']} {p['table']}", label, v, p["value"], TOL["timing"], FLOOR_TIME, "s")


def _pulses(chk, lib, lc, name, cn, cp):
    ps = [p for p in cp if p["bench"] == "pulse"]
    worst = {}
    for p in ps:
        k = (p["pin"], p["level"])
        if k not in worst or p["value"] > worst[k]["value"]:
            worst[k] = p
    pins = lib.pins(lc)
    for (pin, level), p in sorted(worst.items()):
        entry = f"min_pulse_width_{level}"
        label = f"{pin} (worst of {sorted(str(x['variant']) for x in ps if x['pin'] == pin and x['level'] == level)})"
        pg = pins.get(pin)
        v = None
        if pg is not None and pg.attrs.get(entry) is not None:
            v = float(pg.attrs[entry]) * lib.time
        elif pg is not None:
            for t in lib.timings(lc):
                if t["pin"] == pin and t["type"] == "min_pulse_width":
                    tg = t["tables"].get("rise_constraint" if level == "high" else "fall_constraint")
                    if tg is not None:
                        if _USED is not None:
                            _USED.add(id(tg))
                        at = {"related": p["slew"], "constrained": p["slew"], "slew": p["slew"]}
                        need = lib.variables(tg)
                        v = lib.lookup(tg, **{k: at[k] / lib.time for k in need if k in at}) * lib.time
        if v is None:
            chk.fault(name, cn, entry, label, "missing (the cell needs this pulse to work)")
            continue
        chk.value(name, cn, entry, label, v, p["value"], TOL["timing"], FLOOR_TIME, "s")


# --------------------------------------------------------------------------- max_capacitance
def limit_load(c0: float, t0: float, c1: float, t1: float, limit: float) -> float:
    """The load at which an output transition, linear in the load through (c0, t0) and (c1, t1)
    (c0 < c1), reaches `limit` (beyond either end too); inf when it falls or stays level with
    the load and is within the limit, 0 when it falls or stays level above it."""
    if not c1 > c0:
        raise ValueError(f"two loads in rising order needed, got {c0!r}, {c1!r}")
    s = (t1 - t0) / (c1 - c0)
    if s <= 0:
        return math.inf if t1 <= limit else 0.0
    return c0 + (limit - t0) / s


def least_limit(limits: list, last: float) -> tuple:
    """(load, the item that sets it) of [(load, item)]: the least load, at most `last` (then
    item None): the largest load every arc can drive."""
    lo = min(limits, key=lambda x: x[0]) if limits else (math.inf, None)
    return (last, None) if lo[0] >= last else lo


def _last_load(lib: Lib, lc, out: str) -> float:
    """F: the largest load index of the output's transition tables."""
    loads = [lib.indices(tg).get("load", [0.0])[-1] for t in lib.timings(lc) if t["pin"] == out
             for k, tg in t["tables"].items() if k.endswith("_transition")]
    return max(loads, default=0.0) * lib.cap


def p3_p4_pairs(cp: list) -> list:
    """[(P3 point, P4 point)] of the same edge of the same run (bench, pin, condition, edge number)
    among one cell's measured points at one corner: its arcs at the first load index and at the
    Liberty's max_capacitance."""
    arcs = [p for p in cp if p["bench"] in ("comb", "clock") and p["kind"] in ("combinational", "edge", "control")
            and not p.get("prelude") and p["point"] in ("P3", "P4")]
    key = lambda p: (p["bench"], p["related"], tuple(sorted((p.get("side") or {}).items())), p["edge"])
    p3 = {key(p): p for p in arcs if p["point"] == "P3"}
    return [(p3[key(p)], p) for p in arcs if p["point"] == "P4" and key(p) in p3]


def _max_capacitance(chk, lib, lc, name, cn, cp):
    """Each output's max_capacitance against the load its measured arcs can drive (module doc)."""
    if not any(p.get("point") in ("P3", "P4") for p in cp):
        return
    mt = lib.attr("default_max_transition")
    pins = lib.pins(lc)
    limits = {}
    for q, p in p3_p4_pairs(cp):
        for o, r in p["outputs"].items():
            r3 = q["outputs"].get(o, {})
            if not (r["dir"] and r3.get("dir") == r["dir"] and r.get("transition") and r3.get("transition")):
                continue
            where = f"{p['related']} {p['pin_dir']} -> {o} {r['dir']}" + \
                ("".join(f" {'' if v else '!'}{k}" for k, v in sorted((p.get("side") or {}).items())))
            limits.setdefault(o, []).append((r3["load"], r3["transition"], r["load"], r["transition"], where))
    timed = {t["pin"] for t in lib.timings(lc) if any(k.endswith("_transition") for k in t["tables"])}
    for o in sorted(timed - set(limits)):
        chk.fault(name, cn, "max_capacitance", o, "no arc of this output measured at P3 and P4")
    for o, rows in sorted(limits.items()):
        label = f"{o} ({len(rows)} arcs, P3 and P4)"
        v = pins[o].attrs.get("max_capacitance") if o in pins else None
        if v is None:
            chk.fault(name, cn, "max_capacitance", label, "an output with timing arcs and no max_capacitance")
            continue
        if mt is None:
            chk.fault(name, cn, "max_capacitance", label, "no default_max_transition to judge it by")
            continue
        if any(not c1 > c0 for c0, _, c1, _, _ in rows):
            chk.fault(name, cn, "max_capacitance", label, "the Liberty's max_capacitance is not above the first "
                      "load index: no second load to place the limit")
            continue
        limit = float(mt) * lib.time
        least, by = least_limit([(limit_load(c0, t0, c1, t1, limit), w) for c0, t0, c1, t1, w in rows],
                                _last_load(lib, lc, o))
        chk.value(name, cn, "max_capacitance", label + (f", least: {by}" if by else ", the last load index"),
                  float(v) * lib.cap, least, TOL["timing"], unit="F")
