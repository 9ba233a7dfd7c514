"""Loop figures from TDC codes and supply current: settling, trim ramps, gains and power."""

import math
from typing import NamedTuple

import numpy as np

END_CODE = 8
KP_FRACTION_BITS = 4
KP_CODE_MAX = 255
KI_FRACTION_BITS = 16
LEAST_RAMP_CYCLES = 24


class FlatRamp(ValueError):
    """A ramp that moves less than one LSB over its fitted window."""


class Ramp(NamedTuple):
    gain: float
    residual: float


class Gains(NamedTuple):
    kp: float
    ki: float
    kp_held: float
    ki_held: float
    kp_code: int
    ki_code: int


# Input checks

def _codes(codes):
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"TDC codes are not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"TDC codes must be a flat list, got shape {array.shape}")
    if array.size == 0:
        raise ValueError("TDC code list is empty")
    bad = np.flatnonzero(~np.isfinite(array) | (array != np.round(array)) | (np.abs(array) > END_CODE))
    if bad.size:
        raise ValueError(f"TDC code {array[bad[0]]!r} at cycle {bad[0]} is not a whole number "
                         f"from -{END_CODE} to {END_CODE}")
    return array.astype(int)


def _cycle(value, name, size):
    try:
        whole = not isinstance(value, (bool, str)) and float(value).is_integer()
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ValueError(f"{name} must be a whole cycle number, got {value!r}")
    if not 0 <= value < size:
        raise ValueError(f"{name} is cycle {value}, outside the {size} cycles of the run")
    return int(value)


def _positive(value, name):
    try:
        number = math.nan if isinstance(value, (bool, str)) else float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _vector(data, name):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list of numbers, got shape {array.shape}")
    if array.size < 2:
        raise ValueError(f"{name} has {array.size} samples, at least 2 are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value at index {bad[0]}")
    return array


# Figures

def settle_cycles(codes, step_cycle):
    """Reference cycles from the step until |code| <= 1 holds to the end of the run.

    codes[n] is the TDC error read in reference cycle n, and the step lands in `step_cycle`. The
    figure is j - step_cycle, where j is the first cycle at or after the step from which every
    code to the end is within one LSB of zero (0 when no code from the step on leaves that band).
    A run whose last code is outside the band gives len(codes) - step_cycle + 1, one more than
    any run that settles, so it can't pass.
    """
    codes = _codes(codes)
    step_cycle = _cycle(step_cycle, "step_cycle", codes.size)
    outside = np.flatnonzero(np.abs(codes[step_cycle:]) > 1)
    if outside.size == 0:
        return 0
    settled = outside[-1] + 1
    if step_cycle + settled == codes.size:
        return codes.size - step_cycle + 1
    return int(settled)


def in_range(codes, first=0):
    """(first, last) of the longest stretch of codes inside the TDC's range, from `first` on;
    (first, first - 1) when there is none."""
    best, start = (first, first - 1), None
    for k in range(first, len(codes) + 1):
        inside = k < len(codes) and abs(codes[k]) < END_CODE
        if inside and start is None:
            start = k
        elif not inside and start is not None:
            if k - start > best[1] - best[0] + 1:
                best = (start, k - 1)
            start = None
    return best


def ramp_gain(codes, first, last, code_step):
    """Open-loop DAC gain in TDC LSB per reference cycle per DAC code, with the fit's residual.

    A least-squares line is fitted to codes[first..last] (both included, at least 24 cycles).
    The gain is its slope over `code_step` (signed), and the residual is the rms misfit in LSB.
    A code at the TDC's end codes inside the window, or a ramp that moves less than one LSB
    over the window, raises.
    """
    codes = _codes(codes)
    first = _cycle(first, "first", codes.size)
    last = _cycle(last, "last", codes.size)
    try:
        code_step = math.nan if isinstance(code_step, (bool, str)) else float(code_step)
    except (TypeError, ValueError):
        code_step = math.nan
    if not math.isfinite(code_step) or code_step == 0:
        raise ValueError(f"code_step must be a non-zero number, got {code_step!r}")
    count = last - first + 1
    if count < LEAST_RAMP_CYCLES:
        raise ValueError(f"cycles {first} to {last} are {max(count, 0)} cycles, "
                         f"the fit needs at least {LEAST_RAMP_CYCLES}")
    window = codes[first:last + 1]
    ends = np.flatnonzero(np.abs(window) >= END_CODE)
    if ends.size:
        raise ValueError(f"the TDC reads its end code {window[ends[0]]} at cycle {first + ends[0]}, "
                         "inside the fitted window")

    index = np.arange(count) - (count - 1) / 2
    slope = float(index @ (window - window.mean()) / (index @ index))
    if abs(slope) * (count - 1) < 1:
        raise FlatRamp(f"the ramp moves {slope * (count - 1):.2f} LSB over {count} cycles, "
                         "too flat to measure")
    misfit = window - window.mean() - slope * index
    return Ramp(slope / code_step, float(np.sqrt(np.mean(misfit ** 2))))


def gains(g_p, g_i, target=0.072, ratio=64):
    """Loop gains from the trimmed DAC gains (LSB per cycle per code), exact and as the logic holds them.

    Kp = target / g_p is held with 4 integer and 4 fraction bits (unsigned, rounded to nearest,
    saturating at 15.9375). Ki = (target / ratio) / g_i is held with 16 fraction bits, rounded to
    nearest and at least one LSB. Both DAC gains must be positive, because the logic applies
    each DAC's sign itself.
    """
    g_p = _positive(g_p, "g_p")
    g_i = _positive(g_i, "g_i")
    target = _positive(target, "target")
    ratio = _positive(ratio, "ratio")
    kp = target / g_p
    ki = target / ratio / g_i

    kp_code = min(KP_CODE_MAX, math.floor(kp * 2 ** KP_FRACTION_BITS + 0.5))
    ki_code = max(1, math.floor(ki * 2 ** KI_FRACTION_BITS + 0.5))
    return Gains(kp, ki, kp_code / 2 ** KP_FRACTION_BITS, ki_code / 2 ** KI_FRACTION_BITS, kp_code, ki_code)


def power_mw(time, current, volts, start=None, stop=None):
    """Average power in mW drawn from a supply over [start, stop] (the whole record by default).

    `current` is the current the supply delivers, in A (the negative of ngspice's i(vsource)),
    and `volts` its voltage, a number or a waveform on the same time points. The integral is
    trapezoidal on the given, possibly non-uniform, grid, with the window's ends interpolated.
    A negative average raises, because it nearly always means the current's sign is reversed.
    """
    time = _vector(time, "time")
    current = _vector(current, "current")
    if current.size != time.size:
        raise ValueError(f"time has {time.size} samples but current has {current.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    if np.ndim(volts) == 0:
        supply = np.full(time.size, _positive(volts, "volts"))
    else:
        supply = _vector(volts, "volts")
        if supply.size != time.size:
            raise ValueError(f"time has {time.size} samples but volts has {supply.size}")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record "
                         f"({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    drawn = np.interp(points, time, supply * current)
    energy = float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(points)))
    average = energy / (stop - start) * 1e3
    if average < 0:
        raise ValueError(f"average power is {average:.4g} mW, negative: pass the current the supply "
                         "delivers (ngspice's i(vsource) is positive into the source)")
    return average
