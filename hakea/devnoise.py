"""Device noise of the oscillator and its clock path from `.noise` at frozen bias points.

ngspice has no periodic noise analysis, so the ring's cyclostationary noise is read at instants of
the cycle with the circuit frozen there. Sources hold the ring's nodes and its supply at the
voltages of that instant, and a current-controlled source reads the current through one holding
source. The output noise of that reading, in V/sqrt(Hz) at a gain of 1 V/A, is the short-circuit
noise current into the held node in A/sqrt(Hz).
"""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from hakea import ringdeck, spice
from hakea.edges import crossings, later_of_repeats


class Source(NamedTuple):
    """White density in A^2/Hz and the flicker coefficient K in A^2, the 1/f part being K/f."""

    white: float
    flicker: float


NODES = ("n1", "n2", "n3")
HELD = NODES + ("vring",)
SAMPLES = 16
LOWEST = 1e4
HIGHEST = 1e11
PER_DECADE = 2
DAC_PER_DECADE = 10
FLICKER_BAND = (1e4, 1e6)
TOTAL = "total"

# Each integral DAC group has its own pole: the bias line's filter near 0.3 MHz, the cascode
# gate's near 100 MHz. So each is fitted with its own flat level, flicker and pole, below the rise
# that the devices' capacitances give above a few GHz.
DAC_FIT_BAND = (1e4, 1e9)


# Raw files

def _header(lines):
    fields, names = {}, []
    k = 0
    while k < len(lines):
        line = lines[k]
        if line.startswith("Variables:"):
            count = int(fields["no. variables"])
            for entry in lines[k + 1:k + 1 + count]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise ValueError(f"garbled variable line {entry!r}")
                names.append(parts[1])
            if len(names) != count:
                raise ValueError(f"{count} variables announced, {len(names)} listed")
            return fields, names, k + 1 + count
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        k += 1
    raise ValueError("no variable list")


def _ascii_values(lines, count, points):
    numbers = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(numbers) % count == 0:
            if len(words) != 2 or not words[0].isdigit():
                raise ValueError(f"garbled point line {line!r}")
            words = words[1:]
        if len(words) != 1:
            raise ValueError(f"garbled value line {line!r}")
        try:
            numbers.append(float(words[0]))
        except ValueError:
            raise ValueError(f"garbled number {words[0]!r}") from None
        if len(numbers) == count * points:
            break
    if len(numbers) != count * points:
        raise ValueError(f"{len(numbers)} values for {points} points of {count} vectors")
    return np.array(numbers).reshape(points, count)


def read_raw(path):
    """The first plot of an ngspice raw file (ASCII or real binary) as a list of (name, values),
    in the file's order. Names may repeat: ngspice lists some parts of a device's noise twice."""
    data = Path(path).read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise ValueError(f"{path}: no Binary: or Values: section")
    lines = data[:at].decode("ascii", "replace").splitlines()
    fields, names, _ = _header(lines)
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex plots are not read here")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no point count") from None
    body = data[at + len(marker):]
    if marker.startswith(b"Binary"):
        size = points * len(names) * 8
        if len(body) < size:
            raise ValueError(f"{path}: {len(body)} bytes of values, {size} needed")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, len(names))
    else:
        table = _ascii_values(body.decode("ascii", "replace").splitlines(), len(names), points)
    return [(name, table[:, k].copy()) for k, name in enumerate(names)]


# Node voltages of a transient

def snapshot(vectors, moments, average=False):
    """({node: voltage} at each moment, and with `average` {node: mean} from the first moment to
    the last plus one spacing) from a raw file's vectors (name, values) whose first is time.
    Only node voltages are read: device-internal nodes (with '#') and branch currents are left
    out."""
    if not vectors or vectors[0][0].lower() != "time":
        raise ValueError("the node record has no time vector first")
    time = np.asarray(vectors[0][1], dtype=float)
    keep = later_of_repeats(time)
    time = time[keep]
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    if moments.size == 0 or not np.all(np.isfinite(moments)):
        raise ValueError("no moment to read the nodes at")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError(f"the node record, {time[0]:.4g} to {time[-1]:.4g} s, does not span the moments asked for")
    window = None
    if average:
        if moments.size < 2 or np.any(np.diff(moments) <= 0):
            raise ValueError("an average needs two or more moments in order")
        end = moments[-1] + float(np.mean(np.diff(moments)))
        if end > time[-1]:
            raise ValueError(f"the node record ends at {time[-1]:.4g} s, before the average's end at {end:.4g} s")
        inside = time[(time > moments[0]) & (time < end)]
        window = np.concatenate([[moments[0]], inside, [end]])
    at, means = [{} for _ in moments], {}
    for name, values in vectors[1:]:
        match = re.fullmatch(r"v\(([^)#]+)\)", name.lower())
        if not match:
            continue
        values = np.asarray(values, dtype=float)[keep]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds a value that is not finite")
        for point, moment in zip(at, moments):
            point[match[1]] = float(np.interp(moment, time, values))
        if window is not None:
            means[match[1]] = float(np.trapezoid(np.interp(window, time, values), window) / (window[-1] - window[0]))
    if not at[0]:
        raise ValueError("the node record holds no node voltage")
    return tuple(at), (means if window is not None else None)


