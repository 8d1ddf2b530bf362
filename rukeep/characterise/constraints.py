"""Constraints of latches and flip-flops, by a bracketed search on the sequential bench
(seqbench.py): setup / hold of data to the closing (latch) / capture (flip-flop) edge, recovery /
removal of a flip-flop's clear / preset, and the minimum pulse widths of the clock / enable and of
clear / preset.

Every constraint is the switch from failing to passing of a time tau in CONSTRAINT_RANGE, found
to a bracket [fails, passes] of CONSTRAINT_RES, all keys of one round in one deck, after one
reference run of every key at the passing end.  key -> bench(key, tau):
 setup / hold of data (dv = the data value after its edge), over data slew a x
   clock slew b;
 recovery / removal of an asynchronous clear / preset of a flip-flop: it is released
   tau before (recovery: the edge captures the new data) / after (removal: the edge is
   still ignored) the capture edge, over its slew a x clock slew b (CONSTRAINT_SLEWS);
 min_pulse_width: the shortest pulse (tau = its width, 50 % to 50 %, at the second
   slew index) of the clock's active level (a flip-flop: also the inactive one, in
   which the master follows the data) and of clear / preset that still does its job.
Pass criterion (PUSHOUT, GLITCH): where the observed output switches (clock->Q, or a
transparent latch's D->Q), it must switch no more than PUSHOUT later after its event
than in the reference run; where it must hold, it may move by less than GLITCH * VDD;
always it ends at the wanted level.  Pulse widths: the wanted level at the end.

Each search (search_windows, Bracket) moves its bracket by that criterion alone; where a run also
gives a margin (ConstraintSearch.margin: ln(limit / observed push-out or excursion), nearly a
straight line in tau near the switch) it places the next run: regula falsi with the Illinois
weights, or a secant through the usable runs nearest the switch, or Newton with a slope guessed
from a neighbouring table point, each run moved CLOSE steps from the estimate towards the far
end, so that a good estimate closes the bracket in two runs.  Without a margin (an output that
stops switching, a step-like removal) the run goes to the middle: a bisection.  The ITP schedule
keeps every window within the runs of a bisection + SEARCH_SLACK, however the margins mislead.
Against the bisection used before (same criterion; rk_lbit, rk_dlhq_1, rk_lgcp_1, rk_dfrbp_1 at
typ, slow and fast): 6840 search runs instead of 10395 (stage 0 -14 %, 1 -27 %, 2 -45 %), 861
ngspice CPU-s instead of 1394, every time within one step (4.81 ps at most) of the bisection's.

In three stages over each table:
 0. the table's four corners (and the pulse widths) over the whole window;
 1. the middle row / column points, in a window of +-STAGE_WINDOW[1] around the bilinear
    interpolation of the corners;
 2. the rest, in +-STAGE_WINDOW[2] around the interpolation of the 3 x 3 points found by then.
A window end that no run moved away from is not known to bound the time: the search goes on
from there to the end of the whole window (at once where the margins point beyond it), so every
time is found as from the whole window, within one step; the windows only save runs.
"""
from __future__ import annotations

import itertools
import math
from pathlib import Path

from ..libread import bilinear
from ..spice import fmt
from .bench import LOADS, SLEWS, CharError, Dut, full_ramp, ramp
from .seqbench import expect, prep, run_seq_points


