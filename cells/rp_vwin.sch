v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_vwin: window comparators with hysteresis and the kit poly ladder that gives vlo, vmid, vhi (taps for gates only)} -200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=r1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {ladder unit, about 90 kohm (2 kohm/sq, 0.35 x 13.2 um): ten units, 2 uA at 1.8 V; equal units so the taps are ratios} 100 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 0 0 0 {name=R2 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l4 lab=r2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l5 lab=r1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=vss}
T {ladder unit, equal to R1} 620 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 0 0 0 {name=R3 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l7 lab=vlo}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l8 lab=r2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l9 lab=vss}
T {ladder unit, equal to R1} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 0 0 0 {name=R4 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l10 lab=r4}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l11 lab=vlo}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l12 lab=vss}
T {ladder unit, equal to R1} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2080 0 0 0 {name=R5 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l13 lab=vmid}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l14 lab=r4}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l15 lab=vss}
T {ladder unit, equal to R1} 2180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 0 0 0 {name=R6 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l16 lab=r6}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l17 lab=vmid}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l18 lab=vss}
T {ladder unit, equal to R1} 2700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 220 0 0 {name=R7 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 lab=vhi}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 lab=r6}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=vss}
T {ladder unit, equal to R1} 100 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 220 0 0 {name=R8 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 190 0 0 {name=l22 lab=r8}
C {devices/lab_pin.sym} 520 250 0 0 {name=l23 lab=vhi}
C {devices/lab_pin.sym} 500 220 0 0 {name=l24 lab=vss}
T {ladder unit, equal to R1} 620 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 220 0 0 {name=R9 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l25 lab=r9}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l26 lab=r8}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l27 lab=vss}
T {ladder unit, equal to R1} 1140 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 220 0 0 {name=R10 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 190 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1560 250 0 0 {name=l29 lab=r9}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l30 lab=vss}
T {ladder unit, equal to R1} 1660 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 220 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 190 0 0 {name=l31 lab=vlo}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l32 lab=vss}
T {0.5 pF on each tap: holds it against the comparators' kickback and supply steps (tap about 190 kohm, 0.1 ms)} 2180 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 220 0 0 {name=C2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 190 0 0 {name=l33 lab=vmid}
C {devices/lab_pin.sym} 2600 250 0 0 {name=l34 lab=vss}
T {as C1} 2700 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l35 lab=vhi}
C {devices/lab_pin.sym} 0 470 0 0 {name=l36 lab=vss}
T {as C1} 100 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2080 440 0 0 {name=R11 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 410 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2080 470 0 0 {name=l54 lab=rb}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l55 lab=vss}
T {bias resistor, 2 x 510 kohm: (vdd - Vgs)/1 Mohm, about 1.2 uA} 2180 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 440 0 0 {name=R12 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 410 0 0 {name=l56 lab=rb}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l57 lab=nbv}
C {devices/lab_pin.sym} 2580 440 0 0 {name=l58 lab=vss}
T {second half} 2700 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 lab=nbv}
C {devices/lab_pin.sym} -20 660 0 0 {name=l60 lab=nbv}
C {devices/lab_pin.sym} 20 690 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l62 lab=vss}
T {bias diode, long L for a low-current mirror} 100 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l63 lab=pbv}
C {devices/lab_pin.sym} 500 660 0 0 {name=l64 lab=nbv}
C {devices/lab_pin.sym} 540 690 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 540 660 0 0 {name=l66 lab=vss}
T {copy into the p diode} 620 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l67 lab=pbv}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l68 lab=pbv}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l70 lab=vdd}
T {p bias diode} 1140 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l71 lab=htail}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l72 lab=nbv}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l74 lab=vss}
T {tail, 1.2 uA} 1660 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l75 lab=ha}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l76 lab=vhi}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l77 lab=htail}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l78 lab=vss}
T {input pair, L=1 for offset (vhi on this gate)} 2180 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l79 lab=hb}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l80 lab=vctrl}
C {devices/lab_pin.sym} 2620 690 0 0 {name=l81 lab=htail}
C {devices/lab_pin.sym} 2620 660 0 0 {name=l82 lab=vss}
T {input pair's other half, equal to M5; vctrl sees only this gate (no kickback path but Cgd)} 2700 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l83 lab=ha}
C {devices/lab_pin.sym} -20 880 0 0 {name=l84 lab=ha}
C {devices/lab_pin.sym} 20 850 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l86 lab=vdd}
T {diode load} 100 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 910 0 0 {name=l87 lab=hb}
C {devices/lab_pin.sym} 500 880 0 0 {name=l88 lab=hb}
C {devices/lab_pin.sym} 540 850 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 540 880 0 0 {name=l90 lab=vdd}
T {diode load, equal to M7} 620 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=M9 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l91 lab=ha}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l92 lab=hb}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l94 lab=vdd}
T {cross-coupled load, W/L 2x the diode's: hysteresis of some tens of mV} 1140 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=M10 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l95 lab=hb}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l96 lab=ha}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l98 lab=vdd}
T {cross-coupled load, equal to M9} 1660 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 880 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l99 lab=hc}
C {devices/lab_pin.sym} 2060 880 0 0 {name=l100 lab=ha}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2100 880 0 0 {name=l102 lab=vdd}
T {output stage: differential to single-ended} 2180 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 880 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 910 0 0 {name=l103 lab=ho}
C {devices/lab_pin.sym} 2580 880 0 0 {name=l104 lab=hb}
C {devices/lab_pin.sym} 2620 850 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2620 880 0 0 {name=l106 lab=vdd}
T {output stage, equal to M11} 2700 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l107 lab=hc}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l108 lab=hc}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l110 lab=vss}
T {output mirror diode, L=1 like the stage} 100 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l111 lab=ho}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l112 lab=hc}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l114 lab=vss}
T {output mirror, equal to M13} 620 1140 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1040 1100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l115 lab=ho}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l116 lab=hob}
T {logic buffer} 1140 1140 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1560 1100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l117 lab=hob}
C {devices/lab_pin.sym} 1600 1100 0 0 {name=l118 lab=vc_hi}
T {second buffer, vc_hi in the comparator's polarity; minimum size, drives a logic input} 1660 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1100 0 0 {name=M15 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l119 lab=ltail}
C {devices/lab_pin.sym} 2060 1100 0 0 {name=l120 lab=pbv}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2100 1100 0 0 {name=l122 lab=vdd}
T {tail, 1.2 uA} 2180 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=M16 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l123 lab=la}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l124 lab=vctrl}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l125 lab=ltail}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l126 lab=vdd}
T {input pair, p for the low input level} 2700 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M17 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l127 lab=lb}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l128 lab=vlo}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l129 lab=ltail}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l130 lab=vdd}
T {input pair's other half, equal to M16 (vlo on this gate)} 100 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=M18 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l131 lab=la}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l132 lab=la}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l134 lab=vss}
T {diode load} 620 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1320 0 0 {name=M19 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l135 lab=lb}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l136 lab=lb}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l138 lab=vss}
T {diode load, equal to M18} 1140 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=M20 L=1 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1290 0 0 {name=l139 lab=la}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l140 lab=lb}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l142 lab=vss}
T {cross-coupled load, 1.25x the diode (the n loads run nearer strong inversion)} 1660 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1320 0 0 {name=M21 L=1 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1290 0 0 {name=l143 lab=lb}
C {devices/lab_pin.sym} 2060 1320 0 0 {name=l144 lab=la}
C {devices/lab_pin.sym} 2100 1350 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2100 1320 0 0 {name=l146 lab=vss}
T {cross-coupled load, equal to M20} 2180 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1320 0 0 {name=M22 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1290 0 0 {name=l147 lab=lc}
C {devices/lab_pin.sym} 2580 1320 0 0 {name=l148 lab=la}
C {devices/lab_pin.sym} 2620 1350 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2620 1320 0 0 {name=l150 lab=vss}
T {output stage} 2700 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M23 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l151 lab=lo}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l152 lab=lb}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l154 lab=vss}
T {output stage, equal to M22} 100 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1540 0 0 {name=M24 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l155 lab=lc}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l156 lab=lc}
C {devices/lab_pin.sym} 540 1510 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l158 lab=vdd}
T {output mirror diode, L=1 like the stage} 620 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=M25 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l159 lab=lo}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l160 lab=lc}
C {devices/lab_pin.sym} 1060 1510 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l162 lab=vdd}
T {output mirror, equal to M24} 1140 1580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1560 1540 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 1540 0 0 {name=l163 lab=lo}
C {devices/lab_pin.sym} 1600 1540 0 0 {name=l164 lab=lob}
T {logic buffer} 1660 1580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2080 1540 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1540 0 0 {name=l165 lab=lob}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l166 lab=vc_lo}
T {second buffer, vc_lo in the comparator's polarity; minimum size, drives a logic input} 2180 1580 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=vc_lo}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=vc_hi}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vlo}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=vmid}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vhi}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
