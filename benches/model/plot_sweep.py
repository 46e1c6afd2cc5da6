#!/usr/bin/env python3
"""Picture of the model sweeps: plot_sweep.py CSV PNG"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(path):
    with open(path) as source:
        first = source.readline()
        if not first.startswith("#"):
            raise SystemExit(f"{path}: no generator line")
        return first.lstrip("# ").strip(), list(csv.DictReader(source))


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    generator, rows = read_rows(sys.argv[1])
    figure, axes = plt.subplots(1, 3, figsize=(13, 3.8))
    panels = (("temperature", "temp_c", "temperature (C)"), ("supply", "vdd_v", "supply (V)"),
              ("clock", "clock_khz", "clock (kHz)"))
    for axis, (kind, column, label) in zip(axes, panels):
        good = [row for row in rows if row["sweep"] == kind and row["status"] == "ok"]
        x = [float(row[column]) for row in good]
        y = [float(row["vref_v"]) * 1e3 for row in good]
        axis.plot(x, y, marker="." if kind == "clock" else None)
        if kind == "clock":
            inside = [float(row[column]) for row in good if not row["label"]]
            outside = [float(row[column]) for row in good if row["label"]]
            if outside:
                start = max(inside) if inside else min(outside)
                axis.axvspan(start, max(outside), color="0.85", label="outside the transistors' range")
                axis.legend(loc="best", fontsize=8)
        failed = [row for row in rows if row["sweep"] == kind and row["status"] != "ok"]
        if failed:
            axis.set_title(f"{kind}: {len(failed)} failed", fontsize=9)
        axis.set_xlabel(label)
        axis.set_ylabel("VREF, model (mV)")
        axis.grid(True, alpha=0.3)
    figure.suptitle(generator, fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
