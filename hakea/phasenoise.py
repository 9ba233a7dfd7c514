"""Phase noise and jitter of the ring and the loop, from the ring's impulse sensitivity function and
the device sources at its bias points.

Every spectrum is one-sided. S_phi(f) is the ring's output phase in rad^2/Hz and L(f) = S_phi / 2
in dBc/Hz. The time error is x = phi / (2 pi f0), so S_x = S_phi / (2 pi f0)^2 in s^2/Hz, and the
jitter from f1 to f2 is the square root of the integral of S_x. A ring source is a Ring of two
coefficients, S_phi(f) = white / f^2 + flicker / f^3.

The sources fold into the ring's phase through phi(t) = integral of h(t) i(t) dt (Hajimiri and Lee,
"A general theory of phase noise in electrical oscillators", with the cyclostationary density
folded into an effective sensitivity). A white current of density S(t) makes dphi/dt white at
mean(h^2 S) one-sided, so S_phi = mean(h^2 S) / (2 pi f)^2. A flicker current sqrt(K(t)) n(t),
with n of density 1/f, reaches the slow phase only through the cycle's mean of h sqrt(K), so
S_phi = mean(h sqrt(K))^2 / ((2 pi f)^2 f).
"""

import math
from dataclasses import dataclass

import numpy as np

from hakea.loopmath import linear_response

F_REF = 250e6
JITTER_LOW = 1e4
JITTER_HIGH = 125e6
GRID_POINTS = 2001


# Input checks

def _number(value, name, positive=False, least=None):
    if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    if least is not None and number < least:
        raise ValueError(f"{name} must be at least {least}, got {number}")
    return number


def _array(values, name, negative=True):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an array of numbers") from None
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if not negative and np.any(array < 0):
        raise ValueError(f"{name} holds a negative value")
    return array


def _frequencies(values, name="frequencies"):
    array = _array(values, name)
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list, got shape {array.shape}")
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    return array


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _seed(seed):
    if isinstance(seed, np.random.SeedSequence):
        return seed
    words = list(seed) if isinstance(seed, (list, tuple)) else [seed]
    if not words or any(isinstance(word, bool) or not isinstance(word, (int, np.integer)) or word < 0
                        for word in words):
        raise ValueError(f"seed must be a whole number of at least 0, or a list of them, got {seed!r}")
    return np.random.SeedSequence([int(word) for word in words] if isinstance(seed, (list, tuple)) else int(seed))


# Ring sources

@dataclass(frozen=True)
class Ring:
    """S_phi(f) = white / f^2 + flicker / f^3 in rad^2/Hz."""
    white: float
    flicker: float

    def __post_init__(self):
        for name in ("white", "flicker"):
            value = _number(getattr(self, name), name, least=0)
            object.__setattr__(self, name, value)

    def __add__(self, other):
        if not isinstance(other, Ring):
            return NotImplemented
        return Ring(self.white + other.white, self.flicker + other.flicker)

    def s_phi(self, frequencies):
        f = _frequencies(frequencies)
        return self.white / f ** 2 + self.flicker / f ** 3


def device_source(h, white, flicker, white_correlation, flicker_correlation=None):
    """The ring's phase noise from its devices' currents into the held nodes.

    h (nodes, points) is each node's sensitivity in rad/C at points evenly spread over a cycle,
    white (points, devices, nodes) a device's current density into each node in A^2/Hz and
    flicker its flicker coefficient K in A^2 (density K/f). A device's correlations (devices,
    nodes) give 1 at its main node and at most one other node's correlation with it. A device
    between vring and n1 puts one current into both (-1), so it acts through h_n1 - h_vring.
    flicker_correlation, in the flicker band, defaults to white_correlation. Devices are
    independent and add as powers. Flicker moves slowly against the cycle, so it acts through
    the cycle's mean of each device's weighted amplitude."""
    h = _array(h, "h")
    white = _array(white, "white", negative=False)
    flicker = _array(flicker, "flicker", negative=False)
    white_correlation = _array(white_correlation, "white_correlation")
    flicker_correlation = white_correlation if flicker_correlation is None else _array(flicker_correlation,
                                                                                       "flicker_correlation")
    if h.ndim != 2 or h.shape[1] < 4:
        raise ValueError(f"h must have shape (nodes, points) with at least 4 points, got {h.shape}")
    nodes, points = h.shape
    for name, array in (("white", white), ("flicker", flicker)):
        if array.ndim != 3 or array.shape[0] != points or array.shape[2] != nodes:
            raise ValueError(f"{name} has shape {array.shape}, not ({points}, devices, {nodes})")
    for name, array in (("white_correlation", white_correlation), ("flicker_correlation", flicker_correlation)):
        if flicker.shape != white.shape or array.shape != white.shape[1:]:
            raise ValueError(f"white {white.shape}, flicker {flicker.shape} and {name} {array.shape} do not match")
        if np.any(np.abs(array) > 1) or np.any(np.sum(array != 0, axis=1) > 2) or np.any(np.sum(array == 1, axis=1) < 1):
            raise ValueError(f"{name} needs 1 at each device's main node and at most one other within -1 to +1")

    # The correlated part adds as amplitudes and the rest of each node's current as power.
    def power(amplitude, correlation):
        shared = np.sum(correlation[None] * amplitude, axis=-1)
        return shared ** 2 + np.sum((1 - correlation[None] ** 2) * amplitude ** 2, axis=-1)

    weight = h.T[:, None, :]
    white_power = power(weight * np.sqrt(white), white_correlation)
    flicker_power = power(np.mean(weight * np.sqrt(flicker), axis=0, keepdims=True), flicker_correlation)
    scale = (2 * math.pi) ** 2
    return Ring(float(np.sum(np.mean(white_power, axis=0))) / scale, float(np.sum(flicker_power)) / scale)


