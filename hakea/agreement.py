"""Model against the transistor loop: the total frequency word after the step, and the TDC's
resting offset read from the run itself."""

import numpy as np

from hakea import loopmath

FRACTION = 1 << loopmath.WHOLE_SHIFT


def _series(values, name, kind=float):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a list of at least two values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if kind is int and np.any(array != np.round(array)):
        raise ValueError(f"{name} holds a value that is not a whole number")
    return array


def registers(errors, preset, kp, ki, gear=0):
    """The integral register (10.16) and signed p in force from each REF rise, rebuilt from the
    run's errors with the logic's arithmetic: sample k sets both at REF rise k + 1, and REF rise 0
    holds the preset with p = 0."""
    errors = _series(errors, "errors", int).astype(np.int64)
    if np.any(np.abs(errors) > loopmath.ERROR_END):
        raise ValueError("an error lies outside the TDC's end codes")
    if not 0 <= int(preset) <= loopmath.INTEGRAL_FULL:
        raise ValueError(f"integral preset {preset!r} is outside the 26-bit word")
    integral = np.empty(errors.size, dtype=np.int64)
    p = np.zeros(errors.size, dtype=np.int64)
    integral[0] = int(preset)
    for k in range(errors.size - 1):
        p[k + 1], integral[k + 1], _ = loopmath.loop_filter(int(errors[k]), int(kp), int(ki), int(gear), int(integral[k]))
    return integral, p


def frequency_word(integral, p, integral_hz, proportional_hz):
    """y_k = K_I (I_k - I_0) / 2^16 + K_P sum of p_j for j <= k, in Hz, through the fitted gains
    (Hz per integral code and per signed proportional code)."""
    integral = _series(integral, "integral", int)
    p = _series(p, "p")
    if integral.size != p.size:
        raise ValueError(f"integral has {integral.size} cycles but p has {p.size}")
    return integral_hz * (integral - integral[0]) / FRACTION + proportional_hz * np.cumsum(p)


def trajectory_error_pct(model, transistor):
    """Largest distance between the two frequency words, as a share of the transistor word's peak."""
    model = _series(model, "model trajectory")
    transistor = _series(transistor, "transistor trajectory")
    if model.size != transistor.size:
        raise ValueError(f"the model has {model.size} cycles, the transistor run {transistor.size}")
    peak = float(np.max(np.abs(transistor)))
    if not peak > 0:
        raise ValueError("the transistor trajectory never leaves zero")
    return 100 * float(np.max(np.abs(model - transistor))) / peak


def tdc_offset(tau, ones, spacing, resolution=0.05e-12):
    """The shift c for which thresholds `spacing` + c read the run's own ones count at its tau
    (REF minus DIV): the middle of the widest stretch of shifts with the fewest misreads, searched
    over one reference-free span of the line. Only readings inside the line (1 to 15 ones) count."""
    tau = _series(tau, "tau")
    ones = _series(ones, "ones", int)
    spacing = _series(spacing, "threshold spacing")
    if tau.size != ones.size:
        raise ValueError(f"tau has {tau.size} readings but ones has {ones.size}")
    if np.any(np.diff(spacing) <= 0):
        raise ValueError("the thresholds must increase")
    inside = (ones >= 1) & (ones < spacing.size)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two readings lie inside the TDC's line")
    tau, ones = tau[inside], ones[inside]
    span = spacing[-1] - spacing[0]
    shifts = np.arange(tau.min() - spacing[-1] - span, tau.max() - spacing[0] + span, resolution)
    misreads = np.array([np.count_nonzero((spacing[None, :] + shift <= tau[:, None]).sum(axis=1) != ones)
                         for shift in shifts])
    best = misreads == misreads.min()
    # widest run of best shifts
    edges = np.flatnonzero(np.diff(np.concatenate([[0], best.astype(int), [0]])))
    starts, stops = edges[::2], edges[1::2]
    widest = int(np.argmax(stops - starts))
    middle = (shifts[starts[widest]] + shifts[stops[widest] - 1]) / 2
    return float(middle), int(misreads.min())
