v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_dline: the drawn delay line: four current-fed rp_dstage in a ring with crossed feedback on one ring supply vr, its feed and
decoupling, a varactor array on every node and the shared code-line drivers} -700 -520 0 0 0.3 0.3 {}
C {devices/opin.sym} 2400 -440 0 0 {name=p1 lab=ph0}
C {devices/opin.sym} 2400 -410 0 0 {name=p2 lab=ph1}
C {devices/opin.sym} 2400 -380 0 0 {name=p3 lab=ph2}
C {devices/opin.sym} 2400 -350 0 0 {name=p4 lab=ph3}
C {devices/opin.sym} 2400 -320 0 0 {name=p5 lab=ph4}
C {devices/opin.sym} 2400 -290 0 0 {name=p6 lab=ph5}
C {devices/opin.sym} 2400 -260 0 0 {name=p7 lab=ph6}
C {devices/opin.sym} 2400 -230 0 0 {name=p8 lab=ph7}
C {devices/ipin.sym} -700 -440 0 0 {name=p9 lab=injp}
C {devices/ipin.sym} -700 -410 0 0 {name=p10 lab=injn}
C {devices/ipin.sym} -700 -380 0 0 {name=p11 lab=sel}
C {devices/ipin.sym} -700 -350 0 0 {name=p12 lab=seln}
C {devices/ipin.sym} -800 800 0 0 {name=p13 lab=th0}
C {devices/ipin.sym} -800 820 0 0 {name=p14 lab=th1}
C {devices/ipin.sym} -800 840 0 0 {name=p15 lab=th2}
C {devices/ipin.sym} -800 860 0 0 {name=p16 lab=th3}
C {devices/ipin.sym} -800 880 0 0 {name=p17 lab=th4}
C {devices/ipin.sym} -800 900 0 0 {name=p18 lab=th5}
C {devices/ipin.sym} -800 920 0 0 {name=p19 lab=th6}
C {devices/ipin.sym} -800 940 0 0 {name=p20 lab=th7}
C {devices/ipin.sym} -800 980 0 0 {name=p21 lab=slow}
C {devices/ipin.sym} -700 -320 0 0 {name=p22 lab=pbias}
C {devices/iopin.sym} -700 -290 0 1 {name=p23 lab=vr}
C {devices/iopin.sym} -700 -260 0 1 {name=p24 lab=vdd}
C {devices/iopin.sym} -700 -230 0 1 {name=p25 lab=vss}
T {stage 1: crossed feedback (ph3, ph7) on its ring inputs; the reference (injp, injn) under sel/seln} -160 -230 0 0 0.15 0.15 {}
C {cells/rp_dstage.sym} 0 0 0 0 {name=xst1}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l1 lab=ph3}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 lab=ph7}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l3 lab=injp}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l4 lab=injp}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l5 lab=injn}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 lab=injn}
C {devices/lab_pin.sym} -120 40 0 0 {name=l7 lab=sel}
C {devices/lab_pin.sym} -120 60 0 0 {name=l8 lab=seln}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l9 lab=ph0}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l10 lab=ph4}
C {devices/lab_pin.sym} 0 -160 0 1 {name=l11 lab=vr}
C {devices/lab_pin.sym} 0 160 0 1 {name=l12 lab=vss}
T {stages 2..4: ring path selected (sel at vss, seln at vdd), injection path held off (its p inputs at vr, n inputs at vss): every
node carries the same drains and gates, and no injection gate hangs on a ring node} 460 -230 0 0 0.15 0.15 {}
C {cells/rp_dstage.sym} 600 0 0 0 {name=xst2}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l13 lab=ph4}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l14 lab=ph0}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l15 lab=vr}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l17 lab=vr}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 480 40 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 480 60 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l21 lab=ph1}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l22 lab=ph5}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l23 lab=vr}
C {devices/lab_pin.sym} 600 160 0 1 {name=l24 lab=vss}
C {cells/rp_dstage.sym} 1200 0 0 0 {name=xst3}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l25 lab=ph5}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l26 lab=ph1}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l27 lab=vr}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l29 lab=vr}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l33 lab=ph2}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l34 lab=ph6}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=l35 lab=vr}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l36 lab=vss}
C {cells/rp_dstage.sym} 1800 0 0 0 {name=xst4}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l37 lab=ph6}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l38 lab=ph2}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l39 lab=vr}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l41 lab=vr}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l45 lab=ph3}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l46 lab=ph7}
C {devices/lab_pin.sym} 1800 -160 0 1 {name=l47 lab=vr}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l48 lab=vss}
T {feed and decoupling of the ring supply vr} 2200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 80 0 0 {name=MF L=0.3 W=40 nf=4 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l49 lab=pbias}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l52 lab=vr}
T {the ring's one current source: 320 um at L 0.3 (8 x 40 um, nf 4: an instance above about
100 um has no model bin), mirroring pbias; 1.3 mA with vr near 1.55 V at ss in the short decks;
its well at vdd} 2410 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 240 0 0 {name=MC L=2 W=60 nf=12 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 240 0 0 {name=l53 lab=vr}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2320 240 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l56 lab=vss}
T {vr's decoupling: nfet MOS capacitors in inversion, 240 um2 of gate (1.8 pF at 1.5 V), beside the
feed, so the stages' switching current closes locally and vr holds its level through a cycle} 2410 210 0 0 0.15 0.15 {}
T {a varactor array on every ring node, all on the same code lines} -100 330 0 0 0.15 0.15 {}
C {cells/rp_vararray.sym} 100 500 0 0 {name=xva0}
C {devices/lab_pin.sym} 100 420 0 1 {name=l60 lab=ph0}
C {devices/lab_pin.sym} 20 460 0 0 {name=l61 lab=c0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l62 lab=c1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l63 lab=c2}
C {devices/lab_pin.sym} 20 490 0 0 {name=l64 lab=c3}
C {devices/lab_pin.sym} 20 500 0 0 {name=l65 lab=c4}
C {devices/lab_pin.sym} 20 510 0 0 {name=l66 lab=c5}
C {devices/lab_pin.sym} 20 520 0 0 {name=l67 lab=c6}
C {devices/lab_pin.sym} 20 530 0 0 {name=l68 lab=c7}
C {devices/lab_pin.sym} 180 460 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 180 540 0 1 {name=l70 lab=vss}
C {cells/rp_vararray.sym} 420 500 0 0 {name=xva1}
C {devices/lab_pin.sym} 420 420 0 1 {name=l71 lab=ph1}
C {devices/lab_pin.sym} 340 460 0 0 {name=l72 lab=c0}
C {devices/lab_pin.sym} 340 470 0 0 {name=l73 lab=c1}
C {devices/lab_pin.sym} 340 480 0 0 {name=l74 lab=c2}
C {devices/lab_pin.sym} 340 490 0 0 {name=l75 lab=c3}
C {devices/lab_pin.sym} 340 500 0 0 {name=l76 lab=c4}
C {devices/lab_pin.sym} 340 510 0 0 {name=l77 lab=c5}
C {devices/lab_pin.sym} 340 520 0 0 {name=l78 lab=c6}
C {devices/lab_pin.sym} 340 530 0 0 {name=l79 lab=c7}
C {devices/lab_pin.sym} 500 460 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 500 540 0 1 {name=l81 lab=vss}
C {cells/rp_vararray.sym} 740 500 0 0 {name=xva2}
C {devices/lab_pin.sym} 740 420 0 1 {name=l82 lab=ph2}
C {devices/lab_pin.sym} 660 460 0 0 {name=l83 lab=c0}
C {devices/lab_pin.sym} 660 470 0 0 {name=l84 lab=c1}
C {devices/lab_pin.sym} 660 480 0 0 {name=l85 lab=c2}
C {devices/lab_pin.sym} 660 490 0 0 {name=l86 lab=c3}
C {devices/lab_pin.sym} 660 500 0 0 {name=l87 lab=c4}
C {devices/lab_pin.sym} 660 510 0 0 {name=l88 lab=c5}
C {devices/lab_pin.sym} 660 520 0 0 {name=l89 lab=c6}
C {devices/lab_pin.sym} 660 530 0 0 {name=l90 lab=c7}
C {devices/lab_pin.sym} 820 460 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 540 0 1 {name=l92 lab=vss}
C {cells/rp_vararray.sym} 1060 500 0 0 {name=xva3}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l93 lab=ph3}
C {devices/lab_pin.sym} 980 460 0 0 {name=l94 lab=c0}
C {devices/lab_pin.sym} 980 470 0 0 {name=l95 lab=c1}
C {devices/lab_pin.sym} 980 480 0 0 {name=l96 lab=c2}
C {devices/lab_pin.sym} 980 490 0 0 {name=l97 lab=c3}
C {devices/lab_pin.sym} 980 500 0 0 {name=l98 lab=c4}
C {devices/lab_pin.sym} 980 510 0 0 {name=l99 lab=c5}
C {devices/lab_pin.sym} 980 520 0 0 {name=l100 lab=c6}
C {devices/lab_pin.sym} 980 530 0 0 {name=l101 lab=c7}
C {devices/lab_pin.sym} 1140 460 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l103 lab=vss}
C {cells/rp_vararray.sym} 1380 500 0 0 {name=xva4}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l104 lab=ph4}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l105 lab=c0}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l106 lab=c1}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l107 lab=c2}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l108 lab=c3}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l109 lab=c4}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l110 lab=c5}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l111 lab=c6}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l112 lab=c7}
C {devices/lab_pin.sym} 1460 460 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1460 540 0 1 {name=l114 lab=vss}
C {cells/rp_vararray.sym} 1700 500 0 0 {name=xva5}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l115 lab=ph5}
C {devices/lab_pin.sym} 1620 460 0 0 {name=l116 lab=c0}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l117 lab=c1}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l118 lab=c2}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l119 lab=c3}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l120 lab=c4}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l121 lab=c5}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l122 lab=c6}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l123 lab=c7}
C {devices/lab_pin.sym} 1780 460 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1780 540 0 1 {name=l125 lab=vss}
C {cells/rp_vararray.sym} 2020 500 0 0 {name=xva6}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l126 lab=ph6}
C {devices/lab_pin.sym} 1940 460 0 0 {name=l127 lab=c0}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l128 lab=c1}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l129 lab=c2}
C {devices/lab_pin.sym} 1940 490 0 0 {name=l130 lab=c3}
C {devices/lab_pin.sym} 1940 500 0 0 {name=l131 lab=c4}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l132 lab=c5}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l133 lab=c6}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l134 lab=c7}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2100 540 0 1 {name=l136 lab=vss}
C {cells/rp_vararray.sym} 2340 500 0 0 {name=xva7}
C {devices/lab_pin.sym} 2340 420 0 1 {name=l137 lab=ph7}
C {devices/lab_pin.sym} 2260 460 0 0 {name=l138 lab=c0}
C {devices/lab_pin.sym} 2260 470 0 0 {name=l139 lab=c1}
C {devices/lab_pin.sym} 2260 480 0 0 {name=l140 lab=c2}
C {devices/lab_pin.sym} 2260 490 0 0 {name=l141 lab=c3}
C {devices/lab_pin.sym} 2260 500 0 0 {name=l142 lab=c4}
C {devices/lab_pin.sym} 2260 510 0 0 {name=l143 lab=c5}
C {devices/lab_pin.sym} 2260 520 0 0 {name=l144 lab=c6}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l145 lab=c7}
C {devices/lab_pin.sym} 2420 460 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l147 lab=vss}
T {code-line drivers, shared by the eight arrays: fast in the search, slow ramp while tracking} -760 720 0 0 0.15 0.15 {}
C {cells/rp_codedrv.sym} -500 900 0 0 {name=xcd}
N -800 800 -600 800 {lab=th0}
C {devices/lab_pin.sym} -400 800 0 1 {name=l148 lab=c0}
N -800 820 -600 820 {lab=th1}
C {devices/lab_pin.sym} -400 820 0 1 {name=l149 lab=c1}
N -800 840 -600 840 {lab=th2}
C {devices/lab_pin.sym} -400 840 0 1 {name=l150 lab=c2}
N -800 860 -600 860 {lab=th3}
C {devices/lab_pin.sym} -400 860 0 1 {name=l151 lab=c3}
N -800 880 -600 880 {lab=th4}
C {devices/lab_pin.sym} -400 880 0 1 {name=l152 lab=c4}
N -800 900 -600 900 {lab=th5}
C {devices/lab_pin.sym} -400 900 0 1 {name=l153 lab=c5}
N -800 920 -600 920 {lab=th6}
C {devices/lab_pin.sym} -400 920 0 1 {name=l154 lab=c6}
N -800 940 -600 940 {lab=th7}
C {devices/lab_pin.sym} -400 940 0 1 {name=l155 lab=c7}
N -800 980 -600 980 {lab=slow}
C {devices/lab_pin.sym} -500 760 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} -500 1040 0 1 {name=l157 lab=vss}
