"""The two-bit dynamic adders and their energy bench (issue 6).

The full supply sweep (python -m rukeep.benches.adder --full) is committed as
reports/adder.json with the report and plot written from it, and with every vector's
energy, delay and correctness at the check points (3.3 V of every sweep); the build's
step (rukeep.benches.adder.step) re-runs the first SUBSET vectors at those points on
this build's netlists and compares them vector by vector.
Here: that the step ran the subset and agreed, that every vector it ran was correct
at 3.3 V in both orderings, that the committed per-vector data is the sweep's, that the
report is what the sweep gives, and a damaged case for each of those checks (each
tolerance just past its limit, beside the case at the limit that passes)."""
import copy
import json

import pytest

from rukeep import committed, library
from rukeep.benches import adder

# a value just inside / just past REL_TOL (the margin is far above rounding, far below the tolerance)
AT_LIMIT, PAST_LIMIT = adder.REL_TOL * (1 - 1e-6), adder.REL_TOL * (1 + 1e-6)


@pytest.fixture(scope="module")
def full():
    # the committed sweep (HEAD): the build reads the working copy, which make test's last
    # step (python -m rukeep.committed) holds equal to it
    text = committed.head("reports/adder.json")
    if text is None:
        pytest.fail("git holds no reports/adder.json: run python -m rukeep.benches.adder --full and commit it")
    return json.loads(text)


@pytest.fixture(scope="module")
def rerun(results):
    lib = results["library"]
    if not isinstance(lib.get("adder"), dict):
        pytest.fail(f"the build's adder step did not run: {lib.get('adder')} {lib.get('errors')}")
    f = adder.OUT / "results.json"
    return json.loads(f.read_text())


def _committed(full, kind, order):
    """The per-vector data of the committed check point (3.3 V) of one sweep."""
    p = full[kind][order]["points"][0]
    assert p["vdd"] == adder.V_TOP
    return p["per_vector"]


def _rerun_vector(rerun, kind, order):
    """The last vector of the build's subset at one sweep's check point: (number, its per-vector data)."""
    pv = rerun["points"][kind][order][0]["per_vector"]
    return pv["vector"][-1], {key: pv[key][-1] for key in adder.PER_VECTOR}


def test_both_orderings_are_cells():
    assert set(adder.ORDERINGS.values()) <= set(library.cell_names())


def test_vectors_are_the_committed_case():
    v = adder.read_vectors()
    assert len(v) == adder.N_VECTORS == 100
    assert v == adder.make_vectors(adder.SEED)


def test_build_step_agreed(results):
    errs = [e for e in results["library"]["errors"] if e.startswith("adder")]
    assert errs == []


def test_build_step_ran_the_subset(rerun):
    want = list(range(1, adder.SUBSET + 1))
    assert 0 < adder.SUBSET < adder.N_VECTORS
    for k in ("schematic", "extracted"):
        for o in adder.ORDERINGS:
            (p,) = rerun["points"][k][o]
            assert p["vdd"] == adder.V_TOP and p["per_vector"]["vector"] == want, (k, o)


def test_every_vector_correct_at_3v3_in_both_orderings(rerun, full):
    assert adder.checks(adder.as_sweep(rerun)) == []
    assert adder.checks(full) == []
    for k in ("schematic", "extracted"):
        for o in adder.ORDERINGS:
            assert k in rerun["points"] and o in rerun["points"][k], (k, o)


def test_check_catches_a_wrong_vector_at_3v3(rerun):
    bad = copy.deepcopy(rerun)
    p = bad["points"]["extracted"]["cnear"][0]
    assert p["vdd"] == adder.V_TOP
    p["per_vector"]["ok"][0] = False
    p["correct"] -= 1
    assert adder.checks(adder.as_sweep(bad))


def test_rerun_matches_the_committed_sweep(rerun, full):
    assert adder.compare(full, rerun) == []


