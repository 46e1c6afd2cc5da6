#!/usr/bin/env python3
"""MEESA model bench: block runs, fit, model runs and the transistors at one corner"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
import fit  # noqa: E402
import meesa_units  # noqa: E402

BENCH_DIR = os.path.join(ROOT, "benches", "model")
TEMPERATURES = fit.TEMPERATURES
PLACEHOLDER = re.compile(r"@[A-Z0-9]+@")

# band of the VCM settling time
VCM_BAND_V = 1e-4

# cycle of the hold bench's averaging, at either level
HOLD_BENCH_CYCLE_US = 60.0


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise fit.FitError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def write_deck(run_dir, name, text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = PLACEHOLDER.search(text)
    if leftover:
        raise fit.FitError(f"{name}: unfilled placeholder {leftover.group(0)}")
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    return path


def simulate(run_dir, name, text, values):
    """one ngspice run; returns its output, and fails on an error in it"""
    path = write_deck(run_dir, name, text, values)
    log_path = os.path.join(run_dir, name + ".log")
    # The decks include others through $ROOT, which ngspice reads from the environment.
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": ROOT})
    with open(log_path) as log:
        output = log.read()
    if result.returncode != 0:
        raise fit.FitError(f"{name}: ngspice exited with {result.returncode} (see {log_path})")
    for marker in ("Error:", "error:", "failed!", "Timestep too small", "singular matrix"):
        if marker in output:
            line = next(line for line in output.splitlines() if marker in line)
            raise fit.FitError(f"{name}: {line.strip()} (see {log_path})")
    return output


def ngspice(run_dir, name, text, values, required):
    return fit.parse_figures(simulate(run_dir, name, text, values), required)


def project_deck(name, header, netlist, settings=None):
    """a project bench deck, with the models and cells that signoff gives, and its
    parameters set after the deck's own, as signoff sets them"""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as deck:
        lines = deck.read().splitlines()
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    if settings:
        starts = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".control")]
        if len(starts) != 1:
            raise fit.FitError(f"{name}: the deck needs exactly one .control")
        lines.insert(starts[0], ".param " + " ".join(f"{key}={value}" for key, value in settings.items()))
    return "\n".join(lines).replace("$ROOT", ROOT) + "\n"


def settings(environ):
    """LEVEL and the trim code of the run, from a row's parameters, else level 0 at the
    untrimmed code"""
    values = {}
    for key, default, top in (("level", 0, 1), ("trim", meesa_units.TRIM_CODE_UNTRIMMED,
                                                 2 ** len(meesa_units.TRIM_GROUPS) - 1)):
        text = environ.get("SIGNOFF_" + key.upper(), "")
        if not text.strip():
            values[key] = default
            continue
        try:
            number = float(text)
        except ValueError:
            raise fit.FitError(f"{key}: unparsed value {text!r}") from None
        if number != int(number) or not 0 <= number <= top:
            raise fit.FitError(f"{key} = {text} is not a setting from 0 to {top}")
        values[key] = int(number)
    return values["level"], values["trim"]


def startup_deck(env):
    """the project's startup bench, which also writes BIAS_EN and VCM against time"""
    text = project_deck("startup", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    if text.count("\n.endc") != 1:
        raise fit.FitError("startup: the deck needs exactly one .endc")
    return text.replace("\n.endc", "\nwrdata startup_wave.txt v(bias_en) v(vcm)\n.endc")


def hold_deck(env, level):
    """the project's hold bench at a level, which also echoes the first update's measures"""
    text = project_deck("hold", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], {"level": level})
    if text.count("\n.endc") != 1:
        raise fit.FitError("hold: the deck needs exactly one .endc")
    echoes = "".join(f'\necho "{name} = $&{name}"' for name in ("vref_0", "cs_1", "vref_1"))
    return text.replace("\n.endc", echoes + "\n.endc")


