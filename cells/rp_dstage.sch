v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_dstage: pseudo-differential current-starved stage, transistor 2:1 select at the input (sel=1: injp/injn, else inp/inn), starved weak cross-coupling; outp = not(selected p input)} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=injp}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=injn}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -700 -100 0 0 {name=p6 lab=seln}
C {devices/opin.sym} -700 -60 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -700 -20 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -700 20 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} -700 60 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} -700 100 0 0 {name=p13 lab=pbiasx}
C {devices/ipin.sym} -700 140 0 0 {name=p14 lab=nbiasx}
C {devices/iopin.sym} -700 180 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -700 220 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS L=0.3 W=63 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {main p starve, shared by both halves (one rising edge at a time); L=0.3 (>= 0.3), 18.9 um2 of gate for delay matching (DR-10); mirrors pbias. 7/8 of the first cut (72 um): with stage 1's idle load gone the ring ran about 10 percent faster in range 0 (ff, vmid: 430 MHz against the 400 MHz the slowest band must reach)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNS L=0.3 W=21 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=vn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {main n starve, shared by both halves; L=0.3, 6.3 um2; mirrors nbias; 7/8 of the first cut, as MPS} 360 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2a L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=vp}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 lab=x1a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 lab=sel}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {ring-path select p (on for sel=0), rail side: static, 8x the input width so its drop is small (half this width cost about 15 percent of the top frequency)} 780 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP1a L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=x1a}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {ring input p next to the output (the faster order); 2:1 p/n for pfet mobility; nf=2 halves the drain} 1200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN1a L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 lab=y1a}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {ring input n next to the output} 1620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN2a L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=y1a}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 lab=vn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 lab=seln}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {ring-path select n (on for seln=1), rail side, static, 8x the input width} 2040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP4a L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=vp}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 lab=x2a}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=seln}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {injection-path select p (on for sel=1): same as the ring path so an injected edge has a ring edge delay} -60 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MP3a L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 lab=x2a}
C {devices/lab_pin.sym} 440 290 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 400 260 0 0 {name=l31 lab=gpa}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=vdd}
T {injection input p, same as the ring input; its gate gpa comes through the pass gate below, at vdd while deselected} 360 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MN3a L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 860 290 0 0 {name=l34 lab=y2a}
C {devices/lab_pin.sym} 820 260 0 0 {name=l35 lab=gna}
C {devices/lab_pin.sym} 860 260 0 0 {name=l36 lab=vss}
T {injection input n, same as the ring input; gate gna, at vss while deselected} 780 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MN4a L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 lab=y2a}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l38 lab=vn}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l39 lab=sel}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l40 lab=vss}
T {injection-path select n} 1200 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MP2b L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l41 lab=vp}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l42 lab=x1b}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l43 lab=sel}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l44 lab=vdd}
T {ring-path select p (on for sel=0), rail side: static, 8x the input width so its drop is small (half this width cost about 15 percent of the top frequency)} 1620 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MP1b L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l45 lab=x1b}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l47 lab=inn}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l48 lab=vdd}
T {ring input p next to the output (the faster order); 2:1 p/n for pfet mobility; nf=2 halves the drain} 2040 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN1b L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 20 550 0 0 {name=l50 lab=y1b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {ring input n next to the output} -60 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MN2b L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l53 lab=y1b}
C {devices/lab_pin.sym} 440 550 0 0 {name=l54 lab=vn}
C {devices/lab_pin.sym} 400 520 0 0 {name=l55 lab=seln}
C {devices/lab_pin.sym} 440 520 0 0 {name=l56 lab=vss}
T {ring-path select n (on for seln=1), rail side, static, 8x the input width} 360 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MP4b L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l57 lab=vp}
C {devices/lab_pin.sym} 860 550 0 0 {name=l58 lab=x2b}
C {devices/lab_pin.sym} 820 520 0 0 {name=l59 lab=seln}
C {devices/lab_pin.sym} 860 520 0 0 {name=l60 lab=vdd}
T {injection-path select p (on for sel=1): same as the ring path so an injected edge has a ring edge delay} 780 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MP3b L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l61 lab=x2b}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l63 lab=gpb}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 lab=vdd}
T {injection input p, same as the ring input; gate gpb, at vdd while deselected} 1200 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MN3b L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l66 lab=y2b}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l67 lab=gnb}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l68 lab=vss}
T {injection input n, same as the ring input; gate gnb, at vss while deselected} 1620 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MN4b L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l69 lab=y2b}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l70 lab=vn}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l71 lab=sel}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l72 lab=vss}
T {injection-path select n} 2040 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPSX L=0.3 W=31.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l74 lab=vpx}
C {devices/lab_pin.sym} -20 780 0 0 {name=l75 lab=pbiasx}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {cross-coupling p starve on its own line pbiasx: rp_vbias holds its current at 0.5 of the main starve, so the pair is always weaker than the input path and strong enough for the differential mode} -60 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MNSX L=0.3 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l77 lab=vnx}
C {devices/lab_pin.sym} 440 810 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 400 780 0 0 {name=l79 lab=nbiasx}
C {devices/lab_pin.sym} 440 780 0 0 {name=l80 lab=vss}
T {cross-coupling n starve on nbiasx, same share; MPSX and MNSX 7/8 of the first cut with the main starve, so the pair keeps its 0.5} 360 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MPXa L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l81 lab=vpx}
C {devices/lab_pin.sym} 860 810 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 820 780 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 860 780 0 0 {name=l84 lab=vdd}
T {cross-coupled pair at half the input width with a half-size starve: weaker (0.25 of the input strength, 0.15 lost the differential mode at start) but enough to reject the latched even mode} 780 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MNXa L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l86 lab=vnx}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l88 lab=vss}
T {cross-coupled n} 1200 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=MPXb L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l89 lab=vpx}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l90 lab=outn}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l92 lab=vdd}
T {cross-coupled p} 1620 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MNXb L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l93 lab=outn}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l94 lab=vnx}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l95 lab=outp}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l96 lab=vss}
T {cross-coupled n} 2040 825 0 0 0.15 0.15 {}
T {Injection gates: stage 1's injection inputs sit at the reference's levels while the ring path is selected; an input device left on hung its branch's select junction (x2a, y2b) on the output and made stage 1 about 50 ps slow (spacing bench). Each injection input's gate therefore comes through a pass gate that is on with sel and is held off (p gate at vdd, n gate at vss) while deselected, so the idle branch is off in every stage whatever its input} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MTPna L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=injp}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l98 lab=gpa}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l99 lab=sel}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {pass gate n to gpa (MP3a's gate, about 17 fF): with MTPpa it passes the injected edge to the gate about 25 ps after injp at tt (33 ss, 15 ff; check deck); ref_t in rp_core is tapped behind a copy of it} -60 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MTPpa L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l101 lab=injp}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l102 lab=gpa}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l103 lab=seln}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l104 lab=vdd}
T {pass gate p to gpa, 2:1 for pfet mobility} 360 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1040 0 0 {name=MHPa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l106 lab=gpa}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l107 lab=sel}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l108 lab=vdd}
T {holds gpa at vdd while deselected (MP3a off); small: it only holds a static node} 780 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MTNna L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l109 lab=injp}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l110 lab=gna}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l111 lab=sel}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l112 lab=vss}
T {pass gate n to gna (MN3a's gate, half of gpa's load): half the width; its edge arrives about 35 ps after injp at tt (42 ss, 23 ff), about 9 ps after gpa's} 1200 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MTNpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l113 lab=injp}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l114 lab=gna}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l115 lab=seln}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l116 lab=vdd}
T {pass gate p to gna} 1620 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MHNa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l117 lab=gna}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l119 lab=seln}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l120 lab=vss}
T {holds gna at vss while deselected (MN3a off)} 2040 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MTPnb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=injn}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l122 lab=gpb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l123 lab=sel}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {pass gate n to gpb (MP3b's gate), as MTPna} -60 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MTPpb L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l125 lab=injn}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l126 lab=gpb}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l127 lab=seln}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l128 lab=vdd}
T {pass gate p to gpb} 360 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=MHPb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l130 lab=gpb}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l131 lab=sel}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l132 lab=vdd}
T {holds gpb at vdd while deselected} 780 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MTNnb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l133 lab=injn}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l134 lab=gnb}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l135 lab=sel}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l136 lab=vss}
T {pass gate n to gnb (MN3b's gate)} 1200 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MTNpb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l137 lab=injn}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l138 lab=gnb}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l139 lab=seln}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l140 lab=vdd}
T {pass gate p to gnb} 1620 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MHNb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l141 lab=gnb}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l143 lab=seln}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l144 lab=vss}
T {holds gnb at vss while deselected} 2040 1345 0 0 0.15 0.15 {}
