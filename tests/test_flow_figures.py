import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl/flow/flow_figures.py"
sys.path.insert(0, str(SCRIPT.parent))

import flow_figures  # noqa: E402


def corner_report(setup, hold):
    return ("liberty /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
            "Found 0 unannotated drivers.\n"
            "                                49.3122   slack (MET)\n"
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")


# final report of a route stopped after one iteration
TWO_VIOLATIONS = (
    "violation type: Metal Spacing\n"
    "\tsrcs: net:_18_\n"
    "\tbbox = (27.7450, 39.8350) - (28.0350, 39.8800) on Layer met1\n"
    "violation type: Metal Spacing\n"
    "\tsrcs: net:_18_\n"
    "\tbbox = (27.7450, 39.7900) - (28.3600, 39.8800) on Layer met1\n")


def route_log(*counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing.", ""])


class CornerReports(unittest.TestCase):
    def test_slacks_are_read(self):
        self.assertEqual(flow_figures.read_slacks(corner_report("49.3122", "0.7275")), (49.3122, 0.7275))

    def test_negative_slack_is_read(self):
        self.assertEqual(flow_figures.read_slacks(corner_report("-1.25", "-0.0300")), (-1.25, -0.03))

    def test_worst_of_two_corners_in_either_order(self):
        slow = (49.3122, 0.7275)
        fast = (49.7608, 0.1461)
        for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            setup, hold = flow_figures.worst(corners)
            self.assertEqual(setup, (49.3122, "slow"))
            self.assertEqual(hold, (0.1461, "fast"))

    def test_a_missing_slack_fails(self):
        text = corner_report("49.3", "0.7").replace("hold_slack_ns = 0.7\n", "")
        with self.assertRaises(ValueError):
            flow_figures.read_slacks(text)

    def test_a_garbled_slack_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_slacks(corner_report("49.3", "nan"))
        with self.assertRaises(ValueError):
            flow_figures.read_slacks(corner_report("49.3O", "0.7"))

    def test_an_untimed_corner_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_slacks(corner_report("1e+30", "0.7"))

    def test_a_repeated_slack_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_slacks(corner_report("49.3", "0.7") + "setup_slack_ns = 60\n")

    def test_no_corner_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.worst({})


class RouterReport(unittest.TestCase):
    def test_violations_are_counted(self):
        self.assertEqual(flow_figures.count_violations(TWO_VIOLATIONS, route_log(5, 2)), 2)

    def test_an_empty_report_after_a_clean_route_is_zero(self):
        self.assertEqual(flow_figures.count_violations("", route_log(2, 2, 0)), 0)

    def test_a_report_that_disagrees_with_the_log_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.count_violations("", route_log(2))
        with self.assertRaises(ValueError):
            flow_figures.count_violations(TWO_VIOLATIONS, route_log(2, 0))

    def test_an_unfinished_route_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.count_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")

    def test_a_garbled_report_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.count_violations("Segmentation fault\n", route_log(0))


class Script(unittest.TestCase):
    def run_script(self, folder, drc=True):
        folder = pathlib.Path(folder)
        (folder / "slow.rpt").write_text(corner_report("49.3122", "0.7275"))
        (folder / "fast.rpt").write_text(corner_report("49.7608", "0.1461"))
        (folder / "route.log").write_text(route_log(2, 0))
        if drc:
            (folder / "drc.rpt").write_text("")
        return subprocess.run([sys.executable, str(SCRIPT),
                               "--corner", "slow", str(folder / "slow.rpt"),
                               "--corner", "fast", str(folder / "fast.rpt"),
                               "--drc", str(folder / "drc.rpt"),
                               "--route-log", str(folder / "route.log")],
                              capture_output=True, text=True)

    def test_figures_are_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = result.stdout.splitlines()
            self.assertIn("setup_slack_ns = 49.3122", lines)
            self.assertIn("hold_slack_ns = 0.1461", lines)
            self.assertIn("drc_violations = 0", lines)

    def test_a_missing_router_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder, drc=False)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("drc_violations", result.stdout)


if __name__ == "__main__":
    unittest.main()
