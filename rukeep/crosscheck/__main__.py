"""python -m rukeep.crosscheck [--jobs N] [--build DIR] [--views DIR] [--corners typ,slow,fast] [cells...]

Measure (<build>/crosscheck/measured.json; reused when it has the same fingerprint:
measure.fingerprint), compare with the Liberty views, write reports/crosscheck.md;
exit status 1 when any check fails or a bench could not run."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import compare, measure, report
from .sim import ROOT


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m rukeep.crosscheck", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells to check (default: every cell)")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice processes at a time (default 3)")
    ap.add_argument("--build", type=Path, default=measure.DEFAULT_BUILD, help="the build folder (netlists)")
    ap.add_argument("--views", type=Path, default=measure.VIEWS, help="the folder of the Liberty files")
    ap.add_argument("--out", type=Path, default=None, help="run folder (default: <build>/crosscheck)")
    ap.add_argument("--corners", default="", help="comma-separated corners (default: every corner of the spec)")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "crosscheck.md")
    ap.add_argument("--fresh", action="store_true",
                    help="measure even when <out>/measured.json has the same fingerprint")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c] or None
    run = measure.measure if a.fresh else measure.load_or_measure
    res = run(a.cells or None, a.build, a.out, a.jobs, a.views, corners)
    texts = {cn: (a.views / f"{c['liberty']}.lib").read_text() for cn, c in res["corners"].items()}
    def shown(p: Path) -> str:
        p = p.resolve()
        return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
    checks, body = report.of(res, texts, shown(a.views), shown(a.build))
    report.write(a.report, body)
    bad = compare.faults(checks)
    print(f"{len(checks)} checks, {len(bad)} faults, {len(res['errors'])} bench errors; "
          f"CPU {sum(res['cpu'].values()):.0f} s ({', '.join(f'{k} {v:.0f}' for k, v in res['cpu'].items())}); "
          f"report {a.report}")
    return 1 if bad or res["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
