v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_vbias (second cut): the feed's gate line pbias for the current-fed ring (the feed, 640 um at L 0.3, sits in rp_dline on vr);
I_f = [(vctrl - Vgs) + kr (vmid - Vgs)] / R, kr = 3: d ln I / dV = 1 / ((1 + kr)(vmid - Vgs)), about 0.35 /V at every corner, because the fixed share is the same
resistor and device as the fine path (a fixed share from iref made the slope 0.57x at ss and 1.6x at ff of tt's, short decks);
the range sets the pbias diode's width against the feed (ratios about 1.4 in current, 1.3 in frequency); ring_en low holds pbias at vdd (feed off)} -400 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=rng0}
C {devices/ipin.sym} -400 20 0 0 {name=p4 lab=rng1}
C {devices/ipin.sym} -400 60 0 0 {name=p5 lab=ring_en}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=pbias}
C {devices/iopin.sym} -400 -400 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 400 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} -400 -100 0 1 {name=l0a lab=vctrl}
T {vctrl to current} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MD1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 120 70 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=s1}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {MD1: lvt at low density (about 5 uA in 20/1 um) so Vgs stays near 0.4 V and the
device conducts from below vlo (0.3 vdd) at every corner; I1 = (vctrl - Vgs)/R} 160 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 220 0 0 {name=RD W=0.35 L=16.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 190 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} 100 250 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 80 220 0 0 {name=l7 lab=vss}
T {RD: R, about 105 kohm (L 16.8 um): the fine slope and the current's scale; one unit,
the same as each of RD2a..c, so the ratio kr is set by matching} 160 200 0 0 0.15 0.15 {}
T {fixed share: kr = 3 replicas of MD1 and RD at vmid} 800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MD2 L=1 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l8 lab=vmid}
C {devices/lab_pin.sym} 920 70 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l10 lab=s2}
C {devices/lab_pin.sym} 920 100 0 1 {name=l11 lab=vss}
T {MD2: three MD1 fingers (3 x 20/1 um), gate at vmid from the window ladder} 960 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 220 0 0 {name=RD2a W=0.35 L=16.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 190 0 0 {name=l12 lab=s2}
C {devices/lab_pin.sym} 900 250 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 880 220 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 220 0 0 {name=RD2b W=0.35 L=16.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l15 lab=s2}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 980 220 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 220 0 0 {name=RD2c W=0.35 L=16.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l18 lab=s2}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l20 lab=vss}
T {RD2a..c: three RD units in parallel (R/3)} 1160 200 0 0 0.15 0.15 {}
T {sum: both currents in one p diode, copied 1:1} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=MPD L=1 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l23 lab=d1}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l24 lab=vdd}
T {MPD: diode for I_f (about 25 uA at vmid); wide, so that d1 sits low and MD1/MD2
keep their drains well above their sources at vhi (at 4 um the fine path bent over
its last 0.18 V)} 160 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=MPD2 L=1 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l27 lab=sum}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l28 lab=vdd}
T {MPD2: copies I_f into the sum diode} 560 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l29 lab=sum}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l30 lab=sum}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l32 lab=vss}
T {MNS: sum diode} 560 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNL L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l33 lab=sum}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l36 lab=vss}
T {MNL: the leg, 4 x I_f (about 100 uA) from the pbias diode: the feed's gate (about 1 pF) settles in
about 15 ns from ring_en (at 1 x it took 40 ns, osc bench at tt)} 960 -140 0 0 0.15 0.15 {}
T {pbias diode and the range branches (rng = rng1 rng0)} 1600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=MB3 L=0.3 W=19.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l39 lab=pbias}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l40 lab=vdd}
T {MB3: pbias diode, range 3: the feed (640 um) at 33x the leg (133x I_f); L 0.3 as the feed} 1760 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MBA L=0.3 W=9.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l42 lab=pas}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l43 lab=pbias}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MSA L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l45 lab=rng0}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l47 lab=pas}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l48 lab=vdd}
T {MBA, MSA: added for rng0 = 0 (range 2: 1.4x the diode, set from the short decks' frequencies, 1.26 to 1.32 apart at tt);
switches at the sources, their gates a full vdd below vdd: on the drain side (gates 0.9 V
below their sources) their drop at 4 x I_f pulled the ranges together (r3/r0 1.88 against 2.1, short decks)} 2160 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 50 0 0 {name=MBB L=0.3 W=25.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l49 lab=pbias}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l50 lab=pbs}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l51 lab=pbias}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 50 0 0 {name=MSB L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l53 lab=rng1}
C {devices/lab_pin.sym} 2120 20 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l55 lab=pbs}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l56 lab=vdd}
T {MBB, MSB: added for rng1 = 0 (range 1: 2.1x the diode)} 2160 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MBC L=0.3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l58 lab=pcs2}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l59 lab=pbias}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MSC1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l61 lab=rng0}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l63 lab=pcs1}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MSC2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l65 lab=rng1}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l66 lab=pcs1}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l67 lab=pcs2}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l68 lab=vdd}
T {MBC, MSC1, MSC2: added for rng = 0 (range 0: 2.7x the diode with MBA and MBB)} 2460 160 0 0 0.15 0.15 {}
T {ring off} 1600 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l69 lab=ring_en}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l71 lab=pbias}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l72 lab=vdd}
T {MEN: ring_en low pulls pbias to vdd: the feed is off and vr falls, the ring stops} 1760 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -100 0 1 {name=l73 lab=pbias}
T {start kick: pbias pulled down while ring_en is high and its delayed inverse not yet low (about 1.5 ns)} 2800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -250 0 0 {name=MKP0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l74 lab=ring_en}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l76 lab=kd0}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MKN0 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l78 lab=ring_en}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l79 lab=kd0}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -250 0 0 {name=MKP1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -250 0 0 {name=l82 lab=kd0}
C {devices/lab_pin.sym} 3220 -280 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3220 -220 0 1 {name=l84 lab=kd1}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MKN1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l86 lab=kd0}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l87 lab=kd1}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -250 0 0 {name=MKP2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -250 0 0 {name=l90 lab=kd1}
C {devices/lab_pin.sym} 3520 -280 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3520 -220 0 1 {name=l92 lab=kd2}
C {devices/lab_pin.sym} 3520 -250 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -100 0 0 {name=MKN2 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l94 lab=kd1}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l95 lab=kd2}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l97 lab=vss}
T {MKP0..2, MKN0..2: three slow inverters (L 1) delay ring_en's inverse by about 1.5 ns} 2880 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MK1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l98 lab=ring_en}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l99 lab=pbias}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l100 lab=kx}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MK2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l102 lab=kd2}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l103 lab=kx}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l105 lab=vss}
T {MK1, MK2: the kick, about 1 mA for the delay: pbias from vdd to 0.4 to 0.6 V, settled within 0.02 V
by 10 ns; the ring runs 3 to 7.5 ns after ring_en at tt, ss and ff (ranges 0 and 3, vctrl 0 and vdd)
where without it 15 to 27 ns (short decks, 30 fF of wiring a node)} 2960 230 0 0 0.15 0.15 {}
