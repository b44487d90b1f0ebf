* pfd_cp: rp_pfd and rp_cp bench (schematic netlists).
* The run script links into the run folder: corner.spice (the corner's header: models, .temp,
* .param vdd), sky130_fd_sc_hd.spice (the kit's standard cells) and the netlists of rp_pfd and rp_cp.
* Part 1 (.dc): up and down currents over vctrl = 0.3 vdd .. 0.7 vdd and their mismatch.
* Part 2 (.tran): PFD into pump, vctrl held at vdd/2 by a bench source; eight comparisons of
* known phase error (ref leads by 0, +20, -20, +100, -100, +300, -300, 0 ps): net charge per
* comparison (sign check), reset pulse width, near.
* iref: a plain 10 uA bench current sink stands in for rp_ibias (another cell's output).
* vmid: a bench source at vdd/2 stands in for rp_vwin's ladder tap.
.include corner.spice
.include sky130_fd_sc_hd.spice
.include rp_pfd.spice
.include rp_cp.spice

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vmid vmid 0 {vdd/2}

* ---------------- part 1: static pump currents (two pumps, one held up, one held down)
rlu1 up1 hi1 1k
vhi1 hi1 0 {vdd}
rlu2 dn2 hi2 1k
vhi2 hi2 0 {vdd}
vlo lo 0 0
ren en1 hi1 1k
rpr pr lo 1k
* pump 1: up on, down off
xcp1 up1 lo lo hi1 en1 pr vmid vc1 iref1 vddp 0 rp_cp
* pump 2: up off, down on
xcp2 lo hi1 dn2 lo en1 pr vmid vc2 iref2 vdd 0 rp_cp
iref1 iref1 0 10u
iref2 iref2 0 10u
vc1 vc1 0 {vdd/2}
vm2 vc2 vc1 0

* ---------------- part 2: PFD into pump
* ideal edge sources (50 ps) through kit buf_2 drivers (the real source impedance and edges)
.param t0=5n
vfbs fbs 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
vwins wins 0 pulse(0 {vdd} {t0-0.625n} 50p 50p 1.2n 10n)
* ref leads by e_k: rising edge at t0 + 10n k - e_k, falling 5 ns later
vrefs refs 0 pwl(0 0
+ {t0+0n-0p} 0 {t0+0n-0p+50p} {vdd} {t0+5n} {vdd} {t0+5n+50p} 0
+ {t0+10n-20p} 0 {t0+10n-20p+50p} {vdd} {t0+15n} {vdd} {t0+15n+50p} 0
+ {t0+20n+20p} 0 {t0+20n+20p+50p} {vdd} {t0+25n} {vdd} {t0+25n+50p} 0
+ {t0+30n-100p} 0 {t0+30n-100p+50p} {vdd} {t0+35n} {vdd} {t0+35n+50p} 0
+ {t0+40n+100p} 0 {t0+40n+100p+50p} {vdd} {t0+45n} {vdd} {t0+45n+50p} 0
+ {t0+50n-300p} 0 {t0+50n-300p+50p} {vdd} {t0+55n} {vdd} {t0+55n+50p} 0
+ {t0+60n+300p} 0 {t0+60n+300p+50p} {vdd} {t0+65n} {vdd} {t0+65n+50p} 0
+ {t0+70n-0p} 0 {t0+70n-0p+50p} {vdd} {t0+75n} {vdd} {t0+75n+50p} 0)
xd1 refs 0 0 vdd vdd ref_t sky130_fd_sc_hd__buf_2
xd2 fbs 0 0 vdd vdd fb_t sky130_fd_sc_hd__buf_2
xd3 wins 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
* the PFD's outputs also drive the lock detector (near) and nothing else: 5 fF wire estimate each
xpfd ref_t fb_t win up upb dn dnb near vdd 0 rp_pfd
cw1 up 0 5f
cw2 upb 0 5f
cw3 dn 0 5f
cw4 dnb 0 5f
cw5 near 0 5f
xcp3 up upb dn dnb en1 pr vmid vc3 iref3 vdd 0 rp_cp
iref3 iref3 0 10u
vc3 vc3 0 {vdd/2}

.control
set num_threads=1
option method=trap
* ---- part 1: quiescent supply current of one pump (vctrl at vdd/2), then the dc sweep
op
let vv = v(vdd)
let iq = -i(vddp)
set vdd_v = $&vv
let tmp = 0.5*vv
set vh = $&tmp
let tmp = 0.3*vv
set va = $&tmp
let tmp = 0.7*vv
set vb = $&tmp
let tmp = 0.7*vv - 1m
set vb2 = $&tmp
echo "cp_iq_ua = $&iq"
dc vc1 $va $vb 0.005
* pump 1 sources Iup into node vc1; pump 2 sinks Idn from node vc2 through vm2 (vc2 -> vc1)
let idn = -i(vm2)
let iup = i(vc1) - i(vm2)
let mm = 200*(iup - idn)/(iup + idn)
let mmabs = abs(mm)
let tmp = vecmax(mmabs)
set cp_mm = $&tmp
meas dc iup_mid find iup at=$vh
meas dc idn_mid find idn at=$vh
meas dc mm_lo find mm at=$va
meas dc mm_mid find mm at=$vh
meas dc mm_hi find mm at=$vb2
set icp = $&iup_mid
wrdata pfd_cp_dc.txt iup idn mm
* ---- part 2
tran 5p 85n
meas tran q0 integ i(vc3) from=4n to=9n
meas tran q1 integ i(vc3) from=14n to=19n
meas tran q2 integ i(vc3) from=24n to=29n
meas tran q3 integ i(vc3) from=34n to=39n
meas tran q4 integ i(vc3) from=44n to=49n
meas tran q5 integ i(vc3) from=54n to=59n
meas tran q6 integ i(vc3) from=64n to=69n
meas tran q7 integ i(vc3) from=74n to=79n
* measured error at the PFD inputs in the zero-error cycles: ref_t rise minus fb_t rise
meas tran tr0 when v(ref_t)=$vh rise=1
meas tran tf0 when v(fb_t)=$vh rise=1 td=4.5n
let in_skew_ps = 1e12*(tr0 - tf0)
* reset width: ref leads 100 ps, so dn's pulse is the reset overlap; up's at -100 ps
meas tran dnr when v(dn)=$vh rise=1 td=34n
meas tran dnf when v(dn)=$vh fall=1 td=34n
meas tran upr when v(up)=$vh rise=1 td=44n
meas tran upf when v(up)=$vh fall=1 td=44n
meas tran up0r when v(up)=$vh rise=1 td=4n
meas tran up0f when v(up)=$vh fall=1 td=4n
meas tran dn0r when v(dn)=$vh rise=1 td=4n
meas tran dn0f when v(dn)=$vh fall=1 td=4n
let pfd_reset_ps = 1e12*(dnf - dnr)
let pfd_reset_dn_ps = 1e12*(upf - upr)
let up0_ps = 1e12*(up0f - up0r)
let dn0_ps = 1e12*(dn0f - dn0r)
* near: 1 ns after the later edge (about 5.3 ns into each cycle), and 4.5 ns after (held)
meas tran n0a find v(near) at=6.35n
meas tran n1a find v(near) at=16.35n
meas tran n2a find v(near) at=26.35n
meas tran n3a find v(near) at=36.35n
meas tran n4a find v(near) at=46.35n
meas tran n5a find v(near) at=56.35n
meas tran n6a find v(near) at=66.35n
meas tran n7a find v(near) at=76.35n
meas tran n0b find v(near) at=9.5n
meas tran n1b find v(near) at=19.5n
meas tran n2b find v(near) at=29.5n
meas tran n3b find v(near) at=39.5n
meas tran n4b find v(near) at=49.5n
meas tran n5b find v(near) at=59.5n
meas tran n6b find v(near) at=69.5n
meas tran n7b find v(near) at=79.5n
let icp = $icp
let vhv = $vh
* net charge in ps of Icp (charge / Icp); expected: the ref lead, plus the pump's offset
let offset_ps = 1e12*(q0 + q7)/2/icp
let q_p20_ps = 1e12*q1/icp - offset_ps
let q_m20_ps = 1e12*q2/icp - offset_ps
let q_p100_ps = 1e12*q3/icp - offset_ps
let q_m100_ps = 1e12*q4/icp - offset_ps
let q_p300_ps = 1e12*q5/icp - offset_ps
let q_m300_ps = 1e12*q6/icp - offset_ps
let sign_ok = (q1 gt q0) & (q2 lt q0) & (q3 gt 0) & (q4 lt 0) & (q5 gt 0) & (q6 lt 0)
let near_0 = (n0a gt vhv) & (n0b gt vhv) & (n7a gt vhv) & (n7b gt vhv)
let near_20 = (n1a gt vhv) & (n2a gt vhv) & (n1b gt vhv) & (n2b gt vhv)
let near_100 = (n3a gt vhv) | (n4a gt vhv) | (n3b gt vhv) | (n4b gt vhv) | (n5b gt vhv) | (n6b gt vhv)
let icp_ua = 1e6*icp
echo "icp_ua = $&icp_ua"
echo "cp_mismatch_pct = $cp_mm"
echo "cp_mismatch_lo_mid_hi_pct = $&mm_lo $&mm_mid $&mm_hi"
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_reset_dn_ps = $&pfd_reset_dn_ps"
echo "pulse_widths_at_zero_error_ps = $&up0_ps $&dn0_ps"
echo "input_skew_ps = $&in_skew_ps"
echo "offset_ps = $&offset_ps"
echo "charge_ps_for_p20_m20_p100_m100_p300_m300 = $&q_p20_ps $&q_m20_ps $&q_p100_ps $&q_m100_ps $&q_p300_ps $&q_m300_ps"
echo "sign_ok = $&sign_ok"
echo "near_at_0ps = $&near_0"
echo "near_at_20ps = $&near_20"
echo "near_at_100ps_or_more = $&near_100"
wrdata pfd_cp_tran.txt v(up) v(dn) v(upb) v(dnb) v(near) v(ref_t) v(fb_t) v(win) i(vc3) v(xpfd.rstb) v(xcp3.gp_on) v(xcp3.gn_on) v(xcp3.vdum) v(xcp3.gp_off) v(xcp3.gn_off) v(xcp3.sp) v(xcp3.sn) v(xcp3.vo) v(xpfd.qu) v(xpfd.upb0) v(xpfd.qub)
quit
.endc
.end
