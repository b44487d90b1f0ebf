* rp_spine: eight phases down 600 um of shielded met3 to four lanes (lane 4 farthest)

* Wire estimate (not extracted), 0.3 um met3 between grounded met3 shields:
*   rw 47 mohm/sq / 0.3 um = 0.157 ohm/um (Magic tech file of sky130A, metal3 resist)
*   cw 2 x 99 aF/um sidewall at 0.30 um (74 aF/um at 0.40 um, scaled as 1/spacing) plus
*      12.37 aF/um2 x 0.3 um area: about 0.20 fF/um
* One 150 um segment: three pi sections, R/3 each, C/6 at the ends and C/3 inside.
.subckt rp_spine_seg in out vss rw=0.157 cw=0.2
C1 in  vss {150*cw*1e-15/6}
R1 in  s1  {150*rw/3}
C2 s1  vss {150*cw*1e-15/3}
R2 s1  s2  {150*rw/3}
C3 s2  vss {150*cw*1e-15/3}
R3 s2  out {150*rw/3}
C4 out vss {150*cw*1e-15/6}
.ends rp_spine_seg

* One phase: four repeaters, four segments, four lane loads.
* two rp_spbuf a repeater (no m=): mismatch sigma / sqrt(2), for the 1.0 ps chain budget (DR-10)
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
