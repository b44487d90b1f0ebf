"""Spacing bench: the free-running ring at 800 MHz with the core's loads; phases at lane 4."""

import os
import re
import subprocess
import sys
import time

import numpy as np

from benches import measure as ms
from benches.osc import BenchError as OscError, corner_vdd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 800e6
T = 1.0 / TARGET
SETTLE = 20e-9              # the delay-line bench's long run: ring from rest and bias settled
# The whole deck: from rest to 10 ns at a 25 ps cap, then 5.5 cycles at 6.25 ps from that run's
# last node voltages, the first cycle dropped. 10 ns and 4 cycles against 20 ns and 16 on one
# 6.25 ps deck (the bench on commit 75ad973, tt and sample 1): err_ps within 0.002 ps, e0..e7
# 0.014 ps, f_mhz 0.006 %, spine_mw 0.06 %, err_node_ps 0.016 ps. The settling run and restart
# against one 6.25 ps run at the same vctrl (signoff sim at tt, commits 0af4240 and faf05bc):
# err_ps within 0.003 ps, e0..e7 0.011 ps, f_mhz 0.002 %, err_node_ps equal, spine_mw 0.03 %. The
# node slopes move within their 6.25 ps grid's own spread (+-0.1 mV/ps from edge to edge as the
# grid's phase drifts)
WHOLE_SETTLE = 10e-9
CYCLES = 4
SEARCH_STOP = 22e-9         # Ring's runs (the delay-line comparison; a band too slow for the short deck)
MEAS_SEARCH = 8e-9
# The short deck: 14 ns from rest, frequency over its last 6 ns (3 or more rising edges above
# 500 MHz; range 3 code 8 reads 575 MHz at ss), 25 ps cap (50 steps a cycle, as for frequency):
# at tt 0.12 to 0.15 % below the 22 ns, 8 ns, 10 ps deck at codes 8, 6 and 6 near 800 MHz (the
# decks of the bench on commit 75ad973 run again with each cap and stop; the shorter settling alone
# reads 0.02 % above it)
SHORT_STOP = 14e-9
MEAS_SHORT = 6e-9
TMAX_SEARCH = 25e-12
TOL_SEARCH = 0.003
TOL_BAND = 0.01             # the row's 800 MHz +-1%
TMAX_WHOLE = 6.25e-12       # 200 steps a cycle, as for jitter
TMAX_SETTLE = 25e-12        # the whole deck's settling run (its figures are read after it)
SLOPE_BAND = (0.4, 0.6)     # mid-swing: the share of each node's own swing where its edges are read
# Secondary tap loads (fF): t0 none; t1 a 2 um gate; t2 seven dfrbp_1 clocks, a nand3_4 input and
# a 2 um gate; t3 an and2_1 and a nand3_4 input, a 4 um gate and the PFD's two dfrtp_1 clocks;
# t4 two and2_1 and a nand2_1 input; t5 a 4 um gate; t6 a nand3_4 input and a 2 um gate; t7 a
# dlxbn_1 gate, a nand3_4 input and a 4 um gate. Each plus 3 fF of wire.
SEC_LOAD_FF = (3.0, 5.5, 26.8, 21.8, 8.3, 8.0, 14.2, 18.5)
# First guesses for the search at each corner (the search still decides): the code step as a share
# of the code-8 frequency, (f(0) / f(8) - 1) / 8 at vmid, and the fine gain d ln f / d vctrl at
# vmid, from the 22 ns search decks of the bench on commit 75ad973 at each corner (range 3 at tt and
# ss, 2 at ff; signoff's headers, nominal devices)
GUESS = {"tt": (0.0585, 0.477), "ss": (0.0598, 0.396), "ff": (0.0622, 0.903)}


class BenchError(RuntimeError):
    """A simulation that failed or a deck that can't be built."""


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"${name} is not set (run through signoff)")
    return val


