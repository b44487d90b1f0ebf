# Rockphase: the crossings and the review's transistor cases

The corners of sign-off are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The
crossings are ss at -40 C and ff at 125 C and 1.71 V: each block's shortest bench was run once there, outside CI, on
the schematic netlists of commit f43aeb6 (cells as at 8123834). The headers are the kit's ss and
ff headers with `.temp` (and, for ff, `vdd`) replaced (mk/ring.mk's ring-cross recipe).
Passives against transistors (a resistor or capacitor corner apart from the devices' corner) were
not run: the kit's corner headers move them together.

## Results

| block | bench | ss, -40 C | ff, 125 C, 1.71 V | verdict |
|---|---|---|---|---|
| ring (rp_dstage, rp_vararray, rp_codedrv, rp_vbias, rp_ibias) | `make ring-cross` (ranges 0 and 3, codes 0 and 8) | iref 6.56 uA; r0c8 84 / 212 / 337 MHz and r3c0 435 / 719 / 834 MHz at vlo / vmid / vhi; r3c8 does not start from rest with vctrl at 0 V (it starts at vdd) | iref 17.0 uA; r0c8 245 / 427 / 532 MHz, r3c0 949 / 1093 / 1144 MHz; every band starts | misses at both: see below |
| rp_div8 | benches/div8.sp, twelve cases | 800 MHz: sel opens -257 ps and closes +459 ps about ph3's rise (T/2 = 625 ps); 1.0 ns ring period: closes +459 ps (T/2 500 ps); stopped high: skip set, sel held off; div128 128 ring periods | 800 MHz: -338 / +361 ps; 1.0 ns: +361 ps; the same case results | works at both |
| rp_refbuf | benches/refbuf.sp | skew 6.6 ps, delay 240 ps | skew 5.6 ps, delay 194 ps | works; skew budget (3 ps) missed, as at ss and ff |
| rp_cp (preset) | benches/run_pump.sh preset, on the 2 pF integrator with 8/16 um tap switches (commit 79b89a9) | worst tap 22.5 mV off, settled in 64.3 ns (half a level 42.8 mV; 44.7 mV on the 1 pF integrator with 2/4 um switches) | not rerun on these cells (vhi end 30 mV high on the former ones) | works at ss, -40 C |
| rp_pfd, rp_vwin | `make pump-bench` (earlier run, on the former pump) | not rerun on the 2 pF pump | not rerun | not rerun |
| rp_spbuf, rp_spine | the spine bench at the crossings (the rebalanced tap of commit a1252a6) | duty-cycle error +133 ps at lane 4 (-47 ps on the first-cut tap) | +30 ps (+85 ps on the first cut) | works; duty cycle off |
| the loop | not run at the crossings | | | not run |

### The ring at the crossings
- **ss, -40 C:** the fastest band at vmid is 719 MHz, so an 800 MHz target is reachable only
  near vhi in range 3 code 0 (834 MHz at vhi): the search would choose that band with almost no
  fine range left, and vmid_cover_high's 800 MHz is missed at vmid. Range 3 code 8 did not start
  from rest with vctrl at 0 V (the start check R3-2) within its start segment; it starts at vdd.
  Cause: iref from rp_ibias falls to 6.56 uA (10.2 uA at tt), and the ring's current follows it.
- **ff, 125 C, 1.71 V:** the slowest band at vmid is 427 MHz, so a 400 MHz target is reachable
  only below vmid (range 0 code 8 reads 245 MHz at vlo): vmid_cover_low's 400 MHz is missed at
  vmid, within the fine range.
- Neither is mended: both come from rp_ibias's temperature term (6.6 to 17.2 uA over the
  crossings, design failures notes), which the ring's ranges do not yet span. Listed in
  signoff/pending (crossings).

## The review's cases on the whole transistor loop (tt)

DR-3 (`make loop-dr3`, the whole rp_core on transistors with rp_ctrl co-simulated, commit 8123834,
tt, schematic; 51 and 52.5 CPU-minutes): the loop locks (lock 345 ns after the release), then
the reference moves 0.45 T of the ring early or late.

| case | narrowest pulse after the move (ring nodes, sel, seln) | up / dn in the first comparison | pump sign | skips |
|---|---|---|---|---|
| 0.45 T early | 437 ps | 799 / 168 ps | right (up) | 0 |
| 0.45 T late | 469 ps | 180 / 702 ps | right (dn) | 0 |

No runt: the narrowest pulse is 70 % of the ring's half period (625 ps) or more.

R2-4 (`make loop-r24`, the same deck and commit, tt, schematic; about 60 minutes each): the loop
locks (rp_lockdet's lock 695 ns into the run), then the reference stops low or high at 783 or
778 ns and the run goes on for 240 ns.

| case | ring over the last 100 ns | div128 edges after the stop | vctrl at the stop, +100 ns, end | lock at the end |
|---|---|---|---|---|
| stopped low | 500 MHz | 2 | 0.923, 0.571, 0.222 V | still high |
| stopped high | 552 MHz | 2 | 0.923, 0.701, 0.436 V | still high |

The ring free-runs and div128 toggles (its period at 500 MHz is 256 ns). With no reference edge
the gated PFD sees only ring edges and pumps vctrl down; rp_ctrl's loss-of-reference check on
div128 takes longer than these 240 ns, so it had not acted by the run's end (lor and its
recovery are shown by the logic bench, not by this run).

The bench's run failed after the simulation: its step figures looked for reference edges after
the stop. The figures above are the bench's own R2-4 measurement (benches/loop.py, r24) and lock
and vctrl read from the saved waveforms of the same two runs; the bench's R2-4 modes now skip the
step figures.
