v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_pfd: gated phase-frequency detector, dynamic (precharged) transistor core, reset through a two-inverter delay; near-lock flag of kit flip-flops} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=ref_t}
C {devices/ipin.sym} -400 500 0 0 {name=p2 lab=fb_t}
C {devices/ipin.sym} -400 1100 0 0 {name=p3 lab=win}
C {devices/opin.sym} 2300 -90 0 0 {name=p4 lab=up}
C {devices/opin.sym} 2300 -260 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 2300 510 0 0 {name=p6 lab=dn}
C {devices/opin.sym} 2300 340 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} 2300 1620 0 0 {name=p8 lab=near}
C {devices/iopin.sym} -400 -400 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p10 lab=vss}
T {up side: ub falls on the ref_t edge inside win, or as win opens with ref_t already high (an early reference is a full-width up)} -400 -330 0 0 0.2 0.2 {}
N -400 -100 100 -100 {lab=ref_t}
N 100 -100 180 -100 {lab=ref_t}
N 100 -100 100 -60 {lab=ref_t}
N 100 -60 680 -60 {lab=ref_t}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MU1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MU2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 120 0 0 {name=MU2B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MU3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MU4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MU5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=MU6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=MU7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 360 120 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 400 120 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 400 150 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 720 40 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 720 140 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 720 170 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 680 140 0 0 {name=l113 lab=win}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l118 lab=win}
N 220 -70 220 -30 {lab=xu1}
N 220 30 220 60 {lab=xu}
N 220 60 220 90 {lab=xu}
N 220 60 400 60 {lab=xu}
N 400 60 400 90 {lab=xu}
N 400 60 560 60 {lab=xu}
N 560 60 560 40 {lab=xu}
N 560 40 680 40 {lab=xu}
N 560 40 560 -220 {lab=xu}
N 560 -220 680 -220 {lab=xu}
N 720 -30 720 10 {lab=su1}
N 720 70 720 110 {lab=su2}
N 720 -190 720 -140 {lab=ub}
N 720 -140 720 -90 {lab=ub}
N 720 -140 920 -140 {lab=ub}
N 920 -190 920 -140 {lab=ub}
N 920 -140 1800 -140 {lab=ub}
C {devices/lab_wire.sym} 400 60 0 0 {name=l119 lab=xu}
C {devices/lab_wire.sym} 220 -50 0 0 {name=l120 lab=xu1}
C {devices/lab_wire.sym} 720 -10 0 0 {name=l121 lab=su1}
C {devices/lab_wire.sym} 720 90 0 0 {name=l122 lab=su2}
C {devices/lab_wire.sym} 920 -140 0 0 {name=l123 lab=ub}
T {MU1: arms xu while ref_t is low, in or out of the window; 1 um: arming has the rest of the cycle} 40 -190 0 0 0.15 0.15 {}
T {MU1B: always on, matches MD1B
(1 um, as MU1)} -80 -15 0 0 0.15 0.15 {}
T {MU2: reset discharges xu (MU4's and MU6's gates) within the reset pulse: 2 um
MU2B: always off, matches MD2B's load (0.5 um, as MD2B)} 40 190 0 0 0.15 0.15 {}
T {MU3: evaluate, ref_t at the top of the stack (one device of delay);
4 um, as MU4 and MU5: three in series pull ub down} 810 -75 0 0 0.15 0.15 {}
T {MU4: armed xu; 4 um, as MU3} 810 25 0 0 0.15 0.15 {}
T {MU5: win at the foot; 4 um, as MU3} 810 125 0 0 0.15 0.15 {}
T {MU6 ends the pulse once xu is discharged: 4 um, ub's rise ends the up pulse at the pump
MU7 holds ub high while the window is closed: 1 um, a static hold} 760 -315 0 0 0.15 0.15 {}
T {down side: db falls on the fb_t edge inside win; xd is armed only inside the window, so a ring edge never fires as win opens} -400 270 0 0 0.2 0.2 {}
N -400 500 100 500 {lab=fb_t}
N 100 500 180 500 {lab=fb_t}
N 100 500 100 540 {lab=fb_t}
N 100 540 680 540 {lab=fb_t}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MD1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MD2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 720 0 0 {name=MD2B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=MD3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MD4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 740 0 0 {name=MD5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 380 0 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 380 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l224 lab=winb}
C {devices/lab_pin.sym} 220 720 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 220 750 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 180 720 0 0 {name=l206 lab=rst}
C {devices/lab_pin.sym} 360 720 0 0 {name=l225 lab=winb}
C {devices/lab_pin.sym} 400 720 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 400 750 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 720 540 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 720 640 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 720 740 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 720 770 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 680 740 0 0 {name=l213 lab=win}
C {devices/lab_pin.sym} 720 350 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 720 380 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 920 350 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 920 380 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 880 380 0 0 {name=l218 lab=win}
N 220 530 220 570 {lab=xd1}
N 220 630 220 660 {lab=xd}
N 220 660 220 690 {lab=xd}
N 220 660 400 660 {lab=xd}
N 400 660 400 690 {lab=xd}
N 400 660 560 660 {lab=xd}
N 560 660 560 640 {lab=xd}
N 560 640 680 640 {lab=xd}
N 560 640 560 380 {lab=xd}
N 560 380 680 380 {lab=xd}
N 720 570 720 610 {lab=sd1}
N 720 670 720 710 {lab=sd2}
N 720 410 720 460 {lab=db}
N 720 460 720 510 {lab=db}
N 720 460 920 460 {lab=db}
N 920 410 920 460 {lab=db}
N 920 460 1800 460 {lab=db}
C {devices/lab_wire.sym} 400 660 0 0 {name=l219 lab=xd}
C {devices/lab_wire.sym} 220 550 0 0 {name=l220 lab=xd1}
C {devices/lab_wire.sym} 720 590 0 0 {name=l221 lab=sd1}
C {devices/lab_wire.sym} 720 690 0 0 {name=l222 lab=sd2}
C {devices/lab_wire.sym} 920 460 0 0 {name=l223 lab=db}
T {as the up side; MD1B and MD2B take winb (armed only inside the window)
MD2: as MU2 (matched); MD2B: disarms xd while the window is closed, 0.5 um: a static hold (MU2B matches it)} 40 790 0 0 0.15 0.15 {}
T {MD1: as MU1 (matched)} 40 410 0 0 0.15 0.15 {}
T {MD1B: as MU1B (matched), on winb:
arms xd only inside the window} -80 585 0 0 0.15 0.15 {}
T {MD3: as MU3 (matched)} 810 525 0 0 0.15 0.15 {}
T {MD4: as MU4 (matched)} 810 625 0 0 0.15 0.15 {}
T {MD5: as MU5 (matched)} 810 725 0 0 0.15 0.15 {}
T {MD6, MD7: as MU6, MU7 (matched)} 760 290 0 0 0.15 0.15 {}
T {outputs: up = not ub through an x2 inverter and an always-on pass gate, upb = ub through two inverters (matched delays, edges about 50 ps)} 1700 -420 0 0 0.2 0.2 {}
T {x4: inv_1, it
drives only x5} 1850 -335 0 0 0.15 0.15 {}
T {x5: inv_2, x2 drive for the
pump's switch drivers and wire} 1990 -335 0 0 0.15 0.15 {}
T {x6: up path's one inverter,
inv_2 like x5} 1760 -115 0 0 0.15 0.15 {}
T {M1, M2 (one note for the pass gate pair): always on, they match up's delay to upb's extra inverter;
W=2 keeps the edges about 50 ps (a minimum pass gate from an x1 inverter gave 300 ps edges
and a -25 ps pump offset; Rockphase: design failures, phase detector section)} 1990 -10 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1900 -260 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 2040 -260 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 1900 -140 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/nfet_01v8.sym} 2040 -60 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -60 0 1 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 2060 -60 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2140 -60 0 0 {name=l304 lab=vdd}
N 1800 -140 1860 -140 {lab=ub}
N 1800 -140 1800 -260 {lab=ub}
N 1800 -260 1860 -260 {lab=ub}
N 1940 -260 2000 -260 {lab=ubi}
N 2080 -260 2300 -260 {lab=upb}
N 1940 -140 2000 -140 {lab=up0}
N 2000 -140 2000 -30 {lab=up0}
N 2000 -30 2060 -30 {lab=up0}
N 2060 -30 2140 -30 {lab=up0}
N 2060 -90 2140 -90 {lab=up}
N 2140 -90 2300 -90 {lab=up}
C {devices/lab_wire.sym} 1940 -260 0 0 {name=l305 lab=ubi}
C {devices/lab_wire.sym} 2000 -30 0 0 {name=l306 lab=up0}
C {sky130_stdcells/inv_1.sym} 1900 340 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 2040 340 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 1900 460 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/nfet_01v8.sym} 2040 540 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 540 0 1 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 540 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 2060 540 0 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l314 lab=vdd}
N 1800 460 1860 460 {lab=db}
N 1800 460 1800 340 {lab=db}
N 1800 340 1860 340 {lab=db}
N 1940 340 2000 340 {lab=dbi}
N 2080 340 2300 340 {lab=dnb}
N 1940 460 2000 460 {lab=dn0}
N 2000 460 2000 570 {lab=dn0}
N 2000 570 2060 570 {lab=dn0}
N 2060 570 2140 570 {lab=dn0}
N 2060 510 2140 510 {lab=dn}
N 2140 510 2300 510 {lab=dn}
C {devices/lab_wire.sym} 1940 340 0 0 {name=l315 lab=dbi}
C {devices/lab_wire.sym} 2000 570 0 0 {name=l316 lab=dn0}
T {as the up side: M3, M4 (pass gate pair) as M1, M2 (matched)} 1860 620 0 0 0.15 0.15 {}
T {x7: as x4} 1850 265 0 0 0.15 0.15 {}
T {x8: as x5} 1990 265 0 0 0.15 0.15 {}
T {x9: as x6} 1760 485 0 0 0.15 0.15 {}
T {reset: rs0 = ub and db both low (two series pairs in opposite order, so either input arriving last sees the same stack), then two inverters of delay} 1100 850 0 0 0.2 0.2 {}
T {MR1, MR2 and MR5, MR6 (the two series pairs):
all four 1 um, equal so that either input
arriving last sees the same stack} 880 960 0 0 0.15 0.15 {}
T {MR3, MR4 (the nor pull-downs, a pair):
small (0.5 um), rst's fall is not timed} 880 1195 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1050 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 950 0 0 {name=MR5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1050 0 0 {name=MR6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1200 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l401 lab=ub}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l402 lab=db}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l403 lab=db}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l404 lab=ub}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l405 lab=ub}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l406 lab=db}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 1360 920 0 0 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 1360 950 0 0 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 1360 1050 0 0 {name=l412 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l413 lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l416 lab=vss}
N 1220 980 1220 1020 {lab=rs1}
N 1360 980 1360 1020 {lab=rs2}
N 1220 1080 1220 1120 {lab=rs0}
N 1220 1120 1220 1170 {lab=rs0}
N 1220 1120 1360 1120 {lab=rs0}
N 1360 1080 1360 1120 {lab=rs0}
N 1360 1120 1360 1170 {lab=rs0}
N 1360 1120 1460 1120 {lab=rs0}
C {sky130_stdcells/inv_1.sym} 1500 1120 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1640 1120 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1540 1120 1600 1120 {lab=rsd}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l417 lab=rst}
C {devices/lab_wire.sym} 1220 1000 0 0 {name=l418 lab=rs1}
C {devices/lab_wire.sym} 1360 1000 0 0 {name=l419 lab=rs2}
C {devices/lab_wire.sym} 1360 1120 0 0 {name=l420 lab=rs0}
C {devices/lab_wire.sym} 1540 1120 0 0 {name=l421 lab=rsd}
T {x2, x3 (one note for the pair), the delay: without it the later pulse peaked at 0.63 vdd at ss
and the pump's gain near zero error doubled; inv_1: rst drives only MU2 and MD2} 1460 1170 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1500 1300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1300 0 0 {name=l422 lab=win}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l423 lab=winb}
T {x1: winb for the down side; static between windows, so inv_1} 1460 1340 0 0 0.15 0.15 {}
T {near: both flags' edges within about 50 ps (clock delay of two clkbuf_1 against one inv_4 and the flop's setup)} -400 1380 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 1500 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/dfrtp_1.sym} 0 1750 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 1480 0 0 {name=l501 lab=ref_t}
C {devices/lab_pin.sym} -90 1500 0 0 {name=l502 lab=vdd}
C {devices/lab_pin.sym} -90 1520 0 0 {name=l503 lab=win}
C {devices/lab_pin.sym} -90 1730 0 0 {name=l504 lab=fb_t}
C {devices/lab_pin.sym} -90 1750 0 0 {name=l505 lab=vdd}
C {devices/lab_pin.sym} -90 1770 0 0 {name=l506 lab=win}
T {x10: flag of the ref_t edge in this window (cleared while win is low); x11 the same for fb_t,
same cell so clock-to-Q cancels; drive 1: each drives one clkbuf_1 and one inv_4} -90 1560 0 0 0.15 0.15 {}
N 90 1480 200 1480 {lab=xr}
N 200 1480 260 1480 {lab=xr}
N 200 1480 200 1600 {lab=xr}
N 200 1600 260 1600 {lab=xr}
C {sky130_stdcells/clkbuf_1.sym} 300 1480 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/clkbuf_1.sym} 440 1480 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_4.sym} 300 1600 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 340 1480 400 1480 {lab=dr1}
N 480 1480 560 1480 {lab=dr}
N 560 1480 560 1490 {lab=dr}
N 560 1490 610 1490 {lab=dr}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l507 lab=xrb}
N 90 1730 200 1730 {lab=xf}
N 200 1730 260 1730 {lab=xf}
N 200 1730 200 1850 {lab=xf}
N 200 1850 260 1850 {lab=xf}
C {sky130_stdcells/clkbuf_1.sym} 300 1730 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/clkbuf_1.sym} 440 1730 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_4.sym} 300 1850 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 340 1730 400 1730 {lab=df1}
N 480 1730 560 1730 {lab=df}
N 560 1730 560 1740 {lab=df}
N 560 1740 610 1740 {lab=df}
C {devices/lab_pin.sym} 340 1850 0 0 {name=l508 lab=xfb}
T {x13, x18, clock delay: two clkbuf_1; x22, data: one inv_4 (trims the threshold); x12, x17 and x23 the same on the other flag.
The threshold is the clock delay less the flop's setup, and kit delay cells come in steps of about 55 ps: one or two
cells gave +-15 or +-75 ps; these give -40..+50 ps at tt (pfd_near bench, schematic)} 260 1900 0 0 0.15 0.15 {}
T {x12, x17, x23: as x13, x18, x22 (note below)} 380 1640 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxbp_1.sym} 700 1500 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/dfxbp_1.sym} 700 1750 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 1510 0 0 {name=l509 lab=xfb}
C {devices/lab_pin.sym} 610 1760 0 0 {name=l510 lab=xrb}
C {devices/lab_pin.sym} 790 1490 0 0 {name=l511 lab=sab}
C {devices/lab_pin.sym} 790 1740 0 0 {name=l512 lab=sbb}
T {x14, sa: fb_t came no later than ref_t + threshold; x15, sb the other way;
dfxbp_1: its Q_N output undoes the data inverter} 610 1800 0 0 0.15 0.15 {}
N 790 1510 850 1510 {lab=sa}
N 850 1510 850 1600 {lab=sa}
N 850 1600 890 1600 {lab=sa}
N 790 1760 850 1760 {lab=sb}
N 850 1760 850 1640 {lab=sb}
N 850 1640 890 1640 {lab=sb}
C {sky130_stdcells/and2_1.sym} 950 1620 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1010 1620 2300 1620 {lab=near}
C {devices/lab_wire.sym} 850 1510 0 0 {name=l513 lab=sa}
C {devices/lab_wire.sym} 850 1760 0 0 {name=l514 lab=sb}
C {devices/lab_wire.sym} 200 1480 0 0 {name=l515 lab=xr}
C {devices/lab_wire.sym} 200 1730 0 0 {name=l516 lab=xf}
C {devices/lab_wire.sym} 340 1480 0 0 {name=l517 lab=dr1}
C {devices/lab_wire.sym} 480 1480 0 0 {name=l518 lab=dr}
C {devices/lab_wire.sym} 340 1730 0 0 {name=l519 lab=df1}
C {devices/lab_wire.sym} 480 1730 0 0 {name=l520 lab=df}
T {x16: near = sa and sb; near holds until the next comparison;
and2_1: near drives one logic input} 900 1680 0 0 0.15 0.15 {}
