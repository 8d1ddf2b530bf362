"""The rk_aon block (issue 7): placed and routed from every rukeep cell, signed off
on the merged GDS.  The flow runs once here (rukeep.block.run_all, under
build/block); each check then has a damaged case that it must catch.  The moved
LEF pin is shown on the small block rk_small (block/small), which runs through
the same flow: it must route clean and match in LVS with the good views, and fail
with the damaged ones."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from rukeep import block as B
from rukeep import committed
from rukeep import corners, kit
from rukeep import sdf as SDF
from rukeep import sdfcheck as SC
from rukeep import drc as DRC
from rukeep import library
from rukeep import platform as PF
from rukeep import row as R
from rukeep import sta_setup as SETUP
from rukeep.libread import parse_liberty

import c7
from test_known_points import check_case

DAMAGED_PIN = ("rk_nand3_1", "A")      # a LEF pin moved by one site (in the small block)
SMALL_DAMAGED = B.SMALL.work.with_name(B.SMALL.top + "_damaged")


@pytest.fixture(scope="session")
def runs():
    """First the small block rk_small (route and LVS), in parallel with the good views
    and with views whose LEF has one pin moved, half the cores each; then the rk_aon
    flow with every check on all the cores."""
    half = max(1, B.ncores() // 2)
    cell, pin = DAMAGED_PIN
    views = B.damage_lef(PF.VIEWS, SMALL_DAMAGED / "views", cell, pin)
    with ThreadPoolExecutor(2) as ex:
        f_good = ex.submit(B.run_all, B.SMALL.work, PF.VIEWS, cores=half, design=B.SMALL)
        f_dmg = ex.submit(B.run_all, SMALL_DAMAGED, views, cores=half, design=B.SMALL)
        good, dmg = f_good.result(), f_dmg.result()
    B.write_results(good, B.SMALL.work)
    B.write_results(dmg, SMALL_DAMAGED)
    res = B.run_all(B.AON.work, PF.VIEWS)
    B.write_results(res, B.AON.work)
    if "cells" in res:
        B.write_report(res)
    return {"aon": res, "small": good, "small_damaged": dmg}


@pytest.fixture(scope="session")
def run(runs):
    return runs["aon"]


@pytest.fixture(scope="session")
def flow(run):
    if "cells" not in run:
        pytest.fail("the block flow did not finish: " + "; ".join(run["errors"])[:2000])
    return B.Flow(B.AON.work, PF.VIEWS)


def _errors(res, key):
    return res.get(key, {}).get("errors", ["not run"])


# ------------------------------------------------------------------ the checks on the block
def test_flow_finished(run):
    assert "times_s" in run and "finish" in run["times_s"], run["errors"]


def test_routing_has_no_violations(run, flow):
    assert run["route_check"]["violations"] == 0, _errors(run, "route_check")


def test_every_cell_is_in_the_routed_block(run, flow):
    counts = run["cells"]["counts"]
    missing = [c for c in library.cell_names() if counts.get(c, 0) == 0]
    assert not missing, f"cells not used in the block: {missing}"
    assert not _errors(run, "cells")


def test_sta_every_corner(run, flow):
    assert set(run["sta"]) == set(B.CORNERS)
    assert B.sta_faults(run["sta"]) == [], B.sta_faults(run["sta"])
    assert run["sta"]["typ"].get("power_vcd"), "no report_power with the testbench's activity"


STEP_NS = 0.001      # just past the slack limit: the STA prints slacks to 0.0001 ns


def test_sta_gate_one_corner_at_and_just_past_its_limit(run):
    """Case c-7: the STA records of every corner, one corner's worst setup or hold slack (or both)
    set to SLACK_MIN: the gate (block.sta_faults) passes; that slack STEP_NS under it: the gate
    fails naming that corner and side alone, the other corners as the run measured them."""
    good = run["sta"]
    assert B.sta_faults(good) == [], B.sta_faults(good)
    tries = []
    for c in B.CORNERS:
        at = {**good, c: {**good[c], "wns_setup": B.SLACK_MIN, "wns_hold": B.SLACK_MIN}}
        tries.append((f"{c}: setup and hold slack {B.SLACK_MIN:.3f} ns", "pass", B.sta_faults(at), ""))
        for k, side in (("wns_setup", "setup"), ("wns_hold", "hold")):
            past = {**good, c: {**good[c], k: B.SLACK_MIN - STEP_NS}}
            tries.append((f"{c}: {side} slack {B.SLACK_MIN - STEP_NS:.3f} ns", "fail", B.sta_faults(past),
                          f"sta {c}: {side} slack"))
    wrong = c7.verdict("block STA, every corner", tries)
    assert wrong == [], "\n".join(wrong)


def test_sta_setup_is_the_specs(run, flow):
    """The scripts the block's STA ran carry the spec's set-up (rukeep.sta_setup)."""
    assert run["sta_setup"]["differences"] == [], run["sta_setup"]["differences"]


def test_the_checks_ports_are_the_routed_blocks(flow):
    """The ports the set-up check reads from the RTL are the routed netlist's."""
    text = (flow.results / "6_final.v").read_text()
    routed = {}
    for d, msb, lsb, names in re.findall(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text, re.M):
        for n in (x.strip() for x in names.split(",")):
            if msb:
                lo, hi = sorted((int(msb), int(lsb)))
                routed.update({f"{n}[{k}]": d for k in range(lo, hi + 1)})
            else:
                routed[n] = d
    assert routed and routed == B.AON.ports()


