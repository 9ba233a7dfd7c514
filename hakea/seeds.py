"""Cold starts under noise through the logic's own sequence, the locked loop's response with the
codes they end on, and the rows taken from their spread over the seeds."""

import math
from dataclasses import dataclass
from typing import Optional

import numpy as np

from hakea import coldstart, loopmath, model, response

SEEDS = 468
RESIDUES = (None, *coldstart.RESIDUES)
DRAWS = ("nominal", "worst")
SIGMAS = 3


@dataclass(frozen=True)
class Case:
    seed: int
    ratio: int
    residue: Optional[float]
    phase: int
    draw: str
    tdc: int = 0


def plan(count=SEEDS, ratios=model.RATIOS, tdc_draws=1):
    """One case a seed, from seed 1. N turns fastest so that every N gets count / 13 seeds; for
    each N the residue walks the nine of RESIDUES, the start phase steps by 7 of 16 and the DAC draw
    alternates, so each residue meets both draws and several phases. The TDC's mismatch draw
    (an index) steps with the seed, so with a draw count prime to the ratios' every N meets them all."""
    ratios = list(ratios)
    if isinstance(count, bool) or not isinstance(count, int) or count < len(ratios):
        raise ValueError(f"the seed count must be a whole number of at least {len(ratios)}, got {count!r}")
    if isinstance(tdc_draws, bool) or not isinstance(tdc_draws, int) or tdc_draws < 1:
        raise ValueError(f"the TDC draw count must be a whole number of at least 1, got {tdc_draws!r}")
    cases = []
    for seed in range(1, count + 1):
        turn, place = divmod(seed - 1, len(ratios))
        cases.append(Case(seed, ratios[place], RESIDUES[turn % len(RESIDUES)],
                          (7 * turn + place) % coldstart.PHASES, DRAWS[turn % len(DRAWS)], (seed - 1) % tdc_draws))
    return cases


# Linear loop at the plant's true gains

def local_step(thresholds):
    """Mean width in seconds of TDC codes -1, 0 and +1 (8 - ones), where the locked loop works."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (model.TAPS,) or not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise ValueError("the TDC needs 16 finite, rising thresholds")
    return float(thresholds[9] - thresholds[6]) / 3


def true_gains(ratio, kp, ki, hz_per_code, hz_per_p, step):
    """(G_P, G_I) in TDC steps a cycle per step of error, from the registers and the plant's own
    gains: Hz per integral LSB, Hz per proportional code and the TDC's local step."""
    for name, value in (("hz_per_code", hz_per_code), ("hz_per_p", hz_per_p), ("step", step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    f0 = ratio * model.F_REF
    scale = ratio / (f0 ** 2 * step)
    return kp / 16 * hz_per_p * scale, ki / 65536 * hz_per_code * scale


def linear_figures(g_p, g_i, frequencies=response.FREQUENCIES):
    """(bandwidth in Hz, peaking in dB) of the linear loop."""
    magnitude = np.abs(loopmath.linear_response(g_p, g_i, frequencies, period=model.PERIOD))
    return loopmath.bandwidth(frequencies, magnitude), loopmath.peaking_db(magnitude)


# One seed

@dataclass(frozen=True)
class Seeded:
    """A case's cold start and, when it locked, its response measured under noise and the
    linear loop's at the plant's true gains. `problem` says why a locked start has no response."""
    case: Case
    start: coldstart.Start
    bandwidth_hz: Optional[float] = None
    peaking_db: Optional[float] = None
    linear_bandwidth_hz: Optional[float] = None
    linear_peaking_db: Optional[float] = None
    g_p: Optional[float] = None
    g_i: Optional[float] = None
    problem: Optional[str] = None


def run_case(found_fit, case, noise, thresholds, frequencies=response.FREQUENCIES):
    """Cold start of the case under its seed's noise with the TDC's `thresholds` (its draw's),
    then the response with the Kp and Ki it locked with, at its integral register, under the
    same seed's noise."""
    start = coldstart.cold_start(found_fit, case.ratio, case.residue, case.phase, case.draw, noise=noise, seed=case.seed,
                                 thresholds=thresholds)
    if start.cycles is None:
        return Seeded(case, start, problem="never locked")
    g_p, g_i = true_gains(case.ratio, start.kp, start.ki, start.hz_per_code, start.hz_per_p, local_step(thresholds))
    converter = model.Converter(thresholds)
    logic = model.Logic(start.kp, start.ki, 0)
    try:
        linear_bandwidth, linear_peaking = linear_figures(g_p, g_i, frequencies)
        magnitude = model.closed_loop_response(start.ring, converter, logic, case.ratio, start.integral / 65536,
                                               frequencies, response.AMPLITUDE_STEPS * converter.step, seed=case.seed,
                                               noise=noise)
        bandwidth = loopmath.bandwidth(frequencies, magnitude)
        peaking = loopmath.peaking_db(magnitude)
    except ValueError as problem:
        return Seeded(case, start, g_p=g_p, g_i=g_i, problem=str(problem))
    return Seeded(case, start, bandwidth, peaking, linear_bandwidth, linear_peaking, g_p, g_i)


# Rows from the spread

@dataclass(frozen=True)
class Picked:
    """A row's figure at SIGMAS of the spread and the worst seed's, with the pooled sigma
    (relative or in the figure's unit) and the seed count."""
    three_sigma: float
    worst: float
    sigma: float
    count: int
    high_side: bool = True

    def row(self):
        """The worse of the two."""
        return max(self.three_sigma, self.worst) if self.high_side else min(self.three_sigma, self.worst)


def pick(values, groups, side, relative):
    """The row's figure from seeds' values. Each value is taken against the mean of its own
    group (an N and a draw), relative to it when `relative`, and the residuals of every group
    give one pooled sigma; the figure is the group mean furthest to `side` ("high" or "low")
    moved SIGMAS sigma further."""
    if side not in ("high", "low"):
        raise ValueError(f"side must be 'high' or 'low', got {side!r}")
    values = [float(value) for value in values]
    groups = list(groups)
    if len(values) != len(groups) or not values:
        raise ValueError("every value needs a group, and there must be at least one")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    members = {}
    for value, group in zip(values, groups):
        members.setdefault(group, []).append(value)
    if len(values) - len(members) < 2:
        raise ValueError(f"{len(values)} values in {len(members)} groups leave too few to spread")
    centres = {group: math.fsum(own) / len(own) for group, own in members.items()}
    if relative and any(centre <= 0 for centre in centres.values()):
        raise ValueError("a relative spread needs positive values")
    residuals = [value / centres[group] - 1 if relative else value - centres[group] for value, group in zip(values, groups)]
    sigma = math.sqrt(math.fsum(r * r for r in residuals) / (len(values) - len(members)))
    sign = 1 if side == "high" else -1
    moved = [centre * (1 + sign * SIGMAS * sigma) if relative else centre + sign * SIGMAS * sigma
             for centre in centres.values()]
    if side == "high":
        return Picked(max(moved), max(values), sigma, len(values), True)
    return Picked(min(moved), min(values), sigma, len(values), False)
