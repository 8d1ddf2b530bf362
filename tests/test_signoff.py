"""The build's sign-off results: every cell DRC-clean between taps, LVS-matched,
the abutment array DRC-clean, and no cell equal to a kit cell."""
import pytest

from rukeep import library
from rukeep import row as R

ISSUE2_CELLS = ([f"rk_inv_{k}" for k in (1, 2, 4, 8)] + [f"rk_buf_{k}" for k in (1, 2, 4, 8)]
                + ["rk_tiehi", "rk_tielo", "rk_tap"] + [f"rk_fill_{k}" for k in (1, 2, 4, 8)])


def test_row_cells_exist():
    names = library.cell_names()
    missing = [c for c in ISSUE2_CELLS if c not in names]
    assert not missing, f"row cells missing: {missing}"


def test_every_cell_was_built(results):
    assert sorted(results["cells"]) == library.cell_names()


@pytest.mark.parametrize("name", library.cell_names())
def test_cell_signed_off(results, name):
    r = results["cells"][name]
    assert not r["errors"], r["errors"]
    assert r["drc_errors"] == 0, r["drc"]
    assert r["lvs_match"] is True, r["lvs"]


@pytest.mark.parametrize("name", library.cell_names())
def test_cell_on_the_row_grid(results, name):
    r = results["cells"][name]
    assert r["height"] == R.ROW_H
    sites = r["width"] / R.SITE_W
    assert abs(sites - round(sites)) < 1e-9, f"{name} is {r['width']} um wide, not a whole number of sites"


def test_abutment_array_clean(results):
    lib = results["library"]
    assert lib["abutment_drc_errors"] == 0, lib["abutment_drc"]


def test_no_kit_cell_copied(results):
    lib = results["library"]
    assert lib["xor_pairs_compared"] > 0
    assert lib["xor_equal"] == []


def test_inv_1_area_target(results):
    # issue 2: at most half of the public 3.3 V library's inv_1 (1.92 x 7.14 um)
    r = results["cells"]["rk_inv_1"]
    assert r["width"] * r["height"] <= 0.5 * 1.92 * 7.14
