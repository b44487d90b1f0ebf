"""The ring's settling plan: how a band is started, stepped through vctrl and read."""

VCTRLS = (0.3, 0.5, 0.7)          # vlo, vmid, vhi as fractions of vdd
ORDER = (0.5, 0.7, 0.3)            # vhi after vmid: the bias's lag is read on that step
RANGES = (0, 1, 2, 3)
CODES = tuple(range(9))

# Main transient, from the operating point with the ring at rest and vctrl = 0 V: ring_en rises
# at T_EN (start from rest at 0 V, checked at the end of the range's start segment); vctrl then
# steps to vmid, vhi and vlo (any of them, in that order), each held for its settling time and a
# window of NPER periods of the band, and read in that window. A second transient, from the
# operating point with the ring at rest and vctrl = vdd, raises ring_en at T_EN (start from rest
# at vdd) and checks it at its end.
T_EN = 0.2e-9
# start from rest: (segment, check window at its end) after ring_en rises; the check window
# holds 1.5 periods at the slowest corner. At 0 V the check passed from 17.3 ns after ring_en in
# range 0 (tt, code 8), 12.1 ns in range 1, 9.1 ns in range 2 and 6.2 ns in range 3; at vdd
# from 5.9, 5.2, 4.4 and 3.1 ns (tt, ss and ff, codes 0, 4 and 8 sampled).
START = {0: (20e-9, 10e-9), 1: (14e-9, 7e-9), 2: (10.5e-9, 5e-9), 3: (7.5e-9, 3.5e-9)}    # 0 V
START_VDD = {0: (8.5e-9, 4e-9), 1: (7e-9, 3.5e-9), 2: (5.5e-9, 3e-9), 3: (5e-9, 2.5e-9)}   # vdd
# Settling after each step, worst of tt, ss and ff over the codes sampled (0, 4 and 8), with
# about 10 % more: from then on a window of two periods reads within 0.05 % of the period after
# 50 ns (range 0: vmid 19.4 ns at tt, vhi 7.8 ns at ss; range 1: 11.0, 7.1 ns at ss; range 2:
# 11.8, 6.9 ns at ss; range 3: 13.2, 7.3 ns at ss). vlo is held 1.5 ns past the time from which a
# window reads within 0.1 % of its reading after the former 22 ns (17.5 ns in range 1, 19 in
# range 2): range 0 16.0 ns at tt, 12.5 at ss, 7.5 at ff; range 1 14.5 at tt; range 2 15.0 at
# tt; range 3 17.0 at tt, 16.5 at ss, 15.5 at ff (the osc bench's transients, codes 0 to 8 at
# tt, code 8 or 0 at ss and ff). Read that much earlier, the tt sweep's bands moved by 0.06 % at
# most and its rows by 0.1 % (slope ratio; fine_steps 0.04 %, band overlap 0.02 %).
# Stepping from 0 V straight to vlo took 45 ns in range 0 at tt, and more at ff; a ring started
# from rest at vlo, 50 to 60 ns.
SETTLE = {0: {0.5: 21e-9, 0.7: 8.5e-9, 0.3: 17.5e-9},
          1: {0.5: 12.5e-9, 0.7: 8e-9, 0.3: 16e-9},
          2: {0.5: 13e-9, 0.7: 8e-9, 0.3: 16.5e-9},
          3: {0.5: 14.5e-9, 0.7: 8e-9, 0.3: 18.5e-9}}
# The vhi segment is also where benches.fits.settle_tau reads the bias's lag (the period's
# settling after the step from vmid, its final value from the segment's last 4 ns): cut to 10 ns
# its tau read 5 to 6 % short in range 3 at tt, at 14 ns within 1 % of a 29 ns segment's.
SEG_HI = 14e-9
# NPER periods hold a whole period of ph0 or ph4 where they cross half a period apart; where
# they do not (range 0 code 4 at vlo, ff), the reader takes the band's last whole period
NPER = 1.5
# the band's longest period at codes 0 and 8 over tt, ss and ff, vlo, vmid and vhi; between them
# the frequency is taken as linear in the code
P_WIN = {0: {0.3: (4.6e-9, 7.1e-9), 0.5: (2.2e-9, 3.2e-9), 0.7: (1.7e-9, 2.5e-9)},
         1: {0.3: (3.1e-9, 4.7e-9), 0.5: (1.7e-9, 2.5e-9), 0.7: (1.4e-9, 2.1e-9)},
         2: {0.3: (2.3e-9, 3.3e-9), 0.5: (1.4e-9, 2.1e-9), 0.7: (1.3e-9, 1.9e-9)},
         3: {0.3: (1.5e-9, 2.2e-9), 0.5: (1.25e-9, 1.8e-9), 0.7: (1.15e-9, 1.65e-9)}}
# TSTEP caps the step of the fastest band (range 3 code 0; 45 steps a period at vhi at tt, 35 at
# ff). Against a 10 ps cap it read 0.3 to 0.5 % slow at vmid and vhi, 0.1 to 0.4 % at vlo (tt and
# ff); at 30 ps, 0.7 to 0.9 % slow at vmid and vhi at ff, for 7 % fewer Newton iterations.
# reltol 2e-3, vntol 1e-5 or abstol 1e-10 left every frequency as it was and the iterations
# within 2 %; trtol 20 cut them by 7 % at ff and moved the band by 0.03 % (not taken); bypass
# moved the fastest band by 1.5 to 38 %.
TSTEP = 20e-12
# Every other band's cap is TSTEP times its period at vhi over the fastest band's (P_WIN), up to
# TSTEP_MAX: range 1 code 4 (29.2 ps) read within 0.3 % of a 10 ps cap's at tt, as against 0.5 %
# at 20 ps; range 0 code 8 moved 0.2 % at most from its 20 ps readings (43.5 ps at tt and ss,
# 30 ps at ff) and started from rest at the same time. At 43.5 ps Newton failed at ff: 12
# iterations a step, not 4.5. With the vlo holds above, the tt sweep read every band within
# 0.18 % of the former plan's and its rows within 0.2 %, but step_dev_pct (3.43 to 3.31 %; range
# 3 1.84 to 2.27, steps read to 0.05 % of f) in 0.69 of the former CPU (signoff sim at tt).
FASTEST = (3, 0)
TSTEP_MAX = 30e-12
EDGE = 0.2e-9
GRID = 0.1e-9                      # the plan's corners