def test_design_rules_every_corner_or_unmet(run, flow):
    """Pins over the SDC's max transition, capacitance and fanout, counted by the STA at every
    corner: none, or the counts are the UNMET.md row "block design rules" (which must leave when
    they are none)."""
    problems = _design_rule_row(run, (B.ROOT / "UNMET.md").read_text())
    assert not problems, problems


def test_design_rule_counts_at_their_limits(flow, work):
    """The typ corner's STA with the SDC's max transition one step (1e-4 ns) above and below the
    block's worst slew there (under the Liberty's limit, so the SDC's governs): no pin over, then
    at least one; the counts the design-rule row rests on come from the limits."""
    slew = B.run_sta(flow, "typ", label=f"sta_rules_{work.name}")["worst"]["max_slew"][1]
    got = {}
    for name, limit in (("above", slew + 1e-4), ("below", slew - 1e-4)):
        sdc = work / f"slew_{name}.sdc"
        sdc.write_text(flow.design.sdc.read_text() + f"\nset_max_transition {limit:.4f} [current_design]\n")
        got[name] = B.run_sta(flow, "typ", sdc=sdc, label=f"sta_rules_{work.name}_{name}")["max_slew"]
    assert got["above"] == 0 < got["below"], (slew, got)


def _design_rule_row(run: dict, unmet: str) -> list:
    """What is wrong with UNMET.md's "block design rules" row for this run's counts."""
    counts = B.design_rule_text(run)
    rows = [r for r in unmet.splitlines() if r.startswith("| block design rules |")]
    if counts is None:
        return ["the block meets its design rules: remove the UNMET.md row 'block design rules'"] if rows else []
    if len(rows) != 1 or counts not in rows[0]:
        return [f"UNMET.md needs one row '| block design rules |' with: {counts}"]
    return []


def test_design_rule_row_at_its_limit():
    """No pin over: no row; one pin over at one corner: the row, with that count."""
    clean = {"sta": {c: {k: 0 for k in B.DESIGN_RULES} for c in B.CORNERS}}
    one = {"sta": {c: {k: 0 for k in B.DESIGN_RULES} for c in B.CORNERS}}
    one["sta"]["fast"]["max_capacitance"] = 1
    row = f"| block design rules | goal | {B.design_rule_text(one)} | issue |"
    assert _design_rule_row(clean, "") == [] and _design_rule_row(clean, row)
    assert _design_rule_row(one, "") and _design_rule_row(one, row) == []
    assert "fast 1" in B.design_rule_text(one) and B.design_rule_text(clean) is None
    assert _design_rule_row(one, row.replace("fast 1", "fast 2"))


def test_gate_level_simulation_passes(run, flow):
    """The routed netlist passes the testbench at every sign-off corner, each with its SDF
    annotated: Icarus reported no SDF error, and it took the wire delays it can."""
    assert run["sim"]["pass"], _errors(run, "sim")
    per = run["sim"]["corners"]
    assert set(per) == set(B.CORNERS), per.keys()
    for c, r in per.items():
        a = r["annotation"]
        assert r["pass"] and r["checks"] == run["sim"]["checks"], (c, r["errors"])
        assert r["sdf"].endswith(f"/{c}.sdf"), r["sdf"]
        assert 0 < a["interconnect"] - a["interconnect_left_out"] <= a["interconnect"], (c, a)


def _sdf_with(text, inst, delay):
    """An SDF whose IOPATHs of instance `inst` all carry `delay` ns."""
    block = re.search(rf"\(INSTANCE {re.escape(inst)}\)\n.*?\n \)", text, re.S)
    assert block, inst
    new = re.sub(r"\([-\d.]+:[-\d.]+:[-\d.]+\)", f"({delay:.4f}:{delay:.4f}:{delay:.4f})", block.group(0))
    return text.replace(block.group(0), new)


@pytest.mark.parametrize("margin", [5.0, 0.0])
def test_simulation_reads_the_outputs_when_the_sdc_says(run, flow, work, margin):
    """ready (from rkx_ready, the buffer that drives it) given a delay in the typ SDF: the clock
    period less the SDC's output delay (the testbench's read point after the edge), less
    `margin`.  5 ns inside, the testbench still passes; at the read point ready arrives late
    (after the clock tree and the flop), and the testbench fails.  Either way the SDF no longer
    carries the Liberty's delay of rkx_ready, and the SDF check names it, and nothing else."""
    s = SETUP.load_spec(B.AON.top).sdc
    read = float(s["clock_period_ns"]) * (1 - float(s["output_delay_fraction"]))
    sdf = work / "typ.sdf"
    sdf.write_text(_sdf_with(Path(run["sim"]["corners"]["typ"]["sdf"]).read_text(), "rkx_ready", read - margin))
    r = B.gate_sim(flow, label=f"sim_late_{work.name}", corner="typ", sdf=sdf)
    assert not r["pass"]
    tb = [e for e in r["errors"] if "did not pass" in e]
    assert bool(tb) == (margin == 0), r["errors"]
    sdf_errors = [e for e in r["errors"] if e not in tb]
    assert len(sdf_errors) == 1 and "the typ SDF: " in sdf_errors[0] and " rkx_ready " in sdf_errors[0], sdf_errors
    assert all(" rkx_ready " in f for f in r["sdf_check"]["faults"]), r["sdf_check"]["faults"]


