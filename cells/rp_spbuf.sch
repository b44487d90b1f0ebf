v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_spbuf: non-inverting CMOS tap and spine repeater, a -> ab -> y (two inverters).} -320 -380 0 0 0.3 0.3 {}
T {One cell: the two identical taps on every ring node, and the spine's repeaters (two in parallel every 150 um).} -320 -340 0 0 0.2 0.2 {}
T {Input pair kept at the first-cut tap's load on a ring node (2.1 fF, charge over swing at tt, spine bench); within it the area goes} -320 -315 0 0 0.2 0.2 {}
T {to M1, which sets the trip on the rising edges that the spacing row reads; M3 against M4 then evens out rise and fall.} -320 -290 0 0 0.2 0.2 {}
N -20 -80 -20 80 {lab=a}
N -120 0 -20 0 {lab=a}
N 20 -50 20 50 {lab=ab}
N 20 0 280 0 {lab=ab}
N 280 -80 280 80 {lab=ab}
N 320 -50 320 50 {lab=y}
N 320 0 480 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M2 0.9/0.15 (1.1 in the first cut): area moved to M1;} -280 -200 0 0 0.2 0.2 {}
T {the trip sits lower, set more by M1} -280 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1 0.7/0.15: 30 mV Vt sigma against 44 mV at 0.5/0.15} -280 160 0 0 0.2 0.2 {}
T {(the kit's narrow-device terms): chain sigma 5.9 ps rising against 8.7 (spine bench, tt)} -280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M4 L=0.15 W=4.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M4 4.4/0.15, 2 fingers: with the twin cell, a 150 um segment} 350 -200 0 0 0.2 0.2 {}
T {+ 20 fF lane + the next repeater} 350 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M3 L=0.15 W=4.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3 4.2/0.15, 2 fingers: strong against M4 to offset M1/M2's low trip and} 350 160 0 0 0.2 0.2 {}
T {M2's slower pull-up, in part (lane 4 duty-cycle error +69 ps tt, +31 on the first cut; spine bench)} 350 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 0 0 0 {name=l1 sig_type=std_logic lab=ab}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 480 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 480 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 480 260 0 0 {name=p4 lab=vss}
