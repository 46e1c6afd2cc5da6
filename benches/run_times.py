#!/usr/bin/env python3
"""Wall-clock time of every bench run of a sign-off folder: run_times.py build/signoff/meesa."""

import pathlib
import sys


class TimesError(Exception):
    pass


def run_seconds(run):
    """From the command's file, written as the run starts, to the log's last write."""
    start = run / "run.log.cmd"
    log = run / "run.log"
    if not log.is_file():
        raise TimesError(f"{run} has no run.log")
    return log.stat().st_mtime - start.stat().st_mtime


def bench_times(folder):
    """{bench: [seconds, ...]} for every run folder under folder/spec."""
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is not a folder")
    times = {}
    for start in sorted(spec.glob("*/*/run.log.cmd")):
        run = start.parent
        times.setdefault(run.parent.name, []).append(run_seconds(run))
    if not times:
        raise TimesError(f"{spec} holds no bench run")
    return times


def main():
    if len(sys.argv) < 2:
        print("usage: run_times.py FOLDER ...", file=sys.stderr)
        return 2
    status = 0
    for folder in sys.argv[1:]:
        try:
            times = bench_times(folder)
        except TimesError as error:
            print(f"run times: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"bench run times in {folder}, wall clock, one thread a run")
        for bench, seconds in times.items():
            print(f"  {bench:10s} {len(seconds):3d} runs  {min(seconds):6.0f} to {max(seconds):6.0f} s  {sum(seconds) / 60:6.1f} min in all")
        print(f"  all        {sum(len(s) for s in times.values()):3d} runs  {sum(sum(s) for s in times.values()) / 60:6.1f} min in all")
    return status


if __name__ == "__main__":
    sys.exit(main())
