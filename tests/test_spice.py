"""The one ngspice layer (rukeep/spice.py): what counts as a failed run, the re-run of a run
killed from outside, the readers and the PWL pieces."""
import subprocess

import pytest

from rukeep import corners, spice

TYP = corners.corner("typ")
RC = "V1 a 0 pwl({})\nR1 a b 1k\nC1 b 0 1p\n"


def deck(body: str, control: str) -> str:
    return spice.header("rukeep test", TYP) + body + ".control\n" + control + ".endc\n.end\n"


def test_a_good_run_and_an_empty_measurement(work):
    pts = spice.ramps([(0, 0), (1, 1)], 0.1, 5)
    out = spice.run(deck(RC.format(spice.pwl(pts, 3.3)),
                         "tran 10p 5n\nmeas tran vb find v(b) at=4n\nmeas tran late find v(b) at=9n\n"
                         'echo "R key=k vb=$&vb late=$&late"\n'), work, "rc")
    (r,) = spice.records(out)
    assert r["key"] == "k" and 3.0 < r["vb"] < 3.3
    assert r["late"] is None          # measured nothing: the bench's to judge, not a failed run


@pytest.mark.parametrize("body, words", [
    (".include /nonexistent/model.sp\n" + RC.format("0 0 1n 1"), "Could not find include file"),
    ("M1 a b 0 0 no_such_model\n" + RC.format("0 0 1n 1"), "could not find a valid modelname"),
])
def test_a_failed_run_is_named(work, body, words):
    with pytest.raises(spice.SpiceError) as e:
        spice.run(deck(body, "op\n"), work, "the bench's label")
    assert "the bench's label" in str(e.value) and words in str(e.value) and str(work) in str(e.value)


def test_a_solve_that_gives_up_is_a_failed_run_though_ngspice_exits_0(work):
    """A floating node: the DC solve gives up (singular matrix, source stepping failed) and the
    control block goes on to exit 0; the log decides."""
    d = deck("I1 0 a 1m\nC1 a 0 1p\n", 'op\necho "R key=k"\n')
    with pytest.raises(spice.SpiceError, match="exit 0.*(singular matrix|source stepping failed)"):
        spice.run(d, work, "floating")
    assert "source stepping failed" in spice.run(d, work, "floating", tolerate="source stepping failed")


def test_a_tolerated_message_is_the_benchs_to_handle(work):
    body = ".include /nonexistent/model.sp\n" + RC.format("0 0 1n 1")
    assert "Could not find include file" in spice.run(deck(body, "op\n"), work, "x", tolerate="could not find include")


class _Killed:
    """subprocess.run that reports a kill by a signal `kills` times, then runs for real."""

    def __init__(self, kills):
        self.kills, self.calls, self.real = kills, 0, subprocess.run

    def __call__(self, *a, **kw):
        self.calls += 1
        if self.calls <= self.kills:
            return subprocess.CompletedProcess(a[0], -9, "", "")
        return self.real(*a, **kw)


@pytest.mark.parametrize("kills, fails", [(spice.KILLED_RETRIES, False), (spice.KILLED_RETRIES + 1, True)])
def test_a_killed_run_is_run_again_a_counted_number_of_times(work, monkeypatch, kills, fails):
    fake = _Killed(kills)
    monkeypatch.setattr(spice.subprocess, "run", fake)
    d = deck(RC.format("0 0 1n 1"), "op\n")
    if fails:
        with pytest.raises(spice.SpiceError, match="killed"):
            spice.run(d, work, "rc")
        assert fake.calls == spice.KILLED_RETRIES + 1
    else:
        spice.run(d, work, "rc")
        assert fake.calls == kills + 1


def test_binary_rawfile(work):
    spice.run(deck(RC.format("0 0 1n 3.3"), f"tran 10p 3n\nset filetype=binary\nwrite {work}/t.raw v(b)\n"),
              work, "raw")
    w = spice.read_raw(work / "t.raw")
    assert set(w) == {"time", "v(b)"} and len(w["time"]) == len(w["v(b)"]) > 10
    assert w["time"][0] == 0 and abs(w["time"][-1] - 3e-9) < 1e-15 and 1.0 < w["v(b)"][-1] < 3.3
    (work / "bad.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(spice.SpiceError, match="not a binary rawfile"):
        spice.read_raw(work / "bad.raw")


def test_ramps_and_pwl():
    pts = spice.ramps([(0, 0), (1, 1), (2, 1), (3, 0)], 0.05, 4)
    assert pts == [(0.0, 0), (1, 0), (1.05, 1), (3, 1), (3.05, 0), (4, 0)]
    assert spice.pwl(pts[:3], 3.3) == "0n 0 1n 0 1.05n 3.3"
