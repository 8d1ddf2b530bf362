"""The block's timing set-up against the sign-off spec (rukeep/sta_setup.py; issue 30).

rk_aon's SDC and the STA script of every corner (rukeep.block.sta_script) are read as OpenSTA
would read them and compared with tests/fixtures/spec/signoff.toml.  The committed set-up must
carry every value; each value, moved just past the spec's on either side (in the spec, or in the
SDC or one corner's script with the rest left right), must fail, naming that item alone; and
case c-3 (tests/fixtures/cases/c-3: the SDC with its margins cut) must fail naming each item that
differs.  No flow is run here: the scripts are read, not run."""
import re
import tomllib
from pathlib import Path

import pytest

from rukeep import block as B
from rukeep import corners, kit
from rukeep import sta_setup as S

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-3"
OUT = ROOT / "build" / "cases" / "c-3.md"
SPEC = tomllib.loads(S.SPEC.read_text())
SDC_SPEC = SPEC["block"][B.AON.top]["sdc"]
DELTA = 1e-4            # just past: one step in the fourth decimal (the STA's -digits 4)


def diffs(sdc=None, spec=S.SPEC, scripts=None):
    return B.setup_differences(B.AON, sdc=sdc, spec=spec, scripts=scripts)


def items(found):
    return S.items(found)


def scripts(sdc=None):
    fl = B.Flow(B.AON.work, design=B.AON)
    return {c: B.sta_script(fl, c, None, sdc) for c in B.CORNERS}


def with_lines(work, *lines, name="planted.sdc"):
    """The committed SDC with lines added at its end (they override what it set)."""
    f = work / name
    f.write_text(B.AON.sdc.read_text() + "\n" + "\n".join(lines) + "\n")
    return f


# ------------------------------------------------------------------ the committed set-up
def test_committed_setup_carries_the_spec():
    found = diffs()
    assert found == [], "\n".join(found)


def test_every_corner_reads_its_rc_corners_spef():
    """Each sign-off corner's script extracts with the kit's rules of the spec's RC corner and
    reads that SPEF, and no two corners read the same one."""
    sc = scripts()
    seen = set()
    for c, text in sc.items():
        rc = SPEC["corners"][c]["rc"]
        assert f"extract_parasitics -ext_model_file {{{kit.rcx_rules(rc)}}}" in text, c
        spef = re.search(r"^read_spef \{(.*)\}$", text, re.M).group(1)
        assert spef not in seen
        seen.add(spef)
        assert re.search(rf"^write_spef \{{{re.escape(spef)}\}}$", text, re.M), c
    assert len(seen) == len(SPEC["corners"])


def test_ports_are_the_top_modules():
    ports = B.AON.ports()
    assert ports["clk"] == "input" and ports["addr[5]"] == "input" and ports["rdata[7]"] == "output"
    assert "addr[6]" not in ports and "addr" not in ports


# ------------------------------------------------------------------ case c-3
def test_case_c3_margins_cut_is_rejected():
    """The case's SDC: setup uncertainty 0.05 ns and I/O delays of 0.03 of the period.  The check
    must fail on it naming each item that differs from the spec, and pass the committed SDC."""
    found = diffs(CASE / "constraint.margins_cut.sdc")
    named = items(found)
    # the items the case changed, and those the case's SDC (the set-up before this check) lacks
    changed = {"setup uncertainty", "input delay", "output delay"}
    lacking = {"hold uncertainty", "max transition", "max fanout", "derates"}
    committed = diffs()
    met = changed <= named and lacking <= named and not committed
    rows = []
    for item in ("clock period", "setup uncertainty", "hold uncertainty", "input delay", "output delay", "load",
                 "driving cell", "max transition", "max fanout", "derates", "parasitics", "liberty"):
        lines = [d.split(": ", 2)[2] for d in found if d.split(": ")[1] == item]
        must = "named" if item in changed | lacking else "not named"
        ok = (item in named) == (must == "named")
        rows.append(f"| {item} | {must} | {'; '.join(lines)[:160] or '-'} | {'met' if ok else 'NOT MET'} |")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("# Case c-3: the block's SDC with its margins cut\n\n"
                   "`python -m rukeep.sta_setup --sdc tests/fixtures/cases/c-3/constraint.margins_cut.sdc`, each item "
                   "of the case's table:\n\n| item | must be | what the check said | verdict |\n|---|---|---|---|\n"
                   + "\n".join(rows) + "\n\n"
                   f"The committed set-up (block/constraint.sdc and the STA script of every corner): "
                   f"{'no difference' if not committed else '; '.join(committed)}.  "
                   f"Case {'met' if met else 'NOT MET'}.\n")
    assert met, (sorted(named), committed)
    assert all(r.endswith("| met |") for r in rows), rows