def test_simulation_fails_one_corner_alone(run, flow, work):
    """The three corners' simulations with the run's SDFs, the slow one given ready at its read
    point: slow fails, typ and fast pass, and the check fails naming slow alone."""
    s = SETUP.load_spec(B.AON.top).sdc
    read = float(s["clock_period_ns"]) * (1 - float(s["output_delay_fraction"]))
    sdf = work / "slow.sdf"
    sdf.write_text(_sdf_with(Path(run["sim"]["corners"]["slow"]["sdf"]).read_text(), "rkx_ready", read))
    sdfs = {c: Path(r["sdf"]) for c, r in run["sim"]["corners"].items()}
    r = B.gate_sims(flow, label=f"sim_one_{work.name}", sdfs={**sdfs, "slow": sdf})
    assert not r["pass"] and r["errors"], r
    assert {c for c, x in r["corners"].items() if not x["pass"]} == {"slow"}, r["errors"]
    assert all(" slow: " in e for e in r["errors"]), r["errors"]


# ------------------------------------------------------------------ the SDF of each corner (case c-9)
CASE9 = Path(__file__).resolve().parent / "fixtures" / "cases" / "c-9" / "README.md"


def case9_headers() -> dict:
    """{corner: (Liberty, SDF VOLTAGE, SDF TEMPERATURE)}: the case's table of known answers."""
    out = {m.group(1): m.groups()[1:] for m in re.finditer(
        r"^\| (\w+) \| (\w+) \| ([-\d.:]+) \| ([-\d.:]+) \|$", CASE9.read_text(), re.M)}
    assert set(out) == set(B.CORNERS), out
    return out


def case9_clk_q() -> tuple:
    """The case's first rk_dfrbp_1 CLK->Q (rise, fall) in the slow SDF of fault 1, and in the right one."""
    m = re.search(r"CLK->Q ([\d.]+) / ([\d.]+) ns where the right slow SDF gives ([\d.]+) / ([\d.]+) ns",
                  " ".join(CASE9.read_text().split()))
    assert m, "the case gives no rk_dfrbp_1 CLK->Q"
    v = [float(x) for x in m.groups()]
    return tuple(v[:2]), tuple(v[2:])


def _sdf_header_text(text: str) -> tuple:
    return tuple((re.search(rf"^\s*\({k} (\S+)\)", text, re.M) or [None, None])[1]
                 for k in ("VOLTAGE", "TEMPERATURE"))


def _first_clk_q(text: str) -> tuple:
    """The first rk_dfrbp_1 instance's CLK->Q (rise, fall): the first value of each triple."""
    m = re.search(r'\(CELLTYPE "rk_dfrbp_1"\).*?\(IOPATH CLK Q \(([-\d.]+):[^)]*\) \(([-\d.]+):', text, re.S)
    return (float(m.group(1)), float(m.group(2))) if m else None


@pytest.fixture(scope="module")
def planted_sdfs(flow):
    """The case's faults 1 and 2: the slow, and the fast, SDF written with the typ Liberty read in
    place of the corner's (sdf_script with `liberty`, run by run_sdf_script: write_block_sdf itself
    refuses the script, test_sdf_writer_refuses_another_corners_set_up)."""
    typ = SDF.liberty_path("typ", flow.views)
    out = {}
    for c in ("slow", "fast"):
        d = flow.work / "sdf_planted"
        d.mkdir(exist_ok=True)
        out[c] = B.run_sdf_script(d, c, B.sdf_script(flow, c, d, liberty=typ))
    return out


