"""Tests of benches.measure: known answers, both orders where a worst or a nearest is picked,
and missing or garbled inputs. Run: python3 -m pytest -q tests/test_measure.py"""

from pathlib import Path

import numpy as np
import pytest

from benches.measure import (MeasureError, avg_power, band_overlap, bands_in, edges, f_range,
                           fine_gain, fine_steps, frequency, frequency_pair, injected_error, load_wrdata,
                           min_pulse_width, mode_correlation, settled_from, slope_ratio,
                           spacing_error, step_dev_pct, window_drift)

CASES = Path(__file__).parent / "cases"
NAMES = ["v(a)", "v(b)", "i(vdd)"]
PS = 1e-12
T = 1.25e-9                                           # 800 MHz


def pwl(corners, dt=5e-12, t_end=None):
    """A piecewise-linear wave (corners [(t, v), ...]) sampled every dt: crossings on its
    ramps are exact under linear interpolation."""
    tc, vc = np.array(corners, dtype=float).T
    t = np.arange(0.0, tc[-1] if t_end is None else t_end, dt)
    return t, np.interp(t, tc, vc)


def clock(period, n, high, edge=60e-12, t0=0.0, vdd=1.8):
    """Corners of n cycles of a 0..vdd clock: rising ramp from t0 + k*period, high for `high`
    between the 50 % points, so the rising 50 % crossings sit at t0 + edge/2 + k*period."""
    c = [(0.0, 0.0)]
    for k in range(n):
        s = t0 + k * period
        c += [(s, 0.0), (s + edge, vdd), (s + high, vdd), (s + high + edge, 0.0)]
    c.append((t0 + n * period, 0.0))
    return c


# ---------------------------------------------------------------- load_wrdata

@pytest.mark.parametrize("name", ["wrdata_800mhz_pairs.txt", "wrdata_800mhz_single.txt",
                                  "wrdata_800mhz_names.txt"])
def test_load_wrdata_layouts_from_ngspice(name):
    t, v = load_wrdata(CASES / name, NAMES)
    assert set(v) == set(NAMES) and all(x.size == t.size for x in v.values())
    assert t[0] == 0.0 and t[-1] == pytest.approx(10e-9)
    assert v["v(a)"].max() == pytest.approx(1.8) and v["v(a)"].min() == pytest.approx(0.0)
    assert np.allclose(v["i(vdd)"], -1.8e-3)          # a sourcing supply reads negative
    assert frequency(t, v["v(a)"], 0.9) == pytest.approx(800e6, rel=1e-3)
    assert frequency(t, v["v(b)"], 0.9) == pytest.approx(800e6, rel=1e-3)
    assert edges(t, v["v(a)"], 0.9)[0] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert edges(t, v["v(a)"], 0.9, rising=False)[0] == pytest.approx(530 * PS, abs=0.1 * PS)
    assert min_pulse_width(t, v["v(a)"], 0.9) == pytest.approx(500 * PS, abs=0.1 * PS)
    assert avg_power(t, v["i(vdd)"], 1.8, 1e-9, 9e-9) == pytest.approx(3.24e-3, rel=1e-6)


def test_load_wrdata_layouts_agree():
    a = load_wrdata(CASES / "wrdata_800mhz_pairs.txt", NAMES)
    b = load_wrdata(CASES / "wrdata_800mhz_single.txt", NAMES)
    assert np.array_equal(a[0], b[0])
    assert all(np.array_equal(a[1][k], b[1][k]) for k in NAMES)


@pytest.mark.parametrize("name,names", [
    ("no_such_file.txt", NAMES),
    ("wrdata_garbled_text.txt", ["v(a)", "v(b)"]),
    ("wrdata_short_row.txt", ["v(a)", "v(b)"]),
    ("wrdata_one_row.txt", ["v(a)", "v(b)"]),
    ("wrdata_time_back.txt", ["v(a)", "v(b)"]),
    ("wrdata_scales_differ.txt", ["v(a)", "v(b)"]),
    ("wrdata_comments_only.txt", ["v(a)", "v(b)"]),
    ("wrdata_800mhz_single.txt", NAMES[:2]),          # 4 columns read as 2 vectors with times
    ("wrdata_800mhz_single.txt", NAMES + ["v(c)"]),   # too few columns
    ("wrdata_800mhz_pairs.txt", NAMES[:2]),           # 6 columns for 2 vectors
    ("wrdata_800mhz_pairs.txt", NAMES + ["v(c)", "v(d)"]),  # 6 columns read as single scale
    ("wrdata_800mhz_names.txt", ["v(b)", "v(a)", "i(vdd)"]),  # header disagrees with the names
])
def test_load_wrdata_rejects(name, names):
    with pytest.raises(MeasureError):
        load_wrdata(CASES / name, names)


