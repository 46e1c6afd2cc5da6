import copy
import json
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import json2spice  # noqa: E402

KIT = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


class Json2Spice(unittest.TestCase):
    def setUp(self):
        with open(ROOT / "tests/cases/netlist_two_cells.json") as handle:
            self.netlist = json.load(handle)

    def test_pins_follow_the_kit_order(self):
        lines = json2spice.convert(self.netlist, KIT, "meesa_seq")
        self.assertEqual(lines[0], ".subckt meesa_seq clk en ready VDD VSS")
        self.assertEqual(lines[1], "XFF_sync1 clk VDD en VSS VSS VDD VDD sync1 sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(lines[2], "X1 sync1 VSS VSS VDD VDD ready sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[-1], ".ends meesa_seq")

    def test_a_constant_zero_ties_to_ground(self):
        netlist = copy.deepcopy(self.netlist)
        netlist["modules"]["meesa_seq"]["cells"]["$abc$1"]["connections"]["D"] = ["0"]
        lines = json2spice.convert(netlist, KIT, "meesa_seq")
        self.assertTrue(lines[1].startswith("XFF_sync1 clk VSS en "))

    def test_an_unknown_cell_fails(self):
        netlist = copy.deepcopy(self.netlist)
        netlist["modules"]["meesa_seq"]["cells"]["$abc$2"]["type"] = "sky130_fd_sc_hd__inv_9"
        with self.assertRaises(ValueError):
            json2spice.convert(netlist, KIT, "meesa_seq")

    def test_an_unconnected_pin_fails(self):
        netlist = copy.deepcopy(self.netlist)
        del netlist["modules"]["meesa_seq"]["cells"]["$abc$1"]["connections"]["RESET_B"]
        with self.assertRaises(ValueError):
            json2spice.convert(netlist, KIT, "meesa_seq")

    def test_an_undriven_bit_fails(self):
        netlist = copy.deepcopy(self.netlist)
        netlist["modules"]["meesa_seq"]["cells"]["$abc$1"]["connections"]["D"] = ["x"]
        with self.assertRaises(ValueError):
            json2spice.convert(netlist, KIT, "meesa_seq")

    def test_a_bus_port_fails(self):
        netlist = copy.deepcopy(self.netlist)
        netlist["modules"]["meesa_seq"]["ports"]["ready"]["bits"] = [4, 5]
        with self.assertRaises(ValueError):
            json2spice.convert(netlist, KIT, "meesa_seq")


if __name__ == "__main__":
    unittest.main()
