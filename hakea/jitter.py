"""The noise estimate at one corner: the ring's phase noise by source from its impulse sensitivity
and the device noise, then the locked loop's jitter from 10 kHz to 125 MHz, in the frequency domain
and edge by edge. Every figure here is an estimate: ngspice has no periodic noise analysis, so the
ring's noise comes from .noise at frozen bias points of the cycle."""

import math
from dataclasses import dataclass, field

import numpy as np

from hakea import coldstart, edges, fit as fits, loopmath, model, phasenoise

RATIOS = coldstart.RATIOS
LOW = 1e4
HIGH = 125e6
OFFSET = 1e6
FREQUENCIES = np.geomspace(LOW, HIGH, 600)

# 10 kHz needs 200 us of edges after the loop has settled from its lock word
TIME_CYCLES = 52_000
TIME_SETTLE = 1_500
TIME_SEED = 1

# groups of the plan's jitter budget, each with the sources it holds
RING_GROUPS = ("ring", "bank", "pdac", "restorers")
BUDGET = {
    "ring": ("ring", "bank", "pdac", "restorers"),
    "bias and integral DAC": ("idac_base", "idac_cells", "idac_cascode", "bias", "bias_filter"),
    "TDC quantization": ("quantization",),
    "limit cycles": ("limit_cycles",),
    "reference and divider": ("ref_buffer", "tdc_first_tap", "divider"),
    "output restorer": ("output",),
}
PLAN_PS = {"ring": 3.0, "bias and integral DAC": 0.5, "TDC quantization": 0.5, "limit cycles": math.hypot(0.6, 0.6),
           "reference and divider": 0.5, "output restorer": None}


class EstimateError(ValueError):
    """A lock point with no lock, or a source that the estimate can't use."""


@dataclass(frozen=True)
class LockPoint:
    """The chip's own lock at ratio N: the band and word that its cold start ends on, and the
    Kp and Ki registers that its trim set there."""
    ratio: int
    band: int
    word: int
    kp: int
    ki: int

    @property
    def frequency_hz(self):
        return self.ratio * model.F_REF


def lock_points(found, ratios=RATIOS):
    """The lock of each N through the logic's own cold start (its bit-exact reference)."""
    points = []
    for ratio in ratios:
        start = coldstart.cold_start(found, ratio)
        if start.cycles is None:
            raise EstimateError(f"N = {ratio}: the cold start never locked, so the estimate has no lock point")
        points.append(LockPoint(ratio, start.band, start.word, start.kp, start.ki))
    return points


def oscillator(found, band, draw="nominal"):
    """The model's ring in a band, with the integral DAC's steps of `draw`."""
    return fits.ring(found, band, draw)


def plant_gains(found, point, delta=None):
    """(G_P, G_I), the loop gains in TDC steps a cycle per step of error, from the ring's local
    slope at the lock word, its proportional DAC's gain through p = +-8, the TDC's mean step and the
    trim's registers."""
    ring = oscillator(found, point.band)
    word = min(point.word, model.CODES - 2)
    hz_per_code = ring.hz[word + 1] - ring.hz[word]
    hz_per_p = abs(ring.small_signal_hz())
    delta = found.delta_s if delta is None else delta
    scale = point.ratio / (point.frequency_hz ** 2 * delta)
    return point.kp / 16 * hz_per_p * scale, point.ki / 65536 * hz_per_code * scale


def hz_per_amp(found, point):
    """The ring's frequency per ampere of the integral DAC's current, at the lock word."""
    ring = oscillator(found, point.band)
    currents = fits.currents(found)
    word = min(point.word, model.CODES - 2)
    step = currents[word + 1] - currents[word]
    if step == 0:
        raise EstimateError(f"the integral DAC's current does not move from code {word} to {word + 1}")
    return (ring.hz[word + 1] - ring.hz[word]) / step


