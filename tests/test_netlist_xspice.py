"""Tests of the XSPICE gate writer"""

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from netlist_xspice import main  # noqa: E402

LIBERTY = """\
library (test) {
    cell ("kit__inv_1") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("kit__dfrtn_1") {
        pin ("CLK_N") {
            capacitance : 0.0017000000;
        }
        pin ("D") {
            capacitance : 0.0015000000;
        }
        pin ("RESET_B") {
            capacitance : 0.0035000000;
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
"""


def ports(*names):
    """One-bit ports numbered from 2, as Yosys writes them."""
    return {name: {"direction": direction, "bits": [2 + index]}
            for index, (name, direction) in enumerate(names)}


def cell(kind, **pins):
    directions = {pin: "output" if pin in ("Y", "Q") else "input" for pin in pins}
    return {"type": kind, "port_directions": directions, "connections": {pin: [bit] for pin, bit in pins.items()}}


# a inverted into a flop clocked on the falling edge of clk and cleared by en low,
# with its output on q; bit 2 a, 3 clk, 4 en, 5 q
PORTS = ports(("a", "input"), ("clk", "input"), ("en", "input"), ("q", "output"))
CELLS = {"modules": {"top": {"attributes": {"top": 1}, "ports": PORTS, "cells": {
    "u1": cell("kit__inv_1", A=2, Y=10),
    "u2": cell("kit__dfrtn_1", CLK_N=3, D=10, RESET_B=4, Q=5)}}}}
GATES = {"modules": {"top": {"attributes": {"top": 1}, "ports": PORTS, "netnames": {
    "q": {"hide_name": 0, "bits": [5]}}, "cells": {
    "g1": cell("$_NOT_", A=2, Y=10),
    "g2": cell("$_NOT_", A=3, Y=11),
    "g3": cell("$_NOT_", A=4, Y=12),
    "g4": {"type": "$_DFF_PP0_", "connections": {"C": [11], "D": [10], "R": [12], "Q": [5]}},
    "g5": cell("$_AND_", A=2, B="1", Y=13)}}}}


class WriterTest(unittest.TestCase):

    def write(self, gates=GATES, liberty=LIBERTY, starts=None):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "cells.json").write_text(json.dumps(CELLS))
            (folder / "gates.json").write_text(json.dumps(gates))
            (folder / "kit.lib").write_text(liberty)
            main(folder / "cells.json", folder / "gates.json", folder / "kit.lib", folder / "out.spice", starts or {})
            return (folder / "out.spice").read_text()

    def test_ports_loads_and_bridges(self):
        print("ports keep their order, inputs carry the pins' capacitance, both bridges are written")
        text = self.write()
        self.assertIn(".subckt top a clk en q vdd vss\n", text)
        self.assertIn("cload_a a vss 2.00f\n", text)
        self.assertIn("cload_clk clk vss 1.70f\n", text)
        self.assertIn("cload_en en vss 3.50f\n", text)
        self.assertIn("a_in [a clk en] [d_a d_clk d_en] bridge_in\n", text)
        self.assertIn("a_out [d_q] [q] bridge_out\n", text)

    def test_flop_pins_and_tie(self):
        print("the flop takes data, clock and reset in XSPICE's order, and a constant gets a tie")
        text = self.write()
        self.assertIn(" d10 d11 NULL d12 d_q NULL gate_flop\n", text)
        self.assertIn(" [d_a tie_high] d13 gate_and\n", text)
        self.assertIn("a_tie_high tie_high gate_high\n", text)

    def test_start_value(self):
        print("a register given a start value gets the flop that starts at one")
        self.assertIn(" d_q NULL gate_flop_set\n", self.write(starts={"q": 1}))
        self.assertIn(" d_q NULL gate_flop\n", self.write(starts={"q": 0}))

    def test_unknown_start_fails(self):
        print("a start value for a register that no flop holds is refused")
        with self.assertRaises(SystemExit):
            self.write(starts={"p": 1})

    def test_unknown_primitive_fails(self):
        print("a gate with no XSPICE primitive is refused")
        gates = json.loads(json.dumps(GATES))
        gates["modules"]["top"]["cells"]["g6"] = cell("$_MUX_", A=2, B=3, S=4, Y=14)
        with self.assertRaises(SystemExit):
            self.write(gates=gates)

    def test_missing_pin_capacitance_fails(self):
        print("an input pin with no capacitance in the Liberty is refused")
        with self.assertRaises(SystemExit):
            self.write(liberty=LIBERTY.replace("capacitance : 0.0035000000;", ""))


if __name__ == "__main__":
    unittest.main(verbosity=1)
