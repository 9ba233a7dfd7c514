"""Clock edges from sampled waveforms, and the timing figures taken from them."""

import math

import numpy as np


# Input checks

def _vector(data, name, least=1):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list of numbers, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values, at least {least} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value at index {bad[0]} ({array[bad[0]]})")
    return array


def _increasing(array, name):
    step = np.diff(array)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        k = bad[0]
        raise ValueError(f"{name} must increase strictly: index {k + 1} ({array[k + 1]!r}) "
                         f"follows {array[k]!r}")
    return array


def _number(value, name, positive=False):
    try:
        if isinstance(value, (bool, str)):
            raise TypeError
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(value, name):
    try:
        whole = not isinstance(value, (bool, str)) and float(value).is_integer() and value >= 1
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ValueError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


def _edges(edges, least):
    return _increasing(_vector(edges, "edge list", least), "edge list")


def _spacing(edges, period=None):
    # A missing or doubled edge shows as an interval far from one period
    interval = np.diff(edges)
    ratio = interval / (period or np.median(interval))
    bad = np.flatnonzero((ratio < 0.5) | (ratio > 1.5))
    if bad.size:
        k = bad[0]
        raise ValueError(f"edges {k} and {k + 1} are {ratio[k]:.3g} periods apart, "
                         "so the list has a missing or extra edge")


# Threshold crossings

def later_of_repeats(time):
    """Mask that keeps the later of two samples at one time, as ngspice writes some breakpoints
    twice. Times that go back are left for the caller to refuse."""
    time = np.asarray(time, dtype=float)
    return np.append(np.diff(time) > 0, True)


def crossings(time, value, level, hysteresis=0.0, direction="rising"):
    """Times at which a sampled waveform crosses `level`, rising or falling.

    `time` may be non-uniform (ngspice wrdata). An edge counts once the signal has been beyond
    level - hysteresis/2 and then reaches level + hysteresis/2 (mirrored for falling edges), so
    ringing inside the band gives no extra edge. Its time is the last crossing of `level` before
    the far side of the band is reached, interpolated linearly between samples.
    """
    time = _increasing(_vector(time, "time", 2), "time")
    value = _vector(value, "value", 2)
    if value.size != time.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    level = _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be 'rising' or 'falling', got {direction!r}")

    signal = value - level if direction == "rising" else level - value
    half = hysteresis / 2

    # state outside the band, held through it
    state = np.zeros(signal.size, dtype=np.int8)
    state[signal >= half] = 1
    state[signal < -half] = -1
    held = np.maximum.accumulate(np.where(state != 0, np.arange(signal.size), 0))
    state = state[held]
    arrivals = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1

    # last level crossing before each arrival
    passes = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    k = passes[np.searchsorted(passes, arrivals) - 1]
    fraction = -signal[k] / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


# Time-interval error

def grid(edges, period=None):
    """Least-squares ideal grid (start, period) of an edge list, edge k ideally at start + k*period.

    With `period` given, only the start is fitted.
    """
    edges = _edges(edges, 2 if period is not None else 3)
    index = np.arange(edges.size)
    offset = edges - edges[0]
    if period is None:
        centred = index - index.mean()
        period = float(centred @ (offset - offset.mean()) / (centred @ centred))
    else:
        period = _number(period, "period", positive=True)
    start = edges[0] + float(np.mean(offset - period * index))
    return start, period


def tie(edges, period=None, start=None):
    """Time-interval error in seconds: each edge minus its place on an ideal grid.

    The grid is fitted by least squares, or only its start when `period` is given, or it is
    taken as given when both are. An edge later than its grid place has a positive error.
    """
    if start is not None and period is None:
        raise ValueError("a grid start needs a period too")
    edges = _edges(edges, 2 if period is not None else 3)
    if period is not None:
        period = _number(period, "period", positive=True)
    _spacing(edges, period)
    if start is None:
        start, period = grid(edges, period)
    else:
        start = _number(start, "start")
    return edges - start - period * np.arange(edges.size)


