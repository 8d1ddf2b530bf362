"""The Liberty views, from our own ngspice characterisation (rukeep/characterise/):

    python -m rukeep.liberty            # views/rukeep_<corner>_<V>V_<T>C.lib from build/cells/*/char

(the build's library step does the same, with views/rukeep.lef; views/ is committed).

Corners: the sign-off corners of rukeep.corners (typ, slow, fast, from the sign-off spec),
each file named by its corner's Liberty name.

Per cell: area (= LEF SIZE, from the layout boundary), pg_pin VDD / VSS,
pin capacitance (rise / fall and their ranges), NLDM cell_rise / cell_fall /
rise_transition / fall_transition 7 x 7 over input slew x load (indices in
rukeep/characterise/bench.py: SLEWS, LOADS x drive), internal_power rise / fall on
the same indices (energy per transition, pJ), leakage_power per input state with
`when`, cell_leakage_power (mean over the states), max_transition on inputs,
max_capacitance on outputs; dont_use on tap and fill.  An input with several
sensitising side assignments (xor, mux select, a21oi B1 ...) has one timing
and one internal_power group per assignment, with `when` and `sdf_cond`.

Units: 1 ns, 1 V, 1 uA, 1 pF, 1 pW, 1 kohm; internal power in pJ (pF x V^2).
Numbers are printed with 5 significant digits so that a rebuild is byte-identical.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import characterise as C
from . import corners
from . import lef as LEF
from .corners import Corner
from .expr import when_string
from .library import BUILD, cell_info, cell_names
from .libread import Group, LibertyError, bilinear, cell_arcs, parse_liberty, table  # noqa: F401 (readers, re-exported)

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
PIN_ENERGY_TEMPLATE = "energy_7x1"      # input-pin internal power: one row over the input slews
CONSTRAINT_TEMPLATE = f"constraint_{len(C.CONSTRAINT_SLEWS)}x{len(C.CONSTRAINT_SLEWS)}"



def num(x: float) -> str:
    s = f"{x:.5g}"
    return "0" if s in ("-0", "0", "-0.0") else s


def lib_path(corner: Corner, folder: Path = LEF.VIEWS) -> Path:
    return Path(folder) / f"{corner.lib_name}.lib"


def _row(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _table(kind: str, template: str, tab: list, ind: str) -> list:
    L = [f"{ind}{kind} ({template}) {{", f"{ind}  values ( \\"]
    L += [f"{ind}    {_row(r)}{', ' if k < len(tab) - 1 else ''}\\" for k, r in enumerate(tab)]
    L += [f"{ind}  );", f"{ind}}}"]
    return L


def _template_names(drive: int) -> tuple:
    return f"delay_7x7_x{drive}", f"energy_7x7_x{drive}"


def max_capacitance(arcs: list, loads: list, max_tr: float) -> float:
    """Largest load (linear between table loads, at the largest input slew) at which
    every arc's output transition stays within max_tr; at most the last load."""
    best = loads[-1]
    for a in arcs:
        for t in ("rise_transition", "fall_transition"):
            if t not in a:
                continue
            row = a[t][-1]
            if row[0] > max_tr:
                best = min(best, loads[0])
                continue
            for j in range(1, len(loads)):
                if row[j] > max_tr:
                    f = (max_tr - row[j - 1]) / (row[j] - row[j - 1])
                    best = min(best, loads[j - 1] + f * (loads[j] - loads[j - 1]))
                    break
    return best


def _with_defaults(arcs: list) -> list:
    """An input with one sensitising side assignment: its arc, no condition.  With
    several: first a default arc without `when` for tools that ignore conditions
    (delay and transition tables: the worst over the conditions; energy: their
    mean; sense: theirs if they agree, else non_unate), then one arc per condition."""
    out = []
    pairs = []
    for a in arcs:
        if (a["input"], a["output"]) not in pairs:
            pairs.append((a["input"], a["output"]))
    for pin, o in pairs:
        group = [a for a in arcs if a["input"] == pin and a["output"] == o]
        if len(group) == 1 and group[0]["n_sides"] == 1:
            out.append({**group[0], "side": None})
            continue
        senses = {a["sense"] for a in group}
        d = {"input": pin, "output": o, "side": None, "timing_type": group[0].get("timing_type", "combinational"),
             "sense": senses.pop() if len(senses) == 1 else "non_unate"}
        for t in TABLES:
            d[t] = [[max(a[t][i][j] for a in group) for j in range(7)] for i in range(7)]
        for t in ("rise_energy", "fall_energy"):
            d[t] = [[sum(a[t][i][j] for a in group) / len(group) for j in range(7)] for i in range(7)]
        out.append(d)
        out += group
    return out


