import json
import math

import numpy as np
import pytest

from model import loop
from model.fit import Fit, FitError, load_fit, planned
from model.plant import Plant

VDD = 1.8


def synthetic(alpha=0.3, f_mid=800e6, step=0.05, vpts=(0.54, 0.9, 1.26)):
    """A fit whose every band has ln f = ln f_mid(range, code) + alpha (v - 0.9), codes
    `step` apart in ln f and ranges 4 codes apart."""
    table = []
    for r in range(4):
        rows = []
        for c in range(9):
            f0 = f_mid * math.exp((4 * (r - 2) - (c - 4)) * step)
            rows.append([f0 * math.exp(alpha * (v - 0.9)) for v in vpts])
        table.append(rows)
    d = {"format": 2, "corner": "tt", "vdd": VDD, "generator": "tests", "source": "synthetic",
         "band": {"vctrl_v": list(vpts), "ranges": [0, 1, 2, 3], "codes": list(range(9)),
                  "f_hz": table}}
    d.update(planned(VDD))
    return d


def first_order_bw(g, fref):
    # |e^jw - (1 - g)|^2 = 2 g^2
    c = (1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g))
    return math.acos(c) / (2 * math.pi) * fref


# ---- the transfer

def test_first_order_bandwidth_and_no_peaking():
    for g, fref in ((0.2, 50e6), (0.05, 100e6)):
        bw = loop.bandwidth_hz(g, [1.0], fref)
        assert bw == pytest.approx(first_order_bw(g, fref), rel=1e-4)
        assert loop.peaking_db(g, [1.0]) == pytest.approx(0.0, abs=1e-9)
    # g = 0.2 at 50 MHz: cos w = 0.975, 1.78 MHz (alpha Icp / (2 pi C) would say 1.59 MHz)
    assert loop.bandwidth_hz(0.2, [1.0], 50e6) == pytest.approx(1.7823e6, rel=1e-3)


def test_whole_cycle_delay_peaking():
    g = 0.6   # H = g / (z^2 - z + g): min |.|^2 = 1 + (1 - g)^2 - (1 + g)^2 / (4 g)
    known = 20 * math.log10(g / math.sqrt(1 + (1 - g) ** 2 - (1 + g) ** 2 / (4 * g)))
    assert known == pytest.approx(5.863, abs=1e-3)
    assert loop.peaking_db(g, [0.0, 1.0]) == pytest.approx(known, abs=1e-3)


def test_unstable_loop_is_flagged():
    # first order: the root 1 - g leaves the unit circle at g = 2; a whole cycle of delay:
    # z^2 - z + g has |roots| = sqrt(g), out at g = 1
    assert loop.stable(1.9, [1.0]) and not loop.stable(2.1, [1.0])
    assert loop.stable(0.9, [0.0, 1.0]) and not loop.stable(1.1, [0.0, 1.0])
    assert loop.peaking_db(1.1, [0.0, 1.0]) == loop.UNSTABLE_DB
    fig = loop.figures([(50e6, (0, 4), 0.9, 3, 1.1), (50e6, (1, 4), 0.9, 3, 0.1)],
                       lambda fref: [0.0, 1.0])
    assert fig["unstable_points"] == 1 and fig["peaking_db"] == loop.UNSTABLE_DB


def test_delay_shares_sum_to_one_and_order():
    a = loop.delay_shares(20e-9, 0.3e-9, 1e-9)
    assert sum(a) == pytest.approx(1.0)
    assert a[0] == pytest.approx(1 - 1.3e-9 / 20e-9, abs=1e-3)
    assert loop.delay_shares(20e-9, 0.0, 0.0)[0] == 1.0


def test_jitter_transfer_last_edge():
    # the architecture's figures: about 0.86 dB at g = 0.1, 2.1 dB at g = 0.24 (last edge)
    assert loop.jtx_peaking_db(0.1, [1.0]) == pytest.approx(0.869, abs=0.01)
    assert loop.jtx_peaking_db(0.24, [1.0]) == pytest.approx(2.095, abs=0.01)


def test_worst_picked_in_both_orders():
    pts = [(50e6, (0, 4), 0.9, 3, 0.3), (100e6, (2, 4), 0.9, 7, 0.05)]
    for order in (pts, pts[::-1]):
        fig = loop.figures(order, lambda fref: [1.0])
        assert fig["bw_max_mhz"] == pytest.approx(first_order_bw(0.3, 50e6) / 1e6, rel=1e-4)
        assert fig["bw_min_mhz"] == pytest.approx(first_order_bw(0.05, 100e6) / 1e6, rel=1e-4)
        assert fig["bw_ref_ratio"] == pytest.approx(first_order_bw(0.3, 50e6) / 50e6, rel=1e-4)
    delayed = [(50e6, (0, 4), 0.9, 3, 0.6), (50e6, (1, 4), 0.9, 3, 0.1)]
    for order in (delayed, delayed[::-1]):
        fig = loop.figures(order, lambda fref: [0.0, 1.0])
        assert fig["peaking_db"] == pytest.approx(5.863, abs=1e-3)


