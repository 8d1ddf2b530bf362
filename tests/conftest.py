import json
import os
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"

import c7  # noqa: E402 (tests/, beside this file)


@pytest.fixture(scope="session")
def results():
    f = ROOT / "build" / "results.json"
    if not f.exists():
        pytest.fail("build/results.json is missing: run `make` (the build) first")
    return json.loads(f.read_text())


@pytest.fixture
def work(tmp_path):
    """A scratch folder under build/ (git-ignored) for damaged copies: one per test and worker."""
    d = ROOT / "build" / "test" / os.environ.get("PYTEST_XDIST_WORKER", "main") / tmp_path.name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


# --------------------------------------------------------------------------- progress
# A line as each test file finishes (its tests, failures, the seconds its tests took, the time
# since the run began), and one for every test that took over SLOW_TEST seconds: a long run
# must not look hung.  Counted on the process that reports (pytest-xdist's controller).
SLOW_TEST = 60.0
_files = {}          # file -> [tests, done, failed, seconds]
_tests = set()       # c7.test_id of every test in the session
_t0 = time.time()


def _count(nodeids):
    for nid in nodeids:
        _tests.add(c7.test_id(nid))
        _files.setdefault(nid.split("::")[0], [0, 0, 0, 0.0])[0] += 1


def pytest_collection_finish(session):
    if not _files and not os.environ.get("PYTEST_XDIST_WORKER"):
        _count(item.nodeid for item in session.items)


def pytest_xdist_node_collection_finished(node, ids):
    if not _files:            # every worker collects the same tests
        _count(ids)


def pytest_runtest_logreport(report):
    if os.environ.get("PYTEST_XDIST_WORKER"):
        return
    f = _files.get(report.nodeid.split("::")[0])
    if f is None:
        return
    f[3] += report.duration
    if report.failed and report.when != "teardown":
        f[2] += 1
    el = int(time.time() - _t0)
    tr = _reporter()
    if report.when == "call" and report.duration > SLOW_TEST and tr:
        _line(tr, f"  {report.nodeid} {report.outcome} {report.duration:.0f} s   (elapsed {el // 60}:{el % 60:02d})")
    if report.when == "teardown":
        f[1] += 1
        if f[1] == f[0] and tr:
            files_done = sum(1 for v in _files.values() if v[1] == v[0])
            _line(tr, f"[{files_done}/{len(_files)}] {report.nodeid.split('::')[0]}: {f[0]} tests, "
                          f"{f[2]} failed, {f[3]:.0f} s   (elapsed {el // 60}:{el % 60:02d})")


_config = []


def pytest_configure(config):
    _config.append(config)


# --------------------------------------------------------------------------- case c-7
# its rows come from the tests of several files (tests/c7.py); the process that reports (pytest-xdist's
# controller) clears them before the tests start and puts them together at the end
def pytest_sessionstart(session):
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        c7.clear()


def pytest_sessionfinish(session, exitstatus):
    if os.environ.get("PYTEST_XDIST_WORKER"):
        return
    wrong = c7.assemble(_tests)
    if wrong:
        tr = _reporter()
        if tr:
            _line(tr, f"case c-7: no row or a miss for: {', '.join(wrong)} (build/cases/c-7.md)")
        if session.exitstatus == 0:
            session.exitstatus = 1


def _line(tr, text: str):
    """A line of its own, also after a row of progress dots."""
    if getattr(tr._tw, "width_of_current_line", 0):
        tr._tw.line()
    tr.write_line(text)


def _reporter():
    return _config[0].pluginmanager.get_plugin("terminalreporter") if _config else None
