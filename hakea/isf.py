"""The ring's impulse sensitivity function, from small charge kicks into n1 in one transient."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from hakea import edges as edge_tools
from hakea import ringdeck, spice

PHASES = 20
SPACING = 3 + 1 / PHASES
SKIP = 1.2
DOUBLED = (0, 5, 10, 15)
SETTLE = 5e-9
WIDTH = 4e-12
QUIET_PERIODS = 6
SAMPLES = 16
HYSTERESIS = 0.05
PROBES = ("n1", "n2", "n3", "vring")


@dataclass(frozen=True)
class Plan:
    frequency_hz: float
    charge: float
    times: tuple
    charges: tuple
    settle: float
    stop: float
    width: float = WIDTH
    skip: float = SKIP


@dataclass(frozen=True)
class BiasPoint:
    phase: float
    n1: float
    n2: float
    n3: float
    vring: float


@dataclass(frozen=True)
class Isf:
    """h in rad/C at the single kicks' phases, positive where a kick brings the edges earlier.
    `advance` is that edge shift in seconds at the single charge."""

    frequency_hz: float
    charge: float
    phases: np.ndarray
    h: np.ndarray
    h_by_signal: np.ndarray
    advance: np.ndarray
    node_spread: float
    linearity: list
    doubled_phases: list
    samples: tuple
    node_lags: tuple


# Kick plan

def plan(frequency_hz, charge=None, settle=SETTLE):
    """Kick times and charges for a ring expected near `frequency_hz`."""
    frequency = float(frequency_hz)
    if not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency must be a positive number, got {frequency_hz!r}")
    period = 1 / frequency

    # The bands below 6 GHz load the ring's nodes with capacitance roughly in proportion to the
    # period, so the charge follows the period to stay near 1% of a node's swing.
    if charge is None:
        charge = 1e-15 * 6e9 / frequency
    charge = float(charge)
    if not math.isfinite(charge) or charge <= 0:
        raise ValueError(f"charge must be a positive number, got {charge!r}")

    # singles step the phase by 1/20 of a period
    offsets = [k * SPACING for k in range(PHASES)]
    charges = [charge] * PHASES

    # doubled kicks at the phases of four singles
    for index in DOUBLED:
        target = offsets[index] % 1
        least = offsets[-1] + SPACING - 1e-9
        offsets.append(math.ceil(least - target) + target)
        charges.append(2 * charge)

    if not settle > QUIET_PERIODS * period:
        raise ValueError(f"a settle of {settle!r} s leaves no kick-free stretch of {QUIET_PERIODS} periods")
    times = tuple(settle + offset * period for offset in offsets)
    stop = times[-1] + SPACING * period
    return Plan(frequency, charge, times, tuple(charges), settle, stop)


# Deck

def kick_source(plan):
    """Triangular current pulses into n1, each of its kick's charge over the plan's width."""
    half = plan.width / 2
    points = ["0 0"]
    for time, charge in zip(plan.times, plan.charges):
        points += [f"{time - half:.9e} 0", f"{time:.9e} {charge / half:.6e}", f"{time + half:.9e} 0"]
    return "Ikick 0 n1 pwl(" + " ".join(points) + ")"


def deck(header, netlist, band, code, plan, max_step=1e-12, output="isf.txt"):
    """Full ngspice deck of one kick transient at a held band and integral code."""
    lines = [
        f"* ring impulse sensitivity, band {band} code {code}",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap rshunt=1e9",
        "Vdd vdd 0 {vdd}",
        *ringdeck.oscillator_lines(band, code),
        kick_source(plan),
        *ringdeck.op_start(),
        f".tran {max_step:.4g} {plan.stop:.6e} 0 {max_step:.4g}",
        ".save " + " ".join(f"v({probe})" for probe in PROBES),
        ".control",
        "run",
        f"wrdata {output} " + " ".join(f"v({probe})" for probe in PROBES),
        "echo isf_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Edge fits

def _even(edges, period, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    ratio = np.diff(inside) / period
    if np.any((ratio < 0.5) | (ratio > 1.5)):
        raise ValueError(f"uneven edges between {start:.4g} s and {stop:.4g} s: a missing or extra edge")


def _stretch_fit(signals, stretches, period):
    """Common period and one offset per signal and stretch, from each edge's count in its list.

    Returns (period, offsets[signal][stretch]) with each offset the time of count zero.
    """
    rows, values = [], []
    columns = 1 + len(signals) * len(stretches)
    for s, edges in enumerate(signals):
        count = np.arange(edges.size)
        for k, (start, stop) in enumerate(stretches):
            inside = np.flatnonzero((edges > start) & (edges < stop))
            if inside.size == 0:
                raise ValueError(f"signal {s + 1} has no edge between {start:.4g} s and {stop:.4g} s")
            for j in inside:
                row = np.zeros(columns)
                row[0] = count[j]
                row[1 + s * len(stretches) + k] = 1
                rows.append(row)
                values.append(edges[j])

    # seconds scaled to periods so that the count column and the offsets are alike
    matrix = np.array(rows)
    origin = stretches[0][0]
    target = (np.array(values) - origin) / period
    if np.linalg.matrix_rank(matrix) < columns:
        raise ValueError(f"too few edges between {stretches[0][0]:.4g} s and {stretches[-1][1]:.4g} s "
                         "to fit a period")
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    offsets = origin + period * solution[1:].reshape(len(signals), len(stretches))
    return period * solution[0], offsets


def _crossing_before(edges, time):
    earlier = edges[edges < time]
    if earlier.size == 0:
        raise ValueError(f"no rising edge of n1 - n2 before {time:.4g} s")
    return earlier[-1]


def _periodic(phases, values, points):
    order = np.argsort(phases)
    return np.interp(np.mod(points, 1.0), np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def _spline(phases, values):
    closed = np.append(phases, phases[0] + 1)
    return CubicSpline(closed, np.append(values, values[0]), bc_type="periodic")


def _lag(first, second, start, stop, period):
    lags = []
    for time in first[(first >= start) & (first <= stop)]:
        later = second[second > time]
        if later.size:
            lags.append(((later[0] - time) / period) % 1.0)
    if not lags:
        raise ValueError(f"no node crossings between {start:.4g} s and {stop:.4g} s to compare")
    return float(np.mean(lags))


# Analysis

def analyse(columns, plan):
    """The ISF from the waveforms of n1, n2, n3 and vring as wrdata writes them."""
    if len(columns) != len(PROBES):
        raise ValueError(f"expected {len(PROBES)} waveforms ({', '.join(PROBES)}), got {len(columns)}")
    time = np.asarray(columns[0][0], dtype=float)
    keep = edge_tools.later_of_repeats(time)
    time = time[keep]
    nodes = [np.asarray(column[1], dtype=float)[keep] for column in columns]
    if time.size < 10 or time[-1] < plan.stop * (1 - 1e-6):
        end = time[-1] if time.size else 0.0
        raise ValueError(f"the waveforms end at {end:.4g} s, before the plan's stop at {plan.stop:.4g} s")

    ring = nodes[:3]
    signals = [edge_tools.crossings(time, ring[a] - ring[b], 0.0, HYSTERESIS)
               for a, b in ((0, 1), (1, 2), (2, 0))]
    expected = 1 / plan.frequency_hz
    half = plan.width / 2
    first = plan.times[0] - half
    for edges in signals:
        _even(edges, expected, first - QUIET_PERIODS * expected, plan.stop)

    # kick-free stretch
    quiet = (first - QUIET_PERIODS * expected, first)
    period, _ = _stretch_fit(signals, [quiet], expected)

    # bias points over the last whole period before the first kick
    origin = _crossing_before(signals[0], first - period)
    phases = np.arange(SAMPLES) / SAMPLES
    at_times = origin + phases * period
    samples = tuple(BiasPoint(float(phase), *(float(np.interp(t, time, node)) for node in nodes))
                    for phase, t in zip(phases, at_times))

    # node lags from mid-level crossings
    inside = (time >= quiet[0]) & (time <= quiet[1])
    rising = []
    for node in ring:
        low, high = float(node[inside].min()), float(node[inside].max())
        rising.append(edge_tools.crossings(time, node, (low + high) / 2, 0.1 * (high - low)))
    node_lags = tuple(_lag(rising[0], rising[k], *quiet, period) for k in (1, 2))

    # Edge shift of each kick from the stretches either side of it. The three signals share one
    # period, as a stretch of 1.8 periods may hold a single edge of a signal.
    bounds = [quiet[1] - (SPACING - plan.skip) * expected] + list(plan.times) + [plan.stop + plan.skip * expected]
    kick_phases, by_signal = [], []
    for k, kick in enumerate(plan.times):
        before = (bounds[k] + (plan.skip * expected if k else 0.0), kick - half)
        after = (kick + plan.skip * expected, min(bounds[k + 2] - half, plan.stop))
        local, offsets = _stretch_fit(signals, [before, after], expected)
        shift = offsets[:, 1] - offsets[:, 0]
        by_signal.append(-2 * np.pi * shift / local / plan.charges[k])
        kick_phases.append((kick - _crossing_before(signals[0], kick)) / local)
    kick_phases = np.array(kick_phases)
    by_signal = np.array(by_signal).T
    mean = by_signal.mean(axis=0)

    # single kicks in phase order
    charges = np.array(plan.charges)
    single = np.flatnonzero(np.isclose(charges, plan.charge, rtol=1e-6, atol=0))
    doubled = np.flatnonzero(np.isclose(charges, 2 * plan.charge, rtol=1e-6, atol=0))
    order = single[np.argsort(kick_phases[single])]
    h = mean[order]
    size = math.sqrt(float(np.mean(_periodic(kick_phases[order], h, np.arange(4000) / 4000) ** 2)))
    spread = float(np.max(np.abs(by_signal[:, order] - h))) / size if size else math.inf

    # The earlier kicks move a doubled kick off its single's phase by a few percent of a period.
    # A periodic cubic through the singles reads the shift there, where a straight line would be
    # off on the steep part.
    spline = _spline(kick_phases[order], h)
    linearity = []
    for k in doubled:
        reference = spline(kick_phases[k] % 1.0) * plan.charge
        linearity.append(float(mean[k] * charges[k] / reference))

    return Isf(
        frequency_hz=1 / period,
        charge=plan.charge,
        phases=kick_phases[order],
        h=h,
        h_by_signal=by_signal[:, order],
        advance=h * plan.charge / (2 * np.pi) * period,
        node_spread=spread,
        linearity=linearity,
        doubled_phases=[float(kick_phases[k]) for k in doubled],
        samples=samples,
        node_lags=node_lags,
    )


# Figures of an ISF

def at(isf, phases):
    """h in rad/C at the given phases (fractions of a period), interpolated periodically."""
    return _periodic(isf.phases, isf.h, np.asarray(phases, dtype=float))


def _grid(isf, points=4000):
    return at(isf, np.arange(points) / points)


def rms(isf):
    return math.sqrt(float(np.mean(_grid(isf) ** 2)))


def mean(isf):
    return float(np.mean(_grid(isf)))


# Run

def run(header, netlist, folder, name, band, code, frequency_hz):
    """Write and run the kick transient in `folder` and return its Isf."""
    kicks = plan(frequency_hz)
    output = f"{name}.txt"
    log = spice.run(deck(header, netlist, band, code, kicks, output=output), folder, name, minutes=15)
    spice.need(spice.values(log), "isf_done")
    path = Path(folder) / output
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    return analyse(spice.wrdata(path), kicks)
