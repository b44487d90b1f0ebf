v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_cp: current-steering pump, Icp = (ics + 1) iref, unity-gain buffer on the off branch, 1 pF MIM integrator, nine-level preset from a poly ladder between buffered vlo and vhi} -2400 -1400 0 0 0.3 0.3 {}
T {up, upb, dn, dnb, cp_en, preset, psel, ics, vlo and vhi reach their gates by label, as do the drivers' outputs (gp_on, gp_off, gn_on, gn_off), ics0b..ics2b, en, enb, presetb, q and ps0b..ps2b,
the mirror gates iref (MB5, MB7) and nb (M13, MA5, MA7), the buffers' feedback (vh, vl), vdum at C1, the ladder's ends (vl, vh) and the decode's outputs (zb, z) at the tap switches} -2400 -1330 0 0 0.15 0.15 {}
C {devices/ipin.sym} -2400 -1000 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -2400 -960 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -2400 -920 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -2400 -880 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -2400 -800 0 0 {name=p5 lab=cp_en}
C {devices/ipin.sym} -2400 -760 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} -2400 3150 0 0 {name=p7 lab=psel0}
C {devices/ipin.sym} -2400 3250 0 0 {name=p8 lab=psel1}
C {devices/ipin.sym} -2400 3350 0 0 {name=p9 lab=psel2}
C {devices/ipin.sym} -2400 2960 0 0 {name=p10 lab=psel3}
C {devices/ipin.sym} -2400 -60 0 0 {name=p11 lab=ics0}
C {devices/ipin.sym} -2400 60 0 0 {name=p12 lab=ics1}
C {devices/ipin.sym} -2400 180 0 0 {name=p13 lab=ics2}
C {devices/ipin.sym} -2400 1800 0 0 {name=p14 lab=vlo}
C {devices/ipin.sym} -2400 1000 0 0 {name=p15 lab=vhi}
C {devices/iopin.sym} 4600 -60 0 0 {name=p16 lab=vctrl}
C {devices/iopin.sym} -2400 -240 0 1 {name=p17 lab=iref}
C {devices/iopin.sym} -2400 -400 0 1 {name=p18 lab=vdd}
C {devices/iopin.sym} -2400 520 0 1 {name=p19 lab=vss}
T {bias and the switched up sources} -1700 -520 0 0 0.2 0.2 {}
N -2400 -400 -1580 -400 {lab=vdd}
N -1580 -400 -1180 -400 {lab=vdd}
N -1180 -400 -780 -400 {lab=vdd}
N -780 -400 -380 -400 {lab=vdd}
N -380 -400 20 -400 {lab=vdd}
N 20 -400 420 -400 {lab=vdd}
N -2400 520 -1180 520 {lab=vss}
N -1180 520 -780 520 {lab=vss}
N -780 520 -380 520 {lab=vss}
N -380 520 20 520 {lab=vss}
N 20 520 420 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -300 0 0 {name=M0 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 -300 0 1 {name=l4 lab=vdd}
N -1580 -400 -1580 -330 {lab=vdd}
N -2400 -240 -1620 -240 {lab=iref}
N -1620 -300 -1620 -240 {lab=iref}
N -1620 -240 -1580 -240 {lab=iref}
N -1580 -270 -1580 -240 {lab=iref}
N -1580 -240 -1220 -240 {lab=iref}
T {M0: diode for iref from rp_ibias;
L 2 for output resistance, W/L 6:
Vdsat about 0.2 V} -1560 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -300 0 0 {name=M1 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -300 0 1 {name=l8 lab=vdd}
N -1180 -400 -1180 -330 {lab=vdd}
N -1220 -300 -1220 -240 {lab=iref}
N -1220 -240 -820 -240 {lab=iref}
N -1180 -270 -1180 360 {lab=nb}
N -1180 360 -1180 390 {lab=nb}
T {M1: copy of iref into the n
diode, as M0 (1:1)} -1160 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 420 0 0 {name=M2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 420 0 1 {name=l12 lab=vss}
N -1220 420 -1220 360 {lab=nb}
N -1220 360 -1180 360 {lab=nb}
N -1180 450 -1180 520 {lab=vss}
N -1180 360 -820 360 {lab=nb}
C {devices/lab_wire.sym} -1180 360 0 0 {name=l9 lab=nb}
T {M2: n diode, unit of the sinks; L 2 as
M0, W/L 2, a third of the p unit's for
the n mobility} -1560 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=M3 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l16 lab=vdd}
N -780 -400 -780 -330 {lab=vdd}
N -820 -300 -820 -240 {lab=iref}
N -820 -240 -420 -240 {lab=iref}
N -780 -270 -780 -210 {lab=p0}
C {devices/lab_wire.sym} -780 -210 0 0 {name=l13 lab=p0}
T {M3: up source, unit always
on: I_unit = iref, as M0} -760 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -180 0 0 {name=MS0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -180 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -820 -180 0 0 {name=l18 lab=vss}
N -780 -150 -780 -100 {lab=sp}
T {MS0: always on (gate at
vss): the same drop as the
switched units' switches,
4 um for one unit as MS1} -760 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M3B L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l24 lab=vdd}
N -380 -400 -380 -330 {lab=vdd}
N -420 -300 -420 -240 {lab=iref}
N -420 -240 -20 -240 {lab=iref}
N -380 -270 -380 -210 {lab=p1}
C {devices/lab_wire.sym} -380 -210 0 0 {name=l21 lab=p1}
T {M3B: ics0: one
unit, as M3} -360 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -180 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l26 lab=ics0b}
N -380 -150 -380 -100 {lab=sp}
T {MS1: switch, static; W
scaled with its units:
4 um a unit at L 0.15} -360 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3C L=2 W=12 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l32 lab=vdd}
N 20 -400 20 -330 {lab=vdd}
N -20 -300 -20 -240 {lab=iref}
N -20 -240 380 -240 {lab=iref}
N 20 -270 20 -210 {lab=p2}
C {devices/lab_wire.sym} 20 -210 0 0 {name=l29 lab=p2}
T {M3C: ics1: two units
(mult 2 of M3)} 40 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MS2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l34 lab=ics1b}
N 20 -150 20 -100 {lab=sp}
T {MS2: switch, 8 um
for two units} 40 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3D L=2 W=12 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l40 lab=vdd}
N 420 -400 420 -330 {lab=vdd}
N 380 -300 380 -240 {lab=iref}
N 420 -270 420 -210 {lab=p3}
C {devices/lab_wire.sym} 420 -210 0 0 {name=l37 lab=p3}
T {M3D: ics2: four units
(mult 4 of M3)} 440 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MS3 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l42 lab=ics2b}
N 420 -150 420 -100 {lab=sp}
T {MS3: switch, 16 um
for four units} 440 -170 0 0 0.15 0.15 {}
N -780 -100 -380 -100 {lab=sp}
N -380 -100 20 -100 {lab=sp}
N 20 -100 420 -100 {lab=sp}
N 420 -100 820 -100 {lab=sp}
N 820 -100 1220 -100 {lab=sp}
C {devices/lab_wire.sym} 420 -100 0 0 {name=l17 lab=sp}
T {the switched down sinks and the ics inverters} -1700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 420 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 420 0 1 {name=l48 lab=vss}
N -820 420 -820 360 {lab=nb}
N -820 360 -420 360 {lab=nb}
N -780 450 -780 520 {lab=vss}
T {M4: down sink, unit
always on, as M2} -760 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=MN0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 300 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} -820 300 0 0 {name=l50 lab=vdd}
N -780 230 -780 270 {lab=sn}
N -780 330 -780 390 {lab=n0}
C {devices/lab_wire.sym} -780 390 0 0 {name=l51 lab=n0}
T {MN0: always on (gate at
vdd), as MS0; 2 um, half
the p switch (n mobility)} -760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 420 0 0 {name=M4B L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 420 0 1 {name=l56 lab=vss}
N -420 420 -420 360 {lab=nb}
N -420 360 -20 360 {lab=nb}
N -380 450 -380 520 {lab=vss}
T {M4B: ics0: one
unit, as M4} -360 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 300 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} -420 300 0 0 {name=l58 lab=ics0}
N -380 230 -380 270 {lab=sn}
N -380 330 -380 390 {lab=n1}
C {devices/lab_wire.sym} -380 390 0 0 {name=l59 lab=n1}
T {MN1: switch, 2 um
a unit (half of MS1)} -360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4C L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l64 lab=vss}
N -20 420 -20 360 {lab=nb}
N -20 360 380 360 {lab=nb}
N 20 450 20 520 {lab=vss}
T {M4C: ics1: two units
(mult 2 of M4)} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l66 lab=ics1}
N 20 230 20 270 {lab=sn}
N 20 330 20 390 {lab=n2}
C {devices/lab_wire.sym} 20 390 0 0 {name=l67 lab=n2}
T {MN2: switch, 4 um
for two units} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M4D L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l72 lab=vss}
N 380 420 380 360 {lab=nb}
N 420 450 420 520 {lab=vss}
T {M4D: ics2: four units
(mult 4 of M4)} 440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l74 lab=ics2}
N 420 230 420 270 {lab=sn}
N 420 330 420 390 {lab=n3}
C {devices/lab_wire.sym} 420 390 0 0 {name=l75 lab=n3}
T {MN3: switch, 8 um
for four units} 440 250 0 0 0.15 0.15 {}
N -780 230 -380 230 {lab=sn}
N -380 230 20 230 {lab=sn}
N 20 230 420 230 {lab=sn}
N 420 230 820 230 {lab=sn}
N 820 230 1220 230 {lab=sn}
C {devices/lab_wire.sym} 420 230 0 0 {name=l73 lab=sn}
C {sky130_stdcells/inv_1.sym} -2000 -60 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 -60 -2040 -60 {lab=ics0}
N -1960 -60 -1860 -60 {lab=ics0b}
C {devices/lab_pin.sym} -1860 -60 0 1 {name=l78 lab=ics0b}
C {sky130_stdcells/inv_1.sym} -2000 60 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 60 -2040 60 {lab=ics1}
N -1960 60 -1860 60 {lab=ics1b}
C {devices/lab_pin.sym} -1860 60 0 1 {name=l80 lab=ics1b}
C {sky130_stdcells/inv_1.sym} -2000 180 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 180 -2040 180 {lab=ics2}
N -1960 180 -1860 180 {lab=ics2b}
C {devices/lab_pin.sym} -1860 180 0 1 {name=l82 lab=ics2b}
T {x5, x6, x7 (one note for
the three): gates of the p
switches; static, so inv_1} -2100 240 0 0 0.15 0.15 {}
T {steering switches and their drivers} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -30 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l84 lab=gp_on}
N 1220 -100 1220 -60 {lab=sp}
N 1220 0 1220 60 {lab=vo}
N 1220 60 1220 100 {lab=vo}
N 1220 60 1720 60 {lab=vo}
C {devices/lab_wire.sym} 1220 60 0 0 {name=l83 lab=vo}
T {M5: up to the output; W 8 for
8 units with under 30 mV} 1260 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -30 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l88 lab=gp_off}
N 820 -100 820 -60 {lab=sp}
N 820 0 820 50 {lab=vdum}
N 820 50 820 100 {lab=vdum}
C {devices/lab_wire.sym} 820 50 0 0 {name=l87 lab=vdum}
T {M6: up to the off branch,
as M5 (matched: the sources
see the same switch either
way they steer)} 860 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 130 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l92 lab=gn_on}
N 1220 160 1220 230 {lab=sn}
T {M7: down to the output; 4 um,
half of M5 (n mobility)} 1260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 130 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 780 130 0 0 {name=l96 lab=gn_off}
N 820 160 820 230 {lab=sn}
T {M8: down to the off
branch, as M7 (matched)} 860 150 0 0 0.15 0.15 {}
T {switch drivers: one inverter each (p above n), skewed so each steering pair crosses with both sides on} -1700 -1220 0 0 0.2 0.2 {}
N -1800 -1100 -1580 -1100 {lab=vdd}
N -1580 -1100 -980 -1100 {lab=vdd}
N -980 -1100 -380 -1100 {lab=vdd}
N -380 -1100 220 -1100 {lab=vdd}
C {devices/lab_pin.sym} -1800 -1100 0 0 {name=l300 lab=vdd}
N -1800 -600 -1580 -600 {lab=vss}
N -1580 -600 -980 -600 {lab=vss}
N -980 -600 -380 -600 {lab=vss}
N -380 -600 220 -600 {lab=vss}
C {devices/lab_pin.sym} -1800 -600 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -750 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 -750 0 1 {name=l102 lab=vss}
N -1580 -720 -1580 -600 {lab=vss}
N -1620 -950 -1620 -850 {lab=up}
N -1620 -850 -1620 -750 {lab=up}
N -1700 -850 -1620 -850 {lab=up}
C {devices/lab_pin.sym} -1700 -850 0 0 {name=l100 lab=up}
N -1580 -920 -1580 -850 {lab=gp_on}
N -1580 -850 -1580 -780 {lab=gp_on}
N -1580 -850 -1480 -850 {lab=gp_on}
C {devices/lab_pin.sym} -1480 -850 0 1 {name=l99 lab=gp_on}
T {M16: p-side driver: strong pull-down
(2 um), weak pull-up, so the pair
crosses low (both on)} -1560 -730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -950 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 -950 0 1 {name=l106 lab=vdd}
N -1580 -1100 -1580 -980 {lab=vdd}
T {M17: its weak pull-up,
0.84 um against M16's 2} -1560 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -750 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -750 0 1 {name=l110 lab=vss}
N -980 -720 -980 -600 {lab=vss}
N -1020 -950 -1020 -850 {lab=upb}
N -1020 -850 -1020 -750 {lab=upb}
N -1100 -850 -1020 -850 {lab=upb}
C {devices/lab_pin.sym} -1100 -850 0 0 {name=l108 lab=upb}
N -980 -920 -980 -850 {lab=gp_off}
N -980 -850 -980 -780 {lab=gp_off}
N -980 -850 -880 -850 {lab=gp_off}
C {devices/lab_pin.sym} -880 -850 0 1 {name=l107 lab=gp_off}
T {M18: upb's pull-down,
as M16 (matched)} -960 -730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -950 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -950 0 1 {name=l114 lab=vdd}
N -980 -1100 -980 -980 {lab=vdd}
T {M19: as M17
(matched)} -960 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -750 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -750 0 1 {name=l118 lab=vss}
N -380 -720 -380 -600 {lab=vss}
N -420 -950 -420 -850 {lab=dnb}
N -420 -850 -420 -750 {lab=dnb}
N -500 -850 -420 -850 {lab=dnb}
C {devices/lab_pin.sym} -500 -850 0 0 {name=l116 lab=dnb}
N -380 -920 -380 -850 {lab=gn_on}
N -380 -850 -380 -780 {lab=gn_on}
N -380 -850 -280 -850 {lab=gn_on}
C {devices/lab_pin.sym} -280 -850 0 1 {name=l115 lab=gn_on}
T {M20: n-side driver: weak pull-down
(0.84 um), strong pull-up, so the
pair crosses high (both on)} -360 -730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -950 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -950 0 1 {name=l122 lab=vdd}
N -380 -1100 -380 -980 {lab=vdd}
T {M21: its strong pull-up,
4 um against M20's 0.84} -360 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -750 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l126 lab=vss}
N 220 -720 220 -600 {lab=vss}
N 180 -950 180 -850 {lab=dn}
N 180 -850 180 -750 {lab=dn}
N 100 -850 180 -850 {lab=dn}
C {devices/lab_pin.sym} 100 -850 0 0 {name=l124 lab=dn}
N 220 -920 220 -850 {lab=gn_off}
N 220 -850 220 -780 {lab=gn_off}
N 220 -850 320 -850 {lab=gn_off}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l123 lab=gn_off}
T {M22: dn's pull-down,
as M20 (matched)} 240 -730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -950 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -950 0 1 {name=l130 lab=vdd}
N 220 -1100 220 -980 {lab=vdd}
T {M23: as M21
(matched)} 240 -1050 0 0 0.15 0.15 {}
T {enable pass gate onto vctrl} 1600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M24 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l132 lab=en}
N 2020 -60 2020 -30 {lab=vctrl}
N 2020 30 2020 60 {lab=vo}
T {M24: enable pass gate n: with M25
about 200 ohm, 30 mV at 8 units} 1800 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M25 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l136 lab=enb}
N 1720 -60 1720 -30 {lab=vctrl}
N 1720 30 1720 60 {lab=vo}
N 1720 60 2020 60 {lab=vo}
N 1720 -60 2020 -60 {lab=vctrl}
N 2020 -60 2400 -60 {lab=vctrl}
N 2400 -60 4400 -60 {lab=vctrl}
N 4400 -60 4600 -60 {lab=vctrl}
N 2400 -60 2400 1000 {lab=vctrl}
N 2400 1000 2400 1170 {lab=vctrl}
N 4400 -60 4400 2640 {lab=vctrl}
T {M25: enable pass gate p, 16 um:
twice M24 (p mobility)} 1800 -160 0 0 0.15 0.15 {}
T {enable logic} 800 -1220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 -620 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 -620 0 0 {name=l139 lab=preset}
N 700 -620 760 -620 {lab=preset}
N 840 -620 940 -620 {lab=presetb}
C {devices/lab_pin.sym} 940 -620 0 1 {name=l140 lab=presetb}
T {x1: presetb for the
decode; static, inv_1} 760 -580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 800 -850 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 -850 0 0 {name=l141 lab=cp_en}
N 700 -850 760 -850 {lab=cp_en}
N 840 -850 940 -850 {lab=cpenb}
N 940 -850 940 -870 {lab=cpenb}
N 940 -870 1040 -870 {lab=cpenb}
C {devices/lab_wire.sym} 940 -850 0 0 {name=l142 lab=cpenb}
T {x2: cp_en's complement
for the nor; static, inv_1} 700 -960 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1100 -850 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 -830 0 0 {name=l144 lab=preset}
N 1160 -850 1260 -850 {lab=en}
N 1260 -850 1360 -850 {lab=en}
C {devices/lab_wire.sym} 1260 -850 0 0 {name=l145 lab=en}
T {x3: en = cp_en and not preset: no
pump current while preset drives
vctrl; nor2_1, static} 1040 -780 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1400 -850 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1440 -850 1540 -850 {lab=enb}
C {devices/lab_pin.sym} 1540 -850 0 1 {name=l147 lab=enb}
T {x4: enb for M25;
static, inv_1} 1360 -960 0 0 0.15 0.15 {}
T {off-branch buffer (vdum follows vctrl) and the integrator} 2450 600 0 0 0.2 0.2 {}
N 2700 700 2820 700 {lab=vdd}
N 2820 700 3220 700 {lab=vdd}
C {devices/lab_pin.sym} 2700 700 0 0 {name=l302 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1000 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l151 lab=vss}
N 2400 1000 2780 1000 {lab=vctrl}
N 2820 1030 2820 1080 {lab=tail}
T {M9: + input, lvt for the window's
low end; M9, M10 (the pair) 4/0.5} 2500 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1000 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l155 lab=vss}
N 3180 1000 3180 940 {lab=vdum}
N 3180 940 3220 940 {lab=vdum}
N 3220 1030 3220 1080 {lab=tail}
T {M10: - input = output,
as M9 (matched)} 3260 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M11 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l159 lab=vdd}
N 2820 700 2820 770 {lab=vdd}
N 2780 800 2780 860 {lab=oa}
N 2780 860 2820 860 {lab=oa}
N 2820 830 2820 860 {lab=oa}
N 2820 860 2820 900 {lab=oa}
N 2820 900 2820 970 {lab=oa}
N 2820 900 3100 900 {lab=oa}
C {devices/lab_wire.sym} 2820 900 0 0 {name=l156 lab=oa}
T {M11: mirror diode, 2/1 p load;
L 1 for matching (the mirror's
mismatch is the buffer's offset)} 2500 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=M12 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l163 lab=vdd}
N 3220 700 3220 770 {lab=vdd}
N 3100 900 3100 800 {lab=oa}
N 3100 800 3180 800 {lab=oa}
N 3220 830 3220 940 {lab=vdum}
N 3220 940 3220 970 {lab=vdum}
N 3220 940 3400 940 {lab=vdum}
C {devices/lab_pin.sym} 3400 940 0 1 {name=l160 lab=vdum}
T {M12: mirror out,
as M11 (1:1)} 3260 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1140 0 0 {name=M13 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1140 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2980 1140 0 0 {name=l165 lab=nb}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l166 lab=vss}
N 2820 1080 3020 1080 {lab=tail}
N 3220 1080 3020 1080 {lab=tail}
N 3020 1080 3020 1110 {lab=tail}
C {devices/lab_wire.sym} 3020 1080 0 0 {name=l164 lab=tail}
T {M13: tail 2 iref (two units of M2):
recovers the off branch after a long pulse} 3060 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l168 lab=vdum}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l169 lab=vss}
T {1 pF on the off branch, as the integrator} 2040 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l171 lab=vss}
T {C_int 1 pF: iref / C_int = 10 V/us, so ics 0..7 puts alpha Icp / C_int near 10.6 /V/us for alpha 0.2..0.8 /V; and the preset ladder charges it in tens of ns} 2440 1240 0 0 0.15 0.15 {}
T {C1: 22.2 um square} 2040 1130 0 0 0.15 0.15 {}
T {C2: the integrator, 22.2 um square} 2440 1130 0 0 0.15 0.15 {}
T {vhi buffer: n pair into a p common-source output (vh sits 0.5 V under vdd)} -1700 620 0 0 0.2 0.2 {}
N -1700 700 -1620 700 {lab=vdd}
N -1620 700 -1180 700 {lab=vdd}
N -1180 700 -780 700 {lab=vdd}
C {devices/lab_pin.sym} -1700 700 0 0 {name=l303 lab=vdd}
N -1700 1400 -1400 1400 {lab=vss}
N -1400 1400 -780 1400 {lab=vss}
N -780 1400 -400 1400 {lab=vss}
C {devices/lab_pin.sym} -1700 1400 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1000 0 1 {name=MA1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1620 1000 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} -1580 1000 0 1 {name=l173 lab=vh}
N -1620 1030 -1620 1080 {lab=ht}
T {MA1: feedback input on the diode side
(the output stage inverts); MA1, MA2
(the pair): 2/1, L 1} -2100 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1000 0 0 {name=MA2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1000 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} -1220 1000 0 0 {name=l177 lab=vhi}
N -1180 1030 -1180 1080 {lab=ht}
T {MA2: vhi from rp_vwin:
a gate only; as MA1} -1160 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 800 0 1 {name=MA3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1620 800 0 0 {name=l183 lab=vdd}
N -1620 700 -1620 770 {lab=vdd}
N -1580 800 -1500 800 {lab=ha}
N -1500 800 -1220 800 {lab=ha}
N -1620 830 -1620 880 {lab=ha}
N -1620 880 -1500 880 {lab=ha}
N -1500 880 -1500 800 {lab=ha}
N -1620 880 -1620 970 {lab=ha}
C {devices/lab_wire.sym} -1620 880 0 0 {name=l180 lab=ha}
T {MA3: mirror diode; MA3, MA4
(the mirror pair): 2/1 p loads,
1:1, L 1 for matching as M11} -2100 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 800 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 800 0 1 {name=l187 lab=vdd}
N -1180 700 -1180 770 {lab=vdd}
N -1180 830 -1180 900 {lab=hg}
N -1180 900 -1180 970 {lab=hg}
N -1180 900 -880 900 {lab=hg}
C {devices/lab_wire.sym} -1180 900 0 0 {name=l184 lab=hg}
T {MA4: mirror out} -1160 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 1200 0 0 {name=MA5 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1400 1200 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} -1440 1200 0 0 {name=l189 lab=nb}
N -1620 1080 -1400 1080 {lab=ht}
N -1400 1080 -1180 1080 {lab=ht}
N -1400 1080 -1400 1170 {lab=ht}
N -1400 1230 -1400 1400 {lab=vss}
C {devices/lab_wire.sym} -1400 1080 0 0 {name=l188 lab=ht}
T {MA5: tail iref,
as M2} -1360 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 800 0 0 {name=MA6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 800 0 1 {name=l195 lab=vdd}
N -780 700 -780 770 {lab=vdd}
N -880 900 -880 800 {lab=hg}
N -880 800 -820 800 {lab=hg}
N -780 830 -780 860 {lab=vh}
N -780 860 -780 1080 {lab=vh}
N -780 1080 -780 1170 {lab=vh}
N -780 860 -400 860 {lab=vh}
T {MA6: output: sources the ladder (18 uA)
and the preset's charge; W/L 16 matches
the diode's Vsg} -740 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1200 0 0 {name=MA7 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1200 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} -820 1200 0 0 {name=l197 lab=nb}
N -780 1230 -780 1400 {lab=vss}
T {MA7: 2 iref sink (two units of
M2): vh recovers after the
preset pushes charge in} -740 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 1000 0 0 {name=CA1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
N -880 900 -880 970 {lab=hg}
N -880 1030 -880 1080 {lab=vh}
N -880 1080 -780 1080 {lab=vh}
T {CA1: Miller 0.3 pF (12.2 um square):
splits the poles, unity gain near 30 MHz} -1040 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1100 0 0 {name=CA2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -400 860 -400 1070 {lab=vh}
N -400 1130 -400 1400 {lab=vss}
C {devices/lab_wire.sym} -400 860 0 0 {name=l202 lab=vh}
T {CA2: 1 pF reservoir
(22.2 um square) for the
preset's first nanoseconds} -360 1100 0 0 0.15 0.15 {}
T {vlo buffer: p pair into an n common-source output (vl sits 0.5 V above vss)} -1700 1440 0 0 0.2 0.2 {}
N -1700 1500 -1400 1500 {lab=vdd}
N -1400 1500 -780 1500 {lab=vdd}
C {devices/lab_pin.sym} -1700 1500 0 0 {name=l305 lab=vdd}
N -1700 2200 -1620 2200 {lab=vss}
N -1620 2200 -1180 2200 {lab=vss}
N -1180 2200 -780 2200 {lab=vss}
N -780 2200 -400 2200 {lab=vss}
C {devices/lab_pin.sym} -1700 2200 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1600 1800 0 1 {name=MB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1620 1800 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} -1580 1800 0 1 {name=l205 lab=vl}
T {MB1: feedback input on the diode side;
MB1, MB2 (the pair): 4/1, twice the
n pair's width (p mobility)} -2100 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1800 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1800 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} -1220 1800 0 0 {name=l209 lab=vlo}
T {MB2: vlo from rp_vwin:
a gate only; as MB1} -1160 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1600 2000 0 1 {name=MB3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1620 2000 0 0 {name=l215 lab=vss}
N -1620 1830 -1620 1920 {lab=la}
N -1620 1920 -1620 1970 {lab=la}
N -1620 1920 -1500 1920 {lab=la}
N -1500 1920 -1500 2000 {lab=la}
N -1580 2000 -1500 2000 {lab=la}
N -1500 2000 -1220 2000 {lab=la}
N -1620 2030 -1620 2200 {lab=vss}
C {devices/lab_wire.sym} -1620 1920 0 0 {name=l212 lab=la}
T {MB3: mirror diode; MB3, MB4
(the mirror pair): 1/1 n loads,
1:1, L 1 for matching as M11} -2100 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 2000 0 0 {name=MB4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 2000 0 1 {name=l219 lab=vss}
N -1180 1830 -1180 1900 {lab=lg}
N -1180 1900 -1180 1970 {lab=lg}
N -1180 1900 -880 1900 {lab=lg}
N -1180 2030 -1180 2200 {lab=vss}
C {devices/lab_wire.sym} -1180 1900 0 0 {name=l216 lab=lg}
T {MB4: mirror out} -1160 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1420 1600 0 0 {name=MB5 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1400 1600 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} -1440 1600 0 0 {name=l221 lab=iref}
N -1400 1500 -1400 1570 {lab=vdd}
N -1400 1630 -1400 1680 {lab=lt}
N -1400 1680 -1620 1680 {lab=lt}
N -1620 1680 -1620 1770 {lab=lt}
N -1400 1680 -1180 1680 {lab=lt}
N -1180 1680 -1180 1770 {lab=lt}
C {devices/lab_wire.sym} -1400 1680 0 0 {name=l220 lab=lt}
T {MB5: tail iref,
as M0} -1360 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 2000 0 0 {name=MB6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 2000 0 1 {name=l227 lab=vss}
N -880 1900 -880 2000 {lab=lg}
N -880 2000 -820 2000 {lab=lg}
N -780 2030 -780 2200 {lab=vss}
T {MB6: output: sinks the ladder and the
preset's charge; W/L 8 matches the
diode's Vgs} -740 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1600 0 0 {name=MB7 L=2 W=12 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1600 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} -820 1600 0 0 {name=l229 lab=iref}
N -780 1500 -780 1570 {lab=vdd}
N -780 1630 -780 1720 {lab=vl}
N -780 1720 -780 1760 {lab=vl}
N -780 1760 -780 1970 {lab=vl}
N -780 1760 -400 1760 {lab=vl}
T {MB7: 2 iref source (two units of
M0): vl recovers after the preset
pulls charge out} -740 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 1800 2 0 {name=CB1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
N -880 1900 -880 1830 {lab=lg}
N -880 1770 -880 1720 {lab=vl}
N -880 1720 -780 1720 {lab=vl}
T {CB1: Miller 0.3 pF
(12.2 um square), as CA1} -1060 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1900 0 0 {name=CB2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -400 1760 -400 1870 {lab=vl}
N -400 1930 -400 2200 {lab=vss}
C {devices/lab_wire.sym} -400 1760 0 0 {name=l234 lab=vl}
T {CB2: 1 pF reservoir
(22.2 um square), as CA2} -360 1900 0 0 0.15 0.15 {}
T {ladder vl..vh: eight equal high_po units (about 4.9 kohm, 1 x 15 um), taps t1..t7; 20 uA, tap resistance at most 10 kohm; R1..R8 (one note for the eight)} -900 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 2400 3 0 {name=R1 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 2420 0 0 {name=l238 lab=vss}
N -800 2400 -630 2400 {lab=vl}
N -570 2400 -400 2400 {lab=t1}
C {sky130_fd_pr/res_high_po.sym} -200 2400 3 0 {name=R2 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 2420 0 0 {name=l241 lab=vss}
N -400 2400 -230 2400 {lab=t1}
N -170 2400 0 2400 {lab=t2}
C {sky130_fd_pr/res_high_po.sym} 200 2400 3 0 {name=R3 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2420 0 0 {name=l244 lab=vss}
N 0 2400 170 2400 {lab=t2}
N 230 2400 400 2400 {lab=t3}
C {sky130_fd_pr/res_high_po.sym} 600 2400 3 0 {name=R4 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2420 0 0 {name=l247 lab=vss}
N 400 2400 570 2400 {lab=t3}
N 630 2400 800 2400 {lab=t4}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 3 0 {name=R5 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2420 0 0 {name=l250 lab=vss}
N 800 2400 970 2400 {lab=t4}
N 1030 2400 1200 2400 {lab=t5}
C {sky130_fd_pr/res_high_po.sym} 1400 2400 3 0 {name=R6 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2420 0 0 {name=l253 lab=vss}
N 1200 2400 1370 2400 {lab=t5}
N 1430 2400 1600 2400 {lab=t6}
C {sky130_fd_pr/res_high_po.sym} 1800 2400 3 0 {name=R7 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2420 0 0 {name=l256 lab=vss}
N 1600 2400 1770 2400 {lab=t6}
N 1830 2400 2000 2400 {lab=t7}
C {sky130_fd_pr/res_high_po.sym} 2200 2400 3 0 {name=R8 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 2420 0 0 {name=l259 lab=vss}
N 2000 2400 2170 2400 {lab=t7}
N 2230 2400 2400 2400 {lab=vh}
C {devices/lab_pin.sym} -800 2400 0 0 {name=l236 lab=vl}
C {devices/lab_wire.sym} -400 2400 0 0 {name=l237 lab=t1}
C {devices/lab_wire.sym} 0 2400 0 0 {name=l240 lab=t2}
C {devices/lab_wire.sym} 400 2400 0 0 {name=l243 lab=t3}
C {devices/lab_wire.sym} 800 2400 0 0 {name=l246 lab=t4}
C {devices/lab_wire.sym} 1200 2400 0 0 {name=l249 lab=t5}
C {devices/lab_wire.sym} 1600 2400 0 0 {name=l252 lab=t6}
C {devices/lab_wire.sym} 2000 2400 0 0 {name=l255 lab=t7}
C {devices/lab_pin.sym} 2400 2400 0 1 {name=l258 lab=vh}
T {tap switches: one transmission gate a tap onto vctrl (n 2 um, p 4 um: about 1.5 kohm); MT0..MT8 with MP0..MP8 (one note for the nine gates, alike)} -900 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 2560 0 1 {name=MT0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 2560 0 1 {name=l261 lab=z0}
C {devices/lab_pin.sym} -740 2560 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -880 2560 0 0 {name=MP0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -900 2560 0 0 {name=l265 lab=zb0}
C {devices/lab_pin.sym} -860 2560 0 1 {name=l267 lab=vdd}
N -800 2400 -800 2460 {lab=vl}
N -860 2460 -800 2460 {lab=vl}
N -800 2460 -740 2460 {lab=vl}
N -860 2460 -860 2530 {lab=vl}
N -740 2460 -740 2530 {lab=vl}
N -860 2590 -860 2640 {lab=vctrl}
N -740 2590 -740 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} -320 2560 0 1 {name=MT1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 2560 0 1 {name=l269 lab=z1}
C {devices/lab_pin.sym} -340 2560 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -480 2560 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 2560 0 0 {name=l273 lab=zb1}
C {devices/lab_pin.sym} -460 2560 0 1 {name=l275 lab=vdd}
N -400 2400 -400 2460 {lab=t1}
N -460 2460 -400 2460 {lab=t1}
N -400 2460 -340 2460 {lab=t1}
N -460 2460 -460 2530 {lab=t1}
N -340 2460 -340 2530 {lab=t1}
N -460 2590 -460 2640 {lab=vctrl}
N -340 2590 -340 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 80 2560 0 1 {name=MT2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 2560 0 1 {name=l277 lab=z2}
C {devices/lab_pin.sym} 60 2560 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -80 2560 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 2560 0 0 {name=l281 lab=zb2}
C {devices/lab_pin.sym} -60 2560 0 1 {name=l283 lab=vdd}
N 0 2400 0 2460 {lab=t2}
N -60 2460 0 2460 {lab=t2}
N 0 2460 60 2460 {lab=t2}
N -60 2460 -60 2530 {lab=t2}
N 60 2460 60 2530 {lab=t2}
N -60 2590 -60 2640 {lab=vctrl}
N 60 2590 60 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 480 2560 0 1 {name=MT3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2560 0 1 {name=l285 lab=z3}
C {devices/lab_pin.sym} 460 2560 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 2560 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2560 0 0 {name=l289 lab=zb3}
C {devices/lab_pin.sym} 340 2560 0 1 {name=l291 lab=vdd}
N 400 2400 400 2460 {lab=t3}
N 340 2460 400 2460 {lab=t3}
N 400 2460 460 2460 {lab=t3}
N 340 2460 340 2530 {lab=t3}
N 460 2460 460 2530 {lab=t3}
N 340 2590 340 2640 {lab=vctrl}
N 460 2590 460 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 880 2560 0 1 {name=MT4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2560 0 1 {name=l293 lab=z4}
C {devices/lab_pin.sym} 860 2560 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2560 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2560 0 0 {name=l297 lab=zb4}
C {devices/lab_pin.sym} 740 2560 0 1 {name=l299 lab=vdd}
N 800 2400 800 2460 {lab=t4}
N 740 2460 800 2460 {lab=t4}
N 800 2460 860 2460 {lab=t4}
N 740 2460 740 2530 {lab=t4}
N 860 2460 860 2530 {lab=t4}
N 740 2590 740 2640 {lab=vctrl}
N 860 2590 860 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2560 0 1 {name=MT5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2560 0 1 {name=l301a lab=z5}
C {devices/lab_pin.sym} 1260 2560 0 0 {name=l303a lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2560 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2560 0 0 {name=l305a lab=zb5}
C {devices/lab_pin.sym} 1140 2560 0 1 {name=l307a lab=vdd}
N 1200 2400 1200 2460 {lab=t5}
N 1140 2460 1200 2460 {lab=t5}
N 1200 2460 1260 2460 {lab=t5}
N 1140 2460 1140 2530 {lab=t5}
N 1260 2460 1260 2530 {lab=t5}
N 1140 2590 1140 2640 {lab=vctrl}
N 1260 2590 1260 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2560 0 1 {name=MT6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2560 0 1 {name=l309 lab=z6}
C {devices/lab_pin.sym} 1660 2560 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2560 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2560 0 0 {name=l313 lab=zb6}
C {devices/lab_pin.sym} 1540 2560 0 1 {name=l315 lab=vdd}
N 1600 2400 1600 2460 {lab=t6}
N 1540 2460 1600 2460 {lab=t6}
N 1600 2460 1660 2460 {lab=t6}
N 1540 2460 1540 2530 {lab=t6}
N 1660 2460 1660 2530 {lab=t6}
N 1540 2590 1540 2640 {lab=vctrl}
N 1660 2590 1660 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2560 0 1 {name=MT7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2560 0 1 {name=l317 lab=z7}
C {devices/lab_pin.sym} 2060 2560 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2560 0 0 {name=MP7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2560 0 0 {name=l321 lab=zb7}
C {devices/lab_pin.sym} 1940 2560 0 1 {name=l323 lab=vdd}
N 2000 2400 2000 2460 {lab=t7}
N 1940 2460 2000 2460 {lab=t7}
N 2000 2460 2060 2460 {lab=t7}
N 1940 2460 1940 2530 {lab=t7}
N 2060 2460 2060 2530 {lab=t7}
N 1940 2590 1940 2640 {lab=vctrl}
N 2060 2590 2060 2640 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 2480 2560 0 1 {name=MT8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2560 0 1 {name=l325 lab=z8}
C {devices/lab_pin.sym} 2460 2560 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 2560 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 2560 0 0 {name=l329 lab=zb8}
C {devices/lab_pin.sym} 2340 2560 0 1 {name=l331 lab=vdd}
N 2400 2400 2400 2460 {lab=vh}
N 2340 2460 2400 2460 {lab=vh}
N 2400 2460 2460 2460 {lab=vh}
N 2340 2460 2340 2530 {lab=vh}
N 2460 2460 2460 2530 {lab=vh}
N 2340 2590 2340 2640 {lab=vctrl}
N 2460 2590 2460 2640 {lab=vctrl}
N -860 2640 -740 2640 {lab=vctrl}
N -740 2640 -460 2640 {lab=vctrl}
N -460 2640 -340 2640 {lab=vctrl}
N -340 2640 -60 2640 {lab=vctrl}
N -60 2640 60 2640 {lab=vctrl}
N 60 2640 340 2640 {lab=vctrl}
N 340 2640 460 2640 {lab=vctrl}
N 460 2640 740 2640 {lab=vctrl}
N 740 2640 860 2640 {lab=vctrl}
N 860 2640 1140 2640 {lab=vctrl}
N 1140 2640 1260 2640 {lab=vctrl}
N 1260 2640 1540 2640 {lab=vctrl}
N 1540 2640 1660 2640 {lab=vctrl}
N 1660 2640 1940 2640 {lab=vctrl}
N 1940 2640 2060 2640 {lab=vctrl}
N 2060 2640 2340 2640 {lab=vctrl}
N 2340 2640 2460 2640 {lab=vctrl}
N 2460 2640 4400 2640 {lab=vctrl}
C {devices/lab_wire.sym} 2460 2640 0 0 {name=l320 lab=vctrl}
T {decode: tap k closes while preset is high and psel = k; psel3 high gives tap 8 (codes 9..15 act as 8)} -1700 2840 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -1600 2980 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 2960 -1660 2960 {lab=psel3}
C {devices/lab_pin.sym} -1660 3000 0 0 {name=l333 lab=presetb}
N -1540 2980 -1440 2980 {lab=q}
C {devices/lab_pin.sym} -1440 2980 0 1 {name=l334 lab=q}
T {x10: q, preset and psel
below 8; nor2_1, static} -1700 3050 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -1600 3150 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 3150 -1640 3150 {lab=psel0}
N -1560 3150 -1460 3150 {lab=ps0b}
C {devices/lab_pin.sym} -1460 3150 0 1 {name=l336 lab=ps0b}
C {sky130_stdcells/inv_1.sym} -1600 3250 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 3250 -1640 3250 {lab=psel1}
N -1560 3250 -1460 3250 {lab=ps1b}
C {devices/lab_pin.sym} -1460 3250 0 1 {name=l338 lab=ps1b}
C {sky130_stdcells/inv_1.sym} -1600 3350 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -2400 3350 -1640 3350 {lab=psel2}
N -1560 3350 -1460 3350 {lab=ps2b}
C {devices/lab_pin.sym} -1460 3350 0 1 {name=l340 lab=ps2b}
T {x11, x12, x13 (one note for the three): complements of psel[2:0]; static, inv_1} -1700 3400 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} -900 3050 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -960 2990 0 0 {name=l341 lab=q}
C {devices/lab_pin.sym} -960 3030 0 0 {name=l342 lab=ps2b}
C {devices/lab_pin.sym} -960 3070 0 0 {name=l343 lab=ps1b}
C {devices/lab_pin.sym} -960 3110 0 0 {name=l344 lab=ps0b}
N -840 3050 -820 3050 {lab=zb0}
N -820 3050 -780 3050 {lab=zb0}
C {devices/lab_wire.sym} -820 3050 0 0 {name=l345 lab=zb0}
C {sky130_stdcells/nand4_1.sym} -500 3050 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -560 2990 0 0 {name=l346 lab=q}
C {devices/lab_pin.sym} -560 3030 0 0 {name=l347 lab=ps2b}
C {devices/lab_pin.sym} -560 3070 0 0 {name=l348 lab=ps1b}
C {devices/lab_pin.sym} -560 3110 0 0 {name=l349 lab=psel0}
N -440 3050 -420 3050 {lab=zb1}
N -420 3050 -380 3050 {lab=zb1}
C {devices/lab_wire.sym} -420 3050 0 0 {name=l350 lab=zb1}
C {sky130_stdcells/nand4_1.sym} -100 3050 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 2990 0 0 {name=l351 lab=q}
C {devices/lab_pin.sym} -160 3030 0 0 {name=l352 lab=ps2b}
C {devices/lab_pin.sym} -160 3070 0 0 {name=l353 lab=psel1}
C {devices/lab_pin.sym} -160 3110 0 0 {name=l354 lab=ps0b}
N -40 3050 -20 3050 {lab=zb2}
N -20 3050 20 3050 {lab=zb2}
C {devices/lab_wire.sym} -20 3050 0 0 {name=l355 lab=zb2}
C {sky130_stdcells/nand4_1.sym} 300 3050 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 2990 0 0 {name=l356 lab=q}
C {devices/lab_pin.sym} 240 3030 0 0 {name=l357 lab=ps2b}
C {devices/lab_pin.sym} 240 3070 0 0 {name=l358 lab=psel1}
C {devices/lab_pin.sym} 240 3110 0 0 {name=l359 lab=psel0}
N 360 3050 380 3050 {lab=zb3}
N 380 3050 420 3050 {lab=zb3}
C {devices/lab_wire.sym} 380 3050 0 0 {name=l360 lab=zb3}
C {sky130_stdcells/nand4_1.sym} 700 3050 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 2990 0 0 {name=l361 lab=q}
C {devices/lab_pin.sym} 640 3030 0 0 {name=l362 lab=psel2}
C {devices/lab_pin.sym} 640 3070 0 0 {name=l363 lab=ps1b}
C {devices/lab_pin.sym} 640 3110 0 0 {name=l364 lab=ps0b}
N 760 3050 780 3050 {lab=zb4}
N 780 3050 820 3050 {lab=zb4}
C {devices/lab_wire.sym} 780 3050 0 0 {name=l365 lab=zb4}
C {sky130_stdcells/nand4_1.sym} 1100 3050 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 2990 0 0 {name=l366 lab=q}
C {devices/lab_pin.sym} 1040 3030 0 0 {name=l367 lab=psel2}
C {devices/lab_pin.sym} 1040 3070 0 0 {name=l368 lab=ps1b}
C {devices/lab_pin.sym} 1040 3110 0 0 {name=l369 lab=psel0}
N 1160 3050 1180 3050 {lab=zb5}
N 1180 3050 1220 3050 {lab=zb5}
C {devices/lab_wire.sym} 1180 3050 0 0 {name=l370 lab=zb5}
C {sky130_stdcells/nand4_1.sym} 1500 3050 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 2990 0 0 {name=l371 lab=q}
C {devices/lab_pin.sym} 1440 3030 0 0 {name=l372 lab=psel2}
C {devices/lab_pin.sym} 1440 3070 0 0 {name=l373 lab=psel1}
C {devices/lab_pin.sym} 1440 3110 0 0 {name=l374 lab=ps0b}
N 1560 3050 1580 3050 {lab=zb6}
N 1580 3050 1620 3050 {lab=zb6}
C {devices/lab_wire.sym} 1580 3050 0 0 {name=l375 lab=zb6}
C {sky130_stdcells/nand4_1.sym} 1900 3050 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1840 2990 0 0 {name=l376 lab=q}
C {devices/lab_pin.sym} 1840 3030 0 0 {name=l377 lab=psel2}
C {devices/lab_pin.sym} 1840 3070 0 0 {name=l378 lab=psel1}
C {devices/lab_pin.sym} 1840 3110 0 0 {name=l379 lab=psel0}
N 1960 3050 1980 3050 {lab=zb7}
N 1980 3050 2020 3050 {lab=zb7}
C {devices/lab_wire.sym} 1980 3050 0 0 {name=l380 lab=zb7}
C {sky130_stdcells/nand2_1.sym} 2300 3050 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2240 3030 0 0 {name=l381 lab=psel3}
C {devices/lab_pin.sym} 2240 3070 0 0 {name=l382 lab=preset}
N 2360 3050 2380 3050 {lab=zb8}
N 2380 3050 2420 3050 {lab=zb8}
C {devices/lab_wire.sym} 2380 3050 0 0 {name=l383 lab=zb8}
T {x20..x27 (nand4_1, one note for the eight) and x28 (nand2_1, tap 8): one nand a tap below its gate; its low output closes the tap's p switch} -960 3180 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -740 3050 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -700 3050 -660 3050 {lab=z0}
C {devices/lab_pin.sym} -660 3050 0 1 {name=l385 lab=z0}
C {sky130_stdcells/inv_1.sym} -340 3050 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -300 3050 -260 3050 {lab=z1}
C {devices/lab_pin.sym} -260 3050 0 1 {name=l387 lab=z1}
C {sky130_stdcells/inv_1.sym} 60 3050 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 100 3050 140 3050 {lab=z2}
C {devices/lab_pin.sym} 140 3050 0 1 {name=l389 lab=z2}
C {sky130_stdcells/inv_1.sym} 460 3050 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 500 3050 540 3050 {lab=z3}
C {devices/lab_pin.sym} 540 3050 0 1 {name=l391 lab=z3}
C {sky130_stdcells/inv_1.sym} 860 3050 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 900 3050 940 3050 {lab=z4}
C {devices/lab_pin.sym} 940 3050 0 1 {name=l393 lab=z4}
C {sky130_stdcells/inv_1.sym} 1260 3050 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1300 3050 1340 3050 {lab=z5}
C {devices/lab_pin.sym} 1340 3050 0 1 {name=l395 lab=z5}
C {sky130_stdcells/inv_1.sym} 1660 3050 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1700 3050 1740 3050 {lab=z6}
C {devices/lab_pin.sym} 1740 3050 0 1 {name=l397 lab=z6}
C {sky130_stdcells/inv_1.sym} 2060 3050 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2100 3050 2140 3050 {lab=z7}
C {devices/lab_pin.sym} 2140 3050 0 1 {name=l399 lab=z7}
C {sky130_stdcells/inv_1.sym} 2460 3050 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2500 3050 2540 3050 {lab=z8}
C {devices/lab_pin.sym} 2540 3050 0 1 {name=l401 lab=z8}
T {x30..x38 (inv_1, one note for the nine): its inverse for the n switch} -960 3240 0 0 0.15 0.15 {}
