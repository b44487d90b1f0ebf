* div8: rp_div8 on stand-in ring taps, one transient per case of the table in the control block
.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/spice/rp_spbuf.spice
.include ../build/spice/rp_div8.spice
.param per=1.25n rdel=0 refmode=0 injen=1 openn=1 stall=0
* E_m = ta + 8T + 3T/8 + 8 m T: the expected injected edge from reset 0000; figures at m = 1
.param ta=1n e0='ta+8*per+3*per/8' e1='e0+8*per'

vsup vdd 0 {vdd}
* ring-node stand-ins; with stall=1 the nodes downstream of stage 1 stop at their level after
* E_1 (ph0..ph2 high, ph4..ph6 low), as they do when stage 1 holds with the reference low
vp0 p0s 0 pulse(0 {vdd} {ta+0*per/8-50p} 100p 100p {per/2-100p} {per})
vp1 p1s 0 pulse(0 {vdd} {ta+1*per/8-50p} 100p 100p {per/2-100p} {per})
vp2 p2s 0 pulse(0 {vdd} {ta+2*per/8-50p} 100p 100p {per/2-100p} {per})
vp3 ph3s 0 pulse(0 {vdd} {ta+3*per/8-50p} 100p 100p {per/2-100p} {per})
vp4 p4s 0 pulse(0 {vdd} {ta+4*per/8-50p} 100p 100p {per/2-100p} {per})
vp5 p5s 0 pulse(0 {vdd} {ta+5*per/8-50p} 100p 100p {per/2-100p} {per})
vp6 p6s 0 pulse(0 {vdd} {ta+6*per/8-50p} 100p 100p {per/2-100p} {per})
vp7 ph7s 0 pulse(0 {vdd} {ta+7*per/8-50p} 100p 100p {per/2-100p} {per})
vfz fz 0 pwl(0 0 {e1} 0 {e1+10p} {stall})
bp0 ph0s 0 v = v(fz) > 0.5 ? {vdd} : v(p0s)
bp1 ph1s 0 v = v(fz) > 0.5 ? {vdd} : v(p1s)
bp2 ph2s 0 v = v(fz) > 0.5 ? {vdd} : v(p2s)
bp4 ph4s 0 v = v(fz) > 0.5 ? 0 : v(p4s)
bp5 ph5s 0 v = v(fz) > 0.5 ? 0 : v(p5s)
bp6 ph6s 0 v = v(fz) > 0.5 ? 0 : v(p6s)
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
* reference stand-in: running (refmode 0), stopped low (1) or stopped high (2)
vr0 rr 0 pulse(0 {vdd} {e0+rdel*per-50p} 100p 100p {4*per-100p} {8*per})
br refs 0 v = {refmode} > 1.5 ? {vdd} : ({refmode} > 0.5 ? 0 : v(rr))
rr refs refp 1k
xtr refp ref_t vdd 0 rp_spbuf
* controls, through 1 kohm
ven ens 0 pwl(0 0 {ta+6*per/8-50p} 0 {ta+6*per/8+50p} {vdd})
ren ens ring_en 1k
vop ops 0 {openn*vdd}
rop ops open_n 1k
vin ins 0 {injen*vdd}
rin ins inj_en 1k
xd t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd 0 rp_div8
* loads: sel, seln 150 fF each for stage 1's select (the first-cut stage took about 135 fF a side
* at tt); win the PFD's gates; div128 and skip one logic input each
csel sel 0 150f
cseln seln 0 150f
cwin win 0 8f
cdiv div128 0 5f
cskip skip 0 5f

