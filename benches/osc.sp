* Rockphase osc bench, one range and code
.include @HEADER@
.include @NETLIST@
.include @RING@
.param rng0v=@RNG0@ rng1v=@RNG1@

* the ring's own supply (power figure) and one for everything else
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* logic inputs through 1 kohm with 100 ps edges
ven en_s 0 pwl(@EN_PWL@)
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
vref ref_s 0 0
rref ref_s ref 1k
@THSRC@
* vctrl plan (the pump's integrator drives this node in the core)
vvc vc_s 0 pwl(@VC_PWL@)
rvc vc_s vctrl 1k

.include @RINGBENCH@

* KLU: the same frequencies as Sparse to 0.001 %, in less factor and solve time
.option method=trap klu
.save @RINGV@ @BIASV@
.control
set num_threads=1
set wr_singlescale
set numdgt=10
tran @TSTEP@ @T_END@
wrdata @OUT@ @RINGV@
wrdata @OUTB@ @BIASV@
@VDD_RUN@
quit 0
.endc
.end
