# Rockphase: design failures

Each entry: what failed, its cause, its fix (or that it is still open). Figures come from the
schematic unless they say extracted (the drawn delay line's section), and name the bench that
showed them.

## Rows still missed: the attempts' list

Each specification row still missed, with its recorded design attempts (the entries below hold
their figures and runs) and its best figure. Schematic, but for dline_spacing (extracted). The
locked loop's attempts were read in the locked run's earlier window, 12 to 16 reference cycles
after the release, before the loop had settled (the loop bench's entry on it); the kept design's
figures on the settled window are the clean-clone CI run of commit c9e24e1's.

- **injected_error** (limit 25 ps; the kept design on the settled window: 40.7 / 44.4 / 76.9 ps,
  missed at every corner): 1. stage 1's injection gates behind pass gates and ref_t behind their
  copy (tt 9.7 ps, ss 209, ff 63.8; oscillator section; kept); 2 to 4. an rp_dstage as the
  reference's last stage on the ring's bias lines (R3-6) with three ways of tapping ref_t and
  presetting vctrl; 5. the same with the pull-in at twice the calibrated current (tt 3.4 ps, ss
  51.3, ff not locked; reverted).
- **phase_spacing_locked** (limit 8 ps; the kept design on the settled window: 4.40 / 11.76 / 8.76
  ps, met at tt): 1. the dummy injection load on ph3 and ph7; 2. the pass gates (tt 4.2, ss 26.4, ff
  8.9; kept); 3 to 6. as injected_error's 2 to 5 (best ss 13.0, reverted).
- **cycle_error** (project row, limit 25 ps; the kept design on the settled window: 35.7 / 50.6 /
  67.3 ps): 1. the pass gates (the fifth cycle's 39 ps kick gone; tt 27.5, ss 182, ff 56.2; kept); 2
  to 5. as injected_error's 2 to 5 (tt 32.0, 30.9, 28.6, 24.0 ps; reverted); 6 and 7. rp_div8's
  select drive made to cross together (ss 24.0 ps, tt 35.0; not merged).
- **model_agreement** (limit 20 %; the kept design on the settled window: 49.8 / 64.7 / 29.4 %): 1.
  the locked run started settled: 61.5 / 174 / 55.1 %; 2. the R3-6 stage with the doubled pull-in:
  tt 32.4 %, ss 120 % (reverted); 3. on the model: stage 1's injection fitted from a block deck: tt
  106.7 %, ss 143.6 %, fit failed at ff (taken back). Three attempts. The cause is in the injection
  as built: the ring follows a late reference about 1.4 times and an early one about 0.1 times.
- **bandwidth_low** (limit 0.8 MHz): 1. a 1 pF integrator sized from the measured
  gain; 2. the calibration's constants following rp_cp as built; 3. each half window read on its
  own (0.525 / 0.479 / 0.342 MHz, kept); 4. the gain read at the target's place and a 2 pF
  integrator (1.449 / 0.284 / 1.442 MHz, make fits; bandwidth_high, bandwidth_ref and
  recentre_error met at every corner), taken back because the transistor loop at ff did not lock
  on the 2 pF pump.
- **bandwidth_high, bandwidth_ref** (met at tt and ss): attempts 1 to 3 as bandwidth_low's; 4 met
  both at ff (3.725 MHz, 0.0610) and was taken back. Best kept: 6.54 MHz, 0.131 at ff.
- **recentre_error** (limit 25 ps; met at ff): 1. each half window read on its own (tt 5014 to
  254 ps, then 33); 2. the case's code step as rp_ctrl takes it, with attempt 4's gain (13.96 /
  12.11 / 23.93 ps), taken back with it; 3. the same step on its own (33.2 / 321 / 13.0 ps, kept).
  At ss the case's ln 9/8 step is beyond the least-gain band's fine range.
- **phase_spacing** (limit 8 ps, 20 samples at tt): 1. a 9.4 fF tap with doubled repeaters (the
  ring left its range at ss); 2. a four-inverter taper (chain 4.14 ps, twice the CPU); 3. the
  two-inverter tap with its area on the input nfet, kept: worst 35.6 ps (51.9 before).
- **dline_spacing** (rp_dline's row, limit 8 ps, extracted; not measured: the extracted ring
  reaches 800 MHz in no band): 1. ring nets alternating with held nets in the stage's channel;
  2. each device against the channel, so that risers are short; 3. columns with through-risers
  and one track for each shared net; 4. the node wiring cut step by step (hop wires apart, the
  array's node on one m2 line, least-width tracks, risers spread, track order). At the schematic's
  800 MHz band, tt: 361 MHz after attempt 3, 425 after 4 (0.53); fastest band 555 / 453 / 699
  MHz at tt / ss / ff. Out of reach by layout alone (drawn delay line's section).
## The drawn delay line (layout/, rp_dline)

- **The extracted delay line is too slow to reach its 800 MHz band.** At the schematic ring's
  800 MHz band (range 3, code 6, vctrl 0.925 V, tt) the extracted line ran at 0.36 of the
  schematic's in the first drawing and at 0.45 (361.4 against 801.0 MHz) after three attempts
  (make dline-compare, tt, extracted). Cause: 90 to 145 fF of wiring on each ring node against
  the schematic's 5 fF estimate: each node crosses a 55 um wide stage twice on channel tracks; in
  the first drawing complementary nodes on adjacent tracks doubled their coupling (25.7 fF) and
  risers ran past 20 um tall p devices. Attempts (range 3 code 8 at vmid / range 3 code 0 at
  vdd, tt): 1. ring nets alternating with held nets in the channel: 262 / 366 MHz (257 / 360
  before; complement coupling 19.8 fF); 2. each device against the channel, short risers: 312 /
  440 MHz, 100 to 118 fF a node; 3. the n row in columns under the p row, through-risers, one
  track for each shared net: 334 / 472 MHz, 90 to 102 fF a node.
- **Attempt 4: the stage's node wiring** (layout of rp_dstage, rp_vararray, rp_dline; extracted,
  tt; each step DRC clean and LVS matched, measured with the delay-line comparison at the
  schematic's 800 MHz band; node fF / MHz). Before: 90.5 to 102.0 fF (12.3 to 15.9 to the
  complement), 361.3 MHz against 800.8. Hop wires 4.2 um apart (88.1-99.8 / 373.1); the varactor
  node on one m2 line along the gate pads with one landing riser (79.4-91.3, code coupling 13.5 to
  5.9 fF / 394.0); channel tracks at m2's least width (77.3-87.5 / 402.2); source and drain
  risers 1.2 um from the gate in the ring-input and cross-coupled columns (73.6-84.5 / 417.8);
  held nets at the channel's ends and empty tracks beside ring tracks (73.0-81.3 / 419.7); hop
  wires low on the bars (72.7-81.1 / 420.3); injection columns apart (71.5-79.6 / 422.8); output
  bars apart (71.3-79.4 / 424.6, 0.530; commit 1a48d0e). Not kept: risers spread on the
  injection columns (420.6 against 419.7); the ring columns regrouped by the input bars (421.7
  against 422.8). Fastest band 554.7 / 452.8 / 698.7 MHz at tt / ss / ff (dline bench, signoff
  run, commit b63b6f7). rp_dline grew to 49 608 um2. Cause left: most of a node's capacitance is
  now the devices' own geometry (in rp_dstage alone outp has 12.5 fF to its devices' other
  terminals and 5.5 to outn; injn 18.6 fF from the held injection pass gates) plus 27 to 33 fF to
  ground (Magic ties the substrate to vss); the ring needs about 45 fF effective and gets 81 to
  89. Not mended: fewer or smaller devices on each node, or the ring re-centred on the extracted
  loads (schematic changes).
- **A second GDS written in one Magic session lost a layer.** The urpm layer (79/20) was dropped,
  the xhigh_po resistor read back as generic poly, and rp_dline's LVS failed ("res_generic_po: 1
  in the layout, 0 in the schematic"). Fix: Magic writes only the top's GDS; a fresh Magic writes
  each child's (mk/layout.mk).
- **Labels without paint became the substrate.** Top-cell labels over a child's metal only read
  back from GDS on the substrate, and LVS reported vdd and vss shorted. Fix: each label's metal
  is painted in the top cell.
- **A bias via shorted ring nodes** (attempt 3): the top-level nbiasx via met a column's
  through-riser on injp, shorting nbiasx, injp and ph3 to ph6 in LVS. Fix: the pbiasx and nbiasx
  vias moved 1.4 um out.
- **rp_codedrv, first drawing: DRC** (KLayout capm.2b_a 8, Magic capm.11 56; met1 area 66 and
  198). Cause: each MIM's top-plate met3 pad sat 0.4 um from the bottom plate and 0.6 um from the
  MIM, and the generator's unused gate contacts were under met1's minimum area. Fix: the pad moved
  1.25 um from the plate and 1.45 um from the MIM; each unused contact grown by 0.185 um.

- **The second cut on its drawn node (not in this build; branch second-cut, its own notes).** The
  stage resized and the line redrawn in a compact floor plan (33.7 to 35.6 fF of wiring a node,
  extracted; DRC clean, LVS matched) reached 346 to 1086 MHz at tt (osc bench, extracted line) but
  missed fine_span (0.55 coarse steps) and band_overlap (0.086), and at ss no band held 400 to
  800 MHz in the loop bench. Cause: the current-starved stage on that node is switch-limited in
  the upper ranges (range 3 moves ln 0.02 over the window where the bias moves its current ln
  0.22); four attempts on the starves and switches (the branch's notes). Short decks since (the
  branch's schematic stage with 35 fF a node, range 3, vmid): one supply node for the four
  stages' p side did not help while the range currents keep its starves in triode (the node at
  1.63 to 1.75 V); with the node held by a source, code 0 ran 576, 897 and 1242 MHz at 1.3, 1.5
  and 1.7 V at tt; with the starves removed and the node fed by a current, code 0 ran 625, 896 and
  1180 MHz at 1.0, 1.6 and 2.4 mA at tt and 644, 885 and 1123 MHz at ss (a slope of 0.7 to 0.8 in
  ln f against ln I, ss within 3 % of tt at the same current), and fed by one 160/0.3 um device on
  the branch's pbias line range 3 spanned 3.2 coarse steps at tt. Open: the current-fed ring (the
  feed's range ratios, a decoupled ring supply node, its start from rest, taps for its reduced
  swing) is the next cut's direction; not built.

- **The second cut, current-fed (not in this build: merge commits 2377000 and 96503e2, taken back
  in 5cd8271 and 6463b0c; 96503e2's tree holds all of it).** The stage lost its starves: every p
  source sits on one ring supply vr, fed by one pfet from vdd on the line pbias and decoupled by
  1.8 pF of MOS capacitors; every pfet's well is vr. Drawn and checked (signoff run
  signoff/rp_dline.toml --only drc,lvs,pex on commit bc36ff0: DRC 0 in Magic and KLayout, LVS
  matched, 19 432 um2 against 49 608 for the first cut). The osc bench on that line (signoff sim
  of commit 03ea69e at tt, rp_dline extracted, the rest schematic): range_low 271.6 MHz,
  range_high 1042, vmid_cover 316.6 to 936.1, fine_span 4.30, band_overlap 0.815, osc_start 1
  (with start segments 20 ns longer), ring power 2.81 mW near 800 MHz; missed: coarse_step 33.4 %
  (the first cut's varactor units on a new node; range 1 reads 33.4 % on the schematic too, range
  0 1.6 %) and fine_slope_ratio 2.46 (range 1 only, 1.74 to 2.46; ranges 0 and 2 1.2 to 1.7 on the
  schematic); three bands read over their last whole period (the plan's windows set for the first
  cut's bands). At ff (same commit, extracted) every osc row was met: range_low 295.6 MHz,
  range_high 1249.7, vmid_cover 354.5 to 1127.4, coarse_step 15.7 %, fine_span 5.06, band_overlap
  0.849, fine_slope_ratio 1.26, osc_start 1. At ss the bench stopped ("f does not rise across the
  window") with most bands slower than the plan's windows; read from its waveforms, range 3 code 0
  ran 787 MHz at vlo and 890 at vhi and range 0 code 8 266 at vlo, and the vmid readings sat below
  the vlo ones in ranges 1 and 2, so the plan's settling times, set for the first cut's bias, do
  not hold for this one. The first cut's extracted line reached at most 555 MHz at tt. Not yet
  done: the units and range ratios sized from this sweep, the plan's settling times (its windows
  were re-set later, below), ss again, the loop, model, steps, spacing, noise and dline benches on
  the new ports, the taps for a swing of 0 to vr (1.1 to 1.6 V).
- **Current-fed ring: short decks before the drawing** (schematic, a 4-stage ring with the
  stage's first sizes, 15 to 30 fF of wiring a node, two rp_spbuf-sized taps a node, ideal feed
  current unless said; tt / ss / ff). At equal current the ring runs at 0.86 / 1 / 1.11 of tt's
  frequency, code 8 at 1/1.40 to 1/1.52 of code 0, and ln f goes as 0.7 to 0.8 ln I. The node's
  devices (drains, the next stage's inputs, the pair, the varactors at code 0, the taps) come to
  about 81 fF from two wiring figures (941 and 729 MHz at ss, 5 and 30 fF); the drawn line's
  own figure is 60.5 to 60.7 fF of schematic devices plus 29.0 to 29.8 of wiring (make
  dline-cap). Fixes found on the way: the p wells on vr instead of vdd (+5 % at ss); the selects
  at 4x the input width (48 / 24 um, +10 % at ss); a 320 um feed ran out of headroom at ss (vr
  1.55 of 1.71 V: range 3's fine span fell to 2.6 coarse steps and its halves' slopes to 1.68
  apart), 640 um kept it linear.
- **The fine path's slope moved with the corner.** With the fixed share from rp_ibias (10.15 /
  16.2 / 7.06 uA at tt / ss / ff) and the fine path from one lvt nfet and resistor (I = (vctrl -
  Vgs)/R), d ln I / dV ran 0.57x at ss and 1.6x at ff of tt's, and range 3 at ss spanned 0.8
  coarse steps. Fix: the fixed share from three replicas of the same device and resistor with
  their gates at vmid, so d ln I / dV = 1/((1 + 3)(vmid - Vgs)) (0.065 to 0.080 per 0.18 V over
  the corners, rp_vbias's DC deck). Tried first: an lvt pair with split tails and one
  degeneration resistor (the tails out of headroom at vlo, sources at 0.08 V: the lower half 2x
  the steeper); the single device into a 4 um p diode (its current bent over the last 0.18 V
  below vhi; cause not measured); with the diode at 16 um per unit it stayed within 1.1:1.
- **The feed's gate line settled slowly.** pbias carries the 640 um feed's gate (about 1.6 pF):
  with the leg at I_f (about 25 uA) it took 40 ns from ring_en, at 4 x I_f about 20 ns (osc
  bench, tt), against rp_vbias's 2 ns budget; the ring plan's start segments were made 20 ns
  longer for the runs above. Fix (commit e35bc1b, in the tree of 96503e2, not in this build): a
  kick, two nfets pulling pbias down while ring_en is high and its inverse, delayed about 1.5 ns
  by three slow inverters, not yet low: pbias dips to 0.4 to 0.6 V and is within 0.02 V by
  10 ns, the ring runs 3 to 7.5 ns after ring_en at tt, ss and ff (short decks) and 2.5 ns at
  most in the osc bench at tt on the extracted line, with the first cut's start segments. With
  it and the plan's windows re-set for the new bands (commit 7ca8504), that run met range_low
  (271.8 MHz), range_high (1040.8), vmid_cover (316.9 to 934.8), fine_span (4.14), band_overlap
  (0.814) and osc_start, and missed coarse_step (36.3 %: ranges 1 to 3 read 20 to 36 %, range 0
  4.9 %; the units are the first cut's) and fine_slope_ratio (1.88, ranges 1 and 2); ring power
  2.82 mW near 800 MHz.
- **A larger leg pulled the ranges together.** At 4 x I_f the range ratios read 1.20 to 1.26
  where 1.28 to 1.32 were set (short decks, tt); the range switches moved to the diodes' sources
  did not change it; the diode widths were re-set from the measured frequencies (range 0 then
  read 395 MHz at vmid at ff, 1 % inside vmid_cover_low, and its added width was raised).
- **The kit's combined models refuse some finger widths.** An nfet at L 0.15 with 3 um fingers
  in nf=2 (W 6) stops ngspice at ff ("Pclm is not positive"), while one 3 um finger runs; 2 um
  fingers failed at ss in the kit's .lib path. The input n devices use 2.5 um fingers.
- **A 640 um feed left its far end off vdd** (LVS: a well and a source/drain unmatched): the vdd
  strap ended at the 320 um feed's length. Fix: the strap runs over the whole feed.
- **The second cut's floor plan did not draw the schematic's ring** (not in this build; commit
  11380b3 and after). Every hop joined a stage's outp to the next stage's inp, so the drawn ring
  had no crossing. Fix: the gap hops cross over the next stage's free select half, the right U's
  cross once, the left U stays straight; LVS matched.
- **Code lines shorted at the gap arrays' seam** (LVS: 5 MIMs against 8; nwell.1 at the same
  seam): the two gap arrays hung from lines 3.05 um apart in height and continued each other's
  m2 code lines. Fix: the gap arrays 1.3 um apart.
- **met1.3a on the vss plane** (Magic, 4): bridges lower than the pieces they join. Fix: each
  bridge as high as the overlap of its two pieces.
- **A gap line crossed its complement's array** (ph4 over ph0's units, code coupling 6.2 fF).
  Fix: ph0 and ph2 hang over their lines, ph4 and ph6 under theirs (5.7 fF; commit 878e413).
- **Node wiring at its budget.** The first complete drawing carried 29.5 to 31.3 fF a node
  (extracted, commit 11380b3): the children's own geometry (the array's node 8.3 fF, the stage's
  output 12.0 and input 2.6) and 66 to 69 um of wire a node, all stretched to the longest hop.
  Complements apart, the length stubs on m4, ph0's and ph6's arrays on code lines of their own:
  29.0 to 29.8 fF (commit ec6ce36), 89.2 to 90.1 fF in all against 60.5 to 60.7 fF of the
  schematic's devices (make dline-cap, tt). Open: the 15 fF aim needs the side arrays off their
  tails and the gap arrays in one column, or less geometry in the children.
- **rp_dline's netlist carried a stale child**: its make rule depended on its own schematic only.
  Fix: on its children's schematics and symbols too (commit d2ff04d).

## The whole core and the loop bench (rp_core, benches/loop.py)

- **Whole-core deck spent 50 s parsing before the first time step.** Cause: the deck included the
  kit's whole sky130_fd_sc_hd SPICE library (about 280,000 lines) for the few flip-flops and gates
  of rp_pfd and rp_div8. Fix: the loop bench cuts the used kit cells out of the library into its
  run folder; KLU as the solver gave another 15 %.
- **Align step: the ring started half a reference period late and injection was skipped for
  ever** (loop bench, tt, schematic). After open_n's release the select did not close on the
  reference's rising edge, so the ring stayed frozen until the reference fell; every later window
  missed the reference edge and the PFD saw only ring edges, pumping vctrl down. Cause and fix in
  rp_div8 (its entry below).
- **Without the align step the loop pumps vctrl to the rail** (loop bench at tt with open_n held
  high, a deliberate trial): with the counter's window at a random phase against the reference,
  the reference edge fell outside the window, the gated PFD compared the ring edge alone and
  pumped down every cycle (the second review's case R2-3). Not a fix but a rule: acquisition
  always goes through the align step; the controller's repeat of it after a skip is not built
  yet.
- **The loop bench's band choice flipped between runs and the loop then missed lock at tt** (CI's
  first whole run). The bench took the band whose frequency at vmid was nearest 800 MHz; at tt
  range 2 code 4 (792 MHz) and range 3 code 7 (808 MHz) are about equally near, and the osc
  sweep's short window after the ring starts (about 12 ns, while the bias settles for up to
  16 ns) let round-off in the start from rest move the readings by a few MHz, so the CI run chose
  range 3 code 7, where the fine gain is weaker still, and did not lock. Fix: the bench picks the
  band by the band search's own rule (the range that puts the target nearest code 4, then the
  nearest code), which is not a near tie. Still open: the osc bench's measuring windows overlap
  the bias settling (its figures move by a few per cent from run to run).
