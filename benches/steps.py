"""Code-step bench: the ring's varactor code steps over one current range at vmid."""

import os
import sys
import time

from benches import measure as ms
from benches import osc

# The range whose codes hold 800 MHz at tt (the loop bench's band search picks range 3, code 6,
# on the schematic ring). Its codes 0..8 at vmid, each a deck of the osc bench's vmid plan: the
# ring from rest with iref from rp_ibias, the core's taps and the idle reference buffer.
RANGE = 3
VMID = 0.5


def env(name):
    val = os.environ.get(name)
    if not val:
        raise osc.BenchError(f"${name} is not set (run through signoff)")
    return val


def figures(f_by_code):
    """step_dev_pct over the range's codes, each step in MHz and as a share of f, and the ends."""
    out = {"step_dev_pct": ms.step_dev_pct(f_by_code)}
    codes = sorted(f_by_code)
    steps = [f_by_code[c] - f_by_code[c + 1] for c in codes[:-1]]
    mean = sum(steps) / len(steps)
    out["step_mean_mhz"] = mean / 1e6
    for c, s in zip(codes, steps):
        out[f"step_c{c}_mhz"] = s / 1e6
    for c in codes:
        out[f"f_c{c}_mhz"] = f_by_code[c] / 1e6
    out["step_c8_pct"] = 100 * steps[-1] / f_by_code[codes[-1]]
    return out


def main():
    cpu0, wall0 = time.process_time(), time.time()
    try:
        header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        osc.JOBS = int(os.environ.get("STEPS_JOBS", "2"))     # ngspice processes at once
        f = osc.sweep(header, netlist, work, ranges=(RANGE,), vctrls=(VMID,))
        figs = figures({c: f[(RANGE, c, VMID)] for c in osc.CODES})
    except (osc.BenchError, ms.MeasureError, OSError) as exc:
        print(f"steps: {exc}", file=sys.stderr)
        return 1
    figs["rng"] = RANGE
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    ch = os.times()
    print(f"cpu_min = {(time.process_time() - cpu0 + ch.children_user + ch.children_system) / 60:.2f}")
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