def test_load_wrdata_rejects_empty_file_and_no_names(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        load_wrdata(empty, ["v(a)"])
    with pytest.raises(MeasureError):
        load_wrdata(CASES / "wrdata_800mhz_single.txt", [])


# ---------------------------------------------------------------- edges and frequency

def test_edges_rising_and_falling_are_distinct():
    t, v = pwl(clock(T, 4, 500 * PS), t_end=4 * T)
    up = edges(t, v, 0.9)
    down = edges(t, v, 0.9, rising=False)
    assert np.allclose(up, 30 * PS + T * np.arange(4), atol=1e-15)
    assert np.allclose(down, 530 * PS + T * np.arange(4), atol=1e-15)


def test_edges_interpolate_between_coarse_samples():
    t = np.array([0.0, 10 * PS, 20 * PS])
    v = np.array([0.0, 0.5, 2.1])                     # crosses 0.9 a quarter of the way into 10..20 ps
    assert edges(t, v, 0.9) == pytest.approx([12.5 * PS], abs=1e-18)
    assert edges(t, v[::-1], 0.9, rising=False) == pytest.approx([7.5 * PS], abs=1e-18)


@pytest.mark.parametrize("t,v", [([], []), ([0.0, 1.0], [0.0]), ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
                                 ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]), ([0.0], [1.0])])
def test_edges_rejects(t, v):
    with pytest.raises(MeasureError):
        edges(t, v, 0.5)


def test_frequency_800mhz_to_0p1_percent():
    t, v = pwl(clock(T, 10, 625 * PS), dt=T / 50, t_end=10 * T)
    f = frequency(t, v, 0.9)
    assert abs(f / 800e6 - 1) < 1e-3


def test_frequency_skips_the_start_up_edges():
    # two slow 2 ns cycles, then eight at 1.25 ns: skipping 2 edges sees only 800 MHz
    c = clock(2e-9, 2, 800 * PS) + clock(T, 8, 500 * PS, t0=4e-9)[1:]
    t, v = pwl(c, t_end=4e-9 + 8 * T)
    assert frequency(t, v, 0.9) == pytest.approx(800e6, rel=1e-4)
    assert frequency(t, v, 0.9, skip_edges=0) < 0.95 * 800e6


def test_frequency_too_few_edges():
    t, v = pwl(clock(T, 4, 500 * PS), t_end=4 * T)   # 4 rising edges, 2 after skipping
    with pytest.raises(MeasureError):
        frequency(t, v, 0.9)
    assert frequency(t, v, 0.9, skip_edges=1) == pytest.approx(800e6, rel=1e-6)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.9)         # a dead node


# ---------------------------------------------------------------- step_dev_pct

def _codes(steps, f0=800e6):
    return f0 - np.concatenate(([0.0], np.cumsum(steps)))


def test_frequency_pair_one_period_of_either_wave():
    P = 8e-9                                              # 125 MHz
    t, a = pwl(clock(P, 3, P / 2, t0=0.0), t_end=3 * P)
    _, b = pwl(clock(P, 3, P / 2, t0=P / 2), t_end=3 * P)
    w = (t >= 0.7 * P) & (t <= 2.2 * P)                   # 1.5 periods: a crosses once, b twice
    assert frequency_pair(t[w], a[w], b[w], 0.9) == pytest.approx(1 / P, rel=1e-3)
    assert frequency_pair(t[w], b[w], a[w], 0.9) == pytest.approx(1 / P, rel=1e-3)
    w = (t >= 0.7 * P) & (t <= 1.2 * P)                   # half a period: no whole period
    with pytest.raises(MeasureError):
        frequency_pair(t[w], a[w], b[w], 0.9)


