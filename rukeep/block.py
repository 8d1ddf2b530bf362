"""Blocks placed and routed from rukeep cells and signed off:  python -m rukeep.block

    python -m rukeep.block                 # rk_aon: flow + every check, build/block/results.json, reports/block.md
    python -m rukeep.block --no-report     # the same without rewriting reports/block.md
    python -m rukeep.block --design rk_small --damage rk_nand3_1:A --work build/block/rk_small_damaged
                                           # the small block on views whose LEF pin is moved (must fail)

A design (class Design, the table DESIGNS) is a top module and its folder under block/:
config.mk (the ORFS design config, DESIGN_NAME = DESIGN_NICKNAME = the top), constraint.sdc,
src/ and, for the simulation check, tb/tb_<top>.v; it names its run folder under build/
and the checks it runs by default.  Every design goes through the same Flow on the same
platform:
  rk_aon    (block/)        every rukeep cell, every check; reports/block.md
  rk_small  (block/small/)  a few flip-flops and three rk_nand3_1: route and LVS (the
                            moved-LEF-pin case of tests/test_block.py)

Steps (each timed):
  platform   rukeep.platform: the ORFS platform in <work>/platform from the views
  synth      ORFS Yosys onto the typ Liberty (RK_HAVE_<cell> defined for every cell
             the views hold, so the design's hand-placed cells follow the library)
  floorplan  die and core sized from the synthesised area, on the site / track grid
  place, cts, route, finish (fill, extraction, 6_final.{def,v,spef}, GDS merge)
Checks:
  route      detailed routing ends with 0 violations
  cells      every cell of cells/ is in the routed block (instances counted by master)
  taps       every point of a row's centre line within row.TAP_REACH of a tie (tap_reach: the
             farthest point found exactly; a guide, LU.a / LU.b in the DRC decide)
  sta        the STA set-up against the spec first (rukeep.sta_setup: any difference fails);
             then OpenSTA in OpenROAD per corner (typ, slow, fast): that corner's Liberty,
             the routed 6_final.odb, the block's SDC, parasitics extracted with the kit's
             OpenRCX rules of the corner's RC corner; reading the Liberty must give no
             warning; worst setup / hold slack at least SLACK_MIN at every corner
             (sta_faults); pins over the design rules counted (an
             UNMET.md row while any); at typ also report_power with the testbench's
             activity (VCD of the gate-level simulation)
  sim        Icarus: the routed netlist with views/rukeep.v passes block/tb at each sign-off
             corner, with that corner's SDF annotated (OpenSTA: the Liberty's delays at the
             routed slews and loads, and the wires' from the parasitics; rukeep.sdf); the
             testbench drives and reads the bus as the spec's SDC states.  The SDF writer's
             script must read the corner's Liberty and parasitics (rukeep.sta_setup), and the
             SDF must carry that corner's delays: its header and every IOPATH against the
             corner's Liberty (rukeep.sdfcheck, from an OpenSTA run of the check's own)
  drc        the kit's run_drc.py (--no_density, full deck, flat mode) on the merged GDS: 0
  lvs        the kit's run_lvs.py --run_mode=deep: merged GDS against write_cdl + the
             library CDL, judged from the .lvsdb (rukeep.lvs.read_lvsdb)
Everything goes under build/ (results, logs, GDS); results in <work>/results.json.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import corners, cores, jobs, kit
from . import sta_setup as SETUP
from . import drc as DRC
from . import lvs as LVS
from . import platform as PF
from . import row as R
from . import sdf as SDF
from . import sdfcheck as SC
from .libread import LibertyError, parse_liberty
from .library import BUILD, ROOT, cell_names

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
BLOCK = ROOT / "block"
REPORT = ROOT / "reports" / "block.md"     # rk_aon's
CORNERS = PF.LIB_FILES     # sign-off corner -> its Liberty file in the views (rukeep.corners)
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
UTIL = 0.45            # target core utilisation for the floorplan
CORE_MIN = 100.0       # um: the TopMetal power ring needs a core of about 100 um
MARGIN = 21.0          # um from die to core: the power ring (16.5 um wide, 4.5 from the core) and 4 um of room for the pins
TIMEOUT = 3000
CHECKS = ("route", "cells", "sim", "sta", "drc", "lvs")


@dataclass(frozen=True)
class Design:
    """A block: its top module (ORFS DESIGN_NAME and DESIGN_NICKNAME in its config.mk), its
    folder (config.mk, constraint.sdc, src/, tb/tb_<top>.v), its run folder and the checks
    run_all runs unless told otherwise."""
    top: str
    dir: Path
    work: Path
    checks: tuple = CHECKS
    # inputs not synchronous to the clock (patterns as get_ports takes them): the spec's input
    # delay is for the others (rukeep.sta_setup); these need a false path or an input delay
    asynchronous: tuple = ()

    @property
    def config(self) -> Path:
        return self.dir / "config.mk"

    @property
    def sdc(self) -> Path:
        return self.dir / "constraint.sdc"

    @property
    def src(self) -> Path:
        return self.dir / "src"

    @property
    def tb(self) -> Path:
        return self.dir / "tb" / f"tb_{self.top}.v"

    def ports(self) -> dict:
        """{port bit: direction} of the top module, from its Verilog in src/."""
        return SETUP.top_ports(self.top, sorted(self.src.glob("*.v")))


# rk_aon: the reset is asynchronous (its release is timed: recovery / removal against clk), the
# wake-up events are caught by a latch and a synchroniser
AON = Design("rk_aon", BLOCK, BUILD / "block", asynchronous=("rst_n", "ev_stb", "ev_code[*]"))
SMALL = Design("rk_small", BLOCK / "small", BUILD / "block" / "rk_small", ("route", "lvs"))
DESIGNS = {d.top: d for d in (AON, SMALL)}


class BlockError(Exception):
    pass


def ncores() -> int:
    return cores()


# --------------------------------------------------------------------------- views
def lef_macros(text: str) -> dict:
    """{macro: (w, h) um} of a LEF text."""
    return {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
            re.finditer(r"^MACRO (\S+)\n.*?SIZE ([\d.]+) BY ([\d.]+) ;.*?^END \1", text, re.M | re.S)}


def view_cells(views: Path) -> list:
    """Cells that the LEF, the typ Liberty and the Verilog models all hold."""
    views = Path(views)
    lef = set(lef_macros((views / "rukeep.lef").read_text()))
    lib = set(PF.liberty_cells(views))
    ver = set(re.findall(r"^module (\w+)", (views / "rukeep.v").read_text(), re.M))
    return sorted(lef & lib & ver)


def damage_lef(views: Path, out: Path, cell: str, pin: str, dx: float = R.SITE_W) -> Path:
    """A copy of the views whose LEF has pin `pin` of `cell` moved by dx um (x)."""
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(views, out)
    f = out / "rukeep.lef"
    text = f.read_text()
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}", text, re.M | re.S)
    if not m:
        raise BlockError(f"damage: no MACRO {cell} in {views}/rukeep.lef")
    body = m.group(0)
    pm = re.search(rf"^  PIN {pin}\n.*?^  END {pin}", body, re.M | re.S)
    if not pm:
        raise BlockError(f"damage: {cell} has no PIN {pin}")

    def shift(r):
        x0, y0, x1, y1 = (float(v) for v in r.groups())
        return f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    moved = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", shift, pm.group(0))
    f.write_text(text.replace(body, body.replace(pm.group(0), moved)))
    return out


# --------------------------------------------------------------------------- the flow
class Flow:
    def __init__(self, work: Path | None = None, views: Path = PF.VIEWS, gds: Path = PF.CELLS_GDS,
                 cores: int | None = None, extra: dict | None = None, design: Design = AON):
        self.design = design
        self.top = design.top
        self.work = Path(work or design.work).resolve()
        self.views = Path(views).resolve()
        self.gds = Path(gds).resolve()
        self.cores = cores or ncores()
        self.extra = dict(extra or {})
        self.flow = self.work / "flow"
        self.platform = self.work / "platform"
        self.results = self.flow / "results" / "rukeep" / self.top / "base"
        self.logs = self.flow / "logs" / "rukeep" / self.top / "base"
        self.reports = self.flow / "reports" / "rukeep" / self.top / "base"
        self.times = {}
        self.vars = {}

    def env(self) -> dict:
        e = dict(os.environ)
        e["TMPDIR"] = "/tmp"               # Yosys abc hangs on a long TMPDIR
        e["OMP_NUM_THREADS"] = str(self.cores)   # global placement (the Makefile sets 1 for the cell jobs)
        # threads that wait sleep instead of spinning: the flow holds self.cores slots of the pool
        # (rukeep.jobs), but a spinning OpenMP thread burnt 45-90 CPU-s a placement in CI where
        # other programs shared the cores, against 1-2 s alone; results do not depend on it
        # (the routed rk_aon is the same with 1, 2 and 4 cores)
        e["OMP_WAIT_POLICY"] = "PASSIVE"
        e.setdefault("FLOW_HOME", str(FLOW_HOME))
        return e

    def make_args(self, target: str) -> list:
        v = {"DESIGN_CONFIG": str(self.design.config), "PLATFORM_DIR": str(self.platform),
             "WORK_HOME": str(self.flow), "NUM_CORES": str(self.cores), **self.vars, **self.extra}
        return ["make", "-f", str(FLOW_HOME / "Makefile"), *[f"{k}={val}" for k, val in v.items()], target]

    def run(self, target: str, label: str | None = None):
        label = label or target
        self.flow.mkdir(parents=True, exist_ok=True)
        log = self.work / f"{label}.log"
        t0 = time.time()
        with open(log, "w") as f:
            p = jobs.run(self.make_args(target), slots=self.cores, cwd=self.flow, env=self.env(), stdout=f,
                         stderr=subprocess.STDOUT, timeout=TIMEOUT)
        self.times[label] = round(time.time() - t0, 1)
        if p.returncode != 0:
            tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
            raise BlockError(f"flow step {label} failed (exit {p.returncode}); {log}:\n{tail}")

    def make_platform(self):
        t0 = time.time()
        try:
            PF.make(self.platform, self.views, self.gds)
        except PF.PlatformError as e:
            raise BlockError(str(e)) from e
        self.cells = view_cells(self.views)
        self.vars["VERILOG_DEFINES"] = " ".join(f"-DRK_HAVE_{c}" for c in self.cells)
        self.times["platform"] = round(time.time() - t0, 1)

    def synth_area(self) -> float:
        rpt = self.reports / "synth_stat.txt"
        m = re.findall(r"Chip area for (?:top )?module .*?:\s*([\d.]+)", rpt.read_text())
        if not m:
            raise BlockError(f"no chip area in {rpt}")
        return float(m[-1])

    def size_floorplan(self):
        """Core square-ish, area / UTIL, at least CORE_MIN and at least what the platform's
        power straps need (rukeep.platform.pdn_min_core: a small block's core is wider than
        high); corners on the site and track grids."""
        area = self.synth_area()
        side = max(CORE_MIN, math.sqrt(area / UTIL))
        pw, ph = PF.pdn_min_core(self.platform)
        w = math.ceil(max(side, pw) / R.SITE_W) * R.SITE_W
        h = math.ceil(max(side, ph) / R.ROW_H) * R.ROW_H
        x0 = math.ceil(MARGIN / R.SITE_W) * R.SITE_W
        y0 = math.ceil(MARGIN / (R.ROW_H * 2)) * R.ROW_H * 2   # a multiple of the row height and of 0.42
        f = lambda v: f"{v:.3f}"
        self.vars["CORE_AREA"] = f"{f(x0)} {f(y0)} {f(x0 + w)} {f(y0 + h)}"
        self.vars["DIE_AREA"] = f"0 0 {f(2 * x0 + w)} {f(2 * y0 + h)}"
        self.synth_um2 = area

    def check_config(self):
        """The design's config.mk names the design's top (the flow's results go under its nickname)."""
        text = self.design.config.read_text()
        for var in ("DESIGN_NAME", "DESIGN_NICKNAME"):
            m = re.search(rf"^export {var}\s*=\s*(\S+)", text, re.M)
            if not m or m.group(1) != self.top:
                raise BlockError(f"{self.design.config}: {var} is {m.group(1) if m else 'not set'}, not {self.top}")

    def run_flow(self, until: str = "finish"):
        self.check_config()
        self.make_platform()
        for step in STEPS:
            if step == "floorplan":
                self.size_floorplan()
            self.run(step)
            if step == until:
                break

    def cdl(self) -> Path:
        t0 = time.time()
        self.run(str(self.results / "6_final.cdl"), "cdl")
        self.times["cdl"] = round(time.time() - t0, 1)
        return self.results / "6_final.cdl"


# --------------------------------------------------------------------------- checks
def route_violations(fl: Flow) -> int:
    log = fl.logs / "5_2_route.log"
    m = re.findall(r"Total number of violations\s*=?\s*(\d+)|Number of violations\s*=\s*(\d+)", log.read_text())
    if not m:
        raise BlockError(f"no violation count in {log}")
    last = m[-1]
    return int(last[0] or last[1])


def def_components(path: Path) -> Counter:
    text = Path(path).read_text()
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not sec:
        raise BlockError(f"no COMPONENTS in {path}")
    return Counter(m.group(1) for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", sec.group(1), re.M))


def def_area(path: Path) -> tuple:
    """(die w, die h, core area um^2) from DIEAREA and the ROWs of a DEF."""
    text = Path(path).read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    d = [float(v) / units for v in re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups()]
    core = 0.0
    for m in re.finditer(r"^ROW \S+ \S+ \d+ \d+ \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+)", text, re.M):
        nx, ny = int(m.group(1)), int(m.group(2))
        core += nx * ny * R.SITE_W * R.ROW_H
    return d[2] - d[0], d[3] - d[1], core


def sta_script(fl: Flow, corner: str, vcd: Path | None, sdc: Path | None = None, out: Path | None = None) -> str:
    """OpenSTA in OpenROAD at one sign-off corner: that corner's Liberty, the routed block
    (6_final.odb), the block's SDC (which carries the spec's uncertainties, limits and derates),
    parasitics extracted with the kit's OpenRCX rules of the corner's RC corner
    (<out>/<corner>.spef); worst slacks, design-rule violations, power (with the testbench's
    activity when a VCD is given).  rukeep.sta_setup reads this script against the spec."""
    L = sta_read(fl, corner, sdc, Path(out or fl.work / "sta"))
    L += ["report_checks -path_delay max -fields {slew cap input_pins} -digits 3",
         "report_checks -path_delay min -fields {slew cap input_pins} -digits 3",
         "puts \"rukeep-sta wns-setup [sta::format_time [sta::worst_slack_cmd max] 4]\"",
         "puts \"rukeep-sta wns-hold [sta::format_time [sta::worst_slack_cmd min] 4]\"",
         "puts \"rukeep-sta tns-setup [sta::format_time [sta::total_negative_slack_cmd max] 4]\"",
         "puts \"rukeep-sta max-slew [sta::max_slew_violation_count]\"",
         "puts \"rukeep-sta max-capacitance [sta::max_capacitance_violation_count]\"",
         # the worst pin of each design rule, met or not
         "puts \"rukeep-sta worst-begin\"",
         "report_check_types -max_slew -max_capacitance -max_fanout -digits 4",
         "puts \"rukeep-sta worst-end\"",
         # (sta::max_fanout_violation_count crashes this OpenROAD on the precharged lines: the report is read)
         "puts \"rukeep-sta fanout-begin\"",
         "report_check_types -max_fanout -violators",
         "puts \"rukeep-sta fanout-end\"",
         "report_check_types -max_slew -max_capacitance -violators",
         "report_power -digits 6"]
    if vcd is not None:
        L += [f"read_vcd -scope tb/dut {{{vcd}}}", "report_activity_annotation",
              "puts \"rukeep-sta power-with-vcd\"", "report_power -digits 6"]
    L.append("exit")
    return "\n".join(L) + "\n"


def sta_read(fl: Flow, corner: str, sdc: Path | None, out: Path, liberty: Path | None = None) -> list:
    """The STA's first lines at one corner: that corner's Liberty (or `liberty`: a planted fault,
    in the tests), the routed block, the SDC, parasitics extracted with the corner's OpenRCX rules
    (written to <out>/<corner>.spef and read)."""
    lib = liberty or fl.views / CORNERS[corner]
    spef = out / f"{corner}.spef"
    return [f"puts \"rukeep-sta liberty {lib}\"",
            f"read_liberty {{{lib}}}",
            "puts \"rukeep-sta liberty-read-done\"",
            f"read_db {{{fl.results / '6_final.odb'}}}",
            f"read_sdc {{{sdc or fl.design.sdc}}}",
            "set_propagated_clock [all_clocks]",
            "define_process_corner -ext_model_index 0 X",
            f"extract_parasitics -ext_model_file {{{kit.rcx_rules(corners.SIGNOFF[corner].rc)}}}",
            f"write_spef {{{spef}}}",
            f"read_spef {{{spef}}}"]


def openroad(tcl: Path, script: str) -> tuple:
    """Run an OpenSTA script in OpenROAD (written to `tcl`, its output to the .log beside it):
    (exit code, output, the lines that report an error)."""
    tcl.write_text(script)
    p = jobs.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                 timeout=TIMEOUT)
    out = p.stdout + p.stderr
    tcl.with_suffix(".log").write_text(out)
    return p.returncode, out, [l for l in out.splitlines() if re.match(r"\s*(Error|\[ERROR)", l)]


def sdf_script(fl: Flow, corner: str, out: Path, liberty: Path | None = None) -> str:
    """OpenSTA's script for the routed block's SDF at one corner (<out>/<corner>.sdf): what the
    STA reads (sta_read; `liberty` in place of the corner's: a planted fault, in the tests), then
    write_sdf (rukeep.sdf.write_sdf_lines)."""
    return "\n".join(sta_read(fl, corner, None, out, liberty) + SDF.write_sdf_lines(out / f"{corner}.sdf")
                     + ["exit", ""])


def sdf_setup_faults(fl: Flow, corner: str, script: str) -> list:
    """The SDF script's Liberty and parasitics against the spec's for the corner
    (rukeep.sta_setup.corner_differences; the script reports nothing, it writes the SDF)."""
    try:
        st = SETUP.read_state(script, fl.design.ports(), fl.design.sdc)
        diffs = SETUP.corner_differences(SETUP.load_spec(fl.top), corner, st)
    except SETUP.SetupError as e:
        return [str(e)]
    return [f"{item}: {text}" for item, text in diffs if item != "report"]


def write_block_sdf(fl: Flow, corner: str, label: str = "sdf", liberty: Path | None = None) -> Path:
    """The routed block's SDF at one sign-off corner (<work>/<label>/<corner>.sdf): OpenSTA reads
    what the STA reads and writes each instance's delays from the corner's Liberty at the slews
    and loads of the routed parasitics, and each wire's (sdf_script; `liberty` in place of the
    corner's: a planted fault, in the tests).  A script whose Liberty or parasitics are not the
    corner's is refused (sdf_setup_faults)."""
    d = fl.work / label
    d.mkdir(parents=True, exist_ok=True)
    script = sdf_script(fl, corner, d, liberty)
    bad = sdf_setup_faults(fl, corner, script)
    if bad:
        raise BlockError(f"sdf {corner}: the script's set-up is not the spec's for {corner}: {'; '.join(bad)}")
    return run_sdf_script(d, corner, script)


def run_sdf_script(d: Path, corner: str, script: str) -> Path:
    """Run an SDF script in folder d (<d>/<corner>.tcl, .log) and give its SDF <d>/<corner>.sdf with
    the header Icarus reads (rukeep.sdf.fix_header): write_block_sdf's, after its set-up check;
    the tests run planted scripts through it."""
    sdf = d / f"{corner}.sdf"
    sdf.unlink(missing_ok=True)
    rc, out, bad = openroad(d / f"{corner}.tcl", script)
    if rc != 0 or bad or not sdf.exists():
        raise BlockError(f"sdf {corner}: OpenSTA wrote no SDF: {(bad or out.splitlines()[-1:] or ['no output'])[0]}; "
                         f"see {d / (corner + '.log')}")
    try:
        sdf.write_text(SDF.fix_header(sdf.read_text()))
    except SDF.SdfError as e:
        raise BlockError(f"sdf {corner}: {e}") from e
    return sdf


def sdf_check_script(fl: Flow, corner: str, out: Path) -> str:
    """The OpenSTA run of the SDF check (rukeep.sdfcheck) at one corner, written apart from
    sta_read so that a fault there cannot reach it: the Liberty it checks against
    (rukeep.sdf.liberty_path: the spec's corner), the routed block, its SDC, parasitics extracted
    with the corner's RC rules (<out>/<corner>.spef), the SDF writer's analysis settings; then it
    lists the libraries read, every instance and its master, every instance pin's direction, max
    and min slews and net, and the output ports."""
    spef = out / f"{corner}.spef"
    return "\n".join([
        f"read_liberty {{{SDF.liberty_path(corner, fl.views)}}}",
        f"read_db {{{fl.results / '6_final.odb'}}}",
        f"read_sdc {{{fl.design.sdc}}}",
        "set_propagated_clock [all_clocks]",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {{{kit.rcx_rules(corners.SIGNOFF[corner].rc)}}}",
        f"write_spef {{{spef}}}",
        f"read_spef {{{spef}}}",
        *SDF.WRITE_SDF,
        'foreach l [get_libs *] { puts "rk-lib [get_name $l]" }',
        "foreach c [get_cells *] {",
        '  puts "rk-cell [get_full_name $c] [get_property $c ref_name]"',
        "  foreach p [get_pins -of_objects $c] {",
        '    set nn "-"',
        "    set n [get_nets -quiet -of_objects $p]",
        '    if {[llength $n] == 1 && $n ne "NULL"} { set nn [get_full_name $n] }',
        '    puts "rk-pin [get_full_name $p] [get_property $p direction] [get_property $p slew_max_rise] '
        '[get_property $p slew_max_fall] [get_property $p slew_min_rise] [get_property $p slew_min_fall] $nn"',
        "  }",
        "}",
        'foreach p [all_outputs] { puts "rk-port [get_full_name $p]" }',
        "exit", ""])


def sdf_check(fl: Flow, corner: str, sdf: Path, label: str = "sdf_check") -> dict:
    """The routed block's SDF of one corner against that corner's Liberty (rukeep.sdfcheck.check,
    with sdf_check_script's listing and SPEF, and the spec's output load); every fault is in
    <work>/<label>/<corner>.faults.  {'values', 'instances', 'worst', 'faults', 'errors'}."""
    d = fl.work / label
    d.mkdir(parents=True, exist_ok=True)
    rc, out, bad = openroad(d / f"{corner}.tcl", sdf_check_script(fl, corner, d))
    try:
        if rc != 0 or bad:
            raise SC.SdfCheckError(f"its OpenSTA run failed: {(bad or out.splitlines()[-1:] or ['no output'])[0]}; "
                                   f"see {d / (corner + '.log')}")
        lib = parse_liberty(SDF.liberty_path(corner, fl.views).read_text())
        load = float(SETUP.load_spec(fl.top).sdc["output_load_pf"])
        r = SC.check(Path(sdf).read_text(), corner, lib, SC.listing(out), (d / f"{corner}.spef").read_text(), load)
    except (SC.SdfCheckError, LibertyError, SETUP.SetupError, SDF.SdfError, OSError, KeyError) as e:
        r = {"values": 0, "instances": 0, "worst": None, "faults": [str(e)],
             "errors": [f"the {corner} SDF could not be checked: {e}"]}
    (d / f"{corner}.faults").write_text("".join(f"{t}\n" for t in r["faults"]))
    return r


def setup_differences(design: Design, sdc: Path | None = None, spec: Path = SETUP.SPEC,
                      scripts: dict | None = None) -> list:
    """The differences of a design's STA set-up (its SDC, or `sdc`, and the STA script of every
    sign-off corner, as sta_script writes them, or `scripts`) from the spec (rukeep.sta_setup)."""
    sdc = Path(sdc or design.sdc)
    if scripts is None:
        fl = Flow(design.work, design=design)
        scripts = {c: sta_script(fl, c, None, sdc) for c in CORNERS}
    return SETUP.differences(SETUP.load_spec(design.top, spec), sdc, scripts, design.ports(), design.asynchronous)


def _power_total(text: str) -> dict:
    m = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", text, re.M)
    if not m:
        return {}
    return dict(zip(("internal_W", "switching_W", "leakage_W", "total_W"), (float(v) for v in m.groups())))


DESIGN_RULES = ("max_slew", "max_capacitance", "max_fanout")


def run_sta(fl: Flow, corner: str, vcd: Path | None = None, sdc: Path | None = None, label: str = "sta",
            script: str | None = None) -> dict:
    """One corner's STA (sta_script, or `script`) in <work>/<label>: slacks, design-rule violations
    counted (pins over the SDC's max transition, capacitance, fanout), power; "errors" are the
    run's own (a Liberty warning, a figure not read): slack_faults judges the slacks."""
    d = fl.work / label
    d.mkdir(exist_ok=True)
    _, out, _ = openroad(d / f"{corner}.tcl", script if script is not None else sta_script(fl, corner, vcd, sdc, d))
    res = {"corner": corner, "liberty": CORNERS[corner], "errors": []}
    lib_part = out.split("rukeep-sta liberty-read-done")[0]
    warns = [l for l in lib_part.splitlines() if re.search(r"warning|error", l, re.I)]
    if warns:
        res["errors"].append(f"sta {corner}: reading {CORNERS[corner]}: {warns[0]}")
    if "rukeep-sta liberty-read-done" not in out:
        res["errors"].append(f"sta {corner}: the Liberty was not read; see {d / (corner + '.log')}")
    for k in ("wns-setup", "wns-hold", "tns-setup", "max-slew", "max-capacitance"):
        m = re.search(rf"rukeep-sta {k} (\S+)", out)
        if m is None:
            res["errors"].append(f"sta {corner}: no {k}; see {d / (corner + '.log')}")
        else:
            res[k.replace("-", "_")] = float(m.group(1))
    fo = re.search(r"rukeep-sta fanout-begin\n(.*?)rukeep-sta fanout-end", out, re.S)
    if fo is None:
        res["errors"].append(f"sta {corner}: no max fanout report; see {d / (corner + '.log')}")
    else:
        res["max_fanout"] = fo.group(1).count("(VIOLATED)")
    for k in ("max_slew", "max_capacitance"):
        if k in res:
            res[k] = int(res[k])
    # the worst pin of each rule: {rule: [limit, value]} (slew ns, capacitance pF, fanout)
    wr = re.search(r"rukeep-sta worst-begin\n(.*?)rukeep-sta worst-end", out, re.S)
    res["worst"] = {}
    for k in DESIGN_RULES:
        m = wr and re.search(rf"^{k.replace('_', ' ')}\n\nPin .*\n-+\n\S+\s+(\S+)\s+(\S+)", wr.group(1), re.M)
        if m:
            res["worst"][k] = [float(m.group(1)), float(m.group(2))]
        else:
            res["errors"].append(f"sta {corner}: no worst {k.replace('_', ' ')}; see {d / (corner + '.log')}")
    errs = [l for l in out.splitlines() if re.match(r"\s*Error", l)]
    if errs:
        res["errors"].append(f"sta {corner}: {errs[0]}")
    m = re.search(r"^\s*vcd\s+(\d+)", out, re.M)
    if vcd is not None:
        res["vcd_annotated_pins"] = int(m.group(1)) if m else None
    parts = out.split("rukeep-sta power-with-vcd")
    res["power_default"] = _power_total(parts[0])
    if len(parts) > 1:
        res["power_vcd"] = _power_total(parts[1])
    return res


SLACK_MIN = 0.0      # ns: the worst setup and the worst hold slack of every corner at least this


def slack_faults(res: dict) -> list:
    """One corner's STA record (run_sta) against SLACK_MIN: a slack below it, or infinite (no
    constrained path); a slack not read is an error of the run."""
    out = []
    for k, side in (("wns_setup", "setup"), ("wns_hold", "hold")):
        if k not in res:
            continue
        if math.isinf(res[k]):
            out.append(f"sta {res['corner']}: no constrained path ({side} slack is infinite)")
        elif res[k] < SLACK_MIN:
            out.append(f"sta {res['corner']}: {side} slack {res[k]:.4f} ns, under {SLACK_MIN:g} ns")
    return out


def sta_faults(sta: dict) -> list:
    """The block's STA over its corners ({corner: run_sta record}): every corner of CORNERS ran,
    without an error (a slack not read is one), with both slacks at least SLACK_MIN."""
    out = []
    for c in CORNERS:
        r = sta.get(c)
        if r is None:
            out.append(f"sta {c}: did not run")
            continue
        out += r.get("errors", []) + slack_faults(r)
    return out


def tb_defines(design: Design, spec: Path = SETUP.SPEC) -> list:
    """The testbench's timing from the spec's SDC of the design: the clock period, the input delay
    and the output delay (ns), as iverilog -D options (block/tb reads them)."""
    s = SETUP.load_spec(design.top, spec).sdc
    T = float(s["clock_period_ns"])
    return [f"-DRK_PERIOD={T:g}", f"-DRK_IN_DELAY={T * float(s['input_delay_fraction']):g}",
            f"-DRK_OUT_DELAY={T * float(s['output_delay_fraction']):g}"]


def gate_sim(fl: Flow, netlist: Path | None = None, label: str = "sim", corner: str = "typ",
             sdf: Path | None = None) -> dict:
    """The routed netlist with the views' Verilog models through block/tb, driven and read as the
    spec's SDC states (tb_defines), with the corner's SDF annotated (write_block_sdf, or `sdf`;
    rukeep.sdf.for_icarus makes the copies Icarus reads); any SDF error of Icarus fails it, and so
    does an SDF that does not carry the corner's delays (sdf_check, on the SDF annotated).
    VCD of the activity for power."""
    d = fl.work / label / corner
    d.mkdir(parents=True, exist_ok=True)
    netlist = netlist or fl.results / "6_final.v"
    vcd = d / "tb.vcd"
    binf = d / "tb.vvp"
    t0 = time.time()
    if not fl.design.tb.exists():
        return {"pass": False, "errors": [f"{label} {corner}: {fl.top} has no testbench {fl.design.tb}"]}
    try:
        sdf = sdf or write_block_sdf(fl, corner, label=f"{label}_sdf")
        chk = sdf_check(fl, corner, sdf, label=f"{label}_sdf_check")
        dirs = {n: dict(SDF.cell_pins([n]).get(n, [])) for n in cell_names()}
        net_text, sdf_texts, annot = SDF.for_icarus(Path(netlist).read_text(), {corner: Path(sdf).read_text()}, dirs)
    except (BlockError, SDF.SdfError) as e:
        return {"pass": False, "errors": [f"{label} {corner}: {e}"]}
    (d / "netlist.v").write_text(net_text)
    (d / "annotate.sdf").write_text(sdf_texts[corner])
    cmd = ["iverilog", *SDF.ICARUS, *tb_defines(fl.design), f'-DRK_SDF="{d / "annotate.sdf"}"', "-o", str(binf),
           "-I", str(fl.design.src), str(fl.design.tb), str(d / "netlist.v"), str(fl.views / "rukeep.v")]
    p = jobs.run(cmd, capture_output=True, text=True, timeout=TIMEOUT)
    if p.returncode != 0:
        return {"pass": False, "errors": [f"{label} {corner}: iverilog failed: "
                                          f"{SDF.compile_log(p.stdout + p.stderr)[-800:]}"]
                + [f"{label} {corner}: {e}" for e in chk["errors"]]}
    p = jobs.run(["vvp", "-n", str(binf), f"+vcd={vcd}"], capture_output=True, text=True, timeout=TIMEOUT)
    out = p.stdout + p.stderr
    (d / "tb.log").write_text(out)
    m = re.search(r"TB PASS (\d+) checks", out)
    probs = SDF.icarus_problems(out)
    res = {"pass": bool(m) and not probs and not chk["errors"], "checks": int(m.group(1)) if m else None,
           "vcd": str(vcd), "sdf": str(sdf), "annotation": annot, "seconds": round(time.time() - t0, 1),
           "sdf_check": {k: chk[k] for k in ("values", "instances", "worst", "faults")},
           "errors": [f"{label} {corner}: {e}" for e in chk["errors"]]}
    if probs:
        res["errors"].append(f"{label} {corner}: Icarus could not annotate {sdf}: {probs[0]} "
                             f"({len(probs)} such lines; see {d / 'tb.log'})")
    if not m:
        fails = [l for l in out.splitlines() if "FAIL" in l][:5]
        res["errors"].append(f"{label} {corner}: the testbench did not pass: {'; '.join(fails) or out[-400:]}")
    return res


def gate_sims(fl: Flow, netlist: Path | None = None, label: str = "sim", sdfs: dict | None = None) -> dict:
    """gate_sim at every sign-off corner, each with its own SDF (or sdfs[corner]): {'pass',
    'checks', 'vcd' (typ's), 'corners': {corner: gate_sim}, 'errors'}."""
    per = {c: gate_sim(fl, netlist, label, c, (sdfs or {}).get(c)) for c in CORNERS}
    checks = {r.get("checks") for r in per.values()}
    return {"pass": all(r["pass"] for r in per.values()),
            "checks": checks.pop() if len(checks) == 1 else None,
            "vcd": per["typ"]["vcd"] if per.get("typ", {}).get("pass") else None,
            "corners": per, "errors": [e for r in per.values() for e in r["errors"]]}


TEXT_LAYER = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


def def_net_labels(def_path: Path) -> list:
    """(net, layer, x dbu, y dbu): the first routed point of every routed signal net of a DEF."""
    text = Path(def_path).read_text()
    nets = text.split("\nNETS ", 1)[1].split("END NETS", 1)[0]
    out = []
    for m in re.finditer(r"^\s*-\s+(\S+)(.*?);\s*$", nets, re.M | re.S):
        r = re.search(r"ROUTED (Metal\d) \( (-?\d+) (-?\d+) \)", m.group(2))
        if r and r.group(1) in TEXT_LAYER:
            out.append((m.group(1).replace("\\", ""), r.group(1), int(r.group(2)), int(r.group(3))))
    return out


def lvs_layout(fl: Flow, out: Path) -> set:
    """The merged GDS as the LVS sees it; returns the names of the internal net labels.

    rukeep cells are tapless: a cell's NWell and substrate reach VDD / VSS only through
    the block's taps, so no cell is a circuit of its own.  The cell instances are
    flattened into the top cell (same geometry); the schematic keeps its subcircuits,
    which KLayout's align step flattens to match.  The cells' own pin labels are
    dropped (flattened, they would name block nets after cell pins).  Every routed net
    gets a label with its DEF name at its first routed point (the names ORFS leaves out
    of the GDS): they anchor KLayout's matching in symmetric arrays (the register file),
    where unnamed nets are otherwise left ambiguous.  A label on a wrongly connected
    wire does not hide anything: the named net must still connect exactly the
    schematic net's devices, and two names on one net show as a short."""
    ly = kdb.Layout()
    ly.read(str(fl.results / "6_final.gds"))
    top = ly.cell(fl.top)
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in ly.layer_indexes():
                sh = c.shapes(li)
                for t in list(sh.each(kdb.Shapes.STexts)):
                    sh.erase(t)
    top.flatten(True)
    ports = {s.text_string for li in ly.layer_indexes() for s in top.shapes(li).each(kdb.Shapes.STexts)}
    labels = set()
    for net, layer, x, y in def_net_labels(fl.results / "6_final.def"):
        if net in ports:
            continue
        top.shapes(ly.layer(*TEXT_LAYER[layer])).insert(kdb.Text(net, kdb.Trans(x, y)))
        labels.add(net)
    ly.write(str(out))
    return labels


def lvs_verdict(lvsdb: Path, labels: set, top: str) -> LVS.LvsResult:
    """rukeep.lvs.read_lvsdb, except that a layout-only top-level pin made by one of our
    internal net labels is not a port mismatch (labels at the top make pins in KLayout);
    a schematic port missing in the layout still is.  On a mismatch the detail names
    the unmatched schematic nets and devices (not the label pins)."""
    r = LVS.read_lvsdb(lvsdb, top)
    if r.match:
        return r
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    low = {n.lower() for n in labels}
    pairs = list(xref.each_circuit_pair())
    bad = {"net": [], "device": [], "pin": []}
    for cp in pairs:
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                         ("device", xref.each_device_pair(cp))):
            for pp in it:
                a, b = pp.first(), pp.second()
                if a is not None and b is not None and pp.status() in good:
                    continue
                if kind == "pin" and b is None and a is not None and a.expanded_name().lower() in low:
                    continue
                side = b if b is not None else a
                bad[kind].append(("schematic " if b is not None else "layout ") + side.expanded_name())
    if pairs and all(cp.status() in good for cp in pairs) and not any(bad.values()):
        return LVS.LvsResult(top, True, "")
    detail = "; ".join(f"{len(v)} {k}s unmatched (first: {', '.join(sorted(v)[:4])})" for k, v in bad.items() if v)
    return LVS.LvsResult(top, False, detail or r.detail)


