#!/usr/bin/env python3
"""Check the sequencer's logic view against its cell netlist.

One stimulus with a fixed seed (enable, power-on and brown-out resets, level, quiet mode
and trim code, each changed between clock edges) drives the logic view in ngspice and the
synthesised netlist on the kit cells' Verilog in Icarus. Every output is compared 3 us
after every clock edge. Any difference, an unknown output in Icarus, or a simulator that
fails or prints no sample, fails the check."""
import argparse
import os
import pathlib
import random
import re
import subprocess
import sys

PERIOD_NS = 10000
FIRST_EDGE_NS = 1000
HALF_PERIODS = 1200
SEED = 20261227
INPUTS = ["clk", "en", "por_n", "bor_n", "level", "quiet", "trim4", "trim3", "trim2", "trim1", "trim0"]
# chance, per half period, that a setting changes; EN is rare enough for READY to rise
CHANGES = {"en": 0.004, "por_n": 0.002, "bor_n": 0.004, "level": 0.02, "quiet": 0.02, "trim": 0.02}
TIMEOUT_S = 300


class CheckError(Exception):
    pass


def stimulus():
    """Input events (time in ns, pin, value) and the sample times, from the seed."""
    rng = random.Random(SEED)
    state = {"en": 0, "por_n": 1, "bor_n": 1, "level": 0, "quiet": 0, "trim": 16}
    events = [(0, pin, value) for pin, value in bits(state).items()]
    events.append((0, "clk", 0))
    samples = []
    for half in range(HALF_PERIODS):
        edge = FIRST_EDGE_NS + half * PERIOD_NS // 2
        events.append((edge, "clk", 1 - half % 2))
        samples.append(edge + 3000)
        # settings move 1.5 us after an edge, well away from both edges
        changed = dict(state)
        if half == 6:
            changed["en"] = 1
        elif half > 6:
            for pin, chance in CHANGES.items():
                if rng.random() < chance:
                    changed[pin] = rng.randrange(32) if pin == "trim" else 1 - state[pin]
        # a reset pulse lasts one half period
        for pin in ("por_n", "bor_n"):
            if state[pin] == 0:
                changed[pin] = 1
        for pin, value in bits(changed).items():
            if value != bits(state)[pin]:
                events.append((edge + 1500, pin, value))
        state = changed
    return sorted(events), samples


def bits(state):
    values = {pin: state[pin] for pin in ("en", "por_n", "bor_n", "level", "quiet")}
    for bit in range(5):
        values[f"trim{bit}"] = state["trim"] >> bit & 1
    return values


def run(command, cwd, log):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} timed out after {TIMEOUT_S} s")
    except OSError as error:
        raise CheckError(f"{command[0]} did not start: {error}")
    (cwd / log).write_text(done.stdout)
    if done.returncode != 0:
        raise CheckError(f"{command[0]} exited with {done.returncode}, see {cwd / log}")
    return done.stdout


def ports(logic_text):
    match = re.search(r"^\.subckt\s+meesa_seq_logic\s+(.*)$", logic_text, re.M)
    if not match:
        raise CheckError("the logic view has no .subckt meesa_seq_logic line")
    names = match.group(1).split()
    if names[:len(INPUTS)] != INPUTS or names[-2:] != ["VDD", "VSS"]:
        raise CheckError("the logic view's ports are not the sequencer's inputs, outputs, VDD and VSS")
    return names[len(INPUTS):-2]


def logic_run(logic, work, events, samples, outputs):
    text = logic.read_text()
    flops = sorted(set(re.findall(r"ic=\{(ff_\w+)\}", text)))
    if not flops:
        raise CheckError("the logic view has no flops")
    lines = ["sequencer logic view against stimulus", f".include {logic.resolve()}",
             # each flop starts cleared, as the reset at time zero leaves it
             ".param vdd=1.8 " + " ".join(f"{flop}=0" for flop in flops), "VDD vdd 0 1.8"]
    for pin in INPUTS:
        points, level = [], None
        for time, name, value in events:
            if name != pin:
                continue
            if level is None:
                points.append(f"0 {value * 1.8}")
            else:
                points += [f"{time}n {level * 1.8}", f"{time + 1}n {value * 1.8}"]
            level = value
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
    lines.append(f"XSEQ {' '.join(INPUTS + outputs)} vdd 0 meesa_seq_logic")
    stop_ns = samples[-1] + 100
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 500n {stop_ns}n 0 500n", "linearize",
              "wrdata logic.txt " + " ".join(f"v({name})" for name in outputs), ".endc", ".end"]
    (work / "logic.sp").write_text("\n".join(lines) + "\n")
    run(["ngspice", "-b", "logic.sp"], work, "logic.log")
    rows = (work / "logic.txt").read_text().split("\n")[1:]
    table = {}
    for row in rows:
        fields = row.split()
        if fields:
            table[round(float(fields[0]) * 1e9)] = [float(value) for value in fields[1:]]
    results = []
    for time in samples:
        if time not in table:
            raise CheckError(f"the logic view printed no point at {time} ns")
        results.append("".join("1" if value > 0.9 else "0" for value in table[time]))
    return results


def netlist_run(netlist, work, events, samples, outputs):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in sources + [netlist]:
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    lines = ["`timescale 1ns/1ps", "module check_logic_tb;"]
    lines.append("reg " + ", ".join(f"{pin} = 0" for pin in INPUTS) + ";")
    lines.append("wire " + ", ".join(outputs) + ";")
    lines.append("meesa_seq dut(" + ", ".join(f".{name}({name})" for name in INPUTS + outputs) + ");")
    lines.append("initial begin")
    timeline = sorted([(time, 0, f"{pin} = {value};") for time, pin, value in events]
                      + [(time, 1, f'$display("sample %0d %b", {time}, {{{", ".join(outputs)}}});')
                         for time in samples])
    now = 0
    for time, _, statement in timeline:
        if time > now:
            lines.append(f"  #{time - now};")
            now = time
        lines.append(f"  {statement}")
    lines += ["  $finish;", "end", "endmodule"]
    (work / "check_logic_tb.v").write_text("\n".join(lines) + "\n")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "check_logic.vvp", "check_logic_tb.v",
         str(netlist.resolve())] + [str(path) for path in sources], work, "netlist.compile.log")
    log = run(["vvp", "-n", "check_logic.vvp", "-none"], work, "netlist.log")
    printed = dict(re.findall(r"^sample (\d+) (\S+)$", log, re.M))
    results = []
    for time in samples:
        if str(time) not in printed:
            raise CheckError(f"Icarus printed no sample at {time} ns")
        results.append(printed[str(time)])
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logic", type=pathlib.Path)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("work", type=pathlib.Path)
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)
    try:
        outputs = ports(args.logic.read_text())
        events, samples = stimulus()
        logic = logic_run(args.logic, args.work, events, samples, outputs)
        netlist = netlist_run(args.netlist, args.work, events, samples, outputs)
    except (CheckError, OSError, ValueError) as error:
        sys.exit(f"check_logic: {error}")
    differences = 0
    for time, ours, theirs in zip(samples, logic, netlist):
        if ours != theirs:
            differences += 1
            if differences <= 10:
                pins = [name for name, a, b in zip(outputs, ours, theirs) if a != b]
                print(f"check_logic: at {time} ns the views differ on {', '.join(pins)}")
    changes = sum(1 for before, after in zip(netlist, netlist[1:]) if before != after)
    print(f"check_logic: {len(samples)} samples of {len(outputs)} outputs, {changes} changes of state, "
          f"{differences} samples that differ")
    if differences or changes == 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
