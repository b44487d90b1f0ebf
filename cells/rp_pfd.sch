v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_pfd: gated phase-frequency detector, dynamic (precharged) transistor core with a three-gate reset; near-lock flag of kit flip-flops} -200 -400 0 0 0.3 0.3 {}
T {core: ub falls on the ref_t edge inside win (or as win opens with ref_t already high), db on the fb_t edge; rst = both low} -200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l201 lab=xu1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l202 lab=ref_t}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l204 lab=vdd}
T {arms xu while ref_t is low, in or out of the window: a reference already high as win opens then fires (full-width up)} 40 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MU1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l205 lab=xu}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l207 lab=xu1}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l208 lab=vdd}
T {always on: matches MD1B} 440 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MU2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l209 lab=xu}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l210 lab=rst}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l212 lab=vss}
T {reset: discharges xu} 840 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MU2B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l213 lab=xu}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l216 lab=vss}
T {always off: matches MD2B's load on xd} 1240 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MU3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l217 lab=ub}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l218 lab=ref_t}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l219 lab=su1}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l220 lab=vss}
T {evaluate: ref_t at the top of the stack, next to ub, so the edge's delay is one device} 1640 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MU4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l221 lab=su1}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l222 lab=xu}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l223 lab=su2}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l224 lab=vss}
T {armed} 2040 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MU5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l225 lab=su2}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l226 lab=win}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l228 lab=vss}
T {inside the window only} 2440 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=MU6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l229 lab=ub}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l230 lab=xu}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l232 lab=vdd}
T {ends the pulse once xu is discharged} 2840 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1300 0 0 {name=MU7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1330 0 0 {name=l233 lab=ub}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l234 lab=win}
C {devices/lab_pin.sym} 3220 1270 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 3220 1300 0 0 {name=l236 lab=vdd}
T {window closed: ub held high (an up pulse ends at the window's close)} 3240 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l237 lab=xd1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l238 lab=fb_t}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l240 lab=vdd}
T {arms xd while fb_t is low} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MD1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l241 lab=xd}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l242 lab=winb}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l243 lab=xd1}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l244 lab=vdd}
T {... but only inside the window: a ring edge never fires as the window opens} 440 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MD2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l245 lab=xd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l246 lab=rst}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l248 lab=vss}
T {reset, as MU2} 840 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MD2B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l249 lab=xd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l250 lab=winb}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l252 lab=vss}
T {disarms xd while the window is closed} 1240 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MD3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l253 lab=db}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l254 lab=fb_t}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l255 lab=sd1}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l256 lab=vss}
T {as MU3} 1640 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MD4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l257 lab=sd1}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l258 lab=xd}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l259 lab=sd2}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l260 lab=vss}
T {as MU4} 2040 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MD5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l261 lab=sd2}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l262 lab=win}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l264 lab=vss}
T {as MU5} 2440 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1600 0 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l265 lab=db}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l266 lab=xd}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l268 lab=vdd}
T {as MU6} 2840 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l269 lab=db}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l270 lab=win}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l272 lab=vdd}
T {as MU7} 3240 1640 0 0 0.15 0.15 {}
T {rst = both ub and db low, through a two-inverter delay: the later output's pulse reaches full swing at the pump's switch drivers} -200 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l273 lab=rs1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l274 lab=ub}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l276 lab=vdd}
T {nor pull-up, two series pairs in opposite order so that either input arriving last sees the same stack} 40 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l277 lab=rs0}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l278 lab=db}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l279 lab=rs1}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MR5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l291 lab=rs2}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l292 lab=db}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l294 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MR6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l295 lab=rs0}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l296 lab=ub}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l297 lab=rs2}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l298 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l281 lab=rs0}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l282 lab=ub}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l284 lab=vss}
T {nor pull-downs: small, rst's fall is not timed} 40 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l285 lab=rs0}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l286 lab=db}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l288 lab=vss}
C {sky130_stdcells/inv_1.sym} 2000 2200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 2200 0 0 {name=l299 lab=rs0}
C {devices/lab_pin.sym} 2040 2200 0 0 {name=l300 lab=rsd}
C {sky130_stdcells/inv_1.sym} 2400 2200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 2200 0 0 {name=l301 lab=rsd}
C {devices/lab_pin.sym} 2440 2200 0 0 {name=l302 lab=rst}
T {reset delay: without it the later pulse peaked at 0.63 vdd at ss and the pump's gain near zero error doubled} 1960 2240 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 2200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 2200 0 0 {name=l289 lab=win}
C {devices/lab_pin.sym} 1640 2200 0 0 {name=l290 lab=winb}
T {winb for the down side's window gating; static between windows} 1560 2240 0 0 0.15 0.15 {}
T {outputs: up = not ub through an inverter and an always-on pass gate, upb = ub through two inverters (matched delays)} -200 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1560 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 0 0 0 {name=l13 lab=ub}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l14 lab=ubi}
T {upb path: first of two inverters} 1660 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2080 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 0 0 0 {name=l15 lab=ubi}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=upb}
T {upb path: second inverter, x2 drive for the pump's switch drivers and wire} 2180 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2600 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 0 0 0 {name=l17 lab=ub}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l18 lab=up0}
T {up path: one inverter, x2 like the other path's last} 2700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=up}
C {devices/lab_pin.sym} -20 220 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 lab=up0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l22 lab=vss}
T {always-on pass gate: matches up's delay to upb's extra inverter} 100 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l23 lab=up0}
C {devices/lab_pin.sym} 500 220 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 540 190 0 0 {name=l25 lab=up}
C {devices/lab_pin.sym} 540 220 0 0 {name=l26 lab=vdd}
T {pass gate p half; W=2 keeps the edges as fast as the inverter path's} 620 260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1040 220 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 220 0 0 {name=l27 lab=db}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l28 lab=dbi}
T {dnb path: first of two inverters} 1140 260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 1560 220 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 220 0 0 {name=l29 lab=dbi}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l30 lab=dnb}
T {dnb path: second inverter, x2 drive for the pump's switch drivers and wire} 1660 260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2080 220 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 220 0 0 {name=l31 lab=db}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l32 lab=dn0}
T {dn path: one inverter, x2 like the other path's last} 2180 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 190 0 0 {name=l33 lab=dn}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l35 lab=dn0}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l36 lab=vss}
T {always-on pass gate: matches dn's delay to dnb's extra inverter} 2700 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l37 lab=dn0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 410 0 0 {name=l39 lab=dn}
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
