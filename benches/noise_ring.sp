* noise_ring: the product's ring as the osc bench loads it, with charge kicks on ph1 and small currents into the bias lines
.include corner.spice
.include cells.spice
.include ring.spice

* the ring's own supply and one for everything else
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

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

.include ring_bench.inc

* probes: charge kicks into ring node ph1 (stage 2's outp), and small steps of current into
* the four bias lines for the ring's sensitivity to them; all zero unless a run sets them
ikick 0 ph1 pwl(0 0 1n 0)
ipb 0 pbias pwl(0 0 1n 0)
inb 0 nbias pwl(0 0 1n 0)
ipx 0 pbiasx pwl(0 0 1n 0)
inx 0 nbiasx pwl(0 0 1n 0)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vctrl) v(pbias) v(nbias) v(pbiasx) v(nbiasx)
@RUNS@
quit 0
.endc
.end