- **Loop gain five times below the plan.** The ring's measured fine gain d ln f / dV at the
  800 MHz band is 0.07 to 0.09 /V at tt (osc bench), not the plan's 0.45 /V, so with 60 uA on
  3 pF the loop gain per reference cycle was g = 0.013 to 0.018 and lock took well over a
  microsecond of simulated time (loop bench, tt: the phase error fell by about 2.5 % a cycle).
  Fix: the integrator is 1 pF (rp_cp), designed from the measured gain as the notes on this kit
  advise; the ring's weak fine path itself stays open (osc entries).

- **Loop bench over an hour a corner** (loop bench with rp_ctrl co-simulated, tt, schematic, on the
  merged cells: the deck ran 45.5 CPU-minutes without finishing; ss stopped by hand at 40 CPU-minutes).
  Cause: the controller's start (8 reset, 4 free-run, preset and 5 align cycles, about 220 ns), 16
  lock cycles, the figures' window and the step response at about 13 ns of the whole deck per
  CPU-minute (the first loop's deck ran about 21 ns a CPU-minute; the doubled spine repeaters, the
  pump's preset ladder and mux and the real taps add devices). Fix so far: the loop bench no longer
  runs the whole model bench first (its own band's fit only), a 12-cycle step response; then the
  specification's two-run form: a settling run with the ring and its dividers behavioural (about 3
  CPU-minutes at tt) and a locked run of about 25 reference cycles on transistors (about 12). The
  whole deck stays as `make loop-whole` (and the DR-3 and R2-4 cases) outside CI.
- **Locked run two pump-off cycles shorter read ss and ff off lock (taken back)** (loop bench,
  `signoff sim` at tt, ss and ff on the cells of commit 75ad973: the pump on from the fifth
  comparison after the release, 23.75 reference cycles). At tt the window read within 1.5 ps of
  the 26.75-cycle run (inj_err 14.96 against 16.44 ps, cycle_err 28.16 / 28.54, spacing 3.46 /
  3.32, model_err 53.6 / 51.7 %) and the locked run took 14.1 CPU-minutes against 16.2; but at ff
  the pump took the fifth comparison (-37 ps, the align step still settling) the wrong way and the
  window read 26 ps off lock, injected_error 23.9 ps against 59.7, and at ss 82 against 179 ps:
  figures of the bench, not of the circuit. Cause: at tt and ss the window is taken while the
  error still moves, so any change before it moves them. Fix: the six pump-off cycles stay; the
  run ends 1.25 cycles after the last step comparison it reads (25.75 cycles, the same figures).
  A 25 ps step cap gave 13 % fewer points in as much CPU time and was not taken; KLU in the
  settling run (14 % less CPU at tt) handed over vctrl 0.06 to 0.14 mV off Sparse's and moved ff's
  step response up to 7 ps (model_err 35.8 against 47.5 %), and was not taken either.
- **Settling run: the behavioural ring 1 ns late** (tt: vctrl pumped to 1.05 V, no lock). Cause:
  XSPICE's adc_bridge has a 1 ns default delay, so each injection restarted the ring's timer 1 ns
  after the reference edge. Fix: 1 ps delays in the bridge.
- **Locked run not settled in its window** (tt: phase error drifting from 55 to 100 ps, inj_err
  105 ps, count check failed). Causes: the align step's first five cycles after the release are
  irregular (the ring edge 1.2 ns late, then 0.3, 0.7 and -0.6 ns, with the pump off as with it on;
  the whole deck shows the same cycles), and the pump, on from the release, took their errors and
  left vctrl 20 mV low, which the calibrated current (ics 0 at tt, about 9 % of the error a cycle)
  takes some 30 cycles to undo; the settling run's vctrl is 14 mV off the transistors' lock point
  (its ring has no injected-cycle error). Fix: the pump waits out six cycles after the release,
  pulls in at ics 7 for three, then takes the calibrated ics for three more cycles before the
  window; the count is taken from mid-cycle to mid-cycle (an edge on the reference edge was
  counted in either cycle). The step response is measured against the last cycle before the step.
- **Locked run not in lock at ss (open)** (loop bench, ss, schematic, current cells: phase error
  -181 ps in the window, near high in 2 of 13 cycles; the same with slow held high from the
  start, which ruled the code lines' slow mode out). Causes: the settling run's vctrl puts the
  transistor ring about 3 % slow at ss (its behavioural ring has the osc bench's f(vctrl) and no
  injected-cycle error), the pull-in at ics 7 overshoots (vctrl rose 60 mV in four cycles and
  the error swung from +327 to -193 ps), and the calibrated ics 1 then takes about 15 % of the
  error a cycle. Open: a pull-in sized from the calibrated gain, or a settling run whose ring
  carries the injected cycle's error. The locked run now goes on until the error has settled
  (next entry); at ss it settles 42 cycles after the release.
- **The locked run's window was read before the loop settled** (loop bench, locked run,
  schematic; its waveforms at tt, ss and ff on this build, read cycle by cycle). The window sat
  12 to 16 reference cycles after the release, three cycles after the pump took its calibrated
  current, while the loop still moved: at tt the injected-cycle error ran from -10 ps at cycle 9
  to -41 by cycle 21; at ss it swung to +188 ps at cycle 12, fell back to +42 by cycle 37 and
  crept up to +45 by 49; at ff it wandered between -57 and -78 ps up to cycle 28. So the window
  read 16.5 ps at tt where the settled loop holds 40.7, and injected_error was called met there.
  Cause: a window placed by a fixed count with no check that the error had settled. Fix: the
  run goes on to 50 cycles after the release before its phase step, prints every cycle's error,
  t3 against ref_t and vctrl, and starts its window where the error's three-cycle mean stays
  within 1 ps over every five cycles in a row up to the step (row locked_settled): 20, 42 and 31
  cycles after the release at tt, ss and ff. The one-cycle form of that test never held at ff:
  one cycle's error scatters 1.2 to 1.5 ps over five with vctrl flat at 0.9596 V. Cost: the
  loop bench takes about twice its former CPU time (ci_time).
- **Gain calibration sized the pump for a 3 pF integrator.** rp_gaincal, the model's calibration
  and the loop bench assumed C_int = 3 pF and I_unit = 15 uA while rp_cp has 1 pF (1.14 pF measured
  at tt with its wiring) and I_unit = iref (10.2 uA at tt): the calibration set the loop gain about
  1.8x above its target (model bench, tt: bw_max 5.13 MHz, bw_ref 0.1025). Fix: the constants follow
  rp_cp as built (1.14 pF, 10.2 uA) in all three places.

- **The transistor loop with rp_ctrl co-simulated did not lock at tt** (loop bench, tt, schematic,
  600 ns, 59 CPU-minutes): after every align step the select closed 0.8 ns after open_n's release,
  before the reference's rising edge, so the first injection window sat about 3.6 ns after the
  reference edge, the reference was already high when it opened, the injection was skipped, and
  rp_ctrl repeated the align step every few cycles while the full-width ups walked vctrl from 1.08
  to 1.17 V. Cause: rp_ctrl raised inj_en only after the release (the plan's step 4), and rp_div8
  forces sel off while inj_en is low (its ioff path); the first loop's fixed levels had inj_en high
  from the ring's start. Fix: rp_ctrl raises inj_en at the start of the align step.
- **The two-point preset put the ring 7.7 % fast at tt** (same run: psel 6, the ring at 857 to
  862 MHz in the core for an 800 MHz target; the band reads 562 / 800 / 876 MHz at vlo / vmid /
  vhi, a strongly bent curve). Cause: the calibration interpolated linearly in frequency between
  the vlo and vhi counts only. Fix: the search's count at vmid joins them; the calibration reads
  the half of the window that holds the target, for the level and for the fine gain that sets ics
  (rp_gaincal, the model and the loop bench alike): psel 4 and ics 4 at tt; the model's
  bandwidth_high at tt moved from 5.20 to 4.19 MHz and recentre_error from 5014 to 254 ps.

- **The injected edge follows the ring's phase; ss and ff miss injected_error (attempts 2 to 5 on
  that row)** (loop bench, locked run, schematic; before: 9.7 / 209 / 63.8 ps at tt / ss / ff, the
  clean-clone run of 3ca9203). Causes, from reruns of that run's decks with extra probes: rp_refbuf's
  CMOS edge on refp is 257 ps (20-80 %) at tt against a ring node's 150, and stage 1's delay from
  refp is 205 ps at tt (148 at ff) against a ring stage's 155; the held injection gates (p gate at
  vdd, n gate at vss) dump charge onto refp and refn 64 to 115 ps before the edge as the pass gates
  open, so ref to refp moved +26 ps in the step cycle at tt, and with the pump off at ss the error
  ran away from +37 to +330 ps (at the settled vctrl the core's free ring ran at 801.6 MHz: this,
  not a slow ring, is the ss miss). Attempt 2: an rp_dstage as the reference's last stage on the
  ring's bias lines, refp and refn loaded like a ring node (design review R3-6), ref_t behind the
  pass-gate copy: tt -32.0 ps, ss 99.5 (cycle error 32.0 / 87.3, spacing 4.65 / 17.4); at ff the
  operating point fell back to its pseudo-transient and lost the .ic on vctrl. Attempt 3: the
  copy's 8 um gate load removed, tt -28.9 ps. Attempt 4: ref_t on refp directly, vctrl preset
  through a port: tt -19.9, ss 121, ff 18.8 ps. Attempt 5 (signoff sim, commit 66768a9): the pull-in
  at twice the calibrated current (the calibrated ics alone at ss: 29.7 ps, not locked): tt 3.4 ps
  (cycle 24.0, spacing 4.78, model 32.4 %), ss 51.3 (55.4, 13.0, 120 %; not in lock in its window,
  near in 5 of 13 cycles), ff not locked in either pull-in (the ring edge drifted from -88 to
  -197 ps with the pump off, then vctrl was pumped the wrong way). Reverted: the ff loss of lock
  outweighs the gains. Attempts 2 to 4 were run with plain `ngspice -b`, whose compatibility mode
  differs from the one signoff's ngspice start-up sets (hs a): the same tt deck read -19.9 ps there
  and -3.4 ps under signoff, and the ff deck locked there and not under signoff, so only attempt
  5's figures are the bench's. Open.
