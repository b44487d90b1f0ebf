# Rockphase: cell interfaces and conventions

The architecture (blocks, ports, budgets) is the Rockphase architecture document; this page fixes
what the cells must agree on so that they connect in spice/rp_core.spice. Port order of every
subcircuit is the order given here (in an xschem leaf cell, the order of its ipin/opin/iopin
instances in the file). Every cell ends with `vdd vss`.

## Levels and names

- Supply vdd = {vdd} (1.8 V at tt, 1.71 V at ss, 1.89 V at ff), vss = 0. Logic signals are CMOS
  full swing. vmid = vdd/2, vlo = 0.3 vdd, vhi = 0.7 vdd (from rp_vwin's kit poly ladder).
- Ring nodes ph0..ph7: ph(k+1) lags ph(k) by 45 degrees (one stage delay td = T/8).
  ph0 = stage 1 outp, ph1 = stage 2 outp, ph2 = stage 3 outp, ph3 = stage 4 outp,
  ph4 = stage 1 outn, ph5 = stage 2 outn, ph6 = stage 3 outn, ph7 = stage 4 outn.
- Stage k (2..4): inp = outn of stage k-1, inn = outp of stage k-1 (so outp(k) follows outp(k-1)
  one stage later). Stage 1: inp = ph3, inn = ph7 (the crossed feedback).
- Stage 1's ring input is ph3. The injected (reference) edge replaces ph3's rising edge at stage 1:
  refp rises where ph3 would rise. fb_t is the tap of ph3.
- ref_t is an rp_spbuf tap, identical to the ring's, behind a copy of stage 1's injection pass
  gate and its load on refp, so the PFD compares the reference where stage 1's injection devices
  receive it; refn carries the same copy and a dummy tap.
- Every ring node carries two identical rp_spbuf taps: the primary one drives the spine, the
  secondary one drives the PFD (ph3), the counter (the taps rp_div8 uses) or an equal dummy load.
  tN denotes the secondary tap output of phN (same polarity as phN; rp_spbuf is non-inverting).
- Code lines: th[n] = 1 switches varactor unit n on (more capacitance, lower frequency); the code
  is thermometer, code k = th[k-1:0] high; code 0 is the fastest, code 8 the slowest of a range.
- Current range rng[1:0]: 0 slowest, 3 fastest, so that the bands at vctrl = vmid alone cover
  400 to 800 MHz at every corner.
- vctrl up = more stage current = faster ring. up (pump raises vctrl) when the reference edge
  leads the ring edge.
- Bias: rp_ibias sinks about 10 uA at each of its outputs (nfet mirror drains); each consumer
  takes it into a diode-connected pfet at its `iref` port.

## Ports

| cell | ports |
|---|---|
| rp_dstage | inp inn injp injn sel seln outp outn pbias nbias pbiasx nbiasx vdd vss |
| rp_vararray | node c0 c1 c2 c3 c4 c5 c6 c7 vdd vss |
| rp_codedrv | th0 th1 th2 th3 th4 th5 th6 th7 slow c0 c1 c2 c3 c4 c5 c6 c7 vdd vss |
| rp_vbias | vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx vdd vss |
| rp_ibias | iref_vb iref_cp vdd vss |
| rp_refbuf | ref refp refn vdd vss |
| rp_pfd | ref_t fb_t win up upb dn dnb near vdd vss |
| rp_cp | up upb dn dnb cp_en preset psel0 psel1 psel2 psel3 ics0 ics1 ics2 vlo vhi vctrl iref vdd vss |
| rp_div8 | t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd vss |
| rp_vwin | vctrl vc_lo vc_hi vlo vmid vhi vdd vss |
| rp_spbuf | a y vdd vss |

Stage 1's sel/seln come from rp_div8; stages 2 to 4 carry the same select with sel at vss and
seln at vdd and their injection inputs tied to their own ring inputs, and a fifth, idle stage in
rp_ring puts the same injection-input load on ph3 and ph7, so every node carries the same devices.
In every stage the injection inputs reach their devices through pass gates that are on with sel
and held off while deselected; each stage adds 14 um of gate on sel and 25 um on seln (about 6 %
and 10 % over the 240 um each carried before).

Levels above the leaf cells (hand-written SPICE):

| level | ports |
|---|---|
| rp_ring | ph0..ph7 injp injn sel seln th0..th7 slow vctrl rng0 rng1 ring_en iref pbias nbias pbiasx nbiasx vdd vss |
| rp_spine | a0..a7, l1_0..l4_7 (lane k, phase n), vdd vss |
| rp_core | ref ring_en rng0 rng1 th0..th7 slow open_n inj_en cp_en preset psel0..psel3 ics0..ics2 near vc_lo vc_hi div128 skip l1_0..l4_7 vdd_ring vdd_bias vdd_div vdd_refbuf vdd_spine vss |

rp_core's supplies by block group, vss common: vdd_ring (rp_ring: stages, arrays, code drivers,
replica bias), vdd_bias (rp_ibias, rp_cp, rp_vwin), vdd_div (rp_div8, rp_pfd, the 16 ring taps and
the reference copies with their taps), vdd_refbuf (rp_refbuf), vdd_spine (rp_spine). The loop bench
ties each to the corner's supply through its own 0 V source and prints each group's power.

