import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import fit  # noqa: E402
import quiet  # noqa: E402
import run  # noqa: E402
import sweep  # noqa: E402


class Parsing(unittest.TestCase):
    def test_echoed_figures_are_read_and_meas_lines_skipped(self):
        text = ("vbe_high_0 = 0.814845\nunit_ua_0 = 1.79581E-01\n"
                "o_settled           =  5.989600e-01\nNote: Simulation executed\n")
        figures = fit.parse_figures(text, ["vbe_high_0", "unit_ua_0"])
        self.assertEqual(figures["vbe_high_0"], 0.814845)
        self.assertAlmostEqual(figures["unit_ua_0"], 0.179581)
        self.assertNotIn("o_settled", figures)

    def test_empty_value_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("vbe_high_0 = \n")

    def test_garbled_value_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("gain_db_2 = 81.6.3\n")

    def test_nan_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("x_step_uv_1 = nan\n")

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("vbe_high_0 = 0.8\n", ["vbe_high_0", "vbe_low_0"])
        with self.assertRaises(fit.FitError):
            fit.series({"vref_0": 0.6, "vref_1": 0.6}, "vref")

    def test_line_run_needs_both_supplies(self):
        good = ("line_supply = 1.62\nline_high = 0.6984\nline_low = 0.6439\n"
                "line_supply = 1.98\nline_high = 0.6985\nline_low = 0.6440\n")
        supplies, highs, lows = run.line_figures(good)
        self.assertEqual(supplies, [1.62, 1.98])
        self.assertEqual(highs, [0.6984, 0.6985])
        with self.assertRaises(fit.FitError):
            run.line_figures("line_supply = 1.62\nline_high = 0.6984\nline_low = 0.6439\n")

    def test_supply_pairs_in_either_order(self):
        text = ("line_supply = 1.98\nline_x_step_uv = -174.05\n"
                "line_supply = 1.62\nline_x_step_uv = -115.886\n")
        self.assertEqual(run.supply_pairs(text, "line_x_step_uv"), [(1.62, -115.886), (1.98, -174.05)])
        swapped = ("line_supply = 1.62\nline_x_step_uv = -115.886\n"
                   "line_supply = 1.98\nline_x_step_uv = -174.05\n")
        self.assertEqual(run.supply_pairs(swapped, "line_x_step_uv"), [(1.62, -115.886), (1.98, -174.05)])

    def test_supply_pairs_missing_or_garbled_fails(self):
        with self.assertRaises(fit.FitError):
            run.supply_pairs("line_supply = 1.62\nline_x_step_uv = -115.886\n", "line_x_step_uv")
        with self.assertRaises(fit.FitError):
            run.supply_pairs("line_supply = 1.62\nline_x_step_uv = \nline_supply = 1.98\n"
                             "line_x_step_uv = -174.05\n", "line_x_step_uv")
        with self.assertRaises(fit.FitError):
            run.supply_pairs("line_x_step_uv = -115.886\nline_supply = 1.98\n"
                             "line_x_step_uv = -174.05\n", "line_x_step_uv")

    def test_wave_file_missing_or_garbled_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_wave("/nonexistent/transfer_wave.txt")
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as wave:
            wave.write("0 0.1 0\n1e-8 0.2\n")
            wave.flush()
            with self.assertRaises(fit.FitError):
                fit.read_wave(wave.name)

    def test_unfilled_placeholder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(fit.FitError):
                run.write_deck(folder, "core", ".include @HEADER@\nlet supply = @vdd[dc]\n", {})
            path = run.write_deck(folder, "core", ".include @HEADER@\nlet supply = @vdd[dc]\n",
                                  {"HEADER": "header.spice"})
            self.assertIn("@vdd[dc]", pathlib.Path(path).read_text())


