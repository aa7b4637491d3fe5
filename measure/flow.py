"""Figures from the OpenROAD flow's reports on the controller."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree


class ReportError(RuntimeError):
    """Raised when a flow report is missing, incomplete or cannot be read."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def _number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{what} is not a number: '{text}'") from error
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}: no path was timed")
    return value


def worst_slacks(text):
    """Worst setup and hold slack (ns) of one corner's timing report.

    The report must hold exactly one 'worst slack max X' and one
    'worst slack min X' line, as OpenSTA's report_worst_slack prints them.
    """
    found = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, flags=re.MULTILINE)
        if len(lines) != 1:
            raise ReportError(f"the timing report has {len(lines)} 'worst slack {kind}' lines, "
                              "expected one")
        found[kind] = _number(lines[0], f"worst slack {kind}")
    return found["max"], found["min"]


def gating_checks(text):
    """The clock gating checks of a timing report, as (pin, setup, hold) in ns.

    Each line reads 'gating check PIN setup X hold Y'. A report without one
    has lost its gating checks, which is an error.
    """
    checks = []
    for line in text.splitlines():
        if not line.startswith("gating check"):
            continue
        match = re.match(r"^gating check (\S+) setup (\S+) hold (\S+)\s*$", line)
        if not match:
            raise ReportError(f"cannot read '{line.strip()}'")
        pin = match.group(1)
        checks.append((pin, _number(match.group(2), f"setup slack at {pin}"),
                       _number(match.group(3), f"hold slack at {pin}")))
    if not checks:
        raise ReportError("the timing report holds no clock gating check")
    return checks


def route_violations(text):
    """Routing and antenna violations left after detailed routing.

    The text is the detailed-route step's metrics, a JSON object holding
    'detailedroute__route__drc_errors' and
    'detailedroute__antenna__violating__nets'.
    """
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"the routing metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError("the routing metrics are not a JSON object")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ReportError(f"the routing metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{key} is {value!r}, not a count")
        total += value
    return total


def drc_items(text):
    """Markers in a KLayout DRC report database (.lyrdb)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not XML: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"the DRC report's root is {root.tag}, not report-database")
    items = root.find("items")
    if items is None:
        raise ReportError("the DRC report has no items section")
    return len(items.findall("item"))
