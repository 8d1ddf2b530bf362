"""LEF view checks (issue 3, 5a / 5c / 5d): the committed views/rukeep.lef equals
the one the build regenerated; every LEF pin lies on its layout pin shape and
SIZE is the layout boundary and the Liberty area; OpenROAD loads the platform
tech LEF + our LEF + every Liberty file and finds a Liberty cell for every macro.
Each check also runs on a damaged copy that it must catch."""
import os
import re
from pathlib import Path

import pytest

from rukeep import corners
from rukeep import committed, jobs, lef, liberty, library

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "views" / lef.LEF_NAME
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"
NAMES = library.cell_names()


@pytest.fixture(scope="module")
def built(results):
    lib = results["library"]
    if not COMMITTED.exists() or "views" not in lib or not isinstance(lib["views"], list):
        pytest.fail(f"the build wrote no views: {lib.get('views')} {lib.get('errors')}")
    return COMMITTED


# --------------------------------------------------------------------------- 5a
def test_committed_lef_equals_regenerated(built):
    # the build rewrites views/, so compare what git holds (HEAD) with the regenerated file
    diffs = committed.check(f"views/{lef.LEF_NAME}", built.read_bytes())
    assert not diffs, "\n".join(diffs)


def test_committed_lef_compare_catches_a_modified_copy(built):
    text = built.read_text()
    bad = text.replace("SIZE ", "SIZE 1", 1)
    assert committed.differences(lef.LEF_NAME, bad, text), "a modified LEF passed the byte comparison"
    assert committed.differences(lef.LEF_NAME, None, text), "a LEF git does not hold passed"


# --------------------------------------------------------------------------- 5c
def test_lef_pins_on_layout_pin_shapes():
    parsed = lef.parse(COMMITTED.read_text())
    assert sorted(parsed) == NAMES, "the committed LEF does not hold every cell"
    assert lef.check_against_layout(parsed, NAMES) == []


def test_lef_every_pin_of_the_schematic():
    parsed = lef.parse(COMMITTED.read_text())
    for n in NAMES:
        assert list(parsed[n]["pins"]) == list(lef.directions(n)), n


