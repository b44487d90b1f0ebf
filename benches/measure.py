"""Figures from ngspice waveforms: the measurement code of the Rockphase benches."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or a set of figures that cannot give the asked figure."""


# ---------------------------------------------------------------- helpers

def _vec(x, name, n_min=1):
    """x as a finite 1-D float array of at least n_min points, else MeasureError."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < n_min:
        raise MeasureError(f"{name}: {a.size} points, at least {n_min} needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds nan or inf")
    return a


def _wave(t, v):
    """t and v as equal-length finite arrays of 2 or more points, t strictly increasing."""
    t = _vec(t, "t", 2)
    v = _vec(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but v has {v.size}")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def _bands(bands):
    """bands {(rng, code): (f_lo, f_hi)} checked: non-empty, finite, f_lo < f_hi."""
    if not bands:
        raise MeasureError("no bands")
    out = {}
    for key, val in bands.items():
        try:
            lo, hi = (float(x) for x in val)
        except (TypeError, ValueError):
            raise MeasureError(f"band {key}: expected (f_lo, f_hi), got {val!r}") from None
        if not (np.isfinite(lo) and np.isfinite(hi)):
            raise MeasureError(f"band {key}: nan or inf")
        if not lo < hi:
            raise MeasureError(f"band {key}: f_lo {lo:g} is not below f_hi {hi:g}")
        out[key] = (lo, hi)
    return out


# ---------------------------------------------------------------- reading

def load_wrdata(path, names):
    """Read an ngspice wrdata file of the vectors `names` (either time layout, optional header).

    Returns (t, {name: array}); lines starting with '#' are comments.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"{path}: names must be a non-empty list without repeats, got {names}")
    n = len(names)
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    rows = [(i + 1, ln.split()) for i, ln in enumerate(lines)
            if ln.strip() and not ln.lstrip().startswith("#")]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    single_hdr = ["time"] + [s.lower() for s in names]
    pairs_hdr = [x for s in names for x in ("time", s.lower())]
    header = None
    try:
        [float(x) for x in rows[0][1]]
    except ValueError:
        header = [x.lower() for x in rows[0][1]]
        if header not in (single_hdr, pairs_hdr):
            raise MeasureError(f"{path}:{rows[0][0]}: header {rows[0][1]} names neither "
                               f"{single_hdr} nor {pairs_hdr}") from None
        rows = rows[1:]

    ncol = len(rows[0][1]) if rows else 0
    if header is not None:
        ncol = len(header)
    if ncol not in (n + 1, 2 * n):
        raise MeasureError(f"{path}: {ncol} columns; {n} vectors need {n + 1} (single scale) "
                           f"or {2 * n} (a time column each)")
    data = np.empty((len(rows), ncol))
    for r, (lineno, toks) in enumerate(rows):
        if len(toks) != ncol:
            raise MeasureError(f"{path}:{lineno}: {len(toks)} columns, expected {ncol}")
        try:
            data[r] = [float(x) for x in toks]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: not a number in {' '.join(toks)!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 2 needed")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")

    t = data[:, 0]
    if ncol == n + 1:                       # single scale (also the n == 1 pairs layout)
        if n > 1 and any(np.array_equal(data[:, k], t) for k in range(1, ncol)):
            raise MeasureError(f"{path}: a vector column equals the time column: a file with a "
                               f"time column each, read with the wrong names ({names})")
        vals = {s: data[:, 1 + k].copy() for k, s in enumerate(names)}
    else:
        for k in range(1, n):
            if not np.array_equal(data[:, 2 * k], t):
                raise MeasureError(f"{path}: the time column of {names[k]} differs from the first")
        vals = {s: data[:, 2 * k + 1].copy() for k, s in enumerate(names)}
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise MeasureError(f"{path}: time does not increase at data row {bad[0] + 2} "
                           f"({t[bad[0]]:.9e} then {t[bad[0] + 1]:.9e}); appended runs, or raise numdgt")
    return t.copy(), vals


# ---------------------------------------------------------------- edges and frequency

