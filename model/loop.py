"""The loop's sampled transfer, rp_ctrl's gain calibration, and the model's step responses."""

import math

import numpy as np

from model.plant import Plant

# rp_ctrl's gain calibration (rtl/rp_gaincal.sv): its design constants, not the fit's
CAL_G = 10.6e6          # alpha Icp / C_int aimed at, 1/(V s)
CAL_C_INT = 1.14e-12     # rp_cp integrator, measured at tt (model bench)
CAL_I_UNIT = 10.2e-6     # I_unit = iref at tt
CAL_PERIODS = 4         # div128 periods of each count (register M at reset)
N_TAPS = 8


# Locked, a vctrl step made at the pump's delay d after reference edge k reaches the ring through
# the bias's lag tau; the ring's periods over the next cycles see the shares a_n of it:
#     a_1 = 1 - (d + tau (1 - exp(-(T - d)/tau))) / T
#     a_n = (tau / T) exp(-(T - d)/tau) (1 - exp(-T/tau)) exp(-(n - 2) T/tau),   n >= 2
# With g = alpha T Icp / C_int:  L(z) = g sum_n a_n z^-n / (1 - z^-1),  H(z) = L / (1 + L)
# (H = g / (z - 1 + g) with no delay); reference to output edge j of eight: J_j = 1 + (j/8)(z - 1) H.
def delay_shares(T, delay_s, tau_s, n=4):
    """a_1..a_n: the share of a vctrl step seen by each following cycle's period."""
    d = min(delay_s, T)
    if tau_s <= 0:
        a = [1 - d / T, d / T] + [0.0] * (n - 2)
        return a[:n]
    rest = math.exp(-(T - d) / tau_s)
    a = [1 - (d + tau_s * (1 - rest)) / T]
    for k in range(2, n + 1):
        a.append((tau_s / T) * rest * (1 - math.exp(-T / tau_s)) * math.exp(-(k - 2) * T / tau_s))
    a[-1] += 1 - sum(a)
    return a


def closed_loop(g, a, w):
    """H(e^jw) for loop gain g and delay shares a."""
    z = np.exp(1j * np.asarray(w, dtype=float))
    num = sum(an * z ** -(n + 1) for n, an in enumerate(a))
    L = g * num / (1 - 1 / z)
    return L / (1 + L)


def stable(g, a):
    """Every root of z^N - z^(N-1) + g sum_n a_n z^(N-n) (1 + L = 0) inside the unit circle."""
    n = len(a)
    c = np.zeros(n + 1)
    c[0], c[1] = 1.0, -1.0
    c[1:] += g * np.asarray(a, dtype=float)
    return bool(np.abs(np.roots(c)).max() < 1)


UNSTABLE_DB = 99.0      # the peaking printed for a loop with a root on or outside the unit circle


def _grid(n=4000):
    return np.pi * np.logspace(-5, 0, n)


def bandwidth_hz(g, a, fref):
    """-3 dB frequency of H; fref/2 when H stays above -3 dB up to the Nyquist frequency."""
    if not g > 0:
        raise ValueError(f"loop gain {g!r}: no loop")
    w = _grid()
    m = np.abs(closed_loop(g, a, w))
    below = np.nonzero(m < 1 / math.sqrt(2))[0]
    if below.size == 0:
        return fref / 2
    i = below[0]
    if i == 0:
        raise ValueError("H is below -3 dB at the lowest frequency: no loop")
    lo, hi = w[i - 1], w[i]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(closed_loop(g, a, [mid])[0]) < 1 / math.sqrt(2):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi) / (2 * math.pi) * fref


def peaking_db(g, a):
    if not stable(g, a):
        return UNSTABLE_DB
    w = _grid()
    return max(0.0, float(20 * np.log10(np.abs(closed_loop(g, a, w)).max())))


