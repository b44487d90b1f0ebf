import math
import os

import numpy as np
import pytest

from benches import measure as ms
from benches import noise as bn
from model import loop
from model import noise as nz

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---- a white source through a known transfer
def test_white_through_first_order_lowpass():
    p, fc = 3e-30, 2e6                    # s^2/Hz two-sided, corner
    f = nz.grid(400)
    psd = p / (1 + (f / fc) ** 2)
    want = math.sqrt(2 * p * fc * (math.atan(nz.F_HI / fc) - math.atan(nz.F_LO / fc)))
    assert nz.rms(f, psd) == pytest.approx(want, rel=1e-4)


def test_white_edge_source_is_its_band_share():
    # white at rate f0 added to every edge: 2 P (f_hi - f_lo) with P = var / f0
    f0, sigma = 800e6, 1e-12
    f, _, share, total = nz.budget(f0, 0.1, [1.0, 0, 0, 0], {"s": ("edge", sigma ** 2 / f0)},
                                   nz.grid(400))
    want = sigma * math.sqrt(2 * (nz.F_HI - nz.F_LO) / f0)
    assert share["s"] == pytest.approx(want, rel=1e-4)
    assert total == pytest.approx(want, rel=1e-4)


def test_reference_passes_whole_at_low_offsets():
    for g in (0.05, 0.3):
        assert nz.ref_gain([1e3], 800e6, g, [1.0, 0, 0, 0])[0] == pytest.approx(1.0, rel=1e-6)


def test_ring_increment_gain_closed_form():
    # no loop: edge j of a cycle holds the increments of cycles 1..j, so an increment at cycle q
    # reaches 8 - q edges: mean over q of (8 - q)^2 = 17.5 at low offsets; with the loop fully
    # tracking (H = 1), the period correction takes 28/8 off each: 5.25
    f0 = 800e6
    assert nz.ring_gain([1e2], f0, 1e-9, [1.0, 0, 0, 0])[0] == pytest.approx(17.5, rel=1e-6)
    assert nz.ring_gain([1e2], f0, 0.2, [1.0, 0, 0, 0])[0] == pytest.approx(5.25, rel=1e-5)
    # and a pump's input-referred noise, tracked: the edges get j/8 of it, mean 3.5/8
    assert nz.pump_gain([1e2], f0, 0.2, [1.0, 0, 0, 0])[0] == pytest.approx((3.5 / 8) ** 2,
                                                                          rel=1e-5)


def _edges_of_increments(u, g):
    """The per-cycle loop in the time domain (no delay): edge j of reference cycle k is the
    sum of the cycle's increments and its period correction up to j (edge 0 the injected one),
    e_k the ring's error at the cycle's end, p_(k+1) = p_k - (g/8) e_k."""
    n = u.size // 8
    x, p = np.zeros(u.size), 0.0
    for k in range(n):
        acc = 0.0
        for j in range(8):
            x[8 * k + j] = acc
            acc += u[8 * k + j] + p
        p -= g / 8 * acc
    return x


def test_slow_ring_noise_follows_the_time_domain_loop():
    # a slow sine of per-cycle increments: its output amplitude at that frequency is |A_0|
    f0, g, fm = 800e6, 0.2, 2e6
    n = 8 * 4000
    i = np.arange(n)
    w = 2 * np.pi * fm / f0
    x = _edges_of_increments(np.cos(w * i), g)[8 * 1000:]
    ii = i[8 * 1000:]
    amp2 = np.abs(2 * np.mean(x * np.exp(-1j * w * ii))) ** 2
    slow = nz.ring_psd([fm], f0, g, [1.0, 0, 0, 0], lambda f: (f < 10e6).astype(float))[0]
    assert slow == pytest.approx(amp2, rel=2e-3)
    # far below the loop's bandwidth the loop takes it out; white increments are not
    lo = nz.ring_psd([1e4], f0, g, [1.0, 0, 0, 0], lambda f: (f < 10e6).astype(float))[0]
    assert lo < 1e-3 * nz.ring_gain([1e4], f0, g, [1.0, 0, 0, 0])[0]
    white = nz.ring_psd([1e4, 1e6], f0, g, [1.0, 0, 0, 0], lambda f: np.ones_like(f))
    assert white == pytest.approx(nz.ring_gain([1e4, 1e6], f0, g, [1.0, 0, 0, 0]), rel=1e-9)


