"""Lock time of rp_ctrl around the model, from reset release: python3 -m tb.coldstart --fit F --fref HZ."""

import argparse
import os
import sys

from tb.run import ROOT, run


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--fit", required=True)
    ap.add_argument("--fref", required=True, type=float)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    fit = os.path.abspath(a.fit)
    if not os.path.isfile(fit):
        print(f"coldstart: no fit file {a.fit}", file=sys.stderr)
        return 1
    name = f"coldstart_{os.path.splitext(os.path.basename(fit))[0]}_{int(a.fref)}"
    d = a.dir or os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb"), name)
    try:
        recs = run(d, "tb.coldstart_case", os.path.join(d, "results.jsonl"),
                   env=dict(RP_FIT=fit, RP_FREF=repr(a.fref)))
    except Exception as exc:          # a check that can't run fails
        print(f"coldstart: {exc}", file=sys.stderr)
        return 1
    if len(recs) != 1:
        print(f"coldstart: {len(recs)} results, expected one", file=sys.stderr)
        return 1
    r = recs[0]
    print(f"# band {r['band'][0]},{r['band'][1]}, ics {r['ics']}, psel {r['psel']}")
    if not r["locked"]:
        print(f"coldstart: no lock within the bound (state {r['state']}, cause {r['cause']})",
              file=sys.stderr)
        return 1
    print(f"lock_cycles = {r['cycles']}")
    print(f"lock_us = {r['cycles'] / r['fref'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
