"""Rockphase osc bench: the ring's tuning curves at one corner."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "osc.sp")
RING = os.path.join(ROOT, "spice", "rp_ring.spice")

VCTRLS = (0.3, 0.5, 0.7)          # vlo, vmid, vhi as fractions of vdd
RANGES = (0, 1, 2, 3)
CODES = tuple(range(9))
JOBS = int(os.environ.get("OSC_JOBS", "4"))   # ngspice processes at once, one thread each
F_MIN, F_MAX = 400e6, 800e6        # the output range

# Transient plan (s). The bias sits at its operating point from t = 0 with the ring at rest;
# ring_en rises at T_EN with vctrl = 0 V (start from rest, checked in the last check time of the
# range's start segment); vctrl then steps to vlo, vmid and vhi (vmid alone for a vmid-only
# sweep), each held for its settling time and a window of NPER periods of the range's slowest
# band, and read in that window; then vctrl = vdd, ring_en low for T_OFF and high again (start
# from rest at vdd), checked at the end of the range's vdd start segment. Settling times are the
# bias's, read from the ring's period at tt: within 0.1 % of its final value before the window
# opens. The first step, from 0 V, starts the vctrl path from its bleed current and is the
# slowest: 20 ns, and 50 ns in range 0. TSTEP caps the step: at 40 or 60 ps the fastest band
# took as much CPU (the truncation error sets its step) and range 0 code 8 moved by up to 0.14 %;
# abstol 1e-10 with chgtol 1e-13 moved the fastest band by 1.5 %.
T_EN = 1e-9                        # the bias is at its operating point from t = 0
START = {0: (24e-9, 10e-9), 1: (18e-9, 8e-9), 2: (14e-9, 6e-9), 3: (12e-9, 5e-9)}  # 0 V: length, check
START_VDD = {0: (10e-9, 5e-9), 1: (9e-9, 4.5e-9), 2: (8e-9, 4e-9), 3: (8e-9, 4e-9)}  # vdd: the same
SETTLE_FIRST = {0: 50e-9, 1: 20e-9, 2: 20e-9, 3: 20e-9}   # range 0's vlo settles slowest
SETTLE = {0.5: 15e-9, 0.7: 10e-9}
NPER = 3
# the range's slowest period (code 8) at vlo, vmid and vhi, tt: sizes the measuring windows
P_SLOW = {0: {0.3: 7.9e-9, 0.5: 3.4e-9, 0.7: 2.5e-9},
          1: {0.3: 5.3e-9, 0.5: 2.5e-9, 0.7: 2.0e-9},
          2: {0.3: 3.8e-9, 0.5: 2.1e-9, 0.7: 1.75e-9},
          3: {0.3: 2.45e-9, 0.5: 1.7e-9, 0.7: 1.5e-9}}
ORDER = (0.3, 0.5, 0.7)
T_OFF = 5e-9
TSTEP = 20e-12
EDGE = 0.2e-9


def meas(rng, x):
    """The measuring window at vctrl fraction x in range rng."""
    return NPER * P_SLOW[rng][x]


def seg_ends(rng, vctrls=VCTRLS):
    """{vctrl fraction: end of its segment} for a full sweep or a vmid-only one."""
    order = (0.5,) if set(vctrls) == {0.5} else ORDER
    t = T_EN + START[rng][0]
    ends = {}
    for k, x in enumerate(order):
        t += (SETTLE_FIRST[rng] if k == 0 else SETTLE[x]) + meas(rng, x)
        ends[x] = t
    return ends


def t_hi(rng):
    """The vctrl step into vhi (from vmid) in a full sweep of range rng, for readers of the
    bias's settling."""
    return seg_ends(rng)[0.5]


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


def corner_vdd(header):
    """The supply voltage set by `.param vdd=` in the corner header."""
    with open(header) as fh:
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", fh.read(), re.M | re.I)
    if not m:
        raise BenchError(f"{header}: no '.param vdd=' line")
    return float(m.group(1))


