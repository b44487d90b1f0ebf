* vwin: rp_vwin (schematic netlist): ladder taps, trip points and hysteresis, kickback onto vctrl,
* quiescent current, and vmid's recovery when the pump's preset switch connects its 3 pF.
* The run script links corner.spice (the corner's header), sky130_fd_sc_hd.spice, rp_vwin.spice
* and rp_cp.spice. vctrl: a slow triangle 0.2 vdd -> 0.8 vdd -> 0.2 vdd (100 us each way) through
* 100 kohm onto 3 pF (the pump's integrator, stand-in), sensed by a 0 V source at rp_vwin's pin.
* Part 2: rp_cp itself (iref from a 10 uA bench sink standing in for rp_ibias), vctrl at 0 V,
* preset raised at 1 us: vmid's dip and vctrl's settling.
.include corner.spice
.include sky130_fd_sc_hd.spice
.include rp_vwin.spice
.include rp_cp.spice
vdd vdd 0 {vdd}
vddw vddw 0 {vdd}
vtri tri 0 pwl(0 {0.2*vdd} 100u {0.8*vdd} 200u {0.2*vdd})
rtri tri vc 100k
cint vc 0 3p
vsense vc vcp 0
xw vcp vc_lo vc_hi vmid vddw 0 rp_vwin
* logic loads (rp_ctrl's input flops): 2 fF each, wire estimate 5 fF
cl1 vc_lo 0 7f
cl2 vc_hi 0 7f
* part 2: the pump's preset on this vmid (second instance of the ladder)
xw2 0 nc_lo nc_hi vmid2 vdd 0 rp_vwin
vpre pres 0 pwl(0 0 1u 0 1.0001u {vdd})
rpre pres pre 1k
xcp 0 vdd 0 vdd 0 pre vmid2 vctrl2 iref vdd 0 rp_cp
iref iref 0 10u
.ic v(vctrl2)=0
.control
set num_threads=1
option method=trap
op
let vv = v(vdd)
let iq = -i(vddw)
let tmp = 0.5*vv
set vh = $&tmp
let tmp = v(xw.vlo)/vv
set vlo_r = $&tmp
let tmp = v(vmid)/vv
set vmid_r = $&tmp
let tmp = v(xw.vhi)/vv
set vhi_r = $&tmp
let tmp = 1e6*iq
set iq_ua = $&tmp
set vvs = $&vv
let tmp = v(vmid) - v(xw.vmr)
set buf_off = $&tmp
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
let kick_mv = 1000*max(abs(qk1), abs(qk2))/3p
echo "vwin_iq_ua = $iq_ua"
echo "vwin_taps_ratio = $vlo_r $vmid_r $vhi_r"
echo "vmid_buffer_offset_v = $buf_off"
echo "vwin_hi_trip_ratio_up_dn = $&hi_trip_up_r $&hi_trip_dn_r"
echo "vwin_lo_trip_ratio_up_dn = $&lo_trip_up_r $&lo_trip_dn_r"
echo "vwin_hyst_mv_hi_lo = $&hyst_hi_mv $&hyst_lo_mv"
echo "vwin_kick_mv = $&kick_mv"
* part 2
tran 5n 20u
meas tran vmid_min min v(vmid2) from=1u to=20u
meas tran vmid_end find v(vmid2) at=20u
let tmp = 0.99*vmid_end
set v99 = $&tmp
meas tran tset when v(vctrl2)=$v99 rise=1
let vmid_dip_mv = 1000*(vmid_end - vmid_min)
let preset_settle_us = 1e6*(tset - 1u)
echo "vmid_dip_mv = $&vmid_dip_mv"
echo "preset_settle_us = $&preset_settle_us"
quit
.endc
.end
