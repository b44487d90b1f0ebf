"""The injected ring, its pump and its bias, one reference cycle a step, around rp_ctrl."""

import math
import random

SUB = 24          # substeps of the ring's integration per reference cycle (at least)
NEAR_DELAY = 1e-9  # near settles after the later of the two edges (rp_pfd's contract)

CTRL = ("ring_en", "rng", "th", "slow", "open_n", "inj_en", "cp_en", "preset", "psel", "ics")
OTHER = ("lock", "cal_fail", "lor", "ring_stop", "range_limit", "reg_rdata")   # not the plant's


class Plant:
    def __init__(self, fit, fref_hz, seed=0, f_scale=1.0):
        if not 1e6 < fref_hz < 1e9:
            raise ValueError(f"reference {fref_hz!r} Hz out of reach")
        self.fit = fit
        self.T = 1.0 / fref_hz
        self.f_scale = f_scale
        self.rand = random.Random(seed)
        self.k = 0
        self.ref_steps = []
        self.ctrl = dict(ring_en=0, rng=0, th=0, slow=0, open_n=1, inj_en=0, cp_en=0, preset=1,
                         psel=4, ics=0)
        self.vctrl = fit.vmid
        self.vb = fit.vmid
        self.line = [0.0] * 8        # code lines' positions, 0 off .. 1 on
        self.running = False
        self.t_run = None            # the ring (re)starts at this time
        self.phi = 0.0
        self.phi_next = 8.0
        self.frozen = False
        self.aligned_at = None
        self.n_exp = 0
        self.div = 0
        self.near = False
        self.near_next = []          # (time, value)
        self.charges = []            # (time, dv)
        self.err = {}                # reference index -> e of its comparison
        self.vc_lo = False
        self.vc_hi = False
        self.f_hz = 0.0

    # ---- the reference
    def t_ref(self, k):
        return k * self.T + sum(s for k0, s in self.ref_steps if k >= k0)

    def shift_reference(self, s):
        """Move the reference's edges by s (later when positive) from the one that ends the
        next step on: the step after next reports the first comparison with a moved edge."""
        self.ref_steps.append((self.k + 1, s))

    # ---- controls, at reference edge k
    def apply(self, ctrl):
        c = dict(self.ctrl)
        for key, val in ctrl.items():
            if key in OTHER:
                continue
            if key not in CTRL:
                raise KeyError(f"unknown control {key!r}")
            c[key] = int(val)
        if not 0 <= c["rng"] <= 3 or not 0 <= c["ics"] <= 7 or not 0 <= c["psel"] <= 15:
            raise ValueError(f"control out of range: {c}")
        tk = self.t_ref(self.k)
        if c["ring_en"] and not self.ctrl["ring_en"]:
            self.t_run = tk + self.fit.t_start_s * (1 + 0.2 * self.rand.random())
            self.phi, self.phi_next, self.n_exp, self.div = 0.0, 8.0, 0, 0
        if not c["ring_en"]:
            self.running, self.t_run = False, None
            self.phi, self.phi_next, self.n_exp, self.div = 0.0, 8.0, 0, 0
        if c["ring_en"] and not c["open_n"]:
            self.frozen = True            # stage 1 follows the reference; counter held
        if c["open_n"] and not self.ctrl["open_n"] and self.frozen:
            self.aligned_at = self.k + 1  # released on the falling edge: next rising edge
        self.ctrl = c

    # ---- the ring
    def code_eff(self):
        return sum(self.fit.line_share(p) for p in self.line)

    def freq(self):
        fit, c = self.fit, self.ctrl
        return self.f_scale / fit.period(c["rng"], self.code_eff(), self.vb)

    def _lines(self, dt):
        fit, th = self.fit, self.ctrl["th"]
        for n in range(8):
            goal = float((th >> n) & 1)
            p = self.line[n]
            if self.ctrl["slow"]:
                step = dt / fit.t_slow_s
                p = min(goal, p + step) if goal > p else max(goal, p - step)
            else:
                p = goal + (p - goal) * (math.exp(-dt / fit.tau_fast_s) if fit.tau_fast_s > 0 else 0)
            self.line[n] = p

    def _vctrl(self, t0, t1):
        fit = self.fit
        dt = t1 - t0
        for tc, dv in [x for x in self.charges if x[0] <= t1]:
            if not self.ctrl["preset"]:
                self.vctrl = min(max(self.vctrl + dv, 0.0), fit.vdd)
        self.charges = [x for x in self.charges if x[0] > t1]
        if self.ctrl["preset"]:
            goal = fit.preset_v(self.ctrl["psel"])
            a = math.exp(-dt / fit.tau_preset_s) if fit.tau_preset_s > 0 else 0.0
            self.vctrl = goal + (self.vctrl - goal) * a
        a = math.exp(-dt / fit.tau_bias_s) if fit.tau_bias_s > 0 else 0.0
        self.vb = self.vctrl + (self.vb - self.vctrl) * a
        for tn, val in [x for x in self.near_next if x[0] <= t1]:
            self.near = val
        self.near_next = [x for x in self.near_next if x[0] > t1]

    def _window(self):
        fit = self.fit
        h = fit.hyst_v
        if self.vctrl < fit.lo_trip:
            self.vc_lo = True
        elif self.vctrl > fit.lo_trip + h:
            self.vc_lo = False
        if self.vctrl > fit.hi_trip:
            self.vc_hi = True
        elif self.vctrl < fit.hi_trip - h:
            self.vc_hi = False

    def _edge(self, te, f, out):
        """The counter's expected edge at te: PFD, pump, injection, near, div128."""
        fit, c = self.fit, self.ctrl
        tk = self.t_ref(self.k)
        kr = self.k if te - tk < self.T / 2 else self.k + 1
        tr = self.t_ref(kr)
        e = te - tr
        tring = 1.0 / f
        w, s = fit.win_frac * tring, fit.sel_frac * tring
        inwin = abs(e) <= w
        self.err[kr] = e
        if c["cp_en"]:
            icp = fit.icp_up[c["ics"]] if e > 0 else fit.icp_dn[c["ics"]]
            width = max(-w, min(w, e))
            t_mid = min(te, tr) + abs(width) / 2
            dv = (icp * width + fit.icp(c["ics"]) * fit.pump_offset_s) / fit.c_int
            self.charges.append((t_mid + fit.pump_delay_s, dv))
        self.near_next.append((max(te, tr) + NEAR_DELAY, inwin and abs(e) < fit.near_s))
        if c["inj_en"] and c["open_n"]:
            if abs(e) <= s:
                self.phi += e * f
            elif e > s:
                out["skip"] = True
            else:
                self.phi -= fit.sel_frac
        self.n_exp += 1
        if self.n_exp % 8 == 0:
            self.div ^= 1
            out["div128"].append(((te - tk) / self.T, self.div))

    def step(self):
        """One reference cycle, from edge k to edge k + 1: div128 is a list of (time as a fraction
        of the cycle, level) for each of its edges; near, vc_lo, vc_hi as they stand at edge k + 1;
        skip when an injection was skipped; e_s the error of the comparison at edge k (nan when the
        ring is stopped); f_hz and vctrl at edge k + 1."""
        fit = self.fit
        tk, tk1 = self.t_ref(self.k), self.t_ref(self.k + 1)
        out = {"div128": [], "skip": False}
        if self.aligned_at is not None and self.aligned_at == self.k:
            # the ring restarts on this reference edge, aligned: its expected edge is this one
            self.frozen, self.aligned_at = False, None
            self.phi, self.phi_next = 0.0, 8.0
        if self.ctrl["ring_en"] and self.t_run is not None and not self.running:
            self.running = self.t_run < tk1
        t = tk
        n = max(SUB, int(math.ceil(self.T * self.freq() * 2))) if self.ctrl["ring_en"] else SUB
        dt = self.T / n
        for i in range(n):
            t1 = tk1 if i == n - 1 else tk + (i + 1) * dt
            self._lines(t1 - t)
            self._vctrl(t, t1)
            f = self.freq()
            if self.running and not self.frozen and self.t_run < t1:
                ta = max(t, self.t_run)
                while True:
                    te = ta + (self.phi_next - self.phi) / f
                    if te >= t1:
                        self.phi += (t1 - ta) * f
                        break
                    self.phi = self.phi_next
                    self.phi_next += 8.0
                    self._edge(te, f, out)
                    ta = te
            t = t1
        self._window()
        self.f_hz = self.freq() if self.running else 0.0
        e = self.err.get(self.k, float("nan")) if self.running else float("nan")
        self.err = {k: v for k, v in self.err.items() if k > self.k}
        self.k += 1
        return dict(div128=out["div128"], near=bool(self.near), vc_lo=self.vc_lo,
                    vc_hi=self.vc_hi, skip=out["skip"], e_s=e, f_hz=self.f_hz,
                    vctrl=self.vctrl)