class Fits(unittest.TestCase):
    temps = np.array(fit.TEMPERATURES)

    def test_quadratic_known_answer(self):
        delta = self.temps - fit.T0_C
        values = 0.25 + 5e-4 * delta - 3e-7 * delta ** 2
        c0, c1, c2 = fit.poly2(self.temps, values)
        self.assertAlmostEqual(c0, 0.25, places=12)
        self.assertAlmostEqual(c1, 5e-4, places=12)
        self.assertAlmostEqual(c2, -3e-7, places=14)
        self.assertAlmostEqual(float(fit.eval_poly2((c0, c1, c2), 85.0)), values[-1], places=12)

    def test_saturation_law_known_answer(self):
        current = 8 * 0.22e-6 * (1 + 2.5e-3 * (self.temps - 27))
        vbe = fit.vbe_law(self.temps, current, -40.3, 4.1, 1.12)
        ln_is0, xti, eg_v = fit.fit_vbe_law(self.temps, vbe, current)
        self.assertAlmostEqual(ln_is0, -40.3, places=6)
        self.assertAlmostEqual(xti, 4.1, places=5)
        self.assertAlmostEqual(eg_v, 1.12, places=6)

    def test_saturation_law_falls_with_temperature(self):
        vbe = fit.vbe_law(self.temps, 1.76e-6, -40.3, 4.1, 1.12)
        self.assertTrue(np.all(np.diff(vbe) < 0))
        self.assertAlmostEqual(float((vbe[0] - vbe[-1]) / 125.0), 2.0e-3, delta=0.4e-3)

    def test_negative_current_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_vbe_law(self.temps, np.full(5, 0.7), np.array([1e-6, 1e-6, -1e-6, 1e-6, 1e-6]))

    def test_ratio_error_known_answer(self):
        delta_vbe = fit.thermal_voltage(self.temps) * math.log(8 * 1.02)
        self.assertTrue(np.allclose(fit.ratio_error(self.temps, delta_vbe), 1.02, atol=1e-12))
        self.assertAlmostEqual(float(fit.ratio_error(27.0, 0.0537)), math.exp(0.0537 / 0.025865) / 8, places=3)

    def test_worst_difference_either_order(self):
        model = [0.5990, 0.6000, 0.5980]
        transistors = [0.5991, 0.5995, 0.5982]
        worst, index = fit.worst_difference(model, transistors)
        self.assertAlmostEqual(worst, 0.5e-3, places=12)
        self.assertEqual(index, 1)
        worst, index = fit.worst_difference(model[::-1], transistors[::-1])
        self.assertAlmostEqual(worst, 0.5e-3, places=12)
        self.assertEqual(index, 1)
        worst, _ = fit.worst_difference(transistors, model)
        self.assertAlmostEqual(worst, 0.5e-3, places=12)

    def test_worst_difference_of_unequal_sets_fails(self):
        with self.assertRaises(fit.FitError):
            fit.worst_difference([0.6, 0.6], [0.6])
        with self.assertRaises(fit.FitError):
            fit.worst_difference([], [])

    def test_bias_time_constant_meets_the_band(self):
        tau = fit.bias_tau_us(10.1)
        self.assertAlmostEqual(1.0 - math.exp(-10.1 / tau), 0.95, places=12)
        with self.assertRaises(fit.FitError):
            fit.bias_tau_us(-1.0)


