"""A block's timing set-up against the sign-off spec:  python -m rukeep.sta_setup

    python -m rukeep.sta_setup                       # rk_aon: block/constraint.sdc and the STA script of
                                                     # every corner (rukeep.block.sta_script)
    python -m rukeep.sta_setup --sdc other.sdc       # another SDC in their place
Exit 1 on any difference, each named (where, item, the spec's value, the set-up's).

What the spec (tests/fixtures/spec/signoff.toml) asks of a block's STA:
  [block.<top>.sdc]  its clock (port, period), setup and hold uncertainty, input / output
                     delay as fractions of the period, output load, driving cell and pin;
  [limits]           max transition and max fanout, set in the SDC;
  [derates]          set_timing_derate, cell and net, early and late, at every corner;
  [corners.*]        each sign-off corner's Liberty, and the RC corner whose SPEF the STA
                     of that corner reads (the kit's OpenRCX rules of that RC corner).

How the set-up is read.  The SDC and each corner's STA script are evaluated as Tcl (Python's
tkinter interpreter) with every STA and SDC command recording its arguments instead of acting,
so variables, expr and loops give the values OpenSTA would see; get_ports / all_inputs /
all_outputs resolve against the top module's ports (read from its Verilog).  The state at the
script's first report (report_* or an sta:: slack query) is what the STA's figures come from:
commands after it do not count.  The semantics are OpenSTA's: set_clock_uncertainty without
-setup / -hold sets both; set_timing_derate takes one of -early / -late and, without a type
flag, derates cell and net delays, without -clock / -data both paths, without -rise / -fall
both edges; set_input_delay / set_output_delay without -min / -max set both.

What is compared (differences()).  Values are equal to 1e-9: the spec's numbers are exact.
  clock          one clock on the spec's clock port, with the spec's period
  uncertainty    setup and hold of that clock
  input delay    every synchronous input (not the clock port, not one of the design's
                 asynchronous inputs): min and max, rise and fall, relative to the clock's
                 rising edge, the spec's fraction of the clock's period; no false path from it
  asynchronous   every asynchronous input has a false path from it or an input delay
  output delay   every output: as the input delay; no false path to it; set_load the spec's
                 load (pin load, min and max), no wire load
  driving cell   every input but the clock port: the spec's cell and pin, min and max
  limits         set_max_transition / set_max_fanout on the design with the spec's value, and
                 no other value on anything
  derates        the 16 (early / late, cell / net, clock / data, rise / fall) design-wide
                 derates the spec's; none on single objects; no cell-check derate
  per corner     one read_liberty, the corner's Liberty file; one read_spef, of a SPEF that
                 the same script wrote after extract_parasitics with the kit's rules of the
                 corner's RC corner (rukeep.kit.rcx_rules)
Anything else that changes timing (an exception the spec has no value for, set_input_transition,
a command or option the reader does not know, a constraint on pins, cells or nets) is named as a
difference too: the check never passes what it has not read.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from . import corners, kit

ROOT = Path(__file__).resolve().parent.parent
SPEC = corners.SPEC        # the project's copy of the sign-off spec
EPS = 1e-9
SDC_KEYS = {"clock_port", "clock_period_ns", "clock_uncertainty_setup_ns", "clock_uncertainty_hold_ns",
            "input_delay_fraction", "output_delay_fraction", "output_load_pf", "driving_cell", "driving_pin"}
LIMIT_KEYS = {"max_transition_ns", "max_fanout"}
DERATE_KEYS = {"cell_early", "cell_late", "net_early", "net_late"}
# commands of a script that set nothing the spec speaks of (the design's own reading, reports, power)
NEUTRAL = {"read_db", "read_verilog", "link_design", "define_process_corner", "read_vcd", "set_propagated_clock"}
RF = ("rise", "fall")
MM = ("min", "max")


class SetupError(Exception):
    pass


# --------------------------------------------------------------------------- the spec
@dataclass(frozen=True)
class Spec:
    """What the spec asks of one block's STA."""
    top: str
    sdc: dict
    limits: dict
    derates: dict
    corners: dict          # name -> {"liberty": file name, "rc": rc corner}


