import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ripple_sweep  # noqa: E402


def run_log(khz, phases, updates, held, whole):
    return (f"ripple_khz = {khz}\nphases = {phases}\nupdates = {updates}\n"
            f"held_now            =  5.994000e-01\n"
            f"vref_max            =  5.998500e-01 at=  1.160037e-04\n"
            f"held_ptp_mv = {held}\nvref_ptp_mv = {whole}\n")


def phase_log(khz, degrees, held):
    return (run_log(khz, 1, 5, 0.0001, 0.36) + f"ripple_deg = {degrees}\n"
            f"held_v = {held:.6e}\n")


class RippleSweep(unittest.TestCase):
    def test_figures_are_read_from_a_log(self):
        figures = ripple_sweep.read_figures(run_log(12.5, 4, 5, 0.14, 0.4572))
        self.assertEqual(figures["ripple_khz"], 12.5)
        self.assertEqual(figures["phases"], 4)
        self.assertAlmostEqual(figures["held_ptp_mv"], 0.14)
        self.assertAlmostEqual(figures["vref_ptp_mv"], 0.4572)

    def test_exponent_form_is_read(self):
        figures = ripple_sweep.read_figures(run_log(1, 20, 20, "2.5e-02", "4.1E-01"))
        self.assertAlmostEqual(figures["held_ptp_mv"], 0.025)
        self.assertAlmostEqual(figures["vref_ptp_mv"], 0.41)

    def test_only_one_phase_is_synchronous(self):
        self.assertEqual(ripple_sweep.label(1), "synchronous")
        self.assertEqual(ripple_sweep.label(2), "")
        self.assertEqual(ripple_sweep.label(20), "")

    def test_rows_follow_frequency_in_either_order(self):
        low = ripple_sweep.read_figures(run_log(10, 5, 5, 0.126, 0.46))
        high = ripple_sweep.read_figures(run_log(16.6667, 1, 5, 0.001, 0.40))
        for runs in ([low, high], [high, low]):
            rows = ripple_sweep.table(runs)
            self.assertEqual(rows[1], "10,5,5,0.1260,0.4600,")
            self.assertEqual(rows[2], "16.6667,1,5,0.0010,0.4000,synchronous")

    def test_a_missing_figure_fails(self):
        text = run_log(10, 5, 5, 0.126, 0.46).replace("held_ptp_mv = 0.126\n", "")
        with self.assertRaises(ValueError):
            ripple_sweep.read_figures(text)

    def test_a_garbled_figure_fails(self):
        text = run_log(10, 5, 5, 0.126, 0.46).replace("held_ptp_mv = 0.126", "held_ptp_mv = nan")
        with self.assertRaises(ValueError):
            ripple_sweep.read_figures(text)

    def test_an_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/ripple_sweep.py"), folder,
                                     "make ripple-sweep", str(pathlib.Path(folder) / "out.csv"),
                                     "--view", "extracted core"],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse((pathlib.Path(folder) / "out.csv").exists())

    def test_a_sweep_folder_gives_a_csv(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in (("tt_ripple_hz_50000.0", run_log(50, 1, 5, 0.002, 0.41)),
                               ("tt_ripple_hz_10000.0", run_log(10, 5, 5, 0.126, 0.46))):
                run = pathlib.Path(folder) / "spec/supply" / name
                run.mkdir(parents=True)
                (run / "run.log").write_text(text)
            output = pathlib.Path(folder) / "out.csv"
            subprocess.run([sys.executable, str(ROOT / "benches/ripple_sweep.py"), folder,
                            "make ripple-sweep", str(output), "--view", "extracted core"], check=True)
            lines = output.read_text().splitlines()
            self.assertTrue(lines[0].startswith("# make ripple-sweep"))
            self.assertIn("; extracted core, tt", lines[0])
            self.assertEqual(lines[2], "10,5,5,0.1260,0.4600,")
            self.assertEqual(lines[3], "50,1,5,0.0020,0.4100,synchronous")

    def test_shift_is_against_the_clean_run(self):
        clean = ripple_sweep.read_figures(phase_log(0, 0, 0.5994612), ripple_sweep.NEEDED_FOR_SHIFT)
        runs = [ripple_sweep.read_figures(phase_log(100, deg, held), ripple_sweep.NEEDED_FOR_SHIFT)
                for deg, held in ((270, 0.5993412), (90, 0.5995812))]
        rows = ripple_sweep.shift_table(runs, clean)
        self.assertEqual(rows[1], "100,90,0.5995812,+0.1200,0.0001")
        self.assertEqual(rows[2], "100,270,0.5993412,-0.1200,0.0001")

    def test_a_phase_run_needs_its_held_value(self):
        text = phase_log(100, 90, 0.5995812).replace("held_v", "held_now")
        with self.assertRaises(ValueError):
            ripple_sweep.read_figures(text, ripple_sweep.NEEDED_FOR_SHIFT)

    def test_phase_folders_give_a_csv(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in (("clean/spec/supply/tt_ripple_hz_0.0", phase_log(0, 0, 0.5994612)),
                               ("ripple/spec/supply/tt_ripple_deg_180.0_ripple_hz_50000.0",
                                phase_log(50, 180, 0.5994112))):
                run = pathlib.Path(folder) / name
                run.mkdir(parents=True)
                (run / "run.log").write_text(text)
            output = pathlib.Path(folder) / "out.csv"
            subprocess.run([sys.executable, str(ROOT / "benches/ripple_sweep.py"),
                            str(pathlib.Path(folder) / "ripple"), "make ripple-sweep", str(output),
                            "--view", "schematic", "--clean", str(pathlib.Path(folder) / "clean")],
                           check=True)
            lines = output.read_text().splitlines()
            self.assertIn("(held_v 0.5994612 V)", lines[0])
            self.assertEqual(lines[1], "ripple_khz,ripple_deg,held_v,shift_mv,held_ptp_mv")
            self.assertEqual(lines[2], "50,180,0.5994112,-0.0500,0.0001")

    def test_a_rippling_clean_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("clean", "ripple"):
                run = pathlib.Path(folder) / name / "spec/supply/tt"
                run.mkdir(parents=True)
                (run / "run.log").write_text(phase_log(100, 90, 0.5995812))
            output = pathlib.Path(folder) / "out.csv"
            result = subprocess.run([sys.executable, str(ROOT / "benches/ripple_sweep.py"),
                                     str(pathlib.Path(folder) / "ripple"), "make ripple-sweep",
                                     str(output), "--view", "schematic",
                                     "--clean", str(pathlib.Path(folder) / "clean")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
