* fit_ring: the product's ring as the osc bench builds it, started from rest once a run; the runs
* (range, code, ring_en, vctrl, length) are filled in by model/bench.py.
.include corner.spice
.include cells.spice
.include ring.spice

* the ring's own supply and one for everything else
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* reference current from the product's cell; the pump's output sees a diode
xibias iref iref_cp vddb 0 rp_ibias
xcpd iref_cp iref_cp vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* logic inputs through 1 kohm with 100 ps edges; each run sets the range, the code, ring_en and vctrl
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_s ring_en 1k
vrng0 rng0_s 0 0
rrng0 rng0_s rng0 1k
vrng1 rng1_s 0 0
rrng1 rng1_s rng1 1k
vslow slow_s 0 0
rslow slow_s slow 1k
vsel sel_s 0 0
rsel sel_s sel 1k
vseln seln_s 0 {vdd}
rseln seln_s seln 1k
vref ref_s 0 0
rref ref_s ref 1k
vth0 th0_s 0 0
rth0 th0_s th0 1k
vth1 th1_s 0 0
rth1 th1_s th1 1k
vth2 th2_s 0 0
rth2 th2_s th2 1k
vth3 th3_s 0 0
rth3 th3_s th3 1k
vth4 th4_s 0 0
rth4 th4_s th4 1k
vth5 th5_s 0 0
rth5 th5_s th5 1k
vth6 th6_s 0 0
rth6 th6_s th6 1k
vth7 th7_s 0 0
rth7 th7_s th7 1k
* vctrl (the pump's integrator drives this node in the core)
vvc vc_s 0 pwl(0 0 1n 0)
rvc vc_s vctrl 1k

* reference buffer, idle (ref low), on stage 1's injection inputs
xrefbuf ref refp refn vddb 0 rp_refbuf
xtref refp ref_t vddb 0 rp_spbuf
cref ref_t 0 5f

xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refp refn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx vddr 0 rp_ring

* two rp_spbuf taps on every node, as in the core; each output drives one more tap's input
* and 5 fF of wire
.subckt taps a vdd vss
xp a yp vdd vss rp_spbuf
xs a ys vdd vss rp_spbuf
xlp yp zp vdd vss rp_spbuf
xls ys zs vdd vss rp_spbuf
cp yp vss 5f
cs ys vss 5f
.ends taps
xt0 ph0 vddb 0 taps
xt1 ph1 vddb 0 taps
xt2 ph2 vddb 0 taps
xt3 ph3 vddb 0 taps
xt4 ph4 vddb 0 taps
xt5 ph5 vddb 0 taps
xt6 ph6 vddb 0 taps
xt7 ph7 vddb 0 taps

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(ph0) v(ph4) v(vctrl)
@RUNS@
quit 0
.endc
.end
