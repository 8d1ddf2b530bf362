"""Waveforms written by ngspice `wrdata` (set wr_singlescale, wr_vecnames), and what the
check computes from them: crossing times by linear interpolation between the solver's
own time points, 20-80 % transition times, trapezoid integrals (charge, energy),
extremes over a window.  Times in s, voltages in V, currents in A."""
from __future__ import annotations

import bisect


class WaveError(Exception):
    pass


class Wave:
    def __init__(self, names: list, rows: list):
        self.names = names
        self.cols = {n: [r[k] for r in rows] for k, n in enumerate(names)}
        self.t = self.cols[names[0]]

    def __getitem__(self, name: str) -> list:
        try:
            return self.cols[name]
        except KeyError:
            raise WaveError(f"no vector {name} (have {self.names})") from None


def read(text: str) -> Wave:
    lines = [l.split() for l in text.splitlines() if l.strip()]
    if len(lines) < 3:
        raise WaveError("empty waveform file")
    names = [n.lower() for n in lines[0]]
    rows = [[float(x) for x in l] for l in lines[1:]]
    if any(len(r) != len(names) for r in rows):
        raise WaveError("ragged waveform file")
    return Wave(names, rows)


def crossings(t: list, v: list, level: float, rising: bool, t0: float = None, t1: float = None) -> list:
    """Times at which v crosses level in the given direction within [t0, t1]."""
    out = []
    lo = 1 if t0 is None else max(1, bisect.bisect_left(t, t0))
    for k in range(lo, len(t)):
        if t1 is not None and t[k - 1] > t1:
            break
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            tc = t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
            if (t0 is None or tc >= t0) and (t1 is None or tc <= t1):
                out.append(tc)
    return out


def cross(t: list, v: list, level: float, rising: bool, t0: float, t1: float = None) -> float:
    """The first crossing after t0 (None if there is none)."""
    c = crossings(t, v, level, rising, t0, t1)
    return c[0] if c else None


def edge(t: list, v: list, vdd: float, rising: bool, t0: float, t1: float = None) -> dict:
    """One edge of v after t0: its 50 % time (the first 50 % crossing in the direction),
    its 20-80 % transition (the last 20 % (80 %) crossing before, the first 80 % (20 %)
    crossing after the 50 % point), or None when v does not cross 50 % in the window."""
    t50 = cross(t, v, 0.5 * vdd, rising, t0, t1)
    if t50 is None:
        return None
    a, b = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    before = crossings(t, v, a, rising, t0, t50)
    after = cross(t, v, b, rising, t50, t1)
    if not before or after is None:
        return None
    return {"t50": t50, "slew": after - before[-1]}


def at(t: list, v: list, x: float) -> float:
    k = bisect.bisect_left(t, x)
    if k <= 0:
        return v[0]
    if k >= len(t):
        return v[-1]
    f = (x - t[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 0.0
    return v[k - 1] + f * (v[k] - v[k - 1])


def integral(t: list, y: list, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1], the ends interpolated."""
    k0 = bisect.bisect_right(t, t0)
    k1 = bisect.bisect_left(t, t1)
    xs = [t0] + t[k0:k1] + [t1]
    ys = [at(t, y, t0)] + y[k0:k1] + [at(t, y, t1)]
    return sum(0.5 * (ys[k] + ys[k - 1]) * (xs[k] - xs[k - 1]) for k in range(1, len(xs)))


def extremes(t: list, v: list, t0: float, t1: float) -> tuple:
    """(min, max) of v over [t0, t1]."""
    k0 = bisect.bisect_left(t, t0)
    k1 = bisect.bisect_right(t, t1)
    seg = v[k0:k1] + [at(t, v, t0), at(t, v, t1)]
    return min(seg), max(seg)
