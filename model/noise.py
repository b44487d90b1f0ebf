"""The noise budget: random jitter of the injected ring from simulated sensitivities and device
noise (an estimate; ngspice's devices are silent in transient)."""

import math

import numpy as np

from model import loop

N = loop.N_TAPS           # ring cycles per reference cycle; edge 0 of each is the injected one
F_LO, F_HI = 10e3, 50e6   # the jitter's integration band (the specification's datasheet row)
RING_NODES = 8            # ph0..ph7, alike (every node carries the same devices)


class NoiseError(ValueError):
    """An input that can't give a noise figure: missing, garbled or out of range."""


def _arr(x, name, n_min=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not numeric") from None
    if a.ndim != 1 or a.size < n_min:
        raise NoiseError(f"{name}: {a.size} values, at least {n_min} needed")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{name}: holds nan or inf")
    return a


# ---- the impulse sensitivity from charge kicks
def kick_shifts(edges, kicks, node_edges, settle_periods=2):
    """(phase, shift) of each kick: its time in the kicked node's cycle (0..1 from its rising
    edge) and the lasting shift (s, later when positive) of the ring's edges.

    The edges e_i of one node are fitted as e_i = t0 + T i + c i^2 + sum of the shifts of the
    kicks before them; edges within settle_periods after a kick are left out."""
    e = _arr(edges, "edges", 8)
    k = _arr(kicks, "kicks", 1)
    ne = _arr(node_edges, "node_edges", 2)
    if not (np.all(np.diff(e) > 0) and np.all(np.diff(k) > 0) and np.all(np.diff(ne) > 0)):
        raise NoiseError("edges and kicks must rise")
    T = float(np.median(np.diff(e)))
    i = np.round((e - e[0]) / T)
    keep = np.ones(e.size, bool)
    for tk in k:
        keep &= ~((e > tk) & (e < tk + settle_periods * T))
    cols = [np.ones(e.size), i, (i / i[-1]) ** 2]
    cols += [(e > tk + 0.5 * settle_periods * T).astype(float) for tk in k]
    A = np.array(cols).T[keep]
    if A.shape[0] < A.shape[1] + 2 or np.linalg.matrix_rank(A) < A.shape[1]:
        raise NoiseError("too few edges between the kicks for a shift each")
    x = np.linalg.lstsq(A, e[keep], rcond=None)[0]
    shift = x[3:]
    phase = np.empty(k.size)
    for n, tk in enumerate(k):
        before = ne[ne <= tk]
        if before.size == 0:
            raise NoiseError(f"kick {n}: no rising edge of the kicked node before it")
        phase[n] = ((tk - before[-1]) / T) % 1.0
    return phase, shift


def periodic(phase, y, n=240):
    """y(phase) on n even points of one cycle, by periodic linear interpolation."""
    p = _arr(phase, "phase", 2) % 1.0
    v = _arr(y, "values", 2)
    if p.size != v.size:
        raise NoiseError(f"{p.size} phases for {v.size} values")
    o = np.argsort(p)
    p, v = p[o], v[o]
    grid = (np.arange(n) + 0.5) / n
    return grid, np.interp(grid, np.r_[p[-1] - 1, p, p[0] + 1], np.r_[v[-1], v, v[0]])


# ---- the ring's own noise, free running: per-cycle jitter and the rate of timing drift
def white_per_cycle(h, s_white, T0, nodes=RING_NODES):
    """Variance (s^2) that each ring cycle adds from white current noise: nodes x the integral
    over a cycle of h(t)^2 S(t)/2, h in s/C and S one-sided in A^2/Hz, both on an even grid of
    the cycle (nodes alike, their noise uncorrelated)."""
    h, s = _arr(h, "h"), _arr(s_white, "s_white")
    if h.size != s.size or np.any(s < 0) or not T0 > 0:
        raise NoiseError("white_per_cycle: h and S differ in length, S < 0 or T0 <= 0")
    return nodes * T0 * float(np.mean(h ** 2 * s / 2))


def drift_psd(h, s_low, nodes=RING_NODES):
    """One-sided PSD (1/Hz) of the timing drift rate dx/dt from low-frequency current noise:
    nodes x (cycle mean of h(t) sqrt(S(t, f)))^2, S in A^2/Hz at each phase (rows) and offset
    (columns); the noise at each phase taken as one source modulated over the cycle."""
    h = _arr(h, "h")
    s = np.asarray(s_low, dtype=float)
    if s.ndim != 2 or s.shape[0] != h.size or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError("drift_psd: S must be phases x offsets, finite and >= 0")
    return nodes * np.mean(h[:, None] * np.sqrt(s), axis=0) ** 2


# ---- the injected loop: time-averaged PSD of the output edges per unit input PSD
def _ramp(w):
    j = np.arange(N)
    return np.exp(-1j * np.outer(w, j)), j


def _responses(w, g, a):
    """Y_q(w), q = 1..N: the output edges' response (DTFT at rate f0) to one cycle's increment
    of the ring at cycle q of a reference cycle: edges q..N-1 of that cycle move with it, the
    injection replaces the next cycle's first edge, and the loop's period correction (j/N of it
    on edge j) follows H of the fitted model; shape (N, len(w))."""
    ph, j = _ramp(w)
    H = loop.closed_loop(g, a, N * w)
    ramp = ph @ j
    return np.array([ph[:, q:].sum(axis=1) - H / N * ramp for q in range(1, N + 1)])


def _fold(f, f0):
    x = np.abs(np.asarray(f, float)) % f0
    return np.minimum(x, f0 - x)


def ring_psd(f, f0, g, a, p_in):
    """Time-averaged PSD of the output edges (two-sided, s^2/Hz) from the ring's per-cycle
    increments, whose PSD p_in(f) (a function, two-sided at rate f0) may be white or slow: the
    loop and the injection are periodic in N cycles, so the input at f - l f0/N reaches f with
    A_l = (1/N) sum_q Y_q(w) exp(i (w - 2 pi l/N) q)."""
    f = np.asarray(f, float)
    w = 2 * np.pi * f / f0
    Y = _responses(w, g, a)
    q = np.arange(1, N + 1)[:, None]
    out = np.zeros_like(f)
    for l in range(N):
        A = (Y * np.exp(1j * (w[None, :] - 2 * np.pi * l / N) * q)).sum(axis=0) / N
        out += np.abs(A) ** 2 * np.asarray(p_in(_fold(f - l * f0 / N, f0)), float)
    return out


def ring_gain(f, f0, g, a):
    """ring_psd per unit of white input PSD: (1/N) sum_q |Y_q|^2."""
    w = 2 * np.pi * np.asarray(f, float) / f0
    return (np.abs(_responses(w, g, a)) ** 2).mean(axis=0)


def pump_gain(f, f0, g, a):
    """Input-referred timing noise of the pump (one value a reference cycle) to the edges."""
    w = 2 * np.pi * np.asarray(f, float) / f0
    ph, j = _ramp(w)
    H = loop.closed_loop(g, a, N * w)
    return np.abs(H / N * (ph @ j)) ** 2 / N ** 2


def ref_gain(f, f0, g, a):
    """The injected edge's timing (one a reference cycle) to the edges: it passes to every edge
    of its cycle, and the loop sees it as e_k = r_k - r_(k+1) + ..."""
    w = 2 * np.pi * np.asarray(f, float) / f0
    ph, j = _ramp(w)
    Z = np.exp(1j * N * w)
    H = loop.closed_loop(g, a, N * w)
    return np.abs(ph.sum(axis=1) - H * (1 - Z) / N * (ph @ j)) ** 2 / N ** 2


# ---- integration
def rms(f, psd, f_lo=F_LO, f_hi=F_HI):
    """sqrt(2 x integral of a two-sided PSD (s^2/Hz) from f_lo to f_hi), trapezoids in log f."""
    f = _arr(f, "f", 2)
    p = _arr(psd, "psd", 2)
    if f.size != p.size or not np.all(np.diff(f) > 0) or np.any(p < 0):
        raise NoiseError("rms: f must rise and match the PSD, PSD >= 0")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"rms: the grid {f[0]:g}..{f[-1]:g} Hz does not span {f_lo:g}..{f_hi:g}")
    m = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    x, y = np.log(f[m]), p[m] * f[m]
    return math.sqrt(2 * float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))


