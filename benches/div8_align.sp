* div8_align: the align step on the real ring, open_n released with the reference low (800 and 400 MHz)
.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/spice/rp_dstage.spice
.include ../build/spice/rp_vararray.spice
.include ../build/spice/rp_codedrv.spice
.include ../build/spice/rp_vbias.spice
.include ../build/spice/rp_refbuf.spice
.include ../build/spice/rp_spbuf.spice
.include ../build/spice/rp_div8.spice
.include ../build/spice/rp_pfd.spice
.include ../spice/rp_ring.spice
.param tref=10n rng=2 code=4 vc=1.05 topen=42n tr1=45.4n injen=1
.csparam vddc={vdd}
.param r0v='rng-2*floor(rng/2)' r1v='floor(rng/2)'

* stand-ins: iref from a source (for rp_ibias), vctrl held (for the pump and its integrator)
vsup vdd 0 {vdd}
iiref iref 0 dc 10u
vvc vctrl 0 {vc}

* static controls through 1 kohm
vrng0 rng0s 0 {r0v*vdd}
rrng0 rng0s rng0 1k
vrng1 rng1s 0 {r1v*vdd}
rrng1 rng1s rng1 1k
vth0 th0s 0 {code>0.5 ? vdd : 0}
vth1 th1s 0 {code>1.5 ? vdd : 0}
vth2 th2s 0 {code>2.5 ? vdd : 0}
vth3 th3s 0 {code>3.5 ? vdd : 0}
vth4 th4s 0 {code>4.5 ? vdd : 0}
vth5 th5s 0 {code>5.5 ? vdd : 0}
vth6 th6s 0 {code>6.5 ? vdd : 0}
vth7 th7s 0 {code>7.5 ? vdd : 0}
rth0 th0s th0 1k
rth1 th1s th1 1k
rth2 th2s th2 1k
rth3 th3s th3 1k
rth4 th4s th4 1k
rth5 th5s th5 1k
rth6 th6s th6 1k
rth7 th7s th7 1k
vslow slows 0 0
rslow slows slow 1k
vinj injs 0 {injen*vdd}
rinj injs inj_en 1k
* ring_en at 10 ns, open_n released at topen (100 ps edges)
ven ens 0 pwl(0 0 9.95n 0 10.05n {vdd})
ren ens ring_en 1k
vop ops 0 pwl(0 0 {topen-50p} 0 {topen+50p} {vdd})
rop ops open_n 1k

* reference: rises at tr1 - k tref (the first rise in the run's first period), 100 ps edges, 50 ohm
vref refs 0 pulse(0 {vdd} {tr1-tref*floor(tr1/tref)-50p} 100p 100p {tref/2-100p} {tref})
rref refs ref 50
xrefbuf ref refp refn vdd 0 rp_refbuf
xtref refp ref_t vdd 0 rp_spbuf

* the ring
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refp refn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow
+ vctrl rng0 rng1 ring_en iref vdd 0 rp_ring
* wire estimate (not extracted): sel and seln run about 25 um from rp_div8 to stage 1 at
* 0.2 fF/um, as the ring's nodes: 5 fF each
cwsel sel 0 5f
cwseln seln 0 5f

* two taps on every ring node: primary (spine stand-in load) and secondary (counter, PFD)
xtp0 ph0 a0 vdd 0 rp_spbuf
xtp1 ph1 a1 vdd 0 rp_spbuf
xtp2 ph2 a2 vdd 0 rp_spbuf
xtp3 ph3 a3 vdd 0 rp_spbuf
xtp4 ph4 a4 vdd 0 rp_spbuf
xtp5 ph5 a5 vdd 0 rp_spbuf
xtp6 ph6 a6 vdd 0 rp_spbuf
xtp7 ph7 a7 vdd 0 rp_spbuf
* the spine's first segment on each primary tap: 150 um of met3 at 0.2 fF/um
ca0 a0 0 30f
ca1 a1 0 30f
ca2 a2 0 30f
ca3 a3 0 30f
ca4 a4 0 30f
ca5 a5 0 30f
ca6 a6 0 30f
ca7 a7 0 30f
xts0 ph0 t0 vdd 0 rp_spbuf
xts1 ph1 t1 vdd 0 rp_spbuf
xts2 ph2 t2 vdd 0 rp_spbuf
xts3 ph3 t3 vdd 0 rp_spbuf
xts4 ph4 t4 vdd 0 rp_spbuf
xts5 ph5 t5 vdd 0 rp_spbuf
xts6 ph6 t6 vdd 0 rp_spbuf
xts7 ph7 t7 vdd 0 rp_spbuf

xdiv t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd 0 rp_div8
cdiv div128 0 5f
cskip skip 0 5f
xpfd ref_t t3 win up upb dn dnb near vdd 0 rp_pfd
* the pump's inputs, 5 fF each
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f
cnear near 0 5f

.control
set num_threads=1
option method=trap
* bands (range, code, vctrl) for 800 and 400 MHz by corner: this deck's ring run free (inj_en
* low) at candidate settings near the osc bench's tables, 4 to 10 periods measured after 20 ns
if vddc < 1.75
  compose crng values 3 0
  compose ccode values 3 3
  compose cvc values 0.513 0.73
  echo "CORNER ss band choice"
