#!/usr/bin/env python3
"""Figures of the sequencer's flow run: worst slack of the corner reports and the router's violations."""
import argparse
import math
import pathlib
import re
import sys

SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns)\s*=\s*(\S+)\s*$")
FINAL_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTING_DONE = "[INFO DRT-0198] Complete detail routing."

# OpenSTA reports a slack of 1e30 when no path reaches a check.
NO_PATH_NS = 1e6


def read_slacks(text):
    """Setup and hold slack in ns from one corner's report."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"{name} reads {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise ValueError(f"{name} reads {value}, so no path was timed")
        found[name] = slack
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns") if name not in found]
    if missing:
        raise ValueError("report lacks " + ", ".join(missing))
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst(corners):
    """Worst setup and hold slack over a {corner: (setup, hold)} map, with the corner of each."""
    if not corners:
        raise ValueError("no corner was timed")
    setup_corner = min(corners, key=lambda name: corners[name][0])
    hold_corner = min(corners, key=lambda name: corners[name][1])
    return (corners[setup_corner][0], setup_corner), (corners[hold_corner][1], hold_corner)


def count_violations(report_text, log_text):
    """Violations in the detailed router's final report, checked against its log."""
    count = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ValueError(f"unexpected line in the router's report: {line!r}")

    if ROUTING_DONE not in log_text:
        raise ValueError("the router's log does not show detailed routing completed")
    counts = FINAL_COUNT.findall(log_text)
    if not counts:
        raise ValueError("the router's log gives no violation count")
    if int(counts[-1]) != count:
        raise ValueError(f"the router's report lists {count} violations, its log {counts[-1]}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "REPORT"), required=True,
                        help="a corner's timing report from corner_timing.tcl")
    parser.add_argument("--drc", required=True, help="the detailed router's final report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    arguments = parser.parse_args()

    try:
        corners = {}
        for name, report in arguments.corner:
            corners[name] = read_slacks(pathlib.Path(report).read_text())
        (setup, setup_corner), (hold, hold_corner) = worst(corners)
        violations = count_violations(pathlib.Path(arguments.drc).read_text(),
                                      pathlib.Path(arguments.route_log).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow_figures: {error}")

    for name, (corner_setup, corner_hold) in corners.items():
        print(f"{name} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    main()
