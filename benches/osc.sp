* Rockphase osc bench (deck template filled by model/osc.py): one range and code, the ring
* started from rest by raising ring_en at vctrl = vmid, then vctrl stepped to vlo and to vhi.
* Tokens @NAME@ are replaced by model/osc.py; the deck is plain ngspice once filled.
.include @HEADER@
.include @NETLIST@
.include @RING@
.param rng0v=@RNG0@ rng1v=@RNG1@

* supplies: the ring's own vdd source (power figure) and one for the bench's stand-ins
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* bench stand-in for rp_ibias: a plain 10 uA current source sinking from iref
iiref iref 0 dc 10u

* logic inputs through 1 kohm source impedances (static levels, and ring_en's 100 ps edge)
ven en_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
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
@THSRC@
* vctrl: vmid from the start, then vlo and vhi (the pump's integrator would drive this node)
vvc vctrl 0 pwl(0 {0.5*vdd} @T_LO@ {0.5*vdd} @T_LO2@ {0.3*vdd} @T_HI@ {0.3*vdd} @T_HI2@ {0.7*vdd})

* stand-in for an idle rp_refbuf on stage 1's injection inputs (refp low, refn high), sel = 0
vinjp injp_s 0 0
rinjp injp_s injp 1k
vinjn injn_s 0 {vdd}
rinjn injn_s injn 1k
* the ring
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 injp injn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ vctrl rng0 rng1 ring_en iref vddr 0 rp_ring

* stand-ins for the two rp_spbuf taps on every ring node: two kit-transistor inverters
* (Wn = 1 um, Wp = 2 um, L = 0.15 um) per node, each output loaded with 5 fF
.subckt tapload a vdd vss
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn2 y2 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp2 y2 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
c1 y1 vss 5f
c2 y2 vss 5f
.ends tapload
xt0 ph0 vddb 0 tapload
xt1 ph1 vddb 0 tapload
xt2 ph2 vddb 0 tapload
xt3 ph3 vddb 0 tapload
xt4 ph4 vddb 0 tapload
xt5 ph5 vddb 0 tapload
xt6 ph6 vddb 0 tapload
xt7 ph7 vddb 0 tapload

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=10
tran @TSTEP@ @T_END@
wrdata @OUT@ v(ph0) v(ph4) v(ph2) i(vddr) v(vctrl)
quit 0
.endc
.end
