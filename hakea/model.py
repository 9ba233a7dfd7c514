"""Edge-by-edge model of the loop: ring, divider, TDC and the RTL's logic with its exact latency."""

import math
from dataclasses import dataclass
from typing import Optional

import numba
import numpy as np

from hakea import loopfit
from hakea.loopmath import (INTEGRAL_FULL, KI_MAX, KP_MAX, bandwidth, linear_response, linear_step,
                            loop_core, peaking_db, tdc_decode)

__all__ = ["Oscillator", "Converter", "Logic", "Noise", "NO_NOISE", "Run", "draw", "run", "band_search", "lock_word",
           "Trim", "TrimError", "trim", "closed_loop_response", "linear_response", "linear_step", "bandwidth",
           "peaking_db"]

F_REF = 250e6
PERIOD = 1 / F_REF
CODES = 1024
TAPS = 16
BANDS = 16
RATIOS = range(12, 25)
G = 0.072
INTEGRAL_RATIO = 64
MID_CODE = 512


def _array(values, name, size):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.shape != (size,):
        raise ValueError(f"{name} must hold {size} values, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value at index {bad[0]}")
    array.setflags(write=False)
    return array


def _number(value, name):
    if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, got {value!r}")
    return int(value)


# Blocks

P_MAGNITUDE = 63
P_BITS = 6


def proportional_table(add_bits, remove_bits):
    """Hz offset of the ring at every signed proportional code -63..63 (index p + 63), each
    magnitude the sum of its bits' steps in the bank that the sign selects. add_bits[k] is the
    step of p = +2**k and remove_bits[k] that of p = -2**k, both in Hz from p = 0."""
    add_bits = _array(add_bits, "add bank's bit steps", P_BITS)
    remove_bits = _array(remove_bits, "remove bank's bit steps", P_BITS)
    table = np.zeros(2 * P_MAGNITUDE + 1)
    for magnitude in range(1, P_MAGNITUDE + 1):
        bits = [k for k in range(P_BITS) if magnitude >> k & 1]
        table[P_MAGNITUDE + magnitude] = sum(add_bits[k] for k in bits)
        table[P_MAGNITUDE - magnitude] = sum(remove_bits[k] for k in bits)
    return table


@dataclass(frozen=True)
class Oscillator:
    """The ring in one band: Hz at each integral word (DAC steps included), and Hz per signed
    proportional code (negative, since p > 0 adds load). The proportional DAC's two banks differ:
    proportional_hz is the add bank's (p > 0) and removal_hz the remove bank's (p < 0), the same
    when it is not given.

    `table`, when given, holds the ring's Hz offset at each signed code -63..63 (index p + 63) as
    read code by code or bit by bit, and takes the place of the two banks' straight lines. The
    banks' gains then stand only for the codes beyond the table's ends."""
    hz: np.ndarray
    proportional_hz: float
    removal_hz: Optional[float] = None
    table: Optional[np.ndarray] = None

    def __post_init__(self):
        hz = _array(self.hz, "oscillator table", CODES)
        if np.any(hz <= 0):
            raise ValueError("oscillator table has a frequency that is not positive")
        object.__setattr__(self, "hz", hz)
        object.__setattr__(self, "proportional_hz", _number(self.proportional_hz, "proportional_hz"))
        removal = self.proportional_hz if self.removal_hz is None else self.removal_hz
        object.__setattr__(self, "removal_hz", _number(removal, "removal_hz"))
        if self.table is None:
            codes = np.arange(-P_MAGNITUDE, P_MAGNITUDE + 1)
            table = np.where(codes >= 0, self.proportional_hz, self.removal_hz) * codes
        else:
            table = _array(self.table, "proportional table", 2 * P_MAGNITUDE + 1)
            if table[P_MAGNITUDE] != 0:
                raise ValueError(f"proportional table reads {table[P_MAGNITUDE]!r} Hz at p = 0, not 0")
        table = np.array(table, dtype=float)
        table.setflags(write=False)
        object.__setattr__(self, "table", table)

    @classmethod
    def linear(cls, centre_hz, hz_per_code, proportional_hz, centre_code=MID_CODE):
        return cls(centre_hz + hz_per_code * (np.arange(CODES) - centre_code), proportional_hz)

    def proportional_offset(self, p):
        """Hz offset at a signed code, straight between whole codes and beyond +-63 on the
        end codes' mean gain."""
        return _offset(self.table, float(p))

    def small_signal_hz(self, span=8):
        """Hz per code through p = +-span, the gain the locked loop works at (negative, as the banks)."""
        span = _integer(span, "span", 1, P_MAGNITUDE)
        return float(self.table[P_MAGNITUDE + span] - self.table[P_MAGNITUDE - span]) / (2 * span)