def nodeset_lines(voltages, held=(), present=lambda node: True):
    """.nodeset lines, eight nodes a line, that start an operating point at the given voltages,
    leaving out the held nodes and those for which `present` is false."""
    skip = {node.lower() for node in held} | {"0", "gnd"}
    chosen = sorted((node, value) for node, value in voltages.items() if node not in skip and present(node))
    if not chosen:
        raise ValueError("no node voltage to start from")
    for node, value in chosen:
        if not math.isfinite(value):
            raise ValueError(f"the start voltage of {node} is not finite")
    return [".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in chosen[k:k + 8])
            for k in range(0, len(chosen), 8)]


# Device contributions

def contributions(vectors):
    """(frequency, {device: density in V/sqrt(Hz)}) from a noise plot's vectors, each device's total
    only. A part is a vector whose name is another vector's name and a suffix (onoise_<device>_id,
    _1overf, ...). The devices' squares must add up to onoise_spectrum's."""
    table, listed = {}, {name.lower() for name, _ in vectors}
    for name, values in vectors:
        key = name.lower()
        if key in table and not _is_part(key, listed):
            raise ValueError(f"{name} appears twice")
        table.setdefault(key, np.asarray(values, dtype=float))
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in table:
            raise ValueError(f"no {needed} vector")
    frequency = table["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    names = set(table)
    devices = {}
    for key, values in table.items():
        if not key.startswith("onoise_") or key == "onoise_spectrum" or _is_part(key, names):
            continue
        devices[key[len("onoise_"):]] = values
    if not devices:
        raise ValueError("no device contribution in the plot (was the noise run given a points-per-summary?)")
    for device, values in list(devices.items()) + [("onoise_spectrum", table["onoise_spectrum"])]:
        if values.shape != frequency.shape:
            raise ValueError(f"{device} has {values.size} points, frequency {frequency.size}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{device} has a value that is not finite")
        if np.any(values < 0):
            raise ValueError(f"{device} has a negative density")
    summed = sum(values ** 2 for values in devices.values())
    spectrum = table["onoise_spectrum"] ** 2
    if not np.allclose(summed, spectrum, rtol=0.01, atol=1e-60):
        worst = int(np.argmax(np.abs(summed - spectrum) / np.maximum(spectrum, 1e-300)))
        raise ValueError(f"the devices add up to {summed[worst]:.4g} V^2/Hz at {frequency[worst]:.4g} Hz, "
                         f"onoise_spectrum to {spectrum[worst]:.4g}")
    return frequency, devices


def _is_part(key, names):
    stem = key
    while "_" in stem:
        stem = stem.rsplit("_", 1)[0]
        if stem != key and stem in names and stem not in ("onoise", "inoise"):
            return True
    return False


def by_group(devices, group_of=ringdeck.group_of):
    """{group: summed density squared} of device densities, by the group that group_of names."""
    groups = {}
    for device, values in devices.items():
        group = group_of(device)
        groups[group] = groups.get(group, 0.0) + np.asarray(values, dtype=float) ** 2
    if not groups:
        raise ValueError("no devices to group")
    return {group: spectrum for group, spectrum in groups.items() if np.any(spectrum > 0)}


# White and flicker

def density_at(frequency, density, at):
    """A density interpolated in log-log at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.4g} Hz is outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the density has a negative or non-finite value")
    k = min(max(int(np.searchsorted(frequency, at)), 1), frequency.size - 1)
    pair = density[k - 1:k + 1]
    if np.any(pair == 0):
        return float(np.interp(at, frequency[k - 1:k + 1], pair))
    return float(np.exp(np.interp(math.log(at), np.log(frequency[k - 1:k + 1]), np.log(pair))))


def _in_band(frequency, density, band, least):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < least:
        raise ValueError(f"fewer than {least} points from {band[0]:.3g} to {band[1]:.3g} Hz")
    return frequency[inside], density[inside]


def flicker_coefficient(frequency, density, white, band=FLICKER_BAND):
    """K of K/f, a least-squares fit in relative terms to the density less the white level, over
    the band. A spectrum that falls below the white level there, as a node reached only through a
    coupling capacitor does, has no flicker to speak of and gets 0."""
    f, s = _in_band(frequency, density, band, 2)
    if np.any(s <= 0):
        return 0.0
    weight = 1.0 / s ** 2
    coefficient = float(np.sum(weight * (s - white) / f) / np.sum(weight / f ** 2))
    return max(coefficient, 0.0)


def white_and_flicker(frequency, density, at, band=FLICKER_BAND):
    """Source(white, flicker) of a density in A^2/Hz: white read at `at` with the flicker's share
    there removed, K fitted over the band with that white level removed."""
    level = density_at(frequency, density, at)
    white, coefficient = level, 0.0
    for _ in range(20):
        coefficient = flicker_coefficient(frequency, density, white, band)
        updated = max(level - coefficient / at, 0.0)
        if math.isclose(updated, white, rel_tol=1e-12, abs_tol=1e-60):
            break
        white = updated
    return Source(white, coefficient)


def _flat_and_flicker(frequency, density, shape):
    """Least squares in relative terms of density against (A + K/f) * shape, A and K not negative."""
    weight = 1.0 / density
    columns = np.column_stack([shape, shape / frequency]) * weight[:, None]
    target = np.ones_like(density)
    best = None
    for keep in ((0, 1), (0,), (1,)):
        solution = np.zeros(2)
        solution[list(keep)] = np.linalg.lstsq(columns[:, keep], target, rcond=None)[0]
        if np.any(solution < 0):
            continue
        residual = float(np.sum((columns @ solution - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution)
    return best


def lowpass_fit(frequency, density, band=DAC_FIT_BAND):
    """(white, K, pole) of density ~ (white + K/f) / (1 + (f/pole)^2) over the band, the pole
    searched on a grid of 40 a decade (infinite when the spectrum has none in the band)."""
    f, s = _in_band(frequency, density, band, 4)
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise ValueError("the density must be positive and finite over the fit band")
    best = None
    for pole in list(np.logspace(math.log10(f[0]) - 1, math.log10(f[-1]) + 1, 40 * (round(math.log10(f[-1] / f[0])) + 2) + 1)) + [math.inf]:
        shape = 1.0 / (1.0 + (f / pole) ** 2)
        residual, solution = _flat_and_flicker(f, s, shape)
        if best is None or residual < best[0]:
            best = (residual, solution, pole)
    _, (white, coefficient), pole = best
    return float(white), float(coefficient), float(pole)


def total(sources):
    """The sum of uncorrelated sources."""
    sources = list(sources)
    if not sources:
        raise ValueError("no sources to add")
    return Source(sum(source.white for source in sources), sum(source.flicker for source in sources))


# Bias points

def cycle_samples(time, waves, end, count=SAMPLES):
    """Bias points at `count` instants spread evenly over the last whole period before `end`,
    and the ring's frequency.

    waves maps n1, n2, n3 and vring to arrays on `time`. Phase 0 is n1's rising crossing of half
    of vring, and the period is the mean of the last four before `end`."""
    time = np.asarray(time, dtype=float)
    keep = later_of_repeats(time)
    time = time[keep]
    waves = {node: np.asarray(waves[node], dtype=float)[keep] for node in HELD}
    half = float(np.mean(waves["vring"][time <= end])) / 2
    rising = crossings(time, waves["n1"], half, 0.1 * half)
    rising = rising[rising <= end]
    if rising.size < 5:
        raise ValueError(f"{rising.size} rising edges of n1 before {end:.4g} s, 5 needed")
    period = float(np.mean(np.diff(rising[-5:])))
    start = rising[-1] - period if rising[-1] + period > end else rising[-1]
    samples = []
    for k in range(count):
        moment = start + k * period / count
        point = {"phase": k / count, "time": moment}
        point.update({node: float(np.interp(moment, time, waves[node])) for node in HELD})
        samples.append(point)
    return samples, 1 / period


# Decks

SUM = "sum"
OUTPUTS = HELD + (SUM,)


def _frozen_deck(header, netlist, band, code, held, outputs, name, start):
    """The flat oscillator with the given nodes held by sources named Vh<node>, a reading source
    s<node> of the current through each of the outputs, and with two or more outputs a reading
    source ssum of their sum. Every other node starts at its voltage in `start`, so that the
    operating point begins at the running state (from the bias's running levels alone, gmin
    stepping once fell to the beta multiplier's state without current)."""
    lines = [f"* {name}", f".include {header}", f".include {netlist}", ".options rshunt=1e9", "Vdd vdd 0 {vdd}"]
    lines += ringdeck.oscillator_lines(band, code, loads=False)
    lines += [f"Vh{node} {node} 0 {value:.9g}" for node, value in held.items()]
    for node in outputs:
        lines += [f"Hs{node} s{node} 0 Vh{node} 1", f"Iin{node} 0 {node} dc 0 ac 1"]
    if len(outputs) > 1:
        chain = [f"sum{k}" for k in range(1, len(outputs))] + [f"s{SUM}"]
        below = "0"
        for node, above in zip(outputs, chain):
            lines.append(f"H{above} {above} {below} Vh{node} 1")
            below = above
    lines += nodeset_lines(start, list(held) + ["vdd"], ringdeck.without_loads)
    return lines


# bias lines whose operating point is compared with the transient's: nbias at the beta
# multiplier's zero-current state is the failure that the start guards against
CHECKED = ("nbias", "pbias", "xidac.pc")


def _op_check():
    return ["op"] + [f"let start_{k} = v({node})" for k, node in enumerate(CHECKED)] + [
        "print " + " ".join(f"start_{k}" for k in range(len(CHECKED))), "destroy all"]


def start_gap(log, start):
    """Largest difference in volts between a frozen deck's operating point and its start over
    the checked bias lines."""
    found = spice.need(spice.values(log), *(f"start_{k}" for k in range(len(CHECKED))))
    missing = [node for node in CHECKED if node not in start]
    if missing:
        raise ValueError(f"the start holds no voltage of {', '.join(missing)}")
    return max(abs(value - start[node]) for value, node in zip(found, CHECKED))


def _noise_lines(node, raw, per_decade=PER_DECADE, source=None):
    return [f"noise v(s{node}) Iin{source or node} dec {per_decade} {LOWEST:g} {HIGHEST:g} 1",
            "setplot noise1", f"write {raw}", "destroy all"]


def _read_devices(path):
    if not Path(path).is_file():
        raise spice.SimulationError(f"{path} was not written")
    try:
        return contributions(read_raw(path))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def _read_group_spectra(path, group_of=ringdeck.group_of):
    frequency, devices = _read_devices(path)
    return frequency, by_group(devices, group_of)


def _sample(sample, index):
    try:
        values = {key: float(sample[key]) for key in ("phase",) + HELD}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"sample {index} lacks a number for {error}") from None
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"sample {index} has no finite {', '.join(bad)}")
    return values