def _grid(t):
    return float(f"{round(t / GRID) * GRID:.6g}")          # as the deck prints it


def levels_of(vctrls):
    """The asked vctrl fractions in the plan's order; ValueError for one the plan has not."""
    bad = [x for x in vctrls if x not in VCTRLS]
    if bad or not vctrls:
        raise ValueError(f"vctrl {bad or vctrls}: the plan reads {VCTRLS} (fractions of vdd)")
    return tuple(x for x in ORDER if x in vctrls)


def period(rng, code, x):
    """The plan's longest period of band (rng, code) at vctrl fraction x (P_WIN)."""
    p0, p8 = P_WIN[rng][x]
    return 1 / (1 / p0 + (1 / p8 - 1 / p0) * code / 8)


def window(rng, code, x):
    """The measuring window of band (rng, code) at vctrl fraction x."""
    return _grid(NPER * period(rng, code, x) + GRID / 2)


def tstep(rng, code):
    """The step cap of band (rng, code): TSTEP scaled by its period at vhi, at most TSTEP_MAX."""
    return min(float(f"{TSTEP * period(rng, code, 0.7) / period(*FASTEST, 0.7):.3g}"), TSTEP_MAX)


def seg_ends(rng, code, vctrls=VCTRLS):
    """{vctrl fraction: end of its segment}, in the order run."""
    t = T_EN + START[rng][0]
    ends = {}
    for x in levels_of(vctrls):
        seg = SETTLE[rng][x] + window(rng, code, x)
        t = _grid(t + (max(seg, SEG_HI) if x == 0.7 else seg))
        ends[x] = t
    return ends


def windows(rng, code, vctrls=VCTRLS):
    """{vctrl fraction: (segment start, window start, window end)} of the main transient."""
    t = T_EN + START[rng][0]
    out = {}
    for x, t1 in seg_ends(rng, code, vctrls).items():
        out[x] = (t, t1 - window(rng, code, x), t1)
        t = t1
    return out


def t_hi(rng, code):
    """The vctrl step into vhi (from vmid) in a full sweep of band (rng, code)."""
    return seg_ends(rng, code)[0.5]


def start_check(rng):
    """(end of the start segment at 0 V, start of its check window)."""
    t = T_EN + START[rng][0]
    return t, t - START[rng][1]


def vdd_check(rng):
    """(end of the start at vdd, start of its check window)."""
    t = T_EN + START_VDD[rng][0]
    return t, t - START_VDD[rng][1]


def main_sources(rng, code, vctrls=VCTRLS):
    """(t_end, ring_en points, vctrl points as fractions of vdd) of the main transient."""
    ends = seg_ends(rng, code, vctrls)
    t = T_EN + START[rng][0]
    en = [(0, 0), (T_EN, 0), (T_EN + EDGE / 2, 1)]
    vc = [(0, 0), (t, 0)]
    for x, t1 in ends.items():
        vc += [(t + EDGE, x), (t1, x)]
        t = t1
    return t, en, vc


def length(rng, code, vctrls=VCTRLS, start_vdd=True):
    """Simulated time of band (rng, code): its main transient and the start at vdd."""
    return main_sources(rng, code, vctrls)[0] + (vdd_check(rng)[0] if start_vdd else 0.0)


def _vec(points, vdd):
    return "[ " + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + " ]"


def band_sources(rng, code, vdd):
    """The range and code lines of band (rng, code): thermometer, code k = th[k-1:0] high."""
    cmd = [f"alter vrng0 dc = {vdd * (rng & 1):g}", f"alter vrng1 dc = {vdd * (rng >> 1 & 1):g}"]
    return cmd + [f"alter vth{k} dc = {vdd * (k < code):g}" for k in range(8)]


def commands(rng, code, vdd, writes, vctrls=VCTRLS, start_vdd=None):
    """Control lines of band (rng, code): its sources, the main transient and, with start_vdd
    ((file, vectors)), the start from rest at vdd; writes: [(file, vectors)] of the main one."""
    t_end, en, vc = main_sources(rng, code, vctrls)
    cmd = band_sources(rng, code, vdd) + [
        f"alter @ven[pwl] = {_vec(en, vdd)}",
        f"alter @vvc[pwl] = {_vec(vc, vdd)}",
        f"tran {tstep(rng, code):.4g} {t_end:.6g}"]
    cmd += [f"wrdata {out} {' '.join(vecs)}" for out, vecs in writes]
    if start_vdd:
        t_vdd = vdd_check(rng)[0]
        cmd += [f"alter @vvc[pwl] = {_vec([(0, 1), (t_vdd, 1)], vdd)}",
                f"alter @ven[pwl] = {_vec(en, vdd)}",
                f"tran {tstep(rng, code):.4g} {t_vdd:.6g}",
                f"wrdata {start_vdd[0]} {' '.join(start_vdd[1])}"]
    return cmd
