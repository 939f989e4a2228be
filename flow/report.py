"""Worst slack and route violations of the routed trim logic, read from the flow's reports."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = "ihp-sg13g2/trim_sar/base"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def worst_slacks(text, corner, source="timing report"):
    """Setup and hold worst slack in ns from one corner's report_worst_slack lines."""
    header = re.findall(r"^corner (\S+)$", text, re.M)
    if header != [corner]:
        raise ReportError(f"{source}: expected one 'corner {corner}' line, found {header or 'none'}")

    slacks = {}
    for check in ("max", "min"):
        lines = re.findall(rf"^worst slack {check} (.*)$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"{source}: expected one 'worst slack {check}' line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{source}: cannot parse 'worst slack {check} {lines[0]}'")
        slacks[check] = value
    return slacks["max"], slacks["min"]


def router_violations(text, source="detailed route log"):
    """Violations left after the detailed router's last pass."""
    if "Complete detail routing." not in text:
        raise ReportError(f"{source}: the detailed route did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError(f"{source}: no 'Number of violations' line")
    return int(counts[-1])


def drc_violations(text, source="DRC report"):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{source}: not a readable report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{source}: no report-database with an items list")
    return len(items.findall("item"))


def figures(work):
    """The three figures from a flow folder (build/flow)."""
    work = Path(work)
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN

    setup = []
    hold = []
    for corner in CORNERS:
        path = reports / f"6_timing_{corner}.rpt"
        corner_setup, corner_hold = worst_slacks(read(path), corner, str(path))
        setup.append(corner_setup)
        hold.append(corner_hold)

    route_log = logs / "5_2_route.log"
    drc_report = reports / "6_drc.lyrdb"
    violations = (router_violations(read(route_log), str(route_log))
                  + drc_violations(read(drc_report), str(drc_report)))
    return {
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "route_violations": violations,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: report.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