@dataclass
class Estimate:
    """One lock point's estimate. `free_running` holds each ring source of white and flicker
    (phasenoise.Ring), `shaped` each source with a spectrum of its own as a (frequencies, S_phi)
    table of the free-running ring, `white_time` the white time jitter of each edge source in
    seconds, `spectra` the output's time error density by source, `jitter` the integrated jitter
    by source in seconds."""
    point: LockPoint
    free_running: dict
    white_time: dict
    output_sigma: float
    g_p: float
    g_i: float
    shaped: dict = field(default_factory=dict)
    spectra: dict = field(default_factory=dict)
    jitter: dict = field(default_factory=dict)
    limit_cycles: float = 0.0
    frequency_domain: float = 0.0
    time_domain: float = 0.0
    ring_power_w: float = 0.0

    @property
    def ring(self):
        white = sum(source.white for source in self.free_running.values())
        flicker = sum(source.flicker for source in self.free_running.values())
        return phasenoise.Ring(white, flicker)

    def model_noise(self):
        """The model's noise inputs at this lock point."""
        ring = self.ring
        reference = math.hypot(self.white_time["ref_buffer"], self.white_time["divider"])
        return model.Noise(ring_period_jitter=phasenoise.white_period_jitter(ring.white, self.point.frequency_hz),
                           ref_jitter=reference, threshold_noise=self.white_time["tdc_first_tap"],
                           ring_flicker=ring.flicker, ring_shaped=self.shaped_table())

    def shaped_table(self):
        """The shaped sources summed, as (frequency, S_phi) pairs on the first source's grid."""
        if not self.shaped:
            return ()
        grid = next(iter(self.shaped.values()))[0]
        total = sum(phasenoise.log_interpolate(frequencies, s_phi, grid) for frequencies, s_phi in self.shaped.values())
        return tuple((float(f), float(level)) for f, level in zip(grid, total))

    def free_running_dbc(self, frequencies):
        """L(f) of the free-running ring by source, shaped sources included."""
        levels = {name: phasenoise.phase_noise_dbc(source, frequencies) for name, source in self.free_running.items()}
        for name, (grid, s_phi) in self.shaped.items():
            levels[name] = 10 * np.log10(phasenoise.log_interpolate(grid, s_phi, frequencies) / 2)
        return levels

    def budget(self):
        """Integrated jitter of each group of the plan's budget, in seconds."""
        return {group: math.sqrt(sum(self.jitter.get(name, 0.0) ** 2 for name in names))
                for group, names in BUDGET.items()}


def frequency_domain(estimate, quantization):
    """Output spectra and jitter by source through the linear loop at the trim's gains."""
    point = estimate.point
    sources = dict(estimate.free_running)
    sources |= {name: ("white_time", sigma) for name, sigma in estimate.white_time.items()}
    sources["quantization"] = ("white_time", quantization)
    spectra = phasenoise.loop_spectra(sources, estimate.g_p, estimate.g_i, point.frequency_hz, FREQUENCIES)
    rejected = np.abs(1 - loopmath.linear_response(estimate.g_p, estimate.g_i, FREQUENCIES, period=model.PERIOD)) ** 2
    for name, (grid, s_phi) in estimate.shaped.items():
        spectra[name] = rejected * phasenoise.log_interpolate(grid, s_phi, FREQUENCIES) / (2 * math.pi * point.frequency_hz) ** 2
    spectra["output"] = np.full(FREQUENCIES.size, 2 * estimate.output_sigma ** 2 / point.frequency_hz)
    estimate.spectra = spectra
    estimate.jitter = {name: phasenoise.integrate(FREQUENCIES, density, LOW, HIGH) for name, density in spectra.items()}
    estimate.jitter["limit_cycles"] = estimate.limit_cycles
    estimate.frequency_domain = math.sqrt(sum(value ** 2 for value in estimate.jitter.values()))
    return estimate


def locked_run(found, point, noise, seed=TIME_SEED, cycles=TIME_CYCLES):
    """The edge-by-edge model locked at the chip's own word and registers, its ring edges after
    the settle."""
    converter = model.Converter(fits.thresholds(found))
    logic = model.Logic(point.kp, point.ki, point.word << 16)
    run = model.run(oscillator(found, point.band), converter, logic, point.ratio, cycles,
                    start_offset=converter.offset_for(0), noise=noise, seed=seed, out_edges=True)
    return run.edges[TIME_SETTLE * point.ratio:]


def time_domain(found, estimate, seed=TIME_SEED):
    """Integrated jitter of the model's own edges with the estimate's noise on, with the output
    restorer's white jitter added, which the model's ring edges do not carry."""
    ring_edges = locked_run(found, estimate.point, estimate.model_noise(), seed)
    loop = edges.integrated_jitter(ring_edges, LOW, HIGH)
    output = math.sqrt(2 * estimate.output_sigma ** 2 / estimate.point.frequency_hz * (HIGH - LOW))
    estimate.time_domain = math.hypot(loop, output)
    return estimate.time_domain


def limit_cycles(found, point):
    """Jitter of the noiseless locked model: the sigma-delta's and the proportional path's limit
    cycles together."""
    return edges.integrated_jitter(locked_run(found, point, model.NO_NOISE), LOW, HIGH)


