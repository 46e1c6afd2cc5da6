#!/usr/bin/env python3
"""Collect the supply bench's runs over ripple frequency into one CSV for the datasheet."""
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
NEEDED = ("ripple_khz", "phases", "updates", "held_ptp_mv", "vref_ptp_mv")


def read_figures(log_text):
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ValueError("run log lacks " + ", ".join(missing))
    return figures


def label(phases):
    # every update sees the same ripple phase, so the path cancels
    return "synchronous" if phases == 1 else ""


def table(runs):
    rows = ["ripple_khz,phases,updates,held_ptp_mv,vref_ptp_mv,note"]
    for figures in sorted(runs, key=lambda item: item["ripple_khz"]):
        rows.append("{:g},{:d},{:d},{:.4f},{:.4f},{}".format(
            figures["ripple_khz"], int(figures["phases"]), int(figures["updates"]),
            figures["held_ptp_mv"], figures["vref_ptp_mv"], label(int(figures["phases"]))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of the signoff sim sweep")
    parser.add_argument("command", help="the command that made the runs, for the first line")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--view", required=True, help="what the runs simulated, for the first line")
    arguments = parser.parse_args()

    logs = sorted(pathlib.Path(arguments.runs).glob("spec/supply/*/run.log"))
    if not logs:
        sys.exit(f"ripple_sweep: no supply runs under {arguments.runs}")
    runs = []
    for log in logs:
        try:
            runs.append(read_figures(log.read_text()))
        except ValueError as error:
            sys.exit(f"ripple_sweep: {log}: {error}")

    lines = [f"# {arguments.command}; {arguments.view}, tt (1.8 V, 27 C), 20 mV peak on VDD"]
    lines += table(runs)
    pathlib.Path(arguments.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
