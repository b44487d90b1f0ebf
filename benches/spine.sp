* spine: one phase down rp_spine at 800 MHz: lane delays, slews, duty-cycle error, power
.include corner.spice
.include wire.spice
* wire.spice: .param rw cw, the corner's met3 (written by the run)
.include ../build/spice/rp_spbuf.spice
.include ../spice/rp_spine.spice
.param per=1.25n

vsup vdd 0 {vdd}
* the spine's own supply, for its power
vsp vsp 0 {vdd}
* ring node ph0 stand-in: the ring's own edge rate (8.2 / 9.0 mV/ps, spacing bench, tt) behind 1 kohm
vph ph0s 0 pulse(0 {vdd} 0.2n 220p 200p {per/2-210p} {per})
rph ph0s ph0 1k
* the taps' input charge (their load on the ring node) through 0 V sources
vip ph0 ph0p 0
vis ph0 ph0s2 0
xtap ph0p a0 vdd 0 rp_spbuf
* secondary tap on the same node (the ring node carries two identical taps), unloaded here
xtap2 ph0s2 t0 vdd 0 rp_spbuf
xsp a0 0 0 0 0 0 0 0
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7
+ l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7
+ l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7
+ l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7
+ vsp 0 rp_spine rw={rw} cw={cw}


.control
set num_threads=1
option method=trap
tran 2p 14n 0 10p
let vh = 0.5*v(vdd)[1]
let v2 = 0.2*v(vdd)[1]
let v8 = 0.8*v(vdd)[1]
* edges: the ninth of each kind (the n-th source edge makes the n-th edge at every lane, all start low)
* charge into each tap over the ninth rising edge of ph0 (from 0.2 ns before to 0.5 ns after it)
meas tran tr9 when v(ph0)=$&vh rise=9
let tq0 = tr9-0.2n
let tq1 = tr9+0.5n
meas tran qp integ i(vip) from=$&tq0 to=$&tq1
meas tran qs integ i(vis) from=$&tq0 to=$&tq1
meas tran tap_r trig v(ph0) val=$&vh rise=9 targ v(a0) val=$&vh rise=9
meas tran tap_f trig v(ph0) val=$&vh fall=9 targ v(a0) val=$&vh fall=9
meas tran dr1 trig v(ph0) val=$&vh rise=9 targ v(l1_0) val=$&vh rise=9
meas tran df1 trig v(ph0) val=$&vh fall=9 targ v(l1_0) val=$&vh fall=9
meas tran sr1 trig v(l1_0) val=$&v2 rise=9 targ v(l1_0) val=$&v8 rise=9
meas tran sf1 trig v(l1_0) val=$&v8 fall=9 targ v(l1_0) val=$&v2 fall=9
meas tran dr2 trig v(ph0) val=$&vh rise=9 targ v(l2_0) val=$&vh rise=9
meas tran df2 trig v(ph0) val=$&vh fall=9 targ v(l2_0) val=$&vh fall=9
meas tran sr2 trig v(l2_0) val=$&v2 rise=9 targ v(l2_0) val=$&v8 rise=9
meas tran sf2 trig v(l2_0) val=$&v8 fall=9 targ v(l2_0) val=$&v2 fall=9
meas tran dr3 trig v(ph0) val=$&vh rise=9 targ v(l3_0) val=$&vh rise=9
meas tran df3 trig v(ph0) val=$&vh fall=9 targ v(l3_0) val=$&vh fall=9
meas tran sr3 trig v(l3_0) val=$&v2 rise=9 targ v(l3_0) val=$&v8 rise=9
meas tran sf3 trig v(l3_0) val=$&v8 fall=9 targ v(l3_0) val=$&v2 fall=9
meas tran dr4 trig v(ph0) val=$&vh rise=9 targ v(l4_0) val=$&vh rise=9
meas tran df4 trig v(ph0) val=$&vh fall=9 targ v(l4_0) val=$&vh fall=9
meas tran sr4 trig v(l4_0) val=$&v2 rise=9 targ v(l4_0) val=$&v8 rise=9
meas tran sf4 trig v(l4_0) val=$&v8 fall=9 targ v(l4_0) val=$&v2 fall=9
meas tran th0 trig v(ph0) val=$&vh rise=9 targ v(ph0) val=$&vh fall=9
meas tran th4 trig v(l4_0) val=$&vh rise=9 targ v(l4_0) val=$&vh fall=9
* power over six whole cycles
meas tran isp avg i(vsp) from=5n to=12.5n
meas tran itap avg i(vsup) from=5n to=12.5n
let tap_delay_rise_ps = tap_r*1e12
let tap_delay_fall_ps = tap_f*1e12
let cin_p_ff = qp/v(vdd)[1]*1e15
let cin_s_ff = qs/v(vdd)[1]*1e15
echo "RESULT cin_primary_ff = $&cin_p_ff cin_secondary_ff = $&cin_s_ff (charge into each tap over a rising edge / vdd)"
echo "RESULT tap_delay_rise_ps = $&tap_delay_rise_ps tap_delay_fall_ps = $&tap_delay_fall_ps"
foreach k 1 2 3 4
  let dr = dr$k*1e12
  let df = df$k*1e12
  let sr = sr$k*1e12
  let sf = sf$k*1e12
  echo "RESULT lane$k delay_rise_ps = $&dr delay_fall_ps = $&df slew_rise_ps = $&sr slew_fall_ps = $&sf (delays from the ring node, slews 20-80%)"
end
let dcd_lane4_ps = (th4-th0)*1e12
let phase_power_mw = -isp*v(vdd)[1]*1e3
let spine_power_mw = 8*phase_power_mw
let tap_power_mw = -itap*v(vdd)[1]*1e3/2
echo "RESULT dcd_lane4_ps = $&dcd_lane4_ps (high time at lane 4 minus the ring node's)"
echo "RESULT phase_power_mw = $&phase_power_mw spine_power_mw = $&spine_power_mw (8 x one phase, 800 MHz)"
echo "RESULT tap_power_mw = $&tap_power_mw (one tap, with the spine's first repeater as its load)"
.endc
.end
