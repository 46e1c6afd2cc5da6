"""Error budget terms from a model parameter set"""

import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import budget  # noqa: E402

THERMAL_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


def parameters(**changes):
    values = {"T0_C": 27, "LN_IS0": -40.0, "XTI": 5.5, "EG_V": 1.11, "UNIT_UA0": 0.25,
              "RATIO_A0": 1.0, "C1_FF": 2000.0, "C2_FF": 500.0, "C34_FF": 1000.0, "CXO_FF": 0.0,
              "CX_FF": 7000.0, "VCM_V0": 0.4, "QAZ_FC0": 0.0, "A0_DB0": 80.0, "HOLD_STEP_MV0": -0.2}
    values.update(changes)
    return "// generated for a test\n" + "".join(
        f"localparam real {name} = {value};\n" for name, value in values.items())


class Terms(unittest.TestCase):
    def test_current_ratio_follows_c1_over_c34(self):
        figures = budget.terms(budget.read_parameters(parameters(RATIO_A0=math.exp(0.01))))
        self.assertAlmostEqual(figures["current_ratio_mv"], 2 * THERMAL_27C * 0.01 * 1e3, places=6)

    def test_injected_charge_sign(self):
        # negative charge left on X raises O by q / C34
        figures = budget.terms(budget.read_parameters(parameters(QAZ_FC0=-2.0)))
        self.assertAlmostEqual(figures["az_injection_mv"], 2.0, places=9)
        figures = budget.terms(budget.read_parameters(parameters(QAZ_FC0=1.0)))
        self.assertAlmostEqual(figures["az_injection_mv"], -1.0, places=9)

    def test_finite_gain_pulls_towards_vcm(self):
        low = budget.terms(budget.read_parameters(parameters(A0_DB0=60.0)))
        high = budget.terms(budget.read_parameters(parameters(A0_DB0=80.0)))
        self.assertLess(low["finite_gain_mv"], high["finite_gain_mv"])
        self.assertLess(low["finite_gain_mv"], 0)
        self.assertAlmostEqual(low["finite_gain_mv"] / high["finite_gain_mv"], 10, delta=0.1)

    def test_whole_units_give_no_systematic_ratio_error(self):
        unit = 23.0
        figures = budget.terms(budget.read_parameters(parameters(
            C1_FF=unit * budget.units.C1, C2_FF=unit * budget.units.C2,
            C34_FF=unit * (budget.units.C3 + budget.units.C4))))
        self.assertAlmostEqual(figures["ratio_systematic_mv"], 0.0, places=9)
        self.assertAlmostEqual(figures["unit_ff"], unit, places=9)


class Inputs(unittest.TestCase):
    def test_a_missing_parameter_fails(self):
        text = "\n".join(line for line in parameters().splitlines() if "QAZ_FC0" not in line)
        with self.assertRaises(ValueError):
            budget.read_parameters(text)

    def test_a_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            budget.read_parameters(parameters() + "localparam real C1_FF = 4787.3 fF;\n")

    def test_the_command_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/model/budget.py"),
                                     str(pathlib.Path(folder) / "none.svh")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