def ports(path, name):
    """Port names of subcircuit `name` in a SPICE file (continuation lines followed)."""
    with open(path) as fh:
        text = fh.read()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{path}: no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def inst(label, cell, plist, nets):
    """An instance line whose nodes are the nets named for each port (a port not in `nets`
    keeps its own name as its net)."""
    return f"{label} {' '.join(nets.get(p, p) for p in plist)} {cell}"


def deck(header, netlist, band, vctrl, t_stop, whole, out, tmax=10e-12, state=None, ic=None,
         piped=False):
    """Deck text: the whole core's ring-node loads and spine (whole), or the ring and taps alone.
    With state, a run from rest that writes its last point's node voltages there; with ic (those
    voltages), a run that starts from them with ring_en held high. Piped: no analysis; the runs
    come on ngspice's input."""
    rng, code = band
    ring = os.path.join(ROOT, "spice", "rp_ring.spice")
    spine = os.path.join(ROOT, "spice", "rp_spine.spice")
    rp = ports(ring, "rp_ring")
    for p in [f"ph{j}" for j in range(8)] + ["vctrl", "iref", "vdd", "vss"]:
        if p not in rp:
            raise BenchError(f"rp_ring has no port {p}")
    L = [f"* Rockphase spacing bench ({'whole' if whole else 'search'} deck), filled by benches/spacing.py",
         f".include {header}", f".include {netlist}"]
    L += [f".include {ring}", f".include {spine}" if whole else "",
          "vdd vdd 0 {vdd}",
          "* the spine's own supply (its power figure)",
          "vsp vsp 0 {vdd}" if whole else "",
          "* controller levels through 1 kohm: ring_en rises at 0.2 ns, the band held, slow low"]
    lv = {"rng0": rng & 1, "rng1": (rng >> 1) & 1, "slow": 0}
    lv.update({f"th{n}": int(n < code) for n in range(8)})
    for n, b in lv.items():
        L += [f"v{n} {n}_s 0 {'{vdd}' if b else 0}", f"r{n} {n}_s {n} 1k"]
    L += ["ven ring_en_s 0 {vdd}" if ic else "ven ring_en_s 0 pwl(0 0 0.2n 0 0.3n {vdd})",
          "ren ring_en_s ring_en 1k",
          "* stage 1's select held on the ring (free run: no injection)",
          "vsel sel_s 0 0", "rsel sel_s sel 1k", "vseln seln_s 0 {vdd}", "rseln seln_s seln 1k",
          "* vctrl: the pump's integrator holds it; here a source through 1 kohm",
          f"vvc vctrl_s 0 {vctrl:.6f}", "rvc vctrl_s vctrl 1k",
          "* bias from rp_ibias as in the core; the pump's output stands in as a 50 kohm load",
          inst("xibias", "rp_ibias", ports(netlist, "rp_ibias"), {"iref_vb": "iref", "iref_cp": "iref_cp",
                                                                  "vss": "0"}),
          "rcp vdd iref_cp 50k"]
    rnets = {"injp": "refp", "injn": "refn", "vss": "0"}
    L.append(inst("xring", "rp_ring", rp, rnets))
    L.append("* two identical rp_spbuf taps on every ring node (design review DR-7)")
    for j in range(8):
        L.append(f"xtp{j} ph{j} a{j} vdd 0 rp_spbuf")
        L.append(f"xts{j} ph{j} t{j} vdd 0 rp_spbuf")
    if whole:
        L += ["* reference held low through 50 ohm: rp_refbuf idle on stage 1's injection inputs",
              "vref ref_s 0 0", "rref ref_s ref 50",
              inst("xrefbuf", "rp_refbuf", ports(netlist, "rp_refbuf"), {"vss": "0"}),
              "xtref refp ref_t vdd 0 rp_spbuf",
              "* the secondary taps' loads: the pins rp_div8 and rp_pfd hang on t0..t7 in the core",
              "* (kit Liberty pin capacitances at tt, its own devices' gates at 1.25 fF/um, 3 fF of wire)",
              ] + [f"cts{j} t{j} 0 {c}f" for j, c in enumerate(SEC_LOAD_FF)] + [
              "xspine " + " ".join(f"a{j}" for j in range(8)) + " " +
              " ".join(f"l{k}_{j}" for k in range(1, 5) for j in range(8)) + " vsp 0 rp_spine"]
    else:
        L += ["* tap outputs: the search deck loads each with a repeater pair's input (2 x 2.1 fF, spine bench)",
              "* and stage 1's injection inputs sit at the idle reference buffer's levels",
              "vinjp refp_s 0 0", "rinjp refp_s refp 1k", "vinjn refn_s 0 {vdd}", "rinjn refn_s refn 1k"]
        L += [f"cta{j} a{j} 0 4.2f" for j in range(8)] + [f"cts{j} t{j} 0 {c}f" for j, c in enumerate(SEC_LOAD_FF)]
    probes = [f"v(ph{j})" for j in range(8)]
    if whole:
        probes += [f"v(l4_{j})" for j in range(8)] + ["i(vsp)"]
    if ic:
        L.append("* the settling run's last point")
        L += [f".ic v({n})={x:.12g}" for n, x in ic.items()]
    L += [".option method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12"]
    if piped:
        L += [".endc", ".end"]
    elif state:
        L += ["set filetype=ascii", f"tran 2p {t_stop:.4e} {t_stop - 2 * tmax:.4e} {tmax:.3e}",
              f"write {state}", "quit 0", ".endc", ".end"]
    else:
        L += [f"tran 2p {t_stop:.4e} 0 {TMAX_WHOLE if whole else tmax:.3e}",
              f"wrdata {out} {' '.join(probes)}", "quit 0", ".endc", ".end"]
    return "\n".join(x for x in L if x != "") + "\n", probes