# A device whose noise reaches a held node with less than this share of the power that it puts
# into its main node is left out there. In the ring's decks the leaks through gate and junction
# capacitance sit at 1e-5 of it and below.
SIGNIFICANT = 1e-3
# a correlation read further than this outside -1 to +1 is a sum that does not fit its outputs
CORRELATION_SLACK = 0.2


def output_correlations(amplitudes, summed):
    """Each output's correlation with one device's largest output: 1 for the largest, the real
    part of the coherence for one other output above SIGNIFICANT of its power, and 0 for the rest.

    amplitudes has shape (outputs, ...) in A/sqrt(Hz) over any points and frequencies, summed the
    amplitude of all outputs' sum over the same, from which the cross term follows. A current
    between two held nodes leaves one and enters the other, so its sum cancels: -1. A device that
    reaches its nodes through capacitance reads between. Three outputs or more can't be told
    apart by one sum, and fail."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    summed = np.asarray(summed, dtype=float)
    if amplitudes.ndim < 1 or summed.shape != amplitudes.shape[1:]:
        raise ValueError(f"the sum has shape {summed.shape}, the outputs {amplitudes.shape}")
    power = np.sum(amplitudes.reshape(amplitudes.shape[0], -1) ** 2, axis=1)
    found = np.zeros(power.size)
    if not np.any(power > 0):
        return found
    main = int(np.argmax(power))
    found[main] = 1.0
    others = [k for k in range(power.size) if k != main and power[k] >= SIGNIFICANT * power[main]]
    if not others:
        return found
    if len(others) > 1:
        raise ValueError(f"noise reaches {len(others) + 1} held nodes, whose correlations one sum can't tell apart")
    other = others[0]
    cross = float(np.sum(summed ** 2 - np.sum(amplitudes ** 2, axis=0)) / 2)
    scale = float(np.sum(amplitudes[main] * amplitudes[other]))
    correlation = cross / scale if scale > 0 else math.nan
    if not abs(correlation) <= 1 + CORRELATION_SLACK:
        raise ValueError(f"the sum gives a correlation of {correlation:.3g} between two outputs, outside -1 to +1")
    found[other] = float(np.clip(correlation, -1.0, 1.0))
    return found


class RingNoise(NamedTuple):
    """Each device's short-circuit noise into the held nodes (n1, n2, n3, vring) at each bias
    point: white in A^2/Hz at the ring's frequency and flicker K in A^2, shape (points,
    devices, 4), with each output's correlation (devices, 4) near the ring's frequency and in the
    flicker band, and each device's group. start_gap is the largest difference of a frozen
    point's bias lines from the transient's (volts)."""

    phases: np.ndarray
    devices: tuple
    groups: tuple
    white_correlation: np.ndarray
    flicker_correlation: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    start_gap: float


# The integral DAC and the bias reach the ring through vring, and their noise is taken with the
# loop's own spectrum there (integral_dac), so the ring's decks leave them out. The controls are
# the deck's 50 ohm drives, which stand in for the logic's outputs.
LEFT_OUT = ("idac", "bias", "controls")


def ring_nodes(header, netlist, folder, name, band, code, samples, frequency_hz, starts):
    """Noise of every device into the ring's nodes and its supply at each bias point of the cycle.

    samples hold each point's phase and the held voltages of n1, n2, n3 and vring, starts every
    node's voltage at the same instants of the transient, which each point's deck starts from.
    Returns a RingNoise."""
    if len(samples) != SAMPLES or len(starts) != SAMPLES:
        raise ValueError(f"{len(samples)} samples and {len(starts)} starts, {SAMPLES} of each expected")
    points = [_sample(sample, k) for k, sample in enumerate(samples)]
    frequency_hz = float(frequency_hz)
    if not LOWEST < frequency_hz < HIGHEST:
        raise ValueError(f"the ring's frequency {frequency_hz:.4g} Hz is outside the noise sweep")
    folder = Path(folder)

    # one deck a point, each with its own start
    spectra, gaps = [], []
    for k, (point, start) in enumerate(zip(points, starts)):
        lines = _frozen_deck(header, netlist, band, code, {node: point[node] for node in HELD}, HELD, f"{name}_{k}", start)
        lines += [".control", "set filetype=binary"] + _op_check()
        raws = {output: folder / f"{name}_{k}_{output}.raw" for output in OUTPUTS}
        for output, raw in raws.items():
            raw.unlink(missing_ok=True)
            lines += _noise_lines(output, raw.name, source="n1" if output == SUM else None)
        lines += [".endc", ".end"]
        gaps.append(start_gap(spice.run("\n".join(lines) + "\n", folder, f"{name}_{k}", minutes=1), start))
        spectra.append({output: _read_devices(raw) for output, raw in raws.items()})
        for raw in raws.values():
            raw.unlink()

    frequency = spectra[0][HELD[0]][0]
    for entry in spectra:
        for found, _ in entry.values():
            if found.shape != frequency.shape or not np.allclose(found, frequency):
                raise ValueError(f"{name}: the noise runs do not share one frequency sweep")
    devices = sorted({device for entry in spectra for _, found in entry.values() for device in found
                      if ringdeck.group_of(device) not in LEFT_OUT})
    if not devices:
        raise ValueError(f"{name}: no device of the ring's blocks in the noise runs")
    zero = np.zeros_like(frequency)
    amplitude = np.array([[[entry[output][1].get(device, zero) for output in OUTPUTS] for device in devices]
                          for entry in spectra])

    # correlations within half a decade of the ring's frequency, and over the flicker band
    near = np.abs(np.log10(frequency / frequency_hz)) <= 0.5
    low = (frequency >= FLICKER_BAND[0]) & (frequency <= FLICKER_BAND[1])
    shape = (len(devices), len(HELD))
    white_correlation, flicker_correlation = np.zeros(shape), np.zeros(shape)
    white, flicker = np.zeros((SAMPLES, *shape)), np.zeros((SAMPLES, *shape))
    for d, device in enumerate(devices):
        outputs = np.moveaxis(amplitude[:, d, :len(HELD)], 1, 0)
        try:
            white_correlation[d] = output_correlations(outputs[..., near], amplitude[:, d, len(HELD)][..., near])
            flicker_correlation[d] = output_correlations(outputs[..., low], amplitude[:, d, len(HELD)][..., low])
        except ValueError as error:
            raise ValueError(f"{name}, {device}: {error}") from None
        for o in range(len(HELD)):
            for k in range(SAMPLES):
                source = white_and_flicker(frequency, amplitude[k, d, o] ** 2, frequency_hz)
                white[k, d, o], flicker[k, d, o] = source.white, source.flicker
    groups = tuple(ringdeck.group_of(device) for device in devices)
    return RingNoise(np.array([point["phase"] for point in points]), tuple(devices), groups, white_correlation,
                     flicker_correlation, white, flicker, max(gaps))


# Integral DAC and bias

DAC_GROUPS = ("idac_base", "idac_cells", "idac_cascode", "bias", "bias_filter")


def dac_group(device):
    """The integral DAC's and the bias's noise groups, None for every other block's device."""
    parts = device.lower().split(".")
    block = ringdeck.group_of(device)
    leaf = parts[-1]
    if block == "bias":
        return "bias_filter" if leaf == "rf" else "bias"
    if block != "idac":
        return None
    if leaf == "npb":
        return "idac_base"
    if leaf in ("npk", "npr", "nnd", "nnc", "npc"):
        return "idac_cascode"
    if re.fullmatch(r"(ru|rb|nsu|nsb|nnu|npw|nne|npe)\d+", leaf):
        return "idac_cells"
    raise ValueError(f"{device} belongs to no integral DAC group")


