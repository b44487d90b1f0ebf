v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_refbuf: complementary reference edges with matched timing and a ring node's slew} -200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=r1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input inverter: 1/2 um, sees the reference through the pad's source impedance} 100 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l5 lab=r1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {p half of M1n: about twice its width for matched rise and fall} 620 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=pa}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=r1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {refp path, 1 of 3} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l13 lab=pa}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=r1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {p half of M2n: about twice its width for matched rise and fall} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M3n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=pa}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l20 lab=vss}
T {refp path, 2 of 3} 2180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M3p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l22 lab=pa}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l24 lab=vdd}
T {p half of M3n: about twice its width for matched rise and fall} 2700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4n L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=refp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {refp driver: sized for a ring node's slew (50-80 ps 20-80%) into its load} 100 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=M4p L=0.15 W=2.99 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l29 lab=refp}
C {devices/lab_pin.sym} 500 220 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 540 190 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 540 220 0 0 {name=l32 lab=vdd}
T {p half of M4n: about twice its width for matched rise and fall} 620 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M5n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l33 lab=na}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 lab=r1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 lab=vss}
T {refn path, 1 of 2; wider than the refp path's (it drives the pass gate) to equalise the two paths} 1140 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=M5p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l37 lab=na}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l38 lab=r1}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l40 lab=vdd}
T {p half of M5n: about twice its width for matched rise and fall} 1660 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=M6n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l43 lab=na}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l44 lab=vss}
T {always-on pass gate: stands in for the refp path's extra inverter} 2180 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=M6p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l45 lab=na}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2620 190 0 0 {name=l47 lab=nb}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l48 lab=vdd}
T {p half of the always-on pass gate, with M6n} 2700 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M7n L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=refn}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {refn driver, as M4} 100 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M7p L=0.15 W=2.99 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 0 {name=l53 lab=refn}
C {devices/lab_pin.sym} 500 440 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 540 410 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 540 440 0 0 {name=l56 lab=vdd}
T {p half of M7n: about twice its width for matched rise and fall} 620 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=M8n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l60 lab=vss}
T {weak cross-coupled pair: pulls pb and nb to cross at mid-swing (skew trim)} 1140 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=M8p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l64 lab=vdd}
T {p half of M8n: about twice its width for matched rise and fall} 1660 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=M9n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l65 lab=pb}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l68 lab=vss}
T {the other half of the weak cross-coupled pair, as M8} 2180 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 440 0 0 {name=M9p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l69 lab=pb}
C {devices/lab_pin.sym} 2580 440 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 2620 410 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2620 440 0 0 {name=l72 lab=vdd}
T {p half of M9n: about twice its width for matched rise and fall} 2700 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M12n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=refn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=refp}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
T {weak cross-coupled pair on the outputs: aligns refp's and refn's crossings} 100 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=M12p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l77 lab=refn}
C {devices/lab_pin.sym} 500 660 0 0 {name=l78 lab=refp}
C {devices/lab_pin.sym} 540 630 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 540 660 0 0 {name=l80 lab=vdd}
T {p half of M12n: about twice its width for matched rise and fall} 620 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=M13n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l81 lab=refp}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l82 lab=refn}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l84 lab=vss}
T {the other half of the output cross-coupled pair, as M12} 1140 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M13p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l85 lab=refp}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l86 lab=refn}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l88 lab=vdd}
T {p half of M13n: about twice its width for matched rise and fall} 1660 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=M10n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l89 lab=dmy1}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l90 lab=refn}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l92 lab=vss}
T {dummy load on refn standing for the rp_spbuf tap on refp, drawn as a 1/2 um inverter; rp_spbuf's own input is 0.5/1.1 um, so refn is loaded a little more than refp (open, part of the skew budget miss)} 2180 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 660 0 0 {name=M10p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 690 0 0 {name=l93 lab=dmy1}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l94 lab=refn}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2620 660 0 0 {name=l96 lab=vdd}
T {p half of M10n: about twice its width for matched rise and fall} 2700 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M11n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l97 lab=dmy2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=refn}
C {devices/lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
T {second dummy, as M10: the refp side also carries stage 1's injection input} 100 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=M11p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 910 0 0 {name=l101 lab=dmy2}
C {devices/lab_pin.sym} 500 880 0 0 {name=l102 lab=refn}
C {devices/lab_pin.sym} 540 850 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 540 880 0 0 {name=l104 lab=vdd}
T {p half of M11n: about twice its width for matched rise and fall} 620 920 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=refp}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=refn}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
