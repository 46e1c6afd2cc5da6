import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402


def module(body):
    return "module top; initial begin %s end endmodule\n" % body


class ReadFigure(unittest.TestCase):
    def test_count_is_read(self):
        log = "FAIL 100 kHz: e2 with g2: e2 and g2 closed together at 1.000 us\ncases = 84\nfailures = 3\n"
        self.assertEqual(sequencer.read_figure(log, "failures"), 3)
        self.assertEqual(sequencer.read_figure(log, "cases"), 84)

    def test_name_must_match_whole(self):
        log = "failures_ss = 2\nfailures = 5\n"
        self.assertEqual(sequencer.read_figure(log, "failures"), 5)

    def test_missing_figure_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.read_figure("cases = 84\n", "failures")

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.read_figure("failures = 0\nfailures = 1\n", "failures")

    def test_garbled_figure_fails(self):
        for value in ("x", "-1", "2.5", "0 0"):
            with self.assertRaises(sequencer.BenchError, msg=value):
                sequencer.read_figure("failures = %s\n" % value, "failures")


class Simulate(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def source(self, text):
        path = self.work / "top.sv"
        path.write_text(text)
        return str(path)

    def test_figure_and_failure_lines(self):
        text = module('$display("FAIL a: b"); $display("other"); $display("failures = 2"); $finish;')
        value, lines = sequencer.simulate("top", [self.source(text)], [], self.work, "failures")
        self.assertEqual(value, 2)
        self.assertEqual(lines, ["FAIL a: b"])

    def test_fatal_fails(self):
        text = module('$display("failures = 0"); $fatal(1, "stuck");')
        with self.assertRaises(sequencer.BenchError):
            sequencer.simulate("top", [self.source(text)], [], self.work, "failures")

    def test_compile_error_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.simulate("top", [self.source("module top; initial begin end\n")], [], self.work,
                               "failures")

    def test_missing_figure_fails(self):
        text = module('$display("cases = 1"); $finish;')
        with self.assertRaises(sequencer.BenchError):
            sequencer.simulate("top", [self.source(text)], [], self.work, "failures")

    def test_time_out_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.run(["sleep", "5"], self.work / "sleep.log", timeout=1)

    def test_missing_tool_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.run(["no-such-simulator"], self.work / "none.log")


if __name__ == "__main__":
    unittest.main()
