"""ngspice for the independent check: corners, decks, runs, CPU accounting.

Nothing here comes from the characteriser (rukeep/characterise/, rukeep/benches/simulate.py): the
check writes its own decks, runs its own processes and reads its own result files.

* Corners: [corners.typ|slow|fast] of the project's copy of the sign-off spec
  (tests/fixtures/spec/signoff.toml): cornerMOShv.lib section, VDD, temperature,
  Liberty name.
* A deck is a netlist (DUT, drivers, sources, loads) plus a list of transient runs;
  each run `alter`s sources and capacitors, runs `tran` and writes the wanted vectors
  with `wrdata` to r<k>.txt, which wave.read() reads back.  Operating-point decks
  write their values with `print` to a file the same way.
* A run: its own folder (kit .spiceinit + one solver thread, deck.sp, ngspice.log),
  one ngspice process with OMP_NUM_THREADS=1, at most `jobs` at once (a semaphore), each in
  a slot of the project's one pool of running programs (rukeep.jobs: not simulation code).
  One rule for a failed run: a non-zero exit status, an error line in the log, or a
  missing result file raises SimError naming the folder; no result is ever guessed.
  A wall-clock limit (HANG_GUARD) only kills a hung process; no result depends on it.
* CPU seconds of every run (os.wait4 rusage of the ngspice child) are summed per bench
  kind for the report.
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import jobs

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = ROOT / "tests" / "fixtures" / "spec" / "signoff.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NGSPICE = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
HANG_GUARD = 1800          # s: kills a hung ngspice; never reached by a healthy run
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|"
                        r"no such vector|could not find|unknown (model|subckt)", re.I | re.M)


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    model: str          # cornerMOShv.lib section
    vdd: float          # V
    temp: float         # C
    liberty: str        # library name (the views/<liberty>.lib file)


def corners(spec: Path = SPEC) -> dict:
    """{name: Corner} from [corners.*] of the sign-off spec, in its order."""
    data = tomllib.loads(Path(spec).read_text())
    out = {}
    for name, c in data["corners"].items():
        out[name] = Corner(name, c["model"], float(c["vdd"]), float(c["temperature"]), c["liberty"])
    return out


def num(x: float) -> str:
    return f"{x:.9g}"


def header(title: str, corner: Corner, includes: list) -> list:
    """First lines of every deck: models and temperature of the corner, netlists."""
    lines = [f"* rukeep crosscheck: {title}", f".lib cornerMOShv.lib {corner.model}",
             f".temp {num(corner.temp)}"]
    seen = []
    for p in includes:
        if str(p) not in seen:
            seen.append(str(p))
            lines.append(f".include {p}")
    return lines


@dataclass
class Tran:
    """One transient of a deck: alter lines (sources, capacitors), the run and the
    vectors written.  tstop, tmax in s."""
    alters: list
    tstop: float
    tmax: float
    vectors: list


def tran_deck(netlist_lines: list, runs: list) -> tuple:
    """(deck text, result file names): the netlist, then one alter / tran / wrdata per run."""
    lines = list(netlist_lines) + [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    files = []
    for k, r in enumerate(runs):
        lines += r.alters
        lines.append(f"tran {num(r.tmax / 4)} {num(r.tstop)} 0 {num(r.tmax)}")
        f = f"r{k}.txt"
        lines.append(f"wrdata {f} " + " ".join(r.vectors))
        lines.append("destroy all")
        files.append(f)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def op_deck(netlist_lines: list, expressions: list) -> tuple:
    """(deck text, [file]): one operating point; each expression printed to op.txt."""
    lines = list(netlist_lines) + [".control", "set numdgt=12", "op"]
    lines += [f"let e{k} = {e}" for k, e in enumerate(expressions)]
    lines.append("print " + " ".join(f"e{k}" for k in range(len(expressions))) + " > op.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), ["op.txt"]


def read_print(text: str) -> list:
    """Values of `print e0 e1 ... > file` (ngspice: 'e0 = 1.23e-12' per line)."""
    vals = {}
    for line in text.splitlines():
        m = re.match(r"\s*e(\d+)\s*=\s*(\S+)", line)
        if m:
            vals[int(m.group(1))] = float(m.group(2))
    return [vals[k] for k in sorted(vals)]


class Runner:
    """Runs decks, at most `jobs` ngspice processes at once, and keeps CPU seconds
    per bench kind."""

    def __init__(self, jobs: int):
        self.jobs = max(1, int(jobs))
        self.sem = threading.Semaphore(self.jobs)
        self.lock = threading.Lock()
        self.cpu = {}          # kind -> CPU seconds of its ngspice runs
        self.count = {}        # kind -> runs

    def run(self, deck: str, files: list, folder: Path, kind: str) -> dict:
        """Run one deck in `folder`; {file name: text} of its result files."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for f in files:
            (folder / f).unlink(missing_ok=True)
        init = (KIT_NGSPICE / ".spiceinit").read_text()
        (folder / ".spiceinit").write_text(init + "\n* one solver thread per run\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        with self.sem, jobs.slot():
            with open(folder / "ngspice.log", "w") as log:
                p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                     stdout=log, stderr=subprocess.STDOUT)
                timer = threading.Timer(HANG_GUARD, p.kill)
                timer.start()
                try:
                    _, status, ru = os.wait4(p.pid, 0)
                finally:
                    timer.cancel()
                p.returncode = os.waitstatus_to_exitcode(status)
        cpu = ru.ru_utime + ru.ru_stime
        with self.lock:
            self.cpu[kind] = self.cpu.get(kind, 0.0) + cpu
            self.count[kind] = self.count.get(kind, 0) + 1
        text = (folder / "ngspice.log").read_text(errors="replace")
        bad = ERROR_LINE.search(text)
        if p.returncode != 0 or bad:
            why = f"exit {p.returncode}" if p.returncode != 0 else f"log: {bad.group(0).strip()!r}"
            raise SimError(f"ngspice failed ({why}) in {folder}")
        out = {}
        for f in files:
            if not (folder / f).exists():
                raise SimError(f"ngspice wrote no {f} in {folder}")
            out[f] = (folder / f).read_text()
        return out
