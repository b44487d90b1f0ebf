import os
import re
import subprocess
import sys
import time

import numpy as np

from benches import measure as ms
from benches import osc

FREF = 100e6                 # 800 MHz out
N_MULT = 8
T_REF = 1.0 / FREF
T_REF0 = 5e-9                # first reference rising edge
EDGE = 100e-12               # reference edges
N_WIN = 8                    # reference cycles of the figures' window, after lock
N_RESP = 8                   # reference cycles after the phase step
STEP_S = 60e-12              # reference phase step (later), inside the near window's 50 ps
G_LOOP = 10.6e6              # rp_ctrl's gain calibration (rp_gaincal): alpha Icp / C_int, 1/s,
C_INT = 1.14e-12             # and its design constants (rp_gaincal)
I_UNIT = 10.2e-6
F_WAIT = 4                   # reference cycles for the preset to settle (register 3)
T_LOCK_MAX = 720e-9          # no lock by then: the run ends unlocked (release near 220 ns)
TMAX_STEP = 20e-12           # 62 steps a ring cycle; at 25 ps the locked run had 13 % fewer
                             # points in as much CPU time, inj_err 1.7 ps lower, spacing 0.5 ps
                             # higher (tt: one locked deck at 20 and at 25 ps, side by side)
N_ALIGN_B = 2                # locked run: reference rises with open_n low before the release
N_QUIET_B = 6                # locked run: cycles after the release with the pump off (the
                             # align step's first five cycles are irregular, whole deck too; at
                             # four the pump took ff's fifth comparison and the window read
                             # 26 ps off lock, inj_err 23.9 ps against 59.7: signoff sim at ff)
N_PULL_B = 3                 # then cycles at the largest pump current
N_STEP_B = 50                # locked run: cycles after the release before the phase step
SETTLE_N = 5                 # locked run: the window starts where the injected-cycle error,
SETTLE_PS = 1.0              # as a mean over SMOOTH_N cycles, spans < SETTLE_PS over every
SMOOTH_N = 3                 # SETTLE_N cycles in a row up to the step (one cycle alone scatters
                             # 1.2 to 1.5 ps over five at ff with vctrl flat)
T_INJ_LAG = 25e-12           # settling run: the behavioural ring's restart after the ref edge
# rp_core's supplies by block group (its ports vdd_GROUP), each read through its own 0 V source
SUPPLIES = ("ring", "bias", "div", "refbuf", "spine")


def env(name):
    val = os.environ.get(name)
    if not val:
        raise SystemExit(f"loop: ${name} is not set (run through signoff)")
    return val