.control
set num_threads=1
option method=trap
* case table: 0 800 MHz, 1 400 MHz, 2 reference 0.45 T early (skip), 3 reference stopped low,
* 4 stopped high, 5 stopped low with ph0..ph2 / ph4..ph6 frozen after E_1 (stall), 6 inj_en low,
* 7 open_n low, 8 ring period 1.0 ns (the counter with 20% of 1.25 ns spare), 9..11 reference
* 0.48, 0.50 and 0.52 T early (around the decision at t7's rise: ref_t and t7 rise together at
* 0.5 T early; sel must either open fully or not rise at all)
* the stand-in taps run whatever sel does: cases 3 and 5 show that sel closes, not that the ring
* restarts, and case 5's frozen nodes do not resume; the align step needs the ring (the div8_align bench)
compose cper  values 1.25n 2.5n 1.25n 1.25n 1.25n 1.25n 1.25n 1.25n 1.0n 1.25n 1.25n 1.25n
compose crdel values 0 0 (-0.45) 0 0 0 0 0 0 (-0.48) (-0.50) (-0.52)
compose cmode values 0 0 0 1 2 1 0 0 0 0 0 0
compose cinj  values 1 1 1 1 1 1 0 1 1 1 1 1
compose copn  values 1 1 1 1 1 1 1 0 1 1 1 1
compose cstl  values 0 0 0 0 0 1 0 0 0 0 0 0
let ncase = length(cper)
let i = 0
while i < ncase
  let p = cper[i]
  let rd = crdel[i]
  let md = cmode[i]
  let ij = cinj[i]
  let op = copn[i]
  let st = cstl[i]
  alterparam per=$&p
  alterparam rdel=$&rd
  alterparam refmode=$&md
  alterparam injen=$&ij
  alterparam openn=$&op
  alterparam stall=$&st
  reset
  let tmax = 75*p
  let tstep = p/50
  tran $&tstep $&tmax 0 $&tstep
  let vh = 0.5*v(vdd)[1]
  let t1 = 1n + 16*p + 3*p/8
  let ta = t1 - 4*p
  let tb = t1 + 4*p
  let tc = t1 + 2*p
  echo "CASE $&i per_ns = $&p rdel = $&rd refmode = $&md inj_en = $&ij open_n = $&op stall = $&st"
  meas tran e1 when v(ph3)=$&vh rise=17
  meas tran so when v(sel)=$&vh rise=1 td=$&ta
  meas tran sc when v(sel)=$&vh fall=1 td=$&ta
  meas tran sno when v(seln)=$&vh fall=1 td=$&ta
  meas tran snc when v(seln)=$&vh rise=1 td=$&ta
  meas tran wo when v(win)=$&vh rise=1 td=$&ta
  meas tran wc when v(win)=$&vh fall=1 td=$&ta
  meas tran smax max v(sel) from=$&ta to=$&tb
  meas tran smin min v(sel) from=$&ta to=$&tb
  meas tran skv find v(skip) at=$&tc
  meas tran d1 when v(div128)=$&vh rise=1
  meas tran d2 when v(div128)=$&vh fall=1
  let sel_open_ps = (so-e1)*1e12
  echo "RESULT sel_open_ps = $&sel_open_ps"
  let sel_close_ps = (sc-e1)*1e12
  echo "RESULT sel_close_ps = $&sel_close_ps"
  let seln_open_ps = (sno-e1)*1e12
  echo "RESULT seln_open_ps = $&seln_open_ps"
  let seln_close_ps = (snc-e1)*1e12
  echo "RESULT seln_close_ps = $&seln_close_ps"
  let win_open_ps = (wo-e1)*1e12
  echo "RESULT win_open_ps = $&win_open_ps"
  let win_close_ps = (wc-e1)*1e12
  echo "RESULT win_close_ps = $&win_close_ps"
  echo "RESULT sel_max_v = $&smax sel_min_v = $&smin"
  echo "RESULT skip_v = $&skv"
  let div128_period_ns = 2*(d2-d1)*1e9
  let div128_per_t = 2*(d2-d1)/p
  echo "RESULT div128_period_ns = $&div128_period_ns (twice its high time, in ring periods $&div128_per_t)"
  let i = i + 1
end
.endc
.end
