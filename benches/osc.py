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
RING_BENCH = os.path.join(ROOT, "benches", "ring_bench.inc")

VCTRLS = (0.3, 0.5, 0.7)          # vlo, vmid, vhi as fractions of vdd
RANGES = (0, 1, 2, 3)
CODES = tuple(range(9))
JOBS = int(os.environ.get("OSC_JOBS", "4"))   # ngspice processes at once, one thread each
F_MIN, F_MAX = 400e6, 800e6        # the output range

# Transient plan (s), from the operating point with the ring at rest and vctrl = 0 V: ring_en
# rises at T_EN (start from rest at 0 V, checked at the end of the range's start segment);
# vctrl then steps to vmid, vhi and vlo (vmid alone for a vmid-only sweep), each held for its
# settling time and a window of NPER periods of the band, and read in that window. A second
# transient, from the operating point with the ring at rest and vctrl = vdd, raises ring_en at
# T_EN (start from rest at vdd) and checks it at its end.
T_EN = 0.2e-9
# start from rest: (segment, check window at its end) after ring_en rises; the check window
# holds 1.5 periods at the slowest corner. At 0 V the check passed from 17.3 ns after ring_en in
# range 0 (tt, code 8), 12.1 ns in range 1, 9.1 ns in range 2 and 6.2 ns in range 3; at vdd
# from 5.9, 5.2, 4.4 and 3.1 ns (tt, ss and ff, codes 0, 4 and 8 sampled).
START = {0: (20e-9, 10e-9), 1: (14e-9, 7e-9), 2: (10.5e-9, 5e-9), 3: (7.5e-9, 3.5e-9)}    # 0 V
START_VDD = {0: (8.5e-9, 4e-9), 1: (7e-9, 3.5e-9), 2: (5.5e-9, 3e-9), 3: (5e-9, 2.5e-9)}   # vdd
ORDER = (0.5, 0.7, 0.3)            # vhi after vmid: the bias's lag is read on that step
# Settling after each step, worst of tt, ss and ff over the codes sampled (0, 4 and 8), with
# about 10 % more: from then on a window of two periods reads within 0.05 % of the period after
# 50 ns (range 0: vmid 19.4 ns at tt, vhi 7.8 ns at ss; range 1: 11.0, 7.1 ns at ss; range 2:
# 11.8, 6.9, 17.3 ns at ss; range 3: 13.2, 7.3, 20.7 ns at ss), and within 0.1 % at vlo in
# ranges 0 and 1 (21.5 ns at tt, 0.05 % at 26.0 ns at ff; 14.6 ns at ss, 0.05 % at 22.9 ns).
# Stepping from 0 V straight to vlo took 45 ns in range 0 at tt, and more at ff; a ring started
# from rest at vlo, 50 to 60 ns.
SETTLE = {0: {0.5: 21e-9, 0.7: 8.5e-9, 0.3: 22e-9},
          1: {0.5: 12.5e-9, 0.7: 8e-9, 0.3: 17.5e-9},
          2: {0.5: 13e-9, 0.7: 8e-9, 0.3: 19e-9},
          3: {0.5: 14.5e-9, 0.7: 8e-9, 0.3: 22e-9}}
# The vhi segment is also where model.bench.bias_tau reads the bias's lag (the period's settling
# after the step from vmid, its final value from the segment's last 4 ns): cut to 10 ns its tau
# read 5 to 6 % short in range 3 at tt, at 14 ns within 1 % of a 29 ns segment's.
SEG_HI = 14e-9
# NPER periods hold a whole period of ph0 or ph4 where they cross half a period apart; where
# they do not (range 0 code 4 at vlo, ff), window_start reads the band's last whole period
NPER = 1.5
# the band's longest period at codes 0 and 8 over tt, ss and ff, vlo, vmid and vhi; between them
# the frequency is taken as linear in the code
P_WIN = {0: {0.3: (4.6e-9, 7.1e-9), 0.5: (2.2e-9, 3.2e-9), 0.7: (1.7e-9, 2.5e-9)},
         1: {0.3: (3.1e-9, 4.7e-9), 0.5: (1.7e-9, 2.5e-9), 0.7: (1.4e-9, 2.1e-9)},
         2: {0.3: (2.3e-9, 3.3e-9), 0.5: (1.4e-9, 2.1e-9), 0.7: (1.3e-9, 1.9e-9)},
         3: {0.3: (1.5e-9, 2.2e-9), 0.5: (1.25e-9, 1.8e-9), 0.7: (1.15e-9, 1.65e-9)}}
