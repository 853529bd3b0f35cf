#!/usr/bin/env python3
"""Synthesised netlist to SPICE"""

import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}


def node(name):
    """A Verilog net name as a SPICE node: fine[3] becomes fine3."""
    name = name.strip().lstrip("\\").strip()
    return re.sub(r"\[(\d+)\]$", r"\1", name).replace("[", "_").replace("]", "")


def kit_cells(library):
    """Each kit cell's port order and its subcircuit text."""
    cells, text = {}, library.read_text()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n.*?^\.ends[^\n]*\n", text):
        cells[match[1]] = (match[2].split(), match[0])
    return cells


def main(verilog, library, output):
    source = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(verilog).read_text(), flags=re.S)
    module = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", source, re.S)
    name, body = module[1], module[3]
    ports = [node(port) for port in module[2].split(",")]
    cells = kit_cells(Path(library))

    # Tie each assign to a zero-ohm connection, which ngspice cannot take, so refuse it
    if re.search(r"^\s*assign\b", body, re.M):
        sys.exit(f"{verilog}: an assign is left in the netlist; add opt_clean or splitnets before writing it")

    # Write one X line per cell instance
    lines, used = [], []
    for match in re.finditer(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", body, re.S):
        cell, instance, pins = match[1], match[2], match[3]
        if cell not in cells:
            sys.exit(f"{verilog}: {cell} is not in {library}")
        nets = {pin: node(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        order = cells[cell][0]
        missing = [pin for pin in order if pin not in nets and pin not in SUPPLIES and pin not in OUTPUTS]
        if missing:
            sys.exit(f"{verilog}: {instance} ({cell}) leaves input {', '.join(missing)} unconnected")

        # Give an unused output a node of its own
        wired = [SUPPLIES.get(pin) or nets.get(pin) or f"open_{node(instance).strip('_')}_{pin.lower()}" for pin in order]
        lines.append(f"x{node(instance).strip('_')} {' '.join(wired)} {cell}")
        if cell not in used:
            used.append(cell)

    # Write the kit's cells that are used, then the logic
    with open(output, "w") as out:
        out.write(f"* {name}, written by tools/netlist_spice.py from {verilog}; generated, do not edit\n")
        out.write(f"* kit cells copied from {library} at build time\n\n")
        for cell in sorted(used):
            out.write(cells[cell][1] + "\n")
        out.write(f".subckt {name} {' '.join(ports)} vdd vss\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {name}\n")
    print(f"netlist_spice: {len(lines)} cells of {len(used)} kinds written to {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: netlist_spice.py NETLIST.v KIT_CELLS.spice OUT.spice")
    main(*sys.argv[1:])
