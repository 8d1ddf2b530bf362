"""What CI costs, step by step:  python -m rukeep.cicost {install VENV | table LOG [LOG2] | kinds LOG}

The meter is a `sitecustomize` module installed into the project's venv (install VENV). With
CIMETER_LOG set, every Python of that venv (the build, its workers, pytest) appends one JSON
line per finished subprocess to the log: its command, folder, the test that ran it
(PYTEST_CURRENT_TEST) and its CPU seconds (user + system of the process and every descendant it
waited for, from wait4); and one line at its own exit with its own CPU and its reaped
children's.  Nothing of the project changes: the meter wraps subprocess.Popen's wait.

`table` sorts the lines into the steps of CI (netlist, DRC, LVS, extraction, characterisation
per corner and bench kind, the benches, the block flows, the tests) and prints a Markdown table
of CPU seconds; with two logs, before and after side by side.  `kinds` gives the CPU of the cell
steps per kind of cell (combinational, sequential, dynamic line cells, the adders, tie / tap / fill:
the runs whose folder is build/cells/<cell>/) with the mean and the largest per cell, for the
projection of a larger library in reports/ci.md.  `make ci-cost` runs .ci/run on a
clean clone under the meter and writes reports/ci.md's measured figures from it.
"""
from __future__ import annotations

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

METER = r'''# rukeep CI meter (rukeep/cicost.py): CPU of every subprocess of this venv's Pythons
import atexit, json, os, resource, subprocess, sys, time
LOG = os.environ.get("CIMETER_LOG")
if LOG:
    _init = subprocess.Popen.__init__

    def __init__(self, args, *a, **kw):
        self._cm_cwd = str(kw.get("cwd") or os.getcwd())
        self._cm_t0 = time.time()
        _init(self, args, *a, **kw)

    def _wait4(self, wait_flags):
        pid, sts, ru = os.wait4(self.pid, wait_flags)
        if pid == self.pid:
            a = self.args if isinstance(self.args, (list, tuple)) else [self.args]
            rec = {"pid": os.getpid(), "child": pid, "cmd": [str(x) for x in a][:6], "cwd": self._cm_cwd,
                   "test": os.environ.get("PYTEST_CURRENT_TEST", ""), "cpu": ru.ru_utime + ru.ru_stime,
                   "wall": time.time() - self._cm_t0}
            with open(LOG, "a") as f:
                f.write(json.dumps(rec) + "\n")
        return (pid, sts)

    def _try_wait(self, wait_flags):          # wait() and communicate()
        try:
            return _wait4(self, wait_flags)
        except ChildProcessError:
            return (self.pid, 0)

    _poll = subprocess.Popen._internal_poll

    def _internal_poll(self, _deadstate=None):  # poll(): its own waitpid, given as an argument
        return _poll(self, _deadstate, _waitpid=lambda pid, flags: _wait4(self, flags))
    subprocess.Popen.__init__ = __init__
    subprocess.Popen._try_wait = _try_wait
    subprocess.Popen._internal_poll = _internal_poll
    _t0 = time.time()

    def _bye():
        s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(LOG, "a") as f:
            f.write(json.dumps({"exit": sys.argv[:4], "pid": os.getpid(), "self": s.ru_utime + s.ru_stime,
                                "children": c.ru_utime + c.ru_stime, "wall": time.time() - _t0}) + "\n")
    atexit.register(_bye)
'''


def install(venv: Path) -> Path:
    sp = sorted(Path(venv).glob("lib/python3*/site-packages"))
    if not sp:
        raise SystemExit(f"{venv}: no site-packages")
    (sp[0] / "sitecustomize.py").write_text(METER)
    return sp[0] / "sitecustomize.py"


CORNER = re.compile(r"/char/work/([a-z_]+?)_[a-z0-9_]{8}/")


def step_of(rec: dict) -> str:
    """The CI step a subprocess record belongs to."""
    cmd = rec["cmd"]
    tool = Path(cmd[0]).name
    args = " ".join(cmd)
    cwd = rec["cwd"]
    test = rec.get("test", "")
    if test:
        f = test.split("::")[0]
        return f"tests: {Path(f).name}"
    if tool == "xschem":
        return "build: netlists (xschem)"
    if "run_drc.py" in args:
        if "/memory/" in args:
            return "bench: memory (array DRC)"
        return "build: DRC (kit deck, sheet and abutment array)"
    if "run_lvs.py" in args:
        return "build: LVS (kit deck: per cell, or once on the sheet)"
    if tool == "kpex":
        return "build: extraction (klayout-pex, per cell)"
    if tool in ("iverilog", "vvp"):
        if "/memory" in cwd or "/memory" in args:
            return "bench: memory"
        return "build: functional check (ngspice vs Verilog)"
    if tool == "ngspice":
        if "/sim/" in cwd + "/":
            return "build: functional check (ngspice vs Verilog)"
        m = CORNER.search(cwd + "/")
        if m:
            c = m.group(1)
            rest = cwd[m.end():]
            kind = ("sequential constraints" if rest.startswith("seq/constraint") else
                    "sequential arcs and pin energy" if rest.startswith("seq/") else
                    "leakage" if rest.startswith(("leak", "write")) else
                    "pin capacitance" if rest.startswith("caps") else "combinational arcs")
            return f"characterisation {c}: {kind}"
        if "/kit_latch/" in cwd + "/":
            return "characterisation: the kit latch (leakage beside rk_dlhq_1)"
        if "/memory" in cwd:
            return "bench: memory"
        if "/adder" in cwd:
            return "bench: adder"
        return f"ngspice elsewhere ({cwd})"
    return f"other: {tool}"


