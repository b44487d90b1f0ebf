* Rockphase osc bench, one range and code (its tokens are filled by benches/osc.py).
* The product's bias (rp_ibias into rp_vbias), reference buffer and taps; the ring starts from rest
* at vctrl = 0 V and runs at vmid, vhi and vlo; a second transient starts it from rest at vdd.
.include @HEADER@
.include @NETLIST@
.include @RING@
.param rng0v=@RNG0@ rng1v=@RNG1@

* the ring's own supply (power figure) and one for everything else
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* reference current from the product's cell; vmeas reads it, the pump's output sees a diode
xibias iref_m iref_cp vddb 0 rp_ibias
vmeas iref iref_m 0
xcpd iref_cp iref_cp vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* logic inputs through 1 kohm with 100 ps edges
ven en_s 0 pwl(@EN_PWL@)
ren en_s ring_en 1k
vrng0 rng0_s 0 {rng0v*vdd}
rrng0 rng0_s rng0 1k
vrng1 rng1_s 0 {rng1v*vdd}
rrng1 rng1_s rng1 1k
vslow slow_s 0 0
rslow slow_s slow 1k
vsel sel_s 0 0
rsel sel_s sel 1k
vseln seln_s 0 {vdd}
rseln seln_s seln 1k
vref ref_s 0 0
rref ref_s ref 1k
@THSRC@
* vctrl plan (the pump's integrator drives this node in the core)
vvc vc_s 0 pwl(@VC_PWL@)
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

* KLU: the same frequencies as Sparse to 0.001 %, in less factor and solve time
.option method=trap klu
.save @RINGV@ @BIASV@
.control
set num_threads=1
set wr_singlescale
set numdgt=10
tran @TSTEP@ @T_END@
wrdata @OUT@ @RINGV@
wrdata @OUTB@ @BIASV@
@VDD_RUN@
quit 0
.endc
.end
