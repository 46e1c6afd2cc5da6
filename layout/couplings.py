#!/usr/bin/env python3
"""Couplings to X in an extracted core: couplings.py build/extracted/meesa_core.spice"""

import collections
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
import meesa_units  # noqa: E402

# bottom-plate net and its units; each unit's own fringe from X is booked as wiring
UNITS = {"e": meesa_units.C1, "c2l": meesa_units.C2, "c3f": meesa_units.C3, "c4f": meesa_units.C4}
UNITS.update((f"c1t{bit}", size) for bit, size in enumerate(meesa_units.TRIM_GROUPS))
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def farads(text):
    if text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def main():
    to_x = collections.Counter()
    with open(sys.argv[1]) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) == 4 and fields[0][0] in "Cc" and "X" in fields[1:3]:
                other = fields[2] if fields[1] == "X" else fields[1]
                to_x[other] += farads(fields[3])
    for net, value in sorted(to_x.items(), key=lambda item: -item[1]):
        line = f"x_{net.lower()}_ff = {value * 1e15:.4g}"
        if net in UNITS:
            line += f"  ({value * 1e15 / UNITS[net]:.4f} a unit)"
        print(line)


if __name__ == "__main__":
    main()
