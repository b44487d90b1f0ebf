# Rockphase datasheet

Multiplying DLL IP for SKY130 at 1.8 V: a 50 to 100 MHz reference in, eight phases 45 degrees
apart at eight times the reference (400 to 800 MHz) out, to four receive lanes.

**Status: not signed off.** The latest clean-clone CI run, of commit c9e24e1 (85.3 minutes), ends
SIGNOFF OPEN on both configurations: 22 of the 33 items of rockphase's spec check pass, its three
planted faults are caught, and every row that is missed or not yet measured is on the project's
pending list (section 10); the drawn delay line's configuration passes DRC, LVS, pex and its
planted layout fault, and its row dline_spacing is not measured. The delay line (rp_dline) is drawn
in Magic and passes DRC and LVS (section 8), but its extracted ring is too slow to put back into
the loop yet, so every row of sections 5 to 7 comes from the schematic (the leaf cells as
transistors with junction areas and estimated wire loads) or from the per-reference-cycle model
fitted to the schematic's block simulations; the extracted figures are the delay line's own, in
section 8. The tables keep the figures of the 7cf9a43 run (below) but the locked loop's, which are
C-c9e24e1's. As drawn, the delay line reaches 800 MHz in no band at any corner (L-b63b6f7,
extracted: fastest band 554.7 / 452.8 / 698.7 MHz at tt / ss / ff), so the IP does not lock at 800
MHz, and a cold start ends in cal_fail, cause 2 (reference too fast), at a 100 MHz reference at
every corner and at 75 MHz at tt and ss.

## Runs

Every figure names its run. Unless a row says otherwise it is **CI**.

| run | what it is |
|---|---|
| CI | the clean-clone CI run of commit 7cf9a43: the project's CI script in a clone with nothing beside it, its `signoff run` at tt, ss and ff (spec check 2274 s, planted faults 1060 s on 8 cores). The commits after it, up to 4592481, change documents and one comment in a schematic, not the design |
| S-3ca9203 | the clean-clone `signoff run` of commit 3ca9203, on the cells before the spine tap's rebalance (the tuning plots) |
| S-a1252a6 | `signoff sim` of the spacing bench on commit a1252a6, outside CI |
| S-66768a9 | `signoff sim` of the loop bench on commit 66768a9, a design since reverted (best figures of recorded attempts only) |
| W-8123834 | the whole loop on transistors in one run (`make loop-dr3`, `make loop-r24`) at tt on the cells of commit 8123834, outside CI |
| X-f43aeb6 | each block's shortest bench at the crossings, once, outside CI, on the schematic netlists of commit f43aeb6 |
| F-586c678 | the flow bench (`make flow`): rp_ctrl routed by the stock OpenROAD flow, commit 586c678, outside CI |
| N-0a71023 | `signoff sim` of the noise bench at each corner, commit 0a71023, schematic, outside CI |
| L-b63b6f7 | `signoff run signoff/rp_dline.toml` (the drawn delay line, extracted), commit b63b6f7, outside CI; drc, lvs, pex and faults again on 1a48d0e, the layout as merged |
| C-c9e24e1 | the clean-clone CI run of commit c9e24e1: the locked loop's rows, read from the window where the injected-cycle error has settled |

A later clean-clone CI run, of commit 2325d9d (77.5 minutes, SIGNOFF OPEN on both configurations,
every failure on the pending list; rockphase spec 20 of 29 items, its three planted faults caught),
holds every part of this datasheet, the flow and the noise bench among them. Against the 7cf9a43
run its figures read: the ring's frequencies (range, vmid cover) within 0.1 %; coarse_step 3.43 /
1.86 / 4.26 % and fine_span 7.09 / 4.66 / 9.15 steps; spacing within 0.01 ps; the model's
bandwidths within 0.5 %; recentre_error 33.2 / 321 / 12.9 ps (the case's step in rp_ctrl's
direction); lock_time 13.46 / 13.56 / 13.80 us (rp_gaincal's later done); and the locked loop
within 1.3 ps and 4 % at tt and ss, at ff injected_error 60.1 ps, phase_spacing_locked 8.04,
cycle_error 52.9, model_agreement 45.8 %. The tables below keep the 7cf9a43 figures.

Source of a figure: **schematic** (ngspice on the leaf cells' netlists), **model** (the
per-reference-cycle model, fitted at that corner to block simulations of the schematic made in the
same bench run), **RTL** (the logic in Icarus or Verilator), **extracted** (the drawn delay line's own figures in section 8; no row of sections 5 to 7 is
extracted).

## 1. Description

Rockphase multiplies a 50 to 100 MHz reference by eight to 400 to 800 MHz and drives eight phases,
45 degrees apart, down a 600 um repeater spine to the four receive lanes of a serial-link chip;
each lane loads every phase with 20 fF. Supply 1.8 V (1.71 to 1.89 V), -40 to 125 C, SKY130.

The oscillator is a four-stage pseudo-differential current-starved ring. Every eighth ring cycle
the reference edge replaces the ring's own edge at stage 1 (injection through a transistor select
mux), so each reference cycle restarts the ring's phase from the reference; a gated
phase-frequency detector and a charge pump trim the ring's frequency so that the injected cycle
matches the other seven. The ring is tuned three ways:

- coarse, by eight thermometer-coded pfet_01v8 varactor units on each of the eight ring nodes,
  sized for equal frequency steps (codes 0 to 8, code 0 fastest), switched by inverting drivers
  shared per code line, with a fast mode for the search and a slow ramp for tracking;
- coarse, by a two-bit current range of the replica bias (range 0 slowest, 3 fastest), chosen
  with the code;
- fine, by the pump's control voltage vctrl, which trims the stages' main current.

The logic, rp_ctrl (SystemVerilog, clocked by the reference), runs the start-up sequence: a binary
band search with a gated frequency counter (the ring divided by 128 against the reference), a gain
calibration that sets the pump's current for the loop gain and presets vctrl, the align step,
lock detection, band re-centring as vctrl drifts, loss-of-reference and stalled-ring detection,
and a small register block.

## 2. Block diagram

```
  IP boundary: ref, rst_n, register bus in; read data, status flags, lanes l1..l4 x ph0..ph7 out

            ref ------------------------------------------------------------+
             |                                                              |
        [rp_refbuf]--refp/refn--------------------------------+ injection   |
             | ref_t (rp_spbuf tap behind a copy of stage 1's pass gate)    |
             v                    +--[rp_dstage 1]--[2]--[3]--[4]--+ ring   |
        [rp_pfd]<--fb_t (t3)------|   ^sel,seln   every node: rp_vararray   |
          ^win  |up/dn, near      |               + two identical taps      |
          |     v                 +--------------------------------+        |
        [rp_div8]<--taps t0..t7 [rp_cp, 1 pF MIM]--vctrl--[rp_vbias]--stage bias
          | sel seln win skip      ^cp_en preset        |      ^rng[1:0]  ^iref [rp_ibias]
          | div128 (ring/128)      |  psel[3:0] ics[2:0] +--[rp_vwin]--vc_lo, vc_hi
          v                        |                [rp_codedrv]<--th[7:0], slow
      [rp_ctrl] (ref clock; rp_lockdet inside; loss of reference on div128) <-----------+
        sequencer, band search, gain calibration, align, re-centring, registers
        ^ near vc_lo vc_hi div128 skip        | ring_en rng th slow open_n inj_en cp_en preset psel ics
                        8 primary taps --[rp_spbuf repeaters, two cells each]-- 4 x 150 um --> lanes 1..4
```

