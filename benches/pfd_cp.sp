* pfd_cp: rp_pfd and rp_cp, iref from rp_ibias, vlo and vhi from rp_vwin
.include corner.spice
.include sky130_fd_sc_hd.spice
.include rp_pfd.spice
.include rp_cp.spice
.include rp_vwin.spice
.include rp_ibias.spice

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
xw vw vc_lo vc_hi vlo vmid vhi vdd 0 rp_vwin
vw vw 0 {vdd/2}
cl1 vc_lo 0 7f
cl2 vc_hi 0 7f

* ---------------- part 1: static pump currents (two pumps, one held up, one held down)
* logic levels through 1 kohm (rp_ctrl's flops); ics bits altered per level
rhi hi1 hi 1k
vhi hi 0 {vdd}
rlo lo1 lo 1k
vlo0 lo 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
ri0 i0 ics0 1k
ri1 i1 ics1 1k
ri2 i2 ics2 1k
xib1 ir1 ir2 vdd 0 rp_ibias
vmi1 ir1 iref1 0
vmi2 ir2 iref2 0
* pump 1: up on, down off; pump 2: up off, down on
xcp1 hi1 lo1 lo1 hi1 hi1 lo1 lo1 lo1 lo1 lo1 ics0 ics1 ics2 vlo vhi vc1 iref1 vddp 0 rp_cp
xcp2 lo1 hi1 hi1 lo1 hi1 lo1 lo1 lo1 lo1 lo1 ics0 ics1 ics2 vlo vhi vc2 iref2 vdd 0 rp_cp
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
* the PFD's outputs drive the pump and the lock detector (near): 5 fF wire estimate each
xpfd ref_t fb_t win up upb dn dnb near vdd 0 rp_pfd
cw1 up 0 5f
cw2 upb 0 5f
cw3 dn 0 5f
cw4 dnb 0 5f
cw5 near 0 5f
xib2 ir3 nc3 vdd 0 rp_ibias
xlnc nc3 nc3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
vmi3 ir3 iref3 0
xcp3 up upb dn dnb hi1 lo1 lo1 lo1 lo1 lo1 hi1 hi1 lo1 vlo vhi vc3 iref3 vdd 0 rp_cp
vc3 vc3 0 {vdd/2}
* ---------------- part 3: a second PFD and pump on their own drivers; ref2 leads by 0, 1, 3, -1, 0,
* 0.5, -0.5, 0 ns (1 ns: already high 375 ps before win opens; -1 ns: after win closes)
vref2 ref2s 0 pwl(0 0
+ {t0+0n-0p} 0 {t0+0n-0p+50p} {vdd} {t0+5n} {vdd} {t0+5n+50p} 0
+ {t0+10n-1n} 0 {t0+10n-1n+50p} {vdd} {t0+15n-1n} {vdd} {t0+15n-1n+50p} 0
+ {t0+20n-3n} 0 {t0+20n-3n+50p} {vdd} {t0+25n-3n} {vdd} {t0+25n-3n+50p} 0
+ {t0+30n+1n} 0 {t0+30n+1n+50p} {vdd} {t0+35n+1n} {vdd} {t0+35n+1n+50p} 0
+ {t0+40n-0p} 0 {t0+40n-0p+50p} {vdd} {t0+45n} {vdd} {t0+45n+50p} 0
+ {t0+50n-500p} 0 {t0+50n-500p+50p} {vdd} {t0+55n} {vdd} {t0+55n+50p} 0
+ {t0+60n+500p} 0 {t0+60n+500p+50p} {vdd} {t0+65n} {vdd} {t0+65n+50p} 0
+ {t0+70n-0p} 0 {t0+70n-0p+50p} {vdd} {t0+75n} {vdd} {t0+75n+50p} 0)
xd4 ref2s 0 0 vdd vdd ref2_t sky130_fd_sc_hd__buf_2
xd5 fbs 0 0 vdd vdd fb2_t sky130_fd_sc_hd__buf_2
xd6 wins 0 0 vdd vdd win2 sky130_fd_sc_hd__buf_2
xpfd2 ref2_t fb2_t win2 up2 upb2 dn2 dnb2 near2 vdd 0 rp_pfd
cw6 up2 0 5f
cw7 upb2 0 5f
cw8 dn2 0 5f
cw9 dnb2 0 5f
cw10 near2 0 5f
xib3 ir4 nc4 vdd 0 rp_ibias
xlnc4 nc4 nc4 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xcp4 up2 upb2 dn2 dnb2 hi1 lo1 lo1 lo1 lo1 lo1 hi1 hi1 lo1 vlo vhi vc4 ir4 vdd 0 rp_cp
vc4 vc4 0 {vdd/2}

.control
set num_threads=1
option method=trap
op
let vv = v(vdd)
let iq = -i(vddp)
set vdd_v = $&vv
let tmp = 0.5*vv
set vh = $&tmp
let tmp = v(vlo)
set va = $&tmp
let tmp = v(vhi)
set vb = $&tmp
let tmp = v(vhi) - 1m
set vb2 = $&tmp
let tmp = (v(vhi) - v(vlo))/40
set vstep = $&tmp
let tmp = v(vhi) + (v(vhi) - v(vlo))/80
set vend = $&tmp
let tmp = 1e6*iq
echo "cp_iq_ua_ics0 = $&tmp"
set mmw = 0
foreach k 0 1 2 3 4 5 6 7
  let kk = $k
  let b2 = floor(kk/4)
  let b1 = floor((kk - 4*b2)/2)
  let b0 = kk - 4*b2 - 2*b1
  let v0 = b0*$vdd_v
  let v1 = b1*$vdd_v
  let v2 = b2*$vdd_v
  alter vi0 dc = $&v0
  alter vi1 dc = $&v1
  alter vi2 dc = $&v2
  dc vc1 $va $vend $vstep
* pump 1 sources Iup into node vc1; pump 2 sinks Idn from node vc2 through vm2 (vc2 -> vc1)
  let idn = -i(vm2)
  let iup = i(vc1) - i(vm2)
  let nup = iup/abs(i(vmi1))
  let ndn = idn/abs(i(vmi2))
  let mm = 200*(nup - ndn)/(nup + ndn)
  let mmabs = abs(mm)
  let mmx = vecmax(mmabs)
  meas dc iup_mid find iup at=$vh
  meas dc nup_mid find nup at=$vh
  meas dc mm_lo find mm at=$va
  meas dc mm_hi find mm at=$vb2
  let iu = 1e6*iup_mid
  echo "icp_ua_ics$k = $&iu"
  echo "icp_per_iref_ics$k = $&nup_mid"
  echo "cp_mismatch_pct_ics$k = $&mmx"
  echo "cp_mismatch_lo_hi_pct_ics$k = $&mm_lo $&mm_hi"
  if $k eq 3
    set icp = $&iup_mid
  end
  let tmp = max(mmx, $mmw)
  set mmw = $&tmp
end
let iref_ua = 1e6*abs(i(vmi1)[0])
echo "iref_ua = $&iref_ua"
echo "cp_mismatch_pct = $mmw"
* ---- part 2 (ics 3: four units)
tran 10p 85n
meas tran q0 integ i(vc3) from=4n to=9n
meas tran q1 integ i(vc3) from=14n to=19n
meas tran q2 integ i(vc3) from=24n to=29n
meas tran q3 integ i(vc3) from=34n to=39n
meas tran q4 integ i(vc3) from=44n to=49n
meas tran q5 integ i(vc3) from=54n to=59n
meas tran q6 integ i(vc3) from=64n to=69n
meas tran q7 integ i(vc3) from=74n to=79n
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
let rxm = max(pfd_reset_ps, pfd_reset_dn_ps)*$mmw/100
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_reset_dn_ps = $&pfd_reset_dn_ps"
echo "reset_x_mismatch_ps = $&rxm"
echo "pulse_widths_at_zero_error_ps = $&up0_ps $&dn0_ps"
echo "input_skew_ps = $&in_skew_ps"
echo "offset_ps = $&offset_ps"
echo "charge_ps_for_p20_m20_p100_m100_p300_m300 = $&q_p20_ps $&q_m20_ps $&q_p100_ps $&q_m100_ps $&q_p300_ps $&q_m300_ps"
echo "sign_ok = $&sign_ok"
echo "near_at_0ps = $&near_0"
echo "near_at_20ps = $&near_20"
echo "near_at_100ps_or_more = $&near_100"
* ---- part 3: charge of each cycle as ps of Icp (ics 3), the offset of cycles 0, 4 and 7 removed
meas tran r0 integ i(vc4) from=4n to=9n
meas tran r1 integ i(vc4) from=14n to=19n
meas tran r2 integ i(vc4) from=24n to=29n
meas tran r3 integ i(vc4) from=34n to=39n
meas tran r4 integ i(vc4) from=44n to=49n
meas tran r5 integ i(vc4) from=54n to=59n
meas tran r6 integ i(vc4) from=64n to=69n
meas tran r7 integ i(vc4) from=74n to=79n
let off2 = 1e12*(r0 + r4 + r7)/3/icp
let e1 = 1e12*r1/icp - off2
let e3 = 1e12*r2/icp - off2
let l1 = 1e12*r3/icp - off2
let e05 = 1e12*r5/icp - off2
let l05 = 1e12*r6/icp - off2
let fw_ok = (e1 gt 500) & (e3 gt 500) & (l1 lt -500) & (e05 gt 400) & (l05 lt -400)
echo "early_1ns_3ns_late_1ns_charge_ps = $&e1 $&e3 $&l1"
echo "inside_early_late_500ps_charge_ps = $&e05 $&l05"
echo "full_width_ok = $&fw_ok"
wrdata pfd_cp_tran.txt v(up) v(dn) v(upb) v(dnb) v(near) v(ref_t) v(fb_t) v(win) i(vc3) v(up2) v(dn2) v(ref2_t) i(vc4)
quit
.endc
.end
