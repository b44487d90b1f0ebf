"""Rockphase osc bench: the ring's tuning curves at one corner.

Run as `python3 -m benches.osc`. Reads $SIGNOFF_HEADER (models, .temp, .param vdd), $SIGNOFF_NETLIST
(the leaf cells rp_dstage, rp_vararray, rp_codedrv, rp_vbias) and works in $SIGNOFF_DIR. For every
current range (4) and code (9) one transient (benches/osc.sp) starts the ring from rest by raising
ring_en at vctrl = vmid, then steps vctrl to vlo (0.3 vdd) and to vhi (0.7 vdd); the frequency is
measured on ph0 in a window at the end of each vctrl segment. Prints `name = number` lines (the
figures f_lo_mhz, f_hi_mhz, overlap_min, step_dev_pct, fine_steps and extra figures) and writes
osc.csv (range, code, vctrl, f). Exits non-zero when a simulation fails or a figure can't be
measured (benches.measure raises MeasureError).
"""

import os
import re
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
JOBS = 3                           # ngspice processes at once, one thread each

# Transient plan (seconds): ring_en rises at 0.2 ns; vmid until T_LO, vlo until T_HI, vhi to T_END.
# Each frequency is measured in the last MEAS seconds of its segment (the bias settles in a few ns).
T_LO, T_HI, T_END = 24e-9, 38e-9, 52e-9
MEAS = 12.5e-9
TSTEP = 20e-12


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


def corner_vdd(header):
    """The supply voltage set by `.param vdd=` in the corner header."""
    with open(header) as fh:
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", fh.read(), re.M | re.I)
    if not m:
        raise BenchError(f"{header}: no '.param vdd=' line")
    return float(m.group(1))


