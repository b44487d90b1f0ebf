"""The loop bench: the whole Rockphase core on transistors, closed at 800 MHz.

    python3 -m benches.loop loop

Run by signoff at one corner ($SIGNOFF_HEADER: models, temperature and vdd; $SIGNOFF_NETLIST:
the leaf cells, schematic or extracted; $SIGNOFF_DIR: the run folder). It

1. sweeps the ring at vctrl = vmid over every range and code (benches.osc) and picks the band as
   the band search will: the range that puts 8 x fref nearest code 4, then the nearest code;
2. runs the corner's whole transistor deck: the reference at 100 MHz through a 50 ohm source
   with 100 ps edges, rp_core (bias, ring, taps, counter, PFD, pump, window comparators, spine
   with its lane loads) and rp_lockdet co-simulated through d_cosim. The controller (rp_ctrl, not
   built yet) is stood in for by the bench: its outputs are PWL levels through 1 kohm that play
   its reset, free-run, align and lock steps with the band of step 1. vctrl starts preset to
   vmid, so the loop starts with the band's frequency error and the phase error it builds;
3. prints locked, lock_ns, inj_err_ps, spacing_ps, power_mw and the run's diagnostics.

Exits non-zero when a simulation fails or a figure can't be measured.
"""

import os
import re
import subprocess
import sys
import time

import numpy as np

from benches import measure as ms

FREF = 100e6                # reference of the loop run: 800 MHz out
N_MULT = 8
T_REF = 1.0 / FREF
MEAS_CYCLES = 12          # reference cycles at the end of the run that the figures average


def env(name):
    val = os.environ.get(name)
    if not val:
        raise SystemExit(f"loop: ${name} is not set (run through signoff)")
    return val


