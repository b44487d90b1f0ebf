v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_vararray: eight pfet_01v8 varactor units on one ring node, gate on the node, source and drain on code line cN, well at vdd; unit n is on (inversion, more capacitance) while its line is high} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=c0}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=c1}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=c2}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=c3}
C {devices/ipin.sym} -700 -100 0 0 {name=p6 lab=c4}
C {devices/ipin.sym} -700 -60 0 0 {name=p7 lab=c5}
C {devices/ipin.sym} -700 -20 0 0 {name=p8 lab=c6}
C {devices/ipin.sym} -700 20 0 0 {name=p9 lab=c7}
C {devices/iopin.sym} -700 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -700 100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MV0 L=0.5 W=1.69 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=c0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=c0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=node}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {unit 1: W=1.69, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MV1 L=0.5 W=1.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=c1}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 lab=c1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 lab=node}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {unit 2: W=1.84, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} 360 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MV2 L=0.5 W=2.01 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=c2}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 lab=c2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 lab=node}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {unit 3: W=2.01, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} 780 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MV3 L=0.5 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=c3}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=c3}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 lab=node}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {unit 4: W=2.2, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} 1200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MV4 L=0.5 W=2.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=c4}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 lab=c4}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=node}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {unit 5: W=2.42, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} 1620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MV5 L=0.5 W=2.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=c5}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 lab=c5}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 lab=node}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
T {unit 6: W=2.67, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} 2040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MV6 L=0.5 W=2.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=c6}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 lab=c6}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=node}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {unit 7: W=2.96, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} -60 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MV7 L=0.5 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 lab=c7}
C {devices/lab_pin.sym} 440 290 0 0 {name=l30 lab=c7}
C {devices/lab_pin.sym} 400 260 0 0 {name=l31 lab=node}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=vdd}
T {unit 8: W=3.3, L=0.5; widths follow C_n = C_0/(1 - n s), s = 1/24 (f(8) = f(0)/1.5), scaled to the measured swing-averaged on-off step (1.67 fF/um at L=0.5) and the measured node} 360 305 0 0 0.15 0.15 {}