def run(text, path, out):
    with open(path, "w") as fh:
        fh.write(text)
    log = path[:-3] + ".log"
    if os.path.exists(out):
        os.remove(out)
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", path], stdout=fh, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(path))
    txt = open(log, errors="replace").read()
    bad = re.search(r"(?im)^.*(error|simulation interrupted|timestep too small|aborted).*$", txt)
    if r.returncode != 0 or bad or not os.path.exists(out):
        why = bad.group(0).strip() if bad else f"exit {r.returncode}"
        raise BenchError(f"{path}: ngspice failed ({why}); see {log}")


def last_point(path):
    """Node voltages at the last point of an ASCII raw file (device-internal nodes left out)."""
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^No\. Variables:\s*(\d+)$", text, re.M)
    head, sep, body = text.partition("\nValues:\n")
    if not m or not sep:
        raise BenchError(f"{path}: not an ngspice ASCII raw file")
    names = re.findall(r"^\t\d+\t(\S+)\t\S+$", head, re.M)
    vals = body.split()
    n = int(m.group(1))
    if len(names) != n or len(vals) < n + 1 or len(vals) % (n + 1):
        raise BenchError(f"{path}: {len(names)} names and {len(vals)} values for {n} variables")
    last = [float(x) for x in vals[-n:]]
    out = {}
    for name, x in zip(names, last):
        m = re.fullmatch(r"v\((.+)\)", name)
        if m and "#" not in m.group(1):
            out[m.group(1)] = x
    if not out:
        raise BenchError(f"{path}: no node voltages")
    return out


class Ring:
    """Short runs of the ring and its taps: frequency at a band and vctrl."""

    def __init__(self, header, netlist, work, vdd):
        self.h, self.n, self.w, self.vdd = header, netlist, work, vdd
        self.k = 0
        self.log = []

    prefix, stop, window = "search", SEARCH_STOP, MEAS_SEARCH

    def deck(self, band, vctrl, out):
        return deck(self.h, self.n, band, vctrl, self.stop, False, out)

    def f(self, band, vctrl):
        self.k += 1
        out = os.path.join(self.w, f"{self.prefix}_{self.k}.dat")
        text, probes = self.deck(band, vctrl, out)
        run(text, os.path.join(self.w, f"{self.prefix}_{self.k}.sp"), out)
        t, v = ms.load_wrdata(out, probes)
        w = t >= self.stop - self.window
        f = ms.frequency(t[w], v["v(ph0)"][w], self.vdd / 2, skip_edges=0)
        self.log.append((band, vctrl, f))
        return f


