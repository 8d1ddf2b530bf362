"""Kit DRC (run_drc.py, full deck incl. the 3.3 V rules in sg13g2_maximal.drc).

`run(gds, top, run_dir)` returns a DrcResult with per-rule counts and the first
places of each violation, read from the result database (not from the exit
code).  --disable_extra_rules is never passed: it would drop every 3.3 V rule.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db  # noqa: F401  (rdb values need the db classes)
import klayout.rdb as rdb

from . import jobs, kit

RUN_DRC = kit.RUN_DRC
PYTHON = kit.PYTHON_EXE


class DrcError(Exception):
    pass


@dataclass
class DrcResult:
    top: str
    counts: dict = field(default_factory=dict)      # rule -> number of markers
    places: dict = field(default_factory=dict)      # rule -> [(cell, x, y)] in that cell's um (first few)

    @property
    def errors(self) -> int:
        return sum(self.counts.values())

    def summary(self, n=3) -> str:
        if not self.counts:
            return f"{self.top}: DRC clean"
        parts = []
        for r in sorted(self.counts):
            at = ", ".join(f"{c} ({x:.3f}, {y:.3f})" for c, x, y in self.places.get(r, [])[:n])
            parts.append(f"{r} x{self.counts[r]} at {at}")
        return f"{self.top}: DRC {self.errors} errors: " + "; ".join(parts)


def read_lyrdb(path: Path, top: str) -> DrcResult:
    db = rdb.ReportDatabase("")
    db.load(str(path))
    res = DrcResult(top)
    for cat in db.each_category():
        n = cat.num_items()
        if n == 0:
            continue
        res.counts[cat.name()] = n
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        cell = db.cell_by_id(item.cell_id())
        cname = cell.name() if cell is not None else top
        pl = res.places.setdefault(rule, [])
        if len(pl) >= 5:
            continue
        for v in item.each_value():
            b = None
            if v.is_box():
                b = v.box()
            elif v.is_polygon():
                b = v.polygon().bbox()
            elif v.is_edge_pair():
                b = v.edge_pair().bbox()
            elif v.is_edge():
                b = v.edge().bbox()
            if b is not None:
                c = b.center()
                pl.append((cname, c.x, c.y))
                break
    return res


def _center(v):
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge")):
        if getattr(v, test)():
            b = getattr(v, get)()
            return (b if test == "is_box" else b.bbox()).center()
    return None


def split_by_region(run_dir: Path, top: str, regions: dict, dbu: float = 0.001) -> dict:
    """The markers of a flat run on a sheet (library.sheet) split by the region that holds
    them: {name: DrcResult} for every name in regions ({name: kdb.Box in dbu}); a marker
    outside every region goes to the nearest one.  Places are in um on the sheet."""
    out = {n: DrcResult(n) for n in regions}
    for f in sorted(Path(run_dir).glob("*_full.lyrdb")) or sorted(Path(run_dir).glob("*.lyrdb")):
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for item in db.each_item():
            rule = db.category_by_id(item.category_id()).name()
            c = next((p for p in (_center(v) for v in item.each_value()) if p is not None), None)
            if c is None:
                continue
            pt = klayout.db.Point(round(c.x / dbu), round(c.y / dbu)) if isinstance(c, klayout.db.DPoint) else c
            name = min(regions, key=lambda n: (not regions[n].contains(pt), regions[n].center().distance(pt)))
            r = out[name]
            r.counts[rule] = r.counts.get(rule, 0) + 1
            pl = r.places.setdefault(rule, [])
            if len(pl) < 5:
                pl.append((top, pt.x * dbu, pt.y * dbu))
    return out


def run(gds: Path, top: str, run_dir: Path, mp: int = 1, flat: bool = False) -> DrcResult:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [PYTHON, str(RUN_DRC), f"--path={gds}", f"--topcell={top}", "--no_density",
           f"--run_dir={run_dir}"]
    if mp > 1:
        cmd.append(f"--mp={mp}")
    if flat:          # every marker in top-cell coordinates (a sheet is split by position)
        cmd.append("--run_mode=flat")
    p = jobs.run(cmd, capture_output=True, text=True, timeout=3000)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DrcError(f"{top}: run_drc.py wrote no result database (exit {p.returncode}); see {run_dir}/run_drc.out")
    res = DrcResult(top)
    for f in dbs:
        r = read_lyrdb(f, top)
        for k, v in r.counts.items():
            res.counts[k] = res.counts.get(k, 0) + v
            res.places.setdefault(k, []).extend(r.places.get(k, []))
    if p.returncode not in (0, 1):
        raise DrcError(f"{top}: run_drc.py exit {p.returncode}; see {run_dir}/run_drc.out")
    if res.errors == 0 and p.returncode != 0:
        raise DrcError(f"{top}: run_drc.py reported failure but the database is empty; see {run_dir}/run_drc.out")
    return res