def integral_dac(header, netlist, folder, name, band, code, vring, start):
    """Noise current into the ring supply, held at vring, from the integral DAC and the bias.

    Every other node starts at its voltage in `start`, the running cycle's average. Returns
    {group: Source} for DAC_GROUPS and total, each group's white being its flat level below its
    pole (lowpass_fit), with the poles in Hz under "pole_hz" and under "spectrum" the pair
    (frequency, {group: A^2/Hz array}, total included), and under "start_gap" the largest
    difference in volts of its bias lines from the start. The ring's own devices are counted at
    its nodes."""
    vring = float(vring)
    if not math.isfinite(vring) or vring <= 0:
        raise ValueError(f"vring must be a positive voltage, got {vring}")
    folder = Path(folder)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    lines = _frozen_deck(header, netlist, band, code, {"vring": vring}, ("vring",), name, start)
    # The loop integrates this spectrum through its poles, so it is read finely.
    lines += [".control", "set filetype=binary"] + _op_check() + _noise_lines("vring", raw.name, DAC_PER_DECADE)
    lines += [".endc", ".end"]
    gap = start_gap(spice.run("\n".join(lines) + "\n", folder, name, minutes=2), start)

    frequency, groups = _read_group_spectra(raw, lambda device: dac_group(device) or "elsewhere")
    groups.pop("elsewhere", None)
    for group in DAC_GROUPS:
        if group not in groups:
            raise ValueError(f"{raw}: no device of group {group}")
    sources, poles = {}, {}
    for group in DAC_GROUPS:
        white, coefficient, poles[group] = lowpass_fit(frequency, groups[group])
        sources[group] = Source(white, coefficient)
    sources[TOTAL] = total(sources.values())
    groups[TOTAL] = sum(groups.values())
    return sources | {"pole_hz": poles, "spectrum": (frequency, groups), "start_gap": gap}