- **The cycle after the injection is long** (cycle_error; loop bench, tt: 1278 ps against 1248).
  Cause: stage 1's select is break-before-make on its p side: at the close seln rises 58 ps before
  sel falls (43 ps at ff), stage 1's starve node vp kicks +50 mV and then sits 60 to 90 mV low, and
  ph0's next rise is 19 ps late; stage 2 is another 14 ps slow from the reference's slow edge; at ss
  that cycle is 100 to 130 ps long in the quiet cycles. The select window also opens only 270 ps
  (tt) and about 140 ps (ss) before ph3 rises against the plan's 469 ps, so at ss the reference
  edge reaches stage 1 while sel is still opening. Open: a make-before-break select drive in
  rp_div8 and stage 1's vp held through the switch.
- **Stage 1's select switched break-before-make (cycle_error, attempts 6 and 7; not merged)** (loop
  bench, locked run, schematic; the same band, ics and settling run before and after, on the 2 pF
  pump that was later taken back). rp_div8 drove each switch's leading edge straight from its nand3
  and the lagging one through an inverter into a 12 um pull-down: in the loop seln fell 59 ps after
  sel rose at the open and rose 57 ps before sel fell at the close (tt; 83 and 81 ps at ss), the
  lines crossing at 1.24 V with neither p-side switch on. Attempt 6: the lagging edges from nor3
  gates on the complementary taps: slower (85 ps at tt), not kept. Attempt 7: each lagging edge
  from its own nand3 copy through an inv_8 into a 32 um pull-down; the falling edges then lead by
  30 to 33 ps (tt) and 46 to 51 ps (ss). ss: cycle error 102.2 to 24.0 ps, injected 115.2 to 24.8,
  spacing 18.1 to 7.12, model 216 to 18.1 % (every locked row met at ss); tt: cycle error 30.8 to
  35.0, injected 25.4 to 40.2, spacing 3.58 to 4.61, model 42.3 to 75.1 %, the injected cycle 37 ps
  short with t3 held about 27 ps after the reference (the loop's lock point, consistent with the
  pump offset); ff not run. Not merged: run on the 2 pF pump only, and worse at tt. Open: 16 to
  20 um pull-downs for the stage's real load, separate p and n select lines in rp_dstage for the
  n half, and the held injection gates held at the reference's level before the edge.
