# Rockphase

Rockphase is a multiplying DLL for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It takes a
50 to 100 MHz reference, multiplies it by eight to 400 to 800 MHz, and drives eight phases 45
degrees apart down a 600 um repeater spine to the four receive lanes of a serial-link chip (20 fF
per phase per lane). Its technique: a four-stage pseudo-differential ring into which the
reference is injected every eighth cycle, tuned by thermometer-coded pfet_01v8 varactor units
sized for equal frequency steps (coarse), a two-bit current range (coarse) and the charge pump's
control voltage trimming the stage current (fine). rp_ctrl, the logic, searches the band, sets
the pump's current for the loop gain, aligns the ring to the reference and re-centres the band
as vctrl drifts.

```
            ref
             |
        [rp_refbuf]--refp/refn--------------------------------+ injection
             | ref_t (rp_spbuf tap)                           v
             v                    +--[rp_dstage 1]--[2]--[3]--[4]--+ ring, crossed feedback
        [rp_pfd]<--fb_t (t3)------|   ^sel,seln   every node: rp_vararray (8 units)
          ^win  |up/dn, near      |               + two identical rp_spbuf taps
          |     v                 +--------------------------------+
        [rp_div8]<--taps t0..t7 [rp_cp, 1 pF MIM]--vctrl--[rp_vbias]--pbias/nbias, pbiasx/nbiasx
          | sel seln win skip      ^cp_en preset       |        ^rng[1:0]   ^iref [rp_ibias]
          | div128 (ring/128)      |  psel[3:0] ics[2:0]+--[rp_vwin]--vc_lo, vc_hi; vlo vmid vhi
          v                        |                [rp_codedrv]<--th[7:0], slow
      [rp_ctrl] (SystemVerilog, ref clock; rp_lockdet inside; loss of reference on div128):
      sequencer, band search, gain calibration, align, re-centring, registers
        ^ near vc_lo vc_hi div128 skip        | ring_en rng th slow open_n inj_en cp_en preset psel ics
                           8 primary taps --[rp_spbuf repeaters, two cells each]-- 4 x 150 um --> lanes 1..4
```

## Quick start

On a machine with the tools listed under Commands and the SKY130 kit under $PDK_ROOT, two commands
do all the set-up:

```
bash .ci/run     # the tests: builds build/venv with the Python packages, then make check
make lock        # the main job: the whole closed loop on transistors at tt and its lock plot
```

The Makefile runs Python from build/venv when it is there, so `make lock` needs no other step after
`bash .ci/run`. It writes build/run/loop/tt/whole/ and doc/plots/lock_tt.png; in a clean clone
of commit aff4bc4 on this machine (beside other runs) it took 85.5 minutes, 84.4 CPU-minutes on
one ngspice thread, and ended with its figures and the plot (below).

## Results

Status (the clean-clone CI run of commit c9e24e1, 85.3 minutes: SIGNOFF OPEN on both
configurations, every failure on the pending list; rockphase spec 22 of 33 items, its three
planted faults caught; rp_dline DRC, LVS, pex and its layout fault pass, dline_spacing not
measured): the ring redesigned so that its fine path spans several coarse steps at every corner;
rp_ctrl (the logic) built and co-simulated in the transistor loop; the per-reference-cycle model
fitted at each corner from the model bench's own block simulations. Every analog block is
transistors on the schematic (junction areas and estimated wire loads). The delay line (rp_dline)
is drawn in Magic and passes DRC and LVS, but its extracted ring is too slow to put back into the
loop yet (below), so every rockphase row still reads the schematic. The datasheet,
doc/datasheet.md, gives every row's figure at tt, ss and ff with its run and source, the pins,
modes and register map. signoff/pending lists every row that is not met or not built, with its
reason.

Oscillator (osc bench, schematic). fine_span and band_overlap are read over every band whose fine
range holds a frequency in 400 to 800 MHz at that corner, the bands the search can choose.