def model_deck(name):
    with open(os.path.join(BENCH_DIR, name + ".sp")) as deck:
        return deck.read()


def corner_index(temp):
    if temp not in TEMPERATURES:
        raise fit.FitError(f"the corner's temperature {temp:g} C is not one of the five")
    return TEMPERATURES.index(temp)


def block_runs(run_dir, env):
    """every block run of the fit, in order, with the terms each gives"""
    temp = float(env["SIGNOFF_TEMP"])
    base = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT, "TEMP": f"{temp:g}",
            "VDD": env["SIGNOFF_VDD"]}
    runs = {}

    names = [f"{prefix}_{index}" for prefix in ("vbe_high", "vbe_low", "unit_ua", "vcm") for index in range(5)]
    output = simulate(run_dir, "core", model_deck("core"), base)
    runs["core"] = fit.parse_figures(output, names + ["line_high", "line_low"])
    runs["core_line"] = line_figures(output)

    runs["caps"] = ngspice(run_dir, "caps", model_deck("caps"), base,
                           ["c1_ff", "c2_ff", "c34_ff", "cxo_ff", "cx_core_ff", "camp_ff", "c3_ff",
                            "c1_code0_ff", "c1_code31_ff"])
    output = simulate(run_dir, "inject", model_deck("inject"), base)
    runs["inject"] = fit.parse_figures(output, [f"x_step_uv_{index}" for index in range(5)])
    runs["inject_line"] = supply_pairs(output, "line_x_step_uv")

    vcm = runs["core"][f"vcm_{corner_index(temp)}"]
    target = static_target(runs, temp)
    values = dict(base, VCM=f"{vcm:.6f}", OTARGET=f"{target:.6f}")
    names = [f"{prefix}_{index}" for prefix in ("gain_db", "hold_step_mv", "clear_tau_us", "leak_fa", "o_settled") for index in range(5)]
    output = simulate(run_dir, "transfer", model_deck("transfer"), values)
    runs["transfer"] = fit.parse_figures(output, names + ["ch_ff"])
    runs["transfer_line"] = supply_pairs(output, "line_hold_step_mv")
    runs["transfer_wave"] = fit.read_wave(os.path.join(run_dir, "transfer_wave.txt"))

    target = static_target(runs, temp, level=1)
    values = dict(base, VCM=f"{vcm:.6f}", OTARGET=f"{target:.6f}")
    names = [f"level1_{prefix}_{index}" for prefix in ("gain_db", "leak_fa", "o_settled", "hold_step_mv")
             for index in range(5)]
    runs["level1"] = ngspice(run_dir, "level1", model_deck("level1"), values, names)
    runs["level1_wave"] = fit.read_wave(os.path.join(run_dir, "level1_wave.txt"))

    for level in (0, 1):
        runs[f"hold_{level}"] = ngspice(
            run_dir, f"hold_{level}", hold_deck(env, level), {},
            ["vref_0", "cs_1", "vref_1", "fixed_offset_mv", "sample_offset_mv", "droop_mv_per_ms"])

    runs["startup"] = ngspice(run_dir, "startup", startup_deck(env), {}, ["start_us"])
    runs["startup_wave"] = fit.read_wave(os.path.join(run_dir, "startup_wave.txt"))
    runs["por"] = ngspice(run_dir, "por", project_deck("por", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
                          {}, ["release_v", "reassert_v", "pulse_us"])
    return runs


def supply_pairs(text, name):
    """a figure printed once a supply after line_supply, as (supply, value) pairs"""
    pairs = []
    supply = None
    for line in text.splitlines():
        match = fit.FIGURE.match(line.strip())
        if not match:
            continue
        key, value = match.group(1), (match.group(2) or "").strip()
        try:
            number = float(value)
        except ValueError:
            raise fit.FitError(f"{key}: unparsed value {value!r}") from None
        if key == "line_supply":
            supply = number
        elif key == name:
            if supply is None:
                raise fit.FitError(f"{name} printed before its supply")
            pairs.append((supply, number))
            supply = None
    if len(pairs) != 2 or pairs[0][0] == pairs[1][0]:
        raise fit.FitError(f"{name}: the line run needs two supplies")
    return sorted(pairs)


def line_figures(text):
    """line_supply, line_high and line_low repeat once a supply, in order"""
    rows = []
    for line in text.splitlines():
        match = fit.FIGURE.match(line.strip())
        if match and match.group(1) in ("line_supply", "line_high", "line_low"):
            rows.append((match.group(1), float(match.group(2))))
    supplies = [value for name, value in rows if name == "line_supply"]
    highs = [value for name, value in rows if name == "line_high"]
    lows = [value for name, value in rows if name == "line_low"]
    if len(supplies) != 2 or len(highs) != 2 or len(lows) != 2:
        raise fit.FitError("core: the line run needs two supplies")
    return supplies, highs, lows


def static_target(runs, temp, level=0):
    """O at the end of the transfer from the core and caps runs alone, for the loop runs' gain fixtures"""
    core, caps = runs["core"], runs["caps"]
    index = corner_index(temp)
    high, low = core[f"vbe_high_{index}"], core[f"vbe_low_{index}"]
    feedback = caps["c3_ff"] if level else caps["c34_ff"]
    return (caps["c1_ff"] * (high - low) + caps["c2_ff"] * high) / (feedback + caps["cxo_ff"])


def fit_parameters(runs, env):
    temps = np.array(TEMPERATURES)
    core, caps, inject, transfer = runs["core"], runs["caps"], runs["inject"], runs["transfer"]
    params = {"T0_C": fit.T0_C, "VDD_FIT": float(env["SIGNOFF_VDD"])}
    source = {}

    # pnp and sources
    high = fit.series(core, "vbe_high")
    low = fit.series(core, "vbe_low")
    unit_ua = fit.series(core, "unit_ua")
    params["UNIT_UA0"], params["UNIT_UA1"], params["UNIT_UA2"] = fit.poly2(temps, unit_ua)
    current = 8e-6 * fit.eval_poly2((params["UNIT_UA0"], params["UNIT_UA1"], params["UNIT_UA2"]), temps)
    params["LN_IS0"], params["XTI"], params["EG_V"] = fit.fit_vbe_law(temps, high, current)
    ratio = fit.ratio_error(temps, high - low)
    params["RATIO_A0"], params["RATIO_A1"], params["RATIO_A2"] = fit.poly2(temps, ratio)
    supplies, highs, lows = runs["core_line"]
    span = supplies[1] - supplies[0]
    params["LINE_VBE"] = (highs[1] - highs[0]) / span
    params["LINE_DVBE"] = ((highs[1] - lows[1]) - (highs[0] - lows[0])) / span
    source["pnp, sources, line"] = "core (extracted core and bias, operating points)"

    # array, couplings included
    params["C1_FF"] = caps["c1_ff"]
    params["C2_FF"] = caps["c2_ff"]
    params["C34_FF"] = caps["c34_ff"]
    params["C3_FF"] = caps["c3_ff"]
    groups = meesa_units.TRIM_GROUPS
    params["TRIM_UNIT_FF"] = fit.trim_unit_ff(caps["c1_code0_ff"], caps["c1_code31_ff"], groups)
    params["C1_FIXED_FF"] = caps["c1_ff"] - params["TRIM_UNIT_FF"] * fit.code_units(
        meesa_units.TRIM_CODE_UNTRIMMED, groups)
    for bit, size in enumerate(groups):
        params[f"TRIM_GROUP{bit}_UNITS"] = float(size)
    params["CXO_FF"] = caps["cxo_ff"]
    params["CX_FF"] = caps["cx_core_ff"] + caps["camp_ff"]
    params["VCM_V0"], params["VCM_V1"], params["VCM_V2"] = fit.poly2(temps, fit.series(core, "vcm"))
    source["capacitances"] = "caps (extracted core, AC from X, C3 alone and C1 at codes 0, 16 and 31)"

    # az's charge on X, with X's own capacitance
    charge_fc = fit.series(inject, "x_step_uv") * 1e-6 * params["CX_FF"]
    params["QAZ_FC0"], params["QAZ_FC1"], params["QAZ_FC2"] = fit.poly2(temps, charge_fc)
    (low_supply, low_step), (high_supply, high_step) = runs["inject_line"]
    params["QAZ_LINE_FC_PER_V"] = (high_step - low_step) * 1e-6 * params["CX_FF"] / (high_supply - low_supply)
    source["charge injection"] = "inject (extracted core, op-amp, az from kit cells)"

    # op-amp gain, the hold's own step and droop
    params["A0_DB0"], params["A0_DB1"], params["A0_DB2"] = fit.poly2(temps, fit.series(transfer, "gain_db"))
    params["HOLD_STEP_MV0"], params["HOLD_STEP_MV1"], params["HOLD_STEP_MV2"] = fit.poly2(
        temps, fit.series(transfer, "hold_step_mv"))
    (low_supply, low_step), (high_supply, high_step) = runs["transfer_line"]
    params["HOLD_STEP_LINE_MV_PER_V"] = (high_step - low_step) / (high_supply - low_supply)
    params["CH_FF"] = transfer["ch_ff"]
    params["CLEAR_TAU_US"] = transfer[f"clear_tau_us_{corner_index(float(env['SIGNOFF_TEMP']))}"]
    droop = fit.series(transfer, "leak_fa") / transfer["ch_ff"]
    params["DROOP_MV_PER_MS0"], params["DROOP_MV_PER_MS1"], params["DROOP_MV_PER_MS2"] = fit.poly2(temps, droop)
    source["gain, hold step, clear, droop"] = "transfer (op-amp alone, loop cycle, hold alone)"

    # dynamics at the corner's temperature
    params.update(fit_dynamics(runs["transfer_wave"], params))
    source["slew, settling, charge sharing"] = "transfer (loop cycle waveform at the corner's temperature)"

    # level 1: gain at 1.2 V, the hold's step there, droop, O's share with C3 alone
    level1 = runs["level1"]
    params["LEVEL1_A_DB0"], params["LEVEL1_A_DB1"], params["LEVEL1_A_DB2"] = fit.poly2(
        temps, fit.series(level1, "level1_gain_db"))
    params["LEVEL1_HOLD_STEP_MV0"], params["LEVEL1_HOLD_STEP_MV1"], params["LEVEL1_HOLD_STEP_MV2"] = fit.poly2(
        temps, fit.series(level1, "level1_hold_step_mv"))
    droop = fit.series(level1, "level1_leak_fa") / transfer["ch_ff"]
    params["LEVEL1_DROOP_MV_PER_MS0"], params["LEVEL1_DROOP_MV_PER_MS1"], params["LEVEL1_DROOP_MV_PER_MS2"] = \
        fit.poly2(temps, droop)
    params.update(fit_level1_dynamics(runs["level1_wave"], params))
    source["level 1"] = ("level1 (op-amp from VCM to 1.2 V, a level-1 cycle and its waveform at the corner's "
                         "temperature, hold alone at 1.2 V)")

    # quiet mode at the corner's temperature
    for level, prefix in ((0, ""), (1, "LEVEL1_")):
        a, sample_step, share_step = fit.averaging(runs[f"hold_{level}"], HOLD_BENCH_CYCLE_US)
        params[prefix + "AVERAGE_A"] = a
        params[prefix + "SAMPLE_STEP_MV"] = sample_step
        params[prefix + "SHARE_STEP_MV"] = share_step
    source["averaging"] = "hold (the project's hold bench at levels 0 and 1)"

    # bias and power-on reset
    params["BIAS_DELAY_US"] = 0.0
    params["BIAS_TAU_US"] = fit.bias_tau_us(runs["startup"]["start_us"])
    times, values = runs["startup_wave"]
    if values.shape[1] != 2:
        raise fit.FitError("startup wave: needs BIAS_EN and VCM")
    after_us, vcm, final = fit.vcm_start(times, values[:, 0], values[:, 1], float(env["SIGNOFF_VDD"]))
    objective, params["VCM_SLEW_V_PER_US"], params["VCM_TAU_US"] = fit.fit_vcm(
        after_us, vcm, final, params["BIAS_TAU_US"], params["BIAS_DELAY_US"])
    model_vcm = fit.vcm_response(after_us, final, params["VCM_SLEW_V_PER_US"], params["VCM_TAU_US"],
                                 params["BIAS_TAU_US"], params["BIAS_DELAY_US"])[:, 0]
    params["VCM_FIT"] = objective
    params["VCM_SETTLE_US"] = fit.settle_time(after_us, vcm, final, VCM_BAND_V)
    params["MODEL_VCM_SETTLE_US"] = fit.settle_time(after_us, model_vcm, final, VCM_BAND_V)
    params["POR_RELEASE_V"] = runs["por"]["release_v"]
    params["POR_REASSERT_V"] = runs["por"]["reassert_v"]
    params["POR_DELAY_US"] = runs["por"]["pulse_us"]
    source["bias start"] = "startup (the project's bench)"
    source["VCM start"] = "startup (the project's bench, VCM against time from BIAS_EN)"
    source["power-on reset"] = "por (the project's bench)"
    return params, source


def fit_dynamics(wave, params):
    """the op-amp's slew and time constants from the loop cycle, on the model's own step"""
    times, values = wave
    times_us = times * 1e6
    output = values[:, 0]
    settled = float(np.interp(31.95, times_us, output))
    result = {}

    # transfer from 12 us, then the hold closed from the cleared output at 32 us
    windows = (("", 11.95, 12.0, 31.95), ("HOLD_", 31.95, 32.0, 41.95))
    for prefix, before_us, start_us, end_us in windows:
        before = float(np.interp(before_us, times_us, output))
        window = (times_us >= start_us) & (times_us <= end_us)
        grid, wave_o = fit.resample(times_us[window], output[window], fit.STEP_US)
        share = fit.transfer_share(times_us, output, before_us, start_us)
        objective, (tau, slew_in, out_tau, slew_out) = fit.fit_loop(
            grid, wave_o, before, share, settled,
            taus=np.geomspace(0.5, 10.0, 14), slews_in=np.geomspace(0.03, 3.0, 14),
            out_taus=np.geomspace(0.02, 2.0, 10), slews_out=np.geomspace(0.05, 5.0, 14))
        result[prefix + "TAU_US"] = tau
        result[prefix + "SLEW_IN_V_PER_US"] = slew_in
        result[prefix + "OUT_TAU_US"] = out_tau
        result[prefix + "SLEW_OUT_V_PER_US"] = slew_out
        result[prefix + "FIT_MV"] = objective * 1e3
        if prefix:
            result["CO_FF"] = params["CH_FF"] * share / (1.0 - share)
        else:
            result["TRANSFER_SHARE"] = share

    # autozero: unity feedback in place of C3 + C4 over X's capacitance
    result["TAU_AZ_US"] = result["TAU_US"] * params["C34_FF"] / params["CX_FF"]
    return result


def fit_level1_dynamics(wave, params):
    """the level-1 transfer from 12 us, fitted as at level 0, and the time constant of O's
    last approach with the hold closed from 52 us onto VREF near O; both run towards O as
    it is at 132 us"""
    times, values = wave
    if values.shape[1] != 2:
        raise fit.FitError("level-1 wave: needs O and VREF")
    times_us = times * 1e6
    output, vref = values[:, 0], values[:, 1]
    if times_us[-1] < 131.95:
        raise fit.FitError("level-1 wave: ends before O has settled")
    settled = float(np.interp(131.95, times_us, output))
    result = {}

    before = float(np.interp(11.95, times_us, output))
    window = (times_us >= 12.0) & (times_us <= 51.95)
    grid, wave_o = fit.resample(times_us[window], output[window], fit.STEP_US)
    share = fit.transfer_share(times_us, output, 11.95, 12.0)
    objective, (tau, slew_in, out_tau, slew_out) = fit.fit_loop(
        grid, wave_o, before, share, settled,
        taus=np.geomspace(0.5, 20.0, 16), slews_in=np.geomspace(0.01, 3.0, 16),
        out_taus=np.geomspace(0.02, 2.0, 10), slews_out=np.geomspace(0.05, 5.0, 14))
    result.update({"LEVEL1_TAU_US": tau, "LEVEL1_SLEW_IN_V_PER_US": slew_in, "LEVEL1_OUT_TAU_US": out_tau,
                   "LEVEL1_SLEW_OUT_V_PER_US": slew_out, "LEVEL1_TRANSFER_SHARE": share,
                   "LEVEL1_FIT_MV": objective * 1e3})

    # the hold closes as the model closes it, sharing O's charge with VREF's
    before = float(np.interp(51.95, times_us, output))
    held = float(np.interp(51.95, times_us, vref))
    start = (params["CO_FF"] * before + params["CH_FF"] * held) / (params["CO_FF"] + params["CH_FF"])
    window = (times_us >= 52.0) & (times_us <= 61.95)
    grid, wave_o = fit.resample(times_us[window], output[window], fit.STEP_US)
    objective, tau = fit.fit_tail(grid, wave_o, before, start / before, settled, params["HOLD_SLEW_IN_V_PER_US"],
                                  params["HOLD_OUT_TAU_US"], params["HOLD_SLEW_OUT_V_PER_US"])
    result["LEVEL1_HOLD_TAU_US"] = tau
    result["LEVEL1_HOLD_FIT_MV"] = objective * 1e3
    return result


def write_params(path, params, command):
    order = [
        "T0_C", "VDD_FIT", "POR_RELEASE_V", "POR_REASSERT_V", "POR_DELAY_US", "BIAS_DELAY_US", "BIAS_TAU_US",
        "VCM_SLEW_V_PER_US", "VCM_TAU_US",
        "LN_IS0", "XTI", "EG_V", "UNIT_UA0", "UNIT_UA1", "UNIT_UA2", "RATIO_A0", "RATIO_A1", "RATIO_A2",
        "LINE_VBE", "LINE_DVBE", "C1_FF", "C2_FF", "C34_FF", "CXO_FF", "CX_FF", "VCM_V0", "VCM_V1", "VCM_V2",
        "QAZ_FC0", "QAZ_FC1", "QAZ_FC2", "QAZ_LINE_FC_PER_V", "A0_DB0", "A0_DB1", "A0_DB2",
        "TAU_US", "SLEW_IN_V_PER_US", "OUT_TAU_US", "SLEW_OUT_V_PER_US", "TRANSFER_SHARE", "TAU_AZ_US",
        "HOLD_TAU_US", "HOLD_SLEW_IN_V_PER_US", "HOLD_OUT_TAU_US", "HOLD_SLEW_OUT_V_PER_US", "CO_FF", "CH_FF",
        "CLEAR_TAU_US", "HOLD_STEP_MV0", "HOLD_STEP_MV1", "HOLD_STEP_MV2", "HOLD_STEP_LINE_MV_PER_V", "DROOP_MV_PER_MS0", "DROOP_MV_PER_MS1", "DROOP_MV_PER_MS2",
        "C3_FF", "C1_FIXED_FF", "TRIM_UNIT_FF", "TRIM_GROUP0_UNITS", "TRIM_GROUP1_UNITS", "TRIM_GROUP2_UNITS",
        "TRIM_GROUP3_UNITS", "TRIM_GROUP4_UNITS",
        "LEVEL1_A_DB0", "LEVEL1_A_DB1", "LEVEL1_A_DB2", "LEVEL1_TRANSFER_SHARE",
        "LEVEL1_TAU_US", "LEVEL1_SLEW_IN_V_PER_US", "LEVEL1_OUT_TAU_US", "LEVEL1_SLEW_OUT_V_PER_US",
        "LEVEL1_HOLD_TAU_US", "LEVEL1_HOLD_STEP_MV0", "LEVEL1_HOLD_STEP_MV1", "LEVEL1_HOLD_STEP_MV2",
        "LEVEL1_DROOP_MV_PER_MS0", "LEVEL1_DROOP_MV_PER_MS1", "LEVEL1_DROOP_MV_PER_MS2",
        "AVERAGE_A", "SAMPLE_STEP_MV", "SHARE_STEP_MV", "LEVEL1_AVERAGE_A", "LEVEL1_SAMPLE_STEP_MV",
        "LEVEL1_SHARE_STEP_MV",
    ]
    lines = [f"// generated by benches/model/run.py ({command}); do not edit"]
    for name in order:
        value = params[name]
        if not math.isfinite(value):
            raise fit.FitError(f"{name} is not finite")
        lines.append(f"localparam real {name} = {value:.9g};")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def model_run(run_dir, params_dir, temp_c, vdd, period_ns=10000.0, updates=4, tag="model", level=0,
              trim=meesa_units.TRIM_CODE_UNTRIMMED, quiet=0, noise_mv_rms=0.0, noise_seed=1, load_charge_fc=0.0):
    """the model in Icarus from EN; returns its printed figures"""
    binary = os.path.join(run_dir, f"{tag}.vvp")
    overrides = {"TEMP_C": temp_c, "VDD_V": vdd, "PERIOD_NS": period_ns, "UPDATES": updates, "LEVEL": level,
                 "TRIM": trim, "QUIET": quiet, "NOISE_MV_RMS": noise_mv_rms, "NOISE_SEED": noise_seed,
                 "LOAD_CHARGE_FC": load_charge_fc}
    compile_command = ["iverilog", "-g2012", "-I", params_dir, "-o", binary]
    compile_command += [f"-Pmodel_tb.{name}={value}" for name, value in overrides.items()]
    compile_command += [
        "-s", "model_tb",
        os.path.join(ROOT, "rtl", "meesa_model.sv"), os.path.join(ROOT, "rtl", "meesa_seq.sv"),
        os.path.join(BENCH_DIR, "model_tb.sv"),
    ]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError("iverilog: " + (result.stderr.strip() or result.stdout.strip()))
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=run_dir)
    if result.returncode != 0:
        raise fit.FitError("vvp: " + result.stderr.strip())
    figures = fit.parse_figures(result.stdout, [f"update_{index}" for index in range(1, updates + 1)])
    if "timeout" in figures:
        raise fit.FitError(f"model run at {temp_c} C timed out")
    return figures