@dataclass(frozen=True)
class Converter:
    """TDC thresholds t_1 .. t_16 in seconds of tau = t_ref - t_div (DIV early is positive)."""
    thresholds: np.ndarray

    def __post_init__(self):
        thresholds = _array(self.thresholds, "TDC thresholds", TAPS)
        if np.any(np.diff(thresholds) <= 0):
            raise ValueError("TDC thresholds must increase")
        if np.any(np.abs(thresholds) >= PERIOD / 4):
            raise ValueError("TDC thresholds must lie within a quarter of the reference period")
        object.__setattr__(self, "thresholds", thresholds)

    @classmethod
    def uniform(cls, step, centre=0.0):
        """Thresholds `step` apart, with code zero (8 ones) centred on tau = centre."""
        step = _number(step, "TDC step")
        if step <= 0:
            raise ValueError(f"TDC step must be positive, got {step!r}")
        return cls(centre + step * (np.arange(1, TAPS + 1) - 8.5))

    @property
    def step(self):
        return float(self.thresholds[-1] - self.thresholds[0]) / (TAPS - 1)

    @property
    def centre(self):
        return float(self.thresholds[7] + self.thresholds[8]) / 2

    def offset_for(self, error):
        """start_offset (DIV edge minus REF edge) that puts the TDC near error `error`."""
        return error * self.step - self.centre


@dataclass(frozen=True)
class Logic:
    kp: int
    ki: int
    integral_preset: int
    gear: int = 0

    def __post_init__(self):
        _integer(self.kp, "kp", 0, KP_MAX)
        _integer(self.ki, "ki", 0, KI_MAX)
        _integer(self.integral_preset, "integral_preset", 0, INTEGRAL_FULL)
        _integer(self.gear, "gear", 0, 1)


