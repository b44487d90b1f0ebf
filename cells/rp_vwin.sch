v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_vwin: window comparators with hysteresis; the kit poly ladder gives vlo, vmid, vhi (taps for gates only)} -300 -1250 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 700 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} 2200 1000 0 0 {name=p2 lab=vc_lo}
C {devices/opin.sym} 2200 300 0 0 {name=p3 lab=vc_hi}
C {devices/opin.sym} 2200 -480 0 0 {name=p4 lab=vlo}
C {devices/opin.sym} 2200 -640 0 0 {name=p5 lab=vmid}
C {devices/opin.sym} 2200 -800 0 0 {name=p6 lab=vhi}
C {devices/iopin.sym} -300 -1150 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -1110 0 0 {name=p8 lab=vss}
T {ladder, R1..R10 (one note for the ten): ten equal xhigh_po units (about 90 kohm, 0.35 x 13.2 um), 2 uA at 1.8 V; equal units, so the taps are ratios of vdd} -300 -1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -1000 0 0 {name=R10 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -920 0 0 {name=R9 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -840 0 0 {name=R8 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -760 0 0 {name=R7 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -680 0 0 {name=R6 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -600 0 0 {name=R5 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -520 0 0 {name=R4 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -440 0 0 {name=R3 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -360 0 0 {name=R2 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -280 0 0 {name=R1 W=0.35 L=13.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 -920 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 -760 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l12 lab=vss}
N 0 -970 0 -950 {lab=r9}
N 0 -890 0 -870 {lab=r8}
N 0 -810 0 -800 {lab=vhi}
N 0 -800 0 -790 {lab=vhi}
N 0 -730 0 -710 {lab=r6}
N 0 -650 0 -640 {lab=vmid}
N 0 -640 0 -630 {lab=vmid}
N 0 -570 0 -550 {lab=r4}
N 0 -490 0 -480 {lab=vlo}
N 0 -480 0 -470 {lab=vlo}
N 0 -410 0 -390 {lab=r2}
N 0 -330 0 -310 {lab=r1}
N 0 -800 160 -800 {lab=vhi}
N 0 -640 160 -640 {lab=vmid}
N 0 -480 160 -480 {lab=vlo}
N 160 -800 600 -800 {lab=vhi}
N 600 -800 2200 -800 {lab=vhi}
N 160 -640 2200 -640 {lab=vmid}
N 160 -480 1100 -480 {lab=vlo}
N 1100 -480 2200 -480 {lab=vlo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -770 0 0 {name=C3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -610 0 0 {name=C2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -450 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -740 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 160 -580 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 160 -420 0 0 {name=l15 lab=vss}
T {C1, C2, C3: 0.5 pF on each tap: holds it against the comparators' kickback and supply steps (tap about 190 kohm)} 200 -760 0 0 0.15 0.15 {}
T {bias: (vdd - Vgs) / 1 Mohm, about 1.2 uA; R11, R12
(one note for the pair): that resistor in two equal units} 220 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 160 0 0 {name=R11 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 300 240 0 0 {name=R12 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 280 160 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l18 lab=vss}
N 300 190 300 210 {lab=rb}
N 300 270 300 300 {lab=nbv}
N 300 300 300 330 {lab=nbv}
C {sky130_fd_pr/nfet_01v8.sym} 280 360 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 360 260 300 {lab=nbv}
N 260 300 300 300 {lab=nbv}
C {devices/lab_pin.sym} 300 390 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 300 360 0 0 {name=l20 lab=vss}
T {M1: bias diode, long L for a low-current mirror} 160 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 360 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 430 360 430 300 {lab=nbv}
N 430 300 300 300 {lab=nbv}
C {devices/lab_pin.sym} 470 390 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 470 360 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 200 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 470 230 470 260 {lab=pbv}
N 470 260 470 330 {lab=pbv}
N 430 200 430 260 {lab=pbv}
N 430 260 470 260 {lab=pbv}
C {devices/lab_pin.sym} 470 170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 470 200 0 0 {name=l24 lab=vdd}
T {M2: copy into the p diode, as M1 (1:1)} 420 420 0 0 0.15 0.15 {}
T {M3: p diode, 2 um
(pfet mobility),
L 4 as M1; M15
copies it (1:1)} 480 240 0 0 0.15 0.15 {}
N 600 -800 600 400 {lab=vhi}
N 600 400 680 400 {lab=vhi}
N -300 700 640 700 {lab=vctrl}
N 640 700 640 900 {lab=vctrl}
N 640 900 680 900 {lab=vctrl}
N 640 700 1060 700 {lab=vctrl}
N 1060 700 1060 400 {lab=vctrl}
N 1060 400 1020 400 {lab=vctrl}
N 1100 -480 1100 900 {lab=vlo}
N 1100 900 1020 900 {lab=vlo}
T {vc_hi: vctrl above vhi} 700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 1 {name=M6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 830 500 0 0 {name=M4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 400 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 810 500 0 0 {name=l27 lab=nbv}
C {devices/lab_pin.sym} 850 530 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 850 500 0 0 {name=l29 lab=vss}
N 720 430 720 450 {lab=htail}
N 720 450 850 450 {lab=htail}
N 850 450 980 450 {lab=htail}
N 980 450 980 430 {lab=htail}
N 850 450 850 470 {lab=htail}
T {M5, M6 (the pair): input pair, L 1 for offset; vctrl sees one gate (no kickback path but Cgd)} 560 560 0 0 0.15 0.15 {}
T {M4: tail 1.2 uA,
as M1 (1:1)} 950 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 1 {name=M9 L=1 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M10 L=1 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 1 {name=M8 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 720 200 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 780 170 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 170 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 980 170 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l37 lab=vdd}
N 680 200 680 240 {lab=ha}
N 680 240 720 240 {lab=ha}
N 720 230 720 240 {lab=ha}
N 720 240 720 280 {lab=ha}
N 720 280 720 370 {lab=ha}
N 720 280 780 280 {lab=ha}
N 780 230 780 280 {lab=ha}
N 780 280 880 280 {lab=ha}
N 880 200 880 280 {lab=ha}
N 820 200 820 260 {lab=hb}
N 820 260 920 260 {lab=hb}
N 920 230 920 260 {lab=hb}
N 920 260 980 260 {lab=hb}
N 1020 200 1020 240 {lab=hb}
N 1020 240 980 240 {lab=hb}
N 980 230 980 240 {lab=hb}
N 980 240 980 260 {lab=hb}
N 980 260 980 370 {lab=hb}
T {loads: diodes M7, M8 and the cross-coupled pair M9, M10 at 2x their W/L: hysteresis of some tens of mV} 560 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M11 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M12 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M13 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=ha}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l39 lab=hb}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l47 lab=vss}
N 1220 230 1220 330 {lab=hc}
N 1220 330 1220 370 {lab=hc}
N 1180 400 1180 330 {lab=hc}
N 1180 330 1220 330 {lab=hc}
N 1220 330 1300 330 {lab=hc}
N 1300 330 1300 400 {lab=hc}
N 1300 400 1380 400 {lab=hc}
N 1420 230 1420 300 {lab=ho}
N 1420 300 1420 370 {lab=ho}
N 1420 300 1560 300 {lab=ho}
T {output stage: differential to single-ended (M13, M14 mirror, L 1 like the stage)} 1160 460 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1740 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1640 300 1700 300 {lab=hob}
N 1780 300 2200 300 {lab=vc_hi}
T {x1, x2: logic buffers, minimum size: drive rp_ctrl's input flop} 1560 340 0 0 0.15 0.15 {}
T {M11, M12 (a pair): copies of the diode loads M7, M8 (1 um, L 1, 1:1)} 1160 130 0 0 0.15 0.15 {}
T {vc_lo: vctrl below vlo} 700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 800 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=M16 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 1 {name=M17 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 810 800 0 0 {name=l48 lab=pbv}
C {devices/lab_pin.sym} 850 770 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 850 800 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 720 900 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 900 0 0 {name=l52 lab=vdd}
N 850 830 850 850 {lab=ltail}
N 720 850 850 850 {lab=ltail}
N 850 850 980 850 {lab=ltail}
N 720 850 720 870 {lab=ltail}
N 980 850 980 870 {lab=ltail}
T {M15: tail 1.2 uA, as M3
(1:1); M16, M17 (the pair):
p input pair for the low
input level, L 1 for offset
as M5, M6} 945 762 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=M18 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 1 {name=M20 L=1 W=0.625 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M21 L=1 W=0.625 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 1 {name=M19 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 980 1130 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l60 lab=vss}
N 720 930 720 1020 {lab=la}
N 720 1020 720 1060 {lab=la}
N 720 1060 720 1070 {lab=la}
N 680 1100 680 1060 {lab=la}
N 680 1060 720 1060 {lab=la}
N 780 1070 780 1020 {lab=la}
N 780 1020 720 1020 {lab=la}
N 880 1100 880 1020 {lab=la}
N 880 1020 780 1020 {lab=la}
N 980 930 980 1040 {lab=lb}
N 980 1040 980 1060 {lab=lb}
N 980 1060 980 1070 {lab=lb}
N 1020 1100 1020 1060 {lab=lb}
N 1020 1060 980 1060 {lab=lb}
N 920 1070 920 1040 {lab=lb}
N 920 1040 980 1040 {lab=lb}
N 820 1100 820 1040 {lab=lb}
N 820 1040 920 1040 {lab=lb}
T {loads: diodes M18, M19, cross-coupled M20, M21 at 1.25x (the n loads run nearer strong inversion)} 560 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M24 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M25 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M22 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=M23 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l61 lab=la}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l62 lab=lb}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l70 lab=vss}
N 1220 930 1220 1000 {lab=lc}
N 1220 1000 1220 1070 {lab=lc}
N 1180 900 1180 1000 {lab=lc}
N 1180 1000 1220 1000 {lab=lc}
N 1220 1000 1300 1000 {lab=lc}
N 1300 1000 1300 900 {lab=lc}
N 1300 900 1380 900 {lab=lc}
N 1420 930 1420 1000 {lab=lo}
N 1420 1000 1420 1070 {lab=lo}
N 1420 1000 1560 1000 {lab=lo}
T {output stage, as the other comparator's: M22, M23 copy the diode loads M18, M19
(0.5 um, L 1, 1:1); M24, M25 the p mirror, 1 um and L 1 as M13, M14} 1160 1160 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 1000 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1740 1000 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1640 1000 1700 1000 {lab=lob}
T {x3, x4: as x1, x2} 1560 1040 0 0 0.15 0.15 {}
N 1780 1000 2200 1000 {lab=vc_lo}
C {devices/lab_wire.sym} 260 300 0 0 {name=l71 lab=nbv}
C {devices/lab_wire.sym} 430 260 0 0 {name=l72 lab=pbv}
C {devices/lab_wire.sym} 720 280 0 0 {name=l73 lab=ha}
C {devices/lab_wire.sym} 920 260 0 0 {name=l74 lab=hb}
C {devices/lab_wire.sym} 780 1020 0 0 {name=l75 lab=la}
C {devices/lab_wire.sym} 920 1040 0 0 {name=l76 lab=lb}
C {devices/lab_wire.sym} 850 450 0 0 {name=l77 lab=htail}
C {devices/lab_wire.sym} 1300 330 0 0 {name=l78 lab=hc}
C {devices/lab_wire.sym} 1420 300 0 0 {name=l79 lab=ho}
C {devices/lab_wire.sym} 1700 300 0 0 {name=l80 lab=hob}
C {devices/lab_wire.sym} 850 850 0 0 {name=l81 lab=ltail}
C {devices/lab_wire.sym} 1300 1000 0 0 {name=l82 lab=lc}
C {devices/lab_wire.sym} 1420 1000 0 0 {name=l83 lab=lo}
C {devices/lab_wire.sym} 1700 1000 0 0 {name=l84 lab=lob}
C {devices/lab_wire.sym} 300 190 0 0 {name=l85 lab=rb}
C {devices/lab_wire.sym} 0 -950 0 0 {name=l86 lab=r9}
C {devices/lab_wire.sym} 0 -870 0 0 {name=l87 lab=r8}
C {devices/lab_wire.sym} 0 -710 0 0 {name=l88 lab=r6}
C {devices/lab_wire.sym} 0 -550 0 0 {name=l89 lab=r4}
C {devices/lab_wire.sym} 0 -390 0 0 {name=l90 lab=r2}
C {devices/lab_wire.sym} 0 -310 0 0 {name=l91 lab=r1}