def run_lvs(fl: Flow) -> dict:
    t0 = time.time()
    cdl = fl.cdl()
    d = fl.work / "lvs"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    net = d / f"{fl.top}.cdl"
    net.write_text(cdl.read_text() + "\n" + (fl.views / "rukeep.cdl").read_text())
    gds = d / f"{fl.top}.gds"
    labels = lvs_layout(fl, gds)
    cmd = [LVS.PYTHON, str(LVS.RUN_LVS), f"--layout={gds}", f"--netlist={net}", f"--topcell={fl.top}",
           f"--run_dir={d}", "--run_mode=deep"]
    p = jobs.run(cmd, capture_output=True, text=True, timeout=TIMEOUT)
    (d / "run_lvs.out").write_text(p.stdout + p.stderr)
    dbs = sorted(d.glob("*.lvsdb"))
    if not dbs:
        return {"match": False, "errors": [f"lvs: run_lvs.py wrote no .lvsdb (exit {p.returncode}); see {d}"]}
    r = lvs_verdict(dbs[0], labels, fl.top)
    res = {"match": r.match, "detail": r.detail, "labels": len(labels), "seconds": round(time.time() - t0, 1),
           "errors": [] if r.match else [r.summary()]}
    return res


def run_drc(fl: Flow) -> dict:
    t0 = time.time()
    try:
        # flat, one thread: on this block 70 s, against 128 s deep with --mp=3 (113 s flat with --mp=3)
        r = DRC.run(fl.results / "6_final.gds", fl.top, fl.work / "drc", flat=True)
    except DRC.DrcError as e:
        return {"errors": [str(e)], "count": None}
    return {"count": r.errors, "rules": r.counts, "summary": r.summary(),
            "seconds": round(time.time() - t0, 1), "errors": [r.summary()] if r.errors else []}


