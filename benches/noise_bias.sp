* noise_bias: rp_ibias and rp_vbias at the locked band and vctrl, the ring's four bias lines held at their
* mean voltages in the cycle; ysum is the ring's fractional frequency noise from the lines' noise currents
.include corner.spice
.include cells.spice
vdd vdd 0 {vdd}
xib iref iref_cp vdd 0 rp_ibias
* the pump's mirror input (rp_cp M0, 12/2 um diode) on the other output, as in the core
xcpd iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrs=0.0242 nrd=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xvb vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx vdd 0 rp_vbias
* vctrl at the lock point (the pump's noise on it is counted with the pump); logic through 1 kohm
vvc vctrl 0 @VLOCK@
vrng0 rng0_s 0 @RNG0@
rrng0 rng0_s rng0 1k noisy=0
vrng1 rng1_s 0 @RNG1@
rrng1 rng1_s rng1 1k noisy=0
ven en_s 0 {vdd}
ren en_s ring_en 1k noisy=0
* the lines held at their mean voltages in the locked ring's cycle; hX is the current the bias
* drives into line X times the ring's d ln f / dI for that line (the kick run's probe steps)
vpb pb_s 0 @V_PBIAS@
vspb pbias pb_s 0
hpb hpb 0 vspb @K_PBIAS@
vnb nb_s 0 @V_NBIAS@
vsnb nbias nb_s 0
hnb hnb 0 vsnb @K_NBIAS@
vpx px_s 0 @V_PBIASX@
vspx pbiasx px_s 0
hpx hpx 0 vspx @K_PBIASX@
vnx nx_s 0 @V_NBIASX@
vsnx nbiasx nx_s 0
hnx hnx 0 vsnx @K_NBIASX@
bsum ysum 0 v = v(hpb) + v(hnb) + v(hpx) + v(hnx)

* .noise needs an input source; the output noise alone is read
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=10
op
print i(vspb) i(vsnb) i(vspx) i(vsnx)
noise v(ysum) vnin dec 10 1e4 1e9
setplot noise1
wrdata bias_noise.txt onoise_spectrum
quit 0
.endc
.end
