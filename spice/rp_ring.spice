* rp_ring: the drawn delay line (four stages, arrays, code drivers, the feed and vr's decoupling)
* and its bias; the current-fed ring's supply vr comes out for the benches
.subckt rp_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 injp injn sel seln
+ th0 th1 th2 th3 th4 th5 th6 th7 slow vctrl vmid rng0 rng1 ring_en pbias vr vdd vss
xdl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 injp injn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ pbias vr vdd vss rp_dline
xvb vctrl vmid rng0 rng1 ring_en pbias vdd vss rp_vbias
.ends rp_ring
