"""Constraints of latches and flip-flops, by bisection on the sequential bench (seqbench.py):
setup / hold of data to the closing (latch) / capture (flip-flop) edge, recovery / removal of a
flip-flop's clear / preset, and the minimum pulse widths of the clock / enable and of clear /
preset.

Every constraint is a bisection on a time tau in CONSTRAINT_RANGE, [fails, passes],
all keys of one iteration in one deck, after one reference run of every key at the
passing end.  key -> bench(key, tau):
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

The search, in three stages over each table (every stage a bisection to CONSTRAINT_RES):
 0. the table's four corners (and the pulse widths) over the whole window;
 1. the middle row / column points, in a window of +-STAGE_WINDOW around the bilinear
    interpolation of the corners;
 2. the rest, likewise around the interpolation of the 3 x 3 points found by then.
A window end that the bisection never moved away from is not known to bound the time: the
search goes on from there to the end of the whole window, so every time is found as by a
bisection of the whole window, within one step; the narrower windows save a quarter of the
runs (a 7 x 7 sweep of the four sequential cells: interpolation errors 0.23 ns from the
corners, 0.16 ns from the 3 x 3 points).
"""
from __future__ import annotations

import itertools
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
CONSTRAINT_RANGE = (-2.5, 2.5)                      # ns: bisection window of setup / hold times
CONSTRAINT_STEPS = 10
CONSTRAINT_RES = (CONSTRAINT_RANGE[1] - CONSTRAINT_RANGE[0]) / 2 ** CONSTRAINT_STEPS   # 4.9 ps
STAGE_WINDOW = 0.3125                               # ns: +- around a predicted time (2^6 steps)
PUSHOUT = 0.10      # a constraint passes while clock->Q (latch: D->Q) is at most 10 % later than
                    # with the constraint far met (10 % of the larger of that delay and the same
                    # arc's at the fastest constrained-pin slew), and the output ends at the right level
GLITCH = 0.10       # ... and an output that must hold its level moves by less than 10 % of VDD
TC = 6.5            # ns: the clock edge: after the 2.3 ns prelude plus the widest window and ramp
TEND = TC + 5.5
T_QUIET = 2.6       # ns: the prelude's stored value has settled


def bisect_windows(wins: dict, whole: dict, run_round, res: float = None) -> dict:
    """Bisection of many keys at once: key -> (fails, passes) bracket of width <= res.
    wins: key -> (lo, hi), the window to start from; whole: key -> (lo, hi), the whole window,
    whose lower end is taken to fail and upper end to pass.  run_round({key: tau}) -> {key:
    passes}, one call per round for every key still open.  A start window's end that no run
    moved away from is not known to bound the time (every run passed, or every run failed): the
    search then goes on from there to the whole window's end, so a poor start window costs runs,
    never accuracy."""
    res = CONSTRAINT_RES if res is None else res
    br = {k: list(w) for k, w in wins.items()}
    known = {k: [w[0] == whole[k][0], w[1] == whole[k][1]] for k, w in wins.items()}
    while True:
        todo = {}
        for k, (f_, p_) in br.items():
            if p_ - f_ > res * 1.001:
                todo[k] = (f_ + p_) / 2
            elif not known[k][0]:                      # every run passed: look below
                br[k], known[k][0] = [whole[k][0], p_], True
                todo[k] = (whole[k][0] + p_) / 2
            elif not known[k][1]:                      # every run failed: look above
                br[k], known[k][1] = [f_, whole[k][1]], True
                todo[k] = (f_ + whole[k][1]) / 2
        if not todo:
            return br
        for k, ok in run_round(todo).items():
            br[k][1 if ok else 0] = todo[k]
            known[k][1 if ok else 0] = True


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
    passes]} narrowed by the staged bisection; obs the output that shows the stored value."""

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
    def search(self, wins: dict, label: str):
        rounds = itertools.count()

        def run_round(todo: dict) -> dict:
            rs = self.run_points(todo, f"{label}_{next(rounds)}")
            return {k: self.passes(k, rs[k]) for k in todo}

        self.lo_hi.update(bisect_windows(wins, self.window, run_round))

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

    def snapped(self, k: tuple, centre: float) -> tuple:
        """A window of +-STAGE_WINDOW around centre, moved inside key k's whole window."""
        lo, hi = self.window[k]
        a = max(lo, min(hi - 2 * STAGE_WINDOW, centre - STAGE_WINDOW))
        return (a, min(hi, a + 2 * STAGE_WINDOW))

    def run(self):
        nc = len(CONSTRAINT_SLEWS)
        self.reference()
        self.search({k: w for k, w in self.window.items() if k[0] == "pulse" or k in self.table_keys(0)}, "s0")
        self.search({k: self.snapped(k, self.predicted(k, (0, nc - 1))) for k in self.table_keys(1)}, "s1")
        self.search({k: self.snapped(k, self.predicted(k, (0, nc // 2, nc - 1))) for k in self.table_keys(2)}, "s2")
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