def supply_jitter_per_mv(g_p, g_i, frequency_hz, hz_per_volt, bandwidth_hz=HIGH):
    """Loop jitter in seconds for 1 mV rms of white noise on the on-chip supply over
    0 to `bandwidth_hz`, through the ring's pushing."""
    supply = phasenoise.supply_source(abs(hz_per_volt), 1e-3, bandwidth_hz)
    spectra = phasenoise.loop_spectra({"supply": supply}, g_p, g_i, frequency_hz, FREQUENCIES)
    return phasenoise.integrate(FREQUENCIES, spectra["supply"], LOW, HIGH)


def gap_pct(first, second):
    """How far apart two jitter figures are, in percent of the smaller."""
    if not (first > 0 and second > 0):
        raise EstimateError(f"jitter figures must be positive, got {first!r} and {second!r}")
    return 100 * abs(first - second) / min(first, second)


# The model's noise at any N

def _between(low, high, weight):
    """Geometric between two positive values, straight between any others."""
    if weight == 0 or low == high:
        return low
    if weight == 1:
        return high
    if low > 0 and high > 0:
        return math.exp(math.log(low) + weight * (math.log(high) - math.log(low)))
    return low + weight * (high - low)


def noise_at(noises, ratio):
    """The model's noise inputs at ratio N from those at the lock points ({N: model.Noise}, one
    for each of RATIOS). Between two lock points every input is interpolated in log frequency,
    geometrically where both are positive; the ring's white noise is carried as its phase-noise
    coefficient, so that its period jitter follows the ring's own frequency."""
    if not isinstance(noises, dict) or sorted(noises) != sorted(RATIOS):
        raise EstimateError(f"the noise inputs must be those of the lock points N = {', '.join(map(str, RATIOS))}, "
                            f"got {sorted(noises) if isinstance(noises, dict) else noises!r}")
    for point, noise in noises.items():
        if not isinstance(noise, model.Noise):
            raise EstimateError(f"the noise input at N = {point} is not a model.Noise")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not RATIOS[0] <= ratio <= RATIOS[-1]:
        raise EstimateError(f"N must be a whole number from {RATIOS[0]} to {RATIOS[-1]}, got {ratio!r}")
    points = sorted(noises)
    low = max(point for point in points if point <= ratio)
    high = min(point for point in points if point >= ratio)
    weight = 0.0 if high == low else math.log(ratio / low) / math.log(high / low)
    below, above = noises[low], noises[high]

    def white(noise, point):
        return 2 * (point * model.F_REF) ** 3 * noise.ring_period_jitter ** 2

    a_w = _between(white(below, low), white(above, high), weight)
    shaped = ()
    if below.ring_shaped and above.ring_shaped:
        grid = np.array(below.ring_shaped)[:, 0]
        lower = np.array(below.ring_shaped)[:, 1]
        upper = phasenoise.log_interpolate(*np.array(above.ring_shaped).T, grid)
        shaped = tuple((float(f), _between(float(a), float(b), weight)) for f, a, b in zip(grid, lower, upper))
    elif below.ring_shaped or above.ring_shaped:
        raise EstimateError("one lock point has the integral DAC's shaped noise and its neighbour has none")
    return model.Noise(
        ring_period_jitter=phasenoise.white_period_jitter(a_w, ratio * model.F_REF),
        ref_jitter=_between(below.ref_jitter, above.ref_jitter, weight),
        threshold_noise=_between(below.threshold_noise, above.threshold_noise, weight),
        ring_flicker=_between(below.ring_flicker, above.ring_flicker, weight),
        supply_volts_rms=_between(below.supply_volts_rms, above.supply_volts_rms, weight),
        supply_hz_per_volt=_between(below.supply_hz_per_volt, above.supply_hz_per_volt, weight),
        supply_bandwidth_hz=_between(below.supply_bandwidth_hz, above.supply_bandwidth_hz, weight),
        ring_shaped=shaped)


def read_noise(path):
    """The model's noise inputs from a lock point's record of spectra (the bench's noise_n*.json)."""
    import json
    from pathlib import Path

    path = Path(path)
    try:
        record = json.loads(path.read_text())
        inputs = dict(record["model_noise"])
        inputs["ring_shaped"] = tuple(tuple(pair) for pair in inputs.get("ring_shaped", ()))
        return record["ratio"], model.Noise(**inputs)
    except FileNotFoundError:
        raise EstimateError(f"no noise record {path}") from None
    except (ValueError, KeyError, TypeError) as problem:
        raise EstimateError(f"{path} is not a noise record with the model's inputs: {problem}") from None