def test_figures_refuse_no_points():
    with pytest.raises(ValueError):
        loop.figures([], lambda fref: [1.0])


# ---- the fit

def test_fit_reads_alpha():
    f = Fit(synthetic(alpha=0.3))
    assert f.alpha(2, 4, 0.9) == pytest.approx(0.3, rel=1e-6)
    assert f.f(2, 4, 0.9) == pytest.approx(800e6)
    # beyond the swept points: the end slope
    assert f.ln_f(2, 4, 0.1) == pytest.approx(math.log(800e6) + 0.3 * (0.1 - 0.9), rel=1e-9)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(FitError):
        load_fit(tmp_path / "none.json")


def test_garbled_fit_fails(tmp_path):
    p = tmp_path / "g.json"
    p.write_text("{\"format\": 1, \"corner\": \"tt\", ")
    with pytest.raises(FitError):
        load_fit(p)
    d = synthetic()
    del d["pump"]["c_int_f"]
    p.write_text(json.dumps(d))
    with pytest.raises(FitError):
        load_fit(p)
    d = synthetic()
    d["band"]["f_hz"][1] = d["band"]["f_hz"][1][:8]
    p.write_text(json.dumps(d))
    with pytest.raises(FitError):
        load_fit(p)
    d = synthetic()
    d["pump"]["icp_up_a"][3] = "x"
    p.write_text(json.dumps(d))
    with pytest.raises(FitError):
        load_fit(p)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_fits_load(corner):
    import os
    path = os.path.join(os.path.dirname(__file__), "cases", f"fit_{corner}.json")
    f = load_fit(path)
    assert f.corner == corner
    assert "model" in f.raw["generator"]


# ---- the calibration

def test_calibration_picks_nearest_current():
    # ics + 1 nearest (geometrically) to G C / (alpha I_unit): 10.6e6 1.14e-12 / (0.3 10.2e-6) = 3.95
    f = Fit(synthetic(alpha=0.3))
    ics, _ = loop.calibrate(f, (2, 4), 100e6)
    assert ics == 3
    f = Fit(synthetic(alpha=0.5))   # 2.37: ics + 1 = 2
    assert loop.calibrate(f, (2, 4), 100e6)[0] == 1


# ---- the plant

def locked(alpha=0.3, ics=3, fref=100e6):
    f = Fit(synthetic(alpha=alpha))
    return f, loop.locked_plant(f, (2, 4), 0.9, ics, fref)


def test_plant_error_decays_by_one_minus_g():
    f, p = locked(alpha=0.3, ics=3)
    g = loop.loop_gain(f, (2, 4), 0.9, 3, 100e6)
    e = loop.step_response(f, (2, 4), 0.9, 3, 100e6, 50e-12, 12)
    assert e[0] == pytest.approx(-50e-12, abs=0.5e-12)
    ratio = e[6] / e[5]
    a1 = loop.shares(f, 100e6)[0]
    assert ratio == pytest.approx(1 - g, abs=0.01)
    assert e[1] == pytest.approx(g * a1 * 50e-12, rel=0.1)


def test_plant_pumps_up_when_the_ring_is_slow():
    f = Fit(synthetic(alpha=0.3))
    p = loop.locked_plant(f, (2, 4), 0.9, 3, 100e6)
    v0 = p.vctrl
    p.shift_reference(-100e-12)   # reference earlier: the ring's edge late, e > 0
    p.step()
    o = p.step()
    assert o["e_s"] > 0
    assert o["vctrl"] > v0


def test_div128_is_ring_over_128():
    f = Fit(synthetic(alpha=0.3))
    p = Plant(f, 50e6)
    p.apply(dict(ring_en=1, rng=2, th=0b1111, preset=1, psel=4))
    t = []
    for k in range(200):
        o = p.step()
        t += [(k + x) / 50e6 for x, lvl in o["div128"] if lvl == 1]
    period = np.diff(t).mean()
    assert period == pytest.approx(128 / o["f_hz"], rel=1e-3)


def test_early_reference_is_skipped():
    f = Fit(synthetic(alpha=0.3))
    p = loop.locked_plant(f, (2, 4), 0.9, 0, 100e6)
    p.apply(dict(cp_en=0))
    p.shift_reference(-0.45 / 800e6)    # 0.45 of a ring period early: past the select's 3/8
    p.step()
    assert p.step()["skip"]