def cell_usage(fl: Flow) -> dict:
    counts = def_components(fl.results / "6_final.def")
    wanted = cell_names()
    missing = [c for c in wanted if counts.get(c, 0) == 0]
    foreign = sorted(m for m in counts if m not in wanted)
    errs = []
    if missing:
        errs.append(f"cells not in the routed block: {', '.join(missing)}")
    if foreign:
        errs.append(f"masters that are not rukeep cells: {', '.join(foreign)}")
    return {"counts": dict(sorted(counts.items())), "instances": sum(counts.values()), "missing": missing,
            "errors": errs}


def geometry(fl: Flow, counts: dict) -> dict:
    w, h, core = def_area(fl.results / "6_final.def")
    sizes = lef_macros((fl.views / "rukeep.lef").read_text())
    fills = set(PF.fill_cells([c for c in counts if c in sizes and c in cell_names()]))
    cell_area = sum(n * sizes[m][0] * sizes[m][1] for m, n in counts.items() if m in sizes and m not in fills)
    return {"die_um": [round(w, 3), round(h, 3)], "die_um2": round(w * h, 1), "core_um2": round(core, 1),
            "cell_um2": round(cell_area, 1), "utilisation": round(cell_area / core, 4) if core else None,
            "synth_um2": getattr(fl, "synth_um2", None), "core_area": fl.vars.get("CORE_AREA")}


