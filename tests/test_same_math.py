"""Every program the project runs takes the same maths on every host (rukeep.SAME_MATH).

glibc picks exp, pow, ... by the CPU it loads on, and its FMA code and its SSE2 code differ in
the last bit of some results.  A simulator carries that bit into the figures (rukeep/__init__.py:
a P3 delay of the independent check moved by 2 %), so a committed report held only on hosts of
the CPU it was written on.  KNOWN are inputs where the two differ, read on this machine (an AMD
EPYC with FMA and AVX2) with GLIBC_TUNABLES unset and set: the SSE2 result, then the FMA one.
A program started without SAME_MATH on such a host gives the FMA values and fails here; on a
host without FMA every program gives the SSE2 values, which is what SAME_MATH makes of the others."""
import json
import math
import subprocess
import sys

import rukeep
from rukeep import jobs, kit
from rukeep.block import Flow
from rukeep.crosscheck.sim import Runner

KNOWN = [  # (function, x, SSE2 result, FMA result); pow is x ** 0.37
    ("exp", 8.758060614355948, 6361.761696965314, 6361.761696965313),
    ("exp", -41.676586219610215, 7.944902652799338e-19, 7.944902652799337e-19),
    ("exp", 27.506560502230627, 882973037724.3191, 882973037724.319),
    ("exp", 39.099317127736526, 9.563517893165946e+16, 9.563517893165947e+16),
    ("pow", 2.4926107833119566, 1.40204564810226, 1.4020456481022598),
    ("pow", 4.404870577460127, 1.7308333970421215, 1.7308333970421217),
    ("pow", 2.123781139897927, 1.321388768577331, 1.3213887685773307),
    ("pow", 0.23326586027156715, 0.5835860975287708, 0.5835860975287709),
]
INPUTS = json.dumps([(f, x) for f, x, _, _ in KNOWN])
CODE = ("import json, math, sys; print(json.dumps([math.exp(x) if f == 'exp' else math.pow(x, 0.37) "
        "for f, x in json.loads(sys.argv[1])]))")


def faults(values: list, who: str) -> list:
    """Each KNOWN input whose result is not the SSE2 one, named."""
    return [f"{who}: {f}({x}) = {v!r}, not {sse2!r} (glibc's SSE2 code)" + (" but its FMA code's" if v == fma else "")
            for (f, x, sse2, fma), v in zip(KNOWN, values) if v != sse2]


def child(env: dict) -> list:
    p = subprocess.run([sys.executable, "-c", CODE, INPUTS], env=env, capture_output=True, text=True, check=True)
    return json.loads(p.stdout)


def test_known_values_tell_the_two_codes_apart():
    assert all(sse2 != fma for _, _, sse2, fma in KNOWN)
    assert faults([fma for *_, fma in KNOWN], "FMA") and not faults([s for _, _, s, _ in KNOWN], "SSE2")


def test_this_process_takes_the_same_maths():
    """The tests' (and the build's) own Python: make exports GLIBC_TUNABLES before it starts."""
    got = [math.exp(x) if f == "exp" else math.pow(x, 0.37) for f, x, _, _ in KNOWN]
    bad = faults(got, "this Python")
    assert not bad, "\n".join(bad + [f"run it through make, or with GLIBC_TUNABLES={rukeep.SAME_MATH}"])


def test_every_way_the_project_starts_a_program_takes_the_same_maths(tmp_path):
    """The kit's tools (kit.env: ngspice, klayout-pex, xschem), the pool (jobs.run), the
    independent check's ngspice runner and the block flow's environment."""
    bad = []
    p = jobs.run([sys.executable, "-c", CODE, INPUTS], env=kit.env(), capture_output=True, text=True, check=True)
    bad += faults(json.loads(p.stdout), "jobs.run with kit.env()")
    p = jobs.run([sys.executable, "-c", CODE, INPUTS], capture_output=True, text=True, check=True)
    bad += faults(json.loads(p.stdout), "jobs.run")
    bad += faults(child(Runner(1)._prepare(tmp_path / "xc")), "crosscheck Runner")
    bad += faults(child(Flow(work=tmp_path / "flow").env()), "block Flow")
    assert not bad, "\n".join(bad)


def test_same_math_keeps_other_tunables_and_replaces_a_hwcaps_mask():
    assert rukeep.same_math("") == rukeep.SAME_MATH
    assert rukeep.same_math("glibc.malloc.check=3:glibc.cpu.hwcaps=-AVX512F") == \
        "glibc.malloc.check=3:" + rukeep.SAME_MATH