class Search(Ring):
    """The bench's own short runs (SHORT_STOP, MEAS_SHORT, TMAX_SEARCH), one after another in one
    ngspice that reads the deck once: each point's levels altered, then a run from rest. A band
    whose window holds fewer than 3 rising edges is run again as Ring runs it. Each point is run
    once; close() ends the ngspice."""

    prefix = "short"

    def __init__(self, *args):
        super().__init__(*args)
        self.seen = {}
        self.sim = None

    def start(self, band, vctrl):
        path = os.path.join(self.w, f"{self.prefix}.sp")
        text, self.probes = deck(self.h, self.n, band, vctrl, SHORT_STOP, False, None, piped=True)
        with open(path, "w") as fh:
            fh.write(text)
        self.logf = open(path[:-3] + ".log", "w")
        self.sim = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, cwd=self.w)

    def send(self, lines, mark):
        """Commands to the ngspice, then its output up to the echoed mark; any error fails the bench."""
        self.sim.stdin.write("\n".join(lines + [f"echo @@ {mark}"]) + "\n")
        self.sim.stdin.flush()
        got = []
        for line in self.sim.stdout:
            self.logf.write(line)
            if line.strip() == f"@@ {mark}":
                break
            got.append(line)
        else:
            raise BenchError(f"ngspice ended before {mark}; see {self.logf.name}")
        txt = "".join(got)
        bad = re.search(r"(?im)^.*(error|simulation interrupted|timestep too small|aborted|"
                        r"no such command).*$", txt)
        if bad:
            raise BenchError(f"ngspice failed at {mark} ({bad.group(0).strip()}); see {self.logf.name}")

    def close(self):
        if self.sim:
            self.sim.stdin.write("quit\n")
            self.sim.stdin.close()
            for line in self.sim.stdout:
                self.logf.write(line)
            self.sim.wait()
            self.logf.close()
            self.sim = None

    def f(self, band, vctrl):
        key = (band, round(vctrl, 9))
        if key in self.seen:
            return self.seen[key]
        if not self.sim:
            self.start(band, vctrl)
        self.k += 1
        rng, code = band
        lv = {"rng0": rng & 1, "rng1": (rng >> 1) & 1}
        lv.update({f"th{n}": int(n < code) for n in range(8)})
        out = os.path.join(self.w, f"{self.prefix}_{self.k}.dat")
        if os.path.exists(out):
            os.remove(out)
        self.send([f"alter v{n} dc={self.vdd if b else 0}" for n, b in lv.items()]
                  + [f"alter vvc dc={vctrl:.6f}", f"tran 2p {SHORT_STOP:.4e} 0 {TMAX_SEARCH:.3e}",
                     f"wrdata {out} {' '.join(self.probes)}", "destroy all"], f"run {self.k}")
        t, v = ms.load_wrdata(out, self.probes)
        w = t >= SHORT_STOP - MEAS_SHORT
        if ms.edges(t[w], v["v(ph0)"][w], self.vdd / 2, True).size >= 3:
            f = ms.frequency(t[w], v["v(ph0)"][w], self.vdd / 2, skip_edges=0)
            self.log.append((band, vctrl, f))
        else:
            f = Ring.f(self, band, vctrl)
        self.seen[key] = f
        return f


