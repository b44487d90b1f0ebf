* fit_inj: stage 1's injection on the ring at its locked band, the reference moved against its edge
.include corner.spice
.include cells.spice
.include ring.spice
.csparam vddv={vdd}
vdd vdd 0 {vdd}

* logic inputs through 1 kohm with 100 ps edges: the band, the code lines in their slow mode as in
* lock; ring_en at 1 ns
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_s ring_en 1k
vrng0 rng0_s 0 @RNG0@
rrng0 rng0_s rng0 1k
vrng1 rng1_s 0 @RNG1@
rrng1 rng1_s rng1 1k
vth0 th0_s 0 @TH0@
rth0 th0_s th0 1k
vth1 th1_s 0 @TH1@
rth1 th1_s th1 1k
vth2 th2_s 0 @TH2@
rth2 th2_s th2 1k
vth3 th3_s 0 @TH3@
rth3 th3_s th3 1k
vth4 th4_s 0 @TH4@
rth4 th4_s th4 1k
vth5 th5_s 0 @TH5@
rth5 th5_s th5 1k
vth6 th6_s 0 @TH6@
rth6 th6_s th6 1k
vth7 th7_s 0 @TH7@
rth7 th7_s th7 1k
vslow slow_s 0 {vdd}
rslow slow_s slow 1k
* stage 1's select as rp_div8 drives it (80 ps edges from its 32 um pull-up, about 100 ohm), both
* lines together; held on the ring until the run's control times each window on the ring's edge
vsel sel_s 0 pulse(0 {vdd} 1 80p 80p 1n 2)
rsel sel_s sel 100
vseln seln_s 0 pulse({vdd} 0 1 80p 80p 1n 2)
rseln seln_s seln 100
* vctrl held at the band's lock point (the pump's integrator drives this node in the core)
vvc vc_s 0 @VC@
rvc vc_s vctrl 1k

* reference: 100 ps edges through 50 ohm; its first pulse comes early with the select held on the
* ring (the reference tap's delay), then the run's control moves it onto each window in turn
vr r_s 0 pulse(0 {vdd} @TZ@ 100p 100p 2n 1)
rref r_s ref 50

* bias and reference buffer; the pump's reference output into a diode
xibias iref_vb iref_cp vdd 0 rp_ibias
xcpd iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrefbuf ref refp refn vdd 0 rp_refbuf
* the reference tap as rp_core has it: behind a copy of stage 1's injection pass gate, refn alike
XMRPn refp vdd refg 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMRPp refg 0 refp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMRPh refg vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRPg vdd refg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xtref refg ref_t vdd 0 rp_spbuf
XMRNn refn vdd refgn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMRNp refgn 0 refn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMRNh refgn vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNg vdd refgn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xtrefn refgn ref_tn vdd 0 rp_spbuf
xtrefd refp ref_d vdd 0 rp_spbuf

xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refp refn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ vctrl rng0 rng1 ring_en iref_vb pbias nbias pbiasx nbiasx vdd 0 rp_ring

* two taps on every node as in the core: a primary tap drives the spine's first repeater (two
* taps' inputs, about 4.2 fF), a secondary one the counter's or the PFD's input (about 2 fF)
.subckt taps a ts vdd vss
xp a yp vdd vss rp_spbuf
xs a ts vdd vss rp_spbuf
cp yp vss 4.2f
cs ts vss 2f
.ends taps
xt0 ph0 t0 vdd 0 taps
xt1 ph1 t1 vdd 0 taps
xt2 ph2 t2 vdd 0 taps
xt3 ph3 t3 vdd 0 taps
xt4 ph4 t4 vdd 0 taps
xt5 ph5 t5 vdd 0 taps
xt6 ph6 t6 vdd 0 taps
xt7 ph7 t7 vdd 0 taps

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(ph3) v(t3) v(ref) v(ref_t) v(sel)
@CONTROL@
wrdata @OUT@ v(ph3) v(t3) v(ref) v(ref_t) v(sel)
quit 0
.endc
.end
