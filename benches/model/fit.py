"""Parsing and fits for the MEESA model bench"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0
TEMPERATURES = (-40.0, 0.0, 27.0, 55.0, 85.0)

# model step, as in rtl/meesa_model.sv
STEP_US = 0.02

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) =(?: (.*))?$")


class FitError(Exception):
    pass


def parse_figures(text, required=()):
    """name = number lines of a run's output; a garbled value or a missing name fails"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        value = (value or "").strip()
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{name}: unparsed value {value!r}") from None
        if not math.isfinite(number):
            raise FitError(f"{name}: value {value!r} is not finite")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise FitError("missing figures: " + ", ".join(missing))
    return figures


def series(figures, prefix, count=5):
    names = [f"{prefix}_{index}" for index in range(count)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError("missing figures: " + ", ".join(missing))
    return np.array([figures[name] for name in names])


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c) + KELVIN) / CHARGE


def poly2(temps_c, values):
    """c0 + c1 dT + c2 dT^2 about 27 C, least squares"""
    temps = np.asarray(temps_c, dtype=float) - T0_C
    values = np.asarray(values, dtype=float)
    if len(temps) != len(values) or len(temps) < 3:
        raise FitError("a quadratic needs three or more points")
    matrix = np.vstack([np.ones_like(temps), temps, temps * temps]).T
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return tuple(float(value) for value in coefficients)


def eval_poly2(coefficients, temp_c):
    delta = np.asarray(temp_c, dtype=float) - T0_C
    return coefficients[0] + coefficients[1] * delta + coefficients[2] * delta * delta


def fit_vbe_law(temps_c, vbe, current_a):
    """ln Is0, XTI and Eg of Is(T) = Is0 (T/T0)^XTI exp(q Eg / k (1/T0 - 1/T)), VBE = Vt ln(I/Is)"""
    temps = np.asarray(temps_c, dtype=float)
    kelvin = temps + KELVIN
    kelvin0 = T0_C + KELVIN
    current = np.asarray(current_a, dtype=float)
    if np.any(current <= 0):
        raise FitError("pnp current must be positive")
    left = np.log(current) - np.asarray(vbe, dtype=float) / thermal_voltage(temps)
    matrix = np.vstack([
        np.ones_like(kelvin),
        np.log(kelvin / kelvin0),
        CHARGE / BOLTZMANN * (1.0 / kelvin0 - 1.0 / kelvin),
    ]).T
    (ln_is0, xti, eg_v), *_ = np.linalg.lstsq(matrix, left, rcond=None)
    return float(ln_is0), float(xti), float(eg_v)


def vbe_law(temp_c, current_a, ln_is0, xti, eg_v):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    kelvin0 = T0_C + KELVIN
    ln_is = ln_is0 + xti * np.log(kelvin / kelvin0) + eg_v * CHARGE / BOLTZMANN * (1.0 / kelvin0 - 1.0 / kelvin)
    return thermal_voltage(temp_c) * (np.log(current_a) - ln_is)


def ratio_error(temps_c, delta_vbe):
    """a in dVBE = Vt ln(8 a)"""
    return np.exp(np.asarray(delta_vbe, dtype=float) / thermal_voltage(temps_c)) / 8.0


def worst_difference(first, second):
    """largest |first - second|, and its index"""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise FitError("the two sets differ in length or are empty")
    difference = np.abs(first - second)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def bias_tau_us(start_us):
    """time constant whose 5% band is reached at start_us"""
    if start_us <= 0:
        raise FitError("bias start time must be positive")
    return start_us / math.log(20.0)


def loop_response(times_us, o_before, share, target, tau, slew_in, out_tau, slew_out):
    """the model's op-amp on its own step: a slew-limited integrator (drive) and a
    slew-limited output lag, from O's charge sharing at the first step; the four
    parameters may be arrays of equal shape, one trace a column"""
    tau, slew_in, out_tau, slew_out = np.broadcast_arrays(
        *(np.atleast_1d(np.asarray(value, dtype=float)) for value in (tau, slew_in, out_tau, slew_out)))
    drive = np.full(tau.shape, float(o_before))
    output = drive * share
    lag = 1.0 - np.exp(-STEP_US / out_tau)
    trace = np.empty((len(times_us),) + tau.shape)
    for index in range(len(times_us)):
        drive = drive + np.clip((target - output) / tau, -slew_in, slew_in) * STEP_US
        output = output + np.clip((drive - output) * lag, -slew_out * STEP_US, slew_out * STEP_US)
        trace[index] = output
    return trace