# TSTEP caps the step, and is the step of the whole run: at 30 ps the fastest band read 0.26 %
# slow at vmid and 0.36 % at vhi; reltol 2e-3, vntol 1e-5 or abstol 1e-10 left every frequency
# as it was and the iterations within 2 %, and bypass moved the fastest band by 1.5 to 38 %.
TSTEP = 20e-12
EDGE = 0.2e-9
GRID = 0.1e-9                      # the plan's corners


def _grid(t):
    return float(f"{round(t / GRID) * GRID:.6g}")          # as the deck prints it


def meas(rng, code, x):
    """The measuring window of band (rng, code) at vctrl fraction x."""
    p0, p8 = P_WIN[rng][x]
    f = 1 / p0 + (1 / p8 - 1 / p0) * code / 8
    return _grid(NPER / f + GRID / 2)


def seg_ends(rng, code, vctrls=VCTRLS):
    """{vctrl fraction: end of its segment}, in the order run, for a full sweep or a vmid-only
    one."""
    order = (0.5,) if set(vctrls) == {0.5} else ORDER
    t = T_EN + START[rng][0]
    ends = {}
    for x in order:
        seg = SETTLE[rng][x] + meas(rng, code, x)
        t = _grid(t + (max(seg, SEG_HI) if x == 0.7 else seg))
        ends[x] = t
    return ends


def t_hi(rng, code):
    """The vctrl step into vhi (from vmid) in a full sweep of band (rng, code), for readers of
    the bias's settling."""
    return seg_ends(rng, code)[0.5]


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
# and of osc_rXcY_vdd.dat (the start from rest at vdd)
VDD_VECS = ["v(ph0)", "v(ph4)", "v(vctrl)"]


def _pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def plan(rng, code, vctrls=VCTRLS):
    """(t_end, ring_en pwl, vctrl pwl) of the first transient of band (rng, code)."""
    ends = seg_ends(rng, code, vctrls)
    t = T_EN + START[rng][0]
    en = [(0, 0), (T_EN, 0), (T_EN + EDGE / 2, "{vdd}")]
    vc = [(0, 0), (t, 0)]
    for x, t1 in ends.items():
        vc += [(t + EDGE, f"{{{x}*vdd}}"), (t1, f"{{{x}*vdd}}")]
        t = t1
    return t, _pwl(en), _pwl(vc)


def vdd_run(out, vdd, rng):
    """The control lines of the second transient (start from rest at vdd), or none."""
    t_end = T_EN + START_VDD[rng][0]
    return "\n".join([
        f"alter @vvc[pwl] = [ 0 {vdd} {t_end:.6g} {vdd} ]",
        f"alter @ven[pwl] = [ 0 0 {T_EN:.6g} 0 {T_EN + EDGE / 2:.6g} {vdd} ]",
        f"tran {TSTEP:.4g} {t_end:.6g}",
        f"wrdata {out} {' '.join(VDD_VECS)}"])