def _tone_fit(error, cycles):
    # Tone of `cycles` periods over the samples, fitted together with a line (the grid)
    size = error.size
    index = np.arange(size)
    angle = 2 * np.pi * cycles * index / size
    columns = np.column_stack([np.ones(size), (index - index.mean()) / size, np.cos(angle), np.sin(angle)])
    scale = np.max(np.abs(error)) or 1.0
    solution, residual, *_ = np.linalg.lstsq(columns, error / scale, rcond=None)
    rest = float(residual[0]) if residual.size else float(np.sum((columns @ solution - error / scale) ** 2))
    return scale * math.hypot(solution[2], solution[3]), rest


def sideband_dbc(amplitude, carrier):
    """Each sideband of a sinusoidal time error of `amplitude` seconds on a `carrier` in Hz, in dBc.

    Narrowband phase modulation: beta = 2*pi*carrier*amplitude and each sideband is beta/2, which
    holds while beta is small (below about -20 dBc).
    """
    amplitude = _number(amplitude, "amplitude")
    carrier = _number(carrier, "carrier", positive=True)
    if amplitude < 0:
        raise ValueError(f"amplitude must not be negative, got {amplitude}")
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * carrier * amplitude)


def tone(edges, lowest, highest):
    """Strongest sinusoid (frequency in Hz, amplitude in seconds) in the edges' TIE between two frequencies.

    The grid is fitted with the tone, so a clock off its nominal frequency reads the same. The band
    must lie between one period over the record and half the clock frequency.
    """
    edges = _edges(edges, 8)
    _spacing(edges)
    start, period = grid(edges)
    lowest = _number(lowest, "lowest", positive=True)
    highest = _number(highest, "highest", positive=True)
    size = edges.size
    span = size * period
    if not lowest < highest:
        raise ValueError(f"lowest ({lowest:g} Hz) must be below highest ({highest:g} Hz)")
    if lowest * span < 1 - 1e-9:
        raise ValueError(f"{size} edges span {span:.4g} s, too short for a tone at {lowest:g} Hz "
                         f"(at least {1 / lowest:.4g} s is needed)")
    if highest > 0.5 / period * (1 + 1e-9):
        raise ValueError(f"highest ({highest:g} Hz) is above half the clock frequency ({0.5 / period:g} Hz)")
    error = edges - start - period * np.arange(size)

    # coarse peak from a padded Hann spectrum
    padded = 16 * (1 << int(size - 1).bit_length())
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)
    spectrum = np.abs(np.fft.rfft(window * (error - error.mean()), padded))
    frequency = np.fft.rfftfreq(padded, period)
    inside = np.flatnonzero((frequency >= lowest) & (frequency <= highest))
    if inside.size == 0:
        raise ValueError(f"no spectral line of this record lies between {lowest:g} and {highest:g} Hz")
    peak = frequency[inside[np.argmax(spectrum[inside])]]

    # refine by least residual, golden section over one bin either side
    low = max(lowest, peak - 1 / span)
    high = min(highest, peak + 1 / span)
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    fa, fb = _tone_fit(error, a * span)[1], _tone_fit(error, b * span)[1]
    for _ in range(80):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - golden * (high - low)
            fa = _tone_fit(error, a * span)[1]
        else:
            low, a, fa = a, b, fb
            b = low + golden * (high - low)
            fb = _tone_fit(error, b * span)[1]
    found = (low + high) / 2
    return found, _tone_fit(error, found * span)[0]


# Spurs

