#!/usr/bin/env python3
"""Write the synthesised sequencer's logic view: the same hd-cell netlist as XSPICE gates
and flops, bridged to the analog pins.

Each combinational cell becomes a d_lut with the truth table of its Liberty function, each
flop a d_dff whose initial state is the global parameter ff_<Q net> (a bench's preset
sets it), and the outputs leave through dac_bridges that swing from VSS to {vdd}. The
view draws no supply current and does not follow the supply, so only benches that hold
VDD steady and read no supply current may use it (design note CI time)."""
import argparse
import json
import re
import sys

from json2spice import CONSTANT, net_names

# An output bridge's edges, near those of the kit's _0 and _1 cells driving the switches.
EDGE = "0.2n"
# Gate and flop delays: far below the 5 us half period that separates the phases.
DELAY = "0.1n"


def liberty_cells(text):
    """Each cell's input pins in Liberty order, its output pin and function, and for a
    flop its clock and reset."""
    cells = {}
    for match in re.finditer(r'\n\s*cell \("(\w+)"\) \{', text):
        name = match.group(1)
        end = text.find('\n    cell (', match.end())
        body = text[match.end():end if end > 0 else len(text)]
        inputs, output, function = [], None, None
        for pin in re.finditer(r'\n\s*pin \("(\w+)"\) \{', body):
            chunk = body[pin.end():pin.end() + 4000]
            direction = re.search(r'direction : "(\w+)";', chunk).group(1)
            if direction == "input":
                inputs.append(pin.group(1))
            elif direction == "output":
                output = pin.group(1)
                function = re.search(r'function : "([^"]*)";', chunk).group(1)
        flop = re.search(r'ff \("IQ","IQ_N"\) \{([^}]*)\}', body)
        if flop:
            fields = dict(re.findall(r'(\w+) : "([^"]*)";', flop.group(1)))
            flop = {"clock": fields["clocked_on"], "clear": fields.get("clear"), "next": fields["next_state"]}
        cells[name] = {"inputs": inputs, "output": output, "function": function, "flop": flop}
    return cells


def truth_table(function, inputs):
    """The d_lut string: entry i is the output with input k at bit k of i."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    for pin in sorted(inputs, key=len, reverse=True):
        expression = re.sub(rf"\b{pin}\b", f"v['{pin}']", expression)
    table = ""
    for index in range(2 ** len(inputs)):
        v = {pin: bool(index >> bit & 1) for bit, pin in enumerate(inputs)}
        table += "1" if eval(expression, {}, {"v": v}) else "0"
    return table


def convert(netlist, cells, top, name):
    module = netlist["modules"][top]
    names = net_names(module)

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANT:
                raise ValueError(f"undriven or unknown constant {bit!r}")
            return "d_" + CONSTANT[bit].lower()
        return "d_" + names[bit]

    inputs = [port for port, info in module["ports"].items() if info["direction"] == "input"]
    outputs = [port for port, info in module["ports"].items() if info["direction"] == "output"]
    for port in inputs + outputs:
        if len(module["ports"][port]["bits"]) != 1 or names[module["ports"][port]["bits"][0]] != port:
            raise ValueError(f"port {port} is a bus or shares its net")

    lines = [f".subckt {name} {' '.join(inputs + outputs)} VDD VSS"]
    lines.append(f"AIN [{' '.join(inputs)} VDD VSS] [{' '.join('d_' + p for p in inputs)} d_vdd d_vss] {name}_in")
    lines.append(f"AOUT [{' '.join('d_' + p for p in outputs)}] [{' '.join(outputs)}] {name}_out")

    models = {}
    inverted = {}

    def inverse(digital_net):
        # one inverter for each clock or reset net that a flop takes low-active
        if digital_net not in inverted:
            inverted[digital_net] = f"{digital_net}_n"
            lines.append(f"AINV_{digital_net[2:]} [{digital_net}] {digital_net}_n {name}_inv")
        return inverted[digital_net]

    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise ValueError(f"cell {kind} is not in the Liberty")
        info = cells[kind]
        pins = cell["connections"]
        for pin in info["inputs"] + [info["output"]]:
            if pin not in pins:
                raise ValueError(f"pin {pin} of {kind} is not connected")
        if info["flop"]:
            flop = info["flop"]
            if flop["next"] != "D" or flop["clear"] != "!RESET_B" or flop["clock"] not in ("CLK", "!CLK_N"):
                raise ValueError(f"flop {kind} is not a D flop with a low-active reset")
            clock = net(pins["CLK"][0]) if flop["clock"] == "CLK" else inverse(net(pins["CLK_N"][0]))
            state = net(pins["Q"][0])
            lines.append(f"AFF_{state[2:]} {net(pins['D'][0])} {clock} null {inverse(net(pins['RESET_B'][0]))} "
                         f"{state} null {name}_ff_{state[2:]}")
            models[f"{name}_ff_{state[2:]}"] = f"d_dff(ic={{ff_{state[2:]}}} clk_delay={DELAY} reset_delay={DELAY})"
        else:
            model = f"{name}_{kind.replace('sky130_fd_sc_hd__', '')}"
            ins = " ".join(net(pins[pin][0]) for pin in info["inputs"])
            lines.append(f"A{index} [{ins}] {net(pins[info['output']][0])} {model}")
            models[model] = (f"d_lut(table_values=\"{truth_table(info['function'], info['inputs'])}\" "
                             f"rise_delay={DELAY} fall_delay={DELAY})")

    lines.append(f".model {name}_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})")
    lines.append(f".model {name}_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={EDGE} t_fall={EDGE})")
    lines.append(f".model {name}_inv d_lut(table_values=\"10\" rise_delay={DELAY} fall_delay={DELAY})")
    for model, text in sorted(models.items()):
        lines.append(f".model {model} {text}")
    lines.append(f".ends {name}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("liberty")
    parser.add_argument("output")
    parser.add_argument("--top", default="meesa_seq")
    parser.add_argument("--name", default="meesa_seq_logic")
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    with open(args.liberty) as handle:
        cells = liberty_cells(handle.read())
    try:
        lines = convert(netlist, cells, args.top, args.name)
    except (KeyError, ValueError, AttributeError) as error:
        sys.exit(f"json2xspice: {error}")

    header = [f"* {args.name}: generated by rtl/json2xspice.py from the yosys netlist of rtl/meesa_seq.sv; do not edit"]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")


if __name__ == "__main__":
    main()
