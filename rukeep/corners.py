"""The project's one corner table.

Sign-off corners come from the project's copy of the sign-off spec,
tests/fixtures/spec/signoff.toml (`make spec` copies it from ../shared/spec; never retyped):
  SIGNOFF  -- the Liberty corners, in the spec's order (typ, slow, fast), each with the RC
              corner the block's STA pairs it with and its Liberty name;
  LEAKAGE  -- leakage-only corners (hot).
Corners that only a bench of the project uses are in tech/corners.toml:
  BENCH    -- memory long hold (leaky), keeper contention (sf_cold, sf_hot);
  KIT      -- the kit's 1.2 V cells, for the comparisons in the reports.
Every bench, the Liberty writer, the block STA and the reports take their corners from here;
corner(name) finds one in any of the tables.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "tests" / "fixtures" / "spec" / "signoff.toml"
PROJECT = ROOT / "tech" / "corners.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str                 # typ / slow / fast / hot / leaky / ...
    model: str                # section of cornerMOShv.lib (cornerMOSlv.lib if models == "lv")
    vdd: float                # V
    temp: float               # C
    rc: str | None = None     # OpenRCX rules of the kit paired with it (sign-off corners)
    liberty: str | None = None   # Liberty library name (sign-off corners; the kit's for kit corners)
    models: str = "hv"

    @property
    def lib_name(self) -> str:
        if self.liberty:
            return self.liberty
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"{self.temp:g}".replace("-", "m")
        return f"rukeep_{self.name}_{v}V_{t}C"

    @property
    def lib_file(self) -> str:
        """cornerMOShv.lib / cornerMOSlv.lib: the kit's corner file for this corner's models."""
        return {"hv": "cornerMOShv.lib", "lv": "cornerMOSlv.lib"}[self.models]


def _table(data: dict, section: str, source: Path) -> dict:
    out = {}
    for name, d in (data.get(section) or {}).items():
        try:
            out[name] = Corner(name, d["model"], float(d["vdd"]), float(d["temperature"]), d.get("rc"),
                               d.get("liberty"), d.get("models", "hv"))
        except KeyError as e:
            raise CornerError(f"{source}: [{section}.{name}] has no {e.args[0]}") from None
    return out


def _load(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CornerError(f"corner table: cannot read {path}: {e}") from None


def load(spec: Path = SPEC, project: Path = PROJECT) -> dict:
    """The four tables from a sign-off spec and a project corner file: {"signoff": {name: Corner},
    "leakage": ..., "bench": ..., "kit": ...}; a corner name may stand in one table only."""
    s, p = _load(spec), _load(project)
    tables = {"signoff": _table(s, "corners", spec), "leakage": _table(s, "leakage_corners", spec),
              "bench": _table(p, "bench", project), "kit": _table(p, "kit", project)}
    if not tables["signoff"]:
        raise CornerError(f"{spec}: no [corners.*]")
    seen = {}
    for where, table in tables.items():
        for n in table:
            if n in seen:
                raise CornerError(f"corner {n!r} is defined twice ({seen[n]} and {where}; {spec}, {project})")
            seen[n] = where
    return tables


_tables = load()
SIGNOFF, LEAKAGE, BENCH, KIT = (_tables[k] for k in ("signoff", "leakage", "bench", "kit"))
_all = {n: c for table in _tables.values() for n, c in table.items()}


def corner(name: str) -> Corner:
    """A corner of any table by name."""
    try:
        return _all[name]
    except KeyError:
        raise CornerError(f"unknown corner {name!r} (known: {', '.join(_all)})") from None
