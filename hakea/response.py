"""The trimmed loop at every N: band search, frequency lock, trim, then bandwidth and peaking from
a phase-modulated REF, beside the linear z-domain loop with the same gains."""

import math
from dataclasses import dataclass

import numpy as np

from hakea import loopmath, model

FREQUENCIES = np.geomspace(0.5e6, 20e6, 29)
AMPLITUDE_STEPS = 3


@dataclass(frozen=True)
class Trimmed:
    ratio: int
    band: int
    word: float
    trim: model.Trim
    bandwidth_hz: float
    peaking_db: float
    linear_bandwidth_hz: float
    linear_peaking_db: float
    gain_ratio: float  # Kp times the proportional DAC's gain through p = +-8, over the trim's target


def small_signal_gain(ring, converter, ratio):
    """The proportional DAC's gain through p = +-8 in TDC steps a cycle per code, positive when
    added load slows the ring."""
    f0 = ratio * model.F_REF
    return -ring.small_signal_hz() * ratio / (f0 ** 2 * converter.step)


def trimmed_loop(ring, converter, ratio, band, frequencies=FREQUENCIES):
    """One N: lock word, the model's trim, and the closed loop's response with its gains."""
    target = ratio * model.F_REF
    word = model.lock_word(ring, target)
    trim = model.trim(ring, converter, ratio)
    logic = model.Logic(trim.kp_code, trim.ki_code, 0)
    magnitude = model.closed_loop_response(ring, converter, logic, ratio, word, frequencies,
                                           AMPLITUDE_STEPS * converter.step)
    linear = np.abs(loopmath.linear_response(trim.gains.kp_held * trim.g_p, trim.gains.ki_held * trim.g_i, frequencies))
    return Trimmed(ratio, band, word, trim, loopmath.bandwidth(frequencies, magnitude), loopmath.peaking_db(magnitude),
                   loopmath.bandwidth(frequencies, linear), loopmath.peaking_db(linear),
                   trim.kp_code / 16 * small_signal_gain(ring, converter, ratio) / model.G)


def over_ratios(mid_hz, ring_for_band, converter, ratios=model.RATIOS, frequencies=FREQUENCIES):
    """trimmed_loop() at each N, in the band that band search picks from the bands' mid-code
    frequencies; ring_for_band(band) gives that band's Oscillator."""
    found = []
    for ratio in ratios:
        band = model.band_search(mid_hz, ratio * model.F_REF)
        found.append(trimmed_loop(ring_for_band(band), converter, ratio, band, frequencies))
    return found


def worst(results):
    """(least bandwidth, greatest bandwidth, greatest peaking), each with the run behind it."""
    results = list(results)
    if not results:
        raise ValueError("no loop results to judge")
    for result in results:
        if not all(math.isfinite(value) for value in (result.bandwidth_hz, result.peaking_db)):
            raise ValueError(f"N = {result.ratio}: the response gave no finite bandwidth or peaking")
    low = min(results, key=lambda result: result.bandwidth_hz)
    high = max(results, key=lambda result: result.bandwidth_hz)
    peak = max(results, key=lambda result: result.peaking_db)
    return low, high, peak


def linear_gap_pct(results):
    """Largest distance of the model's bandwidth from the linear loop's, in percent of the latter."""
    results = list(results)
    if not results:
        raise ValueError("no loop results to compare")
    return max(abs(result.bandwidth_hz / result.linear_bandwidth_hz - 1) * 100 for result in results)


# An MSB change while tracking

CROSSING_CYCLES = 1600
CROSSING_CODES = 3
CROSSING_SETTLE = 100


def with_carry_error(ring, boundary, error_lsb):
    """The ring with every code from `boundary` up moved by error_lsb integral LSBs, the local
    mean step over the 32 codes around it."""
    if not 16 <= boundary <= model.CODES - 16:
        raise ValueError(f"boundary {boundary!r} leaves no 16 codes either side")
    lsb = (ring.hz[boundary + 15] - ring.hz[boundary - 16]) / 31
    hz = ring.hz.copy()
    hz[boundary:] += error_lsb * lsb
    return model.Oscillator(hz, ring.proportional_hz, ring.removal_hz, ring.table)


def msb_crossing(ring, converter, ratio, trim, boundary, error_lsb, cycles=CROSSING_CYCLES):
    """Largest |e| while the locked loop tracks a slow rise of REF's frequency that carries its
    integral word up across `boundary`, where the DAC's step is off by error_lsb LSBs."""
    faulty = with_carry_error(ring, boundary, error_lsb)
    start = boundary - CROSSING_CODES / 2
    lsb = (ring.hz[boundary + 15] - ring.hz[boundary - 16]) / 31
    rate = CROSSING_CODES * lsb / ring.hz[boundary] / cycles
    index = np.arange(cycles)

    # REF starts where the ring runs at the preset, then its frequency rises slowly
    whole = int(np.floor(start))
    start_hz = ring.hz[whole] + (start - whole) * (ring.hz[whole + 1] - ring.hz[whole])
    period = ratio / start_hz
    ramp = (period - model.PERIOD) * index - period * rate * index ** 2 / 2
    logic = model.Logic(trim.kp_code, trim.ki_code, int(round(start * 65536)))
    result = model.run(faulty, converter, logic, ratio, cycles, start_offset=converter.offset_for(0), ref_offset=ramp)
    crossed = np.flatnonzero(result.word >= boundary)
    if crossed.size == 0:
        raise ValueError(f"the integral word never reached {boundary} in {cycles} cycles")
    return int(np.max(np.abs(result.error[CROSSING_SETTLE:]))), int(crossed[0])
