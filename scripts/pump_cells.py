#!/usr/bin/env python3
"""Writes the xschem leaf cells rp_pfd, rp_cp, rp_vwin and rp_refbuf (cells/*.sch), with the reason
for each size beside its device. Run from the project root: python3 scripts/pump_cells.py [cells]"""
import sys, os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pump_sch import fet, cell, mim, res, write

CELLS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")
N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"

# ---------------------------------------------------------------- rp_pfd
def pfd():
    d = []
    d.append(cell("dfrtp_1", "x1", {"CLK": "ref_t", "D": "vdd", "RESET_B": "rstb", "Q": "qu"},
                  "up flop: D high, clocked by ref_t, cleared by rstb (both high, or win low)"))
    d.append(cell("dfrtp_1", "x2", {"CLK": "fb_t", "D": "vdd", "RESET_B": "rstb", "Q": "qd"},
                  "down flop: same cell as x1 so the two paths match"))
    d.append(cell("a21boi_1", "x3", {"A1": "qu", "A2": "qd", "B1_N": "win", "Y": "rstb"},
                  "reset = (up and dn) or not win, one gate: the reset delay is this gate plus the flops' RESET_B to Q (about 230 ps at tt)"))
    # up / upb: two inverters against one inverter and an always-on pass gate (equal delay), so
    # each pair crosses mid-edge; the reset pulse is the flops' own reset path (a21boi, RESET_B to Q)
    for q, qb, o, ob0, ob, k, mm in (("qu", "qub", "up", "upb0", "upb", 4, 1), ("qd", "qdb", "dn", "dnb0", "dnb", 7, 3)):
        d.append(cell("inv_1", "x%d" % k, {"A": q, "Y": qb}, "%s path: first of two inverters" % o))
        d.append(cell("inv_2", "x%d" % (k + 1), {"A": qb, "Y": o}, "%s path: second inverter, x2 drive for the pump's switch drivers and wire" % o))
        d.append(cell("inv_2", "x%d" % (k + 2), {"A": q, "Y": ob0}, "%s path: one inverter, x2 like the other path's last" % ob))
        d.append(fet("M%d" % mm, N, ob, "vdd", ob0, "vss", 2, 0.15,
                     why="always-on pass gate: matches %s's delay to %s's extra inverter" % (ob, o)))
        d.append(fet("M%d" % (mm + 1), P, ob0, "vss", ob, "vdd", 2, 0.15, why="pass gate p half; W=2 keeps the edges as fast as the inverter path's"))
    # near: edge flags (cleared only by win), each sampled by the other's flag delayed by ~50 ps
    d.append(cell("dfrtp_1", "x10", {"CLK": "ref_t", "D": "vdd", "RESET_B": "win", "Q": "xr"},
                  "near: flag of the ref_t edge in this window (cleared while win low)"))
    d.append(cell("dfrtp_1", "x11", {"CLK": "fb_t", "D": "vdd", "RESET_B": "win", "Q": "xf"},
                  "near: flag of the fb_t edge, same cell as x10 so clock-to-Q cancels"))
    # near threshold = (clock delay) - (data delay) - (setup): clkbuf_1 x2 on the clock, inv_4 on the
    # data, dfxbp sampling the inverted flag (Q_N out); the pfd_near bench measured -40..+50 ps at tt
    d.append(cell("clkbuf_1", "x12", {"A": "xr", "X": "dr1"}, "clock delay, first half"))
    d.append(cell("clkbuf_1", "x17", {"A": "dr1", "X": "dr"}, "clock delay, second half"))
    d.append(cell("clkbuf_1", "x13", {"A": "xf", "X": "df1"}, "same on the other flag"))
    d.append(cell("clkbuf_1", "x18", {"A": "df1", "X": "df"}, "second half of the same clock delay"))
    d.append(cell("inv_4", "x22", {"A": "xf", "Y": "xfb"}, "data path: one fast inverter, trims the threshold to about 50 ps"))
    d.append(cell("inv_4", "x23", {"A": "xr", "Y": "xrb"}, "same on the other flag"))
    d.append(cell("dfxbp_1", "x14", {"CLK": "dr", "D": "xfb", "Q": "sab", "Q_N": "sa"}, "sa: fb_t came no later than ref_t + threshold"))
    d.append(cell("dfxbp_1", "x15", {"CLK": "df", "D": "xrb", "Q": "sbb", "Q_N": "sb"}, "sb: ref_t came no later than fb_t + threshold"))
    d.append(cell("and2_1", "x16", {"A": "sa", "B": "sb", "X": "near"}, "near = both within the threshold; holds until the next comparison"))
    ports = [("i", "ref_t"), ("i", "fb_t"), ("i", "win"), ("o", "up"), ("o", "upb"), ("o", "dn"), ("o", "dnb"),
             ("o", "near"), ("io", "vdd"), ("io", "vss")]
    write(os.path.join(CELLS, "rp_pfd.sch"),
          "rp_pfd: gated phase-frequency detector of kit flip-flops, near-lock flag", ports, d)

