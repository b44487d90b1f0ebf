* refbuf: rp_refbuf's refp/refn skew, slews, delay and power
.include corner.spice
.include rp_refbuf.spice
vdd vdd 0 {vdd}
* 100 MHz reference, 100 ps edges, through the pad's 50 ohm
vrefs refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rs refs ref 50
xrb ref refp refn vdd 0 rp_refbuf
.subckt ldinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
* stage 1's injection inputs (stand-in), each output
xl1 refp lp1 vdd 0 ldinv
xl2 refp lp2 vdd 0 ldinv
xl3 refn ln1 vdd 0 ldinv
xl4 refn ln2 vdd 0 ldinv
* rp_spbuf tap on refp (stand-in: the same inverter pair)
xl5 refp lp3 vdd 0 ldinv
xl6 refp lp4 vdd 0 ldinv
* second-stage loads so the stand-in inverters switch like the real ones
cl1 lp1 0 5f
cl2 lp2 0 5f
cl3 ln1 0 5f
cl4 ln2 0 5f
cl5 lp3 0 5f
cl6 lp4 0 5f
* wire estimates
cw1 refp 0 5f
cw2 refn 0 5f
.control
set num_threads=1
option method=trap
op
let vv = v(vdd)
let tmp = 0.5*vv
set vh = $&tmp
let tmp = 0.2*vv
set v2 = $&tmp
let tmp = 0.8*vv
set v8 = $&tmp
set vvs = $&vv
tran 2p 32n
* second period's edges (ref rises at 11 ns, falls at 16 ns)
meas tran tpr when v(refp)=$vh rise=2
meas tran tnf when v(refn)=$vh fall=2
meas tran tpf when v(refp)=$vh fall=2
meas tran tnr when v(refn)=$vh rise=2
meas tran trr when v(ref)=$vh rise=2
meas tran p2r when v(refp)=$v2 rise=2
meas tran p8r when v(refp)=$v8 rise=2
meas tran p8f when v(refp)=$v8 fall=2
meas tran p2f when v(refp)=$v2 fall=2
meas tran n2r when v(refn)=$v2 rise=2
meas tran n8r when v(refn)=$v8 rise=2
meas tran n8f when v(refn)=$v8 fall=2
meas tran n2f when v(refn)=$v2 fall=2
meas tran iavg avg i(vdd) from=10n to=30n
let skew_rise_ps = 1e12*(tpr - tnf)
let skew_fall_ps = 1e12*(tpf - tnr)
let delay_ps = 1e12*(tpr - trr)
let slew_p_rise_ps = 1e12*(p8r - p2r)
let slew_p_fall_ps = 1e12*(p2f - p8f)
let slew_n_rise_ps = 1e12*(n8r - n2r)
let slew_n_fall_ps = 1e12*(n2f - n8f)
let p_uw = -1e6*iavg*$vvs
let skew_max_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
echo "refbuf_skew_rise_ps = $&skew_rise_ps"
echo "refbuf_skew_fall_ps = $&skew_fall_ps"
echo "refbuf_skew_ps = $&skew_max_ps"
echo "refbuf_delay_ps = $&delay_ps"
echo "refbuf_slew_ps = $&slew_p_rise_ps $&slew_p_fall_ps $&slew_n_rise_ps $&slew_n_fall_ps"
echo "refbuf_power_uw_at_100mhz = $&p_uw"
quit
.endc
.end
