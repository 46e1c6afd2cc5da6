#!/usr/bin/env python3
"""Collect the supply bench's runs over ripple frequency into one CSV for the datasheet."""
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
NEEDED = ("ripple_khz", "phases", "updates", "held_ptp_mv", "vref_ptp_mv")
NEEDED_FOR_SHIFT = NEEDED + ("ripple_deg", "held_v")


def read_figures(log_text, needed=NEEDED):
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in needed if name not in figures]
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


def shift_table(runs, clean):
    rows = ["ripple_khz,ripple_deg,held_v,shift_mv,held_ptp_mv"]
    for figures in sorted(runs, key=lambda item: (item["ripple_khz"], item["ripple_deg"])):
        rows.append("{:g},{:g},{:.7f},{:+.4f},{:.4f}".format(
            figures["ripple_khz"], figures["ripple_deg"], figures["held_v"],
            (figures["held_v"] - clean["held_v"]) * 1e3, figures["held_ptp_mv"]))
    return rows


def read_runs(folder, needed):
    logs = sorted(pathlib.Path(folder).glob("spec/supply/*/run.log"))
    if not logs:
        sys.exit(f"ripple_sweep: no supply runs under {folder}")
    runs = []
    for log in logs:
        try:
            runs.append(read_figures(log.read_text(), needed))
        except ValueError as error:
            sys.exit(f"ripple_sweep: {log}: {error}")
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of the signoff sim sweep")
    parser.add_argument("command", help="the command that made the runs, for the first line")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--view", required=True, help="what the runs simulated, for the first line")
    parser.add_argument("--clean", help="the --out folder of the clean-supply run (ripple_hz=0), "
                        "against which the runs, synchronous points at several phases, are compared")
    arguments = parser.parse_args()

    heading = f"# {arguments.command}; {arguments.view}, tt (1.8 V, 27 C), 20 mV peak on VDD"
    if arguments.clean is None:
        lines = [heading] + table(read_runs(arguments.runs, NEEDED))
    else:
        clean = read_runs(arguments.clean, NEEDED_FOR_SHIFT)
        if len(clean) != 1 or clean[0]["ripple_khz"] != 0:
            sys.exit(f"ripple_sweep: {arguments.clean} must hold one run at ripple_hz=0")
        runs = read_runs(arguments.runs, NEEDED_FOR_SHIFT)
        # held value 4 us after each hold opening, averaged over the updates after the first
        heading += ", phase at the clock edges that open P1, shift against the clean supply"
        heading += f" (held_v {clean[0]['held_v']:.7f} V)"
        lines = [heading] + shift_table(runs, clean[0])
    pathlib.Path(arguments.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