def test_step_dev_pct_equal_steps():
    assert step_dev_pct(_codes([50e6] * 8)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("steps", [[62e6] + [50e6] * 7, [50e6] * 7 + [62e6],
                                   [40e6] + [51e6] * 6 + [55e6], [55e6] + [51e6] * 6 + [40e6]])
def test_step_dev_pct_worst_first_or_last(steps):
    s = np.array(steps)
    want = np.max(np.abs(s - s.mean())) / s.mean() * 100
    assert step_dev_pct(_codes(steps)) == pytest.approx(want, rel=1e-9)


def test_step_dev_pct_value():
    # steps 62, 50 x 7: mean 51.5, worst (62 - 51.5) / 51.5 = 20.39 %
    assert step_dev_pct(_codes([62e6] + [50e6] * 7)) == pytest.approx(10.5 / 51.5 * 100, rel=1e-9)
    d = {k: f for k, f in enumerate(_codes([62e6] + [50e6] * 7))}
    assert step_dev_pct(d) == pytest.approx(10.5 / 51.5 * 100, rel=1e-9)


@pytest.mark.parametrize("f", [[800e6, 750e6], _codes([50e6] * 8)[::-1],  # code 0 slowest
                               [800e6, np.nan, 700e6, 650e6], [800e6] * 9, {0: 8e8, 2: 7e8, 3: 6e8}])
def test_step_dev_pct_rejects(f):
    with pytest.raises(MeasureError):
        step_dev_pct(f)


# ---------------------------------------------------------------- band_overlap, fine_steps, f_range

def test_band_overlap_two_bands_and_a_gap():
    assert band_overlap({(0, 0): (400e6, 520e6), (0, 1): (500e6, 640e6)}) == pytest.approx(20 / 120)
    assert band_overlap({(0, 0): (400e6, 500e6), (0, 1): (520e6, 650e6)}) == pytest.approx(-0.2)


@pytest.mark.parametrize("bands,want", [
    ({(0, 0): (400e6, 520e6), (0, 1): (500e6, 640e6), (0, 2): (630e6, 800e6)}, 10 / 140),
    ({(0, 0): (400e6, 520e6), (0, 1): (510e6, 640e6), (0, 2): (600e6, 800e6)}, 10 / 120),
    # the same, listed out of frequency order
    ({(0, 2): (630e6, 800e6), (0, 0): (400e6, 520e6), (0, 1): (500e6, 640e6)}, 10 / 140),
    ({(1, 5): (600e6, 800e6), (0, 7): (510e6, 640e6), (3, 0): (400e6, 520e6)}, 10 / 120),
])
def test_band_overlap_worst_pair_in_either_order(bands, want):
    assert band_overlap(bands) == pytest.approx(want)


@pytest.mark.parametrize("bands,want", [
    ({(0, 0): (400e6, 620e6), (0, 1): (480e6, 560e6)}, 140 / 220),   # by f_hi the order would swap
    ({(0, 0): (400e6, 620e6), (0, 1): (390e6, 640e6)}, 230 / 220),   # by f_lo the order would swap
])
def test_band_overlap_orders_by_midpoint(bands, want):
    assert band_overlap(bands) == pytest.approx(want)


def test_band_overlap_ignores_pairs_outside_the_range():
    bands = {(0, 0): (400e6, 520e6), (0, 1): (500e6, 640e6), (0, 2): (630e6, 920e6),
             (1, 0): (900e6, 950e6), (1, 1): (960e6, 1000e6)}   # a gap at 950..960 MHz, outside
    assert band_overlap(bands) == pytest.approx(20 / 290)
    assert band_overlap(bands, f_min=400e6, f_max=1000e6) == pytest.approx(-0.2)


@pytest.mark.parametrize("bands", [{}, {(0, 0): (500e6, 500e6), (0, 1): (450e6, 600e6)},
                                   {(0, 0): (600e6, 500e6), (0, 1): (450e6, 600e6)},
                                   {(0, 0): (900e6, 950e6), (0, 1): (940e6, 990e6)},  # none in range
                                   {(0, 0): (400e6, 800e6)}, {(0, 0): (np.nan, 5e8), (0, 1): (4e8, 6e8)}])
def test_band_overlap_rejects(bands):
    with pytest.raises(MeasureError):
        band_overlap(bands)


def _fine_case(f1):
    bands = {(0, 0): (700e6, 900e6), (0, 1): (675e6, 825e6), (0, 2): (590e6, 790e6),
             (1, 0): (500e6, 560e6), (1, 1): (480e6, 540e6)}
    f_mid = {(0, 0): 800e6, (0, 1): f1, (0, 2): 690e6, (1, 0): 530e6, (1, 1): 510e6}
    return bands, f_mid


@pytest.mark.parametrize("f1", [750e6, 740e6])    # the larger step on either side of code 1
def test_fine_steps_uses_the_larger_neighbour_step(f1):
    bands, f_mid = _fine_case(f1)
    bands[(1, 0)] = bands[(1, 1)] = (0.0, 1e9)        # range 1 out of the way
    # code 1: width 150 MHz over a 60 MHz step = 2.5 (the smaller step, 50 MHz, would give 3.0)
    assert fine_steps(bands, f_mid) == pytest.approx(2.5)


def test_fine_steps_keeps_ranges_apart():
    bands, f_mid = _fine_case(750e6)
    # range 1: 60 MHz over a 20 MHz step = 3.0; were (1,0) a neighbour of (0,2), 60/160 would win
    bands[(0, 0)] = bands[(0, 1)] = bands[(0, 2)] = (0.0, 1e9)
    assert fine_steps(bands, f_mid) == pytest.approx(3.0)


def test_fine_steps_rejects():
    bands, f_mid = _fine_case(750e6)
    del f_mid[(0, 2)]
    with pytest.raises(MeasureError):
        fine_steps(bands, f_mid)
    bands, f_mid = _fine_case(750e6)
    f_mid[(1, 1)] = f_mid[(1, 0)]
    with pytest.raises(MeasureError):
        fine_steps(bands, f_mid)
    with pytest.raises(MeasureError):
        fine_steps({(0, 0): (4e8, 5e8)}, {(0, 0): 4.5e8})   # no neighbour to step to


def test_fine_steps_finds_a_neighbour_left_out_of_the_bands():
    bands, f_mid = _fine_case(750e6)
    one = {(0, 1): bands[(0, 1)]}
    # (0, 1) alone: 150 MHz over its larger step to codes 0 and 2 (60 MHz), read from f_mid
    assert fine_steps(one, f_mid) == pytest.approx(2.5)


def test_bands_in_keeps_bands_touching_the_range():
    bands = {(0, 8): (300e6, 399e6), (0, 7): (350e6, 401e6), (3, 0): (790e6, 900e6),
             (3, 1): (801e6, 950e6)}
    assert sorted(bands_in(bands)) == [(0, 7), (3, 0)]
    assert sorted(bands_in(bands, 300e6, 1e9)) == sorted(bands)


def test_bands_in_rejects():
    with pytest.raises(MeasureError):
        bands_in({(0, 0): (100e6, 200e6)})
    with pytest.raises(MeasureError):
        bands_in({(0, 0): (500e6, 600e6)}, 800e6, 400e6)
    with pytest.raises(MeasureError):
        bands_in({(0, 0): (600e6, 500e6)})


def test_fine_gain_known_value_and_sign():
    assert fine_gain(500e6, 500e6 * np.e, 0.5) == pytest.approx(2.0)
    assert fine_gain(500e6 * np.e, 500e6, 0.5) == pytest.approx(-2.0)
    for bad in ((0, 5e8, 0.5), (5e8, 6e8, 0), (5e8, float("nan"), 0.5), (-1, 5e8, 1)):
        with pytest.raises(MeasureError):
            fine_gain(*bad)


# vlo, vmid, vhi 0.36 V apart; ln f rises 0.72 over the lower half and 0.36 over the upper one
V3 = (0.54, 0.9, 1.26)
F3 = (400e6, 400e6 * np.exp(0.72), 400e6 * np.exp(1.08))


def test_slope_ratio_known_answer_either_half_steeper():
    assert slope_ratio(F3, V3) == pytest.approx(2.0)             # lower half steeper
    f_up = (400e6, 400e6 * np.exp(0.36), 400e6 * np.exp(1.08))  # upper half steeper
    assert slope_ratio(f_up, V3) == pytest.approx(2.0)
    assert slope_ratio((4e8, 4e8 * np.exp(0.5), 4e8 * np.exp(1.0)), V3) == pytest.approx(1.0)
    # unequal halves: the slopes are per volt
    assert slope_ratio(F3, (0.5, 0.9, 1.7)) == pytest.approx((0.72 / 0.4) / (0.36 / 0.8))


@pytest.mark.parametrize("f,v", [
    (F3[:2], V3),                                    # a level missing
    (F3, V3[:2]),
    ((F3[0], float("nan"), F3[2]), V3),              # garbled readings
    ((F3[0], "fast", F3[2]), V3),
    ((0.0, F3[1], F3[2]), V3),
    (F3, (0.54, 1.26, 0.9)),                         # levels out of order
    ((F3[0], F3[2], F3[1]), V3),                     # f falls over the upper half
    ((F3[0], F3[0], F3[2]), V3),                     # a flat half
    (None, V3),
])
def test_slope_ratio_rejects(f, v):
    with pytest.raises(MeasureError):
        slope_ratio(f, v)


def test_mode_correlation_opposite_and_even():
    t = np.linspace(0, 4 * T, 400)
    a = np.sin(2 * np.pi * t / T)
    assert mode_correlation(a, -a) == pytest.approx(-1.0)
    assert mode_correlation(a, a + 0.3) == pytest.approx(1.0)
    assert abs(mode_correlation(a, np.cos(2 * np.pi * t / T))) < 0.01
    with pytest.raises(MeasureError):
        mode_correlation(a, np.ones_like(a))
    with pytest.raises(MeasureError):
        mode_correlation(a, a[:-1])


def test_window_drift_ramp_and_ripple():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.8 + 0.01 * t / 10e-9 + 0.05 * np.sin(2 * np.pi * t / T)    # 10 mV over 10 ns
    # a window of 4 periods: whole cycles of ripple in each half, whose means differ by the
    # ramp over 2 periods, 2.5 mV (half of it, or twice, would fail)
    assert window_drift(t, v, 2 * T, 6 * T) == pytest.approx(2.5e-3, rel=0.05)
    flat = 0.8 + 0.05 * np.sin(2 * np.pi * t / T)
    assert window_drift(t, flat, 0, 4 * T) == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError):
        window_drift(t, v, 8e-9, 4e-9)
    with pytest.raises(MeasureError):
        window_drift(t, v, 5e-9, 12e-9)


