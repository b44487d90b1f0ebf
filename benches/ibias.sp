* rp_ibias bench: start-up from a 0 V supply, output current, supply spread

.include corner.spice
.include rp_ibias.spice

* supply from 0 V in 1 us, no .ic: the start-up circuit alone brings the reference up
vsup vdd 0 pwl(0 0 1u {vdd})
x1 ovb ocp vdd 0 rp_ibias
* ammeters (0 V) between each output and its load
vmvb ovb lvb 0
vmcp ocp lcp 0
* loads: a diode-connected pfet on each output, a stand-in for its consumer's input (rp_vbias, rp_cp)
xlvb lvb lvb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlcp lcp lcp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.option method=trap
.control
set num_threads=1
save all @m.x1.xm10.msky130_fd_pr__nfet_01v8[id]
tran 2n 3u
let ivb = -i(vmvb)
let icp = -i(vmcp)
let ivb_ua = -i(vmvb)*1e6
meas tran ivb_end find ivb at=2.99u
meas tran icp_end find icp at=2.99u
let ith = 0.9*ivb_end
meas tran t90 when ivb=ith cross=last
meas tran ikick find @m.x1.xm10.msky130_fd_pr__nfet_01v8[id] at=2.99u
let iref_ua = ivb_end*1e6
let iref_cp_ua = icp_end*1e6
let start_ns = t90*1e9
let startup_leak_na = abs(ikick)*1e9
echo "iref_ua = $&iref_ua"
echo "iref_cp_ua = $&iref_cp_ua"
echo "start_ns = $&start_ns"
echo "startup_leak_na = $&startup_leak_na"
* supply spread: DC sweep after the transient (the start-up keeps the zero-current state from
* being a solution, so the sweep lands on the running reference)
dc vsup 1.71 1.89 0.01
let idc = -i(vmvb)*1e6
meas dc i180 find idc at=1.80
let iref_min_ua = vecmin(idc)
let iref_max_ua = vecmax(idc)
let iref_spread_pct = (iref_max_ua - iref_min_ua)/i180*100
echo "iref_min_ua = $&iref_min_ua"
echo "iref_max_ua = $&iref_max_ua"
echo "iref_spread_pct = $&iref_spread_pct"
rusage totalcputime
.endc
.end
