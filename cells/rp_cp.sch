v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_cp: current-steering pump, Icp = (ics + 1) iref, unity-gain buffer on the off branch, 1 pF MIM integrator, nine-level preset from a poly ladder between buffered vlo and vhi} -200 -400 0 0 0.3 0.3 {}
T {bias and the switched up sources} -200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for iref from rp_ibias; L 2 for output resistance, W/L 6: Vdsat about 0.2 V} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {copy of iref into the n diode} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {n diode, unit of the sinks} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=p0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {up source, unit always on: I_unit = iref} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 lab=p0}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {always on: the same drop as the switched units' switches} 1640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M3B L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {ics0: one unit} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l25 lab=sp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=ics0b}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l27 lab=p1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {switch, static; W scaled with its units} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M3C L=2 W=12 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 lab=p2}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {ics1: two units} 2840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MS2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l33 lab=sp}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l34 lab=ics1b}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l35 lab=p2}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l36 lab=vdd}
T {switch} 3240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M3D L=2 W=12 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l37 lab=p3}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l40 lab=vdd}
T {ics2: four units} 3640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MS3 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l41 lab=sp}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l42 lab=ics2b}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l43 lab=p3}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l44 lab=vdd}
T {switch} 4040 40 0 0 0.15 0.15 {}
T {the switched down sinks and the ics inverters} -200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 lab=n0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 lab=vss}
T {down sink, unit always on} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l49 lab=sn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l51 lab=n0}
C {devices/lab_pin.sym} 420 300 0 0 {name=l52 lab=vss}
T {always on, as MS0} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4B L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l53 lab=n1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 820 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l56 lab=vss}
T {ics0: one unit} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l57 lab=sn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=ics0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 lab=n1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 lab=vss}
T {switch} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M4C L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l61 lab=n2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l64 lab=vss}
T {ics1: two units} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l65 lab=sn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l66 lab=ics1}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l67 lab=n2}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l68 lab=vss}
T {switch} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M4D L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l69 lab=n3}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l72 lab=vss}
T {ics2: four units} 2440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l73 lab=sn}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l74 lab=ics2}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l75 lab=n3}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l76 lab=vss}
T {switch} 2840 340 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 3200 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 300 0 0 {name=l77 lab=ics0}
C {devices/lab_pin.sym} 3240 300 0 0 {name=l78 lab=ics0b}
C {sky130_stdcells/inv_1.sym} 3600 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 300 0 0 {name=l79 lab=ics1}
C {devices/lab_pin.sym} 3640 300 0 0 {name=l80 lab=ics1b}
C {sky130_stdcells/inv_1.sym} 4000 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3960 300 0 0 {name=l81 lab=ics2}
C {devices/lab_pin.sym} 4040 300 0 0 {name=l82 lab=ics2b}
T {gates of the p switches; static} 3160 340 0 0 0.15 0.15 {}
T {steering switches and their drivers} -200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l83 lab=vo}
C {devices/lab_pin.sym} -20 600 0 0 {name=l84 lab=gp_on}
C {devices/lab_pin.sym} 20 570 0 0 {name=l85 lab=sp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l86 lab=vdd}
T {up to the output; W 8 for 8 units with under 30 mV} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l87 lab=vdum}
C {devices/lab_pin.sym} 380 600 0 0 {name=l88 lab=gp_off}
C {devices/lab_pin.sym} 420 570 0 0 {name=l89 lab=sp}
C {devices/lab_pin.sym} 420 600 0 0 {name=l90 lab=vdd}
T {up to the off branch, as M5} 440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l91 lab=vo}
C {devices/lab_pin.sym} 780 600 0 0 {name=l92 lab=gn_on}
C {devices/lab_pin.sym} 820 630 0 0 {name=l93 lab=sn}
C {devices/lab_pin.sym} 820 600 0 0 {name=l94 lab=vss}
T {down to the output} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l95 lab=vdum}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l96 lab=gn_off}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l97 lab=sn}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l98 lab=vss}
T {down to the off branch, as M7} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l99 lab=gp_on}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l100 lab=up}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l102 lab=vss}
T {p-side driver: strong pull-down, weak pull-up, so the pair crosses low (both on)} 1640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l103 lab=gp_on}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l104 lab=up}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l106 lab=vdd}
T {its weak pull-up} 2040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l107 lab=gp_off}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l108 lab=upb}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l110 lab=vss}
T {as M16} 2440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l111 lab=gp_off}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l112 lab=upb}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l114 lab=vdd}
T {as M17} 2840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l115 lab=gn_on}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l116 lab=dnb}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l118 lab=vss}
T {n-side driver: weak pull-down, strong pull-up, so the pair crosses high (both on)} 3240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l119 lab=gn_on}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l120 lab=dnb}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l122 lab=vdd}
T {its strong pull-up} 3640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l123 lab=gn_off}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l124 lab=dn}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l126 lab=vss}
T {as M20} 4040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l127 lab=gn_off}
C {devices/lab_pin.sym} -20 900 0 0 {name=l128 lab=dn}
C {devices/lab_pin.sym} 20 870 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l130 lab=vdd}
T {as M21} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M24 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l131 lab=vctrl}
C {devices/lab_pin.sym} 380 900 0 0 {name=l132 lab=en}
C {devices/lab_pin.sym} 420 930 0 0 {name=l133 lab=vo}
C {devices/lab_pin.sym} 420 900 0 0 {name=l134 lab=vss}
T {enable pass gate n: with M25 about 200 ohm, 30 mV at 8 units} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M25 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l135 lab=vo}
C {devices/lab_pin.sym} 780 900 0 0 {name=l136 lab=enb}
C {devices/lab_pin.sym} 820 870 0 0 {name=l137 lab=vctrl}
C {devices/lab_pin.sym} 820 900 0 0 {name=l138 lab=vdd}
T {enable pass gate p} 840 940 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1200 900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 900 0 0 {name=l139 lab=preset}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l140 lab=presetb}
T {static} 1160 940 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 900 0 0 {name=l141 lab=cp_en}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l142 lab=cpenb}
C {sky130_stdcells/nor2_1.sym} 2000 900 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 880 0 0 {name=l143 lab=cpenb}
C {devices/lab_pin.sym} 1940 920 0 0 {name=l144 lab=preset}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l145 lab=en}
T {en = cp_en and not preset: no pump current while preset drives vctrl} 1940 960 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2400 900 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 900 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 2440 900 0 0 {name=l147 lab=enb}
T {off-branch buffer (vdum follows vctrl) and the integrator} -200 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l148 lab=oa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l149 lab=vctrl}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l150 lab=tail}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l151 lab=vss}
T {+ input, lvt for the window's low end} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l152 lab=vdum}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l153 lab=vdum}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l154 lab=tail}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l155 lab=vss}
T {- input = output} 440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M11 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l156 lab=oa}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l157 lab=oa}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l159 lab=vdd}
T {mirror diode} 840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M12 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l160 lab=vdum}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l161 lab=oa}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l163 lab=vdd}
T {mirror out} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M13 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l164 lab=tail}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l165 lab=nb}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l167 lab=vss}
T {tail 2 iref: recovers the off branch after a long pulse} 1640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l168 lab=vdum}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l169 lab=vss}
T {1 pF on the off branch, as the integrator} 2040 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l171 lab=vss}
T {C_int 1 pF: iref / C_int = 10 V/us, so ics 0..7 puts alpha Icp / C_int near 10.6 /V/us for alpha 0.2..0.8 /V; and the preset ladder charges it in tens of ns} 2440 1240 0 0 0.15 0.15 {}
T {vhi buffer: n pair into a p common-source output (vh sits 0.5 V under vdd)} -200 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MA1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l172 lab=ha}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l173 lab=vh}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l174 lab=ht}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l175 lab=vss}
T {feedback input on the diode side (the output stage inverts)} 40 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MA2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l176 lab=hg}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l177 lab=vhi}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l178 lab=ht}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l179 lab=vss}
T {vhi from rp_vwin: a gate only} 440 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MA3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l180 lab=ha}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l181 lab=ha}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l183 lab=vdd}
T {mirror diode} 840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l184 lab=hg}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l185 lab=ha}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l187 lab=vdd}
T {mirror out} 1240 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MA5 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l188 lab=ht}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l189 lab=nb}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l191 lab=vss}
T {tail iref} 1640 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MA6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l192 lab=vh}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l193 lab=hg}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l195 lab=vdd}
T {output: sources the ladder (18 uA) and the preset's charge; W/L 16 matches the diode's Vsg} 2040 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MA7 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l196 lab=vh}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l197 lab=nb}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l199 lab=vss}
T {2 iref sink: vh recovers after the preset pushes charge in} 2440 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1500 0 0 {name=CA1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l200 lab=hg}
C {devices/lab_pin.sym} 2800 1530 0 0 {name=l201 lab=vh}
T {Miller 0.3 pF: splits the poles, unity gain near 30 MHz} 2840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=CA2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1470 0 0 {name=l202 lab=vh}
C {devices/lab_pin.sym} 3200 1530 0 0 {name=l203 lab=vss}
T {1 pF reservoir for the preset's first nanoseconds} 3240 1540 0 0 0.15 0.15 {}
T {vlo buffer: p pair into an n common-source output (vl sits 0.5 V above vss)} -200 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l204 lab=la}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l205 lab=vl}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l206 lab=lt}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l207 lab=vdd}
T {feedback input on the diode side} 40 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l208 lab=lg}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l209 lab=vlo}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l210 lab=lt}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l211 lab=vdd}
T {vlo from rp_vwin: a gate only} 440 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MB3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l212 lab=la}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l213 lab=la}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l215 lab=vss}
T {mirror diode} 840 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MB4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l216 lab=lg}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l217 lab=la}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l219 lab=vss}
T {mirror out} 1240 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MB5 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l220 lab=lt}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l221 lab=iref}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l223 lab=vdd}
T {tail iref} 1640 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MB6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l224 lab=vl}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l225 lab=lg}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l227 lab=vss}
T {output: sinks the ladder and the preset's charge; W/L 8 matches the diode's Vgs} 2040 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MB7 L=2 W=12 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l228 lab=vl}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l229 lab=iref}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l231 lab=vdd}
T {2 iref source: vl recovers after the preset pulls charge out} 2440 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1800 0 0 {name=CB1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1770 0 0 {name=l232 lab=lg}
C {devices/lab_pin.sym} 2800 1830 0 0 {name=l233 lab=vl}
T {Miller 0.3 pF} 2840 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1800 0 0 {name=CB2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1770 0 0 {name=l234 lab=vl}
C {devices/lab_pin.sym} 3200 1830 0 0 {name=l235 lab=vss}
T {1 pF reservoir} 3240 1840 0 0 0.15 0.15 {}
T {ladder vl..vh: eight equal high_po units (about 4.9 kohm, 1 x 15 um), taps t1..t7; 20 uA, tap resistance at most 10 kohm} -200 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R1 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l236 lab=vl}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l237 lab=t1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=R2 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l239 lab=t1}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l240 lab=t2}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=R3 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l242 lab=t2}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l243 lab=t3}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R4 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l245 lab=t3}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l246 lab=t4}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R5 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l248 lab=t4}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l249 lab=t5}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2100 0 0 {name=R6 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l251 lab=t5}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l252 lab=t6}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 2100 0 0 {name=R7 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l254 lab=t6}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l255 lab=t7}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 2100 0 0 {name=R8 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 2070 0 0 {name=l257 lab=t7}
C {devices/lab_pin.sym} 2800 2130 0 0 {name=l258 lab=vh}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l259 lab=vss}
T {tap switches: one transmission gate a tap onto vctrl (n 2 um, p 4 um: about 1.5 kohm)} -200 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MT0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l260 lab=vl}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l261 lab=z0}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l262 lab=vctrl}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MP0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l264 lab=vctrl}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l265 lab=zb0}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l266 lab=vl}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l267 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MT1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l268 lab=t1}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l269 lab=z1}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l270 lab=vctrl}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l272 lab=vctrl}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l273 lab=zb1}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l274 lab=t1}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l275 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MT2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l276 lab=t2}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l277 lab=z2}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l278 lab=vctrl}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l280 lab=vctrl}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l281 lab=zb2}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l282 lab=t2}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l283 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MT3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l284 lab=t3}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l285 lab=z3}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l286 lab=vctrl}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l288 lab=vctrl}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l289 lab=zb3}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l290 lab=t3}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l291 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MT4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l292 lab=t4}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l293 lab=z4}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l294 lab=vctrl}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l296 lab=vctrl}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l297 lab=zb4}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l298 lab=t4}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l299 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MT5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l300 lab=t5}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l301 lab=z5}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l302 lab=vctrl}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2700 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l304 lab=vctrl}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l305 lab=zb5}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l306 lab=t5}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l307 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MT6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l308 lab=t6}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l309 lab=z6}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l310 lab=vctrl}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2730 0 0 {name=l312 lab=vctrl}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l313 lab=zb6}
C {devices/lab_pin.sym} 2420 2670 0 0 {name=l314 lab=t6}
C {devices/lab_pin.sym} 2420 2700 0 0 {name=l315 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2400 0 0 {name=MT7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 0 0 {name=l316 lab=t7}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l317 lab=z7}
C {devices/lab_pin.sym} 2820 2430 0 0 {name=l318 lab=vctrl}
C {devices/lab_pin.sym} 2820 2400 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2700 0 0 {name=MP7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2730 0 0 {name=l320 lab=vctrl}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l321 lab=zb7}
C {devices/lab_pin.sym} 2820 2670 0 0 {name=l322 lab=t7}
C {devices/lab_pin.sym} 2820 2700 0 0 {name=l323 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2400 0 0 {name=MT8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 2370 0 0 {name=l324 lab=vh}
C {devices/lab_pin.sym} 3180 2400 0 0 {name=l325 lab=z8}
C {devices/lab_pin.sym} 3220 2430 0 0 {name=l326 lab=vctrl}
C {devices/lab_pin.sym} 3220 2400 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2700 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 2730 0 0 {name=l328 lab=vctrl}
C {devices/lab_pin.sym} 3180 2700 0 0 {name=l329 lab=zb8}
C {devices/lab_pin.sym} 3220 2670 0 0 {name=l330 lab=vh}
C {devices/lab_pin.sym} 3220 2700 0 0 {name=l331 lab=vdd}
T {decode: tap k closes while preset is high and psel = k; psel3 high gives tap 8 (codes 9..15 act as 8)} -200 2880 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 3000 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 2980 0 0 {name=l332 lab=psel3}
C {devices/lab_pin.sym} -60 3020 0 0 {name=l333 lab=presetb}
C {devices/lab_pin.sym} 60 3000 0 0 {name=l334 lab=q}
T {q: preset and psel below 8} 0 3040 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 3000 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 3000 0 0 {name=l335 lab=psel0}
C {devices/lab_pin.sym} 440 3000 0 0 {name=l336 lab=ps0b}
C {sky130_stdcells/inv_1.sym} 800 3000 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 3000 0 0 {name=l337 lab=psel1}
C {devices/lab_pin.sym} 840 3000 0 0 {name=l338 lab=ps1b}
C {sky130_stdcells/inv_1.sym} 1200 3000 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 3000 0 0 {name=l339 lab=psel2}
C {devices/lab_pin.sym} 1240 3000 0 0 {name=l340 lab=ps2b}
T {complements of psel[2:0]} 400 3040 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 3300 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 3240 0 0 {name=l341 lab=q}
C {devices/lab_pin.sym} -60 3280 0 0 {name=l342 lab=ps2b}
C {devices/lab_pin.sym} -60 3320 0 0 {name=l343 lab=ps1b}
C {devices/lab_pin.sym} -60 3360 0 0 {name=l344 lab=ps0b}
C {devices/lab_pin.sym} 60 3300 0 0 {name=l345 lab=zb0}
C {sky130_stdcells/nand4_1.sym} 400 3300 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 3240 0 0 {name=l346 lab=q}
C {devices/lab_pin.sym} 340 3280 0 0 {name=l347 lab=ps2b}
C {devices/lab_pin.sym} 340 3320 0 0 {name=l348 lab=ps1b}
C {devices/lab_pin.sym} 340 3360 0 0 {name=l349 lab=psel0}
C {devices/lab_pin.sym} 460 3300 0 0 {name=l350 lab=zb1}
C {sky130_stdcells/nand4_1.sym} 800 3300 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 3240 0 0 {name=l351 lab=q}
C {devices/lab_pin.sym} 740 3280 0 0 {name=l352 lab=ps2b}
C {devices/lab_pin.sym} 740 3320 0 0 {name=l353 lab=psel1}
C {devices/lab_pin.sym} 740 3360 0 0 {name=l354 lab=ps0b}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l355 lab=zb2}
C {sky130_stdcells/nand4_1.sym} 1200 3300 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 3240 0 0 {name=l356 lab=q}
C {devices/lab_pin.sym} 1140 3280 0 0 {name=l357 lab=ps2b}
C {devices/lab_pin.sym} 1140 3320 0 0 {name=l358 lab=psel1}
C {devices/lab_pin.sym} 1140 3360 0 0 {name=l359 lab=psel0}
C {devices/lab_pin.sym} 1260 3300 0 0 {name=l360 lab=zb3}
C {sky130_stdcells/nand4_1.sym} 1600 3300 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1540 3240 0 0 {name=l361 lab=q}
C {devices/lab_pin.sym} 1540 3280 0 0 {name=l362 lab=psel2}
C {devices/lab_pin.sym} 1540 3320 0 0 {name=l363 lab=ps1b}
C {devices/lab_pin.sym} 1540 3360 0 0 {name=l364 lab=ps0b}
C {devices/lab_pin.sym} 1660 3300 0 0 {name=l365 lab=zb4}
C {sky130_stdcells/nand4_1.sym} 2000 3300 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 3240 0 0 {name=l366 lab=q}
C {devices/lab_pin.sym} 1940 3280 0 0 {name=l367 lab=psel2}
C {devices/lab_pin.sym} 1940 3320 0 0 {name=l368 lab=ps1b}
C {devices/lab_pin.sym} 1940 3360 0 0 {name=l369 lab=psel0}
C {devices/lab_pin.sym} 2060 3300 0 0 {name=l370 lab=zb5}
C {sky130_stdcells/nand4_1.sym} 2400 3300 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 3240 0 0 {name=l371 lab=q}
C {devices/lab_pin.sym} 2340 3280 0 0 {name=l372 lab=psel2}
C {devices/lab_pin.sym} 2340 3320 0 0 {name=l373 lab=psel1}
C {devices/lab_pin.sym} 2340 3360 0 0 {name=l374 lab=ps0b}
C {devices/lab_pin.sym} 2460 3300 0 0 {name=l375 lab=zb6}
C {sky130_stdcells/nand4_1.sym} 2800 3300 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2740 3240 0 0 {name=l376 lab=q}
C {devices/lab_pin.sym} 2740 3280 0 0 {name=l377 lab=psel2}
C {devices/lab_pin.sym} 2740 3320 0 0 {name=l378 lab=psel1}
C {devices/lab_pin.sym} 2740 3360 0 0 {name=l379 lab=psel0}
C {devices/lab_pin.sym} 2860 3300 0 0 {name=l380 lab=zb7}
C {sky130_stdcells/nand2_1.sym} 3200 3300 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 3280 0 0 {name=l381 lab=psel3}
C {devices/lab_pin.sym} 3140 3320 0 0 {name=l382 lab=preset}
C {devices/lab_pin.sym} 3260 3300 0 0 {name=l383 lab=zb8}
T {one nand a tap: its low output closes the tap's p switch} 0 3400 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 3600 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 3600 0 0 {name=l384 lab=zb0}
C {devices/lab_pin.sym} 40 3600 0 0 {name=l385 lab=z0}
C {sky130_stdcells/inv_1.sym} 400 3600 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 3600 0 0 {name=l386 lab=zb1}
C {devices/lab_pin.sym} 440 3600 0 0 {name=l387 lab=z1}
C {sky130_stdcells/inv_1.sym} 800 3600 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 3600 0 0 {name=l388 lab=zb2}
C {devices/lab_pin.sym} 840 3600 0 0 {name=l389 lab=z2}
C {sky130_stdcells/inv_1.sym} 1200 3600 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 3600 0 0 {name=l390 lab=zb3}
C {devices/lab_pin.sym} 1240 3600 0 0 {name=l391 lab=z3}
C {sky130_stdcells/inv_1.sym} 1600 3600 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 3600 0 0 {name=l392 lab=zb4}
C {devices/lab_pin.sym} 1640 3600 0 0 {name=l393 lab=z4}
C {sky130_stdcells/inv_1.sym} 2000 3600 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 3600 0 0 {name=l394 lab=zb5}
C {devices/lab_pin.sym} 2040 3600 0 0 {name=l395 lab=z5}
C {sky130_stdcells/inv_1.sym} 2400 3600 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 3600 0 0 {name=l396 lab=zb6}
C {devices/lab_pin.sym} 2440 3600 0 0 {name=l397 lab=z6}
C {sky130_stdcells/inv_1.sym} 2800 3600 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2760 3600 0 0 {name=l398 lab=zb7}
C {devices/lab_pin.sym} 2840 3600 0 0 {name=l399 lab=z7}
C {sky130_stdcells/inv_1.sym} 3200 3600 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 3600 0 0 {name=l400 lab=zb8}
C {devices/lab_pin.sym} 3240 3600 0 0 {name=l401 lab=z8}
T {its inverse for the n switch} 0 3640 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=cp_en}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=psel0}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=psel1}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=psel2}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=psel3}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=ics0}
C {devices/ipin.sym} -400 30 0 0 {name=p12 lab=ics1}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=ics2}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=vlo}
C {devices/ipin.sym} -400 120 0 0 {name=p15 lab=vhi}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=vctrl}
C {devices/iopin.sym} -400 180 0 0 {name=p17 lab=iref}
C {devices/iopin.sym} -400 210 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p19 lab=vss}