| row (limit) | tt | ss | ff |
|---|---|---|---|
| range_low (<= 400 MHz) | 142 | 163 | 139 |
| range_high (>= 800 MHz), schematic ring | 1119 | 906 | 1416 |
| range_high (>= 800 MHz), drawn delay line extracted (its fastest band; `signoff run signoff/rp_dline.toml`, commit b63b6f7) | 554.7 (missed) | 452.8 (missed) | 698.7 (missed) |
| coarse_step (<= 25 %) | 3.4 | 1.8 | 4.7 |
| fine_span (>= 3 steps) | 7.1 | 4.66 | 9.06 |
| band_overlap (>= 1/3) | 0.73 | 0.68 | 0.82 |
| vmid_cover_low, vmid_cover_high (<= 400, >= 800 MHz) | 337, 1031 | 312, 850 | 388, 1292 |
| osc_start (every band starts at vctrl 0 V and vdd) | 1 | 1 | 1 |
| fine gain at the 800 MHz band (d ln f / dV) | 1.00 /V | 0.19 /V | 2.17 /V |
| fine steps at code 8 of range 3 | 7.1 | 4.66 | 9.06 |

Each corner from the whole `signoff run` of a clean clone of commit 3ca9203 on this machine (its
CI script, 55 minutes; SIGNOFF OPEN, every unmet row on the pending list), with the osc bench's
settled plan (vctrl from 0 V to vmid, vhi, then vlo; the start at vdd a second transient from
rest). On the cells before the stage fix that plan read every band within 0.2 % of the former
plan, except range 0 at vlo, which the former plan read before it had settled (0.3 to 2.8 % high).