def test_f_range():
    bands = {(2, 3): (455e6, 520e6), (0, 0): (700e6, 910e6), (3, 8): (380e6, 430e6)}
    assert f_range(bands) == pytest.approx((380e6, 910e6))
    with pytest.raises(MeasureError):
        f_range({})
    with pytest.raises(MeasureError):
        f_range({(0, 0): (5e8, 4e8)})


# ---------------------------------------------------------------- injected_error

def _ring(n_ref, injected_extra, n=8, t_ring=T, ref_offset=20 * PS):
    """Ring edges with every n-th period made longer by injected_extra (others alternate
    +-3 ps about t_ring), and a reference edge ref_offset after each such edge."""
    per = []
    for _ in range(n_ref + 1):
        per += [t_ring + (3 * PS if j % 2 else -3 * PS) for j in range(n - 1)] + [t_ring + injected_extra]
    e = np.concatenate(([0.0], np.cumsum(per)))
    ref = e[n::n] + ref_offset
    return e, ref


@pytest.mark.parametrize("extra", [20 * PS, -20 * PS])
def test_injected_error_sign(extra):
    e, ref = _ring(5, extra)
    # the other seven alternate -3, +3, ... ps: their mean is t_ring - 3/7 ps
    got = injected_error(e, ref)
    assert got.size == 5                              # the 6th reference edge is past the last ring edge
    assert np.allclose(got, extra + 3 * PS / 7, atol=1e-16)