class Loop(unittest.TestCase):
    grid = np.arange(0.0, 12.0, fit.STEP_US)

    def test_linear_settling_known_answer(self):
        trace = fit.loop_response(self.grid, 0.45, 1.0, 0.60, 2.0, 100.0, 1e-3, 100.0)[:, 0]
        at_tau = trace[int(round(2.0 / fit.STEP_US))]
        self.assertAlmostEqual((0.60 - at_tau) / 0.15, math.exp(-1.0), delta=0.01)
        self.assertLess(trace[0], trace[-1])

    def test_slew_sets_the_ramp(self):
        trace = fit.loop_response(self.grid, 0.0, 1.0, 0.60, 0.1, 0.2, 1e-3, 100.0)[:, 0]
        slope = (trace[int(1.0 / fit.STEP_US)] - trace[int(0.5 / fit.STEP_US)]) / 0.5
        self.assertAlmostEqual(slope, 0.2, delta=0.01)

    def test_share_drops_the_first_value(self):
        trace = fit.loop_response(self.grid, 0.60, 0.25, 0.60, 2.0, 0.1, 0.5, 0.05)[:, 0]
        self.assertAlmostEqual(trace[0], 0.15 + 0.05 * fit.STEP_US, delta=2e-3)

    def test_fit_recovers_time_constant(self):
        wave = fit.loop_response(self.grid, 0.45, 1.0, 0.60, 2.0, 100.0, 0.05, 100.0)[:, 0]
        _, (tau, _, _, _) = fit.fit_loop(self.grid, wave, 0.45, 1.0, 0.60, np.geomspace(0.5, 10, 12),
                                         [100.0], [0.05], [100.0])
        self.assertAlmostEqual(tau, 2.0, delta=0.05)

    def test_fit_reproduces_a_slewing_wave(self):
        wave = fit.loop_response(self.grid, 0.0, 0.5, 0.60, 1.0, 0.3, 0.1, 5.0)[:, 0]
        _, found = fit.fit_loop(self.grid, wave, 0.0, 0.5, 0.60, np.geomspace(0.5, 10, 8),
                                np.geomspace(0.03, 3, 8), np.geomspace(0.02, 2, 6), np.geomspace(0.05, 5, 8))
        trace = fit.loop_response(self.grid, 0.0, 0.5, 0.60, *found)[:, 0]
        self.assertLess(float(np.sqrt(np.mean((trace - wave) ** 2))), 3e-3)
        self.assertLess(abs(trace[-1] - wave[-1]), 0.5e-3)
        slower = fit.loop_response(self.grid, 0.0, 0.5, 0.60, 2.0, 0.15, 0.1, 5.0)[:, 0]
        self.assertGreater(float(np.sqrt(np.mean((trace - slower) ** 2))), 10e-3)


