import math
import re

from bpsdm.records import RecordError

# detailed router, at the end of each iteration: [INFO DRT-0199]   Number of violations = 0.
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)")
# one entry of the router's DRC report (-output_drc)
DRC_ENTRY = re.compile(r"^\s*violation type\s*:", re.MULTILINE)
# check_antennas: [INFO ANT-0002] Found 0 net violations.
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\]\s+Found\s+(\d+)\s+net violations")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\]\s+Found\s+(\d+)\s+pin violations")
# report_worst_slack: worst slack max 17.0123
WORST_SLACK = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)
CELL_COUNT = re.compile(r"^cell count\s+(\d+)\s*$", re.MULTILINE)

# a slack that OpenSTA gives for no path at all (1e30) is no figure
LARGEST_SLACK_NS = 1e6


def section(text, name, where):
    """The lines between '=== NAME' and '=== end NAME' that flow/sta.tcl prints."""
    match = re.search(rf"^=== {re.escape(name)}\s*$(.*?)^=== end {re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise RecordError(f"{where}: no section '{name}'")
    return match.group(1)


def drc_violations(report_text, route_log, where="detailed route"):
    """Violations in the detailed router's final DRC report, checked against the router's last iteration.

    The router writes an empty report when it ends clean, so the log's last 'Number of violations'
    must be there to tell a clean report from a missing one, and must agree with it.
    """
    counts = ROUTE_VIOLATIONS.findall(route_log)
    if not counts:
        raise RecordError(f"{where}: the route log has no 'Number of violations' line")
    last = int(counts[-1])
    entries = len(DRC_ENTRY.findall(report_text))
    if entries != last:
        raise RecordError(f"{where}: the DRC report lists {entries} violations, the router's last iteration {last}")
    return entries


def antenna_violations(log, where="check_antennas"):
    """Net and pin violations of check_antennas, as (nets, pins); the last check in the log counts."""
    text = section(log, "antennas", where)
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if not nets or not pins:
        raise RecordError(f"{where}: check_antennas printed no net or pin count")
    return int(nets[-1]), int(pins[-1])


def worst_slack(log, kind, where="sta"):
    """Worst slack in ns from report_worst_slack, kind 'setup' (max) or 'hold' (min)."""
    side = {"setup": "max", "hold": "min"}[kind]
    found = WORST_SLACK.findall(section(log, kind, where))
    if len(found) != 1 or found[0][0] != side:
        raise RecordError(f"{where}: expected one 'worst slack {side}' line in section '{kind}', found {len(found)}")
    text = found[0][1]
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: worst {kind} slack '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise RecordError(f"{where}: worst {kind} slack {text} ns: no constrained path")
    return value


def cell_count(log, where="sta"):
    found = CELL_COUNT.findall(section(log, "cells", where))
    if len(found) != 1:
        raise RecordError(f"{where}: no cell count")
    return int(found[0])
