* The product's ring as the osc and model benches load it: bias, idle reference buffer, two taps a node
* reference current from the product's cell; vmeas reads it, the pump's output sees a diode
xibias iref_m iref_cp vddb 0 rp_ibias
vmeas iref iref_m 0
xcpd iref_cp iref_cp vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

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