@pytest.mark.parametrize("offset", [0.2 * T, -0.2 * T])   # nearest edge after, then before
def test_injected_error_takes_the_nearest_edge(offset):
    e, ref = _ring(4, 20 * PS, ref_offset=offset)
    assert np.allclose(injected_error(e, ref), 20 * PS + 3 * PS / 7, atol=1e-16)


def test_injected_error_not_locked_or_unusable():
    e, ref = _ring(4, 20 * PS, ref_offset=0.4 * T)
    with pytest.raises(MeasureError):
        injected_error(e, ref)                        # reference edge 0.4 T from any ring edge
    e, _ = _ring(4, 20 * PS)
    with pytest.raises(MeasureError):
        injected_error(e, e[:3] + 10 * PS)           # fewer than 8 ring periods before each
    with pytest.raises(MeasureError):
        injected_error(e[:5], e[4:5])
    with pytest.raises(MeasureError):
        injected_error(e, [])


# ---------------------------------------------------------------- spacing_error

def _phases(cycles=6, shift=None):
    ph = [T * np.arange(cycles) + k * T / 8 + 0.1 * T for k in range(8)]
    for k, dt in (shift or {}).items():
        ph[k] = ph[k] + dt
    return ph


@pytest.mark.parametrize("k,dt", [(3, 6 * PS), (3, -6 * PS), (7, 6 * PS), (1, -6 * PS)])
def test_spacing_error_finds_the_phase(k, dt):
    worst, err = spacing_error(_phases(shift={k: dt}))
    want = np.zeros(8)
    want[k - 1] += dt                                 # phase k is late: the spacing into it grows
    want[k] -= dt                                     # and the spacing out of it shrinks
    assert worst == pytest.approx(6 * PS, abs=1e-16)
    assert np.allclose(err, want, atol=1e-16)


