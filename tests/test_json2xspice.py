import json
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import json2xspice  # noqa: E402

# two cells in the Liberty's own layout, cut to the fields that the writer reads
LIBERTY = """
library ("cut") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
"""


class TruthTable(unittest.TestCase):
    def test_first_input_is_the_low_bit(self):
        # nand2b: Y = A_N | !B; entry i has A_N at bit 0 and B at bit 1
        self.assertEqual(json2xspice.truth_table("(A_N) | (!B)", ["A_N", "B"]), "1101")

    def test_pin_names_that_share_a_prefix(self):
        # a21o: X = A1 & A2 | B1, with A1 at bit 0, A2 at bit 1, B1 at bit 2
        self.assertEqual(json2xspice.truth_table("(A1&A2) | (B1)", ["A1", "A2", "B1"]), "00011111")


class Convert(unittest.TestCase):
    def setUp(self):
        with open(ROOT / "tests/cases/netlist_two_cells.json") as handle:
            self.netlist = json.load(handle)
        self.cells = json2xspice.liberty_cells(LIBERTY)

    def test_liberty_pins_and_flop(self):
        self.assertEqual(self.cells["sky130_fd_sc_hd__dfrtp_1"]["inputs"], ["CLK", "D", "RESET_B"])
        self.assertEqual(self.cells["sky130_fd_sc_hd__dfrtp_1"]["flop"]["clock"], "CLK")
        self.assertEqual(self.cells["sky130_fd_sc_hd__inv_1"]["function"], "(!A)")

    def test_flop_takes_its_preset_and_an_inverted_reset(self):
        lines = json2xspice.convert(self.netlist, self.cells, "meesa_seq", "meesa_seq_logic")
        self.assertEqual(lines[0], ".subckt meesa_seq_logic clk en ready VDD VSS")
        self.assertIn("AINV_en [d_en] d_en_n meesa_seq_logic_inv", lines)
        self.assertIn("AFF_sync1 d_vdd d_clk null d_en_n d_sync1 null meesa_seq_logic_ff_sync1", lines)
        self.assertIn("A1 [d_sync1] d_ready meesa_seq_logic_inv_1", lines)
        self.assertTrue(any(line.startswith(".model meesa_seq_logic_ff_sync1 d_dff(ic={ff_sync1} ")
                            for line in lines))
        self.assertEqual(lines[-1], ".ends meesa_seq_logic")

    def test_unknown_cell_fails(self):
        del self.cells["sky130_fd_sc_hd__inv_1"]
        with self.assertRaises(ValueError):
            json2xspice.convert(self.netlist, self.cells, "meesa_seq", "meesa_seq_logic")


if __name__ == "__main__":
    unittest.main()