def test_window_flags():
    f = Fit(synthetic())
    p = Plant(f, 100e6)
    p.apply(dict(ring_en=1, rng=2, th=15, preset=0))
    p.vctrl = f.lo_trip - 0.005
    o = p.step()
    assert o["vc_lo"] and not o["vc_hi"]
    p.vctrl = f.lo_trip + 0.5 * f.hyst_v
    assert p.step()["vc_lo"]
    p.vctrl = f.lo_trip + 1.5 * f.hyst_v
    assert not p.step()["vc_lo"]
    p.vctrl = f.hi_trip + 0.005
    o = p.step()
    assert o["vc_hi"] and not o["vc_lo"]


def test_recentre_lag_on_a_linear_ramp():
    # share linear in time over t_slow: ln f ramps at (e^D - 1)/t_slow at first, and the loop
    # lags by that rate times T^2 / g
    d = synthetic(alpha=0.3)
    d["code_line"].update({"t_slow_s": 10e-6, "share_v": [0.0, 1.0], "share": [0.0, 1.0]})
    f = Fit(d)
    g = loop.loop_gain(f, (2, 4), 0.9, 6, 100e6)
    step = math.log(9 / 8)
    want = (math.exp(step) - 1) / 10e-6 * 1e-8 ** 2 / g
    got = loop.recentre_error(f, (2, 4), 0.9, 6, 100e6, step)
    assert got == pytest.approx(want, rel=0.05)
    # a ramp twice as fast lags twice as much
    d["code_line"]["t_slow_s"] = 5e-6
    assert loop.recentre_error(Fit(d), (2, 4), 0.9, 6, 100e6, step) == pytest.approx(2 * got, rel=0.05)


# ---- the ring plan (benches.ringplan), which the osc, model, loop and noise benches run

def test_ring_plan_windows_follow_their_steps():
    from benches import ringplan as plan
    for rng in plan.RANGES:
        for code in (0, 4, 8):
            wins = plan.windows(rng, code)
            assert list(wins) == list(plan.ORDER)
            end = plan.start_check(rng)[0]
            for x, (t0, w0, w1) in wins.items():
                assert t0 == pytest.approx(end) and w0 - t0 >= plan.SETTLE[rng][x] - 1e-15
                assert w1 - w0 >= plan.NPER * plan.P_WIN[rng][x][1] * 0.6 - 1e-15
                end = w1
            assert wins[0.7][2] - wins[0.7][0] >= plan.SEG_HI - 1e-15
            # a vmid-only run is the full run cut after its vmid window
            assert plan.windows(rng, code, (0.5,))[0.5] == wins[0.5]
        # slower codes get longer windows
        assert plan.window(rng, 8, 0.3) >= plan.window(rng, 0, 0.3)
    with pytest.raises(ValueError):
        plan.levels_of((0.4,))
    assert plan.levels_of((0.3, 0.7, 0.5)) == plan.ORDER


def test_ring_plan_commands_set_the_band():
    from benches import ringplan as plan
    cmd = plan.commands(2, 5, 1.8, [("r2c5.dat", ["v(ph0)"])], start_vdd=("v.dat", ["v(ph0)"]))
    assert "alter vrng0 dc = 0" in cmd and "alter vrng1 dc = 1.8" in cmd
    assert [c.split()[-1] for c in cmd if c.startswith("alter vth")] == ["1.8"] * 5 + ["0"] * 3
    vcs = [c for c in cmd if c.startswith("alter @vvc")]
    pts = [float(x) for x in vcs[0].split("= [")[1].split("]")[0].split()]
    t, v = pts[0::2], pts[1::2]
    assert all(b > a for a, b in zip(t, t[1:]))
    assert v[0] == 0 and v[-1] == pytest.approx(0.54)
    assert [x for x in v if x > 0][:1] == [pytest.approx(0.9)]
    trans = [c for c in cmd if c.startswith("tran ")]
    assert len(trans) == 2 and float(trans[0].split()[2]) == pytest.approx(t[-1])
    assert vcs[1].startswith("alter @vvc[pwl] = [ 0 1.8 ")
    assert cmd[-1] == "wrdata v.dat v(ph0)"


def test_settle_tau_reads_the_period_settling():
    from benches import fits as bench
    vdd, tau, p_inf, t_step = 1.8, 1.5e-9, 1.0e-9, 20e-9
    t = np.arange(0, 45e-9, 2e-12)
    period = np.where(t < t_step, 1.3e-9, p_inf + 0.3e-9 * np.exp(-(t - t_step) / tau))
    phase = np.cumsum(np.diff(t, prepend=0.0) / period)
    ph0 = vdd / 2 * (1 + np.sin(2 * np.pi * phase))
    ph4 = vdd - ph0
    vc = np.where(t < t_step, 0.5 * vdd, 0.7 * vdd)
    assert bench.settle_tau(t, ph0, ph4, vc, vdd, "synthetic") == pytest.approx(tau, rel=0.1)