def cell_taps(gds: Path) -> dict:
    """{cell: [x (um) of the centre of each substrate tie]} for the cells other than
    rk_tap that hold ties (Activ in pSD outside NWell)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    out = {}
    for c in ly.each_cell():
        if c.name == "rk_tap" or not c.name.startswith("rk_"):
            continue

        def reg(name):
            li = ly.find_layer(*R.LAYERS[name])
            return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li))
        ties = (reg("Activ") & reg("pSD")) - reg("NWell")
        xs = sorted(p.bbox().center().x / 1000 for p in ties.merged().each())
        if xs:
            out[c.name] = xs
    return out


def def_taps(text: str, inner: dict, sizes: dict) -> tuple:
    """(DEF units per um, rows [(x0, y, x1)], tie boxes [(left, right, bottom, top)]) of a placed
    DEF, in DEF units: each rk_tap's cell box, and a box as wide as rk_tap centred on each
    substrate tie of a cell that holds its own (inner: rukeep.block.cell_taps), mirrored with
    the cell where its orientation flips x.  sizes: {macro: (w, h) um} (lef_macros)."""
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = []
    for m in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY \d+ STEP (\d+)", text, re.M):
        x, y, n, st = (int(v) for v in m.groups())
        rows.append((x, y, x + n * st))
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    tw, th = (round(v * units) for v in sizes["rk_tap"])
    taps = []
    for m, x, y, o in re.findall(r"-\s+\S+\s+(\S+)\s+.*?\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)", sec):
        x, y = int(x), int(y)
        if m == "rk_tap":
            taps.append((x, x + tw, y, y + th))
        for dx in inner.get(m, []):
            if o in ("N", "FS"):
                c = x + round(dx * units)
            elif o in ("FN", "S"):
                c = x + round((sizes[m][0] - dx) * units)
            else:
                raise ValueError(f"tap reach: {m} placed {o} at ({x}, {y}): a row cell turned on its side")
            taps.append((c - tw // 2, c - tw // 2 + tw, y, y + th))
    return units, rows, taps


def _box_distance(t: tuple, x: float, yc: float) -> float:
    left, right, bottom, top = t
    return math.hypot(max(left - x, 0, x - right), max(bottom - yc, 0, yc - top))


def _crossings(s: tuple, t: tuple, yc: float) -> list:
    """Every x where the distances from (x, yc) to boxes s and t are equal, each box taken on each
    of its three pieces (left of it: l - x; over it: 0; right of it: x - r): squared, two linear
    pieces meet where a line does, a flat one and a linear one where a square root does."""
    def pieces(b):
        dy = max(b[2] - yc, 0, yc - b[3])
        return [(-1, b[0], dy), (1, -b[1], dy), (0, 0, dy)]   # distance along x = sl * x + c
    out = []
    for si, ci, di in pieces(s):
        for sj, cj, dj in pieces(t):
            if si and sj:                       # (si x + ci)^2 + di^2 = (sj x + cj)^2 + dj^2
                k = 2 * (si * ci - sj * cj)
                if k:
                    out.append((cj * cj - ci * ci + dj * dj - di * di) / k)
            elif si or sj:                      # (s x + c)^2 = d_flat^2 - d^2
                sl, c, d, flat = (si, ci, di, dj) if si else (sj, cj, dj, di)
                if flat >= d:
                    r = math.sqrt(flat * flat - d * d)
                    out += [(r - c) / sl, (-r - c) / sl]
    return out


def row_reach(x0: int, x1: int, yc: int, ties: list, step: int) -> tuple:
    """(distance, x) of the point of the centre line y = yc, x0 <= x <= x1 farthest from its
    nearest tie box, exactly.  The distance to the nearest box, f, is the least of one convex
    function per box, so on each stretch where one box is nearest its largest value is at an end
    of the stretch: x0, x1, or where two boxes are equally near.  The line is cut into pieces of
    `step`; a box can be nearest somewhere in a piece [a, b] only if at a it is within 2 (b - a)
    of f(a) (f and every distance move by at most |dx|), so the crossings looked at are those of
    the few boxes near each piece."""
    if not ties:
        return math.inf, x0
    xs = list(range(x0, x1, step)) + [x1]
    best = (-1.0, x0)
    for a, b in zip(xs, xs[1:] or xs):
        da = [_box_distance(t, a, yc) for t in ties]
        fa = min(da)
        near = [t for t, d in zip(ties, da) if d <= fa + 2 * (b - a)]
        cand = {a, b}
        for i, s in enumerate(near):
            for t in near[i + 1:]:
                cand.update(x for x in _crossings(s, t, yc) if a <= x <= b)
        for x in cand:
            best = max(best, (min(_box_distance(t, x, yc) for t in near), x))
    return best


def tap_reach(text: str, inner: dict, sizes: dict, reach: float = R.TAP_REACH) -> dict:
    """The largest distance (um) from a point of a row's centre line to the nearest tie box
    (def_taps) of any row (OpenROAD's tapcell staggers the taps of neighbouring rows: -distance d
    puts taps 2 d apart in a row, rows offset by d), exact (row_reach); an error where it is over
    `reach` (LU.a / LU.b).  A guide: the kit's LU.a / LU.b in the DRC decide."""
    units, rows, ties = def_taps(text, inner, sizes)
    if not ties:
        return {"worst_um": None, "errors": ["no rk_tap in the block"]}
    h, step = round(R.ROW_H * units), round(R.SITE_W * units)
    limit = reach * units
    worst, at = -1.0, None
    for x0, y, x1 in rows:
        yc = y + h // 2
        # a box farther than twice the reach from the row is never its nearest where it is in reach
        near = [t for t in ties if max(t[2] - yc, 0, yc - t[3]) <= 2 * limit]
        d, x = row_reach(x0, x1, yc, near, step)
        if d > worst:
            worst, at = d, (x / units, yc / units)
    res = {"worst_um": round(worst / units, 3), "at": [round(v, 3) for v in at], "rows": len(rows),
           "taps": len(ties), "limit_um": reach, "errors": []}
    if worst > limit:
        res["errors"].append(f"tap reach: the point ({at[0]:.3f}, {at[1]:.3f}) um of a row's centre line is "
                             f"{worst / units:.3f} um from its nearest tie, over the {reach:g} um of LU.a / LU.b")
    return res


