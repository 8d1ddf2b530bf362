"""rukeep: a 3.3 V always-on standard-cell library for IHP SG13G2 (sg13_hv_nmos / sg13_hv_pmos)."""
import os


def cores() -> int:
    """The cores this process may run on (taskset / cgroup affinity, not the machine's count)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)
