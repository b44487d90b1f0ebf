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
# 11.8, 6.9, 17.3 ns at ss; range 3: 13.2, 7.3, 20.7 ns at ss), and within 0.1 % at vlo in
# ranges 0 and 1 (21.5 ns at tt, 0.05 % at 26.0 ns at ff; 14.6 ns at ss, 0.05 % at 22.9 ns).
# Stepping from 0 V straight to vlo took 45 ns in range 0 at tt, and more at ff; a ring started
# from rest at vlo, 50 to 60 ns.
SETTLE = {0: {0.5: 21e-9, 0.7: 8.5e-9, 0.3: 22e-9},
          1: {0.5: 12.5e-9, 0.7: 8e-9, 0.3: 17.5e-9},
          2: {0.5: 13e-9, 0.7: 8e-9, 0.3: 19e-9},
          3: {0.5: 14.5e-9, 0.7: 8e-9, 0.3: 22e-9}}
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
# TSTEP caps the step: at 30 ps the fastest band read 0.26 % slow at vmid and 0.36 % at vhi;
# reltol 2e-3, vntol 1e-5 or abstol 1e-10 left every frequency as it was and the iterations
# within 2 %, and bypass moved the fastest band by 1.5 to 38 %.
TSTEP = 20e-12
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


def window(rng, code, x):
    """The measuring window of band (rng, code) at vctrl fraction x."""
    p0, p8 = P_WIN[rng][x]
    f = 1 / p0 + (1 / p8 - 1 / p0) * code / 8
    return _grid(NPER / f + GRID / 2)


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
        f"tran {TSTEP:.4g} {t_end:.6g}"]
    cmd += [f"wrdata {out} {' '.join(vecs)}" for out, vecs in writes]
    if start_vdd:
        t_vdd = vdd_check(rng)[0]
        cmd += [f"alter @vvc[pwl] = {_vec([(0, 1), (t_vdd, 1)], vdd)}",
                f"alter @ven[pwl] = {_vec(en, vdd)}",
                f"tran {TSTEP:.4g} {t_vdd:.6g}",
                f"wrdata {start_vdd[0]} {' '.join(start_vdd[1])}"]
    return cmd
