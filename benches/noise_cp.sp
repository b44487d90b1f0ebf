* noise_cp: rp_cp's output current noise at the locked ics and vctrl, up and down on (the reset pulse) and off;
* its currents and the capacitance on vctrl; the pulse width behind rp_pfd at zero phase error
.include corner.spice
.include kit_cells.spice
.include cells.spice
vdd vdd 0 {vdd}
.csparam vddv={vdd}
xib iref_a iref_b vdd 0 rp_ibias

* ---- pump A: vctrl held at the lock point through vsen (ha gives the current into vctrl, 1 V/A)
vca vca_s 0 dc @VLOCK@ ac 1
vsen vctrl vca_s 0
ha ha 0 vsen 1
xwin vctrl vc_lo vc_hi vlo vmid vhi vdd 0 rp_vwin
xcpa upa upba dna dnba ena pra ps0 ps0 ps0 ps0 ics0 ics1 ics2 vlo vhi vctrl iref_a vdd 0 rp_cp
* logic inputs through 1 kohm (the bench's source impedance, kept out of the noise)
rps0 ps0 0 1k noisy=0
vupa upa_s 0 {vdd}
rupa upa_s upa 1k noisy=0
vupba upba_s 0 0
rupba upba_s upba 1k noisy=0
vdna dna_s 0 {vdd}
rdna dna_s dna 1k noisy=0
vdnba dnba_s 0 0
rdnba dnba_s dnba 1k noisy=0
vena ena_s 0 {vdd}
rena ena_s ena 1k noisy=0
vpra pra_s 0 0
rpra pra_s pra 1k noisy=0
vics0 ics0_s 0 @ICS0@
rics0 ics0_s ics0 1k noisy=0
vics1 ics1_s 0 @ICS1@
rics1 ics1_s ics1 1k noisy=0
vics2 ics2_s 0 @ICS2@
rics2 ics2_s ics2 1k noisy=0

* ---- pump B behind rp_pfd: ref_t and fb_t together every 10 ns (zero phase error), as the taps
* drive it through kit buffers; vctrl held at the lock point
vcb vcb 0 @VLOCK@
xcpb up upb dn dnb vdd_l vss_l vss_l vss_l vss_l vss_l ics0 ics1 ics2 vlob vhib vcb iref_b vdd 0 rp_cp
xwinb vcb vc_lob vc_hib vlob vmidb vhib vdd 0 rp_vwin
vdd_l vdd_l 0 {vdd}
vss_l vss_l 0 0
vfbs fbs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrefs refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vwins wins 0 pulse(0 {vdd} 4.375n 50p 50p 1.2n 10n)
xd1 refs 0 0 vdd vdd ref_t sky130_fd_sc_hd__buf_2
xd2 fbs 0 0 vdd vdd fb_t sky130_fd_sc_hd__buf_2
xd3 wins 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
xpfd ref_t fb_t win up upb dn dnb near vdd 0 rp_pfd
cw1 up 0 5f
cw2 upb 0 5f
cw3 dn 0 5f
cw4 dnb 0 5f
cw5 near 0 7f

* .noise needs an input source; the output noise alone is read
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.option method=trap
.control
set num_threads=1
set wr_singlescale
set numdgt=10
* both on: the reset pulse
noise v(ha) vnin dec 10 1e4 1e9
setplot noise1
wrdata cp_on.txt onoise_spectrum
destroy all
* the capacitance on vctrl, from the held source's current at 1 MHz
ac lin 1 1e6 1e6
let cvc = -imag(i(vsen))/(2*pi*1e6)
print cvc
destroy all
* both off
alter vupa dc = 0
alter vupba dc = $&vddv
alter vdna dc = 0
alter vdnba dc = $&vddv
noise v(ha) vnin dec 10 1e4 1e9
setplot noise1
wrdata cp_off.txt onoise_spectrum
destroy all
* up alone, then down alone: the pump's currents
alter vupa dc = $&vddv
alter vupba dc = 0
op
let iup = i(vsen)
print iup
destroy all
alter vupa dc = 0
alter vupba dc = $&vddv
alter vdna dc = $&vddv
alter vdnba dc = 0
op
let idn = -i(vsen)
print idn
destroy all
* the pulses behind the PFD
tran 10p 17n
meas tran up_w trig v(up) val={vddv/2} rise=2 targ v(up) val={vddv/2} fall=2
meas tran dn_w trig v(dn) val={vddv/2} rise=2 targ v(dn) val={vddv/2} fall=2
quit 0
.endc
.end