def tap_spacing(fl: Flow) -> dict:
    """tap_reach of the routed block."""
    return tap_reach((fl.results / "6_final.def").read_text(), cell_taps(fl.gds),
                     lef_macros((fl.views / "rukeep.lef").read_text()))


# --------------------------------------------------------------------------- all of it
def run_all(work: Path | None = None, views: Path = PF.VIEWS, checks=None, cores: int | None = None,
            extra: dict | None = None, gds: Path = PF.CELLS_GDS, design: Design = AON) -> dict:
    """The flow of `design` in `work` (default design.work) and its `checks` (default design.checks)."""
    checks = design.checks if checks is None else tuple(checks)
    fl = Flow(work, views, gds, cores=cores, extra=extra, design=design)
    t0 = time.time()
    res = {"design": design.top, "work": str(fl.work), "views": str(fl.views), "cores": fl.cores, "errors": []}
    try:
        fl.run_flow()
    except BlockError as e:
        res["errors"].append(str(e))
        res["times_s"] = fl.times
        return res
    res["cells_in_views"] = fl.cells
    res["floorplan"] = {"DIE_AREA": fl.vars.get("DIE_AREA"), "CORE_AREA": fl.vars.get("CORE_AREA")}

    def do(name, fn, *a):
        t = time.time()
        try:
            r = fn(*a)
        except (BlockError, subprocess.TimeoutExpired, OSError) as e:
            r = {"errors": [f"{name}: {e}"]}
        fl.times.setdefault(name, round(time.time() - t, 1))
        res[name] = r
        res["errors"] += r.get("errors", [])
        return r

    if "route" in checks:
        def _route():
            n = route_violations(fl)
            return {"violations": n, "errors": [f"detailed routing left {n} violations"] if n else []}
        do("route_check", _route)
    usage = do("cells", cell_usage, fl) if "cells" in checks else None
    if usage and "counts" in usage:
        res["geometry"] = geometry(fl, usage["counts"])
        res["taps"] = tap_spacing(fl)
        res["errors"] += res["taps"]["errors"]
    vcd = None
    if "sim" in checks:
        s = do("sim", gate_sims, fl)
        vcd = Path(s["vcd"]) if s.get("vcd") else None
    if "sta" in checks:
        t = time.time()
        res["sta"] = {}
        d = fl.work / "sta"
        scripts = {c: sta_script(fl, c, vcd if c == "typ" else None, out=d) for c in CORNERS}
        # the set-up these scripts carry against the spec: any difference fails the check
        try:
            diffs = setup_differences(fl.design, scripts=scripts)
        except SETUP.SetupError as e:
            diffs = [str(e)]
        res["sta_setup"] = {"differences": diffs, "errors": [f"sta set-up: {x}" for x in diffs]}
        res["errors"] += res["sta_setup"]["errors"]
        for c in CORNERS:
            try:
                r = run_sta(fl, c, script=scripts[c])
            except (subprocess.TimeoutExpired, OSError) as e:
                r = {"errors": [f"sta {c}: {e}"]}
            res["sta"][c] = r
        res["errors"] += sta_faults(res["sta"])
        fl.times["sta"] = round(time.time() - t, 1)
    if "lvs" in checks:
        do("lvs", run_lvs, fl)
    if "drc" in checks:
        do("drc", run_drc, fl)
    res["times_s"] = fl.times
    res["seconds"] = round(time.time() - t0, 1)
    return res