# wrdata vectors of osc_rXcY.dat (the ring) and osc_rXcY_bias.dat (the bias lines)
RING_VECS = ["v(ph0)", "v(ph4)", "v(ph2)", "i(vddr)", "v(vctrl)"]
BIAS_VECS = ["v(pbias)", "v(nbias)", "v(pbiasx)", "v(nbiasx)", "i(vmeas)"]


def _pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def plan(rng, vctrls=VCTRLS):
    """(t_end, t of the second ring_en rise or None, ring_en pwl, vctrl pwl) for range rng."""
    ends = seg_ends(rng, vctrls)
    t_v0 = T_EN + START[rng][0]
    en = [(0, 0), (T_EN, 0), (T_EN + EDGE / 2, "{vdd}")]
    vc = [(0, 0), (t_v0, 0)]
    t = t_v0
    for x, t1 in ends.items():
        vc += [(t + EDGE, f"{{{x}*vdd}}"), (t1, f"{{{x}*vdd}}")]
        t = t1
    if len(ends) == 1:
        return t, None, _pwl(en), _pwl(vc)
    t_en2 = t + 0.5e-9 + T_OFF
    vc += [(t + EDGE, "{vdd}")]
    en += [(t + 0.5e-9, "{vdd}"), (t + 0.5e-9 + EDGE / 2, 0), (t_en2, 0), (t_en2 + EDGE / 2, "{vdd}")]
    return t_en2 + START_VDD[rng][0], t_en2, _pwl(en), _pwl(vc)