# ns: 5 x 5 constraint tables (setup, hold, recovery, removal) over the whole slew range.  A 7 x 7
# sweep at typ of rk_lbit, rk_dlhq_1, rk_lgcp_1 and rk_dfrbp_1 shows a kink near 0.35-0.8 ns clock
# slew; these five indices interpolate all 7 x 7 points within 20.6 ps, the 3 x 3 (0.06, 0.35, 1.6)
# used before within 359 ps (extrapolated to 3.2 ns) and 77 ps inside its range.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[3], SLEWS[4], SLEWS[5], SLEWS[6])
PULSE_SLEW = SLEWS[1]       # ns: the edges of a minimum-pulse-width bench (the Liberty value is a scalar)
CONSTRAINT_RANGE = (-2.5, 2.5)                      # ns: the whole search window of every constraint time
CONSTRAINT_STEPS = 10
CONSTRAINT_RES = (CONSTRAINT_RANGE[1] - CONSTRAINT_RANGE[0]) / 2 ** CONSTRAINT_STEPS   # 4.9 ps
# ns: +- around a predicted time, stages 1 and 2 (2^6 and 2^4 steps).  Stage 2's predictions, from
# the 3 x 3 points, were within 0.035 ns where the margins give no estimate (a step-like removal,
# a setup whose output stops switching before its push-out reaches the limit) and within 0.12 ns
# elsewhere (rk_dfrbp_1 and rk_lbit, typ); a time outside its window costs runs, not accuracy
STAGE_WINDOW = {1: 0.3125, 2: 0.078125}
PUSHOUT = 0.10      # a constraint passes while clock->Q (latch: D->Q) is at most 10 % later than
                    # with the constraint far met (10 % of the larger of that delay and the same
                    # arc's at the fastest constrained-pin slew), and the output ends at the right level
GLITCH = 0.10       # ... and an output that must hold its level moves by less than 10 % of VDD
TC = 6.5            # ns: the clock edge: after the 2.3 ns prelude plus the widest window and ramp
TEND = TC + 5.5
T_QUIET = 2.6       # ns: the prelude's stored value has settled
# the search (search_windows): the margin of a run is ln(limit / observed) of its push-out (or
# excursion), usable within a factor MARGIN_SPAN of the limit (nearer 0 it is the noise of the
# measurement, beyond it the output hardly switched)
MARGIN_SPAN = 20.0
SEARCH_SLACK = 2    # runs a window may take beyond a bisection's (ITP's n0)
CLOSE = 0.45        # ITP's truncation: a run goes CLOSE * CONSTRAINT_RES from the estimate towards
                    # the middle of the bracket


