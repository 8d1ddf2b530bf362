"""The one corner table (rukeep/corners.py): the sign-off corners are the spec's
(tests/fixtures/spec/signoff.toml), the bench and kit corners tech/corners.toml's; every user
takes them from there, and adding a corner is one entry."""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from rukeep import block, corners, liberty, platform

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_corners_are_the_specs():
    spec = tomllib.loads(corners.SPEC.read_text())
    assert list(corners.SIGNOFF) == list(spec["corners"])
    for name, c in corners.SIGNOFF.items():
        s = spec["corners"][name]
        assert (c.model, c.vdd, c.temp, c.rc, c.lib_name) == \
            (s["model"], s["vdd"], s["temperature"], s["rc"], s["liberty"]), name
    assert list(corners.LEAKAGE) == list(spec["leakage_corners"])


def test_a_changed_value_in_the_spec_changes_the_corner(tmp_path):
    spec = tmp_path / "signoff.toml"
    spec.write_text(corners.SPEC.read_text().replace("vdd = 3.00", "vdd = 2.95", 1))
    t = corners.load(spec, corners.PROJECT)
    assert t["signoff"]["slow"].vdd == 2.95 and corners.SIGNOFF["slow"].vdd == 3.0


def test_a_new_corner_is_one_entry(tmp_path):
    spec = tmp_path / "signoff.toml"
    spec.write_text(corners.SPEC.read_text() + '\n[corners.cold]\nmodel = "mos_ss"\nvdd = 3.00\n'
                    'temperature = -40.0\nrc = "max"\nliberty = "rukeep_cold_3p00V_m40C"\n')
    t = corners.load(spec, corners.PROJECT)
    assert list(t["signoff"]) == ["typ", "slow", "fast", "cold"]
    assert t["signoff"]["cold"].lib_name == "rukeep_cold_3p00V_m40C"


def test_every_user_takes_the_signoff_corners_from_the_table():
    assert platform.LIB_FILES == {n: f"{c.lib_name}.lib" for n, c in corners.SIGNOFF.items()}
    assert block.CORNERS is platform.LIB_FILES
    assert [liberty.lib_path(c, ROOT / "views").name for c in corners.SIGNOFF.values()] == \
        list(platform.LIB_FILES.values())


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace('model = "mos_sf"\nvdd = 3.00\ntemperature = 125.0', 'model = "mos_sf"\nvdd = 3.00', 1),
     ["bench.sf_hot", "temperature"]),
    (lambda t: t + '\n[bench.typ]\nmodel = "mos_tt"\nvdd = 3.3\ntemperature = 25.0\n', ["'typ'", "twice"]),
])
def test_a_bad_table_is_named(tmp_path, edit, words):
    project = tmp_path / "corners.toml"
    project.write_text(edit(corners.PROJECT.read_text()))
    with pytest.raises(corners.CornerError) as e:
        corners.load(corners.SPEC, project)
    assert all(w in str(e.value) for w in words), str(e.value)


def test_an_unknown_corner_is_named():
    with pytest.raises(corners.CornerError, match="unknown corner 'tt_hot'"):
        corners.corner("tt_hot")


def _corner_literals(root: Path) -> list:
    """Lines of the project's modules under root/rukeep (but corners.py and the independent
    check, which reads the spec on its own) that name a model section."""
    pat = re.compile(r"\bmos_(tt|ss|ff|sf|fs)\b")
    return [f"{p.relative_to(root)}:{k + 1}" for p in sorted((root / "rukeep").rglob("*.py"))
            if p.name != "corners.py" and "crosscheck" not in p.parts
            for k, line in enumerate(p.read_text().splitlines()) if pat.search(line)]


def test_no_corner_outside_the_table():
    """A corner is taken from rukeep.corners by name, never typed into a module."""
    found = _corner_literals(ROOT)
    assert not found, found


def test_the_corner_scan_finds_a_tuple(tmp_path):
    shutil.copytree(ROOT / "rukeep" / "benches", tmp_path / "rukeep" / "benches")
    f = tmp_path / "rukeep" / "benches" / "simulate.py"
    f.write_text(f.read_text() + '\nSLOW = ("mos_ss", 3.0, 125.0)\n')
    assert _corner_literals(tmp_path) == [f"rukeep/benches/simulate.py:{len(f.read_text().splitlines())}"]
