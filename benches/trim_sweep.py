#!/usr/bin/env python3
"""Collect the trim bench's runs over every code into one CSV for the datasheet."""
import argparse
import pathlib
import re
import sys

CODE = re.compile(r"^vref_code(\d+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
CODES = range(32)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of the signoff sim run")
    parser.add_argument("command", help="the command that made the run, for the first line")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--view", required=True, help="what the run simulated, for the first line")
    arguments = parser.parse_args()

    logs = sorted(pathlib.Path(arguments.runs).glob("spec/trim/*/run.log"))
    if not logs:
        sys.exit(f"trim_sweep: no trim runs under {arguments.runs}")
    vref = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = CODE.match(line.strip())
            if match:
                code = int(match.group(1))
                if code in vref:
                    sys.exit(f"trim_sweep: code {code} appears in more than one run under {arguments.runs}")
                vref[code] = float(match.group(2))
    missing = [str(code) for code in CODES if code not in vref]
    if missing:
        sys.exit(f"trim_sweep: the runs under {arguments.runs} lack codes " + ", ".join(missing))

    lines = [f"# {arguments.command}; {arguments.view}, tt (1.8 V, 27 C)", "code,vref_v,step_mv"]
    for code in CODES:
        step = "" if code == 0 else "{:.4f}".format((vref[code] - vref[code - 1]) * 1e3)
        lines.append("{:d},{:.6f},{}".format(code, vref[code], step))
    pathlib.Path(arguments.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