class Bracket:
    """One key's search: [lo, hi], lo failing and hi passing (an end of the start window that no run
    moved is only assumed to), the usable margins seen on either side, and the ITP schedule of the
    bracket (Oliveira and Takahashi, ACM Trans. Math. Softw. 47(1), art. 5): run j is kept within
    res/2 * 2^(nmax - j) - w/2 of the bracket's middle (w: its width), so that after nmax runs the
    bracket is <= res whatever the margins say; nmax = the runs a bisection needs + SEARCH_SLACK.
    Within the schedule a run goes where the margins put the switch (estimate), else to the
    middle (bisection)."""

    def __init__(self, win, whole, res: float, slope: float = None):
        self.lo, self.hi = float(win[0]), float(win[1])
        self.whole, self.res, self.slope = (float(whole[0]), float(whole[1])), res, slope
        self.known = [self.lo == self.whole[0], self.hi == self.whole[1]]
        self.fails, self.passes = [], []         # (tau, margin) of the runs with a usable margin
        self.weight = [1.0, 1.0]                 # Illinois: the weight of the margin at lo, hi
        self.last = None                         # the end that the last run moved
        self.runs = 0
        self._schedule()

    def _schedule(self):
        self.j, self.w0 = 0, self.hi - self.lo
        self.nmax = max(0, math.ceil(math.log2(self.w0 / self.res) - 1e-9)) + SEARCH_SLACK

    def _extend(self, end: int):
        """An end of the start window is not known to bound the time: the whole window's end."""
        if end == 0:
            self.lo = self.whole[0]
        else:
            self.hi = self.whole[1]
        self.known[end], self.weight[end] = True, 1.0
        self._schedule()

    def line(self):
        """(tau, margin, slope > 0) of the straight line through the two usable runs nearest the
        switch (one on each side where there are both), or None."""
        f, p = sorted(self.fails, reverse=True), sorted(self.passes)
        if f and p:
            (t0, m0), (t1, m1) = f[0], p[0]
            m0 *= self.weight[0] if t0 == self.lo else 1.0
            m1 *= self.weight[1] if t1 == self.hi else 1.0
        elif len(p) >= 2:
            (t0, m0), (t1, m1) = p[0], p[1]
        elif len(f) >= 2:
            (t0, m0), (t1, m1) = f[0], f[1]
        else:
            return None
        s = (m1 - m0) / (t1 - t0)
        return (t0, m0, s) if s > 0 and math.isfinite(s) else None

    def estimate(self):
        """Where the margin reaches 0: regula falsi (Illinois) or a secant through the nearest
        usable runs, else Newton from the one usable run with the guessed slope; or None."""
        ln = self.line()
        if ln is None and self.slope and self.slope > 0 and (self.fails or self.passes):
            t0, m0 = min(self.passes) if self.passes else max(self.fails)
            ln = (t0, m0, self.slope)
        return None if ln is None else ln[0] - ln[1] / ln[2]

    def next(self):
        """The next time to run, or None when the bracket is <= res and both ends are known."""
        if self.hi - self.lo <= self.res * 1.001:
            if self.known[0] and self.known[1]:
                return None
            self._extend(0 if not self.known[0] else 1)
        est = self.estimate()
        for end in (0, 1):
            if est is not None and (est < self.lo if end == 0 else est > self.hi) and not self.known[end]:
                self._extend(end)                # the margins point beyond the start window
        lo, hi, res = self.lo, self.hi, self.res
        w, mid = hi - lo, (lo + hi) / 2
        if est is not None and lo <= est <= hi:
            # truncation, from the estimate towards the middle (the far end): to the point that
            # would leave a bracket of 0.98 res if that is beyond the estimate, else by CLOSE * res,
            # so that a good estimate puts this run just past the switch and the next just before
            sigma = 1.0 if mid >= est else -1.0
            xc = lo + 0.98 * res if sigma > 0 else hi - 0.98 * res
            if (xc - est) * sigma > 0:
                x = xc
            else:
                x = est + sigma * CLOSE * res if CLOSE * res < abs(mid - est) else mid
        else:
            x = mid
        r = max(0.0, res / 2 * 2.0 ** (self.nmax - self.j) - w / 2)
        return x if abs(x - mid) <= r else mid + math.copysign(r, x - mid)     # projection: the schedule

    def update(self, tau: float, passed: bool, margin):
        """A run at tau passed or failed, with its margin (None: none usable)."""
        end = 1 if passed else 0
        if not (self.lo < tau < self.hi):
            raise ValueError(f"run at {tau} outside the bracket ({self.lo}, {self.hi})")
        if end == 1:
            self.hi = tau
        else:
            self.lo = tau
        self.known[end] = True
        self.runs += 1
        self.j += 1
        if margin is not None and math.isfinite(margin) and (margin >= 0) == passed:
            (self.passes if passed else self.fails).append((tau, float(margin)))
        if self.last == end:                     # the same end twice: weigh the other end's margin down
            self.weight[1 - end] *= 0.5
        self.weight[end], self.last = 1.0, end


def search_windows(wins: dict, whole: dict, run_round, res: float = None, slope: dict = None) -> dict:
    """Many bracketed searches at once: key -> its Bracket, [lo fails, hi passes] of width <= res.
    wins: key -> (lo, hi), the window to start from; whole: key -> (lo, hi), the whole window,
    whose lower end is taken to fail and upper end to pass; slope: key -> a guess of d margin /
    d tau near the switch (from a neighbour), optional.  run_round({key: tau}) -> {key: (passes,
    margin)}, one call per round for every key still open; margin: a number that is >= 0 where
    the run passes and < 0 where it fails and grows with tau near the switch, or None where the
    run gives none (margins only place the runs: passes decides the bracket).  A start window's
    end that no run moved away from is not known to bound the time (every run passed, or every
    run failed, or the margins point beyond it): the search then goes on to the whole window's
    end, so a poor start window costs runs, never accuracy."""
    res = CONSTRAINT_RES if res is None else res
    slope = slope or {}
    brs = {k: Bracket(w, whole[k], res, slope.get(k)) for k, w in wins.items()}
    while True:
        todo = {}
        for k, b in brs.items():
            t = b.next()
            if t is not None:
                todo[k] = t
        if not todo:
            return brs
        got = run_round(todo)
        for k, t in todo.items():
            ok, m = got[k]
            brs[k].update(t, ok, m)


