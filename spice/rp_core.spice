* rp_core: the analog core (kit cells of rp_pfd and rp_div8 come from sky130_fd_sc_hd)
* one supply a block group, so that each group's current can be read; vss common
.subckt rp_core ref ring_en rng0 rng1 th0 th1 th2 th3 th4 th5 th6 th7 slow open_n inj_en
+ cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 near vc_lo vc_hi div128 skip
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7
+ l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7 l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7
+ vdd_ring vdd_bias vdd_div vdd_refbuf vdd_spine vss

* Bias: one beta-multiplier reference, one output each for the ring's replica bias and the pump.
xibias iref_vb iref_cp vdd_bias vss rp_ibias

* The ring: four stages, varactor arrays, code drivers and replica bias.
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refp refn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ vctrl rng0 rng1 ring_en iref_vb pbias nbias pbiasx nbiasx vdd_ring vss rp_ring

* Two identical taps on every ring node (DR-7): primary to the spine, secondary to the PFD,
* the counter or nothing (its output still carries the counter's or the PFD's pin load).
xtp0 ph0 a0 vdd_div vss rp_spbuf
xtp1 ph1 a1 vdd_div vss rp_spbuf
xtp2 ph2 a2 vdd_div vss rp_spbuf
xtp3 ph3 a3 vdd_div vss rp_spbuf
xtp4 ph4 a4 vdd_div vss rp_spbuf
xtp5 ph5 a5 vdd_div vss rp_spbuf
xtp6 ph6 a6 vdd_div vss rp_spbuf
xtp7 ph7 a7 vdd_div vss rp_spbuf
xts0 ph0 t0 vdd_div vss rp_spbuf
xts1 ph1 t1 vdd_div vss rp_spbuf
xts2 ph2 t2 vdd_div vss rp_spbuf
xts3 ph3 t3 vdd_div vss rp_spbuf
xts4 ph4 t4 vdd_div vss rp_spbuf
xts5 ph5 t5 vdd_div vss rp_spbuf
xts6 ph6 t6 vdd_div vss rp_spbuf
xts7 ph7 t7 vdd_div vss rp_spbuf

* Reference: complementary injection pair. Stage 1's injection inputs reach their devices through
* pass gates (rp_dstage) about 25 ps (p gate) to 35 ps (n gate) after refp at tt, so ref_t taps refp
* behind a copy of that pass gate and its load: the PFD compares the reference where stage 1
* receives it, and its zero stays the select's zero. The tap is identical to the ring's (rp_spbuf).
xrefbuf ref refp refn vdd_refbuf vss rp_refbuf
* the copy: pass gate on (n 4 um, p 8 um, as MTPna/MTPpa), the deselected hold's junction (as MHPa)
XMRPn refp vdd_div refg vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMRPp refg vss refp vdd_div sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMRPh refg vdd_div vdd_div vdd_div sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* gate load: 8 um with the tap's 9.4 fF puts refg's crossing between the p and n gates' (rising:
* 31.7 ps after refp against 25.3 and 34.6 at tt; 39.4 against 32.7 and 41.6 at ss; 19.3 against
* 14.7 and 22.8 at ff)
XMRPg vdd_div refg vdd_div vdd_div sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xtref refg ref_t vdd_div vss rp_spbuf
* refn carries the same copy and a dummy tap, so refp and refn stay equally loaded
XMRNn refn vdd_div refgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMRNp refgn vss refn vdd_div sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMRNh refgn vdd_div vdd_div vdd_div sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNg vdd_div refgn vdd_div vdd_div sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xtrefn refgn ref_tn vdd_div vss rp_spbuf
* a dummy tap on refp where ref_t's tap was: rp_refbuf's dummies on refn stand for it
xtrefd refp ref_d vdd_div vss rp_spbuf

* Counter, select window, PFD gate and prescaler.
xdiv t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd_div vss rp_div8

* Gated PFD on the reference tap and the tap of stage 1's ring input (ph3).
xpfd ref_t t3 win up upb dn dnb near vdd_div vss rp_pfd

* Pump and integrator, preset to one of nine levels from vlo to vhi; window comparators with
* the ladder that gives vlo, vmid and vhi.
xcp up upb dn dnb cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 vlo vhi vctrl iref_cp
+ vdd_bias vss rp_cp
xvwin vctrl vc_lo vc_hi vlo vmid vhi vdd_bias vss rp_vwin

* Spine to the four lanes.
xspine a0 a1 a2 a3 a4 a5 a6 a7
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7
+ l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7 l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7 vdd_spine vss rp_spine
.ends rp_core