def transistor_vref(run_dir, env, level, trim):
    """the held output on transistors from the running reference: the tc bench's deck at
    the untrimmed code, else one run at the corner's temperature"""
    if trim == meesa_units.TRIM_CODE_UNTRIMMED:
        deck = project_deck("tc", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], {"level": level} if level else None)
        return TEMPERATURES, fit.series(ngspice(run_dir, "tc", deck, {}, []), "vref")
    values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT, "LEVEL": level,
              "TRIM": trim}
    figures = ngspice(run_dir, "settled", model_deck("settled"), values, ["vref_0"])
    return (float(env["SIGNOFF_TEMP"]),), np.array([figures["vref_0"]])


def main():
    env = environment()
    run_dir = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    level, trim = settings(os.environ)
    command = os.environ.get("MEESA_MODEL_COMMAND", f"signoff sim signoff/meesa.toml model --corner {corner}")

    runs = block_runs(run_dir, env)
    params, source = fit_parameters(runs, env)
    params_path = os.path.join(run_dir, "meesa_model_params.svh")
    write_params(params_path, params, command)

    for name in ("FIT_MV", "HOLD_FIT_MV", "LEVEL1_FIT_MV", "LEVEL1_HOLD_FIT_MV"):
        print(f"{('transfer_' + name if name == 'FIT_MV' else name).lower()} = {params[name]:.4g}")
    print(f"vcm_fit_log_rms = {params['VCM_FIT']:.4g}")
    print(f"transistor_vcm_settle_us = {params['VCM_SETTLE_US']:.3f}")
    print(f"model_vcm_settle_us = {params['MODEL_VCM_SETTLE_US']:.3f}")
    print(f"average_a = {params['AVERAGE_A']:.5f}")
    print(f"level = {level}")
    print(f"trim = {trim}")
    for term, run in source.items():
        print(f"# {term}: {run}")

    # transistors from the running reference, and the model after four updates from EN
    temperatures, transistor = transistor_vref(run_dir, env, level, trim)
    model_vref = [model_run(run_dir, run_dir, temp_c, vdd, tag=f"model_{temp_c:g}", level=level, trim=trim)["update_4"]
                  for temp_c in temperatures]

    error_v, worst = fit.worst_difference(model_vref, transistor)
    for index, temp_c in enumerate(temperatures):
        print(f"temp_{index} = {temp_c:g}")
        print(f"model_vref_{index} = {model_vref[index]:.6f}")
        print(f"transistor_vref_{index} = {transistor[index]:.6f}")
        print(f"difference_mv_{index} = {(model_vref[index] - transistor[index]) * 1e3:.4f}")
    print(f"worst_temp = {temperatures[worst]:g}")
    if 27.0 in temperatures:
        print(f"vref_27c_v = {model_vref[temperatures.index(27.0)]:.6f}")
    print(f"error_mv = {error_v * 1e3:.4f}")
    if (level, trim) != (0, meesa_units.TRIM_CODE_UNTRIMMED):
        return

    # line at the corner's temperature, model and the line bench's deck
    model_ends = [model_run(run_dir, run_dir, temp, supply, tag=f"model_line_{supply:g}")["update_4"]
                  for supply in (1.62, 1.98)]
    line = ngspice(run_dir, "line", project_deck("line", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), {},
                   ["line_mv", "vref_0", "vref_1"])
    model_line_mv = (model_ends[1] - model_ends[0]) * 1e3
    transistor_line_mv = (line["vref_1"] - line["vref_0"]) * 1e3
    print(f"model_line_mv = {model_line_mv:.4f}")
    print(f"transistor_line_mv = {transistor_line_mv:.4f}")
    print(f"line_error_mv = {model_line_mv - transistor_line_mv:.4f}")

    # first two updates from EN at the corner's own temperature
    model_enable = model_run(run_dir, run_dir, temp, vdd, updates=3, tag="model_enable")
    enable = ngspice(run_dir, "enable", model_deck("enable"), {"HEADER": env["SIGNOFF_HEADER"],
                     "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT, "SAVE": ""},
                     ["update1_v", "update2_v", "ready_us"])
    for update in (1, 2):
        model_value = model_enable[f"update_{update}"]
        transistor_value = enable[f"update{update}_v"]
        print(f"model_update{update}_v = {model_value:.6f}")
        print(f"transistor_update{update}_v = {transistor_value:.6f}")
        print(f"update{update}_error_mv = {(model_value - transistor_value) * 1e3:.4f}")
    if "ready_us" not in model_enable:
        raise fit.FitError("model run from EN: READY never rose")
    print(f"model_ready_us = {model_enable['ready_us']:.3f}")
    print(f"transistor_ready_us = {enable['ready_us']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
