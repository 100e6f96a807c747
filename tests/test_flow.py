"""Figures of the flow bench from the router's reports and the timing logs."""
import os
import subprocess
import sys

import pytest

from ramres import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REPORT = """\
  violation type: Short
    srcs: net:net5 iterm:_09_/A 
    bbox = ( 30.24, 40.1 ) - ( 30.44, 40.3 ) on Layer Metal2
  violation type: Metal3.Spacing
    srcs: net:sel_m net:d[0] 
    bbox = ( 41.76, 52.08 ) - ( 41.9, 52.5 ) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

TIMING_LOG = """\
timing: corner slow, sg13g2_stdcell_slow_1p08V_125C.lib
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
check_setup: begin
check_setup: end
Startpoint: hi_q$_DFF_NN0_ (rising edge-triggered flip-flop clocked by clk_cmp')
endpoints = 14
setup_slack_ns = 0.0389
hold_slack_ns = 8.2444
"""


def route_log(drc=2, nets=0, pins=0):
    return ROUTE_LOG.format(drc=drc, nets=nets, pins=pins)


def test_known_report_gives_its_violations():
    assert flow.drc_violations(REPORT, route_log(drc=2)) == 2


def test_empty_report_gives_none():
    assert flow.drc_violations("", route_log(drc=0)) == 0


@pytest.mark.parametrize("report, log", [
    (REPORT, route_log(drc=0)),
    ("", route_log(drc=3)),
    (REPORT, "[INFO DRT-0198] Complete detail routing.\n"),
    (REPORT + "Error: report truncated\n", route_log(drc=2)),
    (REPORT.replace("    bbox = ( 30.24, 40.1 ) - ( 30.44, 40.3 ) on Layer Metal2\n", ""), route_log(drc=2)),
])
def test_report_and_log_that_disagree_or_are_garbled_fail(report, log):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report, log)


def test_last_antenna_check_counts():
    assert flow.antenna_violations(route_log(nets=0, pins=0), "") == 0
    assert flow.antenna_violations(route_log(nets=2, pins=3), "net5\nnet7\n") == 2


@pytest.mark.parametrize("log, report", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (route_log().replace("[INFO ANT-0001]", "[INFO ANT-9999]"), ""),
    (route_log(nets=0, pins=0), "net5\n"),
    (route_log(nets=0, pins=1), ""),
])
def test_missing_or_inconsistent_antenna_check_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log, report)


def test_known_timing_log_gives_its_slack():
    figures = flow.timing(TIMING_LOG)
    assert figures == {"setup_slack_ns": pytest.approx(0.0389), "hold_slack_ns": pytest.approx(8.2444)}


def test_negative_slack_is_read_with_its_sign():
    figures = flow.timing(TIMING_LOG.replace("setup_slack_ns = 0.0389", "setup_slack_ns = -0.1200"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.12)


@pytest.mark.parametrize("change", [
    ("setup_slack_ns = 0.0389\n", ""),
    ("hold_slack_ns = 8.2444\n", ""),
    ("setup_slack_ns = 0.0389", "setup_slack_ns = nan"),
    ("setup_slack_ns = 0.0389", "setup_slack_ns = INF"),
    ("hold_slack_ns = 8.2444\n", "hold_slack_ns = 8.2444\nhold_slack_ns = 8.2444\n"),
    ("check_setup: end", "Warning: There are 3 unconstrained endpoints.\ncheck_setup: end"),
    ("check_setup: end\n", ""),
    ("Found 0 unannotated drivers.", "Found 2 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
])
def test_missing_or_garbled_timing_log_fails(change):
    log = TIMING_LOG.replace(*change)
    assert log != TIMING_LOG
    with pytest.raises(flow.FlowError):
        flow.timing(log)


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))


def test_bench_without_flow_fails():
    settings = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py")], env=settings,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stdout
    assert "violations =" not in result.stdout
