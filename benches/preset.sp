* preset: rp_cp's nine-level preset, iref from rp_ibias, vlo and vhi from rp_vwin
.include corner.spice
.include sky130_fd_sc_hd.spice
.include rp_cp.spice
.include rp_vwin.spice
.include rp_ibias.spice

vdd vdd 0 {vdd}
xib ir nc vdd 0 rp_ibias
xlnc nc nc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xw vctrl vc_lo vc_hi vlo vmid vhi vdd 0 rp_vwin
cl1 vc_lo 0 7f
cl2 vc_hi 0 7f
* vctrl's load: rp_vwin and 20 fF for rp_vbias's gate and the wire (estimate)
cvb vctrl 0 20f
xcp up0 upb0 lo dnb0 en pre ps0 ps1 ps2 ps3 hi hi hi vlo vhi vctrl ir vdd 0 rp_cp
vlo lo 0 0
vhi hi 0 {vdd}
* preset and psel through 1 kohm with 100 ps edges (rp_ctrl's flops); after the psel windows the
* pump (ics 7) drives vctrl to the rail and preset returns it
.param e=100p
* windows start at 0.2 us + 0.2 us n
vpre pres 0 pwl(0 0 0.2u 0 {0.2u+e} {vdd} 2.2u {vdd} {2.2u+e} 0 2.4u 0 {2.4u+e} {vdd})
ven ens 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 2.3u {vdd} {2.3u+e} 0)
vup ups 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 2.3u {vdd} {2.3u+e} 0)
* psel sequence 8 0 4 1 2 3 5 6 7 15 | (pump) 0 9
vp0 p0s 0 pwl(0 0 0.6u 0 {0.6u+e} 0 0.8u 0 {0.8u+e} {vdd} 1.0u {vdd} {1.0u+e} 0 1.2u 0 {1.2u+e} {vdd}
+ 1.4u {vdd} {1.4u+e} {vdd} 1.6u {vdd} {1.6u+e} 0 1.8u 0 {1.8u+e} {vdd} 2.0u {vdd} {2.0u+e} {vdd}
+ 2.2u {vdd} {2.2u+e} 0 2.6u 0 {2.6u+e} {vdd})
vp1 p1s 0 pwl(0 0 1.0u 0 {1.0u+e} {vdd} 1.4u {vdd} {1.4u+e} 0 1.6u 0 {1.6u+e} {vdd} 2.2u {vdd} {2.2u+e} 0)
vp2 p2s 0 pwl(0 0 0.6u 0 {0.6u+e} {vdd} 0.8u {vdd} {0.8u+e} 0 1.4u 0 {1.4u+e} {vdd} 2.2u {vdd} {2.2u+e} 0)
vp3 p3s 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+e} 0 2.0u 0 {2.0u+e} {vdd} 2.2u {vdd} {2.2u+e} 0 2.6u 0 {2.6u+e} {vdd})
rpre pres pre 1k
ren ens en 1k
rup ups up0 1k
rp0 p0s ps0 1k
rp1 p1s ps1 1k
rp2 p2s ps2 1k
rp3 p3s ps3 1k
xiu up0 0 0 vdd vdd upb0 sky130_fd_sc_hd__inv_1
vdnb dnb0 0 {vdd}
.ic v(vctrl)=0

.control
set num_threads=1
option method=trap
tran 0.1n 2.8u
* error against vlo + k (vhi - vlo) / 8 of rp_vwin's taps; settling to half a level (0.025 vdd)
let vv = v(vdd)[0]
let h = 0.025*vv
meas tran vlo_w find v(vlo) at=1.9u
meas tran vhi_w find v(vhi) at=1.9u
let lev = (vhi_w - vlo_w)/8
* window starts, their codes (as levels) and finals
let ta = vector(12)
let kk = vector(12)
compose ta values 0.2u 0.4u 0.6u 0.8u 1.0u 1.2u 1.4u 1.6u 1.8u 2.0u 2.4u 2.6u
compose kk values 8 0 4 1 2 3 5 6 7 8 0 8
let errmax = 0
let setmax = 0
let i = 0
while i < 12
  let t1 = ta[i]
  let t2 = ta[i] + 0.2u
  let tf = t2 - 1n
  meas tran vfin find v(vctrl) at=$&tf
  let ideal = vlo_w + kk[i]*lev
  let err = 1000*(vfin - ideal)
  let bad = (abs(v(vctrl) - vfin) gt h) * (time ge t1) * (time lt t2)
  let tl = vecmax(bad*time)
  let ts = 1e9*(tl - t1)
  if ts < 0
    let ts = 0
  end
  let kv = kk[i]
  echo "preset_window_k_v_err_mv_settle_ns = $&i $&kv $&vfin $&err $&ts"
  if abs(err) > errmax
    let errmax = abs(err)
  end
  if ts > setmax
    let setmax = ts
  end
  let i = i + 1
end
let lev_mv = 1000*lev
echo "preset_level_mv = $&lev_mv"
echo "preset_err_mv = $&errmax"
echo "preset_settle_ns = $&setmax"
meas tran vmax find v(vctrl) at=2.39u
echo "vctrl_before_last_preset_v = $&vmax"
wrdata preset.txt v(vctrl) v(xcp.vh) v(xcp.vl) v(pre)
quit
.endc
.end
