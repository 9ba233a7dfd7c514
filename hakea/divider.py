"""Duty, edge rate and edge counts of clock and divider waveforms."""

import numpy as np

from hakea.edges import crossings


def _pair(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be flat arrays of the same length, at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform has a non-finite sample")
    return time, value


def duty_pct(time, value, level, hysteresis=0.0, start=0.0):
    """Mean high time over the whole cycles after `start`, in percent of each cycle."""
    time, value = _pair(time, value)
    rises = crossings(time, value, level, hysteresis, "rising")
    falls = crossings(time, value, level, hysteresis, "falling")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising edges after {start:g} s, at least 3 are needed")
    periods = np.diff(rises)
    odd = np.flatnonzero(np.abs(periods / np.median(periods) - 1) > 0.25)
    if odd.size:
        raise ValueError(f"the cycle at {rises[odd[0]]:g} s is {periods[odd[0]] / np.median(periods):.3g} periods long, "
                         "so an edge is missing or extra")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between the rising edges at {begin:g} and {end:g} s")
        shares.append((inside[0] - begin) / (end - begin))
    return 100 * float(np.mean(shares))


def transitions(time, value, low, high, direction="rising", start=0.0):
    """Time of each full swing between `low` and `high` (a 20-80% edge when they are 0.2 and 0.8 of the swing)."""
    time, value = _pair(time, value)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    hysteresis = 0.25 * (high - low)
    first, last = (low, high) if direction == "rising" else (high, low)
    ends = crossings(time, value, last, hysteresis, direction)
    begins = crossings(time, value, first, hysteresis, direction)
    ends = ends[ends >= start]
    found = []
    for end in ends:
        before = begins[begins <= end]
        if before.size == 0:
            continue
        found.append(end - before[-1])
    if not found:
        raise ValueError(f"no {direction} edge from {first} to {last} after {start:g} s")
    return np.array(found)


def counts_between(clock, marks):
    """Number of clock edges in each interval (marks[k], marks[k+1]]."""
    clock = np.asarray(clock, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise ValueError(f"{marks.size} marks, at least 2 are needed to count between them")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(clock) <= 0):
        raise ValueError("edge times must increase")
    index = np.searchsorted(clock, marks, side="right")
    return np.diff(index)


def window_counts(clock, marks, windows, guard=0.0):
    """The count of the first whole interval between marks inside each window (begin, end).

    The interval starts at the first mark later than `guard` after the window begins, so a setting
    changed at the window's start has reached the counter. A window gives None when it holds fewer
    than two such marks.
    """
    marks = np.asarray(marks, dtype=float)
    found = []
    for begin, end in windows:
        inside = marks[(marks > begin + guard) & (marks <= end)]
        found.append(int(counts_between(clock, inside[:2])[0]) if inside.size >= 2 else None)
    return found


def phase_spread(edges, clock):
    """Peak-to-peak spread, in seconds, of the edges' delay after the clock, modulo the clock period."""
    edges = np.asarray(edges, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if edges.size < 2 or clock.size < 3:
        raise ValueError("need at least 2 edges and 3 clock edges")
    period = float(np.median(np.diff(clock)))
    index = np.searchsorted(clock, edges, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an edge comes before the first clock edge")
    phase = ((edges - clock[index]) / period) % 1.0
    # turn the circle at its widest gap, so edges near a whole period stay together
    order = np.sort(phase)
    gaps = np.diff(np.append(order, order[0] + 1))
    cut = order[(np.argmax(gaps) + 1) % order.size]
    turned = (phase - cut) % 1.0
    return float((turned.max() - turned.min()) * period)


def worst_offset(values, target):
    """Largest |value - target| of a list."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values - target)))


def divides_by(clock, output, ratio, least=4):
    """True when every interval between output edges holds exactly `ratio` clock edges, over at least `least` intervals."""
    output = np.asarray(output, dtype=float)
    if output.size < least + 1:
        return False
    return bool(np.all(counts_between(clock, output) == ratio))


def count_errors(ratios, counts):
    """Number of ratios whose measured count differs; a missing count (None) is an error."""
    if len(ratios) != len(counts):
        raise ValueError(f"{len(ratios)} ratios but {len(counts)} counts")
    return sum(1 for ratio, count in zip(ratios, counts) if count is None or count != ratio)


def transistors(netlist_text, cells):
    """Devices (lines starting with N) inside the named subcircuits of a netlist."""
    count, inside, seen = 0, False, set()
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] in cells
            if inside:
                seen.add(words[1])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            count += 1
    missing = set(cells) - seen
    if missing:
        raise ValueError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    return count


def supply_power_mw(time, current, vdd, start=0.0):
    """Mean power in mW drawn from a supply source after `start`; ngspice gives a source's current as negative when it delivers."""
    time, current = _pair(time, current)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than 2 samples after {start:g} s")
    time, current = time[keep], current[keep]
    return float(-np.trapezoid(current, time) / (time[-1] - time[0]) * vdd * 1e3)


def transient_lines(step, stop, vectors, path):
    """Deck lines from the .tran card on: a run from the initial conditions with steps of at most
    `step`, which keeps only `vectors` and writes them to `path`."""
    vectors = list(vectors)
    if not vectors or any(not isinstance(name, str) or not name or len(name.split()) != 1 for name in vectors):
        raise ValueError(f"vectors must be one or more names without spaces, got {vectors!r}")
    if not 0 < step < stop:
        raise ValueError(f"a transient needs 0 < step < stop, got step {step!r} and stop {stop!r}")
    names = " ".join(vectors)
    return [f".tran {step} {stop} 0 {step} uic", f".save {names}", ".control", "run",
            f"wrdata {path} {names}", ".endc", ".end"]
