* fit_line: a slow code line of rp_codedrv with its eight rp_vararray loads, and a varactor
* unit's capacitance against its line's voltage (the model's code-line fit).
.include corner.spice
.include cells.spice
vdd vdd 0 {vdd}
.csparam vddv={vdd}

* Part 1: the drivers into the eight arrays of the ring. The ring nodes are held at vdd/2, the
* mean of their swing, so each line sees its units' average load.
vnode node 0 {vdd/2}
xva0 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva1 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva2 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva3 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva4 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva5 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva6 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
xva7 node c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_vararray
* code-line wire estimate, as in the ring level (120 um at 0.2 fF/um)
cw0 c0 0 24f
cw1 c1 0 24f
cw2 c2 0 24f
cw3 c3 0 24f
cw4 c4 0 24f
cw5 c5 0 24f
cw6 c6 0 24f
cw7 c7 0 24f
xcd th0 0 0 0 0 0 0 th7 slow c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 rp_codedrv
* logic inputs through 1 kohm with 100 ps edges: th0 in fast mode at 0.1 us; slow from 0.5 us;
* th7 up at 1 us and down at 61 us in slow mode (each move is over within about 40 us at ss)
vth0 th0_s 0 pwl(0 0 100n 0 100.1n {vdd})
rth0 th0_s th0 1k
vslow slow_s 0 pwl(0 0 500n 0 500.1n {vdd})
rslow slow_s slow 1k
vth7 th7_s 0 pwl(0 0 1u 0 1.0001u {vdd} 61u {vdd} 61.0001u 0)
rth7 th7_s th7 1k

* Part 2: one array, its node at a bias with a small signal, line c7 swept, the other lines off
vac nac 0 dc 0 ac 1
xvb nac 0 0 0 0 0 0 0 cl vdd 0 rp_vararray
vcl cl 0 dc 0

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=8
* steps of at most 40 ns (10 ns before): line_slow_us +0.07 / -0.06 / +0.19 % at tt / ss / ff,
* the 10-90 % times within 0.3 %, recentre_err_ps -0.002 / 0 / -0.21 %, the fast line and every
* other model figure the same (model bench, signoff sim of commits c14a23b at tt and 3cfd8a1 at ss
* and ff, against this deck with 10 ns steps on the same fits)
tran 40n 121u 0 40n
wrdata fit_line_tran.txt v(c0) v(c7) v(th0) v(th7)
setplot const
let kl = 0
while kl < 19
  let vl = kl*vddv/18
  alter vcl dc = vl
  let kn = 0
  while kn < 10
    let vn = (kn + 0.5)*vddv/10
    alter vac dc = vn
    ac lin 1 100e6 100e6
    let cc = imag(-i(vac))/(2*pi*100e6)
    echo "cap_point $&vl $&vn $&cc"
    setplot const
    let kn = kn + 1
  end
  let kl = kl + 1
end
quit 0
.endc
.end