def build_deck(header, netlist, workdir, rng, code, tag, t_end=T_END):
    """Write the filled osc deck for one (range, code), simulated to t_end (T_LO for vmid only);
    returns (deck path, wrdata path)."""
    out = os.path.join(workdir, f"osc_{tag}.dat")
    th = []
    for k in range(8):
        lvl = "{vdd}" if k < code else "0"          # thermometer: code k = th[k-1:0] high
        th.append(f"vth{k} th{k}_s 0 {lvl}\nrth{k} th{k}_s th{k} 1k")
    rep = {
        "@HEADER@": os.path.abspath(header), "@NETLIST@": os.path.abspath(netlist), "@RING@": RING,
        "@RNG0@": str(rng & 1), "@RNG1@": str((rng >> 1) & 1), "@THSRC@": "\n".join(th),
        "@T_LO@": f"{T_LO:.4g}", "@T_LO2@": f"{T_LO + 0.2e-9:.4g}", "@T_HI@": f"{T_HI:.4g}",
        "@T_HI2@": f"{T_HI + 0.2e-9:.4g}", "@T_END@": f"{t_end:.4g}", "@TSTEP@": f"{TSTEP:.4g}",
        "@OUT@": out,
    }
    with open(TEMPLATE) as fh:
        deck = fh.read()
    for k, v in rep.items():
        deck = deck.replace(k, v)
    if "@" in deck.split(".end\n")[0].replace("@NAME@", ""):
        raise BenchError("deck template holds an unfilled token")
    path = os.path.join(workdir, f"osc_{tag}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    return path, out


def run_deck(path, out):
    """Run one deck with ngspice -b; BenchError on any failure."""
    log = path[:-3] + ".log"
    if os.path.exists(out):
        os.remove(out)
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", os.path.abspath(path)], stdout=fh, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(path))
    text = open(log, errors="replace").read()
    bad = re.search(r"(?im)^.*(error|simulation interrupted|timestep too small|aborted).*$", text)
    if r.returncode != 0 or bad or not os.path.exists(out):
        why = bad.group(0) if bad else f"exit {r.returncode}"
        raise BenchError(f"{path}: ngspice failed ({why.strip()}); see {log}")
    return out


def measure_run(out, vdd, vctrls=VCTRLS):
    """Frequencies at the asked vctrl fractions, the start-up and mode checks, the ring power at vmid."""
    t, v = measure.load_wrdata(out, ["v(ph0)", "v(ph4)", "v(ph2)", "i(vddr)", "v(vctrl)"])
    ph0, ph4 = v["v(ph0)"], v["v(ph4)"]
    res = {}
    for frac, t1 in ((0.5, T_LO), (0.3, T_HI), (0.7, T_END)):
        if frac not in vctrls:
            continue
        w = (t >= t1 - MEAS) & (t <= t1)
        res[frac] = measure.frequency(t[w], ph0[w], vdd / 2, skip_edges=0)
        # differential mode: ph0 and ph4 opposite throughout the window
        a, b = ph0[w] - ph0[w].mean(), ph4[w] - ph4[w].mean()
        c = float(np.sum(a * b) / np.sqrt(np.sum(a * a) * np.sum(b * b)))
        res[("corr", frac)] = c
        if not c < -0.8:
            raise measure.MeasureError(f"{out}: ph0 and ph4 not opposite at vctrl {frac} vdd "
                                       f"(correlation {c:.2f}): not the differential mode")
        sw = ph0[w].max() - ph0[w].min()
        if sw < 0.6 * vdd:
            raise measure.MeasureError(f"{out}: ph0 swings {sw:.2f} V at vctrl {frac} vdd")
    e = measure.edges(t, ph0, vdd / 2, rising=True)
    res["start_ns"] = float(e[0] - 0.2e-9) * 1e9
    res["p_mid_w"] = measure.avg_power(t, v["i(vddr)"], vdd, T_LO - MEAS, T_LO)
    return res


def sweep(header, netlist, workdir, ranges=RANGES, codes=CODES, vctrls=VCTRLS, extra=None):
    """Tuning curves: {(rng, code, vctrl): Hz}, vctrl as a fraction of vdd (0.3, 0.5, 0.7).

    One transient per (rng, code) covers the three vctrl values (vmid only: a shorter one, to T_LO);
    `extra`, if a dict, receives
    {(rng, code): {"start_ns", "p_mid_w"}} for the start-up time and the ring power at vmid.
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
        t_end = T_LO if set(vctrls) == {0.5} else T_END
        path, out = build_deck(header, netlist, workdir, r, c, f"r{r}c{c}", t_end)
        run_deck(path, out)
        return rc, measure_run(out, vdd, vctrls)

    with ThreadPoolExecutor(JOBS) as ex:
        results = list(ex.map(one, jobs))
    f = {}
    for (r, c), res in results:
        for x in vctrls:
            f[(r, c, x)] = res[x]
        if extra is not None:
            extra[(r, c)] = {k: res[k] for k in ("start_ns", "p_mid_w")}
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
    f_lo, f_hi = measure.f_range(bands)
    out = {
        "f_lo_mhz": f_lo / 1e6,
        "f_hi_mhz": f_hi / 1e6,
        "overlap_min": measure.band_overlap(bands),
        "step_dev_pct": max(measure.step_dev_pct({c: f_mid[(r, c)] for c in codes}) for r in ranges),
        "fine_steps": measure.fine_steps(bands, f_mid),
    }
    for r in ranges:
        out[f"step_dev_pct_r{r}"] = measure.step_dev_pct({c: f_mid[(r, c)] for c in codes})
        out[f"f_mid_r{r}_c0_mhz"] = f_mid[(r, codes[0])] / 1e6
        out[f"f_mid_r{r}_c8_mhz"] = f_mid[(r, codes[-1])] / 1e6
    mids = list(f_mid.values())
    out["f_mid_min_mhz"] = min(mids) / 1e6
    out["f_mid_max_mhz"] = max(mids) / 1e6
    # DR-9: fine span at the slowest code of the top range, in MHz and in coarse steps
    rt, ct = ranges[-1], codes[-1]
    lo, hi = bands[(rt, ct)]
    out["fine_span_top_slow_mhz"] = (hi - lo) / 1e6
    out["fine_steps_top_slow"] = (hi - lo) / abs(f_mid[(rt, ct - 1)] - f_mid[(rt, ct)])
    # fine gain relative to frequency at vmid, worst and best band (per volt)
    kv = [(bands[k][1] - bands[k][0]) / (0.4 * vdd) / f_mid[k] for k in bands]
    out["kvco_rel_min_per_v"] = min(kv)
    out["kvco_rel_max_per_v"] = max(kv)
    out["startup_ns_max"] = max(e["start_ns"] for e in extra.values())
    # ring power (its own supply, taps excluded) in the band whose vmid frequency is nearest 800 MHz
    k = min(f_mid, key=lambda k: abs(f_mid[k] - 800e6))
    out["ring_power_mw_near_800"] = extra[k]["p_mid_w"] * 1e3
    out["ring_power_f_mhz"] = f_mid[k] / 1e6
    # the loop bench's preset: a band whose vlo..vhi holds 800 MHz, nearest vmid and code 4
    try:
        r8, c8, x8 = preset_800(f)
        out["preset_found"] = 1
        out["preset_rng"], out["preset_code"], out["preset_vctrl_v"] = r8, c8, x8 * vdd
    except measure.MeasureError as exc:
        print(f"osc: no preset: {exc}", file=sys.stderr)
        out["preset_found"] = 0
    return out


def write_csv(path, f, vdd):
    with open(path, "w") as fh:
        fh.write("range,code,vctrl_frac,vctrl_v,f_hz\n")
        for (r, c, x) in sorted(f):
            fh.write(f"{r},{c},{x},{x * vdd:.4f},{f[(r, c, x)]:.6e}\n")


def main():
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