def test_the_command_line_fails_on_the_case():
    assert S.main(["--sdc", str(CASE / "constraint.margins_cut.sdc")]) == 1
    assert S.main([]) == 0


# ------------------------------------------------------------------ each spec value, just past, each side
def _numeric_spec_items():
    out = []
    for k, v in SDC_SPEC.items():
        if isinstance(v, (int, float)):
            out.append((("block", B.AON.top, "sdc"), k))
    out += [(("limits",), k) for k, v in SPEC["limits"].items()]
    out += [(("derates",), k) for k in SPEC["derates"]]
    return out


ITEM_OF = {"clock_period_ns": {"clock period"}, "clock_uncertainty_setup_ns": {"setup uncertainty"},
           "clock_uncertainty_hold_ns": {"hold uncertainty"}, "input_delay_fraction": {"input delay"},
           "output_delay_fraction": {"output delay"}, "output_load_pf": {"load"},
           "max_transition_ns": {"max transition"}, "max_fanout": {"max fanout"},
           "cell_early": {"derates"}, "cell_late": {"derates"}, "net_early": {"derates"}, "net_late": {"derates"}}


def test_every_numeric_spec_value_is_in_the_table_above():
    assert {k for _, k in _numeric_spec_items()} == set(ITEM_OF)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("section, key", _numeric_spec_items())
def test_a_spec_value_just_past_fails_naming_it(work, section, key, side):
    """A copy of the spec with one value moved just past the committed set-up's (one step in
    the fourth decimal, a fanout by one) on either side: the committed set-up must fail, naming
    that item and no other (a period: the delays are still their fractions of the SDC's period)."""
    spec = tomllib.loads(S.SPEC.read_text())
    d = spec
    for s in section:
        d = d[s]
    v = d[key]
    step = 1 if isinstance(v, int) else DELTA
    new = v + side * step
    text = S.SPEC.read_text()
    # the value's line within its section
    head = "[" + ".".join(section) + "]"
    start = text.index(head)
    m = re.compile(rf"^({re.escape(key)}\s*=\s*)(\S+)", re.M).search(text, start)
    planted = text[:m.start(2)] + (str(new) if isinstance(v, int) else f"{new:.6f}") + text[m.end(2):]
    f = work / "signoff.toml"
    f.write_text(planted)
    found = diffs(spec=f)
    assert items(found) == ITEM_OF[key], found
    # and the same copy with the value as it was passes
    f.write_text(text)
    assert diffs(spec=f) == []