def find_band(ring, vdd, step=None):
    """The band search's rule at vmid: the highest range whose code 8 is not above the target,
    then the code nearest it (code 0 fastest). With step (the code step as a share of f(8)) the
    codes either side of the target are guessed from f(8) and walked to; else bisection."""
    vm = 0.5 * vdd
    r_pick = None
    for r in (3, 2, 1, 0):
        if ring.f((r, 8), vm) <= TARGET:
            r_pick = r
            break
    if r_pick is None:
        raise ms.MeasureError("every range runs above 800 MHz at code 8")
    lo, hi = 0, 8                  # f(code hi) <= target; find the last code above target
    f_hi = ring.log[-1][2]
    if step:
        lo = min(7, max(0, int(np.floor(8 - (TARGET / f_hi - 1) / step))))
        while True:
            f_lo = ring.f((r_pick, lo), vm)
            if f_lo <= TARGET:
                if lo == 0:
                    return (r_pick, 0), f_lo
                lo -= 1
                continue
            f_hi = ring.f((r_pick, lo + 1), vm)
            if f_hi > TARGET:
                lo += 1
                continue
            hi = lo + 1
            break
        return ((r_pick, lo), f_lo) if f_lo - TARGET < TARGET - f_hi else ((r_pick, hi), f_hi)
    f0 = ring.f((r_pick, 0), vm)
    if f0 <= TARGET:
        return (r_pick, 0), f0
    f_lo = f0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        fm = ring.f((r_pick, mid), vm)
        if fm > TARGET:
            lo, f_lo = mid, fm
        else:
            hi, f_hi = mid, fm
    return ((r_pick, lo), f_lo) if f_lo - TARGET < TARGET - f_hi else ((r_pick, hi), f_hi)


def secant(fun, x0, f0, x1, tol, lo, hi, n_max=5):
    """vctrl where fun(vctrl) = TARGET within tol, by secant steps from (x0, f0) and x1."""
    f1 = fun(x1)
    for _ in range(n_max):
        if abs(f1 / TARGET - 1) <= tol:
            return x1, f1
        if f1 == f0:
            break
        x2 = min(hi, max(lo, x1 + (TARGET - f1) * (x1 - x0) / (f1 - f0)))
        if x2 == x1:
            break
        x0, f0, x1, f1 = x1, f1, x2, fun(x2)
    if abs(f1 / TARGET - 1) <= tol:
        return x1, f1
    raise ms.MeasureError(f"vctrl search ended at {x1:.3f} V, {f1 / 1e6:.1f} MHz")


