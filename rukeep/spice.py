"""The one ngspice layer of the project's benches: runner, deck pieces, readers.

Every bench (characterisation, the functional check, the memory lines, the adder) writes its deck
with these pieces and runs it here.  The independent check (rukeep.crosscheck) has its own, on
purpose: it must share no code with the characteriser.

Runner (run):
  * the deck goes into its own run folder, beside the kit's .spiceinit (models, OSDI) and
    `set num_threads=1`: one solver thread per run, since the build runs many side by side;
  * a failed run is one whose exit status is not 0 or whose log shows that the simulator gave up
    (FAILED: a fatal error, an unread netlist, a singular matrix, a time step too small, failed
    source stepping).  A measurement that found nothing is not a failed run: it prints an empty
    value that the bench judges (records / values give None);
  * a run killed by a signal from outside (not a failure of the deck) is run again, up to
    KILLED_RETRIES times;
  * no limit in seconds: every transient of the benches states its largest time step, so its
    number of steps is bounded by the deck, and ngspice stops on a time step too small.
Deck pieces: header (corner models, temperature, options), pwl (step events -> ramps), fmt.
Readers: records / values ('R k=v' lines echoed by the decks), read_wrdata, read_raw (binary
rawfiles), shunt_power (ASCII operating points).
"""
from __future__ import annotations

import re
import subprocess
import sys
from array import array
from pathlib import Path

from . import jobs, kit

KILLED_RETRIES = 3
FAILED = re.compile(r"^.*(?:fatal|could not find|simulation interrupted|no simulations run|singular matrix|"
                    r"timestep too small|source stepping failed).*$", re.M | re.I)
RSHUNT = 1e15     # ohm
# what a DC solve with floating nodes needs to converge: a RSHUNT shunt on every node (and
# more solver steps); the power the shunts take, shunt_power(), is taken off the result
OP_HELP = f".option rshunt={RSHUNT:g} itl1=2000 gminsteps=100 srcsteps=100"


class SpiceError(Exception):
    pass


# --------------------------------------------------------------------------- runner
def spiceinit(models: Path | None = None) -> str:
    """The kit's .spiceinit (OSDI models, model path) plus one solver thread.  ngspice 45
    otherwise runs two OpenMP threads whatever OMP_NUM_THREADS says; several runs side by side
    then spin against each other (eight dfrbp transients at once on 8 cores: 129 s each with two
    threads, 22 s with one; alone 16 s and 21 s).  models: a deck that names its own model folder
    (the adder's) gets the file without the kit's model search path."""
    lines = (kit.NGSPICE / ".spiceinit").read_text().splitlines()
    if models is not None:
        lines = [l for l in lines if "sourcepath" not in l]
    return "\n".join(lines) + "\n\n* rukeep: one thread per ngspice run\nset num_threads=1\n"


def run(deck: str, work: Path, label: str, *, models: Path | None = None, tolerate: str | None = None,
        log: str = "ngspice.log") -> str:
    """Run `deck` in the folder `work` (made if needed); returns stdout + stderr.  Raises
    SpiceError naming `label`, the cause and the folder on a failed run.  tolerate: a regular
    expression of log lines that the bench handles itself (the adder continues after a time
    step too small); a run whose log shows one is returned whatever its exit status."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit(models))
    (work / "deck.sp").write_text(deck)
    env = kit.env(OMP_NUM_THREADS="1")
    for _ in range(KILLED_RETRIES + 1):
        p = jobs.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True, text=True)
        if p.returncode >= 0:
            break
    text = p.stdout + "\n" + p.stderr
    (work / log).write_text(text)
    if p.returncode < 0:
        raise SpiceError(f"{label}: ngspice was killed (signal {-p.returncode}) {KILLED_RETRIES + 1} times ({work})")
    if tolerate and re.search(tolerate, text, re.M | re.I):
        return text
    bad = FAILED.search(text)
    if p.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else text.strip()[-400:]
        raise SpiceError(f"{label}: ngspice failed (exit {p.returncode}): {why} ({work}/{log})")
    return text


# --------------------------------------------------------------------------- deck pieces
def fmt(x: float) -> str:
    return f"{x:.6g}"


OPTIONS = ".option reltol=1e-3"      # a bench's solver options unless it names its own


def header(title: str, corner, options: str | None = OPTIONS, models: Path | None = None) -> str:
    """Title, the corner's models and temperature, and the bench's options (None or "": no
    options line).  models: a model folder of the bench's own (the adder's copy of the kit's
    models) instead of the kit's, which .spiceinit puts on the search path."""
    lib = Path(models) / corner.lib_file if models is not None else corner.lib_file
    return f"* {title}\n.lib {lib} {corner.model}\n.temp {fmt(corner.temp)}\n" + (f"{options}\n" if options else "")


