Rockphase design review
=======================

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan; they worked concrete cases by hand and short calculations, and
nothing was simulated in the review itself. A second set of cases (R2-1 to R2-5) came from a
later reading of the plan and the specification, also without simulation, and a third (R3-1 to
R3-6) from a review of the revised tuning after the first closed loop, and a fourth (R4-1 to
R4-7) from a review of the core's second cut after the first drawing (the architecture, section
Second cut), by hand against the budgets, nothing simulated. Each row gives the
failing case, its severity, the fix (or the reason for none) and the test or run that covers it.
"Covered by" names a bench or run that exists in the project; "not built yet" names the work that
will cover it and stands in the pending list (signoff/pending) until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Band search counting an 800 MHz-class ring with reference-clocked logic aliases; every
       compare reads "too slow" and the search fails.
     - serious
     - rp_div8 gives div128 (ring / 128, at most 12.5 MHz); the controller syncs it and counts
       reference cycles over four of its periods.
     - div128 built in rp_div8 and shown by its bench (div8.sp); rp_ctrl counts reference cycles
       over four div128 periods; logic bench cold starts at 50, 75 and 100 MHz at the tt, ss and ff
       fits (cases cold_*).
   * - DR-2
     - A range chosen at code 4 does not bracket the target; 17 to 30 % of references fail.
     - serious
     - Search the range at code 8, preferring the range that puts the target nearer code 4.
     - rp_ctrl's band search (range at code 8, then the range nearer code 4); logic bench cold
       starts at 50, 75 and 100 MHz at the tt, ss and ff fits. A sweep of references in finer steps
       is not built.
   * - DR-3
     - Search residual beyond the PFD's +-T/2 capture; an early reference makes a runt on
       stage 1.
     - serious
     - End the search on the nearer bracketing code; win spans +-T/2; skip the injection when
       ref_t is already high as sel opens.
     - Skip built in rp_div8, its decision latched at t7's rise; benches/div8.sp (stand-in taps)
       runs the reference 0.45 to 0.52 T early: the open completes, no partial sel. The loop
       bench prints the narrowest pulse (min_pulse_ps). Logic bench: the 16 residual cases at each
       code boundary of range 1 (tt fit). The transistor runs with the reference 0.45 T early and
       late (make loop-dr3, whole loop on transistors, tt, commit 8123834): narrowest pulse 437 and
       469 ps, the pump's sign right in both, no skip (the crossings document). Not run at ss or ff.
   * - DR-4
     - A re-centring code step while locked throws the edge out of the window and drops lock.
     - serious
     - Slow code lines in tracking (ramp of at least 10 us), fast for the search; no range
       crossing while locked (range_limit).
     - rp_codedrv's slow mode is built: benches/osc_codedrv.sp ramps a code line over 19.8 /
       35.9 / 13.2 us (tt / ss / ff, 10 to 90 %); row recentre_error (model bench, with the
       fitted ramp); logic bench drift cases through vc_lo and vc_hi and to a range's end
       (range_limit).
   * - DR-5
     - The Johnson counter has an illegal loop (divide by 8/3) and no reset before the search.
     - serious
     - Self-correcting feedback D0 = NOR(Q3, Q2 & ~Q1); reset while ring_en is low.
     - benches/div8_illegal.sp: the counter started from each illegal state divides by eight
       within five clocks.
   * - DR-6
     - A one-cycle select window closes while ring and reference disagree: a delta-late edge on
       every injected cycle.
     - serious
     - Window from one stage after the ring input falls to three stages after it rises
       (-3T/8 .. +3T/8).
     - Row injected_error at every corner (loop bench); the loop bench prints sel's open and
       close against the reference edge at lock (sel_open_ps, sel_close_ps).
   * - DR-7
     - Extra taps load one or two ring nodes: 6 to 9 ps on one stage against 1 ps of budget.
     - serious
     - Two identical rp_spbuf taps on every node; the secondary one drives the PFD, the counter
       or an equal dummy.
     - Rows phase_spacing_corners, phase_spacing and phase_spacing_locked (spacing and loop
       benches, in the sign-off configuration). ph3 and ph7 carry a dummy stage's idle
       injection inputs like every other node (rp_ring), and every stage's injection inputs reach
       their devices through pass gates held off while deselected (rp_dstage), which took stage
       1's 50 ps slowness away: nominal 4.3 / 3.6 / 6.4 ps at tt / ss / ff (met); the 20 mismatch
       samples at tt read up to 52 ps (the spine's tap mismatch, pending); phase_spacing_locked
       4.2 ps at tt, unmet at ss and ff (pending).
   * - DR-8
     - A peaking row on a first-order loop reads 0 whatever is built.
     - serious (partly adopted)
     - The row stays on the loop's transfer, computed with the fitted bias settling and pump
       timing; the per-edge jitter transfer is a stretch row and a datasheet plot.
     - tests/test_model.py: a first-order loop's bandwidth and 0 dB peaking; a whole cycle of delay
       at g = 0.6 (5.863 dB); the per-edge transfer at g = 0.1 and 0.24 (0.869 and 2.095 dB). Rows
       peaking and jitter_transfer (stretch) from the model bench; the datasheet's plot of the
       eight edges' transfer (doc/plots/jtx_tt.png, `python3 -m benches.plots jtx`, model, tt fit).
   * - DR-9
     - Coverage and fine span assume f follows I, which a lightly starved stage does not give.
     - serious
     - Current-limited stage (starve resistance at least 6x the switch's), alpha about 0.45 /V.
     - Rows range_low, range_high, fine_span and band_overlap at every corner (osc bench); the
       osc bench prints fine_steps and the fine gain at code 8 of every range.
   * - DR-10
     - The phase-spacing budget does not close on its own numbers (a coin toss over draws).
     - serious
     - Sigma per adjacent pair at most 1.9 ps (stage 1.1 ps, each spine chain 1.0 ps).
     - benches/spacing.py with 20 fixed-seed samples (make spacing-samples): pair sigmas 1.8 to
       3.5 ps at tt (17 samples, 9.4 fF tap); a 9.4 fF tap gave a chain sigma of 1.07 / 1.12 ps
       (make spine-mc) but slowed the ring out of its range at ss, so the first-cut tap is back
       and the budget is open (pending). Row phase_spacing pending.
   * - DR-11
     - Reset width times up/down mismatch takes 10.5 ps of the injected-cycle budget.
     - minor
     - Reset times mismatch at most 5 ps.
     - benches/pfd_cp.sp prints the up/down mismatch over the window and the PFD's reset width
       (benches/pfd_cp.sp): with the redesigned PFD reset x mismatch 2.7 ps (tt) and 3.6 ps (ss),
       inside 5 ps, but the reset is 185 to 208 ps at ss against the 100 ps budget (pending); row
       injected_error.
   * - R2-1
     - Re-centring issues a new code step every 64 cycles while the first still ramps over
       10 us; seven steps pile up and lock is lost.
     - serious
     - After each step, ignore vc_hi and vc_lo and restart their count until the slowest
       corner's ramp and the loop's settling have ended.
     - rp_ctrl's hold-off after each step (8192 cycles); logic bench drift cases with the fitted
       ramp (one step per hold-off); planted fault holdoff_short (the hold-off truncated) must
       fail the logic bench.
   * - R2-2
     - The band search runs at vmid, where ranges 1.3 apart span only 3.3x; at ss a 100 MHz
       reference ends in FAIL "too fast".
     - serious
     - Ranges about 1.42 apart, so that the bands at vmid alone cover 400 to 800 MHz at every
       corner.
     - The project's rows vmid_cover_high and vmid_cover_low (osc bench: f_mid_max_mhz,
       f_mid_min_mhz at every corner). The ranges ended about 2x apart in current, since the
       stage is not fully current-limited. Logic bench cold starts at 50, 75 and 100 MHz at the
       tt, ss and ff fits.
   * - R2-3
     - A permitted search residual of 0.44 T makes the first injection skip, and the loop then
       pumps the wrong way.
     - serious
     - rp_div8 reports skip; during acquisition the controller repeats the alignment after a
       skipped injection, keeping the corrected vctrl.
     - skip built in rp_div8; rp_ctrl repeats the align step after a skip, keeping vctrl (logic
       bench case skip_realign_tt); residual cases of each sign at each code boundary (tt fit).
   * - R2-4
     - A reference that stops low holds the select window open, so the ring stops and loss of
       reference is never flagged.
     - serious
     - The window also closes from the ring input's tap (upstream of stage 1) through a
       separate delay, so the ring free-runs with the reference stopped.
     - The close is timed from t3 and t2 (upstream of stage 1) through rp_div8's drivers;
       benches/div8.sp shows sel closing and div128 toggling with the reference stopped low and
       high (stand-in taps, and a case with the downstream taps frozen). The transistor loop runs
       with the reference stopped (make loop-r24, tt, commit 8123834): the ring free-runs at 500 and
       552 MHz and div128 toggles (the crossings document). Not run at ss or ff.
   * - R2-5
     - vctrl is pumped away before lor rises, and the recovery skips the band search.
     - serious
     - When lor clears, and on every retry, restore the reset settings and run the band search
       before aligning.
     - rp_ctrl's div128-clocked detector; logic bench cases with the reference stopped high and
       low: lor, inj_en and cp_en low, recovery through the band search.
   * - R3-1
     - The fine-gain target was set from the fast end of a range; at code 8 three steps need
       more than the plan gave.
     - serious
     - Target from the step at code 8 of every range that holds 400 to 800 MHz, with 20 %
       margin; ranges' ratio in frequency below the codes' span.
     - Rows fine_span and band_overlap at every corner; the osc bench prints fine_steps_c8_rN,
       gain_c8_rN_per_v and the gain needed at code 8 of each range.
   * - R3-2
     - One pair ratio for every range drives range 0 towards the stall, and a stalled ring stays
       stalled.
     - serious
     - Fix as built differs from the third round's plan: the pair keeps one ratio (0.5) on its
       own bias lines and vctrl trims the main current alone (the pair's starve proved a weak
       lever, failures notes); the fourth round took the pair at a fixed share into the plan
       (the architecture, section Second cut). Every band must start from rest with vctrl at
       0 V and at vdd; ring_stop watchdog; a loss of lock while tracking presets vctrl and reruns
       the search.
     - Project row osc_start (osc bench, every band, vctrl at 0 V and at vdd, every corner);
       logic bench cases ring_stalled and lock_lost_while_tracking. The start at the fast-cold
       crossing is not run yet.
   * - R3-3
     - No fixed pump holds the bandwidth rows over iref's and alpha's spread.
     - serious
     - Gain calibration after the code search (counts at vlo and vhi, 3-bit pump current ics).
     - Rows bandwidth_low, bandwidth_high, bandwidth_ref and peaking from the model bench with the
       calibration applied as rp_ctrl applies it; benches/pfd_cp.sp prints the current per ics.
       The redesigned ring's fine gain spans 0.18 to 2.1 /V over bands and corners, more than
       ics's eight levels hold (pending).
   * - R3-4
     - The search residual can fall outside the injection window; a skipped injection then pumps
       the wrong way.
     - serious
     - vctrl preset by interpolation between the calibration's counts to one of nine levels
       (rp_cp's psel); a reference already high when win opens gives a full-width up; the align
       step repeats after a skip.
     - Logic bench residual cases (every case locks; with the redesigned ring's wider fine range
       two cases leave a preset residual of about 6 %, listed misses, pending); pfd_cp bench's
       full-width-up case (+549 / +542 ps at tt for a reference 1 and 3 ns early); preset bench
       (level error and settling). The transistor runs of DR-3 at tt (make loop-dr3).
   * - R3-5
     - Re-centring steps stack during the code-line ramp.
     - serious
     - Hold-off longer than the ramp after each step; constant-current ramps of at least 25 us.
     - Row recentre_error (model bench, fitted ramp); logic bench drift cases; fault holdoff_short.
       The ramp measures about 10 us (10 to 90 % of the capacitance, tt) against 25 us (pending).
   * - R3-6
     - The reference buffer's last stage had no bias, so refp's slew follows the ring in one range
       only.
     - minor
     - rp_refbuf takes the ring's four bias lines, loaded like a ring node.
     - Built as an rp_dstage last stage in rp_core and reverted (the ff locked run lost lock;
       design failures notes): rp_refbuf keeps its first-cut ports (pending, r3_6_refbuf_bias); row
       injected_error at every corner (unmet at each). Stage 1 now receives refp
       and refn through its injection pass gates, and ref_t is tapped behind a copy of them
       (rp_core).
   * - R4-1
     - The select window can't sit at +-3T/8 from a fixed logic delay: the first cut's select path
       lagged its ring event by 199 ps at tt and 329 ps at ss (about 130 at ff), wider than the
       156 ps slot at 800 MHz; keyed a stage earlier for ss it opens 183 ps early at ff and
       400 MHz.
     - serious
     - The counter arms the window a cycle ahead; both edges of sel come from ring nodes through a
       starved stage on pbias/nbias loaded like a ring node, so they track the ring's own delay.
     - Not built yet (pending, r4_1_select_window): sel still comes from rp_div8's logic. The loop
       bench prints sel's open and close against the reference tap (sel_open_ps, sel_close_ps),
       not at stage 1's gates against the ring input; the ff 400 MHz locked run and the DR-3 run
       at ff come with the ring-timed select.
   * - R4-2
     - The gain is calibrated at one point but the loop roams the window: with a 2:1 slope over
       the window, ics lands a step off and g reaches 0.047 (0.76 MHz) at 100 MHz or 5.4 MHz at
       50 MHz.
     - serious
     - d ln f / dV within 1.7:1 over vlo..vhi; fine span three to five coarse steps; ics from the
       vlo and vhi counts already taken; the bandwidth rows and peaking read over vctrl from vc_lo
       to vc_hi in every band.
     - The osc bench's row fine_slope_ratio (each band's slope ratio over vlo..vhi, the worst of
       the bands that hold 400 to 800 MHz); unmet on the first cut's ring (pending,
       rockphase:spec:fine_slope_ratio). Not built: the model rows over vc_lo..vc_hi and the
       logic bench's ics at both slope extremes.
   * - R4-3
     - Chains of 1.4 ps leave the spacing row to chance: 2.26 ps a pair puts the median worst of
       28 pairs in 20 samples at 8.3 ps; a third of seeds pass.
     - serious
     - Pair sigma <= 1.9 ps at tt (chains <= 1.1 ps); edges >= 10 mV/ps at a ring node; a tap
       that reads outp against outn, its input capacitance inside the node's device budget.
     - The spacing bench's row node_slope (each node's rising and falling edge slope at 800 MHz,
       the least of them, tt); unmet on the first cut's ring (pending, rockphase:spec:node_slope).
       Not built: the tap that reads outp against outn (pending, r4_3_differential_tap). The first
       cut's pair sigmas are 6.8 to 12.6 ps (row phase_spacing).
   * - R4-4
     - The ring would be sized on a node the layout is budgeted not to have: sized on 50 + 75 fF
       and drawn to 80 fF the codes span 1.70x, the steps run +15 % to -13 % and the fine span
       falls to 2.7 steps.
     - serious
     - One number for the node: stage and array drawn first, C_0 read from the extraction, units,
       range ratios, fine slope and pump levels sized from the extracted sweep; the schematic's
       estimate on a node is the drawn figure.
     - The osc bench on the extracted line (step_dev_pct, fine_steps) at each corner, with each
       node's extracted capacitance printed: not built yet (pending, r4_4_extracted_node; the first
       drawing's line is too slow for it, pending layout).
   * - R4-5
     - The pump's static offset is its reset width times its mismatch: a 185 to 208 ps reset at
       ss with up and down 15 % apart gives the first cut's -30 ps; even 5 % gives 20 to 35 ps
       against the 5 ps share of the injected-cycle budget.
     - serious
     - Up matched to down within 2.5 % at every vctrl from vlo to vhi (the up current servoed to
       the down current at the present vctrl), and the reset as short as a clean pulse allows.
     - Not built yet (pending, r4_5_pump_offset; the present offset is budget_pump_offset's): the
       pump bench's mismatch at vlo, vmid and vhi, the PFD bench's reset width at each corner and
       the loop bench's static offset beside inj_err_ps come with the servoed pump.
   * - R4-6
     - The counter, PFD and taps take more than 1 mW: 16 taps at 800 MHz switching 25 fF each take
       1.04 mW alone, 1.5 to 2 mW with the counter, prescaler and short-circuit current.
     - minor
     - 2 mW for them in the power budget (the architecture, section Budgets); dummy loads on the
       secondary taps no larger than what they match.
     - loop.power_mw split by block: rp_core has one supply port a block group, the loop bench
       ties each to the supply through its own 0 V source and prints power_ring_mw,
       power_bias_mw, power_div_mw, power_refbuf_mw and power_spine_mw beside the total (signoff
       sim of the loop bench at tt on commit a523fba, schematic: 3.85, 0.33, 1.78, 0.068 and
       7.56 mW, summing to power_mw's 13.59). The secondary taps' loads were not changed.
   * - R4-7
     - A locked run of 3/g cycles is longer than the whole loop it stands for: 90 to 190 reference
       cycles, over 60 minutes a corner.
     - minor
     - About twelve cycles started in lock (vctrl by a bisection of the band's own osc deck,
       corrected by the static offset); three twin runs side by side (no step, +30 ps, -30 ps),
       each response the difference between a stepped run and the twin.
     - Not built yet (pending, r4_7_locked_run): the locked run is 59.75 reference cycles from
       the settling run's vctrl, its window from where the injected-cycle error has settled (row
       locked_settled), with one 60 ps step; the loop bench prints cpu_min.
