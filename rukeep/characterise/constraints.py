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

In table order (ConstraintSearch.run): the pulse widths and the first point (index 0, 0) of each
table from a start window of +-SEED_HALF; every other point as soon as the points before it in its
row and column are found, from a window around the time they predict (predict: inside the table
the planes through its neighbours, within a step in a third (the latches) to two thirds
(rk_dfrbp_1) of the points; on the first row and
column the line through the two before it) with its neighbour's slope, and inside the table the
prediction as a guess, so that a point within a step of it closes in two runs even without a
margin.  A window end that no run moved away from is not known to bound the time: where every run
falls on one side of it the search gallops beyond it (GALLOP), then goes on to the end of the whole
window (at once where the margins point beyond it), so every time is found as from the whole
window, within one step; the windows only save runs.  A run simulates only the time it needs
(trimmed: a latch's setup / hold from its DC state, every run to TAIL after its last edge), and a
reference run that is the same transient as another's until well after its output switched is
not run again (reference, SHARE_GAP).
Against the staged search before it (three stages over each table: the corners over the whole
window, then the middle row / column, then the rest around interpolations), with the same
criterion, on rk_lbit, rk_dlhq_1, rk_lgcp_1 and rk_dfrbp_1 at typ, slow and fast, the two run side
by side on two cores: 5012 search runs instead of 6840 and 1235 reference runs instead of 1383,
913 ngspice CPU-s instead of 1253 (-27 %; rk_dfrbp_1 -21 to -30 %, the latches -20 to -35 %).
Every time is within one step of the staged search's but three (5.2, 6.0, 7.1 ps), each where
the pass / fail of the runs is not monotone in tau (rk_dfrbp_1 fast recovery, clear slew index 4,
clock 3: 0.56124 ns passes, clock->Q 439.49 ps; 0.56357 ns fails, 440.19 ps): both searches'
brackets are right for the runs they made.  Inside a table a point takes 2.9 runs on average, on
the first row / column 4.4, a first point or a pulse width 7.
"""
from __future__ import annotations

import itertools
import math
from pathlib import Path

from .. import spice
from ..spice import fmt
from .bench import LOADS, SLEWS, TSTEP_FRACTION, CharError, Dut, full_ramp, ramp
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
# ns: +- around 0 (a pulse width: from its shortest), the start window of the first point of each
# table and of the pulse widths: every one of rk_lbit, rk_dlhq_1, rk_lgcp_1 and rk_dfrbp_1 at typ,
# slow and fast is inside but one (0.642 ns); a time outside costs runs, not accuracy
SEED_HALF = 0.625
# CONSTRAINT_RES: +- around a table point's time predicted from the points before it (predict):
# the plane through three, the line through two, the one next to it
NEIGHBOUR_HALF = {"plane": 4, "line": 16, "step": 32}
PUSHOUT = 0.10      # a constraint passes while clock->Q (latch: D->Q) is at most 10 % later than
                    # with the constraint far met (10 % of the larger of that delay and the same
                    # arc's at the fastest constrained-pin slew), and the output ends at the right level
GLITCH = 0.10       # ... and an output that must hold its level moves by less than 10 % of VDD
TC = 6.5            # ns: the clock edge: after the 2.3 ns prelude plus the widest window and ramp
TEND = TC + 5.5
T_QUIET = 2.6       # ns: the prelude's stored value has settled
# a run simulates no more quiet time than it needs (trimmed): one that starts from its DC state
# has its edges start at T_EDGES, after T_QUIET; every run ends TAIL after its last edge (the
# time after the slowest clock edge that every run of the bench at TC has), never later than
# the bench at TC; its largest time step stays STEP, that of the bench at TC.  The prelude of a
# flip-flop is not quiet time: its hold times move with the time since its data edge at 2.25 ns
# (rk_dfrbp_1, typ: by up to 0.5 in ln push-out with the edges from 3.0 ns)
T_EDGES = 3.0
TAIL = TEND - TC - full_ramp(SLEWS[-1]) / 2
STEP = TEND * TSTEP_FRACTION
# the searches solve with the default options and STEP, not the table benches' (bench.TABLE_OPTIONS):
# each run is judged against a reference run of the same bench, and rk_dlhq_1's setup and hold
# tables and pulse width at typ searched on STEP / 4 moved by 11.7 ps at most (1.7 %), two or three
# CONSTRAINT_RES steps, where the default options' table benches moved a transition by up to 59 %
SEARCH_OPTIONS = spice.OPTIONS
SHARE_GAP = 1.0     # ns: a reference run stands for another that is the same transient until this
                    # long after its output crossed (reference: rk_lbit, typ, data slew 3.2 ns: the
                    # same delay to 0.01 ps with the other's clock closing 2 ns after the crossing,
                    # 0.14 ps with it 0.7 ns after)
# the search (search_windows): the margin of a run is ln(limit / observed) of its push-out (or
# excursion), usable within a factor MARGIN_SPAN of the limit (nearer 0 it is the noise of the
# measurement, beyond it the output hardly switched)
MARGIN_SPAN = 20.0
SEARCH_SLACK = 2    # runs a window may take beyond a bisection's (ITP's n0)
GALLOP = (1, 2, 8)  # a window end that every run fell short of: probes this many times 0.98 steps
                    # on from the last run (the first closes the bracket where the switch is in the
                    # window's last step), then the whole window
CLOSE = 0.45        # ITP's truncation: a run goes CLOSE * CONSTRAINT_RES from the estimate towards
                    # the middle of the bracket


class Bracket:
    """One key's search: [lo, hi], lo failing and hi passing (an end of the start window that no run
    moved is only assumed to), the usable margins seen on either side, and the ITP schedule of the
    bracket (Oliveira and Takahashi, ACM Trans. Math. Softw. 47(1), art. 5): run j is kept within
    res/2 * 2^(nmax - j) - w/2 of the bracket's middle (w: its width), so that after nmax runs the
    bracket is <= res whatever the margins say; nmax = the runs a bisection needs + SEARCH_SLACK.
    Within the schedule a run goes where the margins put the switch (estimate), else to the
    middle (bisection).  Optional, from a neighbouring table point: slope, a guess of d margin /
    d tau for Newton's first step; guess, a guess of the time; target, the margin at which to
    expect the switch (0 unless the neighbour's output stopped switching while its margin was
    still well above 0).  An end of the start window that no run moved is only assumed: where the
    margins point beyond it, it moves as far again beyond their estimate; where every run falls
    short of it, probes gallop beyond it (GALLOP), then it is the whole window's end."""

    def __init__(self, win, whole, res: float, slope: float = None, guess: float = None, target: float = 0.0):
        self.lo, self.hi = float(win[0]), float(win[1])
        self.whole, self.res = (float(whole[0]), float(whole[1])), res
        self.slope, self.guess, self.target = slope, guess, target
        self.known = [self.lo == self.whole[0], self.hi == self.whole[1]]
        self.fails, self.passes = [], []         # (tau, margin) of the runs with a usable margin
        self.weight = [1.0, 1.0]                 # Illinois: the weight of the margin at lo, hi
        self.last = None                         # the end that the last run moved
        self.runs = 0
        self.probes = 0                          # galloping probes beyond a window end so far
        self._schedule()

    def _schedule(self):
        self.j, self.w0 = 0, self.hi - self.lo
        self.nmax = max(0, math.ceil(math.log2(self.w0 / self.res) - 1e-9)) + SEARCH_SLACK

    def _move(self, end: int, to: float) -> bool:
        """An end of the window that no run moved goes out to `to`: at or past the whole window's
        end it is that end and known.  Returns whether it is still not known."""
        if (to >= self.whole[1]) if end else (to <= self.whole[0]):
            to, self.known[end] = self.whole[end], True
        if end:
            self.hi = max(self.hi, to)
        else:
            self.lo = min(self.lo, to)
        self.weight[end] = 1.0
        self._schedule()
        return not self.known[end]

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
        """Where the margin reaches the target (0 where there are runs on both sides): regula falsi
        (Illinois) or a secant through the nearest usable runs, else Newton from the one usable
        run with the guessed slope; else the guessed time while it is in the bracket; or None."""
        ln = self.line()
        if ln is None and self.slope and self.slope > 0 and (self.fails or self.passes):
            t0, m0 = min(self.passes) if self.passes else max(self.fails)
            ln = (t0, m0, self.slope)
        if ln is None:
            g = self.guess
            return g if g is not None and self.lo <= g <= self.hi else None
        target = 0.0 if self.fails and self.passes else self.target
        return ln[0] + (target - ln[1]) / ln[2]

    def switch(self) -> float:
        """Where in the bracket the switch is: where the straight line through the margins of its
        two ends reaches 0, where both ends have one; else its middle."""
        m = [dict(self.fails).get(self.lo), dict(self.passes).get(self.hi)]
        if m[0] is not None and m[1] is not None and m[1] > m[0]:
            return self.lo - m[0] * (self.hi - self.lo) / (m[1] - m[0])
        return (self.lo + self.hi) / 2

    def next(self):
        """The next time to run, or None when the bracket is <= res and both ends are known."""
        res = self.res
        est = self.estimate()
        for end in (0, 1):
            if est is not None and (est < self.lo if end == 0 else est > self.hi) and not self.known[end]:
                # the margins point beyond a window end that no run moved: it moves as far again
                # beyond the estimate
                self._move(end, 2 * est - (self.hi if end == 0 else self.lo))
        if self.hi - self.lo <= res * 1.001:
            if self.known[0] and self.known[1]:
                return None
            # every run so far fell on one side of a window end that no run moved: probes GALLOP
            # times 0.98 steps on from the last run, one after the other; then the whole window's end
            end = 0 if not self.known[0] else 1
            if self.probes < len(GALLOP):
                d = 0.98 * res * GALLOP[self.probes]
                x = self.hi - d if end == 0 else self.lo + d
                self.probes += 1
                if self._move(end, x - res / 2 if end == 0 else x + res / 2):
                    return x
            self._move(end, self.whole[end])
            est = self.estimate()
        lo, hi = self.lo, self.hi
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


