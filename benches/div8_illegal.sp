* div8_illegal: rp_div8's counter from each of its 8 illegal states joins the legal loop within 5 clocks (DR-5)
.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/spice/rp_spbuf.spice
.include ../build/spice/rp_div8.spice
.param per=1.25n ta=1n
.param b0=0 b1=1 b2=0 b3=0

vsup vdd 0 {vdd}
* ring-node stand-ins behind 1 kohm through rp_spbuf taps, as in div8.sp
vp0 ph0s 0 pulse(0 {vdd} {ta+0*per/8-50p} 100p 100p {per/2-100p} {per})
vp1 ph1s 0 pulse(0 {vdd} {ta+1*per/8-50p} 100p 100p {per/2-100p} {per})
vp2 ph2s 0 pulse(0 {vdd} {ta+2*per/8-50p} 100p 100p {per/2-100p} {per})
vp3 ph3s 0 pulse(0 {vdd} {ta+3*per/8-50p} 100p 100p {per/2-100p} {per})
vp4 ph4s 0 pulse(0 {vdd} {ta+4*per/8-50p} 100p 100p {per/2-100p} {per})
vp5 ph5s 0 pulse(0 {vdd} {ta+5*per/8-50p} 100p 100p {per/2-100p} {per})
vp6 ph6s 0 pulse(0 {vdd} {ta+6*per/8-50p} 100p 100p {per/2-100p} {per})
vp7 ph7s 0 pulse(0 {vdd} {ta+7*per/8-50p} 100p 100p {per/2-100p} {per})
r0 ph0s ph0 1k
r1 ph1s ph1 1k
r2 ph2s ph2 1k
r3 ph3s ph3 1k
r4 ph4s ph4 1k
r5 ph5s ph5 1k
r6 ph6s ph6 1k
r7 ph7s ph7 1k
xt0 ph0 t0 vdd 0 rp_spbuf
xt1 ph1 t1 vdd 0 rp_spbuf
xt2 ph2 t2 vdd 0 rp_spbuf
xt3 ph3 t3 vdd 0 rp_spbuf
xt4 ph4 t4 vdd 0 rp_spbuf
xt5 ph5 t5 vdd 0 rp_spbuf
xt6 ph6 t6 vdd 0 rp_spbuf
xt7 ph7 t7 vdd 0 rp_spbuf
rr refs 0 1k
xtr refs ref_t vdd 0 rp_spbuf
* ring_en high from the start (no reset clears the state); inj_en and the reference low, so sel
* stays low
ven ens 0 {vdd}
ren ens ring_en 1k
vop ops 0 {vdd}
rop ops open_n 1k
vin ins 0 0
rin ins inj_en 1k
xd t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd 0 rp_div8
csel sel 0 150f
cseln seln 0 150f
cwin win 0 8f
cdiv div128 0 5f
cskip skip 0 5f
* start state: slave node = Q, its complement = ~Q
.ic v(xd.xf0.a_1108_47#)={b0*vdd} v(xd.xf0.a_1283_21#)={(1-b0)*vdd} v(xd.q0)={b0*vdd} v(xd.q0n)={(1-b0)*vdd}
.ic v(xd.xf1.a_1108_47#)={b1*vdd} v(xd.xf1.a_1283_21#)={(1-b1)*vdd} v(xd.q1)={b1*vdd} v(xd.q1n)={(1-b1)*vdd}
.ic v(xd.xf2.a_1108_47#)={b2*vdd} v(xd.xf2.a_1283_21#)={(1-b2)*vdd} v(xd.q2)={b2*vdd} v(xd.q2n)={(1-b2)*vdd}
.ic v(xd.xf3.a_1108_47#)={b3*vdd} v(xd.xf3.a_1283_21#)={(1-b3)*vdd} v(xd.q3)={b3*vdd} v(xd.q3n)={(1-b3)*vdd}

.control
set num_threads=1
option method=trap
* successor in the legal loop, indexed by state (-1: illegal)
* legal loop 0 1 3 7 15 14 12 8; the state (Q3..Q0) is read half a period after each rise of t2
compose nxt values 1 3 (-1) 7 (-1) (-1) (-1) 15 0 (-1) (-1) (-1) 8 (-1) 12 14
compose ill values 2 4 5 6 9 10 11 13
let nfail = 0
let j = 0
while j lt 8
  let s = ill[j]
  let bb0 = s - 2*floor(s/2)
  let bb1 = floor(s/2) - 2*floor(s/4)
  let bb2 = floor(s/4) - 2*floor(s/8)
  let bb3 = floor(s/8)
  alterparam b0=$&bb0
  alterparam b1=$&bb1
  alterparam b2=$&bb2
  alterparam b3=$&bb3
  reset
  tran 25p 20n 0 25p
  let vh = 0.5*v(vdd)[1]
  let st = vector(15)
  let k = 0
  while k lt 15
    if k = 0
      let tk = 0.9n
    else
      let tk = 1n + 2*1.25n/8 + (k-1)*1.25n + 1.25n/2
    end
    meas tran a0 find v(xd.q0) at=$&tk
    meas tran a1 find v(xd.q1) at=$&tk
    meas tran a2 find v(xd.q2) at=$&tk
    meas tran a3 find v(xd.q3) at=$&tk
    let st[k] = (a0 gt vh) + 2*(a1 gt vh) + 4*(a2 gt vh) + 8*(a3 gt vh)
    let k = k + 1
  end
  let first = -1
  let k = 0
  while k lt 15
    if first lt 0
      if nxt[st[k]] ge 0
        let first = k
      end
    end
    let k = k + 1
  end
  let ok = 1
  if st[0] ne s
    let ok = 0
  end
  if first lt 0
    let ok = 0
  else
    let k = first
    while k lt 14
      if st[k+1] ne nxt[st[k]]
        let ok = 0
      end
      let k = k + 1
    end
  end
  if first gt 5
    let ok = 0
  end
  if ok = 0
    let nfail = nfail + 1
  end
  let s0v = st[0]
  echo "RESULT state_$&s start_read = $&s0v clocks_to_legal = $&first div8_ok = $&ok"
  let j = j + 1
end
echo "RESULT illegal_failures = $&nfail"
.endc
.end