def _python(rec: dict) -> bool:
    return "/venv/bin/python" in rec["cmd"][0]


OWN_TESTS = ("tests: Python of pytest and its workers, with the independent check's ngspice runs "
             "(it waits for them itself)")


def tally(log: Path) -> dict:
    """{step: CPU s} of one meter log.  Every tool run is counted once, by the Python that waited
    for it.  A Python's own CPU comes from its exit line: its own and its reaped children's, less
    the runs it logged -- for pytest and its workers that is their Python and the runs the
    independent check reaps by itself; for the build, its Python and its pool workers' (whose
    runs the workers log), less every run of the build."""
    recs = [json.loads(line) for line in Path(log).read_text().splitlines()]
    runs = [r for r in recs if "cmd" in r]
    by_parent = defaultdict(float)
    for r in runs:
        by_parent[r["pid"]] += r["cpu"]
    out = defaultdict(float)
    for r in runs:
        if not _python(r):          # a Python of the venv counts itself, at its exit
            out[step_of(r)] += r["cpu"]
    for r in recs:
        if "exit" not in r:
            continue
        prog = " ".join(r["exit"])
        if "rukeep/build.py" in prog:
            logged = sum(x["cpu"] for x in runs if not x.get("test") and not _python(x))
            out["build: Python (layouts, decks, results; workers included)"] += r["self"] + r["children"] - logged
        else:                       # pytest, or one of its workers
            out[OWN_TESTS] += r["self"] + r["children"] - by_parent.get(r["pid"], 0.0)
    return dict(out)


CELL = re.compile(r"/build/cells/([A-Za-z0-9_]+)/")
KIND_NAMES = {"comb": "combinational", "latch": "sequential", "ff": "sequential", "dynamic": "dynamic line cells",
              "adder": "adders", "tie": "tie, tap, fill", "tap": "tie, tap, fill", "fill": "tie, tap, fill"}


def cell_kind(cell: str) -> str:
    """The kind a cell's CPU is counted under (cell.toml's kind; the adders on their own)."""
    from .library import cell_info
    info = cell_info(cell)
    kind = "adder" if info.get("layout", {}).get("family") == "adder2" else info["kind"]
    return KIND_NAMES.get(kind, kind)


def kinds(log: Path) -> dict:
    """{kind: {cell: CPU s}} of the runs in a cell's build folder (extraction, LVS, the functional
    check, characterisation at every corner)."""
    out = defaultdict(lambda: defaultdict(float))
    for r in (json.loads(line) for line in Path(log).read_text().splitlines()):
        if "cmd" not in r or _python(r) or r.get("test"):
            continue
        m = CELL.search(r["cwd"] + "/") or CELL.search(" ".join(r["cmd"]))
        if m:
            out[cell_kind(m.group(1))][m.group(1)] += r["cpu"]
    return {k: dict(v) for k, v in out.items()}


def kinds_table(by_kind: dict) -> str:
    lines = ["| kind of cell | cells | CPU s | per cell, mean | largest |", "|---|---:|---:|---:|---|"]
    for k, cells in sorted(by_kind.items(), key=lambda kv: -sum(kv[1].values())):
        tot = sum(cells.values())
        big = max(cells, key=cells.get)
        lines.append(f"| {k} | {len(cells)} | {tot:.0f} | {tot / len(cells):.0f} | {big} {cells[big]:.0f} |")
    return "\n".join(lines) + "\n"


def table(before: dict, after: dict | None = None) -> str:
    steps = sorted(set(before) | set(after or {}), key=lambda s: (s.split(":")[0], s))
    head = "| step | CPU s" + (" before | CPU s after |" if after is not None else " |")
    lines = [head, "|---|---:|" + ("---:|" if after is not None else "")]
    for s in steps:
        if max(before.get(s, 0), (after or {}).get(s, 0)) < 0.5:
            continue                # nothing to speak of (uname, the Verilog tests' compiles)
        row = f"| {s} | {before.get(s, 0):.0f} |"
        if after is not None:
            row += f" {after.get(s, 0):.0f} |"
        lines.append(row)
    tot = f"| **total** | **{sum(before.values()):.0f}** |"
    if after is not None:
        tot += f" **{sum(after.values()):.0f}** |"
    return "\n".join(lines + [tot]) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 2 and argv[0] == "install":
        print(install(Path(argv[1])))
        return 0
    if len(argv) == 2 and argv[0] == "kinds":
        print(kinds_table(kinds(Path(argv[1]))), end="")
        return 0
    if len(argv) >= 2 and argv[0] == "table":
        logs = [tally(Path(a)) for a in argv[1:3]]
        print(table(*logs), end="")
        return 0
    print(__doc__.splitlines()[0], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
