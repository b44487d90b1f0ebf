* rp_lockdet bench: the Verilator build of rp_lockdet co-simulated through d_cosim

* logic only: no kit devices and no corner header; the typical supply
.param vdd=1.8
.param tper=10n

* built by make lockdet; the path is relative to this deck
.include ../build/lockdet/rp_lockdet.inc

vdd vdd 0 {vdd}

* Reference: first rising edge at 5 ns, 100 ps edges, through a 1 kohm source impedance into
* 5 fF (a bench stand-in for a flop's clock pin and its wire).
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
rref refs ref 1k
cref ref 0 5f

* Ref rising edge k (k = 0, 1, ...) at 5 ns + k x 10 ns. Every near/en change sits 2 ns after an
* edge: en rises 2 ns after edge 1, so edge 2 is the first sampled with en high.
ven ens 0 pwl(0 0 17n 0 17.1n {vdd} 607n {vdd} 607.1n 0)
ren ens en 1k
cen en 0 5f

* near: high for edges 3..12 (10), low at edge 13 (1 miss), high for edges 14..33 (20),
* low for edges 34..38 (5), high for edges 39..58 (20), then en falls after edge 60.
vnear nears 0 pwl(0 0 27n 0 27.1n {vdd} 127n {vdd} 127.1n 0 137n 0 137.1n {vdd}
+ 337n {vdd} 337.1n 0 387n 0 387.1n {vdd} 587n {vdd} 587.1n 0)
rnear nears near 1k
cnear near 0 5f

* ---- rp_lockdet through d_cosim (the lines a deck copies) ----
* d_cosim's input list is msb first: [en near ref] is in[2] in[1] in[0].
abr_in [en near ref] [en_d near_d ref_d] rp_lockdet_adc
.model rp_lockdet_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alockdet [en_d near_d ref_d] [lock_d] rp_lockdet_cosim
abr_out [lock_d] [lock] rp_lockdet_dac
.model rp_lockdet_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
* ----
* lock's load: 5 fF, a stand-in for the logic input it drives.
clock lock 0 5f

.option method=trap
.control
set num_threads=1
tran 50p 650n
let vth = 0.9
* first ref edge
meas tran t0 when v(ref)=vth rise=1
* second rise of near is the 20-cycle burst; its fall is the start of the 5 misses
meas tran t_nr when v(near)=vth rise=2
meas tran t_nf when v(near)=vth fall=2
meas tran t_nr3 when v(near)=vth rise=3
meas tran t_lr when v(lock)=vth rise=1
meas tran t_lf when v(lock)=vth fall=1
meas tran t_lr2 when v(lock)=vth rise=2
meas tran t_lf2 when v(lock)=vth fall=2
meas tran t_enf when v(en)=vth fall=1
meas tran vb max v(lock) from=0 to=25n
let tp = 10n
* ref edge n crosses at t0 + n tp: first edge at or after near changes, last one at or before lock
let lock_rise_cycles = floor((t_lr - t0)/tp + 1e-6) - ceil((t_nr - t0)/tp - 1e-6) + 1
let lock_fall_cycles = floor((t_lf - t0)/tp + 1e-6) - ceil((t_nf - t0)/tp - 1e-6) + 1
let lock_relock_cycles = floor((t_lr2 - t0)/tp + 1e-6) - ceil((t_nr3 - t0)/tp - 1e-6) + 1
let lock_en_clear_ns = (t_lf2 - t_enf)*1e9
echo "lock_rise_cycles = $&lock_rise_cycles"
echo "lock_fall_cycles = $&lock_fall_cycles"
echo "lock_relock_cycles = $&lock_relock_cycles"
echo "lock_en_clear_ns = $&lock_en_clear_ns"
echo "lock_before_en_v = $&vb"
.endc
.end