Code steps (steps bench, schematic: range 3, the range whose codes hold 800 MHz at tt, codes 0 to
8 at vmid, each a deck of the osc bench's vmid plan with iref from rp_ibias; `signoff sim` of the
steps bench at each corner on commit 14b37c8, outside CI): coarse_step_800 (<= 25 %) 1.84 % at
tt, 1.65 at ss, 1.49 at ff; mean step 41.0 / 34.3 / 51.6 MHz, code 0 at 1031 / 849 / 1290 MHz and
code 8 at 703 / 575 / 877 MHz. The planted fault vararray_reversed fails this row: 81.2 % at tt
and at ff on a patched copy of that commit (`signoff sim` of the steps bench at each of the two
corners; `signoff run`'s faults check itself not run on it).

Model (model bench, fitted to the schematic's block simulations at each corner: the ring's own
deck benches/fit_ring.sp, the pump, window and code-line decks; then the model; `make fits` on
the current cells; the table is the clean-clone CI run of commit 7cf9a43, with recentre_error and
lock_time from the clean-clone CI run of commit 2325d9d, whose other model figures are equal;
lock_time rose 0.3 us with rp_gaincal's later done):

| row (limit) | tt | ss | ff |
|---|---|---|---|
| bandwidth_low (>= 0.8 MHz) | 0.497 (unmet) | 0.631 (unmet) | 0.261 (unmet) |
| bandwidth_high (<= 5 MHz) | 4.81 | 4.14 | 6.53 (unmet) |
| bandwidth_ref (<= 0.1) | 0.096 | 0.083 | 0.131 (unmet) |
| peaking (<= 1 dB) | 0 | 0 | 0 |
| recentre_error (<= 25 ps) | 33.2 (unmet) | 321 (unmet; the case's step beyond the band's fine span, below) | 12.9 |
| lock_time at 50 MHz (<= 15 us, logic around the model) | 13.46 | 13.56 | 13.80 |
| jitter_transfer (stretch, <= 1 dB) | 3.97 | 3.47 | 5.19 |

The re-centring case steps the code as rp_ctrl does from where vctrl sits (one code faster above
vmid, one slower below; make fits of commit 61ed83d, model bench, schematic, the other model
figures equal to the CI run's). At ss the least-gain band's slower code made 12.5 % slower reaches
only 773 MHz, so vctrl rails (321 ps); with the band's own 4.3 % step the case reads 5.4 ps. A
2 pF integrator with the gain read at the target's place met bandwidth_high, bandwidth_ref and
recentre_error at every corner and bandwidth_low at tt and ff (make fits), but the transistor loop
at ff then did not lock, so it was taken back (design failures notes, the attempts' list).

Logic (logic bench, RTL around the model): logic_reset, 0 unknown outputs of 218 checks (Icarus);
logic_bench, the cocotb cases of rp_ctrl closed around the model fits of `make fits` of commit
61ed83d (the current cells) with the listed misses of tb/misses.txt, each with its reason (the 45
and 110 MHz references lock instead of failing, rp_ctrl's only time base being the reference;
preset residuals of 5.81, 5.62 and -3.06 % in two code-boundary cases and the ff cold start at
50 MHz; lock lost in two drift cases; the skip case no longer skips; a near tie of codes at
75 MHz): 36 cases, 205 checks, 0 failures, 9 listed misses (`make logic-bench` on those fits with
rp_ctrl after its flow changes, outside CI). rp_gaincal takes its products by shift and add and
its ratio by division, and rp_ctrl its product comparisons as quotients, so that the logic routes
at 100 MHz at the slow corner (design failures notes).

Closed loop (loop bench, in the specification's two-run form; the clean-clone CI run of commit
c9e24e1). The band comes from the band search's own osc runs at vmid and the gain calibration as
rp_ctrl applies it. The settling run (figures settle_*) has rp_ctrl co-simulated through d_cosim
with its forced-band register writes, the pump, PFD, window comparators, bias and reference
buffer on transistors, and the ring and its dividers behavioural, fitted to the band's osc runs
at that corner (f(vctrl) through vlo, vmid and vhi after the bias's fitted lag; each injection
restarts the ring's timer); it runs from reset to rp_lockdet's lock. The locked run (every other
figure) is the whole rp_core on transistors for 59.75 reference cycles, started in lock: vctrl
from the settling run, rp_ctrl's outputs held at the forced sequence's levels with the align
step, the pump off for the align step's first six (irregular) cycles, three cycles at the
largest pump current to pull in, then the calibrated current up to a 60 ps reference step 50
cycles after the release, read for seven cycles. The bench prints every cycle's injected-cycle
error, t3 against ref_t and vctrl, and reads its window from where that error has settled (its
three-cycle mean within 1 ps over every five cycles in a row, up to the step; project row
locked_settled) to the step; where it has not settled, the window's rows are not met. locked = 1
when the settling run locks, every reference period of the locked run from the window on holds
eight ring periods (count_ok) and vctrl's first move after the step has the sign that corrects
it (correction_ok).

| row (limit) | tt | ss | ff |
|---|---|---|---|
| band, psel, ics | range 3 code 6, 5, 3 | range 3 code 1, 4, 1 | range 2 code 6, 4, 2 |
| lock_typical, lock (1) | 1 (settling run locks 255 ns after the align step) | 1 (355 ns) | 1 (205 ns) |
| locked_settled (project row, 1): window from the release | 1: cycles 20 to 50 | 1: 42 to 50 | 1: 31 to 50 |
| power (< 20 mW, tt) | 13.6 mW | 11.9 | 14.4 |
| injected_error (< 25 ps) | 40.7 (unmet) | 44.4 (unmet) | 76.9 (unmet) |
| phase_spacing_locked (< 8 ps) | 4.40 | 11.76 (unmet) | 8.76 (unmet) |
| cycle_error (project row, < 25 ps) | 35.7 (unmet) | 50.6 (unmet) | 67.3 (unmet) |
| model_agreement (< 20 %) | 49.8 (unmet) | 64.7 (unmet) | 29.4 (unmet) |
| CPU-minutes of the bench | 46.7 | 43.1 | 61.3 |

In the settled window the periods after the injection read 1214, 1286, 1249, 1249, 1252, 1251,
1250 and 1250 ps at tt: the injected cycle is 40.7 ps shorter than the other seven's mean and
the next one 35 ps long (stage 1's select switches break-before-make, design failures notes);
t3 sits 25.8 ps after ref_t, the PFD's static error (budget_pump_offset lists the pump's; how
much of the injected error it makes is not measured). sel opens 404 ps before and closes
302 ps after the reference edge (DR-6); narrowest pulse 556 ps (DR-3). After the 60 ps step the
first error reads -89.9 ps on transistors at tt against -60.0 ps in the model (a model with
stage 1's injection fitted from a block deck read 106.7 % at tt and was taken back: the
injection as built is not linear about the lock point). Power by block group (rp_core's five
supply ports, each through its own 0 V source in the bench; `signoff sim` of the loop bench at tt
on commit a523fba, outside CI, with the earlier window):
ring 3.85 mW, bias, pump and comparators 0.33, counter, PFD and taps 1.78, reference buffer
0.068, spine 7.56; their sum, 13.59 mW, equals power_mw. The whole loop in one transistor run
(from reset through the align step to lock and the step) is `make loop-whole`, and `make lock`
runs it at tt with its plot: in a clean clone of commit aff4bc4 (84.4 CPU-minutes, schematic) it
locked 335 ns after the align step and held lock through the 60 ps step; over its window power
13.57 mW, injected error 42.2 ps, cycle error 36.9 ps (periods after the injection 1213, 1286,
1249, 1250, 1252, 1251, 1250 and 1250 ps), spacing at lane 4 5.00 ps, sel open / close -407 /
+301 ps; the first error after the step -91.1 ps against -60.0 in the model (model_err_pct
51.9). The review's cases DR-3 and R2-4 ran on it at tt (doc/crossings.md, with the
crossings of each block: the ring misses its range at ss -40 C and ff 125 C, listed).

Spacing (spacing bench, schematic: the free-running ring at 800 MHz with the core's loads and
the spine, lane 4; `signoff sim` of the spacing bench on commit a1252a6, one run for the three
nominal corners and one for the 20 samples): phase_spacing_corners, nominal devices, 4.23 ps at
tt, 3.66 at ss, 6.23 at ff (limit 8 ps); phase_spacing, worst of the 20 fixed-seed samples at tt
35.6 ps (unmet; 51.9 ps with the first-cut tap): the pairs' sigmas are 6.8 to 12.6 ps, the spine
tap's and repeaters' mismatch against the ring's 8.2 mV/ps edge (pending). node_slope (design
review R4-3, >= 10 mV/ps at tt), the least edge slope at a ring node in the bench's 800 MHz run,
each node's rising and falling edge read as the largest dv/dt between 40 and 60 % of its swing
and averaged over the window's edges: 9.22 mV/ps (ph4 rising; nodes 9.22 to 9.57 rising, 9.44 to
9.88 falling; unmet, pending), `signoff sim` of the spacing bench at tt on commit 3f9e1a7
(nominal devices; phase_spacing_corners 4.23 ps there, range 3 code 6 at 801.3 MHz). The planted
faults in the clean-clone run of commit 3ca9203: vararray_reversed caught by coarse_step (90.4 %
at ff; it now fails coarse_step_800 on the steps bench, above), cp_integrator_small by peaking
(7.0 dB at ff), holdoff_short by the logic bench (1 failure).

Drawn delay line (signoff/rp_dline.toml, kind analog; `make layout` draws it with
layout/rp_dline.tcl, which places the kit's devices and wires them by hand-chosen coordinates):
rp_dline, the four stages with stage 1's injection mux, the idle stage on ph3/ph7, the eight
varactor arrays and rp_codedrv, 299.3 x 165.8 um (49 608 um2; rp_dstage 3469 um2, rp_vararray
246, rp_codedrv 6466). DRC: 0 errors in the kit's KLayout deck and in Magic's full rules; LVS:
338 devices and 27 ports match (rp_dstage 36, rp_vararray 8, rp_codedrv 94, each checked alone
too); pex (capacitance only) 4640 fF of wiring; the planted layout fault (a varactor unit on the
wrong code line) is caught by LVS. The run: `signoff run signoff/rp_dline.toml` on commit
b63b6f7 (drc, lvs, pex and faults again on 1a48d0e), extracted. The row dline_spacing is not
measured: the extracted ring reaches 800 MHz in no band (fastest band 554.7 MHz at tt, 452.8 at
ss, 698.7 at ff; at the schematic's own 800 MHz band it runs at 424.6 MHz, 0.530 of the
schematic's, make dline-compare's comparison at tt), because each ring node carries 71 to 79 fF
of wiring and device geometry against the schematic's 5 fF estimate (pending, design failures
notes: four layout attempts). The layout plot is doc/plots/layout.png (layout/plot_layout.py,
`make layout-plot`).

Logic flow (flow bench, `make flow`: rp_ctrl through the stock OpenROAD flow on sky130hd to
routing; slow ss 100 C 1.60 V and fast ff -40 C 1.95 V Liberty, each loaded alone, 5 % derate on
cells and nets, parasitics extracted from the routed layout; commit 586c678): violations 0
(routing DRC 0, antenna 0, unrouted nets 0), worst slack +0.499 ns at slow (setup), +0.156 ns at
fast (hold); 5472 cells, 51 651 um2. The kit has no Liberty at the slow corner's 1.71 V and
125 C, so the flow signs ss_100C_1v60 and ff_n40C_1v95, with the platform's one nominal
extraction.

Random jitter (noise bench, schematic; an estimate from simulated sensitivities and device
noise, as ngspice has no periodic noise analysis and its devices are silent in transient). At each
corner: the 800 MHz band by the band search's rule; 20 charge kicks of 2 fC on ph1 in one
transient give the ring's impulse sensitivity, and current steps into the four bias lines its
response to them; `.noise` (sparse solver, not KLU) at 24 points of the ring's cycle with the ring
held there gives the delay cells' noise, and `.noise` of rp_cp at the locked ics, rp_vbias with
rp_ibias, a tap and rp_spine to lane 4, and rp_refbuf the rest; the injected loop's transfer comes
from the model. Integrated from 10 kHz to 50 MHz at 800 MHz: noise.rj_ps 1.65 ps at tt, 1.71 at
ss, 2.93 at ff (limit 8, stretch 6); shares ring 0.29 / 0.36 / 0.33, pump 0.26 / 0.32 / 0.40,
bias 1.59 / 1.64 / 2.88, spine 0.085 / 0.109 / 0.110, refbuf 0.097 / 0.125 / 0.111 ps
(`signoff sim` of the noise bench at each corner, commit 0a71023, outside CI; 5 to 7
CPU-minutes a corner). The bench now reads 12 points of the cycle and five noise points a
decade: 1.64 / 1.72 / 2.95 ps at tt / ss / ff, 9.7 / 8.8 / 12.4 CPU-minutes of ngspice under load
(`signoff sim`, commits c14a23b at tt and 3cfd8a1 at ss and ff, schematic). What the estimate
leaves out is listed in pending (noise_scope). Plot:
doc/plots/phase_noise_tt.png, phase noise by source at tt (`make noise-plot`, from that run's
noise_psd.json).

Plots (doc/plots/, drawn by `python3 -m benches.plots`): tuning_tt.png, tuning_ss.png and
tuning_ff.png, the ring's tuning curves (osc bench, schematic, the clean-clone `signoff run` of
commit 3ca9203); lock_tt.png, the lock transient and
the reference step (the whole transistor loop in one run, tt, schematic, rp_ctrl co-simulated:
`make lock` in a clean clone of commit aff4bc4).

CPU time of each bench a corner, one ngspice thread a run, on this machine under load (the runs
of this table's own commits read user + system of the bench and its simulators):

| bench | CPU-minutes (tt / ss / ff) | run |
|---|---|---|
| osc | 27.8 / 26.9 / 33.0 | the clean-clone CI run of commit 7cf9a43 (36 bands from rest at 0 V and vdd, three settled windows; four at a time) |
| steps | 3.8 / 3.4 / 5.1 | `signoff sim` at each corner, commit 14b37c8 (nine vmid decks, two at a time) |
| model | 12.0 / 11.6 / 12.3 | `signoff sim` at tt of commit c14a23b and at ss and ff of commit 3cfd8a1, beside other runs (13.3 at tt before the code line's 40 ns step cap); 8.2 / 7.6 / 9.5 in the clean-clone CI run of commit 7cf9a43 (two at a time) |
| loop | 46.7 / 43.1 / 61.3 | the clean-clone CI run of commit c9e24e1 (band search, settling run, fits and the locked run of 59.75 reference cycles); 26.7 / 24.4 / 34.1 in the clean-clone CI run of commit 22f08e1 with the former 25.75-cycle locked run |
| spacing | 1.43 / 1.16 / 2.35 a run, 43.6 for the 23 runs (three corners and 20 samples at tt) | the clean-clone CI run of commit 9351f36 (the short searches in one ngspice, the whole deck 10 ns from rest and 4 cycles); 3 to 4.5 a run in the clean-clone run of commit 3ca9203 |
| noise | 9.7 / 8.8 / 12.4 | `signoff sim` at tt of commit c14a23b and at ss and ff of commit 3cfd8a1, beside other runs (10.6 and 10.2 at tt and ss before its shorter band search and 12 bias points a cycle); 5.1 / 5.7 / 6.7 by `signoff sim` of commit 0a71023 on a quieter machine |
| logic | 3.0, no corners | `signoff sim` of the logic bench, commit 3f9e1a7 (Icarus and cocotb) |
| flow | about 24, no corners | `make flow`, commit 586c678 (13.5 minutes wall on two cores) |
| dline (rp_dline's configuration) | its bench 2.5 to 3 a corner; DRC, LVS and pex of four cells about 12 in all | no run recorded with these figures; the drawn delay line's figures above are from `signoff run signoff/rp_dline.toml` of commit b63b6f7 |

A planted fault reruns its row's bench at every corner: vararray_reversed now costs the steps
bench's three corners, about 13 CPU-minutes (4.1 at tt and 5.7 at ff on the patched copy, ss taken
as the clean 3.4), where it cost the osc bench's 87.7 (the run of 7cf9a43); cp_integrator_small
reruns the model bench. The clean-clone CI run of commit c9e24e1, whose locked run goes on to 59.75
reference cycles so that its window starts where the loop has settled, took 85.3 minutes of wall
time and 511.0 CPU-minutes with the machine otherwise idle (61.6 minutes for the rockphase rows,
16.5 for its planted faults, about 7 for the drawn delay line's configuration), against the
specification's aim of 30 minutes and the 200 CPU-minutes that a two-core machine allows (pending,
ci_time); the run of commit e067cd7, with the former 25.75-cycle locked run, took 33.8 minutes and
209.8 CPU-minutes.

## Commands

- `make check`: the tests. Builds the netlists (xschem), rp_lockdet and rp_ctrl for d_cosim
  (Verilator), runs the unit tests of the project's own code (pytest), then `signoff run` on each
  configuration in signoff/.
- `make lock`: the whole closed loop on transistors in one run at the typical corner (`make
  loop-whole` at tt: from reset through the align step to lock and a 60 ps reference step, rp_ctrl
  co-simulated) and its lock plot, doc/plots/lock_tt.png. The loop bench's two-run form at one
  corner is `signoff sim signoff/rockphase.toml loop --corner tt`.
- `make fits`: the model bench at each corner; its fits become tests/cases/fit_CORNER.json, the
  logic bench's plant.
- `make logic-reset`, `make logic-bench`: the logic's Icarus reset test and its cocotb bench.
- `make layout`, `make layout-plot`, `make dline-compare`: the drawn delay line (build/layout/),
  its plot, and its extracted ring against the schematic ring at tt.
- `make flow`: the stock OpenROAD flow on rp_ctrl and its figures (build/flow/).
- `make noise`, `make noise-plot`: the noise bench at each corner and the phase-noise plot.
- `make hdr`: the corner headers (build/hdr/) that the block benches in benches/ include; then
  `make pump-bench`, `make spine-mc`, `make spine-crossings`, `make spacing-samples`,
  `make ring-vbias`, `make ring-cross`, `make loop-dr3`, `make loop-r24`, `make ibias-bench`,
  `make lockdet-test`.

`signoff` is the project's sign-off command and a tool this project needs (it is installed on
the machine, not part of this repository; `signoff help` describes it). Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which is the one list of what is not met or not built yet.

Tools used: ngspice 45 (with d_cosim), xschem, Verilator, Icarus Verilog, Magic, KLayout and
Netgen (through signoff), Yosys and OpenROAD-flow-scripts ($FLOW_HOME), Python 3 with numpy,
scipy, matplotlib, pytest and cocotb; the SKY130 kit under $PDK_ROOT. `.ci/run` installs the
Python packages into build/venv.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | xschem leaf cells (one block a file; each device's size explained beside it) |
| spice/ | hand-written levels: rp_ring, rp_spine, rp_core |
| benches/ | ngspice decks of the block benches; the bench drivers (osc, loop, fits for the model bench, spacing, noise, logic), the ring's settling plan (ringplan) and the measurement code (Python) |
| layout/ | the delay line's Magic Tcl (rp_dline and its child cells) and the layout plot's script |
| flow/ | the flow script, its ORFS config and the SDC of rp_ctrl |
| rtl/ | SystemVerilog: rp_ctrl and its blocks, rp_lockdet, the d_cosim wrapper |
| tb/ | the logic's Icarus reset test and cocotb bench |
| model/ | the per-reference-cycle model: its fit, the plant, the loop transfer |
| signoff/ | the sign-off configuration, the locked limits copies, the pending list |
| tests/ | unit tests; tests/cases holds the inputs the project writes itself (the model's fits among them, written by `make fits`); tests/faults the planted faults |
| doc/ | datasheet, interfaces, design review, failures, crossings, plots |
