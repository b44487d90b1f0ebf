import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("flow_script", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_drc_is_the_routers_last_count_and_matches_its_report():
    assert flow.drc_count(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_drc_clean_route_reads_zero():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.drc_count(log, "") == 0


def test_drc_report_that_disagrees_with_the_router_fails():
    log = case("flow_route.log").replace("= 2.", "= 1.")
    with pytest.raises(flow.FlowError):
        flow.drc_count(log, case("flow_route_drc.rpt"))


def test_drc_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count("[INFO DRT-0198] Complete detail routing.\n", "")


def test_drc_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count(case("flow_route.log"), case("flow_route_drc_garbled.rpt"))


def test_checks_known_report():
    c = flow.checks_figures(case("flow_checks.log"))
    assert c == {"unrouted_nets": 5, "antenna_nets": 3, "cells": 4812, "area_um2": 42346.9}
    assert flow.violations(2, c) == 10          # 2 DRC + 3 antenna + 5 unrouted, each once


def test_antenna_count_must_match_the_checkers_line():
    with pytest.raises(flow.FlowError):
        flow.checks_figures(case("flow_checks.log").replace("Found 3 net", "Found 4 net"))
    with pytest.raises(flow.FlowError):
        flow.checks_figures(case("flow_checks.log").replace("[INFO ANT-0002] Found 3 net violations.\n", ""))


def test_violations_refuse_a_non_count():
    with pytest.raises(flow.FlowError):
        flow.violations(0, {"antenna_nets": -1, "unrouted_nets": 0})
    with pytest.raises(flow.FlowError):
        flow.violations(0, {"antenna_nets": 0.5, "unrouted_nets": 0})


def test_checks_session_that_stops_early_fails():
    text = case("flow_checks.log").replace("rp_report end checks\n", "")
    with pytest.raises(flow.FlowError):
        flow.report_lines(text, ["cells"], "checks")


def test_checks_session_ended_as_another_mode_fails():
    text = case("flow_checks.log").replace("end checks", "end slack")
    with pytest.raises(flow.FlowError):
        flow.report_lines(text, ["cells"], "checks")


def test_slack_is_the_worse_of_setup_and_hold_in_either_order():
    assert flow.corner_slack(case("flow_slack_slow.log")) == (-0.25, 0.12, -0.25, 3)    # setup worse
    assert flow.corner_slack(case("flow_slack_fast.log")) == (3.1, -0.04, -0.04, 0)     # hold worse


def test_electrical_count_that_is_not_a_count_fails():
    text = case("flow_slack_fast.log").replace("electrical 0", "electrical 1.5")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


def test_slack_missing_hold_section_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_slack_nohold.log"))


def test_slack_garbled_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_slack_garbled.log"))


def test_slack_of_no_constrained_path_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_slack_unconstrained.log"))


def test_slack_given_twice_fails():
    text = case("flow_slack_fast.log").replace("rp_report end", "rp_report hold_ns 0.5\nrp_report end")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


def test_session_error_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("rp_report error RP_LIB is not set\n")
