"""rp_ctrl through the stock OpenROAD flow on sky130hd to routing, then its violations and slack."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "rp_ctrl", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "rp_ctrl", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "rp_ctrl", "base")
LIB_DIR = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    pass


def report_lines(text, names, end):
    """The 'rp_report NAME VALUE' lines of a report session, each name once, as numbers."""
    found, ended = {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("rp_report "):
            continue
        if line.startswith("rp_report error"):
            raise FlowError(line)
        if line == "rp_report spef written":
            continue
        if line == "rp_report end " + end and not ended:
            ended = True
            continue
        m = re.fullmatch(r"rp_report (\w+) " + NUMBER, line)
        if not m or ended:
            raise FlowError("unparsed report line: " + line)
        if m.group(1) in found:
            raise FlowError("figure given twice: " + m.group(1))
        found[m.group(1)] = float(m.group(2))
    if not ended:
        raise FlowError("the report session did not reach its end")
    missing = [n for n in names if n not in found]
    if missing:
        raise FlowError("report lacks " + ", ".join(missing))
    return {n: found[n] for n in names}


def drc_count(log_text, rpt_text):
    """Routing DRC violations: the detailed router's last count, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("detailed routing log has no violation count (DRT-0199)")
    last = int(counts[-1])
    listed = 0
    for line in rpt_text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            listed += 1
        elif not re.match(r"(srcs:|bbox = |comment:)", s):
            raise FlowError("unparsed DRC report line: " + s)
    if listed != last:
        raise FlowError(f"DRC report lists {listed} violations, the router counted {last}")
    return last


def checks_figures(text):
    """The checks session's counts; the antenna count must agree with the checker's own line."""
    c = report_lines(text, ["unrouted_nets", "antenna_nets", "cells", "area_um2"], "checks")
    ant = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(ant) != 1 or int(ant[0]) != c["antenna_nets"]:
        raise FlowError(f"antenna check's own count {ant} against {c['antenna_nets']}")
    return c


def corner_slack(text):
    """Setup, hold, the worse of the two, and electrical violations from one corner's session."""
    fig = report_lines(text, ["setup_ns", "hold_ns", "electrical"], "slack")
    for k in ("setup_ns", "hold_ns"):
        if abs(fig[k]) > 1000:
            raise FlowError(f"{k} {fig[k]}: no constrained path")   # the timer's infinity
    if fig["electrical"] < 0 or fig["electrical"] != int(fig["electrical"]):
        raise FlowError("electrical violations not a count: " + str(fig["electrical"]))
    return fig["setup_ns"], fig["hold_ns"], min(fig["setup_ns"], fig["hold_ns"]), int(fig["electrical"])


def violations(drc, checks):
    """Routing DRC, antenna and unrouted nets, each a count."""
    parts = [drc, checks["antenna_nets"], checks["unrouted_nets"]]
    if any(p < 0 or p != int(p) for p in parts):
        raise FlowError("a violation count is not a count: " + repr(parts))
    return int(sum(parts))


def run(cmd, log, env, cwd):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if r.returncode != 0:
        raise FlowError(f"{' '.join(cmd[:3])} ... failed (exit {r.returncode}), log {os.path.relpath(log, ROOT)}")
    with open(log) as f:
        return f.read()


def need(path):
    if not os.path.isfile(path):
        raise FlowError("missing " + os.path.relpath(path, ROOT))
    return path


def read(path):
    with open(need(path)) as f:
        return f.read()


def main():
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise FlowError(var + " is not set")
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise FlowError(tool + " not found")
    flow_home, pdk = os.environ["FLOW_HOME"], os.environ["PDK_ROOT"]
    cores = os.environ.get("NUM_CORES", "2")
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    tmp = tempfile.mkdtemp(prefix="rpf", dir="/tmp")   # Yosys's abc hangs on a long TMPDIR
    env = dict(os.environ, TMPDIR=tmp, NUM_CORES=cores)
    try:
        run(["make", "-f", os.path.join(flow_home, "Makefile"),
             "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"),
             "WORK_HOME=" + WORK, "RP_ROOT=" + ROOT, "NUM_CORES=" + cores, "route"],
            os.path.join(WORK, "flow.log"), env, WORK)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    results(env, flow_home, pdk)


def results(env, flow_home, pdk):
    odb = need(os.path.join(RESULTS, "5_route.odb"))
    drc = drc_count(read(os.path.join(LOGS, "5_2_route.log")), read(os.path.join(REPORTS, "5_route_drc.rpt")))

    tcl = os.path.join(ROOT, "flow", "report.tcl")
    spef = os.path.join(WORK, "rp_ctrl.spef")
    base = dict(env, RP_ODB=odb, RP_SPEF=spef, RP_SDC=os.path.join(ROOT, "flow", "rp_ctrl.sdc"))
    rcx = os.path.join(flow_home, "platforms", "sky130hd", "rcx_patterns.rules")
    text = run(["openroad", "-no_init", "-exit", tcl], os.path.join(WORK, "checks.log"),
               dict(base, RP_MODE="checks", RP_RCX=rcx, RP_ANT_RPT=os.path.join(WORK, "antenna.rpt")), WORK)
    checks = checks_figures(text)
    need(spef)

    slack = {}
    for corner, lib in CORNERS.items():
        text = run(["openroad", "-no_init", "-exit", tcl], os.path.join(WORK, f"slack_{corner}.log"),
                   dict(base, RP_MODE="slack", RP_LIB=need(os.path.join(pdk, LIB_DIR, lib))), WORK)
        setup, hold, slack[corner], electrical = corner_slack(text)
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"electrical_{corner} = {electrical}")

    print(f"drc = {drc}")
    print(f"antenna = {int(checks['antenna_nets'])}")
    print(f"unrouted = {int(checks['unrouted_nets'])}")
    print(f"violations = {violations(drc, checks)}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"cells = {int(checks['cells'])}")
    print(f"area_um2 = {checks['area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print("flow: " + str(e), file=sys.stderr)
        sys.exit(1)