# Edge jitter

# A white noise current of one-sided density S_i, integrated over the output's transition time
# t_edge, leaves a charge error of variance S_i * t_edge / 2 on the output node. The current I
# that charges the node at the crossing turns it into a time error:
#   sigma_t = sqrt(S_i * t_edge / 2) / I
EDGE_WHITE_HZ = 1e9
EDGE_RAMP = 20e-12
EDGE_STEP = "0.5p"


class EdgePiece(NamedTuple):
    """One stage of an edge: noise density in A^2/Hz, charging current in A, 20-80% time in s,
    and its jitter in s rms."""

    node: str
    density: float
    current: float
    edge_seconds: float
    jitter: float


def edge_jitter(density, current, edge_seconds):
    """White time jitter in seconds rms of one edge, from the formula above."""
    for value, label in ((density, "density"), (current, "current"), (edge_seconds, "edge time")):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"the {label} must be finite and not negative, got {value}")
    if current <= 0:
        raise ValueError("no charging current at the crossing")
    return math.sqrt(density * edge_seconds / 2) / current


def _ramp(points):
    return " ".join(f"{moment:.5e} {{vdd*{level}}}" for moment, level in points)


def _clock(start, period, cycles, ramp=EDGE_RAMP):
    points = [(0.0, 0)]
    for k in range(cycles):
        rise = start + k * period
        points += [(rise - ramp / 2, 0), (rise + ramp / 2, 1), (rise + period / 2 - ramp / 2, 1), (rise + period / 2 + ramp / 2, 0)]
    return points