def grid(n_dec=40, f_lo=F_LO, f_hi=F_HI):
    n = int(round(n_dec * math.log10(f_hi / f_lo)))
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n + 1)


def phase_noise_dbc(psd, f0):
    """L(f) in dBc/Hz of a two-sided timing PSD (s^2/Hz): (2 pi f0)^2 PSD."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.maximum(np.asarray(psd, float), 1e-300))


def interp_log(f_from, s_from, f):
    """A PSD given at f_from, at f (log-log interpolation, its end slopes beyond)."""
    x, y = np.log(_arr(f_from, "f", 2)), np.log(np.maximum(_arr(s_from, "psd", 2), 1e-300))
    xf = np.log(np.asarray(f, float))
    out = np.interp(xf, x, y)
    lo, hi = xf < x[0], xf > x[-1]
    out[lo] = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (xf[lo] - x[0])
    out[hi] = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (xf[hi] - x[-1])
    return np.exp(out)


# ---- driven edges (taps, spine, reference buffer)
def edge_variance(s_white, c, i_drive, swing):
    """Timing variance (s^2) of one node's edge from its driver's white current noise: a charge
    q on the node during its ramp moves the crossing by q/(C dV/dt) = q/I, the ramp from the rail
    to the crossing lasts t_r = C (swing/2)/I, so sigma^2 = (S/2) t_r / I^2."""
    if not (s_white >= 0 and c > 0 and i_drive > 0 and swing > 0):
        raise NoiseError(f"edge_variance: S {s_white!r}, C {c!r}, I {i_drive!r}, swing {swing!r}")
    t_r = c * swing / 2 / i_drive
    return s_white / 2 * t_r / i_drive ** 2


def edge_drift_psd(s_low, c, i_drive, swing):
    """Two-sided PSD (s^2/Hz) of an edge's delay from slow current noise S(f) (one-sided): the
    charge i t_r over the ramp, over I."""
    t_r = c * swing / 2 / i_drive
    return (t_r / i_drive) ** 2 * np.asarray(s_low, float) / 2


def worst(values):
    """(key, value) of the largest of {key: value}; NoiseError on an empty or non-finite one."""
    if not values:
        raise NoiseError("worst: nothing to pick from")
    for k, v in values.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise NoiseError(f"worst: {k}: {v!r} is not a finite number")
    k = max(values, key=lambda k: values[k])
    return k, values[k]


# ---- the budget
def _checked(name, p, shape):
    p = np.broadcast_to(np.asarray(p, float), shape)
    if not np.all(np.isfinite(p)) or np.any(p < 0):
        raise NoiseError(f"source {name}: its PSD is not finite and >= 0")
    return p


def budget(f0, g, a, sources, f=None):
    """Output timing PSDs (two-sided, s^2/Hz) by source, each source's rms over the band, and
    the total. sources: name -> (kind, input PSD) with kind 'ring' (per-cycle increments of the
    ring: a function of frequency, two-sided at rate f0), 'pump' or 'ref' (one a reference cycle:
    at f, rate f0/N), 'edge' (added to each output edge: at f, rate f0)."""
    f = grid() if f is None else np.asarray(f, float)
    gain = {"pump": lambda: pump_gain(f, f0, g, a), "ref": lambda: ref_gain(f, f0, g, a),
            "edge": lambda: np.ones_like(f)}
    out, psd = {}, {}
    for name, (kind, p_in) in sources.items():
        if kind == "ring":
            if not callable(p_in):
                raise NoiseError(f"source {name}: a ring source's PSD is a function of f")
            psd[name] = ring_psd(f, f0, g, a, lambda x, p=p_in, n=name: _checked(n, p(x), x.shape))
        elif kind in gain:
            psd[name] = _checked(name, p_in, f.shape) * gain[kind]()
        else:
            raise NoiseError(f"source {name}: kind {kind!r}")
        out[name] = rms(f, psd[name])
    total = math.sqrt(sum(v ** 2 for v in out.values()))
    return f, psd, out, total
