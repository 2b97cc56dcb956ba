"""Figures of the logic's stock flow from its reports."""

import re

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"Found (\d+) pin violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class ReportError(ValueError):
    """A report that is missing, garbled or incomplete."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def slacks(text, corner):
    """Return (setup, hold) worst slack in ns from one corner's timing log."""
    found = {"max": [], "min": []}
    for kind, value in SLACK.findall(text):
        found[kind].append(number(value, f"{corner} {kind} slack"))
    for kind, values in found.items():
        if len(values) != 1:
            raise ReportError(f"{corner}: {len(values)} lines of worst slack {kind}, expected one")
    return found["max"][0], found["min"][0]


def worst(per_corner):
    """Return the worst setup and hold slack of {corner: (setup, hold)} and the corners that gave them."""
    if not per_corner:
        raise ReportError("no corner was timed")
    setup_corner = min(per_corner, key=lambda corner: per_corner[corner][0])
    hold_corner = min(per_corner, key=lambda corner: per_corner[corner][1])
    return per_corner[setup_corner][0], setup_corner, per_corner[hold_corner][1], hold_corner


def router_violations(log_text):
    """Return the detailed router's last count of violations from its log."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the router's log has no count of violations")
    return int(counts[-1])


def drc_entries(report_text):
    """Count the violations listed in a DRC report of the detailed router (an empty report is clean)."""
    entries = len(DRC_ENTRY.findall(report_text))
    if entries == 0 and report_text.strip():
        raise ReportError("the DRC report is not empty but lists no violation")
    return entries


def antenna_violations(log_text):
    """Return the net and pin antenna violations that check_antennas reported."""
    nets = ANTENNA_NETS.findall(log_text)
    pins = ANTENNA_PINS.findall(log_text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("the antenna check printed no single count of net and pin violations")
    return int(nets[0]), int(pins[0])


def figures(text, names):
    """Read 'name = number' lines, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of {name}, expected one")
        values[name] = number(found[0], name)
    return values