The IP comes in two parts: rp_core, the analog core (hand-written SPICE levels over xschem leaf
cells), and rp_ctrl, the logic. No netlist in the project joins the two; the loop bench joins them
through d_cosim, each logic output reaching the core through 1 kohm.

## 3. Pins

### IP boundary

| pin | dir | domain | meaning |
|---|---|---|---|
| ref | in | reference clock, 50 to 100 MHz, CMOS full swing | the reference: into rp_refbuf (the injection and the PFD) and rp_ctrl's clock. The benches drive it through 50 ohm with 100 ps edges, 50 % duty cycle |
| rst_n | in | asynchronous, active low | resets rp_ctrl: the sequencer to RESET, the register block to its reset values. rp_ctrl has no reset synchroniser of its own: release rst_n in step with ref |
| reg_we | in | ref | register write enable, sampled on ref's rising edge |
| reg_addr[3:0] | in | ref | register address (section 6) |
| reg_wdata[7:0] | in | ref | write data, taken on ref's rising edge while reg_we is high |
| reg_rdata[7:0] | out | ref (combinational) | read data of reg_addr; not registered, it follows reg_addr and the registers |
| lock | out | ref | rp_lockdet's lock: 16 consecutive near samples set it, 4 misses drop it; held low outside acquisition and tracking and while lor is high (lor gates it directly) |
| cal_fail | out | ref | the sequencer is in FAIL; the cause is in STAT0 |
| lor | out | div128 | loss of reference (section 5) |
| ring_stop | out | ref | the ring's watchdog (section 5) |
| range_limit | out | ref | tracking has reached the end code of its range and the fine path carries on alone |
| l1_0 .. l4_7 | out | 400 to 800 MHz | lane k, phase n (phase n+1 lags phase n by 45 degrees; lane 4 is the farthest, 600 um); each loaded with 20 fF in every bench |
| vdd_ring, vdd_bias, vdd_div, vdd_refbuf, vdd_spine, vss | supply | | 1.8 V (1.71 to 1.89 V) and ground. rp_core takes its supply in one pin a block group (the ring; bias, pump and window comparators; counter, PFD and taps; reference buffer; spine), all at the same 1.8 V, with vss common; rp_ctrl's cells run on the same 1.8 V |

### Between rp_core and rp_ctrl

| signal | from to | domain | meaning |
|---|---|---|---|
| ring_en | ctrl to core | ref | low: the counter in reset and the ring held at rest |
| rng[1:0] | ctrl to core | ref | current range (0 slowest, 3 fastest) |
| th[7:0] | ctrl to core | ref | varactor code lines, thermometer: code k = th[k-1:0] high; code 0 fastest, 8 slowest |
| slow | ctrl to core | ref | code lines' slow ramp (tracking); low during the search (fast lines) |
| open_n | ctrl to core | ref, falling edge | low: stage 1's select held on the reference and the counter held (align); changes on ref's falling edge |
| inj_en | ctrl to core | ref | injection enabled (rp_div8 forces sel off while it is low); forced low by lor and ring_stop |
| cp_en | ctrl to core | ref | pump enabled; forced low by lor and ring_stop |
| preset | ctrl to core | ref | vctrl driven to the preset level selected by psel |
| psel[3:0] | ctrl to core | ref | preset level vlo + k (vhi - vlo) / 8 for psel = k (0 vlo, 4 vmid, 8 vhi; 9 to 15 act as 8) |
| ics[2:0] | ctrl to core | ref | pump current, (ics + 1) iref each way |
| near | core to ctrl | ref (sampled) | the PFD's last comparison had its two edges within about 50 ps; settles within 1 ns of the later edge; sampled on ref's rising edge by rp_lockdet |
| vc_lo, vc_hi | core to ctrl | asynchronous | window comparators: vctrl below vc_lo's trip, above vc_hi's; two flops into ref |
| div128 | core to ctrl | ring / 128 | the counter's prescaler output (at most 12.5 MHz in every band); two flops into ref |
| skip | core to ctrl | held to ref's next rising edge | a cycle's injection was skipped because the reference was already high as the select would open; two flops into ref |

rp_ctrl's clock port is named ref_clk in the RTL and ref in the cell interfaces; it is the one
reference. The co-simulation wrapper rp_ctrl_cosim packs the same ports into one input and one
output vector for d_cosim (Rockphase: cell interfaces and conventions, section rp_ctrl).

## 4. Operating conditions and corners

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V (1.8 V +-5 %) |
| temperature | -40 to 125 C |
| reference | 50 to 100 MHz |
| output | 8 x the reference, 400 to 800 MHz; eight phases to four lanes, 20 fF per phase per lane |

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss | ss | 1.71 V | 125 C | resistance and capacitance high |
| ff | ff | 1.89 V | -40 C | resistance and capacitance low |
| crossing: slow and cold | ss | 1.71 V | -40 C | as ss (run once, outside CI) |
| crossing: fast and hot at low supply | ff | 1.71 V | 125 C | as ff (run once, outside CI) |

The sign-off rows run at tt, ss and ff; the crossings were run once for each block's shortest
bench (section 10).

## 5. Modes and start-up sequence

Read from rp_ctrl's RTL. Times are in reference cycles unless said; rp_ctrl's parameters as
built: T_RESET 8, T_FREE 4, T_PRESET 24, T_ALIGN 4, T_LOCK 512, T_HELD 64, T_HOLDOFF 8192,
T_STOP 64.