def ramps(events, edge: float, t_end: float | None = None) -> list:
    """Step events [(t, level)] (the first at t = 0) -> PWL points [(t, level)]: each change of
    level ramps linearly over `edge` from its time; t_end: the last level held to there."""
    pts = [(0.0, events[0][1])]
    for t, v in events[1:]:
        if v != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + edge, v)]
    if t_end is not None:
        pts.append((t_end, pts[-1][1]))
    return pts


def pwl(points, scale: float = 1.0, unit: str = "n") -> str:
    """PWL points [(t, level)] -> 't<unit> v t<unit> v ...' with each level times `scale`
    (the supply, for 0/1 levels)."""
    return " ".join(f"{fmt(t)}{unit} {fmt(v * scale)}" for t, v in points)


# --------------------------------------------------------------------------- readers
def _number(v: str):
    try:
        return float(v)
    except ValueError:
        return None


def records(out: str) -> list:
    """Lines 'R k=v k=v ...' of a run's output -> dicts; a value that failed to measure is None
    (the field `key` stays a string)."""
    recs = []
    for line in out.splitlines():
        if line.startswith("R "):
            d = {}
            for tok in line[2:].split():
                k, _, v = tok.partition("=")
                d[k] = v if k == "key" else _number(v)
            recs.append(d)
    return recs


def values(out: str) -> dict:
    """Every 'R k=v' of a run's output in one dict."""
    res = {}
    for r in records(out):
        res.update(r)
    return res


def read_wrdata(path: Path) -> tuple:
    """A `wrdata` file (with wr_vecnames, wr_singlescale) -> (column names, rows of floats)."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    return (lines[0].split() if lines else []), [r for r in rows if r]


def read_raw(path: Path) -> dict:
    """A binary ngspice rawfile of one real plot (`set filetype=binary`) -> {lower-case name: array('d')}."""
    data = Path(path).read_bytes()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise SpiceError(f"{path}: not a binary rawfile")
    head = data[:i].decode()
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = [line.split()[1].lower() for line in head.split("Variables:\n", 1)[1].splitlines()[:nvars]]
    flat = array("d")
    flat.frombytes(data[i + 8:i + 8 + 8 * nvars * npts])
    if sys.byteorder != "little":
        flat.byteswap()
    if len(flat) != nvars * npts:
        raise SpiceError(f"{path}: {nvars} x {npts} values expected, {len(flat)} read")
    return {n: flat[j::nvars] for j, n in enumerate(names)}


def shunt_power(raw: Path, r: float = RSHUNT) -> float:
    """Sum of v^2 / r over every node voltage of an ASCII operating-point rawfile
    (`set filetype=ascii`, `write FILE` after `op`): the power of OP_HELP's shunts."""
    raw = Path(raw)
    if not raw.exists():
        raise SpiceError(f"ngspice wrote no {raw}")
    head, _, vals = raw.read_text().partition("\nValues:\n")
    names = [l.split() for l in head.partition("\nVariables:\n")[2].strip().splitlines()]
    nums = [float(x) for x in vals.split()[1:]]
    if len(nums) != len(names):
        raise SpiceError(f"{raw}: {len(names)} variables but {len(nums)} values")
    return sum(nums[int(i)] ** 2 for i, _, typ in names if typ == "voltage") / r
