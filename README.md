# Rockphase

Rockphase is a multiplying DLL for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It takes a
50 to 100 MHz reference, multiplies it by eight to 400 to 800 MHz, and drives eight phases 45
degrees apart down a 600 um repeater spine to the four receive lanes of a serial-link chip (20 fF
per phase per lane). Its technique: a four-stage pseudo-differential ring into which the
reference is injected every eighth cycle, tuned by thermometer-coded pfet_01v8 varactor units
sized for equal frequency steps (coarse), a two-bit current range (coarse) and the charge pump's
control voltage trimming the stage current (fine).

```
            ref
             |
        [rp_refbuf]--refp/refn--------------------------------+ injection
             | ref_t (rp_spbuf tap)                           v
             v                    +--[rp_dstage 1]--[2]--[3]--[4]--+ ring, crossed feedback
        [rp_pfd]<--fb_t (t3)------|   ^sel,seln   every node: rp_vararray (8 units)
          ^win  |up/dn, near      |               + two identical rp_spbuf taps
          |     v                 +--------------------------------+
        [rp_div8]<--taps t0..t7 [rp_cp, 3 pF MIM]--vctrl--[rp_vbias]--pbias/nbias--> stages
          | sel seln win skip      ^cp_en preset       |       ^rng[1:0]   ^iref [rp_ibias]
          | div128 (ring/128)      |                   +--[rp_vwin]--vc_lo, vc_hi, vmid
          v                        |                [rp_codedrv]<--th[7:0], slow
      rp_ctrl (logic, not built yet): sequencer, band search, re-centring, rp_lockdet,
      loss of reference, registers
                           8 primary taps --[rp_spbuf repeaters]-- 4 x 150 um --> lanes 1..4
```

## Results

Status: first closed loop. Every analog block is first-cut transistors (schematic, with junction
areas and estimated wire loads; nothing is drawn yet), and the loop locks at 800 MHz at the typical
corner. The logic (rp_ctrl), the per-reference-cycle model, the layout, the noise budget and the
spacing bench are not built yet; signoff/pending lists every row that is not met or not built.

| row (limit) | tt | ss | ff | run, source |
|---|---|---|---|---|
| lock_typical, lock: locked at 800 MHz (1) | 1, 323 ns after release | 0 (not locked) | 1, 223 ns (run outside CI) | loop bench, schematic |
| injected_error (< 25 ps) | 55 ps (unmet) | not measured | 78 ps (run outside CI) | loop bench, schematic |
| phase_spacing_locked (< 8 ps) | 54 ps (unmet) | not measured | 50 ps (run outside CI) | loop bench, schematic |
| power, tt (< 20 mW) | 10.6 mW | | | loop bench, schematic |
| range_low (<= 400 MHz) | 284 | 287 | 278 | osc bench, schematic |
| range_high (>= 800 MHz) | 1087 | 888 | 1343 | osc bench, schematic |
| coarse_step (<= 25 %) | 12.0 | 4.3 | 14.1 | osc bench, schematic |
| fine_span (>= 3 steps) | 0.62 (unmet) | 0.29 (unmet) | 1.18 (unmet) | osc bench, schematic |
| band_overlap (>= 1/3) | 0.36 | -0.40 (unmet) | 0.58 | osc bench, schematic |
| vmid cover (project rows: <= 400, >= 800 MHz) | 328 to 1078 | 311 to 883 | 345 to 1319 | osc bench, schematic |
| model, logic, flow, spacing, noise rows | not built | | | |

The tt and ss loop figures and the osc figures come from `signoff run signoff/rockphase.toml` in
.ci/run on a clean clone of this design (verdict SIGNOFF OPEN: lock_typical met, the planted
varactor fault caught, every failing row on the pending list). In that run the ff loop hit the
bench's former 30-minute limit; its figures come from the same bench command run outside CI on
the same netlists (the earlier band rule picked the same band there). The lock plot is from a tt
run of the same bench outside CI (locked 333 ns after release; CI's run locked at 323 ns). CI's own `signoff run` prints
the figures of every corner and writes them to build/signoff/rockphase/report.json. Other figures
at lock (tt, loop bench, run outside CI): ring edge against the reference tap -4 ps, sel opens 417 ps before and
closes 259 ps after the reference edge (design review DR-6), narrowest pulse on the ring input
560 ps (DR-3), vctrl 0.69 V.

Plots (doc/plots/, drawn by `python3 -m benches.plots`): tuning_tt.png, the ring's tuning curves
(osc bench, tt, schematic); lock_tt.png, the lock transient (loop bench, tt, schematic).

CPU time of each bench at tt (this machine, one ngspice thread a run): osc, about 6 CPU-minutes
(36 transients, three at a time, about 2.5 minutes wall); loop, about 26 CPU-minutes (24 minutes
wall: a 36-point sweep at vmid, then 500 ns of the whole transistor deck). signoff runs the three
corners side by side, so a whole `signoff run` takes about 40 minutes on 8 cores (36 in the CI run here, with the ff loop cut at 30 minutes); the planted
fault adds an osc run at each corner (3 minutes). The loop is the long pole: CI aims at 30 minutes and
misses it here; on a 2-core machine it would take about an hour and a half.

## Commands

- `make lock`: the main job. Runs the closed loop on transistors at the typical corner
  (`signoff sim signoff/rockphase.toml loop --corner tt`), prints its figures and draws the lock
  transient into doc/plots/.
- `make check`: the tests. Builds the netlists (xschem) and the lock detector (Verilator), runs
  the unit tests of the project's own code (pytest), then `signoff run` on each configuration in
  signoff/.

- `make hdr`: the corner headers (build/hdr/) that the block benches in benches/ include; then,
  e.g., `benches/run_pump.sh pfd_cp` or `make ibias-bench lockdet-test`.

`signoff` is the project's sign-off command and a tool this project needs (it is installed on
the machine, not part of this repository; `signoff help` describes it). Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which is the one list of what is not met or not built yet.

Tools used: ngspice 45 (with d_cosim), xschem, Verilator, Python 3 with numpy, scipy and
matplotlib, pytest; the SKY130 kit under $PDK_ROOT. `.ci/run` installs the Python packages into
build/venv.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | xschem leaf cells (one block a file; each device's size explained beside it) |
| spice/ | hand-written levels: rp_ring, rp_spine, rp_core |
| benches/ | ngspice decks of the block benches |
| rtl/ | SystemVerilog: rp_lockdet |
| model/ | Python: measurement code, the osc and loop benches |
| signoff/ | the sign-off configuration, the locked limits copy, the pending list |
| tests/ | unit tests; tests/cases holds the inputs the project writes itself |
| doc/ | interfaces, design review, failures, plots |