def current_source(hz_per_amp, white, flicker):
    """A current into the ring's supply that moves its frequency by hz_per_amp, with a white
    density in A^2/Hz and a flicker coefficient in A^2."""
    gain = _number(hz_per_amp, "hz_per_amp")
    white = _number(white, "white", least=0)
    flicker = _number(flicker, "flicker", least=0)
    return Ring(gain ** 2 * white, gain ** 2 * flicker)


def supply_source(hz_per_volt, volts_rms, bandwidth_hz):
    """White supply noise of volts_rms spread evenly over 0 to bandwidth_hz."""
    gain = _number(hz_per_volt, "hz_per_volt")
    volts = _number(volts_rms, "volts_rms", least=0)
    bandwidth = _number(bandwidth_hz, "bandwidth_hz", positive=True)
    return Ring(gain ** 2 * volts ** 2 / bandwidth, 0.0)


def phase_noise_dbc(ring, frequencies):
    """L(f) in dBc/Hz at each offset in Hz."""
    if not isinstance(ring, Ring):
        raise ValueError("phase_noise_dbc needs a Ring")
    s_phi = ring.s_phi(frequencies)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(s_phi / 2)


def time_to_dbc(s_x, f0):
    """L(f) in dBc/Hz from a time-error spectrum in s^2/Hz of a clock at f0 (zero gives -inf)."""
    s_x = _array(s_x, "s_x", negative=False)
    f0 = _number(f0, "f0", positive=True)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(s_x * (2 * math.pi * f0) ** 2 / 2)


def figure_of_merit(dbc_at_offset, offset_hz, f0, power_w):
    """L + 10 log10(P / 1 mW) - 20 log10(f0 / offset), in dB."""
    dbc = _number(dbc_at_offset, "dbc_at_offset")
    offset = _number(offset_hz, "offset_hz", positive=True)
    f0 = _number(f0, "f0", positive=True)
    power = _number(power_w, "power_w", positive=True)
    return dbc + 10 * math.log10(power / 1e-3) - 20 * math.log10(f0 / offset)


# Loop

def white_time(sigma):
    """A white time error of sigma seconds rms on each REF sample, as a source for loop_spectra."""
    return ("white_time", _number(sigma, "sigma", least=0))


def quantization(step):
    """The TDC's quantization, step^2/12 a sample, as a source for loop_spectra."""
    return white_time(_number(step, "step", positive=True) / math.sqrt(12))


def frequency_grid(low=JITTER_LOW, high=JITTER_HIGH, points=GRID_POINTS):
    low = _number(low, "low", positive=True)
    high = _number(high, "high", positive=True)
    if not low < high:
        raise ValueError(f"low ({low:g} Hz) must be below high ({high:g} Hz)")
    return np.geomspace(low, high, _count(points, "points", 2))