def kit_cells(netlist, workdir, extra=()):
    """The kit standard cells that the netlist (and `extra`) use, cut from the kit's library
    (the whole library takes ngspice about 50 s to parse)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("loop: PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"loop: kit cell SPICE not found: {path}")
    with open(netlist) as fh:
        used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", fh.read().lower())) | set(extra)
    blocks, keep, cur = [], set(), None
    with open(path) as fh:
        for line in fh:
            low = line.strip().lower()
            if low.startswith(".subckt "):
                cur = low.split()[1]
                buf = [line]
            elif cur is not None:
                buf.append(line)
                if low.startswith(".ends"):
                    if cur in used:
                        blocks.append("".join(buf))
                        keep.add(cur)
                    cur = None
    missing = used - keep
    if missing:
        raise SystemExit(f"loop: kit cells not in the kit's library: {sorted(missing)}")
    out = os.path.join(workdir, "kit_cells.spice")
    with open(out, "w") as fh:
        fh.write("* The kit standard cells used by the netlist, cut from the kit's library\n")
        fh.writelines(blocks)
    return out


# ---------------------------------------------------------------- band search

class Search:
    """The band search's steps on the ring (osc deck: vmid, and vlo and vhi for the gain
    calibration), as rp_ctrl takes them."""

    def __init__(self, header, netlist, workdir, target):
        self.h, self.n, self.dir, self.target = header, netlist, workdir, target
        self.f = {}
        self.runs = 0

    def fmid(self, points):
        todo = [p for p in points if (p[0], p[1], 0.5) not in self.f]
        for p in todo:                        # vmid alone: the search's counts
            self.f.update(osc.sweep(self.h, self.n, self.dir, ranges=(p[0],), codes=(p[1],),
                                    vctrls=(0.5,)))
            self.runs += 1
        return [self.f[(r, c, 0.5)] for r, c in points]

    def range_(self):
        """At code 8, the highest range not above the target; the range below where its code 0
        holds the target and the target lies under the geometric mean of f(r, 8) and f(r-1, 0)."""
        lo, hi = 0, 3
        while lo < hi:
            mid = (lo + hi + 1) // 2
            if self.fmid([(mid, 8)])[0] <= self.target:
                lo = mid
            else:
                hi = mid - 1
        r = lo
        if r == 0:
            return r
        f8, g0 = self.fmid([(r, 8), (r - 1, 0)])
        return r - 1 if g0 >= self.target and f8 * g0 >= self.target ** 2 else r

    def code(self, r):
        """Binary over codes 0..8 (code 0 fastest), then the nearer bracketing code."""
        lo, hi = 0, 8                         # f(lo) >= target >= f(hi) once bracketed
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if self.fmid([(r, mid)])[0] >= self.target:
                lo = mid
            else:
                hi = mid
        flo, fhi = self.fmid([(r, lo), (r, hi)])
        return lo if abs(flo - self.target) <= abs(fhi - self.target) else hi

    def calibrate(self, r, c):
        """The chosen band at vlo, vmid and vhi (the calibration's counts and the search's), with
        no start at vdd (the osc bench's check; the loop reads none of it)."""
        res = osc.run_bands(self.h, self.n, self.dir, [(r, c, osc.VCTRLS)], start_vdd=False)
        self.f.update({(r, c, x): res[(r, c)][x] for x in osc.VCTRLS})
        self.runs += 1
        return self.f[(r, c, 0.3)], self.f[(r, c, 0.5)], self.f[(r, c, 0.7)]


def gain_cal(f_lo, f_mid, f_hi, target, vdd):
    """ics and psel as rp_ctrl's gain calibration sets them (rp_gaincal): the half of the window
    that holds the target, its fine gain alpha, Icp = (ics + 1) I_unit with alpha Icp / C_int near
    G (rounded at the geometric mid-points), and the level by interpolation in frequency."""
    upper = target > f_mid
    fa, fb = (f_mid, f_hi) if upper else (f_lo, f_mid)
    alpha = np.log(fb / fa) / (0.2 * vdd)
    if not alpha > 0:
        return 7, 4, alpha
    m = G_LOOP * C_INT / (alpha * I_UNIT)
    ics = sum(1 for j in range(1, 8) if m > np.sqrt(j * (j + 1)))
    k = min(4, max(0, int(round(4 * (target - fa) / (fb - fa)))))
    return ics, (4 if upper else 0) + k, alpha


# ---------------------------------------------------------------- the whole-core deck

PROBES = (["v(open_n)", "v(ref)", "v(xcore.ref_t)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.t3)",
           "v(xcore.sel)", "v(xcore.seln)", "v(xcore.win)", "v(xcore.vctrl)", "v(near)",
           "v(lock)", "v(xcore.up)", "v(xcore.dn)", "v(skip)", "v(div128)", "i(vdd)"]
          + [f"i(vs_{g})" for g in SUPPLIES]
          + [f"v(xcore.ph{j})" for j in range(8)] + [f"v(l4_{j})" for j in range(8)])


CTRL_IN = (["wd7", "wd6", "wd5", "wd4", "wd3", "wd2", "wd1", "wd0", "ra3", "ra2", "ra1", "ra0",
            "we", "skip", "vc_hi", "vc_lo", "near", "div128", "rst_n", "ref"])
CTRL_OUT = (["range_limit", "ring_stop", "lor", "cal_fail", "lock", "ics2", "ics1", "ics0",
             "psel3", "psel2", "psel1", "psel0", "preset", "cp_en", "inj_en", "open_n", "slow",
             "th7", "th6", "th5", "th4", "th3", "th2", "th1", "th0", "rng1", "rng0", "ring_en"])
A_CTRL, A_FBAND, A_FGAIN, A_FWAIT = 0, 1, 2, 3


def bus(writes, t_rst):
    """The register bus as bench sources: rst_n released at t_rst, then one write a reference
    cycle, each set up after a falling reference edge and taken on the next rising one."""
    ev = {n: [(0.0, 0)] for n in ["rst_n", "we"] + CTRL_IN[:12]}
    ev["rst_n"].append((t_rst, 1))
    k = int(np.ceil((t_rst - T_REF0) / T_REF)) + 1
    for addr, data in writes + [(0, None)]:
        t = T_REF0 + (k - 1) * T_REF + T_REF / 2 + 1e-9          # after ref falls
        ev["we"].append((t, int(data is not None)))
        if data is not None:
            for b in range(4):
                ev[f"ra{b}"].append((t, (addr >> b) & 1))
            for b in range(8):
                ev[f"wd{b}"].append((t, (data >> b) & 1))
        k += 1
    lines = []
    for n, pts in ev.items():
        src = [f"0 {{{pts[0][1]}*vdd}}"]
        for (_, v0), (t, v) in zip(pts[:-1], pts[1:]):
            src.append(f"{t:.4e} {{{v0}*vdd}} {t + 100e-12:.4e} {{{v}*vdd}}")
        lines.append(f"vbus_{n} {n} 0 pwl({' '.join(src)})")
    return lines


def cosim(band, psel, ics, f_wait, t_rst, inc):
    """rp_ctrl through d_cosim (Verilator), its register bus forcing the band, psel and ics."""
    rng, code = band
    writes = [(A_FBAND, (code << 2) | rng), (A_FGAIN, (ics << 4) | psel), (A_FWAIT, f_wait),
              (A_CTRL, 0b011)]                                 # enable, force band
    lines = [f".include {inc}"] + bus(writes, t_rst)
    lines += [
        "* flags' loads: a logic input each",
        "cnear near 0 2f", "cvclo vc_lo 0 2f", "cvchi vc_hi 0 2f", "cdiv div128 0 2f",
        "cskip skip 0 2f",
        f"abr_ci [{' '.join(CTRL_IN)}] [{' '.join(n + '_d' for n in CTRL_IN)}] rp_ctrl_adc",
        ".model rp_ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} "
        "rise_delay=10p fall_delay=10p",
        f"actrl [{' '.join(n + '_d' for n in CTRL_IN)}] [{' '.join(n + '_d' for n in CTRL_OUT)}] "
        "rp_ctrl_cosim",
        f"abr_co [{' '.join(n + '_d' for n in CTRL_OUT)}] [{' '.join(n + '_o' for n in CTRL_OUT)}] "
        "rp_ctrl_dac",
        ".model rp_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} "
        "t_rise=100p t_fall=100p",
        "* outputs to the core through 1 k (a logic driver's source impedance)",
    ]
    lines += [f"rco_{n} {n}_o {n} 1k" for n in CTRL_OUT]
    return lines


def core_lines(title, includes, root, ref, logic, extra):
    """A whole-core deck up to its control lines: the includes, the supply, the reference through
    50 ohm, the logic's lines, rp_core with its lanes, and `extra` lines before the options."""
    lanes = " ".join(f"l{k}_{j}" for k in range(1, 5) for j in range(8))
    lines = [title] + [f".include {p}" for p in includes[:3]]
    lines += [f".include {root}/spice/rp_ring.spice", f".include {root}/spice/rp_spine.spice",
              f".include {root}/spice/rp_core.spice"] + [f".include {p}" for p in includes[3:]]
    lines += ["vdd vdd 0 {vdd}", "* each block group's supply through its own 0 V source (its current)"]
    lines += [f"vs_{g} vdd vdd_{g} 0" for g in SUPPLIES]
    lines += ["* reference: 100 MHz, 100 ps edges, 50 ohm source"] + ref
    lines += ["rref refs ref 50"] + logic
    lines += [
        "xcore ref ring_en rng0 rng1 th0 th1 th2 th3 th4 th5 th6 th7 slow open_n inj_en cp_en preset",
        f"+ psel0 psel1 psel2 psel3 ics0 ics1 ics2 near vc_lo vc_hi div128 skip {lanes}",
        f"+ {' '.join(f'vdd_{g}' for g in SUPPLIES)} 0 rp_core",
    ] + extra
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set numdgt=12"]
    return lines


def core_deck(header, netlist, kit, root, vdd, ctrl_lines, outfile, t_stop, ctrl_inc, event):
    """The whole core at 800 MHz; the run stops N_WIN cycles after lock, changes the reference
    (event: its pulse after, the phase of the reference cycle to change it at, and the cycles
    to run on) and stops, or stops at T_LOCK_MAX unlocked."""
    pulse, phase, n_after = event
    t_mid = T_REF0 + phase * T_REF
    ref = [f"vref refs 0 pulse(0 {vdd} {T_REF0:.4e} {EDGE:.4e} {EDGE:.4e} "
           f"{T_REF / 2 - EDGE:.4e} {T_REF:.4e})"]
    lines = core_lines("* Rockphase loop bench: rp_core on transistors, the controller through d_cosim",
                       [header, netlist, kit, ctrl_inc], root, ref, ctrl_lines, [])
    lines += [
        f"stop when v(lock) > {vdd / 2:.4f}",
        f"stop when time > {T_LOCK_MAX:.4e}",
        f"tran 5p {t_stop:.4e} 0 {TMAX_STEP:.4e}",
        "let t_now = time[length(time)-1]",
        "let lk = v(lock)[length(time)-1]",
        f"if lk > {vdd / 2:.4f}",
        "  delete all",
        f"  let t_step = {t_mid:.6e} + {T_REF:.6e} * ceil((t_now + {N_WIN * T_REF:.6e} - "
        f"{t_mid:.6e}) / {T_REF:.6e})",
        "  stop when time > $&t_step",
        "  resume",
        "  delete all",
        f"  alter @vref[pulse] = [ {' '.join(f'{x:.6e}' for x in pulse)} ]",
        f"  let t_end = t_step + {n_after * T_REF:.6e}",
        "  stop when time > $&t_end",
        "  resume",
        "  echo \"loop_step_at = $&t_step\"",
        "end",
        f"wrdata {outfile} {' '.join(PROBES)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, kit, vdd, ctrl_lines, ctrl_inc, curve, tau, outfile):
    """The settling run: rp_ctrl, the pump, PFD, window comparators, bias and reference buffer on
    transistors; the ring and its dividers behavioural, fitted to the band's osc runs at this
    corner. Each injection restarts a timer x (in ring periods, dx/dt = f(vctrl) after the bias's
    lag); the edge the PFD compares is x = 8 (t3), its gate win spans x = 7.5 to 8.5, and two
    timers take turns so that a late edge still comes after the next injection. div128 is the
    reference over 16 (the ring over 128 once locked); skip stays low."""
    f_lo, f_mid, f_hi = curve
    v_lo, v_mid, v_hi = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    dv = 0.2 * vdd
    a = np.log(f_mid / 1e9)
    b = np.log(f_hi / f_lo) / (2 * dv)
    c = np.log(f_hi * f_lo / f_mid ** 2) / (2 * dv * dv)
    x0 = T_INJ_LAG * f_mid
    st = "(0.5*(1+tanh(({})/0.004)))"
    def gate(x, lo, hi):
        return st.format(f"v({x})-{lo}") + "*" + st.format(f"{hi}-v({x})")
    lines = [
        "* Rockphase loop bench, settling run: behavioural ring and dividers, the rest on transistors",
        f".include {header}", f".include {netlist}", f".include {kit}", f".include {ctrl_inc}",
        "vdd vdd 0 {vdd}",
        f"vref refs 0 pulse(0 {vdd} {T_REF0:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{T_REF / 2 - EDGE:.4e} {T_REF:.4e})",
        "rref refs ref 50",
    ]
    lines += ctrl_lines
    lines += [
        "xibias iref_vb iref_cp vdd 0 rp_ibias",
        "xrefbuf ref refp refn vdd 0 rp_refbuf",
        "xtref refp ref_t vdd 0 rp_spbuf",
        "xtrefn refn refn_t vdd 0 rp_spbuf",
        "xpfd ref_t t3 win up upb dn dnb near vdd 0 rp_pfd",
        "xcp up upb dn dnb cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 vlo vhi vctrl iref_cp",
        "+ vdd 0 rp_cp",
        "xvwin vctrl vc_lo vc_hi vlo vmid vhi vdd 0 rp_vwin",
        "* the band's f(vctrl), GHz: ln f quadratic through vlo, vmid, vhi, after the bias's lag",
        "bvs vs 0 v=v(vctrl)",
        f"rvl vs vl {tau / 1e-12:.6g}",
        "cvl vl 0 1p",
        f"bfq fq 0 v=exp({a:.6g} + {b:.6g}*(min(max(v(vl),{0.1 * vdd:.4f}),{0.9 * vdd:.4f})-{v_mid:.4f})"
        f" + {c:.6g}*(min(max(v(vl),{0.1 * vdd:.4f}),{0.9 * vdd:.4f})-{v_mid:.4f})^2)",
        "* two timers in ring periods, restarted in turn at each injected reference edge",
        "bxa 0 xa i=v(fq)*1e-3", "cxa xa 0 1p", "bxb 0 xb i=v(fq)*1e-3", "cxb xb 0 1p",
        f"vx0 x0 0 {x0:.6g}",
        "swa xa x0 ra 0 swrst", "swb xb x0 rb 0 swrst",
        ".model swrst sw vt=0.5 vh=0.1 ron=0.1 roff=1e13",
        ".ic v(xa)=20 v(xb)=20",
        "abr_b [ref_t inj_en ring_en] [rt_d ie_d re_d] rp_beh_adc",
        f".model rp_beh_adc adc_bridge in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "ad1 rt_d rt_d1 rp_beh_d5", "ad2 rt_d1 rt_d2 rp_beh_d20",
        ".model rp_beh_d5 d_buffer rise_delay=5e-12 fall_delay=5e-12",
        ".model rp_beh_d20 d_buffer rise_delay=20e-12 fall_delay=20e-12",
        "aff tq_n rt_d null null tq tq_n rp_beh_ff",
        ".model rp_beh_ff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12",
        "apa [rt_d1 ~rt_d2 ie_d re_d tq] ra_d rp_beh_and",
        "apb [rt_d1 ~rt_d2 ie_d re_d tq_n] rb_d rp_beh_and",
        ".model rp_beh_and d_and rise_delay=1e-12 fall_delay=1e-12",
        "adiv rt_d dv_d rp_beh_div",
        ".model rp_beh_div d_fdiv div_factor=16 high_cycles=8",
        "abr_o [ra_d rb_d dv_d] [ra rb div128] rp_beh_dac",
        ".model rp_beh_dac dac_bridge out_low=0 out_high=1 t_rise=2e-12 t_fall=2e-12",
        "* the edge the PFD compares, and its gate (closed while open_n is low)",
        f"bt3 t3 0 v={vdd}*min(1, {gate('xa', 8, 8.5)} + {gate('xb', 8, 8.5)})",
        f"bwin win 0 v={vdd}*min(1, {gate('xa', 7.5, 8.5)} + {gate('xb', 7.5, 8.5)})"
        f"*{st.format(f'v(open_n)-{0.5 * vdd:.4f}')}",
        "vskip skip 0 0",
        "* Sparse: KLU took 14 % less CPU at tt, but its lock vctrl (0.06 to 0.14 mV off) moved ff's",
        "* step response up to 7 ps in the locked run (model_err 35.8 against 47.5 %)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        f"stop when v(lock) > {vdd / 2:.4f}",
        f"tran 5p {T_LOCK_MAX:.4e} 0 {4 * TMAX_STEP:.4e}",
        "let t_now = time[length(time)-1]",
        "let lk = v(lock)[length(time)-1]",
        f"if lk > {vdd / 2:.4f}",
        f"  let t_end = t_now + {N_WIN * T_REF:.6e}",
        "  stop when time > $&t_end",
        "  resume",
        "end",
        f"wrdata {outfile} {' '.join(SETTLE_PROBES)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SETTLE_PROBES = ["v(ref)", "v(ref_t)", "v(t3)", "v(win)", "v(vctrl)", "v(near)", "v(lock)",
                 "v(open_n)", "v(cp_en)", "v(up)", "v(dn)", "v(xa)", "v(xb)", "v(vl)"]


def logic_held(vdd, band, psel, ics, t_rel, t_cp, t_ics):
    """rp_ctrl's outputs in the locked run: the forced-band sequence's levels from the align step
    on (ring on, injection on, open_n low until a falling reference edge), vctrl from the settling
    run (preset low). To start in lock the pump waits out the align step's first cycles (cp_en at
    t_cp) and pulls in at the largest current (ics 7) until t_ics, when it takes the calibrated
    ics that the window and the phase step use; slow is high throughout, as in lock (the code
    lines start settled in their slow mode)."""
    rng, code = band
    lvl = {"ring_en": 1, "rng0": rng & 1, "rng1": rng >> 1, "inj_en": 1, "preset": 0, "slow": 1}
    lvl.update({f"th{k}": int(code > k) for k in range(8)})
    lvl.update({f"psel{k}": (psel >> k) & 1 for k in range(4)})
    lines = [f"vlg_{n} {n}_o 0 {v * vdd:.4f}" for n, v in lvl.items()]

    def step(n, t, v0, v1):
        return (f"vlg_{n} {n}_o 0 pwl(0 {v0 * vdd:.4f} {t:.4e} {v0 * vdd:.4f} "
                f"{t + 100e-12:.4e} {v1 * vdd:.4f})")
    held = ["open_n", "cp_en"] + [f"ics{k}" for k in range(3)]
    lines += [step("open_n", t_rel, 0, 1), step("cp_en", t_cp, 0, 1)]
    lines += [step(f"ics{k}", t_ics, 1, (ics >> k) & 1) for k in range(3)]
    lines.append("* outputs to the core through 1 k (a logic driver's source impedance)")
    lines += [f"rlg_{n} {n}_o {n} 1k" for n in list(lvl) + held]
    lines += ["cnear near 0 2f", "cvclo vc_lo 0 2f", "cvchi vc_hi 0 2f", "cdiv div128 0 2f",
              "cskip skip 0 2f"]
    return lines


def ref_pwl(vdd, t_stop, t_step, shift):
    """The reference: 100 MHz with 100 ps edges, every edge from t_step on moved by shift."""
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        t0 = T_REF0 + k * T_REF
        if t0 > t_stop:
            break
        d = shift if t0 >= t_step else 0.0
        for t, v in ((t0, 0), (t0 + EDGE, vdd), (t0 + T_REF / 2, vdd), (t0 + T_REF / 2 + EDGE, 0)):
            pts.append((t + d, v))
        k += 1
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in pts)


def preset_vctrl(v0):
    """vctrl held at v0 through the operating point and released at 50 ps: the integrator's
    initial charge (an .ic on vctrl was lost at ff where the operating point fell back to its
    pseudo-transient)."""
    return ["* vctrl preset: the operating point holds it, the switch opens at 50 ps",
            f"vpre vpre 0 {v0:.5f}", "spre vpre xcore.vctrl vprec 0 rp_pre",
            "vprec vprec 0 pwl(0 1 50p 0)",
            ".model rp_pre sw vt=0.5 vh=0.1 ron=1 roff=1e15"]


def locked_deck(header, netlist, kit, root, vdd, logic, vctrl0, outfile, t_stop, t_step):
    """The locked run: the whole core on transistors for a few reference cycles, started in lock
    (vctrl from the settling run, the align step), with a phase step of the reference."""
    ref = [f"vref refs 0 pwl({ref_pwl(vdd, t_stop, t_step, STEP_S)})"]
    lines = core_lines("* Rockphase loop bench, locked run: rp_core on transistors, rp_ctrl's outputs held",
                       [header, netlist, kit], root, ref, logic, preset_vctrl(vctrl0))
    lines += [
        f"tran 5p {t_stop:.4e} 0 {TMAX_STEP:.4e}",
        f"wrdata {outfile} {' '.join(LOCKED_PROBES)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LOCKED_PROBES = [p for p in PROBES if p not in ("v(lock)",)]


def run_deck(deck, work, name):
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT, cwd=work)
    text = open(log, errors="replace").read()
    bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if rc != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {rc}"
        raise SystemExit(f"loop: ngspice failed ({why}); see {log}")
    m = re.search(r"^loop_step_at = ([0-9.eE+-]+)", text, re.M)
    return float(m.group(1)) if m else None


def controller(band, psel, ics):
    inc = os.path.join(os.getcwd(), "build", "ctrl", "rp_ctrl_cosim.inc")
    if not os.path.isfile(inc):
        raise SystemExit(f"loop: no rp_ctrl co-simulation model ({inc}): make ctrl")
    return cosim(band, psel, ics, F_WAIT, 12e-9, inc), inc


def release(t, w, vdd):
    """The align step's end: open_n's last rise before the loop closes."""
    e = ms.edges(t, w["v(open_n)"], vdd / 2)
    if e.size == 0:
        raise ms.MeasureError("open_n never rises: the controller did not align")
    return float(e[-1])


def compare(fit, band, vctrl, ics, e_step):
    """The model's response to the same reference step at the same corner, band, vctrl and ics."""
    from model import loop as mloop
    e_mod = np.asarray(mloop.step_response(fit, band, vctrl, ics, FREF, STEP_S, len(e_step)))
    return {"model_err_pct": 100 * ms.step_mismatch(e_step, e_mod, STEP_S),
            "step_e1_ps": e_step[0] * 1e12, "model_e1_ps": e_mod[0] * 1e12}


# ---------------------------------------------------------------- figures

def window_figures(t, w, vdd, t0, t1):
    """The locked loop's figures over the window t0..t1."""
    half = vdd / 2
    p = {}
    ref_all = ms.edges(t, w["v(xcore.ref_t)"], half)
    p["power_mw"] = ms.avg_power(t, w["i(vdd)"], vdd, t0, t1) * 1e3
    for g in SUPPLIES:
        p[f"power_{g}_mw"] = ms.avg_power(t, w[f"i(vs_{g})"], vdd, t0, t1) * 1e3
    p["power_parts_mw"] = sum(p[f"power_{g}_mw"] for g in SUPPLIES)
    ref_e = ref_all[(ref_all > t0) & (ref_all < t1)]
    m = (t > t0) & (t < t1)
    p["vctrl_lock_v"] = float(np.mean(w["v(xcore.vctrl)"][m]))
    p["phase_err_ps"] = np.mean(ms.edge_offsets(t, w["v(xcore.t3)"], half, ref_e)) * 1e12
    inj = ms.edges(t, w["v(xcore.ph4)"], half)
    inj = inj[(inj > t0 - 2 * T_REF) & (inj < t1 + T_REF)]
    err = ms.injected_error(inj, ref_e)
    p["inj_err_ps"] = abs(np.mean(err)) * 1e12
    p["inj_err_signed_ps"] = np.mean(err) * 1e12
    per = ms.cycle_periods(inj, ref_e)
    worst, dev = ms.cycle_error(per)
    p["cycle_err_ps"] = worst * 1e12
    for k, x in enumerate(per.mean(axis=0)):
        p[f"cyc{k}_ps"] = x * 1e12
    ph = [ms.edges(t, w[f"v(l4_{j})"], half) for j in range(8)]
    ph = [e[(e > t0) & (e < t1)] for e in ph]
    p["spacing_ps"] = ms.spacing_error(ph)[0] * 1e12
    p["sel_open_ps"] = np.mean(ms.edge_offsets(t, w["v(xcore.sel)"], half, ref_e, True)) * 1e12
    p["sel_close_ps"] = np.mean(ms.edge_offsets(t, w["v(xcore.sel)"], half, ref_e, False)) * 1e12
    p["min_pulse_ps"] = min(ms.min_pulse_width(t[m], w[f"v(xcore.ph{j})"][m], half)
                            for j in range(8)) * 1e12
    return p, ref_e


def step_errors(t, w, vdd, ref_e, t_step):
    """The ring edge against the reference tap in each cycle after the phase step, less its
    offset in the last cycle before the step (the trajectory the step is laid on; in a settled
    window the same as the window's mean)."""
    half = vdd / 2
    ref_all = ms.edges(t, w["v(xcore.ref_t)"], half)
    base = ms.edge_offsets(t, w["v(xcore.t3)"], half, ref_e[-1:])[0]
    ref_s = ref_all[ref_all > t_step][:N_RESP - 1]
    return ms.edge_offsets(t, w["v(xcore.t3)"], half, ref_s) - base


def figures(t, w, vdd, t_rel, t_step, step=True):
    """Lock, the window's figures and, where the reference runs on after t_step (step), the
    errors after it; the R2-4 cases stop the reference there."""
    half = vdd / 2
    p = {}
    t_lock = ms.lock_time(t[t <= (t_step or t[-1])], w["v(lock)"][t <= (t_step or t[-1])], half)
    p["locked"] = 0 if t_lock is None or t_step is None else 1
    ref_all = ms.edges(t, w["v(xcore.ref_t)"], half)
    fb = ms.edges(t, w["v(xcore.t3)"], half)
    e_all = np.array([fb[np.argmin(np.abs(fb - r))] - r for r in ref_all if r > t_rel])
    if e_all.size:
        p["e_first_ps"] = e_all[0] * 1e12
    print(f"vctrl_end_v = {w['v(xcore.vctrl)'][-1]:.4f}")
    if not p["locked"]:
        show(p)
        print("loop: not locked: the locked loop's figures are not measured in this run")
        return p, None
    p["lock_ns"] = (t_lock - t_rel) * 1e9
    q, ref_e = window_figures(t, w, vdd, t_lock, t_step)
    p.update(q)
    e_step = step_errors(t, w, vdd, ref_e, t_step) if step else None
    lk = ms.lock_time(t, w["v(lock)"], half)
    p["lock_held_after_step"] = int(lk is not None and lk <= t_lock + 1e-12)
    show(p)
    return p, e_step


def settle_figures(t, w, vdd):
    """The settling run: lock from rp_lockdet, the time from the align step's release, and
    vctrl over the last reference cycle."""
    half = vdd / 2
    p = {}
    t_lock = ms.lock_time(t, w["v(lock)"], half)
    rel = ms.edges(t, w["v(open_n)"], half)
    p["settle_locked"] = int(t_lock is not None and rel.size > 0)
    if p["settle_locked"]:
        p["settle_lock_ns"] = (t_lock - rel[-1]) * 1e9
    m = t > t[-1] - T_REF
    p["settle_vctrl_v"] = float(np.mean(w["v(vctrl)"][m]))
    return p


def cycle_errors(t, w, vdd, t0, t1):
    """Each reference edge of t0..t1 with its injected-cycle error (NaN where the ring is not yet
    in step), t3 against ref_t and vctrl."""
    half = vdd / 2
    ref = ms.edges(t, w["v(xcore.ref_t)"], half)
    ref = ref[(ref > t0) & (ref < t1)]
    inj = ms.edges(t, w["v(xcore.ph4)"], half)
    e = []
    for r in ref:
        try:
            e.append(ms.injected_error(inj, [r])[0])
        except ms.MeasureError:
            e.append(np.nan)
    fb = ms.edge_offsets(t, w["v(xcore.t3)"], half, ref)
    vc = np.interp(ref, t, w["v(xcore.vctrl)"])
    return ref, np.array(e), fb, vc


def locked_figures(t, w, vdd, t_rel, t_cp, t_step):
    """The locked run: each cycle from the pump's start to the step printed, the window from
    where the injected-cycle error has settled (measure.settled_from on its SMOOTH_N-cycle mean)
    to the step, its figures, the right count (eight ring periods in every reference period from
    the window on, the ring edge nearest each reference edge within a quarter ring period) and
    the correction's sign after the phase step (the ring edge now early or late against the
    reference, vctrl moves the way that slows or speeds the ring); the last error after the step
    and the cycles with near high are printed beside them. Where the error has not settled
    before the step, the last cycles of one settled stretch stand in and the window's own rows
    (injected, cycle, spacing, model) are printed under unsettled_ names, not met."""
    half = vdd / 2
    ref, e, fb, vc = cycle_errors(t, w, vdd, t_cp, t_step)
    for r, x, y, v in zip(ref, e, fb, vc):
        print(f"loop: cycle {(r - t_rel) / T_REF:5.1f} after the release: injected {x * 1e12:8.2f} ps, "
              f"t3 - ref_t {y * 1e12:8.2f} ps, vctrl {v:.4f} V")
    e_mean = np.convolve(e, np.ones(SMOOTH_N) / SMOOTH_N, mode="valid")   # NaN stays NaN
    k0 = ms.settled_from(e_mean, SETTLE_N, SETTLE_PS * 1e-12)
    settled = k0 is not None
    n_min = SETTLE_N + SMOOTH_N - 1                  # the cycles of one settled stretch
    k_win = k0 if settled else len(ref) - n_min
    t0 = ref[k_win] - T_REF / 4                  # whole reference periods to the step
    p, ref_e = window_figures(t, w, vdd, t0, t_step)
    p["window_settled"] = int(settled)
    p["window_start_cycles"] = round((ref[k_win] - t_rel) / T_REF - 0.5)
    p["window_cycles"] = len(ref) - k_win
    span = max(np.ptp(e_mean[k:k + SETTLE_N]) for k in range(k_win, len(e_mean) - SETTLE_N + 1))
    if np.isfinite(span):
        p["window_inj_span_ps"] = float(span) * 1e12        # the largest, SETTLE_N in a row
    ref_all = ms.edges(t, w["v(xcore.ref_t)"], half)
    ring = ms.edges(t, w["v(xcore.ph4)"], half)
    r = ref_all[ref_all > t0] + T_RING / 2       # counted from mid-cycle: no edge on a bound
    counts = [int(np.sum((ring > a) & (ring <= b))) for a, b in zip(r[:-1], r[1:])]
    p["count_ok"] = int(len(counts) >= n_min + N_RESP - 2 and all(c == 8 for c in counts))
    e_step = step_errors(t, w, vdd, ref_e, t_step)
    v_c = w["v(xcore.vctrl)"]
    v_before = float(np.interp(t_step, t, v_c))
    r_s = ref_all[ref_all > t_step]
    v_after = float(np.interp(r_s[0] + T_REF / 2, t, v_c))      # after the first comparison
    p["step_e1_sign"] = int(np.sign(e_step[0]))
    p["vctrl_move_mv"] = (v_after - v_before) * 1e3
    p["correction_ok"] = int(np.sign(v_after - v_before) == np.sign(e_step[0]))
    p["step_e_last_ps"] = e_step[-1] * 1e12
    near = w["v(near)"]
    p["near_cycles"] = int(sum(np.interp(x + T_REF / 2, t, near) > half for x in r))
    p["cycles_counted"] = len(r)
    if not settled:
        print(f"loop: the injected-cycle error has not settled before the step (its "
              f"{SMOOTH_N}-cycle mean within {SETTLE_PS} ps over every {SETTLE_N} cycles in a row): "
              "the window's rows are printed as unsettled_ and not met")
        for k in WINDOW_ROWS:
            p[f"unsettled_{k}"] = p.pop(k)
    return p, e_step


WINDOW_ROWS = ("inj_err_ps", "cycle_err_ps", "spacing_ps")


# ---------------------------------------------------------------- cases

T_RING = T_REF / N_MULT


def ref_pulse(vdd, shift=0.0, level=None):
    """The reference source's pulse after the event: moved by shift, or stopped at a level."""
    v1 = v2 = None
    if level is None:
        v1, v2 = 0.0, vdd
    else:
        v1 = v2 = level * vdd
    return [v1, v2, T_REF0 + shift, EDGE, EDGE, T_REF / 2 - EDGE, T_REF]


# case: (reference after the event, phase of the reference cycle to change it at, cycles after)
CASES = {
    "whole": (lambda vdd: ref_pulse(vdd, STEP_S), 0.25, N_RESP),
    "dr3-early": (lambda vdd: ref_pulse(vdd, -0.45 * T_RING), 0.25, 4),
    "dr3-late": (lambda vdd: ref_pulse(vdd, 0.45 * T_RING), 0.25, 4),
    "r24-low": (lambda vdd: ref_pulse(vdd, level=0), 0.75, 24),
    "r24-high": (lambda vdd: ref_pulse(vdd, level=1), 0.25, 24),
}


def show(p):
    for k, v in p.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def dr3(t, w, vdd, t_ev, early):
    """After the reference moves 0.45 T early or late: the narrowest pulse at every ring node
    and on sel, and the pump's sign in the first comparison."""
    half = vdd / 2
    p = {}
    m = t > t_ev
    nodes = [f"v(xcore.ph{j})" for j in range(8)] + ["v(xcore.sel)", "v(xcore.seln)"]
    widths = {n: ms.min_pulse_width(t[m], w[n][m], half) for n in nodes}
    worst = min(widths, key=widths.get)
    p["min_pulse_ps"] = widths[worst] * 1e12
    print(f"loop: narrowest pulse after the move on {worst}")
    r = ms.edges(t, w["v(xcore.ref_t)"], half)
    r = r[r > t_ev][0]
    up = ms.time_high(t, w["v(xcore.up)"], half, r - T_REF / 2, r + T_REF / 2)
    dn = ms.time_high(t, w["v(xcore.dn)"], half, r - T_REF / 2, r + T_REF / 2)
    p["up_ps"], p["dn_ps"] = up * 1e12, dn * 1e12
    p["pump_sign_right"] = int(up > dn) if early else int(dn > up)
    p["skips"] = ms.edges(t[m], w["v(skip)"][m], half).size
    return p


def r24(t, w, vdd, t_ev):
    """After the reference stops: the ring's frequency over the last 100 ns and div128's edges."""
    half = vdd / 2
    p = {}
    m = t > t[-1] - 100e-9
    p["ring_mhz_after_stop"] = ms.frequency(t[m], w["v(xcore.ph0)"][m], half, skip_edges=0) / 1e6
    m = t > t_ev
    d = w["v(div128)"][m]
    p["div128_edges_after_stop"] = (ms.edges(t[m], d, half).size
                                    + ms.edges(t[m], d, half, rising=False).size)
    return p


# ---------------------------------------------------------------- modes

def run_model(header, netlist, work):
    """The model bench (block benches, fit, model, the logic's cold start): its figures and fit."""
    from benches import fits as mbench
    from model import fit as mfit
    figs, d = mbench.run(header, netlist, os.path.join(work, "model"))
    show(figs)
    return mfit.Fit(d)


def band_fit(header, netlist, work, search, band, vdd):
    """The model's fit for the loop's own band: its f(vctrl) from the search's osc runs, the
    bias lag read from those runs, and the pump, window and code-line decks of the model bench.
    The band is filed as range 0, code 0 (the one band the step response uses)."""
    from benches import fits as mbench
    from model import fit as mfit
    r, c = band
    one = {(0, 0, x): search.f[(r, c, x)] for x in (0.3, 0.5, 0.7)}
    tau, _ = mbench.bias_tau(search.dir, {(r, c, x): search.f[(r, c, x)] for x in (0.3, 0.5, 0.7)},
                             vdd)
    line, _ = mbench.line_fit(header, netlist, os.path.join(work, "line"), vdd)
    pump, tau_preset, pfd, _ = mbench.cp_fit(header, netlist, os.path.join(work, "cp"), vdd)
    window, _ = mbench.win_fit(header, netlist, os.path.join(work, "win"), vdd)
    window["tau_preset_s"] = tau_preset
    d = {"format": mfit.FORMAT, "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "vdd": vdd,
         "generator": "benches.loop: the loop bench's fit of its own band",
         "source": "schematic: the band search's osc runs, benches/fit_line.sp, fit_cp.sp, fit_win.sp",
         "band": mfit.band_section(one, vdd), "bias": {"tau_s": tau, "start_s": 0.0},
         "code_line": line, "pump": pump, "window": window, "pfd": pfd}
    mfit.write_fit(os.path.join(work, "fit_band.json"), d)
    return mfit.Fit(d)


def run_two(header, netlist, work, search, band, psel, ics, curve, vdd):
    """The loop in two runs (the specification's form where the whole transistor loop would
    take over 30 minutes a corner): the settling run with the ring and dividers behavioural,
    from the align step to lock, and the locked run on transistors, started in lock."""
    from concurrent.futures import ThreadPoolExecutor
    from benches import fits as mbench
    root = os.getcwd()
    kit = kit_cells(netlist, work)
    r, c = band
    tau, _ = mbench.bias_tau(search.dir, {(r, c, x): search.f[(r, c, x)] for x in (0.3, 0.5, 0.7)},
                             vdd)
    ctrl, inc = controller(band, psel, ics)
    out_a = os.path.join(work, "settle.dat")
    deck_a = os.path.join(work, "settle.sp")
    with open(deck_a, "w") as fh:
        fh.write(settle_deck(header, netlist, kit, vdd, ctrl, inc, curve, tau, out_a))
    run_deck(deck_a, work, "settle")
    t, w = ms.load_wrdata(out_a, SETTLE_PROBES)
    pa = settle_figures(t, w, vdd)
    pa["settle_tau_ns"] = tau * 1e9
    show(pa)
    if not pa["settle_locked"]:
        print("loop: the settling run did not lock: the locked run is not made")
        show({"locked": 0})
        return pa
    t_rel = T_REF0 + (N_ALIGN_B - 0.5) * T_REF + 0.2e-9       # open_n on a falling edge
    t_cp = t_rel + N_QUIET_B * T_REF                          # half a cycle after a comparison
    t_ics = t_cp + N_PULL_B * T_REF
    t_step = T_REF0 + (N_ALIGN_B + N_STEP_B) * T_REF - 0.25 * T_REF
    t_stop = t_step + (N_RESP - 0.5) * T_REF     # 1.25 T after the last step edge read
    out_b = os.path.join(work, "locked.dat")
    deck_b = os.path.join(work, "locked.sp")
    logic = logic_held(vdd, band, psel, ics, t_rel, t_cp, t_ics)
    with open(deck_b, "w") as fh:
        fh.write(locked_deck(header, netlist, kit, root, vdd, logic, pa["settle_vctrl_v"], out_b,
                             t_stop, t_step))
    with ThreadPoolExecutor(2) as ex:
        job_b = ex.submit(run_deck, deck_b, work, "locked")
        job_fit = ex.submit(band_fit, header, netlist, work, search, band, vdd)
        job_b.result()
        fit = job_fit.result()
    t, w = ms.load_wrdata(out_b, LOCKED_PROBES)
    pb, e_step = locked_figures(t, w, vdd, t_rel, t_cp, t_step)
    pb["locked"] = int(pa["settle_locked"] and pb["count_ok"] and pb["correction_ok"])
    show(pb)
    pc = compare(fit, (0, 0), pb["vctrl_lock_v"], ics, e_step)
    if not pb["window_settled"]:
        pc["unsettled_model_err_pct"] = pc.pop("model_err_pct")
    show(pc)
    return pb


def run_loop(header, netlist, work, mode, fit):
    root = os.getcwd()
    vdd = osc.corner_vdd(header)
    target = N_MULT * FREF
    s = Search(header, netlist, os.path.join(work, "search"), target)
    r = s.range_()
    c = s.code(r)
    f_lo, f_mid, f_hi = s.calibrate(r, c)
    ics, k, alpha = gain_cal(f_lo, f_mid, f_hi, target, vdd)
    show({"band_rng": r, "band_code": c, "band_f_vlo_mhz": f_lo / 1e6, "band_f_vmid_mhz": f_mid / 1e6,
          "band_f_vhi_mhz": f_hi / 1e6, "band_alpha_per_v": alpha, "psel": k, "ics": ics,
          "search_osc_runs": s.runs})
    if mode == "loop":
        return run_two(header, netlist, work, s, (r, c), k, ics, (f_lo, f_mid, f_hi), vdd)
    pulse, phase, n_after = CASES[mode]
    out = os.path.join(work, "loop.dat")
    deck = os.path.join(work, "loop.sp")
    t_stop = T_LOCK_MAX + (N_WIN + n_after + 2) * T_REF
    ctrl, inc = controller((r, c), k, ics)
    with open(deck, "w") as fh:
        fh.write(core_deck(header, netlist, kit_cells(netlist, work), root, vdd, ctrl, out, t_stop,
                           inc, (pulse(vdd), phase, n_after)))
    t_ev = run_deck(deck, work, "loop")
    t, w = ms.load_wrdata(out, PROBES)
    t_rel = release(t, w, vdd)
    p, e_step = figures(t, w, vdd, t_rel, t_ev, step=not mode.startswith("r24"))
    if not p["locked"]:
        return p
    if mode.startswith("dr3"):
        show(dr3(t, w, vdd, t_ev, mode.endswith("early")))
    elif mode.startswith("r24"):
        show(r24(t, w, vdd, t_ev))
    else:
        fit = band_fit(header, netlist, work, s, (r, c), vdd)
        show(compare(fit, (0, 0), p["vctrl_lock_v"], ics, e_step))
    return p


def main(argv):
    modes = ("model", "loop") + tuple(CASES)
    if len(argv) < 2 or argv[1] not in modes:
        raise SystemExit(f"usage: python3 -m benches.loop {'|'.join(modes)}")
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    osc.JOBS = 2 if argv[1] == "model" else 1     # ngspice processes at once
    cpu0, wall0 = time.process_time(), time.time()
    try:
        fit = run_model(header, netlist, work) if argv[1] == "model" else None
        if argv[1] != "model":
            run_loop(header, netlist, work, argv[1], fit)
    except (ms.MeasureError, osc.BenchError, RuntimeError, ValueError, OSError) as exc:
        raise SystemExit(f"loop: a figure can't be measured: {exc}")
    ch = os.times()
    print(f"cpu_min = {(time.process_time() - cpu0 + ch.children_user + ch.children_system) / 60:.2f}")
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")


if __name__ == "__main__":
    main(sys.argv)
