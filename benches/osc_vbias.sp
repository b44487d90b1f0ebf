* Rockphase osc unit bench: rp_vbias settling, range @RNG@
.include @HEADER@
.include @NETLIST@
.param rng0v=@RNG0@ rng1v=@RNG1@
vdd vdd 0 {vdd}
xibias iref iref_cp vdd 0 rp_ibias
xcpd iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* ring_en rises at 2 ns (start from rest); vctrl steps from vmid to vmid + 0.1 V at 30 ns
ven en_s 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_s ring_en 1k
vr0 rng0 0 {rng0v*vdd}
vr1 rng1 0 {rng1v*vdd}
vvc vctrl 0 pwl(0 {0.5*vdd} 30n {0.5*vdd} 30.05n {0.5*vdd+0.1})
xvb vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx vdd 0 rp_vbias
vlo lo 0 0
vhi hi 0 {vdd}
* loads: the five rp_dstage cells of the ring, inputs static
xs1 lo hi lo hi lo hi o1 o2 pbias nbias pbiasx nbiasx vdd 0 rp_dstage
xs2 lo hi lo hi lo hi o3 o4 pbias nbias pbiasx nbiasx vdd 0 rp_dstage
xs3 lo hi lo hi lo hi o5 o6 pbias nbias pbiasx nbiasx vdd 0 rp_dstage
xs4 lo hi lo hi lo hi o7 o8 pbias nbias pbiasx nbiasx vdd 0 rp_dstage
xs5 lo hi lo hi lo hi o9 o10 pbias nbias pbiasx nbiasx vdd 0 rp_dstage
* wire estimates as in spice/rp_ring.spice
cwp pbias 0 16f
cwn nbias 0 16f
cwpx pbiasx 0 16f
cwnx nbiasx 0 16f
* current readers: copies of the main starve devices
xcp dp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=72 nf=4 ad=10.44 as=10.44 pd=78.3 ps=78.3 nrd=0.004 nrs=0.004 sa=0 sb=0 sd=0 mult=1 m=1
vmp dp 0 {vdd/2}
xcn dn nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
vmn vdd dn {vdd/2}
.option method=trap
.control
set num_threads=1
* en_n_ns: ring_en to the n copy's current within 2 % (pbias stays settled while ring_en is low);
* step_settle_ns: the vctrl step to within 2 % of its change
tran 5p 60n
let ip = i(vmp)
let in = i(vmn)
meas tran ip0 find ip at=28n
meas tran in0 find in at=28n
meas tran ip1 find ip at=60n
meas tran in1 find in at=60n
meas tran tn_en when in={0.98*in0} rise=1
let lvl_p = ip0 + 0.98*(ip1-ip0)
let lvl_p10 = ip0 + 0.1*(ip1-ip0)
let lvl_p90 = ip0 + 0.9*(ip1-ip0)
meas tran tp_step when ip=lvl_p cross=last
meas tran tp10 when ip=lvl_p10 td=30n rise=1
meas tran tp90 when ip=lvl_p90 td=30n rise=1
let en_n_ns = (tn_en-2n)*1e9
let step_settle_ns = (tp_step-30n)*1e9
let step_10_90_ns = (tp90-tp10)*1e9
let i_stage_ua = ip0*1e6
let alpha_per_v = (ip1-ip0)/ip0/0.1
print i_stage_ua en_n_ns step_settle_ns step_10_90_ns alpha_per_v
.endc
.end