def design_rule_text(res: dict) -> str | None:
    """None when no corner's STA counts a pin over the SDC's max transition, capacitance or
    fanout; else the counts, as the report and the UNMET.md row give them."""
    sta = res.get("sta", {})
    parts = []
    for k in DESIGN_RULES:
        got = {c: sta[c].get(k) for c in CORNERS if c in sta}     # in the corner table's order
        if any(v for v in got.values()):
            parts.append(k.replace("_", " ") + ": " + ", ".join(f"{c} {v}" for c, v in got.items()))
    return "; ".join(p + " pins over the limit" for p in parts) or None


def _setup_text(top: str = "rk_aon") -> str:
    """The spec's STA set-up of a block, in a line (from the spec copy: the report states it,
    rukeep.sta_setup checks it)."""
    sp = SETUP.load_spec(top)
    c, lim, d = sp.sdc, sp.limits, sp.derates
    return (f"clock {c['clock_port']} {c['clock_period_ns']:g} ns, uncertainty {c['clock_uncertainty_setup_ns']:g} ns "
            f"setup / {c['clock_uncertainty_hold_ns']:g} ns hold, input / output delays "
            f"{c['input_delay_fraction']:g} / {c['output_delay_fraction']:g} of the period, loads "
            f"{c['output_load_pf']:g} pF, inputs driven by {c['driving_cell']}/{c['driving_pin']}, max transition "
            f"{lim['max_transition_ns']:g} ns, max fanout {lim['max_fanout']}, derates cell {d['cell_early']:g} early / "
            f"{d['cell_late']:g} late, net {d['net_early']:g} early / {d['net_late']:g} late.")