- **make loop-whole stopped in the model comparison after lock** ("fit_win.sp: unknown subckt
  sky130_fd_sc_hd__inv_1"). Cause: the make target's netlist was the cells' netlists alone, while
  signoff's netlist carries the kit cells that they use; the window comparators' deck includes the
  netlist alone, and rp_vwin's output inverters are kit cells. Fix: the make target puts the kit
  cells that the cells use ahead of them (benches/loop.py's kit_cells), as signoff does; the
  window, code-line and pump fits then ran on that netlist at tt.

## Oscillator (rp_dstage, rp_vararray, rp_codedrv, rp_vbias, rp_ring, osc bench)

Schematic runs at tt unless said; the ring figures come from the osc bench (benches/osc.py).

- **Cross-coupled pair on the stage's own starve rails held both outputs at mid-rail.** The pair
  and the input devices drew from the same starve devices, so a DC state with every device at half
  the starve current existed and the ring sat in it. Fix: the cross-coupled pair has its own
  starve devices (a fixed share of the main starve), so it is always weaker than the input path.
- **Ring latched in the even (common) mode at start.** With the input devices enlarged and the
  cross-coupled pair left at 0.2 of their width (and at 0.15 of the starve), the eight-inverter
  single-ended loop won the start-up race (ph0 = ph4). Fix: pair at half the input width with a
  half-size starve; every band at tt, ss and ff now starts in the differential mode.
- **Transmission-gate select was slow.** A gate in front of a starved inverter reached only about
  730 MHz at range 3 code 0 (its mid-rail resistance with the inverter's gate). Fix: select
  devices in the stack (rail side, static, 8x the input width) with the input devices next to the
  output; about 1080 MHz.
- **Stage not current-limited in the upper ranges (open).** With the select in the stack, the
  stage at 1.71 to 1.8 V saturates above about 0.3 to 0.5 mA: d ln f / d ln I is about 0.44 in
  range 0 and 0.05 in range 3. DR-9's starve-to-switch ratio of 6 is not reached; the top bands
  are nearly flat in vctrl, so fine_steps stays below 3 at every corner and the bands leave gaps
  at ss. Tried: bigger select (faster, no better control), reservoir capacitors on the starve
  drains (faster, but the swing and frequency collapse at low current), stronger vctrl gain (the
  top stays flat, the top band's tuning at ss turned non-monotonic). Needs a faster stage or a
  different select (see the report).
- **Idle injection branch loads stage 1.** With the injection inputs at a static level, the on
  input device hangs the idle branch's internal node (the 80 um select junction) on the output;
  in the core the load follows refp. Fixed with the pass gates below (stage 1 runs slow).
- **Bias lines too slow: vctrl steps not settled in the bench.** With the range set by the leg
  current, range 0 ran its pbias diode at 29 uA and the line settled with a 7 ns time constant;
  the readings after each vctrl step were non-monotonic. Fix: the same I_r in every range, the
  range switching the pbias diode width.
- **Start from rest slow.** nbias slewed from 0 on I_r (10 ns and more in range 0). Fix: pbias stays
  settled while ring_en is low (only nbias is pulled low) and a 7x7 um MIM kick from a buffered
  ring_en lifts nbias at once; start-up within 1.6 to 9 ns.
- **Varactors sized from a guessed node capacitance.** A guess of 157 fF gave f(0)/f(8) = 1.98.
  Fix: widths scaled to the measured node (0.42x); f(0)/f(8) = 1.41 to 1.47.
- **Bench: mode check on vdd/2 failed on reduced-swing waveforms** (range 0 swings 0.1 to 1.45 V).
  Fix: correlation of ph0 and ph4 about their own means.
- **Bench: a 10 ns window held only two rising edges at 280 MHz (ff, range 0 code 8, vlo).**
  Fix: 12.5 ns windows.
- **Select moved to the output side: slow and still flat at the top.** Order starve - input -
  select (16/8 um) - output, stages 2..4 with their injection inputs at static levels: range 3
  code 0 fell from 1080 to 537 MHz and d ln f / dV there stayed at 0.07 /V (partial osc sweep,
  ranges 2 and 3, codes 0 and 8, tt). The series select halves the drive. Not kept.
- **Injection inputs of stages 2..4 at static levels with the rail-side select: slower.** The on
  idle input device hangs the 80 um select junction on the output (range 2 code 0: 936 to 864
  MHz), the same fault as stage 1's idle branch. Not kept.
- **Select by steering: the idle path hangs its starve devices on the output (open).** Each path
  (ring, injection) with its own starve devices behind wide rail-side enables, the inputs straight to
  the output (two devices in the stack): stages 2..4 then start and run in the differential mode,
  and with a negligible idle path the ring reaches 1.59 GHz at range 3 code 0 (starve fully on) against
  1.07 GHz for the stacked select. But a full-size idle injection input that is on joins the output to
  its path's starve drain and, through it, the starve device's channel (72 x 0.3 um, some 0.2 pF to
  pbias): 1.0 GHz. With the idle inputs of stages 2..4 held high (only the n chain hangs) 1.46 GHz, yet
  at the normal bias range 3 still saturates (964 MHz at code 0, 0.09 /V): the ring's supply current
  follows the starve current only up to about 600 MHz. Not kept; the cells are the first cut's.
- **Ring too slow for a current-limited 800 MHz (open).** Range 3 code 0 with the starve devices fully
  on (stacked select with 20/10 um selects and a starve a half, weaker latch): 1.07 GHz with the whole
  load, 1.35 GHz without the varactor arrays, 1.18 GHz without the two taps, 1.53 GHz without both:
  about 70 percent of the node's charge belongs to the stage and the wire (next stage's inputs, latch,
  select). At code 8 the limit is 0.77 GHz, so 800 MHz sits at 75 percent of it or above, where every
  variant measured 0.04 to 0.1 /V. Doubling every width and the current raised the limit by only 13
  percent; a starved inverter follows its current well only below about half its limit.
- **A small vctrl varactor on every node barely adds fine gain.** An nfet_01v8 (4 x 0.5 um) per node,
  gate on the node, source and drain on vctrl through an RC: d ln f / dV rose by about 0.01 /V in
  ranges 2 and 3 (0.09 and 0.05 /V) and the top frequency fell 7 percent. Not kept.

- **The pair's own starve current is a weak lever** (probe decks, ss, range 3 code 8, main starve
  0.8 mA): raising the pair's current from 0.4 to 1.6 mA moved f only from 644 to 637 MHz, since the
  pair's devices limit it, not their starve; a weak pair latches (at 1/8 of the main current the ring
  did not oscillate at ss or ff; with 2x pair devices 0.2 mA also latched). The main current still
  moves f where the 400 to 800 MHz bands sit (d ln f / d ln I 0.22 at ss code 0, 0.25 at code 8).
  Fix: the pair keeps rho = 0.5 on its own bias lines (pbiasx, nbiasx) in every range; vctrl trims
  the main current about 3.5x across the window (fixed share 1.25 iref, vctrl resistor about
  14 kohm). fine_span 4.65 (ss) and 9.42 (ff) coarse steps, osc bench, schematic. This is not the
  architecture's rho(vctrl, rng): the fine path is the main current alone.
- **The bias settled slowly after a vctrl step** (range 3, ss: no move for 4 ns, about 12 ns to
  settle, 11 to 18 mV of drift in the measuring window). Cause: the vctrl path started from zero
  current and the pbias diode drives about 1.1 pF of starve gates. Fix: leg current and diodes
  doubled, the vctrl mirror at L = 0.5, a small bleed below vlo, and a longer settling segment: at
  most 1.2 mV of drift in any window.
- **vmid_cover_high missed at ss (773 MHz)** once the osc bench carried the real taps, the idle
  rp_refbuf and the ph3/ph7 dummy load. Fix: the range-3 pbias diode 11 um: 824 MHz.
- **fine_steps at ss, range 3 code 8, read 2.1 to 2.5.** Cause: the fixed current share dominated at
  vlo. Fix: fixed share 1.25 iref: 4.65.
- **Range 0 at vlo was too slow for 12.5 ns windows** (below 200 MHz at tt and ff; ff range 0 code 8
  at vlo is 150 MHz). Fix: 20 ns windows, frequency from whichever of ph0 and ph4 crosses more often.
- **The start check failed at ff on the window's length, not on a stall** (range 0 at vctrl = 0 V:
  first rises 10.4 ns (ph4) and 12.8 ns (ph0) after ring_en, alternating as the differential mode
  should; the 14 ns start segment held no whole period). Fix: 24 ns start segments.
