v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_pfd: gated phase-frequency detector of kit flip-flops, near-lock flag} -200 -400 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref_t}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=qu}
T {up flop: D high, clocked by ref_t, cleared by rstb (both high, or win low)} 100 40 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 520 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 430 -20 0 0 {name=l5 lab=fb_t}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 430 20 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 610 -20 0 0 {name=l8 lab=qd}
T {down flop: same cell as x1 so the two paths match} 620 40 0 0 0.15 0.15 {}
C {sky130_stdcells/a21boi_1.sym} 1040 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -40 0 0 {name=l9 lab=qu}
C {devices/lab_pin.sym} 960 0 0 0 {name=l10 lab=qd}
C {devices/lab_pin.sym} 960 40 0 0 {name=l11 lab=win}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l12 lab=rstb}
T {reset = (up and dn) or not win, one gate: the reset delay is this gate plus the flops' RESET_B to Q (about 230 ps at tt)} 1140 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1560 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 0 0 0 {name=l13 lab=qu}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l14 lab=qub}
T {up path: first of two inverters} 1660 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2080 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 0 0 0 {name=l15 lab=qub}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=up}
T {up path: second inverter, x2 drive for the pump's switch drivers and wire} 2180 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2600 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 0 0 0 {name=l17 lab=qu}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l18 lab=upb0}
T {upb path: one inverter, x2 like the other path's last} 2700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=upb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 lab=upb0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l22 lab=vss}
T {always-on pass gate: matches upb's delay to up's extra inverter} 100 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l23 lab=upb0}
C {devices/lab_pin.sym} 500 220 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 540 190 0 0 {name=l25 lab=upb}
C {devices/lab_pin.sym} 540 220 0 0 {name=l26 lab=vdd}
T {pass gate p half; W=2 keeps the edges as fast as the inverter path's} 620 260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1040 220 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 220 0 0 {name=l27 lab=qd}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l28 lab=qdb}
T {dn path: first of two inverters} 1140 260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 1560 220 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 220 0 0 {name=l29 lab=qdb}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l30 lab=dn}
T {dn path: second inverter, x2 drive for the pump's switch drivers and wire} 1660 260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2080 220 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 220 0 0 {name=l31 lab=qd}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l32 lab=dnb0}
T {dnb path: one inverter, x2 like the other path's last} 2180 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 190 0 0 {name=l33 lab=dnb}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l35 lab=dnb0}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l36 lab=vss}
T {always-on pass gate: matches dnb's delay to dn's extra inverter} 2700 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l37 lab=dnb0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 410 0 0 {name=l39 lab=dnb}
C {devices/lab_pin.sym} 20 440 0 0 {name=l40 lab=vdd}
T {pass gate p half; W=2 keeps the edges as fast as the inverter path's} 100 480 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 520 440 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 430 420 0 0 {name=l41 lab=ref_t}
C {devices/lab_pin.sym} 430 440 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 430 460 0 0 {name=l43 lab=win}
C {devices/lab_pin.sym} 610 420 0 0 {name=l44 lab=xr}
T {near: flag of the ref_t edge in this window (cleared while win low)} 620 480 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1040 440 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 950 420 0 0 {name=l45 lab=fb_t}
C {devices/lab_pin.sym} 950 440 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 950 460 0 0 {name=l47 lab=win}
C {devices/lab_pin.sym} 1130 420 0 0 {name=l48 lab=xf}
T {near: flag of the fb_t edge, same cell as x10 so clock-to-Q cancels} 1140 480 0 0 0.15 0.15 {}
C {sky130_stdcells/clkbuf_1.sym} 1560 440 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 440 0 0 {name=l49 lab=xr}
C {devices/lab_pin.sym} 1600 440 0 0 {name=l50 lab=dr1}
T {clock delay, first half} 1660 480 0 0 0.15 0.15 {}
C {sky130_stdcells/clkbuf_1.sym} 2080 440 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 440 0 0 {name=l51 lab=dr1}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l52 lab=dr}
T {clock delay, second half} 2180 480 0 0 0.15 0.15 {}
C {sky130_stdcells/clkbuf_1.sym} 2600 440 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 440 0 0 {name=l53 lab=xf}
C {devices/lab_pin.sym} 2640 440 0 0 {name=l54 lab=df1}
T {same on the other flag} 2700 480 0 0 0.15 0.15 {}
C {sky130_stdcells/clkbuf_1.sym} 0 660 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 660 0 0 {name=l55 lab=df1}
C {devices/lab_pin.sym} 40 660 0 0 {name=l56 lab=df}
T {second half of the same clock delay} 100 700 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 520 660 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 660 0 0 {name=l57 lab=xf}
C {devices/lab_pin.sym} 560 660 0 0 {name=l58 lab=xfb}
T {data path: one fast inverter, trims the threshold to about 50 ps} 620 700 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 1040 660 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 660 0 0 {name=l59 lab=xr}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l60 lab=xrb}
T {same on the other flag} 1140 700 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxbp_1.sym} 1560 660 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1470 650 0 0 {name=l61 lab=dr}
C {devices/lab_pin.sym} 1470 670 0 0 {name=l62 lab=xfb}
C {devices/lab_pin.sym} 1650 650 0 0 {name=l63 lab=sab}
C {devices/lab_pin.sym} 1650 670 0 0 {name=l64 lab=sa}
T {sa: fb_t came no later than ref_t + threshold} 1660 700 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxbp_1.sym} 2080 660 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1990 650 0 0 {name=l65 lab=df}
C {devices/lab_pin.sym} 1990 670 0 0 {name=l66 lab=xrb}
C {devices/lab_pin.sym} 2170 650 0 0 {name=l67 lab=sbb}
C {devices/lab_pin.sym} 2170 670 0 0 {name=l68 lab=sb}
T {sb: ref_t came no later than fb_t + threshold} 2180 700 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 2600 660 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2540 640 0 0 {name=l69 lab=sa}
C {devices/lab_pin.sym} 2540 680 0 0 {name=l70 lab=sb}
C {devices/lab_pin.sym} 2660 660 0 0 {name=l71 lab=near}
T {near = both within the threshold; holds until the next comparison} 2700 700 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref_t}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=fb_t}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=win}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} -400 -20 0 0 {name=p8 lab=near}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=vss}
