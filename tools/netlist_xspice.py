#!/usr/bin/env python3
"""Synthesised netlist to XSPICE gates"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_spice import node  # noqa: E402

# Each primitive gets a small share of a kit cell's delay
GATE_DELAY = "20p"
FLOP_DELAY = "150p"
EDGE = "100p"

PRIMITIVES = {"$_NOT_": "gate_not", "$_AND_": "gate_and", "$_OR_": "gate_or", "$_XOR_": "gate_xor"}
TIES = {"0": "low", "1": "high"}
MODELS = f"""\
.model gate_not d_inverter(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model gate_and d_and(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model gate_or d_or(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model gate_xor d_xor(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model gate_flop d_dff(clk_delay={FLOP_DELAY} reset_delay={FLOP_DELAY})
.model gate_flop_set d_dff(ic=1 clk_delay={FLOP_DELAY} reset_delay={FLOP_DELAY})
.model gate_high d_pullup
.model gate_low d_pulldown
.model bridge_in adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}})
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={EDGE} t_fall={EDGE})
"""


def pin_loads(liberty):
    """Input pin capacitance in fF of every kit cell, by cell and pin."""
    loads, cell = {}, None
    for line in Path(liberty).read_text().splitlines():
        if match := re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
            cell, pin = match[1], None
            loads[cell] = {}
        elif match := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin = match[1]
        elif cell and pin and (match := re.match(r"\s*capacitance\s*:\s*([0-9.eE+-]+)", line)):
            loads[cell].setdefault(pin, 1000 * float(match[1]))
    return loads


def port_bits(module):
    """Port names by bit, and the ports in declaration order, split into bits."""
    names, inputs, outputs = {}, [], []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = node(f"{port}[{index}]" if len(bits) > 1 else port)
            names[bit] = name
            (inputs if entry["direction"] == "input" else outputs).append(name)
    return names, inputs, outputs


def register_bits(module):
    """The register name and bit of every public net, by bit."""
    bits = {}
    for name, entry in module["netnames"].items():
        if entry["hide_name"] or "." in name:
            continue
        register = re.sub(r"\[\d+\]$", "", name)
        for index, bit in enumerate(entry["bits"]):
            offset = int(re.search(r"\[(\d+)\]$", name)[1]) if register != name else index
            bits.setdefault(bit, (register, offset))
    return bits


def main(cells_json, flat_json, liberty, output, starts):
    cells_top = json.loads(Path(cells_json).read_text())["modules"]
    flat = json.loads(Path(flat_json).read_text())["modules"]
    top = next(name for name, module in flat.items() if module["attributes"].get("top"))
    module = flat[top]
    names, inputs, outputs = port_bits(module)

    # Sum the kit cells' pin capacitance on every input port
    loads = pin_loads(liberty)
    load = {name: 0.0 for name in inputs}
    for cell in cells_top[top]["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) != "input":
                continue
            for bit in bits:
                if names.get(bit) in load:
                    if pin not in loads.get(cell["type"], {}):
                        sys.exit(f"{liberty}: no capacitance for {cell['type']} pin {pin}")
                    load[names[bit]] += loads[cell["type"]][pin]

    # Name each digital net after its port, or by its bit number
    def net(bit):
        if bit in TIES:
            return f"tie_{TIES[bit]}"
        return f"d_{names[bit]}" if bit in names else f"d{bit}"

    # Start the named registers at their given values, every other flop at zero
    registers, started = register_bits(module), set()

    def flop_model(bit):
        register, index = registers.get(bit, (None, 0))
        if register in starts:
            started.add(register)
            return "gate_flop_set" if starts[register] >> index & 1 else "gate_flop"
        return "gate_flop"

    # Write one XSPICE instance per primitive
    lines, ties, count = [], set(), 0
    for cell in module["cells"].values():
        kind, pins = cell["type"], cell["connections"]
        if kind == "$scopeinfo":
            continue
        ties.update(TIES[bit] for bits in pins.values() for bit in bits if bit in TIES)
        count += 1
        if kind == "$_NOT_":
            lines.append(f"a{count} {net(pins['A'][0])} {net(pins['Y'][0])} gate_not")
        elif kind in PRIMITIVES:
            lines.append(f"a{count} [{net(pins['A'][0])} {net(pins['B'][0])}] {net(pins['Y'][0])} {PRIMITIVES[kind]}")
        elif kind == "$_DFF_PP0_":
            lines.append(f"a{count} {net(pins['D'][0])} {net(pins['C'][0])} NULL {net(pins['R'][0])} "
                         f"{net(pins['Q'][0])} NULL {flop_model(pins['Q'][0])}")
        else:
            sys.exit(f"{flat_json}: no XSPICE primitive for {kind}")
    if set(starts) - started:
        sys.exit(f"{flat_json}: no flops hold {', '.join(sorted(set(starts) - started))}")
    for level in sorted(ties):
        lines.append(f"a_tie_{level} tie_{level} gate_{level}")

    # Write the models, then the logic between its bridges
    with open(output, "w") as out:
        out.write(f"* {top} as XSPICE gates, written by tools/netlist_xspice.py from {flat_json}; generated, do not edit\n")
        out.write(f"* input loads from the kit cells' pin capacitance in {liberty}\n")
        if starts:
            out.write(f"* flops start at zero but {', '.join(f'{name} = {value}' for name, value in starts.items())}\n")
        out.write("\n")
        out.write(MODELS + "\n")
        out.write(f".subckt {top} {' '.join(inputs + outputs)} vdd vss\n")
        for name in inputs:
            out.write(f"cload_{name} {name} vss {load[name]:.2f}f\n")
        out.write(f"a_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] bridge_in\n")
        out.write("\n".join(lines) + "\n")
        out.write(f"a_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] bridge_out\n")
        out.write(f".ends {top}\n")
    print(f"netlist_xspice: {count} primitives and {len(inputs)} loaded inputs written to {output}")


def start_value(text):
    """NAME=VALUE as a pair."""
    name, _, value = text.partition("=")
    if not name or not value.isdigit():
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    return name, int(value)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="write a synthesised netlist as XSPICE gates")
    parser.add_argument("cells_json")
    parser.add_argument("flat_json")
    parser.add_argument("liberty")
    parser.add_argument("output")
    parser.add_argument("--start", type=start_value, action="append", default=[],
                        help="a register's starting value, NAME=VALUE")
    arguments = parser.parse_args()
    main(arguments.cells_json, arguments.flat_json, arguments.liberty, arguments.output, dict(arguments.start))
