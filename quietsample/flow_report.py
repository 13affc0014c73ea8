"""OpenROAD flow report reader"""

import json
import math
import re

ROUTE_KEY = "detailedroute__route__drc_errors"
AREA_KEY = "finish__design__instance__area"
COUNT_KEY = "finish__design__instance__count__stdcell"
CORNERS = ("slow", "fast")
SLACK_NAMES = tuple(f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold"))

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNER_HEADING = re.compile(r"^\s*Corner:\s*(\w+)\s*$")


class ReportError(Exception):
    """A report or a key that a figure needs is missing or unreadable."""


def metric(text, key, source):
    """Return one number from a flow metrics JSON text."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not JSON ({error})") from error
    if key not in data:
        raise ReportError(f"{source}: no key {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}, not a number")
    return value


def corner_power(text, source="6_finish.rpt"):
    """Return the total power in mW under each corner heading of report_power."""
    power = {}
    corner = None
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if "report_power" in line), None)
    if start is None:
        raise ReportError(f"{source}: no report_power section")
    for line in lines[start + 1:]:
        heading = CORNER_HEADING.match(line)
        if heading:
            corner = heading.group(1)
            continue
        if corner and line.split()[:1] == ["Total"]:
            fields = line.split()
            try:
                watts = float(fields[4])
            except (IndexError, ValueError) as error:
                raise ReportError(f"{source}: unreadable Total line under {corner}: {line.strip()}") from error
            power[corner] = watts * 1e3
            corner = None
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise ReportError(f"{source}: no power total for corner {', '.join(missing)}")
    return power


def slack_figures(text, source="corner_slack.tcl"):
    """Return the four corner slacks printed by the timing script."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in SLACK_NAMES:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise ReportError(f"{source}: unreadable figure: {line.strip()}") from error
            if not math.isfinite(value):
                raise ReportError(f"{source}: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in SLACK_NAMES if name not in figures]
    if missing:
        raise ReportError(f"{source}: missing {', '.join(missing)}")
    return figures