rp_cp: Icp = (ics + 1) iref each way; while preset is high vctrl is driven to
vlo + k (vhi - vlo) / 8 for psel = k (k = 0 vlo, 4 vmid, 8 vhi; 9 to 15 act as 8). rp_vwin's vlo,
vmid and vhi are high-impedance ladder taps (about 190 kohm): gates only.

## rp_ctrl (rtl/rp_ctrl.sv)

Clocked by ref_clk (the reference, ref at the core); the loss-of-reference detector runs on
div128. Inputs ref_clk, rst_n, div128, near, vc_lo, vc_hi, skip (held until the next ref rising
edge), reg_we, reg_addr[3:0], reg_wdata[7:0];
outputs ring_en, rng[1:0], th[7:0], slow, open_n, inj_en, cp_en, preset, psel[3:0], ics[2:0],
lock, cal_fail, lor, ring_stop, range_limit, reg_rdata[7:0]. The d_cosim wrapper rp_ctrl_cosim has
in[19:0] = {reg_wdata[7:0], reg_addr[3:0], reg_we, skip, vc_hi, vc_lo, near, div128, rst_n, ref}
(ref at bit 0) and out[27:0] = {range_limit, ring_stop, lor, cal_fail, lock, ics[2:0], psel[3:0],
preset, cp_en, inj_en, open_n, slow, th[7:0], rng[1:0], ring_en} (ring_en at bit 0); in a d_cosim
instance line the first node is the top bit.

Registers (written on a ref rising edge):

| addr | access | fields |
|---|---|---|
| 0x0 CTRL | read/write | enable [0] (reset 1); force_band [1]; recentre_hold [2]; M [4:3]: counts over 4 << M div128 periods |
| 0x1 FBAND | read/write | range [1:0]; code [5:2] (above 8 held at 8); reset range 0, code 4 |
| 0x2 FGAIN | read/write | psel [3:0]; ics [6:4]; reset psel 4, ics 3 |
| 0x3 FWAIT | read/write | preset wait in forced mode, in cycles (reset 8) |
| 0x8 STAT0 | read | state [3:0]; lock [4]; cal_fail [5]; cause [7:6] (1 reference too slow, 2 too fast, 3 no lock after the retry) |
| 0x9 STAT1 | read | lor [0]; ring_stop [1]; range_limit [2]; vc_lo [3]; vc_hi [4]; retried [5] |
| 0xA BAND | read | range [1:0]; code [5:2] |
| 0xB GAIN | read | ics [2:0]; psel [6:3] |
| 0xC, 0xD | read | count at vlo, count at vhi (capped at 255) |

States: 0 RESET, 1 FREE, 2 RANGE, 3 CODE, 4 CAL, 5 PRESET, 6 ALIGN, 7 ACQ, 8 TRACK, 9 FAIL,
10 HOLD, 11 FPRESET. Forced band (the transistor loop run): while in reset write FBAND, FGAIN,
FWAIT, then CTRL = 0x03; the sequencer then runs 8 cycles with ring_en low, 4 of free run,
FWAIT + 1 of preset at the forced psel, 5 of align (open_n low for 4, released on a falling ref
edge), and then raises inj_en, cp_en and slow and drops preset.

Port timing (flow/rp_ctrl.sdc): inputs settle within 2 ns of a rising ref edge; outputs are due
2 ns before the next one, open_n (launched on the falling edge) 1 ns before it; rp_gaincal's done
comes 24 cycles after its start.

Kit standard cells (sky130_fd_sc_hd, ports as in the kit's SPICE, with VGND VNB VPB VPWR) may sit
inside a leaf cell; a deck that uses such a cell includes the kit's sky130_fd_sc_hd.spice.

## Timing contracts between cells

- rp_pfd compares the rising edges of ref_t and fb_t (= t3) that fall inside win; up when ref_t
  leads. `near` settles within 1 ns after the later of the two edges, holds until the next
  comparison, and is high when that comparison's two edges were within about 50 ps.
  rp_lockdet samples `near` on the rising edge of ref (the previous cycle's comparison).
- rp_div8: the counter runs on a tap (reset while ring_en is low); in one ring cycle of eight,
  sel rises (injection path selected) while ph3 and refp are both low, one stage after ph3 falls,
  and falls while both are high, about three stages after ph3 rises; win is high from the fall of
  ph3 before the expected edge to the fall after it. If ref_t is already high when sel would open,
  that cycle's injection is skipped and skip pulses. With open_n low, sel stays high (stage 1
  follows the reference) and the counter is held. With the reference stopped (high or low) sel
  still closes, so the ring keeps running and div128 keeps toggling.
