import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def results():
    f = ROOT / "build" / "results.json"
    if not f.exists():
        pytest.fail("build/results.json is missing: run `make` (the build) first")
    return json.loads(f.read_text())


@pytest.fixture
def work(tmp_path):
    """A scratch folder under build/ (git-ignored) for damaged copies."""
    d = ROOT / "build" / "test" / tmp_path.name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d