def search_windows(wins: dict, whole: dict, run_round, res: float = None, slope: dict = None,
                   guess: dict = None, follow=None) -> dict:
    """Many bracketed searches at once: key -> its Bracket, [lo fails, hi passes] of width <= res.
    wins: key -> (lo, hi), the window to start from; whole: key -> (lo, hi), the whole window,
    whose lower end is taken to fail and upper end to pass; slope: key -> a guess of d margin /
    d tau near the switch (from a neighbour), optional; guess: key -> a guess of the time,
    optional.  run_round({key: tau}) -> {key: (passes, margin)}, one call per round for every key
    still open; margin: a number that is >= 0 where the run passes and < 0 where it fails and
    grows with tau near the switch, or None where the run gives none (margins only place the
    runs: passes decides the bracket).  follow(done) -> {key: (window, slope, guess, target)}: keys that
    start once others are done (done: key -> its closed Bracket), asked after every round; they
    join the next round.  A start window's end that no run moved away from is not known to bound
    the time (every run passed, or every run failed, or the margins point beyond it): the search
    then goes on to the whole window's end, so a poor start window costs runs, never accuracy."""
    res = CONSTRAINT_RES if res is None else res
    slope, guess = slope or {}, guess or {}
    brs = {k: Bracket(w, whole[k], res, slope.get(k), guess.get(k)) for k, w in wins.items()}
    done, todo = {}, {}
    while True:
        for k, b in list(brs.items()):
            if k not in todo:
                t = b.next()
                if t is None:
                    done[k] = brs.pop(k)
                else:
                    todo[k] = t
        new = {} if follow is None else {k: v for k, v in follow(done).items() if k not in done and k not in brs}
        for k, (w, *hints) in new.items():
            brs[k] = Bracket(w, whole[k], res, *hints)
        if new:
            continue                             # their first runs join this round
        if not todo:
            return done
        got = run_round(todo)
        for k, t in todo.items():
            ok, m = got[k]
            brs[k].update(t, ok, m)
        todo = {}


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