class Vcm(unittest.TestCase):
    grid = np.arange(fit.STEP_US, 60.0, fit.STEP_US)

    def startup_wave(self, edge_s=10e-6, final=0.45, end_s=100e-6):
        times = np.arange(0.0, end_s, 10e-9)
        after_us = np.maximum(times - edge_s, 0.0) * 1e6
        vcm = final * (1.0 - np.exp(-after_us / 3.0))
        bias_en = np.where(times > edge_s + 5e-9, 1.8, 0.0)
        return times, bias_en, vcm

    def test_ramp_then_settling_known_answer(self):
        # bias at once: a ramp at the slew to final - slew tau, at 13 us, then tau
        trace = fit.vcm_response(self.grid, 0.45, 0.03, 2.0, 1e-3)[:, 0]
        ramp = float(np.interp(10.0, self.grid, trace))
        tail = float(np.interp(17.0, self.grid, trace))
        self.assertAlmostEqual(ramp, 0.30, delta=2e-3)
        self.assertAlmostEqual(0.45 - tail, 0.06 * math.exp(-2.0), delta=0.5e-3)
        self.assertTrue(np.all(np.diff(trace) >= 0.0))

    def test_slow_bias_delays_the_ramp(self):
        prompt = fit.vcm_response(self.grid, 0.45, 0.03, 2.0, 1e-3)[:, 0]
        slow = fit.vcm_response(self.grid, 0.45, 0.03, 2.0, 3.4)[:, 0]
        # on the ramp, the charge lost is the bias's tau times its missing fraction
        late = float(np.interp(0.2, slow, self.grid))
        lag = late - float(np.interp(0.2, prompt, self.grid))
        self.assertAlmostEqual(lag, 3.4 * (1.0 - math.exp(-late / 3.4)), delta=0.05)
        self.assertGreater(lag, 3.0)

    def test_fit_recovers_slew_and_time_constant(self):
        wave = fit.vcm_response(self.grid, 0.467, 0.0314, 2.09, 3.39)[:, 0]
        objective, slew, tau = fit.fit_vcm(self.grid, wave, 0.467, 3.39)
        self.assertLess(objective, 0.01)
        self.assertAlmostEqual(slew, 0.0314, delta=0.0005)
        self.assertAlmostEqual(tau, 2.09, delta=0.03)

    def test_start_is_read_from_the_bias_edge(self):
        times, bias_en, vcm = self.startup_wave()
        after_us, wave, final = fit.vcm_start(times, bias_en, vcm, 1.8)
        self.assertAlmostEqual(final, 0.45, places=6)
        self.assertAlmostEqual(float(np.interp(3.0, after_us, wave)), 0.45 * (1.0 - math.exp(-1.0)), delta=1e-3)
        self.assertAlmostEqual(after_us[1] - after_us[0], fit.STEP_US, places=9)

    def test_start_without_a_bias_edge_fails(self):
        times, bias_en, vcm = self.startup_wave()
        with self.assertRaises(fit.FitError):
            fit.vcm_start(times, np.zeros_like(bias_en), vcm, 1.8)
        with self.assertRaises(fit.FitError):
            fit.vcm_start(times, np.full_like(bias_en, 1.8), vcm, 1.8)

    def test_start_with_a_garbled_wave_fails(self):
        times, bias_en, vcm = self.startup_wave()
        with self.assertRaises(fit.FitError):
            fit.vcm_start(times[::-1], bias_en, vcm, 1.8)
        with self.assertRaises(fit.FitError):
            fit.vcm_start(times, bias_en, vcm + 1e-3 * np.sin(times * 1e6), 1.8)
        with self.assertRaises(fit.FitError):
            fit.vcm_start(times, bias_en, np.zeros_like(vcm), 1.8)
        short = times < 40e-6
        with self.assertRaises(fit.FitError):
            fit.vcm_start(times[short], bias_en[short], vcm[short], 1.8)

    def test_settle_time_known_answer(self):
        times = np.arange(0.0, 50.0, 0.5)
        wave = 0.45 - 0.1 * np.exp(-times / 2.0)
        self.assertAlmostEqual(fit.settle_time(times, wave, 0.45, 1e-4), 14.0)
        with self.assertRaises(fit.FitError):
            fit.settle_time(times, wave, 0.46, 1e-4)

    def test_startup_deck_writes_the_wave(self):
        env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
        deck = run.startup_deck(env)
        self.assertIn("wrdata startup_wave.txt v(bias_en) v(vcm)\n.endc", deck)
        self.assertIn(".include header.spice", deck)


