"""The one pool of running programs (rukeep/jobs.py): never more programs at once than JOBS, across
threads and processes; a program that asks for several slots gets them all at once and is not
starved; a dead holder's slot comes free; a nested slot takes none."""
import os
import subprocess
import sys
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import pytest

from rukeep import jobs

# a program that records when it starts and ends (one line each, appended atomically)
PROG = ("import os, sys, time\n"
        "f = sys.argv[1]\n"
        "os.write(os.open(f, os.O_WRONLY | os.O_APPEND | os.O_CREAT), f'{time.time()} 1 {sys.argv[2]}\\n'.encode())\n"
        "time.sleep(float(sys.argv[3]))\n"
        "os.write(os.open(f, os.O_WRONLY | os.O_APPEND | os.O_CREAT), f'{time.time()} -1 {sys.argv[2]}\\n'.encode())\n")


@pytest.fixture
def pool(work, monkeypatch):
    def make(n):
        monkeypatch.setenv("RUKEEP_JOBS", str(n))
        monkeypatch.setenv("RUKEEP_SLOTS", str(work / "slots"))
        return work / "events.txt"
    return make


def _record(events, tag, seconds=0.2, slots=1):
    jobs.run([sys.executable, "-c", PROG, str(events), f"{tag}:{slots}", str(seconds)], slots=slots, check=True)


def _most_at_once(events):
    """The largest number of slots held at once, from the programs' own start / end records."""
    rows = sorted((float(t), int(d), tag) for t, d, tag in (l.split() for l in events.read_text().splitlines()))
    now = most = 0
    for _, d, tag in rows:
        now += d * int(tag.split(":")[1])
        most = max(most, now)
    return most


@pytest.mark.parametrize("n", [1, 2, 3])
def test_never_more_programs_than_slots_across_threads(pool, n):
    events = pool(n)
    with ThreadPoolExecutor(max_workers=3 * n + 1) as ex:
        list(ex.map(lambda k: _record(events, f"t{k}"), range(3 * n + 1)))
    assert _most_at_once(events) == n          # the pool is used to its limit, and not one past it


def _in_process(args):
    events, k = args
    _record(events, f"p{k}")


def test_never_more_programs_than_slots_across_processes(pool):
    events = pool(2)
    jobs.folder()
    with ProcessPoolExecutor(max_workers=5) as ex:
        list(ex.map(_in_process, [(events, k) for k in range(7)]))
    assert _most_at_once(events) == 2


def test_a_program_with_several_threads_takes_its_slots_all_at_once(pool):
    events = pool(2)
    with ThreadPoolExecutor(max_workers=4) as ex:
        futs = [ex.submit(_record, events, f"s{k}", 0.1) for k in range(6)]
        big = ex.submit(_record, events, "big", 0.2, 2)
        for f in futs + [big]:
            f.result()
    assert _most_at_once(events) == 2
    # while the two-slot program ran, nothing else did
    rows = sorted((float(t), int(d), tag) for t, d, tag in (l.split() for l in events.read_text().splitlines()))
    start = next(t for t, d, tag in rows if tag == "big:2" and d == 1)
    end = next(t for t, d, tag in rows if tag == "big:2" and d == -1)
    assert not [tag for t, d, tag in rows if start < t < end]


def test_a_two_slot_program_is_not_starved_by_a_stream_of_short_ones(pool):
    """Three threads keep one-slot programs running back to back; the two-slot program asked
    for after the stream started runs before the stream has run many more (a count, not seconds)."""
    events = pool(2)
    stop = threading.Event()
    counter = []

    def stream(k):
        while not stop.is_set():
            _record(events, f"r{k}", 0.05)
            counter.append(1)

    with ThreadPoolExecutor(max_workers=4) as ex:
        streams = [ex.submit(stream, k) for k in range(3)]
        while len(counter) < 4:
            threading.Event().wait(0.01)
        before = len(counter)
        _record(events, "big", 0.05, 2)
        after = len(counter)
        stop.set()
        for s in streams:
            s.result()
    assert after - before <= 6


def test_a_dead_holder_frees_its_slot(pool):
    pool(1)
    holder = subprocess.Popen([sys.executable, "-c",
                               "import time, sys; from rukeep import jobs\n"
                               "with jobs.slot():\n    print('held', flush=True); time.sleep(60)"],
                              stdout=subprocess.PIPE, text=True, cwd=os.path.dirname(os.path.dirname(__file__)),
                              env=dict(os.environ))
    assert holder.stdout.readline().strip() == "held"
    taken = threading.Event()

    def take():
        with jobs.slot():
            taken.set()

    t = threading.Thread(target=take)
    t.start()
    assert not taken.wait(0.5)          # the only slot is held
    holder.kill()
    holder.wait()
    t.join(10)
    assert taken.is_set()


def test_a_nested_slot_takes_none(pool):
    pool(1)
    with jobs.slot():
        with jobs.slot():               # with one slot, a nested take that waited would hang here
            pass