else
  if vddc > 1.85
    compose crng values 2 0
    compose ccode values 6 2
    compose cvc values 0.6 0.6
    echo "CORNER ff band choice"
  else
    compose crng values 2 0
    compose ccode values 4 4
    compose cvc values 0.70 0.81
    echo "CORNER tt band choice"
  end
end
* sel must close after the starting refp edge and before ph3 falls; the next windows must hold
* the reference edge
compose ctref values 10n 20n
let t_open = 42n
let i = 0
while i < 2
  let rg = crng[i]
  let cd = ccode[i]
  let vv = cvc[i]
  let t_ref = ctref[i]
  alterparam rng=$&rg
  alterparam code=$&cd
  alterparam vc=$&vv
  alterparam tref=$&t_ref
  reset
  let tstep = t_ref/8/50
  let tend = 45.4n + 3.3*t_ref
  tran $&tstep $&tend 0 $&tstep
  let vh = 0.5*v(vdd)[1]
  echo "CASE $&i tref = $&t_ref rng = $&rg code = $&cd vctrl = $&vv"
  * the reference edge that starts the ring (the first refp rise after open_n's release)
  meas tran r0 when v(refp)=$&vh rise=1 td=$&t_open
  let sc0 = 0
  meas tran sc0 when v(sel)=$&vh fall=1 td=$&t_open
  meas tran p3f when v(ph3)=$&vh fall=1 td=$&r0
  let align_close_ps = (sc0-r0)*1e12
  let ph3_fall_ps = (p3f-r0)*1e12
  echo "RESULT align_close_ps = $&align_close_ps ph3_fall_ps = $&ph3_fall_ps"
  meas tran smn min v(sel) from=$&t_open to=$&r0
  echo "RESULT sel_min_from_release_to_edge_v = $&smn"
  * ring frequency from ph0's rising edges in the first reference period after the align edge
  let ta = r0 + 0.3*t_ref
  meas tran fa when v(ph0)=$&vh rise=1 td=$&ta
  meas tran fb when v(ph0)=$&vh rise=5 td=$&ta
  let f_ring_mhz = 4/(fb-fa)/1e6
  echo "RESULT f_ring_mhz = $&f_ring_mhz"
  let m = 1
  while m < 4
    let rm1 = m + 1
    meas tran rm when v(refp)=$&vh rise=$&rm1 td=$&t_open
    let tw = rm - 0.5*t_ref
    let so = 0
    let sc = 0
    meas tran so when v(sel)=$&vh rise=1 td=$&tw
    if so > 0
      meas tran sc when v(sel)=$&vh fall=1 td=$&so
    end
    meas tran sv find v(sel) at=$&rm
    let tk = rm + 0.25*t_ref
    meas tran kv find v(skip) at=$&tk
    let injected = sv gt vh
    if so > 0
      let open_ps = (so-rm)*1e12
      if sc > 0
        let close_ps = (sc-rm)*1e12
        echo "RESULT inj $&m open_ps = $&open_ps close_ps = $&close_ps sel_at_edge_v = $&sv injected = $&injected skip_v = $&kv"
      else
        echo "RESULT inj $&m open_ps = $&open_ps close_ps = none (sel still high at the run's end) sel_at_edge_v = $&sv injected = $&injected skip_v = $&kv"
      end
    else
      echo "RESULT inj $&m open_ps = none close_ps = none (sel did not rise) sel_at_edge_v = $&sv injected = $&injected skip_v = $&kv"
    end
    let m = m + 1
  end
  if i = 0
    wrdata align800.dat v(refp) v(sel) v(ph0) v(ph3) v(t3) v(t2) v(ref_t) v(open_n) v(skip) v(win)
  end
  let i = i + 1
end
.endc
.end
