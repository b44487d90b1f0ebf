* Rockphase osc bench, one range and code; the ring plan's commands set the band and vctrl
.include @HEADER@
.include @NETLIST@
.include @RING@

* the ring's own supply (power figure) and one for everything else
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* logic inputs through 1 kohm with 100 ps edges
ven en_s 0 pwl(0 0 1n 0)
ren en_s ring_en 1k
vrng0 rng0_s 0 0
rrng0 rng0_s rng0 1k
vrng1 rng1_s 0 0
rrng1 rng1_s rng1 1k
vslow slow_s 0 0
rslow slow_s slow 1k
vsel sel_s 0 0
rsel sel_s sel 1k
vseln seln_s 0 {vdd}
rseln seln_s seln 1k
vref ref_s 0 0
rref ref_s ref 1k
vth0 th0_s 0 0
rth0 th0_s th0 1k
vth1 th1_s 0 0
rth1 th1_s th1 1k
vth2 th2_s 0 0
rth2 th2_s th2 1k
vth3 th3_s 0 0
rth3 th3_s th3 1k
vth4 th4_s 0 0
rth4 th4_s th4 1k
vth5 th5_s 0 0
rth5 th5_s th5 1k
vth6 th6_s 0 0
rth6 th6_s th6 1k
vth7 th7_s 0 0
rth7 th7_s th7 1k
* vctrl (the pump's integrator drives this node in the core)
vvc vc_s 0 pwl(0 0 1n 0)
rvc vc_s vctrl 1k

.include @RINGBENCH@

* KLU: the same frequencies as Sparse to 0.001 %, in less factor and solve time
.option method=trap klu
.save @SAVE@
.control
set num_threads=1
set wr_singlescale
set numdgt=10
@RUNS@
quit 0
.endc
.end