DLY = "buf_1"
RG = "rstd"
TGW = 2
PW, PL, NW, NL_, SWP, SWN = [12, 2, 4, 2, 4, 2]
WPN, WPP, WNN, WNP = [1, 0.42, 0.42, 2]

# ---------------------------------------------------------------- rp_cp
def cp():
    d = []
    d.append(fet("M0", P, "iref", "iref", "vdd", "vdd", PW, PL, why="diode for the 10 uA from rp_ibias; unit of the up source: long L for output resistance, W/L 6 for Vdsat about 0.2 V"))
    d.append(fet("M1", P, "nb", "iref", "vdd", "vdd", PW, PL, why="copy of iref, 10 uA into the n diode"))
    d.append(fet("M2", N, "nb", "nb", "vss", "vss", NW, NL_, why="n diode, 10 uA, unit of the down sink"))
    d.append(fet("M3", P, "sp", "iref", "vdd", "vdd", PW, PL, mult=6, why="up source 6 x 10 uA = 60 uA; saturated for vctrl up to 0.7 vdd at 1.71 V"))
    d.append(fet("M4", N, "sn", "nb", "vss", "vss", NW, NL_, mult=6, why="down sink 6 x 10 uA = 60 uA"))
    d.append(fet("M5", P, "vo", "gp_on", "sp", "vdd", SWP, 0.15, why="up switch to the output, minimum L for speed, drop under 30 mV"))
    d.append(fet("M6", P, "vdum", "gp_off", "sp", "vdd", SWP, 0.15, why="up switch to the off branch, same as M5"))
    d.append(fet("M7", N, "vo", "gn_on", "sn", "vss", SWN, 0.15, why="down switch to the output"))
    d.append(fet("M8", N, "vdum", "gn_off", "sn", "vss", SWN, 0.15, why="down switch to the off branch, same as M7"))
    # switch drivers: one inverter each from the PFD's matched complementary pairs
    for nm, a, y, wn, wp, why in (("16", "up", "gp_on", WPN, WPP, "p-side driver: strong pull-down, weak pull-up: the pair crosses low, both on, so sp does not jump"),
                                  ("18", "upb", "gp_off", WPN, WPP, "as M16"),
                                  ("20", "dnb", "gn_on", WNN, WNP, "n-side driver: strong pull-up, weak pull-down: the pair crosses high, both on"),
                                  ("22", "dn", "gn_off", WNN, WNP, "as M20")):
        d.append(fet("M" + nm, N, y, a, "vss", "vss", wn, 0.15, why=why))
        d.append(fet("M%d" % (int(nm) + 1), P, y, a, "vdd", "vdd", wp, 0.15,
                     why="p half of the M%s driver, sized by the same skew rule" % nm))
    # enable: pass gate between the pump's output and vctrl, closed while cp_en and not preset
    d.append(fet("M24", N, "vctrl", "en", "vo", "vss", 4, 0.15, why="enable pass gate n, about 400 ohm with M25: 25 mV at 60 uA"))
    d.append(fet("M25", P, "vo", "enb", "vctrl", "vdd", 8, 0.15, why="enable pass gate p; while open vctrl holds, vo's 30 fF shares onto the 1 pF integrator on closing (3 mV for each 0.1 V of drift)"))
