* pfd_cp: rp_pfd and rp_cp (schematic netlists), iref from rp_ibias, vlo and vhi from rp_vwin.
* The run script links into the run folder: corner.spice (the corner's header: models, .temp,
* .param vdd), sky130_fd_sc_hd.spice and the netlists of rp_pfd, rp_cp, rp_vwin and rp_ibias.
* Part 1 (.dc, each ics 0..7): up and down currents over vctrl = vlo .. vhi, as multiples of the
* pump's own iref, and their mismatch.
* Part 2 (.tran, ics 3): PFD into pump, vctrl held at vdd/2 by a bench source; eight comparisons of
* known phase error (ref leads by 0, +20, -20, +100, -100, +300, -300, 0 ps): net charge per
* comparison (sign check), reset pulse width, near.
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
  dc vc1 $va $vb 0.02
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
tran 5p 85n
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
wrdata pfd_cp_tran.txt v(up) v(dn) v(upb) v(dnb) v(near) v(ref_t) v(fb_t) v(win) i(vc3)
quit
.endc
.end
