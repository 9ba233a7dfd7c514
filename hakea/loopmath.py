"""The loop logic bit for bit as the RTL computes it, and the loop's linear z-domain transfer."""

import math

import numba
import numpy as np

# Word widths
ERROR_END = 8
KP_MAX = (1 << 8) - 1
KI_MAX = (1 << 16) - 1
INTEGRAL_FULL = (1 << 26) - 1
LEVEL_SHIFT = 8
WHOLE_SHIFT = 16
P_MAX = 63
PROPORTIONAL_SHIFT = 4
WORD_TOP = 1023


# Logic, on int64, one REF rising edge at a time

@numba.njit(cache=False)
def tdc_decode(ones, q0, q15, lead):
    if q0 and not q15:
        return ERROR_END - ones
    return -ERROR_END if lead else ERROR_END


@numba.njit(cache=False)
def loop_filter(error, kp, ki, gear, integral):
    """(signed p, next integral register, level) for one error. The signed p is negative where
    the RTL sets p6 to remove load."""
    kp_gain = kp * 4 if gear else kp
    ki_gain = ki * 16 if gear else ki

    # proportional path
    magnitude = -error if error < 0 else error
    product = kp_gain * magnitude
    p_magnitude = min((product + 8) >> 4, P_MAX)
    p_signed = -p_magnitude if error > 0 else p_magnitude

    # The part of Kp*e beyond 63 goes into level only, in 1/16 proportional LSBs, and one
    # integral LSB is 16 proportional LSBs, so it lands 8 bits up in the 10.16 word.
    excess = product - P_MAX * 16 if gear and product > P_MAX * 16 else 0
    excess_step = (-excess if error < 0 else excess) * (1 << (12 - PROPORTIONAL_SHIFT))

    # integral path
    total = integral + ki_gain * error
    integral_next = min(max(total, 0), INTEGRAL_FULL)
    level = min(max(integral_next + excess_step, 0), INTEGRAL_FULL) >> LEVEL_SHIFT
    return p_signed, integral_next, level


@numba.njit(cache=False)
def sigma_delta(level, accumulator):
    """(DAC word, next accumulator) from the 18-bit level."""
    fraction = level & 0xFF
    whole = level >> LEVEL_SHIFT
    if whole == WORD_TOP and fraction != 0:
        whole = WORD_TOP - 1
    total = accumulator + fraction
    return whole + (total >> 8), total & 0xFF


@numba.njit(cache=False)
def loop_core(rst_n, ones, q0, q15, lead, kp, ki, preset, gear, integral, accumulator):
    """Registers after one REF rise: (error, signed p, integral, level, word, accumulator)."""
    if not rst_n:
        level = preset >> LEVEL_SHIFT
        word, _ = sigma_delta(level, 0)
        return tdc_decode(ones, q0, q15, lead), 0, preset, level, word, 0
    error = tdc_decode(ones, q0, q15, lead)
    p_signed, integral, level = loop_filter(error, kp, ki, gear, integral)
    word, accumulator = sigma_delta(level, accumulator)
    return error, p_signed, integral, level, word, accumulator


def p_register(p_signed):
    """The RTL's sign-magnitude p[6:0] for a signed code."""
    return (64 | -p_signed) if p_signed < 0 else p_signed


# Linear loop

def linear_response(g_proportional, g_integral, frequencies, period=4e-9):
    """Complex DIV/REF transfer of the linear loop at each frequency in Hz.

    H(z) = D z^-2 / (1 - z^-1 + D z^-2) with D(z) = G_P + G_I / (1 - z^-1), where G_P and G_I are
    the loop gains in TDC LSBs per cycle per LSB of error (Kp times g_P, Ki times g_I).
    """
    frequencies = _frequencies(frequencies)
    z = np.exp(2j * np.pi * frequencies * period)
    controller = g_proportional + g_integral / (1 - 1 / z)
    return controller / z ** 2 / (1 - 1 / z + controller / z ** 2)


def linear_step(g_proportional, g_integral, cycles):
    """DIV's response to a unit REF phase step at cycle 0, in cycles 0 .. cycles-1 (closed form
    through the transfer's polynomial coefficients)."""
    from scipy import signal

    # H = (a - G_P z^-1) z^-2 / ((1 - z^-1)^2 + (a - G_P z^-1) z^-2), with a = G_P + G_I
    a = g_proportional + g_integral
    numerator = [0, 0, a, -g_proportional]
    denominator = [1, -2, 1 + a, -g_proportional]
    return signal.lfilter(numerator, denominator, np.ones(int(cycles)))


def bandwidth(frequencies, magnitude):
    """The -3 dB frequency above the peak, interpolated in log frequency."""
    frequencies = _frequencies(frequencies)
    magnitude = np.abs(np.asarray(magnitude))
    if magnitude.shape != frequencies.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("magnitude must be finite and match the frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must increase")
    level = 1 / math.sqrt(2)
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < level)
    if below.size == 0 or magnitude[peak] < level:
        raise ValueError("the response does not fall through -3 dB above its peak in this range")
    k = peak + below[0]
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    low, high = math.log(frequencies[k - 1]), math.log(frequencies[k])
    return math.exp(low + fraction * (high - low))


def peaking_db(magnitude):
    magnitude = np.abs(np.asarray(magnitude))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise ValueError("magnitude must be a non-empty list of finite numbers")
    return 20 * math.log10(float(np.max(magnitude)))


def _frequencies(frequencies):
    array = np.asarray(frequencies, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("frequencies must be a list of at least two positive numbers")
    return array