def loop_spectra(sources, g_p, g_i, f0, frequencies, reference=F_REF):
    """Time-error spectrum at the loop's output, in s^2/Hz, of each source by name.

    A Ring is shaped by |1 - H|^2 and a ("white_time", sigma) source at the TDC's input by |H|^2,
    with H the linear DIV/REF transfer at gains g_p and g_i. A white time error sampled once a
    REF cycle spreads 2 sigma^2 / f_ref over 0 to f_ref / 2, and the z-domain transfer holds only
    up to f_ref / 2, so frequencies above it are refused.
    """
    if not isinstance(sources, dict) or not sources:
        raise ValueError("sources must be a non-empty dict of name to source")
    g_p = _number(g_p, "g_p", least=0)
    g_i = _number(g_i, "g_i", least=0)
    f0 = _number(f0, "f0", positive=True)
    reference = _number(reference, "reference", positive=True)
    f = _frequencies(frequencies)
    if f.size < 2:
        raise ValueError("frequencies must hold at least two values")
    if np.any(f > reference / 2 * (1 + 1e-9)):
        raise ValueError(f"frequencies must not exceed half the reference ({reference / 2:g} Hz)")

    transfer = linear_response(g_p, g_i, f, period=1 / reference)
    passed = np.abs(transfer) ** 2
    rejected = np.abs(1 - transfer) ** 2
    spectra = {}
    for name, source in sources.items():
        if isinstance(source, Ring):
            spectra[name] = rejected * source.s_phi(f) / (2 * math.pi * f0) ** 2
        elif isinstance(source, tuple) and len(source) == 2 and source[0] == "white_time":
            sigma = _number(source[1], f"sigma of {name}", least=0)
            spectra[name] = passed * 2 * sigma ** 2 / reference
        else:
            raise ValueError(f"source {name!r} is neither a Ring nor a ('white_time', sigma) pair")
    return spectra


def _segment_areas(fa, fb, sa, sb):
    # Exact for a power law between the two points, and the straight trapezoid where an end is zero
    span = np.log(fb / fa)
    positive = (sa > 0) & (sb > 0)
    ratio = np.where(positive, sb, 1.0) / np.where(positive, sa, 1.0)
    z = (np.log(ratio) / span + 1) * span
    small = np.abs(z) < 1e-8
    growth = np.where(small, 1 + z / 2, np.expm1(z) / np.where(small, 1.0, z))
    return np.where(positive, sa * fa * span * growth, (sa + sb) / 2 * (fb - fa))


def _value_at(f, fa, fb, sa, sb):
    if sa > 0 and sb > 0:
        return sa * (f / fa) ** (math.log(sb / sa) / math.log(fb / fa))
    return sa + (sb - sa) * (f - fa) / (fb - fa)


def integrate(frequencies, s_x, low=JITTER_LOW, high=JITTER_HIGH):
    """RMS jitter in seconds from a time-error spectrum between low and high Hz.

    Each interval of the given grid is integrated as the power law through its two ends
    (trapezoid in log-log), which is exact for flat, 1/f^2 and 1/f^3 spectra. A grid of
    frequency_grid's 2001 log points resolves the loop's peaking.
    """
    f = _frequencies(frequencies)
    s = _array(s_x, "s_x", negative=False)
    if s.shape != f.shape:
        raise ValueError(f"s_x has shape {s.shape}, frequencies has {f.shape}")
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must hold at least two values and increase strictly")
    low = _number(low, "low", positive=True)
    high = _number(high, "high", positive=True)
    if not low < high:
        raise ValueError(f"low ({low:g} Hz) must be below high ({high:g} Hz)")
    tolerance = 1e-9
    if low < f[0] * (1 - tolerance) or high > f[-1] * (1 + tolerance):
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the grid's {f[0]:g} to {f[-1]:g} Hz")
    low, high = max(low, f[0]), min(high, f[-1])

    # band ends on the grid
    first = max(int(np.searchsorted(f, low, side="right")) - 1, 0)
    last = min(int(np.searchsorted(f, high, side="left")), f.size - 1)
    start = _value_at(low, f[first], f[first + 1], s[first], s[first + 1])
    stop = _value_at(high, f[last - 1], f[last], s[last - 1], s[last])
    inside = (f > low) & (f < high)
    points = np.concatenate([[low], f[inside], [high]])
    values = np.concatenate([[start], s[inside], [stop]])

    area = np.sum(_segment_areas(points[:-1], points[1:], values[:-1], values[1:]))
    return math.sqrt(float(area))


def jitter_by_source(frequencies, spectra, low=JITTER_LOW, high=JITTER_HIGH):
    """({name: seconds rms}, total in seconds rss) of loop_spectra's output over low to high Hz."""
    if not isinstance(spectra, dict) or not spectra:
        raise ValueError("spectra must be a non-empty dict of name to spectrum")
    jitter = {name: integrate(frequencies, s_x, low, high) for name, s_x in spectra.items()}
    return jitter, math.sqrt(sum(value ** 2 for value in jitter.values()))


# Seeded sequences for the edge-by-edge model

