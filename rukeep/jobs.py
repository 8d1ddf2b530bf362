"""The one pool of running programs: never more programs at work than JOBS, build and tests alike.

Every program the project starts (ngspice, the kit's DRC and LVS, klayout-pex, xschem, the ORFS
flow, OpenSTA, Icarus) runs inside `slot()`: it holds one of JOBS slots while it runs.  A slot is
an exclusive `flock` on one of JOBS files in the folder RUKEEP_SLOTS, so every process of a run
shares the pool (the build's worker processes, pytest's workers and their threads alike), and the
kernel frees a slot whose holder dies.  Python threads that wait for a slot cost nothing; the
pools of threads inside the build and the benches may be wide, the slots bound what runs.

RUKEEP_JOBS (default: the cores this process may run on) and RUKEEP_SLOTS (default: a folder of
this process's own, made on first use) are set in the environment by the first process that needs
them, so the processes it starts share its pool; `make` sets both for the build and the tests.
A program that runs several threads of its own (the flow with NUM_CORES) takes that many slots at
once, all or none, so two such never deadlock holding part of a pool each.  Slots are taken in turn:
a taker first holds the folder's gate (a blocking flock: the others sleep in the kernel) until it
has all the slots it asks for, so a program that wants two is not starved by a stream of short
runs that want one.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from . import cores

POLL = 0.05          # s between tries while every slot is taken (a wait, not a limit)
_held = threading.local()


def jobs() -> int:
    """The number of slots: RUKEEP_JOBS, else the cores this process may run on."""
    v = os.environ.get("RUKEEP_JOBS", "")
    n = int(v) if v.strip().isdigit() else cores()
    return max(1, n)


def folder() -> Path:
    """The slots' folder (RUKEEP_SLOTS), made on first use and handed on to child processes."""
    d = os.environ.get("RUKEEP_SLOTS")
    if not d:
        d = tempfile.mkdtemp(prefix="rukeep_slots_")
        os.environ["RUKEEP_SLOTS"] = d
        os.environ.setdefault("RUKEEP_JOBS", str(jobs()))
    p = Path(d)
    p.mkdir(parents=True, exist_ok=True)
    return p


def _try_take(n: int) -> list:
    """n free slots (open, locked files), or [] when fewer than n are free (none kept)."""
    d, got = folder(), []
    for k in range(jobs()):
        f = open(d / f"slot{k}", "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            f.close()
            continue
        got.append(f)
        if len(got) == n:
            return got
    for f in got:
        f.close()          # closing releases the lock
    return []


@contextlib.contextmanager
def slot(n: int = 1):
    """Hold n slots (at most JOBS) while the block runs.  Nested in a block that already holds
    slots on this thread, it takes none (the outer block's program is the one that runs)."""
    if getattr(_held, "depth", 0):
        _held.depth += 1
        try:
            yield
        finally:
            _held.depth -= 1
        return
    n = max(1, min(n, jobs()))
    with open(folder() / "gate", "a") as gate:
        fcntl.flock(gate, fcntl.LOCK_EX)          # in turn; closing the file releases it
        files = _try_take(n)
        while not files:
            time.sleep(POLL)
            files = _try_take(n)
    _held.depth = 1
    try:
        yield
    finally:
        _held.depth = 0
        for f in files:
            f.close()


def run(cmd, *, slots: int = 1, **kw) -> subprocess.CompletedProcess:
    """subprocess.run inside slot(slots)."""
    with slot(slots):
        return subprocess.run(cmd, **kw)
