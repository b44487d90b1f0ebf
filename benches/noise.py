"""Rockphase noise bench: the random-jitter estimate at 800 MHz at one corner."""

import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import measure as ms
from benches import fits as mb
from benches import osc
from benches import ringplan
from model import loop
from model import noise as nz

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 800e6
FREF = TARGET / loop.N_TAPS
# the rule looks at the two highest ranges whose code 8 is not above 800 MHz at vmid, so range 0
# can't be chosen while two of ranges 1 to 3 are such (checked at each run)
SEARCH_RANGES = (1, 2, 3)
SEARCH_CODES = (0, 8)            # codes between by the constant-step rule, as the model's fit
VMID, VLO, VHI = 0.5, 0.3, 0.7

# the kick run: the ring settles at vctrl's lock point, then N_KICK kicks of Q_KICK on ph1, one
# every KICK_EVERY periods, each a little later in the ring's cycle than the one before; then a
# small step of current into each bias line in turn, and back to none
T_EN = 1e-9
T_SETTLE = 20e-9                 # from ring_en; vctrl and the bias at their lock point from t = 0
N_KICK = 20
KICK_EVERY = 4                   # periods: two to settle, two read before the next
KICK_W = 20e-12                  # pulse width; its edges 5 ps
Q_KICK = 2e-15                   # about 1 % of a node's charge swing: within the linear range
I_LINE = 1e-6                    # the bias lines' probe current
T_LINE_SETTLE = 7e-9             # after each step: five of the bias's lags (1.1 to 1.4 ns)
LINE_PERIODS = 6
LINES = ("pbias", "nbias", "pbiasx", "nbiasx")
LINE_SRC = {"pbias": "ipb", "nbias": "inb", "pbiasx": "ipx", "nbiasx": "inx"}
TSTEP_KICK = 10e-12
# the cycle's bias points for the delay cell's .noise: 12 in place of 24 moved
# ring_cycle_jitter_fs by -1.7 % at tt and -0.4 % at ss, rj_ring_ps by -0.9 % and -0.1 %, rj_ps
# by -0.03 % and -0.005 % (noise bench, signoff sim of commits c14a23b at tt and 3cfd8a1 at ss
# against 75ad973, with five noise points a decade)
N_SNAP = 12
NODES = tuple(f"ph{k}" for k in range(8))
RING_VECS = [f"v({n})" for n in NODES] + ["v(vctrl)", "v(pbias)", "v(nbias)", "v(pbiasx)",
                                          "v(nbiasx)"]


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


def _vec(points):
    return "[ " + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + " ]"


def band_sources(rng, code, vdd):
    cmd = [f"alter vrng0 dc = {vdd * (rng & 1):g}", f"alter vrng1 dc = {vdd * (rng >> 1 & 1):g}"]
    return cmd + [f"alter vth{k} dc = {vdd * (k < code):g}" for k in range(8)]


def ring_deck(workdir, name, commands):
    with open(os.path.join(ROOT, "benches", "noise_ring.sp")) as fh:
        text = fh.read().replace("@RUNS@", "\n".join(commands))
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


# ---- the band at 800 MHz: the band search's rule on codes 0 and 8 of the upper ranges at vmid
class Bands:
    """What loop.search_band, lock_v and calibrate read of a fit: f(range, code, vctrl), from the
    ring's frequencies measured here. Codes between two measured ones follow the constant-step
    rule (f linear in code); a band with three levels follows the monotone cubic in ln f."""

    def __init__(self, vdd, f_mid, levels=None):
        self.vdd = vdd
        self.vlo, self.vmid, self.vhi = VLO * vdd, VMID * vdd, VHI * vdd
        self.ranges = sorted({r for r, _ in f_mid})
        self.codes = list(range(9))
        self.f_mid = f_mid
        self.levels = levels or {}

    def bands(self):
        return [(r, c) for r in self.ranges for c in self.codes]

    def _curve(self, band):
        fl = self.levels[band]
        x = np.array(sorted(fl)) * self.vdd
        return PchipInterpolator(x, np.log([fl[k] for k in sorted(fl)]), extrapolate=True)

    def ln_f(self, r, c, v):
        if (r, c) in self.levels:
            return float(self._curve((r, c))(v))
        if abs(v - self.vmid) > 1e-9:
            raise BenchError(f"band {(r, c)} was read at vmid only")
        codes = sorted(k for (rr, k) in self.f_mid if rr == r)
        return math.log(float(np.interp(c, codes, [self.f_mid[(r, k)] for k in codes])))

    def f(self, r, c, v):
        return math.exp(self.ln_f(r, c, v))

    def alpha(self, r, c, v):
        return float(self._curve((r, c)).derivative()(v))

    def preset_v(self, psel):
        k = min(int(psel), 8)
        return self.vlo + k * (self.vhi - self.vlo) / 8