def constraint_keys(sp: dict) -> tuple:
    """({key: [fails, passes]} the whole window of every constraint, [pulse keys])."""
    clk, act = sp["clk"], sp["act"]
    lo_hi = {}
    nc = len(CONSTRAINT_SLEWS)
    for a in range(nc):
        for b in range(nc):
            for kind_ in ("setup", "hold"):
                for dv in (1, 0):
                    lo_hi[(kind_, dv, a, b)] = list(CONSTRAINT_RANGE)     # [fails, passes]
            if sp["kind"] == "ff":
                for kind_ in ("recovery", "removal"):
                    for cname in sp["ctl"]:
                        lo_hi[(kind_, cname, a, b)] = list(CONSTRAINT_RANGE)
    pulses = [(clk, act)] + ([(clk, 1 - act)] if sp["kind"] == "ff" else []) + list(sp["ctl"].values())
    # a clock / enable pulse stores new data: once writing 1 and once writing 0 (the width is the
    # worse of the two); clear / preset have one job (dv unused)
    pulse_keys = [("pulse", pin_, lvl, dv) for pin_, lvl in pulses
                  for dv in ((1, 0) if pin_ == clk else (1,))]
    for key in pulse_keys:        # narrower than one ramp (20-80 % slew / 0.6) the pulse has no shape
        lo_hi[key] = [full_ramp(PULSE_SLEW), CONSTRAINT_RANGE[1]]
    return lo_hi, pulse_keys


def mode(levels: list, events: list) -> tuple:
    """levels: the wanted obs level before the first event and after each event (in
    time order of the reference run), events their 50 % times: ("moves", t of the
    event that switches obs) or ("stays", None)."""
    for k, t in enumerate(events):
        if levels[k + 1] != levels[k]:
            return "moves", t
    return "stays", None


