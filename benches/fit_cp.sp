* fit_cp: rp_cp's current for every ics, its integrator and timing behind rp_pfd, and the preset
* (the model's pump fit), with rp_vwin's ladder on vctrl. iref from rp_ibias.
.include corner.spice
.include kit_cells.spice
.include cells.spice
vdd vdd 0 {vdd}
.csparam vddv={vdd}
xib iref_a iref_b vdd 0 rp_ibias

* ---- part 1: pump A, its output held by vca, up or down held on; ics from the sources below
vca vca 0 {vdd/2}
xcpa upa upba dna dnba ena pra pa0 pa0 pa0 pa0 ics0 ics1 ics2 vlo vhi vca iref_a vdd 0 rp_cp
rpa0 pa0 0 1k
vupa upa_s 0 0
rupa upa_s upa 1k
vupba upba_s 0 {vdd}
rupba upba_s upba 1k
vdna dna_s 0 0
rdna dna_s dna 1k
vdnba dnba_s 0 {vdd}
rdnba dnba_s dnba 1k
vena ena_s 0 {vdd}
rena ena_s ena 1k
vpra pra_s 0 0
rpra pra_s pra 1k
vics0 ics0_s 0 0
rics0 ics0_s ics0 1k
vics1 ics1_s 0 0
rics1 ics1_s ics1 1k
vics2 ics2_s 0 0
rics2 ics2_s ics2 1k

* ---- part 2: pump B behind rp_pfd on the free integrator, the window comparators on vctrl.
* Preset: vmid (psel 4) from the start, vlo (psel 0) at 5 ns, vmid at 25 ns; released at 40 ns.
* Comparisons every 5 ns from 50 ns, fb_t at 150n + 10n k, ref_t leading by e_k:
*   e = 0, +400, -400, +200, -200, +30, -30, +70, -70, 0 ps (ics 7)
xwin vctrl vc_lo vc_hi vlo vmid vhi vdd 0 rp_vwin
xcpb up upb dn dnb enb prb pb0 pb1 pb2 vss_l vdd_l vdd_l vdd_l vlo vhi vctrl iref_b vdd 0 rp_cp
vdd_l vdd_l 0 {vdd}
vss_l vss_l 0 0
vpb2 pb2_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
rpb2 pb2_s pb2 1k
rpb0 vss_l pb0 1k
rpb1 vss_l pb1 1k
vprb prb_s 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
rprb prb_s prb 1k
venb enb_s 0 pwl(0 0 40n 0 40.1n {vdd})
renb enb_s enb 1k
.param t0=50n
vfbs fbs 0 pulse(0 {vdd} {t0} 50p 50p 575p 5n)
vwins wins 0 pulse(0 {vdd} {t0-0.625n} 50p 50p 1.2n 5n)
vrefs refs 0 pwl(0 0
+ {t0+0n+0p} 0 {t0+0n+0p+50p} {vdd} {t0+0n+2.5n} {vdd} {t0+0n+2.55n} 0
+ {t0+5n-400p} 0 {t0+5n-400p+50p} {vdd} {t0+5n+2.5n} {vdd} {t0+5n+2.55n} 0
+ {t0+10n+400p} 0 {t0+10n+400p+50p} {vdd} {t0+10n+2.5n} {vdd} {t0+10n+2.55n} 0
+ {t0+15n-200p} 0 {t0+15n-200p+50p} {vdd} {t0+15n+2.5n} {vdd} {t0+15n+2.55n} 0
+ {t0+20n+200p} 0 {t0+20n+200p+50p} {vdd} {t0+20n+2.5n} {vdd} {t0+20n+2.55n} 0
+ {t0+25n-30p} 0 {t0+25n-30p+50p} {vdd} {t0+25n+2.5n} {vdd} {t0+25n+2.55n} 0
+ {t0+30n+30p} 0 {t0+30n+30p+50p} {vdd} {t0+30n+2.5n} {vdd} {t0+30n+2.55n} 0
+ {t0+35n-70p} 0 {t0+35n-70p+50p} {vdd} {t0+35n+2.5n} {vdd} {t0+35n+2.55n} 0
+ {t0+40n+70p} 0 {t0+40n+70p+50p} {vdd} {t0+40n+2.5n} {vdd} {t0+40n+2.55n} 0
+ {t0+45n+0p} 0 {t0+45n+0p+50p} {vdd} {t0+45n+2.5n} {vdd} {t0+45n+2.55n} 0)
* real edges: kit buffers, as the taps drive the PFD
xd1 refs 0 0 vdd vdd ref_t sky130_fd_sc_hd__buf_2
xd2 fbs 0 0 vdd vdd fb_t sky130_fd_sc_hd__buf_2
xd3 wins 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
xpfd ref_t fb_t win up upb dn dnb near vdd 0 rp_pfd
* wire estimates on the PFD's outputs; near drives a logic input
cw1 up 0 5f
cw2 upb 0 5f
cw3 dn 0 5f
cw4 dnb 0 5f
cw5 near 0 7f
* the window flags each drive a logic input
cl1 vc_lo 0 2f
cl2 vc_hi 0 2f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=10
* ics 0..7: vics0 and vics1 swept as one dc run for each level of vics2 and each direction
let k2 = 0
while k2 < 2
  let v2 = k2*vddv
  alter vics2 dc = v2
  let ka = 4*k2
  let kb = ka + 1
  let kc = ka + 2
  let kd = ka + 3
  alter vupa dc = vddv
  alter vupba dc = 0
  dc vics0 0 $&vddv $&vddv vics1 0 $&vddv $&vddv
  let iu = i(vca)
  let x0 = iu[0]
  echo "icp_up $&ka $&x0"
  let x1 = iu[1]
  echo "icp_up $&kb $&x1"
  let x2 = iu[2]
  echo "icp_up $&kc $&x2"
  let x3 = iu[3]
  echo "icp_up $&kd $&x3"
  alter vupa dc = 0
  alter vupba dc = vddv
  alter vdna dc = vddv
  alter vdnba dc = 0
  dc vics0 0 $&vddv $&vddv vics1 0 $&vddv $&vddv
  let id = -i(vca)
  let x0 = id[0]
  echo "icp_dn $&ka $&x0"
  let x1 = id[1]
  echo "icp_dn $&kb $&x1"
  let x2 = id[2]
  echo "icp_dn $&kc $&x2"
  let x3 = id[3]
  echo "icp_dn $&kd $&x3"
  alter vdna dc = 0
  alter vdnba dc = vddv
  setplot const
  let k2 = k2 + 1
end
setplot const
tran 20p 100n
wrdata fit_cp_tran.txt v(vctrl) v(up) v(dn) v(near) v(ref_t) v(fb_t)
quit 0
.endc
.end
