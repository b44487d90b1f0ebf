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
- ref_t is an rp_spbuf tap on refp, identical to the taps on the ring nodes, so the PFD's two
  inputs pass through equal buffers (its zero is the select's zero).
- Every ring node carries two identical rp_spbuf taps: the primary one drives the spine, the
  secondary one drives the PFD (ph3), the counter (the taps rp_div8 uses) or an equal dummy load.
  tN denotes the secondary tap output of phN (same polarity as phN; rp_spbuf is non-inverting).
- Code lines: th[n] = 1 switches varactor unit n on (more capacitance, lower frequency); the code
  is thermometer, code k = th[k-1:0] high; code 0 is the fastest, code 8 the slowest of a range.
- Current range rng[1:0]: 0 slowest, 3 fastest, currents in ratio about 1.42 per range so that
  the bands at vctrl = vmid alone cover 400 to 800 MHz at every corner.
- vctrl up = more stage current = faster ring. up (pump raises vctrl) when the reference edge
  leads the ring edge.
- Bias: rp_ibias sinks about 10 uA at each of its outputs (nfet mirror drains); each consumer
  takes it into a diode-connected pfet at its `iref` port.

## Ports

| cell | ports |
|---|---|
| rp_dstage | inp inn injp injn sel seln outp outn pbias nbias vdd vss |
| rp_vararray | node c0 c1 c2 c3 c4 c5 c6 c7 vdd vss |
| rp_codedrv | th0 th1 th2 th3 th4 th5 th6 th7 slow c0 c1 c2 c3 c4 c5 c6 c7 vdd vss |
| rp_vbias | vctrl rng0 rng1 ring_en iref pbias nbias vdd vss |
| rp_ibias | iref_vb iref_cp vdd vss |
| rp_refbuf | ref refp refn vdd vss |
| rp_pfd | ref_t fb_t win up upb dn dnb near vdd vss |
| rp_cp | up upb dn dnb cp_en preset vmid vctrl iref vdd vss |
| rp_div8 | t0 t1 t2 t3 t4 t5 t6 t7 ref_t open_n inj_en ring_en sel seln win div128 skip vdd vss |
| rp_vwin | vctrl vc_lo vc_hi vmid vdd vss |
| rp_spbuf | a y vdd vss |

Stage 1's sel/seln come from rp_div8; stages 2 to 4 carry the same select with sel at vss and
seln at vdd and their injection inputs tied to their own ring inputs, so all four load their
neighbours alike.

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