def test_ring_high_passed_by_the_loop():
    f0, g, a = 800e6, 0.2, [1.0, 0, 0, 0]
    lo = nz.ring_gain([1e3], f0, g, a)[0]
    fbw = loop.bandwidth_hz(g, a, f0 / 8)
    hi = nz.ring_gain([10 * fbw], f0, g, a)[0]
    assert lo < hi


def test_white_per_cycle_and_drift_closed_form():
    h0, s0, T0 = 2e2, 4e-23, 1.25e-9       # s/C, A^2/Hz, s
    h = np.full(64, h0)
    assert nz.white_per_cycle(h, np.full(64, s0), T0, nodes=8) == pytest.approx(
        8 * T0 * h0 ** 2 * s0 / 2, rel=1e-12)
    s = np.full((64, 3), s0)
    assert nz.drift_psd(h, s, nodes=8) == pytest.approx(np.full(3, 8 * h0 ** 2 * s0), rel=1e-12)
    # an ISF with no mean carries no slow noise
    hz = h0 * np.sin(2 * np.pi * (np.arange(64) + 0.5) / 64)
    assert nz.drift_psd(hz, s, nodes=8)[0] == pytest.approx(0.0, abs=1e-12 * h0 ** 2 * s0)


# ---- a kick of known charge on a known node
def _relaxation(kicks, q, c, slope, v_top, t_end, dt=0.5e-12):
    """A node charged at dV/dt = slope from 0 to v_top, then reset to 0 (a relaxation
    oscillator); a kick adds q/C, so the reset and every later edge come q/(C dV/dt) early."""
    t = np.arange(0, t_end, dt)
    v = np.empty_like(t)
    x, k = 0.0, 0
    for n, tn in enumerate(t):
        while k < len(kicks) and kicks[k] <= tn:
            x += q / c
            k += 1
        if x >= v_top:
            x -= v_top
        v[n] = x
        x += slope * dt
    return t, v


def test_kick_of_known_charge_shifts_by_q_over_c_dvdt():
    c, slope, v_top, q = 100e-15, 1.8 / 1.25e-9, 1.8, 1e-15
    kicks = np.array([10.3e-9, 20.9e-9, 30.55e-9])
    t, v = _relaxation(kicks, q, c, slope, v_top, 42e-9)
    e = ms.edges(t, v, 0.9)
    phase, shift = nz.kick_shifts(e, kicks, e, settle_periods=1)
    want = -q / (c * slope)                   # -5.6 ps: earlier
    assert shift == pytest.approx([want] * 3, rel=2e-3)
    d = -want / 1.25e-9                       # each kick moves the later edges on
    assert phase == pytest.approx([0.74, 0.22 + d, 0.94 + 2 * d], abs=1e-3)
    # the driven-edge rule built on the same shift: h = 1/I over the ramp to the crossing
    i = c * slope
    assert nz.edge_variance(4e-23, c, i, 1.8) == pytest.approx(
        4e-23 / 2 * (c * 0.9 / i) / i ** 2, rel=1e-12)


def test_kick_shifts_fit_lasting_steps():
    # an oscillator's edges that step by known amounts after each kick, with a slow drift
    T, n = 1.25e-9, 200
    i = np.arange(n)
    kicks = np.array([30.3, 80.55, 140.8]) * T
    steps = np.array([-1.2e-12, 0.7e-12, 2.1e-12])
    e = T * i + 1e-16 * i ** 2
    for tk, s in zip(kicks, steps):
        e[e > tk] += s
    phase, shift = nz.kick_shifts(e, kicks, e, settle_periods=2)
    assert shift == pytest.approx(steps, abs=1e-16)
    # the phase is read from the kicked node's last rising edge before each kick
    want = [(tk - e[e <= tk][-1]) / np.median(np.diff(e)) for tk in kicks]
    assert phase == pytest.approx(want, abs=1e-9)
    assert phase == pytest.approx([0.3, 0.55, 0.8], abs=2e-3)