def white_period_jitter(a_w, f0):
    """Seconds rms added to each ring period for S_phi = a_w / f^2.

    The edges' time error is then a random walk with a step of variance sigma^2 every 1/f0, so
    S_x = sigma^2 f0 / (2 pi^2 f^2), S_phi = 2 sigma^2 f0^3 / f^2 and sigma^2 = a_w / (2 f0^3).
    """
    a_w = _number(a_w, "a_w", least=0)
    f0 = _number(f0, "f0", positive=True)
    return math.sqrt(a_w / (2 * f0 ** 3))


def flicker_period_jitter(a_f, f0, count, seed):
    """`count` period jitters in seconds, zero mean, whose running sum has S_phi = a_f / f^3.

    White Gaussian noise is shaped over the whole record in the frequency domain, so the record
    is periodic and holds nothing below 1 / (count / f0). The gain takes the running sum's
    |1 - exp(-j 2 pi f / f0)|^2 into account, so S_x matches up to f0 / 2.
    """
    a_f = _number(a_f, "a_f", least=0)
    f0 = _number(f0, "f0", positive=True)
    count = _count(count, "count", 2)
    generator = np.random.default_rng(_seed(seed))
    white = generator.standard_normal(count)
    if a_f == 0:
        return np.zeros(count)

    f = np.fft.rfftfreq(count, 1 / f0)[1:]
    s_x = a_f / ((2 * math.pi * f0) ** 2 * f ** 3)
    s_period = s_x * 4 * np.sin(math.pi * f / f0) ** 2
    gain = np.concatenate([[0.0], np.sqrt(s_period * f0 / 2)])
    return np.fft.irfft(np.fft.rfft(white) * gain, n=count)


def ring_sequence(ring, f0, count, seed):
    """`count` period jitters in seconds with the ring's white and flicker noise together."""
    if not isinstance(ring, Ring):
        raise ValueError("ring_sequence needs a Ring")
    f0 = _number(f0, "f0", positive=True)
    count = _count(count, "count", 2)
    white_seed, flicker_seed = _seed(seed).spawn(2)
    white = white_period_jitter(ring.white, f0) * np.random.default_rng(white_seed).standard_normal(count)
    return white + flicker_period_jitter(ring.flicker, f0, count, flicker_seed)


def log_interpolate(frequencies, density, at):
    """A positive density at `at`, straight in log-log between table points and along the end
    segments' slopes beyond them."""
    f = np.log(frequencies)
    level = np.log(density)
    slope_low = (level[1] - level[0]) / (f[1] - f[0])
    slope_high = (level[-1] - level[-2]) / (f[-1] - f[-2])
    x = np.log(at)
    inside = np.interp(x, f, level)
    inside = np.where(x < f[0], level[0] + slope_low * (x - f[0]), inside)
    inside = np.where(x > f[-1], level[-1] + slope_high * (x - f[-1]), inside)
    return np.exp(inside)


def shaped_period_jitter(frequencies, s_phi, f0, count, seed):
    """`count` period jitters in seconds, zero mean, whose running sum has the phase noise
    S_phi(f) of the table (rad^2/Hz at rising frequencies), shaped as flicker_period_jitter is."""
    table = _frequencies(frequencies, "frequencies")
    density = _array(s_phi, "s_phi", negative=False)
    if table.size < 2 or density.shape != table.shape or np.any(np.diff(table) <= 0):
        raise ValueError("the phase noise table needs at least two rising frequencies, each with a density")
    if np.any(density <= 0):
        raise ValueError("the phase noise table's densities must be positive")
    f0 = _number(f0, "f0", positive=True)
    count = _count(count, "count", 2)
    white = np.random.default_rng(_seed(seed)).standard_normal(count)

    f = np.fft.rfftfreq(count, 1 / f0)[1:]
    s_x = log_interpolate(table, density, f) / (2 * math.pi * f0) ** 2
    s_period = s_x * 4 * np.sin(math.pi * f / f0) ** 2
    gain = np.concatenate([[0.0], np.sqrt(s_period * f0 / 2)])
    return np.fft.irfft(np.fft.rfft(white) * gain, n=count)


def current_spectrum(hz_per_amp, frequencies, s_i):
    """The ring's free-running S_phi in rad^2/Hz at `frequencies` from a current of density s_i
    (A^2/Hz) into its supply: S_phi = (K_I / f)^2 S_I."""
    gain = _number(hz_per_amp, "hz_per_amp")
    f = _frequencies(frequencies)
    density = _array(s_i, "s_i", negative=False)
    if density.shape != f.shape:
        raise ValueError(f"s_i has shape {density.shape}, frequencies {f.shape}")
    return gain ** 2 * density / f ** 2