- **The osc bench read range 0 at vlo before it had settled**: 0.9 to 1.7 % high at tt, 0.3 to
  0.45 % at ss and 1.0 to 2.8 % at ff, against runs held 50 ns at vlo (osc bench, schematic).
  Cause: the step from vctrl = 0 V straight to vlo starts the vctrl path from its bleed current,
  and the ring's period then creeps for 45 ns or more; the bench gave it 14 ns. Fix: after the
  start at 0 V, vctrl steps to vmid, then vhi, then down to vlo, which settles to 0.1 % in 22 ns.
  Every reading now agrees within 0.08 % with the 50 ns runs at tt, ss and ff.
- **The start at vdd was not from rest in range 0 at ss**: with ring_en low for 5 ns, ph0 still
  switched (ph4 still crossing 5.3 ns after ring_en fell) when ring_en rose again (osc bench,
  range 0 code 8, ss, schematic). Fix: the start at vdd is a second transient from the operating
  point at vdd with the ring at rest.
- **An osc plan with PWL corners off a 0.1 ns grid failed**: "timestep too small" at 82.95 ns
  (range 2 code 8, tt), and repeated time points at 189.95 ns. Fix: every corner of the plan on a
  0.1 ns grid.
- **The osc bench too slow for CI** (40 to 45 CPU-minutes a corner, 273k time steps). Fix: a
  settling time per range and step measured at tt, ss and ff, windows of 1.5 periods of each band,
  shorter start segments sized from measured start times: about 140k time steps, 18 to 25
  CPU-minutes a corner under load. The floor is the bias's settling (about 45 ns a band) at the
  20 ps step that 0.05 % needs (30 ps read the fastest band 0.26 to 0.36 % slow).
- **Stage 1 runs slow: adjacent spacing about 50 ps off at every corner** (spacing bench,
  nominal, schematic: 52.8 ps at tt, ph3 to ph4 +52.8 ps, ph7 to ph0 +27.1 ps, nodes 51.7 ps; the
  dummy fifth stage on ph3 and ph7 did not remove it). Cause, one change at a time on the bench's
  whole deck at tt (range 3 code 5, vctrl 0.879 V): stage 1's idle injection branch. Its inputs
  sit at the reference's static levels, so one input device per half stays on and hangs the
  branch's select junction on the output; in stages 2 to 4 the idle inputs follow the ring inputs
  and the precharged node helps each edge. Trials: stage 1's injection inputs on ph3/ph7 (dummy
  stage removed), 2.2 ps at 861 MHz; sel/seln from ideal sources instead of 1 kohm, 48.7 ps;
  reference held high, 55.9 ps with the pattern swapped (so in lock stage 1's delay follows the
  reference's level). Fix: in every stage each injection input's gate comes through a pass gate
  that is on with sel and is held off while deselected (p gate at vdd, n gate at vss): 4.41 ps
  tt, 3.63 ps ss, 6.62 ps ff (spacing bench, nominal, schematic).
- **The fix ran the ring about 7 to 10 % faster**: 857 against 801 MHz on the spacing deck at tt;
  ff range 0 code 8 at vmid rose from 392 to 430 MHz (limit 400). Fix: the stage's four starve
  devices at 7/8 of their width (the pair keeps its 0.5): osc bench (former plan) f_mid_min 337.3
  / 312.1 / 388.3 MHz and f_mid_max 1031.6 / 850.1 / 1291.5 MHz at tt / ss / ff (schematic).
- **The pass gates delay the injected edge**: refp to stage 1's n gate 34.6 / 41.6 / 22.8 ps and p
  gate 25.3 / 32.7 / 14.7 ps at tt / ss / ff (check deck, schematic). With ref_t on refp every
  injected cycle would come out that much long. Fix: ref_t taps refp behind a copy of the pass
  gate and its load (crossing 31.7 / 39.4 / 19.3 ps); refn carries the same copy and a dummy tap.
- **A cheaper ring plan taken back.** A step cap scaled by each band's period (20 to 30 ps) and
  vlo holds 1.5 ns past where a window read within 0.1 % cut the osc bench from 34.5 to 23.8
  CPU-minutes at tt with every band within 0.18 % (signoff sim, commit 57f76fa). With it the loop
  bench's band search and settling run handed the ff locked run a vctrl of 0.95904 V against
  0.95828, and that deck, one cycle shorter than before but otherwise the same, ran over 39
  minutes of wall time in the clean-clone CI run of commit c19bd2f (time-out) and over 51
  CPU-minutes and still running in that of commit 9351f36, where the former plan's finished the
  whole bench in 33 CPU-minutes (the run of commit 75ad973) and 34.1 in the clean-clone CI run of
  commit 22f08e1. Cause not found; the plan was taken
  back. Seen on the way, at ff: a band read 0.8 % differently as the 18th band of a deck than
  alone (range 3 code 0 at vmid, 1290.4 against 1300.9 MHz), its operating point at rest too;
  not explained.

## Phase detector, charge pump, window comparators, reference buffer

Schematic benches (benches/pfd_cp.sp, pfd_near.sp, vwin.sp, refbuf.sp) at tt, ss and ff.

- Pump offset of -46 ps at zero phase error (tt). Cause: the down pair's gates came from a NAND and a
  NOR, so the n-side broke before it made; the sink pulled its drain node down and vctrl refilled it
  at every comparison. Fix: one inverter per steering gate from the detector's matched complementary
  pairs; the p-side drivers cross low, the n-side drivers cross high (both pairs make before break);
  the enable moved to a pass gate between the pump's output and vctrl.
- Pump offset of -25 ps after that fix. Cause: upb and dnb, through a minimum always-on pass gate
  from an x1 inverter, rose in 300 ps, so each steering pair crossed far from mid-swing. Fix: x2
  inverters and W = 2 um pass gates on both polarities (edges about 50 ps).
- Up/down mismatch 5.95 % at ss over vctrl = 0.3 .. 0.7 vdd (limit 5 %). Cause: L = 1 um sources
  and sinks; channel-length modulation moves the two currents in opposite directions across the
  window. Fix: L = 2 um (W/L kept for the same Vdsat) and wider switches: 1.63 % tt, 1.83 % ss,
  2.16 % ff.
- Reset pulse of 230 ps (tt) and 333 ps (ss), against 100 ps at ss in the design review's pump
  finding. Cause: the kit flip-flop's RESET_B to Q path. Tried: ending the outputs one gate after
  the reset decision (NAND with rstb, then with rstb through clkbuf_1): reset 77 to 158 ps, but the
  later output became a partial pulse the pump could not follow, and the offset rose to 18 to 57 ps
  with a gain step of 10 ps at zero error. Reverted to the flops' own reset path. Left open:
  reset x mismatch is 230 x 1.63 % = 3.7 ps at tt, 168 x 2.16 % = 3.6 ps at ff, but
  333 x 1.83 % = 6.1 ps at ss at the window's ends (limit 5 ps; within it near vmid).
- near's threshold was +-15 ps or +-75 ps with any one- or two-cell delay. Cause: the threshold is
  the clock delay less the sampling flop's setup, and kit delay cells come in steps of about 55 ps
  in place. Fix: two clkbuf_1 on the sampling clock and an inv_4 on the data into a dfxbp (Q_N out):
  -40..+50 ps at tt (pfd_near bench).
- vmid fell 0.54 V when the preset switch connected the pump's 3 pF and took 5 us to recover to 1 %.
  Cause: the ladder's 225 kohm Thevenin resistance on 2 pF. Fix: a 4.8 uA unity-gain buffer on the
  middle tap: vctrl within 1 % in 0.7 to 1.4 us. Left open: the first dip (charge sharing with the
  2 pF) is still about 0.5 V for some tens of ns.
- Reference buffer skew under 3 ps at tt only (1.5 ps), 13 ps at ss, 5.8 ps at ff, 6.6 ps and
  5.6 ps at the crossings. Cause: the refp edge and the refn edge of each pair come from opposite
  device types in the output drivers, and the p/n strength ratio moves with the corner; a stronger
  cross-coupled pair on the outputs trades ss against ff (tried 0.42, 0.84, 1.3 um). Left open.

- **Pump offset with the new PFD: -30.5 ps at tt, -28.2 ps at ss at ics 3** (pfd_cp bench; -13.7 ps
  with the kit flip-flop PFD). Cause not found: a fixed error charge of about -1.2 fC from the
  switch transients, which reads larger at low Icp. Open.
- **Dynamic PFD with one series NOR pair: the later-input reset was 85 ps one way and 111 ps the
  other at ss** (pfd_near). Cause: the stack position of the input that arrives last. Fix: two
  series pairs in opposite order: 110.6 / 111.0 ps.
- **Dynamic PFD with a fast reset (80 / 85 ps at ss): the later pulse peaked at 0.63 vdd** and the
  pump's gain near zero error was 1.9 with a -41.5 ps offset (pfd_cp, tt). Cause: partial pulses
  reaching the pump's skewed switch drivers. Fix: a two-inverter reset delay: 204 / 208 ps at ss with
  full swing and a linear gain; the 100 ps reset budget (DR-11) is then missed, reset x mismatch
  3.6 ps at ss stays inside its 5 ps.
- **Preset at ss, -40 C: taps 5 and 6 still 41 to 45 mV off after 200 ns** (preset bench; half a
  level is 42.8 mV). Cause: the mid-rail transmission gates (2/4 um) are nearly off at cold ss. At
  ff, 125 C, 1.71 V the vhi end sits 30 mV high (vhi buffer offset). Open: wider tap switches.
- **Bench: pfd_cp's second PFD shared the fb_t driver**, putting 17.5 ps of skew on the first. Fix:
  each PFD has its own drivers.
- **Bench: the pump's DC sweep missed vhi at ss.** Fix: steps of a fortieth of the window, ending
  half a step past vhi.

## Counter, select timing and spine (rp_div8, rp_spbuf, rp_spine)

- rp_div8, first cut: sel set and reset through a small latch node and a three-inverter taper
  opened 150 ps and closed 640 ps after the expected edge at tt (the close must come before ph3
  falls at +T/2 = 625 ps at 800 MHz). Cause: stage 1's select is about 135 fF a side (the mux
  switches of rp_dstage), so a latch plus taper added about 350 ps to the tap's own 110 ps. Fix:
  sel and seln are driven directly by one kit gate and one large device per edge from the taps,
  held by a weak cross-coupled pair; the open uses t7 (the fall of ph3) instead of t0.