class LevelTrimQuiet(unittest.TestCase):
    def hold_figures(self, a, share_step_mv, droop_mv_per_ms, cycle_us=60.0, sample=0.6, start_mv=5.0):
        drop_mv = droop_mv_per_ms * cycle_us * 1e-3
        vref_0 = sample + start_mv * 1e-3
        vref_1 = vref_0 + a * (sample - vref_0) + (share_step_mv - drop_mv) * 1e-3
        return {"vref_0": vref_0, "cs_1": sample, "vref_1": vref_1,
                "fixed_offset_mv": (share_step_mv - drop_mv) / a, "sample_offset_mv": -0.3,
                "droop_mv_per_ms": droop_mv_per_ms}

    def test_averaging_known_answer(self):
        a, sample_step, share_step = fit.averaging(self.hold_figures(0.14, 0.05, -0.12), 60.0)
        self.assertAlmostEqual(a, 0.14, places=9)
        self.assertAlmostEqual(share_step, 0.05, places=9)
        self.assertEqual(sample_step, -0.3)
        a, _, share_step = fit.averaging(self.hold_figures(0.28, -0.4, 0.5), 60.0)
        self.assertAlmostEqual(a, 0.28, places=9)
        self.assertAlmostEqual(share_step, -0.4, places=9)

    def test_averaging_from_below_and_swapped_updates(self):
        a, _, _ = fit.averaging(self.hold_figures(0.14, 0.05, -0.12, start_mv=-5.0), 60.0)
        self.assertAlmostEqual(a, 0.14, places=9)
        figures = self.hold_figures(0.14, 0.05, -0.12)
        figures["vref_0"], figures["vref_1"] = figures["vref_1"], figures["vref_0"]
        with self.assertRaises(fit.FitError):
            fit.averaging(figures, 60.0)

    def test_averaging_missing_or_too_close_fails(self):
        figures = self.hold_figures(0.14, 0.05, -0.12)
        del figures["cs_1"]
        with self.assertRaises(fit.FitError):
            fit.averaging(figures, 60.0)
        with self.assertRaises(fit.FitError):
            fit.averaging(self.hold_figures(0.14, 0.0, 0.0, start_mv=0.2), 60.0)

    def test_code_units(self):
        groups = (1, 2, 4, 8, 16)
        self.assertEqual(fit.code_units(0, groups), 0)
        self.assertEqual(fit.code_units(16, groups), 16)
        self.assertEqual(fit.code_units(31, groups), 31)
        self.assertEqual(fit.code_units(5, (3, 7, 11)), 14)
        self.assertEqual(fit.code_units(2, (3, 7, 11)), 7)
        for code in (32, -1, 1.5):
            with self.assertRaises(fit.FitError):
                fit.code_units(code, groups)

    def test_trim_unit(self):
        self.assertAlmostEqual(fit.trim_unit_ff(9000.0, 9000.0 + 31 * 23.5, (1, 2, 4, 8, 16)), 23.5)
        self.assertAlmostEqual(fit.trim_unit_ff(100.0, 121.0, (3, 7, 11)), 1.0)
        with self.assertRaises(fit.FitError):
            fit.trim_unit_ff(9000.0 + 31 * 23.5, 9000.0, (1, 2, 4, 8, 16))

    def test_transfer_share_known_answer(self):
        times = np.arange(0.0, 20.0, 0.01)
        wave = np.where(times < 12.0, 0.4, 1.2 - 1.3 * np.exp(-(times - 12.0) / 0.2))
        self.assertAlmostEqual(fit.transfer_share(times, wave, 11.95, 12.0), -0.1 / 0.4, places=3)
        wave = np.where(times < 12.0, 0.4, 0.6 - 0.55 * np.exp(-(times - 12.0) / 0.2))
        self.assertAlmostEqual(fit.transfer_share(times, wave, 11.95, 12.0), 0.05 / 0.4, places=3)
        with self.assertRaises(fit.FitError):
            fit.transfer_share(times[times < 12.5], wave[times < 12.5], 11.95, 12.0)

    def test_tail_fit_recovers_the_time_constant(self):
        times = np.arange(0.0, 10.0, fit.STEP_US)
        for tau in (2.0, 12.0):
            wave = fit.loop_response(times, 1.195, 0.9995, 1.1968, tau, 1.0, 0.2, 0.2)[:, 0]
            _, found = fit.fit_tail(times, wave, 1.195, 0.9995, 1.1968, 1.0, 0.2, 0.2)
            self.assertAlmostEqual(found / tau, 1.0, places=2)
        with self.assertRaises(fit.FitError):
            fit.fit_tail(times[:5], wave[:5], 1.195, 0.9995, 1.1968, 1.0, 0.2, 0.2)

    def test_settings_from_the_row(self):
        self.assertEqual(run.settings({}), (0, 16))
        self.assertEqual(run.settings({"SIGNOFF_LEVEL": "1.0"}), (1, 16))
        self.assertEqual(run.settings({"SIGNOFF_TRIM": "0", "SIGNOFF_LEVEL": "0"}), (0, 0))
        self.assertEqual(run.settings({"SIGNOFF_TRIM": "31"}), (0, 31))
        for environ in ({"SIGNOFF_LEVEL": "2"}, {"SIGNOFF_TRIM": "32"}, {"SIGNOFF_TRIM": "1.5"},
                        {"SIGNOFF_LEVEL": "high"}, {"SIGNOFF_TRIM": "-1"}):
            with self.assertRaises(fit.FitError):
                run.settings(environ)

    def test_settings_follow_the_deck_own_parameters(self):
        env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
        lines = run.hold_deck(env, 1).splitlines()
        setting = lines.index(".param level=1")
        self.assertLess(lines.index(".include netlist.spice"), setting)
        self.assertLess(max(index for index, line in enumerate(lines) if line.startswith(".param level=0")), setting)
        self.assertEqual(lines[setting + 1].strip().lower(), ".control")
        self.assertIn('echo "cs_1 = $&cs_1"', lines)
        self.assertNotIn(".param level", run.project_deck("tc", "header.spice", "netlist.spice").split(".control")[1])

    def test_project_deck_without_a_control_block_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = run.ROOT
            try:
                run.ROOT = folder
                pathlib.Path(folder, "benches").mkdir()
                pathlib.Path(folder, "benches", "plain.sp").write_text("title\nR1 a 0 1k\n.end\n")
                with self.assertRaises(fit.FitError):
                    run.project_deck("plain", "header.spice", "netlist.spice", {"level": 1})
            finally:
                run.ROOT = root


