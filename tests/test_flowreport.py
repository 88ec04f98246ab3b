"""Tests of the flow report readers"""

from pathlib import Path

import pytest

from pqo.flowreport import (FlowReportError, drc_report_count, read_sta_figures, read_text,
                            route_violations, router_final_count, worst_corner)

CASES = Path(__file__).parent / "cases"
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
STA = (CASES / "flow_sta_slow.txt").read_text()


def corner(setup, hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold}


def test_drc_report_counts_entries():
    assert drc_report_count(DRC) == 3
    assert drc_report_count("") == 0


def test_router_log_gives_last_iteration():
    assert router_final_count(ROUTE_LOG) == 3


def test_route_violations_agree():
    assert route_violations(DRC, ROUTE_LOG) == 3
    assert route_violations("", ROUTE_LOG.replace("= 3.", "= 0.")) == 0


def test_route_violations_disagree():
    with pytest.raises(FlowReportError, match="lists 3"):
        route_violations(DRC, ROUTE_LOG.replace("= 3.", "= 0."))
    with pytest.raises(FlowReportError, match="lists 0"):
        route_violations("", ROUTE_LOG)


def test_garbled_drc_report_raises():
    with pytest.raises(FlowReportError):
        drc_report_count(DRC.replace("on Layer Metal2", "somewhere"))
    with pytest.raises(FlowReportError):
        drc_report_count(DRC + "violation type: Short\n")
    with pytest.raises(FlowReportError):
        drc_report_count("Error: no design\n\n\n")


def test_router_log_without_count_or_end_raises():
    with pytest.raises(FlowReportError, match="no violation count"):
        router_final_count("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowReportError, match="end of detailed routing"):
        router_final_count(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""))


def test_sta_figures_known_answer():
    figures = read_sta_figures(STA)
    assert figures["corner"] == "slow"
    assert figures["setup_slack_ns"] == pytest.approx(0.3668)
    assert figures["hold_slack_ns"] == pytest.approx(0.2499)
    assert figures["antenna_violations"] == 2
    assert figures["cells"] == 979
    assert figures["area_um2"] == pytest.approx(12200.0)
    assert figures["power_uw"] == pytest.approx(850.02)


def test_sta_negative_slack_keeps_its_sign():
    figures = read_sta_figures(STA.replace("hold_slack_ns = 0.2499", "hold_slack_ns = -0.2499"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.2499)


@pytest.mark.parametrize("text", [
    STA.replace("hold_slack_ns = 0.2499\n", ""),
    STA + "cells = 979\n",
    STA + "Error: flow_sta.tcl, 12 ORD-0007\n",
    STA.replace("0.3668", "nan"),
    STA.replace("0.3668", "0.3668ns"),
    STA.replace("antenna_violations = 2", "antenna_violations = 2.5"),
    STA.replace("0.3668", "1e+30"),
    STA + "fmax_mhz = 333\n",
    "",
])
def test_garbled_sta_figures_raise(text):
    with pytest.raises(FlowReportError):
        read_sta_figures(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        read_text(tmp_path / "5_route_drc.rpt")


def test_worst_corner_either_order():
    slow, fast = corner(0.37, 0.25), corner(1.89, 0.11)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_corner(corners, "setup_slack_ns") == ("slow", 0.37)
        assert worst_corner(corners, "hold_slack_ns") == ("fast", 0.11)


def test_worst_corner_takes_negative_slack():
    corners = {"slow": corner(-0.2, 0.1), "fast": corner(0.1, -0.05)}
    assert worst_corner(corners, "setup_slack_ns") == ("slow", -0.2)
    assert worst_corner(corners, "hold_slack_ns") == ("fast", -0.05)


def test_worst_corner_needs_a_corner():
    with pytest.raises(FlowReportError):
        worst_corner({}, "setup_slack_ns")
