"""TDC measurements: mismatch draws on a netlist, code reading, threshold search and statistics."""

import math
import re

import numpy as np

BITS = 16
ZERO_ONES = 8

# The logic's clock load on ref beside the TDC: its clock tree's root and the wire to it, the load
# that the datasheet gives for ref (refbuf is sized for 12 fF of TDC and logic clock together)
LOGIC_CLOCK_LOAD = 10e-15


class MeasurementError(ValueError):
    """Input that a measurement cannot use: garbled, missing or inconsistent."""


class NoBracket(MeasurementError):
    """Every probe so far lies on one side of a boundary."""


# netlist handling

def _logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s\$$|;", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    cells, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
        else:
            raise MeasurementError(f"line outside any .subckt: {line[:60]}")
    if current is not None:
        raise MeasurementError(f".subckt {current} has no .ends")
    if not cells:
        raise MeasurementError("no .subckt in the netlist")
    return cells


def _expand(cells, name, prefix, mapping, depth=0):
    """Body of one cell with every X instance of a known cell expanded into plain lines."""
    if depth > 10:
        raise MeasurementError(f"subcircuit {name} nests too deep")
    ports, body = cells[name]
    out = []

    def net(node):
        key = node.lower()
        if key in mapping:
            return mapping[key]
        if key in ("0", "gnd"):
            return key
        return f"{prefix}{key}" if prefix else node

    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            target = words[-1].lower()
            if target not in cells:
                out.append(" ".join([words[0]] + [net(word) for word in words[1:-1]] + [words[-1]]))
                continue
            inner_ports = cells[target][0]
            nodes = words[1:-1]
            if len(nodes) != len(inner_ports):
                raise MeasurementError(f"{words[0]} gives {len(nodes)} nodes to {target}, which has {len(inner_ports)}")
            inner = {port: net(node) for port, node in zip(inner_ports, nodes)}
            out += _expand(cells, target, f"{prefix}{words[0].lower()[1:]}_", inner, depth + 1)
        elif kind in "NCR":
            count = 4 if kind == "N" else 2
            nodes = [net(word) for word in words[1:1 + count]]
            label = words[0][1:]
            out.append(" ".join([f"{kind}{prefix}{label}" if prefix else words[0]] + nodes + words[1 + count:]))
        else:
            raise MeasurementError(f"cannot flatten line: {line[:60]}")
    return out


def flatten(text):
    """The netlist with each subcircuit's X instances of other known subcircuits expanded.

    Cells that are used inside another cell are dropped, so every device line that is left stands
    for exactly one device when the top cells are placed once."""
    cells = parse_subcircuits(text)
    used = set()
    for ports, body in cells.values():
        for line in body:
            if line[0].upper() == "X" and line.split()[-1].lower() in cells:
                used.add(line.split()[-1].lower())
    out = []
    for name, (ports, body) in cells.items():
        if name in used:
            continue
        out.append(f".subckt {name} {' '.join(ports)}")
        out += _expand(cells, name, "", {})
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def device_lines(text):
    """Indices of the FinFET lines (names starting with N) in a flattened netlist."""
    lines = text.splitlines()
    return [k for k, line in enumerate(lines) if re.match(r"\s*N\S+\s", line)]


def with_mismatch(text, sigma, seed):
    """Flattened netlist with delvtrand drawn from N(0, sigma) on every device, and the draws."""
    if not sigma > 0:
        raise MeasurementError(f"mismatch sigma must be positive, got {sigma}")
    lines = flatten(text).splitlines()
    rows = device_lines("\n".join(lines))
    if not rows:
        raise MeasurementError("the netlist has no devices")
    draws = np.random.default_rng(seed).normal(0.0, sigma, len(rows))
    for row, value in zip(rows, draws):
        if "delvtrand" in lines[row].lower():
            raise MeasurementError(f"device already has delvtrand: {lines[row][:60]}")
        lines[row] += f" delvtrand={value:.6e}"
    return "\n".join(lines) + "\n", draws


# operating points

def flat_node(name):
    """A node of the hierarchical deck under its name in the flattened netlist.

    xtdc.xs0.tail becomes xtdc.s0_tail, as flatten() prefixes each expanded instance's nets."""
    parts = name.lower().split(".")
    if not all(parts):
        raise MeasurementError(f"node name {name!r} has an empty level")
    inner = parts[1:-1]
    if any(len(part) < 2 or part[0] != "x" for part in inner):
        raise MeasurementError(f"node name {name!r} passes through a level that is not an instance")
    if not inner:
        return ".".join(parts)
    return f"{parts[0]}." + "".join(f"{part[1:]}_" for part in inner) + parts[-1]


