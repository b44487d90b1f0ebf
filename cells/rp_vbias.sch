v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rp_vbias: replica bias; I_stage = I_r (a + I_v(vctrl)), I_v about 0 below vlo and 3x the fixed share at vhi; the range switches the pbias diode width (the same I_r in every range keeps the lines fast); the pair lines pbiasx/nbiasx carry half the main starve current; ring_en low turns the n starve devices off} -400 -700 0 0 0.3 0.3 {}
T {ratios as built: rp_dstage's main starve MPS is 63 um (7/8 of the first cut's 72 um since the stage fix), MNS 21 um (of 24), the pair's MPSX 31.5 um (of 36) and MNSX 10.5 um (of 12), all at L 0.3 like the diodes here;
the mirror gates (MPBA, MPBB, MPBC, MPM, MPM2 on pbias), the range switches (rng0, rng1) and the off devices (ring_enb) reach their gates by label; rows: vctrl and iref to I_r and pbias (top), the pair lines and the off branch (bottom)} -400 -620 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -130 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 160 0 0 {name=p2 lab=rng0}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=rng1}
C {devices/ipin.sym} -400 1100 0 0 {name=p4 lab=ring_en}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=iref}
C {devices/opin.sym} 4900 120 0 0 {name=p6 lab=pbias}
C {devices/opin.sym} 4900 200 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} 4900 1100 0 0 {name=p10 lab=pbiasx}
C {devices/opin.sym} 4900 1310 0 0 {name=p11 lab=nbiasx}
C {devices/iopin.sym} -400 -400 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 500 0 1 {name=p9 lab=vss}
N -400 -400 120 -400 {lab=vdd}
N 120 -400 520 -400 {lab=vdd}
N 520 -400 920 -400 {lab=vdd}
N 920 -400 1320 -400 {lab=vdd}
N 1320 -400 2120 -400 {lab=vdd}
N 2120 -400 2520 -400 {lab=vdd}
N 2520 -400 2920 -400 {lab=vdd}
N 2920 -400 3320 -400 {lab=vdd}
N 3320 -400 3720 -400 {lab=vdd}
N -400 500 1720 500 {lab=vss}
N 1720 500 2120 500 {lab=vss}
N 2120 500 3720 500 {lab=vss}
N 3720 500 4120 500 {lab=vss}
T {iref diode and the fixed share} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPI L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 lab=vdd}
N 120 -400 120 -330 {lab=vdd}
N -400 -240 80 -240 {lab=iref}
N 80 -300 80 -240 {lab=iref}
N 80 -240 120 -240 {lab=iref}
N 120 -270 120 -240 {lab=iref}
N 120 -240 400 -240 {lab=iref}
N 400 -240 400 -300 {lab=iref}
N 400 -300 480 -300 {lab=iref}
T {MPI: diode for the 10 uA
from rp_ibias; L=2 for
mirror accuracy} 140 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPF L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l8 lab=vdd}
N 520 -400 520 -330 {lab=vdd}
N 520 -270 520 40 {lab=sum}
T {MPF: fixed share: 1.25 x iref
(5 um against MPI's 4) into
the sum diode, the floor at
vctrl = 0 V (the ring still
runs there, R3-2)} 540 -250 0 0 0.15 0.15 {}
T {vctrl to current} 800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=MNV L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l12 lab=vss}
N -400 -130 880 -130 {lab=vctrl}
N 920 -240 920 -160 {lab=vi}
N 920 -100 920 -50 {lab=vr}
C {devices/lab_wire.sym} 920 -50 0 0 {name=l10 lab=vr}
T {MNV: vctrl to current, degenerated
by RV: about (vctrl - 0.55 V)/RV,
near off at vlo, so the window
spans about 3x in current} 960 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 920 -20 0 0 {name=RV W=0.35 L=2.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 10 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l15 lab=vss}
T {RV: degeneration, about 14 kohm: with the
x3 mirror the current at vhi is about 3.5x
that at vlo (range 3 at ss is near its
switch limit and needs it)} 960 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPV L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l19 lab=vdd}
N 920 -400 920 -330 {lab=vdd}
N 880 -300 880 -240 {lab=vi}
N 880 -240 920 -240 {lab=vi}
N 920 -270 920 -240 {lab=vi}
N 920 -240 1240 -240 {lab=vi}
C {devices/lab_wire.sym} 920 -240 0 0 {name=l17 lab=vi}
T {MPV: diode for the vctrl current;
L=0.5 keeps this node fast where
its current is small (near vlo)} 960 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPV2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l23 lab=vdd}
N 1320 -400 1320 -330 {lab=vdd}
N 1240 -240 1240 -300 {lab=vi}
N 1240 -300 1280 -300 {lab=vi}
N 1320 -270 1320 -130 {lab=sum}
N 1320 -130 1320 40 {lab=sum}
T {MPV2: vctrl current x3
(6 um against MPV's 2)
into the sum (fine gain)} 1360 -290 0 0 0.15 0.15 {}
T {sum diode and the leg} 1600 -20 0 0 0.2 0.2 {}
N 520 40 1320 40 {lab=sum}
N 1320 40 1720 40 {lab=sum}
C {devices/lab_wire.sym} 1320 40 0 0 {name=l24 lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MNSUM L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l27 lab=vss}
N 1720 40 1720 240 {lab=sum}
N 1720 240 1720 270 {lab=sum}
N 1680 300 1680 240 {lab=sum}
N 1680 240 1720 240 {lab=sum}
N 1720 330 1720 500 {lab=vss}
N 1720 240 2000 240 {lab=sum}
T {MNSUM: sum diode:
I_fix + 3 I_v, about
60 uA at vmid} 1760 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MLEG L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l31 lab=vss}
N 2000 240 2000 300 {lab=sum}
N 2000 300 2080 300 {lab=sum}
N 2120 330 2120 500 {lab=vss}
N 2120 270 2120 120 {lab=pbias}
T {MLEG: I_r = 2 I_sum (8 um against
MNSUM's 4; about 120 uA at vmid)
into the pbias diode, the same in
every range; the current sets how
fast pbias settles under the
starve gates} 2160 340 0 0 0.15 0.15 {}
T {pbias diode and the range branches (rng = rng1 rng0)} 2000 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MPB0 L=0.3 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l35 lab=vdd}
N 2120 -400 2120 -330 {lab=vdd}
N 2080 -300 2080 -240 {lab=pbias}
N 2080 -240 2120 -240 {lab=pbias}
N 2120 -270 2120 -240 {lab=pbias}
N 2120 -240 2120 120 {lab=pbias}
T {MPB0: pbias diode, range 3: starve/diode
63/11 = 5.7 as built (6.5 against the
first cut's 72 um); vmid at ss reaches
800 MHz at code 0 (850 MHz: osc bench,
schematic, the clean-clone run of commit
3ca9203); ranges 1.6 to 2x apart in
current, so their frequency ratio (1.2 to
1.35) stays below the codes' span (about 1.5)} 2150 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MPBA L=0.3 W=11.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l38 lab=pbias}
N 2520 -400 2520 -330 {lab=vdd}
N 2520 -270 2520 -150 {lab=pba}
C {devices/lab_wire.sym} 2520 -150 0 0 {name=l37 lab=pba}
T {MPBA: added for rng0=0:
range 2, diode 22.4 um,
starve/diode 63/22.4 = 2.8
as built (3.2 against 72 um)} 2560 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -120 0 0 {name=MSA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=l42 lab=rng0}
N 2520 -90 2520 120 {lab=pbias}
T {MSA: range switch
(on for rng0=0)} 2560 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=MPBB L=0.3 W=24.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l46 lab=pbias}
N 2920 -400 2920 -330 {lab=vdd}
N 2920 -270 2920 -150 {lab=pbb}
C {devices/lab_wire.sym} 2920 -150 0 0 {name=l45 lab=pbb}
T {MPBB: added for rng1=0:
range 1, diode 35.8 um,
starve/diode 63/35.8 = 1.76
as built (2.0 against 72 um)} 2960 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -120 0 0 {name=MSB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2880 -120 0 0 {name=l50 lab=rng1}
N 2920 -90 2920 120 {lab=pbias}
T {MSB: range switch
(on for rng1=0)} 2960 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MPBC L=0.3 W=10.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l54 lab=pbias}
N 3320 -400 3320 -330 {lab=vdd}
N 3320 -270 3320 -150 {lab=pbc}
C {devices/lab_wire.sym} 3320 -150 0 0 {name=l53 lab=pbc}
T {MPBC: added for rng=0:
range 0, diode 57.3 um,
starve/diode 63/57.3 = 1.10
as built (1.25 against 72 um)} 3360 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -120 0 0 {name=MSC1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -120 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 3280 -120 0 0 {name=l58 lab=rng0}
N 3320 -90 3320 -10 {lab=pbc2}
C {devices/lab_wire.sym} 3320 -10 0 0 {name=l57 lab=pbc2}
T {MSC1: range switch (rng0=0)} 3360 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 20 0 0 {name=MSC2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3280 20 0 0 {name=l62 lab=rng1}
N 3320 50 3320 120 {lab=pbias}
T {MSC2: range switch (rng1=0);
MSA, MSB, MSC1, MSC2 alike} 3360 30 0 0 0.15 0.15 {}
N 2120 120 2520 120 {lab=pbias}
N 2520 120 2920 120 {lab=pbias}
N 2920 120 3320 120 {lab=pbias}
N 3320 120 4900 120 {lab=pbias}
C {devices/lab_wire.sym} 2120 120 0 0 {name=l33 lab=pbias}
T {nbias: the n starve's line} 3600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=MPM L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l66 lab=pbias}
N 3720 -400 3720 -330 {lab=vdd}
N 3720 -270 3720 200 {lab=nbias}
N 3720 200 3720 240 {lab=nbias}
N 3720 240 3720 270 {lab=nbias}
T {MPM: copies 12/63 = 4/21 (0.19) of
the stage current into the nbias
diode as built (1/6 against the first
cut's 72 um)} 3760 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=MNB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l71 lab=vss}
N 3680 300 3680 240 {lab=nbias}
N 3680 240 3720 240 {lab=nbias}
N 3720 330 3720 500 {lab=vss}
T {MNB: nbias diode, 4/21 of the main n
starve (4 of MNS's 21 um) as built:
n and p starve currents match (1/6 of
24 um in the first cut)} 3760 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 300 0 0 {name=MNEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 300 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l74 lab=ring_enb}
N 3720 200 4120 200 {lab=nbias}
N 4120 200 4120 270 {lab=nbias}
N 4120 330 4120 500 {lab=vss}
T {MNEN: ring_en low: nbias to vss,
the n starve devices off, no stage
current, ring nodes rest high;
pbias stays settled} 4160 340 0 0 0.15 0.15 {}
T {ring_en inverter and kick driver} 0 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 700 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 0 1600 0 0 {name=l81 lab=vss}
N 0 700 120 700 {lab=vdd}
N 120 700 520 700 {lab=vdd}
N 520 700 920 700 {lab=vdd}
N 920 700 1320 700 {lab=vdd}
N 1320 700 1720 700 {lab=vdd}
N 0 1600 120 1600 {lab=vss}
N 120 1600 520 1600 {lab=vss}
N 520 1600 920 1600 {lab=vss}
N 920 1600 1320 1600 {lab=vss}
N 1320 1600 1720 1600 {lab=vss}
N 1720 1600 2120 1600 {lab=vss}
N -400 1100 80 1100 {lab=ring_en}
N 80 1000 80 1100 {lab=ring_en}
N 80 1100 80 1200 {lab=ring_en}
N 120 1030 120 1100 {lab=ring_enb}
N 120 1100 120 1170 {lab=ring_enb}
N 120 1100 300 1100 {lab=ring_enb}
N 300 1100 480 1100 {lab=ring_enb}
C {devices/lab_wire.sym} 300 1100 0 0 {name=l82 lab=ring_enb}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l79 lab=vdd}
N 120 700 120 970 {lab=vdd}
T {MPE: ring_en inverter p} 140 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l83 lab=vss}
N 120 1230 120 1600 {lab=vss}
T {MNE: ring_en inverter n} 140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPK L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l87 lab=vdd}
N 520 700 520 970 {lab=vdd}
N 480 1000 480 1100 {lab=ring_enb}
N 480 1100 480 1200 {lab=ring_enb}
N 520 1030 520 1100 {lab=en_k}
N 520 1100 520 1170 {lab=en_k}
C {devices/lab_wire.sym} 520 1100 0 0 {name=l88 lab=en_k}
T {MPK: kick driver p} 540 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNK L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l91 lab=vss}
N 520 1230 520 1600 {lab=vss}
T {MNK: kick driver n} 540 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 170 0 0 {name=CK model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 140 0 0 {name=l92 lab=en_k}
N 4120 200 4500 200 {lab=nbias}
N 4500 200 4900 200 {lab=nbias}
T {CK: start-up kick, MIM 7x7 um:
ring_en rising lifts nbias by about
0.5 V at once, the diode settles
the rest} 4540 220 0 0 0.15 0.15 {}
T {the pair's lines pbiasx, nbiasx} 800 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPM2 L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 800 0 1 {name=l200d lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l200c lab=pbias}
N 920 700 920 770 {lab=vdd}
N 920 830 920 1340 {lab=nx0}
N 920 1340 920 1370 {lab=nx0}
T {MPM2: copies the nbias current
(4/21 of the main starve as built,
1/6 of the first cut's) for the
pair's lines, from pbias so it
stays settled while ring_en is low} 960 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MNX0 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l201d lab=vss}
N 880 1400 880 1340 {lab=nx0}
N 880 1340 920 1340 {lab=nx0}
N 920 1430 920 1600 {lab=vss}
N 920 1340 1200 1340 {lab=nx0}
C {devices/lab_wire.sym} 920 1340 0 0 {name=l201a lab=nx0}
T {MNX0: diode for that copy} 960 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MNX1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l202d lab=vss}
N 1200 1340 1200 1400 {lab=nx0}
N 1200 1400 1280 1400 {lab=nx0}
N 1320 1430 1320 1600 {lab=vss}
T {MNX1: the copy into
the pbiasx diode} 1360 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPBX L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l203d lab=vdd}
N 1320 700 1320 770 {lab=vdd}
N 1280 800 1280 860 {lab=pbiasx}
N 1280 860 1320 860 {lab=pbiasx}
N 1320 830 1320 860 {lab=pbiasx}
N 1320 860 1320 1100 {lab=pbiasx}
N 1320 1100 1320 1370 {lab=pbiasx}
N 1320 860 1600 860 {lab=pbiasx}
N 1320 1100 4900 1100 {lab=pbiasx}
T {MPBX: pbiasx diode: pair p starve
31.5 um / 12 um = 2.625 x 4/21 = 0.5
of the main starve in every range
and vctrl as built (36 / 12 = 3 x 1/6
in the first cut)} 1360 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MPX2 L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l204d lab=vdd}
N 1720 700 1720 770 {lab=vdd}
N 1600 860 1600 800 {lab=pbiasx}
N 1600 800 1680 800 {lab=pbiasx}
N 1720 830 1720 1310 {lab=nbiasx}
N 1720 1310 1720 1340 {lab=nbiasx}
N 1720 1340 1720 1370 {lab=nbiasx}
T {MPX2: copies it into
the nbiasx diode} 1760 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=MNBX L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l205d lab=vss}
N 1680 1400 1680 1340 {lab=nbiasx}
N 1680 1340 1720 1340 {lab=nbiasx}
N 1720 1430 1720 1600 {lab=vss}
T {MNBX: nbiasx diode: pair n starve
10.5 um / 4 um (12 / 4 in the first
cut), 0.5 of the main n starve} 1760 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MNENX L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l206d lab=vss}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l206c lab=ring_enb}
N 1720 1310 2120 1310 {lab=nbiasx}
N 2120 1310 2120 1370 {lab=nbiasx}
N 2120 1430 2120 1600 {lab=vss}
T {MNENX: ring_en low: nbiasx to
vss with nbias, the pair's n
starve off too} 2160 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1280 0 0 {name=CKX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l210 lab=en_k}
N 2120 1310 2500 1310 {lab=nbiasx}
N 2500 1310 4900 1310 {lab=nbiasx}
T {CKX: start-up kick for nbiasx,
MIM 5x5 um: about half of CK
for half the gate load} 2540 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -130 0 1 {name=MNBL L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=l215 lab=vss}
N 1240 -240 1240 -160 {lab=vi}
N 1280 -130 1320 -130 {lab=sum}
T {MNBL: bleed, 1/16 of the sum diode
(0.5/1 against MNSUM's 4/0.5): vi
never turns off below vlo, so the
bias follows a step from 0 V within
the settling window} 1360 -170 0 0 0.15 0.15 {}
