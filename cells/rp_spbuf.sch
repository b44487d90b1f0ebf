v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_spbuf: non-inverting CMOS tap and spine repeater, four inverters a -> s1 -> s2 -> s3 -> y.} -320 -420 0 0 0.3 0.3 {}
T {One cell: the two identical taps on every ring node, and the spine's repeaters (two in parallel every 150 um).} -320 -380 0 0 0.2 0.2 {}
T {Sized for delay matching at about the first-cut tap's load on a ring node (2.2 fF): the rising edges that the spacing row reads go} -320 -355 0 0 0.2 0.2 {}
T {through M1, M4, M5 and M8; the taper keeps the input stage's load light (tap + four repeaters: 4.1 ps sigma, spine bench, tt).} -320 -330 0 0 0.2 0.2 {}
N -120 0 -20 0 {lab=a}
N -20 -80 -20 80 {lab=a}
N 20 -50 20 50 {lab=s1}
N 20 0 280 0 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {M2 0.6/0.15: weak, so the trip sits low and M1 sets it;} -40 -200 0 0 0.15 0.15 {}
T {with M1 2.2 fF on a ring node (charge over swing, tt)} -40 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1 1.0/0.15: sets the trip on the ring's rising edge;} -40 150 0 0 0.15 0.15 {}
T {20 mV Vt sigma (44 mV at 0.5/0.15, the kit's narrow-device terms)} -40 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 150 0 0 0 {name=l5 sig_type=std_logic lab=s1}
N 280 -80 280 80 {lab=s1}
N 320 -50 320 50 {lab=s2}
N 320 0 580 0 {lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {M4 1.5/0.15: fanout 1.3 from s1: the input stage's edge} 260 -200 0 0 0.15 0.15 {}
T {stays short, and with it its share of the sigma} 260 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M3 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {name=l9 sig_type=std_logic lab=vss}
T {M3 1.1/0.15: n1 small, so M2 drives a light load} 260 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 450 0 0 0 {name=l10 sig_type=std_logic lab=s2}
N 580 -80 580 80 {lab=s2}
N 620 -50 620 50 {lab=s3}
N 620 0 880 0 {lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=M6 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M6 4.5/0.15, 2 fingers: strong pull-up, so rise and fall} 560 -200 0 0 0.15 0.15 {}
T {through the cell match (lane 4 duty-cycle error -11 ps, tt)} 560 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M5 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 80 0 1 {name=l14 sig_type=std_logic lab=vss}
T {M5 1.3/0.15} 560 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 750 0 0 0 {name=l15 sig_type=std_logic lab=s3}
N 880 -80 880 80 {lab=s3}
N 920 -50 920 50 {lab=y}
N 920 0 1020 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=M8 L=0.15 W=5.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {M8 5.6/0.15, 2 fingers} 860 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=M7 L=0.15 W=4.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 110 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l19 sig_type=std_logic lab=vss}
T {M7 4.2/0.15, 2 fingers: with the twin cell, a 150 um} 860 150 0 0 0.15 0.15 {}
T {segment + 20 fF lane + the next repeater} 860 170 0 0 0.15 0.15 {}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 1020 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 1020 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 1020 260 0 0 {name=p4 lab=vss}