def test_spacing_error_pairs_cycles_from_phase_0():
    ph = _phases(shift={3: 6 * PS})
    ph[5] = np.concatenate(([ph[5][0] - T], ph[5]))   # phase 5 starts a cycle before phase 0
    ph[2] = ph[2][:-1]                                # and phase 2 ends a cycle early
    worst, err = spacing_error(ph)
    assert worst == pytest.approx(6 * PS, abs=1e-16)
    assert err[2] == pytest.approx(6 * PS, abs=1e-16) and err[3] == pytest.approx(-6 * PS, abs=1e-16)


def test_spacing_error_rejects():
    with pytest.raises(MeasureError):
        spacing_error(_phases(cycles=2))              # one whole cycle
    with pytest.raises(MeasureError):
        spacing_error(_phases()[:7])
    ph = _phases()
    ph[4] = np.delete(ph[4], 2)                       # a missing edge in the middle
    with pytest.raises(MeasureError):
        spacing_error(ph)
    ph = _phases()
    ph[6] = np.array([])
    with pytest.raises(MeasureError):
        spacing_error(ph)


# ---------------------------------------------------------------- avg_power

def test_avg_power_window_and_sign():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 7e-9, 10e-9])
    i = -1e6 * t                                      # -1 mA/ns ramp: mean over [t0, t1] is -(t0+t1)/2 mA/ns
    assert avg_power(t, i, 1.8, 2e-9, 6e-9) == pytest.approx(1.8 * 4e-3, rel=1e-12)
    assert avg_power(t, i, 1.8, 0.5e-9, 1.2e-9) == pytest.approx(1.8 * 0.85e-3, rel=1e-12)
    assert avg_power(t, -i, 1.8, 2e-9, 6e-9) == pytest.approx(1.8 * 4e-3, rel=1e-12)


@pytest.mark.parametrize("t0,t1", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 2e-9)])
def test_avg_power_rejects_windows(t0, t1):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        avg_power(t, -1e-3 * np.ones_like(t), 1.8, t0, t1)


# ---------------------------------------------------------------- min_pulse_width

def _runt(first):
    """Clock of 500 ps high / 750 ps low, with an 80 ps runt high pulse first or last."""
    c = clock(T, 4, 500 * PS, t0=T)
    runt = [(0.2e-9, 0.0), (0.26e-9, 1.8), (0.28e-9, 1.8), (0.34e-9, 0.0)]   # 80 ps at 0.9 V
    if first:
        return pwl(c[:1] + runt + c[1:], t_end=5 * T + 0.5e-9)
    end = 5 * T + 0.2e-9
    return pwl(c + [(end + s - 0.2e-9, v) for s, v in runt] + [(end + 0.5e-9, 0.0)])


@pytest.mark.parametrize("first", [True, False])
def test_min_pulse_width_finds_the_runt(first):
    t, v = _runt(first)
    assert min_pulse_width(t, v, 0.9) == pytest.approx(80 * PS, abs=1e-15)


def test_min_pulse_width_low_pulse_and_rejects():
    t, v = pwl(clock(T, 4, 1.1e-9), t_end=4 * T)      # high 1.1 ns, low 150 ps
    assert min_pulse_width(t, v, 0.9) == pytest.approx(150 * PS, abs=1e-15)
    t, v = pwl([(0, 0), (1e-9, 0), (1.06e-9, 1.8), (3e-9, 1.8)])  # one step, one crossing
    with pytest.raises(MeasureError):
        min_pulse_width(t, v, 0.9)
    with pytest.raises(MeasureError):
        min_pulse_width([0.0, 1e-9], [0.0], 0.9)


# ---------------------------------------------------------------- lock_time, edge_offsets

from benches.measure import edge_offsets, lock_time  # noqa: E402


def test_lock_time_held_and_lost():
    # Rises at 100 ns (ramp 0..1.8 V over 100..100.1 ns: 0.9 V at 100.05 ns) and holds: locked.
    t, v = pwl([(0, 0), (100e-9, 0), (100.1e-9, 1.8), (300e-9, 1.8)])
    assert lock_time(t, v, 0.9) == pytest.approx(100.05e-9, abs=1e-12)
    # The same flag dropping again at 200 ns is not a held lock, nor is one that never rose.
    t2, v2 = pwl([(0, 0), (100e-9, 0), (100.1e-9, 1.8), (200e-9, 1.8), (200.1e-9, 0), (300e-9, 0)])
    assert lock_time(t2, v2, 0.9) is None
    t3, v3 = pwl([(0, 0), (300e-9, 0)])
    assert lock_time(t3, v3, 0.9) is None
    # A flag that glitched low once after its first rise and ended high is not held either.
    t4, v4 = pwl([(0, 0), (100e-9, 0), (100.1e-9, 1.8), (150e-9, 1.8), (150.1e-9, 0),
                  (160e-9, 0), (160.1e-9, 1.8), (300e-9, 1.8)])
    assert lock_time(t4, v4, 0.9) is None


