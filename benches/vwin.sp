* vwin: rp_vwin: ladder taps, trip points and hysteresis, kickback onto vctrl, quiescent current
.include corner.spice
.include sky130_fd_sc_hd.spice
.include rp_vwin.spice
vdd vdd 0 {vdd}
vddw vddw 0 {vdd}
* vctrl: a triangle 0.2 vdd to 0.8 vdd and back (100 us each way) through 100 kohm onto 1 pF (the
* pump's integrator, stand-in), sensed at rp_vwin's pin
vtri tri 0 pwl(0 {0.2*vdd} 100u {0.8*vdd} 200u {0.2*vdd})
rtri tri vc 100k
cint vc 0 1p
vsense vc vcp 0
xw vcp vc_lo vc_hi vlo vmid vhi vddw 0 rp_vwin
* vlo and vhi drive rp_cp's buffer inputs: 5 fF of gate each
cg1 vlo 0 5f
cg2 vhi 0 5f
* logic loads (rp_ctrl's input flops): 2 fF each, wire estimate 5 fF
cl1 vc_lo 0 7f
cl2 vc_hi 0 7f
.control
set num_threads=1
option method=trap
op
let vv = v(vdd)
let iq = -i(vddw)
let tmp = 0.5*vv
set vh = $&tmp
let tmp = v(vlo)/vv
set vlo_r = $&tmp
let tmp = v(vmid)/vv
set vmid_r = $&tmp
let tmp = v(vhi)/vv
set vhi_r = $&tmp
let tmp = 1e6*iq
set iq_ua = $&tmp
set vvs = $&vv
tran 20n 200u
meas tran thi_up when v(vc_hi)=$vh rise=1
meas tran thi_dn when v(vc_hi)=$vh fall=1
meas tran tlo_dn when v(vc_lo)=$vh fall=1
meas tran tlo_up when v(vc_lo)=$vh rise=1
meas tran vhi_up find v(vc) at=thi_up
meas tran vhi_dn find v(vc) at=thi_dn
meas tran vlo_up find v(vc) at=tlo_dn
meas tran vlo_dn find v(vc) at=tlo_up
let hi_trip_up_r = vhi_up/$vvs
let hi_trip_dn_r = vhi_dn/$vvs
let lo_trip_up_r = vlo_up/$vvs
let lo_trip_dn_r = vlo_dn/$vvs
let hyst_hi_mv = 1000*(vhi_up - vhi_dn)
let hyst_lo_mv = 1000*(vlo_up - vlo_dn)
* kickback: charge into rp_vwin's vctrl pin over +-2 us around each trip, as mV on 3 pF
let ta = thi_up - 2u
let tb = thi_up + 2u
meas tran qk1 integ i(vsense) from=$&ta to=$&tb
let ta = tlo_up - 2u
let tb = tlo_up + 2u
meas tran qk2 integ i(vsense) from=$&ta to=$&tb
let kick_mv = 1000*max(abs(qk1), abs(qk2))/1p
echo "vwin_iq_ua = $iq_ua"
echo "vwin_taps_ratio = $vlo_r $vmid_r $vhi_r"
echo "vwin_hi_trip_ratio_up_dn = $&hi_trip_up_r $&hi_trip_dn_r"
echo "vwin_lo_trip_ratio_up_dn = $&lo_trip_up_r $&lo_trip_dn_r"
echo "vwin_hyst_mv_hi_lo = $&hyst_hi_mv $&hyst_lo_mv"
echo "vwin_kick_mv = $&kick_mv"
quit
.endc
.end
