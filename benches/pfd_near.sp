* pfd_near: rp_pfd alone: near and the reset pulse against the phase error
.include corner.spice
.include sky130_fd_sc_hd.spice
.include rp_pfd.spice
vdd vdd 0 {vdd}
* a comparison every 10 ns: fb_t at 800 MHz, win +-T/2 around every eighth edge; ref_t's period
* 10 ns - 10 ps, so it leads by -120 + 10 k ps in cycle k
.param t0=5n
vfbs fbs 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
vwins wins 0 pulse(0 {vdd} {t0-0.625n} 50p 50p 1.2n 10n)
vrefs refs 0 pulse(0 {vdd} {t0+120p} 50p 50p {5n-60p} {10n-10p})
* ideal 50 ps edges through kit buf_2 drivers (real edges and source impedance)
xd1 refs 0 0 vdd vdd ref_t sky130_fd_sc_hd__buf_2
xd2 fbs 0 0 vdd vdd fb_t sky130_fd_sc_hd__buf_2
xd3 wins 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
xpfd ref_t fb_t win up upb dn dnb near vdd 0 rp_pfd
* each output: the pump's switch-driver gates and wire, 8 fF (estimate)
cw1 up 0 8f
cw2 upb 0 8f
cw3 dn 0 8f
cw4 dnb 0 8f
cw5 near 0 5f
.control
set num_threads=1
option method=trap
op
let tmp = 0.5*v(vdd)
set vh = $&tmp
tran 5p 255n
let vhv = $vh
let k = 0
let lo = 0
let hi = 0
let nlo = 1000
let nhi = -1000
* near read 1.3 ns and 4.5 ns after the expected edge
while k < 25
  let e = -120 + 10*k
  let ta = 5n + 10n*k + 1.3n
  let tb = 5n + 10n*k + 4.5n
  meas tran na find v(near) at=$&ta
  meas tran nb find v(near) at=$&tb
  let a = na gt vhv
  let b = nb gt vhv
  echo "near_row $&e $&a $&b"
  if (a and b)
    if e lt nlo
      let nlo = e
    end
    if e gt nhi
      let nhi = e
    end
  end
  let k = k + 1
end
* pulse of the later output = reset pulse: ref leads 100 ps (k = 22) -> dn; lags 100 ps (k = 2) -> up
meas tran dnr when v(dn)=$vh rise=1 td=224n
meas tran dnf when v(dn)=$vh fall=1 td=224n
meas tran upr when v(up)=$vh rise=1 td=24n
meas tran upf when v(up)=$vh fall=1 td=24n
meas tran dnpk max v(dn) from=224n to=226n
meas tran uppk max v(up) from=24n to=26n
meas tran up0r when v(up)=$vh rise=1 td=124n
meas tran up0f when v(up)=$vh fall=1 td=124n
meas tran dn0r when v(dn)=$vh rise=1 td=124n
meas tran dn0f when v(dn)=$vh fall=1 td=124n
let later_peak = min(dnpk, uppk)/v(vdd)[0]
let w0 = 1e12*(up0f - up0r)
let w1 = 1e12*(dn0f - dn0r)
let pfd_reset_ps = 1e12*(dnf - dnr)
let pfd_reset_up_ps = 1e12*(upf - upr)
echo "near_from_ps = $&nlo"
echo "near_to_ps = $&nhi"
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_reset_up_ps = $&pfd_reset_up_ps"
echo "pfd_later_pulse_peak_of_vdd = $&later_peak"
echo "pulse_widths_at_zero_error_ps = $&w0 $&w1"
quit
.endc
.end