# ------------------------------------------------------------------ the SDC: one item, one port, one side
def _sdc_cases():
    p, unc_s, unc_h = SDC_SPEC["clock_period_ns"], SDC_SPEC["clock_uncertainty_setup_ns"], \
        SDC_SPEC["clock_uncertainty_hold_ns"]
    io_in = p * SDC_SPEC["input_delay_fraction"]
    io_out = p * SDC_SPEC["output_delay_fraction"]
    load = SDC_SPEC["output_load_pf"]
    lim = SPEC["limits"]
    der = SPEC["derates"]
    cases = []
    for side in (-1, 1):
        d = side * DELTA
        s = "+" if side > 0 else "-"
        cases += [
            (f"setup uncertainty {s}", [f"set_clock_uncertainty -setup {unc_s + d} [get_clocks clk]"],
             {"setup uncertainty"}, None),
            (f"hold uncertainty {s}", [f"set_clock_uncertainty -hold {unc_h + d} [get_clocks clk]"],
             {"hold uncertainty"}, None),
            (f"period {s}", [f"create_clock -name clk -period {p + d} [get_ports clk]"],
             {"clock period", "input delay", "output delay"}, None),
            (f"one input's delay {s}", [f"set_input_delay {io_in + d} -clock clk [get_ports {{wdata[3]}}]"],
             {"input delay"}, "wdata[3]:"),
            (f"one input's max delay {s}", [f"set_input_delay {io_in + d} -max -clock clk [get_ports we]"],
             {"input delay"}, "we:"),
            (f"one input's rise min delay {s}", [f"set_input_delay {io_in + d} -min -rise -clock clk [get_ports sel]"],
             {"input delay"}, "sel:"),
            (f"one output's delay {s}", [f"set_output_delay {io_out + d} -clock clk [get_ports rpar]"],
             {"output delay"}, "rpar:"),
            (f"one output's min delay {s}", [f"set_output_delay {io_out + d} -min -clock clk [get_ports {{rdata[7]}}]"],
             {"output delay"}, "rdata[7]:"),
            (f"one output's load {s}", [f"set_load {load + d} [get_ports wake_n]"], {"load"}, "wake_n:"),
            (f"one output's max load {s}", [f"set_load -max {load + d} [get_ports {{rdata[0]}}]"], {"load"},
             "rdata[0]:"),
            (f"max transition {s}", [f"set_max_transition {lim['max_transition_ns'] + d} [current_design]"],
             {"max transition"}, None),
            (f"max transition on one port {s}", [f"set_max_transition {lim['max_transition_ns'] + d} [get_ports irq_n]"],
             {"max transition"}, "port irq_n"),
            (f"max fanout {s}", [f"set_max_fanout {lim['max_fanout'] + side} [current_design]"], {"max fanout"}, None),
        ]
        for t in ("cell", "net"):
            for el in ("early", "late"):
                cases.append((f"{t} {el} derate {s}", [f"set_timing_derate -{el} {der[f'{t}_{el}'] + d} -{t}_delay"],
                              {"derates"}, f"{t} {el} derate (all paths and edges)"))
                cases.append((f"{t} {el} derate, clock paths only {s}",
                              [f"set_timing_derate -{el} {der[f'{t}_{el}'] + d} -{t}_delay -clock"],
                              {"derates"}, f"{t} {el} derate (clock rise, clock fall)"))
                cases.append((f"{t} {el} derate, data fall only {s}",
                              [f"set_timing_derate -{el} {der[f'{t}_{el}'] + d} -{t}_delay -data -fall"],
                              {"derates"}, f"{t} {el} derate (data fall)"))
    cases += [
        ("input relative to the falling edge", ["set_input_delay 15 -clock clk -clock_fall [get_ports we]"],
         {"input delay"}, "we:"),
        ("a false path from a synchronous input", ["set_false_path -from [get_ports {wdata[0]}]"],
         {"false path"}, "wdata[0]:"),
        ("a false path to an output", ["set_false_path -to [get_ports ready]"], {"false path"}, "ready:"),
        ("one input driven by another cell", ["set_driving_cell -lib_cell rk_buf_1 -pin Y [get_ports sel]"],
         {"driving cell"}, "sel:"),
        ("one input driven from another pin", ["set_driving_cell -lib_cell rk_buf_2 -pin A [get_ports {addr[2]}]"],
         {"driving cell"}, "addr[2]:"),
        ("an input transition in place of the driving cell", ["set_input_transition 0.1 [get_ports we]"],
         {"driving cell"}, None),
        ("a cell-check derate", ["set_timing_derate -late 1.05 -cell_check"], {"derates"}, None),
        ("a derate on one instance", ["set_timing_derate -late 1.2 -cell_delay [get_cells u1]"], {"derates"}, None),
        ("a multicycle path", ["set_multicycle_path 2 -setup -from [get_ports we]"], {"set_multicycle_path"}, None),
        ("a misspelled command", ["set_clock_uncertanty -hold 0.5 [get_clocks clk]"], {"set_clock_uncertanty"}, None),
        ("a second clock", ["create_clock -name clk2 -period 100 [get_ports {ev_code[0]}]"], {"clock"}, None),
        ("an input delay on a port the design lacks", ["set_input_delay 15 -clock clk [get_ports foo]"],
         {"set_input_delay"}, None),
    ]
    return cases


