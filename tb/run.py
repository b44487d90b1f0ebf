"""Build rp_ctrl for cocotb on Icarus and run cases of tb.cases (or tb.coldstart) around the model."""

import argparse
import json
import os
import sys

from cocotb_tools.runner import get_runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rp_sync.sv", "rp_fcount.sv", "rp_lor.sv", "rp_gaincal.sv", "rp_regs.sv",
       "rp_lockdet.sv", "rp_ctrl.sv"]


def build(build_dir, rtl_dir=None):
    rtl_dir = rtl_dir or os.path.join(ROOT, "rtl")
    runner = get_runner("icarus")
    runner.build(sources=[os.path.join(rtl_dir, f) for f in RTL], hdl_toplevel="rp_ctrl",
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(build_dir, "build.log"))
    return runner


def run(build_dir, module, results, test_filter=None, env=None, rtl_dir=None):
    """Run the cases; returns the list of case records read back from the results file."""
    os.makedirs(build_dir, exist_ok=True)
    if os.path.exists(results):
        os.remove(results)
    runner = build(build_dir, rtl_dir)
    extra = dict(RP_RESULTS=results, PYTHONPATH=ROOT + os.pathsep + os.environ.get("PYTHONPATH", ""))
    extra.update(env or {})
    runner.test(hdl_toplevel="rp_ctrl", test_module=module, build_dir=build_dir,
                test_dir=build_dir, test_filter=test_filter, extra_env=extra,
                log_file=os.path.join(build_dir, "test.log"),
                results_xml=os.path.join(build_dir, "results.xml"))
    if not os.path.exists(results):
        raise RuntimeError(f"no results from {module} (see {build_dir}/test.log)")
    with open(results) as fh:
        return [json.loads(line) for line in fh if line.strip()]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--filter", default=None)
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "tb", "cases"))
    ap.add_argument("--rtl", default=None)
    a = ap.parse_args()
    recs = run(a.dir, "tb.cases", os.path.join(a.dir, "results.jsonl"), a.filter, rtl_dir=a.rtl)
    for r in recs:
        bad = [c for c in r["checks"] if not c["ok"]]
        print(f"{'miss' if bad else 'pass'} {r['case']}")
        for c in r["checks"]:
            print(f"    {'ok  ' if c['ok'] else 'FAIL'} {c['check']}: {c['detail']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