def fit_loop(times_us, wave, o_before, share, target, taus, slews_in, out_taus, slews_out):
    """grid search of the op-amp against a waveform on the model's step; the objective is
    the RMS error plus the error at the window's end, which is what the hold keeps"""
    grids = np.meshgrid(taus, slews_in, out_taus, slews_out, indexing="ij")
    flat = [grid.ravel() for grid in grids]
    if flat[0].size == 0:
        raise FitError("empty search grid")
    wave = np.asarray(wave, dtype=float)[:, None]

    def score(parameters):
        trace = loop_response(times_us, o_before, share, target, *parameters)
        return np.sqrt(np.mean((trace - wave) ** 2, axis=0)) + np.abs(trace[-1] - wave[-1])

    objective = score(flat)

    # from the four best grid points
    best = None
    for start in np.argsort(objective)[:4]:
        value, point = pattern_search(score, np.array([values[start] for values in flat]),
                                      float(objective[start]), 0.005)
        if best is None or value < best[0]:
            best = (value, point)
    value, point = best
    return value, tuple(float(number) for number in point)


def pattern_search(score, point, value, smallest_step):
    """pattern search in log space, every neighbour at once, halving the step until it is
    no larger than smallest_step; score takes one candidate a column"""
    step = 0.5
    while step > smallest_step:
        moves = np.vstack([np.eye(point.size), -np.eye(point.size)]) * step
        candidates = point[None, :] * np.exp(moves)
        scores = score(candidates.T)
        index = int(np.argmin(scores))
        if scores[index] < value:
            value = float(scores[index])
            point = candidates[index]
        else:
            step /= 2.0
    return value, point


def read_wave(path):
    """wrdata columns: time and value pairs; returns time and the values"""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] % 2 or data.shape[0] < 10:
        raise FitError(f"{path}: not a wrdata table")
    return data[:, 0], data[:, 1::2]


def resample(times, values, step):
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


# VCM closer to its final value than this moves VREF by under 0.1 mV
VCM_FLOOR_V = 1e-5


def bias_fraction(times_us, bias_tau, bias_delay=0.0):
    """the model's bias current after BIAS_EN, as a fraction of its final value"""
    times = np.asarray(times_us, dtype=float)
    rising = 1.0 - (1.0 - 1e-6) * np.exp(-np.maximum(times - bias_delay, 0.0) / bias_tau)
    return np.where(times <= bias_delay, 1e-6, rising)


def vcm_response(times_us, final, slew, tau, bias_tau, bias_delay=0.0):
    """the model's VCM from BIAS_EN on its own step: charged at slew times the bias
    fraction until the leg settles with tau; slew and tau may be arrays of equal shape,
    one trace a column"""
    slew, tau = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (slew, tau)))
    fraction = bias_fraction(times_us, bias_tau, bias_delay)
    vcm = np.zeros(slew.shape)
    trace = np.empty((len(times_us),) + slew.shape)
    for index in range(len(times_us)):
        vcm = vcm + np.minimum((final - vcm) / tau, slew * fraction[index]) * STEP_US
        trace[index] = vcm
    return trace


def vcm_start(times, bias_en, vcm, vdd):
    """VCM from the rise of BIAS_EN on the model's step, and its final value, from a
    startup run's waveform"""
    times = np.asarray(times, dtype=float)
    bias_en = np.asarray(bias_en, dtype=float)
    vcm = np.asarray(vcm, dtype=float)
    if not np.all(np.diff(times) > 0):
        raise FitError("startup wave: time does not rise")
    above = np.nonzero(bias_en > vdd / 2.0)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError("startup wave: BIAS_EN does not rise during the run")
    index = above[0]
    edge = times[index - 1] + (vdd / 2.0 - bias_en[index - 1]) * (times[index] - times[index - 1]) / (
        bias_en[index] - bias_en[index - 1])
    after_us = (times - edge) * 1e6
    end_us = after_us[-1]
    if end_us < 40.0:
        raise FitError(f"startup wave: only {end_us:.1f} us after BIAS_EN")
    final = float(np.mean(vcm[after_us >= end_us - 5.0]))
    if final <= 0.1 or np.ptp(vcm[after_us >= end_us - 10.0]) > 1e-4:
        raise FitError(f"startup wave: VCM does not settle (ends at {final:.4f} V)")
    grid, wave = resample(after_us[after_us >= 0.0], vcm[after_us >= 0.0], STEP_US)
    return grid[1:], wave[1:], final


def fit_vcm(times_us, wave, final, bias_tau, bias_delay=0.0, slews=None, taus=None):
    """VCM's slew and time constant against its startup waveform, on the model's step. The
    objective is the RMS of the log distance from the final value, so the ramp and the
    tail, where a sample sees microvolts, count alike."""
    slews = np.geomspace(0.005, 0.5, 24) if slews is None else np.asarray(slews, dtype=float)
    taus = np.geomspace(0.2, 20.0, 24) if taus is None else np.asarray(taus, dtype=float)
    grids = np.meshgrid(slews, taus, indexing="ij")
    flat = [grid.ravel() for grid in grids]
    if flat[0].size == 0:
        raise FitError("empty search grid")
    wave = np.asarray(wave, dtype=float)
    target = np.log(np.abs(final - wave) + VCM_FLOOR_V)[:, None]

    def score(parameters):
        trace = vcm_response(times_us, final, parameters[0], parameters[1], bias_tau, bias_delay)
        return np.sqrt(np.mean((np.log(np.abs(final - trace) + VCM_FLOOR_V) - target) ** 2, axis=0))

    objective = score(flat)
    start = int(np.argmin(objective))
    value, point = pattern_search(score, np.array([flat[0][start], flat[1][start]]),
                                  float(objective[start]), 0.002)
    return value, float(point[0]), float(point[1])