def _sdf_cond(side: dict) -> str:
    return " && ".join(f"{p} == 1'b{v}" for p, v in side.items())


def cell_group(name: str, ch: dict, area: float) -> list:
    info = cell_info(name)
    kind = ch["kind"]
    I = "  "
    # the area exactly (LEF width x row height: at most 4 decimals), not to 5 digits
    L = [f"{I}cell ({name}) {{", f"{I}  area : {f'{area:.4f}'.rstrip('0').rstrip('.')};"]
    if kind in ("tap", "fill", "dynamic"):
        # tap / fill: physical only; dynamic: precharged-line cells that no Liberty
        # function describes, placed by hand (instantiated), never by synthesis
        L.append(f"{I}  dont_use : true;")
    leak = ch["leakage"]
    L.append(f"{I}  cell_leakage_power : {num(sum(s['power'] for s in leak) / len(leak) * 1e12)};")
    for s in leak:
        L.append(f"{I}  leakage_power () {{")
        L.append(f"{I}    value : {num(s['power'] * 1e12)};")
        if s["state"]:
            L.append(f'{I}    when : "{when_string(s["state"])}";')
        L.append(f"{I}  }}")
    L += [f"{I}  pg_pin (VDD) {{", f"{I}    pg_type : primary_power;", f"{I}    voltage_name : VDD;", f"{I}  }}",
          f"{I}  pg_pin (VSS) {{", f"{I}    pg_type : primary_ground;", f"{I}    voltage_name : VSS;", f"{I}  }}"]
    dtemp, etemp = _template_names(ch["drive"])
    functions = dict(info["function"])
    clock_pin = None            # a latch's enable / a flip-flop's clock pin: `clock : true`
    if kind in ("latch", "ff"):
        clock_pin = ch["seq"]["enable" if kind == "latch" else "clocked_on"].replace("!", "").strip()
    gate = info.get("clock_gate")
    if gate:
        L.append(f'{I}  clock_gating_integrated_cell : "{gate}";')
    if kind == "latch":
        lt = ch["seq"]
        L += [f"{I}  latch (IQ, IQN) {{", f'{I}    enable : "{lt["enable"]}";', f'{I}    data_in : "{lt["data_in"]}";']
    elif kind == "ff":
        lt = ch["seq"]
        L += [f"{I}  ff (IQ, IQN) {{", f'{I}    clocked_on : "{lt["clocked_on"]}";', f'{I}    next_state : "{lt["next_state"]}";']
    if kind in ("latch", "ff"):
        for k in ("clear", "preset"):
            if lt.get(k):
                L.append(f'{I}    {k} : "{lt[k]}";')
        if lt.get("clear") and lt.get("preset"):
            L += [f"{I}    clear_preset_var1 : L;", f"{I}    clear_preset_var2 : H;"]
        L.append(f"{I}  }}")
        if lt.get("out"):
            functions.setdefault(lt["out"], "IQ")
        if lt.get("out_n"):
            functions.setdefault(lt["out_n"], "IQN")
    for o in ch["outputs"]:
        arcs = [a for a in ch["arcs"] if a["output"] == o]
        L += [f"{I}  pin ({o}) {{", f"{I}    direction : output;"]
        if gate:
            L.append(f"{I}    clock_gate_out_pin : true;")
        if o in functions:
            L.append(f'{I}    function : "{functions[o]}";')
        L += [f"{I}    related_power_pin : VDD;", f"{I}    related_ground_pin : VSS;"]
        if arcs:
            L.append(f"{I}    max_capacitance : {num(max_capacitance(arcs, ch['loads'], ch['slews'][-1]))};")
        for a in _with_defaults(arcs):
            tt = a.get("timing_type", "combinational")
            L += [f"{I}    timing () {{", f'{I}      related_pin : "{a["input"]}";',
                  f"{I}      timing_sense : {a['sense']};"]
            L.append(f"{I}      timing_type : {tt};")
            if a["side"] is not None:
                L += [f'{I}      when : "{when_string(a["side"])}";',
                      f'{I}      sdf_cond : "{_sdf_cond(a["side"])}";']
            for t in TABLES:
                if t in a:
                    L += _table(t, dtemp, a[t], I + "      ")
            L.append(f"{I}    }}")
        for a in _with_defaults(arcs):
            if "rise_energy" not in a:
                continue
            L += [f"{I}    internal_power () {{", f'{I}      related_pin : "{a["input"]}";']
            if a["side"] is not None:
                L.append(f'{I}      when : "{when_string(a["side"])}";')
            L += _table("rise_power", etemp, a["rise_energy"], I + "      ")
            L += _table("fall_power", etemp, a["fall_energy"], I + "      ")
            L.append(f"{I}    }}")
        L.append(f"{I}  }}")
    for p in ch["inputs"] + ch.get("inouts", []):
        c = ch["pins"].get(p)
        if c is None:
            raise LibertyError(f"{name}: {ch['corner']}: pin {p} has no capacitance")
        cap = (c["rise_capacitance"] + c["fall_capacitance"]) / 2
        d = "input" if p in ch["inputs"] else "inout"
        L += [f"{I}  pin ({p}) {{", f"{I}    direction : {d};"]
        if p == clock_pin:
            L.append(f"{I}    clock : true;")
            if gate:
                L.append(f"{I}    clock_gate_clock_pin : true;")
        if gate and p == ch["seq"]["data_in"]:
            L.append(f"{I}    clock_gate_enable_pin : true;")
        L += [f"{I}    related_power_pin : VDD;", f"{I}    related_ground_pin : VSS;",
              f"{I}    capacitance : {num(cap)};",
              f"{I}    rise_capacitance : {num(c['rise_capacitance'])};",
              f"{I}    rise_capacitance_range ({num(c['rise_capacitance_range'][0])}, {num(c['rise_capacitance_range'][1])});",
              f"{I}    fall_capacitance : {num(c['fall_capacitance'])};",
              f"{I}    fall_capacitance_range ({num(c['fall_capacitance_range'][0])}, {num(c['fall_capacitance_range'][1])});",
              f"{I}    max_transition : {num(ch['slews'][-1])};"]
        for lvl, v in sorted(ch.get("min_pulse_width", {}).get(p, {}).items()):
            L.append(f"{I}    min_pulse_width_{lvl} : {num(v)};")
        pe = ch.get("pin_power", {}).get(p)
        if pe:           # energy of the pin's edges that change no output (every edge is charged it)
            L += [f"{I}    internal_power () {{"]
            L += _table("rise_power", PIN_ENERGY_TEMPLATE, [pe["rise"]], I + "      ")
            L += _table("fall_power", PIN_ENERGY_TEMPLATE, [pe["fall"]], I + "      ")
            L.append(f"{I}    }}")
        for k, cons in sorted(ch.get("constraints", {}).items()):   # setup, hold, recovery_*, removal_*
            if cons["pin"] == p:
                L += [f"{I}    timing () {{", f'{I}      related_pin : "{cons["related_pin"]}";',
                      f"{I}      timing_type : {cons['timing_type']};"]
                for t in ("rise_constraint", "fall_constraint"):
                    if t in cons:
                        L += _table(t, CONSTRAINT_TEMPLATE, cons[t], I + "      ")
                L.append(f"{I}    }}")
        L.append(f"{I}  }}")
    L.append(f"{I}}}")
    return L