def test_case_c9_each_corners_sdf_carries_its_delays(run, flow, planted_sdfs):
    """Case c-9, every row with its verdict (build/cases/c-9.md; a miss is a row of UNMET.md):
    rows 1-3 the header of the SDF each corner's simulation annotated; row 4 every IOPATH of each
    against the corner's Liberty (the run's SDF check); rows 5-6 the slow, then the fast, SDF
    written from the typ Liberty, the other two right: the gate-level simulations fail naming
    that corner alone (and row 5 the case's rk_dfrbp_1 CLK->Q in both SDFs)."""
    known = case9_headers()
    per = run["sim"]["corners"]
    good = {c: Path(r["sdf"]) for c, r in per.items()}
    vs = []
    for c in B.CORNERS:
        lib, v, t = known[c]
        got = _sdf_header_text(good[c].read_text())
        ok = got == (v, t) and corners.SIGNOFF[c].lib_name == lib
        vs.append((len(vs) + 1, {"item": f"{c} SDF header ({corners.SIGNOFF[c].lib_name})",
                                 "known": f"VOLTAGE {v}, TEMPERATURE {t}"},
                   f"VOLTAGE {got[0]}, TEMPERATURE {got[1]}", ok))
    chk = {c: per[c].get("sdf_check") or {} for c in B.CORNERS}
    vs.append((4, {"item": "every IOPATH of each corner's SDF against that corner's Liberty",
                   "known": f"equal, within {100 * SC.TOL:g} % or {SC.TOL_NS * 1e3:g} ps"},
               "; ".join(f"{c}: {len(chk[c].get('faults', ['-']))} faults in {chk[c].get('values')} values"
                         for c in B.CORNERS),
               all(chk[c].get("values") and chk[c].get("faults") == [] for c in B.CORNERS)))
    wrong_q, right_q = case9_clk_q()
    for c in ("slow", "fast"):
        r = B.gate_sims(flow, label=f"sim_c9_{c}", sdfs={**good, c: planted_sdfs[c]})
        failed = sorted(x for x, y in r["corners"].items() if not y["pass"])
        named = all(f" {c}: " in e for e in r["errors"]) and any(f"the {c} SDF: " in e for e in r["errors"])
        ok = not r["pass"] and failed == [c] and named
        seen = f"failed: {', '.join(failed) or 'none'}; {len(r['errors'])} errors, each naming {c}: {named}"
        known_text = f"fails naming {c} alone"
        if c == "slow":
            q = (_first_clk_q(planted_sdfs[c].read_text()), _first_clk_q(good[c].read_text()))
            ok = ok and q[0] is not None and q[1] is not None and all(
                abs(a - b) < 5e-5 for a, b in zip(q[0] + q[1], wrong_q + right_q))
            known_text += f"; first rk_dfrbp_1 CLK->Q {wrong_q[0]} / {wrong_q[1]} ns (right {right_q[0]} / {right_q[1]})"
            seen += f"; CLK->Q {q[0]} (right {q[1]})"
        vs.append((len(vs) + 1, {"item": f"fault {len(vs) - 3}: the {c} SDF written from the typ Liberty",
                                 "known": known_text}, seen, ok))
    body = "\n".join(["# Case c-9: the routed block's SDF of each corner carries that corner's delays", "",
                      "| row | item | known answer | measured | verdict |", "|---|---|---|---|---|"]
                     + [f"| {k} | {r['item']} | {r['known']} | {v} | {'met' if ok else 'MISS'} |"
                        for k, r, v, ok in vs]) + "\n"
    check_case("c-9", vs, body, 6, lambda k, r, v: f"row {k} {r['item']}: {v}")


@pytest.fixture(scope="module")
def checker(run, flow):
    """What the run's SDF check read at each corner: the Liberty, its OpenSTA listing and SPEF,
    the spec's output load, and the SDF the simulation annotated."""
    d = flow.work / "sim_sdf_check"
    load = float(SETUP.load_spec(B.AON.top).sdc["output_load_pf"])
    return {c: {"lib": parse_liberty(SDF.liberty_path(c, flow.views).read_text()),
                "lst": SC.listing((d / f"{c}.log").read_text()), "spef": (d / f"{c}.spef").read_text(),
                "load": load, "sdf": Path(run["sim"]["corners"][c]["sdf"]).read_text()} for c in B.CORNERS}


def _check(ck, c, text=None, lib=None, lst=None):
    k = ck[c]
    return SC.check(k["sdf"] if text is None else text, c, lib or k["lib"], lst or k["lst"], k["spef"], k["load"])


def _cell_block(text: str, inst: str) -> re.Match:
    """The CELL block of an instance in an SDF (its name as the check reads it, unescaped)."""
    for m in re.finditer(r' \(CELL\n  \(CELLTYPE "[^"]+"\)\n  \(INSTANCE ([^)]*)\)\n.*?\n \)\n', text, re.S):
        if SC.unescape(m.group(1)) == inst:
            return m
    raise AssertionError(f"no CELL block of {inst}")


def _with_value(text: str, rec: dict, value: float) -> str:
    """The SDF with the one IOPATH value of a compared record (instance, pin, output, no COND; its
    edge's triple, its min or max) set to `value`, written with 7 digits."""
    blk = _cell_block(text, rec["instance"])
    pat = re.compile(rf"^    \(IOPATH {re.escape(rec['pin'])} {re.escape(rec['output'])} (\([^)]*\)) (\([^)]*\))\)$", re.M)
    m = pat.search(blk.group(0))
    assert m, rec
    i = 1 if rec["edge"] == "rise" else 2
    parts = m.group(i)[1:-1].split(":")
    parts[0 if rec["k"] == "min" else 2] = f"{value:.7f}"
    line = m.group(0)[:m.start(i) - m.start(0)] + "(" + ":".join(parts) + ")" + m.group(0)[m.end(i) - m.start(0):]
    new = blk.group(0)[:m.start(0)] + line + blk.group(0)[m.end(0):]
    return text[:blk.start()] + new + text[blk.end():]


def test_sdf_check_passes_each_runs_sdf(run, checker):
    """The check on the SDFs the run annotated: no fault, every value compared, every instance."""
    for c in B.CORNERS:
        r = _check(checker, c)
        assert r["errors"] == [] and r["values"] == run["sim"]["corners"][c]["sdf_check"]["values"] > 0, (c, r["errors"])
        assert r["worst"]["of_tolerance"] <= 1.0 and r["instances"] > 0, (c, r["worst"])