def spur_dbc(edges, offset, cycles, reference, carrier=None):
    """Sideband at `offset` Hz of the clock given by its edge times, in dBc, over the last `cycles` reference cycles.

    The window is the last edges spanning `cycles` periods of `reference`, which must hold a whole
    number of clock periods (within a tenth of one) and a whole number of `offset` periods. The
    TIE's line at `offset` is its single-bin DFT over that window, and the level follows
    sideband_dbc with the carrier at 1/period (fitted, or `carrier` when given).
    """
    edges = _edges(edges, 3)
    offset = _number(offset, "offset", positive=True)
    cycles = _count(cycles, "cycles")
    reference = _number(reference, "reference", positive=True)
    periods = offset * cycles / reference
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise ValueError(f"{cycles} reference cycles hold {periods:.6g} periods of {offset:g} Hz, "
                         "not a whole number")
    periods = int(round(periods))

    # window of whole reference cycles
    if carrier is None:
        period = float(np.median(np.diff(edges)))
    else:
        period = 1 / _number(carrier, "carrier", positive=True)
    size = int(round(cycles / (reference * period)))
    if size < 3:
        raise ValueError(f"{cycles} reference cycles hold fewer than 3 clock periods")
    if edges.size < size:
        raise ValueError(f"{cycles} reference cycles need {size} edges, the list has {edges.size}")
    window = edges[-size:]
    _spacing(window, None if carrier is None else period)
    fitted = grid(window)[1]
    if carrier is None:
        period = fitted
    slip = cycles / (reference * fitted) - size
    if abs(slip) > 0.1:
        raise ValueError(f"{cycles} reference cycles hold {size + slip:.3f} periods of this clock, so it is "
                         "not at a whole multiple of the reference")
    if not 0 < periods < size / 2:
        raise ValueError(f"{offset:g} Hz is not below half the clock frequency")

    # The grid's line is fitted together with the tone. On whole periods this is the single-bin
    # DFT, except that a grid fitted on its own would take up 6/(pi*m)**2 of a tone of m periods.
    error = window - window[0] - period * np.arange(size)
    amplitude, _ = _tone_fit(error, periods)
    return sideband_dbc(amplitude, 1 / period)


# Jitter

def rms_jitter(edges):
    """RMS of the TIE in seconds, after its mean and linear trend are removed (least-squares grid)."""
    return float(np.std(tie(edges)))


def integrated_jitter(edges, low, high):
    """RMS jitter in seconds between `low` and `high` Hz, from the TIE's power spectrum.

    The TIE is taken against a least-squares grid and has one sample an edge, so `high` can be at
    most half the clock frequency. Bins of 1/D (D the record's length) whose centre lies in the band
    are summed, with a Hann window. A record can't resolve anything below 2/D, so `low` must be at
    least that: 10 kHz needs at least 200 us of edges, while the loop run's 40 reference cycles
    (160 ns) give nothing below 12.5 MHz. A noiseless transient has no random jitter, so its TIE
    holds only spurs and settling.
    """
    edges = _edges(edges, 8)
    error = tie(edges)
    period = grid(edges)[1]
    low = _number(low, "low", positive=True)
    high = _number(high, "high", positive=True)
    size = error.size
    span = size * period
    if not low < high:
        raise ValueError(f"low ({low:g} Hz) must be below high ({high:g} Hz)")
    if low * span < 2 * (1 - 1e-9):
        raise ValueError(f"{size} edges span {span:.4g} s, which resolves nothing below {2 / span:.4g} Hz, "
                         f"so the band can't start at {low:g} Hz")
    if high > 0.5 / period * (1 + 1e-9):
        raise ValueError(f"high ({high:g} Hz) is above half the clock frequency ({0.5 / period:g} Hz)")

    # A Hann window keeps a record's slow wander from leaking across the band edges. It is
    # normalised for power, so a tone whose three bins are in the band reads exactly.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)
    power = np.abs(np.fft.rfft(window * error)) ** 2 / (size * np.sum(window ** 2))
    power[1:(size + 1) // 2] *= 2
    frequency = np.arange(power.size) / span
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise ValueError(f"no spectral bin of this record lies between {low:g} and {high:g} Hz")
    return math.sqrt(float(np.sum(power[inside])))
