import os
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_times  # noqa: E402


def make_run(spec, bench, name, start, end, log=True):
    run = spec / bench / name
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(run / "run.log.cmd", (start, start))
    if log:
        (run / "run.log").write_text("vref_v = 0.6\n")
        os.utime(run / "run.log", (end, end))


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.spec = self.folder / "spec"

    def test_each_run_is_start_to_log(self):
        make_run(self.spec, "top", "tt", 1000, 1071)
        make_run(self.spec, "tc", "ss", 1000, 1124)
        self.assertEqual(run_times.bench_times(self.folder), {"tc": [124], "top": [71]})

    def test_runs_of_one_bench_in_both_orders(self):
        make_run(self.spec, "mc", "tt_1", 1000, 1038)
        make_run(self.spec, "mc", "tt_2", 1000, 1024)
        make_run(self.spec, "line", "tt", 1000, 1042)
        make_run(self.spec, "line", "ss", 1000, 1066)
        times = run_times.bench_times(self.folder)
        self.assertEqual(sorted(times["mc"]), [24, 38])
        self.assertEqual(sorted(times["line"]), [42, 66])

    def test_a_run_without_its_log_fails(self):
        make_run(self.spec, "top", "tt", 1000, 1071, log=False)
        with self.assertRaises(run_times.TimesError):
            run_times.bench_times(self.folder)

    def test_a_folder_without_runs_fails(self):
        self.spec.mkdir()
        with self.assertRaises(run_times.TimesError):
            run_times.bench_times(self.folder)

    def test_a_missing_folder_fails(self):
        with self.assertRaises(run_times.TimesError):
            run_times.bench_times(self.folder / "nothing")


if __name__ == "__main__":
    unittest.main()