def kit_cells(netlist, workdir):
    """A file holding only the kit standard cells (sky130_fd_sc_hd) that the netlist uses, cut
    from the kit's SPICE library: the whole library takes ngspice about 50 s to parse."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("loop: PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"loop: kit cell SPICE not found: {path}")
    with open(netlist) as fh:
        used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", fh.read().lower()))
    blocks, keep, cur = [], set(), None
    with open(path) as fh:
        for line in fh:
            low = line.strip().lower()
            if low.startswith(".subckt "):
                cur = low.split()[1]
                buf = [line]
            elif cur is not None:
                buf.append(line)
                if low.startswith(".ends"):
                    if cur in used:
                        blocks.append("".join(buf))
                        keep.add(cur)
                    cur = None
    missing = used - keep
    if missing:
        raise SystemExit(f"loop: kit cells not in the kit's library: {sorted(missing)}")
    out = os.path.join(workdir, "kit_cells.spice")
    with open(out, "w") as fh:
        fh.write(f"* The kit standard cells used by the netlist, cut from {path}\n")
        fh.writelines(blocks)
    return out


def pwl(name, node, points, vdd_expr="{vdd}"):
    """A controller output as a PWL level (0 or 1 at each time) with 100 ps edges, through 1 k."""
    pts = []
    last = None
    for t, level in points:
        v = vdd_expr if level else "0"
        if last is None:
            pts.append(f"0 {v}")
        else:
            pts.append(f"{t:.4e} {last}")
            pts.append(f"{t + 100e-12:.4e} {v}")
        last = v
    src = " ".join(pts)
    return (f"v{name} {node}_s 0 pwl({src})\n"
            f"r{name} {node}_s {node} 1k\n")


def core_deck(header, netlist, kit, root, band, sched, t_stop, probes, outfile):
    """The whole-core deck text."""
    rng, code = band
    lines = [
        "* Rockphase loop bench: rp_core on transistors, rp_lockdet through d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {root}/spice/rp_ring.spice",
        f".include {root}/spice/rp_spine.spice",
        f".include {root}/spice/rp_core.spice",
        f".include {root}/build/lockdet/rp_lockdet.inc",
        "vdd vdd 0 {vdd}",
        "* reference: 100 MHz, 100 ps edges, 50 ohm source",
        f"vref refs 0 pulse(0 {{vdd}} {sched['t_ref0']:.4e} 100p 100p {T_REF / 2 - 100e-12:.4e} "
        f"{T_REF:.4e})",
        "rref refs ref 50",
    ]
    # Static band: range and code lines from the controller, held.
    bits = {"rng0": rng & 1, "rng1": (rng >> 1) & 1}
    for n in range(8):
        bits[f"th{n}"] = 1 if n < code else 0
    for name, b in bits.items():
        lines.append(pwl(name, name, [(0, b)]).rstrip())
    for name in ("ring_en", "slow", "open_n", "inj_en", "cp_en", "preset", "lock_en"):
        lines.append(pwl(name, name, sched[name]).rstrip())
    lanes = " ".join(f"l{k}_{j}" for k in range(1, 5) for j in range(8))
    lines += [
        "xcore ref ring_en rng0 rng1 th0 th1 th2 th3 th4 th5 th6 th7 slow open_n inj_en cp_en preset",
        f"+ near vc_lo vc_hi div128 skip {lanes} vdd 0 rp_core",
        "* flags' loads: a logic input each (stand-in for rp_ctrl's pins)",
        "cnear near 0 2f", "cvclo vc_lo 0 2f", "cvchi vc_hi 0 2f", "cdiv div128 0 2f",
        "cskip skip 0 2f",
        "* rp_lockdet (rtl/rp_lockdet.sv) through d_cosim; input list msb first: [en near ref]",
        "abr_in [lock_en near ref] [en_d near_d ref_d] rp_lockdet_adc",
        ".model rp_lockdet_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} "
        "rise_delay=10p fall_delay=10p",
        "alockdet [en_d near_d ref_d] [lock_d] rp_lockdet_cosim",
        "abr_out [lock_d] [lock] rp_lockdet_dac",
        ".model rp_lockdet_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} "
        "t_rise=50p t_fall=50p",
        "clock lock 0 2f",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        f"tran 5p {t_stop:.4e} 0 20p",
        f"wrdata {outfile} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def schedule(t_release):
    """The controller's steps (rp_ctrl stand-in): reset, free run, align, lock (times in s).
    open_n is released with the reference low, so the next rising reference edge starts the ring
    aligned; then the pump and lock detector are enabled and the preset released."""
    return {
        "t_ref0": 5e-9,                                  # reference rising edges at 5 ns + k T_REF
        "ring_en": [(0, 0), (10e-9, 1)],
        "inj_en": [(0, 0), (10e-9, 1)],
        "open_n": [(0, 0), (t_release, 1)],
        "slow": [(0, 0), (t_release, 1)],
        "cp_en": [(0, 0), (t_release, 1)],
        "preset": [(0, 1), (t_release, 0)],
        "lock_en": [(0, 0), (t_release, 1)],
    }


PROBES = (["v(ref)", "v(xcore.ref_t)", "v(xcore.t3)", "v(xcore.ph3)", "v(xcore.ph4)", "v(xcore.sel)",
           "v(xcore.win)", "v(xcore.vctrl)", "v(near)", "v(lock)", "v(xcore.up)", "v(xcore.dn)",
           "i(vdd)"] + [f"v(l4_{j})" for j in range(8)])


def pick_band(header, netlist, workdir):
    """The band the search would choose (Rockphase architecture, modes and sequences, step 3):
    among the ranges whose codes bracket 8 x fref at vmid, the one whose nearest code lies nearest
    code 4; in it, the code whose frequency at vmid is nearest 8 x fref (this corner's own sweep
    of the ring at vmid)."""
    from benches import osc
    os.makedirs(workdir, exist_ok=True)
    f = osc.sweep(header, netlist, workdir, vctrls=(0.5,))
    target = N_MULT * FREF
    best = None
    for r in sorted({k[0] for k in f}):
        fr = {c: f[(rr, c, x)] for (rr, c, x) in f if rr == r}
        if not min(fr.values()) <= target <= max(fr.values()):
            continue
        c = min(fr, key=lambda k: abs(fr[k] - target))
        score = (abs(c - 4), abs(fr[c] - target))
        if best is None or score < best[0]:
            best = (score, (r, c), fr[c])
    if best is None:
        raise ms.MeasureError(f"no range brackets {target / 1e6:.0f} MHz at vmid")
    return best[1], best[2], f


def loop(argv):
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    root = os.getcwd()
    t_stop = float(os.environ.get("LOOP_T_STOP", "500e-9"))   # 46 reference cycles after release
    cpu0 = time.process_time()
    wall0 = time.time()
    band, f_band, _ = pick_band(header, netlist, os.path.join(work, "sweep"))
    print(f"band_rng = {band[0]}")
    print(f"band_code = {band[1]}")
    print(f"band_f_vmid_mhz = {f_band / 1e6:.2f}")
    t_rel = 42e-9                                          # ref low (falls at 40 ns)
    sched = schedule(t_rel)
    out = os.path.join(work, "loop.dat")
    deck = os.path.join(work, "loop.sp")
    with open(deck, "w") as fh:
        fh.write(core_deck(header, netlist, kit_cells(netlist, work), root, band, sched, t_stop,
                           PROBES, out))
    with open(os.path.join(work, "loop.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT,
                             cwd=work)
    if rc != 0 or not os.path.isfile(out):
        raise SystemExit(f"loop: ngspice failed (exit {rc}); see {work}/loop.log")
    t, w = ms.load_wrdata(out, PROBES)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    figures(t, w, vdd, t_rel, t_stop)
    print(f"loop_wall_s = {time.time() - wall0:.1f}")


def figures(t, w, vdd, t_rel, t_stop):
    """Print the loop's figures from its waveforms (the measurement window is the last
    MEAS_CYCLES reference cycles of the run)."""
    half = vdd / 2
    t_lock = ms.lock_time(t, w["v(lock)"], half)
    print(f"locked = {0 if t_lock is None else 1}")
    if t_lock is not None:
        print(f"lock_ns = {(t_lock - t_rel) * 1e9:.1f}")
    t0 = t_stop - MEAS_CYCLES * T_REF
    print(f"vctrl_final_v = {np.interp(t_stop, t, w['v(xcore.vctrl)']):.4f}")
    if t_lock is None or t_lock > t0:
        print("loop: not locked before the measurement window: the figures of the locked loop "
              "(power_mw, inj_err_ps, spacing_ps, sel edges) are not measured in this run")
        return
    p = ms.avg_power(t, w["i(vdd)"], vdd, t0, t_stop)
    print(f"power_mw = {p * 1e3:.3f}")
    ref_e = ms.edges(t, w["v(xcore.ref_t)"], half)
    ref_e = ref_e[(ref_e > t0) & (ref_e < t_stop - T_REF / 2)]
    # The ring's own edge (tap of stage 1's ring input) against the reference tap.
    off = ms.edge_offsets(t, w["v(xcore.t3)"], half, ref_e)
    print(f"phase_err_ps = {np.mean(off) * 1e12:.2f}")
    # Injected-cycle error: at ph4, stage 1's output, whose rising edge is the injected one (it
    # follows refp by about one stage delay while ref_t follows it by a tap delay, so the ph4
    # edge nearest each ref_t edge is the injected one); the period that ends there against the
    # mean of the other seven.
    # The spine adds the same delay to every cycle, so the lanes see the same error.
    inj = ms.edges(t, w["v(xcore.ph4)"], half)
    err = ms.injected_error(inj[inj > t0 - 2 * T_REF], ref_e)
    print(f"inj_err_ps = {abs(np.mean(err)) * 1e12:.2f}")
    print(f"inj_err_signed_ps = {np.mean(err) * 1e12:.2f}")
    ph = [ms.edges(t, w[f"v(l4_{j})"], half) for j in range(8)]
    ph = [e[e > t0] for e in ph]
    worst, _ = ms.spacing_error(ph)
    print(f"spacing_ps = {worst * 1e12:.2f}")
    # DR-6: the select's edges against the reference edge (the expected ring edge at lock).
    sel_open = ms.edge_offsets(t, w["v(xcore.sel)"], half, ref_e, rising=True)
    sel_close = ms.edge_offsets(t, w["v(xcore.sel)"], half, ref_e, rising=False)
    print(f"sel_open_ps = {np.mean(sel_open) * 1e12:.1f}")
    print(f"sel_close_ps = {np.mean(sel_close) * 1e12:.1f}")
    # DR-3: no runt on the ring's input node in the window.
    m = t > t0
    print(f"ph3_min_pulse_ps = {ms.min_pulse_width(t[m], w['v(xcore.ph3)'][m], half) * 1e12:.1f}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("loop",):
        raise SystemExit("usage: python3 -m benches.loop loop")
    try:
        loop(argv)
    except ms.MeasureError as exc:
        raise SystemExit(f"loop: a figure can't be measured: {exc}")


if __name__ == "__main__":
    main(sys.argv)
