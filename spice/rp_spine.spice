* rp_spine: the clock spine, eight phases down 600 um of shielded met3 to four lanes.
* Hand-written level above the leaf cell rp_spbuf (build/spice/rp_spbuf.spice, netlisted from
* cells/rp_spbuf.sch); a deck that uses it includes both.
*
* Per phase j: the primary tap output aj drives a repeater that drives a 150 um segment; lane k
* (k = 1..4) is tapped at the end of segment k, where the next repeater starts. Each repeater is
* two rp_spbuf in parallel (repeated instances, no m=): its delay's mismatch sigma falls by
* sqrt(2) against one cell, for the chain's 1.0 ps budget (design review DR-10).
* Lane 4 is the farthest, 600 um from the ring. Every lane input is the specification's 20 fF
* per phase (C element below).
*
* Wire: 0.3 um met3 between grounded met3 shields, at minimum spacing.
*   rw: the kit's met3 sheet resistance is 47 mohm/sq nominal (56 high, 38 low), from the
*       extract section of the Magic technology file of sky130A (resist (allm3)/metal3):
*       47 mohm/sq / 0.3 um = 0.157 ohm/um (0.187 high, 0.127 low).
*   cw: same file, metal3 sidewall 74.0 aF/um at 0.40 um spacing (about 99 aF/um at 0.30 um,
*       scaled as 1/spacing, an estimate) to each of the two shields, plus the area cap of
*       12.37 aF/um2 x 0.3 um and what fringe the shields leave: about 0.20 fF/um. This is an
*       estimate of the wire, not an extraction; the architecture's figure is the same.
* Each 150 um segment is three RC pi sections (rp_spine_seg).
*
* Ports: a0..a7 (primary taps of ph0..ph7), l1_0..l1_7, l2_0..l2_7, l3_0..l3_7, l4_0..l4_7
* (lane k's copy of phase j), vdd, vss.

* One 150 um segment: three pi sections, R/3 each, C/6 at the ends and C/3 inside.
.subckt rp_spine_seg in out vss rw=0.157 cw=0.2
* wire estimate: 150 um x rw ohm/um and 150 um x cw fF/um, see the header
C1 in  vss {150*cw*1e-15/6}
R1 in  s1  {150*rw/3}
C2 s1  vss {150*cw*1e-15/3}
R2 s1  s2  {150*rw/3}
C3 s2  vss {150*cw*1e-15/3}
R3 s2  out {150*rw/3}
C4 out vss {150*cw*1e-15/6}
.ends rp_spine_seg

* One phase: four repeaters (two cells each), four segments, four lane loads.
.subckt rp_spine_ph a l1 l2 l3 l4 vdd vss rw=0.157 cw=0.2
Xr1a a d1 vdd vss rp_spbuf
Xr1b a d1 vdd vss rp_spbuf
Xw1 d1 l1 vss rp_spine_seg rw={rw} cw={cw}
* lane load: the specification's 20 fF per phase per lane
Cl1 l1 vss 20f
Xr2a l1 d2 vdd vss rp_spbuf
Xr2b l1 d2 vdd vss rp_spbuf
Xw2 d2 l2 vss rp_spine_seg rw={rw} cw={cw}
* lane load: the specification's 20 fF per phase per lane
Cl2 l2 vss 20f
Xr3a l2 d3 vdd vss rp_spbuf
Xr3b l2 d3 vdd vss rp_spbuf
Xw3 d3 l3 vss rp_spine_seg rw={rw} cw={cw}
* lane load: the specification's 20 fF per phase per lane
Cl3 l3 vss 20f
Xr4a l3 d4 vdd vss rp_spbuf
Xr4b l3 d4 vdd vss rp_spbuf
Xw4 d4 l4 vss rp_spine_seg rw={rw} cw={cw}
* lane load: the specification's 20 fF per phase per lane
Cl4 l4 vss 20f
.ends rp_spine_ph

.subckt rp_spine a0 a1 a2 a3 a4 a5 a6 a7
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7
+ l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7
+ l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7
+ l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7
+ vdd vss rw=0.157 cw=0.2
Xp0 a0 l1_0 l2_0 l3_0 l4_0 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp1 a1 l1_1 l2_1 l3_1 l4_1 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp2 a2 l1_2 l2_2 l3_2 l4_2 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp3 a3 l1_3 l2_3 l3_3 l4_3 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp4 a4 l1_4 l2_4 l3_4 l4_4 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp5 a5 l1_5 l2_5 l3_5 l4_5 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp6 a6 l1_6 l2_6 l3_6 l4_6 vdd vss rp_spine_ph rw={rw} cw={cw}
Xp7 a7 l1_7 l2_7 l3_7 l4_7 vdd vss rp_spine_ph rw={rw} cw={cw}
.ends rp_spine