def bench():
    cpu0 = time.process_time()
    ring = None
    try:
        header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        work = os.path.abspath(work)
        vdd = corner_vdd(header)
        ring = Search(header, netlist, work, vdd)
        step, gain = GUESS.get(os.environ.get("SIGNOFF_CORNER", ""), (None, None))
        start = os.environ.get("SPACING_START")
        if start:
            # a starting band and vctrl for runs outside signoff ("range,code,vctrl"); the
            # secant steps and the whole deck's +-1% check still decide
            r0, c0, v0 = start.split(",")
            band, x0 = (int(r0), int(c0)), float(v0)
            f0 = ring.f(band, x0)
            x1 = x0 + (0.02 if f0 < TARGET else -0.02) * vdd
            vc = x0 if abs(f0 / TARGET - 1) <= TOL_SEARCH else \
                secant(lambda x: ring.f(band, x), x0, f0, x1, TOL_SEARCH, 0.0, vdd)[0]
        else:
            band, f_mid = find_band(ring, vdd, step)
            vm = 0.5 * vdd
            if abs(f_mid / TARGET - 1) <= TOL_SEARCH:
                vc = vm
            else:
                x1 = vm + (np.log(TARGET / f_mid) / gain if gain else
                           (0.05 if f_mid < TARGET else -0.05) * vdd)
                vc, _ = secant(lambda x: ring.f(band, x), vm, f_mid, min(vdd, max(0.0, x1)),
                               TOL_SEARCH, 0.0, vdd)

        def whole(x, k):
            # from rest to WHOLE_SETTLE at the settling cap; the window's run starts from its last point
            st = os.path.join(work, f"settle_{k}.raw")
            text, _ = deck(header, netlist, band, x, WHOLE_SETTLE, True, None, TMAX_SETTLE, state=st)
            run(text, os.path.join(work, f"settle_{k}.sp"), st)
            out = os.path.join(work, f"spacing_{k}.dat")
            text, probes = deck(header, netlist, band, x, (CYCLES + 1.5) * T, True, out, ic=last_point(st))
            run(text, os.path.join(work, f"spacing_{k}.sp"), out)
            t, v = ms.load_wrdata(out, probes)
            w = t >= T
            f = ms.frequency(t[w], v["v(ph0)"][w], vdd / 2, skip_edges=0)
            return f, t, v

        f, t, v = whole(vc, 1)
        if abs(f / TARGET - 1) > TOL_BAND:
            # one step on the whole deck with the short deck's local slope
            x0 = vc + 0.02 * vdd
            slope = (ring.f(band, x0) - ring.f(band, vc)) / (x0 - vc)
            if not slope > 0:
                raise ms.MeasureError(f"vctrl does not speed the ring up at {vc:.3f} V")
            vc = min(vdd, max(0.0, vc + (TARGET - f) / slope))
            f, t, v = whole(vc, 2)
        if abs(f / TARGET - 1) > TOL_BAND:
            raise ms.MeasureError(f"the whole deck runs at {f / 1e6:.1f} MHz, outside 800 MHz +-1%")
        # the window's first cycle dropped throughout
        w = t >= T
        tw = t[w]
        lane = [ms.edges(tw, v[f"v(l4_{j})"][w], vdd / 2, True) for j in range(8)]
        node = [ms.edges(tw, v[f"v(ph{j})"][w], vdd / 2, True) for j in range(8)]
        # phase order: ph0, ph1, ph2, ph3, ph4, ... lag by one stage each (ph(k+1) lags ph(k))
        err, e = ms.spacing_error(lane)
        err_n, _ = ms.spacing_error(node)
        p_sp = ms.avg_power(tw, v["i(vsp)"][w], vdd, node[0][0], node[0][-1])    # whole cycles
        slopes = {}
        for j in range(8):
            x = v[f"v(ph{j})"][w]
            lo, hi = (x.min() + b * (x.max() - x.min()) for b in SLOPE_BAND)
            rise, fall = ms.edge_slopes(tw, x, lo, hi)
            slopes[f"slope_rise_ph{j}_mv_ps"] = float(np.mean(rise)) * 1e-9
            slopes[f"slope_fall_ph{j}_mv_ps"] = float(np.mean(fall)) * 1e-9
    except (BenchError, OscError, ms.MeasureError, OSError) as exc:
        print(f"spacing: {exc}", file=sys.stderr)
        return 1
    finally:
        if ring:
            ring.close()
    figs = {"err_ps": err * 1e12}
    figs.update({f"e{k}_ps": e[k] * 1e12 for k in range(8)})
    figs.update({"f_mhz": f / 1e6, "vctrl_v": vc, "rng": band[0], "code": band[1],
                 "err_node_ps": err_n * 1e12, "spine_mw": p_sp * 1e3, "search_runs": ring.k})
    figs.update(slopes)
    figs["node_slope_mv_ps"] = min(slopes.values())
    for k, x in figs.items():
        print(f"{k} = {x:.6g}" if isinstance(x, float) else f"{k} = {x}")
    ch = os.times()
    print(f"cpu_min = {(time.process_time() - cpu0 + ch.children_user + ch.children_system) / 60:.2f}")
    return 0


RUNS = os.path.join(ROOT, "build", "run", "spacing")
CELLS = ["rp_dstage", "rp_vararray", "rp_codedrv", "rp_vbias", "rp_ibias", "rp_refbuf", "rp_spbuf"]


