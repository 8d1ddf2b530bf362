"""The two-bit dynamic adders and their energy bench (issue 6).

The full supply sweep (python -m rukeep.benches.adder --full) is committed as
reports/adder.json with the report and plot written from it; the build's step
(rukeep.benches.adder.step) re-runs 3.3 V of every sweep on this build's netlists and
compares them.
Here: that the step ran and agreed, that every vector was correct at 3.3 V in
both orderings, that the report is what the sweep gives, and a damaged case
for each of those checks."""
import copy
import json

import pytest

from rukeep import library
from rukeep.benches import adder

from conftest import ROOT


@pytest.fixture(scope="module")
def full():
    if not adder.FULL.exists():
        pytest.fail(f"{adder.FULL} is missing: run python -m rukeep.benches.adder --full")
    return json.loads(adder.FULL.read_text())


@pytest.fixture(scope="module")
def rerun(results):
    lib = results["library"]
    if not isinstance(lib.get("adder"), dict):
        pytest.fail(f"the build's adder step did not run: {lib.get('adder')} {lib.get('errors')}")
    f = adder.OUT / "results.json"
    return json.loads(f.read_text())


def _as_sweep(rerun):
    return {"vectors": rerun["vectors"],
            **{k: {o: {"points": v} for o, v in byo.items()} for k, byo in rerun["points"].items()}}


def test_both_orderings_are_cells():
    assert set(adder.ORDERINGS.values()) <= set(library.cell_names())


def test_vectors_are_the_committed_case():
    v = adder.read_vectors()
    assert len(v) == adder.N_VECTORS == 100
    assert v == adder.make_vectors(adder.SEED)


def test_build_step_agreed(results):
    errs = [e for e in results["library"]["errors"] if e.startswith("adder")]
    assert errs == []


def test_every_vector_correct_at_3v3_in_both_orderings(rerun, full):
    assert adder.checks(_as_sweep(rerun)) == []
    assert adder.checks(full) == []
    for k in ("schematic", "extracted"):
        for o in adder.ORDERINGS:
            assert k in rerun["points"] and o in rerun["points"][k], (k, o)


def test_rerun_matches_the_committed_sweep(rerun, full):
    assert adder.compare(full, rerun) == []


def test_report_matches_the_sweep(full):
    assert adder.report_differences(full) == []


def test_check_catches_a_wrong_vector_at_3v3(rerun):
    bad = copy.deepcopy(rerun)
    p = bad["points"]["extracted"]["cnear"][0]
    assert p["vdd"] == adder.V_TOP
    p["correct"] = rerun["vectors"] - 1
    assert adder.checks(_as_sweep(bad))


def test_compare_catches_a_changed_energy(rerun, full):
    bad = copy.deepcopy(rerun)
    bad["points"]["schematic"]["cfar"][0]["energy_mean"] *= 1.05
    assert adder.compare(full, bad)


def test_report_check_catches_an_edited_report(full, work):
    rep, svg = work / "adder.md", work / "adder.svg"
    adder.write_report(full, rep, svg)
    assert adder.report_differences(full, rep, svg) == []
    rep.write_text(rep.read_text().replace("carry-near", "carry-nea", 1))
    assert adder.report_differences(full, rep, svg)