def _tdc_outputs():
    return " ".join(f"q{k}" for k in range(15, -1, -1))


def _edge_benches(ring_swing, ring_hz):
    """Benches as (circuit with drive and load, stop time, edges). Each edge is (whether its stages
    form a chain, each one's edge before the next, or work side by side, and its stages as
    (output node, its input nodes, True for a rising edge))."""
    tdc_front = [
        f"Vref ref_source 0 pwl({_ramp([(0, 0), (40e-12, 0), (60e-12, 1)])})",
        "Rref ref_source ref_in {50*res_scale}",
        "Cref ref_in 0 {20f*cap_scale}",
        "Xrefbuf vdd 0 ref_in ref refbuf",
        "* the logic's clock load on ref, which slows REF's edge at the TDC",
        "Cclock ref 0 10f",
        f"Vdiv div_source 0 pwl({_ramp([(0, 0), (50e-12, 0), (70e-12, 1)])})",
        "Rdiv div_source div_in {50*res_scale}",
        "Cdiv div_in 0 {20f*cap_scale}",
        "Ndp1 div_mid div_in vdd vdd pmos_lvt l=20n nfin=2",
        "Ndn1 div_mid div_in 0 0 nmos_lvt l=20n nfin=2",
        "Ndp2 div div_mid vdd vdd pmos_lvt l=20n nfin=4",
        "Ndn2 div div_mid 0 0 nmos_lvt l=20n nfin=4",
        "Cdiv1 div_mid 0 {wire_cap}",
        "Cdiv2 div 0 {wire_cap}",
        f"Xtdc vdd 0 ref div {_tdc_outputs()} lead tdc",
    ]
    period = 1 / ring_hz
    restorer = [
        f"Vring ring_source 0 sin({ring_swing / 2:.6g} {ring_swing / 2:.6g} {ring_hz:.6g})",
        "Rring ring_source n1 {50*res_scale}",
        "Cring n1 0 {105f*cap_scale}",
        "Xdiv vdd 0 n1 clk_div restore",
        "Xpre vdd 0 clk_div low pre_out prescaler",
        "Ccounters pre_out 0 {1f*cap_scale}",
        "Vlow low 0 0",
    ]
    prescaler = [
        f"Vclk clk_source 0 pwl({_ramp(_clock(20e-12, period, 10, ramp=0.3 * period))})",
        "Rclk clk_source clk_div {50*res_scale}",
        "Cclk clk_div 0 {wire_cap}",
        "Xpre vdd 0 clk_div low pre_out prescaler",
        "Ccounters pre_out 0 {1f*cap_scale}",
        "Vlow low 0 0",
    ]
    return [
        (tdc_front, 100e-12, {
            "ref_buffer": (True, [("xrefbuf.a", ("ref_in",), False), ("ref", ("xrefbuf.a",), True)]),
            "tdc_first_tap": (False, [("xtdc.a0", ("div",), False), ("xtdc.b0", ("div",), True)]),
        }),
        (restorer, 20e-12 + 4 * period, {
            "restorer": (True, [("xdiv.y", ("xdiv.x",), False), ("clk_div", ("xdiv.y",), True)]),
        }),
        (prescaler, 20e-12 + 6 * period, {
            "prescaler": (True, [("xpre.q2b", ("clk_div", "xpre.b2"), True), ("xpre.q2", ("xpre.q2b",), False),
                                 ("pre_out", ("xpre.q2",), True)]),
        }),
    ]


