"""rukeep: a 3.3 V always-on standard-cell library for IHP SG13G2 (sg13_hv_nmos / sg13_hv_pmos).

Importing the package sets GLIBC_TUNABLES (SAME_MATH) in this process's environment, so every
program it starts (ngspice, klayout-pex, OpenROAD, the kit's decks) takes the same maths on
every x86-64 host; the Makefile exports it to the Python processes of the build and the tests."""
import os

# glibc picks exp, log, pow, sin, ... by the CPU it loads on: FMA with AVX2 code, FMA4 code or
# SSE2 code, whose results differ in the last bit.  A simulator's Newton steps and time-step
# control carry that bit into the figures: the independent check's rk_dfrbp_1 CLK rise -> Q rise
# (P3, fast) measured 43.49 ps with the FMA code and 44.37 ps with SSE2, which moved a figure of
# reports/crosscheck.md (worst cell_rise ratio at fast, 0.911 against 0.908), so a report written
# on one host was not what another host's run wrote.  Masked, every host with SSE2 (every
# x86-64) runs the SSE2 code.
SAME_MATH = "glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4"


def same_math(tunables: str = "") -> str:
    """GLIBC_TUNABLES with SAME_MATH in it (other tunables kept)."""
    kept = [t for t in tunables.split(":") if t and not t.startswith("glibc.cpu.hwcaps=")]
    return ":".join(kept + [SAME_MATH])


os.environ["GLIBC_TUNABLES"] = same_math(os.environ.get("GLIBC_TUNABLES", ""))


def cores() -> int:
    """The cores this process may run on (taskset / cgroup affinity, not the machine's count)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)