def build_deck(header, netlist, workdir, rng, code, tag, vctrls=VCTRLS):
    """Write the filled osc deck for one (range, code); returns (deck path, wrdata path)."""
    out = os.path.join(workdir, f"osc_{tag}.dat")
    th = []
    for k in range(8):
        lvl = "{vdd}" if k < code else "0"          # thermometer: code k = th[k-1:0] high
        th.append(f"vth{k} th{k}_s 0 {lvl}\nrth{k} th{k}_s th{k} 1k")
    t_end, en, vc = plan(rng, code, vctrls)
    full = set(vctrls) != {0.5}
    rep = {
        "@HEADER@": os.path.abspath(header), "@NETLIST@": os.path.abspath(netlist), "@RING@": RING,
        "@RINGBENCH@": RING_BENCH,
        "@RNG0@": str(rng & 1), "@RNG1@": str((rng >> 1) & 1), "@THSRC@": "\n".join(th),
        "@EN_PWL@": en, "@VC_PWL@": vc, "@T_END@": f"{t_end:.6g}", "@TSTEP@": f"{TSTEP:.4g}",
        "@OUT@": out, "@OUTB@": out[:-4] + "_bias.dat",
        "@RINGV@": " ".join(RING_VECS), "@BIASV@": " ".join(BIAS_VECS),
        "@VDD_RUN@": vdd_run(out[:-4] + "_vdd.dat", corner_vdd(header), rng) if full else "",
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
    for old in (out, out[:-4] + "_bias.dat", out[:-4] + "_vdd.dat"):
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


def window_start(t, a, b, vdd, t0, t1, t_min):
    """t0, or, where [t0, t1] holds fewer than two rising crossings of both a and b (a band
    slower than P_WIN), the time just before the last whole period of a or b, not before t_min."""
    e = [measure.edges(t[(t >= t_min) & (t <= t1)], x[(t >= t_min) & (t <= t1)], vdd / 2)
         for x in (a, b)]
    if max(np.count_nonzero(x >= t0) for x in e) >= 2:
        return t0
    last = [x[-2] for x in e if x.size >= 2]
    return max(last) - 2 * TSTEP if last else t0


def measure_run(out, vdd, rng, code, vctrls=VCTRLS):
    """Frequencies at the asked vctrl fractions, the starts from rest, bias drift, power at vmid."""
    t, v = measure.load_wrdata(out, RING_VECS)
    tb, vb = measure.load_wrdata(out[:-4] + "_bias.dat", BIAS_VECS)
    if not np.array_equal(t, tb):
        raise measure.MeasureError(f"{out}: the bias file's time points differ from the ring's")
    v.update(vb)
    ph0, ph4 = v["v(ph0)"], v["v(ph4)"]
    ends = seg_ends(rng, code, vctrls)
    t_v0, check0 = T_EN + START[rng][0], START[rng][1]
    res = {}
    drift = 0.0
    res["widened"] = 0
    t_seg = T_EN + START[rng][0]
    for x in ends:
        t1 = ends[x]
        t0 = window_start(t, ph0, ph4, vdd, t1 - meas(rng, code, x), t1, t_seg)
        res["widened"] += t0 < t1 - meas(rng, code, x)
        t_seg = t1
        ok, why = running(t, ph0, ph4, vdd, t0, t1)
        if not ok:
            raise measure.MeasureError(f"{out}: not running at vctrl {x} vdd: {why}")
        w = (t >= t0) & (t <= t1)
        res[x] = measure.frequency_pair(t[w], ph0[w], ph4[w], vdd / 2)
        for line in ("v(pbias)", "v(nbias)", "v(pbiasx)", "v(nbiasx)"):
            drift = max(drift, measure.window_drift(t, v[line], t0, t1))
    res["bias_drift_mv"] = drift * 1e3
    res["start0"], res["start0_why"] = running(t, ph0, ph4, vdd, t_v0 - check0, t_v0)
    if set(vctrls) != {0.5}:
        t2, v2 = measure.load_wrdata(out[:-4] + "_vdd.dat", VDD_VECS)
        t_end = T_EN + START_VDD[rng][0]
        if abs(t2[-1] - t_end) > TSTEP or np.min(v2["v(vctrl)"]) < 0.99 * vdd:
            raise measure.MeasureError(f"{out[:-4]}_vdd.dat: not the start at vdd to {t_end:g} s")
        res["start1"], res["start1_why"] = running(t2, v2["v(ph0)"], v2["v(ph4)"], vdd,
                                                   t_end - START_VDD[rng][1], t_end)
    e = measure.edges(t, ph0, vdd / 2, rising=True)
    e = e[e > T_EN]
    res["start_ns"] = float(e[0] - T_EN) * 1e9 if e.size else float("nan")
    if 0.5 in ends:
        t1 = ends[0.5]
        t0 = window_start(t, ph0, ph4, vdd, t1 - meas(rng, code, 0.5), t1, T_EN + START[rng][0])
        w = (t >= t0) & (t <= t1)
        res["p_mid_w"] = measure.avg_power(t, v["i(vddr)"], vdd, t0, t1)
        res["iref_ua"] = float(np.mean(np.abs(v["i(vmeas)"][w]))) * 1e6
    return res


def sweep(header, netlist, workdir, ranges=RANGES, codes=CODES, vctrls=VCTRLS, extra=None):
    """Tuning curves of the product's ring at the corner of `header`: {(rng, code, vctrl): Hz},
    vctrl as a fraction of vdd (any of 0.3, 0.5, 0.7; vmid alone runs a shorter transient).

    One deck per (rng, code), JOBS at once, decks and waveforms in workdir: a transient from rest
    at 0 V through the vctrl points (vmid, vhi and vlo, or vmid alone), and, for a full sweep, a
    second from rest at vdd (osc_rXcY_vdd.dat). `extra`, if a dict, receives {(rng, code):
    {"start_ns", "p_mid_w", "iref_ua", "bias_drift_mv", "start0", "start1" (full runs only),
    "widened" (windows read over the last whole period), ...}}. Raises BenchError or
    measure.MeasureError.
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
        return rc, measure_run(out, vdd, r, c, vctrls)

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
    out["windows_widened"] = sum(e["widened"] for e in extra.values())
    for k, e in sorted(extra.items()):
        if e["widened"]:
            print(f"osc: band {k}: {e['widened']} window(s) read over the last whole period, the "
                  "band being slower than the plan's windows", file=sys.stderr)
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