# unity-gain buffer holding vdum at vctrl (lvt nmos pair for the window's low end at 1.71 V)
    d.append(fet("M9", NL, "oa", "vctrl", "tail", "vss", 4, 0.5, why="buffer + input, lvt so the pair works down to 0.3 vdd at ss"))
    d.append(fet("M10", NL, "vdum", "vdum", "tail", "vss", 4, 0.5, why="buffer - input = output (unity gain)"))
    d.append(fet("M11", P, "oa", "oa", "vdd", "vdd", 2, 1, why="mirror load diode"))
    d.append(fet("M12", P, "vdum", "oa", "vdd", "vdd", 2, 1, why="mirror load out"))
    d.append(fet("M13", N, "tail", "nb", "vss", "vss", NW, NL_, why="buffer tail 10 uA from the n diode"))
    d.append(mim("C1", "vdum", "vss", 22.2, 22.2, why="1 pF on the off branch: a 60 uA, 300 ps imbalance moves it 18 mV; buffer's dominant pole"))
    d.append(mim("C2", "vctrl", "vss", 22.2, 22.2, MF=1, why="integrator 1 pF: the measured ring gain d ln f/dV is 0.05 to 0.35 /V, not 0.45, so 1 pF keeps the loop gain g = Tref (dlnf/dV) Icp/C near the plan"))
    d.append(fet("M14", N, "vctrl", "preset", "vmid", "vss", 1, 0.15, why="preset pass gate n"))
    d.append(fet("M15", P, "vmid", "presetb", "vctrl", "vdd", 2, 0.15, why="preset pass gate p: about 3 kohm, the 1 pF integrator settles in 3 ns"))
    d.append(cell("inv_1", "x1", {"A": "preset", "Y": "presetb"}, "presetb for the preset pass gate's p side; minimum size, static"))
    d.append(cell("inv_1", "x2", {"A": "cp_en", "Y": "cpenb"}, "cpenb for the enable logic; minimum size, static"))
    d.append(cell("nor2_1", "x3", {"A": "cpenb", "B": "preset", "Y": "en"}, "en = cp_en and not preset: no pump current into vmid while preset"))
    d.append(cell("inv_1", "x4", {"A": "en", "Y": "enb"}, "enb for the enable pass gate's p side; minimum size, static"))
    ports = [("i", "up"), ("i", "upb"), ("i", "dn"), ("i", "dnb"), ("i", "cp_en"), ("i", "preset"), ("i", "vmid"),
             ("io", "vctrl"), ("io", "iref"), ("io", "vdd"), ("io", "vss")]
    write(os.path.join(CELLS, "rp_cp.sch"),
          "rp_cp: current-steering charge pump, unity-gain buffer on the off branch, 1 pF MIM integrator, preset", ports, d)