def load_spec(top: str, path: Path = SPEC) -> Spec:
    try:
        s = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SetupError(f"spec {path}: cannot read: {e}") from None
    lib = s.get("liberty", {})
    if lib.get("time_unit") != "1ns" or lib.get("capacitive_load_unit") != [1, "pf"]:
        raise SetupError(f"spec {path}: the check reads SDC values in ns and pF; the spec's Liberty units are "
                         f"{lib.get('time_unit')} / {lib.get('capacitive_load_unit')}")
    sdc = s.get("block", {}).get(top, {}).get("sdc")
    if sdc is None:
        raise SetupError(f"spec {path}: no [block.{top}.sdc]")
    for name, got, known in (("block." + top + ".sdc", sdc, SDC_KEYS), ("limits", s.get("limits", {}), LIMIT_KEYS),
                             ("derates", s.get("derates", {}), DERATE_KEYS)):
        if set(got) != known:
            raise SetupError(f"spec {path}: [{name}] has {sorted(set(got) - known) or 'no'} item(s) the check does "
                             f"not know and lacks {sorted(known - set(got)) or 'none'}")
    corners = {n: {"liberty": f"{c['liberty']}.lib", "rc": c["rc"]} for n, c in s.get("corners", {}).items()}
    if not corners:
        raise SetupError(f"spec {path}: no [corners.*]")
    return Spec(top, sdc, s["limits"], s["derates"], corners)