def edges(t, v, level, rising=True):
    """Times where v crosses `level` upwards (rising) or downwards, linearly interpolated.

    v >= level counts as high, so rising and falling crossings alternate.
    """
    t, v = _wave(t, v)
    level = float(level)
    hi = v >= level
    idx = np.flatnonzero(~hi[:-1] & hi[1:]) if rising else np.flatnonzero(hi[:-1] & ~hi[1:])
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def frequency(t, v, level, skip_edges=2):
    """Frequency in Hz from the mean period of the rising crossings left after skip_edges."""
    e = edges(t, v, level, rising=True)
    if skip_edges < 0:
        raise MeasureError(f"skip_edges {skip_edges} is negative")
    e = e[int(skip_edges):]
    if e.size < 3:
        raise MeasureError(f"{e.size} rising edges after skipping {skip_edges}, at least 3 needed")
    return (e.size - 1) / (e[-1] - e[0])


def frequency_pair(t, a, b, level):
    """Frequency in Hz of a differential pair from the rising crossings of whichever of a and b
    crosses more often (the first of them on a tie); two crossings (one period) needed. In the
    differential mode a and b cross half a period apart, so a window of 1.5 periods always holds
    two crossings of one of them."""
    ea = edges(t, a, level, rising=True)
    eb = edges(t, b, level, rising=True)
    e = ea if ea.size >= eb.size else eb
    if e.size < 2:
        raise MeasureError(f"{ea.size} and {eb.size} rising crossings: no whole period")
    return float((e.size - 1) / (e[-1] - e[0]))


# ---------------------------------------------------------------- tuning curves

def step_dev_pct(f_by_code):
    """Worst |step - mean step| / mean step in percent over codes 0..8 of one range (code 0 fastest)."""
    if isinstance(f_by_code, dict):
        keys = sorted(f_by_code)
        if keys != list(range(len(keys))):
            raise MeasureError(f"codes {keys} are not 0..{len(keys) - 1}")
        f_by_code = [f_by_code[k] for k in keys]
    f = _vec(f_by_code, "f_by_code", 3)
    steps = f[:-1] - f[1:]
    mean = steps.mean()
    if not mean > 0:
        raise MeasureError(f"mean step {mean:g} Hz is not positive (code 0 must be fastest)")
    return float(np.max(np.abs(steps - mean)) / mean * 100.0)


def band_overlap(bands, f_min=400e6, f_max=800e6):
    """Least overlap of neighbouring bands (by midpoint) over [f_min, f_max], as a fraction of
    the lower band's width; negative is a gap."""
    b = sorted(_bands(bands).values(), key=lambda x: x[0] + x[1])
    worst = None
    for (lo1, hi1), (lo2, hi2) in zip(b[:-1], b[1:]):
        if max(hi1, hi2) < f_min or min(lo1, lo2) > f_max:
            continue
        ov = (hi1 - lo2) / (hi1 - lo1)
        worst = ov if worst is None else min(worst, ov)
    if worst is None:
        raise MeasureError(f"no pair of neighbouring bands reaches [{f_min:g}, {f_max:g}] Hz")
    return float(worst)


def fine_steps(bands, f_mid):
    """Least (f_hi - f_lo) / step over bands, step being the larger frequency difference at the
    fine range's middle to a neighbouring code of the same range (looked up in f_mid, so a band
    whose neighbours were filtered out of `bands` still has its step)."""
    b = _bands(bands)
    fm = {}
    for key in b:
        if key not in f_mid:
            raise MeasureError(f"no f_mid for band {key}")
        fm[key] = float(f_mid[key])
        if not np.isfinite(fm[key]):
            raise MeasureError(f"f_mid of band {key} is nan or inf")
    worst = None
    for (rng, code), (lo, hi) in b.items():
        diffs = []
        for c in (code - 1, code + 1):
            if (rng, c) in f_mid:
                fc = float(f_mid[(rng, c)])
                if not np.isfinite(fc):
                    raise MeasureError(f"f_mid of band {(rng, c)} is nan or inf")
                diffs.append(abs(fm[(rng, code)] - fc))
        if not diffs:
            raise MeasureError(f"band {(rng, code)} has no neighbouring code in its range")
        step = max(diffs)
        if step == 0:
            raise MeasureError(f"band {(rng, code)}: zero step to its neighbours")
        ratio = (hi - lo) / step
        worst = ratio if worst is None else min(worst, ratio)
    return float(worst)


def bands_in(bands, f_min=400e6, f_max=800e6):
    """The bands whose fine range (f_lo, f_hi) holds a frequency in [f_min, f_max]."""
    if not f_min < f_max:
        raise MeasureError(f"[{f_min:g}, {f_max:g}] Hz is empty")
    out = {k: v for k, v in _bands(bands).items() if v[1] >= f_min and v[0] <= f_max}
    if not out:
        raise MeasureError(f"no band holds a frequency in [{f_min:g}, {f_max:g}] Hz")
    return out