@pytest.mark.parametrize("corner", list(B.CORNERS))
def test_sdf_check_one_value_at_and_just_past_its_limit(checker, corner):
    """One IOPATH value of an instance (the first rk_dfrbp_1's CLK->Q, each edge, max and min) set
    at the Liberty's value plus or minus its allowed difference (the relative term there): it
    passes; 0.01 % past it: that value alone fails, named."""
    good = _check(checker, corner)
    first = next(r["instance"] for r in good["compared"] if r["cell"] == "rk_dfrbp_1")
    recs = [r for r in good["compared"] if r["instance"] == first and r["pin"] == "CLK" and r["output"] == "Q"]
    assert len(recs) == 4, recs
    for rec in recs:
        assert rec["allowed"] == pytest.approx(SC.TOL * abs(rec["liberty"]))
        for sign in (1, -1):
            at = _check(checker, corner, _with_value(checker[corner]["sdf"], rec, rec["liberty"] + sign * rec["allowed"] * 0.9999))
            assert at["errors"] == [], (rec, sign, at["errors"])
            past = _check(checker, corner, _with_value(checker[corner]["sdf"], rec, rec["liberty"] + sign * rec["allowed"] * 1.0001))
            assert len(past["faults"]) == 1 and f" {first} CLK -> Q {rec['edge']} {rec['k']}: " in past["faults"][0], \
                (rec, sign, past["faults"])
            assert len(past["errors"]) == 1 and past["errors"][0].startswith(f"the {corner} SDF: 1 of "), past["errors"]


def test_sdf_check_the_floor_at_and_just_past_its_limit(checker):
    """The smallest delay compared (under TOL_NS / TOL, where the absolute floor is the larger
    term), set at its Liberty value plus or minus TOL_NS: it passes; 0.1 % past: it fails alone."""
    found = 0
    for c in B.CORNERS:
        good = _check(checker, c)
        small = [r for r in good["compared"] if r["cond"] is None and r["choices"] == 1
                 and abs(r["liberty"]) * SC.TOL < SC.TOL_NS]
        if not small:
            continue
        rec = min(small, key=lambda r: abs(r["liberty"]))
        assert rec["allowed"] == SC.TOL_NS
        found += 1
        for sign in (1, -1):
            at = _check(checker, c, _with_value(checker[c]["sdf"], rec, rec["liberty"] + sign * SC.TOL_NS * 0.999))
            assert at["errors"] == [], (c, rec, at["errors"])
            past = _check(checker, c, _with_value(checker[c]["sdf"], rec, rec["liberty"] + sign * SC.TOL_NS * 1.001))
            assert len(past["faults"]) == 1 and f" {rec['instance']} " in past["faults"][0], (c, rec, past["faults"])
    assert found, "no delay under the floor's reach at any corner: the floor is not planted"


@pytest.mark.parametrize("corner", list(B.CORNERS))
def test_sdf_check_header_at_and_just_past_the_corner(checker, corner):
    """The header's VOLTAGE and TEMPERATURE at the spec's corner pass; one value of either
    triple 0.001 off (the SDF's last digit), up or down, fails naming that item alone."""
    text = checker[corner]["sdf"]
    assert SC.header_faults(text, corner) == []
    for key in ("VOLTAGE", "TEMPERATURE"):
        m = re.search(rf"^(\s*\({key} )([-\d.]+):([-\d.]+):([-\d.]+)\)", text, re.M)
        for pos in (0, 1, 2):
            for d in (0.001, -0.001):
                vals = list(m.groups()[1:])
                vals[pos] = f"{float(vals[pos]) + d:.3f}"
                bad = text.replace(m.group(0), m.group(1) + ":".join(vals) + ")", 1)
                f = SC.header_faults(bad, corner)
                assert len(f) == 1 and key in f[0] and corner in f[0], (key, pos, d, f)


@pytest.mark.parametrize("corner", list(B.CORNERS))
def test_sdf_check_reads_the_corners_liberty(checker, corner):
    """The Liberty the check reads must be the corner's: another library name, a nom_voltage or a
    nom_temperature 0.001 off, or a listing that read another library: each fails, named."""
    import copy
    lib = checker[corner]["lib"]
    assert SC.liberty_faults(lib, corner) == []
    other = next(c for c in B.CORNERS if c != corner)
    for key, val in (("nom_voltage", corners.SIGNOFF[corner].vdd), ("nom_temperature", corners.SIGNOFF[corner].temp)):
        for d in (0.001, -0.001):
            bad = copy.copy(lib)
            bad.attrs = {**lib.attrs, key: f"{val + d:g}"}
            f = SC.liberty_faults(bad, corner)
            assert len(f) == 1 and key in f[0], (key, d, f)
    bad = copy.copy(lib)
    bad.args = [corners.SIGNOFF[other].lib_name]
    assert len(SC.liberty_faults(bad, corner)) == 1
    lst = {**checker[corner]["lst"], "libraries": [corners.SIGNOFF[other].lib_name]}
    r = _check(checker, corner, lst=lst)
    assert len(r["faults"]) == 1 and "liberty" in r["faults"][0] and corners.SIGNOFF[other].lib_name in r["faults"][0], r["faults"]