def initial_solution(log):
    """{node: volts} from the initial transient solution that ngspice prints, branches left out."""
    lines = log.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise MeasurementError("the log holds no initial transient solution")
    rows = iter(lines[start + 1:])
    if not any(line.split() == ["Node", "Voltage"] for line in rows):
        raise MeasurementError("the initial transient solution has no node table")
    found = {}
    for line in rows:
        words = line.split()
        if words == ["----", "-------"]:
            continue
        if not words:
            break
        if len(words) != 2:
            raise MeasurementError(f"unreadable initial solution line: {line[:60]}")
        try:
            volts = float(words[1])
        except ValueError:
            raise MeasurementError(f"unreadable initial solution line: {line[:60]}")
        if not np.isfinite(volts):
            raise MeasurementError(f"initial solution of {words[0]} is {volts}")
        if not words[0].endswith("#branch"):
            found[words[0]] = volts
    if not found:
        raise MeasurementError("the initial transient solution lists no node")
    return found


def nodeset_lines(solution, card=".nodeset"):
    """.nodeset lines that start an operating point's search from a known one, or with
    card=".ic", lines that hold each node there while the operating point is found and let it go
    when the transient starts."""
    if card not in (".nodeset", ".ic"):
        raise ValueError(f"unknown card {card}")
    lines = []
    for node, volts in solution.items():
        if not np.isfinite(volts):
            raise MeasurementError(f"nodeset of {node} is {volts}")
        lines.append(f"{card} v({node})={volts:.6e}\n")
    return "".join(lines)


def missing_nodesets(log):
    """Nodes that ngspice found no net for when it read the .nodeset or .ic lines."""
    return re.findall(r"(?:Nodeset|IC) on non-existent node - (\S+?),? ignored", log)


# codes

def read_code(levels, vdd):
    """(q15..q0 as a string, ones) from the 16 output voltages q0..q15 at a read time.

    A level between 20% and 80% of vdd is not a logic level and fails."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (BITS,) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"need {BITS} finite output levels, got {levels.shape}")
    low, high = 0.2 * vdd, 0.8 * vdd
    middle = (levels > low) & (levels < high)
    if middle.any():
        bad = ", ".join(f"q{k}={levels[k]:.3f}" for k in np.nonzero(middle)[0])
        raise MeasurementError(f"outputs not at a logic level: {bad}")
    bits = levels >= high
    return "".join("1" if bit else "0" for bit in bits[::-1]), int(bits.sum())


def error_code(ones):
    """The logic's error e = 8 - ones (a late DIV gives a positive e)."""
    if not 0 <= ones <= BITS:
        raise MeasurementError(f"ones count {ones} outside 0..{BITS}")
    return ZERO_ONES - ones


# threshold search

def boundary(offsets, ones, level):
    """Bracket (below, above) of the offset where the ones count first reaches `level`.

    offsets are REF-minus-DIV times (DIV early is positive, so ones grow with offset). below is the
    largest probed offset with fewer ones, above the smallest with at least `level`. A probe order
    that disagrees (a reading of `level` or more below a reading under it) fails, as does a side
    with no probe."""
    offsets = np.asarray(offsets, dtype=float)
    ones = np.asarray(ones)
    if offsets.shape != ones.shape or offsets.ndim != 1 or offsets.size == 0:
        raise MeasurementError("offsets and ones must be equal, non-empty lists")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("offsets must be finite")
    under = offsets[ones < level]
    over = offsets[ones >= level]
    if under.size == 0 or over.size == 0:
        raise NoBracket(f"no bracket for {level} ones: probes lie on one side")
    below, above = under.max(), over.min()
    if below >= above:
        raise MeasurementError(f"readings for {level} ones are not monotonic ({below:.3g} >= {above:.3g})")
    return below, above


def zero_centre(offsets, ones):
    """Centre of code zero (8 ones) from probes: the mean of its two boundaries' bracket midpoints,
    and the half-width of the uncertainty."""
    low = boundary(offsets, ones, ZERO_ONES)
    high = boundary(offsets, ones, ZERO_ONES + 1)
    centre = (sum(low) + sum(high)) / 4
    return centre, ((low[1] - low[0]) + (high[1] - high[0])) / 4


