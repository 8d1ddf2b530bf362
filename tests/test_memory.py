"""Memory-side cells (issue 5): the long-hold benches on extracted netlists (run by the build,
rukeep.benches.memory.step), the arrays abutted, and a gate-level test of small arrays built from the
cells' Verilog models against behavioural references (tests/cases/memory/)."""
import json
import re

import pytest

from rukeep import committed, jobs, library, verilog
from rukeep.benches import memory

import c7
from conftest import CASES, ROOT

MEM_CELLS = ["rk_lbit", "rk_rdport", "rk_rom1", "rk_rom0", "rk_cam", "rk_prech", "rk_foot", "rk_keep", "rk_bout"]
ARRAYS = CASES / "memory"


@pytest.fixture(scope="module")
def mem():
    f = ROOT / "build" / "memory" / "results.json"
    if not f.exists():
        pytest.fail("build/memory/results.json is missing: the build's memory step did not run")
    return json.loads(f.read_text())


def test_memory_cells_exist():
    assert set(MEM_CELLS) <= set(library.cell_names())


def test_benches_ran_without_error(mem):
    assert mem["errors"] == [], mem["errors"]
    assert mem["source"] == "pex", "the benches must run on extracted netlists"


@pytest.mark.parametrize("line", sorted(memory.LINES))
def test_long_hold_with_keeper(mem, line):
    h = [r for r in mem["hold"] if r["line"] == line and r["keeper"]]
    assert len(h) == 1
    h = h[0]
    assert h["cells"] >= 16 and h["seconds"] >= 1e-3
    assert h["corner"][0] == "mos_ff" and h["corner"][2] >= 125
    assert h["vpre"] > 0.99 * h["corner"][1], "the line was not precharged before the hold"
    assert memory.held(h), h


@pytest.mark.parametrize("line", sorted(memory.LINES))
def test_long_hold_fails_without_keeper(mem, line):
    """The damaged case of the long-hold check: the same line with rk_keep removed."""
    h = [r for r in mem["hold"] if r["line"] == line and not r["keeper"]]
    assert len(h) == 1
    assert not memory.held(h[0]), h[0]
    assert memory.checks({"hold": mem["hold"], "errors": []}) == []


# case c-7: one line's droop just inside and just past HOLD_LIMIT, the other lines as measured
NEAR, PAST = 0.999, 1.001


def _hold_tries(mem: dict, keeper: bool) -> list:
    """For each line in turn, the record of that line (with or without its keeper) given a droop
    of NEAR and PAST x HOLD_LIMIT, the other records as measured: memory.checks (what the build
    judges by) must pass the side the gate wants and fail the other, naming that line alone."""
    tries = []
    for line in sorted(memory.LINES):
        for f in (NEAR, PAST):
            droop = f * memory.HOLD_LIMIT
            planted = [dict(h, droop=droop) if (h["line"], h["keeper"]) == (line, keeper) else h for h in mem["hold"]]
            want = "pass" if (f == NEAR) == keeper else "fail"
            item = f"hold {line}: " if keeper else f"hold {line} without keeper: "
            tries.append((f"{line} {'with' if keeper else 'without'} keeper: droop {droop:.4f} of VDD", want,
                          memory.checks({"hold": planted, "errors": []}), item))
    return tries


def test_hold_check_one_keeper_line_at_and_just_past_its_limit(mem):
    """A line with its keeper holds at a droop of 0.0999 VDD and fails at 0.1001 VDD."""
    assert memory.checks({"hold": mem["hold"], "errors": []}) == []
    wrong = c7.verdict("long hold of a line with its keeper", _hold_tries(mem, True))
    assert wrong == [], "\n".join(wrong)


def test_hold_check_one_keeperless_line_at_and_just_past_its_limit(mem):
    """A line without its keeper must droop past the limit: at 0.1001 VDD the check passes, at
    0.0999 VDD it fails (the bench could not have failed)."""
    wrong = c7.verdict("long hold without keeper must fail", _hold_tries(mem, False))
    assert wrong == [], "\n".join(wrong)


def test_arrays_abutted_drc_clean(mem):
    ad = mem["arrays"]
    assert set(ad["arrays"]) == {f"rk_arr_{a}" for a in memory.ARRAYS}
    assert ad["errors"] == 0, ad["summary"]


@pytest.mark.parametrize("corner", sorted(memory.FUNC_CORNERS))
@pytest.mark.parametrize("line", sorted(memory.LINES))
def test_extracted_line_agrees_with_models(mem, line, corner):
    f = [r for r in mem["functional"] if r["line"] == line and r["corner"] == corner]
    assert len(f) == 1 and f[0]["agree"], f


def test_functional_check_catches_a_wrong_model(mem, work):
    """Damaged case: rk_rom1's model with rk_rom0's body must disagree with the extracted ROM line."""
    f = [r for r in mem["functional"] if r["line"] == "rom" and r["corner"] == "typ"][0]
    assert memory.icarus_samples("rom", "typ", work / "ok") == f["model"]
    bad = verilog.cell_model("rk_rom0").replace("module rk_rom0", "module rk_rom1")
    model = memory.icarus_samples("rom", "typ", work / "bad", {"rk_rom1": bad})
    assert not memory.agree(f["spice"], model)


def test_energy_benches_read_correctly(mem):
    for kind in memory.LINES:
        assert mem["energy"][kind]["reads_correctly"], kind


def test_committed_report_is_this_runs(mem):
    diffs = committed.check("reports/memory.md", memory.report_text(mem))
    assert not diffs, "\n".join(diffs)


@pytest.mark.parametrize("name", ["rk_rdport", "rk_rom1", "rk_cam", "rk_foot", "rk_keep", "rk_lbit"])
def test_design_choices_on_the_schematic(name):
    text = (ROOT / "cells" / name / f"{name}.sch").read_text()
    words = {"rk_rdport": ("next to RBL", "footer"), "rk_rom1": ("next to BL", "rk_foot"),
             "rk_cam": ("next to ML", "dual-rail", "rk_foot"), "rk_foot": ("footer",),
             "rk_keep": ("keeper",), "rk_lbit": ("latest signal",)}[name]
    flat = re.sub(r"\s+", " ", text)
    for w in words:
        assert w in flat, f"{name}.sch does not state '{w}'"


# --------------------------------------------------------------------------- gate level
def _models(damage: bool = False) -> str:
    out = ["`timescale 1ns / 1ps"]
    for n in MEM_CELLS:
        if n == "rk_lbit" and damage:
            info = library.cell_info(n)
            info["latch"] = dict(info["latch"], enable=info["latch"]["data_in"], data_in=info["latch"]["enable"])
            out.append(verilog.module_text(n, info, verilog.cell_pins(n)))
        else:
            out.append(verilog.cell_model(n))
    return "\n".join(out)


def _run_arrays(work, models: str) -> tuple:
    (work / "models.v").write_text(models)
    srcs = [str(work / "models.v")] + [str(ARRAYS / f) for f in ("rf8x8.v", "rom16x8.v", "cam4x8.v", "tb.v")]
    p = jobs.run(["iverilog", "-g2012", "-o", str(work / "tb.vvp")] + srcs, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = jobs.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True, timeout=300)
    m = re.search(r"RESULT errors=(\d+) checks=(\d+)", p.stdout)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    return int(m.group(1)), int(m.group(2))


def test_arrays_pass_random_test(work):
    errors, checks = _run_arrays(work, _models())
    assert checks >= 200
    assert errors == 0


def test_bit_cell_with_we_and_d_swapped_fails(work):
    errors, checks = _run_arrays(work, _models(damage=True))
    assert errors > 0
