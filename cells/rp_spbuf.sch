v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_spbuf: non-inverting CMOS tap and spine repeater, a -> ab -> y.} -320 -360 0 0 0.3 0.3 {}
T {One cell: the two identical taps on every ring node, and the spine's repeaters (two in parallel every 150 um).} -320 -320 0 0 0.2 0.2 {}
T {Sized for delay matching (sigma of tap + four repeaters about 1 ps, spine bench): the input pair is the tap's load} -320 -295 0 0 0.2 0.2 {}
T {on a ring node (9.4 fF, charge over swing at tt); the output pair drives a repeater's two cells, or with its twin a 150 um segment + 20 fF lane.} -320 -270 0 0 0.2 0.2 {}
N -20 -80 -20 80 {lab=a}
N -120 0 -20 0 {lab=a}
N 20 -50 20 50 {lab=ab}
N 20 0 280 0 {lab=ab}
N 280 -80 280 80 {lab=ab}
N 320 -50 320 50 {lab=y}
N 320 0 480 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M2 5/0.15: 2:1 of M1 for a mid-rail trip;} -250 -140 0 0 0.2 0.2 {}
T {6.8 mV Vt sigma (the kit's matching constant)} -250 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1 2.5/0.15: 5.5 mV Vt sigma; at 0.5 um wide it gave} -250 120 0 0 0.2 0.2 {}
T {15.6 ps chain sigma (design failures notes)} -250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M4 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M4 7/0.15, 2 fingers: fanout about 1.4 from ab, so ab's edge} 350 -140 0 0 0.2 0.2 {}
T {stays fast; with a second cell in parallel it drives a 150 um segment} 350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M3 L=0.15 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3 3.5/0.15, 2 fingers: 1:2 with M4 sets equal rise and fall} 350 120 0 0 0.2 0.2 {}
T {delays (lane 4 duty-cycle error +3 ps at tt, spine bench)} 350 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 0 0 0 {name=l1 sig_type=std_logic lab=ab}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 480 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 480 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 480 200 0 0 {name=p4 lab=vss}
