v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_dstage: pseudo-differential current-fed stage. Every p source and n-well sits on the ring supply vr, which the line feeds with one current;
sel=0 selects the ring inputs (inp, inn), sel=1 the injection inputs (injap/injan, injbp/injbn); outp = not(selected p input). No vdd pin.} -400 -820 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -610 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=injap}
C {devices/ipin.sym} -400 -550 0 0 {name=p4 lab=injan}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=injbp}
C {devices/ipin.sym} -400 -490 0 0 {name=p6 lab=injbn}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=sel}
C {devices/ipin.sym} -400 -430 0 0 {name=p8 lab=seln}
C {devices/opin.sym} -200 -640 0 0 {name=p9 lab=outp}
C {devices/opin.sym} -200 -610 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -200 -580 0 0 {name=p11 lab=vr}
C {devices/iopin.sym} -200 -550 0 0 {name=p12 lab=vss}
T {Sizes are the first cut of the current-fed ring (short decks, schematic, 15 fF of wiring a node: 877 MHz at ss at 1.3 mA, vr 1.55 V);
the layout script (layout/rp_dstage.tcl) holds the same widths as its parameters, and they are set again from the extracted node.
All L = 0.15. Junctions (ad, as, pd, ps) are the drawing's: the input devices of a half share one diffusion (injection finger, out, input
finger, x1, input finger, out, injection finger), each select pair one diffusion (four sel fingers, four seln fingers), the two
cross-coupled devices of each type one diffusion with their source between them.} -400 -380 0 0 0.15 0.15 {}
T {half a: ring path, injection path, cross-coupled device} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP2a L=0.15 W=48 nf=4 mult=1 ad=9.36 pd=49.56 as=10.74 ps=61.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l1 lab=sel}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 lab=vr}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=vr}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 lab=x1a}
T {ring-path select p (on for sel=0): 4x the input,
so its drop from vr is small; static} 110 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1a L=0.15 W=12 nf=2 mult=1 ad=2.34 pd=12.78 as=2.34 ps=12.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=x1a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=vr}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=outp}
T {ring input p next to the output; 2:1 p/n for
pfet mobility; its drains shared with MP3a's} 110 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1a L=0.15 W=6 nf=2 mult=1 ad=1.17 pd=6.78 as=1.17 ps=6.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 20 90 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 20 120 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=y1a}
T {ring input n next to the output, half of MP1a;
3 um fingers (2.0 um at L 0.15 is off the ss bin)} 110 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2a L=0.15 W=24 nf=4 mult=1 ad=4.68 pd=25.56 as=5.37 ps=31.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 240 0 0 {name=l13 lab=seln}
C {devices/lab_pin.sym} 20 210 0 1 {name=l14 lab=y1a}
C {devices/lab_pin.sym} 20 240 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l16 lab=vss}
T {ring-path select n (on for seln=1), 4x the input; static} 110 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP4a L=0.15 W=48 nf=4 mult=1 ad=9.36 pd=49.56 as=10.74 ps=61.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l17 lab=seln}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l18 lab=vr}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l19 lab=vr}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l20 lab=x2a}
T {injection-path select p (on for sel=1), as MP2a
so that an injected edge has a ring edge's delay} 710 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3a L=0.15 W=12 nf=2 mult=1 ad=2.34 pd=12.78 as=3.72 ps=25.24 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=injap}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l22 lab=x2a}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 lab=vr}
C {devices/lab_pin.sym} 620 30 0 1 {name=l24 lab=outp}
T {injection input p, as MP1a, on MP1a's drains;
held off at vr in stages 2..4} 710 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN3a L=0.15 W=6 nf=2 mult=1 ad=1.17 pd=6.78 as=1.86 ps=13.24 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l25 lab=injan}
C {devices/lab_pin.sym} 620 90 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 620 120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l28 lab=y2a}
T {injection input n, as MN1a, on MN1a's drains;
held off at vss in stages 2..4} 710 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MN4a L=0.15 W=24 nf=4 mult=1 ad=4.68 pd=25.56 as=5.37 ps=31.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 240 0 0 {name=l29 lab=sel}
C {devices/lab_pin.sym} 620 210 0 1 {name=l30 lab=y2a}
C {devices/lab_pin.sym} 620 240 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 270 0 1 {name=l32 lab=vss}
T {injection-path select n, as MN2a} 710 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPXa L=0.15 W=4.5 nf=1 mult=1 ad=1.395 pd=9.62 as=0.8775 ps=4.89 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l34 lab=vr}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 lab=vr}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l36 lab=outp}
T {cross-coupled p: keeps outp and outn apart and
steepens the edge; 3/8 of the input width, weak
enough that the input always wins} 1310 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MNXa L=0.15 W=2.5 nf=1 mult=1 ad=0.775 pd=5.62 as=0.4875 ps=2.89 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l38 lab=outp}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l40 lab=vss}
T {cross-coupled n, about MPXa's strength} 1310 90 0 0 0.15 0.15 {}
T {half b: the same devices on inn, outn, injbp, injbn, partner outp} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP2b L=0.15 W=48 nf=4 mult=1 ad=9.36 pd=49.56 as=10.74 ps=61.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 480 0 0 {name=l41 lab=sel}
C {devices/lab_pin.sym} 20 450 0 1 {name=l42 lab=vr}
C {devices/lab_pin.sym} 20 480 0 1 {name=l43 lab=vr}
C {devices/lab_pin.sym} 20 510 0 1 {name=l44 lab=x1b}
T {as MP2a} 110 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1b L=0.15 W=12 nf=2 mult=1 ad=2.34 pd=12.78 as=2.34 ps=12.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 20 570 0 1 {name=l46 lab=x1b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l47 lab=vr}
C {devices/lab_pin.sym} 20 630 0 1 {name=l48 lab=outn}
T {as MP1a} 110 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN1b L=0.15 W=6 nf=2 mult=1 ad=1.17 pd=6.78 as=1.17 ps=6.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 20 690 0 1 {name=l50 lab=outn}
C {devices/lab_pin.sym} 20 720 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l52 lab=y1b}
T {as MN1a} 110 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN2b L=0.15 W=24 nf=4 mult=1 ad=4.68 pd=25.56 as=5.37 ps=31.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l53 lab=seln}
C {devices/lab_pin.sym} 20 810 0 1 {name=l54 lab=y1b}
C {devices/lab_pin.sym} 20 840 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 870 0 1 {name=l56 lab=vss}
T {as MN2a} 110 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MP4b L=0.15 W=48 nf=4 mult=1 ad=9.36 pd=49.56 as=10.74 ps=61.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 480 0 0 {name=l57 lab=seln}
C {devices/lab_pin.sym} 620 450 0 1 {name=l58 lab=vr}
C {devices/lab_pin.sym} 620 480 0 1 {name=l59 lab=vr}
C {devices/lab_pin.sym} 620 510 0 1 {name=l60 lab=x2b}
T {as MP4a} 710 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP3b L=0.15 W=12 nf=2 mult=1 ad=2.34 pd=12.78 as=3.72 ps=25.24 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 600 0 0 {name=l61 lab=injbp}
C {devices/lab_pin.sym} 620 570 0 1 {name=l62 lab=x2b}
C {devices/lab_pin.sym} 620 600 0 1 {name=l63 lab=vr}
C {devices/lab_pin.sym} 620 630 0 1 {name=l64 lab=outn}
T {as MP3a} 710 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MN3b L=0.15 W=6 nf=2 mult=1 ad=1.17 pd=6.78 as=1.86 ps=13.24 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 720 0 0 {name=l65 lab=injbn}
C {devices/lab_pin.sym} 620 690 0 1 {name=l66 lab=outn}
C {devices/lab_pin.sym} 620 720 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 750 0 1 {name=l68 lab=y2b}
T {as MN3a} 710 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 0 {name=MN4b L=0.15 W=24 nf=4 mult=1 ad=4.68 pd=25.56 as=5.37 ps=31.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 840 0 0 {name=l69 lab=sel}
C {devices/lab_pin.sym} 620 810 0 1 {name=l70 lab=y2b}
C {devices/lab_pin.sym} 620 840 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 870 0 1 {name=l72 lab=vss}
T {as MN4a} 710 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPXb L=0.15 W=4.5 nf=1 mult=1 ad=1.395 pd=9.62 as=0.8775 ps=4.89 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l74 lab=vr}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l75 lab=vr}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l76 lab=outn}
T {as MPXa} 1310 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNXb L=0.15 W=2.5 nf=1 mult=1 ad=0.775 pd=5.62 as=0.4875 ps=2.89 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l78 lab=outn}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l80 lab=vss}
T {as MNXa} 1310 690 0 0 0.15 0.15 {}
