"""Writes the Rockphase counter and tap cells cells/rp_div8.sch and cells/rp_spbuf.sch (xschem text
format) from the sizes and connections set here. The .sch files are generated: edit this script,
rerun `python3 scripts/div_cells.py` from the project root or anywhere, then `make netlist`.
Port order = ipin/opin/iopin order = the Rockphase cell interfaces.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = "scripts/div_cells.py"
P = dict(
    # rp_div8
    wst=2.0, wpu=2.5, wk_l=1.0,
    wa1=8, wa2=16, wa3=16, wa4=24,      # align close stacks on sel (nfet) and seln (pfet)
    # rp_spbuf: input nfet/pfet, output nfet/pfet widths (L = 0.15), output fingers
    spb_wn1="0.5", spb_wp1="1.1", spb_wn2="2.4", spb_wp2="5.6", spb_nf2="2",
)


def spbuf():
    WN1, WP1, WN2, WP2, NF2 = P["spb_wn1"], P["spb_wp1"], P["spb_wn2"], P["spb_wp2"], P["spb_nf2"]
    s = Sch(GEN, -300, -340)
    s.text("rp_spbuf: non-inverting CMOS tap and spine repeater, a -> y (two inverters).", -300, -300, 0.3)
    s.text("One cell for the two taps on every ring node and for the spine repeaters every 150 um.", -300, -270)
    s.text("Input stage kept small (about 2.5 fF on the ring node); output stage drives 150 um met3 (30 fF, 24 ohm)", -300, -250)
    s.text("+ 20 fF lane load + the next repeater with clean edges at 800 MHz at ss.", -300, -230)
    s.fet("pfet_01v8", 0, -80, "M2", WP1, 0.15, "ab", "a", "vdd", "vdd",
          "input pfet %s/0.15: 2:1 of the nfet for a mid-rail trip; with M1 about 2.5 fF on the ring node" % WP1)
    s.fet("nfet_01v8", 0, 80, "M1", WN1, 0.15, "ab", "a", "vss", "vss",
          "input nfet %s/0.15: small, keeps the tap's load on the ring node at 2-3 fF" % WN1)
    s.fet("pfet_01v8", 500, -80, "M4", WP2, 0.15, "y", "ab", "vdd", "vdd",
          "output pfet %s/0.15 in %s fingers: equal rise and fall into about 55 fF; area for sigma(delay) (DR-10)" % (WP2, NF2), nf=NF2)
    s.fet("nfet_01v8", 500, 80, "M3", WN2, 0.15, "y", "ab", "vss", "vss",
          "output nfet %s/0.15 in %s fingers: drives one 150 um segment + 20 fF lane + next repeater; not minimum area (DR-10)" % (WN2, NF2), nf=NF2)
    s.port("ipin", -300, 0, 1, "a"); s.port("opin", 900, 0, 2, "y")
    s.port("iopin", 900, -100, 3, "vdd"); s.port("iopin", 900, 100, 4, "vss")
    s.write(os.path.join(ROOT, "cells", "rp_spbuf.sch"))


def div8():
    s = Sch(GEN, -400, -980)
    s.auto = True
    T = s.text
    T("rp_div8: modulo-8 Johnson counter on the ring's secondary taps, injection select sel/seln, PFD gate win,", -400, -940, 0.3)
    T("skip flag and the div128 prescaler. Positions below in units of T/8 of the ring period, t0 rising at 0;", -400, -920, 0.3)
    T("the expected (injected) edge E is t3 rising at 3. tN high from N to N+4.", -400, -900, 0.3)
    T("Counter: four dfrbp flops clocked on t2 rising (position 2), D0 = NOR(Q3, Q2 & ~Q1) self-corrects every", -400, -880)
    T("state into the loop within 5 clocks (DR-5); held at 0000 while ring_en or open_n is low. Three more flops on the same", -400, -860)
    T("clock retime the decodes: g (state 1000: the injection and win cycle), ge = g & inj_en, s0 (state 0000, the cycle after).", -400, -840)
    T("sel/seln (stage 1's select, about 135 fF a side) are driven directly, one kit gate and one large device per edge,", -400, -820)
    T("and held by a weak cross-coupled pair. Open: t7 & t6 (window -1..2, after ph3 has fallen) & ge & ref_t low.", -400, -800)
    T("Close: t3 & t2 (window 3..6), timed from the ring input t3, upstream of stage 1, so it closes with the reference", -400, -780)
    T("stopped; the taps' and drivers' own delay puts it near +3T/8 at 800 MHz and before ph3 falls (+T/2) at ss.", -400, -760)
    T("open_n low: sel high (static device), counter held, aqn low; aqn (close allowed) blocks the close until ref_t rises after", -400, -740)
    T("open_n's release: rdy is set once ref_t is low with open_n high, then ref_t's rise sets aqn, and the close (t3 & t2 high in", -400, -720)
    T("the frozen ring) follows (t3 & t4, a ring already running, also sets aqn). The align close itself is faster: stacks MA1/MA2 on sel (gates ref_t, al) and MA3/MA4 on seln (refn_t,", -400, -700)
    T("aln), al = rdy & ~aqn armed between the release and the close, pull sel low and seln high from ref_t directly, one tap and at", -400, -680)
    T("most one gate after refp rises, so sel closes before ph3 falls (T/2) at every corner. inj_en low: sel low (static).", -400, -660)
    T("win latch (node wn, low = win high): set by t6 & t4 & g (window -2..0), reset by t6 & t4 & s0 (6..8): with its delay", -400, -640)
    T("win runs from about the fall of ph3 before E to the one after. skip latch (node kn, low = skip high): set in the window", -400, -620)
    T("t7 & t5 & ge when the held ref_t (refl) is high and sel has not opened; reset in the next window with the", -400, -600)
    T("reference low at t7's rise, or by inj_en low. Decision: latch xu28 (transparent while t7 is low) holds ref_t from t7's rise, so an open,", -400, -580)
    T("once started, is not stopped by a later reference edge. Open: the latch's own D to Q (about 260 ps at ff) lets an edge just before t7 reach ger after t7.", -400, -560)
    y0 = -540
    # ---- ports, in the order of the interface document
    ports = ["t0","t1","t2","t3","t4","t5","t6","t7","ref_t","open_n","inj_en","ring_en"]
    n = 0
    for i, p in enumerate(ports):
        n += 1; s.port("ipin", -400, y0 + 30*i, n, p)
    for i, p in enumerate(["sel","seln","win","div128","skip"]):
        n += 1; s.port("opin", -250, y0 + 30*i, n, p)
    n += 1; s.port("iopin", -250, y0 + 180, n, "vdd"); n += 1; s.port("iopin", -250, y0 + 210, n, "vss")
    # ---- control decode (kit cells)
    s.cell("inv_1", 100, -500, "xu1", dict(A="open_n", Y="n_open"), "n_open = ~open_n")
    s.cell("and2_1", 300, -500, "xu2", dict(A="ring_en", B="open_n", X="crst_n"), "counter reset: ring_en low or open_n low")
    s.cell("inv_2", 500, -500, "xu3", dict(A="ref_t", Y="refn_t"), "refn_t = ~ref_t: rdy, and the gate of the align close's seln pull-up MA3 (16 um), hence 2 drive")
    # ---- counter
    for i in range(4):
        d = "d0" if i == 0 else "q%d" % (i-1)
        s.cell("dfrbp_1", 100 + 300*i, -300, "xf%d" % i, dict(CLK="t2", D=d, RESET_B="crst_n", Q="q%d" % i, Q_N="q%dn" % i),
               "Johnson bit %d, clocked on t2 rising" % i)
    s.cell("a21oi_1", 1300, -300, "xu4", dict(A1="q2", A2="q1n", B1="q3", Y="d0"), "D0 = NOR(Q3, Q2 & ~Q1): self-correcting (DR-5)")
    # retimed decodes: flops on the same clock, so g, ge and s0 come straight from flop outputs
    s.cell("and2_1", 100, -100, "xu5", dict(A="q2", B="q1n", X="d6"), "d6: state 1100, the one before 1000")
    s.cell("and3_1", 300, -100, "xu6", dict(A="q2", B="q1n", C="inj_en", X="d6e"), "d6e = d6 & inj_en")
    s.cell("and2_1", 500, -100, "xu7", dict(A="q3", B="q2n", X="d7"), "d7: state 1000, the one before 0000")
    s.cell("dfrbp_1", 100, 300, "xr0", dict(CLK="t2", D="d6", RESET_B="crst_n", Q="g", Q_N="gn"), "g: high in the cycle of state 1000 (injection and win cycle)")
    s.cell("dfrbp_1", 400, 300, "xr1", dict(CLK="t2", D="d6e", RESET_B="crst_n", Q="ge", Q_N="gen"), "ge = g & inj_en, retimed")
    s.cell("dfrbp_1", 700, 300, "xr2", dict(CLK="t2", D="d7", RESET_B="crst_n", Q="s0", Q_N="s0n"), "s0: high in the cycle of state 0000, the one after g")
    s.cell("nor2_2", 1000, 300, "xu27", dict(A="gen", B="refl", Y="ger"), "ger = ge & ~refl: arms the open (reference low at t7's rise, held)")
    s.cell("dlxbn_1", 1300, 300, "xu28", dict(D="ref_t", GATE_N="t7", Q="refl", Q_N="refln"),
           "open/skip decision: ref_t held from t7's rise (transparent while t7 is low); on ref_t, not ger, so that ge's late arrival at ss does not pass the latch's delay")
    s.cell("o21a_1", 700, -100, "xu8", dict(A1="rdy", A2="refn_t", B1="open_n", X="rdy"),
           "rdy: low while open_n is low; set once ref_t is low after the release, then held (so only a rising edge of ref_t aligns)")
    s.cell("and2_1", 1100, -100, "xu14", dict(A="t3", B="t4", X="t34"), "t34 = t3 & t4: the ring running on its own (ph3 high and the next edge one stage on; never while frozen)")
    s.cell("o31a_2", 900, -100, "xu9", dict(A1="aqn", A2="ref_t", A3="t34", B1="rdy", X="aqn"),
           "aqn (close allowed): low while rdy is low; set by ref_t high after rdy (the align edge) or by t34 (a ring already running, as with open_n high from power-up), then held; 2 drive for xu26")
    # ---- prescaler: four toggle flops on q3 (ring/8) -> ring/128
    for i in range(4):
        clk = "q3" if i == 0 else "p%d" % (i-1)
        s.cell("dfrbp_1", 100 + 300*i, 150, "xp%d" % i, dict(CLK=clk, D="p%dn" % i, RESET_B="ring_en", Q="p%d" % i, Q_N="p%dn" % i),
               "prescaler toggle %d: ring/%d" % (i, 16 << i))
    s.cell("buf_2", 1300, 150, "xu12", dict(A="p3", X="div128"), "div128 = ring/128 (at most 12.5 MHz), buffered")
    # ---- sel/seln: driven directly by tap-gated stacks (stage 1's select is about 135 fF a side),
    # held between events by a cross-coupled pair between sel and seln
    wst, wpu = P["wst"], P["wpu"]
    x = 100; yy = 350
    # open: t7 rising (ph3 has fallen) in the armed cycle: sel high, seln low
    s.cell("nand3_4", 100, -550, "xu23", dict(A="t7", B="t6", C="ger", Y="xo"), "xo = ~(t7 & t6 & ger): open window -1..2 in the injection cycle, reference low at t7's rise (held); drives the sel pull-up")
    s.cell("inv_4", 300, -550, "xu24", dict(A="xo", Y="yo"), "yo = ~xo: open, drives the seln pull-down")
    s.fet("pfet_01v8", x, yy-200, "MS1", 32, 0.15, "sel", "xo", "vdd", "vdd", "open, sel pull-up 32/0.15 in 8 fingers: stage 1 select (about 135 fF) plus drains, edges about 80 ps", nf=8)
    s.fet("nfet_01v8", x+400, yy-200, "MS3", 12, 0.15, "seln", "yo", "vss", "vss", "open, seln pull-down 12/0.15 in 4 fingers", nf=4)
    # close: t3 high while t2 is high (sel low, seln high), timed by the taps' and drivers' own delay; aqn low blocks it from open_n low until the
    # first rising edge of ref_t after the release (the reference edge that starts the ring)
    s.cell("inv_4", 500, -550, "xu25", dict(A="xc", Y="yc"), "yc = ~xc: close, drives the sel pull-down")
    s.cell("nand3_4", 700, -550, "xu26", dict(A="t3", B="t2", C="aqn", Y="xc"), "xc = ~(t3 & t2 & aqn): close window 3..6 (lands about +3T/8 with the delays), clear of the open at 7")
    s.fet("nfet_01v8", x, yy+100, "MC1", 12, 0.15, "sel", "yc", "vss", "vss", "close, sel pull-down 12/0.15 in 4 fingers", nf=4)
    # align close: from ref_t directly, armed (al) from the release (with ref_t low) until aqn is set
    s.cell("and2b_1", 1100, -100, "xu29", dict(A_N="aqn", B="rdy", X="al"), "al = rdy & ~aqn: the align close armed, from the release with ref_t low until ref_t's rise has set aqn")
    s.cell("inv_1", 1300, -100, "xu30", dict(A="al", Y="aln"), "aln = ~al")
    s.fet("nfet_01v8", x, yy+500, "MA1", P["wa1"], 0.15, "sel", "ref_t", "a1", "vss",
          "align close, sel pull-down: ref_t (the last to arrive, nearest sel); %g/0.15 in 2 fingers, about 12 fF on ref_t, no more than the skip stack's devices it replaced there" % P["wa1"], nf=2)
    s.fet("nfet_01v8", x, yy+600, "MA2", P["wa2"], 0.15, "a1", "al", "vss", "vss",
          "... armed (al, static before the edge); %g/0.15 in 4 fingers so that the stack is set by MA1" % P["wa2"], nf=4)
    s.fet("pfet_01v8", x+400, yy+500, "MA3", P["wa3"], 0.15, "seln", "refn_t", "a2", "vdd",
          "align close, seln pull-up: refn_t (one inverter after ref_t), %g/0.15 in 4 fingers" % P["wa3"], nf=4)
    s.fet("pfet_01v8", x+400, yy+600, "MA4", P["wa4"], 0.15, "a2", "aln", "vdd", "vdd",
          "... armed (aln low); %g/0.15 in 6 fingers" % P["wa4"], nf=6)
    s.fet("pfet_01v8", x+400, yy+100, "MC4", 32, 0.15, "seln", "xc", "vdd", "vdd", "close, seln pull-up 32/0.15 in 8 fingers", nf=8)
    # inj_en off, open_n force (static: small devices)
    s.fet("nfet_01v8", x+1200, yy, "MC8", 1, 0.15, "sel", "ioff", "vss", "vss", "inj_en low: sel low (static)")
    s.fet("pfet_01v8", x+1200, yy+200, "MC9", 2, 0.15, "seln", "ioffn", "vdd", "vdd", "inj_en low: seln high (static)")
    s.fet("pfet_01v8", x+1600, yy-300, "MF1", 2, 0.15, "sel", "open_n", "vdd", "vdd", "open_n low: sel high (static; aqn low blocks the close stacks)")
    s.fet("nfet_01v8", x+1600, yy-100, "MF2", 1, 0.15, "seln", "n_open", "vss", "vss", "open_n low: seln low (static)")
    s.cell("nor2_1", 2500, -300, "xu21", dict(A="inj_en", B="n_open", Y="ioff"), "ioff: inj_en low with open_n high holds sel low")
    s.cell("inv_1", 2700, -300, "xu22", dict(A="ioff", Y="ioffn"), "ioffn = ~ioff")
    # cross-coupled pair: holds the state between events and pulls the crossings together
    s.fet("pfet_01v8", x+2000, yy-300, "MX1", 1.0, 0.15, "sel", "seln", "vdd", "vdd", "hold: sel = ~seln, 1/0.15 (weak against the stacks)")
    s.fet("nfet_01v8", x+2000, yy-100, "MX2", 0.5, 0.15, "sel", "seln", "vss", "vss", "hold, 0.5/0.15")
    s.fet("pfet_01v8", x+2000, yy+100, "MX3", 1.0, 0.15, "seln", "sel", "vdd", "vdd", "hold: seln = ~sel")
    s.fet("nfet_01v8", x+2000, yy+300, "MX4", 0.5, 0.15, "seln", "sel", "vss", "vss", "hold")
    # ---- skip latch (custom transistors)
    yk = 2000
    s.fet("nfet_01v8", x, yk, "MK5", 2.0, 0.15, "kn", "t7", "k1", "vss", "skip set stack (not timing-critical, 2/0.15): t7 ...")
    s.fet("nfet_01v8", x, yk+100, "MK6", 2.0, 0.15, "k1", "t5", "k2", "vss", "... t5 (window -1..1) ...")
    s.fet("nfet_01v8", x, yk+200, "MK7", 2.0, 0.15, "k2", "seln", "k3", "vss", "... sel has not opened ...")
    s.fet("nfet_01v8", x, yk+300, "MK8", 2.0, 0.15, "k3", "refl", "k4", "vss", "... reference high at t7's rise (held decision) ...")
    s.fet("nfet_01v8", x, yk+400, "MK9", 2.0, 0.15, "k4", "ge", "vss", "vss", "... injection cycle")
    s.fet("pfet_01v8", x+400, yk-100, "MK10", 4.0, 0.15, "kn", "t3", "k5", "vdd", "skip reset stack 4/0.15 (4-stack against the keeper): window (t3, t1 low) ...")
    s.fet("pfet_01v8", x+400, yk, "MK11", 4.0, 0.15, "k5", "t1", "k6", "vdd", "... ")
    s.fet("pfet_01v8", x+400, yk+100, "MK12", 4.0, 0.15, "k6", "refl", "k7", "vdd", "... reference low at t7's rise (held decision) ...")
    s.fet("pfet_01v8", x+400, yk+200, "MK13", 4.0, 0.15, "k7", "gen", "vdd", "vdd", "... injection cycle")
    s.fet("pfet_01v8", x+800, yk+200, "MK14", 1.0, 0.15, "kn", "inj_en", "vdd", "vdd", "inj_en low clears skip")
    s.fet("pfet_01v8", x+1200, yk+300, "MK17", 1.0, 0.15, "kn", "crst_n", "vdd", "vdd", "skip low while the counter is held")
    s.fet("pfet_01v8", x+800, yk-100, "MK15", 0.42, 1.5, "kn", "skip", "vdd", "vdd", "keeper, weak")
    s.fet("nfet_01v8", x+800, yk+100, "MK16", 0.42, 1.5, "kn", "skip", "vss", "vss", "keeper, weak")
    s.fet("pfet_01v8", x+1200, yk-100, "MO7", 1.0, 0.15, "skip", "kn", "vdd", "vdd", "skip driver 1/0.15")
    s.fet("nfet_01v8", x+1200, yk+100, "MO8", 0.5, 0.15, "skip", "kn", "vss", "vss", "skip driver 0.5/0.15")
    # ---- win latch (custom transistors)
    s.cell("and2_1", 1900, -100, "xu15", dict(A="t4", B="g", X="wg"), "wg = t4 & g: arms the win set before t6 rises")
    s.cell("nand2_1", 2300, -100, "xu17", dict(A="t4", B="s0", Y="wr"), "wr = ~(t4 & s0): arms the win reset")
    yw = 1500
    s.fet("nfet_01v8", x, yw, "MW1", wst, 0.15, "wn", "t6", "w1", "vss", "win set: t6 rising (one stage before ph3 falls; with the latch delay win rises near the fall of ph3 before E), nearest the node ...")
    s.fet("nfet_01v8", x, yw+100, "MW2", wst, 0.15, "w1", "wg", "vss", "vss", "... with t4 (window -2..0) in the cycle of state 1000 (also with inj_en low)")
    s.fet("pfet_01v8", x+400, yw-100, "MW4", 4.0, 0.15, "wn", "t2", "w3", "vdd", "win reset: t6 rising one cycle on (t2 falling), nearest the node ...")
    s.fet("pfet_01v8", x+400, yw, "MW5", 4.0, 0.15, "w3", "wr", "vdd", "vdd", "... with t4 in the cycle of state 0000 (window 6..8)")
    s.fet("pfet_01v8", x+800, yw+300, "MW7", 1.0, 0.15, "wn", "crst_n", "vdd", "vdd", "win held low while the counter is held (ring_en or open_n low)")
    s.fet("pfet_01v8", x+800, yw-100, "MK3", 0.42, P["wk_l"], "wn", "win", "vdd", "vdd", "keeper, weak")
    s.fet("nfet_01v8", x+800, yw+100, "MK4", 0.42, P["wk_l"], "wn", "win", "vss", "vss", "keeper, weak")
    s.fet("pfet_01v8", x+1200, yw-100, "MO5", 2.0, 0.15, "win", "wn", "vdd", "vdd", "win driver 2/0.15 (PFD gate)")
    s.fet("nfet_01v8", x+1200, yw+100, "MO6", 1.0, 0.15, "win", "wn", "vss", "vss", "win driver 1/0.15")
    s.write(os.path.join(ROOT, "cells", "rp_div8.sch"))


if __name__ == "__main__":
    spbuf()
    div8()
