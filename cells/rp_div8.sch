v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_div8: modulo-8 Johnson counter on the ring's secondary taps, injection select sel/seln, PFD gate win,} -400 -940 0 0 0.3 0.3 {}
T {skip flag and the div128 prescaler. Positions below in units of T/8 of the ring period, t0 rising at 0;} -400 -920 0 0 0.3 0.3 {}
T {the expected (injected) edge E is t3 rising at 3. tN high from N to N+4.} -400 -900 0 0 0.3 0.3 {}
T {Counter: four dfrbp flops clocked on t2 rising (position 2), D0 = NOR(Q3, Q2 & ~Q1) self-corrects every} -400 -880 0 0 0.2 0.2 {}
T {state into the loop within 5 clocks (DR-5); held at 0000 while ring_en or open_n is low. Three more flops on the same} -400 -860 0 0 0.2 0.2 {}
T {clock retime the decodes: g (state 1000: the injection and win cycle), ge = g & inj_en, s0 (state 0000, the cycle after).} -400 -840 0 0 0.2 0.2 {}
T {sel/seln (stage 1's select, about 135 fF a side) are driven directly, one kit gate and one large device per edge,} -400 -820 0 0 0.2 0.2 {}
T {and held by a weak cross-coupled pair. Open: t7 & t6 (window -1..2, after ph3 has fallen) & ge & ref_t low.} -400 -800 0 0 0.2 0.2 {}
T {Close: t3 & t2 (window 3..6), timed from the ring input t3, upstream of stage 1, so it closes with the reference} -400 -780 0 0 0.2 0.2 {}
T {stopped; the taps' and drivers' own delay puts it near +3T/8 at 800 MHz and before ph3 falls (+T/2) at ss.} -400 -760 0 0 0.2 0.2 {}
T {open_n low: sel high (static device), counter held, aqn low; aqn (close allowed) blocks the close until ref_t rises after} -400 -740 0 0 0.2 0.2 {}
T {open_n's release: rdy is set once ref_t is low with open_n high, then ref_t's rise sets aqn, and the close (t3 & t2 high in} -400 -720 0 0 0.2 0.2 {}
T {the frozen ring) follows (t3 & t4, a ring already running, also sets aqn). The align close itself is faster: stacks MA1/MA2 on sel (gates ref_t, al) and MA3/MA4 on seln (refn_t,} -400 -700 0 0 0.2 0.2 {}
T {aln), al = rdy & ~aqn armed between the release and the close, pull sel low and seln high from ref_t directly, one tap and at} -400 -680 0 0 0.2 0.2 {}
T {most one gate after refp rises, so sel closes before ph3 falls (T/2) at every corner. inj_en low: sel low (static).} -400 -660 0 0 0.2 0.2 {}
T {win latch (node wn, low = win high): set by t6 & t4 & g (window -2..0), reset by t6 & t4 & s0 (6..8): with its delay} -400 -640 0 0 0.2 0.2 {}
T {win runs from about the fall of ph3 before E to the one after. skip latch (node kn, low = skip high): set in the window} -400 -620 0 0 0.2 0.2 {}
T {t7 & t5 & ge when the held ref_t (refl) is high and sel has not opened; reset in the next window with the} -400 -600 0 0 0.2 0.2 {}
T {reference low at t7's rise, or by inj_en low. Decision: latch xu28 (transparent while t7 is low) holds ref_t from t7's rise, so an open,} -400 -580 0 0 0.2 0.2 {}
T {once started, is not stopped by a later reference edge. Open: the latch's own D to Q (about 260 ps at ff) lets an edge just before t7 reach ger after t7.} -400 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -540 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -400 -510 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -400 -450 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -400 -420 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -400 -390 0 0 {name=p6 lab=t5}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=t6}
C {devices/ipin.sym} -400 -330 0 0 {name=p8 lab=t7}
C {devices/ipin.sym} -400 -300 0 0 {name=p9 lab=ref_t}
C {devices/ipin.sym} -400 -270 0 0 {name=p10 lab=open_n}
C {devices/ipin.sym} -400 -240 0 0 {name=p11 lab=inj_en}
C {devices/ipin.sym} -400 -210 0 0 {name=p12 lab=ring_en}
C {devices/opin.sym} -250 -540 0 0 {name=p13 lab=sel}
C {devices/opin.sym} -250 -510 0 0 {name=p14 lab=seln}
C {devices/opin.sym} -250 -480 0 0 {name=p15 lab=win}
C {devices/opin.sym} -250 -450 0 0 {name=p16 lab=div128}
C {devices/opin.sym} -250 -420 0 0 {name=p17 lab=skip}
C {devices/iopin.sym} -250 -360 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -250 -330 0 0 {name=p19 lab=vss}
C {sky130_stdcells/inv_1.sym} 300 -400 0 0 {name=xu1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l1 sig_type=std_logic lab=open_n}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l2 sig_type=std_logic lab=n_open}
T {xu1: n_open = ~open_n} 410 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 300 -180 0 0 {name=xu2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l3 sig_type=std_logic lab=ring_en}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l4 sig_type=std_logic lab=open_n}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l5 sig_type=std_logic lab=crst_n}
T {xu2: counter reset: ring_en low or open_n low} 410 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 40 0 0 {name=xu3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 40 0 0 {name=l6 sig_type=std_logic lab=ref_t}
C {devices/lab_pin.sym} 340 40 0 1 {name=l7 sig_type=std_logic lab=refn_t}
T {xu3: refn_t = ~ref_t: rdy, and the gate of the align close's seln pull-up MA3 (16 um), hence 2 drive} 410 20 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 300 260 0 0 {name=xf0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 240 0 0 {name=l8 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 210 260 0 0 {name=l9 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 210 280 0 0 {name=l10 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 390 240 0 1 {name=l11 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 390 260 0 1 {name=l12 sig_type=std_logic lab=q0n}
T {xf0: Johnson bit 0, clocked on t2 rising} 410 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 300 480 0 0 {name=xf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 460 0 0 {name=l13 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 210 480 0 0 {name=l14 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 210 500 0 0 {name=l15 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 390 460 0 1 {name=l16 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 390 480 0 1 {name=l17 sig_type=std_logic lab=q1n}
T {xf1: Johnson bit 1, clocked on t2 rising} 410 460 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 300 700 0 0 {name=xf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 680 0 0 {name=l18 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 210 700 0 0 {name=l19 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 210 720 0 0 {name=l20 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 390 680 0 1 {name=l21 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 390 700 0 1 {name=l22 sig_type=std_logic lab=q2n}
T {xf2: Johnson bit 2, clocked on t2 rising} 410 680 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 300 920 0 0 {name=xf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 900 0 0 {name=l23 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 210 920 0 0 {name=l24 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 210 940 0 0 {name=l25 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 390 900 0 1 {name=l26 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 390 920 0 1 {name=l27 sig_type=std_logic lab=q3n}
T {xf3: Johnson bit 3, clocked on t2 rising} 410 900 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 300 1140 0 0 {name=xu4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l28 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l29 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 220 1180 0 0 {name=l30 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 380 1140 0 1 {name=l31 sig_type=std_logic lab=d0}
T {xu4: D0 = NOR(Q3, Q2 & ~Q1): self-correcting (DR-5)} 410 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2100 -400 0 0 {name=xu5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 -420 0 0 {name=l32 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2040 -380 0 0 {name=l33 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 2160 -400 0 1 {name=l34 sig_type=std_logic lab=d6}
T {xu5: d6: state 1100, the one before 1000} 2210 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 2100 -180 0 0 {name=xu6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 -220 0 0 {name=l35 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2040 -180 0 0 {name=l36 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 2040 -140 0 0 {name=l37 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 2160 -180 0 1 {name=l38 sig_type=std_logic lab=d6e}
T {xu6: d6e = d6 & inj_en} 2210 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2100 40 0 0 {name=xu7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 20 0 0 {name=l39 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l40 sig_type=std_logic lab=q2n}
C {devices/lab_pin.sym} 2160 40 0 1 {name=l41 sig_type=std_logic lab=d7}
T {xu7: d7: state 1000, the one before 0000} 2210 20 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2100 260 0 0 {name=xr0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 240 0 0 {name=l42 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2010 260 0 0 {name=l43 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 2010 280 0 0 {name=l44 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 2190 240 0 1 {name=l45 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2190 260 0 1 {name=l46 sig_type=std_logic lab=gn}
T {xr0: g: high in the cycle of state 1000 (injection and win cycle)} 2210 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2100 480 0 0 {name=xr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 460 0 0 {name=l47 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2010 480 0 0 {name=l48 sig_type=std_logic lab=d6e}
C {devices/lab_pin.sym} 2010 500 0 0 {name=l49 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 2190 460 0 1 {name=l50 sig_type=std_logic lab=ge}
C {devices/lab_pin.sym} 2190 480 0 1 {name=l51 sig_type=std_logic lab=gen}
T {xr1: ge = g & inj_en, retimed} 2210 460 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2100 700 0 0 {name=xr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 680 0 0 {name=l52 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2010 700 0 0 {name=l53 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 2010 720 0 0 {name=l54 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 2190 680 0 1 {name=l55 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 2190 700 0 1 {name=l56 sig_type=std_logic lab=s0n}
T {xr2: s0: high in the cycle of state 0000, the one after g} 2210 680 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 2100 920 0 0 {name=xu27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l57 sig_type=std_logic lab=gen}
C {devices/lab_pin.sym} 2040 940 0 0 {name=l58 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 2160 920 0 1 {name=l59 sig_type=std_logic lab=ger}
T {xu27: ger = ge & ~refl: arms the open (reference low at t7's rise, held)} 2210 900 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxbn_1.sym} 2100 1140 0 0 {name=xu28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 1130 0 0 {name=l60 sig_type=std_logic lab=ref_t}
C {devices/lab_pin.sym} 2010 1150 0 0 {name=l61 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 2190 1130 0 1 {name=l62 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 2190 1150 0 1 {name=l63 sig_type=std_logic lab=refln}
T {xu28: open/skip decision: ref_t held from t7's rise (transparent while t7 is low); on ref_t, not ger, so that ge's late arrival at ss does not pass the latch's delay} 2210 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 3900 -400 0 0 {name=xu8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3820 -440 0 0 {name=l64 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 3820 -400 0 0 {name=l65 sig_type=std_logic lab=refn_t}
C {devices/lab_pin.sym} 3820 -360 0 0 {name=l66 sig_type=std_logic lab=open_n}
C {devices/lab_pin.sym} 3980 -400 0 1 {name=l67 sig_type=std_logic lab=rdy}
T {xu8: rdy: low while open_n is low; set once ref_t is low after the release, then held (so only a rising edge of ref_t aligns)} 4010 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 3900 -180 0 0 {name=xu14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3840 -200 0 0 {name=l68 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 3840 -160 0 0 {name=l69 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 3960 -180 0 1 {name=l70 sig_type=std_logic lab=t34}
T {xu14: t34 = t3 & t4: the ring running on its own (ph3 high and the next edge one stage on; never while frozen)} 4010 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/o31a_2.sym} 3900 40 0 0 {name=xu9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3820 -20 0 0 {name=l71 sig_type=std_logic lab=aqn}
C {devices/lab_pin.sym} 3820 20 0 0 {name=l72 sig_type=std_logic lab=ref_t}
C {devices/lab_pin.sym} 3820 60 0 0 {name=l73 sig_type=std_logic lab=t34}
C {devices/lab_pin.sym} 3820 100 0 0 {name=l74 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 3980 40 0 1 {name=l75 sig_type=std_logic lab=aqn}
T {xu9: aqn (close allowed): low while rdy is low; set by ref_t high after rdy (the align edge) or by t34 (a ring already running, as with open_n high from power-up), then held; 2 drive for xu26} 4010 20 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3900 260 0 0 {name=xp0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3810 240 0 0 {name=l76 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 3810 260 0 0 {name=l77 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 3810 280 0 0 {name=l78 sig_type=std_logic lab=ring_en}
C {devices/lab_pin.sym} 3990 240 0 1 {name=l79 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 3990 260 0 1 {name=l80 sig_type=std_logic lab=p0n}
T {xp0: prescaler toggle 0: ring/16} 4010 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3900 480 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3810 460 0 0 {name=l81 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 3810 480 0 0 {name=l82 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 3810 500 0 0 {name=l83 sig_type=std_logic lab=ring_en}
C {devices/lab_pin.sym} 3990 460 0 1 {name=l84 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3990 480 0 1 {name=l85 sig_type=std_logic lab=p1n}
T {xp1: prescaler toggle 1: ring/32} 4010 460 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3900 700 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3810 680 0 0 {name=l86 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3810 700 0 0 {name=l87 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3810 720 0 0 {name=l88 sig_type=std_logic lab=ring_en}
C {devices/lab_pin.sym} 3990 680 0 1 {name=l89 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3990 700 0 1 {name=l90 sig_type=std_logic lab=p2n}
T {xp2: prescaler toggle 2: ring/64} 4010 680 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 3900 920 0 0 {name=xp3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3810 900 0 0 {name=l91 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3810 920 0 0 {name=l92 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 3810 940 0 0 {name=l93 sig_type=std_logic lab=ring_en}
C {devices/lab_pin.sym} 3990 900 0 1 {name=l94 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 3990 920 0 1 {name=l95 sig_type=std_logic lab=p3n}
T {xp3: prescaler toggle 3: ring/128} 4010 900 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 3900 1140 0 0 {name=xu12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3860 1140 0 0 {name=l96 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 3940 1140 0 1 {name=l97 sig_type=std_logic lab=div128}
T {xu12: div128 = ring/128 (at most 12.5 MHz), buffered} 4010 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 5700 -400 0 0 {name=xu23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5640 -440 0 0 {name=l98 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 5640 -400 0 0 {name=l99 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 5640 -360 0 0 {name=l100 sig_type=std_logic lab=ger}
C {devices/lab_pin.sym} 5760 -400 0 1 {name=l101 sig_type=std_logic lab=xo}
T {xu23: xo = ~(t7 & t6 & ger): open window -1..2 in the injection cycle, reference low at t7's rise (held); drives the sel pull-up} 5810 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 5700 -180 0 0 {name=xu24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5660 -180 0 0 {name=l102 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 5740 -180 0 1 {name=l103 sig_type=std_logic lab=yo}
T {xu24: yo = ~xo: open, drives the seln pull-down} 5810 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 40 0 0 {name=MS1 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 70 0 1 {name=l104 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 5580 40 0 0 {name=l105 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 5620 10 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5620 40 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {MS1: open, sel pull-up 32/0.15 in 8 fingers: stage 1 select (about 135 fF) plus drains, edges about 80 ps} 5660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 260 0 0 {name=MS3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l108 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 5580 260 0 0 {name=l109 sig_type=std_logic lab=yo}
C {devices/lab_pin.sym} 5620 290 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5620 260 0 1 {name=l111 sig_type=std_logic lab=vss}
T {MS3: open, seln pull-down 12/0.15 in 4 fingers} 5660 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 5700 480 0 0 {name=xu25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5660 480 0 0 {name=l112 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 5740 480 0 1 {name=l113 sig_type=std_logic lab=yc}
T {xu25: yc = ~xc: close, drives the sel pull-down} 5810 460 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 5700 700 0 0 {name=xu26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5640 660 0 0 {name=l114 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 5640 700 0 0 {name=l115 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 5640 740 0 0 {name=l116 sig_type=std_logic lab=aqn}
C {devices/lab_pin.sym} 5760 700 0 1 {name=l117 sig_type=std_logic lab=xc}
T {xu26: xc = ~(t3 & t2 & aqn): close window 3..6 (lands about +3T/8 with the delays), clear of the open at 7} 5810 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 920 0 0 {name=MC1 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 890 0 1 {name=l118 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 5580 920 0 0 {name=l119 sig_type=std_logic lab=yc}
C {devices/lab_pin.sym} 5620 950 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5620 920 0 1 {name=l121 sig_type=std_logic lab=vss}
T {MC1: close, sel pull-down 12/0.15 in 4 fingers} 5660 900 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 5700 1140 0 0 {name=xu29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5640 1120 0 0 {name=l122 sig_type=std_logic lab=aqn}
C {devices/lab_pin.sym} 5640 1160 0 0 {name=l123 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 5760 1140 0 1 {name=l124 sig_type=std_logic lab=al}
T {xu29: al = rdy & ~aqn: the align close armed, from the release with ref_t low until ref_t's rise has set aqn} 5810 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 7500 -400 0 0 {name=xu30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 7460 -400 0 0 {name=l125 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 7540 -400 0 1 {name=l126 sig_type=std_logic lab=aln}
T {xu30: aln = ~al} 7610 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 -180 0 0 {name=MA1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 -210 0 1 {name=l127 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 7380 -180 0 0 {name=l128 sig_type=std_logic lab=ref_t}
C {devices/lab_pin.sym} 7420 -150 0 1 {name=l129 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 7420 -180 0 1 {name=l130 sig_type=std_logic lab=vss}
T {MA1: align close, sel pull-down: ref_t (the last to arrive, nearest sel); 8/0.15 in 2 fingers, about 12 fF on ref_t, no more than the skip stack's devices it replaced there} 7460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 40 0 0 {name=MA2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 10 0 1 {name=l131 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 7380 40 0 0 {name=l132 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 7420 70 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7420 40 0 1 {name=l134 sig_type=std_logic lab=vss}
T {MA2: ... armed (al, static before the edge); 16/0.15 in 4 fingers so that the stack is set by MA1} 7460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 260 0 0 {name=MA3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 290 0 1 {name=l135 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 7380 260 0 0 {name=l136 sig_type=std_logic lab=refn_t}
C {devices/lab_pin.sym} 7420 230 0 1 {name=l137 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 7420 260 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {MA3: align close, seln pull-up: refn_t (one inverter after ref_t), 16/0.15 in 4 fingers} 7460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 480 0 0 {name=MA4 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 510 0 1 {name=l139 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 7380 480 0 0 {name=l140 sig_type=std_logic lab=aln}
C {devices/lab_pin.sym} 7420 450 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7420 480 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {MA4: ... armed (aln low); 24/0.15 in 6 fingers} 7460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 700 0 0 {name=MC4 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 730 0 1 {name=l143 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 7380 700 0 0 {name=l144 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 7420 670 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7420 700 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {MC4: close, seln pull-up 32/0.15 in 8 fingers} 7460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 920 0 0 {name=MC8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 890 0 1 {name=l147 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 7380 920 0 0 {name=l148 sig_type=std_logic lab=ioff}
C {devices/lab_pin.sym} 7420 950 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7420 920 0 1 {name=l150 sig_type=std_logic lab=vss}
T {MC8: inj_en low: sel low (static)} 7460 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 1140 0 0 {name=MC9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 1170 0 1 {name=l151 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 7380 1140 0 0 {name=l152 sig_type=std_logic lab=ioffn}
C {devices/lab_pin.sym} 7420 1110 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7420 1140 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {MC9: inj_en low: seln high (static)} 7460 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9200 -400 0 0 {name=MF1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9220 -370 0 1 {name=l155 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 9180 -400 0 0 {name=l156 sig_type=std_logic lab=open_n}
C {devices/lab_pin.sym} 9220 -430 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9220 -400 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {MF1: open_n low: sel high (static; aqn low blocks the close stacks)} 9260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9200 -180 0 0 {name=MF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9220 -210 0 1 {name=l159 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 9180 -180 0 0 {name=l160 sig_type=std_logic lab=n_open}
C {devices/lab_pin.sym} 9220 -150 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9220 -180 0 1 {name=l162 sig_type=std_logic lab=vss}
T {MF2: open_n low: seln low (static)} 9260 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 9300 40 0 0 {name=xu21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 9240 20 0 0 {name=l163 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 9240 60 0 0 {name=l164 sig_type=std_logic lab=n_open}
C {devices/lab_pin.sym} 9360 40 0 1 {name=l165 sig_type=std_logic lab=ioff}
T {xu21: ioff: inj_en low with open_n high holds sel low} 9410 20 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 9300 260 0 0 {name=xu22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 9260 260 0 0 {name=l166 sig_type=std_logic lab=ioff}
C {devices/lab_pin.sym} 9340 260 0 1 {name=l167 sig_type=std_logic lab=ioffn}
T {xu22: ioffn = ~ioff} 9410 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9200 480 0 0 {name=MX1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9220 510 0 1 {name=l168 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 9180 480 0 0 {name=l169 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 9220 450 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9220 480 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {MX1: hold: sel = ~seln, 1/0.15 (weak against the stacks)} 9260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9200 700 0 0 {name=MX2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9220 670 0 1 {name=l172 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 9180 700 0 0 {name=l173 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 9220 730 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9220 700 0 1 {name=l175 sig_type=std_logic lab=vss}
T {MX2: hold, 0.5/0.15} 9260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9200 920 0 0 {name=MX3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9220 950 0 1 {name=l176 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 9180 920 0 0 {name=l177 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 9220 890 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9220 920 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {MX3: hold: seln = ~sel} 9260 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9200 1140 0 0 {name=MX4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9220 1110 0 1 {name=l180 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 9180 1140 0 0 {name=l181 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 9220 1170 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9220 1140 0 1 {name=l183 sig_type=std_logic lab=vss}
T {MX4: hold} 9260 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 -400 0 0 {name=MK5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 -430 0 1 {name=l184 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 10980 -400 0 0 {name=l185 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 11020 -370 0 1 {name=l186 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 11020 -400 0 1 {name=l187 sig_type=std_logic lab=vss}
T {MK5: skip set stack (not timing-critical, 2/0.15): t7 ...} 11060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 -180 0 0 {name=MK6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 -210 0 1 {name=l188 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 10980 -180 0 0 {name=l189 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 11020 -150 0 1 {name=l190 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 11020 -180 0 1 {name=l191 sig_type=std_logic lab=vss}
T {MK6: ... t5 (window -1..1) ...} 11060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 40 0 0 {name=MK7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 10 0 1 {name=l192 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 10980 40 0 0 {name=l193 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 11020 70 0 1 {name=l194 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 11020 40 0 1 {name=l195 sig_type=std_logic lab=vss}
T {MK7: ... sel has not opened ...} 11060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 260 0 0 {name=MK8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 230 0 1 {name=l196 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 10980 260 0 0 {name=l197 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 11020 290 0 1 {name=l198 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 11020 260 0 1 {name=l199 sig_type=std_logic lab=vss}
T {MK8: ... reference high at t7's rise (held decision) ...} 11060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 480 0 0 {name=MK9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 450 0 1 {name=l200 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 10980 480 0 0 {name=l201 sig_type=std_logic lab=ge}
C {devices/lab_pin.sym} 11020 510 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11020 480 0 1 {name=l203 sig_type=std_logic lab=vss}
T {MK9: ... injection cycle} 11060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11000 700 0 0 {name=MK10 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 730 0 1 {name=l204 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 10980 700 0 0 {name=l205 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 11020 670 0 1 {name=l206 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 11020 700 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {MK10: skip reset stack 4/0.15 (4-stack against the keeper): window (t3, t1 low) ...} 11060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11000 920 0 0 {name=MK11 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 950 0 1 {name=l208 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 10980 920 0 0 {name=l209 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 11020 890 0 1 {name=l210 sig_type=std_logic lab=k6}
C {devices/lab_pin.sym} 11020 920 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {MK11: ... } 11060 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11000 1140 0 0 {name=MK12 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11020 1170 0 1 {name=l212 sig_type=std_logic lab=k6}
C {devices/lab_pin.sym} 10980 1140 0 0 {name=l213 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 11020 1110 0 1 {name=l214 sig_type=std_logic lab=k7}
C {devices/lab_pin.sym} 11020 1140 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {MK12: ... reference low at t7's rise (held decision) ...} 11060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -400 0 0 {name=MK13 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -370 0 1 {name=l216 sig_type=std_logic lab=k7}
C {devices/lab_pin.sym} 12780 -400 0 0 {name=l217 sig_type=std_logic lab=gen}
C {devices/lab_pin.sym} 12820 -430 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 12820 -400 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {MK13: ... injection cycle} 12860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -180 0 0 {name=MK14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -150 0 1 {name=l220 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 12780 -180 0 0 {name=l221 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 12820 -210 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 12820 -180 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {MK14: inj_en low clears skip} 12860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 40 0 0 {name=MK17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 70 0 1 {name=l224 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 12780 40 0 0 {name=l225 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 12820 10 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 12820 40 0 1 {name=l227 sig_type=std_logic lab=vdd}
T {MK17: skip low while the counter is held} 12860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 260 0 0 {name=MK15 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 290 0 1 {name=l228 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 12780 260 0 0 {name=l229 sig_type=std_logic lab=skip}
C {devices/lab_pin.sym} 12820 230 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 12820 260 0 1 {name=l231 sig_type=std_logic lab=vdd}
T {MK15: keeper, weak} 12860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12800 480 0 0 {name=MK16 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 450 0 1 {name=l232 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 12780 480 0 0 {name=l233 sig_type=std_logic lab=skip}
C {devices/lab_pin.sym} 12820 510 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12820 480 0 1 {name=l235 sig_type=std_logic lab=vss}
T {MK16: keeper, weak} 12860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 700 0 0 {name=MO7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 730 0 1 {name=l236 sig_type=std_logic lab=skip}
C {devices/lab_pin.sym} 12780 700 0 0 {name=l237 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 12820 670 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 12820 700 0 1 {name=l239 sig_type=std_logic lab=vdd}
T {MO7: skip driver 1/0.15} 12860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12800 920 0 0 {name=MO8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 890 0 1 {name=l240 sig_type=std_logic lab=skip}
C {devices/lab_pin.sym} 12780 920 0 0 {name=l241 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 12820 950 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12820 920 0 1 {name=l243 sig_type=std_logic lab=vss}
T {MO8: skip driver 0.5/0.15} 12860 900 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 12900 1140 0 0 {name=xu15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 12840 1120 0 0 {name=l244 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 12840 1160 0 0 {name=l245 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 12960 1140 0 1 {name=l246 sig_type=std_logic lab=wg}
T {xu15: wg = t4 & g: arms the win set before t6 rises} 13010 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 14700 -400 0 0 {name=xu17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 14640 -420 0 0 {name=l247 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 14640 -380 0 0 {name=l248 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 14760 -400 0 1 {name=l249 sig_type=std_logic lab=wr}
T {xu17: wr = ~(t4 & s0): arms the win reset} 14810 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14600 -180 0 0 {name=MW1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 -210 0 1 {name=l250 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 14580 -180 0 0 {name=l251 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 14620 -150 0 1 {name=l252 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 14620 -180 0 1 {name=l253 sig_type=std_logic lab=vss}
T {MW1: win set: t6 rising (one stage before ph3 falls; with the latch delay win rises near the fall of ph3 before E), nearest the node ...} 14660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14600 40 0 0 {name=MW2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 10 0 1 {name=l254 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 14580 40 0 0 {name=l255 sig_type=std_logic lab=wg}
C {devices/lab_pin.sym} 14620 70 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14620 40 0 1 {name=l257 sig_type=std_logic lab=vss}
T {MW2: ... with t4 (window -2..0) in the cycle of state 1000 (also with inj_en low)} 14660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14600 260 0 0 {name=MW4 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 290 0 1 {name=l258 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 14580 260 0 0 {name=l259 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 14620 230 0 1 {name=l260 sig_type=std_logic lab=w3}
C {devices/lab_pin.sym} 14620 260 0 1 {name=l261 sig_type=std_logic lab=vdd}
T {MW4: win reset: t6 rising one cycle on (t2 falling), nearest the node ...} 14660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14600 480 0 0 {name=MW5 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 510 0 1 {name=l262 sig_type=std_logic lab=w3}
C {devices/lab_pin.sym} 14580 480 0 0 {name=l263 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 14620 450 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 14620 480 0 1 {name=l265 sig_type=std_logic lab=vdd}
T {MW5: ... with t4 in the cycle of state 0000 (window 6..8)} 14660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14600 700 0 0 {name=MW7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 730 0 1 {name=l266 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 14580 700 0 0 {name=l267 sig_type=std_logic lab=crst_n}
C {devices/lab_pin.sym} 14620 670 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 14620 700 0 1 {name=l269 sig_type=std_logic lab=vdd}
T {MW7: win held low while the counter is held (ring_en or open_n low)} 14660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14600 920 0 0 {name=MK3 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 950 0 1 {name=l270 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 14580 920 0 0 {name=l271 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 14620 890 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 14620 920 0 1 {name=l273 sig_type=std_logic lab=vdd}
T {MK3: keeper, weak} 14660 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14600 1140 0 0 {name=MK4 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14620 1110 0 1 {name=l274 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 14580 1140 0 0 {name=l275 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 14620 1170 0 1 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14620 1140 0 1 {name=l277 sig_type=std_logic lab=vss}
T {MK4: keeper, weak} 14660 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16400 -400 0 0 {name=MO5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 16420 -370 0 1 {name=l278 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 16380 -400 0 0 {name=l279 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 16420 -430 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 16420 -400 0 1 {name=l281 sig_type=std_logic lab=vdd}
T {MO5: win driver 2/0.15 (PFD gate)} 16460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 16400 -180 0 0 {name=MO6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 16420 -210 0 1 {name=l282 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 16380 -180 0 0 {name=l283 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 16420 -150 0 1 {name=l284 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16420 -180 0 1 {name=l285 sig_type=std_logic lab=vss}
T {MO6: win driver 1/0.15} 16460 -200 0 0 0.2 0.2 {}
