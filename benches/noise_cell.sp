* noise_cell: the product's ring as the osc bench loads it, held at a bias point of its cycle (every ring node and
* bias line at its voltage there): the noise current of the devices on ph1 and on ph5 into each
.include corner.spice
.include cells.spice
.include ring.spice

vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* logic inputs through 1 kohm (kept out of the noise): the band's range and code, the ring enabled
ven en_s 0 {vdd}
ren en_s ring_en 1k noisy=0
vrng0 rng0_s 0 0
rrng0 rng0_s rng0 1k noisy=0
vrng1 rng1_s 0 0
rrng1 rng1_s rng1 1k noisy=0
vslow slow_s 0 0
rslow slow_s slow 1k noisy=0
vsel sel_s 0 0
rsel sel_s sel 1k noisy=0
vseln seln_s 0 {vdd}
rseln seln_s seln 1k noisy=0
vref ref_s 0 0
rref ref_s ref 1k noisy=0
vth0 th0_s 0 0
rth0 th0_s th0 1k noisy=0
vth1 th1_s 0 0
rth1 th1_s th1 1k noisy=0
vth2 th2_s 0 0
rth2 th2_s th2 1k noisy=0
vth3 th3_s 0 0
rth3 th3_s th3 1k noisy=0
vth4 th4_s 0 0
rth4 th4_s th4 1k noisy=0
vth5 th5_s 0 0
rth5 th5_s th5 1k noisy=0
vth6 th6_s 0 0
rth6 th6_s th6 1k noisy=0
vth7 th7_s 0 0
rth7 th7_s th7 1k noisy=0
vvc vc_s 0 0
rvc vc_s vctrl 1k noisy=0

.include ring_bench.inc

* the ring nodes and bias lines held (each run sets them); hp and hn give the current into ph1
* and ph5, 1 V/A; the bias's own noise goes into the line holds and is counted apart
vh0 ph0 0 0
vh2 ph2 0 0
vh3 ph3 0 0
vh4 ph4 0 0
vh6 ph6 0 0
vh7 ph7 0 0
vh1 h1_s 0 0
vs1 ph1 h1_s 0
hp hp 0 vs1 1
vh5 h5_s 0 0
vs5 ph5 h5_s 0
hn hn 0 vs5 1
vpb pbias 0 0
vnb nbias 0 0
vpx pbiasx 0 0
vnx nbiasx 0 0

* .noise needs an input source; the output noise alone is read
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* source stepping first: with every ring node held, Newton and gmin stepping fail at ff, -40 C (the same
* spectra, half the time)
.option method=trap noopiter gminsteps=0
.control
set num_threads=1
set wr_singlescale
set numdgt=10
@RUNS@
quit 0
.endc
.end