def build_deck(header, netlist, workdir, rng, code, tag, vctrls=VCTRLS):
    """Write the filled osc deck for one (range, code); returns (deck path, wrdata path)."""
    out = os.path.join(workdir, f"osc_{tag}.dat")
    th = []
    for k in range(8):
        lvl = "{vdd}" if k < code else "0"          # thermometer: code k = th[k-1:0] high
        th.append(f"vth{k} th{k}_s 0 {lvl}\nrth{k} th{k}_s th{k} 1k")
    t_end, _, en, vc = plan(rng, vctrls)
    rep = {
        "@HEADER@": os.path.abspath(header), "@NETLIST@": os.path.abspath(netlist), "@RING@": RING,
        "@RNG0@": str(rng & 1), "@RNG1@": str((rng >> 1) & 1), "@THSRC@": "\n".join(th),
        "@EN_PWL@": en, "@VC_PWL@": vc, "@T_END@": f"{t_end:.6g}", "@TSTEP@": f"{TSTEP:.4g}",
        "@OUT@": out, "@OUTB@": out[:-4] + "_bias.dat",
        "@RINGV@": " ".join(RING_VECS), "@BIASV@": " ".join(BIAS_VECS),
    }
    with open(TEMPLATE) as fh:
        deck = fh.read()
    for k, v in rep.items():
        deck = deck.replace(k, v)
    if re.search(r"@[A-Z_0-9]+@", deck):
        raise BenchError("deck template holds an unfilled token")
    path = os.path.join(workdir, f"osc_{tag}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    return path, out


def run_deck(path, out):
    """Run one deck with ngspice -b; BenchError on any failure."""
    log = path[:-3] + ".log"
    for old in (out, out[:-4] + "_bias.dat"):
        if os.path.exists(old):
            os.remove(old)
    with open(log, "w") as fh:
        # a sweep of several at a time yields to a one-at-a-time run (the loop's deck) beside it
        nice = ["nice", "-n", "10"] if JOBS > 1 else []
        r = subprocess.run(nice + ["ngspice", "-b", os.path.abspath(path)], stdout=fh,
                           stderr=subprocess.STDOUT, cwd=os.path.dirname(path))
    text = open(log, errors="replace").read()
    bad = re.search(r"(?im)^.*(error|simulation interrupted|timestep too small|aborted).*$", text)
    if r.returncode != 0 or bad or not os.path.exists(out):
        why = bad.group(0) if bad else f"exit {r.returncode}"
        raise BenchError(f"{path}: ngspice failed ({why.strip()}); see {log}")
    return out


def running(t, a, b, vdd, t0, t1):
    """(ok, why) for a window: a whole period of a or b, a and b opposite (the differential
    mode), a swinging over 0.6 vdd."""
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 10:
        return False, "window holds no data"
    sw = a[w].max() - a[w].min()
    if sw < 0.6 * vdd:
        return False, f"swing {sw:.2f} V"
    n = max(measure.edges(t[w], x[w], vdd / 2).size for x in (a, b))
    if n < 2:
        return False, f"{n} rising edges"
    c = measure.mode_correlation(a[w], b[w])
    if not c < -0.8:
        return False, f"ph0/ph4 correlation {c:.2f}, not the differential mode"
    return True, ""


def measure_run(out, vdd, rng, vctrls=VCTRLS):
    """Frequencies at the asked vctrl fractions, the starts from rest, bias drift, power at vmid."""
    t, v = measure.load_wrdata(out, RING_VECS)
    tb, vb = measure.load_wrdata(out[:-4] + "_bias.dat", BIAS_VECS)
    if not np.array_equal(t, tb):
        raise measure.MeasureError(f"{out}: the bias file's time points differ from the ring's")
    v.update(vb)
    ph0, ph4 = v["v(ph0)"], v["v(ph4)"]
    ends = seg_ends(rng, vctrls)
    t_end, t_en2, _, _ = plan(rng, vctrls)
    t_v0, check0 = T_EN + START[rng][0], START[rng][1]
    res = {}
    drift = 0.0
    for x in vctrls:
        t1 = ends[x]
        t0 = t1 - meas(rng, x)
        ok, why = running(t, ph0, ph4, vdd, t0, t1)
        if not ok:
            raise measure.MeasureError(f"{out}: not running at vctrl {x} vdd: {why}")
        w = (t >= t0) & (t <= t1)
        res[x] = measure.frequency_pair(t[w], ph0[w], ph4[w], vdd / 2)
        for line in ("v(pbias)", "v(nbias)", "v(pbiasx)", "v(nbiasx)"):
            drift = max(drift, measure.window_drift(t, v[line], t0, t1))
    res["bias_drift_mv"] = drift * 1e3
    res["start0"], res["start0_why"] = running(t, ph0, ph4, vdd, t_v0 - check0, t_v0)
    if t_en2 is not None:
        res["start1"], res["start1_why"] = running(t, ph0, ph4, vdd, t_end - START_VDD[rng][1],
                                                       t_end)
    e = measure.edges(t, ph0, vdd / 2, rising=True)
    e = e[e > T_EN]
    res["start_ns"] = float(e[0] - T_EN) * 1e9 if e.size else float("nan")
    if 0.5 in ends:
        t0, t1 = ends[0.5] - meas(rng, 0.5), ends[0.5]
        w = (t >= t0) & (t <= t1)
        res["p_mid_w"] = measure.avg_power(t, v["i(vddr)"], vdd, t0, t1)
        res["iref_ua"] = float(np.mean(np.abs(v["i(vmeas)"][w]))) * 1e6
    return res


def sweep(header, netlist, workdir, ranges=RANGES, codes=CODES, vctrls=VCTRLS, extra=None):
    """Tuning curves of the product's ring at the corner of `header`: {(rng, code, vctrl): Hz},
    vctrl as a fraction of vdd (any of 0.3, 0.5, 0.7; vmid alone runs a shorter transient).

    One transient per (rng, code), JOBS at once, decks and waveforms in workdir. `extra`, if a
    dict, receives {(rng, code): {"start_ns", "p_mid_w", "iref_ua", "bias_drift_mv", "start0",
    "start1" (full runs only), ...}}. Raises BenchError or measure.MeasureError.
    """
    for x in vctrls:
        if x not in VCTRLS:
            raise BenchError(f"vctrl {x}: the bench runs only {VCTRLS} (fractions of vdd)")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vdd = corner_vdd(header)
    jobs = [(r, c) for r in ranges for c in codes]

    def one(rc):
        r, c = rc
        path, out = build_deck(header, netlist, workdir, r, c, f"r{r}c{c}", vctrls)
        run_deck(path, out)
        return rc, measure_run(out, vdd, r, vctrls)

    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(JOBS) as ex:
        results = list(ex.map(one, jobs))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    print(f"osc: {len(jobs)} transients, {cpu / 60:.1f} CPU-minutes of ngspice", file=sys.stderr)
    f = {}
    for (r, c), res in results:
        for x in vctrls:
            f[(r, c, x)] = res[x]
        if extra is not None:
            extra[(r, c)] = {k: v for k, v in res.items() if not isinstance(k, float)}
    return f


def preset_800(f, target=800e6):
    """(range, code, vctrl as a fraction of vdd) of a band whose fine range holds target, preferring
    vctrl within 0.1 vdd of vmid, then the code nearest 4; vctrl interpolated on the three points."""
    best = None
    for (r, c) in sorted({(r, c) for (r, c, _) in f}):
        lo, mid, hi = f[(r, c, 0.3)], f[(r, c, 0.5)], f[(r, c, 0.7)]
        if not lo <= target <= hi:
            continue
        if target <= mid:
            x = 0.3 + 0.2 * (target - lo) / (mid - lo)
        else:
            x = 0.5 + 0.2 * (target - mid) / (hi - mid)
        score = (abs(x - 0.5) > 0.1, abs(c - 4), abs(x - 0.5))
        if best is None or score < best[0]:
            best = (score, r, c, x)
    if best is None:
        raise measure.MeasureError(f"no band holds {target / 1e6:.0f} MHz")
    return best[1:]


def figures(f, extra, vdd):
    """The bench's figures from the sweep."""
    ranges = sorted({r for (r, _, _) in f})
    codes = sorted({c for (_, c, _) in f})
    bands = {(r, c): (f[(r, c, 0.3)], f[(r, c, 0.7)]) for r in ranges for c in codes}
    f_mid = {(r, c): f[(r, c, 0.5)] for r in ranges for c in codes}
    used = measure.bands_in(bands, F_MIN, F_MAX)
    f_lo, f_hi = measure.f_range(bands)
    out = {
        "f_lo_mhz": f_lo / 1e6,
        "f_hi_mhz": f_hi / 1e6,
        "overlap_min": measure.band_overlap(used, F_MIN, F_MAX),
        "step_dev_pct": max(measure.step_dev_pct({c: f_mid[(r, c)] for c in codes}) for r in ranges),
        "fine_steps": measure.fine_steps(used, f_mid),
        "start_ok": int(all(e["start0"] and e["start1"] for e in extra.values())),
        "bands_used": len(used),
    }
    mids = list(f_mid.values())
    out["f_mid_min_mhz"] = min(mids) / 1e6
    out["f_mid_max_mhz"] = max(mids) / 1e6
    win = 0.4 * vdd
    for r in ranges:
        out[f"step_dev_pct_r{r}"] = measure.step_dev_pct({c: f_mid[(r, c)] for c in codes})
        out[f"f_mid_r{r}_c0_mhz"] = f_mid[(r, codes[0])] / 1e6
        out[f"f_mid_r{r}_c8_mhz"] = f_mid[(r, codes[-1])] / 1e6
        k = (r, codes[-1])
        if k in used:
            # R3-1: fine steps and fine gain at code 8 of every range that holds 400 to 800 MHz
            lo, hi = bands[k]
            s8 = (f_mid[(r, codes[-2])] - f_mid[k]) / f_mid[k]
            out[f"fine_steps_c8_r{r}"] = measure.fine_steps({k: bands[k]}, f_mid)
            out[f"gain_c8_r{r}_per_v"] = measure.fine_gain(lo, hi, win)
            out[f"gain_need_c8_r{r}_per_v"] = 1.2 * 3 * s8 / win
    out["start_ok_v0"] = int(all(e["start0"] for e in extra.values()))
    out["start_ok_vdd"] = int(all(e["start1"] for e in extra.values()))
    for k, e in sorted(extra.items()):
        for n in ("start0", "start1"):
            if not e[n]:
                print(f"osc: band {k} did not start from rest at vctrl = "
                      f"{'0 V' if n == 'start0' else 'vdd'}: {e[n + '_why']}", file=sys.stderr)
    out["startup_ns_max"] = max(e["start_ns"] for e in extra.values())
    out["bias_drift_mv_max"] = max(e["bias_drift_mv"] for e in extra.values())
    out["iref_ua"] = float(np.mean([e["iref_ua"] for e in extra.values()]))
    kv = [measure.fine_gain(*bands[k], win) for k in used]
    out["kvco_rel_min_per_v"] = min(kv)
    out["kvco_rel_max_per_v"] = max(kv)
    k = min(f_mid, key=lambda k: abs(f_mid[k] - 800e6))
    out["ring_power_mw_near_800"] = extra[k]["p_mid_w"] * 1e3
    out["ring_power_f_mhz"] = f_mid[k] / 1e6
    try:
        r8, c8, x8 = preset_800(f)
        out["preset_found"] = 1
        out["preset_rng"], out["preset_code"], out["preset_vctrl_v"] = r8, c8, x8 * vdd
        lo, mid, hi = (f[(r8, c8, x)] for x in VCTRLS)
        a, b = (lo, mid) if x8 <= 0.5 else (mid, hi)
        out["gain_800_per_v"] = measure.fine_gain(a, b, 0.2 * vdd)
    except measure.MeasureError as exc:
        print(f"osc: no preset: {exc}", file=sys.stderr)
        out["preset_found"] = 0
    return out


def write_csv(path, f, vdd):
    with open(path, "w") as fh:
        fh.write("range,code,vctrl_frac,vctrl_v,f_hz\n")
        for (r, c, x) in sorted(f):
            fh.write(f"{r},{c},{x},{x * vdd:.4f},{f[(r, c, x)]:.6e}\n")


def cross(header, netlist, workdir):
    """The corner bands (ranges 0 and 3, codes 0 and 8) at one header: frequencies, starts from
    rest; returns non-zero when a band does not run or start, or vmid misses 400 or 800 MHz."""
    vdd = corner_vdd(header)
    extra = {}
    f = sweep(header, netlist, workdir, ranges=(0, 3), codes=(0, 8), extra=extra)
    bad = 0
    for (r, c), e in sorted(extra.items()):
        print(f"r{r}c{c}: " + " ".join(f"{f[(r, c, x)] / 1e6:.1f}" for x in VCTRLS)
              + f" MHz at vlo vmid vhi; start at 0 V {int(e['start0'])}, at vdd {int(e['start1'])};"
              f" iref {e['iref_ua']:.2f} uA")
        bad += not (e["start0"] and e["start1"])
    print(f"f_mid_min_mhz = {f[(0, 8, 0.5)] / 1e6:.6g}")
    print(f"f_mid_max_mhz = {f[(3, 0, 0.5)] / 1e6:.6g}")
    print(f"start_ok = {int(bad == 0)}")
    print(f"vdd = {vdd}")
    return int(bad > 0 or f[(0, 8, 0.5)] > F_MIN or f[(3, 0, 0.5)] < F_MAX)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "cross":
        try:
            return cross(*sys.argv[2:])
        except (BenchError, measure.MeasureError, OSError) as exc:
            print(f"osc: {exc}", file=sys.stderr)
            return 1
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"osc: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        vdd = corner_vdd(header)
        extra = {}
        f = sweep(header, netlist, workdir, extra=extra)
        write_csv(os.path.join(workdir, "osc.csv"), f, vdd)
        figs = figures(f, extra, vdd)
    except (BenchError, measure.MeasureError, OSError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
