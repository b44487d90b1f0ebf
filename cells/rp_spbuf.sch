v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_spbuf: non-inverting CMOS tap and spine repeater, a -> y (two inverters).} -300 -300 0 0 0.3 0.3 {}
T {One cell for the two taps on every ring node and for the spine repeaters every 150 um.} -300 -270 0 0 0.2 0.2 {}
T {Input stage kept small (about 2.5 fF on the ring node); output stage drives 150 um met3 (30 fF, 24 ohm)} -300 -250 0 0 0.2 0.2 {}
T {+ 20 fF lane load + the next repeater with clean edges at 800 MHz at ss.} -300 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M2: input pfet 1.1/0.15: 2:1 of the nfet for a mid-rail trip; with M1 about 2.5 fF on the ring node} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1: input nfet 0.5/0.15: small, keeps the tap's load on the ring node at 2-3 fF} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=M4 L=0.15 W=5.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l10 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M4: output pfet 5.6/0.15 in 2 fingers: equal rise and fall into about 55 fF; area for sigma(delay) (DR-10)} 560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=M3 L=0.15 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 480 80 0 0 {name=l14 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 520 110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3: output nfet 2.4/0.15 in 2 fingers: drives one 150 um segment + 20 fF lane + next repeater; not minimum area (DR-10)} 560 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 900 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 900 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 900 100 0 0 {name=p4 lab=vss}