def jtx_peaking_db(g, a):
    """Greatest peaking of the reference-to-edge transfer over the eight output edges."""
    w = _grid()
    z = np.exp(1j * w)
    h = closed_loop(g, a, w)
    worst = 0.0
    for j in range(1, N_TAPS + 1):
        worst = max(worst, float(20 * np.log10(np.abs(1 + (j / N_TAPS) * (z - 1) * h).max())))
    return worst


def count(fit, band, v, fref, periods=CAL_PERIODS):
    """rp_ctrl's count: reference cycles over `periods` div128 periods at vctrl v."""
    r, c = band
    return int(round(periods * 128 * fref / fit.f(r, c, v)))


def calibrate(fit, band, fref):
    """ics and psel as rp_ctrl's gain calibration sets them from its counts at vlo and vhi and the
    search's count at vmid: the half of the window that holds the target, read on its own."""
    n_lo, n_mid, n_hi = (count(fit, band, fit.preset_v(k), fref) for k in (0, 4, 8))
    n_t = CAL_PERIODS * 16
    upper = n_t < n_mid
    na, nb = (n_mid, n_hi) if upper else (n_lo, n_mid)
    d, s = na - nb, na + nb
    if d <= 0:
        return 7, 4
    dv = fit.preset_v(8) - fit.preset_v(0)
    # alpha ~ 4 d / (s dV) over the half window; ics + 1 near G C_int / (alpha I_unit)
    x = CAL_G * CAL_C_INT * dv * s / (4 * CAL_I_UNIT * d)
    ics = sum(1 for j in range(1, 8) if x > math.sqrt(j * (j + 1)))
    # vctrl level by interpolation in frequency (1/n) within the half
    k = sum(1 for j in range(4) if 8 * (na - n_t) * nb > (2 * j + 1) * d * n_t)
    return ics, (4 if upper else 0) + k