def liberty_text(corner: Corner, chars: dict, areas: dict) -> str:
    """chars: {cell: characterisation dict of this corner}; areas: {cell: um2}."""
    name = corner.lib_name
    srcs = sorted({c["netlist"] for c in chars.values()})
    slews = list(C.SLEWS)
    drives = sorted({c["drive"] for c in chars.values() if c["arcs"]})
    caps = [p["rise_capacitance"] for c in chars.values() for p in c["pins"].values()]
    L = ["/*",
         f" rukeep {corner.name}: {corner.model}, {corner.vdd:.2f} V, {corner.temp:g} C.",
         " 3.3 V standard cells for IHP SG13G2 from sg13_hv_nmos / sg13_hv_pmos only.",
         " Written by rukeep/liberty.py from our own ngspice runs (rukeep/characterise/) on the",
         f" {' and '.join(srcs)} netlists of the cells; do not edit.",
         f" Table index_1: input slew (20-80 %, ns) {', '.join(num(s) for s in slews)}.",
         f" Table index_2: load (pF) {', '.join(num(c) for c in C.LOADS)} times the drive strength (_N in the cell name).",
         " Delay 50 % -> 50 %; transition 20 % -> 80 %; internal power = energy per output",
         " transition (pJ) from VDD less C_load V^2 on a rising output and less the static leakage;",
         " a clock / enable pin's own internal power is the energy of its edges that change no output,",
         " and an output arc of that pin carries only the energy beyond it.",
         "*/",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         "  library_features (report_delay_calculation);",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
         "  capacitive_load_unit (1, pf);",
         f"  nom_process : 1;", f"  nom_temperature : {num(corner.temp)};", f"  nom_voltage : {num(corner.vdd)};",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {num(C.SLEW_LO * 100)};",
         f"  slew_lower_threshold_pct_fall : {num(C.SLEW_LO * 100)};",
         f"  slew_upper_threshold_pct_rise : {num(C.SLEW_HI * 100)};",
         f"  slew_upper_threshold_pct_fall : {num(C.SLEW_HI * 100)};",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
         "  default_fanout_load : 1;", "  default_max_fanout : 16;",
         f"  default_input_pin_cap : {num(sum(caps) / len(caps)) if caps else '0'};",
         "  default_inout_pin_cap : 0;", "  default_output_pin_cap : 0;",
         f"  default_max_transition : {num(slews[-1])};",
         f"  default_max_capacitance : {num(C.LOADS[-1])};",
         f"  voltage_map (VDD, {num(corner.vdd)});", "  voltage_map (VSS, 0);",
         f"  operating_conditions ({name}) {{",
         "    process : 1;", f"    temperature : {num(corner.temp)};", f"    voltage : {num(corner.vdd)};",
         "  }",
         f"  default_operating_conditions : {name};"]
    for d in drives:
        dt, et = _template_names(d)
        idx1 = ", ".join(num(s) for s in slews)
        idx2 = ", ".join(num(c * d) for c in C.LOADS)
        L += [f"  lu_table_template ({dt}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }",
              f"  power_lut_template ({et}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }"]
    if any(c.get("pin_power") for c in chars.values()):
        L += [f"  power_lut_template ({PIN_ENERGY_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              f'    index_1 ("{", ".join(num(s) for s in slews)}");', "  }"]
    if any(c.get("constraints") for c in chars.values()):
        idx = ", ".join(num(s) for s in C.CONSTRAINT_SLEWS)
        L += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", f'    index_1 ("{idx}");', f'    index_2 ("{idx}");', "  }"]
    for cell in sorted(chars):
        L += cell_group(cell, chars[cell], areas[cell])
    L += ["}", ""]
    return "\n".join(L)