def search_commands(rng, code, vdd, out):
    """The ring plan's main transient of band (rng, code) to its vmid window, and that window."""
    _, w0, w1 = ringplan.windows(rng, code, (VMID,))[VMID]
    return ringplan.commands(rng, code, vdd, [(out, ["v(ph0)", "v(ph4)", "v(vctrl)"])], (VMID,)) \
        + ["destroy all"], (w0, w1)


def read_mid(workdir, runs, vdd, deck):
    """{(range, code): Hz at vmid} of runs [(range, code)], one deck after the other in one
    ngspice process."""
    cmds, wins = [], {}
    for r, c in runs:
        out = f"search_r{r}c{c}.dat"
        cmd, wins[(r, c)] = search_commands(r, c, vdd, out)
        cmds += cmd
        if os.path.exists(os.path.join(workdir, out)):
            os.remove(os.path.join(workdir, out))
    mb.ngspice(ring_deck(workdir, deck, cmds), workdir)
    f_mid = {}
    for (r, c), (w0, w1) in wins.items():
        t, w = ms.load_wrdata(os.path.join(workdir, f"search_r{r}c{c}.dat"),
                              ["v(ph0)", "v(ph4)", "v(vctrl)"])
        m = (t >= w0) & (t <= w1)
        if not ms.mode_correlation(w["v(ph0)"][m], w["v(ph4)"][m]) < -0.8:
            raise BenchError(f"band {(r, c)}: not the differential mode at vmid")
        f_mid[(r, c)] = ms.frequency_pair(t[m], w["v(ph0)"][m], w["v(ph4)"][m], vdd / 2)
    return f_mid


def search(workdir, vdd, beside=None):
    """The band search's choice at 800 MHz, from codes 0 and 8 of SEARCH_RANGES at vmid: code 8
    of the two highest ranges first; where both are at or below 800 MHz the rule looks at those
    two alone, so the range below them is not run; then code 0 of the ranges the rule can choose.
    beside(), if given, runs in a second thread beside the first deck."""
    c0, c8 = SEARCH_CODES
    top = SEARCH_RANGES[-2:]
    with ThreadPoolExecutor(1) as side:
        job = side.submit(beside) if beside else None
        f_mid = read_mid(workdir, [(r, c8) for r in top], vdd, "search_a")
        other = job.result() if job else None
    ok = [r for r in top if f_mid[(r, c8)] <= TARGET]
    more = [] if len(ok) == 2 else [(r, c8) for r in SEARCH_RANGES[:-2]]
    low = sorted(set(ok) | {r for r, _ in more})
    f_mid.update(read_mid(workdir, more + [(r, c0) for r in low], vdd, "search_b"))
    bands = Bands(vdd, f_mid)
    band = loop.search_band(bands, FREF)
    if band is None:
        raise BenchError("the band search finds no band for 800 MHz")
    if sum(f_mid[(r, c8)] <= TARGET for r in SEARCH_RANGES if (r, c8) in f_mid) < 2:
        raise BenchError(f"the band search would look below range {SEARCH_RANGES[0]}")
    return bands, band, other


def band_levels(workdir, bands, band, vdd):
    """The chosen band at vmid, vhi and vlo (the model's own ring plan and reading), its lock
    point, the bias's lag and rp_ctrl's gain calibration (ics) at 800 MHz."""
    r, c = band
    out = "band.dat"
    ring_deck(workdir, "band", ringplan.commands(r, c, vdd, [(out, ["v(ph0)", "v(ph4)", "v(vctrl)"])])
              + ["destroy all"])
    if os.path.exists(os.path.join(workdir, out)):
        os.remove(os.path.join(workdir, out))
    mb.ngspice(os.path.join(workdir, "band.sp"), workdir)
    fl, tau = mb.ring_read(os.path.join(workdir, out), r, c, vdd)
    bands.levels[band] = fl
    lo, hi = bands.vlo, bands.vhi
    target = math.log(TARGET)
    if not bands.ln_f(r, c, lo) <= target <= bands.ln_f(r, c, hi):
        raise BenchError(f"band {band}: 800 MHz outside its window ({fl})")
    for _ in range(60):
        v = 0.5 * (lo + hi)
        lo, hi = (v, hi) if bands.ln_f(r, c, v) < target else (lo, v)
    ics, psel = loop.calibrate(bands, band, FREF)
    return v, tau, ics, psel


