#!/usr/bin/env python3
# Figures of the flow's final design
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


def read_checks(text):
    """Read the final checks' log: antenna nets, each corner's slacks and the instance count."""
    if not re.search(r"^check: finished$", text, re.MULTILINE):
        raise ValueError("the final checks did not reach their end")
    antennas = re.findall(r"^check: antenna_nets (\d+)$", text, re.MULTILINE)
    if len(antennas) != 1:
        raise ValueError("no single antenna count in the final checks")
    slacks = {}
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        for corner in CORNERS:
            found = re.findall(rf"^check: {kind} {corner} (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise ValueError(f"no single {kind} at the {corner} corner")
            try:
                value = float(found[0])
            except ValueError as error:
                raise ValueError(f"{kind} at the {corner} corner is not a number: {found[0]}") from error
            if not abs(value) < 1e6:
                raise ValueError(f"{kind} at the {corner} corner is {found[0]}, so no path was timed")
            slacks[kind, corner] = value
    cells = re.findall(r"^check: cells (\d+)$", text, re.MULTILINE)
    core = re.findall(r"^check: core_um (\S+) (\S+)$", text, re.MULTILINE)
    if len(cells) != 1 or len(core) != 1:
        raise ValueError("no single cell count and core size in the final checks")
    size = tuple(float(value) for value in core[0])
    return int(antennas[0]), slacks, int(cells[0]), size


def read_route_violations(report, log):
    """Count the router's final violations from its report, and check the count against its log."""
    counted = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    logged = re.findall(r"Number of violations = (\d+)", log)
    if not logged:
        raise ValueError("the detailed router's log gives no violation count")
    if int(logged[-1]) != counted:
        raise ValueError(f"the router's log ends on {logged[-1]} violations but its report lists {counted}")
    return counted


def worst(slacks, kind):
    return min(slacks[kind, corner] for corner in CORNERS)


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: report.py CHECKS_LOG ROUTE_DRC_REPORT ROUTE_LOG")
    try:
        checks, report, log = (Path(name).read_text() for name in arguments)
        antennas, slacks, cells, core = read_checks(checks)
        routing = read_route_violations(report, log)
    except (OSError, ValueError) as error:
        sys.exit(f"flow: figures could not be read: {error}")
    for corner in CORNERS:
        print(f"flow: {corner} corner: setup slack {slacks['setup_slack_ns', corner]:.4f} ns, "
              f"hold slack {slacks['hold_slack_ns', corner]:.4f} ns")
    print(f"flow: {cells} cells besides fill in a core of {core[0]:g} by {core[1]:g} um")
    print(f"flow: {routing} routing violations, {antennas} nets with antenna violations")
    print(f"violations = {routing + antennas}")
    print(f"setup_slack_ns = {worst(slacks, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold_slack_ns'):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