def trimmed(w: dict, te):
    """(waves, te, tend) of a run without the quiet time it need not simulate.  A run whose inputs
    hold their levels from 0 to its first edge (a latch's setup and hold: it starts from its DC
    state) has its edges moved earlier together, so that the first starts at T_EDGES; every run
    ends TAIL after its last edge, or at TEND (less that move) where that is earlier."""
    first = min((t0 for pts in w.values() for (t0, v0), (_, v1) in zip(pts, pts[1:]) if v0 != v1), default=None)
    d = 0.0 if first is None else max(0.0, first - T_EDGES)
    if d > 0:
        w = {p: pts[:1] + [(t - d, v) for t, v in pts[1:] if t >= first] for p, pts in w.items()}
    last = max(t for pts in w.values() for t, _ in pts)
    return w, None if te is None else te - d, min(TEND - d, max(last, T_EDGES) + TAIL)


def diverge(w1: dict, w2: dict) -> float:
    """The first time at which two sets of waves (pin -> PWL points, the same pins) differ (inf: never):
    where the point lists part, the earlier of their two points there."""
    t = math.inf
    for p, a in w1.items():
        b = w2[p]
        n = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        if n < max(len(a), len(b)):
            t = min(t, *(pts[n][0] for pts in (a, b) if n < len(pts)))
    return t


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
            w, te, tend = trimmed(w, te)
            info_[key] = (want, m, te)
            meas = [f"meas tran vq find {{v_{obs}}} at={fmt(tend - 0.001)}n",
                    f"meas tran tq when {{v_{obs}}}={fmt(V / 2)} td={fmt(T_QUIET)}n cross=LAST",
                    f"meas tran vlo min {{v_{obs}}} from={fmt(T_QUIET)}n to={fmt(tend)}n",
                    f"meas tran vhi max {{v_{obs}}} from={fmt(T_QUIET)}n to={fmt(tend)}n"]
            fields = ["vq", "tq", "vlo", "vhi"] if m == "moves" else ["vq", "vlo", "vhi"]
            pts.append(("{}_{}_{}_{}".format(*key), w, self.load, tend, meas, fields, STEP))
        recs = {r["key"]: r for r in run_seq_points(dut, pts, f"rukeep {dut.name} constraints",
                                                    self.work / f"constraint_{label}",
                                                    f"{dut.name} {dut.corner.name} constraints", SEARCH_OPTIONS)}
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
        reference of PUSHOUT.  A table point whose output switches there (mode "moves") shares the
        delay of the run at index 0 of its row or column (same table) where the two runs are the same
        transient until SHARE_GAP after that run's output crossed (a latch's setup: the same data
        edge, its clock closing later; a flip-flop's hold: the same capture, its data going back
        later): only the keys that share none are run after those."""
        far = {k: v[1] for k, v in self.window.items()}
        later = [k for k in far if k[0] != "pulse" and k[2] and k[3] and self.bench(k, far[k])[2] == "moves"]
        ref = self._reference({k: t for k, t in far.items() if k not in later})
        rest = {}
        for k in later:
            stand = next((s for s in (k[:2] + (0, k[3]), k[:2] + (k[2], 0)) if self.same_until_crossed(k, s, ref[s])),
                         None)
            if stand is None:
                rest[k] = far[k]
            else:
                self.ref_delay[k] = self.ref_delay[stand]
        self._reference(rest)

    def _reference(self, taus: dict) -> dict:
        ref = self.run_points(taus, f"ref{len(self.ref_delay)}") if taus else {}
        for key, (ok, m, dl, exc) in ref.items():
            if not ok or (m == "moves" and dl is None) or (m == "stays" and exc >= GLITCH):
                raise CharError(f"{self.dut.name}: {self.dut.corner.name}: {key[0]} {key[1:]} fails even at "
                                f"tau = {taus[key]} ns (ends right: {ok}, delay {dl}, excursion "
                                f"{exc:.3f} VDD) ({self.work})")
            self.ref_delay[key] = dl
        return ref

    def same_until_crossed(self, k: tuple, s: tuple, rs: tuple) -> bool:
        """Whether the reference runs of keys k and s are the same transient until at least SHARE_GAP
        after s's output crossed (rs: s's result): the same event at the same time and the same
        waves of every input until then."""
        (wk, _, mk, tk), (ws, _, ms, ts) = (self.bench(x, self.window[x][1]) for x in (k, s))
        (wk, tk, _), (ws, ts, _) = trimmed(wk, tk), trimmed(ws, ts)
        if mk != "moves" or ms != "moves" or tk != ts or rs[2] is None or wk.keys() != ws.keys():
            return False
        return diverge(wk, ws) >= ts + rs[2] + SHARE_GAP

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

    # ------------------------------------------------------------------ the search, in table order
    def search(self, wins: dict, label: str, follow=None):
        rounds = itertools.count()

        def run_round(todo: dict) -> dict:
            rs = self.run_points(todo, f"{label}_{next(rounds)}")
            self.transients += len(todo)
            return {k: (self.passes(k, rs[k]), self.margin(k, rs[k])) for k in todo}

        for k, b in search_windows(wins, self.window, run_round, follow=follow).items():
            self.lo_hi[k] = [b.lo, b.hi]

    def hints(self, k: tuple, done: dict) -> tuple:
        """(slope, target) of table point k's search from the nearest point of the same table found
        (by index distance, then index order): the slope of its margin near its switch (Newton's
        first step from one usable run), or None; and the margin at which to expect the switch:
        the margin of its passing end where its failing end gave none (the output stopped
        switching while the push-out or excursion was still well inside the limit), else 0."""
        near = sorted((abs(j[2] - k[2]) + abs(j[3] - k[3]), j[2], j[3]) for j in done
                      if j[0] != "pulse" and j[:2] == k[:2])
        slope, target = None, 0.0
        for n, (_, a, b) in enumerate(near):
            br = done[k[:2] + (a, b)]
            if n == 0:
                m_hi = [m for t, m in br.passes if t == br.hi]
                if m_hi and not any(t == br.lo for t, _ in br.fails):
                    target = m_hi[0]
            ln = br.line()
            if ln is not None:
                slope = ln[2]
                break
        return slope, target

    @staticmethod
    def before(k: tuple) -> list:
        """The table points a point's start window is predicted from: the one before it in its row
        and in its column (each found after the ones before it)."""
        a, b = k[2], k[3]
        return [k[:2] + (i, j) for i, j in ((a - 1, b), (a, b - 1)) if i >= 0 and j >= 0]

    def predict(self, k: tuple, done: dict) -> tuple:
        """(time, half width of the start window in steps, guess or None) of table point k from the
        points found before it (done: key -> Bracket; a time is its switch()).  Inside the
        table: the mean of the plane through the three neighbours before it and, where there are
        two rows / columns before it, the plane with the difference along the row (column) carried
        on linearly in slew; it is the guess of the time (the switch is within a step of it in a
        third to two thirds of the points).  On the first row / column: the straight line (in slew)
        through the two points before it; next to the first point, that point itself."""
        x, a, b = k[:2], k[2], k[3]
        S = CONSTRAINT_SLEWS

        def t(i, j):
            return done[x + (i, j)].switch()

        def on(t2, t1, s0, s1, s2):                 # the line through (s0, t2), (s1, t1) at s2
            return t1 + (t1 - t2) * (s2 - s1) / (s1 - s0)
        if a and b:
            ps = [t(a - 1, b) + t(a, b - 1) - t(a - 1, b - 1)]
            if a >= 2:
                ps.append(t(a, b - 1) + on(t(a - 2, b) - t(a - 2, b - 1), t(a - 1, b) - t(a - 1, b - 1),
                                           S[a - 2], S[a - 1], S[a]))
            if b >= 2:
                ps.append(t(a - 1, b) + on(t(a, b - 2) - t(a - 1, b - 2), t(a, b - 1) - t(a - 1, b - 1),
                                           S[b - 2], S[b - 1], S[b]))
            p = sum(ps) / len(ps)
            return p, NEIGHBOUR_HALF["plane"], p
        i = a or b                                   # along the first row (a = 0) or column (b = 0)
        at = (lambda n: t(n, 0)) if a else (lambda n: t(0, n))
        if i == 1:
            return at(0), NEIGHBOUR_HALF["step"], None
        return on(at(i - 2), at(i - 1), S[i - 2], S[i - 1], S[i]), NEIGHBOUR_HALF["line"], None

    def snapped(self, k: tuple, centre: float, half: float) -> tuple:
        """A window of +-half around centre, moved inside key k's whole window."""
        lo, hi = self.window[k]
        a = max(lo, min(hi - 2 * half, centre - half))
        return (a, min(hi, a + 2 * half))

    def neighbours(self, done: dict) -> dict:
        """follow() of the search: every table point whose points before it are found, with its
        start window around the predicted time, the slope of its nearest found neighbour and the
        prediction as the guess."""
        out = {}
        for k in self.window:
            if k[0] == "pulse" or k in done or not (k[2] or k[3]):
                continue
            if all(j in done for j in self.before(k)):
                c, half, guess = self.predict(k, done)
                slope, target = self.hints(k, done)
                out[k] = (self.snapped(k, c, half * CONSTRAINT_RES), slope, guess, target)
        return out

    def run(self):
        self.reference()
        # the pulse widths and the first point of every table over the whole window; every other
        # table point as soon as the points before it in its row and column are found
        self.search({k: self.snapped(k, 0.0, SEED_HALF) for k in self.window if k[0] == "pulse" or k[2:] == (0, 0)},
                    "s", follow=self.neighbours)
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