# ---- the kick run
def kick_plan(f0):
    """Kick centres (s) and the end of the kicks, from the ring's expected frequency f0."""
    t0 = T_EN + T_SETTLE
    T0 = 1 / f0
    t = [t0 + (n * KICK_EVERY + n / N_KICK) * T0 for n in range(N_KICK)]
    return t, t0 + N_KICK * KICK_EVERY * T0


def line_plan(t_start, f0):
    """[(line or None, start, window start, window end)]: each line's step in turn, then none."""
    seg = T_LINE_SETTLE + LINE_PERIODS / f0
    out = []
    for n, name in enumerate(LINES + (None,)):
        s = t_start + n * seg
        out.append((name, s, s + T_LINE_SETTLE, s + seg))
    return out


def kick_commands(rng, code, vdd, v_lock, f0, out):
    kicks, t_k = kick_plan(f0)
    a = Q_KICK / KICK_W                      # the pulse's current; its edges 5 ps each
    pw = [(0, 0)]
    for tc in kicks:
        t1 = tc - KICK_W / 2 - 2.5e-12
        pw += [(t1, 0), (t1 + 5e-12, a), (t1 + KICK_W, a), (t1 + KICK_W + 5e-12, 0)]
    lines = line_plan(t_k + 5 / f0, f0)
    t_end = lines[-1][3] + 0.1137e-9
    pw.append((2 * t_end, 0))
    cmd = band_sources(rng, code, vdd) + [
        f"alter @ven[pwl] = {_vec([(0, 0), (T_EN, 0), (T_EN + 0.1e-9, vdd), (2 * t_end, vdd)])}",
        f"alter @vvc[pwl] = {_vec([(0, v_lock), (2 * t_end, v_lock)])}",
        f"alter @ikick[pwl] = {_vec(pw)}"]
    for name, s, _, e in lines[:-1]:
        cmd.append(f"alter @{LINE_SRC[name]}[pwl] = "
                   + _vec([(0, 0), (s, 0), (s + 0.1e-9, I_LINE), (e, I_LINE), (e + 0.1e-9, 0),
                           (2 * t_end, 0)]))
    cmd += [f"tran {TSTEP_KICK:.4g} {t_end:.6g}",
            f"wrdata {out} {' '.join(RING_VECS)}",
            "destroy all"]
    return cmd, kicks, lines


def kick_read(path, kicks, lines, f0, vdd):
    """The ISF of ph1 from the kicks, the ring's sensitivity to each bias line, and the cycle's
    bias points (N_SNAP snapshots over one period before the first kick)."""
    t, w = ms.load_wrdata(path, RING_VECS)
    ph0, ph1 = w["v(ph0)"], w["v(ph1)"]
    e0 = ms.edges(t, ph0, vdd / 2)
    e1 = ms.edges(t, ph1, vdd / 2)
    t_k_end = kicks[-1] + KICK_EVERY / f0
    sel = e0[(e0 > kicks[0] - 4 / f0) & (e0 < t_k_end)]
    phase, dt = nz.kick_shifts(sel, np.array(kicks), e1, settle_periods=2)
    h = dt / Q_KICK
    # the bias lines: frequency in each window against the last (no probe current)
    f_win = {}
    for name, _, w0, w1 in lines:
        m = (t >= w0) & (t <= w1)
        f_win[name] = ms.frequency_pair(t[m], ph0[m], w["v(ph4)"][m], vdd / 2)
    dlnf = {name: (math.log(f_win[name]) - math.log(f_win[None])) / I_LINE for name in LINES}
    # snapshots: one period of ph1, from a rising edge before the first kick
    r1 = e1[(e1 < kicks[0] - 2 / f0)]
    if r1.size < 3:
        raise BenchError(f"{path}: too few periods before the first kick")
    ta, tb = r1[-2], r1[-1]
    f_run = 1 / (tb - ta)
    ts = ta + (np.arange(N_SNAP) + 0.5) / N_SNAP * (tb - ta)
    snaps = {n: np.interp(ts, t, w[f"v({n})"]) for n in NODES + LINES}
    snaps["phase"] = (ts - ta) / (tb - ta)
    return {"phase": phase, "h": h, "dlnf_di": dlnf, "f_run": f_run, "snaps": snaps,
            "f_lines": f_win}


