* noise_cell: rp_dstage wired as the ring's stage 2, held at the cycle's bias points; its noise current into each output
.include corner.spice
.include cells.spice
vdd vdd 0 {vdd}

* the ring's inputs (ph4, ph0) and bias lines at a bias point of the cycle; each run sets them
vinp inp 0 0
vinn inn 0 0
vpb pbias 0 0
vnb nbias 0 0
vpx pbiasx 0 0
vnx nbiasx 0 0
* each output held at its voltage at that point (ph1, ph5); hp and hn give the current into it, 1 V/A
vop op_s 0 0
vsp outp op_s 0
hp hp 0 vsp 1
von on_s 0 0
vsn outn on_s 0
hn hn 0 vsn 1

* stage 2 as in rp_ring: the injection inputs on the ring inputs, the select held on the ring
xst inp inn inp inn 0 vdd outp outn pbias nbias pbiasx nbiasx vdd 0 rp_dstage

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
