#!/usr/bin/env python3
"""Routed flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "sar_logic" / "base"
CORNERS = ("slow", "fast")

RULE = re.compile(r"^={20,}\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class ReportError(ValueError):
    """A flow report is missing, lacks a section or holds a line that is not understood."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so the check did not run")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what} is {text!r}, not a count")
    return int(text)


def route_violations(log, drc):
    """Violations left by the last pass of the detailed router, checked against its DRC report."""
    found = None
    routed = False
    for line in log.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"route log line not understood: {line.strip()!r}")
            found = count(match[1], "the routed violation count")
            routed = False
        elif line.strip() == ROUTED:
            routed = True
    if found is None:
        raise ReportError("the route log has no violation count")
    if not routed:
        raise ReportError("the route log does not end its last pass with complete detail routing")

    # The router lists every violation it leaves, so the report must agree with the log
    listed = sum(1 for line in drc.splitlines() if line.startswith("violation type:"))
    if listed != found:
        raise ReportError(f"the DRC report lists {listed} violations and the route log counts {found}")
    return found


def sections(text):
    """{title: body lines} of a report written as rule, title, dashes, body."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if RULE.match(line) and index + 2 < len(lines) and lines[index + 2].startswith("---"):
            body = []
            for later in lines[index + 3:]:
                if RULE.match(later):
                    break
                body.append(later)
            found[lines[index + 1].strip()] = body
    return found


def worst_slack(text, corner, side):
    """The worst slack of one side (max for setup, min for hold) in one corner's timing report."""
    title = f"{corner} report_worst_slack -{side}"
    body = sections(text).get(title)
    if body is None:
        raise ReportError(f"the {corner} timing report has no section {title!r}")
    lines = [line for line in body if line.strip()]
    if len(lines) != 1:
        raise ReportError(f"section {title!r} holds {len(lines)} lines, not one")
    match = WORST.match(lines[0])
    if not match or match[1] != side:
        raise ReportError(f"section {title!r} line not understood: {lines[0].strip()!r}")
    return number(match[2], f"the {corner} worst slack {side}")


def worst(values):
    """The least value and the name that it came from."""
    name = min(values, key=values.get)
    return values[name], name


def figures(route_log, drc_report, timing_reports):
    """{figure: value} of one run; timing_reports maps each corner to its report."""
    result = {"route_violations": route_violations(read(route_log), read(drc_report))}
    setup, hold = {}, {}
    for corner, path in timing_reports.items():
        text = read(path)
        setup[corner] = worst_slack(text, corner, "max")
        hold[corner] = worst_slack(text, corner, "min")
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = worst(setup)[0]
    result["hold_slack_ns"] = worst(hold)[0]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder (default: build/flow)")
    parser.add_argument("--route-log", type=Path, help="the detailed router's log")
    parser.add_argument("--drc", type=Path, help="the detailed router's DRC report")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", type=Path, help=f"the {corner} corner's timing report")
    options = parser.parse_args(arguments)

    logs = options.work / "logs" / STAGE
    reports = options.work / "reports" / STAGE
    route_log = options.route_log or logs / "5_2_route.log"
    drc_report = options.drc or reports / "5_route_drc.rpt"
    timing = {corner: getattr(options, corner) or reports / f"timing_{corner}.rpt" for corner in CORNERS}

    print(f"flow figures: reading {route_log}, {drc_report} and the {' and '.join(CORNERS)} timing reports",
          flush=True)
    try:
        values = figures(route_log, drc_report, timing)
    except ReportError as error:
        print(f"error: flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