# ---- .noise decks
F_WHITE = 1e9                    # the white level of a noise current is read here
# five points a decade in place of ten: rj_ps +0.06 %, every source within 0.06 % (every other
# point of the spectra of the noise bench at tt, commit 75ad973)
NOISE_SWEEP = "dec 5 1e4 4e9"


def fill(name, workdir, rep, out=None):
    with open(os.path.join(ROOT, "benches", name)) as fh:
        text = fh.read()
    for k, v in rep.items():
        text = text.replace(k, v)
    if re.search(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{name}: a token left unfilled")
    path = os.path.join(workdir, out or name)
    with open(path, "w") as fh:
        fh.write(text)
    return path


def spectrum(path):
    """(f, S) from a wrdata file of onoise_spectrum (V/sqrt(Hz) at 1 V/A: S in A^2/Hz)."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: no noise spectrum ({exc})") from None
    if d.shape[1] != 2 or d.shape[0] < 10 or not np.all(np.isfinite(d)) or np.any(d[:, 1] < 0):
        raise BenchError(f"{path}: not a noise spectrum (shape {d.shape}, or nan or negative)")
    return d[:, 0], d[:, 1] ** 2


def echoed(text, tag, n):
    rows = [ln.split()[1:] for ln in text.splitlines() if ln.startswith(tag + " ")]
    try:
        vals = [[float(x) for x in r] for r in rows]
    except ValueError:
        raise BenchError(f"{tag}: a line that is not numbers") from None
    if not vals or any(len(r) != n for r in vals):
        raise BenchError(f"{tag}: {len(vals)} lines of {n} numbers expected")
    return vals


def noise_lines(out, wrfile):
    return [f"noise {out} vnin {NOISE_SWEEP}", "setplot noise1",
            f"wrdata {wrfile} onoise_spectrum", "destroy all"]


def cell_noise(workdir, snaps, band, vdd):
    """The noise current of the devices on ph1 (stage 2's outp) and ph5 (its outn) into each, at
    each bias point of the ring's cycle: (f, S_p[phase, f], S_n[phase, f]), A^2/Hz."""
    cmd = band_sources(band[0], band[1], vdd)
    for k in range(N_SNAP):
        cmd += [f"alter vh{n} dc = {snaps[f'ph{n}'][k]:.6g}" for n in range(8)]
        cmd += [f"alter v{s} dc = {snaps[n][k]:.6g}" for s, n in
                (("pb", "pbias"), ("nb", "nbias"), ("px", "pbiasx"), ("nx", "nbiasx"))]
        cmd += noise_lines("v(hp)", f"cell_p{k}.txt") + noise_lines("v(hn)", f"cell_n{k}.txt")
    deck = fill("noise_cell.sp", workdir, {"@RUNS@": "\n".join(cmd)})
    mb.ngspice(deck, workdir)
    sp, sn = [], []
    for k in range(N_SNAP):
        f, a = spectrum(os.path.join(workdir, f"cell_p{k}.txt"))
        f2, b = spectrum(os.path.join(workdir, f"cell_n{k}.txt"))
        if not np.array_equal(f, f2):
            raise BenchError("cell noise: the two outputs' frequencies differ")
        sp.append(a)
        sn.append(b)
    return f, np.array(sp), np.array(sn)


def _logic(v, vdd):
    return "{vdd}" if v else "0"


def pump_noise(workdir, vdd, v_lock, ics):
    """rp_cp at ics and vctrl: noise currents on and off (f, S_on, S_off), Icp each way, the
    capacitance on vctrl and the pulse width behind the PFD at zero phase error."""
    rep = {"@VLOCK@": f"{v_lock:.6g}", "@ICS0@": _logic(ics & 1, vdd),
           "@ICS1@": _logic(ics & 2, vdd), "@ICS2@": _logic(ics & 4, vdd)}
    deck = fill("noise_cp.sp", workdir, rep)
    text = mb.ngspice(deck, workdir)
    f, s_on = spectrum(os.path.join(workdir, "cp_on.txt"))
    f2, s_off = spectrum(os.path.join(workdir, "cp_off.txt"))
    vals = {}
    for name in ("cvc", "iup", "idn", "up_w", "dn_w"):
        m = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not m:
            raise BenchError(f"noise_cp: no {name} printed")
        vals[name] = float(m.group(1))
    if not (vals["iup"] > 0 and vals["idn"] > 0 and vals["cvc"] > 0 and vals["up_w"] > 0
            and vals["dn_w"] > 0):
        raise BenchError(f"noise_cp: a current, capacitance or width at or below zero ({vals})")
    return f, s_on, s_off, vals


def bias_noise(workdir, vdd, band, v_lock, v_line, dlnf):
    r, _ = band
    rep = {"@VLOCK@": f"{v_lock:.6g}", "@RNG0@": _logic(r & 1, vdd), "@RNG1@": _logic(r & 2, vdd)}
    for n in LINES:
        rep[f"@V_{n.upper()}@"] = f"{v_line[n]:.6g}"
        rep[f"@K_{n.upper()}@"] = f"{dlnf[n]:.6g}"
    deck = fill("noise_bias.sp", workdir, rep)
    mb.ngspice(deck, workdir)
    return spectrum(os.path.join(workdir, "bias_noise.txt"))


# driven chains: (node, variance weight at the output); a pair's halves each move the edge by half
SPINE_NODES = [("xtap.ab", 1.0), ("a", 1.0)] + [
    x for k in range(1, 5) for x in ((f"xsp.xr{k}a.ab", 0.25), (f"xsp.xr{k}b.ab", 0.25),
                                       (f"xsp.d{k}", 1.0))]
REFBUF_NODES = [("xrefbuf.r1", 1.0), ("xrefbuf.pa", 1.0), ("xrefbuf.pb", 1.0), ("refp", 1.0)]


def chain_noise(workdir, deck_name, nodes, levels, rep, tag):
    """Each node held at vdd/2 in turn with the chain's input at each level of `levels`
    ({direction: 0 or 1}): {direction: [(S(f) A^2/Hz, drive current A, capacitance F)]}, f."""
    holds = []
    for k, (node, _) in enumerate(nodes):
        holds += [f"vh{k} h{k}_s 0 dc {{vdd/2}} ac 1", f"rh{k} h{k}_s h{k}_m 1e12 noisy=0",
                  f"vs{k} h{k}_m {node} 0", f"hh{k} hh{k} 0 vs{k} 1"]
    cmd = []
    for d, lvl in levels.items():
        dn = int(lvl)
        cmd.append(f"alter vin dc = {'$&vddv' if lvl else '0'}")
        for k in range(len(nodes)):
            cmd += [f"alter rh{k} = 1e-3", "op", f"let ih = i(vs{k})",
                    f'echo "{tag}_i {dn} {k} $&ih"', "destroy all"]
            cmd += noise_lines(f"v(hh{k})", f"{tag}_{d}_{k}.txt")
            cmd += [f"ac lin 1 {F_WHITE:g} {F_WHITE:g}",
                    f"let ch = imag(i(vs{k}))/(2*pi*{F_WHITE:g})",
                    f'echo "{tag}_c {dn} {k} $&ch"', "destroy all", f"alter rh{k} = 1e12"]
    rep = dict(rep, **{"@HOLDS@": "\n".join(holds), "@RUNS@": "\n".join(cmd)})
    text = mb.ngspice(fill(deck_name, workdir, rep), workdir)
    cur = {(int(a), int(b)): v for a, b, v in echoed(text, f"{tag}_i", 3)}
    cap = {(int(a), int(b)): v for a, b, v in echoed(text, f"{tag}_c", 3)}
    out, f = {}, None
    for d, lvl in levels.items():
        dn = int(lvl)
        rows = []
        for k in range(len(nodes)):
            fk, s = spectrum(os.path.join(workdir, f"{tag}_{d}_{k}.txt"))
            f = fk
            i_d, c = abs(cur[(dn, k)]), cap[(dn, k)]
            if not (i_d > 0 and c > 0):
                raise BenchError(f"{tag}: node {nodes[k][0]} ({d}): drive {i_d:g} A, C {c:g} F")
            rows.append((s, i_d, c))
        out[d] = rows
    return out, f


# ---- the budget
def ring_source(kick, f, s_p, s_n, T0):
    """The ring's per-cycle increments from the ISF of ph1 and the noise currents of stage 2's
    outputs (outp at ph1's own phase, outn half a cycle on): their PSD as a function of
    frequency (two-sided, at rate f0: the white part sigma_w^2 T0 and the slow part
    T0^2 S_rate/2), and sigma_w^2."""
    _, h = nz.periodic(kick["phase"], kick["h"])
    ph = kick["snaps"]["phase"]
    halves = []
    sw = 0.0
    for s, shift in ((s_p, 0.0), (s_n, 0.5)):
        white = np.array([np.interp(F_WHITE, f, row) for row in s])
        sw += nz.white_per_cycle(h, nz.periodic(ph + shift, white)[1], T0,
                                 nodes=nz.RING_NODES // 2)
        halves.append((s, white, ph + shift))

    def rate(x):
        out = np.zeros_like(x)
        for s, white, p in halves:
            low = np.array([np.maximum(nz.interp_log(f, row, x) - wk, 0.0)
                            for row, wk in zip(s, white)])
            low_g = np.array([nz.periodic(p, low[:, m])[1] for m in range(x.size)]).T
            out = out + nz.drift_psd(h, low_g, nodes=nz.RING_NODES // 2)
        return out

    return (lambda x: sw * T0 + T0 ** 2 * rate(x) / 2), sw


def edge_source(rows, weights, f, vdd, rate):
    """A driven chain's timing PSD (two-sided, at `rate` edges a second, on nz.grid()) from each
    node's (S(f), drive current, capacitance) and its weight; also the white variance."""
    band = nz.grid()
    var, slow = 0.0, np.zeros_like(band)
    for (s, i_d, c), wgt in zip(rows, weights):
        sw = float(np.interp(F_WHITE, f, s))
        var += wgt * nz.edge_variance(sw, c, i_d, vdd)
        low = np.maximum(nz.interp_log(f, s, band) - sw, 0.0)
        slow += wgt * nz.edge_drift_psd(low, c, i_d, vdd)
    return var / rate + slow, var


def pump_source(f, s_on, s_off, vals, fref):
    """The pump's input-referred timing noise (two-sided PSD at rate fref, on nz.grid()): charge
    while both switches are on for the reset pulse t_on and while both are off, over Icp."""
    band = nz.grid()
    T = 1 / fref
    t_on = 0.5 * (vals["up_w"] + vals["dn_w"])
    icp = 0.5 * (vals["iup"] + vals["idn"])
    w_on, w_off = (float(np.interp(F_WHITE, f, s)) for s in (s_on, s_off))
    q2 = w_on / 2 * t_on + w_off / 2 * (T - t_on)
    slow = (t_on ** 2 * np.maximum(nz.interp_log(f, s_on, band) - w_on, 0.0)
            + T ** 2 * np.maximum(nz.interp_log(f, s_off, band) - w_off, 0.0)) / 2
    return (q2 * T + slow) / icp ** 2, icp, t_on


def run(header, netlist, workdir):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vdd = osc.corner_vdd(header)
    mb.prepare(header, netlist, workdir, kit=True)
    shutil.copy(osc.RING, os.path.join(workdir, "ring.spice"))
    shutil.copy(osc.RING_BENCH, os.path.join(workdir, "ring_bench.inc"))
    shutil.copy(os.path.join(ROOT, "spice", "rp_spine.spice"), os.path.join(workdir, "spine.spice"))
    figs = {}
    c0 = os.times()
    bands, band, (sp_rows, f_sp) = search(
        workdir, vdd, lambda: chain_noise(workdir, "noise_spine.sp", SPINE_NODES,
                                          {"r": 1, "f": 0}, {}, "sp"))
    v_lock, tau, ics, psel = band_levels(workdir, bands, band, vdd)
    r, c = band
    f0 = bands.f(r, c, v_lock)
    cmd, kicks, lines = kick_commands(r, c, vdd, v_lock, f0, "kick.dat")
    ring_deck(workdir, "kick", cmd)
    with ThreadPoolExecutor(1) as side:
        pump = side.submit(pump_noise, workdir, vdd, v_lock, ics)
        mb.ngspice(os.path.join(workdir, "kick.sp"), workdir)
        f_cp, s_on, s_off, cp = pump.result()
    kick = kick_read(os.path.join(workdir, "kick.dat"), kicks, lines, f0, vdd)
    sn = kick["snaps"]
    v_line = {n: float(np.mean(sn[n])) for n in LINES}
    with ThreadPoolExecutor(1) as side:
        bias = side.submit(bias_noise, workdir, vdd, band, v_lock, v_line, kick["dlnf_di"])
        rep = {f"@V_{n.upper()}@": f"{v_line[n]:.6g}" for n in LINES}
        rb_rows, f_rb = chain_noise(workdir, "noise_refbuf.sp", REFBUF_NODES, {"r": 1}, rep, "rb")
        f_c, s_p, s_n = cell_noise(workdir, sn, band, vdd)
        f_b, s_y = bias.result()
    cpu = os.times()
    figs["cpu_ngspice_min"] = (cpu.children_user + cpu.children_system
                               - c0.children_user - c0.children_system) / 60
    m = dict(corner=os.environ.get("SIGNOFF_CORNER", ""), vdd=vdd, bands=bands, band=band,
             v_lock=v_lock, tau=tau, ics=ics, psel=psel,
             kick=kick, cell=(f_c, s_p, s_n), pump=(f_cp, s_on, s_off, cp), bias=(f_b, s_y),
             refbuf=(rb_rows, f_rb), spine=(sp_rows, f_sp))
    with open(os.path.join(workdir, "noise_meas.json"), "w") as fh:
        json.dump(to_json(m), fh)
    figs.update(figures(m, workdir))
    return figs


def _lists(x):
    if isinstance(x, dict):
        return {str(k): _lists(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_lists(v) for v in x]
    if isinstance(x, np.ndarray):
        return x.tolist()
    return float(x) if isinstance(x, np.floating) else x


def to_json(m):
    """The measurements as plain JSON (the bands' tables keyed 'range,code')."""
    b = m["bands"]
    d = {k: v for k, v in m.items() if k != "bands"}
    d["f_mid"] = {f"{r},{c}": v for (r, c), v in b.f_mid.items()}
    d["levels"] = {f"{r},{c}": {str(x): f for x, f in fl.items()}
                   for (r, c), fl in b.levels.items()}
    d["kick"] = dict(m["kick"], f_lines={str(k): v for k, v in m["kick"]["f_lines"].items()})
    return _lists(d)


def from_json(d):
    """to_json's inverse, with every section checked; BenchError on a missing or garbled one."""
    try:
        arr = np.asarray
        key = lambda s: tuple(int(x) for x in s.split(","))            # noqa: E731
        bands = Bands(float(d["vdd"]), {key(k): float(v) for k, v in d["f_mid"].items()},
                      {key(k): {float(x): float(f) for x, f in fl.items()}
                       for k, fl in d["levels"].items()})
        k = d["kick"]
        kick = {"phase": arr(k["phase"], float), "h": arr(k["h"], float),
                "f_run": float(k["f_run"]), "dlnf_di": {n: float(k["dlnf_di"][n]) for n in LINES},
                "snaps": {n: arr(v, float) for n, v in k["snaps"].items()}}
        rows = lambda r: {dd: [(arr(s, float), float(i), float(c)) for s, i, c in v]  # noqa: E731
                          for dd, v in r.items()}
        m = {"corner": str(d.get("corner", "")), "vdd": float(d["vdd"]), "bands": bands,
             "band": tuple(int(x) for x in d["band"]),
             "v_lock": float(d["v_lock"]), "tau": float(d["tau"]), "ics": int(d["ics"]),
             "psel": int(d["psel"]), "kick": kick,
             "cell": tuple(arr(x, float) for x in d["cell"]),
             "pump": tuple(arr(x, float) for x in d["pump"][:3]) + (
                 {n: float(v) for n, v in d["pump"][3].items()},),
             "bias": tuple(arr(x, float) for x in d["bias"]),
             "refbuf": (rows(d["refbuf"][0]), arr(d["refbuf"][1], float)),
             "spine": (rows(d["spine"][0]), arr(d["spine"][1], float))}
    except (KeyError, TypeError, ValueError, AttributeError, IndexError) as exc:
        raise BenchError(f"not the noise bench's measurements ({exc!r})") from None
    for name in ("phase", "h"):
        if not np.all(np.isfinite(m["kick"][name])):
            raise BenchError(f"kick {name}: not finite")
    return m


def figures(m, workdir):
    """The budget's figures from the measurements m; writes noise_psd.json in workdir."""
    figs = {}
    bands, (r, c), v_lock, kick, vdd = m["bands"], m["band"], m["v_lock"], m["kick"], m["vdd"]
    f_c, s_p, s_n = m["cell"]
    f_cp, s_on, s_off, cp = m["pump"]
    f_b, s_y = m["bias"]
    rb_rows, f_rb = m["refbuf"]
    sp_rows, f_sp = m["spine"]
    f_run = kick["f_run"]
    T0 = 1 / f_run
    fref = f_run / loop.N_TAPS
    alpha = bands.alpha(r, c, v_lock)
    p_ring, sw = ring_source(kick, f_c, s_p, s_n, T0)

    def p_bias(x):
        return T0 ** 2 * nz.interp_log(f_b, s_y, x) / 2
    p_pump, icp, t_on = pump_source(f_cp, s_on, s_off, cp, fref)
    g = alpha * icp / cp["cvc"] / fref
    a = loop.delay_shares(1 / fref, 0.0, m["tau"])
    p_ref, var_ref = edge_source(rb_rows["r"], [w for _, w in REFBUF_NODES], f_rb, vdd, fref)
    sp = {d: edge_source(rows, [w for _, w in SPINE_NODES], f_sp, vdd, f_run)
          for d, rows in sp_rows.items()}
    sp_rms = {d: nz.rms(nz.grid(), p) for d, (p, _) in sp.items()}
    sp_dir, _ = nz.worst(sp_rms)
    sources = {"ring": ("ring", p_ring), "pump": ("pump", p_pump), "bias": ("ring", p_bias),
               "spine": ("edge", sp[sp_dir][0]), "refbuf": ("ref", p_ref)}
    f, psd, share, total = nz.budget(f_run, g, a, sources)
    figs["rj_ps"] = total * 1e12
    for name in ("ring", "pump", "bias", "spine", "refbuf"):
        figs[f"rj_{name}_ps"] = share[name] * 1e12
    figs.update({
        "f_mhz": f_run / 1e6, "band_range": r, "band_code": c, "vctrl_v": v_lock, "ics": m["ics"],
        "psel": m["psel"], "alpha_per_v": alpha, "icp_ua": icp * 1e6,
        "c_vctrl_pf": cp["cvc"] * 1e12, "loop_g": g,
        "loop_bw_mhz": loop.bandwidth_hz(g, a, fref) / 1e6, "bias_tau_ns": m["tau"] * 1e9,
        "pump_on_ps": t_on * 1e12,
        "isf_max_ps_per_fc": float(np.max(np.abs(kick["h"]))) * 1e-3,
        "isf_mean_ps_per_fc": float(np.mean(kick["h"])) * 1e-3,
        "ring_cycle_jitter_fs": math.sqrt(sw) * 1e15,
        "refbuf_edge_fs": math.sqrt(var_ref) * 1e15,
        "spine_edge_fs": math.sqrt(sp[sp_dir][1]) * 1e15, "spine_worst_rising": int(sp_dir == "r"),
    })
    for n in LINES:
        figs[f"dlnf_{n}_per_ua"] = kick["dlnf_di"][n] * 1e-6
    save = {"corner": m.get("corner", ""), "f0_hz": f_run, "f_hz": list(f),
            "psd_s2_per_hz": {k: list(v) for k, v in psd.items()},
            "rj_ps": {k: v * 1e12 for k, v in share.items()}, "total_ps": total * 1e12,
            "source": "schematic; estimate from simulated sensitivities (charge kicks) and device "
                      "noise (.noise at the cycle's bias points)"}
    with open(os.path.join(workdir, "noise_psd.json"), "w") as fh:
        json.dump(save, fh, indent=1)
    return figs


NOTE = ("noise: rj_ps is an estimate from simulated sensitivities (charge kicks on a ring node, "
        "the ring's response to its bias lines) and device noise (.noise at the cycle's bias "
        "points), on the schematic netlist; ngspice's devices are silent in transient")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "figures":
        # the figures again from a run's measurements (DIR/noise_meas.json), into DIR
        try:
            with open(os.path.join(sys.argv[2], "noise_meas.json")) as fh:
                m = from_json(json.load(fh))
            figs = figures(m, sys.argv[2])
        except (BenchError, nz.NoiseError, ValueError, OSError) as exc:
            print(f"noise: {exc}", file=sys.stderr)
            return 1
        for k, v in figs.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        return 0
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"noise: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    cpu0 = time.process_time()
    try:
        figs = run(header, netlist, os.path.join(workdir, "noise"))
    except (BenchError, mb.BenchError, ms.MeasureError, nz.NoiseError, ValueError, OSError) as exc:
        print(f"noise: {exc}", file=sys.stderr)
        return 1
    print(NOTE, file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"python_cpu_s = {time.process_time() - cpu0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