class Sweep(unittest.TestCase):
    def test_clock_above_the_held_range_is_labelled(self):
        self.assertEqual(sweep.clock_label(100.0), "")
        self.assertEqual(sweep.clock_label(120.0), "")
        self.assertNotEqual(sweep.clock_label(200.0), "")

    def test_settling_takes_the_later_of_ready_and_the_output(self):
        figures = {"ready_us": 155.0}
        for update, (value, time) in enumerate(((0.64, 94.0), (0.60, 154.0), (0.60, 214.0),
                                                (0.60, 274.0), (0.60, 334.0)), start=1):
            figures[f"update_{update}"] = value
            figures[f"update_{update}_us"] = time
        self.assertAlmostEqual(sweep.settle_periods(figures, 100.0, 0.60), 15.2)
        figures["update_2"] = 0.62
        self.assertAlmostEqual(sweep.settle_periods(figures, 100.0, 0.60), 15.2)
        figures["update_3"] = 0.62
        self.assertAlmostEqual(sweep.settle_periods(figures, 100.0, 0.60), 21.1)
        del figures["ready_us"]
        with self.assertRaises(fit.FitError):
            sweep.settle_periods(figures, 100.0, 0.60)


class QuietPlot(unittest.TestCase):
    def test_quiet_noise_known_answer(self):
        self.assertAlmostEqual(quiet.quiet_noise(0.82, 1.0), 0.82)
        self.assertAlmostEqual(quiet.quiet_noise(0.82, 0.125), 0.82 * math.sqrt(1.0 / 15.0))
        for a in (0.0, 1.5, -0.1):
            with self.assertRaises(fit.FitError):
                quiet.quiet_noise(0.82, a)

    def test_updates_after_ready(self):
        figures = {"ready_us": 155.0}
        for update in range(1, 7):
            figures[f"update_{update}"] = 0.6 + update * 1e-3
            figures[f"update_{update}_us"] = 94.0 + 60.0 * (update - 1)
        self.assertEqual(quiet.after_ready(figures, 3), [0.603, 0.604, 0.605])
        with self.assertRaises(fit.FitError):
            quiet.after_ready(figures, 5)
        del figures["ready_us"]
        with self.assertRaises(fit.FitError):
            quiet.after_ready(figures, 3)

    def test_trace_rms_about_its_mean(self):
        self.assertAlmostEqual(quiet.rms_mv([0.599, 0.601, 0.599, 0.601]), 1.0)
        self.assertAlmostEqual(quiet.rms_mv([0.6, 0.6]), 0.0)


if __name__ == "__main__":
    unittest.main()
