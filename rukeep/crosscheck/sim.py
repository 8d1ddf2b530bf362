"""ngspice for the independent check: corners, decks, runs, CPU accounting.

Nothing here comes from the characteriser (rukeep/characterise/, rukeep/benches/simulate.py): the
check writes its own decks, runs its own processes and reads its own result files.

* Corners: [corners.typ|slow|fast] of the project's copy of the sign-off spec
  (tests/fixtures/spec/signoff.toml): cornerMOShv.lib section, VDD, temperature,
  Liberty name.
* A deck is a netlist (DUT, drivers, sources, loads) plus a list of transient runs;
  each run `alter`s sources and capacitors, runs `tran` and writes the wanted vectors
  with `wrdata` to r<k>.txt, which wave.read() reads back.  Operating-point decks
  write their values with `print` to a file the same way.  A Session runs such
  transients in one process, list after list, as a search asks for them.
* Transient decks use the KLU solver (KLU): ngspice's default solver's waveforms (within
  1e-6 on rk_inv_1: tests/test_crosscheck.py), in fewer CPU seconds (rk_dfrbp_1's clock
  runs on its RC netlist 32-57 % fewer, a small cell's runs a few % fewer).  A run that
  starts from whatever state its first .op finds (a flip-flop at power-up) can start
  from another one with KLU, and its time points then fall elsewhere.
* A run: its own folder (kit .spiceinit + one solver thread, deck.sp, ngspice.log),
  one ngspice process with OMP_NUM_THREADS=1, at most `jobs` at once (a semaphore), each in
  a slot of the project's one pool of running programs (rukeep.jobs: not simulation code);
  a session holds its slot while it lives.
  One rule for a failed run: a non-zero exit status, an error line in the log, or a
  missing result file raises SimError naming the folder; no result is ever guessed.
  A wall-clock limit (HANG_GUARD) only kills a hung process; no result depends on it.
* CPU seconds of every run (os.wait4 rusage of the ngspice child) are summed per bench
  kind for the report.
"""
from __future__ import annotations

import contextlib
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


WRDATA = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def tran_lines(runs: list, first: int = 0) -> tuple:
    """(control lines, result file names): one alter / tran / wrdata per run, the files
    r<first>.txt, r<first + 1>.txt, ..."""
    lines, files = [], []
    for k, r in enumerate(runs, start=first):
        lines += r.alters
        lines.append(f"tran {num(r.tmax / 4)} {num(r.tstop)} 0 {num(r.tmax)}")
        f = f"r{k}.txt"
        lines.append(f"wrdata {f} " + " ".join(r.vectors))
        lines.append("destroy all")
        files.append(f)
    return lines, files


KLU = ".option klu"          # the sparse solver of transient decks (above)


def tran_deck(netlist_lines: list, runs: list, klu: bool = True) -> tuple:
    """(deck text, result file names): the netlist, then one alter / tran / wrdata per run;
    klu: with the KLU solver (KLU above)."""
    lines, files = tran_lines(runs)
    return "\n".join(list(netlist_lines) + ([KLU] if klu else []) + [".control"] + WRDATA + lines
                     + [".endc", ".end", ""]), files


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
    """Runs decks (and sessions), at most `jobs` ngspice processes at once, and keeps CPU
    seconds per bench kind."""

    def __init__(self, jobs: int):
        self.jobs = max(1, int(jobs))
        self.sem = threading.Semaphore(self.jobs)
        self.lock = threading.Lock()
        self.cpu = {}          # kind -> CPU seconds of its ngspice runs
        self.count = {}        # kind -> runs (ngspice processes)
        self.trans = {}        # kind -> transient analyses they ran

    def _prepare(self, folder: Path) -> dict:
        """The run folder (kit .spiceinit + one solver thread) and the environment of a run."""
        folder.mkdir(parents=True, exist_ok=True)
        init = (KIT_NGSPICE / ".spiceinit").read_text()
        (folder / ".spiceinit").write_text(init + "\n* one solver thread per run\nset num_threads=1\n")
        return dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    def _account(self, kind: str, ru, trans: int):
        with self.lock:
            self.cpu[kind] = self.cpu.get(kind, 0.0) + ru.ru_utime + ru.ru_stime
            self.count[kind] = self.count.get(kind, 0) + 1
            self.trans[kind] = self.trans.get(kind, 0) + trans

    def session(self, netlist_lines: list, folder: Path, kind: str) -> "Session":
        """One ngspice process on one netlist that runs transients on demand (Session)."""
        return Session(self, netlist_lines, Path(folder), kind)

    def run(self, deck: str, files: list, folder: Path, kind: str) -> dict:
        """Run one deck in `folder`; {file name: text} of its result files."""
        folder = Path(folder)
        env = self._prepare(folder)
        for f in files:
            (folder / f).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(deck)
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
        self._account(kind, ru, sum(1 for line in deck.splitlines() if line.startswith("tran ")))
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


