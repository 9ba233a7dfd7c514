"""Oscillator frequency from simulated edges, and the code sweeps that the osc and loop benches run."""

from pathlib import Path

import numpy as np

from hakea import edges as edge_tools
from hakea.bias import window_mean
from hakea import spice

ROOT = Path(__file__).resolve().parent.parent
LEVEL = ROOT / "spice" / "levels" / "dco.sp"
BANDS = 16
CODES = 1024
UNARY = 31
BINARY = 5
MAGNITUDE = 6
EDGE = 20e-12
SOURCE_OHMS = 50


# Edge measurements

def window_edges(edges, start, stop, least=3):
    """Edge times inside [start, stop], at least `least` of them, evenly spaced within 1.5 periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("edge list is empty")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and strictly increasing")
    if not stop > start:
        raise ValueError(f"window stop {stop!r} is not after its start {start!r}")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise ValueError(f"{inside.size} edges between {start:.4g} s and {stop:.4g} s, {least} needed")
    interval = np.diff(inside)
    ratio = interval / np.median(interval)
    if np.any((ratio < 0.5) | (ratio > 1.5)):
        raise ValueError(f"uneven edges between {start:.4g} s and {stop:.4g} s: a missing or extra edge")
    return inside


def frequency(edges, start, stop):
    """Mean frequency in Hz of the rising edges inside a window: whole periods over their span."""
    inside = window_edges(edges, start, stop)
    return (inside.size - 1) / (inside[-1] - inside[0])


def ring_frequency(phases, start, stop):
    """Frequency of a ring from the rising edges of each of its phase differences in a window.

    The merged edges come three a period, so a window of 1.7 periods holds enough of them to
    check for a missing or extra edge. The period is the least-squares slope of edge time
    against edge count, with an intercept for each phase, so every edge counts and a phase
    with a single edge in the window does no harm.
    """
    if len(phases) < 2:
        raise ValueError("a ring frequency needs the edges of at least two phases")
    merged = np.sort(np.concatenate([np.asarray(edges, dtype=float) for edges in phases]))
    window_edges(merged, start, stop, least=len(phases) + 1)
    products = squares = 0.0
    for edges in phases:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges <= stop)]
        count = np.arange(inside.size) - (inside.size - 1) / 2
        products += float(count @ (inside - inside.mean())) if inside.size > 1 else 0.0
        squares += float(count @ count)
    if squares == 0:
        raise ValueError(f"no phase has two edges between {start:.4g} s and {stop:.4g} s")
    return squares / products


def tapered_frequency(phases, start, stop):
    """Frequency of a ring from each phase's periods in a window, weighted by a raised cosine
    across it. A slow periodic wander of the period (a few fs at 300 MHz at ff_cold) leaves a
    plain mean off by up to a part of the wander's last cycle, and the taper lets it fade at
    both ends instead."""
    if len(phases) < 2:
        raise ValueError("a ring frequency needs the edges of at least two phases")
    merged = np.sort(np.concatenate([np.asarray(edges, dtype=float) for edges in phases]))
    window_edges(merged, start, stop, least=2 * len(phases) + 1)
    weights = spans = 0.0
    for edges in phases:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges <= stop)]
        middles = (inside[1:] + inside[:-1]) / 2
        taper = np.sin(np.pi * (middles - start) / (stop - start)) ** 2
        weights += float(taper.sum())
        spans += float(taper @ np.diff(inside))
    if spans == 0:
        raise ValueError(f"no phase has two edges between {start:.4g} s and {stop:.4g} s")
    return weights / spans


def duty(rising, falling, start, stop, period=None):
    """Mean high time over period of a clock inside a window, from its rising and falling edges.

    With `period` given (the ring's own, measured on more edges) one high pulse in the window is
    enough, which a window of 1.7 periods always holds. Without it, each high time is taken
    over the rising-edge period that holds it.
    """
    falls = np.asarray(falling, dtype=float)
    if falls.ndim != 1 or falls.size == 0:
        raise ValueError("falling edge list is empty")
    if period is not None:
        if not period > 0:
            raise ValueError(f"period must be positive, got {period!r}")
        rises = np.asarray(rising, dtype=float)
        rises = rises[(rises >= start) & (rises <= stop)]
        highs = []
        for rise in rises:
            after = falls[(falls > rise) & (falls <= stop)]
            if after.size:
                if after[0] - rise > period:
                    raise ValueError(f"no falling edge within a period of the rising edge at {rise:.4g} s")
                highs.append((after[0] - rise) / period)
        if not highs:
            raise ValueError(f"no whole high pulse between {start:.4g} s and {stop:.4g} s")
        return float(np.mean(highs))
    rises = window_edges(rising, start, stop, least=2)
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if between.size != 1:
            raise ValueError(f"{between.size} falling edges between rising edges at {first:.4g} s and {second:.4g} s")
        highs.append((between[0] - first) / (second - first))
    return float(np.mean(highs))


def divider_errors(clock, divided, ratio, start, stop):
    """Periods of the divided clock inside a window that do not hold exactly `ratio` clock edges.

    The first divided period in the window is skipped, because a modulus change takes a cycle.
    """
    if ratio not in (4, 5):
        raise ValueError(f"the prescaler divides by 4 or 5, not {ratio!r}")
    outputs = window_edges(divided, start, stop, least=3)
    clock = np.asarray(clock, dtype=float)
    counts = [np.count_nonzero((clock >= first) & (clock < second))
              for first, second in zip(outputs[1:-1], outputs[2:])]
    if not counts:
        raise ValueError(f"too few divided edges between {start:.4g} s and {stop:.4g} s")
    return sum(count != ratio for count in counts)


def overlap_pct(bands):
    """Least overlap of adjacent bands as a percentage of a band's width.

    `bands` holds (slowest, fastest) in Hz for band codes 0 to 15, each measured at the integral
    DAC's ends. For each pair of adjacent codes the overlap is the length of the two ranges'
    intersection (negative for a gap: the faster band's bottom minus the slower band's top) and it
    is divided by the wider of the two ranges, so a pair reads the same in either order. The least
    pair is returned.
    """
    ranges = np.asarray(bands, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or ranges.shape[0] < 2:
        raise ValueError("bands must be a list of at least two (slowest, fastest) pairs")
    if not np.all(np.isfinite(ranges)) or np.any(ranges <= 0):
        raise ValueError("band frequencies must be finite and positive")
    if np.any(ranges[:, 1] <= ranges[:, 0]):
        raise ValueError("each band's fastest frequency must be above its slowest")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        common = min(high_a, high_b) - max(low_a, low_b)
        shares.append(100 * common / max(high_a - low_a, high_b - low_b))
    return float(min(shares))


# Codes to input bits

def integral_bits(code):
    """Levels of i_u30..i_u0 then i_b4..i_b0 for a 10-bit integral word."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ValueError(f"integral code must be a whole number 0 to {CODES - 1}, got {code!r}")
    unary = code >> BINARY
    bits = {f"i_u{k}": int(k < unary) for k in range(UNARY - 1, -1, -1)}
    bits |= {f"i_b{k}": (code >> k) & 1 for k in range(BINARY - 1, -1, -1)}
    return bits


def proportional_bits(code):
    """Levels of p6..p0 for a signed proportional code, -63 to 63, in sign and magnitude."""
    if not (isinstance(code, (int, np.integer)) and -63 <= code <= 63):
        raise ValueError(f"proportional code must be a whole number -63 to 63, got {code!r}")
    bits = {"p6": int(code < 0)}
    bits |= {f"p{k}": (abs(code) >> k) & 1 for k in range(MAGNITUDE - 1, -1, -1)}
    return bits


def band_bits(band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ValueError(f"band must be a whole number 0 to {BANDS - 1}, got {band!r}")
    return {f"band{k}": (band >> k) & 1 for k in range(3, -1, -1)}


PORTS = (["en"] + [f"band{k}" for k in range(3, -1, -1)] + [f"i_u{k}" for k in range(UNARY - 1, -1, -1)]
         + [f"i_b{k}" for k in range(BINARY - 1, -1, -1)] + [f"p{k}" for k in range(MAGNITUDE, -1, -1)])


# Decks

class Window:
    """One held setting of the sweep: band, integral code, proportional code and prescaler modulus."""

    def __init__(self, band, code, pcode=0, mc=0, length=3e-9, settle=0.7e-9):
        band_bits(band), integral_bits(code), proportional_bits(pcode)
        if mc not in (0, 1):
            raise ValueError(f"mc must be 0 or 1, got {mc!r}")
        if not settle < length:
            raise ValueError(f"a window of {length:.3g} s leaves no time after its {settle:.3g} s settle")
        self.band, self.code, self.pcode, self.mc = band, code, pcode, mc
        self.length, self.settle = length, settle
        self.start = self.stop = None

    def levels(self):
        return {"en": 1, "mc": self.mc} | band_bits(self.band) | integral_bits(self.code) | proportional_bits(self.pcode)


def _place(windows):
    time = 0.0
    for window in windows:
        window.start, window.stop = time, time + window.length
        time = window.stop
    return time


def _pwl(series, starts, vdd):
    # each change is a 20 ps ramp at the start of its window
    points = [f"0 {series[0] * vdd:.4g}"]
    for k in range(1, len(series)):
        if series[k] != series[k - 1]:
            points.append(f"{starts[k]:.6g} {series[k - 1] * vdd:.4g}")
            points.append(f"{starts[k] + EDGE:.6g} {series[k] * vdd:.4g}")
    return "pwl(" + " ".join(points) + ")"


PROBES = ["v(xdco.n1)", "v(xdco.n2)", "v(xdco.n3)", "v(clk_div)", "v(pre_out)", "v(buf_out)"]


SUPPLY_OHMS = 1.0


def supply_network(source="{vdd}", current=None):
    """The loop's supply: one source through 1 nH and 1 ohm to 200 pF on chip, onto node vdd.

    `current` starts the inductor at a known current for runs that skip the operating point.
    """
    start = "" if current is None else f" ic={current:.6e}"
    return [
        "* supply: one source through 1 nH and 1 ohm to 200 pF on chip",
        f"Vsupply supply 0 {source}",
        f"Lsupply supply supply_l 1n{start}",
        f"Rsupply supply_l vdd {SUPPLY_OHMS:g}",
        "Cdecap vdd 0 {200p*cap_scale}",
    ]


def sweep_deck(windows, max_step=3e-12, method="trap", network=False, rest=None, variant=0):
    """Transient deck that holds each window's codes in turn, with the ring's real loads.

    Every input bit comes from its own 50 ohm source with 20 ps edges. The ring drives its
    restorers, the prescaler (into 1 fF of counter clock gates) and the buffer into the 20 fF
    sampling switch. With `network` the supply comes through the loop's supply network instead
    of straight from the source. `rest` is the whole loop's rest state (node voltages under
    xdpll.xdco and the supply current), which the run then starts from in place of its own
    operating point. Returns the deck and its stop time.
    """
    if rest is not None and not network:
        raise ValueError("a sweep that starts from the loop's rest state needs the loop's supply network")
    supply = supply_network(current=rest and rest["current"]) if network else ["Vdd vdd 0 {vdd}"]
    return _deck("* dco sweep over band and DAC codes", windows, supply, PROBES, max_step, method,
                 start=rest_lines(rest) if rest else None, variant=variant)


def rest_lines(rest):
    """.ic lines that put the oscillator's and the supply's nodes at the loop's rest state."""
    voltages = {}
    for name, level in rest["nodes"].items():
        if name.startswith("xdpll.xdco."):
            voltages[name.removeprefix("xdpll.")] = level
        elif name in ("vdd", "supply_l"):
            voltages[name] = level
    if not any(name.startswith("xdco.") for name in voltages):
        raise ValueError("the rest state holds no node of the oscillator")
    names = sorted(voltages)
    return [".ic " + " ".join(f"v({name})={voltages[name]:.6g}" for name in names[k:k + 8])
            for k in range(0, len(names), 8)]


def op_starts(vdd):
    """Operating-point starts, tried in turn until one converges.

    The bias core has a low-current state and the ring a balanced one, so the operating point
    starts from the running levels and the ring from its nodes held low. Held low, the
    proportional DAC's off capacitors start with no charge, as they run, and the band capacitors'
    keepers bring their plates to their running level within a few nanoseconds. From a balanced
    ring the floating plates were pumped for tens of nanoseconds (0.2% of frequency) before the
    keepers were added. No single start converged at every
    condition: the first failed at ff_cold, -40 C, 0.735 V, R x0.8, and the second, with the
    bias copy's nodes at vdd, at ff_cold, -40 C, 0.735 V, R x1.2. The last holds n1 alone.
    """
    levels = ".nodeset v(xdco.nbias)=0.55 v(xdco.xbias.pg)=0.28 v(xdco.pbias)=0.28 v(xdco.vring)=0.38 v(xdco.xidac.pc)=0.23"
    held = ".ic v(xdco.n1)=0 v(xdco.n2)=0 v(xdco.n3)=0"
    return [
        [levels, held],
        [levels + f" v(xdco.xbias.po)={vdd:.4g} v(xdco.xbias.bd)={vdd:.4g}", held],
        [levels, ".ic v(xdco.n1)=0"],
    ]


def run_started(make_deck, folder, name):
    """Run the deck from each of op_starts() in turn while its operating point fails; the log."""
    count = len(op_starts(0.7))
    for variant in range(count):
        deck = make_deck(variant).replace("wrdata sweep.txt", f"wrdata {name}.txt")
        try:
            return spice.run(deck, folder, name)
        except spice.SimulationError as problem:
            if "initial timepoint" not in str(problem) or variant == count - 1:
                raise


def _deck(title, windows, supply, probes, max_step, method, start=None, variant=0):
    header, netlist, _ = spice.environment()
    vdd = spice.parameter("vdd")
    if not windows:
        raise ValueError("no windows to simulate")
    stop = _place(windows)
    starts = [window.start for window in windows]
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {LEVEL}",
        # 1 Gohm from every node to ground: open bank switches and the dynamic prescaler leave
        # nodes that the operating point cannot otherwise resolve at ff_cold
        f".option method={method} rshunt=1e9",
        *supply,
        "Xdco vdd 0 " + " ".join(PORTS) + " clk_div clk_out dco",
        "Xpre vdd 0 clk_div mc pre_out prescaler",
        "Ccounters pre_out 0 {1f*cap_scale}",
        "Xbuf vdd 0 clk_out buf_out buffer",
        "Cswitch buf_out 0 {20f*cap_scale}",
    ]
    sources = {}
    for name in PORTS + ["mc"]:
        wave = _pwl([window.levels()[name] for window in windows], starts, vdd)
        if wave not in sources:
            sources[wave] = f"s{len(sources)}"
            lines.append(f"V{sources[wave]} {sources[wave]} 0 {wave}")
        lines.append(f"R{name} {sources[wave]} {name} {SOURCE_OHMS}")
    lines += start or op_starts(vdd)[variant]
    vectors = " ".join(probes)
    lines += [
        f".tran 1p {stop:.6g} 0 {max_step:.3g}" + (" uic" if start else ""),
        f".save {vectors}",
        ".control",
        "run",
        f"wrdata sweep.txt {vectors}",
        "echo sweep_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def mean_level(time, value, start, stop):
    """Time-weighted mean of a waveform over its samples between start and stop (the solver's
    steps are uneven), or None where fewer than two samples lie between them."""
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        return None
    return window_mean(time, value, inside[0], inside[-1])


def analyse(columns, windows, vdd):
    """Per window: ring frequency, the ring nodes' mean level, buffer duty and, at mc's ratio,
    prescaler miscounts.

    The ring frequency comes from rising zero crossings of n1 - n2, n2 - n3 and n3 - n1, which
    need no threshold while vring moves with the code. Duty and the prescaler count use vdd/2 on full-swing nodes.
    Each figure is None where its window holds too few edges for it.
    """
    if len(columns) != len(PROBES):
        raise ValueError(f"expected {len(PROBES)} waveforms, got {len(columns)}")
    time = columns[0][0]
    keep = edge_tools.later_of_repeats(time)
    time = time[keep]
    ring1, ring2, ring3 = (columns[k][1][keep] for k in range(3))
    if time.size < 10 or time[-1] < windows[-1].stop * 0.999:
        raise ValueError(f"the waveforms end at {time[-1]:.4g} s, before the last window's end")
    phases = [edge_tools.crossings(time, first - second, 0.0, 0.05)
              for first, second in ((ring1, ring2), (ring2, ring3), (ring3, ring1))]
    divider = edge_tools.crossings(time, columns[3][1][keep], vdd / 2, 0.1 * vdd)
    divided = edge_tools.crossings(time, columns[4][1][keep], vdd / 2, 0.1 * vdd)
    buffered = columns[5][1][keep]
    rising = edge_tools.crossings(time, buffered, vdd / 2, 0.1 * vdd)
    falling = edge_tools.crossings(time, buffered, vdd / 2, 0.1 * vdd, "falling")
    results = []
    for window in windows:
        begin = window.start + window.settle
        found = {"window": window, "hz": ring_frequency(phases, begin, window.stop)}
        found["level"] = mean_level(time, (ring1 + ring2 + ring3) / 3, begin, window.stop)
        found["duty"] = duty(rising, falling, begin, window.stop, 1 / found["hz"])
        try:
            found["miscounts"] = divider_errors(divider, divided, 5 if window.mc else 4, begin, window.stop)
        except ValueError:
            found["miscounts"] = None
        results.append(found)
    return results


def simulate(windows, folder, name, max_step=3e-12, method="trap", network=False, rest=None):
    """Run a sweep in `folder` and return analyse()'s list.

    A run that stops on a time step too small is repeated once at two thirds of the step: with
    the prescaler at ff_cold, 4 ps steps hit a point where Newton fails at any step size.
    """
    for step in (max_step, max_step * 2 / 3):
        try:
            log = run_started(lambda variant: sweep_deck(windows, step, method, network, rest, variant)[0],
                              folder, name)
            break
        except spice.SimulationError as problem:
            if "Timestep too small" not in str(problem) or "initial timepoint" in str(problem) or step < max_step:
                raise
    spice.need(spice.values(log), "sweep_done")
    columns = spice.wrdata(Path(folder) / f"{name}.txt")
    return analyse(columns, windows, spice.parameter("vdd"))


# Bench plan

# Ring frequency in GHz at tt for each band at codes 0 and 1023, from the osc bench. It only
# sizes the windows, each long enough for 1.7 periods at 55% of it.
NOMINAL_GHZ = [(6.60, 9.53), (5.43, 7.91), (4.59, 6.73), (3.98, 5.83), (3.50, 5.15), (3.13, 4.60),
               (2.82, 4.15), (2.58, 3.78), (2.36, 3.48), (2.18, 3.22), (2.03, 2.99), (1.89, 2.79),
               (1.77, 2.62), (1.67, 2.46), (1.58, 2.33), (1.49, 2.21)]


def nominal(band, code):
    low, high = NOMINAL_GHZ[band]
    return 1e9 * (low + (high - low) * code / (CODES - 1))


def window_for(band, code, mc=0, periods=1.7, slowest=0.55, settle=0.6e-9, least=0.3e-9):
    """A window long enough for `periods` ring periods at `slowest` of the nominal frequency."""
    span = max(least, periods / (slowest * nominal(band, code)))
    return Window(band, code, 0, mc, settle + span, settle)


def osc_plan():
    """Every band at code 0 from slowest to fastest, band 0 at the top code with both moduli,
    then every other band at the top code. The code changes once, so vring steps only once."""
    plan = [window_for(band, 0) for band in range(BANDS - 1, -1, -1)]
    # the restorers' 2 Mohm self-bias settles from the operating point during the first window
    plan[0].length += 5e-9
    plan[0].settle += 5e-9
    top = CODES - 1
    plan += [window_for(0, top, mc=0, periods=17), window_for(0, top, mc=1, periods=21)]
    plan += [window_for(band, top) for band in range(1, BANDS)]
    return plan


def summary(results):
    """The osc bench figures from analyse()'s list for osc_plan()."""
    table = {}
    for found in results:
        window = found["window"]
        table.setdefault((window.band, window.code), found["hz"])
    top = CODES - 1
    missing = [(band, code) for band in range(BANDS) for code in (0, top) if (band, code) not in table]
    if missing:
        raise ValueError(f"no measurement for band and code {missing[0]}")
    bands = [(table[band, 0], table[band, top]) for band in range(BANDS)]
    counted = [found for found in results if found["window"].band == 0 and found["window"].code == top]
    if {found["window"].mc for found in counted} != {0, 1} or any(found["miscounts"] is None for found in counted):
        raise ValueError("the top band at the top code needs a counted window at each modulus")
    return {
        "lowest_ghz": table[BANDS - 1, 0] / 1e9,
        "highest_ghz": table[0, top] / 1e9,
        "overlap_pct": overlap_pct(bands),
        "prescaler_errors": sum(found["miscounts"] for found in counted),
        "duty_error_pct": max(abs(found["duty"] - 0.5) for found in results) * 100,
    }, bands


# Step response of the ring through the loop's supply network

STEP_TARGET_HZ = 6e9
REFERENCE_PERIOD = 4e-9
STEP_START = 10e-9
# Each final reading ends 32 ns after its step. The supply network's ringing decays in 2 ns, but
# at ss_hot and 125 C the ring still drifts about 1 ppm a nanosecond at the end of the hold, and a
# final read 20 ns after the step gave the 32-code step 0.08 point less error.
STEP_HOLD = 32e-9
# The supply step's hold is 4 ns shorter than the others. The ring creeps for the whole hold as the
# bias filter follows the supply, so the pushing grows with the hold. At ff_cold, -40 C, 0.665 V and
# R x0.8 it read 0.398, 0.453 and 0.466% per 10 mV after 12, 28 and 32 ns.
SUPPLY_HOLD = 28e-9
SUPPLY_STEP = 0.01
READ_SPAN = 1e-9
FINAL_SPAN = 2e-9
STEP_PROBES = PROBES[:3] + ["v(xdco.vring)", "v(xdco.xidac.pc)", "v(vdd)"]
STEP_NAMES = ("step512", "band_step", "step32")


def step_setting(bands, target_hz=STEP_TARGET_HZ):
    """Band and integral code nearest `target_hz`, read from the sweep's band ends.

    Among the bands that hold the target, the one that holds it nearest mid code wins, and the
    code is interpolated linearly between the band's ends. A target beyond every band is clipped
    to the nearest end of the bank, so the steps still run where the ring can go.
    """
    ranges = np.asarray(bands, dtype=float)
    if ranges.ndim != 2 or ranges.shape != (BANDS, 2):
        raise ValueError(f"bands must hold a (code 0, code {CODES - 1}) pair for each of {BANDS} bands")
    if not np.all(np.isfinite(ranges)) or np.any(ranges <= 0) or np.any(ranges[:, 1] <= ranges[:, 0]):
        raise ValueError("band frequencies must be finite, positive and rise with the code")
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target must be a positive frequency, got {target_hz!r}")
    holding = [band for band in range(BANDS) if ranges[band, 0] <= target_hz <= ranges[band, 1]]
    if not holding:
        if target_hz > ranges[:, 1].max():
            band = int(np.argmax(ranges[:, 1]))
            return band, CODES - 1
        band = int(np.argmin(ranges[:, 0]))
        return band, 0
    position = {band: (target_hz - ranges[band, 0]) / (ranges[band, 1] - ranges[band, 0]) for band in holding}
    band = min(holding, key=lambda band: abs(position[band] - 0.5))
    return band, int(round(position[band] * (CODES - 1)))


def step_plan(band, code):
    """Held settings that end on (band, code): a 512-code step, a band change back towards the
    start frequency, a 32-code step onto the setting, then a shorter hold at the setting for the
    supply step. Each step goes the way the codes have room for."""
    Window(band, code)
    before32 = code - 32 if code >= 32 else code + 32
    first = before32 - 512 if before32 >= 512 else before32 + 512
    # a rising code is undone by a slower band, and band codes rise as the ring slows
    other = band - 1 if first < before32 else band + 1
    if not 0 <= other < BANDS:
        other = 2 * band - other
    settings = [(other, first), (other, before32), (band, before32), (band, code), (band, code)]
    lengths = [STEP_START] + [STEP_HOLD] * 3 + [SUPPLY_HOLD]
    windows = [Window(*setting, 0, 0, length, length - FINAL_SPAN) for setting, length in zip(settings, lengths)]
    _place(windows)
    return windows


def step_deck(windows, max_step=3e-12, method="trap", variant=0):
    """Deck for step_plan()'s windows, fed through the loop's supply network, with the supply
    source stepped by SUPPLY_STEP at the start of the last window. Returns the deck and its stop time."""
    vdd = spice.parameter("vdd")
    if len(windows) < 2:
        raise ValueError("the supply step needs a window to step in")
    _place(windows)
    at = windows[-1].start
    source = f"pwl(0 {vdd:.6g} {at:.6g} {vdd:.6g} {at + EDGE:.6g} {vdd + SUPPLY_STEP:.6g})"
    return _deck("* dco steps in code, band and supply", windows, supply_network(source), STEP_PROBES,
                 max_step, method, variant=variant)


def _positive(value, name):
    if not isinstance(value, (int, float, np.number)) or isinstance(value, bool) or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive frequency, got {value!r}")


def step_error_pct(before, after, final):
    """How far the frequency one reference cycle after a step (`after`) is from its final value,
    as a percentage of the whole step from `before` to `final`."""
    for name, value in (("before", before), ("after", after), ("final", final)):
        _positive(value, name)
    if final == before:
        raise ValueError("the step moved the frequency by nothing, so its error has no scale")
    return 100 * abs(after - final) / abs(final - before)


def pushing_pct_per_10mv(before, after, volts):
    """Frequency change in % for a supply step of `volts`, scaled to 10 mV. Rising frequency with
    a rising supply is positive."""
    for name, value in (("before", before), ("after", after)):
        _positive(value, name)
    if not isinstance(volts, (int, float, np.number)) or isinstance(volts, bool) or not np.isfinite(volts) or volts == 0:
        raise ValueError(f"supply step must be a finite, non-zero voltage, got {volts!r}")
    return 100 * (after / before - 1) * 0.01 / volts


def reading_spread(phases, start, stop, span=READ_SPAN):
    """Standard deviation in Hz of the ring frequency read in consecutive `span` windows that
    tile [start, stop]. On a settled ring it is the numerical resolution of one reading."""
    count = int((stop - start) / span + 1e-9)
    if count < 2:
        raise ValueError(f"{stop - start:.3g} s holds fewer than two {span:.3g} s readings")
    readings = [ring_frequency(phases, start + k * span, start + (k + 1) * span) for k in range(count)]
    return float(np.std(readings))


def ring_phases(columns):
    """Rising zero crossings of n1 - n2, n2 - n3 and n3 - n1 from the first three waveforms."""
    if len(columns) < 3:
        raise ValueError(f"the ring needs three phase waveforms, got {len(columns)}")
    time = columns[0][0]
    keep = edge_tools.later_of_repeats(time)
    time = time[keep]
    ring1, ring2, ring3 = (columns[k][1][keep] for k in range(3))
    return time, [edge_tools.crossings(time, first - second, 0.0, 0.05)
                  for first, second in ((ring1, ring2), (ring2, ring3), (ring3, ring1))]


def step_figures(phases, windows, after=REFERENCE_PERIOD, span=READ_SPAN, tail=FINAL_SPAN):
    """The step and supply figures from the ring's phases over step_plan()'s windows.

    Each code or band step is read three times: over the last `tail` of the hold before it, in
    a `span` window centred `after` its start, and over the last `tail` of its own hold. The
    supply step is read from the last `tail` of the hold before it and of its own. The spread
    of `span` readings over the settled second half of each step's hold gives the resolution,
    as a percentage of the smallest step.
    """
    if len(windows) != len(STEP_NAMES) + 2:
        raise ValueError(f"expected {len(STEP_NAMES) + 2} windows, got {len(windows)}")

    def final(window):
        return ring_frequency(phases, window.stop - tail, window.stop)

    figures, rows, spreads = {}, [], []
    for name, previous, window in zip(STEP_NAMES, windows[:-2], windows[1:-1]):
        middle = window.start + after
        reading = (final(previous), ring_frequency(phases, middle - span / 2, middle + span / 2), final(window))
        figures[f"{name}_error_pct"] = step_error_pct(*reading)
        spreads.append(reading_spread(phases, window.start + window.length / 2, window.stop, span))
        rows.append((name, window.band, window.code, *reading))
    figures["step_error_pct"] = max(figures[f"{name}_error_pct"] for name in STEP_NAMES)
    smallest = min(abs(row[-1] - row[-3]) for row in rows)
    figures["step_resolution_pct"] = 100 * max(spreads) / smallest
    supplied = (final(windows[-2]), final(windows[-1]))
    figures["supply_pushing_pct_per_10mv"] = pushing_pct_per_10mv(*supplied, SUPPLY_STEP)
    rows.append(("supply", windows[-1].band, windows[-1].code, supplied[0], supplied[1], supplied[1]))
    return figures, rows


def simulate_steps(band, code, folder, name, max_step=3e-12):
    """Run step_plan(band, code) in `folder` and return step_figures()'s figures and rows."""
    windows = step_plan(band, code)
    _, stop = step_deck(windows, max_step)
    log = run_started(lambda variant: step_deck(windows, max_step, variant=variant)[0], folder, name)
    spice.need(spice.values(log), "sweep_done")
    columns = spice.wrdata(Path(folder) / f"{name}.txt")
    time, phases = ring_phases(columns)
    if time[-1] < stop * 0.999:
        raise ValueError(f"the waveforms end at {time[-1]:.4g} s, before the deck's end at {stop:.4g} s")
    return step_figures(phases, windows)


# Setting search for the loop bench

def find_setting(target_hz, folder, tolerance=0.002, tries=6, max_step=3e-12, measure=None, network=False):
    """Band and integral code that put the loaded ring nearest `target_hz` at the corner in
    $SIGNOFF_HEADER, found by short runs: two bands at mid code give the band capacitance
    step, the code ends of the chosen band and its neighbour bracket the target (the band that
    holds it nearer mid code wins), and secant steps refine the code.

    Returns (band, code, frequency in Hz). Raises when the target is outside every band.
    `measure` stands in for the runs in tests: it takes (band, code) pairs and returns Hz.
    """
    folder = Path(folder)
    runs = iter(range(100))

    def simulated(*settings):
        windows = [Window(band, code, 0, 0, 2.7e-9, 0.7e-9) for band, code in settings]
        # the restorers' self-bias takes about 5 ns to settle from the operating point
        windows[0].length += 5e-9
        windows[0].settle += 5e-9
        return [found["hz"] for found in simulate(windows, folder, f"setting{next(runs)}", max_step, network=network)]

    measure = measure or simulated

    middle = CODES // 2
    fast, slow = measure((0, middle), (BANDS - 1, middle))
    step = (1 / slow - 1 / fast) / (BANDS - 1)
    band = int(np.clip(round((1 / target_hz - 1 / fast) / step), 0, BANDS - 1))
    for _ in range(BANDS):
        low, high = measure((band, 0), (band, CODES - 1))
        if target_hz < low and band < BANDS - 1:
            band += 1
        elif target_hz > high and band > 0:
            band -= 1
        else:
            break
    if not low <= target_hz <= high:
        raise ValueError(f"{target_hz / 1e9:.3f} GHz is outside band {band} ({low / 1e9:.3f} to {high / 1e9:.3f} GHz)")

    # the neighbour on the target's far side may hold it nearer mid code, where the loop has room
    def offset(low, high):
        return abs((target_hz - low) / (high - low) - 0.5)

    neighbour = band + 1 if target_hz < (low + high) / 2 else band - 1
    if 0 <= neighbour < BANDS:
        other_low, other_high = measure((neighbour, 0), (neighbour, CODES - 1))
        if other_low <= target_hz <= other_high and offset(other_low, other_high) < offset(low, high):
            band, low, high = neighbour, other_low, other_high

    bracket = [(0, low), (CODES - 1, high)]
    code, found = None, None
    for _ in range(tries):
        (code_a, hz_a), (code_b, hz_b) = bracket
        guess = code_a + (target_hz - hz_a) * (code_b - code_a) / (hz_b - hz_a)
        code = int(np.clip(round(guess), code_a, code_b))
        (found,) = measure((band, code))
        if abs(found / target_hz - 1) <= tolerance or code_b - code_a <= 1:
            break
        bracket = [(code, found), bracket[1]] if found < target_hz else [bracket[0], (code, found)]
    return band, code, found