def test_lock_time_rejects_garbage():
    with pytest.raises(MeasureError):
        lock_time([0.0, 1.0], [0.0], 0.9)
    with pytest.raises(MeasureError):
        lock_time([0.0, 1.0, 0.5], [0.0, 1.0, 1.0], 0.9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_edge_offsets_sign_and_direction(sign):
    # Rising edges 30 ps after (or before) each reference time; falling ones half a period on.
    refs = np.array([2e-9, 4e-9])
    corners = [(0, 0)]
    for r in refs:
        c = r + sign * 30 * PS
        corners += [(c - 30 * PS, 0), (c + 30 * PS, 1.8), (c + 1e-9 - 30 * PS, 1.8),
                    (c + 1e-9 + 30 * PS, 0)]
    corners.append((6e-9, 0))
    t, v = pwl(corners, dt=1e-12)
    off = edge_offsets(t, v, 0.9, refs, rising=True)
    assert off == pytest.approx([sign * 30 * PS] * 2, abs=0.5 * PS)
    # Falling edges are 1 ns later than the rising ones: a swapped edge would read 1 ns off.
    offf = edge_offsets(t, v, 0.9, refs + 1e-9, rising=False)
    assert offf == pytest.approx([sign * 30 * PS] * 2, abs=0.5 * PS)


def test_edge_offsets_rejects():
    t, v = pwl([(0, 0), (1e-9, 0), (2e-9, 0)])
    with pytest.raises(MeasureError):
        edge_offsets(t, v, 0.9, [1e-9])
    t, v = pwl([(0, 0), (1e-9, 0), (1.1e-9, 1.8), (2e-9, 1.8)])
    with pytest.raises(MeasureError):
        edge_offsets(t, v, 0.9, [])



# ---------------------------------------------------------------- cycle_periods, cycle_error, step_mismatch

from benches.measure import cycle_error, cycle_periods, step_mismatch  # noqa: E402


def _cycles(devs, n_ref=4, t_ring=T, ref_offset=10 * PS):
    """Ring edges whose eight periods after each injection are t_ring + devs[k]; a reference
    edge ref_offset from each injected edge."""
    per = list(t_ring + np.array(devs)) * (n_ref + 2)
    e = np.concatenate(([0.0], np.cumsum(per)))
    ref = e[1::8][1:n_ref + 1] + ref_offset
    return e, ref


def test_cycle_periods_start_at_the_injected_edge():
    devs = [-40 * PS, 25 * PS, 0, 0, 15 * PS, 0, 0, 0]
    e, ref = _cycles(devs)
    p = cycle_periods(e, ref)
    assert p.shape == (4, 8)
    assert np.allclose(p - T, devs, atol=1e-16)


@pytest.mark.parametrize("devs,k", [([-30 * PS, 20 * PS, 0, 0, 0, 0, 0, 10 * PS], 0),
                                    ([10 * PS, 20 * PS, 0, 0, 0, 0, 0, -30 * PS], 7)])
def test_cycle_error_worst_either_end(devs, k):
    worst, dev = cycle_error(cycle_periods(*_cycles(devs)))
    assert np.argmax(np.abs(dev)) == k
    assert worst == pytest.approx(30 * PS, abs=1e-16)      # the mean of devs is 0


def test_cycle_error_about_the_mean():
    worst, dev = cycle_error([[1.0, 2.0, 3.0, 6.0], [1.0, 2.0, 3.0, 6.0]])
    assert worst == pytest.approx(3.0) and np.allclose(dev, [-2, -1, 0, 3])


def test_cycle_periods_and_error_reject():
    e, ref = _cycles([0] * 8)
    with pytest.raises(MeasureError):
        cycle_periods(e, ref + 0.4 * T)                      # not near any ring edge
    with pytest.raises(MeasureError):
        cycle_periods(e[:9], ref[-1:])                       # no ring edges after it
    with pytest.raises(MeasureError):
        cycle_periods(e[::-1], ref)
    for bad in ([], [[1.0]], [[1.0, np.nan]], [1.0, 2.0], [[1.0, -1.0]]):
        with pytest.raises(MeasureError):
            cycle_error(bad)


def test_step_mismatch():
    a = np.array([-60, -54, -48, -43]) * PS
    b = np.array([-60, -50, -48, -40]) * PS
    assert step_mismatch(a, b, 60 * PS) == pytest.approx(4 / 60)
    assert step_mismatch(b, a, -60 * PS) == pytest.approx(4 / 60)
    assert step_mismatch(a, b[:3], 60 * PS) == pytest.approx(4 / 60)   # the shorter length
    for args in ((a, b, 0.0), (a, b, np.nan), (a[:1], b, 60 * PS), (a, [np.nan, 1.0], 60 * PS)):
        with pytest.raises(MeasureError):
            step_mismatch(*args)


from benches.measure import time_high  # noqa: E402


def test_time_high_counts_up_pulses_in_the_window():
    t, v = pwl([(0, 0), (1e-9, 0), (1e-9 + 1e-12, 1.8), (1.2e-9, 1.8), (1.2e-9 + 1e-12, 0),
                (3e-9, 0)], dt=1e-12)
    assert time_high(t, v, 0.9, 0.5e-9, 2e-9) == pytest.approx(200 * PS, abs=2 * PS)
    assert time_high(t, v, 0.9, 1.1e-9, 2e-9) == pytest.approx(100 * PS, abs=2 * PS)   # cut by t0
    assert time_high(t, v, 0.9, 1.5e-9, 2.5e-9) == 0.0
    with pytest.raises(MeasureError):
        time_high(t, v, 0.9, 2e-9, 1e-9)
    with pytest.raises(MeasureError):
        time_high(t, v, 0.9, 0.0, 5e-9)


from benches.measure import pair_sigma  # noqa: E402


def test_pair_sigma_known_answer():
    # Pair k's errors across four samples: +-(k + 1) ps about a mean of k ps, so its sigma is
    # (k + 1) * sqrt(4 / 3) ps; a population sigma (n in the denominator) would read 15% low.
    base = np.arange(8) * PS
    d = (np.arange(8) + 1) * PS
    rows = [base + d, base - d, base + d, base - d]
    s = pair_sigma(rows)
    assert s == pytest.approx(d * np.sqrt(4 / 3), rel=1e-9)
    # the mean of a pair moves nothing; doubling the spread doubles the sigma
    assert pair_sigma([r + 5 * PS for r in rows]) == pytest.approx(s, rel=1e-9)
    assert pair_sigma([base + 2 * (r - base) for r in rows]) == pytest.approx(2 * s, rel=1e-9)


def test_pair_sigma_keeps_pair_order():
    rows = np.zeros((3, 8))
    rows[:, 2] = [0, 1e-12, 2e-12]
    rows[:, 5] = [0, 3e-12, 6e-12]
    s = pair_sigma(rows)
    assert s[2] == pytest.approx(1e-12) and s[5] == pytest.approx(3e-12)
    assert np.argmax(s) == 5
    assert np.argmax(pair_sigma(rows[:, ::-1])) == 2


@pytest.mark.parametrize("bad", [[[0.0] * 8], [[0.0] * 7, [0.0] * 7], [[0.0] * 8, [np.nan] * 8],
                                 [["x"] * 8, [0.0] * 8], [], [0.0] * 8])
def test_pair_sigma_rejects(bad):
    with pytest.raises(MeasureError):
        pair_sigma(bad)


def test_settled_from_decay_and_tail():
    e = [100.0 * 0.5 ** k for k in range(12)] + [0.05, -0.05, 0.1]
    k0 = settled_from(e, 5, 1.0)
    assert k0 == 7                                   # 0.78, 0.39, ...: the first five within 1
    assert np.ptp(e[k0:k0 + 5]) < 1.0 and np.ptp(e[k0 - 1:k0 + 4]) >= 1.0


def test_settled_from_a_late_swing_restarts_it():
    e = [0.0] * 10 + [3.0] + [0.0] * 4
    assert settled_from(e, 5, 1.0) is None           # the swing is in the last five
    assert settled_from(e + [0.0], 5, 1.0) == 11


def test_settled_from_nan_and_bad_input():
    assert settled_from([0.0, np.nan, 0.0, 0.0, 0.0, 0.0], 5, 1.0) is None
    assert settled_from([0.0, np.nan, 0.0, 0.0, 0.0, 0.0, 0.0], 5, 1.0) == 2
    assert settled_from([1.0, 2.0], 5, 1.0) is None
    with pytest.raises(MeasureError):
        settled_from([[0.0]], 5, 1.0)
    with pytest.raises(MeasureError):
        settled_from([0.0, 0.0], 1, 1.0)
