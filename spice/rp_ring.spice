* rp_ring: four-stage pseudo-differential ring, its varactor arrays, code drivers and replica bias
.subckt rp_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 injp injn sel seln
+ th0 th1 th2 th3 th4 th5 th6 th7 slow vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx
+ vdd vss
* stage 1: crossed feedback (ph3, ph7); the reference under sel/seln
xst1 ph3 ph7 injp injn sel seln ph0 ph4 pbias nbias pbiasx nbiasx vdd vss rp_dstage
* stages 2..4: ring path held; injection inputs tied to the ring inputs (equal loads)
xst2 ph4 ph0 ph4 ph0 vss vdd ph1 ph5 pbias nbias pbiasx nbiasx vdd vss rp_dstage
xst3 ph5 ph1 ph5 ph1 vss vdd ph2 ph6 pbias nbias pbiasx nbiasx vdd vss rp_dstage
xst4 ph6 ph2 ph6 ph2 vss vdd ph3 ph7 pbias nbias pbiasx nbiasx vdd vss rp_dstage
* idle load on ph3/ph7: injection inputs deselected as in stages 2..4, ring inputs held
xdm vss vdd ph3 ph7 vss vdd dm_p dm_n pbias nbias pbiasx nbiasx vdd vss rp_dstage
xva0 ph0 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva1 ph1 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva2 ph2 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva3 ph3 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva4 ph4 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva5 ph5 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva6 ph6 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xva7 ph7 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_vararray
xcd th0 th1 th2 th3 th4 th5 th6 th7 slow c0 c1 c2 c3 c4 c5 c6 c7 vdd vss rp_codedrv
xvb vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx vdd vss rp_vbias
* Wire estimates (not extracted): a ring node runs about 25 um between a stage output, the next
* stage's input, its varactor array and two taps, at about 0.2 fF/um (the kit's figure for met3
* quoted in the Rockphase architecture, budgets table): 5 fF a node.
cw0 ph0 vss 5f
cw1 ph1 vss 5f
cw2 ph2 vss 5f
cw3 ph3 vss 5f
cw4 ph4 vss 5f
cw5 ph5 vss 5f
cw6 ph6 vss 5f
cw7 ph7 vss 5f
* Wire estimates: each code line reaches all eight arrays, about 120 um at 0.2 fF/um: 24 fF.
cwc0 c0 vss 24f
cwc1 c1 vss 24f
cwc2 c2 vss 24f
cwc3 c3 vss 24f
cwc4 c4 vss 24f
cwc5 c5 vss 24f
cwc6 c6 vss 24f
cwc7 c7 vss 24f
* Wire estimates: the four bias lines run about 80 um past the stages: 16 fF each.
cwpb pbias vss 16f
cwnb nbias vss 16f
cwpx pbiasx vss 16f
cwnx nbiasx vss 16f
.ends rp_ring