def fine_gain(f_a, f_b, dv):
    """ln(f_b / f_a) / dv: the fine gain d ln f / dV between two points dv volts apart."""
    f_a, f_b, dv = float(f_a), float(f_b), float(dv)
    if not (np.isfinite(f_a) and np.isfinite(f_b) and np.isfinite(dv)):
        raise MeasureError("f_a, f_b or dv is nan or inf")
    if not (f_a > 0 and f_b > 0 and dv > 0):
        raise MeasureError(f"f_a {f_a:g}, f_b {f_b:g} and dv {dv:g} must be positive")
    return float(np.log(f_b / f_a) / dv)


def slope_ratio(f, v):
    """The larger over the smaller of a band's fine slopes d ln f / dV over the lower half
    (f[0] at v[0] to f[1] at v[1]) and the upper half (f[1] at v[1] to f[2] at v[2]) of its
    window."""
    try:
        f, v = [float(x) for x in f], [float(x) for x in v]
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"f and v: three numbers each ({exc})") from None
    if len(f) != 3 or len(v) != 3:
        raise MeasureError(f"{len(f)} frequencies and {len(v)} voltages: three of each needed")
    if not (v[0] < v[1] < v[2]):
        raise MeasureError(f"v {v}: not increasing")
    s = [fine_gain(f[k], f[k + 1], v[k + 1] - v[k]) for k in (0, 1)]
    if not min(s) > 0:
        raise MeasureError(f"slopes {s[0]:.4g} and {s[1]:.4g} /V: f does not rise across the window")
    return max(s) / min(s)


def mode_correlation(a, b):
    """Correlation of two waveforms about their own means (-1: opposite, the differential mode)."""
    a = _vec(a, "a", 3)
    b = _vec(b, "b", 3)
    if a.size != b.size:
        raise MeasureError(f"a has {a.size} points but b has {b.size}")
    a, b = a - a.mean(), b - b.mean()
    den = np.sqrt(np.sum(a * a) * np.sum(b * b))
    if not den > 0:
        raise MeasureError("a or b is flat")
    return float(np.sum(a * b) / den)


def window_drift(t, v, t0, t1):
    """|mean of v over the second half of [t0, t1] - mean over the first half| (time-weighted):
    how far a line still moves in a measuring window, ripple averaged out."""
    t, v = _wave(t, v)
    t0, t1 = float(t0), float(t1)
    if not t0 < t1:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s lies outside the data [{t[0]:g}, {t[-1]:g}] s")
    tm = (t0 + t1) / 2

    def mean(a, b):
        inside = (t > a) & (t < b)
        tw = np.concatenate(([a], t[inside], [b]))
        vw = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        return np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2 / (b - a)

    return float(abs(mean(tm, t1) - mean(t0, tm)))


def f_range(bands):
    """(lowest f_lo, highest f_hi) over all bands."""
    b = _bands(bands).values()
    return min(x[0] for x in b), max(x[1] for x in b)


# ---------------------------------------------------------------- the injected cycle and phases

def injected_error(fb_edges, ref_edges, n=8):
    """Injected ring period minus the mean of the n-1 ring periods before it, in seconds,
    one figure per reference edge with n+1 ring edges up to its nearest one."""
    e = _vec(fb_edges, "fb_edges", n + 1)
    r = _vec(ref_edges, "ref_edges", 1)
    if not np.all(np.diff(e) > 0):
        raise MeasureError("fb_edges are not strictly increasing")
    out = []
    for tr in r:
        if tr > e[-1]:
            continue                          # a later ring edge, not recorded, may be nearer
        i = int(np.argmin(np.abs(e - tr)))
        if i < n:
            continue                          # too few ring edges before it
        t_ring = (e[i] - e[i - n]) / n
        if abs(e[i] - tr) > t_ring / 4:
            raise MeasureError(f"reference edge at {tr:.6e} s is {abs(e[i] - tr):.3e} s from the "
                               f"nearest ring edge, over a quarter ring period ({t_ring / 4:.3e} s): "
                               "not locked")
        others = e[i - n + 1:i] - e[i - n:i - 1]
        out.append((e[i] - e[i - 1]) - others.mean())
    if not out:
        raise MeasureError(f"no reference edge has {n + 1} ring edges up to its nearest one")
    return np.array(out)


