"""Logic bench: the Icarus reset test and the cocotb cases of rp_ctrl around the model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rp_sync.sv", "rp_fcount.sv", "rp_lor.sv", "rp_gaincal.sv", "rp_regs.sv",
       "rp_lockdet.sv", "rp_ctrl.sv"]


class CantRun(Exception):
    pass


def reset_test(work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise CantRun(f"{tool} not found")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "reset_tb.vvp")
    src = [os.path.join(ROOT, "tb", "reset_tb.sv")] + [os.path.join(ROOT, "rtl", f) for f in RTL]
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
    if r.returncode != 0:
        raise CantRun("iverilog: " + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=600)
    log = r.stdout + r.stderr
    with open(os.path.join(work, "reset_tb.log"), "w") as fh:
        fh.write(log)
    m = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    c = re.findall(r"^checks = (\d+)$", log, re.M)
    if r.returncode != 0 or len(m) != 1 or len(c) != 1 or int(c[0]) == 0:
        raise CantRun("reset test printed no result:\n" + log[-2000:])
    return int(m[0]), int(c[0])


def cocotb_cases(work):
    from tb.run import run
    results = os.path.join(work, "results.jsonl")
    recs = run(work, "tb.cases", results)
    xml = os.path.join(work, "results.xml")
    if not os.path.exists(xml):
        raise CantRun("cocotb wrote no results.xml")
    tests = [t.get("name") for t in ET.parse(xml).getroot().iter("testcase")]
    if not tests:
        raise CantRun("cocotb ran no case")
    return recs, tests


def listed_misses(path=os.path.join(ROOT, "tb", "misses.txt")):
    """Case name -> reason; a line without a reason, or a name twice, is an error."""
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, _, reason = line.partition(" ")
            if not reason.strip() or name in out:
                raise CantRun(f"{path}:{n}: a case name, then its reason, once")
            out[name] = reason.strip()
    return out


def tally(recs, tests, listed):
    """(failures, checks, misses, fails) from the case records, the cases cocotb ran and the
    listed misses. misses and fails are lists of (case, failed checks)."""
    failures, checks, misses, fails = 0, 0, [], []
    for r in recs:
        if not isinstance(r, dict) or "case" not in r or not isinstance(r.get("checks"), list):
            raise CantRun(f"garbled case record: {r!r}")
        bad = [c for c in r["checks"] if not c["ok"]]
        checks += len(r["checks"])
        if bad and r["case"] in listed:
            misses.append((r["case"], bad))
        elif bad:
            failures += len(bad)
            fails.append((r["case"], bad))
        elif r["case"] in listed:
            failures += 1
            fails.append((r["case"], [dict(check="listed as a miss in tb/misses.txt but passes",
                                           detail="remove its line")]))
    for name in sorted(set(listed) - {r["case"] for r in recs}):
        failures += 1
        fails.append((name, [dict(check="listed as a miss but not run", detail="")]))
    # a case that crashed before recording its checks counts as a failed check
    crashed = len(tests) - len(recs)
    if crashed > 0:
        failures += crashed
        fails.append((f"{crashed} case(s) ended without a record", []))
    return failures, checks, misses, fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--reset-only", action="store_true")
    a = ap.parse_args()
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "logic")
    sys.path.insert(0, ROOT)
    try:
        unknown, nchk = reset_test(os.path.join(work, "reset"))
        print(f"reset_checks = {nchk}")
        print(f"unknown_outputs = {unknown}")
        if a.reset_only:
            return 0
        recs, tests = cocotb_cases(os.path.join(work, "cases"))
    except CantRun as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:
        print(f"logic bench: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    try:
        listed = listed_misses()
        failures, checks, misses, fails = tally(recs, tests, listed)
    except (CantRun, OSError) as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1
    for name, bad in fails:
        print(f"# FAIL {name}")
        for c in bad:
            print(f"#     {c['check']}: {c['detail']}")
    for name, bad in misses:
        print(f"# listed miss {name} ({listed[name]})")
        for c in bad:
            print(f"#     {c['check']}: {c['detail']}")
    print(f"checks = {checks}")
    print(f"cases = {len(tests)}")
    print(f"misses = {len(misses)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