def step_size(offsets, ones, levels):
    """Mean step between the thresholds of consecutive ones counts over `levels` (a slope fit)."""
    levels = list(levels)
    if len(levels) < 2:
        raise MeasurementError("need at least two thresholds for a step")
    points = [sum(boundary(offsets, ones, level)) / 2 for level in levels]
    slope = np.polyfit(levels, points, 1)[0]
    if not slope > 0:
        raise MeasurementError(f"thresholds do not increase with the code (slope {slope:.3g})")
    return slope


def next_probes(estimate, offsets, ones, level, half_step):
    """Up to two more probes for one boundary, or none once it is bracketed within 2 half_steps.

    With no probe yet, the pair sits half_step either side of the estimate. With every probe on one
    side, the pair moves past the outermost probe. A wider bracket is split in thirds."""
    offsets = np.asarray(offsets, dtype=float)
    ones = np.asarray(ones)
    if offsets.size == 0:
        return [estimate - half_step, estimate + half_step]
    try:
        below, above = boundary(offsets, ones, level)
    except NoBracket:
        if np.all(ones < level):
            start = offsets.max() + half_step
        else:
            start = offsets.min() - 3 * half_step
        return [start, start + 2 * half_step]
    if above - below <= 2 * half_step * (1 + 1e-6):
        return []
    third = (above - below) / 3
    return [below + third, below + 2 * third]


def split_probes(estimate, offsets, ones, level, width, rounds_left=1, spacing=2.5e-12, spread=3, unread=()):
    """Probes for one boundary in the next run, or none once it is bracketed within `width`.

    A wider bracket is cut into equal parts, as few as still reach `width` within `rounds_left`
    runs, this one included: two (bisection) while the runs allow, more in the last ones. With no
    bracket yet, `spread` probes `spacing` apart sit around the estimate, moved past the outermost
    probe when every probe so far lies on one side. A probe that read no code (`unread`) lies on
    the threshold within a small fraction of `width`, so a bracket holding one is probed a quarter
    of `width` either side of it, where the same probe again would read nothing again."""
    if rounds_left < 1 or spread < 1 or not width > 0 or not spacing > 0:
        raise MeasurementError(f"a search needs rounds_left >= 1, spread >= 1, width > 0 and spacing > 0 "
                               f"(got {rounds_left}, {spread}, {width}, {spacing})")
    offsets = np.asarray(offsets, dtype=float)
    ones = np.asarray(ones)
    try:
        if offsets.size == 0:
            raise NoBracket("no probe yet")
        below, above = boundary(offsets, ones, level)
    except NoBracket:
        reach = spacing * (spread + 1) / 2
        centre = estimate
        if offsets.size and np.all(ones < level):
            centre = max(estimate, offsets.max() + reach)
        elif offsets.size:
            centre = min(estimate, offsets.min() - reach)
        return [centre + (k - (spread - 1) / 2) * spacing for k in range(spread)]
    if above - below <= width:
        return []
    inside = [point for point in unread if below < point < above]
    if inside:
        centre = min(inside, key=lambda point: abs(point - (below + above) / 2))
        return [point for point in (centre - width / 4, centre + width / 4) if below < point < above]
    parts = max(2, math.ceil(((above - below) / width) ** (1 / rounds_left) - 1e-9))
    part = (above - below) / parts
    return [below + k * part for k in range(1, parts)]


def check_readings(wanted, readings, tolerance):
    """The readings of one probe run as (offsets, ones) lists of the readable probes, and the
    offsets of the unreadable ones.

    A run must give one (port offset, ones) pair for each wanted offset, in order, with ones None
    where an output was not at a logic level (a probe within a fraction of a picosecond of a
    threshold). A missing or extra reading, an offset that is not finite or lies more than
    `tolerance` from the one wanted, or a ones count that is not a whole number 0 to 16 fails."""
    try:
        readings = list(readings)
    except TypeError:
        raise MeasurementError(f"the probe run gave {readings!r}, not a list of readings")
    if len(readings) != len(wanted):
        raise MeasurementError(f"{len(readings)} readings for {len(wanted)} probes")
    offsets, ones, unread = [], [], []
    for asked, reading in zip(wanted, readings):
        try:
            offset, count = reading
            offset = float(offset)
        except (TypeError, ValueError):
            raise MeasurementError(f"garbled reading {reading!r} for the probe at {asked * 1e12:.3f} ps")
        if not np.isfinite(offset) or abs(offset - asked) > tolerance:
            raise MeasurementError(f"the probe at {asked * 1e12:.3f} ps read a port offset of {offset!r} s")
        if count is None:
            unread.append(offset)
            continue
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or not 0 <= count <= BITS:
            raise MeasurementError(f"the probe at {asked * 1e12:.3f} ps read {count!r} ones")
        offsets.append(offset)
        ones.append(int(count))
    return offsets, ones, unread


