v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_dline: the drawn delay line: four rp_dstage in a ring with crossed feedback, the idle stage xdm that loads ph3/ph7 as stage 1's injection inputs load refp/refn, a varactor array on every node and the shared code-line drivers} -700 -520 0 0 0.3 0.3 {}
C {devices/opin.sym} 2800 -200 0 0 {name=p1 lab=ph0}
C {devices/opin.sym} 2800 -170 0 0 {name=p2 lab=ph1}
C {devices/opin.sym} 2800 -140 0 0 {name=p3 lab=ph2}
C {devices/opin.sym} 2800 -110 0 0 {name=p4 lab=ph3}
C {devices/opin.sym} 2800 -80 0 0 {name=p5 lab=ph4}
C {devices/opin.sym} 2800 -50 0 0 {name=p6 lab=ph5}
C {devices/opin.sym} 2800 -20 0 0 {name=p7 lab=ph6}
C {devices/opin.sym} 2800 10 0 0 {name=p8 lab=ph7}
C {devices/ipin.sym} -700 -60 0 0 {name=p9 lab=injp}
C {devices/ipin.sym} -700 -40 0 0 {name=p10 lab=injn}
C {devices/ipin.sym} -700 0 0 0 {name=p11 lab=sel}
C {devices/ipin.sym} -700 20 0 0 {name=p12 lab=seln}
C {devices/ipin.sym} -800 800 0 0 {name=p13 lab=th0}
C {devices/ipin.sym} -800 820 0 0 {name=p14 lab=th1}
C {devices/ipin.sym} -800 840 0 0 {name=p15 lab=th2}
C {devices/ipin.sym} -800 860 0 0 {name=p16 lab=th3}
C {devices/ipin.sym} -800 880 0 0 {name=p17 lab=th4}
C {devices/ipin.sym} -800 900 0 0 {name=p18 lab=th5}
C {devices/ipin.sym} -800 920 0 0 {name=p19 lab=th6}
C {devices/ipin.sym} -800 940 0 0 {name=p20 lab=th7}
C {devices/ipin.sym} -800 980 0 0 {name=p21 lab=slow}
C {devices/ipin.sym} -700 60 0 0 {name=p22 lab=pbias}
C {devices/ipin.sym} -700 80 0 0 {name=p23 lab=nbias}
C {devices/ipin.sym} -700 100 0 0 {name=p24 lab=pbiasx}
C {devices/ipin.sym} -700 120 0 0 {name=p25 lab=nbiasx}
C {devices/iopin.sym} -700 -240 0 1 {name=p26 lab=vdd}
C {devices/iopin.sym} -700 -200 0 1 {name=p27 lab=vss}
T {stage 1: crossed feedback (ph3, ph7) on its ring inputs; the reference (injp, injn) under sel/seln} -160 -230 0 0 0.15 0.15 {}
C {cells/rp_dstage.sym} 0 0 0 0 {name=xst1}
N -700 -60 -120 -60 {lab=injp}
N -700 -40 -120 -40 {lab=injn}
N -700 0 -120 0 {lab=sel}
N -700 20 -120 20 {lab=seln}
N -700 60 -120 60 {lab=pbias}
N -700 80 -120 80 {lab=nbias}
N -700 100 -120 100 {lab=pbiasx}
N -700 120 -120 120 {lab=nbiasx}
C {devices/lab_pin.sym} 0 -160 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 160 0 1 {name=l2 lab=vss}
N 120 -120 300 -120 {lab=ph0}
N 300 -120 300 -100 {lab=ph0}
N 300 -100 480 -100 {lab=ph0}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l3 lab=ph0}
N 120 -100 240 -100 {lab=ph4}
N 240 -100 240 -140 {lab=ph4}
N 240 -140 360 -140 {lab=ph4}
N 360 -140 360 -120 {lab=ph4}
N 360 -120 480 -120 {lab=ph4}
C {devices/lab_wire.sym} 300 -140 0 0 {name=l4 lab=ph4}
T {stages 2..4: ring path held (sel low), injection inputs tied to the ring inputs so every node sees the same gates} 460 -230 0 0 0.15 0.15 {}
C {cells/rp_dstage.sym} 600 0 0 0 {name=xst2}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l5 lab=ph4}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l6 lab=ph0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 20 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 480 60 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 480 80 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 480 100 0 0 {name=l11 lab=pbiasx}
C {devices/lab_pin.sym} 480 120 0 0 {name=l12 lab=nbiasx}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 160 0 1 {name=l14 lab=vss}
N 720 -120 900 -120 {lab=ph1}
N 900 -120 900 -100 {lab=ph1}
N 900 -100 1080 -100 {lab=ph1}
C {devices/lab_wire.sym} 800 -120 0 0 {name=l15 lab=ph1}
N 720 -100 840 -100 {lab=ph5}
N 840 -100 840 -140 {lab=ph5}
N 840 -140 960 -140 {lab=ph5}
N 960 -140 960 -120 {lab=ph5}
N 960 -120 1080 -120 {lab=ph5}
C {devices/lab_wire.sym} 900 -140 0 0 {name=l16 lab=ph5}
C {cells/rp_dstage.sym} 1200 0 0 0 {name=xst3}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l17 lab=ph5}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l18 lab=ph1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l23 lab=pbiasx}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l24 lab=nbiasx}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l26 lab=vss}
N 1320 -120 1500 -120 {lab=ph2}
N 1500 -120 1500 -100 {lab=ph2}
N 1500 -100 1680 -100 {lab=ph2}
C {devices/lab_wire.sym} 1400 -120 0 0 {name=l27 lab=ph2}
N 1320 -100 1440 -100 {lab=ph6}
N 1440 -100 1440 -140 {lab=ph6}
N 1440 -140 1560 -140 {lab=ph6}
N 1560 -140 1560 -120 {lab=ph6}
N 1560 -120 1680 -120 {lab=ph6}
C {devices/lab_wire.sym} 1500 -140 0 0 {name=l28 lab=ph6}
C {cells/rp_dstage.sym} 1800 0 0 0 {name=xst4}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l29 lab=ph6}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l30 lab=ph2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l35 lab=pbiasx}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l36 lab=nbiasx}
C {devices/lab_pin.sym} 1800 -160 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l38 lab=vss}
T {feedback: stage 4's outputs back to stage 1's ring inputs, uncrossed (the crossing closes the ring)} 300 -360 0 0 0.15 0.15 {}
N 1920 -120 2040 -120 {lab=ph3}
N 2040 -120 2040 -60 {lab=ph3}
N 2040 -60 2280 -60 {lab=ph3}
N 2040 -120 2040 -320 {lab=ph3}
N 2040 -320 -200 -320 {lab=ph3}
N -200 -320 -200 -120 {lab=ph3}
N -200 -120 -120 -120 {lab=ph3}
C {devices/lab_wire.sym} 1000 -320 0 0 {name=l39 lab=ph3}
N 1920 -100 2000 -100 {lab=ph7}
N 2000 -100 2000 -40 {lab=ph7}
N 2000 -40 2280 -40 {lab=ph7}
N 2000 -100 2000 -300 {lab=ph7}
N 2000 -300 -180 -300 {lab=ph7}
N -180 -300 -180 -100 {lab=ph7}
N -180 -100 -120 -100 {lab=ph7}
C {devices/lab_wire.sym} 1000 -300 0 0 {name=l40 lab=ph7}
T {idle stage xdm: its injection inputs load ph3/ph7 as stage 1's load refp/refn (deselected as in stages 2..4), ring inputs held} 2160 -230 0 0 0.15 0.15 {}
C {cells/rp_dstage.sym} 2400 0 0 0 {name=xdm}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2280 20 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l47 lab=pbiasx}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l48 lab=nbiasx}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l49 lab=dm_p}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l50 lab=dm_n}
C {devices/lab_pin.sym} 2400 -160 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2400 160 0 1 {name=l52 lab=vss}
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