SDC_CASES = _sdc_cases()


@pytest.mark.parametrize("name, lines, want, where", SDC_CASES, ids=[c[0] for c in SDC_CASES])
def test_a_planted_sdc_fails_naming_the_item(work, name, lines, want, where):
    """One item of the SDC moved just past the spec (one port, one side, one term), the rest
    left right: the check names that item alone, and the port or term where it is."""
    found = diffs(with_lines(work, *lines))
    assert items(found) == want, found
    if where:
        assert all(where in d for d in found), found


def test_the_sdc_at_the_spec_values_passes(work):
    """The same overrides at the spec's values (the limit itself) pass."""
    p = SDC_SPEC["clock_period_ns"]
    lines = [f"set_clock_uncertainty -setup {SDC_SPEC['clock_uncertainty_setup_ns']} [get_clocks clk]",
             f"set_clock_uncertainty -hold {SDC_SPEC['clock_uncertainty_hold_ns']} [get_clocks clk]",
             f"create_clock -name clk -period {p} [get_ports clk]",
             f"set_input_delay {p * SDC_SPEC['input_delay_fraction']} -clock clk [get_ports {{wdata[3]}}]",
             f"set_output_delay {p * SDC_SPEC['output_delay_fraction']} -min -clock clk [get_ports {{rdata[7]}}]",
             f"set_load -max {SDC_SPEC['output_load_pf']} [get_ports {{rdata[0]}}]",
             f"set_max_transition {SPEC['limits']['max_transition_ns']} [get_ports irq_n]",
             f"set_max_fanout {SPEC['limits']['max_fanout']} [current_design]"] + \
        [f"set_timing_derate -{el} {SPEC['derates'][f'{t}_{el}']} -{t}_delay -data -fall"
         for t in ("cell", "net") for el in ("early", "late")]
    assert diffs(with_lines(work, *lines)) == []


def test_the_clock_on_another_port_is_named_first(work):
    """The spec's clock moved to another port: no clock is on the spec's port, so the check names
    the clock first, and then what refers to it (uncertainty, I/O delays relative to it)."""
    found = diffs(with_lines(work, "create_clock -name clk -period 50 [get_ports {ev_code[0]}]"))
    assert found and found[0].split(": ")[1] == "clock" and "ev_code[0]" in found[0], found
    assert {"setup uncertainty", "hold uncertainty"} <= items(found), found


def test_an_asynchronous_input_left_unconstrained_is_named(work):
    text = B.AON.sdc.read_text()
    planted, n = re.subn(r"^set_false_path -from .*$", "", text, flags=re.M)
    assert n == 1
    f = work / "no_false_path.sdc"
    f.write_text(planted)
    found = diffs(f)
    assert items(found) == {"asynchronous input"} and "ev_code[0..7], ev_stb" in found[0], found


def test_a_synchronous_input_without_a_delay_is_named(work):
    text = B.AON.sdc.read_text()
    planted = text.replace("set bus_in [get_ports {sel we addr[*] wdata[*]}]", "set bus_in [get_ports {sel addr[*] wdata[*]}]")
    assert planted != text, "the committed SDC no longer sets the bus inputs in one line: plant this case anew"
    f = work / "no_we.sdc"
    f.write_text(planted)
    found = diffs(f)
    assert items(found) == {"input delay"} and found[0].split(": ", 2)[2].startswith("we: input delay spec 0.3 of the "
                                                                                       "period, set not set"), found


