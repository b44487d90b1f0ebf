Rockphase design review
=======================

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan; they worked concrete cases by hand and short calculations, and
nothing was simulated in the review itself. A second set of cases (R2-1 to R2-5) came from a
later reading of the plan and the specification, also without simulation. Each row gives the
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
     - div128 built in rp_div8 and shown by its bench (div8.sp); the logic bench cases at 50 and
       100 MHz with the fastest and slowest bands are not built yet (rp_ctrl, logic bench).
   * - DR-2
     - A range chosen at code 4 does not bracket the target; 17 to 30 % of references fail.
     - serious
     - Search the range at code 8, preferring the range that puts the target nearer code 4.
     - Not built yet: rp_ctrl's band search and the logic bench's reference sweep at the tt, ss
       and ff fits.
   * - DR-3
     - Search residual beyond the PFD's +-T/2 capture; an early reference makes a runt on
       stage 1.
     - serious
     - End the search on the nearer bracketing code; win spans +-T/2; skip the injection when
       ref_t is already high as sel opens.
     - Skip built in rp_div8, its decision latched at t7's rise; benches/div8.sp (stand-in taps)
       runs the reference 0.45 to 0.52 T early: the open completes, no partial sel. The loop
       bench prints the ring input's narrowest pulse at lock (ph3_min_pulse_ps). The transistor
       loop run with the reference 0.45 T early and late (pump sign) is not built yet.
   * - DR-4
     - A re-centring code step while locked throws the edge out of the window and drops lock.
     - serious
     - Slow code lines in tracking (ramp of at least 10 us), fast for the search; no range
       crossing while locked (range_limit).
     - rp_codedrv's slow mode is built: benches/osc_codedrv.sp ramps a code line over 19.8 /
       35.9 / 13.2 us (tt / ss / ff, 10 to 90 %); row recentre_error (model) and the logic
       bench's drift case are not built yet.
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
     - Row phase_spacing_locked (loop.spacing_ps from the locked transistor loop), unmet: stage
       1's ring inputs lack the idle injection-input load that stages 2 to 4 put on their
       driving nodes (ph3 and ph7 run about 45 ps early). Row phase_spacing_corners (spacing
       bench) is not built yet.
   * - DR-8
     - A peaking row on a first-order loop reads 0 whatever is built.
     - serious (partly adopted)
     - The row stays on the loop's transfer, computed with the fitted bias settling and pump
       timing; the per-edge jitter transfer is a stretch row and a datasheet plot.
     - Not built yet: model tests with a known g, row jitter_transfer.
   * - DR-9
     - Coverage and fine span assume f follows I, which a lightly starved stage does not give.
     - serious
     - Current-limited stage (starve resistance at least 6x the switch's), alpha about 0.45 /V.
     - Rows range_low, range_high, fine_span and band_overlap at every corner (osc bench); the
       osc bench prints the fine span at the slowest code of the top range.
   * - DR-10
     - The phase-spacing budget does not close on its own numbers (a coin toss over draws).
     - serious
     - Sigma per adjacent pair at most 1.9 ps (stage 1.1 ps, each spine chain 1.0 ps).
     - Not built yet: the spacing bench with 20 mismatch samples (row phase_spacing).
   * - DR-11
     - Reset width times up/down mismatch takes 10.5 ps of the injected-cycle budget.
     - minor
     - Reset times mismatch at most 5 ps.
     - benches/pfd_cp.sp prints the up/down mismatch over the window and the PFD's reset width
       at every corner: reset x mismatch 3.7 / 6.1 / 3.6 ps (tt / ss / ff), unmet at ss; row
       injected_error.
   * - R2-1
     - Re-centring issues a new code step every 64 cycles while the first still ramps over
       10 us; seven steps pile up and lock is lost.
     - serious
     - After each step, ignore vc_hi and vc_lo and restart their count until the slowest
       corner's ramp and the loop's settling have ended.
     - Not built yet: rp_ctrl's re-centring and a logic bench case with the ramp.
   * - R2-2
     - The band search runs at vmid, where ranges 1.3 apart span only 3.3x; at ss a 100 MHz
       reference ends in FAIL "too fast".
     - serious
     - Ranges about 1.42 apart, so that the bands at vmid alone cover 400 to 800 MHz at every
       corner.
     - The project's rows vmid_cover_high and vmid_cover_low (osc bench: f_mid_max_mhz,
       f_mid_min_mhz at every corner). The ranges ended about 2x apart in current, since the
       stage is not fully current-limited. Model cold starts at 50 and 100 MHz at each corner are
       not built yet.
   * - R2-3
     - A permitted search residual of 0.44 T makes the first injection skip, and the loop then
       pumps the wrong way.
     - serious
     - rp_div8 reports skip; during acquisition the controller repeats the alignment after a
       skipped injection, keeping the corrected vctrl.
     - skip built in rp_div8 (held for the eight ring cycles after a skipped injection); the
       controller's use of it and model cases with the largest residual of each sign are not
       built yet.
   * - R2-4
     - A reference that stops low holds the select window open, so the ring stops and loss of
       reference is never flagged.
     - serious
     - The window also closes from the ring input's tap (upstream of stage 1) through a
       separate delay, so the ring free-runs with the reference stopped.
     - The close is timed from t3 and t2 (upstream of stage 1) through rp_div8's drivers;
       benches/div8.sp shows sel closing and div128 toggling with the reference stopped low and
       high (stand-in taps, and a case with the downstream taps frozen). A transistor loop run
       with the reference stopped is not built yet.
   * - R2-5
     - vctrl is pumped away before lor rises, and the recovery skips the band search.
     - serious
     - When lor clears, and on every retry, restore the reset settings and run the band search
       before aligning.
     - Not built yet: rp_ctrl's loss-of-reference path and its logic bench case.