@dataclass(frozen=True)
class Noise:
    """Noise inputs, each from the noise estimate. White jitter in seconds rms of each ring
    period, of each REF edge and of each TDC threshold at each sample; the ring's flicker as a_f
    in rad^2 Hz^2 (its phase noise a_f / f^3 free running); white noise on the on-chip supply in
    volts rms over supply_bandwidth_hz, which moves the ring through supply_hz_per_volt; and in
    ring_shaped, (frequency, S_phi) pairs of the ring's free-running phase noise from sources with
    a shape of their own, such as the integral DAC's current through the ring's gain. Runs default
    to NO_NOISE, with every input zero."""
    ring_period_jitter: float = 0.0
    ref_jitter: float = 0.0
    threshold_noise: float = 0.0
    ring_flicker: float = 0.0
    supply_volts_rms: float = 0.0
    supply_hz_per_volt: float = 0.0
    supply_bandwidth_hz: float = F_REF / 2
    ring_shaped: tuple = ()

    def __post_init__(self):
        for name in ("ring_period_jitter", "ref_jitter", "threshold_noise", "ring_flicker", "supply_volts_rms"):
            if _number(getattr(self, name), name) < 0:
                raise ValueError(f"{name} must not be negative")
        _number(self.supply_hz_per_volt, "supply_hz_per_volt")
        if _number(self.supply_bandwidth_hz, "supply_bandwidth_hz") <= 0:
            raise ValueError("supply_bandwidth_hz must be positive")
        if self.ring_shaped:
            table = np.array(self.ring_shaped, dtype=float)
            if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)) \
                    or np.any(table <= 0) or np.any(np.diff(table[:, 0]) <= 0):
                raise ValueError("ring_shaped must be (frequency, S_phi) pairs, positive, at rising frequencies")

    def ring_sequence(self, frequency_hz, count, seed):
        """Per-period jitter of `count` ring periods near `frequency_hz` from the ring's flicker and
        the supply, drawn from their own generator so that a run's white draws stay as they were."""
        from hakea import phasenoise

        words = list(seed) if isinstance(seed, (list, tuple)) else [seed]
        total = np.zeros(count)
        if self.supply_volts_rms > 0 and self.supply_hz_per_volt != 0:
            supply = phasenoise.supply_source(abs(self.supply_hz_per_volt), self.supply_volts_rms, self.supply_bandwidth_hz)
            sigma = phasenoise.white_period_jitter(supply.white, frequency_hz)
            total += sigma * np.random.default_rng([*words, 2]).standard_normal(count)
        if self.ring_flicker > 0:
            total += phasenoise.flicker_period_jitter(self.ring_flicker, frequency_hz, count, [*words, 1])
        if self.ring_shaped:
            table = np.array(self.ring_shaped, dtype=float)
            total += phasenoise.shaped_period_jitter(table[:, 0], table[:, 1], frequency_hz, count, [*words, 3])
        return total


NO_NOISE = Noise()


@dataclass(frozen=True)
class Run:
    """Per REF cycle k: REF rise k, DIV edge k, tau and the TDC's sample k, and the registers in
    force from REF rise k (p signed, negative when load is removed)."""
    ref: np.ndarray
    div: np.ndarray
    tau: np.ndarray
    ones: np.ndarray
    error: np.ndarray
    p: np.ndarray
    integral: np.ndarray
    level: np.ndarray
    word: np.ndarray
    edges: Optional[np.ndarray] = None


# Kernel

@numba.njit(cache=False)
def _sample(ref, div, thresholds, noise):
    tau = ref - div
    ones = 0
    for j in range(thresholds.size):
        if thresholds[j] + noise[j] <= tau:
            ones += 1
    q0 = thresholds[0] + noise[0] <= tau
    q15 = thresholds[-1] + noise[-1] <= tau
    return tau, ones, q0, q15, tau > 0


@numba.njit(cache=False)
def _offset(table, p):
    top = table.size // 2
    if p >= top:
        return table[-1] / top * p
    if p <= -top:
        return -table[0] / top * p
    low = math.floor(p)
    index = int(low) + top
    if p == low:
        return table[index]
    return table[index] + (p - low) * (table[index + 1] - table[index])