def settle_time(times_us, wave, final, band):
    """the last time the wave is outside final +- band"""
    outside = np.nonzero(np.abs(np.asarray(wave, dtype=float) - final) > band)[0]
    if outside.size == 0:
        return float(times_us[0])
    if outside[-1] == len(wave) - 1:
        raise FitError("the wave ends outside its band")
    return float(times_us[outside[-1] + 1])


def transfer_share(times_us, output, before_us, start_us):
    """O's least value in the first 0.5 us after start_us, on the model's step, over O
    at before_us: the share left when the far plates switch onto O"""
    times_us = np.asarray(times_us, dtype=float)
    output = np.asarray(output, dtype=float)
    if times_us.size < 10 or times_us[0] > before_us or times_us[-1] < start_us + 1.0:
        raise FitError(f"the wave does not span {before_us:g} to {start_us + 1.0:g} us")
    before = float(np.interp(before_us, times_us, output))
    if abs(before) < 1e-3:
        raise FitError(f"O is {before:.4g} V before the transfer")
    window = (times_us >= start_us) & (times_us <= start_us + 1.0)
    grid, wave = resample(times_us[window], output[window], STEP_US)
    return float(np.min(wave[grid < start_us + 0.5])) / before


def code_units(code, groups):
    """C1 units that a trim code puts on E, bit 0 first"""
    if int(code) != code or not 0 <= code < 2 ** len(groups):
        raise FitError(f"trim code {code} is outside 0 to {2 ** len(groups) - 1}")
    return sum(size for bit, size in enumerate(groups) if int(code) >> bit & 1)


def trim_unit_ff(c1_code0_ff, c1_code31_ff, groups):
    """one trim unit as seen from X, from C1 with every group on VSS and on E"""
    units = code_units(2 ** len(groups) - 1, groups)
    unit = (c1_code31_ff - c1_code0_ff) / units
    if not unit > 0:
        raise FitError(f"C1 does not grow with the code ({c1_code0_ff:g} to {c1_code31_ff:g} fF)")
    return unit


def averaging(figures, cycle_us):
    """a, Cs's sample step and the share's step (mV) from the hold bench. Before each
    share VREF falls by the droop d over a cycle, and the share moves VREF by a of its
    distance to Cs's sample plus the switch's step s. The fixed point, VREF - Cs = off,
    gives s - d = a off, and the first update, from vref_0 to vref_1 with Cs at cs_1,
    gives vref_1 - vref_0 = a (cs_1 - vref_0 + off)."""
    names = ("vref_0", "cs_1", "vref_1", "fixed_offset_mv", "sample_offset_mv", "droop_mv_per_ms")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError("missing figures: " + ", ".join(missing))
    offset_mv = figures["fixed_offset_mv"]
    distance_mv = (figures["cs_1"] - figures["vref_0"]) * 1e3 + offset_mv
    if abs(distance_mv) < 1.0:
        raise FitError(f"the first update starts {distance_mv:.3f} mV from the fixed point")
    a = (figures["vref_1"] - figures["vref_0"]) * 1e3 / distance_mv
    if not 0.0 < a < 1.0:
        raise FitError(f"averaging a = {a:.4g} is outside 0 to 1")
    share_step_mv = a * offset_mv + figures["droop_mv_per_ms"] * cycle_us * 1e-3
    return a, figures["sample_offset_mv"], share_step_mv


def fit_tail(times_us, wave, o_before, share, target, slew_in, out_tau, slew_out, taus=None):
    """the loop's time constant alone against a waveform, on the model's step, with the
    slews and the output lag held; the objective is fit_loop's"""
    taus = np.geomspace(0.3, 100.0, 200) if taus is None else np.asarray(taus, dtype=float)
    wave = np.asarray(wave, dtype=float)[:, None]
    if wave.shape[0] < 10 or taus.size == 0:
        raise FitError("the tail fit needs a waveform and a grid")

    def score(values):
        trace = loop_response(times_us, o_before, share, target, values, slew_in, out_tau, slew_out)
        return np.sqrt(np.mean((trace - wave) ** 2, axis=0)) + np.abs(trace[-1] - wave[-1])

    objective = score(taus)
    best = float(taus[int(np.argmin(objective))])
    finer = np.geomspace(best / 1.1, best * 1.1, 81)
    objective = score(finer)
    index = int(np.argmin(objective))
    return float(objective[index]), float(finer[index])