- rp_div8: the close timed from the injected edge (t4, one stage after it) lands after T/2 at ss
  (tap, gate and 150 fF take about 450 ps at ss). Cause: latency of the select path. Fix: the
  close is timed from t3 (the ring input, upstream of stage 1) through the same path, so it also
  closes with the reference stopped; with the reference late by more than the close delay the
  ring's own edge comes out at the close (DR-3's clean edge).
- rp_div8: a close window made of t3 delayed overlapped the next open (t7 rising) and held sel at
  mid-rail. Cause: the delayed t3 stays high past t3's fall. Fix: the close window is t3 & t2
  (positions 3..6), clear of the open window (t7 & t5, positions -1..1).
- rp_div8: at ss the open's arm (state decode after the counter flops, two kit and2 gates) came
  after t7, so the open window ended before the select pair flipped and sel and seln stayed
  near mid-rail. Cause: decode delay after a 370 ps clock-to-Q at ss. Fix: the decodes g, ge and
  s0 are retimed by three flops on the counter's clock, so they come straight from flop outputs.
- rp_div8: skip stayed high after a normal injection. Cause: its 4-stack reset (2 um pfets) could
  not overcome the keeper within the 300 ps window. Fix: 4 um pfets and a longer keeper.
- rp_spbuf: duty-cycle distortion at lane 4 was +42 ps at tt with a 2:1 input inverter (0.55/1.1).
  Cause: each of the five buffers in the chain stretched the high time by about 8 ps. Fix:
  0.5/1.1 input and 2.4/5.6 output devices: +7 ps at tt (-33 ss, +21 ff).
- rp_div8: with the reference 0.45 T early, sel rose to 0.72 V at ff (0.20 V tt, 0.04 V ss)
  before falling back, with skip set. Cause: the reference reaches the open gate (through ger)
  about 60 ps after t7 has started the open drive, so the drive runs briefly and stops. Open: the
  fix is a decision held from t7 rising (a latch on ref_t) so an open, once started, completes;
  not done in this cut, listed.
- rp_spbuf / rp_spine: the chain's delay sigma at lane 4 (tap plus four repeaters, 12 samples of
  the kit's mismatch at tt) is 15.6 ps on rising and 4.2 ps on falling edges, against 1.0 ps
  (DR-10). Cause: the 0.5/0.15 input nfet (the 2-3 fF tap limit) dominates, the kit's mismatch of
  narrow devices being large; a 2.0/3.0 input with a 3/7 output gives 2.2 and 1.9 ps at about
  6-7 fF input. Fix: a larger tap (9.4 fF) and doubled repeaters (entry under the spine below).
- rp_div8, align step: after open_n's release (reference low, ring frozen with ph0..ph3 high) sel
  did not close on the reference's rising edge; on the whole core at tt it closed only 1.4 ns after
  the reference fell, so the ring started half a reference period late, every later window missed
  the reference edge and injection was skipped for ever. Cause: the close was blocked (aq) until
  the first t3 & t4, whose overlap with t3 & t2 after the edge is about two stages less the gate
  delays, and the close came too late or not at all. Fix: aqn (close allowed) is set by ref_t's
  rising edge once ref_t has been low after the release (rdy), or by t3 & t4 (a ring already
  running); the align close itself is a pair of stacks driven from ref_t directly (sel pull-down
  MA1/MA2, seln pull-up MA3/MA4, armed by al = rdy & ~aqn): on the real ring (div8_align bench)
  sel closes 249 ps (tt), 332 ps (ss), 188 ps (ff) after refp rises at 800 MHz, before ph3 falls
  (517, 585, 462 ps).
- rp_div8, first cut of that fix: with aqn set only by ref_t, the close stayed blocked with open_n
  high from power-up and the reference stopped low (div8 bench case 3: sel stuck high). Cause: no
  reference edge ever set aqn. Fix: t3 & t4 (never true in a frozen ring) also sets it.
- rp_div8, skip glitch (the open item above): the reference tap is now latched from t7's rise
  (kit dlxbn, D = ref_t, GATE_N = t7, output refl) and the open's arm (ger = ge & ~refl) and both
  skip stacks use the held value, so a reference edge after t7's rise no longer stops an open that
  has started. With the reference 0.45 T early the reference tap rises after t7, so that cycle now
  opens (and injects) instead of skipping; the skip case is the reference high at t7's rise.
- rp_div8, first cut of that latch (D = ger): the open came 140 ps later at ss (sel_open -86 ps
  against -227 ps, div8 bench case 0). Cause: ge arrives about 450 ps before t7 at ss and the
  latch's D to Q (about 390 ps at ss) put ger after t7. Fix: the latch holds ref_t, which settles
  long before t7 in a normal cycle, and ge reaches the open gate through the nor2 only (-222 ps).