def settled_from(errors, n, tol):
    """Index of the first of n values in a row from which every n in a row, to the last, span
    less than tol (NaN never does), or None: where a per-cycle error has settled."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or n < 2:
        raise MeasureError(f"settled_from needs a 1-D series and n >= 2 (n = {n})")
    k0 = None
    for k in range(e.size - n + 1):
        run = e[k:k + n]
        if np.all(np.isfinite(run)) and np.ptp(run) < tol:
            k0 = k if k0 is None else k0
        else:
            k0 = None
    return k0


def spacing_error(edges_by_phase):
    """Worst |mean spacing_k - T/8| over the 8 phases of one lane, and the 8 signed mean errors
    (spacing_k = phase k+1's edge minus phase k's, phase 8 being the next phase-0 edge)."""
    if len(edges_by_phase) != 8:
        raise MeasureError(f"{len(edges_by_phase)} phases given, 8 needed")
    ph = [_vec(x, f"phase {k} edges", 1) for k, x in enumerate(edges_by_phase)]
    for k, x in enumerate(ph):
        if not np.all(np.diff(x) > 0):
            raise MeasureError(f"phase {k} edges are not strictly increasing")
    p0 = ph[0]
    cycles = []
    for m in range(p0.size - 1):
        ts = [p0[m]]
        for k in range(1, 8):
            j = np.searchsorted(ph[k], p0[m], side="left")
            if j == ph[k].size:
                ts = None                     # phase k ends before this cycle: not whole
                break
            ts.append(ph[k][j])
        if ts is None:
            break
        ts.append(p0[m + 1])
        late = [k for k in range(1, 8) if ts[k] >= ts[8]]
        if late:
            raise MeasureError(f"cycle from {p0[m]:.6e} s: phase {late[0]}'s first edge is not before "
                               "the next phase-0 edge: a missing edge or phases out of order")
        cycles.append(ts)
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} whole cycle(s), at least 2 needed")
    c = np.array(cycles)
    period = np.mean(c[:, 8] - c[:, 0])
    err = np.mean(np.diff(c, axis=1), axis=0) - period / 8
    return float(np.max(np.abs(err))), err


def edge_slopes(t, v, lo, hi):
    """(rising, falling) edge slopes of v in V/s, one a crossing of (lo + hi)/2: each the largest
    |dv/dt| between successive samples over the part of its edge whose samples' mean lies in
    [lo, hi] (the segment across the middle level always counts)."""
    t, v = _wave(t, v)
    lo, hi = float(lo), float(hi)
    if not (np.isfinite(lo) and np.isfinite(hi)) or not lo < hi:
        raise MeasureError(f"band [{lo:g}, {hi:g}] V is not an interval")
    mid = (lo + hi) / 2
    s = np.diff(v) / np.diff(t)
    m = (v[:-1] + v[1:]) / 2
    inband = (m >= lo) & (m <= hi)
    up = v >= mid
    out = []
    for rising in (True, False):
        idx = np.flatnonzero(~up[:-1] & up[1:]) if rising else np.flatnonzero(up[:-1] & ~up[1:])
        if idx.size == 0:
            raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {mid:g} V")
        sl = []
        for k in idx:
            a = b = k
            while a > 0 and inband[a - 1]:
                a -= 1
            while b < s.size - 1 and inband[b + 1]:
                b += 1
            sl.append(np.max(s[a:b + 1] if rising else -s[a:b + 1]))
        out.append(np.array(sl))
    return out[0], out[1]


# ---------------------------------------------------------------- power and runts

def avg_power(t, i_supply, vdd, t0, t1):
    """vdd times |mean supply current| over [t0, t1], trapezoidal (ngspice: negative when sourcing)."""
    t, i = _wave(t, i_supply)
    t0, t1, vdd = float(t0), float(t1), float(vdd)
    if not (np.isfinite(t0) and np.isfinite(t1) and np.isfinite(vdd)):
        raise MeasureError("t0, t1 or vdd is nan or inf")
    if not t0 < t1:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s lies outside the data [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    charge = np.sum((iw[1:] + iw[:-1]) * np.diff(tw)) / 2
    return vdd * abs(charge / (t1 - t0))


def min_pulse_width(t, v, level):
    """Narrowest high or low pulse of v about `level`, between successive crossings, in seconds."""
    t, v = _wave(t, v)
    x = np.sort(np.concatenate((edges(t, v, level, True), edges(t, v, level, False))))
    if x.size < 2:
        raise MeasureError(f"{x.size} crossing(s) of {level:g}, at least 2 needed")
    return float(np.min(np.diff(x)))


def lock_time(t, lock, level):
    """Time at which a lock flag rose and then held high to the end of the run, in seconds;
    None when it ends low or fell again after its first rise (lock not held)."""
    t, lock = _wave(t, lock)
    up = edges(t, lock, level, True)
    down = edges(t, lock, level, False)
    if lock[-1] < level or up.size == 0:
        return None
    if np.any(down > up[0]):
        return None
    return float(up[0])


def edge_offsets(t, v, level, ref_times, rising=True):
    """For each reference time, the signed offset of v's nearest crossing (rising or falling)
    from it, in seconds (positive: v crosses after the reference)."""
    e = edges(t, v, level, rising)
    r = _vec(ref_times, "ref_times", 1)
    if e.size == 0:
        raise MeasureError("no crossing of the asked direction")
    return np.array([e[np.argmin(np.abs(e - x))] - x for x in r])



# ---------------------------------------------------------------- the eight cycles of a reference period

def cycle_periods(ring_edges, ref_edges, n=8):
    """The n ring periods from each injection on, one row per reference edge: the injected
    period (ending at the ring edge nearest the reference edge) first, then the n-1 after it."""
    e = _vec(ring_edges, "ring_edges", n + 1)
    r = _vec(ref_edges, "ref_edges", 1)
    if not np.all(np.diff(e) > 0):
        raise MeasureError("ring_edges are not strictly increasing")
    rows = []
    for tr in r:
        i = int(np.argmin(np.abs(e - tr)))
        if i < 1 or i + n - 1 >= e.size:
            continue
        p = np.diff(e[i - 1:i + n])
        if abs(e[i] - tr) > np.mean(p) / 4:
            raise MeasureError(f"reference edge at {tr:.6e} s is {abs(e[i] - tr):.3e} s from the "
                               "nearest ring edge, over a quarter ring period: not locked")
        rows.append(p)
    if not rows:
        raise MeasureError(f"no reference edge has a ring edge before it and {n - 1} after it")
    return np.array(rows)


def cycle_error(periods):
    """Worst |mean period of cycle k - mean period| over the n cycles (periods: one row per
    reference period, from cycle_periods), and the n signed deviations."""
    p = np.asarray(periods, dtype=float)
    if p.ndim != 2 or p.shape[0] < 1 or p.shape[1] < 2:
        raise MeasureError(f"periods of shape {p.shape}: one row per reference period, 2 or more cycles")
    if not np.all(np.isfinite(p)) or not np.all(p > 0):
        raise MeasureError("periods hold nan, inf or a non-positive value")
    m = p.mean(axis=0)
    dev = m - m.mean()
    return float(np.max(np.abs(dev))), dev


def step_mismatch(measured, modelled, step):
    """Largest |measured - modelled| over the cycles after a phase step, as a share of the step
    (both responses sampled once a reference cycle from the first cycle after the step)."""
    a = _vec(measured, "measured", 2)
    b = _vec(modelled, "modelled", 2)
    step = float(step)
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"step {step!r} is zero, nan or inf")
    n = min(a.size, b.size)
    return float(np.max(np.abs(a[:n] - b[:n])) / abs(step))


def time_high(t, v, level, t0, t1):
    """Time that v spends at or above `level` within [t0, t1], in seconds (linear between samples)."""
    t, v = _wave(t, v)
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
        raise MeasureError(f"window [{t0!r}, {t1!r}] is empty or not finite")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s lies outside the data [{t[0]:g}, {t[-1]:g}] s")
    x = np.concatenate(([t0], edges(t, v, level, True), edges(t, v, level, False), [t1]))
    x = np.unique(np.clip(x, t0, t1))
    mid = (x[:-1] + x[1:]) / 2
    hi = np.interp(mid, t, v) >= level
    return float(np.sum(np.diff(x)[hi]))


def pair_sigma(errors):
    """Sigma (n - 1 in the denominator) of each adjacent pair's spacing error across mismatch
    samples: errors holds one row per sample, one column per pair (8)."""
    try:
        a = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"errors: not numeric ({exc})") from None
    if a.ndim != 2 or a.shape[1] != 8:
        raise MeasureError(f"errors: expected rows of 8 pair errors, got shape {a.shape}")
    if a.shape[0] < 2:
        raise MeasureError(f"errors: {a.shape[0]} sample(s), at least 2 needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError("errors: holds nan or inf")
    return a.std(axis=0, ddof=1)