class ConstraintSearch:
    """The constraint search of one latch or flip-flop at one corner: lo_hi {key: [fails,
    passes]} narrowed by the staged search; obs the output that shows the stored value."""

    def __init__(self, dut: Dut, sp: dict, work: Path):
        self.dut, self.sp, self.work = dut, sp, work
        self.latch = sp["kind"] == "latch"
        self.close = 1 - sp["act"] if self.latch else sp["act"]   # the clock level after the closing / capture edge
        after = {**sp["idle"], sp["clk"]: self.close, sp["d"]: 0}
        self.obs = next((o for o in dut.outputs if expect(sp, o, after, 0) != expect(sp, o, after, 1)), None)
        if self.obs is None:
            raise CharError(f"{dut.name}: no output shows the stored value after the closing edge")
        self.load = LOADS[2] * dut.drive
        self.lo_hi, self.pulse_keys = constraint_keys(sp)
        self.window = {k: tuple(v) for k, v in self.lo_hi.items()}           # the whole window of each key
        self.ref_delay = {}
        self.slopes = {}            # key -> Bracket.line() of its finished search
        self.transients = 0         # runs of the searches (the reference runs not counted)

    def ob(self, d_: int, clk_: int, iq: int) -> int:
        """The wanted level of obs at data d_, clock level clk_, stored value iq."""
        sp = self.sp
        return expect(sp, self.obs, {**sp["idle"], sp["clk"]: clk_, sp["d"]: d_}, iq)

    # ------------------------------------------------------------------ benches: key, tau ->
    # (waves, wanted level of obs at the end, mode, time of the switching event)
    def bench(self, key: tuple, tau: float) -> tuple:
        if key[0] in ("setup", "hold"):
            return self._setup_hold(key, tau)
        if key[0] in ("recovery", "removal"):
            return self._recovery_removal(key, tau)
        return self._pulse(key, tau)

    def _setup_hold(self, key: tuple, tau: float) -> tuple:
        """Setup: stored 1-dv, data to dv tau before the edge: captures dv.  Hold: stored dv,
        data 1-dv at the edge, to dv tau after it: captures 1-dv."""
        sp, ob, latch, close = self.sp, self.ob, self.latch, self.close
        clk, act, d = sp["clk"], sp["act"], sp["d"]
        kind_, dv, a, b = key
        sd, se = CONSTRAINT_SLEWS[a], CONSTRAINT_SLEWS[b]
        if kind_ == "setup":
            w = prep(sp, 1 - dv)
            td = TC - tau
            w[d] = [(0, 1 - dv)] + ramp(td, sd, 1 - dv, dv)
            iq0 = 1 - dv
            lv = [ob(1 - dv, act if latch else 1 - act, iq0), ob(dv, act if latch else 1 - act, dv if latch else iq0),
                  ob(dv, close, dv)]
            m, te = mode(lv, [td, TC])
        else:
            w = prep(sp, dv)
            td = TC + tau
            w[d] = ([(0, 1 - dv)] if latch else [(0, dv), (2.2, dv), (2.25, 1 - dv)]) + ramp(td, sd, 1 - dv, dv)
            iq0 = 1 - dv if latch else dv
            lv = [ob(1 - dv, act if latch else 1 - act, iq0), ob(1 - dv, close, 1 - dv), ob(dv, close, 1 - dv)]
            m, te = mode(lv, [TC, td])
        w[clk] = ([(0, act)] + ramp(TC, se, act, 1 - act)) if latch else (w[clk] + ramp(TC, se, 1 - act, act))
        return w, lv[-1], m, te

    def _recovery_removal(self, key: tuple, tau: float) -> tuple:
        """The asserted clear / preset holds IQ against new data and is released tau before
        (recovery: the edge captures the new data) / after (removal: the edge is still ignored)
        the capture edge."""
        sp, ob = self.sp, self.ob
        clk, act = sp["clk"], sp["act"]
        kind_, cname, a, b = key
        cp, ca = sp["ctl"][cname]
        forced = 0 if cname == "clear" else 1
        sc, se = CONSTRAINT_SLEWS[a], CONSTRAINT_SLEWS[b]
        w = prep(sp, forced)
        w[sp["d"]] = [(0, 1 - forced)]                     # new data; the asserted control holds IQ
        w[cp] = [(0, ca)] + ramp(TC - tau if kind_ == "recovery" else TC + tau, sc, ca, 1 - ca)
        w[clk] = w[clk] + ramp(TC, se, 1 - act, act)
        iq = 1 - forced if kind_ == "recovery" else forced
        lv = [ob(1 - forced, 1 - act, forced), ob(1 - forced, act, iq)]
        m, te = mode(lv, [TC])
        return w, lv[-1], m, te

    def _pulse(self, key: tuple, tau: float) -> tuple:
        """A pulse of width tau at level lvl, writing dv; judged like a constraint: the output that
        shows the new value switches no more than PUSHOUT later after its edge than with a wide
        pulse (a pulse that only just writes gives a clock->Q far beyond the Liberty's)."""
        sp, ob, sw = self.sp, self.ob, PULSE_SLEW
        clk, act, d = sp["clk"], sp["act"], sp["d"]
        _, pin_, lvl, dv = key
        if pin_ == clk and lvl == act:                   # store new data: a latch opens, a flip-flop captures
            w = prep(sp, 1 - dv)
            w[d] = [(0, 1 - dv), (2.2, 1 - dv), (2.25, dv)]
            w[clk] = w[clk] + ramp(TC, sw, 1 - act, act) + ramp(TC + tau, sw, act, 1 - act)
            lv = [ob(dv, 1 - act, 1 - dv), ob(dv, act, dv), ob(dv, 1 - act, dv)]
        elif pin_ == clk:                                # flip-flop: master follows data in the other level
            w = prep(sp, 1 - dv)
            w[d] = [(0, 1 - dv), (3.5, 1 - dv), (3.55, dv)]
            w[clk] = w[clk] + [(3.0, 1 - act), (3.05, act)] + ramp(TC, sw, act, 1 - act) \
                + ramp(TC + tau, sw, 1 - act, act)
            lv = [ob(dv, act, 1 - dv), ob(dv, 1 - act, 1 - dv), ob(dv, act, dv)]
        else:                                            # clear / preset
            forced = 0 if next(k for k, v in sp["ctl"].items() if v[0] == pin_) == "clear" else 1
            w = prep(sp, 1 - forced)
            w[pin_] = [(0, 1 - lvl)] + ramp(TC, sw, 1 - lvl, lvl) + ramp(TC + tau, sw, lvl, 1 - lvl)
            lv = [ob(1 - forced, 1 - act, 1 - forced), ob(1 - forced, 1 - act, forced),
                  ob(1 - forced, 1 - act, forced)]
        m, te = mode(lv, [TC, TC + tau])
        return w, lv[-1], m, te

    # ------------------------------------------------------------------ runs
    def run_points(self, taus: dict, label: str) -> dict:
        """key -> (ends at the wanted level, mode, delay event -> obs 50 % or None, worst
        excursion from the wanted level / VDD) for the keys' taus, one deck set."""
        dut, obs, V = self.dut, self.obs, self.dut.V
        pts, info_ = [], {}
        for key, tau in taus.items():
            w, want, m, te = self.bench(key, tau)
            info_[key] = (want, m, te)
            meas = [f"meas tran vq find {{v_{obs}}} at={fmt(TEND - 0.001)}n",
                    f"meas tran tq when {{v_{obs}}}={fmt(V / 2)} td={fmt(T_QUIET)}n cross=LAST",
                    f"meas tran vlo min {{v_{obs}}} from={fmt(T_QUIET)}n to={fmt(TEND)}n",
                    f"meas tran vhi max {{v_{obs}}} from={fmt(T_QUIET)}n to={fmt(TEND)}n"]
            fields = ["vq", "tq", "vlo", "vhi"] if m == "moves" else ["vq", "vlo", "vhi"]
            pts.append(("{}_{}_{}_{}".format(*key), w, self.load, TEND, meas, fields))
        recs = {r["key"]: r for r in run_seq_points(dut, pts, f"rukeep {dut.name} constraints",
                                                    self.work / f"constraint_{label}",
                                                    f"{dut.name} {dut.corner.name} constraints")}
        out = {}
        for key in taus:
            want, m, te = info_[key]
            r = recs.get("{}_{}_{}_{}".format(*key))
            if r is None or not isinstance(r.get("vq"), float):
                raise CharError(f"{dut.name}: {dut.corner.name}: {key[0]} run gave no result ({self.work})")
            ok = abs(r["vq"] - V * want) < GLITCH * V
            dl = (r["tq"] * 1e9 - te) if m == "moves" and isinstance(r.get("tq"), float) else None
            exc = max(abs(r["vlo"] - V * want), abs(r["vhi"] - V * want)) / V \
                if isinstance(r.get("vlo"), float) and isinstance(r.get("vhi"), float) else 1.0
            out[key] = (ok, m, dl, exc)
        return out

    def reference(self):
        """Every key at the passing end of its window: it must pass there; its delay is the
        reference of PUSHOUT."""
        ref = self.run_points({k: v[1] for k, v in self.lo_hi.items()}, "ref")
        for key, (ok, m, dl, exc) in ref.items():
            if not ok or (m == "moves" and dl is None) or (m == "stays" and exc >= GLITCH):
                raise CharError(f"{self.dut.name}: {self.dut.corner.name}: {key[0]} {key[1:]} fails even at "
                                f"tau = {self.lo_hi[key][1]} ns (ends right: {ok}, delay {dl}, excursion "
                                f"{exc:.3f} VDD) ({self.work})")
            self.ref_delay[key] = dl

    def pushout_scale(self, key: tuple) -> float:
        """The delay that PUSHOUT is a fraction of: this point's reference delay, or the same
        arc's at the fastest constrained-pin slew (index a = 0) when that is larger.  A slow
        ramp can put the output's 50 % point at or before the input's (rk_lbit, fast, data
        3.2 ns: D->Q -0.025 ns), where 10 % of the point's own delay allows no push-out at all."""
        base = self.ref_delay[key]
        if key[0] in ("setup", "hold", "recovery", "removal"):
            k0 = self.ref_delay.get((key[0], key[1], 0, key[3]))
            if k0 is not None:
                return max(abs(base), abs(k0))
        return abs(base)

    def margin(self, key: tuple, r: tuple):
        """ln(limit / observed) of a run: the push-out against PUSHOUT * scale where obs switches,
        the excursion against GLITCH where it holds; >= 0 where the run passes.  None where the
        output ends wrong or the ratio is beyond MARGIN_SPAN either way.  In a 5 x 5 sweep near
        the switch (rk_dfrbp_1, typ) it is close to a straight line in tau: the search's guide."""
        ok, m, dl, exc = r
        if not ok:
            return None
        if m == "moves":
            if dl is None:
                return None
            ratio = (dl - self.ref_delay[key]) / (PUSHOUT * self.pushout_scale(key))
        elif m == "stays":
            ratio = exc / GLITCH
        else:
            return None
        return -math.log(ratio) if 1 / MARGIN_SPAN <= ratio <= MARGIN_SPAN else None

    def passes(self, key: tuple, r: tuple) -> bool:
        ok, m, dl, exc = r
        if not ok:
            return False
        if m == "moves":
            return dl is not None and dl - self.ref_delay[key] <= PUSHOUT * self.pushout_scale(key)
        if m == "stays":
            return exc < GLITCH
        return True

    # ------------------------------------------------------------------ the staged search
    def search(self, wins: dict, label: str, slope: dict = None):
        rounds = itertools.count()

        def run_round(todo: dict) -> dict:
            rs = self.run_points(todo, f"{label}_{next(rounds)}")
            self.transients += len(todo)
            return {k: (self.passes(k, rs[k]), self.margin(k, rs[k])) for k in todo}

        for k, b in search_windows(wins, self.window, run_round, slope=slope).items():
            self.lo_hi[k], self.slopes[k] = [b.lo, b.hi], b.line()

    def slope_guess(self, k: tuple):
        """d margin / d tau near the switch of the nearest table point of the same table already
        found (by index distance, then index order): Newton's first step from one usable run."""
        near = sorted((abs(j[2] - k[2]) + abs(j[3] - k[3]), j[2], j[3], ln[2])
                      for j, ln in self.slopes.items() if ln is not None and j[:2] == k[:2])
        return near[0][3] if near else None

    def table_keys(self, stage: int) -> list:
        """The table keys of a stage: 0 the four corners, 1 the middle row / column, 2 the rest."""
        nc = len(CONSTRAINT_SLEWS)
        ends, mid = (0, nc - 1), (0, nc // 2, nc - 1)
        out = []
        for k in self.lo_hi:
            if k[0] == "pulse":
                continue
            a, b = k[2], k[3]
            st = 0 if a in ends and b in ends else 1 if a in mid and b in mid else 2
            if st == stage:
                out.append(k)
        return out

    def predicted(self, k: tuple, rows: tuple) -> float:
        """Bilinear interpolation at key k's slews of the times found on the index rows `rows`."""
        xs = [CONSTRAINT_SLEWS[i] for i in rows]
        tab = [[self.lo_hi[k[:2] + (i, j)][1] for j in rows] for i in rows]
        return bilinear((xs, xs, tab), CONSTRAINT_SLEWS[k[2]], CONSTRAINT_SLEWS[k[3]])

    def snapped(self, k: tuple, centre: float, half: float) -> tuple:
        """A window of +-half around centre, moved inside key k's whole window."""
        lo, hi = self.window[k]
        a = max(lo, min(hi - 2 * half, centre - half))
        return (a, min(hi, a + 2 * half))

    def run(self):
        nc = len(CONSTRAINT_SLEWS)
        self.reference()
        self.search({k: w for k, w in self.window.items() if k[0] == "pulse" or k in self.table_keys(0)}, "s0")
        for stage, rows in ((1, (0, nc - 1)), (2, (0, nc // 2, nc - 1))):
            keys = self.table_keys(stage)
            self.search({k: self.snapped(k, self.predicted(k, rows), STAGE_WINDOW[stage]) for k in keys}, f"s{stage}",
                        {k: self.slope_guess(k) for k in keys})
        for key, (f_, p_) in self.lo_hi.items():
            lo = full_ramp(PULSE_SLEW) if key[0] == "pulse" else CONSTRAINT_RANGE[0]
            if p_ >= CONSTRAINT_RANGE[1] - 1e-9 or (key[0] != "pulse" and f_ <= lo + 1e-9):
                raise CharError(f"{self.dut.name}: {self.dut.corner.name}: {key[0]} {key[1:]} time outside "
                                f"{lo, CONSTRAINT_RANGE[1]} ns")

    # ------------------------------------------------------------------ results
    def results(self) -> dict:
        """{constraints, min_pulse_width, min_pulse_width_by_data} from the passing ends."""
        sp, lo_hi = self.sp, self.lo_hi
        clk, act, d = sp["clk"], sp["act"], sp["d"]
        nc = len(CONSTRAINT_SLEWS)
        # the timing_type edge: a latch's closing edge, a flip-flop's capture edge
        ctype = ("falling" if act else "rising") if self.latch else ("rising" if act else "falling")
        cons = {}
        for kind_ in ("setup", "hold"):
            cons[kind_] = {
                "timing_type": f"{kind_}_{ctype}", "related_pin": clk, "pin": d,
                "rise_constraint": [[lo_hi[(kind_, 1, a, b)][1] for b in range(nc)] for a in range(nc)],
                "fall_constraint": [[lo_hi[(kind_, 0, a, b)][1] for b in range(nc)] for a in range(nc)]}
        if sp["kind"] == "ff":
            for cname, (cp, ca) in sp["ctl"].items():
                for kind_ in ("recovery", "removal"):
                    # the release of the control is its edge to the inactive level
                    edge_ = "rise_constraint" if ca == 0 else "fall_constraint"
                    cons[f"{kind_}_{cname}"] = {
                        "timing_type": f"{kind_}_{ctype}", "related_pin": clk, "pin": cp,
                        edge_: [[lo_hi[(kind_, cname, a, b)][1] for b in range(nc)] for a in range(nc)]}
        mpw, by_data = {}, {}
        for key in self.pulse_keys:
            _, pin_, lvl, dv = key
            side = "high" if lvl else "low"
            by_data.setdefault(pin_, {}).setdefault(side, {})[str(dv)] = lo_hi[key][1]
            m = mpw.setdefault(pin_, {})
            m[side] = max(m.get(side, 0.0), lo_hi[key][1])       # the worst over data values
        return {"constraints": cons, "min_pulse_width": mpw, "min_pulse_width_by_data": by_data}


def constraints(dut: Dut, sp: dict, work: Path) -> dict:
    """{constraints, min_pulse_width, min_pulse_width_by_data} of a latch or flip-flop."""
    cs = ConstraintSearch(dut, sp, work)
    cs.run()
    return cs.results()