def load_chars(names: list, corner: str, build: Path = BUILD) -> dict:
    chars = {}
    for n in names:
        p = C.char_path(Path(build) / "cells" / n, corner)
        if not p.exists():
            raise LibertyError(f"{n}: no characterisation for {corner} ({p}); run the build")
        chars[n] = json.loads(p.read_text())
    return chars


def areas(names: list) -> dict:
    out = {}
    for n in names:
        w, h = LEF.geometry(n)["size"]
        out[n] = (w / 1000) * (h / 1000)
    return out


def texts(names: list, folder: Path = LEF.VIEWS) -> dict:
    """{path: text} of the three Liberty files (nothing written)."""
    ar = areas(names)
    return {lib_path(c, folder): liberty_text(c, load_chars(names, c.name), ar) for c in corners.SIGNOFF.values()}


def write(names: list = None, folder: Path = LEF.VIEWS, with_lef: bool = False) -> list:
    """Write the Liberty files (and the LEF) only when every one could be made."""
    names = names or cell_names()
    out = texts(names, folder)
    if with_lef:
        out[Path(folder) / LEF.LEF_NAME] = LEF.lef_text(names)
    for p, t in out.items():
        LEF.write_atomic(p, t)
    return list(out)


def library_step(results: dict) -> dict:
    """build.py library step: LEF and the three Liberty files in views/,
    when every cell of the library was built and characterised."""
    names = cell_names()
    if sorted(results["cells"]) != names:
        return {"views": "not written (a subset of cells was built)"}
    bad = [n for n in names if results["cells"][n]["errors"]]
    if bad:
        return {"errors": [f"views not written: cells failed: {', '.join(bad)}"]}
    errors, warnings = [], []
    try:
        for n in names:
            warnings += LEF.geometry(n)["warnings"]
        written = write(names, with_lef=True)
    except (LEF.LefError, LibertyError, C.CharError) as e:
        return {"errors": [str(e)]}
    sources = sorted({results["cells"][n].get("char_netlist") or "-" for n in names})
    return {"views": [str(p.relative_to(BUILD.parent)) for p in written],
            "views_netlists": sources, "lef_warnings": warnings, "errors": errors}


def main(argv=None) -> int:
    for p in write():
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