def samples(first, last, jobs):
    """The bench on fixed-seed mismatch samples first..last at tt, outside signoff: sample k's
    header is build/hdr/tt.spice with the kit's mismatch switch on and seed k, as signoff writes
    it. Each sample's figures go to build/run/spacing/tt_sample_k/bench.log."""
    from concurrent.futures import ThreadPoolExecutor
    with open(os.path.join(ROOT, "build", "hdr", "tt.spice")) as fh:
        hdr = fh.read()
    if "MC_MM_SWITCH=0" not in hdr or not re.search(r"\.option seed=1\b", hdr):
        raise BenchError("build/hdr/tt.spice: no mismatch switch or seed line to set")
    os.makedirs(RUNS, exist_ok=True)
    net = os.path.join(RUNS, "cells.spice")
    with open(net, "w") as fh:
        for c in CELLS:
            with open(os.path.join(ROOT, "build", "spice", f"{c}.spice")) as fc:
                fh.write(fc.read() + "\n")

    def one(k):
        d = os.path.join(RUNS, f"tt_sample_{k}")
        os.makedirs(d, exist_ok=True)
        h = os.path.join(d, "header.spice")
        with open(h, "w") as fh:
            fh.write(re.sub(r"\.option seed=1\b", f".option seed={k}",
                            hdr.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")))
        e = dict(os.environ, SIGNOFF_HEADER=h, SIGNOFF_NETLIST=net, SIGNOFF_DIR=d, SIGNOFF_SEED=str(k),
                 SIGNOFF_CORNER="tt")
        r = subprocess.run([sys.executable, "-m", "benches.spacing"], cwd=ROOT, env=e,
                           capture_output=True, text=True)
        with open(os.path.join(d, "bench.log"), "w") as fh:
            fh.write(r.stdout + r.stderr)
        if r.returncode != 0:
            raise BenchError(f"sample {k} failed: {r.stderr.strip()}")

    with ThreadPoolExecutor(jobs) as ex:
        list(ex.map(one, range(first, last + 1)))
    return 0


def sigmas(n):
    """Each pair's sigma and the worst error over those of samples 1..n whose bench.log holds
    the figures; the others are named as missing."""
    res, missing = {}, []
    need = ["err_ps", "f_mhz"] + [f"e{j}_ps" for j in range(8)]
    for k in range(1, n + 1):
        path = os.path.join(RUNS, f"tt_sample_{k}", "bench.log")
        figs = {}
        if os.path.exists(path):
            with open(path) as fh:
                figs = dict(re.findall(r"^(\w+) = (\S+)$", fh.read(), re.M))
        if any(x not in figs for x in need):
            missing.append(k)
            continue
        res[k] = {x: float(figs[x]) for x in figs}
    if missing:
        print(f"samples missing (not run or failed): {' '.join(map(str, missing))}")
    sig = ms.pair_sigma([[res[k][f"e{j}_ps"] for j in range(8)] for k in sorted(res)])
    for k in sorted(res):
        print(f"sample {k}: err_ps = {res[k]['err_ps']:.3f} f_mhz = {res[k]['f_mhz']:.2f} "
              f"band = {res[k]['rng']:.0f}/{res[k]['code']:.0f} vctrl_v = {res[k]['vctrl_v']:.3f} "
              + " ".join(f"e{j} = {res[k][f'e{j}_ps']:.2f}" for j in range(8)))
    for j in range(8):
        print(f"sigma_e{j}_ps = {sig[j]:.4g}")
    print(f"sigma_pair_max_ps = {max(sig):.4g}")
    print(f"err_ps_worst = {max(r['err_ps'] for r in res.values()):.4g}")
    print(f"samples = {len(res)}")
    return 0


def main(argv):
    if argv[:1] in (["samples"], ["sigmas"]):
        try:
            if argv[0] == "sigmas":
                return sigmas(int(argv[1]))
            return samples(int(argv[1]), int(argv[2]), int(argv[3]))
        except (BenchError, OscError, ms.MeasureError, OSError) as exc:
            print(f"spacing samples: {exc}", file=sys.stderr)
            return 1
    return bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
