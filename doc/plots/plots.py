#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's folders: plots.py SPEC_DIR RIPPLE_CSV TRIM_CSV OUT_DIR."""

import pathlib
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
TEMPS = (-40, 0, 27, 55, 85)
CORNERS = (("tt", "tt, 1.8 V"), ("ss", "ss, 1.62 V"), ("ff", "ff, 1.98 V"))

# hold updates from EN at 3 us: each opens at P5 fall and is read 4 us later
UPDATE_US = (94, 154, 214, 274, 334)


def figures(log):
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, log):
    if name not in found:
        raise SystemExit(f"plots: {log} lacks {name}")
    return found[name]


def small_figure():
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.grid(True, color="#dddddd")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def temperature(spec, out):
    figure, axes = small_figure()
    for corner, label in CORNERS:
        log = spec / "tc" / corner / "run.log"
        found = figures(log)
        vref = [need(found, f"vref_{index}", log) * 1e3 for index in range(len(TEMPS))]
        axes.plot(TEMPS, vref, marker="o", label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.legend(fontsize=8)
    save(figure, out / "vref-temperature.png")


def startup(spec, out):
    log = spec / "top" / "ss" / "run.log"
    found = figures(log)
    held = [need(found, f"vref_update_{index}", log) for index in range(1, 5)]
    held.append(need(found, "vref_v", log))
    ready_us = 3 + 10 * need(found, "ready_periods", log)
    final = held[-1]

    figure, axes = small_figure()
    axes.step([3] + list(UPDATE_US) + [340], [0] + [v * 1e3 for v in held] + [final * 1e3],
              where="post", label="held VREF")
    axes.axhspan(final * 990, final * 1010, color="#cce5cc", label="final value, 1 %")
    axes.axvline(ready_us, color="#cc4444", linestyle="--", label="READY rises")
    axes.set_xlabel("time from 0, EN at 3 us (us)")
    axes.set_ylabel("VREF (mV)")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "startup-ss.png")


def mismatch(spec, out):
    logs = sorted((spec / "mc").glob("tt_sample_*/run.log"))
    if not logs:
        raise SystemExit(f"plots: no mismatch samples under {spec / 'mc'}")
    untrimmed = [need(figures(log), "vref_v", log) * 1e3 for log in logs]
    trimmed = [need(figures(log), "trimmed_vref_v", log) * 1e3 for log in logs]
    low = min(untrimmed + trimmed)
    high = max(untrimmed + trimmed)
    bins = [low + (high - low) * index / 16 for index in range(17)]
    figure, axes = small_figure()
    axes.hist(untrimmed, bins=bins, color="#5577aa", alpha=0.7,
              label=f"untrimmed, sigma {statistics.stdev(untrimmed):.2f} mV")
    axes.hist(trimmed, bins=bins, color="#cc7744", alpha=0.7,
              label=f"trimmed at 27 C, sigma {statistics.stdev(trimmed):.2f} mV")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(logs)} samples at tt", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, out / "mismatch.png")


def trim(csv, out):
    rows = [line.split(",") for line in pathlib.Path(csv).read_text().splitlines()
            if line and not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    column = {name: index for index, name in enumerate(header)}
    codes = [int(row[column["code"]]) for row in rows]
    if codes != list(range(32)):
        raise SystemExit(f"plots: {csv} does not hold codes 0 to 31 in order")
    vref = [float(row[column["vref_v"]]) * 1e3 for row in rows]
    figure, axes = small_figure()
    axes.plot(codes, vref, marker="o", markersize=3)
    axes.axhline(600, color="#888888", linestyle="--", linewidth=1)
    axes.axvline(16, color="#cc4444", linestyle=":", linewidth=1, label="code 16, untrimmed design")
    axes.set_xlabel("trim code")
    axes.set_ylabel("VREF (mV)")
    axes.legend(fontsize=8)
    save(figure, out / "trim.png")


def ripple(csv, out):
    rows = [line.split(",") for line in pathlib.Path(csv).read_text().splitlines()
            if line and not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    column = {name: index for index, name in enumerate(header)}
    figure, axes = small_figure()
    for synchronous in (False, True):
        chosen = [row for row in rows if (row[column["note"]] == "synchronous") == synchronous]
        axes.plot([float(row[column["ripple_khz"]]) for row in chosen],
                  [float(row[column["held_ptp_mv"]]) for row in chosen],
                  marker="x" if synchronous else "o", linestyle="none" if synchronous else "-",
                  label="synchronous with the cycle" if synchronous else "held output")
    axes.set_xscale("log")
    axes.set_xlabel("ripple frequency (kHz), 20 mV peak")
    axes.set_ylabel("held VREF (mV p-p)")
    axes.legend(fontsize=8)
    save(figure, out / "supply-ripple.png")


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    spec, ripple_csv, trim_csv, out = (pathlib.Path(argument) for argument in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    temperature(spec, out)
    startup(spec, out)
    mismatch(spec, out)
    ripple(ripple_csv, out)
    trim(trim_csv, out)


if __name__ == "__main__":
    main()