def _moved_pin_lef(text: str) -> tuple:
    """Move the first signal pin of the first cell with one 1 um to the right."""
    for m in re.finditer(r"^MACRO (\S+)\n", text, re.M):
        cell = m.group(1)
        pm = re.compile(r"(  PIN (\w+)\n    DIRECTION (?:INPUT|OUTPUT) ;\n.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                        re.S).search(text, m.end())
        if pm and pm.start() < text.find("END " + cell, m.end()):
            x0, y0, x1, y1 = (float(v) for v in pm.group(3, 4, 5, 6))
            moved = f"{pm.group(1)}{x0 + 1:g} {y0:g} {x1 + 1:g} {y1:g}"
            return cell, pm.group(2), text[:pm.start()] + moved + text[pm.end():]
    raise AssertionError("no cell with a signal pin")


def test_lef_pin_check_catches_a_moved_pin():
    cell, pin, bad = _moved_pin_lef(COMMITTED.read_text())
    faults = lef.check_against_layout(lef.parse(bad), NAMES)
    assert any(f.startswith(f"{cell}: LEF pin {pin} leaves") for f in faults), faults


def test_lef_check_catches_a_pin_shape_above_metal1_moved():
    """A pin's shapes above Metal1 (its own net inside the cell, e.g. the adders' Metal2
    columns) must be exactly the layout's: one moved by a site must be caught."""
    text = COMMITTED.read_text()
    parsed = lef.parse(text)
    cell, pin = next((n, p) for n in NAMES for p, u in parsed[n]["upper"].items() if "Metal2" in u)
    start = text.index(f"MACRO {cell}\n")
    i = text.index(f"  PIN {pin}\n", start)
    j = text.index("      LAYER Metal2 ;\n", i) + len("      LAYER Metal2 ;\n")
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").match(text, j + 8)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    bad = text[:m.start()] + f"RECT {x0 + 0.48:g} {y0:g} {x1 + 0.48:g} {y1:g} ;" + text[m.end():]
    faults = lef.check_against_layout(lef.parse(bad), [cell])
    assert any(f.startswith(f"{cell}: LEF pin {pin} on Metal2") for f in faults), faults


def test_lef_size_check_catches_a_wrong_size():
    text = COMMITTED.read_text()
    cell = re.search(r"^MACRO (\S+)", text, re.M).group(1)
    bad = re.sub(r"(MACRO %s\n(?:.*\n)*?  SIZE )([\d.]+)" % re.escape(cell),
                 lambda m: m.group(1) + f"{float(m.group(2)) + 0.48:g}", text, count=1)
    faults = lef.check_against_layout(lef.parse(bad), NAMES)
    assert any(f.startswith(f"{cell}: LEF SIZE") for f in faults), faults


def size_area_faults(lef_text: str, lib_texts: dict) -> list:
    sizes = {n: m["size"] for n, m in lef.parse(lef_text).items()}
    faults = []
    for name, text in lib_texts.items():
        lib = liberty.parse_liberty(text)
        for n, (w, h) in sizes.items():
            cg = lib.sub("cell", n)
            if not cg:
                faults.append(f"{name}: no cell {n}")
            elif abs(float(cg[0].attrs["area"]) - w * h) > 1e-6:
                faults.append(f"{name}: {n} area {cg[0].attrs['area']} is not the LEF size {w} x {h}")
    return faults


def _libs() -> dict:
    return {p.name: p.read_text() for p in (liberty.lib_path(c, ROOT / "views") for c in corners.SIGNOFF.values())}


def test_lef_size_equals_liberty_area():
    assert size_area_faults(COMMITTED.read_text(), _libs()) == []


def test_size_area_check_catches_a_wrong_area():
    libs = _libs()
    k = sorted(libs)[0]
    libs[k] = re.sub(r"area : ([\d.]+);", lambda m: f"area : {float(m.group(1)) * 2:g};", libs[k], count=1)
    assert size_area_faults(COMMITTED.read_text(), libs)


# --------------------------------------------------------------------------- 5d (OpenROAD)
def openroad_faults(lef_path: Path, lib_paths: list, work: Path) -> list:
    """Load tech LEF + our LEF + the Liberty files in OpenROAD; every macro of our
    LEF must have a cell in every Liberty file; any warning or error fails."""
    script = work / "load.tcl"
    libs = " ".join(f"{{{p}}}" for p in lib_paths)
    script.write_text(f"""
read_lef {{{TECH_LEF}}}
read_lef {{{lef_path}}}
foreach f [list {libs}] {{ read_liberty $f }}
set nlibs [llength [get_libs *]]
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    foreach l [get_libs *] {{
      set ln [get_name $l]
      if {{[llength [get_lib_cells -quiet $ln/[$m getName]]] == 0}} {{ puts "MISSING [$m getName] in $ln" }}
    }}
    puts "MACRO [$m getName]"
  }}
}}
puts "LIBS $nlibs"
exit
""")
    p = jobs.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, timeout=300, cwd=work)
    out = p.stdout + p.stderr
    faults = [l for l in out.splitlines() if l.startswith("MISSING") or re.search(r"\[(WARNING|ERROR)", l)]
    if p.returncode != 0:
        faults.append(f"openroad exit {p.returncode}: {out[-500:]}")
    macros = [l.split()[1] for l in out.splitlines() if l.startswith("MACRO ")]
    if not macros:
        faults.append("openroad read no macros")
    if f"LIBS {len(lib_paths)}" not in out:
        faults.append(f"openroad did not read the {len(lib_paths)} Liberty files")
    return faults


LIBS = [liberty.lib_path(c, ROOT / "views") for c in corners.SIGNOFF.values()]


def test_openroad_finds_a_liberty_cell_for_every_macro(work):
    assert openroad_faults(COMMITTED, LIBS, work) == []


def test_openroad_check_catches_a_macro_without_liberty_cell(work):
    text = COMMITTED.read_text()
    m = re.search(r"^MACRO (\S+)\n.*?^END \1\n", text, re.M | re.S)
    extra = m.group(0).replace(m.group(1), "rk_no_such_cell")
    bad = work / "extra.lef"
    bad.write_text(text.replace("END LIBRARY", extra + "\nEND LIBRARY"))
    faults = openroad_faults(bad, LIBS, work)
    assert any("MISSING rk_no_such_cell" in f for f in faults), faults
