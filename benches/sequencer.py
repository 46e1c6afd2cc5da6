#!/usr/bin/env python3
"""Sequencer bench: the self-checking testbench around the model, and the reset test."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# the specification's corners, as the model's parameter sets are fitted
CORNERS = {"ss": (1.62, -40.0), "tt": (1.8, 27.0), "ff": (1.98, 85.0)}
QUIET_VALUES = (0, 1)

RTL = "rtl/meesa_seq.sv"
MODEL = "rtl/meesa_model.sv"
TESTBENCH = "rtl/meesa_seq_tb.sv"
RESET_TESTBENCH = "rtl/meesa_seq_reset_tb.sv"
NETLIST = "build/rtl/meesa_seq.v"

# A hang in zero time never reaches the testbenches' own limits on simulated time.
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def read_figure(log, name):
    """The one integer printed as 'name = N' in a simulation log."""
    values = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("%s printed %d times" % (name, len(values)))
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError("%s = %s is not a count" % (name, values[0]))
    return int(values[0])


def run(command, log_path, timeout=TIMEOUT_S):
    """Run one tool, keep its output, and fail on an error, a signal or a time-out."""
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (command[0], timeout))
    except OSError as error:
        raise BenchError("%s did not start: %s" % (command[0], error))
    log_path.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (command[0], done.returncode, log_path))
    return done.stdout


def simulate(name, sources, options, work, figure):
    """Compile with Icarus, run, and return the figure and the failure lines."""
    image = work / (name + ".vvp")
    run(["iverilog", "-g2012", "-o", str(image)] + options + sources, work / (name + ".compile.log"))
    log = run(["vvp", "-n", str(image), "-none"], work / (name + ".log"))
    value = read_figure(log, figure)
    lines = [line for line in log.splitlines() if line.startswith(("FAIL", "error")) or "VREF settles" in line]
    return value, lines


def check_inputs(kit_verilog):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not on PATH" % tool)
    needed = [RTL, MODEL, TESTBENCH, RESET_TESTBENCH, NETLIST]
    needed += ["rtl/params/%s/meesa_model_params.svh" % corner for corner in CORNERS]
    for path in needed:
        if not (ROOT / path).is_file():
            raise BenchError("%s is missing" % path)
    for path in kit_verilog:
        if not path.is_file():
            raise BenchError("%s is missing" % path)
    if (ROOT / NETLIST).stat().st_mtime < (ROOT / RTL).stat().st_mtime:
        raise BenchError("%s is older than %s; run make seq" % (NETLIST, RTL))


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    work.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    kit_verilog = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]

    try:
        check_inputs(kit_verilog)

        failures = {}
        for corner, (vdd, temp) in CORNERS.items():
            options = ["-I", "rtl/params/" + corner,
                       "-Pmeesa_seq_tb.VDD=%g" % vdd, "-Pmeesa_seq_tb.TEMP_C=%g" % temp]
            failures[corner], lines = simulate("testbench_" + corner, [TESTBENCH, MODEL, RTL],
                                               options, work, "failures")
            for line in lines:
                print("%s: %s" % (corner, line))

        # the reset test at both QUIET values, on the RTL and on the netlist
        views = {"rtl": ([RESET_TESTBENCH, RTL], []),
                 "netlist": ([RESET_TESTBENCH, NETLIST] + [str(path) for path in kit_verilog],
                             ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])}
        unknown = {}
        for view, (sources, view_options) in views.items():
            for quiet in QUIET_VALUES:
                name = "%s_quiet%d" % (view, quiet)
                options = view_options + ["-Pmeesa_seq_reset_tb.QUIET=%d" % quiet]
                unknown[name], lines = simulate("reset_" + name, sources, options, work,
                                                "unknown_outputs")
                for line in lines:
                    print("%s, quiet %d: %s" % (view, quiet, line))
    except BenchError as error:
        print("sequencer: %s" % error, file=sys.stderr)
        return 1

    for corner, value in failures.items():
        print("failures_%s = %d" % (corner, value))
    for view, value in unknown.items():
        print("unknown_outputs_%s = %d" % (view, value))
    print("failures = %d" % sum(failures.values()))
    print("unknown_outputs = %d" % sum(unknown.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