@numba.njit(cache=False)
def _kernel(hz, table, thresholds, ref, threshold_noise, ring_jitter, start_offset, ratio,
            kp, ki, preset, gear, held, hold_word, hold_p, logic_delay, ideal, out_edges):
    cycles = ref.size
    div = np.full(cycles, np.nan)
    tau = np.full(cycles, np.nan)
    ones = np.zeros(cycles, np.int64)
    error = np.zeros(cycles)
    p = np.zeros(cycles)
    integral = np.zeros(cycles)
    level = np.zeros(cycles)
    word = np.zeros(cycles)
    decoded = np.zeros(cycles, np.bool_)
    last = (cycles - 1) * ratio
    edges = np.zeros(last + 1 if out_edges else 1)

    centre = 0.5 * (thresholds[7] + thresholds[8])
    step = (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)

    # codes in force from REF rise 0
    accumulator = 0
    if held:
        register, current_p, current_word = float(hold_word) * 65536.0, float(hold_p), float(hold_word)
        current_level = float(hold_word) * 256.0
    elif ideal:
        register, current_p, current_word = float(preset), 0.0, preset / 65536.0
        current_level = preset / 256.0
    else:
        _, p0, register_int, level_int, word_int, accumulator = loop_core(
            False, 8, True, False, False, kp, ki, preset, gear, preset, 0)
        register, current_p = float(register_int), float(p0)
        current_word, current_level = float(word_int), float(level_int)
    integral_int = preset
    p[0], integral[0], level[0], word[0] = current_p, register, current_level, current_word

    time = ref[0] + start_offset
    div[0] = time
    if out_edges:
        edges[0] = time
    phase = 0.0
    change = cycles if held else 1

    for target in range(1, last + 1):
        while True:
            if ideal:
                low = min(max(int(math.floor(current_word)), 0), hz.size - 2)
                base = hz[low] + (current_word - low) * (hz[low + 1] - hz[low])
            else:
                base = hz[int(current_word)]
            frequency = base + _offset(table, current_p)
            if frequency <= 0:
                raise ValueError("the ring's frequency fell to zero")
            needed = (target - phase) / frequency
            at = ref[change] + logic_delay if change < cycles else np.inf
            if time + needed <= at:
                time += needed
                phase = target
                break
            phase += frequency * (at - time)
            time = at

            # Sample change-1 sets the codes at REF rise `change`. A DIV edge still to come is
            # more than half a period late, so its sample reads the late end whatever its time.
            k = change - 1
            edge = div[k] if not math.isnan(div[k]) else time + PERIOD
            tau[k], ones[k], q0, q15, lead = _sample(ref[k], edge, thresholds, threshold_noise[k])
            if math.isnan(div[k]):
                tau[k] = np.nan
            decoded[k] = True
            if ideal:
                error[k] = -(tau[k] - centre) / step if not math.isnan(tau[k]) else 8.0
                current_p = -(kp / 16.0) * error[k]
                register += ki * error[k]
                current_word = register / 65536.0
                current_level = register / 256.0
            else:
                error[k] = tdc_decode(ones[k], q0, q15, lead)
                _, p_int, integral_int, level_int, word_int, accumulator = loop_core(
                    True, ones[k], q0, q15, lead, kp, ki, preset, gear, integral_int, accumulator)
                current_p, register = float(p_int), float(integral_int)
                current_level, current_word = float(level_int), float(word_int)
            p[change], integral[change], level[change], word[change] = current_p, register, current_level, current_word
            change += 1

        # The ring's phase stands still for each period's jitter, which moves this edge and every later one.
        time += ring_jitter[target - 1]
        if out_edges:
            edges[target] = time
        if target % ratio == 0:
            div[target // ratio] = time

    for k in range(cycles):
        if math.isnan(tau[k]):
            tau[k], ones[k], q0, q15, lead = _sample(ref[k], div[k], thresholds, threshold_noise[k])
            if not decoded[k]:
                error[k] = -(tau[k] - centre) / step if ideal else tdc_decode(ones[k], q0, q15, lead)
    if held:
        for k in range(1, cycles):
            p[k], integral[k], level[k], word[k] = p[0], integral[0], level[0], word[0]
    return div, tau, ones, error, p, integral, level, word, edges


def draw(noise, ratio, cycles, periods, seed):
    """(REF edge offsets, TDC threshold noise per sample and tap, ring period jitter) of one run,
    all in seconds and drawn from one seed: `cycles` REF edges and `periods` ring periods near
    ratio * f_ref."""
    if not isinstance(noise, Noise):
        raise ValueError("noise must be a Noise")
    generator = np.random.default_rng(seed)
    ref = noise.ref_jitter * generator.standard_normal(cycles)
    thresholds = noise.threshold_noise * generator.standard_normal((cycles, TAPS))
    ring = noise.ring_period_jitter * generator.standard_normal(periods)
    if noise.ring_flicker > 0 or noise.supply_volts_rms > 0 or noise.ring_shaped:
        ring = ring + noise.ring_sequence(ratio * F_REF, periods, seed)
    return ref, thresholds, ring


def run(oscillator, converter, logic, ratio, cycles, *, start_offset, ref_offset=None, hold=None,
        noise=NO_NOISE, seed=0, out_edges=False, logic_delay=0.0, ideal=False, drawn=None):
    """The loop for `cycles` REF cycles, edge by edge.

    DIV edge 0 is start_offset after REF edge 0, and REF edge k is at k*T + ref_offset[k]. In
    closed loop the logic leaves reset at REF rise 0, so sample k sets both DACs at REF rise
    k+1 (plus logic_delay). hold=(w, p) keeps both DAC codes fixed instead. ideal=True replaces
    the TDC and the filter with their unquantised lines, for checking the timing against the
    z-domain. drawn=(REF offsets, threshold noise, ring jitter), as draw() gives them for at least
    this run's length, takes the place of noise and seed.
    """
    if not isinstance(oscillator, Oscillator) or not isinstance(converter, Converter) or not isinstance(logic, Logic):
        raise ValueError("run needs an Oscillator, a Converter and a Logic")
    ratio = _integer(ratio, "ratio", RATIOS.start, RATIOS.stop - 1)
    cycles = _integer(cycles, "cycles", 2, 10 ** 7)
    start_offset = _number(start_offset, "start_offset")
    if abs(start_offset) >= PERIOD / 2:
        raise ValueError("start_offset must be within half a reference period")
    logic_delay = _number(logic_delay, "logic_delay")
    if not 0 <= logic_delay < PERIOD / 4:
        raise ValueError("logic_delay must be from 0 to a quarter period")
    offsets = np.zeros(cycles) if ref_offset is None else _array(ref_offset, "ref_offset", cycles)
    if not isinstance(noise, Noise):
        raise ValueError("noise must be a Noise")
    held = hold is not None
    hold_word, hold_p = (MID_CODE, 0) if hold is None else hold
    if held:
        _integer(hold_word, "held integral word", 0, CODES - 1)
        _integer(hold_p, "held proportional code", -63, 63)

    if drawn is None:
        ref_jitter, threshold_noise, ring_jitter = draw(noise, ratio, cycles, (cycles - 1) * ratio, seed)
    else:
        ref_jitter, threshold_noise, ring_jitter = (np.asarray(array, dtype=float) for array in drawn)
        if ref_jitter.shape[0] < cycles or threshold_noise.shape[0] < cycles or threshold_noise.shape[1:] != (TAPS,) \
                or ring_jitter.shape[0] < (cycles - 1) * ratio:
            raise ValueError("the noise drawn is shorter than the run")
        ref_jitter, threshold_noise = ref_jitter[:cycles], threshold_noise[:cycles]
        ring_jitter = ring_jitter[:(cycles - 1) * ratio]
    ref = np.arange(cycles) * PERIOD + offsets + ref_jitter
    if np.any(np.diff(ref) <= PERIOD / 2):
        raise ValueError("REF edges closer than half a period")

    div, tau, ones, error, p, integral, level, word, edges = _kernel(
        oscillator.hz, oscillator.table, converter.thresholds, ref, threshold_noise, ring_jitter,
        start_offset, ratio, logic.kp, logic.ki, logic.integral_preset, logic.gear, held, int(hold_word),
        int(hold_p), logic_delay, ideal, out_edges)
    if not ideal:
        error, p, integral, level, word = (array.astype(np.int64) for array in (error, p, integral, level, word))
    return Run(ref, div, tau, ones, error, p, integral, level, word, edges if out_edges else None)


# Band search, frequency lock

def band_search(mid_hz, target_hz):
    """The band the logic's 4-bit binary search ends on: the nearer of the two bands whose
    frequencies at code 512 bracket the target (band 0 is the fastest)."""
    mid_hz = _array(mid_hz, "band frequencies", BANDS)
    target_hz = _number(target_hz, "target_hz")
    if np.any(mid_hz <= 0) or np.any(np.diff(mid_hz) >= 0):
        raise ValueError("band frequencies must be positive and fall from band 0 to band 15")
    band = 0
    for bit in (8, 4, 2, 1):
        if mid_hz[band | bit] >= target_hz:
            band |= bit
    if band < BANDS - 1 and mid_hz[band] >= target_hz:
        # one more count, at the next slower band
        if abs(mid_hz[band + 1] - target_hz) < abs(mid_hz[band] - target_hz):
            band += 1
    return band


def lock_word(oscillator, target_hz):
    """The fractional integral word at which the table first reaches the target, linear between
    whole codes."""
    target_hz = _number(target_hz, "target_hz")
    hz = oscillator.hz
    crossing = np.flatnonzero((hz[:-1] <= target_hz) & (hz[1:] > target_hz))
    if crossing.size == 0:
        if hz[-1] == target_hz:
            return float(CODES - 1)
        raise ValueError(f"{target_hz / 1e9:.4f} GHz is outside this band "
                         f"({hz.min() / 1e9:.4f} to {hz.max() / 1e9:.4f} GHz)")
    code = int(crossing[0])
    return code + (target_hz - hz[code]) / (hz[code + 1] - hz[code])


# Trim

TRIM_CYCLES = 96
RAMP_LEAST = 0.25
RAMP_MOST = 0.5


class TrimError(RuntimeError):
    """No step in the DAC's range gives a ramp the fit can use."""


@dataclass(frozen=True)
class Trim:
    """g_p and g_i in TDC LSBs per cycle per code, positive when the DAC moves DIV the way the
    logic's signs assume (the integral DAC speeds the ring, added load slows it)."""
    gains: loopfit.Gains
    kp_code: int
    ki_code: int
    g_p: float
    g_i: float
    drift: float
    steps: tuple
    word: int
    wrong_way: bool


def _ramp(oscillator, converter, ratio, hold):
    """Slope of one open-loop ramp in TDC codes per cycle, or None when under 24 usable cycles."""
    logic = Logic(0, 0, 0)

    # pilot from the zero code, then started so that the ramp crosses the range
    pilot = run(oscillator, converter, logic, ratio, TRIM_CYCLES, start_offset=converter.offset_for(0), hold=hold)
    outside = np.flatnonzero(np.abs(pilot.error) >= 8)
    last = (outside[0] if outside.size else TRIM_CYCLES) - 1
    if last >= 3:
        rough = (pilot.error[last] - pilot.error[0]) / last
    else:
        rough = math.copysign(8.0 / (last + 1), pilot.error[last + 1])
    start = float(np.clip(-rough * (TRIM_CYCLES - 1) / 2, -6.5, 6.5))
    ramp = run(oscillator, converter, logic, ratio, TRIM_CYCLES, start_offset=converter.offset_for(start), hold=hold)

    first, last = loopfit.in_range(ramp.error)
    if last - first + 1 < loopfit.LEAST_RAMP_CYCLES:
        return None
    try:
        return loopfit.ramp_gain(ramp.error, first, last, 1).gain
    except loopfit.FlatRamp:
        # A ramp under one code over the whole window is too flat for the fit's own check, and
        # the trim then doubles its step, so its rough slope is enough here.
        return float(np.polyfit(np.arange(first, last + 1), ramp.error[first:last + 1], 1)[0])


def trim(oscillator, converter, ratio, target=G, integral_ratio=INTEGRAL_RATIO):
    """Both DAC gains from open-loop ramps around the whole lock word, and Kp, Ki from them.

    Each DAC is stepped by s up and down (w0 +- s, or p = +-s at w0): the difference of the two
    slopes over 2s is its gain and their mean the drift at w0. s starts at 1 and doubles, up to
    the end of the DAC's code range, until the step alone ramps at least 0.25 LSB a cycle.
    """
    word = lock_word(oscillator, ratio * F_REF)
    w0 = int(round(word))
    found, drifts, steps = {}, [], {}
    for dac, limit, sign in (("integral", min(w0, CODES - 1 - w0), -1), ("proportional", 63, 1)):
        step, result = 1, None
        while True:
            holds = [(w0 + step, 0), (w0 - step, 0)] if dac == "integral" else [(w0, step), (w0, -step)]
            up, down = (_ramp(oscillator, converter, ratio, hold) for hold in holds)
            if up is None or down is None:
                # too steep to fit, so a larger step can only be worse
                if result is None:
                    raise TrimError(f"a {dac} step of {step} ramps too fast for {loopfit.LEAST_RAMP_CYCLES} "
                                    "cycles in the TDC's range")
                step //= 2
                break
            gain = (up - down) / (2 * step)
            result = (sign * gain, (up + down) / 2)
            if abs(gain * step) >= RAMP_LEAST or step == limit:
                break
            step = min(2 * step, limit)
        found[dac], steps[dac] = result[0], step
        drifts.append(result[1])

    g_p, g_i = found["proportional"], found["integral"]
    gains = loopfit.gains(abs(g_p), abs(g_i), target, integral_ratio)
    return Trim(gains, gains.kp_code, gains.ki_code, g_p, g_i, float(np.mean(drifts)),
                (steps["proportional"], steps["integral"]), w0, g_p <= 0 or g_i <= 0)


# Closed-loop response

SETTLE_CYCLES = 256
LEAST_FIT_CYCLES = 400
LEAST_FIT_PERIODS = 6


def closed_loop_response(oscillator, converter, logic, ratio, word, frequencies, amplitude, seed=0, noise=NO_NOISE):
    """|H| = DIV amplitude / REF amplitude at each modulation frequency, locked at `word`.

    With noise, one record is drawn from `seed` for the longest run and every frequency starts
    on it, which keeps the draws' FFTs few and short. Each modulated run then has a twin on the
    same record with REF unmodulated, and the sine is fitted to the difference of their DIV
    edges: the noise still dithers the TDC in both, but its own wander, several times the
    3-LSB response's fitting error on one run, drops out of the reading.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    amplitude = _number(amplitude, "amplitude")
    if amplitude <= 0 or frequencies.ndim != 1 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("amplitude and frequencies must be positive")
    if np.any(frequencies >= F_REF / 2):
        raise ValueError("modulation frequencies must be below half the reference")
    locked = Logic(logic.kp, logic.ki, int(round(_number(word, "word") * 65536)), logic.gear)
    lengths = [SETTLE_CYCLES + max(LEAST_FIT_CYCLES, int(math.ceil(LEAST_FIT_PERIODS / (frequency * PERIOD))))
               for frequency in frequencies]
    longest = max(lengths)
    drawn = None
    if noise != NO_NOISE:
        drawn = draw(noise, ratio, longest, 1 << ((longest - 1) * ratio - 1).bit_length(), seed)
    magnitude = []
    for frequency, cycles in zip(frequencies, lengths):
        fitted = cycles - SETTLE_CYCLES
        index = np.arange(cycles)
        angle = 2 * np.pi * frequency * index * PERIOD
        result = run(oscillator, converter, locked, ratio, cycles, start_offset=converter.offset_for(0),
                     ref_offset=amplitude * np.sin(angle), seed=seed, drawn=drawn)

        edges = result.div
        if drawn is not None:
            twin = run(oscillator, converter, locked, ratio, cycles, start_offset=converter.offset_for(0), seed=seed,
                       drawn=drawn)
            edges = edges - twin.div

        # sine at the modulation and a line, fitted to the settled DIV edges
        keep = slice(SETTLE_CYCLES, None)
        columns = np.column_stack([np.ones(fitted), index[keep] - index[keep].mean(), np.sin(angle[keep]), np.cos(angle[keep])])
        solution, *_ = np.linalg.lstsq(columns, edges[keep] - edges[SETTLE_CYCLES], rcond=None)
        magnitude.append(math.hypot(solution[2], solution[3]) / amplitude)
    return np.array(magnitude)