# ---------------------------------------------------------------- rp_vwin
def vwin():
    d = []
    XH = "res_xhigh_po"
    # ladder: ten equal units, 2 uA: vlo at 3/10, vmid at 5/10, vhi at 7/10
    nodes = ["vss", "r1", "r2", "vlo", "r4", "vmr", "r6", "vhi", "r8", "r9", "vdd"]
    for k in range(10):
        d.append(res("R%d" % (k + 1), XH, nodes[k + 1], nodes[k], "vss", 0.35, 13.2,
                     why="ladder unit, about 90 kohm (2 kohm/sq, 0.35 x 13.2 um): ten units, 2 uA at 1.8 V; equal units so the taps are ratios" if k == 0 else "ladder unit, equal to R1"))
    # vmid: unity-gain buffer of the ladder's middle tap, so the preset switch's 1 pF does not pull it
    d.append(fet("M26", NL, "ob", "vmr", "btail", "vss", 2, 0.5, why="vmid buffer + input (lvt: works at 0.5 vdd at ss)"))
    d.append(fet("M27", NL, "vmid", "vmid", "btail", "vss", 2, 0.5, why="vmid buffer - input = output"))
    d.append(fet("M28", P, "ob", "ob", "vdd", "vdd", 1, 1, why="mirror load"))
    d.append(fet("M29", P, "vmid", "ob", "vdd", "vdd", 1, 1, why="mirror output, equal to M28"))
    d.append(fet("M30", N, "btail", "nbv", "vss", "vss", 1, 4, mult=4, why="buffer tail 4 x 1.2 uA: slews the pump's 1 pF integrator at about 3 V/us (sized for 3 pF)"))
    d.append(mim("C1", "vmid", "vss", 31.5, 31.5, why="2 pF on vmid: the buffer's dominant pole, and charge for the preset switch's first moment"))
    # bias: about 1.2 uA from a kit poly resistor into an n diode
    d.append(res("R11", XH, "vdd", "rb", "vss", 0.35, 75, why="bias resistor, 2 x 510 kohm: (vdd - Vgs)/1 Mohm, about 1.2 uA"))
    d.append(res("R12", XH, "rb", "nbv", "vss", 0.35, 75, why="second half"))
    d.append(fet("M1", N, "nbv", "nbv", "vss", "vss", 1, 4, why="bias diode, long L for a low-current mirror"))
    d.append(fet("M2", N, "pbv", "nbv", "vss", "vss", 1, 4, why="copy into the p diode"))
    d.append(fet("M3", P, "pbv", "pbv", "vdd", "vdd", 2, 4, why="p bias diode"))
    # hi comparator: n pair (vhi is 0.7 vdd), hysteresis by cross-coupled p loads (beta 1.5)
    d.append(fet("M4", N, "htail", "nbv", "vss", "vss", 1, 4, why="tail, 1.2 uA"))
    d.append(fet("M5", N, "ha", "vhi", "htail", "vss", 2, 1, why="input pair, L=1 for offset (vhi on this gate)"))
    d.append(fet("M6", N, "hb", "vctrl", "htail", "vss", 2, 1, why="input pair's other half, equal to M5; vctrl sees only this gate (no kickback path but Cgd)"))
    d.append(fet("M7", P, "ha", "ha", "vdd", "vdd", 1, 1, why="diode load"))
    d.append(fet("M8", P, "hb", "hb", "vdd", "vdd", 1, 1, why="diode load, equal to M7"))
    d.append(fet("M9", P, "ha", "hb", "vdd", "vdd", HYH, 1, why="cross-coupled load, W/L 2x the diode's: hysteresis of some tens of mV"))
    d.append(fet("M10", P, "hb", "ha", "vdd", "vdd", HYH, 1, why="cross-coupled load, equal to M9"))
    d.append(fet("M11", P, "hc", "ha", "vdd", "vdd", 1, 1, why="output stage: differential to single-ended"))
    d.append(fet("M12", P, "ho", "hb", "vdd", "vdd", 1, 1, why="output stage, equal to M11"))
    d.append(fet("M13", N, "hc", "hc", "vss", "vss", 1, 1, why="output mirror diode, L=1 like the stage"))
    d.append(fet("M14", N, "ho", "hc", "vss", "vss", 1, 1, why="output mirror, equal to M13"))
    d.append(cell("inv_1", "x1", {"A": "ho", "Y": "hob"}, "logic buffer"))
    d.append(cell("inv_1", "x2", {"A": "hob", "Y": "vc_hi"}, "second buffer, vc_hi in the comparator's polarity; minimum size, drives a logic input"))
    # lo comparator: p pair (vlo is 0.3 vdd), the mirror image
    d.append(fet("M15", P, "ltail", "pbv", "vdd", "vdd", 2, 4, why="tail, 1.2 uA"))
    d.append(fet("M16", P, "la", "vctrl", "ltail", "vdd", 2, 1, why="input pair, p for the low input level"))
    d.append(fet("M17", P, "lb", "vlo", "ltail", "vdd", 2, 1, why="input pair's other half, equal to M16 (vlo on this gate)"))
    d.append(fet("M18", N, "la", "la", "vss", "vss", 0.5, 1, why="diode load"))
    d.append(fet("M19", N, "lb", "lb", "vss", "vss", 0.5, 1, why="diode load, equal to M18"))
    d.append(fet("M20", N, "la", "lb", "vss", "vss", 0.5 * HYL, 1, why="cross-coupled load, 1.25x the diode (the n loads run nearer strong inversion)"))
    d.append(fet("M21", N, "lb", "la", "vss", "vss", 0.5 * HYL, 1, why="cross-coupled load, equal to M20"))
    d.append(fet("M22", N, "lc", "la", "vss", "vss", 0.5, 1, why="output stage"))
    d.append(fet("M23", N, "lo", "lb", "vss", "vss", 0.5, 1, why="output stage, equal to M22"))
    d.append(fet("M24", P, "lc", "lc", "vdd", "vdd", 1, 1, why="output mirror diode, L=1 like the stage"))
    d.append(fet("M25", P, "lo", "lc", "vdd", "vdd", 1, 1, why="output mirror, equal to M24"))
    d.append(cell("inv_1", "x3", {"A": "lo", "Y": "lob"}, "logic buffer"))
    d.append(cell("inv_1", "x4", {"A": "lob", "Y": "vc_lo"}, "second buffer, vc_lo in the comparator's polarity; minimum size, drives a logic input"))
    ports = [("i", "vctrl"), ("o", "vc_lo"), ("o", "vc_hi"), ("o", "vmid"), ("io", "vdd"), ("io", "vss")]
    write(os.path.join(CELLS, "rp_vwin.sch"),
          "rp_vwin: window comparators with hysteresis and the kit poly ladder for vlo, vmid, vhi", ports, d)