| state (STAT0 code) | what the IP does | leaves |
|---|---|---|
| RESET (0) | ring_en low (counter in reset, ring at rest), preset high at vmid (psel 4), cp_en, inj_en and slow low; range 2, code 8 (or the forced band) | after 8 cycles to FREE |
| FREE (1) | ring_en high: the ring starts from rest, with no kick | after 4 cycles to RANGE, or to FPRESET with force_band |
| RANGE (2) | counts reference cycles over 2 << M div128 periods (target 32 << M) at code 8: range 2, then 3 or 1, then the range below at code 0; picks the highest range whose code 8 is not above 8 fref, or the range below where that puts the target nearer code 4. Each count starts a whole div128 period after the range changes | to CODE, or to FAIL, cause 1 (reference too slow) when range 0 at code 8 is still faster than 8 fref |
| CODE (3) | binary search over codes 0 to 8 from code 4, counts over 4 << M div128 periods (target 64 << M), then the nearer of the two bracketing codes | to CAL, or to FAIL, cause 2 (reference too fast) when range 3 at code 0 is still slower than 8 fref |
| CAL (4) | gain calibration: vctrl preset to vlo (24 cycles), count; to vhi (24 cycles), count; rp_gaincal takes the half of the window that holds the target (with the search's count at vmid) and sets ics so that alpha Icp / C_int is near 10.6 V^-1 us^-1, and the preset level psel by interpolation | to PRESET |
| PRESET (5) | vctrl preset to the calibrated level for 24 cycles | to ALIGN |
| ALIGN (6) | inj_en high, cp_en low; open_n low for 4 cycles (stage 1 follows the reference, the counter held), released on a falling ref edge, so the next rising edge starts the ring aligned | to ACQ with inj_en, cp_en and slow high and preset low |
| ACQ (7) | the loop pulls in; rp_lockdet counts near | to TRACK on lock; back to ALIGN (vctrl kept) on a skipped injection; after 512 cycles without lock, the search once more from RESET (STAT1 retried), and after a second timeout to FAIL, cause 3 |
| TRACK (8) | locked. Re-centring: vc_hi held for 64 cycles steps the code one faster, vc_lo held for 64 one slower, through the slow code lines; after a step vc_lo and vc_hi are ignored for 8192 cycles (82 us at 100 MHz, 164 us at 50 MHz). Never across ranges: at code 0 or 8 range_limit rises instead (cleared when neither comparator is tripped). recentre_hold freezes re-centring | on loss of lock, vctrl preset to vmid and the search again from RESET |
| FAIL (9) | cal_fail high; ring running, vctrl preset at vmid, pump and injection off | only by writing enable to 0 (or rst_n) |
| HOLD (10) | loss of reference: ring free-running, vctrl held (preset low, pump and injection off) | when lor clears, the whole sequence again from RESET |
| FPRESET (11) | forced band: vctrl preset at the forced psel for FWAIT + 1 cycles, the forced ics | to ALIGN |

**Cold start.** With enable at its reset value (1), the sequence runs from rst_n's release with no
write: RESET, FREE, RANGE, CODE, CAL, PRESET, ALIGN, ACQ, TRACK. At a 50 MHz reference it locks in
13.16 us at tt, 13.26 at ss and 13.50 at ff (row lock_time, section 7).

**Forced band.** Write FBAND, FGAIN and FWAIT, then CTRL = 0x03, within the first 8 reference
cycles after rst_n rises (the RESET state reads the forced band), or write CTRL = 0x00 first,
which holds the sequencer in RESET, and CTRL = 0x03 last. The sequencer then runs 8 cycles with
ring_en low, 4 of free run, FWAIT + 1 of preset at the forced psel and ics, the align step, and
acquisition. The loop bench's transistor runs start this way.

**Loss of reference.** A flop toggled by the reference once a div128 period is watched by a
detector clocked by div128: two div128 periods with no toggle raise lor (between two and three
div128 periods after the reference stops: 320 to 480 ns with the ring at 800 MHz, longer as the
ring slows). lor forces inj_en and cp_en low directly, without the reference clock, so vctrl is
held and the ring free-runs. Two div128 periods with the reference back clear it, and the
sequencer restarts from RESET with the band search. In the whole-loop runs W-8123834 (reference
stopped low or high at tt, the run going on for 240 ns after the stop) the ring free-ran and
div128 kept toggling, but the gated PFD saw ring edges alone and pumped vctrl from 0.923 V down
to 0.222 V (stopped low) and 0.436 V (stopped high); lor had not acted by the run's end. lor and
its recovery are shown only by the logic bench (RTL around the model, CI): its cases
lor_ref_stopped_low and lor_ref_stopped_high check lor within three div128 periods, inj_en and
cp_en low while it lasts, its clearing within three periods of the reference's return, and the
relock.

**Ring stop.** A reference-clocked watchdog raises ring_stop when div128 has no rising edge for
64 cycles while the ring is enabled (a stalled ring; the logic bench's case ring_stalled, CI). ring_stop forces inj_en and cp_en low and,
except in FAIL, restarts the sequence from RESET; the restart holds the ring, which clears
ring_stop, so the flag lasts about two cycles.

**Enable.** Writing enable = 0 holds the sequencer in RESET and clears the cause and retried;
writing it back to 1 starts a cold start (or the forced start, with force_band).

**Reference outside 50 to 100 MHz.** rp_ctrl's only time base is the reference, so it flags a
reference only when no band reaches eight times it (FAIL, cause 1 or 2). The search runs at vmid,
where the bands span 337 MHz to 1.03 GHz at tt (312 to 849 MHz at ss, 388 MHz to 1.29 GHz at ff;
rows vmid_cover_low and vmid_cover_high), so at tt only a reference below about 42 MHz or above
about 129 MHz can end in cal_fail; a 45 or 110 MHz reference locks (section 10,
ref_out_of_range).

## 6. Register map

Read from the register block rp_regs inside rp_ctrl: 4-bit address, 8-bit data. A write takes
effect on the rising ref edge with reg_we high; writes to the read-only addresses are ignored.
Reads are combinational. Bits not listed read 0; addresses 0x4 to 0x7, 0xE and 0xF read 0x00.

| addr | name | access | bits | field | reset | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | read/write | [0] | enable | 1 | 0 holds the sequencer in RESET and clears cause and retried; a cold start needs no write |
| | | | [1] | force_band | 0 | 1: skip the search and calibration, use FBAND and FGAIN |
| | | | [2] | recentre_hold | 0 | 1: no re-centring steps while tracking |
| | | | [4:3] | M | 0 | the counts run over 4 << M div128 periods (code and gain steps; target 64 << M reference cycles) and 2 << M (range steps) |
| | | | | | reads 0x01 | |
| 0x1 | FBAND | read/write | [1:0] | range | 0 | forced current range |
| | | | [5:2] | code | 4 | forced varactor code; a write above 8 is held at 8 |
| | | | | | reads 0x10 | |
| 0x2 | FGAIN | read/write | [3:0] | psel | 4 | forced preset level (9 to 15 act as 8 in the pump) |
| | | | [6:4] | ics | 3 | forced pump current |
| | | | | | reads 0x34 | |
| 0x3 | FWAIT | read/write | [7:0] | wait | 8 | preset time in forced mode, FWAIT + 1 reference cycles |
| 0x8 | STAT0 | read | [3:0] | state | 0 | sequencer state (section 5) |
| | | | [4] | lock | 0 | as the lock pin |
| | | | [5] | cal_fail | 0 | as the cal_fail pin |
| | | | [7:6] | cause | 0 | 1 reference too slow, 2 reference too fast, 3 no lock after the retry; kept until enable is written 0 or reset |
| 0x9 | STAT1 | read | [0] | lor | 0 | as the lor pin |
| | | | [1] | ring_stop | 0 | as the ring_stop pin |
| | | | [2] | range_limit | 0 | as the range_limit pin |
| | | | [3] | vc_lo | 0 | window comparator, after its two flops |
| | | | [4] | vc_hi | 0 | window comparator, after its two flops |
| | | | [5] | retried | 0 | the lock timeout has retried the search once since the last lock |
| 0xA | BAND | read | [1:0] | range | 2 | current range in use (changes during the search) |
| | | | [5:2] | code | 8 | varactor code in use |
| | | | | | reads 0x22 | |
| 0xB | GAIN | read | [2:0] | ics | 3 | pump current in use |
| | | | [6:3] | psel | 4 | preset level in use |
| | | | | | reads 0x23 | |
| 0xC | NLO | read | [7:0] | count at vlo | 0 | the calibration's count at vlo, reference cycles over 4 << M div128 periods, capped at 255 |
| 0xD | NHI | read | [7:0] | count at vhi | 0 | the same at vhi |

Two things a user should know, as built: FGAIN (written) holds psel in [3:0] and ics in [6:4],
while GAIN (read back) holds ics in [2:0] and psel in [6:3]. NLO and NHI are capped at 255 while
the target count is 64 << M, so with M of 1 or more the count at vlo (the slower end) can read
255 instead of its value.

## 7. Electrical characteristics

Every row of the specification and the project's own rows. Min, typ and max are over tt, ss and
ff (typ is tt); a row held at one corner gives that corner only. Run CI and source schematic
unless the row says otherwise. Met means met at every corner the row holds.

### Tuning (osc bench, schematic, CI)

| row | limit | min | typ | max | worst at | met |
|---|---|---|---|---|---|---|
| range_low: lowest frequency reached (slowest band, vctrl at vlo) | <= 400 MHz | 138.8 | 141.8 | 163.0 | ss | met |
| range_high: highest frequency reached (fastest band, vctrl at vhi), schematic ring | >= 800 MHz | 905.0 | 1118.1 | 1414.6 | ss | met on the schematic |
| range_high on the drawn delay line (its fastest band, range 3 code 0, vctrl at vdd; L-b63b6f7, extracted) | >= 800 MHz | 452.8 | 554.7 | 698.7 | ss | missed at every corner |
| band_overlap: worst overlap of adjacent bands, share of the lower band's fine range | >= 1/3 | 0.684 | 0.728 | 0.821 | ss | met |
| coarse_step: worst deviation of a code step from its range's mean | <= 25 % | 1.86 | 3.30 | 4.50 | ff | met |
| fine_span: fine range of the vctrl window in coarse steps, worst band | >= 3 | 4.67 | 7.10 | 9.08 | ss | met |
| vmid_cover_high (project row): fastest band at vmid | >= 800 MHz | 849.4 | 1030.7 | 1290.0 | ss | met |
| vmid_cover_low (project row): slowest band at vmid | <= 400 MHz | 311.9 | 337.0 | 387.7 | ff | met |
| osc_start (project row): every band starts from rest at vctrl 0 V and vdd (1 = all) | >= 1 | 1 | 1 | 1 | | met |

### Locked loop at 800 MHz (loop bench, schematic, C-c9e24e1)

The loop bench runs in the specification's two-run form: a settling run from reset to
rp_lockdet's lock with rp_ctrl co-simulated (forced band), the pump, PFD, window comparators,
bias and reference buffer on transistors and the ring and its dividers behavioural, fitted to the
band's osc runs at that corner; then a locked run of the whole rp_core on transistors for 59.75
reference cycles, started in lock, with a 60 ps reference step 50 cycles after the align step's
release. The locked run's window starts where the injected-cycle error has settled (its
three-cycle mean within 1 ps over every five cycles in a row, up to the step) and ends at the
step; the rows below but lock and power are read from it.

| row | limit | min | typ | max | worst at | met |
|---|---|---|---|---|---|---|
| lock_typical: reaches and holds lock (1 = locked), tt | >= 1 | | 1 | | | met |
| lock: the same at every corner | >= 1 | 1 | 1 | 1 | | met |
| locked_settled (project row): the window starts where the injected-cycle error has settled (1) | >= 1 | 1 | 1 | 1 | | met: from 20 / 42 / 31 cycles after the release at tt / ss / ff |
| injected_error: injected-cycle period error against the mean of the other seven | <= 25 ps | 40.7 | 40.7 | 76.9 | ff | missed at every corner (ss 44.4) |
| cycle_error (project row): worst cycle against the mean period | <= 25 ps | 35.7 | 35.7 | 67.3 | ff | missed at every corner (ss 50.6) |
| phase_spacing_locked: worst adjacent spacing error at lane 4, locked | <= 8 ps | 4.40 | 4.40 | 11.76 | ss | missed at ss (11.76) and ff (8.76) |
| power: supply power locked at 800 MHz, spine and lanes included, tt | <= 20 mW | | 13.60 | | tt | met |
| model_agreement: model against transistors on a reference phase step | <= 20 % | 29.4 | 49.8 | 64.7 | ss | missed at every corner (ff 29.4) |

Operating points of the locked run (C-c9e24e1):

| | tt | ss | ff |
|---|---|---|---|
| band (range, code), from the search's rule | 3, 6 | 3, 1 | 2, 6 |
| band at vlo / vmid / vhi (MHz) | 546 / 786 / 867 | 672 / 816 / 870 | 343 / 785 / 941 |
| psel, ics (gain calibration) | 5, 3 | 4, 1 | 4, 2 |
| vctrl in lock | 0.934 V | 0.830 V | 0.960 V |
| settling run: lock after the align step | 255 ns | 355 ns | 205 ns |
| locked run: window, cycles after the release | 20 to 50 | 42 to 50 | 31 to 50 |
| t3 after ref_t in the window (the PFD's static error) | 25.8 ps | 20.9 ps | 17.8 ps |
| periods after the injection (ps) | 1214, 1286, 1249, 1249, 1252, 1251, 1250, 1250 | 1289, 1301, 1233, 1234, 1237, 1235, 1235, 1235 | 1183, 1310, 1247, 1250, 1256, 1250, 1252, 1252 |
| select opens / closes about the reference edge | -404 / +302 ps | -325 / +410 ps | -461 / +225 ps |
| narrowest pulse on the ring nodes and select | 556 ps | 604 ps | 504 ps |
| first error after the 60 ps step, transistors / model | -89.9 / -60.0 ps | -63.8 / -59.7 ps | -66.1 / -60.0 ps |
| supply power (row at tt only) | 13.60 mW | 11.94 mW | 14.37 mW |

### Phase spacing before trim (spacing bench, schematic, CI)

The free-running ring at 800 MHz (+-1 %) with the core's loads on every node and the whole spine,
lane 4's edges over 16 cycles after 20 ns from rest in the runs below. Since commit faf05bc the bench
reads 4 cycles after 10 ns (the 10 ns at a 25 ps step cap, the cycles at 6.25 ps from that run's last
node voltages) and searches its band and vctrl on 14 ns decks at a 25 ps cap. Against the bench of
commit 75ad973 at tt, ss and ff (nominal devices) and on samples 1, 2 and 20 it moves err_ps by at
most 0.02 ps, e0..e7 by at most 0.03 ps, err_node_ps by at most 0.02 ps, spine_mw by at most
0.2 % and node_slope_mv_ps by at most 0.04 mV/ps, with the same band everywhere and f_mhz 0.6 MHz
lower to 1.5 MHz higher (the search stops anywhere within its 0.3 %, and its 25 ps decks read about
0.15 % slow); tt by `signoff sim`, the others by the bench's own runs with
signoff's headers, schematic, outside CI. Commit 5aa396a runs the search in one ngspice and reads the
same figures at each of those six.

| row | limit | min | typ | max | worst at | met |
|---|---|---|---|---|---|---|
| phase_spacing_corners: nominal devices | <= 8 ps | 3.66 | 4.23 | 6.24 | ff | met |
| phase_spacing: worst of 20 fixed-seed mismatch samples at tt | <= 8 ps | 10.9 | median 15.9 | 33.8 | sample 20 | missed (every sample over 8 ps) |
| phase_spacing_stretch (stretch): the same samples | <= 5 ps | 10.9 | median 15.9 | 33.8 | sample 20 | missed (stretch, gates nothing) |

The same bench reads the ring's own nodes at 2.86, 1.90 and 4.36 ps at tt, ss and ff with nominal
devices (its figure err_node_ps); the taps and the spine add the rest. The spacing bench on
commit a1252a6 (S-a1252a6) read a worst sample of 35.6 ps.

### Loop dynamics and lock (model bench, model, CI)

The model is fitted at each corner to the schematic's block simulations made in the same bench
run (the ring's own deck, the pump, window comparators and code-line decks); the loop transfer is
read over references of 50 to 100 MHz and the bands they use.

| row | limit | min | typ | max | worst at | met |
|---|---|---|---|---|---|---|
| bandwidth_low: least -3 dB bandwidth | >= 0.8 MHz | 0.261 | 0.497 | 0.631 | ff | missed at every corner |
| bandwidth_high: greatest -3 dB bandwidth | <= 5 MHz | 4.14 | 4.81 | 6.53 | ff | missed at ff |
| bandwidth_ref: greatest bandwidth over its reference | <= 0.1 | 0.0828 | 0.0962 | 0.1305 | ff | missed at ff |
| peaking: of the closed-loop transfer, with the fitted bias and pump delays | <= 1 dB | 0 | 0 | 0 | | met |
| recentre_error: worst injected-cycle error while a re-centring step ramps in | <= 25 ps | 13.0 | 33.2 | 321 | ss | missed at tt and ss; met at ff (make fits of commit 61ed83d, after the case's step took rp_ctrl's direction; CI 7cf9a43 read 270.7 at ff) |
| lock_time: reset release to lock at 50 MHz, band search included (RTL closed around the model) | <= 15 us | 13.16 | 13.16 | 13.50 | ff | met |
| jitter_transfer (stretch): peaking of the reference-to-output jitter transfer over the eight edges | <= 1 dB | 3.47 | 3.97 | 5.19 | ff | missed (stretch, gates nothing) |

The model's figures other than recentre_error are equal in `make fits` of commit 61ed83d (model
bench at each corner, schematic) and in the CI run.

peaking reads 0 dB at every corner: the loop is first order and sampled (the Rockphase
architecture, Loop). The planted fault cp_integrator_small (the integrator at about a third of its
capacitance) moves that row to 7.0 dB at ff (CI), so the row responds to a loop gain that is too
high.
The loop gain per reference cycle g spans 0.036 to 0.455 at tt, 0.042 to 0.398 at ss and 0.021
to 0.592 at ff over the references and bands.

### Logic (RTL, CI)

| row | limit | figure | met |
|---|---|---|---|
| logic_bench: failed checks of the self-checking cocotb bench around the model, calibration-failure case included | 0 | 0 failures: 36 cases, 205 checks, 9 listed misses (section 10), among them both calibration-failure cases | met, with the calibration-failure cases as listed misses |
| logic_reset: outputs unknown after reset (Icarus) | 0 | 0 of 218 checks | met |
| flow_violations: routing DRC, antenna and unrouted nets after the stock flow | 0 | 0 (F-586c678, routed) | met |
| flow_slack_slow: worst setup or hold slack at the slow corner, 5 % derate | >= 0 ns | +0.499 ns, setup (F-586c678, routed, extracted parasitics) | met |
| flow_slack_fast: the same at the fast corner | >= 0 ns | +0.156 ns, hold (F-586c678) | met |

### Random jitter

| row | limit | figure | met |
|---|---|---|---|
| jitter: random jitter, 10 kHz to 50 MHz at 800 MHz, worst corner, an estimate | <= 8 ps rms | 1.65 / 1.71 / 2.93 ps at tt / ss / ff, worst ff (N-0a71023, schematic, an estimate from simulated sensitivities and device noise) | met |
| jitter_stretch (stretch) | <= 6 ps rms | 2.93 ps at ff (the same run) | met |

### Power

Supply power locked at 800 MHz with the spine and the lane loads: **13.59 mW at tt** (loop bench,
locked run, schematic, CI; limit 20 mW at tt), 11.97 mW at ss and 14.35 mW at ff (the same bench's
figure; the row holds tt only). rp_ctrl is not on transistors in that run (its outputs are held
at the forced sequence's levels), so the logic's power is not in it.

| part | tt | ss | ff | run |
|---|---|---|---|---|
| ring alone near 800 MHz (osc bench, at 789, 816, 786 MHz) | 2.86 mW | 3.03 mW | 2.77 mW | CI, schematic |
| spine with its lane loads, free-running ring at 800 MHz (spacing bench) | 7.56 mW | 6.95 mW | 8.26 mW | CI, schematic |
| the rest (bias, reference buffer, taps, counter, PFD, pump, comparators), by difference | about 3.2 mW | | | CI; a difference between benches whose boundaries need not match, not a measurement |

The architecture's budget of the second cut is about 17 mW: ring 5 (on the drawn loads),
bias, pump and comparators 0.6, counter, PFD and taps 2.0, reference buffer 0.4, spine about 9
(the first cut's was about 14: ring 2.5, spine about 9.5). The loop bench now prints the locked
run's power by block group, each of rp_core's supply ports read through its own 0 V source in the
bench (design review R4-6). Its split is not in the CI run behind these tables; `signoff sim` of
the loop bench at tt on commit a523fba (schematic, outside CI; its other locked figures within
0.1 ps and 0.5 points of the CI run's, power_mw 13.59 mW) reads:

| block group (rp_core's supply port) | tt | budget |
|---|---|---|
| ring: stages, arrays, code drivers, replica bias (vdd_ring) | 3.85 mW | 5 (on the drawn loads) |
| bias, pump, window comparators (vdd_bias) | 0.33 mW | 0.6 |
| counter, PFD, the 16 taps and the reference copies (vdd_div) | 1.78 mW | 2.0 |
| reference buffer (vdd_refbuf) | 0.068 mW | 0.4 |
| spine with its lane loads (vdd_spine) | 7.56 mW | about 9 |
| sum (equal to power_mw) | 13.59 mW | about 17 |

The ring's group in the loop reads more than the ring in the osc bench (2.86 mW near 800 MHz,
table above); the two benches' boundaries and operating points differ, and the difference is not
broken down here.

The logic's power is not estimated: the flow bench reports no power, and rp_ctrl is not on
transistors in the loop bench.

### Lock time

- Cold start at a 50 MHz reference, from rst_n's release to lock, band search and gain
  calibration included: **13.16 us at tt** (658 reference cycles; band 0,5, ics 0, psel 4),
  13.26 us at ss (band 0,4, ics 1), 13.50 us at ff (band 0,8, ics 0); limit 15 us (row lock_time;
  rp_ctrl's RTL closed around the model fitted at that corner, CI). The architecture's budget was
  about 12 us.
- On transistors, from a forced band (not a cold start): the settling run locks 255, 355 and
  205 ns after the align step at tt, ss and ff (loop bench, CI). The whole loop in one transistor
  run at tt (W-8123834) locked 345 ns after the release.

### Block figures (not rows)

Measured in the same CI run by the benches and decks named; schematic.

| figure | tt | ss | ff | bench, deck |
|---|---|---|---|---|
| reference current from rp_ibias | 10.17 uA | 11.25 uA | 10.14 uA | osc |
| fine gain d ln f / dV at the 800 MHz band | 1.00 /V | 0.19 /V | 2.17 /V | osc |
| fine gain over the vlo to vhi window, least to greatest over the bands the search can choose | 0.60 to 1.69 /V | 0.37 to 1.37 /V | 0.81 to 1.86 /V | osc |
| integrator capacitance with its wiring | 1.145 pF | 1.280 pF | 1.035 pF | model bench, pump deck |
| pump current unit (Icp = (ics + 1) unit) | 10.19 uA | 11.32 uA | 10.16 uA | model bench, pump deck |
| ladder vlo / vhi | 0.540 / 1.260 V | 0.513 / 1.197 V | 0.567 / 1.323 V | model bench, window deck |
| comparator trips vc_lo / vc_hi | 0.511 / 1.291 V | 0.479 / 1.232 V | 0.545 / 1.351 V | model bench, window deck |
| code line, fast (search) | 8.0 ns | 13.0 ns | 7.0 ns | model bench, code-line deck |
| code line, slow (tracking), 10 to 90 %, on / off | 10.3 / 9.9 us | 21.7 / 19.5 us | 6.3 / 5.8 us | model bench, code-line deck |
| bias settling time constant | 1.34 ns | 1.47 ns | 1.15 ns | model bench, ring deck |

## 8. The drawn delay line, the logic flow and the random jitter

These parts were built after the CI run behind sections 1 to 7; each figure below names its own
run.

### Drawn delay line (layout, area, extracted figures)

The delay line rp_dline (the four stages with stage 1's injection mux, the idle stage that loads
ph3 and ph7, the eight varactor arrays and rp_codedrv) is drawn in Magic by layout/rp_dline.tcl,
which places the kit's devices at the schematic's sizes and wires them by hand-chosen
coordinates: a folded ring (stages 1 and 2 on top, 4 and 3 below turned 180 degrees), each node an
m4 wire of the same length (75.6 um) beside its complement, the arrays on the node wires, the code
bus between the rows and rp_codedrv below. Figures from L-b63b6f7 (extracted):

| item | figure |
|---|---|
| area | rp_dline 49 608 um2 (299.3 x 165.8 um); rp_dstage 3469, rp_vararray 246, rp_codedrv 6466 um2 |
| DRC (the kit's KLayout deck and Magic's full rules) | 0 errors in each of the four cells |
| LVS | match: rp_dline 338 devices and 27 ports; rp_dstage 36 / 14, rp_vararray 8 / 11, rp_codedrv 94 / 19 |
| pex (capacitance only), wiring | rp_dline 4640 fF; 71 to 79 fF on each ring node, against the schematic's 5 fF estimate |
| planted layout fault (a varactor unit on the wrong code line) | caught by LVS of rp_vararray |
| fastest band of the extracted ring (range 3, code 0, vctrl at vdd) | 554.7 MHz at tt, 452.8 at ss, 698.7 at ff (bench dline) |
| at the schematic ring's 800 MHz band (range 3, code 6, vctrl 0.925 V, tt) | 424.6 MHz extracted against 800.8 schematic: 0.530 (make dline-compare's comparison, commit 1a48d0e) |
| dline_spacing (limit 8 ps at tt, ss and ff) | not measured: the extracted ring reaches 800 MHz in no band |

The extracted ring is too slow for its own row and for the loop: a ring node carries about
fifteen times the schematic's wire estimate, most of it now the devices' own geometry and
ground. Four recorded layout attempts (design failures notes) took the schematic's 800 MHz band
from 257 MHz in the first drawing to 425 MHz at tt; the rest needs fewer or smaller devices on
each node, or the ring re-centred on the extracted loads. Every transistor row in sections 5 to 7 therefore
still reads the schematic with estimated wire loads; the delay line is not put back into the loop,
and the ring is not re-centred on its extracted netlist (pending). The other analog blocks (bias,
reference buffer, PFD, pump, window comparators, counter, spine) are not drawn. Their area is
estimated from their devices (`make area`, benches/area.py, on the schematic netlists of commit
924e54e): each transistor's footprint (its fingers' diffusion with contacted source and drain and a
0.5 um frame), scaled by the drawn delay line's own ratio of area to transistor footprint (6.84:
49 608 um2 drawn, 3 624 um2 of it MIM capacitors and resistors counted as drawn), MIM capacitors and
resistors at their plates and bars, kit cells at their LEF size over 70 % placement, the spine's
eight shielded met3 phases at 1.2 um pitch over 600 um. An estimate, not a drawing:

| block | copies | estimate, um2 |
|---|---|---|
| rp_vbias | 1 | 3 923 |
| rp_ibias | 1 | 10 829 |
| rp_refbuf | 1 | 1 021 |
| rp_pfd | 1 | 1 564 |
| rp_cp (1.14 pF MIM integrator) | 1 | 14 092 |
| rp_vwin | 1 | 2 804 |
| rp_div8 | 1 | 3 498 |
| rp_spbuf (16 ring taps, 3 reference taps, 64 spine repeaters) | 83 | 15 601 |
| spine wires (met3) | 8 phases | 5 760 |
| undrawn blocks | | about 59 000 |
| with the drawn delay line | | about 109 000 |

rp_ctrl's cells are apart (next section). The scale is the first drawing's; the second cut's
compact floor plan (not in this build) would lower it.

### Logic flow (cells, area, slack)

rp_ctrl through the kit's stock OpenROAD flow (sky130hd) to routing, F-586c678: 5472 cells,
51 651 um2 of cells (taps, fillers and decaps excluded) at 35 % utilisation; 0 routing DRC, 0
antenna and 0 unrouted nets; worst slack +0.499 ns at the slow corner (setup, reg_addr to
reg_rdata; hold +0.624) and +0.156 ns at the fast corner (hold; setup +2.351), each corner's
Liberty loaded alone with parasitics extracted from the routed layout and a 5 % derate on cells
and nets; 0 slew, capacitance and fanout violations. Clocks: ref_clk at 10 ns (100 MHz, the
fastest reference) and div128 at 96 ns (about 1.3 GHz / 128, the ring's fastest band in the
search), asynchronous to each other. The kit has no Liberty at the slow corner's 1.71 V and
125 C: the flow signs ss_100C_1v60 (lower supply, cooler) and ff_n40C_1v95, both with the
platform's one nominal extraction. The flow bench runs once in CI, with no process corners
(about 24 CPU-minutes, 13.5 wall on two cores).

### Random jitter

An estimate from simulated sensitivities and device noise (ngspice has no periodic noise analysis
and its devices are silent in transient), N-0a71023, schematic. At each corner: the 800 MHz band
by the band search's rule; 20 charge kicks of 2 fC on ph1 in one transient give the ring's impulse
sensitivity, and current steps into the four bias lines its response to them; .noise (sparse
solver) at 24 points of the ring's cycle (12 in the bench since) with the ring held there gives
the delay cells' noise,
and .noise of rp_cp at the locked ics, rp_vbias with rp_ibias, a tap and rp_spine to lane 4, and
rp_refbuf the rest; the injected loop's transfer comes from the fitted model. Integrated from
10 kHz to 50 MHz at 800 MHz:

| share (ps rms) | tt | ss | ff |
|---|---|---|---|
| total, noise.rj_ps (limit 8, stretch 6) | 1.65 | 1.71 | 2.93 |
| delay cells | 0.293 | 0.356 | 0.327 |
| pump | 0.262 | 0.324 | 0.396 |
| bias (rp_vbias with rp_ibias) | 1.59 | 1.64 | 2.88 |
| tap and spine to lane 4 | 0.085 | 0.109 | 0.110 |
| reference buffer | 0.097 | 0.125 | 0.111 |
| ring jitter a cycle | 194 fs | 244 fs | 223 fs |

The bench since reads 12 points of the cycle and five noise points a decade: noise.rj_ps 1.64 /
1.72 / 2.95 ps at tt / ss / ff, delay cells 0.290 / 0.357 / 0.322 ps, ring jitter a cycle 191 / 244 /
215 fs, the other shares as above to 0.02 ps (`signoff sim` of the noise bench, commits c14a23b at
tt and 3cfd8a1 at ss and ff, schematic, an estimate).

The bias network dominates, over the architecture's planned 1.5 ps for pump and bias together.
Left out of the estimate: the pump's delay in the loop transfer, the bias lines' capacitance (the
DC sensitivity is used to 50 MHz, which reads high), stage 1's difference from the other stages,
correlations between nodes, code-line noise beyond its capacitive coupling, the timing noise of
rp_pfd, rp_div8 and the taps, and the reference's own jitter. It reads the schematic ring, not the
extracted delay line.

## 9. Plots

- Tuning curves, every range and code at vlo, vmid and vhi (osc bench, schematic, S-3ca9203, on the
  cells before the spine tap's rebalance; the range end points of that run are within 0.2 % of
  the CI figures above):
  [tt](plots/tuning_tt.png), [ss](plots/tuning_ss.png), [ff](plots/tuning_ff.png)

  ![Ring tuning at tt](plots/tuning_tt.png)

- Lock and a 60 ps reference step at 800 MHz, tt: the whole transistor loop in one run with
  rp_ctrl co-simulated (schematic; `make lock` in a clean clone of commit aff4bc4, whose cells are
  those of the 2325d9d CI run; it locked 335 ns after the align step): [lock_tt](plots/lock_tt.png)

  ![Lock at tt](plots/lock_tt.png)

- Layout of the drawn delay line (the GDS of commit 1a48d0e, drawn by `make layout-plot` with KLayout's
  Python module): [layout](plots/layout.png)

  ![rp_dline layout](plots/layout.png)

- Phase noise by source at tt (an estimate from simulated sensitivities and device noise;
  schematic; N-0a71023's tt run, drawn by `make noise-plot`): [phase_noise_tt](plots/phase_noise_tt.png)

  ![Phase noise by source at tt](plots/phase_noise_tt.png)

- Reference-to-output jitter transfer for each of the eight output edges at the operating point of
  greatest peaking (the stretch row jitter_transfer; the design review's case DR-8), model, on the
  tt fit of `make fits` of commit 61ed83d (`python3 -m benches.plots jtx tests/cases/fit_tt.json`):
  [jtx_tt](plots/jtx_tt.png)

  ![Jitter transfer at tt](plots/jtx_tt.png)

## 10. Limitations and open items

Each item of the pending list, with its figure. CI unless said; schematic unless said.

### Rows not met

- **injected_error** (limit 25 ps): missed at every corner, 40.7 / 44.4 / 76.9 ps at tt / ss / ff
  (C-c9e24e1, the settled window). Beside it t3 sits 25.8 ps after ref_t at tt, the PFD's static
  error (budget_pump_offset); its share of the injected error is not measured. Causes found and not
  mended: stage 1's select switches break-before-make on its p side, the select window opens later
  than planned before ph3, and the held injection gates share charge onto refp and refn as the pass
  gates open (reruns of the S-3ca9203 loop decks with extra probes). Five recorded attempts, each
  read in the locked run's earlier window (12 to 16 cycles after the release, before the loop had
  settled); the best, an rp_dstage as the reference's last stage, read 3.4 ps at tt and 51.3 at ss
  there but lost lock at ff (S-66768a9) and was reverted.
- **phase_spacing_locked** (limit 8 ps): met at tt (4.40 ps), missed at ss (11.76) and ff (8.76)
  (C-c9e24e1); 13.0 ps at ss with the reverted stage in the earlier window (S-66768a9); causes as
  injected_error's.
- **cycle_error** (project row, limit 25 ps): 35.7 / 50.6 / 67.3 ps at tt / ss / ff
  (C-c9e24e1). The cycle after the injection is long: stage 1's break-before-make select kicks
  its starve node, and the reference buffer's slow edge (257 ps 20-80 % on refp at tt against a
  ring node's 150, the same reruns with probes) slows stage 2. A select drive whose lines cross
  together met every locked row at ss in the earlier window (cycle 24.0 ps) but read 35.0 ps at
  tt, was not run at ff, and is not merged.
- **bandwidth_low** (limit 0.8 MHz): 0.497 / 0.631 / 0.261 MHz. The ring's fine gain spans about
  0.18 to 2.2 /V over bands and corners (at the 800 MHz band 0.19 /V at ss and 2.17 /V at ff, osc
  bench, CI), more than the pump's eight current levels can even out.
  Four recorded attempts; a 2 pF integrator with the gain read at the target's place met it at tt
  and ff in `make fits` but the transistor loop at ff did not lock on it, so it was taken back.
- **bandwidth_high** (limit 5 MHz): met at tt and ss (4.81, 4.14), missed at ff (6.53): the fine
  gain at ff reaches 2.2 /V, beyond what ics 0 brings down.
- **bandwidth_ref** (limit 0.1): met at tt and ss (0.096, 0.083), missed at ff (0.131), for the
  same reason.
- **recentre_error** (limit 25 ps): 33.2 / 321 / 13.0 ps (make fits of commit 61ed83d; met at
  ff). At tt the loop lags behind the slow code line's 15.5 us move at g 0.060 a cycle; at ss the
  case's step (ln 9/8, the architecture's largest) takes the least-gain band's slower code to at
  most 773 MHz even at vdd, so vctrl rails; with the bands' own code steps the case reads 14.2 /
  5.4 / 12.2 ps. Three recorded attempts.
- **model_agreement** (limit 20 %): 49.8 / 64.7 / 29.4 % (C-c9e24e1). The first error after a 60 ps
  step reads -89.9 ps on transistors against -60.0 in the model at tt. The injection as built is not
  linear about the lock point (the ring follows a late reference about 1.4 times and an early one
  about 0.1 times), which the model's whole reset does not hold; a model with the injection fitted
  from a block deck read 106.7 % at tt and was taken back. Three recorded attempts.
- **phase_spacing** (limit 8 ps, 20 samples at tt): worst 33.8 ps, all 20 samples from 10.9 to
  33.8 ps; nominal 4.23 / 3.66 / 6.24 ps. The pairs' sigmas are 6.8 to 12.6 ps (S-a1252a6), from
  the taps' and repeaters' mismatch against the ring's 8.2 mV/ps edge. Three recorded attempts; the
  architecture's 1.0 ps chain needs about 50 fF a tap, out of reach at this load: it needs steeper
  ring edges, a much larger tap with the ring re-centred, or the specification's later spacing
  trim.
- **flow_violations, flow_slack_slow, flow_slack_fast** and **jitter**: not in the 7cf9a43 run;
  the later clean-clone CI run of commit 2325d9d holds the flow bench and the noise bench, and
  none of their rows is on its pending list. Their figures are F-586c678's and N-0a71023's
  (section 7), all met.

### Stretch rows (printed, gate nothing)

- **jitter_transfer** (<= 1 dB): missed, 3.97 / 3.47 / 5.19 dB at tt / ss / ff. An MDLL passes the
  reference to the injected edge whole, so this transfer has no bandwidth and its peaking grows
  with the loop gain (the architecture's figures: about 0.86 dB at g = 0.1 and 2.1 dB at g = 0.24
  on the last edge); the greatest g here is 0.455, 0.398 and 0.592 at tt, ss and ff.
- **phase_spacing_stretch** (<= 5 ps): missed, worst sample 33.8 ps (phase_spacing's reason).
- **jitter_stretch** (<= 6 ps): not in the 7cf9a43 run; 2.93 ps at ff (N-0a71023), met.

### Behaviour and parts not built

- **Layout** (layout): the delay line is drawn and passes DRC, LVS and pex, and its planted
  layout fault is caught by LVS (L-b63b6f7, section 8), but its extracted ring runs at 0.53 of the
  schematic ring at tt and reaches at most 555 MHz, so it is not put back into the loop and every
  row of sections 5 to 7 reads the schematic cells with estimated wire loads. rockphase's three
  planted faults are caught (CI): vararray_reversed by coarse_step (90.4 % at ff),
  cp_integrator_small by peaking (7.0 dB at ff), holdoff_short by the logic bench (1 failure).
- **Reference outside the range** (ref_out_of_range): a 45 MHz and a 110 MHz reference lock
  instead of ending in cal_fail (the logic bench's listed misses fail_45mhz_tt and
  fail_110mhz_tt); rp_ctrl's only time base is the reference (section 5). The specification asks
  for a flagged failure. These two are the logic bench's only cases where calibration can't
  succeed, so the row logic_bench reads 0 failures with no such case passing.
- **The logic bench's listed misses** (logic_misses; 9 of 36 cases, 205 checks, 0 failures;
  `make logic-bench` on the fits of `make fits` of commit 61ed83d, the current cells, with rp_ctrl
  after its flow changes, outside CI): preset residuals of 5.81 and 5.62 % in two code-boundary
  cases and -3.06 % in the ff cold start at 50 MHz, against 3 % (nine preset levels over the
  ring's wide window); lock lost in two drift cases, when the ring drifts 10 % past vc_lo's trip
  and at a range's end before range_limit (not diagnosed); the skip case no longer skips (its
  offset needs to grow); the 45 and 110 MHz references lock; at 75 MHz the search picks the other
  code of a near tie.
- **Reference buffer as the reference's last stage** (r3_6_refbuf_bias): built and reverted (met
  injected_error at tt, 3.4 ps; ss 51.3 ps; the ff locked run did not lock); rp_refbuf keeps its
  first-cut ports.

### Design review, fourth round: not built

The fourth round (the design review, R4-1 to R4-7) reviewed the core's second cut; its fixes come
with the redesigned core. Built: R4-6, the loop bench's power by block group. Not built, each on
the pending list:

- **Select window timed by the ring** (r4_1_select_window, R4-1): sel still comes from rp_div8's
  logic delay.
- **Slope ratio** (r4_2_slope_ratio, R4-2): the osc bench's slope ratio row comes with the
  redesigned ring; the first cut's ff lock band runs 343 / 785 / 941 MHz at vlo / vmid / vhi.
- **Node slope** (r4_3_node_slope, R4-3): the spacing bench's node slope row comes with the
  redesigned ring; the first cut's ring edge is 8.2 mV/ps.
- **The node from the drawing** (r4_4_extracted_node, R4-4): the osc bench on the extracted line,
  with each node's extracted capacitance.
- **Pump offset** (r4_5_pump_offset, R4-5): up servoed to down; the present offset is -30.5 ps at
  tt and -28.2 ps at ss (budget_pump_offset).
- **Locked run length** (r4_7_locked_run, R4-7): the locked run is still 25 reference cycles with
  one step, not twelve cycles of three twin runs.

### Crossings (X-f43aeb6, once, outside CI)

| block | ss, -40 C | ff, 125 C, 1.71 V | verdict |
|---|---|---|---|
| ring (stages, arrays, drivers, bias, reference current) | iref 6.56 uA; fastest band at vmid 719 MHz, so 800 MHz only near vhi in range 3 code 0 (834 MHz at vhi); range 3 code 8 does not start from rest with vctrl at 0 V | iref 17.0 uA; slowest band at vmid 427 MHz, so 400 MHz only below vmid | misses at both, not mended: rp_ibias's temperature term (about 6.6 to 17 uA) is not spanned by the ranges |
| rp_div8 | works (select opens -257 ps, closes +459 ps at 800 MHz) | works (-338 / +361 ps) | works |
| rp_refbuf | skew 6.6 ps | skew 5.6 ps | works; its 3 ps skew budget missed |
| rp_cp preset | worst tap 44.7 mV off on the 1 pF pump (an earlier run), against half a level of 42.8 mV; 22.5 mV on the 2 pF pump since taken back | not rerun on these cells | the current pump misses half a level at ss, -40 C |
| rp_pfd, rp_vwin | an earlier run only (make pump-bench); no figure for them in the crossings document | not rerun | |
| spine | lane 4 duty-cycle error +133 ps | +30 ps | works; duty cycle off |
| the loop | not run | not run | |
| passives apart from devices | not run (the kit's corner headers move them together) | | |

### Budgets of the architecture missed

Block decks, schematic, outside CI unless said.

- PFD reset 185 to 208 ps at ss against 100 ps (a faster reset made the pump non-linear); reset x
  mismatch 3.6 ps at ss, inside its 5 ps (the PFD and pump deck).
- Pump offset -30.5 ps at tt and -28.2 ps at ss at ics 3 against the 5 ps share of the
  injected-cycle budget; cause not found (the PFD and pump deck).
- rp_refbuf's refp/refn skew of 3 ps met only at tt (13.0 ps ss, 5.8 ps ff; the reference buffer
  deck): its refn dummy is not loaded like refp's tap.
- Spine chain delay sigma 5.94 ps rising, 4.50 falling against 1.0 ps (`make spine-mc`, 20 samples
  at tt, the ring's own edge rate).
- Ring power (budget_ring_power): the second cut's budget is 5 mW at tt on the drawn loads; the
  present 2.86 / 3.03 / 2.77 mW near 800 MHz at tt / ss / ff (osc bench, CI) is the first-cut ring
  on the schematic's estimated wire loads, so the budget is not yet measured on what it is for.
- The slow code line's capacitance moves over in 10.3 us at tt (model bench, code-line deck, CI)
  against the 25 us of the re-centring plan.

### Project housekeeping (no bearing on a figure above)

- The osc bench and the model bench read the same ring with settling plans of their own.
- The loop bench's settling run taps the reference on refp directly, while rp_core taps it behind
  a copy of stage 1's pass gate (about 32 ps later at tt): a constant offset in the behavioural run.
- CI time (ci_time): the specification aims at 30 minutes; CI's `signoff run` took 38 minutes for
  the rows and 18 for the planted faults on 8 cores, and the later clean-clone CI run of commit
  2325d9d took 77.5 minutes (54 for the rockphase rows, 18.5 for its planted faults, 4.5 for the
  drawn delay line's configuration). CPU minutes a corner in CI: osc 27.8 / 26.9 /
  33.0, model 8.2 / 7.6 / 9.5, loop 17.7 / 17.3 / 24.2 at tt / ss / ff.

### Open items found with the parts of section 8

- The drawn delay line is not put back into the loop: its extracted ring runs at 0.53 of the
  schematic's and reaches at most 555 MHz at tt; dline_spacing is not measured (section 8).
- Clock-domain releases in rp_ctrl: loss of reference (div128's domain) clears rp_lockdet and
  releases it asynchronously to the reference; rp_lor's clear releases div128-domain flops
  asynchronously; rst_n has no synchroniser. The flow bounds these crossings at one reference
  period without a hold check, which does not show the releases safe (F-586c678). Not mended.
- The co-simulation gives rp_ctrl's outputs 100 ps after the clock, while the routed logic reaches
  its pins 2.2 to 5.7 ns after the rising reference edge at the slow corner (open_n 3.24 ns after
  the falling edge): the loop bench's timing of these edges is optimistic.
- The bias network's noise (1.59 / 1.64 / 2.88 ps at tt / ss / ff, N-0a71023) is over the
  architecture's 1.5 ps share for pump and bias together, though the total meets its row.
- The jitter estimate's scope (section 8, Random jitter): what it leaves out is listed there.

## 11. Sources

The Rockphase specification (sections 1 to 4 and Sign-off); the Rockphase architecture (Block
diagram, Blocks and ports, Tuning plan, Loop, Injection timing, Modes and sequences, Budgets);
Rockphase: cell interfaces and conventions (Ports, rp_ctrl, Timing contracts between cells);
rp_ctrl and rp_regs (the RTL); Rockphase: design failures (Rows still missed: the attempts' list);
Rockphase: the crossings and the review's transistor cases; the Rockphase design review; the
project's pending list; the CI run's sign-off report.
