import json

import pytest

from abeam import flow_reports
from abeam.flow_reports import FlowError

CORNER_REPORT = """setup_slack_ns = 0.5732
hold_slack_ns = 0.2914
max_slew = 0
max_capacitance = 1
max_fanout = 0
antennas = 2
setup_warnings = 0
"""

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (125.3600, 60.1600) - (125.6600, 60.3800) on Layer Metal3
violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = (10.0000, 20.0000) - (10.2000, 20.4000) on Layer Metal2
"""


# CORNER CHECKS

def test_corner_checks_reads_a_known_report():
    checks = flow_reports.corner_checks(CORNER_REPORT)
    assert checks["setup_slack_ns"] == pytest.approx(0.5732)
    assert checks["hold_slack_ns"] == pytest.approx(0.2914)
    assert checks["max_capacitance"] == 1
    assert checks["antennas"] == 2


def test_corner_checks_refuses_a_missing_figure():
    with pytest.raises(FlowError):
        flow_reports.corner_checks(CORNER_REPORT.replace("hold_slack_ns = 0.2914\n", ""))
    with pytest.raises(FlowError):
        flow_reports.corner_checks("")


def test_corner_checks_refuses_a_garbled_report():
    with pytest.raises(FlowError):
        flow_reports.corner_checks(CORNER_REPORT + "Error: sta-1234 no such pin\n")
    with pytest.raises(FlowError):
        flow_reports.corner_checks(CORNER_REPORT.replace("0.5732", "INF"))
    with pytest.raises(FlowError):
        flow_reports.corner_checks(CORNER_REPORT.replace("= 1\n", "= 0.5\n"))
    with pytest.raises(FlowError):
        flow_reports.corner_checks(CORNER_REPORT + "antennas = 0\n")


def test_corner_checks_refuses_the_slack_of_an_untimed_design():
    with pytest.raises(FlowError):
        flow_reports.corner_checks(CORNER_REPORT.replace("0.5732", "100000000000000001988462483865600.0000"))


# ROUTE DRC

def test_route_drc_counts_the_report_when_metrics_agree():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert flow_reports.route_drc(DRC_REPORT, metrics) == 2
    assert flow_reports.route_drc("", json.dumps({"detailedroute__route__drc_errors": 0})) == 0


def test_route_drc_refuses_disagreement_and_missing_metrics():
    with pytest.raises(FlowError):
        flow_reports.route_drc(DRC_REPORT, json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError):
        flow_reports.route_drc("", json.dumps({"detailedroute__route__wirelength": 5700}))
    with pytest.raises(FlowError):
        flow_reports.route_drc("", "{truncated")


# METRICS

def test_metric_reads_a_number_and_refuses_anything_else():
    metrics = json.dumps({"finish__design__core__area": 7928.93, "flag": True, "text": "n/a"})
    assert flow_reports.metric(metrics, "finish__design__core__area") == pytest.approx(7928.93)
    for key in ("flag", "text", "missing"):
        with pytest.raises(FlowError):
            flow_reports.metric(metrics, key)