HYH = 2.0
HYL = 1.25

# ---------------------------------------------------------------- rp_refbuf
def refbuf():
    d = []
    def inv(nm, a, y, wn, wp, why=""):
        d.append(fet("M%dn" % nm, N, y, a, "vss", "vss", wn, 0.15, why=why))
        d.append(fet("M%dp" % nm, P, y, a, "vdd", "vdd", wp, 0.15,
                     why="p half of M%dn: about twice its width for matched rise and fall" % nm))
    inv(1, "ref", "r1", 1, 2, "input inverter: 1/2 um, sees the reference through the pad's source impedance")
    inv(2, "r1", "pa", 1, 2, "refp path, 1 of 3")
    inv(3, "pa", "pb", 1, 2, "refp path, 2 of 3")
    inv(4, "pb", "refp", FW, round(RB_R * FW, 2), "refp driver: sized for a ring node's slew (50-80 ps 20-80%) into its load")
    inv(5, "r1", "na", NAW, 2 * NAW, "refn path, 1 of 2; wider than the refp path's (it drives the pass gate) to equalise the two paths")
    d.append(fet("M6n", N, "nb", "vdd", "na", "vss", TG2, 0.15, why="always-on pass gate: stands in for the refp path's extra inverter"))
    d.append(fet("M6p", P, "na", "vss", "nb", "vdd", TG2, 0.15, why="p half of the always-on pass gate, with M6n"))
    inv(7, "nb", "refn", FW, round(RB_R * FW, 2), "refn driver, as M4")
    inv(8, "pb", "nb", XW, 2 * XW, "weak cross-coupled pair: pulls pb and nb to cross at mid-swing (skew trim)")
    inv(9, "nb", "pb", XW, 2 * XW, "the other half of the weak cross-coupled pair, as M8")
    if OXW > 0:
        inv(12, "refp", "refn", OXW, 2 * OXW, "weak cross-coupled pair on the outputs: aligns refp's and refn's crossings")
        inv(13, "refn", "refp", OXW, 2 * OXW, "the other half of the output cross-coupled pair, as M12")
    inv(10, "refn", "dmy1", 1, 2, "dummy load on refn standing for the rp_spbuf tap on refp, drawn as a 1/2 um inverter; rp_spbuf's own input is 0.5/1.1 um, so refn is loaded a little more than refp (open, part of the skew budget miss)")
    inv(11, "refn", "dmy2", 1, 2, "second dummy, as M10: the refp side also carries stage 1's injection input")
    ports = [("i", "ref"), ("o", "refp"), ("o", "refn"), ("io", "vdd"), ("io", "vss")]
    write(os.path.join(CELLS, "rp_refbuf.sch"),
          "rp_refbuf: complementary reference edges with matched timing and a ring node's slew", ports, d)

FW = 1.3
TG2 = 2
XW = 0.42
RB_R = 2.3
OXW = 0.42
NAW = 2

if __name__ == "__main__":
    which = sys.argv[2:] or ["pfd", "cp", "vwin", "refbuf"]
    for w in which:
        globals()[w]()