def lock_v(fit, band, fref):
    """vctrl at which 8/f = T in band, or None when the band's fine range misses it."""
    r, c = band
    target = math.log(N_TAPS * fref)
    lo, hi = 0.0, fit.vdd
    if not fit.ln_f(r, c, lo) <= target <= fit.ln_f(r, c, hi):
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if fit.ln_f(r, c, mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def search_band(fit, fref):
    """The band search's choice (architecture, modes and sequences, step 3): at code 8, the
    highest range not above 8 fref; where the range below also holds it, the one nearer code 4;
    then the nearer of the two bracketing codes, all at vmid."""
    target = N_TAPS * fref
    fm = {b: fit.f(b[0], b[1], fit.vmid) for b in fit.bands()}
    last = fit.codes[-1]
    ok = [r for r in fit.ranges if fm[(r, last)] <= target]
    if not ok:
        return None
    cands = [r for r in ok[-2:] if fm[(r, 0)] >= target] or [ok[-1]]

    def code_of(r):
        up = [c for c in fit.codes if fm[(r, c)] >= target]
        c = max(up) if up else 0
        if c < last and abs(fm[(r, c + 1)] - target) < abs(fm[(r, c)] - target):
            c += 1
        return c
    r = min(cands, key=lambda r: (abs(code_of(r) - 4), -r))
    return r, code_of(r)


def loop_gain(fit, band, v, ics, fref):
    r, c = band
    return fit.alpha(r, c, v) * fit.icp(ics) / fit.c_int / fref


def operating_points(fit, frefs, bands=None):
    """(fref, band, vctrl at lock, ics, g) for every reference and every band whose fine range
    holds 8 fref (or only the searched band with bands='search')."""
    pts = []
    for fref in frefs:
        if bands == "search":
            b = search_band(fit, fref)
            cand = [b] if b else []
        else:
            cand = fit.bands()
        for b in cand:
            v = lock_v(fit, b, fref)
            if v is None or not fit.vlo <= v <= fit.vhi:
                continue
            ics, _ = calibrate(fit, b, fref)
            pts.append((fref, b, v, ics, loop_gain(fit, b, v, ics, fref)))
    return pts


def shares(fit, fref):
    return delay_shares(1 / fref, fit.pump_delay_s, fit.tau_bias_s)


def locked_plant(fit, band, vctrl, ics, fref_hz, settle=40):
    """A Plant locked in band at vctrl: the band's curve scaled so that 8/f = T there."""
    r, c = band
    scale = N_TAPS * fref_hz / fit.f(r, c, vctrl)
    p = Plant(fit, fref_hz, f_scale=scale)
    th = (1 << c) - 1
    p.apply(dict(ring_en=1, rng=r, th=th, slow=1, open_n=1, inj_en=0, cp_en=0, preset=0, ics=ics))
    p.line = [1.0 if n < c else 0.0 for n in range(8)]
    p.vctrl = p.vb = vctrl
    p.step()
    p.apply(dict(open_n=0))
    p.step()
    p.apply(dict(open_n=1, inj_en=1, cp_en=1))
    for _ in range(settle):
        p.step()
    return p


def step_response(fit, band, vctrl, ics, fref_hz, step_s, n_cycles):
    """e_k (s) after the reference's phase moves by step_s (later when positive), from a loop
    locked in band at vctrl: e_0 is the first comparison with the moved reference, and the
    locked loop's static error is taken off."""
    p = locked_plant(fit, band, vctrl, ics, fref_hz)
    base = p.step()["e_s"]
    p.shift_reference(step_s)
    p.step()
    return np.array([p.step()["e_s"] - base for _ in range(n_cycles)])


def recentre_code(fit, band, vctrl):
    """The code rp_ctrl's re-centring steps to from vctrl: above vmid (towards vc_hi) one code
    faster, so that vctrl comes back down, else one slower; at a range's end code the one code
    there is."""
    c = band[1]
    if vctrl > fit.vmid:
        return c - 1 if c > fit.codes[0] else c + 1
    return c + 1 if c < fit.codes[-1] else c - 1


def with_step(fit, band, step_ln, vctrl):
    """A copy of the fit whose re-centring code (recentre_code) is step_ln away in ln f."""
    import copy
    from model.fit import Fit
    r, c = band
    d = copy.deepcopy(fit.raw)
    c1 = recentre_code(fit, band, vctrl)
    sign = -1 if c1 > c else 1
    d["band"]["f_hz"][r][c1] = [x * math.exp(sign * step_ln) for x in d["band"]["f_hz"][r][c]]
    return Fit(d), c1


def recentre_error(fit, band, vctrl, ics, fref_hz, step_ln, n_cycles=None):
    """Largest |e| (s) while a code step of step_ln in ln f ramps in on the slow code lines, the
    loop locked in band at vctrl (static error taken off)."""
    fs, c1 = with_step(fit, band, step_ln, vctrl)
    p = locked_plant(fs, band, vctrl, ics, fref_hz)
    base = p.step()["e_s"]
    p.apply(dict(th=(1 << c1) - 1, slow=1))
    n = n_cycles or int(1.2 * fs.t_slow_s * fref_hz) + 100
    return max(abs(p.step()["e_s"] - base) for _ in range(n))


def figures(points, shares_of):
    """The bench model's transfer figures over operating points (fref, band, vctrl, ics, g);
    shares_of(fref) gives the delay shares at that reference."""
    if not points:
        raise ValueError("no operating point: no band holds 8 fref inside the window")
    bw, ratio, peak, jtx, bad = [], [], [], [], 0
    for fref, band, v, ics, g in points:
        a = shares_of(fref)
        bad += not stable(g, a)
        b = bandwidth_hz(g, a, fref)
        bw.append(b)
        ratio.append(b / fref)
        peak.append(peaking_db(g, a))
        jtx.append(jtx_peaking_db(g, a))
    return {"bw_min_mhz": min(bw) / 1e6, "bw_max_mhz": max(bw) / 1e6,
            "bw_ref_ratio": max(ratio), "peaking_db": max(peak), "jtx_peaking_db": max(jtx),
            "unstable_points": bad}
