"""Case c-7's plumbing (tests/c7.py): every gate of the case table has the test that plants it, and
that test is where the map says."""
import re

import c7
from conftest import ROOT


def test_every_gate_of_the_case_has_its_test():
    assert list(c7.case_rows()) == list(c7.GATES)
    for gate, tid in c7.GATES.items():
        f, name = tid.split("::")
        assert re.search(rf"^def {name}\(", (ROOT / "tests" / f).read_text(), re.M), f"{gate}: no {tid}"


def test_assemble_fails_a_gate_whose_test_ran_without_a_row(tmp_path, monkeypatch):
    monkeypatch.setattr(c7, "ROWS", tmp_path / "rows")
    monkeypatch.setattr(c7, "OUT", tmp_path / "c-7.md")
    gate, tid = next(iter(c7.GATES.items()))
    assert c7.assemble(set()) == []                          # none of its tests in the session
    assert c7.assemble({tid}) == [gate]                      # its test ran and wrote nothing
    assert c7.verdict(gate, [("at the limit", "pass", [], ""), ("past it", "fail", ["x: y"], "x:")]) == []
    assert c7.assemble({tid}) == []
    assert c7.verdict(gate, [("past it", "fail", ["x: y", "z: y"], "x:")])   # two faults: not one item
    assert c7.assemble({tid}) == [gate] and "MISSED" in (tmp_path / "c-7.md").read_text()
