"""Rockphase osc bench: the ring's tuning curves at one corner."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure
from benches import ringplan as plan

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "osc.sp")
RING = os.path.join(ROOT, "spice", "rp_ring.spice")
RING_BENCH = os.path.join(ROOT, "benches", "ring_bench.inc")

VCTRLS, RANGES, CODES = plan.VCTRLS, plan.RANGES, plan.CODES
JOBS = int(os.environ.get("OSC_JOBS", "4"))   # ngspice processes at once, one thread each
F_MIN, F_MAX = 400e6, 800e6        # the output range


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


def build_deck(header, netlist, workdir, tag, bands, start_vdd=True):
    """Write one osc deck that runs bands [(rng, code, vctrl fractions)] one after the other (the
    kit's models loaded once); returns (deck path, {(rng, code): its wrdata path})."""
    vdd = corner_vdd(header)
    outs, runs = {}, []
    for r, c, vctrls in bands:
        out = os.path.join(workdir, f"osc_r{r}c{c}.dat")
        runs += plan.commands(r, c, vdd, [(out, RING_VECS), (out[:-4] + "_bias.dat", BIAS_VECS)],
                              vctrls, (out[:-4] + "_vdd.dat", VDD_VECS) if start_vdd else None)
        runs.append("destroy all")
        outs[(r, c)] = out
    rep = {
        "@HEADER@": os.path.abspath(header), "@NETLIST@": os.path.abspath(netlist), "@RING@": RING,
        "@RINGBENCH@": RING_BENCH, "@SAVE@": " ".join(RING_VECS + BIAS_VECS),
        "@RUNS@": "\n".join(runs),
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
    return path, outs


def run_deck(path, outs, start_vdd=True):
    """Run one deck with ngspice -b; BenchError on any failure or a waveform file missing."""
    log = path[:-3] + ".log"
    files = [f for out in outs for f in (out, out[:-4] + "_bias.dat")
             + ((out[:-4] + "_vdd.dat",) if start_vdd else ())]
    for old in files:
        if os.path.exists(old):
            os.remove(old)
    with open(log, "w") as fh:
        # a sweep of several at a time yields to a one-at-a-time run (the loop's deck) beside it
        nice = ["nice", "-n", "10"] if JOBS > 1 else []
        r = subprocess.run(nice + ["ngspice", "-b", os.path.abspath(path)], stdout=fh,
                           stderr=subprocess.STDOUT, cwd=os.path.dirname(path))
    text = open(log, errors="replace").read()
    bad = re.search(r"(?im)^.*(error|simulation interrupted|timestep too small|aborted).*$", text)
    missing = [f for f in files if not os.path.exists(f)]
    if r.returncode != 0 or bad or missing:
        why = bad.group(0) if bad else (f"exit {r.returncode}" if r.returncode else
                                        f"no {os.path.basename(missing[0])}")
        raise BenchError(f"{path}: ngspice failed ({why.strip()}); see {log}")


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
    slower than the plan's windows), the time just before the last whole period of a or b, not
    before t_min."""
    e = [measure.edges(t[(t >= t_min) & (t <= t1)], x[(t >= t_min) & (t <= t1)], vdd / 2)
         for x in (a, b)]
    if max(np.count_nonzero(x >= t0) for x in e) >= 2:
        return t0
    last = [x[-2] for x in e if x.size >= 2]
    return max(last) - 2 * plan.TSTEP if last else t0


def measure_run(out, vdd, rng, code, vctrls=VCTRLS, start_vdd=True):
    """Frequencies at the asked vctrl fractions, the starts from rest, bias drift, power at vmid."""
    t, v = measure.load_wrdata(out, RING_VECS)
    tb, vb = measure.load_wrdata(out[:-4] + "_bias.dat", BIAS_VECS)
    if not np.array_equal(t, tb):
        raise measure.MeasureError(f"{out}: the bias file's time points differ from the ring's")
    v.update(vb)
    ph0, ph4 = v["v(ph0)"], v["v(ph4)"]
    wins = plan.windows(rng, code, vctrls)
    res = {"widened": 0}
    drift = 0.0
    for x, (t_seg, w0, t1) in wins.items():
        t0 = window_start(t, ph0, ph4, vdd, w0, t1, t_seg)
        res["widened"] += t0 < w0
        ok, why = running(t, ph0, ph4, vdd, t0, t1)
        if not ok:
            raise measure.MeasureError(f"{out}: not running at vctrl {x} vdd: {why}")
        w = (t >= t0) & (t <= t1)
        res[x] = measure.frequency_pair(t[w], ph0[w], ph4[w], vdd / 2)
        for line in ("v(pbias)", "v(nbias)", "v(pbiasx)", "v(nbiasx)"):
            drift = max(drift, measure.window_drift(t, v[line], t0, t1))
        if x == 0.5:
            res["p_mid_w"] = measure.avg_power(t, v["i(vddr)"], vdd, t0, t1)
            res["iref_ua"] = float(np.mean(np.abs(v["i(vmeas)"][w]))) * 1e6
    res["bias_drift_mv"] = drift * 1e3
    t_v0, c0 = plan.start_check(rng)
    res["start0"], res["start0_why"] = running(t, ph0, ph4, vdd, c0, t_v0)
    if start_vdd:
        t2, v2 = measure.load_wrdata(out[:-4] + "_vdd.dat", VDD_VECS)
        t_end, c1 = plan.vdd_check(rng)
        if abs(t2[-1] - t_end) > plan.TSTEP or np.min(v2["v(vctrl)"]) < 0.99 * vdd:
            raise measure.MeasureError(f"{out[:-4]}_vdd.dat: not the start at vdd to {t_end:g} s")
        res["start1"], res["start1_why"] = running(t2, v2["v(ph0)"], v2["v(ph4)"], vdd, c1, t_end)
    e = measure.edges(t, ph0, vdd / 2, rising=True)
    e = e[e > plan.T_EN]
    res["start_ns"] = float(e[0] - plan.T_EN) * 1e9 if e.size else float("nan")
    return res


def run_bands(header, netlist, workdir, bands, start_vdd=True, jobs=None):
    """The plan's transients of bands [(rng, code, vctrl fractions)], jobs (JOBS) at once, decks and
    waveforms in workdir (osc_rXcY.dat, _bias.dat and, with start_vdd, _vdd.dat): {(rng, code):
    measure_run's readings}. Raises BenchError or measure.MeasureError."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vdd = corner_vdd(header)
    for _, _, vctrls in bands:
        try:
            plan.levels_of(vctrls)
        except ValueError as exc:
            raise BenchError(str(exc)) from None

    # the bands shared out over the processes by their simulated time, longest first
    n = max(1, min(jobs or JOBS, len(bands)))
    length = {b: plan.length(b[0], b[1], b[2], start_vdd) for b in bands}
    share = [[] for _ in range(n)]
    for b in sorted(bands, key=lambda b: -length[b]):
        min(share, key=lambda s: sum(length[j] for j in s)).append(b)

    def one(k):
        path, outs = build_deck(header, netlist, workdir, f"{k}" if n > 1 else
                                f"r{share[k][0][0]}c{share[k][0][1]}", share[k], start_vdd)
        run_deck(path, outs.values(), start_vdd)
        return [((r, c), measure_run(outs[(r, c)], vdd, r, c, vctrls, start_vdd))
                for r, c, vctrls in share[k]]

    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(n) as ex:
        results = dict(x for part in ex.map(one, range(n)) for x in part)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    print(f"osc: {len(bands)} transients, {cpu / 60:.1f} CPU-minutes of ngspice", file=sys.stderr)
    return results


def sweep(header, netlist, workdir, ranges=RANGES, codes=CODES, vctrls=VCTRLS, extra=None):
    """Tuning curves of the product's ring at the corner of `header`: {(rng, code, vctrl): Hz},
    vctrl as a fraction of vdd (any of 0.3, 0.5, 0.7), by the ring plan (benches.ringplan).

    One deck per (rng, code), JOBS at once: the main transient from rest at 0 V through the asked
    vctrl points and, unless vmid alone is asked, the start from rest at vdd. `extra`, if a dict,
    receives {(rng, code): {"start_ns", "p_mid_w", "iref_ua" (vmid read), "bias_drift_mv",
    "start0", "start1" (with the start at vdd), "widened" (windows read over the last whole
    period), ...}}. Raises BenchError or measure.MeasureError.
    """
    full = set(vctrls) != {0.5}
    res = run_bands(header, netlist, workdir, [(r, c, vctrls) for r in ranges for c in codes],
                    start_vdd=full)
    f = {}
    for (r, c), e in res.items():
        for x in vctrls:
            f[(r, c, x)] = e[x]
        if extra is not None:
            extra[(r, c)] = {k: v for k, v in e.items() if not isinstance(k, float)}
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
    # R4-2: each band's fine slope over vlo..vmid against vmid..vhi, over the bands read above
    ratio = {k: measure.slope_ratio([f[(*k, x)] for x in VCTRLS], [x * vdd for x in VCTRLS])
             for k in sorted(used)}
    for (r, c), q in ratio.items():
        out[f"slope_ratio_r{r}c{c}"] = q
    out["slope_ratio_max"] = max(ratio.values())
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