def _fmt_w(v) -> str:
    if v is None:
        return "-"
    for unit, k in (("mW", 1e-3), ("uW", 1e-6), ("nW", 1e-9), ("pW", 1e-12)):
        if abs(v) >= k:
            return f"{v / k:.3g} {unit}"
    return f"{v:.3g} W"


def report_text(res: dict) -> str:
    ok = lambda b: "pass" if b else "FAIL"
    L = ["# The rk_aon block: every rukeep cell placed, routed and signed off", "",
         "Written by `python -m rukeep.block` (run by `make test` through tests/test_block.py) from",
         "build/block/results.json; every figure is measured by that run.", "",
         "rk_aon (block/src) is an always-on wake-up controller: a 16-bit timer with a compare register",
         "reloaded through an 8-bit dynamic adder (rk_add2 carry-near and carry-far stages), an 8 x 8",
         "latch register file with a precharged read port, a 16 x 8 ROM, a 4 x 8 CAM matching",
         "asynchronous wake-up event codes (held by bus keepers, caught by a latch), interrupt and wake",
         "outputs.  Yosys maps it onto the typ Liberty; OpenROAD-flow-scripts places and routes it on",
         "the rukeep platform (rukeep/platform.py, block/platform); the kit's DRC and LVS check the",
         "merged GDS.", ""]
    if res.get("errors"):
        L += ["**The last run FAILED:**", ""] + [f"- {e.splitlines()[0]}" for e in res["errors"]] + [""]
    L += ["## Checks", "", "| check | result |", "|---|---|"]
    rc = res.get("route_check", {})
    L.append(f"| detailed routing | {rc.get('violations', '-')} violations |")
    d = res.get("drc", {})
    L.append(f"| kit DRC (run_drc.py --no_density --run_mode=flat, full deck) on the merged GDS | {d.get('count', '-')} errors |")
    v = res.get("lvs", {})
    L.append(f"| kit LVS (--run_mode=deep) against write_cdl + views/rukeep.cdl | "
             f"{'match' if v.get('match') else 'MISMATCH ' + str(v.get('detail', ''))} |")
    s = res.get("sim", {})
    for c, r in s.get("corners", {}).items():
        a = r.get("annotation") or {}
        left = (f"; {a['interconnect_left_out']} of {a['interconnect']} wire delays left out (nets with an inout pin, "
                f"at most {a['left_out_max_ns']:.3f} ns)") if a.get("interconnect_left_out") else ""
        chk = r.get("sdf_check") or {}
        held = (f"; its header and all {chk['values']} IOPATH values of {chk['instances']} instances checked against "
                f"the {c} Liberty, within {100 * SC.TOL:g} % or {SC.TOL_NS * 1e3:g} ps: "
                f"{len(chk.get('faults') or [])} faults, the largest difference "
                f"{100 * (chk.get('worst') or {}).get('of_tolerance', float('nan')):.0f} % of its tolerance") \
            if chk.get("values") else "; the SDF not checked against the Liberty"
        L.append(f"| gate-level simulation of the routed netlist (block/tb), the {c} SDF annotated (delays from the "
                 f"{c} Liberty and parasitics{left}{held}) | {ok(r.get('pass'))}, {r.get('checks', '-')} checks |")
    if not s.get("corners"):
        L.append(f"| gate-level simulation of the routed netlist (block/tb) | {ok(s.get('pass'))}, {s.get('checks', '-')} checks |")
    c = res.get("cells", {})
    L.append(f"| every cell of cells/ in the routed block | "
             f"{ok(c.get('counts') and not c.get('missing'))}{': missing ' + ', '.join(c['missing']) if c.get('missing') else ''} |")
    t = res.get("taps", {})
    L.append(f"| largest distance from a row centre line to a tie, at most {R.TAP_REACH:g} um (a guide; LU.a/LU.b "
             f"in the DRC decide) | {ok(t.get('worst_um') is not None and not t.get('errors'))}: "
             f"{t.get('worst_um', '-')} um ({t.get('taps', '-')} ties) |")
    L += ["", "## Area", ""]
    g = res.get("geometry", {})
    if g:
        L += [f"- die {g['die_um'][0]} x {g['die_um'][1]} um = {g['die_um2']} um^2; core {g['core_um2']} um^2 "
              f"(CORE_AREA {g.get('core_area')})",
              f"- cells (without fill) {g['cell_um2']} um^2: utilisation {100 * g['utilisation']:.1f} % of the core "
              f"(synthesis: {g.get('synth_um2')} um^2; the power ring asks for a core of about {CORE_MIN:g} um)", ""]
    L += ["## Timing", "",
          "OpenSTA in OpenROAD on the routed block (6_final.odb) at each sign-off corner: that corner's Liberty,",
          "parasitics extracted with the kit's OpenRCX rules of the RC corner the spec pairs with it, and",
          "block/constraint.sdc, which carries the spec's set-up:", "", _setup_text(), "",
          "`python -m rukeep.sta_setup` checks the SDC and every corner's script against the spec.  Design",
          "rules: pins over the SDC's max transition / max capacitance / max fanout.", "",
          "| corner | Liberty | RC | worst setup slack (ns) | worst hold slack (ns) | setup TNS (ns) | "
          "design rules (pins over: transition / capacitance / fanout) | leakage |",
          "|---|---|---|---|---|---|---|---|"]
    for corner in [c for c in CORNERS if c in res.get("sta", {})]:
        r = res["sta"][corner]
        rules = " / ".join(str(r.get(k, "-")) for k in DESIGN_RULES)
        L.append(f"| {corner} | {r.get('liberty')} | {corners.SIGNOFF[corner].rc} | {r.get('wns_setup', '-')} | "
                 f"{r.get('wns_hold', '-')} | {r.get('tns_setup', '-')} | {rules} | "
                 f"{_fmt_w(r.get('power_default', {}).get('leakage_W'))} |")
    typ = res.get("sta", {}).get("typ", {})
    pv, pd = typ.get("power_vcd", {}), typ.get("power_default", {})
    if design_rule_text(res):
        L += ["", f"Design rules not met: {design_rule_text(res)} (a row of UNMET.md)."]
    L += ["", "The dynamic cells (precharged lines, the adder) have no timing arcs through their",
          "precharged nodes in the Liberty; their evaluation is checked by the gate-level simulation",
          "and by the cells' own benches, not by STA.", "",
          "## Power at typ (3.3 V, 25 C)", "",
          "| activity | internal | switching | leakage | total |", "|---|---|---|---|---|"]
    if pv:
        L.append(f"| testbench (VCD of the routed-netlist simulation) | {_fmt_w(pv['internal_W'])} | "
                 f"{_fmt_w(pv['switching_W'])} | {_fmt_w(pv['leakage_W'])} | {_fmt_w(pv['total_W'])} |")
    if pd:
        L.append(f"| OpenSTA default activity | {_fmt_w(pd['internal_W'])} | {_fmt_w(pd['switching_W'])} | "
                 f"{_fmt_w(pd['leakage_W'])} | {_fmt_w(pd['total_W'])} |")
    L += ["", "## Cells used (instances in the routed block, by master)", "", "| cell | instances |", "|---|---|"]
    counts = c.get("counts", {})
    for n in sorted(set(cell_names()) | set(counts)):
        L.append(f"| {n} | {counts.get(n, 0)} |")
    L.append(f"| all | {c.get('instances', '-')} |")
    L += ["", "## How the block is built and checked", "",
          "- **Platform** (rukeep/platform.py): the tech LEF, KLayout tech, RC and routing set-up of the installed",
          "  ihp-sg13g2 platform copied to build/block/platform; our config.mk, pdn.tcl (Metal1 followpins as wide",
          "  as the cell rails), tapcell.tcl, make_tracks.tcl (Metal1-5 tracks on the cells' pin grid, 0.48 x 0.42,",
          "  half a pitch in) and the latch / clock-gate maps laid over it; LEF, Liberty, CDL from views/, GDS from",
          "  build/rukeep_cells.gds.  Die and core corners sit on the site and track grids.",
          "- **Taps**: OpenROAD's `tapcell -distance d` puts a tap every 2 d along a row and staggers neighbouring",
          "  rows by d; rows sharing a rail share a well, so each diffusion has a tap within about d / 2.  The taps",
          "  stop short of the row ends, so rk_tap is also the end cap of every row.  d = rukeep.row.TAP_PITCH.",
          "- **Timing scheme**: every precharged line and the adder work in a two-cycle slot (precharge while the",
          "  `ph` flop is 0, evaluate while it is 1); REQ is a buffered copy of `ph`, so no dynamic node is",
          "  sampled on the edge that starts its precharge.  Register-file and CAM writes pulse WE through",
          "  rk_lgcp_1 clock gates in the high half of the evaluate cycle, while the write-data flops are steady.",
          "- **LVS**: rukeep cells are tapless, so a cell's NWell and substrate reach VDD / VSS only through the",
          "  block's taps and no cell is a circuit on its own.  The merged GDS goes to the kit LVS (deep mode) with",
          "  the cell instances flattened into the top cell (same geometry), the cells' own pin labels left out,",
          "  and a label with its DEF name on the first routed point of every routed net: without names KLayout",
          "  leaves the symmetric register-file array ambiguous.  A label cannot hide a fault: the named net must",
          "  still connect exactly the schematic net's devices, and two names on one net show as a short.  The",
          "  schematic is write_cdl's netlist plus views/rukeep.cdl, unchanged.  The kit's log must say the",
          "  netlists match and the database must pair every schematic port, net and device.",
          "- **Damaged cases** (tests/test_block.py): the small block rk_small (block/small: a few flip-flops and three",
          "  rk_nand3_1, the same flow, routing and LVS checked) routes clean and matches with the good views, and fails",
          "  LVS on views whose LEF has rk_nand3_1's pin A moved by one site; a cell removed from the DEF, a route log",
          "  with violations, a 0.5 ns clock in STA (tests/test_sta_setup.py: the set-up against the spec), a ROM bit flipped in the routed netlist and a Metal2 spacing",
          "  fault in the merged GDS are each caught by their check; an SDF script that reads another corner's",
          "  Liberty or RC rules is refused, and the slow or the fast SDF written from the typ Liberty fails that",
          "  corner's simulation alone (case c-9: `build/cases/c-9.md`)."]
    # no wall-clock times here: the report must regenerate byte for byte (the flow's step times are in
    # build/block/results.json; what CI spends per step is in reports/ci.md)
    return "\n".join(L) + "\n"