def _edge_times(time, wave, vdd, end, rising):
    """The mid-rail crossing of wave in the given direction last before end, and the 20-80% time
    of that transition."""
    sign = 1 if rising else -1
    signal = sign * (wave - vdd / 2)
    passes = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0) & (time[1:] <= end))
    if not passes.size:
        raise spice.SimulationError(f"no {'rising' if rising else 'falling'} mid-rail crossing before {end:.4g} s")
    k = passes[-1]
    moment = time[k] + (time[k + 1] - time[k]) * signal[k] / (signal[k] - signal[k + 1])
    low, high = sign * (0.2 * vdd - vdd / 2), sign * (0.8 * vdd - vdd / 2)
    if not rising:
        low, high = high, low
    before = np.flatnonzero((signal[:-1] < low) & (signal[1:] >= low) & (time[:-1] < moment))
    after = np.flatnonzero((signal[:-1] < high) & (signal[1:] >= high) & (time[1:] > moment))
    if not before.size or not after.size:
        raise spice.SimulationError(f"the edge at {moment:.4g} s does not swing from 20% to 80% of the supply")

    def cross(k, level):
        return time[k] + (time[k + 1] - time[k]) * (level - signal[k]) / (signal[k + 1] - signal[k])

    return moment, cross(after[0], high) - cross(before[-1], low)


