* fit_win: rp_vwin's thresholds with their hysteresis, vctrl swept slowly from 0.2 to 0.8 vdd and
* back (the model's window fit).
.include corner.spice
.include cells.spice
vdd vdd 0 {vdd}
xwin vctrl vc_lo vc_hi vlo vmid vhi vdd 0 rp_vwin
* vctrl from the pump's integrator: 1 kohm source impedance, 0.3 V/us
vct vct_s 0 pwl(0 {0.2*vdd} 0.1u {0.2*vdd} 4.1u {0.8*vdd} 8.1u {0.2*vdd})
rct vct_s vctrl 1k
* the flags each drive a logic input
cl1 vc_lo 0 2f
cl2 vc_hi 0 2f
.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=10
op
let lad = v(vlo)
let lad2 = v(vmid)
let lad3 = v(vhi)
echo "ladder $&lad $&lad2 $&lad3"
tran 2n 8.1u 0 2n
wrdata fit_win.txt v(vctrl) v(vc_lo) v(vc_hi)
quit 0
.endc
.end
