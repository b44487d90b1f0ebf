* rp_core: the analog core (kit cells of rp_pfd and rp_div8 come from sky130_fd_sc_hd)
.subckt rp_core ref ring_en rng0 rng1 th0 th1 th2 th3 th4 th5 th6 th7 slow open_n inj_en
+ cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 near vc_lo vc_hi div128 skip
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7
+ l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7 l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7 vctrl vdd vss

* Bias: one beta-multiplier reference, one output each for the ring's replica bias and the pump.
xibias iref_vb iref_cp vdd vss rp_ibias

* The ring: four stages, varactor arrays, code drivers and replica bias.
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refp refn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ vctrl rng0 rng1 ring_en iref_vb pbias nbias pbiasx nbiasx vdd vss rp_ring

* Two identical taps on every ring node (DR-7): primary to the spine, secondary to the PFD,
* the counter or nothing (its output still carries the counter's or the PFD's pin load).
xtp0 ph0 a0 vdd vss rp_spbuf
xtp1 ph1 a1 vdd vss rp_spbuf
xtp2 ph2 a2 vdd vss rp_spbuf
xtp3 ph3 a3 vdd vss rp_spbuf
xtp4 ph4 a4 vdd vss rp_spbuf
xtp5 ph5 a5 vdd vss rp_spbuf
xtp6 ph6 a6 vdd vss rp_spbuf
xtp7 ph7 a7 vdd vss rp_spbuf
xts0 ph0 t0 vdd vss rp_spbuf
xts1 ph1 t1 vdd vss rp_spbuf
xts2 ph2 t2 vdd vss rp_spbuf
xts3 ph3 t3 vdd vss rp_spbuf
xts4 ph4 t4 vdd vss rp_spbuf
xts5 ph5 t5 vdd vss rp_spbuf
xts6 ph6 t6 vdd vss rp_spbuf
xts7 ph7 t7 vdd vss rp_spbuf

* Reference: complementary injection pair. rp_refbuf squares the reference; its last stage is a
* copy of the ring's stage on the ring's own bias lines (design review R3-6), loaded like a ring
* node, so the injected edge's slew and stage 1's delay from it follow the band, the range and the
* corner as a ring edge does (rp_refbuf's own edge on refp was 257 ps 20-80 at tt against a ring
* node's 150, and stage 1's delay from it 148 ps at ff and 205 at tt against a ring stage's 155).
xrefbuf ref refa refb vdd vss rp_refbuf
* the copy: ring path held (as stages 2..4), inputs crossed so that refp follows ref
xrefst refb refa refb refa vss vdd refp refn pbias nbias pbiasx nbiasx vdd vss rp_dstage
* a ring node's load on refp and refn: a varactor array on the same code (its own drivers, as the
* ring's), two taps and the wire estimate; stage 1's injection inputs stand for the next stage's
* inputs
xcdref th0 th1 th2 th3 th4 th5 th6 th7 slow cr0 cr1 cr2 cr3 cr4 cr5 cr6 cr7 vdd vss rp_codedrv
xvarp refp cr0 cr1 cr2 cr3 cr4 cr5 cr6 cr7 vdd vss rp_vararray
xvarn refn cr0 cr1 cr2 cr3 cr4 cr5 cr6 cr7 vdd vss rp_vararray
cwrp refp vss 5f
cwrn refn vss 5f
* Two taps on each, as on a ring node: ref_t on refp for the PFD, a dummy on refn. The tap is
* identical to the ring's (rp_spbuf), so the PFD's zero puts refp at stage 1 with ph3.
xtref refp ref_t vdd vss rp_spbuf
xtrefn refn ref_tn vdd vss rp_spbuf
xtrefd refp ref_d vdd vss rp_spbuf
xtrefdn refn ref_dn vdd vss rp_spbuf

* Counter, select window, PFD gate and prescaler.
xdiv t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd vss rp_div8

* Gated PFD on the reference tap and the tap of stage 1's ring input (ph3).
xpfd ref_t t3 win up upb dn dnb near vdd vss rp_pfd

* Pump and integrator (vctrl is also a port: a test point, where the loop bench presets the
* integrator before a run), preset to one of nine levels from vlo to vhi; window comparators with
* the ladder that gives vlo, vmid and vhi.
xcp up upb dn dnb cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 vlo vhi vctrl iref_cp
+ vdd vss rp_cp
xvwin vctrl vc_lo vc_hi vlo vmid vhi vdd vss rp_vwin

* Spine to the four lanes.
xspine a0 a1 a2 a3 a4 a5 a6 a7
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7
+ l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7 l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7 vdd vss rp_spine
.ends rp_core