@pytest.mark.parametrize("key", ["energy", "delay"])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_tolerance_on_one_committed_vector(rerun, full, key, sign):
    """The committed value of one vector moved so that the re-run is REL_TOL above (sign 1) or
    below (sign -1) it: passes at the limit, fails just past it."""
    n, got = _rerun_vector(rerun, "schematic", "cfar")
    for rel, fails in ((AT_LIMIT, False), (PAST_LIMIT, True)):
        bad = copy.deepcopy(full)
        pv = _committed(bad, "schematic", "cfar")
        pv[key][pv["vector"].index(n)] = got[key] / (1 + sign * rel)
        assert bool(adder.compare(bad, rerun)) == fails, (rel, adder.compare(bad, rerun))


def test_compare_catches_a_flipped_vector(rerun, full):
    n, _ = _rerun_vector(rerun, "extracted", "cfar")
    bad = copy.deepcopy(full)
    pv = _committed(bad, "extracted", "cfar")
    i = pv["vector"].index(n)
    pv["ok"][i] = not pv["ok"][i]
    assert adder.compare(bad, rerun)


def test_compare_catches_a_missing_vector(rerun, full):
    n, _ = _rerun_vector(rerun, "extracted", "cnear")
    bad = copy.deepcopy(full)
    pv = _committed(bad, "extracted", "cnear")
    i = pv["vector"].index(n)
    for key in adder.PER_VECTOR:
        del pv[key][i]
    assert adder.compare(bad, rerun)


def test_committed_per_vector_data_is_the_sweeps(full):
    assert adder.per_vector_errors(full) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_per_vector_check_tolerance_on_the_mean(full, sign):
    """One vector's committed energy moved so that the mean over the vectors is REL_TOL off the
    point's: passes at the limit, fails just past it."""
    p = full["extracted"]["cfar"]["points"][0]
    shift = adder.means(p["per_vector"])["energy_mean"] - p["energy_mean"]
    for rel, fails in ((AT_LIMIT, False), (PAST_LIMIT, True)):
        bad = copy.deepcopy(full)
        pv = _committed(bad, "extracted", "cfar")
        pv["energy"][0] += (sign * rel * p["energy_mean"] - shift) * len(pv["energy"])
        assert bool(adder.per_vector_errors(bad)) == fails, (rel, adder.per_vector_errors(bad))


def test_per_vector_check_catches_missing_and_miscounted_vectors(full):
    bad = copy.deepcopy(full)
    pv = _committed(bad, "schematic", "cnear")
    for key in adder.PER_VECTOR:
        del pv[key][-1]
    assert adder.per_vector_errors(bad)
    bad = copy.deepcopy(full)
    _committed(bad, "schematic", "cnear")["ok"][0] = False
    assert adder.per_vector_errors(bad)
    bad = copy.deepcopy(full)
    del bad["schematic"]["cnear"]["points"][0]["per_vector"]
    assert adder.per_vector_errors(bad)


def test_compact_keeps_per_vector_data_at_the_check_points_only():
    pv = {"vector": [1], "ok": [True], "energy": [1e-12], "delay": [1e-9]}
    pt = lambda v: {"vdd": v, "correct": 1, "faults": [], "runs": [], "per_vector": pv}  # noqa: E731
    res = {"vectors": 1, **{k: {o: {"cell": c, "points": [pt(adder.V_TOP), pt(adder.V_TOP - adder.V_STEP)]}
                                for o, c in adder.ORDERINGS.items()} for k in ("schematic", "extracted")},
           "checks": {"kit_models_3v3": {"extracted": {o: pt(adder.V_TOP) for o in adder.ORDERINGS}}}}
    out = adder.compact(res)
    for k in ("schematic", "extracted"):
        for o in adder.ORDERINGS:
            top, low = out[k][o]["points"]
            assert top["per_vector"] == pv and "per_vector" not in low and "runs" not in top
    assert all("per_vector" not in p for p in out["checks"]["kit_models_3v3"]["extracted"].values())


def test_report_matches_the_sweep(full):
    diffs = (committed.check("reports/adder.md", adder.render_report(full))
             + committed.check("reports/adder.svg", adder.render_svg(full)))
    assert not diffs, "\n".join(diffs)


def test_report_check_catches_an_edited_report(full, work):
    rep, svg = work / "adder.md", work / "adder.svg"
    adder.write_report(full, rep, svg)
    assert adder.report_differences(full, rep, svg) == []
    rep.write_text(rep.read_text().replace("carry-near", "carry-nea", 1))
    assert adder.report_differences(full, rep, svg)