def test_sdf_check_catches_a_swapped_edge_an_empty_value_min_for_max_and_a_dropped_instance(checker):
    """At slow: one instance's rise and fall swapped (where they differ by more than twice the
    tolerance); one value the Liberty has given as (); an IOPATH whose min and max differ by more
    than twice the tolerance with its min in the max's place; one instance's IOPATHs removed.
    Each fails, naming that instance."""
    c = "slow"
    text, good = checker[c]["sdf"], _check(checker, c)
    by = {}
    for r in good["compared"]:
        if r["cond"] is None and r["choices"] == 1 and re.fullmatch(r"[A-Za-z_]\w*", r["instance"]):
            by.setdefault((r["instance"], r["pin"], r["output"]), {})[(r["edge"], r["k"])] = r
    swap = next(k for k, v in by.items() if len(v) == 4
                and abs(v["rise", "max"]["sdf"] - v["fall", "max"]["sdf"]) > 2 * SC.TOL * v["rise", "max"]["sdf"])
    inst, pin, out = swap
    line = re.compile(rf"^(    \(IOPATH {pin} {out} )(\([^)]*\)) (\([^)]*\))\)$", re.M)
    blk = _cell_block(text, inst)
    m = line.search(blk.group(0))
    for new in (f"{m.group(1)}{m.group(3)} {m.group(2)})", f"{m.group(1)}() {m.group(3)})"):
        bad = text[:blk.start()] + blk.group(0).replace(m.group(0), new) + text[blk.end():]
        r = _check(checker, c, bad)
        assert r["faults"] and all(f" {inst} " in f for f in r["faults"]), (new, r["faults"])
    spread = next((k, v) for k, v in by.items() for e in ("rise", "fall") if (e, "max") in v
                  and v[e, "max"]["sdf"] - v[e, "min"]["sdf"] > 2 * SC.TOL * v[e, "max"]["sdf"])
    (inst2, _, _), v = spread
    e = next(e for e in ("rise", "fall") if (e, "max") in v and v[e, "max"]["sdf"] - v[e, "min"]["sdf"] > 2 * SC.TOL * v[e, "max"]["sdf"])
    r = _check(checker, c, _with_value(text, v[e, "max"], v[e, "min"]["sdf"]))
    assert len(r["faults"]) == 1 and f" {inst2} " in r["faults"][0] and f"{e} max" in r["faults"][0], r["faults"]
    blk = _cell_block(text, inst)
    dropped = text[:blk.start()] + re.sub(r"^\s*\(IOPATH [^\n]*\n", "", blk.group(0), flags=re.M) + text[blk.end():]
    r = _check(checker, c, dropped)
    assert r["faults"] and all(f" {inst}" in f for f in r["faults"]) and any("no IOPATH" in f for f in r["faults"]), r["faults"]


def test_sdf_writer_refuses_another_corners_set_up(flow, work):
    """write_block_sdf with another corner's Liberty read (each corner, the typ one at slow and
    fast, the slow one at typ) refuses the script naming the corner and the Liberty; its script
    with another corner's RC rules is refused naming the parasitics."""
    for c in B.CORNERS:
        other = "slow" if c == "typ" else "typ"
        lib = SDF.liberty_path(other, flow.views)
        with pytest.raises(B.BlockError) as e:
            B.write_block_sdf(flow, c, label=f"sdf_refused_{work.name}", liberty=lib)
        assert f"sdf {c}: " in str(e.value) and lib.name in str(e.value), str(e.value)
        script = B.sdf_script(flow, c, work)
        assert B.sdf_setup_faults(flow, c, script) == []
        rules = str(kit.rcx_rules(corners.SIGNOFF[c].rc))
        other_rc = next(x.rc for x in corners.SIGNOFF.values() if x.rc != corners.SIGNOFF[c].rc)
        bad = script.replace(rules, str(kit.rcx_rules(other_rc)))
        assert bad != script
        f = B.sdf_setup_faults(flow, c, bad)
        assert f and all(x.startswith("parasitics: ") for x in f), f


def test_drc_clean(run, flow):
    assert run["drc"]["count"] == 0, _errors(run, "drc")


def test_lvs_match(run, flow):
    assert run["lvs"]["match"], _errors(run, "lvs")


def test_taps_within_latchup_reach(run, flow):
    # LU.a / LU.b: every diffusion within TAP_REACH of a tie; the DRC above is the real check
    t = run["taps"]
    assert t["worst_um"] is not None and t["worst_um"] <= R.TAP_REACH and t["errors"] == [], t


TAP = {"rk_tap": (2 * R.SITE_W, R.ROW_H)}


def _def(rows: list, taps: list) -> str:
    """A placed DEF (units of 1 nm) of rows [(x0, y, sites)] and rk_taps [(x, y)]."""
    st = round(R.SITE_W * 1000)
    return "\n".join(["VERSION 5.8 ;", "UNITS DISTANCE MICRONS 1000 ;"]
                     + [f"ROW ROW_{k} CoreSite {x} {y} {'N' if k % 2 == 0 else 'FS'} DO {n} BY 1 STEP {st} 0 ;"
                        for k, (x, y, n) in enumerate(rows)]
                     + [f"COMPONENTS {len(taps)} ;"]
                     + [f"    - TAP_{k} rk_tap + SOURCE DIST + FIXED ( {x} {y} ) {'N' if y % 7560 == 0 else 'FS'} ;"
                        for k, (x, y) in enumerate(taps)]
                     + ["END COMPONENTS", "END DESIGN"]) + "\n"