def refine(probe, offsets, ones, estimates, width, rounds, spacing=2.5e-12, spread=3, tolerance=1e-12):
    """Bracket each boundary of `estimates` ({ones level: estimated offset}) within `width`.

    offsets and ones are the readings so far (a sweep's). Each round gathers the next probes of
    every boundary not yet narrow enough (split_probes), sorted, and hands them to probe(round,
    wanted), one run a round, which returns one (port offset, ones or None) a probe; at most
    `rounds` rounds run. A boundary that is not bracketed within `width` after them fails, and so
    does a garbled reading.
    Returns ({level: (below, above)}, the rounds run, the probes read and the unreadable ones)."""
    if rounds < 1:
        raise MeasurementError(f"a search needs at least one round, got {rounds}")
    offsets, ones, unread = list(offsets), list(ones), []
    read = unreadable = used = 0
    for round_ in range(rounds):
        wanted = []
        for level, estimate in sorted(estimates.items()):
            wanted += split_probes(estimate, offsets, ones, level, width, rounds - round_, spacing, spread, unread)
        wanted = sorted(float(point) for point in wanted)
        wanted = [point for k, point in enumerate(wanted) if k == 0 or point - wanted[k - 1] > 1e-15]
        if not wanted:
            break
        found, counts, missed = check_readings(wanted, probe(round_, wanted), tolerance)
        offsets += found
        ones += counts
        unread += missed
        read += len(wanted)
        unreadable += len(missed)
        used = round_ + 1
    brackets, open_ = {}, []
    for level in sorted(estimates):
        try:
            brackets[level] = boundary(offsets, ones, level)
        except NoBracket:
            open_.append(f"{level} ones not bracketed")
            continue
        below, above = brackets[level]
        if above - below > width:
            open_.append(f"{level} ones bracketed to {(above - below) * 1e12:.3f} ps")
    if open_:
        raise MeasurementError(f"after {used} of {rounds} rounds, wanted within {width * 1e12:.3f} ps: " + "; ".join(open_))
    return brackets, used, read, unreadable


# statistics

def static_error(offsets):
    """(mean, sigma, |mean| + 3 sigma) of zero-code offsets over mismatch draws."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("need at least two draws")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a draw has no finite offset")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def crossing(time, value, level, after, rising=True):
    """First time after `after` that value crosses level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more points")
    above = value >= level if rising else value <= level
    index = np.nonzero((time > after) & above)[0]
    index = index[index > 0]
    for k in index:
        if not above[k - 1]:
            step = value[k] - value[k - 1]
            return float(time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / step)
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g}")


def is_thermometer(word):
    """True for a q15..q0 word of ones from q0 up and zeros above them."""
    if len(word) != BITS or set(word) - {"0", "1"}:
        raise MeasurementError(f"not a {BITS}-bit word: {word!r}")
    ones = word.count("1")
    return word == "0" * (BITS - ones) + "1" * ones


def settled_after(time, waves, vdd, after, before):
    """Time of the last mid-supply crossing of any wave between after and before, or `after` where
    none crosses there."""
    time = np.asarray(time, dtype=float)
    window = (time > after) & (time < before)
    if not window.any():
        raise MeasurementError(f"no time points between {after:.4g} and {before:.4g}")
    last = after
    for wave in waves:
        values = np.asarray(wave, dtype=float)
        if values.shape != time.shape:
            raise MeasurementError("a wave and the time are not of one length")
        changes = np.nonzero(np.diff(np.sign(values[window] - vdd / 2)))[0]
        if changes.size:
            last = max(last, float(time[window][changes[-1] + 1]))
    return last
