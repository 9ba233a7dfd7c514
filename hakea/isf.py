"""The ring's impulse sensitivity function, from small charge kicks into n1 and into its supply
(vring) in one transient."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from hakea import edges as edge_tools
from hakea import ringdeck, spice
from hakea.devnoise import read_raw, snapshot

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
KICKED = ("n1", "vring")
# At 2 ps the ISF's rms and vring's mean read within 0.8% of the 1 ps runs at every corner and
# lock point, and the jitter row within 0.02%, for half the CPU time.
STEP = 2e-12

# A kick on vring moves the ring's current until the ring has drawn the charge off its 2 pF, which
# takes three to four periods at 6 GHz. So these kicks sit further apart, their edge shift is
# read from 4 periods on, and they come after n1's, where the start has died away.
VRING_PHASES = 10
VRING_SPACING = 6 + 1 / VRING_PHASES
VRING_SKIP = 4.0
VRING_DOUBLED = (0, 5)
VRING_CHARGE = 4e-15


@dataclass(frozen=True)
class Plan:
    """Kick times and charges; each kick's node and the periods its edge shift waits for."""

    frequency_hz: float
    charge: float
    times: tuple
    charges: tuple
    settle: float
    stop: float
    width: float = WIDTH
    skip: float = SKIP
    nodes: tuple = ()
    skips: tuple = ()
    vring_charge: float = VRING_CHARGE

    def __post_init__(self):
        if not self.nodes:
            object.__setattr__(self, "nodes", ("n1",) * len(self.times))
        if not self.skips:
            object.__setattr__(self, "skips", tuple(self.skip if node == "n1" else VRING_SKIP for node in self.nodes))
        if not len(self.nodes) == len(self.skips) == len(self.times) == len(self.charges):
            raise ValueError("a plan needs a node, a skip and a charge for every kick")
        if set(self.nodes) - set(KICKED):
            raise ValueError(f"kicks go into {' or '.join(KICKED)} only, not {sorted(set(self.nodes) - set(KICKED))}")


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
    `advance` is that edge shift in seconds at the single charge. The vring_ fields hold the same
    for the kicks into the ring's supply. `voltages` holds every node's voltage at each bias
    point and `average` over the period that they span, where the run wrote them."""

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
    vring_charge: float = 0.0
    vring_phases: np.ndarray = None
    vring_h: np.ndarray = None
    vring_spread: float = math.nan
    vring_linearity: list = ()
    vring_doubled_phases: list = ()
    voltages: tuple = ()
    average: dict = None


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


def _doubled_after(offsets, singles, indices, spacing):
    """Offsets of doubled kicks at the phases of the given singles, each a whole number of
    periods later than `spacing` after the last kick so far."""
    offsets = list(offsets)
    added = []
    for index in indices:
        target = singles[index] % 1
        least = (offsets + added)[-1] + spacing - 1e-9
        added.append(math.ceil(least - target) + target)
    return added


def full_plan(frequency_hz, charge=None, settle=SETTLE, vring_charge=VRING_CHARGE):
    """plan()'s kicks into n1, then VRING_PHASES kicks into vring a tenth of a period apart and
    two at twice the charge."""
    first = plan(frequency_hz, charge, settle)
    vring_charge = float(vring_charge)
    if not math.isfinite(vring_charge) or vring_charge <= 0:
        raise ValueError(f"the vring charge must be a positive number, got {vring_charge!r}")
    period = 1 / first.frequency_hz
    offsets = [(time - settle) / period for time in first.times]
    start = offsets[-1] + SPACING
    singles = [start + k * VRING_SPACING for k in range(VRING_PHASES)]
    doubled = _doubled_after(singles, singles, VRING_DOUBLED, VRING_SPACING)
    added = singles + doubled
    times = first.times + tuple(settle + offset * period for offset in added)
    charges = first.charges + (vring_charge,) * VRING_PHASES + (2 * vring_charge,) * len(doubled)
    nodes = ("n1",) * len(first.times) + ("vring",) * len(added)
    stop = times[-1] + VRING_SPACING * period
    return Plan(first.frequency_hz, first.charge, times, charges, settle, stop, nodes=nodes, vring_charge=vring_charge)


# Deck

def kick_sources(plan):
    """Triangular current pulses, each of its kick's charge over the plan's width, one source for
    each kicked node."""
    half = plan.width / 2
    sources = []
    for node in KICKED:
        kicks = [(time, charge) for time, charge, where in zip(plan.times, plan.charges, plan.nodes) if where == node]
        if not kicks:
            continue
        points = ["0 0"]
        for time, charge in kicks:
            points += [f"{time - half:.9e} 0", f"{time:.9e} {charge / half:.6e}", f"{time + half:.9e} 0"]
        name = "Ikick" if node == "n1" else f"Ikick{node}"
        sources.append(f"{name} 0 {node} pwl(" + " ".join(points) + ")")
    return sources


def snapshot_end(plan):
    """Time up to which every node is written: the start of the first kick's pulse, after the
    period that holds the bias points."""
    return plan.times[0] - plan.width / 2


def deck(header, netlist, band, code, plan, max_step=STEP, output="isf.txt", nodes="isf_nodes.raw"):
    """Full ngspice deck of one kick transient at a held band and integral code. Every node is
    written up to the first kick for the frozen decks' start, then the probes for the whole run."""
    lines = [
        f"* ring impulse sensitivity, band {band} code {code}",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap rshunt=1e9",
        "Vdd vdd 0 {vdd}",
        *ringdeck.oscillator_lines(band, code),
        *kick_sources(plan),
        *ringdeck.op_start(),
        f".tran {max_step:.4g} {plan.stop:.6e} 0 {max_step:.4g}",
        ".save all",
        ".control",
        "set filetype=binary",
        f"stop when time > {snapshot_end(plan):.6e}",
        "run",
        f"write {nodes}",
        # the stop condition holds for the rest of the run, so it is deleted before resuming
        "delete all",
        "resume",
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

def _node_figures(mean, by_signal, kick_phases, charges, single):
    """(phases, h, h by signal, spread, linearity, doubled phases) of one node's kicks, the
    singles in phase order."""
    singles = np.flatnonzero(np.isclose(charges, single, rtol=1e-6, atol=0))
    doubled = np.flatnonzero(np.isclose(charges, 2 * single, rtol=1e-6, atol=0))
    if singles.size < 4:
        raise ValueError(f"{singles.size} single kicks of {single:.3g} C, at least 4 needed")
    order = singles[np.argsort(kick_phases[singles])]
    h = mean[order]
    size = math.sqrt(float(np.mean(_periodic(kick_phases[order], h, np.arange(4000) / 4000) ** 2)))
    spread = float(np.max(np.abs(by_signal[:, order] - h))) / size if size else math.inf

    # The earlier kicks move a doubled kick off its single's phase by a few percent of a period.
    # A periodic cubic through the singles reads the shift there, where a straight line would be
    # off on the steep part.
    spline = _spline(kick_phases[order], h)
    linearity = [float(mean[k] * charges[k] / (spline(kick_phases[k] % 1.0) * single)) for k in doubled]
    return kick_phases[order], h, by_signal[:, order], spread, linearity, [float(kick_phases[k]) for k in doubled]


def analyse(columns, plan, vectors=None):
    """The ISF from the waveforms of n1, n2, n3 and vring as wrdata writes them, and with
    `vectors` (a raw file's (name, values) up to the first kick) every node at the bias points."""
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
    voltages, average = snapshot(vectors, at_times, average=True) if vectors is not None else ((), None)

    # node lags from mid-level crossings
    inside = (time >= quiet[0]) & (time <= quiet[1])
    rising = []
    for node in ring:
        low, high = float(node[inside].min()), float(node[inside].max())
        rising.append(edge_tools.crossings(time, node, (low + high) / 2, 0.1 * (high - low)))
    node_lags = tuple(_lag(rising[0], rising[k], *quiet, period) for k in (1, 2))

    # Edge shift of each kick from the stretches either side of it, each stretch starting the
    # kick's own skip after the kick before. The three signals share one period, as a stretch of
    # 1.8 periods may hold a single edge of a signal.
    kick_phases, by_signal = [], []
    count = len(plan.times)
    for k, kick in enumerate(plan.times):
        start = plan.times[k - 1] + plan.skips[k - 1] * expected if k else first - (SPACING - plan.skip) * expected
        stop = plan.times[k + 1] - half if k + 1 < count else plan.stop
        before = (start, kick - half)
        after = (kick + plan.skips[k] * expected, stop)
        local, offsets = _stretch_fit(signals, [before, after], expected)
        shift = offsets[:, 1] - offsets[:, 0]
        by_signal.append(-2 * np.pi * shift / local / plan.charges[k])
        kick_phases.append((kick - _crossing_before(signals[0], kick)) / local)
    kick_phases = np.array(kick_phases)
    by_signal = np.array(by_signal).T
    mean = by_signal.mean(axis=0)
    charges = np.array(plan.charges)
    where = np.array(plan.nodes)

    def figures(node, single):
        chosen = np.flatnonzero(where == node)
        return _node_figures(mean[chosen], by_signal[:, chosen], kick_phases[chosen], charges[chosen], single)

    n1 = figures("n1", plan.charge)
    vring = figures("vring", plan.vring_charge) if "vring" in plan.nodes else (None, None, None, math.nan, [], [])
    return Isf(
        frequency_hz=1 / period,
        charge=plan.charge,
        phases=n1[0],
        h=n1[1],
        h_by_signal=n1[2],
        advance=n1[1] * plan.charge / (2 * np.pi) * period,
        node_spread=n1[3],
        linearity=n1[4],
        doubled_phases=n1[5],
        samples=samples,
        node_lags=node_lags,
        vring_charge=plan.vring_charge if "vring" in plan.nodes else 0.0,
        vring_phases=vring[0],
        vring_h=vring[1],
        vring_spread=vring[3],
        vring_linearity=vring[4],
        vring_doubled_phases=vring[5],
        voltages=voltages,
        average=average,
    )


# Figures of an ISF

def _table(isf, node):
    if node == "n1":
        return isf.phases, isf.h
    if node == "vring":
        if isf.vring_h is None:
            raise ValueError("this ISF holds no kicks into vring")
        return isf.vring_phases, isf.vring_h
    raise ValueError(f"no sensitivity of node {node!r}")


def at(isf, phases, node="n1"):
    """h in rad/C of n1 or vring at the given phases (fractions of a period), interpolated periodically."""
    return _periodic(*_table(isf, node), np.asarray(phases, dtype=float))


def _grid(isf, node="n1", points=4000):
    return at(isf, np.arange(points) / points, node)


def rms(isf, node="n1"):
    return math.sqrt(float(np.mean(_grid(isf, node) ** 2)))


def mean(isf, node="n1"):
    return float(np.mean(_grid(isf, node)))


# Run

def run(header, netlist, folder, name, band, code, frequency_hz, max_step=STEP):
    """Write and run the kick transient in `folder` and return its Isf, with every node's voltage
    at its bias points. The record of every node is removed once read, as it is large."""
    kicks = full_plan(frequency_hz)
    output, nodes = f"{name}.txt", f"{name}_nodes.raw"
    folder = Path(folder)
    for stale in (output, nodes):
        (folder / stale).unlink(missing_ok=True)
    log = spice.run(deck(header, netlist, band, code, kicks, max_step=max_step, output=output, nodes=nodes),
                    folder, name, minutes=15)
    spice.need(spice.values(log), "isf_done")
    for path in (folder / output, folder / nodes):
        if not path.is_file():
            raise spice.SimulationError(f"{path} was not written")
    vectors = read_raw(folder / nodes)
    found = analyse(spice.wrdata(folder / output), kicks, vectors)
    (folder / nodes).unlink()
    return found
