#!/usr/bin/env python3
"""Picture of VREF over the updates after READY in both modes: plot_quiet.py CSV PNG"""

import csv
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    with open(path) as source:
        generator = source.readline()
        estimate = source.readline()
        if not generator.startswith("#") or not estimate.startswith("# estimate "):
            raise SystemExit(f"{path}: no generator or estimate line")
        values = dict(item.split("=") for item in estimate.split()[2:])
        return generator.lstrip("# ").strip(), {key: float(value) for key, value in values.items()}, \
            list(csv.DictReader(source))


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    generator, estimate, rows = read_table(sys.argv[1])
    updates = [int(row["update"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(updates, [float(row["direct_v"]) * 1e3 for row in rows], marker=".",
              label=f"direct, model ({estimate['direct_mv_rms']:.2f} mV rms estimate)")
    axis.plot(updates, [float(row["quiet_v"]) * 1e3 for row in rows], marker=".",
              label=f"quiet, model ({estimate['quiet_mv_rms']:.2f} mV rms estimate, a = {estimate['a']:.3f})")
    axis.set_xlabel("update after READY")
    axis.set_ylabel("VREF, model (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="best", fontsize=8)
    figure.suptitle("\n".join(textwrap.wrap(generator, 110)), fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