# --------------------------------------------------------------------------- the design's ports
def top_ports(top: str, sources) -> dict:
    """{port bit name: "input" | "output" | "inout"} of module `top` (an ANSI header) in the
    Verilog files `sources`; a bus gives one name per bit, as OpenSTA names them (addr[5])."""
    for f in sources:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(f).read_text(), flags=re.S)
        m = re.search(rf"\bmodule\s+{re.escape(top)}\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
        if not m:
            continue
        out, direction, rng = {}, None, None
        for chunk in m.group(2).split(","):
            d = re.fullmatch(r"\s*(?:(input|output|inout)\s+)?(?:(?:wire|reg|logic)\s+)?(?:signed\s+)?"
                             r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*", chunk)
            if not d:
                raise SetupError(f"{f}: module {top}: cannot read the port declaration {chunk.strip()!r}")
            if d.group(1):
                direction, rng = d.group(1), (int(d.group(2)), int(d.group(3))) if d.group(2) else None
            elif d.group(2):
                rng = (int(d.group(2)), int(d.group(3)))
            if direction is None:
                raise SetupError(f"{f}: module {top}: a non-ANSI header (port {d.group(4)} has no direction)")
            if rng is None:
                out[d.group(4)] = direction
            else:
                lo, hi = sorted(rng)
                out.update({f"{d.group(4)}[{k}]": direction for k in range(lo, hi + 1)})
        return out
    raise SetupError(f"no module {top} in {', '.join(str(f) for f in sources)}")


# --------------------------------------------------------------------------- reading Tcl
TCL_STUBS = r"""
proc rk_here {} { set f [info script]; if {$f eq ""} { return "-" }; return $f }
proc unknown {args} {
  # an unquoted bus subscript (addr[0] in a get_ports argument) stays text, as in OpenSTA's reader
  if {[llength $args] == 1 && ([string is integer [lindex $args 0]] || [lindex $args 0] eq "*"
      || [regexp {^[0-9]+:[0-9]+$} [lindex $args 0]])} { return "\[[lindex $args 0]\]" }
  rk_record [rk_here] {*}$args
  return ""
}
proc puts {args} {}
proc exit {args} {}
proc read_sdc {args} { rk_record [rk_here] read_sdc {*}$args; uplevel #0 [list source [lindex $args end]] }
proc get_ports {args} { return [linsert $args 0 rk:ports] }
proc get_clocks {args} { return [linsert $args 0 rk:clocks] }
proc all_clocks {args} { return [list rk:clocks *] }
proc all_inputs {args} { return [linsert $args 0 rk:inputs] }
proc all_outputs {args} { return [list rk:outputs] }
proc current_design {args} { return [list rk:design] }
foreach c {get_pins get_cells get_nets get_lib_cells get_lib_pins get_libs all_registers} {
  proc $c {args} "return \[linsert \$args 0 rk:other $c\]"
}
"""


def evaluate(script: str) -> tuple:
    """(records, interpreter): the commands a Tcl script runs, in order, as (file, command,
    [args]) (file: the sourced file the command stands in, "-" for the script itself).  A Tcl
    error is a SetupError."""
    try:
        import tkinter
    except ImportError as e:      # pragma: no cover - Python without Tcl
        raise SetupError(f"the STA set-up check needs Python's tkinter (Tcl 8.6): {e}") from None
    tcl = tkinter.Tcl()
    records = []
    tcl.createcommand("rk_record", lambda where, cmd, *args: records.append((where, cmd, list(args))) or "")
    tcl.eval(TCL_STUBS)
    try:
        tcl.eval(script)
    except tkinter.TclError as e:
        info = tcl.eval("set ::errorInfo")
        raise SetupError(f"Tcl error: {e}\n{info}") from None
    return records, tcl


# --------------------------------------------------------------------------- the state a script sets
@dataclass
class State:
    clocks: dict = field(default_factory=dict)        # name -> {"period", "ports"}
    uncertainty: dict = field(default_factory=dict)   # (clock, "setup"|"hold") -> ns
    in_delay: dict = field(default_factory=dict)      # port -> {(rf, mm): [(ns, clock, clock_fall)]}
    out_delay: dict = field(default_factory=dict)
    false_from: set = field(default_factory=set)      # ports
    false_to: set = field(default_factory=set)
    load: dict = field(default_factory=dict)          # port -> {mm: pF}
    wire_load: dict = field(default_factory=dict)
    drive: dict = field(default_factory=dict)         # port -> {(rf, mm): (cell, pin)}
    max_transition: dict = field(default_factory=dict)   # "design" | port | clock -> ns
    max_fanout: dict = field(default_factory=dict)
    derates: dict = field(default_factory=dict)       # (early|late, cell|net|check, clock|data, rf) -> factor
    liberty: list = field(default_factory=list)
    rules: Path | None = None                         # the rules of the last extract_parasitics
    spef_written: dict = field(default_factory=dict)  # SPEF path -> the rules it was extracted with
    spef_read: list = field(default_factory=list)     # (path, rules or None)
    reported: bool = False
    problems: list = field(default_factory=list)      # (item, text): what the reader could not take


class Reader:
    """Applies recorded commands to a State, with OpenSTA's defaults."""

    def __init__(self, ports: dict, tcl, primary: str = "-"):
        self.ports = ports
        self.tcl = tcl
        self.primary = primary    # the file whose problems need no "(in ...)"
        self.where = primary
        self.s = State()

    # ---- argument parsing
    def split(self, value: str) -> list:
        return list(self.tcl.splitlist(value))

    def opts(self, cmd: str, args: list, flags: set, keys: set, where: str, repeat: set = frozenset()):
        """(flags given, {key: value or [values]}, positionals); an unknown option is a problem."""
        f, k, pos = set(), {}, []
        i = 0
        while i < len(args):
            a = args[i]
            if a.startswith("-") and not re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", a):
                if a in flags:
                    f.add(a)
                elif a in keys and i + 1 < len(args):
                    if a in repeat:
                        k.setdefault(a, []).append(args[i + 1])
                    else:
                        k[a] = args[i + 1]
                    i += 1
                else:
                    self.problem(cmd, f"{cmd} {a}: an option the check does not read")
            else:
                pos.append(a)
            i += 1
        return f, k, pos

    def problem(self, item: str, text: str):
        if self.where != self.primary:
            text += " (in the STA script)" if self.where == "-" else f" (in {_rel(self.where)})"
        self.s.problems.append((item, text))

    def number(self, cmd: str, v: str, where: str) -> float | None:
        try:
            return float(v)
        except (TypeError, ValueError):
            self.problem(cmd, f"{cmd}: {v!r} is not a number")
            return None

    def objects(self, cmd: str, value: str, where: str) -> tuple:
        """(kind, names) of an object argument: kind "ports", "clocks", "design", "other"."""
        toks = self.split(value)
        kind, names, i = None, [], 0
        if not toks or not toks[0].startswith("rk:"):
            return "names", toks
        while i < len(toks):
            t = toks[i]
            if t == "rk:ports":
                kind = "ports" if kind in (None, "ports") else "mixed"
                j = i + 1
                pats = []
                while j < len(toks) and not toks[j].startswith("rk:"):
                    pats.append(toks[j])
                    j += 1
                names += self.match_ports(cmd, pats, where)
                i = j
            elif t == "rk:clocks":
                kind = "clocks" if kind in (None, "clocks") else "mixed"
                j = i + 1
                while j < len(toks) and not toks[j].startswith("rk:"):
                    pat = toks[j]
                    if pat.startswith("-"):
                        self.problem(cmd, f"get_clocks {pat}: an option the check does not read")
                    else:
                        got = sorted(c for c in self.s.clocks if fnmatchcase(c, pat))
                        if not got and pat != "*":
                            self.problem(cmd, f"{cmd}: no clock {pat}")
                        names += got
                    j += 1
                i = j
            elif t in ("rk:inputs", "rk:outputs"):
                kind = "ports" if kind in (None, "ports") else "mixed"
                want = "input" if t == "rk:inputs" else "output"
                sel = [p for p, d in self.ports.items() if d in (want, "inout")]
                j = i + 1
                if j < len(toks) and toks[j] == "-no_clocks":
                    clk = {p for c in self.s.clocks.values() for p in c["ports"]}
                    sel = [p for p in sel if p not in clk]
                    j += 1
                names += sel
                i = j
            elif t == "rk:design":
                kind = "design" if kind in (None, "design") else "mixed"
                names.append("design")
                i += 1
            else:           # rk:other: pins, cells, nets ...
                kind = "other"
                j = i + 1
                while j < len(toks) and not toks[j].startswith("rk:"):
                    j += 1
                names.append(" ".join(toks[i + 1:j]))
                i = j
        return kind, names

    def match_ports(self, cmd: str, pats: list, where: str) -> list:
        out = []
        for pat in [q for p in pats for q in self.split(p)]:
            if pat.startswith("-"):
                if pat != "-quiet":
                    self.problem(cmd, f"get_ports {pat}: an option the check does not read")
                continue
            rx = re.compile("".join(".*" if ch == "*" else "." if ch == "?" else re.escape(ch) for ch in pat) + r"$")
            got = [p for p in self.ports if rx.match(p) or re.sub(r"\[\d+\]$", "", p) == pat]
            if not got:
                self.problem(cmd, f"{cmd}: get_ports {pat} finds no port of the design")
            out += got
        return out

    def ports_of(self, cmd: str, value: str, where: str) -> list:
        kind, names = self.objects(cmd, value, where)
        if kind != "ports":
            self.problem(cmd, f"{cmd} on {value!r}: the check reads this constraint on ports only")
            return []
        return names

    # ---- the commands
    def apply(self, where: str, cmd: str, args: list):
        s = self.s
        if s.reported:
            return
        self.where = where
        if cmd.startswith("report_") or cmd.startswith("sta::"):
            s.reported = True
            return
        fn = getattr(self, "c_" + cmd, None)
        if fn is not None:
            fn(cmd, args, where)
        elif cmd not in NEUTRAL:
            self.problem(cmd, f"{cmd}: a command the check does not read (the spec has no value for it)")

    def c_create_clock(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-add"}, {"-name", "-period", "-waveform", "-comment"}, where)
        ports = []
        for p in pos:
            ports += self.ports_of(cmd, p, where)
        name = k.get("-name") or (ports[0] if ports else None)
        period = self.number(cmd, k.get("-period"), where)
        if name is None or period is None:
            self.problem(cmd, "create_clock without a name or a period")
            return
        if "-waveform" in k:
            w = [float(v) for v in self.split(k["-waveform"])]
            if w != [0.0, period / 2]:
                self.problem("clock", f"create_clock {name}: waveform {w}, the spec's clock is [0, {_fmt(period / 2)}]")
        # OpenSTA: a new definition of a clock replaces its period and source, and keeps the
        # uncertainty and the I/O delays that refer to it
        s = self.s
        s.clocks[name] = {"period": period, "ports": set(ports)}

    def c_set_clock_uncertainty(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-setup", "-hold", "-rise", "-fall"},
                              {"-from", "-to", "-rise_from", "-fall_from", "-rise_to", "-fall_to"}, where)
        if k:
            self.problem("uncertainty", f"set_clock_uncertainty {' '.join(k)}: an inter-clock uncertainty "
                         "(the spec has one clock)")
            return
        if f & {"-rise", "-fall"}:
            self.problem("uncertainty", "set_clock_uncertainty -rise / -fall: the spec's uncertainty is "
                         "for both edges")
        if len(pos) != 2:
            self.problem("uncertainty", f"set_clock_uncertainty {' '.join(args)}: want a value and clocks")
            return
        v = self.number(cmd, pos[0], where)
        kind, names = self.objects(cmd, pos[1], where)
        if kind == "ports":       # a clock's source port stands for its clock
            names = [c for c, d in self.s.clocks.items() if d["ports"] & set(names)]
        elif kind not in ("clocks", "names"):
            self.problem("uncertainty", f"set_clock_uncertainty on {pos[1]!r}: not a clock")
            return
        which = [x for x in ("setup", "hold") if f"-{x}" in f] or ["setup", "hold"]
        for c in names:
            for x in which:
                self.s.uncertainty[(c, x)] = v

    def _io_delay(self, cmd, args, where, table):
        f, k, pos = self.opts(cmd, args, {"-rise", "-fall", "-min", "-max", "-add_delay", "-clock_fall",
                                          "-network_latency_included", "-source_latency_included"},
                              {"-clock", "-reference_pin"}, where)
        if len(pos) != 2:
            self.problem(cmd, f"{cmd} {' '.join(args)}: want a value and ports")
            return
        for o in ("-reference_pin", "-network_latency_included", "-source_latency_included"):
            if o in f or o in k:
                self.problem(cmd, f"{cmd} {o}: the spec's delays are relative to the clock's edge only")
        v = self.number(cmd, pos[0], where)
        clock = None
        if "-clock" in k:
            kind, names = self.objects(cmd, k["-clock"], where)
            clock = names[0] if names else None
        rfs = [x for x in RF if f"-{x}" in f] or list(RF)
        mms = [x for x in MM if f"-{x}" in f] or list(MM)
        for port in self.ports_of(cmd, pos[1], where):
            slot = table.setdefault(port, {})
            for rf in rfs:
                for mm in mms:
                    entry = (v, clock, "-clock_fall" in f)
                    old = slot.get((rf, mm), [])
                    if "-add_delay" in f:
                        slot[(rf, mm)] = [e for e in old if e[1:] != entry[1:]] + [entry]
                    else:
                        slot[(rf, mm)] = [entry]

    def c_set_input_delay(self, cmd, args, where):
        self._io_delay(cmd, args, where, self.s.in_delay)

    def c_set_output_delay(self, cmd, args, where):
        self._io_delay(cmd, args, where, self.s.out_delay)

    def c_set_false_path(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-setup", "-hold", "-rise", "-fall"},
                              {"-from", "-to", "-through", "-rise_from", "-fall_from", "-rise_to", "-fall_to",
                               "-rise_through", "-fall_through", "-comment"}, where,
                              repeat={"-through", "-rise_through", "-fall_through"})
        k.pop("-comment", None)
        if set(k) - {"-from", "-to"} or f or pos or not k:
            self.problem("false path", f"set_false_path {' '.join(args)}: the check reads false paths "
                         "-from input ports or -to output ports only")
            return
        if "-from" in k and "-to" in k:
            self.problem("false path", "set_false_path -from ... -to ...: the check reads false paths "
                         "-from input ports or -to output ports only")
            return
        if "-from" in k:
            self.s.false_from |= set(self.ports_of(cmd, k["-from"], where))
        else:
            self.s.false_to |= set(self.ports_of(cmd, k["-to"], where))

    def c_set_load(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-pin_load", "-wire_load", "-subtract_pin_load", "-min", "-max",
                                          "-rise", "-fall"}, set(), where)
        if len(pos) != 2:
            self.problem("load", f"set_load {' '.join(args)}: want a value and ports")
            return
        for o in ("-subtract_pin_load", "-rise", "-fall"):
            if o in f:
                self.problem("load", f"set_load {o}: the spec's load is one pin load")
        v = self.number(cmd, pos[0], where)
        table = self.s.wire_load if "-wire_load" in f else self.s.load
        mms = [x for x in MM if f"-{x}" in f] or list(MM)
        for port in self.ports_of(cmd, pos[1], where):
            for mm in mms:
                table.setdefault(port, {})[mm] = v

    def c_set_driving_cell(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-rise", "-fall", "-min", "-max", "-dont_scale", "-no_design_rule"},
                              {"-lib_cell", "-cell", "-library", "-pin", "-from_pin", "-multiply_by",
                               "-input_transition_rise", "-input_transition_fall"}, where)
        extra = (set(k) & {"-multiply_by", "-input_transition_rise", "-input_transition_fall"}) | \
            (f & {"-dont_scale", "-no_design_rule"})
        if extra:
            self.problem("driving cell", f"set_driving_cell {' '.join(sorted(extra))}: not in the spec")
        if len(pos) != 1:
            self.problem("driving cell", f"set_driving_cell {' '.join(args)}: want ports")
            return
        cell = k.get("-lib_cell", k.get("-cell"))
        if cell and "/" in cell:
            cell = cell.split("/")[-1]
        rfs = [x for x in RF if f"-{x}" in f] or list(RF)
        mms = [x for x in MM if f"-{x}" in f] or list(MM)
        for port in self.ports_of(cmd, pos[0], where):
            for rf in rfs:
                for mm in mms:
                    self.s.drive.setdefault(port, {})[(rf, mm)] = (cell, k.get("-pin"))

    def c_set_input_transition(self, cmd, args, where):
        self.problem("driving cell", "set_input_transition: the spec drives the inputs with a cell")

    def _limit(self, cmd, args, where, table, flags=frozenset()):
        f, k, pos = self.opts(cmd, args, set(flags), set(), where)
        if len(pos) != 2:
            self.problem(cmd, f"{cmd} {' '.join(args)}: want a value and objects")
            return
        v = self.number(cmd, pos[0], where)
        kind, names = self.objects(cmd, pos[1], where)
        if kind in ("other", "mixed", "names"):
            self.problem(cmd, f"{cmd} on {pos[1]!r}: the check reads it on the design, ports and clocks")
            return
        for n in names:
            table[n if kind == "design" else f"{kind[:-1]} {n}"] = v

    def c_set_max_transition(self, cmd, args, where):
        self._limit(cmd, args, where, self.s.max_transition, {"-clock_path", "-data_path", "-rise", "-fall"})

    def c_set_max_fanout(self, cmd, args, where):
        self._limit(cmd, args, where, self.s.max_fanout)

    def c_set_timing_derate(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                                          "-net_delay", "-cell_delay", "-cell_check"}, set(), where)
        el = [x for x in ("early", "late") if f"-{x}" in f]
        if len(el) != 1:
            self.problem("derates", f"set_timing_derate {' '.join(args)}: one of -early / -late is "
                         "needed (OpenSTA refuses it)")
            return
        if len(pos) == 2:
            self.problem("derates", f"set_timing_derate on {pos[1]!r}: the spec's derates are design-wide")
            return
        if len(pos) != 1:
            self.problem("derates", f"set_timing_derate {' '.join(args)}: want one factor")
            return
        v = self.number(cmd, pos[0], where)
        types = [t for t in ("cell", "net", "check") if f"-{t}_delay" in f or (t == "check" and "-cell_check" in f)]
        types = types or ["cell", "net"]
        paths = [x for x in ("clock", "data") if f"-{x}" in f] or ["clock", "data"]
        rfs = [x for x in RF if f"-{x}" in f] or list(RF)
        for t in types:
            for p in paths:
                for rf in rfs:
                    self.s.derates[(el[0], t, p, rf)] = v

    def c_reset_timing_derate(self, cmd, args, where):
        self.s.derates.clear()

    def c_read_liberty(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-min", "-max", "-infer_latches"}, {"-corner"}, where)
        self.s.liberty += pos

    def c_extract_parasitics(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-lef_res", "-no_merge_via_res", "-skip_over_cell", "-lef_rc"},
                              {"-ext_model_file", "-corner", "-max_res", "-coupling_threshold", "-debug_net_id",
                               "-context_depth", "-cc_model", "-version", "-corner_cnt", "-dbg"}, where)
        rules = k.get("-ext_model_file")
        self.s.rules = Path(rules).resolve() if rules else None
        if rules is None or f & {"-lef_res", "-lef_rc"}:
            self.problem("parasitics", f"extract_parasitics {' '.join(args)}: not from the kit's rules alone")

    def c_write_spef(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, set(), {"-net_id", "-nets", "-corner"}, where)
        for p in pos:
            self.s.spef_written[str(Path(p).resolve())] = self.s.rules

    def c_read_spef(self, cmd, args, where):
        f, k, pos = self.opts(cmd, args, {"-min", "-max", "-increment", "-pin_cap_included", "-keep_capacitive_coupling"},
                              {"-path", "-corner", "-coupling_reduction_factor", "-reduce"}, where)
        for p in pos:
            key = str(Path(p).resolve())
            self.s.spef_read.append((p, self.s.spef_written.get(key)))

    def c_read_sdc(self, cmd, args, where):
        pass       # the stub sources the file: its commands follow


def read_state(script: str, ports: dict, sdc: Path | None = None) -> State:
    """The State a Tcl script (an STA script, or `read_sdc <file>`) sets up by its first report;
    what the reader could not take is named with the file it stands in, unless that is `sdc`."""
    records, tcl = evaluate(script)
    r = Reader(ports, tcl, str(Path(sdc).resolve()) if sdc else "-")
    for where, cmd, args in records:
        r.apply(where, cmd, args)
    return r.s


# --------------------------------------------------------------------------- compared with the spec
def _eq(a, b) -> bool:
    return a is not None and b is not None and abs(a - b) <= EPS * max(1.0, abs(b))


def _fmt(v) -> str:
    return "none" if v is None else f"{v:g}" if isinstance(v, float) else str(v)


def names(ports) -> str:
    """Port names, bus bits in runs: addr[0..5], wdata[0..2], sel."""
    groups = {}
    for p in ports:
        m = re.fullmatch(r"(.*)\[(\d+)\]", p)
        if m:
            groups.setdefault(m.group(1), []).append(int(m.group(2)))
        else:
            groups.setdefault(p, None)
    out = []
    for base in sorted(groups):
        bits = groups[base]
        if bits is None:
            out.append(base)
            continue
        bits = sorted(bits)
        run = [bits[0]]
        for b in bits[1:] + [None]:
            if b is not None and b == run[-1] + 1:
                run.append(b)
                continue
            out.append(f"{base}[{run[0]}]" if len(run) == 1 else f"{base}[{run[0]}..{run[-1]}]")
            if b is not None:
                run = [b]
    return ", ".join(out)


def _grouped(found: dict) -> list:
    """{port: text} -> (item, "<ports>: text"), ports of one text together."""
    by = {}
    for port, (item, text) in found.items():
        by.setdefault((item, text), []).append(port)
    return [(item, f"{names(ps)}: {text}") for (item, text), ps in sorted(by.items())]


def sdc_differences(spec: Spec, state: State, ports: dict, asynchronous) -> list:
    """(item, text) for each way the state's constraints differ from the spec's [block.<top>.sdc],
    [limits] and [derates]."""
    sp, out = spec.sdc, list(state.problems)
    clk_port = sp["clock_port"]
    if clk_port not in ports or ports[clk_port] != "input":
        out.append(("clock", f"the spec's clock port {clk_port} is not an input of {spec.top}"))
    clocks = [c for c, d in state.clocks.items() if clk_port in d["ports"]]
    if len(state.clocks) != 1 or len(clocks) != 1:
        out.append(("clock", f"clocks {sorted(state.clocks) or 'none'} (on ports "
                    f"{[sorted(d['ports']) for d in state.clocks.values()]}): the spec has one, on {clk_port}"))
    clock = clocks[0] if clocks else None
    period = state.clocks[clock]["period"] if clock else None
    if clock and not _eq(period, sp["clock_period_ns"]):
        out.append(("clock period", f"clock {clock}: period spec {_fmt(sp['clock_period_ns'])} ns, set {_fmt(period)} ns"))
    for x in ("setup", "hold"):
        v = state.uncertainty.get((clock, x))
        if not _eq(v, sp[f"clock_uncertainty_{x}_ns"]):
            out.append((f"{x} uncertainty", f"clock {clock}: {x} uncertainty spec "
                        f"{_fmt(sp[f'clock_uncertainty_{x}_ns'])} ns, set {_fmt(v)}{' ns' if v is not None else ''}"))
    others = {key: v for key, v in state.uncertainty.items() if key[0] != clock}
    if others:
        out.append(("uncertainty", f"uncertainty on clocks the spec does not have: {others}"))

    def pattern(port_set):
        pats = []
        for p in asynchronous:
            rx = re.compile("".join(".*" if ch == "*" else re.escape(ch) for ch in p) + r"$")
            pats += [q for q in port_set if rx.match(q)]
        return set(pats)
    inputs = {p for p, d in ports.items() if d in ("input", "inout")}
    outputs = {p for p, d in ports.items() if d in ("output", "inout")}
    async_in = pattern(inputs)
    sync_in = inputs - async_in - {clk_port}

    def delays(table, port_set, frac_key, what):
        found = {}
        frac = sp[frac_key]
        for port in port_set:
            slot = table.get(port, {})
            bad = {}          # description -> the sides (rise max ...) it holds for
            for rf in RF:
                for mm in MM:
                    entries = slot.get((rf, mm), [])
                    if not entries:
                        bad.setdefault("not set", []).append(f"{rf} {mm}")
                    for v, c, fall in entries:
                        if c != clock or fall:
                            desc = f"relative to {'the falling edge of ' if fall else ''}{c or 'no clock'}"
                        elif period and not _eq(v / period, frac):
                            desc = f"{_fmt(v)} ns ({_fmt(round(v / period, 9))} of the {_fmt(period)} ns period)"
                        else:
                            continue
                        bad.setdefault(desc, []).append(f"{rf} {mm}")
            if bad:
                parts = [d if len(sides) == 4 else f"{d} ({', '.join(sides)})" for d, sides in sorted(bad.items())]
                found[port] = (f"{what} delay", f"{what} delay spec {_fmt(frac)} of the period, set {'; '.join(parts)}")
        return found
    out += _grouped(delays(state.in_delay, sync_in, "input_delay_fraction", "input"))
    out += _grouped(delays(state.out_delay, outputs, "output_delay_fraction", "output"))
    bad = {p: ("false path", "a false path from a synchronous input") for p in state.false_from & (sync_in | {clk_port})}
    bad.update({p: ("false path", "a false path to an output") for p in state.false_to})
    bad.update({p: ("asynchronous input", "an asynchronous input with neither a false path from it nor an input delay")
                for p in async_in if p not in state.false_from and not state.in_delay.get(p)})
    bad.update({p: ("input delay", "an input delay on an output") for p in state.in_delay if p not in inputs})
    bad.update({p: ("output delay", "an output delay on an input") for p in state.out_delay if p not in outputs})
    out += _grouped(bad)
    loads = {}
    for p in outputs:
        got = [state.load.get(p, {}).get(mm) for mm in MM]
        if not all(_eq(v, sp["output_load_pf"]) for v in got):
            loads[p] = ("load", f"load spec {_fmt(sp['output_load_pf'])} pF, set "
                        f"{'/'.join(_fmt(v) for v in got)} (min/max)")
    loads.update({p: ("load", f"a wire load {state.wire_load[p]} (the spec's load is a pin load)")
                  for p in state.wire_load})
    out += _grouped(loads)
    want = (sp["driving_cell"], sp["driving_pin"])
    drives = {}
    for p in inputs - {clk_port}:
        got = {state.drive.get(p, {}).get((rf, mm)) for rf in RF for mm in MM}
        if got != {want}:
            drives[p] = ("driving cell", f"driving cell spec {want[0]}/{want[1]}, set "
                         f"{', '.join(sorted('/'.join(str(x) for x in g) if g else 'none' for g in got))}")
    out += _grouped(drives)
    for key, table, unit in (("max_transition_ns", state.max_transition, " ns"), ("max_fanout", state.max_fanout, "")):
        item = key.replace("_ns", "").replace("_", " ")
        sp_v = spec.limits[key]
        v = table.get("design")
        if not _eq(v, sp_v):
            out.append((item, f"{item} on the design: spec {_fmt(sp_v)}{unit}, set {_fmt(v)}"
                        f"{unit if v is not None else ''}"))
        for obj, val in sorted(table.items()):
            if obj != "design" and not _eq(val, sp_v):
                out.append((item, f"{item} on {obj}: {_fmt(val)}{unit}, the spec's is {_fmt(sp_v)}{unit}"))
    der = {}
    for t in ("cell", "net"):
        for el in ("early", "late"):
            want_v = spec.derates[f"{t}_{el}"]
            for p in ("clock", "data"):
                for rf in RF:
                    v = state.derates.get((el, t, p, rf))
                    if not _eq(v, want_v):
                        der.setdefault((t, el, _fmt(want_v), _fmt(v)), []).append(f"{p} {rf}")
    for (t, el, w, v), where in sorted(der.items()):
        which = "all paths and edges" if len(where) == 4 else ", ".join(where)
        out.append(("derates", f"{t} {el} derate ({which}): spec {w}, set {v}"))
    checks = {key: v for key, v in state.derates.items() if key[1] == "check"}
    if checks:
        out.append(("derates", f"cell-check derates {sorted(set(checks.values()))}: the spec has none"))
    return out


def corner_differences(spec: Spec, corner: str, state: State) -> list:
    """(item, text) for a corner's STA script: its Liberty and its parasitics."""
    want = spec.corners[corner]
    out = []
    libs = [Path(p).name for p in state.liberty]
    if libs != [want["liberty"]]:
        out.append(("liberty", f"Liberty {', '.join(libs) or 'none'}: the spec's is {want['liberty']}"))
    rules = kit.rcx_rules(want["rc"]).resolve()
    if len(state.spef_read) != 1:
        out.append(("parasitics", f"{len(state.spef_read)} read_spef: the spec wants one, extracted with the "
                    f"{want['rc']} rules"))
    for path, got in state.spef_read:
        if got is None:
            out.append(("parasitics", f"read_spef {path}: not written here after extract_parasitics with the kit's "
                        f"{want['rc']} rules ({rules.name})"))
        elif got != rules:
            out.append(("parasitics", f"read_spef {path}: extracted with {got.name}, the spec pairs {corner} with "
                        f"{want['rc']} ({rules.name})"))
    if not rules.exists():
        out.append(("parasitics", f"the kit has no {rules}"))
    if not state.reported:
        out.append(("report", "the script reports nothing"))
    return out


def differences(spec: Spec, sdc: Path, scripts: dict, ports: dict, asynchronous) -> list:
    """Every difference of a block's set-up from the spec, named: first the SDC's own (read
    alone), then each corner's script's (its Liberty and parasitics, and any SDC item that the
    script itself changes).  scripts: {corner: Tcl text}; each spec corner needs one."""
    sdc = Path(sdc)
    base = sdc_differences(spec, read_state(f"read_sdc {{{sdc.resolve()}}}", ports, sdc), ports, asynchronous)
    out = [f"{_rel(sdc)}: {item}: {text}" for item, text in base]
    base_texts = {t for _, t in base}
    for corner in spec.corners:
        if corner not in scripts:
            out.append(f"sta {corner}: no STA script")
            continue
        st = read_state(scripts[corner], ports, sdc)
        own = [d for d in sdc_differences(spec, st, ports, asynchronous) if d[1] not in base_texts]
        own += corner_differences(spec, corner, st)
        out += [f"sta {corner}: {item}: {text}" for item, text in own]
    for corner in sorted(set(scripts) - set(spec.corners)):
        out.append(f"sta {corner}: a corner the spec does not have")
    return out


def items(diffs: list) -> set:
    """The items named by differences() ("setup uncertainty", "input delay", ...)."""
    return {d.split(": ")[1] for d in diffs}


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def main(argv=None) -> int:
    from . import block as B
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--design", choices=sorted(B.DESIGNS), default=B.AON.top)
    ap.add_argument("--sdc", type=Path, default=None, help="an SDC in place of the design's")
    ap.add_argument("--spec", type=Path, default=SPEC)
    args = ap.parse_args(argv)
    design = B.DESIGNS[args.design]
    try:
        diffs = B.setup_differences(design, sdc=args.sdc, spec=args.spec)
    except SetupError as e:
        print(f"sta set-up of {design.top}: {e}", file=sys.stderr)
        return 1
    for d in diffs:
        print(d)
    print(f"sta set-up of {design.top} against {_rel(args.spec)}: "
          f"{len(diffs)} difference{'s' if len(diffs) != 1 else ''}")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
