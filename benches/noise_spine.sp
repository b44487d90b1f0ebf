* noise_spine: a ring node's primary tap and one phase of rp_spine to lane 4, each inverter node in turn held
* mid-swing while its driver is on (the edge's bias point); its noise current, drive current and capacitance
.include corner.spice
.include cells.spice
.include spine.spice
vdd vdd 0 {vdd}
.csparam vddv={vdd}

* the ring node at the level after the edge; each run sets it
vin ph 0 0
xtap ph a vdd 0 rp_spbuf
xsp a l1 l2 l3 l4 vdd 0 rp_spine_ph

* holds: each node through a noiseless switch resistor, open (1 Tohm) but for the node of the run
@HOLDS@

* .noise needs an input source; the output noise alone is read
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
