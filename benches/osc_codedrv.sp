* Rockphase osc unit bench: code line ramp of rp_codedrv with its eight rp_vararray loads
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
* the arrays' ring node held at vdd/2: a DC stand-in for the running ring (the line sees the
* swing-averaged load)
vnode node 0 {vdd/2}
xva0 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva1 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva2 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva3 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva4 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva5 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva6 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva7 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
* wire estimate on each code line, as in spice/rp_ring.spice
cw0 c0 0 24f
cw1 c1 0 24f
xcd th0 th1 0 0 0 0 0 0 slow c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_codedrv
* logic inputs through 1 kohm, 100 ps edges
vth0 th0_s 0 pwl(0 0 100n 0 100.1n {vdd})
rth0 th0_s th0 1k
vth1 th1_s 0 pwl(0 0 1u 0 1.0001u {vdd})
rth1 th1_s th1 1k
vslow slow_s 0 pwl(0 0 500n 0 500.1n {vdd})
rslow slow_s slow 1k
.option method=trap
.control
set num_threads=1
* fast: th0 steps at 100 ns, settling to 2 % of vdd; slow: th1 steps at 1 us, 10-90 % ramp of c1
tran 2n 41u 0 2n
meas tran fast_settle when v(c0)={0.98*vdd} rise=1
meas tran slow_t10 when v(c1)={0.1*vdd} rise=1
meas tran slow_t90 when v(c1)={0.9*vdd} rise=1
let fast_ns = (fast_settle - 100n)*1e9
let slow_us = (slow_t90 - slow_t10)*1e6
print fast_ns slow_us
.endc
.end