- Align step on the real ring (div8_align bench, schematic): the ring's first laps after the
  freeze run fast (the frozen stages start unstarved), so the first injection window lands early:
  it caught the reference edge at tt and ss at 800 MHz, but missed at ff 800 MHz (window -782 to
  -132 ps of the edge) and at 400 MHz at all corners (tt -2127 to -847 ps); the late-reference
  path (the close timed from the ring's own edge) pulls the ring later each time and the second
  (ff 800 MHz) or third (400 MHz) injection catches the edge. Cause: in rp_dstage, not the counter
  (at tt 400 MHz ph3 falls 610 ps after refp, against T/2 = 1250 ps). Open, listed with these
  figures.
- rp_div8, skip latch (kit dlxbn_1): its D to Q is about 260 ps at ff, so a reference edge up to
  that long before t7 still reaches ger after t7 has started the open; at ff with the reference
  0.45 to 0.60 T early sel opened fully in every case run (sel_max 1.94-1.96 V), but the race
  point has moved to about 0.65-0.7 T early and was not run. Open: a faster latch (or a mutual
  exclusion element between t7 and ref_t) is the remaining fix.

## Spine and the spacing bench (rp_spbuf, rp_spine, benches/spacing.py)

- **rp_spbuf chain sigma 15.6 ps rising, 4.2 ps falling** (spine.sp, 12 samples at tt) against 1.0 ps.
  Fix: input 2.5/5 um (9.4 fF on a ring node), output 3.5/7 um in two fingers, and each spine
  repeater two cells in parallel: 1.07 ps rising, 1.12 ps falling (make spine-mc, 20 samples, tt);
  spine 9.8 mW. Tried: a 2/4 input with a 4/9 output and single repeaters, 2.0 / 2.2 ps; the tap
  driving the first segment itself, 1.27 / 1.17 ps. Still about 10 % over the 1.0 ps budget.
- **Duty cycle after the resize: a 5/11 output gave +45 ps at lane 4** (tt). Cause: unequal rise and
  fall paths. Fix: a 3.5/7 output: +3 ps at tt. Open at the crossings: -47 ps (ss, -40 C) and +85 ps
  (ff, 125 C, 1.71 V).
- **The spacing bench's first cut was slow:** with rp_div8 and rp_pfd simulated on the secondary
  taps, 10 ns of the deck took 112 s of CPU (33.6 s without). Fix: their pin loads as capacitors
  (the kit's Liberty pin capacitances at tt, their own device gates and 3 fF of wire).

- **The larger tap (9.4 fF) slowed the ring out of its range at ss** (model bench's osc sweep and
  the loop bench's band search at ss on the merged cells: range 3 code 0 reads 566 / 690 / 737 MHz at
  vlo / vmid / vhi, so no band reaches 800 MHz and rows range_high and vmid_cover_high fail; the ring
  was sized with the first-cut tap, about 2 fF, where the same band read 824 MHz at vmid and 876 at
  vhi). Cause: two taps a node add about 15 fF to every ring node. Fix for now: the first-cut tap
  is back; the spine keeps two cells a repeater. The chain's sigma budget (1.0 ps) is open again:
  a larger tap needs a faster ring, or a tap buffered off the node by a smaller first stage.

- **Spine bench's ring-node stand-in twice as steep as the ring** (spine.sp: 100 ps edges behind
  1 kohm, about 18 mV/ps at mid-rail, against 8.2 rising and 9.0 falling on the ring's nodes,
  spacing bench, tt, 800 MHz). Cause: the stand-in was not taken from the ring, and a tap's sigma is
  its trip mismatch over the node's edge rate. First-cut cell: tap 4.45 to 5.78 ps, chain 7.84 to
  8.72 ps rising (30 samples, tt). Fix: 220 / 200 ps ramps; the deck prints each tap's input
  charge. The 9.4 fF tap's 1.07 / 1.12 ps were read with the old stand-in.
- **phase_spacing, attempt 2: a four-inverter taper, not kept.** Input 1.0/0.6 um (2.21 fF), 1.1/1.5,
  1.3/4.5, 4.2/5.6 um; chain 4.14 / 4.02 ps (spine bench, the ring's edge rate, 30 samples, tt);
  osc at ss 901.6 / 846.2 MHz, met. The spacing whole deck took 175 against 88 CPU-s. With one cell
  a repeater: 5.18 / 5.65 ps, +21 % CPU, and its 3.2 um nfet fingers fail the kit's BSIM4 check at
  ff. Not run on the spacing bench.
- **phase_spacing, attempt 3: the two-inverter tap with its area on the input nfet, kept.** 0.7/0.15
  nfet (30 mV Vt sigma against 44), 0.9 pfet, output 4.2/4.4 um: chain 5.94 / 4.50 ps (make spine-mc,
  20 samples, tt); 2.09 fF; lane-4 duty-cycle error +69 ps tt (+34 ss, +57 ff, +133 ss -40 C, +30 ff
  125 C 1.71 V). osc at ss met (905.0 / 849.4 MHz, fine_span 4.67). Spacing bench (signoff sim, 20
  samples tt): worst 35.6 ps (was 51.9), pair sigmas 6.8 to 12.6 ps; nominal 4.23 / 3.66 / 6.23 ps.
  Stronger skews gave -187 to -556 ps duty-cycle error at ff and the crossings. Open: the tap's
  share goes as its trip mismatch over the ring's 8.2 mV/ps edge and falls only as the root of its
  input capacitance, so the 1.0 ps chain of DR-10 needs about 50 fF a tap on a node of about 77 fF.

## rp_lockdet and rp_ibias

- **vlnggen wrote a shared object named `.so`.** ngspice's vlnggen script takes the output name
  from a source ending in `.v`; with `rp_lockdet.sv` it found no name and wrote `.so` and
  `_obj_dir`. Fix: mk/lockdet.mk copies the source to `rp_lockdet.v` in the build folder
  (Verilator still parses it as SystemVerilog) and vlnggen names its output `rp_lockdet.so`.
- **rp_ibias start-up pull-up stopped the ss corner.** A 0.42/20 pfet_01v8 (one long weak device)
  fails the BSIM4 parameter check at ss (Pclm negative: L = 20 um is outside the kit's bins), so
  the simulation aborts. Fix: two 0.42/8 pfets in series, inside the bins.
- **First rp_ibias sizing came up only above about 1.5 V and moved 3.9% over 1.71..1.89 V**
  (nfets 2/2, pfets 4/2 x4: Vgs 0.76 V, pfet Vsg 1.2 V, and the core's and outputs' drain
  voltages follow vdd). Fix: pfet mirror 4/2 x16 (W/L 32, least Vsg), nfets 4/4 (L = 4 for output
  resistance), R1 retuned to L 3.2 um: 2.3 to 3.4% over the supply range at each corner
  (benches/ibias.sp, schematic). Still open: no cascodes, so the outputs keep this supply term.
- **Open: rp_ibias current moves with temperature** from 6.6 uA (ss, -40 C) to 17.2 uA (ff,
  125 C, 1.71 V) on benches/ibias.sp, schematic. A constant-gm reference sets gm, not current:
  I ~ 1/(mu R^2), and mobility falls about 2.2x from -40 to 125 C (the T^-1.5 textbook estimate) while the xhigh poly stays
  within 0.4% (6.81 to 6.79 kohm, W 1 L 3.2, tt models, one operating-point run a temperature).
  So this is its nature, not a fault; the consumers' ranges must cover it. Not changed.

## The model and its fit (model/)

- **The first bias-lag fit read 4 to 9 ns at ff** (a phase fit over ph0/ph4 half-cycles). Cause: the
  two half-periods differ by about 15 %. Fix: full periods of the same node and a straight line
  through ln(P - P_inf): 1.35 to 1.97 ns at ff.
- **The pump deck took 7 to 9 minutes:** .dc sweeps of the hysteretic comparators needed gmin
  stepping at every point. Fix: the window comparators in their own deck (fit_win.sp) with 5 ns
  comparisons: 1 min 46 s for both decks at tt.
- **At ff an ngspice note split a reading line.** Fix: stderr goes to its own file.
- **The model bench's osc sweep took most of its time** (about 10 CPU-minutes a corner on the first
  cut's osc bench, more on the redesigned one). Fix: it sweeps codes 0, 4 and 8 of each range and
  fills the others by the constant-step rule (the fit's band_section).

- **Model fit: range 0 at vlo read 0.9 to 1.4 % high at tt** (14 ns of settling after the step
  from 0 V). Cause: in range 0 the bias settles slowly at vlo, from 0 V as from rest; the period is
  still 0.4 to 0.6 % off after 20 ns and within 0.1 % only after 65 to 70 ns. Fix: the model
  bench's own ring deck (benches/fit_ring.sp) starts each band at vmid, steps to vhi and then down
  to vlo, where it settles within 0.1 % in about 25 ns (settling trials of that deck at tt, r0c0
  and r0c8, and ff, r2c8 and r0c0, schematic).
- **Model bench too slow for CI** (13.6 CPU-minutes at tt, about 15 for the osc sweep alone at
  ff). Causes: twelve osc runs each loading the kit's models, sixteen operating points for the
  pump's currents, 150 us code-line moves, and scalar Python in the sampled-loop sweeps. Fix: one
  ring deck run through alter in two ngspice processes, code 4 read at vmid and vhi (its vlo from
  the equal-step rule; every model figure moved by 0.6 % or less against the nine-code tables),
  four dc sweeps for the pump, 60 us code-line moves (t_slow unchanged), vectorised PCHIP
  evaluation: 7.1, 7.8 and 9.9 CPU-minutes at tt, ss and ff under load (make fits).

- **Loop bandwidth outside 0.8 to 5 MHz (bandwidth_low's attempt 4; taken back)** (model bench, schematic, make fits: low 0.525 / 0.479 /
  0.342 MHz, high 4.81 / 4.14 / 6.54, ref 0.096 / 0.083 / 0.131 at tt / ss / ff). Cause: the
  calibration read the half window's secant while the gain at lock is a third to a fifth of it at
  the least-gain points (tt range 0 code 1, 85 MHz: 0.36 /V at 1.25 V, ics 0); at ff the 3 /V bands
  ran at g 0.59 at ics 0 on 1 pF. Fix: the slope of the monotone cubic through the three counts at
  the target's place (rp_gaincal and the model alike) and a 2 pF integrator: 1.367 / 0.295 / 1.474,
  4.361 / 3.836 / 3.904, 0.0616 / 0.0630 / 0.0640; with the wider tap switches (C_int 2.18 pF) 1.449
  / 0.284 / 1.442, 4.164 / 3.670 / 3.725, 0.0588 / 0.0682 / 0.0610 (make fits). Open at ss: range 3
  code 3 at 100 MHz locks at 1.171 V at 0.047 /V (fit); a ring run at 0.55 to 0.65 vdd reads about
  0.08 /V there, and 0.8 MHz would need about 12.7 iref against 8. Studied in Python on the fits,
  not kept: the same calibration on 1 pF leaves ff at 6.5 MHz; geometric pump levels 1.6x apart
  clear ss's floor (0.95 MHz) but put tt and ff at 6.8 and 8.8 MHz through the 64-cycle counts.
  Taken back: on the 2 pF pump the loop bench's locked run at ff did not lock (signoff sim at ff:
  the ring edge 400 to 560 ps off the reference from the first cycles, with the pump still off;
  the same deck with the 1 pF cell locked), and lock at ff was met before. Cause not found.
- **recentre_error 5020 ps at ss** (model bench, schematic): the case stepped band 3,3 to its slower
  code from vctrl 1.171 V, above vmid; that code tops out near 711 MHz, vctrl ran to the rail and
  the loop slipped cycles (+-4.6 ns). Fix: the case steps as rp_ctrl does from where vctrl sits
  (faster above vmid). With the gain read at the target's place: 7.18 / 8.62 / 22.86 ps, then 13.96
  / 12.11 / 23.93 ps on the final cells (make fits; 14.0 / 5003.5 / 23.9 ps with the old step
  direction, Python on the same fits). Taken back with the 2 pF pump (the case's step direction
  went with it; to be put back on its own).
- **Preset at ss, -40 C, on the 2 pF integrator: taps 5 and 6 63 and 90 mV short after 200 ns**
  (benches/run_pump.sh preset, schematic). Cause: twice the charge through the cold mid-rail 2/4 um
  transmission gates. Fix: 8/16 um switches: 22.5 mV (tt 2.2 mV); C_int rose from 2.10 to 2.18 pF
  at tt. Taken back with the 2 pF pump.
- **recentre_error, attempt 3: the case's code step in rp_ctrl's direction, on its own (kept)**
  (model bench, signoff sim at each corner, schematic; before 33.2 / 321 / 271 ps, the clean-clone
  CI run of 7cf9a43). The case steps one code faster above vmid and one slower below, as rp_ctrl's
  tracking does on vc_hi and vc_lo; at a range's end code it takes the one code there is. After:
  tt 33.2 ps (band 3,5 at 0.839 V is below vmid, so the step was already slower; the loop tracks
  to 1.157 V with g 0.060 over the 15.5 us line move); ss 321 ps (band 3,1 at 0.799 V is below
  vmid 0.855 V, and that code made 12.5 % slower reaches only 773 MHz even at vdd, so vctrl rails
  and the loop slips); ff 13.0 ps, met (band 0,1 at 1.30 V, above vmid, now steps to code 0). The
  case's step is the architecture's ln(9/8); with the bands' own steps (5.2 / 4.3 / 4.1 %) the
  bench prints 14.2 / 5.4 / 12.2 ps. Not changed.
- **model_agreement, attempt 3: stage 1's injection fitted from a block deck (taken back)** (loop
  bench, locked run, schematic, signoff sim; before 51.2 % at tt, first error -82.0 ps against
  -60.0). Tried: the ring at its locked band with vctrl held, rp_refbuf with the core's reference
  tap, the nodes' taps, and the select driven from sources 3/8 of a lap either side of the ring's
  edge (the architecture's window); five injections five laps apart with the reference moved 0,
  +50, -50, +25 and -25 ps from the PFD's zero; the ring's shift per offset (follow) and the PFD's
  gain went into the plant (tt 0.483 / 1.164, fit rms 3.0 ps, 0.32 CPU-minutes). After: tt
  106.7 % (transistors -82.0, 38.8, 38.8, 33.9, 28.7, 24.6, 22.1 ps; model -69.8, -25.2, 2.9,
  17.7, 22.6, 21.3, 16.9); ss 143.6 %; at ff the fit failed its check (follow -0.19, a V-shaped
  response). Cause (two tt trials with the select opened about 250 ps before the edge, as rp_div8
  opens it): the shift is 5, 6, 53, 88 and 106 ps at -383, -376, -297, -272 and -258 ps, about
  0.1 early and 1.4 late, which by hand accounts for the transistors' -82 and +38.8 ps. Open: the
  deck's select from rp_div8 (about 5 CPU-minutes at its cadence) and a slope on each side of the
  lock point in the plant (a Python study with the trial's slopes read 81 %). Commits a471e8f
  (tried) and 6570eda (taken back).
- **On the regenerated fits a third preset residual misses** (logic bench, cold_50mhz_ff: -3.06 %
  against 3 %; make fits of commit 61ed83d): the nine preset levels' reason above; listed.
## rp_ctrl (rtl/)

- **Counts chained across a range change read 1.5 to 2 cycles low:** the ring's divider runs about
  3 cycles at the old range before the change takes effect; a target of 495.5 MHz then picked range
  0 code 0 (-4.15 %) instead of range 1 (cocotb case residual_r1_c7m_tt). Fix: range counts start a
  whole div128 period after the change.
- **Chained code counts lost a cycle:** the start pulse came one cycle after the closing edge. Fix:
  the counter counts from the cycles since the last edge.
- **False lor at the first search:** the detector compared stale samples and was not cleared while
  the ring was held, so the sequencer entered HOLD 18 cycles after the search began. Fix: cleared
  while ring_en is low, a sample on its first edge, and the toggle flop compared with its last sample.
- **The lock detector's clear came from a state decode** (ACQ to TRACK changes every state bit),
  which could glitch. Fix: it comes from a flop.
- **A reference outside 50 to 100 MHz is not flagged when a band reaches it** (logic bench: 45 and
  110 MHz lock at tt, where the fit's ring spans 284 MHz to 1.09 GHz). Cause: rp_ctrl's only time
  base is the reference, so it can flag only a target that no band reaches. Open (listed misses).
- **rp_gaincal's gain constant was 3.3 times too large** (logic bench with the regenerated fits:
  ics 3 where the model's rule gives 0 at 50 and 100 MHz, tt). Cause: the fixed-point constant
  A = G C_int dV / (2 I_unit) was divided by 6000 I_unit in the parameters' units where 20000 I_unit
  is right; with the first ring's weak fine gain both the logic and the model sat at ics 7, so the
  bench did not see it. Fix: the constant from the units written beside it (now for the half
  window, 40000 I_unit).
- **The logic bench's drift cases stopped re-centring on the redesigned ring's fit** (no code step:
  the cases drifted the ring 20 %, which the new fine range absorbs without vctrl reaching vc_lo or
  vc_hi; the planted hold-off fault then had nothing to catch). Fix: each drift case now ramps the
  ring over one hold-off to 10 % past the comparator's trip on its side (12 % past vc_hi for the
  range-end case), read from the fit, and holds there.
- **Nine preset levels leave up to about 6 % of residual on the redesigned ring** (logic bench,
  residual_r1_c3p_tt and residual_r1_c7m_tt: +6.19 % and +6.15 % against 3 %): a half window now
  spans up to 35 % in frequency. Open: more levels, or a preset finished by the pump.
- **rp_ctrl missed 100 MHz at the slow corner by 11 ns** (stock flow, STA of its floorplan at ss
  100 C 1.60 V: -11.3 ns into rp_gaincal's ics, -8.9 into code and n_mid, -4.9 into c_lo and c_hi).
  Cause: single-cycle multipliers between two registers (rp_gaincal's products and compares, a
  21 ns path; rp_ctrl's 12 x 12 products of the range preference and the nearer code). Fix:
  rp_gaincal takes its products by shift and add and its ratio by restoring division (done 24
  cycles after start, 9 before; equal results on 40,000 cases, Icarus); rp_ctrl reads each
  product comparison as a quotient that a divider lane takes while the count runs, so its
  decisions land in the same cycles (20,000 cases against the products, Icarus). A first fix with
  one shared multiplier delayed the decisions by 13 and 26 cycles and moved the logic bench
  (cold_75mhz_ss failed, three listed misses passed); dropped. Flow bench after the fix (commit
  586c678, routed, extracted): slow +0.499 ns, fast +0.156 ns, 0 violations.
- **open_n missed its output budget at the slow corner** (flow bench: -0.066 ns with the shared
  multiplier, -0.260 with the first divider lanes): it leaves on the falling edge through the
  1.5 ns clock tree and a 1.15 ns clock-to-output, against the 2 ns output delay given to every
  output. Cause: that budget, not rp_div8's need: rp_div8 sets rdy once open_n is high while
  ref_t is still low. Fix: open_n's output delay 1 ns (wire and rdy's gate); slack +0.564 ns.

## The noise budget (model/noise.py, benches/noise.py)

- **Slow noise treated as independent from cycle to cycle** (first cut: the bias lines' and the
  cells' slow noise through the white-noise transfer; rj_bias_ps 1.83, rj_ps 1.87 at tt, signoff
  sim of commit 38559dc). Cause: slow noise is alike over a reference cycle and the loop removes
  it below its bandwidth. Fix: the loop and the injection taken as periodic in eight cycles, so
  that noise at f - l fref reaches f (ring_psd), checked against the per-cycle loop in the time
  domain: rj_bias_ps 1.59, rj_ps 1.65 at tt (commit 6b138bb).
- **The kick transient took 8.6 CPU-minutes at tt** (30 kicks every 5 periods at 5 ps steps).
  Fix: 10 ps steps, 20 kicks every 4 periods, shorter bias-line windows: about 4 CPU-minutes; the
  sensitivity agreed with the 5 ps run within about 50 s/C of its 770 s/C peaks. At 20 ps its rms
  moved 7 % (333 against 358 s/C), so 10 ps stays.
- **The held ring's operating point failed at ff** (every node held: Newton and gmin stepping
  failed at every bias point; source stepping succeeded; 9.0 CPU-minutes). Fix: source stepping
  first; the same spectra, 6.7 CPU-minutes at ff.
