"""Integral DAC statics: the LSB, code steps in LSBs and their spread over mismatch draws."""

import numpy as np

TOP = 1023
NAMED = [(15, 16), (31, 32), (511, 512)]


class MeasurementError(ValueError):
    """Currents that a measurement cannot use: garbled, missing or inconsistent."""


def _current(currents, code):
    if code not in currents:
        raise MeasurementError(f"no current for code {code}")
    value = float(currents[code])
    if not np.isfinite(value):
        raise MeasurementError(f"current for code {code} is not finite")
    return value


def lsb(currents):
    """Mean step over the whole range, (I(1023) - I(0)) / 1023. A range that does not rise fails."""
    span = _current(currents, TOP) - _current(currents, 0)
    if not span > 0:
        raise MeasurementError(f"the current does not rise from code 0 to {TOP} ({span:.3g} A)")
    return span / TOP


def carries(pairs):
    """The pairs whose codes differ in more than one bit of the 10-bit word."""
    return [(low, high) for low, high in pairs if bin(low ^ high).count("1") > 1]


def steps(currents, pairs, unit):
    """{(low, high): (I(high) - I(low)) / unit / (high - low)}, each step per code in LSBs."""
    if not unit > 0:
        raise MeasurementError(f"the LSB must be positive, got {unit!r}")
    found = {}
    for low, high in pairs:
        if not high > low:
            raise MeasurementError(f"step {low} to {high} does not go up")
        found[(low, high)] = (_current(currents, high) - _current(currents, low)) / unit / (high - low)
    return found


def spread(values):
    """(mean, sample sigma) of one step over mismatch draws."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("need at least two draws")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a draw has no finite step")
    return float(values.mean()), float(values.std(ddof=1))


def carry_low(statistics, pairs):
    """(least mean - 3 sigma, its pair) over the given pairs of {pair: (mean, sigma)}."""
    if not pairs:
        raise MeasurementError("no carries to judge")
    lows = {pair: statistics[pair][0] - 3 * statistics[pair][1] for pair in pairs}
    pair = min(lows, key=lows.get)
    return lows[pair], pair


def unit_steps(statistics):
    """(least mean - 3 sigma, its pair, largest mean + 3 sigma, its pair) over {pair: (mean, sigma)}."""
    if not statistics:
        raise MeasurementError("no steps to judge")
    lows, highs = {}, {}
    for pair, (mean, sigma) in statistics.items():
        if not (np.isfinite(mean) and np.isfinite(sigma) and sigma >= 0):
            raise MeasurementError(f"step {pair} has no usable mean and sigma ({mean!r}, {sigma!r})")
        lows[pair] = mean - 3 * sigma
        highs[pair] = mean + 3 * sigma
    low_pair = min(lows, key=lows.get)
    high_pair = max(highs, key=highs.get)
    return lows[low_pair], low_pair, highs[high_pair], high_pair


def own_statistics(draws, pairs):
    """{pair: (mean, sigma)} of the steps with each draw counted in its own LSB, which leaves out
    the gain that the whole draw shares."""
    drawn = [steps(currents, pairs, lsb(currents)) for currents in draws]
    return {pair: spread([found[pair] for found in drawn]) for pair in pairs}


def gain_spread(nominal, draws):
    """(mean, sigma) of the draws' LSBs over the nominal LSB."""
    unit = lsb(nominal)
    return spread([lsb(currents) / unit for currents in draws])


def worst_step_error(nominal_steps):
    """(signed step - 1 of largest size, its pair) over {pair: step in LSBs}."""
    if not nominal_steps:
        raise MeasurementError("no steps to judge")
    errors = {pair: step - 1.0 for pair, step in nominal_steps.items()}
    pair = max(errors, key=lambda key: abs(errors[key]))
    return errors[pair], pair


def figures(nominal, draws, pairs):
    """The bench's figures at one vring level from the nominal and per-draw {code: current}.

    Returns the figures, {pair: (mean, sigma)} and the pairs behind the carry low and the
    nominal worst step, with that step's signed error."""
    missing = [pair for pair in NAMED if pair not in pairs]
    if missing:
        raise MeasurementError(f"no step measured for {missing}")
    unit = lsb(nominal)
    nominal_steps = steps(nominal, pairs, unit)
    drawn = [steps(currents, pairs, unit) for currents in draws]
    statistics = {pair: spread([found[pair] for found in drawn]) for pair in pairs}
    low, low_pair = carry_low(statistics, carries(pairs))
    nominal_low, _, nominal_high, _ = unit_steps(statistics)
    unit_low, _, unit_high, _ = unit_steps(own_statistics(draws, pairs))
    error, error_pair = worst_step_error(nominal_steps)
    return {
        "lsb_ua": unit * 1e6,
        "step_15_16_mean_lsb": statistics[(15, 16)][0],
        "step_15_16_sigma_lsb": statistics[(15, 16)][1],
        "step_31_32_mean_lsb": statistics[(31, 32)][0],
        "step_31_32_sigma_lsb": statistics[(31, 32)][1],
        "step_511_512_sigma_lsb": statistics[(511, 512)][1],
        "carry_low_3sigma_lsb": low,
        "unit_step_low_3sigma_lsb": unit_low,
        "unit_step_high_3sigma_lsb": unit_high,
        "nominal_lsb_step_low_3sigma": nominal_low,
        "nominal_lsb_step_high_3sigma": nominal_high,
        "nominal_worst_step_error_lsb": abs(error),
    }, statistics, (low_pair, error_pair, error)


def worse(first, second):
    """Per figure, the worse of two sets: the larger sigma, error or highest step, the least carry,
    lowest step and LSB, and the mean farther from 1 LSB."""
    if set(first) != set(second):
        raise MeasurementError("the two sets of figures do not match")
    result = {}
    for name in first:
        a, b = first[name], second[name]
        if name.endswith("_mean_lsb"):
            result[name] = a if abs(a - 1) >= abs(b - 1) else b
        elif name in ("carry_low_3sigma_lsb", "unit_step_low_3sigma_lsb", "nominal_lsb_step_low_3sigma", "lsb_ua"):
            result[name] = min(a, b)
        else:
            result[name] = max(a, b)
    return result