def _bench_edges(header, netlist, folder, name, circuit, stop, spec):
    folder = Path(folder)
    stages = [(edge, *stage) for edge, (_, edge_stages) in spec.items() for stage in edge_stages]
    nodes = list(dict.fromkeys(node for _, output, inputs, _ in stages for node in (output, *inputs)))
    head = [f"* {name}", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}"] + circuit

    # transient, every node written for the frozen decks' start
    record = folder / f"{name}_tran.raw"
    record.unlink(missing_ok=True)
    deck = head + [".options method=trap rshunt=1e9", f".tran {EDGE_STEP} {stop:.5e} 0 {EDGE_STEP}", ".save all",
                   ".control", "set filetype=binary", "run", f"write {record.name}", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, f"{name}_tran", minutes=1)
    if not record.is_file():
        raise spice.SimulationError(f"{record} was not written")
    vectors = read_raw(record)
    table = {vector_name.lower(): values for vector_name, values in vectors}
    time = np.asarray(vectors[0][1], dtype=float)
    if time[-1] < stop * 0.999:
        raise spice.SimulationError(f"{name}_tran stopped at {time[-1]:.4g} s of {stop:.4g} s")
    keep = later_of_repeats(time)
    time = time[keep]
    wave = {}
    for node in ["vdd"] + nodes:
        if f"v({node})" not in table:
            raise spice.SimulationError(f"{record} holds no v({node})")
        wave[node] = np.asarray(table[f"v({node})"], dtype=float)[keep]
    vdd = float(np.median(wave["vdd"]))

    # crossings, each chain's last stage first
    moments, ramps = {}, {}
    for edge, (chain, edge_stages) in spec.items():
        end = stop
        for output, _, rising in reversed(edge_stages):
            moments[output], ramps[output] = _edge_times(time, wave[output], vdd, end if chain else stop, rising)
            end = moments[output]
    starts, _ = snapshot(vectors, [moments[output] for _, output, _, _ in stages])
    record.unlink()

    # frozen at each stage's crossing, every other node started where the transient had it
    label = {node: f"h{k}" for k, node in enumerate(nodes)}
    # 1 Mohm on every node of the TDC's bench: at ss_hot its gate-load devices, whose drains,
    # sources and bulks all sit on vss, left the operating point singular at 1 Gohm. The shunts'
    # own noise, 4kT/R, is five decades below a stage's. Elsewhere 1 Mohm would load the
    # restorer's 2 Mohm self-bias, so those benches keep 1 Gohm.
    shunt = "1e6" if any(line.startswith("Xtdc ") for line in circuit) else "1e9"
    found = {}
    for k, ((_, output, _, _), start) in enumerate(zip(stages, starts)):
        frozen = head + [f".options rshunt={shunt}"]
        frozen += [f"V{label[node]} {node} 0 {start[node]:.9g}" for node in nodes]
        frozen += [f"Hs{label[output]} s{label[output]} 0 V{label[output]} 1", f"Iin{label[output]} 0 {output} dc 0 ac 1"]
        frozen += nodeset_lines(start, nodes + ["vdd"])
        raw = folder / f"{name}_{k}.raw"
        raw.unlink(missing_ok=True)
        frozen += [".control", "op", f"let charging{k} = i(v{label[output]})", f"print charging{k}", "destroy all",
                   f"noise v(s{label[output]}) Iin{label[output]} dec {PER_DECADE} {LOWEST:g} {HIGHEST:g} 1",
                   "setplot noise1", f"write {raw.name}", "destroy all", ".endc", ".end"]
        found |= spice.values(spice.run("\n".join(frozen) + "\n", folder, f"{name}_noise_{k}", minutes=0.5))

    pieces = {edge: [] for edge in spec}
    for k, (edge, output, _, _) in enumerate(stages):
        (current,) = spice.need(found, f"charging{k}")
        raw = folder / f"{name}_{k}.raw"
        if not raw.is_file():
            raise spice.SimulationError(f"{raw} was not written")
        try:
            frequency, devices = contributions(read_raw(raw))
        except ValueError as error:
            raise ValueError(f"{raw}: {error}") from None
        density = density_at(frequency, sum(values ** 2 for values in devices.values()), EDGE_WHITE_HZ)
        current = abs(current)
        pieces[edge].append(EdgePiece(output, density, current, ramps[output], edge_jitter(density, current, ramps[output])))
    return pieces


def edges(header, netlist, folder, name, ring_swing=0.38, ring_hz=6e9):
    """White jitter per edge in seconds rms of the REF buffer, the TDC's first tap, the restorer
    and the prescaler, each the root sum of squares of its stages.

    Returns ({edge: seconds}, {edge: [EdgePiece, ...]}). The restorer is driven by a sine of
    ring_swing volts peak to peak at ring_hz, and the prescaler by a clock of that frequency."""
    pieces = {}
    for k, (circuit, stop, spec) in enumerate(_edge_benches(ring_swing, ring_hz)):
        pieces |= _bench_edges(header, netlist, folder, f"{name}_{k}", circuit, stop, spec)
    jitter = {edge: math.sqrt(sum(piece.jitter ** 2 for piece in edge_pieces)) for edge, edge_pieces in pieces.items()}
    return jitter, pieces
