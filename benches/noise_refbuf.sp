* noise_refbuf: rp_refbuf on refp's rising edge (the injected one), each inverter node in turn held mid-swing
* while its driver is on; refp and refn loaded as in the core (stage 1's injection inputs, taps)
.include corner.spice
.include cells.spice
vdd vdd 0 {vdd}
.csparam vddv={vdd}

* the reference at its level after the edge; each run sets it
vin ref 0 0
xrefbuf ref refp refn vdd 0 rp_refbuf
* stage 1 with its injection selected, its ring inputs static, on the ring's bias lines at lock
xst1 ring_p ring_n refp refn vdd 0 o_p o_n pbias nbias pbiasx nbiasx vdd 0 rp_dstage
vrp ring_p 0 0
vrn ring_n 0 {vdd}
vpb pbias 0 @V_PBIAS@
vnb nbias 0 @V_NBIAS@
vpx pbiasx 0 @V_PBIASX@
vnx nbiasx 0 @V_NBIASX@
* the reference's tap and a dummy on refn, each driving 5 fF of wire
xtp refp ref_t vdd 0 rp_spbuf
xtn refn ref_d vdd 0 rp_spbuf
ctp ref_t 0 5f
ctn ref_d 0 5f

@HOLDS@

vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=10
@RUNS@
quit 0
.endc
.end