def test_tap_reach_one_row_at_and_just_past_its_limit():
    """Case c-7: three abutted rows, taps near both ends of each; the middle row runs on past the
    others, so its far end is nearest its own last tap.  That end TAP_REACH (20.000 um) from the
    tap passes; the tap moved 0.01 um away (20.010 um) fails, naming that point alone."""
    h, reach = round(R.ROW_H * 1000), round(R.TAP_REACH * 1000)
    rows = [(0, 0, 63), (0, h, 104), (0, 2 * h, 63)]
    end = 104 * round(R.SITE_W * 1000)
    taps = [(0, 0), (28800, 0), (0, 2 * h), (28800, 2 * h), (0, h)]
    last = end - reach - round(2 * R.SITE_W * 1000)          # the middle row's last tap: its right edge
    tries = []
    for x, want in ((last, "pass"), (last - 10, "fail")):
        r = B.tap_reach(_def(rows, taps + [(x, h)]), {}, TAP)
        tries.append((f"the middle row's end {(end - x) / 1000 - 2 * R.SITE_W:.3f} um from its last tap "
                      f"(worst {r['worst_um']} um)", want, r["errors"], f"({end / 1000:.3f}, {1.5 * R.ROW_H:.3f}) um"))
    wrong = c7.verdict("tap reach in the block", tries)
    assert wrong == [], "\n".join(wrong)


