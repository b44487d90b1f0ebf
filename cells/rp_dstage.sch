v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_dstage: pseudo-differential current-starved stage, transistor 2:1 select at the input (sel=1: injp/injn, else inp/inn), starved weak cross-coupling; outp = not(selected p input)} -400 -820 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -150 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 520 0 0 {name=p3 lab=injp}
C {devices/ipin.sym} -400 920 0 0 {name=p4 lab=injn}
C {devices/ipin.sym} -400 -400 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -400 -340 0 0 {name=p6 lab=seln}
C {devices/opin.sym} 2700 -250 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 2700 -150 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -540 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} -400 240 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} -400 -260 0 0 {name=p13 lab=pbiasx}
C {devices/ipin.sym} -400 40 0 0 {name=p14 lab=nbiasx}
C {devices/iopin.sym} -400 -620 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 340 0 1 {name=p12 lab=vss}
T {sel, seln, pbiasx, nbiasx and inn reach their gates by label} -400 -470 0 0 0.15 0.15 {}
N -400 -620 1180 -620 {lab=vdd}
N 1180 -620 2400 -620 {lab=vdd}
N -400 340 1180 340 {lab=vss}
N 1180 340 2400 340 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -540 0 0 {name=MPS L=0.3 W=63 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l1 lab=vdd}
N -400 -540 1140 -540 {lab=pbias}
N 1180 -620 1180 -570 {lab=vdd}
N 1180 -510 1180 -460 {lab=vp}
T {main p starve, shared by both halves (one rising edge at a time); L=0.3 (>= 0.3), 18.9 um2 of gate for delay matching (DR-10);
mirrors pbias. 7/8 of the first cut (72 um): with stage 1's idle load gone the ring ran about 10 percent faster in range 0
(ff, vmid: 430 MHz against the 400 MHz the slowest band must reach)} 1280 -585 0 0 0.15 0.15 {}
N 20 -460 420 -460 {lab=vp}
N 420 -460 1180 -460 {lab=vp}
N 1180 -460 1940 -460 {lab=vp}
N 1940 -460 2340 -460 {lab=vp}
C {devices/lab_wire.sym} 720 -460 0 0 {name=l2 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MNS L=0.3 W=21 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l3 lab=vss}
N -400 240 1140 240 {lab=nbias}
N 1180 160 1180 210 {lab=vn}
N 1180 270 1180 340 {lab=vss}
T {main n starve, shared by both halves; L=0.3, 6.3 um2; mirrors nbias;
7/8 of the first cut, as MPS} 1280 225 0 0 0.15 0.15 {}
N 20 160 420 160 {lab=vn}
N 420 160 1180 160 {lab=vn}
N 1180 160 1940 160 {lab=vn}
N 1940 160 2340 160 {lab=vn}
C {devices/lab_wire.sym} 720 160 0 0 {name=l4 lab=vn}
T {half a: ring path (inp), left; injection path (gpa, gna), right} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MP2a L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l5 lab=sel}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l6 lab=vdd}
T {ring-path select p (on for sel=0), rail side: static,
8x the input width so its drop is small (half this
width cost about 15 percent of the top frequency)} 110 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP1a L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l7 lab=vdd}
T {ring input p next to the output (the faster order);
2:1 p/n for pfet mobility; nf=2 halves the drain} 110 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN1a L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
T {ring input n next to the output; half of MP1a
(2:1 p/n), nf=2 as MP1a} 110 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2a L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 lab=seln}
C {devices/lab_pin.sym} 20 60 0 0 {name=l10 lab=vss}
T {ring-path select n (on for seln=1), rail side,
static, 8x the input width} 110 35 0 0 0.15 0.15 {}
N 20 -460 20 -390 {lab=vp}
N 20 -330 20 -270 {lab=x1a}
C {devices/lab_wire.sym} 20 -300 0 0 {name=l11 lab=x1a}
N 20 -210 20 -150 {lab=outp}
N 20 -150 20 -90 {lab=outp}
N 20 -30 20 30 {lab=y1a}
C {devices/lab_wire.sym} 20 0 0 0 {name=l12 lab=y1a}
N 20 90 20 160 {lab=vn}
N -20 -240 -40 -240 {lab=inp}
N -40 -240 -40 -150 {lab=inp}
N -40 -150 -40 -60 {lab=inp}
N -40 -60 -20 -60 {lab=inp}
N -400 -150 -40 -150 {lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=MP4a L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l13 lab=seln}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l14 lab=vdd}
T {injection-path select p (on for sel=1): same as the
ring path so an injected edge has a ring edge delay} 510 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MP3a L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l15 lab=gpa}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l16 lab=vdd}
T {injection input p, same as the ring input; its
gate gpa comes through the pass gate below, at
vdd while deselected} 510 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MN3a L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l17 lab=gna}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l18 lab=vss}
T {injection input n, same as the ring input;
gate gna, at vss while deselected} 510 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN4a L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l19 lab=sel}
C {devices/lab_pin.sym} 420 60 0 0 {name=l20 lab=vss}
T {injection-path select n: same as the ring path
(MN2a), 8x the input width} 510 35 0 0 0.15 0.15 {}
N 420 -460 420 -390 {lab=vp}
N 420 -330 420 -270 {lab=x2a}
C {devices/lab_wire.sym} 420 -300 0 0 {name=l21 lab=x2a}
N 420 -210 420 -150 {lab=outp}
N 420 -150 420 -90 {lab=outp}
N 420 -30 420 30 {lab=y2a}
C {devices/lab_wire.sym} 420 0 0 0 {name=l22 lab=y2a}
N 420 90 420 160 {lab=vn}
N 20 -150 420 -150 {lab=outp}
N 420 -150 1080 -150 {lab=outp}
C {devices/lab_wire.sym} 720 -150 0 0 {name=l23 lab=outp}
T {cross-coupled pair on its own starve (vpx, vnx)} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -360 0 0 {name=MPSX L=0.3 W=31.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -390 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l25 lab=pbiasx}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l26 lab=vdd}
T {cross-coupling p starve on its own line pbiasx: rp_vbias holds its current
at 0.5 of the main starve, so the pair is always weaker than the input
path and strong enough for the differential mode} 1280 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=MNSX L=0.3 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 90 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l28 lab=nbiasx}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l29 lab=vss}
T {cross-coupling n starve on nbiasx, same share; MPSX and MNSX 7/8 of
the first cut with the main starve, so the pair keeps its 0.5} 1280 35 0 0 0.15 0.15 {}
N 1080 -300 1180 -300 {lab=vpx}
N 1180 -300 1280 -300 {lab=vpx}
N 1180 -330 1180 -300 {lab=vpx}
N 1080 -300 1080 -270 {lab=vpx}
N 1280 -300 1280 -270 {lab=vpx}
C {devices/lab_wire.sym} 1230 -300 0 0 {name=l30 lab=vpx}
N 1080 0 1180 0 {lab=vnx}
N 1180 0 1280 0 {lab=vnx}
N 1180 30 1180 0 {lab=vnx}
N 1080 -30 1080 0 {lab=vnx}
N 1280 -30 1280 0 {lab=vnx}
C {devices/lab_wire.sym} 1230 0 0 0 {name=l31 lab=vnx}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 1 {name=MPXa L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l32 lab=vdd}
T {cross-coupled pair at half the input width with a
half-size starve: weaker (0.25 of the input strength,
0.15 lost the differential mode at start) but enough
to reject the latched even mode} 760 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 1 {name=MNXa L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l33 lab=vss}
T {cross-coupled n: half the input n width
(2.5 um), as MPXa is half of MP1a} 760 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -240 0 0 {name=MPXb L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l34 lab=vdd}
T {cross-coupled p, as MPXa} 1370 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -60 0 0 {name=MNXb L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l35 lab=vss}
T {cross-coupled n, as MNXa} 1370 -90 0 0 0.15 0.15 {}
N 1080 -210 1080 -170 {lab=outp}
N 1080 -170 1080 -150 {lab=outp}
N 1080 -150 1080 -90 {lab=outp}
N 1280 -210 1280 -150 {lab=outn}
N 1280 -150 1280 -130 {lab=outn}
N 1280 -130 1280 -90 {lab=outn}
N 1120 -240 1140 -240 {lab=outn}
N 1140 -240 1140 -130 {lab=outn}
N 1140 -130 1140 -60 {lab=outn}
N 1140 -60 1120 -60 {lab=outn}
N 1240 -240 1220 -240 {lab=outp}
N 1220 -240 1220 -170 {lab=outp}
N 1220 -170 1220 -60 {lab=outp}
N 1220 -60 1240 -60 {lab=outp}
N 1080 -170 1220 -170 {lab=outp}
N 1280 -130 1140 -130 {lab=outn}
T {half b, drawn mirrored: injection path (gpb, gnb), left; ring path (inn), right} 1620 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -360 0 1 {name=MP4b L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -360 0 1 {name=l36 lab=seln}
C {devices/lab_pin.sym} 1940 -360 0 0 {name=l37 lab=vdd}
T {injection-path select p (on for sel=1): same as the
ring path so an injected edge has a ring edge delay} 1620 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -240 0 1 {name=MP3b L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -240 0 1 {name=l38 lab=gpb}
C {devices/lab_pin.sym} 1940 -240 0 0 {name=l39 lab=vdd}
T {injection input p, same as the ring input;
gate gpb, at vdd while deselected} 1620 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -60 0 1 {name=MN3b L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -60 0 1 {name=l40 lab=gnb}
C {devices/lab_pin.sym} 1940 -60 0 0 {name=l41 lab=vss}
T {injection input n, same as the ring input;
gate gnb, at vss while deselected} 1620 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 60 0 1 {name=MN4b L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 60 0 1 {name=l42 lab=sel}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l43 lab=vss}
T {injection-path select n: same as the ring path
(MN2b), 8x the input width} 1620 35 0 0 0.15 0.15 {}
N 1940 -460 1940 -390 {lab=vp}
N 1940 -330 1940 -270 {lab=x2b}
C {devices/lab_wire.sym} 1940 -300 0 0 {name=l44 lab=x2b}
N 1940 -210 1940 -150 {lab=outn}
N 1940 -150 1940 -90 {lab=outn}
N 1940 -30 1940 30 {lab=y2b}
C {devices/lab_wire.sym} 1940 0 0 0 {name=l45 lab=y2b}
N 1940 90 1940 160 {lab=vn}
N 1280 -150 1940 -150 {lab=outn}
C {devices/lab_wire.sym} 1560 -150 0 0 {name=l46 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -360 0 1 {name=MP2b L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -360 0 1 {name=l47 lab=sel}
C {devices/lab_pin.sym} 2340 -360 0 0 {name=l48 lab=vdd}
T {ring-path select p (on for sel=0), rail side: static,
8x the input width so its drop is small (half this
width cost about 15 percent of the top frequency)} 2040 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -240 0 1 {name=MP1b L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -240 0 1 {name=l49 lab=inn}
C {devices/lab_pin.sym} 2340 -240 0 0 {name=l50 lab=vdd}
T {ring input p next to the output (the faster order);
2:1 p/n for pfet mobility; nf=2 halves the drain} 2040 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -60 0 1 {name=MN1b L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -60 0 1 {name=l51 lab=inn}
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l52 lab=vss}
T {ring input n next to the output; half of MP1b
(2:1 p/n), nf=2 as MP1b} 2040 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 60 0 1 {name=MN2b L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 60 0 1 {name=l53 lab=seln}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l54 lab=vss}
T {ring-path select n (on for seln=1), rail side,
static, 8x the input width} 2040 35 0 0 0.15 0.15 {}
N 2340 -460 2340 -390 {lab=vp}
N 2340 -330 2340 -270 {lab=x1b}
C {devices/lab_wire.sym} 2340 -300 0 0 {name=l55 lab=x1b}
N 2340 -210 2340 -150 {lab=outn}
N 2340 -150 2340 -90 {lab=outn}
N 2340 -30 2340 30 {lab=y1b}
C {devices/lab_wire.sym} 2340 0 0 0 {name=l56 lab=y1b}
N 2340 90 2340 160 {lab=vn}
N 1940 -150 2340 -150 {lab=outn}
N 2340 -150 2700 -150 {lab=outn}
T {Injection gates: stage 1's injection inputs sit at the reference's levels while the ring path is selected; an input device left on hung its branch's
select junction (x2a, y2b) on the output and made stage 1 about 50 ps slow (spacing bench). Each injection input's gate therefore comes through
a pass gate that is on with sel and is held off (p gate at vdd, n gate at vss) while deselected, so the idle branch is off in every stage whatever its input} -400 400 0 0 0.2 0.2 {}
N -400 520 150 520 {lab=injp}
N 150 520 950 520 {lab=injp}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTPna L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l57 lab=sel}
C {devices/lab_pin.sym} 20 600 0 0 {name=l58 lab=vss}
T {pass gate n to gpa (MP3a's gate, about 17 fF):
with MTPpa it passes the injected edge to the gate
about 25 ps after injp at tt (33 ss, 15 ff; check
deck); ref_t in rp_core is tapped behind a copy of it} -60 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 1 {name=MTPpa L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 600 0 1 {name=l59 lab=seln}
C {devices/lab_pin.sym} 280 600 0 0 {name=l60 lab=vdd}
T {pass gate p to gpa,
2:1 for pfet mobility} 230 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MHPa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l62 lab=sel}
C {devices/lab_pin.sym} 520 600 0 0 {name=l63 lab=vdd}
T {holds gpa at vdd while deselected (MP3a off);
small: it only holds a static node} 460 655 0 0 0.15 0.15 {}
N 150 520 150 570 {lab=injp}
N 20 570 150 570 {lab=injp}
N 150 570 280 570 {lab=injp}
N 20 630 280 630 {lab=gpa}
N 280 630 520 630 {lab=gpa}
N 520 630 640 630 {lab=gpa}
C {devices/lab_pin.sym} 640 630 0 1 {name=l64 lab=gpa}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MTNna L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=sel}
C {devices/lab_pin.sym} 820 600 0 0 {name=l66 lab=vss}
T {pass gate n to gna (MN3a's gate, half of gpa's
load): half the width; its edge arrives about
35 ps after injp at tt (42 ss, 23 ff), about
9 ps after gpa's} 740 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 1 {name=MTNpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l67 lab=seln}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l68 lab=vdd}
T {pass gate p to gna, 2:1 for pfet
mobility (half MTPpa, as MTNna
is half MTPna)} 1030 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MHNa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 690 1320 720 {lab=vss}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l70 lab=seln}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l71 lab=vss}
T {holds gna at vss while deselected
(MN3a off); small, as MHPa: it
only holds a static node} 1360 700 0 0 0.15 0.15 {}
N 950 520 950 570 {lab=injp}
N 820 570 950 570 {lab=injp}
N 950 570 1080 570 {lab=injp}
N 820 630 1080 630 {lab=gna}
N 1080 630 1320 630 {lab=gna}
N 1320 630 1440 630 {lab=gna}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l72 lab=gna}
N -400 920 150 920 {lab=injn}
N 150 920 950 920 {lab=injn}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MTPnb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l73 lab=sel}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l74 lab=vss}
T {pass gate n to gpb (MP3b's gate), as MTPna} -60 1055 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 1 {name=MTPpb L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l75 lab=seln}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l76 lab=vdd}
T {pass gate p to gpb,
as MTPpa} 230 1055 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MHPb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l78 lab=sel}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l79 lab=vdd}
T {holds gpb at vdd while deselected,
as MHPa} 460 1055 0 0 0.15 0.15 {}
N 150 920 150 970 {lab=injn}
N 20 970 150 970 {lab=injn}
N 150 970 280 970 {lab=injn}
N 20 1030 280 1030 {lab=gpb}
N 280 1030 520 1030 {lab=gpb}
N 520 1030 640 1030 {lab=gpb}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l80 lab=gpb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MTNnb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l81 lab=sel}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l82 lab=vss}
T {pass gate n to gnb (MN3b's gate), as MTNna} 740 1055 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 1 {name=MTNpb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l83 lab=seln}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l84 lab=vdd}
T {pass gate p to gnb,
as MTNpa} 1030 1055 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1060 0 0 {name=MHNb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 1090 1320 1120 {lab=vss}
C {devices/lab_pin.sym} 1320 1120 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l86 lab=seln}
C {devices/lab_pin.sym} 1320 1060 0 0 {name=l87 lab=vss}
T {holds gnb at vss while deselected,
as MHNa} 1360 1100 0 0 0.15 0.15 {}
N 950 920 950 970 {lab=injn}
N 820 970 950 970 {lab=injn}
N 950 970 1080 970 {lab=injn}
N 820 1030 1080 1030 {lab=gnb}
N 1080 1030 1320 1030 {lab=gnb}
N 1320 1030 1440 1030 {lab=gnb}
C {devices/lab_pin.sym} 1440 1030 0 1 {name=l88 lab=gnb}