class Session:
    """One ngspice process (pipe mode) on one netlist, in one slot of the pool for its whole
    life, that runs lists of transients as they are asked for (`with runner.session(...) as
    s: s.run(trans)`): a search that decides each run from the ones before loads the netlist
    (the kit's models, expanded per device) once instead of once per step.  Each run is the
    same alter / tran / wrdata as in a deck; its output goes to ngspice.log, and the same
    rule as for a deck: an error line in a list's output, a missing result file or a process
    that ends raises SimError naming the folder.  The CPU seconds are counted, as one
    process, when it ends."""

    def __init__(self, runner: Runner, netlist_lines: list, folder: Path, kind: str):
        self.runner, self.folder, self.kind = runner, folder, kind
        self.lines = list(netlist_lines) + [KLU, ".end", ""]
        self.n = self.files = 0
        self.proc = None

    def __enter__(self):
        env = self.runner._prepare(self.folder)
        for f in self.folder.glob("r*.txt"):
            f.unlink()
        (self.folder / "deck.sp").write_text("\n".join(self.lines))
        self._hold = contextlib.ExitStack()
        self._hold.enter_context(self.runner.sem)
        self._hold.enter_context(jobs.slot())
        self.log = open(self.folder / "ngspice.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=env, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self._ask(WRDATA)
        return self

    def _ask(self, lines: list) -> str:
        """Send lines, then wait for them to be done; their output."""
        self.n += 1
        mark = f"@@done {self.n}@@"

        def send():         # beside the reading below: neither pipe can fill and stop the other
            try:
                self.proc.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
                self.proc.stdin.flush()
            except OSError:
                pass        # the process ended: the reading below says so
        writer = threading.Thread(target=send)
        writer.start()
        timer = threading.Timer(HANG_GUARD, self.proc.kill)
        timer.start()
        out = []
        try:
            for line in self.proc.stdout:
                if line.strip() == mark:
                    break
                out.append(line)
            else:
                self.log.write("".join(out))
                raise SimError(f"ngspice ended in {self.folder}")
        finally:
            timer.cancel()
            writer.join()
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        bad = ERROR_LINE.search(text)
        if bad:
            raise SimError(f"ngspice failed (log: {bad.group(0).strip()!r}) in {self.folder}")
        return text

    def run(self, runs: list) -> dict:
        """The transients `runs` (Tran); {file name: text} of their results, in order."""
        lines, files = tran_lines(runs, first=self.files)
        self.files += len(files)
        self._ask(lines)
        out = {}
        for f in files:
            if not (self.folder / f).exists():
                raise SimError(f"ngspice wrote no {f} in {self.folder}")
            out[f] = (self.folder / f).read_text()
        return out

    def __exit__(self, *exc):
        try:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except OSError:
                pass            # it has ended already
            timer = threading.Timer(HANG_GUARD, self.proc.kill)
            timer.start()
            try:
                rest = self.proc.stdout.read()
                _, status, ru = os.wait4(self.proc.pid, 0)
                self.proc.returncode = os.waitstatus_to_exitcode(status)
            finally:
                timer.cancel()
            self.log.write(rest)
            self.log.close()
            self.runner._account(self.kind, ru, self.files)
        finally:
            self._hold.close()
        return False