def test_tap_reach_counts_a_cells_own_ties_where_its_orientation_puts_them():
    """A cell with a tie of its own 1 um from its left edge (an adder's): placed N or FS the tie box
    is centred 1 um from the placed cell's left, placed FN or S 1 um from its right; turned on its
    side it is refused."""
    sizes = {**TAP, "rk_big": (10.0, R.ROW_H)}
    w = round(2 * R.SITE_W * 1000)
    for orient, centre in (("N", 6000), ("FS", 6000), ("FN", 14000), ("S", 14000)):
        text = _def([(0, 0, 63)], []).replace("COMPONENTS 0 ;", f"COMPONENTS 1 ;\n    - u1 rk_big + PLACED ( 5000 0 ) {orient} ;")
        assert B.def_taps(text, {"rk_big": [1.0]}, sizes)[2] == [(centre - w // 2, centre + w // 2, 0, round(R.ROW_H * 1000))]
    with pytest.raises(ValueError, match="rk_big placed E"):
        B.def_taps(text.replace(") S ;", ") E ;"), {"rk_big": [1.0]}, sizes)


def test_tap_reach_is_exact_between_sample_points():
    """The farthest point of a row is found where it is, not on the site grid: rows whose taps put
    it between sites and where a tap of the next row is as near as the row's own (a 1 nm scan of
    the centre lines agrees within 1 nm)."""
    h = round(R.ROW_H * 1000)
    for taps in ([(0, 0), (30000, 0), (15123, h)], [(0, 0), (29999, 0), (0, h), (40001, h)],
                 [(0, 0), (17777, h), (41111, 0)]):
        rows = [(0, 0, 90), (0, h, 90)]
        r = B.tap_reach(_def(rows, taps), {}, TAP)
        units, rws, ties = B.def_taps(_def(rows, taps), {}, TAP)
        scan = max(min(B._box_distance(t, x, y + h // 2) for t in ties)
                   for x0, y, x1 in rws for x in range(x0, x1 + 1))
        assert scan / 1000 - 0.0005 <= r["worst_um"] <= scan / 1000 + 0.0015, (taps, r, scan)


def test_committed_report_is_this_runs(run, flow):
    diffs = committed.check("reports/block.md", B.report_text(run))
    assert not diffs, "\n".join(diffs)


# ------------------------------------------------------------------ the small block
def test_small_block_routes_clean_and_matches(runs):
    """rk_small with the good views: the flow finishes, routing leaves no violation, LVS
    matches, and the block holds the cell whose pin the damaged case moves."""
    good = runs["small"]
    assert "finish" in good.get("times_s", {}), good["errors"]
    assert good["route_check"]["violations"] == 0, _errors(good, "route_check")
    assert good["lvs"]["match"], _errors(good, "lvs")
    assert not good["errors"], good["errors"]
    counts = B.def_components(B.Flow(B.SMALL.work, design=B.SMALL).results / "6_final.def")
    assert counts.get(DAMAGED_PIN[0], 0) > 0 and counts.get("rk_dfrbp_1", 0) > 0, counts
    assert counts.get("rk_tap", 0) > 0, counts


def test_core_fits_the_power_straps(work):
    """The floorplan's lower bound from pdn.tcl (PDN-0185 otherwise): a strap pair of
    -width W -pitch P after -offset O needs O + P / 2 + W; followpins do not count; a
    striped layer of unknown direction is refused."""
    (work / "pdn.tcl").write_text(
        "add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.36} -pitch {7.56} -offset {0} -followpins \\\n"
        "  -extend_to_core_ring\n"
        "add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {79.9} \\\n"
        "  -extend_to_core_ring\n"
        "add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.0} -pitch {20} -offset {5} -extend_to_core_ring\n")
    w, h = PF.pdn_min_core(work)
    assert abs(w - 119.9) < 1e-9 and abs(h - 17.0) < 1e-9, (w, h)
    (work / "pdn.tcl").write_text("add_pdn_stripe -grid {grid} -layer {Metal7} -width {2} -pitch {20} -offset {5}\n")
    with pytest.raises(PF.PlatformError):
        PF.pdn_min_core(work)


# ------------------------------------------------------------------ damaged cases
def test_moved_lef_pin_fails_the_block(runs):
    """The small block's flow on views whose LEF has one pin of a used cell moved by a
    site: the routed block no longer connects that pin, and the block checks must fail
    (with the good views the same block passes them: the test above)."""
    good, res = runs["small"], runs["small_damaged"]
    assert good["lvs"]["match"] and good["route_check"]["violations"] == 0, good["errors"]
    assert res["errors"], "a moved LEF pin passed the block checks"
    failed = (res.get("lvs", {}).get("match") is False) or res.get("route_check", {}).get("violations", 0) > 0
    assert failed, res["errors"]


def test_missing_cell_is_caught(flow, work):
    text = (flow.results / "6_final.def").read_text()
    dmg = work / "rk_aon.def"
    dmg.write_text(re.sub(r"(^\s*-\s+\S+\s+)rk_xor2_1(\s)", r"\1rk_xnor2_1\2", text, flags=re.M))
    counts = B.def_components(dmg)
    assert counts.get("rk_xor2_1", 0) == 0
    f = B.Flow(work, PF.VIEWS)
    (f.results).mkdir(parents=True, exist_ok=True)
    shutil.copy(dmg, f.results / "6_final.def")
    r = B.cell_usage(f)
    assert "rk_xor2_1" in r["missing"] and r["errors"]


def test_route_violations_are_caught(flow, work):
    f = B.Flow(work, PF.VIEWS)
    f.logs.mkdir(parents=True, exist_ok=True)
    log = (flow.logs / "5_2_route.log").read_text()
    (f.logs / "5_2_route.log").write_text(log + "\n[INFO DRT-0199]   Number of violations = 3.\n")
    assert B.route_violations(f) == 3


def test_sta_catches_a_missed_clock(flow, work):
    """The block's SDC with its clock at 0.5 ns (every -period of it, whatever its form): the set-up
    check names the period, and the slow corner's STA fails on setup."""
    sdc = work / "fast_clock.sdc"
    text, n = re.subn(r"(-period\s+)\S+", r"\g<1>0.5", flow.design.sdc.read_text())
    assert n >= 1, "no -period in the block's SDC"
    sdc.write_text(text)
    assert "clock period" in SETUP.items(B.setup_differences(B.AON, sdc=sdc)), "the damage did not take"
    r = B.run_sta(flow, "slow", sdc=sdc, label=f"sta_damaged_{work.name}")
    assert r["wns_setup"] < 0 and any("setup slack" in f for f in B.slack_faults(r)), r


def test_simulation_catches_a_wrong_rom_bit(flow, work):
    text = (flow.results / "6_final.v").read_text()
    dmg, n = re.subn(r"^(\s*)rk_rom1(\s)", r"\1rk_rom0\2", text, count=1, flags=re.M)
    assert n == 1
    (work / "6_final_damaged.v").write_text(dmg)
    r = B.gate_sim(flow, work / "6_final_damaged.v", label=f"sim_damaged_{work.name}")
    assert not r["pass"] and r["errors"]
    assert all("did not pass" in e for e in r["errors"]), r["errors"]     # the testbench's, not the SDF's


def test_drc_catches_a_spacing_fault_in_the_block(run, flow, work):
    """The merged GDS with one Metal2 rectangle 0.1 um beside a routed Metal2 wire
    (M2.b asks 0.21): the block's DRC, clean above, must now report M2.b."""
    ly = kdb.Layout()
    ly.read(str(flow.results / "6_final.gds"))
    top = ly.cell(flow.top)
    m2 = ly.find_layer(10, 0)
    core = top.bbox().enlarged(-40000, -40000)
    allm2 = kdb.Region(top.begin_shapes_rec(m2)).merged()
    spot = None
    for p in kdb.Region(top.shapes(m2)).merged().each():     # routed wires (the top cell's own)
        bb = p.bbox()
        if not (p.is_box() and bb.inside(core) and bb.height() >= 2000 and bb.width() <= 300):
            continue
        cand = kdb.Box(bb.right + 100, bb.center().y - 300, bb.right + 400, bb.center().y + 300)
        if (allm2 & kdb.Region(cand.enlarged(300, 300))).merged().count() == 1:   # only that wire nearby
            spot = cand
            break
    assert spot is not None, "no lone vertical Metal2 wire in the core"
    top.shapes(m2).insert(spot)
    bad = work / "rk_aon_bad.gds"
    ly.write(str(bad))
    r = DRC.run(bad, flow.top, work / "drc", flat=True)
    assert run["drc"]["count"] == 0
    assert r.counts.get("M2.b", 0) > 0, r.counts
