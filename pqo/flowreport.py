"""Reports of the stock OpenROAD flow"""

import math
import re
from pathlib import Path

# Figures that benches/flow_sta.tcl writes for one corner, in this order
STA_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "antenna_violations", "cells",
            "area_um2", "power_uw")
INTEGER_KEYS = ("antenna_violations", "cells")

# OpenSTA reports a slack of about 1e30 where no path is constrained.
SLACK_LIMIT_NS = 1e6

_ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
_DRC_TYPE = re.compile(r"violation type: \S.*$")
_DRC_SOURCES = re.compile(r"\tsrcs:( \S+)*\s*$")
_DRC_BOX = re.compile(r"\tbbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+\s*$")
_FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowReportError(ValueError):
    """Raised when a report of the flow is missing, garbled or incomplete."""


def read_text(path):
    """Text of a report, or FlowReportError when the file is missing."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def drc_report_count(text):
    """Number of violations in a detailed router's DRC report.

    Every violation takes three lines (type, sources, box); an empty report
    has none. Any other line raises FlowReportError.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowReportError(f"the DRC report has {len(lines)} lines, not a multiple of 3")
    for start in range(0, len(lines), 3):
        entry = lines[start:start + 3]
        patterns = (_DRC_TYPE, _DRC_SOURCES, _DRC_BOX)
        for offset, (line, pattern) in enumerate(zip(entry, patterns)):
            if not pattern.match(line):
                raise FlowReportError(f"DRC report line {start + offset + 1} is not understood: {line!r}")
    return len(lines) // 3


def router_final_count(log_text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = [int(match.group(1)) for match in map(_ROUTER_COUNT.search, log_text.splitlines()) if match]
    if not counts:
        raise FlowReportError("the routing log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowReportError("the routing log does not reach the end of detailed routing")
    return counts[-1]


def route_violations(report_text, log_text):
    """Detailed-routing violations, from the DRC report and checked against the log."""
    listed = drc_report_count(report_text)
    final = router_final_count(log_text)
    if listed != final:
        raise FlowReportError(f"the DRC report lists {listed} violations, the router's log {final}")
    return listed


def read_sta_figures(text):
    """Figures of one corner as written by benches/flow_sta.tcl.

    Returns a dict with every key of STA_KEYS. A missing, repeated or unknown
    key, a line that is not 'name = value', a value that is not a finite
    number or a slack of an unconstrained design raises FlowReportError.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line.strip())
        if not match:
            raise FlowReportError(f"figure line {number} is not understood: {line!r}")
        key, value = match.groups()
        if key not in STA_KEYS:
            raise FlowReportError(f"unknown figure {key!r}")
        if key in figures:
            raise FlowReportError(f"figure {key!r} is given twice")
        figures[key] = value if key == "corner" else _number(key, value)
    missing = [key for key in STA_KEYS if key not in figures]
    if missing:
        raise FlowReportError(f"figures missing: {', '.join(missing)}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[key]) > SLACK_LIMIT_NS:
            raise FlowReportError(f"{key} is {figures[key]:g}: no path is constrained")
    return figures


def _number(key, value):
    try:
        number = int(value) if key in INTEGER_KEYS else float(value)
    except ValueError:
        raise FlowReportError(f"{key} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise FlowReportError(f"{key} = {value!r} is not finite")
    if key in INTEGER_KEYS and number < 0:
        raise FlowReportError(f"{key} = {number} is negative")
    return number


def worst_corner(corners, key):
    """Name and value of the corner with the least value of key."""
    if not corners:
        raise FlowReportError("no corner to compare")
    name = min(corners, key=lambda corner: corners[corner][key])
    return name, corners[name][key]
