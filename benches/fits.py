"""Bench model: the block simulations at one corner, the fit, and the loop figures of the model."""

import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from benches import measure as ms
from benches import osc
from benches import ringplan as plan
from model import fit as F
from model import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREFS = tuple(50e6 + 5e6 * n for n in range(11))     # 50 to 100 MHz
RECENTRE_STEP = math.log(9 / 8)                      # the largest code step (architecture)
LOCK_FREF = 50e6
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)              # the fit_cp bench's edge drivers


class BenchError(RuntimeError):
    """A block simulation that failed or left no usable output."""


# ---- running a deck
def prepare(header, netlist, workdir, kit=False):
    os.makedirs(workdir, exist_ok=True)
    shutil.copy(header, os.path.join(workdir, "corner.spice"))
    shutil.copy(netlist, os.path.join(workdir, "cells.spice"))
    if kit:
        kit_cells(netlist, os.path.join(workdir, "kit_cells.spice"))


def kit_cells(netlist, out):
    """The kit standard cells that the netlist and the bench use, cut from the kit's library."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    with open(netlist) as fh:
        used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", fh.read().lower())) | set(KIT_CELLS)
    keep, cur, buf = [], None, []
    with open(lib) as fh:
        for line in fh:
            low = line.strip().lower()
            if low.startswith(".subckt "):
                cur, buf = low.split()[1], [line]
            elif cur is not None:
                buf.append(line)
                if low.startswith(".ends"):
                    if cur in used:
                        keep.append("".join(buf))
                        used.discard(cur)
                    cur = None
    if used:
        raise BenchError(f"kit cells not in the kit's library: {sorted(used)}")
    with open(out, "w") as fh:
        fh.write(f"* kit standard cells cut from {os.path.basename(lib)}\n")
        fh.writelines(keep)


def ngspice(deck, workdir):
    """Run a deck of benches/ (or a filled one, by its path) in workdir; its stdout."""
    src = deck if os.path.isabs(deck) else os.path.join(ROOT, "benches", deck)
    name = os.path.basename(deck)[:-3]
    log = os.path.join(workdir, name + ".log")
    err = os.path.join(workdir, name + ".err")
    # stdout alone holds the deck's readings: ngspice's notes on stderr can split a line of it
    with open(log, "w") as fh, open(err, "w") as fe:
        r = subprocess.run(["ngspice", "-b", src], stdout=fh, stderr=fe, cwd=workdir)
    text = open(log, errors="replace").read()
    bad = re.search(r"(?im)^.*(error|simulation interrupted|timestep too small|aborted).*$",
                    text + open(err, errors="replace").read())
    if r.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {r.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({why}); see {log}")
    return text


def points(text, tag, n):
    rows = [ln.split()[1:] for ln in text.splitlines() if ln.startswith(tag + " ")]
    try:
        out = [tuple(float(x) for x in r) for r in rows]
    except ValueError:
        raise BenchError(f"{tag}: a line that is not numbers") from None
    if not out or any(len(r) != n for r in out):
        raise BenchError(f"{tag}: {len(out)} lines of {n} numbers expected")
    return out


# ---- the bias's settling, read on the osc bench's waveforms
# benches.osc's waveform columns (wrdata), by their number
OSC_COLUMNS = {5: ["v(ph0)", "v(ph4)", "v(ph2)", "i(vddr)", "v(vctrl)"],
               9: ["v(ph0)", "v(ph4)", "i(vddr)", "v(vctrl)", "v(pbias)", "v(nbias)", "v(pbiasx)",
                   "v(nbiasx)", "i(vmeas)"]}


def osc_wave(path):
    try:
        with open(path) as fh:
            n = len(fh.readline().split()) - 1
    except OSError as exc:
        raise BenchError(f"{path}: not readable ({exc})") from None
    if n not in OSC_COLUMNS:
        raise BenchError(f"{path}: {n} columns; the osc sweep's waveforms are not as expected")
    return ms.load_wrdata(path, OSC_COLUMNS[n])


def bias_tau(workdir, f, vdd):
    """The bias's lag as the ring sees it, from the osc sweep's waveforms in workdir: the largest
    tau over the bands whose fine range holds 400 to 800 MHz (settle_tau on each)."""
    taus = {}
    for (r, c) in sorted({(k[0], k[1]) for k in f}):
        if f[(r, c, 0.7)] < 400e6 or f[(r, c, 0.3)] > 800e6:
            continue
        path = os.path.join(workdir, f"osc_r{r}c{c}.dat")
        t, v = osc_wave(path)
        taus[(r, c)] = settle_tau(t, v["v(ph0)"], v["v(ph4)"], v["v(vctrl)"], vdd, path)
    if not taus:
        raise BenchError("no band holds 400 to 800 MHz: no bias settling read")
    return max(taus.values()), taus


def settle_tau(t, ph0, ph4, vc, vdd, path):
    """After vctrl's step up to vhi the ring's period settles as P(t) = P_inf + A exp(-t/tau).
    Periods are read from rising edge to rising edge of ph0 and of ph4, each at its middle, until
    vctrl moves again; P_inf is the mean of the last 4 ns; tau from the straight line through
    ln(P - P_inf) while P - P_inf is above 2 % of its first value."""
    up = np.nonzero((vc[1:] >= 0.6 * vdd) & (vc[:-1] < 0.6 * vdd))[0]
    if not up.size:
        raise BenchError(f"{path}: no vctrl step up to vhi")
    k0 = up[0] + 1
    v_hi = vc[k0:][np.argmin(np.abs(vc[k0:] - 0.7 * vdd))]
    moved = np.nonzero((t > t[k0] + 1e-9) & (np.abs(vc - v_hi) > 0.01))[0]
    moved = moved[moved > k0]
    t_step, t_end = t[k0], (t[moved[0]] if moved.size else t[-1])
    tp, p = [], []
    for wave in (ph0, ph4):
        e = ms.edges(t, wave, vdd / 2)
        e = e[(e > t_step) & (e < t_end)]
        tp += list(0.5 * (e[1:] + e[:-1]) - t_step)
        p += list(np.diff(e))
    tp, p = np.array(tp), np.array(p)
    o = np.argsort(tp)
    tp, p = tp[o], p[o]
    if p.size < 8:
        raise BenchError(f"{path}: {p.size} periods after the vctrl step")
    p_inf = p[tp > tp[-1] - 4e-9].mean()
    dev = p - p_inf
    if not dev[0] > 0:
        raise BenchError(f"{path}: the ring did not speed up after vctrl rose")
    k = 0
    while k < dev.size and dev[k] > 0.02 * dev[0]:
        k += 1
    if k < 3:
        raise BenchError(f"{path}: the period settled within {k} periods: no tau read")
    slope = np.polyfit(tp[:k], np.log(dev[:k]), 1)[0]
    if not slope < 0:
        raise BenchError(f"{path}: the period does not settle")
    return -1 / slope


# ---- the ring: the osc bench's deck and the ring plan (benches.ringplan) at codes 0, 4 and 8 of
# every range, with no start at vdd; the start time is the slowest range's at code 8, the slowest
# code to start at every corner
# codes 0 and 8 alone (code 4 by the same rule) would save a quarter of the ring's simulated
# time but moved bw_min_mhz by -4.0 %, g_min by -3.8 % and recentre_err_ps by +1.3 % at tt (the
# model's figures from the tables of the model bench's run of commit 75ad973, code 4 left out)
FIT_CODES = (0, 4, 8)
# code 4 is read at vmid and vhi alone: f is linear in code within 0.5 % at vlo (the osc bench's
# nine codes at tt, ss and ff), and the model's figures moved by 0.33 % at most at tt
MIDDLE_CODES = (4,)
LEVELS_MIDDLE = (0.5, 0.7)
START_CODE = 8


def ring_read(path, rng, code, vdd, vctrls=plan.VCTRLS):
    """({vctrl fraction: Hz}, bias lag s or None) from one band's main transient by the plan's
    windows (v(ph0), v(ph4) and v(vctrl) in the file); the lag wants vmid and vhi."""
    t, w = ms.load_wrdata(path, ["v(ph0)", "v(ph4)", "v(vctrl)"])
    ph0, ph4 = w["v(ph0)"], w["v(ph4)"]
    f = {}
    for x, (t_seg, w0, w1) in plan.windows(rng, code, vctrls).items():
        t0 = osc.window_start(t, ph0, ph4, vdd, w0, w1, t_seg)
        ok, why = osc.running(t, ph0, ph4, vdd, t0, w1)
        if not ok:
            raise BenchError(f"{path}: not running at vctrl {x} vdd: {why}")
        m = (t >= t0) & (t <= w1)
        f[x] = ms.frequency_pair(t[m], ph0[m], ph4[m], vdd / 2)
    tau = settle_tau(t, ph0, ph4, w["v(vctrl)"], vdd, path) if {0.5, 0.7} <= set(f) else None
    return f, tau


def ring_fit(header, netlist, workdir, vdd, codes=FIT_CODES):
    """The band table at codes `codes` of every range, the start time (the slowest range's, at
    code 8) and the bias's lag (the largest over the bands whose fine range holds 400 to
    800 MHz)."""
    jobs = int(os.environ.get("MODEL_JOBS") or osc.JOBS)    # ngspice processes at once
    bands = [(r, c, LEVELS_MIDDLE if c in MIDDLE_CODES else plan.VCTRLS)
             for r in plan.RANGES for c in codes]
    res = osc.run_bands(header, netlist, workdir, bands, start_vdd=False, jobs=jobs)
    f = {(r, c, x): e[x] for (r, c), e in res.items() for x in plan.VCTRLS if x in e}
    starts = [e["start_ns"] for (r, c), e in res.items() if c == START_CODE]
    if not starts or not all(np.isfinite(starts)):
        raise BenchError(f"the ring did not start from rest at vctrl = 0 V at code {START_CODE}")
    for r in plan.RANGES:
        for c in MIDDLE_CODES:     # vlo by the constant-step rule from the codes either side
            lo = max(k for k in codes if k < c)
            hi = min(k for k in codes if k > c)
            f[(r, c, 0.3)] = f[(r, lo, 0.3)] + (c - lo) / (hi - lo) * (f[(r, hi, 0.3)] - f[(r, lo, 0.3)])
    tau, taus = bias_tau(workdir, f, vdd)
    return f, {"tau_s": tau, "start_s": max(starts) * 1e-9}, taus


# ---- the code lines (fit_line.sp)
def line_fit(header, netlist, workdir, vdd):
    prepare(header, netlist, workdir)
    text = ngspice("fit_line.sp", workdir)
    cap = points(text, "cap_point", 3)
    vl = np.array(sorted({round(p[0], 9) for p in cap}))
    c_of = np.array([np.mean([p[2] for p in cap if abs(p[0] - x) < 1e-6]) for x in vl])
    if not abs(c_of[-1] - c_of[0]) > 1e-16:
        raise BenchError(f"varactor unit: no capacitance change over its line ({c_of[0]:.3g} F)")
    t, w = ms.load_wrdata(os.path.join(workdir, "fit_line_tran.txt"),
                          ["v(c0)", "v(c7)", "v(th0)", "v(th7)"])
    share_of_v = (c_of - c_of[0]) / (c_of[-1] - c_of[0])
    # fast mode: th0 at 0.1 us, the line to 98 % of its swing
    c0 = w["v(c0)"]
    m = (t > 100e-9) & (t < 500e-9)
    fin = c0[m][-1]
    k = np.nonzero(np.abs(c0[m] - fin) < 0.02 * vdd)[0]
    t98 = t[m][k[0]] - 100e-9 if k.size else None
    if t98 is None or t98 <= 0:
        raise BenchError("fast code line: no settling within 400 ns")
    # slow mode: th7 up at 1 us, down at 61 us; the unit's share against time
    res = {}
    for name, t0, t1 in (("on", 1e-6, 61e-6), ("off", 61e-6, 121e-6)):
        m = (t >= t0) & (t <= t1)
        tt, s = t[m] - t0, np.interp(w["v(c7)"][m], vl, share_of_v)
        if name == "off":
            s = 1 - s
        if not (s[-1] > 0.98 and s[0] < 0.02):
            raise BenchError(f"slow code line ({name}): the unit did not switch within {t1 - t0:.3g} s")
        t10 = tt[np.nonzero(s >= 0.1)[0][0]]
        t90 = tt[np.nonzero(s >= 0.9)[0][0]]
        t99 = tt[np.nonzero(s >= 0.99)[0][0]]
        res[name] = (t10, t90, t99, tt, s)
    # the faster of the two transitions sets the fit (the larger loop lag)
    name = min(res, key=lambda n: res[n][1] - res[n][0])
    t10, t90, t99, tt, s = res[name]
    u = np.linspace(0, 1, 41)
    share = np.maximum.accumulate(np.interp(u * t99, tt, s))
    share[0], share[-1] = 0.0, 1.0
    info = {"line_fast_ns": t98 * 1e9,
            "line_on_10_90_us": (res["on"][1] - res["on"][0]) * 1e6,
            "line_off_10_90_us": (res["off"][1] - res["off"][0]) * 1e6}
    return {"tau_fast_s": t98 / math.log(50), "t_slow_s": float(t99), "share_v": list(u),
            "share": [float(x) for x in share], "direction": name}, info


# ---- the pump, the PFD and the window comparators (fit_cp.sp)
def cp_fit(header, netlist, workdir, vdd):
    with open(netlist) as fh:
        sub = re.search(r"(?im)^\.subckt\s+rp_cp\s+(.*)$", fh.read())
    want = ("up upb dn dnb cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 vlo vhi vctrl iref "
            "vdd vss")
    if not sub or sub.group(1).split() != want.split():
        raise BenchError(f"rp_cp's ports are not '{want}' (netlist has "
                         f"'{sub.group(1).strip() if sub else 'no rp_cp'}')")
    prepare(header, netlist, workdir, kit=True)
    text = ngspice("fit_cp.sp", workdir)
    icu, icd = sorted(points(text, "icp_up", 2)), sorted(points(text, "icp_dn", 2))
    if [int(p[0]) for p in icu] != list(range(8)) or [int(p[0]) for p in icd] != list(range(8)):
        raise BenchError("icp_up, icp_dn: ics 0..7 expected")
    up = [p[1] for p in icu]
    dn = [p[1] for p in icd]
    if min(up + dn) <= 0:
        raise BenchError(f"pump: a current at or below zero (up {up}, down {dn})")

    t, w = ms.load_wrdata(os.path.join(workdir, "fit_cp_tran.txt"),
                          ["v(vctrl)", "v(up)", "v(dn)", "v(near)", "v(ref_t)", "v(fb_t)"])
    vc = w["v(vctrl)"]
    # preset: psel 0 at 5 ns, vctrl from vmid to vlo
    m = (t > 5e-9) & (t < 25e-9)
    v0, v1 = vc[m][0], vc[m][-1]
    k = np.nonzero((vc[m] - v1) / (v0 - v1) < math.exp(-1))[0]
    if not k.size or abs(v0 - v1) < 0.05:
        raise BenchError("preset: vctrl did not move to vlo")
    tau_preset = t[m][k[0]] - 5.1e-9
    t0, es = 50e-9, [0, 400, -400, 200, -200, 30, -30, 70, -70, 0]
    dv, t_half, near = [], [], []
    for n, e in enumerate(es):
        tn = t0 + 5e-9 * n
        a = np.interp(tn - 1e-9, t, vc)
        b = np.interp(tn + 2.4e-9, t, vc)
        dv.append(b - a)
        m = (t > tn - 1e-9) & (t < tn + 2.4e-9)
        x = np.abs(vc[m] - a) >= 0.5 * abs(b - a)
        t_half.append(t[m][np.nonzero(x)[0][0]] if abs(b - a) > 1e-4 and x.any() else None)
        near.append(np.interp(tn + 2.4e-9, t, w["v(near)"]) > vdd / 2)
    dv = np.array(dv)
    gain = (dv[1] - dv[2]) / 800e-12                 # V/s of error, ics 7
    if not gain > 0:
        raise BenchError(f"pump behind the PFD: wrong sign or no charge (dV {dv[1]:.3g}, {dv[2]:.3g} V)")
    c_int = 0.5 * (up[7] + dn[7]) / gain
    offset = 0.5 * (dv[0] + dv[9]) / gain
    # delay: half the charge of the +400 ps comparison, against the pulse's middle
    d = [th - (t0 + 5e-9 * n - 1e-12 * e / 2) for n, e, th in zip(range(10), es, t_half)
         if th is not None and abs(e) >= 200]
    if not d:
        raise BenchError("pump: no charge's time read")
    near_in = [abs(e) for e, nr in zip(es, near) if nr]
    near_out = [abs(e) for e, nr in zip(es, near) if not nr]
    if not near_in or not near_out:
        raise BenchError(f"near: no bracket (near at {near_in} ps, not at {near_out} ps)")
    near_s = 0.5 * (max(near_in) + min(e for e in near_out if e > max(near_in))) * 1e-12 \
        if any(e > max(near_in) for e in near_out) else max(near_in) * 1e-12

    pump = {"icp_up_a": up, "icp_dn_a": dn, "c_int_f": c_int, "offset_s": offset,
            "delay_s": max(0.0, float(np.mean(d)))}
    pfd = {"near_s": near_s, "sel_frac": 0.375, "win_frac": 0.5}
    info = {"pump_gain_v_per_ns": gain * 1e-9}
    return pump, tau_preset, pfd, info


# ---- the window comparators (fit_win.sp)
def win_fit(header, netlist, workdir, vdd):
    prepare(header, netlist, workdir)
    text = ngspice("fit_win.sp", workdir)
    vlo, vmid, vhi = points(text, "ladder", 3)[0]
    t, w = ms.load_wrdata(os.path.join(workdir, "fit_win.txt"), ["v(vctrl)", "v(vc_lo)", "v(vc_hi)"])

    def cross(sig, rising, t0, t1):
        """vctrl where the flag sig switches (rising or falling) between t0 and t1."""
        m = (t > t0) & (t < t1)
        e = ms.edges(t[m], w[sig][m], vdd / 2, rising=rising)
        if e.size != 1:
            raise BenchError(f"window comparator {sig}: {e.size} switches, one expected")
        return float(np.interp(e[0], t, w["v(vctrl)"]))
    hi_on = cross("v(vc_hi)", True, 0.1e-6, 4.1e-6)       # vctrl rising through vhi
    lo_off = cross("v(vc_lo)", False, 0.1e-6, 4.1e-6)
    hi_off = cross("v(vc_hi)", False, 4.1e-6, 8.1e-6)     # vctrl falling
    lo_on = cross("v(vc_lo)", True, 4.1e-6, 8.1e-6)
    window = {"vlo_v": vlo, "vmid_v": vmid, "vhi_v": vhi, "lo_trip_v": lo_on, "hi_trip_v": hi_on,
              "hyst_v": max(0.0, 0.5 * ((hi_on - hi_off) + (lo_off - lo_on)))}
    info = {"ladder_vlo_v": vlo, "ladder_vhi_v": vhi, "vc_lo_v": lo_on, "vc_hi_v": hi_on}
    return window, info


# ---- the figures
def model_figures(fit):
    pts = loop.operating_points(fit, FREFS)
    figs = loop.figures(pts, lambda fref: loop.shares(fit, fref))
    figs["operating_points"] = len(pts)
    srch = loop.operating_points(fit, FREFS, "search")
    if srch:
        s = loop.figures(srch, lambda fref: loop.shares(fit, fref))
        figs["bw_min_search_mhz"], figs["bw_max_search_mhz"] = s["bw_min_mhz"], s["bw_max_mhz"]
    g = [p[4] for p in pts]
    figs["g_min"], figs["g_max"] = min(g), max(g)
    # re-centring: locked at 800 MHz, every band that holds it, the least loop gain
    at800 = [p for p in pts if p[0] == 100e6]
    if not at800:
        print("model: no band holds 800 MHz inside the window: no re-centring figure",
              file=sys.stderr)
        return figs
    fref, band, v, ics, g = min(at800, key=lambda p: p[4])
    figs["recentre_err_ps"] = loop.recentre_error(fit, band, v, ics, fref, RECENTRE_STEP) * 1e12
    figs["recentre_g"] = g
    # the same band's own step to its next code, for comparison
    r, c = band
    c1 = loop.recentre_code(fit, band, v)
    own = abs(fit.ln_f(r, c, v) - fit.ln_f(r, c1, v))
    figs["recentre_own_step_pct"] = own * 100
    figs["recentre_own_err_ps"] = loop.recentre_error(fit, band, v, ics, fref, own) * 1e12
    return figs


def lock_time(fit_path, workdir):
    """lock_us from the logic's cold start around the model; None when tb.coldstart is absent."""
    if not os.path.isfile(os.path.join(ROOT, "tb", "coldstart.py")):
        return None
    log = os.path.join(workdir, "coldstart.log")
    with open(log, "w") as fh:
        r = subprocess.run([sys.executable, "-m", "tb.coldstart", "--fit", fit_path, "--fref",
                            f"{LOCK_FREF:g}", "--dir", os.path.join(workdir, "coldstart")],
                           stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT)
    text = open(log).read()
    m = re.findall(r"(?m)^lock_us\s*=\s*([0-9.eE+-]+)\s*$", text)
    if r.returncode != 0 or len(m) != 1:
        raise BenchError(f"tb.coldstart failed or printed no single lock_us; see {log}")
    return float(m[0])