def test_periodic_interpolation_wraps():
    g, y = nz.periodic([0.1, 0.6], [1.0, 3.0], n=4)
    assert g == pytest.approx([0.125, 0.375, 0.625, 0.875])
    assert y == pytest.approx([1.1, 2.1, 2.9, 1.9])


# ---- a worst picked from unequal values, in both orders
def test_worst_both_orders():
    assert nz.worst({"r": 1.0, "f": 2.0}) == ("f", 2.0)
    assert nz.worst({"r": 2.0, "f": 1.0}) == ("r", 2.0)
    assert nz.worst({"f": 1.0, "r": 2.0}) == ("r", 2.0)


# ---- missing or garbled inputs fail
def test_worst_rejects_empty_and_nan():
    with pytest.raises(nz.NoiseError):
        nz.worst({})
    with pytest.raises(nz.NoiseError):
        nz.worst({"r": float("nan"), "f": 1.0})


def test_spectrum_reads_a_good_file():
    f, s = bn.spectrum(os.path.join(CASES, "noise_spectrum_white.txt"))
    assert f[0] == pytest.approx(1e4) and f[-1] == pytest.approx(1e9)
    assert s == pytest.approx(np.full(f.size, 4e-24), rel=1e-6)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_negative.txt",
                                  "noise_spectrum_short.txt", "noise_no_such_file.txt"])
def test_spectrum_rejects_bad_files(name):
    with pytest.raises(bn.BenchError):
        bn.spectrum(os.path.join(CASES, name))


def test_echoed_rejects_missing_and_garbled():
    assert bn.echoed("sp_i 1 2 3e-4\nother\n", "sp_i", 3) == [[1.0, 2.0, 3e-4]]
    with pytest.raises(bn.BenchError):
        bn.echoed("nothing here\n", "sp_i", 3)
    with pytest.raises(bn.BenchError):
        bn.echoed("sp_i 1 2 x\n", "sp_i", 3)


def test_rms_rejects_a_short_grid_and_nan():
    f = np.logspace(4, 7, 50)
    with pytest.raises(nz.NoiseError):
        nz.rms(f, np.ones_like(f))           # stops short of 50 MHz
    f = nz.grid()
    p = np.ones_like(f)
    p[3] = np.nan
    with pytest.raises(nz.NoiseError):
        nz.rms(f, p)


def test_kick_shifts_rejects_garbled_edges():
    e = np.arange(20) * 1.25e-9
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(e[::-1], [5e-9], e)
    bad = e.copy()
    bad[4] = np.nan
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(bad, [5e-9], e)
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(e, [5e-9], e[15:])     # no edge of the kicked node before the kick


def test_budget_rejects_unknown_kind_and_negative_psd():
    with pytest.raises(nz.NoiseError):
        nz.budget(800e6, 0.1, [1.0], {"x": ("ghost", 1e-30)})
    with pytest.raises(nz.NoiseError):
        nz.budget(800e6, 0.1, [1.0], {"x": ("edge", -1e-30)})
    with pytest.raises(nz.NoiseError):
        nz.budget(800e6, 0.1, [1.0], {"x": ("ring", 1e-30)})      # not a function of f
    with pytest.raises(nz.NoiseError):
        nz.budget(800e6, 0.1, [1.0], {"x": ("ring", lambda x: np.full(x.shape, np.nan))})


def test_measurements_garbled_or_missing_fail():
    with pytest.raises(bn.BenchError):
        bn.from_json({})
    with pytest.raises(bn.BenchError):
        bn.from_json({"vdd": "x"})
