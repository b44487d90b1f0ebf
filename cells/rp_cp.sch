v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_cp: current-steering charge pump, unity-gain buffer on the off branch, 1 pF MIM integrator, preset} -200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for the 10 uA from rp_ibias; unit of the up source: long L for output resistance, W/L 6 for Vdsat about 0.2 V} 100 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M1 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {copy of iref, 10 uA into the n diode} 620 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {n diode, 10 uA, unit of the down sink} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M3 L=2 W=12 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {up source 6 x 10 uA = 60 uA; saturated for vctrl up to 0.7 vdd at 1.71 V} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M4 L=2 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l17 lab=sn}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l20 lab=vss}
T {down sink 6 x 10 uA = 60 uA} 2180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l21 lab=vo}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l22 lab=gp_on}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l23 lab=sp}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l24 lab=vdd}
T {up switch to the output, minimum L for speed, drop under 30 mV} 2700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=vdum}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=gp_off}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {up switch to the off branch, same as M5} 100 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l29 lab=vo}
C {devices/lab_pin.sym} 500 220 0 0 {name=l30 lab=gn_on}
C {devices/lab_pin.sym} 540 250 0 0 {name=l31 lab=sn}
C {devices/lab_pin.sym} 540 220 0 0 {name=l32 lab=vss}
T {down switch to the output} 620 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l33 lab=vdum}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 lab=gn_off}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l35 lab=sn}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 lab=vss}
T {down switch to the off branch, same as M7} 1140 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l37 lab=gp_on}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l38 lab=up}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l40 lab=vss}
T {p-side driver: strong pull-down, weak pull-up: the pair crosses low, both on, so sp does not jump} 1660 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l41 lab=gp_on}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l44 lab=vdd}
T {p half of the M16 driver, sized by the same skew rule} 2180 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 190 0 0 {name=l45 lab=gp_off}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l46 lab=upb}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l48 lab=vss}
T {as M16} 2700 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=gp_off}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=upb}
C {devices/lab_pin.sym} 20 410 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {p half of the M18 driver, sized by the same skew rule} 100 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 0 {name=l53 lab=gn_on}
C {devices/lab_pin.sym} 500 440 0 0 {name=l54 lab=dnb}
C {devices/lab_pin.sym} 540 470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 540 440 0 0 {name=l56 lab=vss}
T {n-side driver: strong pull-up, weak pull-down: the pair crosses high, both on} 620 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l57 lab=gn_on}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 lab=dnb}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l60 lab=vdd}
T {p half of the M20 driver, sized by the same skew rule} 1140 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l61 lab=gn_off}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l62 lab=dn}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l64 lab=vss}
T {as M20} 1660 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 440 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l65 lab=gn_off}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l68 lab=vdd}
T {p half of the M22 driver, sized by the same skew rule} 2180 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 440 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 410 0 0 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 2580 440 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l71 lab=vo}
C {devices/lab_pin.sym} 2620 440 0 0 {name=l72 lab=vss}
T {enable pass gate n, about 400 ohm with M25: 25 mV at 60 uA} 2700 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M25 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=vo}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=vctrl}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
T {enable pass gate p; while open vctrl holds, vo's 30 fF shares onto the 1 pF integrator on closing (3 mV for each 0.1 V of drift)} 100 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l77 lab=oa}
C {devices/lab_pin.sym} 500 660 0 0 {name=l78 lab=vctrl}
C {devices/lab_pin.sym} 540 690 0 0 {name=l79 lab=tail}
C {devices/lab_pin.sym} 540 660 0 0 {name=l80 lab=vss}
T {buffer + input, lvt so the pair works down to 0.3 vdd at ss} 620 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 660 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l81 lab=vdum}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l82 lab=vdum}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l83 lab=tail}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l84 lab=vss}
T {buffer - input = output (unity gain)} 1140 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l85 lab=oa}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l86 lab=oa}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l88 lab=vdd}
T {mirror load diode} 1660 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 660 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l89 lab=vdum}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l90 lab=oa}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l92 lab=vdd}
T {mirror load out} 2180 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=M13 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l93 lab=tail}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 2620 690 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2620 660 0 0 {name=l96 lab=vss}
T {buffer tail 10 uA from the n diode} 2700 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=l97 lab=vdum}
C {devices/lab_pin.sym} 0 910 0 0 {name=l98 lab=vss}
T {1 pF on the off branch: a 60 uA, 300 ps imbalance moves it 18 mV; buffer's dominant pole} 100 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 880 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 850 0 0 {name=l99 lab=vctrl}
C {devices/lab_pin.sym} 520 910 0 0 {name=l100 lab=vss}
T {integrator 1 pF: the measured ring gain d ln f/dV is 0.05 to 0.35 /V, not 0.45, so 1 pF keeps the loop gain g = Tref (dlnf/dV) Icp/C near the plan} 620 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l101 lab=vctrl}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l102 lab=preset}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l103 lab=vmid}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l104 lab=vss}
T {preset pass gate n} 1140 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l105 lab=vmid}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l106 lab=presetb}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l107 lab=vctrl}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l108 lab=vdd}
T {preset pass gate p: about 3 kohm, the 1 pF integrator settles in 3 ns} 1660 920 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2080 880 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 880 0 0 {name=l109 lab=preset}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l110 lab=presetb}
T {presetb for the preset pass gate's p side; minimum size, static} 2180 920 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2600 880 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 880 0 0 {name=l111 lab=cp_en}
C {devices/lab_pin.sym} 2640 880 0 0 {name=l112 lab=cpenb}
T {cpenb for the enable logic; minimum size, static} 2700 920 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 0 1100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 1080 0 0 {name=l113 lab=cpenb}
C {devices/lab_pin.sym} -60 1120 0 0 {name=l114 lab=preset}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l115 lab=en}
T {en = cp_en and not preset: no pump current into vmid while preset} 100 1140 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 520 1100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 1100 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l117 lab=enb}
T {enb for the enable pass gate's p side; minimum size, static} 620 1140 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=cp_en}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=vmid}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vctrl}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=iref}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=vss}
