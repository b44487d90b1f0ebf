"""Tests of benches.measure.edge_slopes, the spacing bench's ring-node edge slope: known ramps,
a factor of two, rising and falling edges kept apart, and garbled inputs."""

import numpy as np
import pytest

from benches.measure import MeasureError, edge_slopes

PS = 1e-12
T = 1.25e-9                                           # 800 MHz
VDD = 1.8
MV_PS = 1e9                                           # V/s in one mV/ps
BAND = (0.4 * VDD, 0.6 * VDD)


def clock(rise, fall, n=6, dt=2 * PS):
    """n cycles of a 0..VDD trapezoid with linear edges of `rise` and `fall` seconds."""
    c = []
    for k in range(n):
        s = k * T
        c += [(s, 0.0), (s + rise, VDD), (s + T / 2, VDD), (s + T / 2 + fall, 0.0)]
    tc, vc = np.array(c).T
    t = np.arange(0.0, n * T, dt)
    return t, np.interp(t, tc, vc)


def test_known_ramp():
    t, v = clock(90 * PS, 180 * PS)                   # 20 and 10 mV/ps
    r, f = edge_slopes(t, v, *BAND)
    assert r.size == 6 and f.size == 6
    assert np.allclose(r / MV_PS, 20.0, rtol=1e-9)
    assert np.allclose(f / MV_PS, 10.0, rtol=1e-9)


def test_factor_of_two():
    r1, f1 = edge_slopes(*clock(120 * PS, 160 * PS), *BAND)
    r2, f2 = edge_slopes(*clock(60 * PS, 80 * PS), *BAND)
    assert np.allclose(r2 / r1, 2.0, rtol=1e-9)
    assert np.allclose(f2 / f1, 2.0, rtol=1e-9)


def test_rising_and_falling_not_swapped():
    r, f = edge_slopes(*clock(90 * PS, 180 * PS), *BAND)
    rs, fs = edge_slopes(*clock(180 * PS, 90 * PS), *BAND)
    assert np.allclose(r, fs) and np.allclose(f, rs)
    assert np.all(r > 1.9 * f) and np.all(fs > 1.9 * rs)


def test_sinusoid_peak_slope_at_mid_swing():
    t = np.arange(0.0, 5 * T, 0.5 * PS)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * t / T))
    r, f = edge_slopes(t, v, *BAND)
    want = np.pi * VDD / T / MV_PS                    # 4.52 mV/ps, the full-swing sinusoid's
    assert np.allclose(r / MV_PS, want, rtol=1e-3)
    assert np.allclose(f / MV_PS, want, rtol=1e-3)


def test_only_mid_swing_counts():
    """A steep step near the rail and a slow middle: the middle's slope is read."""
    c = []
    for k in range(4):
        s = k * T
        c += [(s, 0.0), (s + 5 * PS, 0.2), (s + 165 * PS, VDD), (s + T / 2, VDD),
              (s + T / 2 + 160 * PS, 0.2), (s + T / 2 + 165 * PS, 0.0)]
    tc, vc = np.array(c).T
    t = np.arange(0.0, 4 * T, 1 * PS)
    r, f = edge_slopes(t, np.interp(t, tc, vc), *BAND)
    assert np.allclose(r / MV_PS, 10.0, rtol=1e-9)
    assert np.allclose(f / MV_PS, 10.0, rtol=1e-9)


def test_coarse_samples_across_the_band():
    """One sample step across the whole band still gives that segment's slope."""
    t = np.array([0, 100, 200, 300, 400, 500]) * PS
    v = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    r, f = edge_slopes(t, v, *BAND)
    assert r / MV_PS == pytest.approx([18.0]) and f / MV_PS == pytest.approx([18.0])


def _garbled():
    t, v = clock(90 * PS, 180 * PS)
    vn = v.copy()
    vn[40] = np.nan
    tb = t.copy()
    tb[[40, 41]] = tb[[41, 40]]
    return [
        (t, vn, BAND),                                # nan in the wave
        (tb, v, BAND),                                # time not increasing
        (t[:-1], v, BAND),                            # lengths differ
        (t, v, (BAND[1], BAND[0])),                   # band upside down
        (t, v, (np.nan, 1.0)),                        # band not a number
        (t, np.full_like(t, 0.5), BAND),              # no edge at all
        (t, np.clip(v, 0.0, 0.8), BAND),              # never reaches mid-swing
        (t[:1], v[:1], BAND),                         # one point
        (["a", "b"], [0.0, 1.8], BAND),               # not numeric
    ]


@pytest.mark.parametrize("t, v, band", _garbled())
def test_garbled_input_fails(t, v, band):
    with pytest.raises(MeasureError):
        edge_slopes(t, v, *band)


def test_one_edge_direction_missing_fails():
    t = np.arange(0.0, 1e-9, 1 * PS)
    v = np.interp(t, [0, 200 * PS, 300 * PS], [0.0, 0.0, VDD])
    with pytest.raises(MeasureError, match="falling"):
        edge_slopes(t, v, *BAND)