def run(header, netlist, workdir):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vdd = osc.corner_vdd(header)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    cpu = {}

    def timed(name, fn, *args):
        """fn(*args), its ngspice and Python CPU time added to cpu[name] (minutes)."""
        c0, p0 = os.times(), time.process_time()
        out = fn(*args)
        c1 = os.times()
        cpu[name] = (c1.children_user + c1.children_system - c0.children_user - c0.children_system
                     + time.process_time() - p0) / 60
        return out
    f, bias, taus = timed("ring", ring_fit, header, netlist, os.path.join(workdir, "ring"), vdd)
    line, line_info = timed("line", line_fit, header, netlist, os.path.join(workdir, "line"), vdd)
    pump, tau_preset, pfd, cp_info = timed("cp", cp_fit, header, netlist,
                                           os.path.join(workdir, "cp"), vdd)
    window, win_info = timed("win", win_fit, header, netlist, os.path.join(workdir, "win"), vdd)
    window["tau_preset_s"] = tau_preset
    d = {"format": F.FORMAT, "corner": corner or "unnamed", "vdd": vdd,
         "generator": "benches.fits (make fits): the model bench's fit at this corner",
         "source": "schematic block simulations of the model bench: benches/osc.sp by the ring "
                   "plan (codes 0, 4 and 8; code 4 at vmid and vhi, its vlo by the constant-step "
                   "rule), "
                   "benches/fit_line.sp, benches/fit_cp.sp, benches/fit_win.sp",
         "band": F.band_section(f, vdd), "bias": bias, "code_line": line, "pump": pump,
         "window": window, "pfd": pfd}
    fit_path = os.path.join(workdir, "fit.json")
    F.write_fit(fit_path, d)
    fit = F.Fit(d)
    figs = timed("figures", model_figures, fit)
    lock = timed("coldstart", lock_time, fit_path, workdir)
    if lock is not None:
        figs["lock_us"] = lock
    figs.update(line_info)
    figs.update(cp_info)
    figs.update(win_info)
    figs["bias_tau_ns"] = bias["tau_s"] * 1e9
    figs["c_int_pf"] = pump["c_int_f"] * 1e12
    figs["icp_unit_ua"] = pump["icp_up_a"][0] * 1e6
    figs["pump_delay_ps"] = pump["delay_s"] * 1e12
    figs["line_slow_us"] = line["t_slow_s"] * 1e6
    for name, m in cpu.items():
        figs[f"cpu_{name}_min"] = m
    return figs, d


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"model: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    cpu0 = time.process_time()
    try:
        figs, _ = run(header, netlist, workdir)
    except (BenchError, osc.BenchError, ms.MeasureError, F.FitError, ValueError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    if "lock_us" not in figs:
        print("model: tb.coldstart (the logic's cold start) is not in this tree: no lock_us",
              file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"python_cpu_s = {time.process_time() - cpu0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