# ------------------------------------------------------------------ one corner's STA script
def _after_sdc(text, line):
    """A script with `line` right after its read_sdc (before any report)."""
    return re.sub(r"^(read_sdc .*)$", lambda m: m.group(1) + "\n" + line, text, count=1, flags=re.M)


def _corner_cases():
    out = []
    names = list(SPEC["corners"])
    der = SPEC["derates"]
    for c in names:
        other = names[(names.index(c) + 1) % len(names)]
        for side in (-1, 1):
            s = "+" if side > 0 else "-"
            out.append((c, f"late cell derate {s}",
                        lambda t, c=c, side=side: _after_sdc(t, f"set_timing_derate -late {der['cell_late'] + side * DELTA}"
                                                             " -cell_delay"), {"derates"}))
            out.append((c, f"hold uncertainty {s}",
                        lambda t, side=side: _after_sdc(t, "set_clock_uncertainty -hold "
                                                        f"{SDC_SPEC['clock_uncertainty_hold_ns'] + side * DELTA} clk"),
                        {"hold uncertainty"}))
        out.append((c, f"the rules of {other}'s RC corner",
                    lambda t, c=c, other=other: t.replace(str(kit.rcx_rules(SPEC["corners"][c]["rc"])),
                                                          str(kit.rcx_rules(SPEC["corners"][other]["rc"]))),
                    {"parasitics"}))
        out.append((c, f"the SPEF of {other}",
                    lambda t, c=c, other=other: re.sub(r"^read_spef \{(.*)/[^/]*\.spef\}$",
                                                       lambda m: f"read_spef {{{m.group(1)}/{other}.spef}}", t,
                                                       flags=re.M), {"parasitics"}))
        out.append((c, "no parasitics", lambda t: re.sub(r"^read_spef .*$", "", t, flags=re.M), {"parasitics"}))
        out.append((c, f"the Liberty of {other}",
                    lambda t, c=c, other=other: t.replace(SPEC["corners"][c]["liberty"] + ".lib",
                                                          SPEC["corners"][other]["liberty"] + ".lib"), {"liberty"}))
    return out


CORNER_CASES = _corner_cases()


@pytest.mark.parametrize("corner, name, edit, want", CORNER_CASES, ids=[f"{c[0]}: {c[1]}" for c in CORNER_CASES])
def test_one_corner_planted_fails_naming_that_corner(corner, name, edit, want):
    sc = scripts()
    planted = edit(sc[corner])
    assert planted != sc[corner], f"the plant '{name}' did not change the {corner} script"
    sc[corner] = planted
    found = diffs(scripts=sc)
    assert found and all(d.startswith(f"sta {corner}: ") for d in found), found
    assert items(found) == want, found


def test_a_derate_after_the_first_report_does_not_count():
    """The figures come from the first report: what a script sets after it is not read."""
    sc = scripts()
    sc["slow"] = sc["slow"].replace("report_power -digits 6", "set_timing_derate -late 1.5\nreport_power -digits 6", 1)
    assert diffs(scripts=sc) == []
    sc["slow"] = _after_sdc(sc["slow"], "set_timing_derate -late 1.5")
    assert items(diffs(scripts=sc)) == {"derates"}


def test_a_corner_missing_or_extra_is_named():
    sc = scripts()
    gone = dict(sc)
    del gone["fast"]
    assert diffs(scripts=gone) == ["sta fast: no STA script"]
    extra = dict(sc, cold=sc["slow"])
    assert diffs(scripts=extra) == ["sta cold: a corner the spec does not have"]


def test_a_spec_with_an_item_the_check_does_not_know_is_refused(work):
    f = work / "signoff.toml"
    f.write_text(S.SPEC.read_text().replace("driving_pin = \"Y\"", "driving_pin = \"Y\"\nclock_latency_ns = 1.0"))
    with pytest.raises(S.SetupError, match="clock_latency_ns"):
        diffs(spec=f)


def test_the_corner_table_is_the_checks():
    """The STA runs the spec's corners (rukeep.corners) and the check reads the same spec."""
    assert list(B.CORNERS) == list(corners.SIGNOFF) == list(SPEC["corners"])