def write_report(res: dict, path: Path = REPORT):
    tmp = Path(path).with_name(Path(path).name + ".tmp")
    tmp.write_text(report_text(res))
    tmp.replace(path)


def write_results(res: dict, work: Path):
    p = Path(work) / "results.json"
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True))
    tmp.replace(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--design", choices=sorted(DESIGNS), default=AON.top)
    ap.add_argument("--views", type=Path, default=PF.VIEWS)
    ap.add_argument("--work", type=Path, default=None, help="run folder (default: the design's)")
    ap.add_argument("--gds", type=Path, default=PF.CELLS_GDS)
    ap.add_argument("--damage", help="CELL:PIN -- move that LEF pin by one site before the flow")
    ap.add_argument("--checks", default=None, help="comma-separated (default: the design's)")
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--var", action="append", default=[], help="K=V: an extra ORFS variable (prototyping)")
    args = ap.parse_args(argv)
    design = DESIGNS[args.design]
    work = args.work or design.work
    views = args.views
    if args.damage:
        cell, pin = args.damage.split(":")
        views = damage_lef(args.views, Path(work) / "views_damaged", cell, pin)
    extra = dict(v.split("=", 1) for v in args.var)
    checks = tuple(args.checks.split(",")) if args.checks else None
    res = run_all(work, views, checks, args.cores, extra, args.gds, design=design)
    if args.damage:
        res["damage"] = args.damage
    write_results(res, work)
    if design is AON and not args.no_report and not args.damage:
        write_report(res)
    for e in res["errors"]:
        print(e, file=sys.stderr)
    if design_rule_text(res):
        print(f"block {design.top}: design rules not met (a row of UNMET.md): {design_rule_text(res)}")
    print(f"block {design.top}: {'ok' if not res['errors'] else 'FAILED'}; times {res.get('times_s')}")
    return 1 if res["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
