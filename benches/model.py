#!/usr/bin/env python3
"""Model bench: tuning curves, integral DAC currents and TDC thresholds at this corner, the fit file, then the loop model."""

import argparse
import dataclasses
import importlib.util
import json
import math
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import dco, devnoise, fit, idac, isf, jitter, model, pdac, phasenoise, response, seeds, spice, tdc  # noqa: E402

JOBS = 4
FIT_NAME = "model_fit.json"

# tuning curves, supply straight from the source
TUNING_CODES = (0, 256, 512, 768, 1023)
PROPORTIONAL_CODE = 512
PROPORTIONAL_SPAN = 32
# Bands whose proportional DAC is read bit by bit; every other band is read at +-32 alone and
# takes its bits' shape straight between these two by band number. They span the bands that the
# loop uses from 3 to 6 GHz at the three corners (1 to 12), and reading every band bit by bit
# doubled the tuning runs' time.
BIT_BANDS = (2, 10)
BANDS_PER_RUN = 2
MAX_STEP = 3e-12
# From the operating point the ring in the fast bands was still 0.06% slow of its reading after
# 6 ns at tt (the restorers' self-bias and the band capacitors' keepers), so the first window waits longer.
FIRST_SETTLE = 10e-9
# 2.5 ns after a 256-code step the ring in band 0 at tt read within 0.01% of its final frequency.
CODE_SETTLE = 2.5e-9
BAND_SETTLE = 3.5e-9
PROPORTIONAL_SETTLE = 1.5e-9
READ_LEAST = 1.5e-9
READ_PERIODS = 3

# integral DAC statics
VRING = 0.38
MIRROR_LEAST = 0.25


def log(text):
    print(text, file=sys.stderr, flush=True)


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


class Timer:
    """Wall seconds of each job's ngspice runs, one job a thread."""

    def __init__(self):
        self.seconds = {}
        self.lock = threading.Lock()

    def run(self, name, work, *arguments):
        began = time.monotonic()
        try:
            return work(*arguments)
        finally:
            with self.lock:
                self.seconds[name] = time.monotonic() - began


# Tuning curves

def read_span(band, code):
    return max(READ_LEAST, READ_PERIODS / dco.nominal(band, code))


def tuning_plan(bands, bit_bands=BIT_BANDS):
    """Windows over the given bands, codes rising in one band and falling in the next, so that
    every code step is 256 codes or less and each band change keeps its code. At the middle code
    the proportional DAC is read at +-32 and, in bit_bands, bit by bit in both banks, so that the
    tail of the last code step drops out of its steps."""
    windows = []
    for number, band in enumerate(bands):
        order = TUNING_CODES if number % 2 == 0 else TUNING_CODES[::-1]
        for code in order:
            pcodes = proportional_sequence(band, bit_bands) if code == PROPORTIONAL_CODE else (0,)
            for pcode in pcodes:
                if not windows:
                    settle = FIRST_SETTLE
                elif windows[-1].band != band:
                    settle = BAND_SETTLE
                elif windows[-1].code != code:
                    settle = CODE_SETTLE
                else:
                    settle = PROPORTIONAL_SETTLE
                windows.append(dco.Window(band, code, pcode, 0, settle + read_span(band, code), settle))
    return windows


def tuning_groups(per_run=BANDS_PER_RUN):
    return [list(range(first, min(first + per_run, dco.BANDS))) for first in range(0, dco.BANDS, per_run)]


def drift_ppm(phases, window):
    """Frequency of the read window's second half against its first, in ppm: a ring still
    settling from the last step shows up here."""
    begin = window.start + window.settle
    middle = (begin + window.stop) / 2
    first = dco.ring_frequency(phases, begin, middle)
    second = dco.ring_frequency(phases, middle, window.stop)
    return (second / first - 1) * 1e6


def tuning_run(bands, folder, name, bit_bands=BIT_BANDS):
    """Run one group of bands and return its readings [(band, code, pcode, hz)] and each read
    window's drift in ppm (None where a half window holds too few edges)."""
    windows = tuning_plan(bands, bit_bands)
    results = dco.simulate(windows, folder, name, max_step=MAX_STEP)
    _, phases = dco.ring_phases(spice.wrdata(Path(folder) / f"{name}.txt"))
    drifts = []
    for window in windows:
        try:
            drifts.append(drift_ppm(phases, window))
        except ValueError:
            drifts.append(None)
    return [(found["window"].band, found["window"].code, found["window"].pcode, found["hz"]) for found in results], drifts


def proportional_sequence(band, bit_bands=BIT_BANDS):
    return pdac.SEQUENCE if band in bit_bands else pdac.SHORT


def proportional_entry(band, found, bit_shape):
    """A band's "proportional" entry from its steps at the middle code, with its bits as read
    or, where bit_shape is given, from its steps to +-32 and that shape."""
    add, remove = pdac.scaled(bit_shape, found) if bit_shape is not None else pdac.bits(found)
    span = PROPORTIONAL_SPAN
    return {"band": band, "code": PROPORTIONAL_CODE, "hz_per_code": (found[span] - found[-span]) / (2 * span),
            "add_hz_per_code": found[span] / span, "remove_hz_per_code": -found[-span] / span,
            "bits": {"add_hz": add, "remove_hz": remove, "read": bit_shape is None}}


def tuning_tables(readings):
    """The fit file's "bands" and "proportional" lists from every run's readings, each band's in
    time order."""
    table, sequences = {}, {}
    for band, code, pcode, hz in readings:
        if not (np.isfinite(hz) and hz > 0):
            raise ValueError(f"band {band}, code {code}, p {pcode} read {hz!r} Hz")
        if code == PROPORTIONAL_CODE:
            sequences.setdefault(band, []).append((pcode, float(hz)))
        elif pcode != 0:
            raise ValueError(f"a reading at band {band}, code {code}, p {pcode} that the plan does not hold")
        else:
            table.setdefault((band, code), []).append(float(hz))
    extra = {band for band, _ in table} | set(sequences)
    extra -= set(range(dco.BANDS))
    if extra:
        raise ValueError(f"a reading in band {sorted(extra)[0]} that the plan does not hold")
    steps = {}
    for band in range(dco.BANDS):
        for code in TUNING_CODES:
            if code != PROPORTIONAL_CODE and len(table.get((band, code), [])) != 1:
                raise ValueError(f"band {band} has {len(table.get((band, code), []))} readings at code {code}, not 1")
        sequence = sequences.get(band, [])
        codes = tuple(pcode for pcode, _ in sequence)
        if codes != proportional_sequence(band):
            raise ValueError(f"band {band}: the proportional readings run {list(codes)}, "
                             f"not {list(proportional_sequence(band))}")
        try:
            steps[band] = pdac.steps(codes, [hz for _, hz in sequence])
        except pdac.ReadingError as problem:
            raise ValueError(f"band {band}: {problem}") from None
    try:
        shapes = {band: pdac.shape(*pdac.bits(steps[band])) for band in BIT_BANDS}
        bands, proportional = [], []
        for band in range(dco.BANDS):
            rest = sequences[band][0][1]
            bands.append({"band": band, "codes": list(TUNING_CODES),
                          "hz": [rest if code == PROPORTIONAL_CODE else table[band, code][0] for code in TUNING_CODES]})
            proportional.append(proportional_entry(band, steps[band],
                                                   None if band in BIT_BANDS else pdac.between(band, shapes)))
    except pdac.ReadingError as problem:
        raise ValueError(f"proportional bits: {problem}") from None
    return bands, proportional


# Integral DAC statics

def subcircuits(text, names):
    """The .subckt blocks of the named cells, as written in the netlist. The idac bench's netlist
    holds bias and idac alone, so drawing mismatch on these gives each seed the same draw there."""
    blocks, current, wanted = {}, None, {name.lower() for name in names}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            current = words[1].lower()
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise spice.SimulationError(f"the netlist's .subckt {current} has no .ends")
    missing = [name for name in names if name.lower() not in blocks]
    if missing:
        raise spice.SimulationError(f"the netlist holds no .subckt {missing[0]}")
    return "\n".join(line for name in names for line in blocks[name.lower()]) + "\n"


def idac_deck(header, cells, vdd, name, codes, vring=VRING):
    """DC operating points of the real bias and the integral DAC at each code, with vring held by
    a source, printing each code's current and the mirror gate drive to a file."""
    bits = list(dco.integral_bits(0))
    unary = " ".join(f"i_u{k}" for k in range(dco.UNARY - 1, -1, -1))
    binary = " ".join(f"i_b{k}" for k in range(dco.BINARY - 1, -1, -1))
    lines = [
        f"* idac currents {name}",
        f".include {header}",
        f".include {cells}",
        "Vdd vdd 0 {vdd}",
        "Ven en_source 0 {vdd}",
        "Ren en_source en 50",
        f"Vring vring 0 {vring}",
    ]
    for bit in bits:
        lines += [f"V{bit} s_{bit} 0 0", f"R{bit} s_{bit} {bit} 50"]
    lines += [
        "Xbias vdd 0 en pbias nbias bias",
        f"Xidac vdd 0 pbias {unary} {binary} vring idac",
        # as in the idac bench: 1 Gohm on every node for ff_cold, and a start from the running
        # levels because the beta multiplier also has a low-current state
        ".options rshunt=1e9",
        f".nodeset v(nbias)=0.55 v(xbias.pg)={vdd - 0.42:.4g} v(pbias)={vdd - 0.42:.4g}",
        # Plain Newton from these levels gives NaN and never converges, so go straight to gmin
        # stepping. The failed iterations took two thirds of each point's time and left a few codes
        # up to 5 LSB off (code 373 of the worst draw at tt), against a run at reltol 1e-6.
        ".options noopiter",
        ".control",
    ]
    levels = {bit: 0 for bit in bits}
    for code in codes:
        for bit, level in dco.integral_bits(code).items():
            if level != levels[bit]:
                lines.append(f"alter v{bit} dc = {level * vdd:.6g}")
                levels[bit] = level
        lines += [
            "op",
            f"let i_{code} = i(vring)",
            f"let g_{code} = v(vdd) - v(pbias)",
            f"print i_{code} g_{code} >> {name}.values",
        ]
    lines += [f"echo statics_done = 1 >> {name}.values", ".endc"]
    return "\n".join(lines) + "\n"


def read_currents(text, codes):
    """{code: current} from a run's printed values. A bias in its low-current state fails."""
    found = spice.values(text)
    spice.need(found, "statics_done")
    gates = spice.need(found, *[f"g_{code}" for code in codes])
    if min(gates) < MIRROR_LEAST:
        raise spice.SimulationError(f"mirror gate drive down to {min(gates):.3f} V: the bias is not running")
    return dict(zip(codes, spice.need(found, *[f"i_{code}" for code in codes])))


def idac_run(header, cells_text, folder, vdd, name, codes, sigma=None, seed=None):
    text = cells_text if sigma is None else tdc.with_mismatch(cells_text, sigma, seed)[0]
    path = Path(folder) / f"{name}.cells"
    path.write_text(text)
    output = Path(folder) / f"{name}.values"
    output.unlink(missing_ok=True)
    spice.run(idac_deck(header, path, vdd, name, codes), folder, name, minutes=20)
    if not output.is_file():
        raise spice.SimulationError(f"{name} wrote no {output.name}")
    return read_currents(output.read_text(), codes)


def worst_draw(draws, pairs):
    """(seed, least step in A per code) of the draw whose least carry step is lowest, from
    {seed: {code: current}}. The first seed wins a tie."""
    if not draws:
        raise idac.MeasurementError("no mismatch draws")
    carry_pairs = idac.carries(pairs)
    if not carry_pairs:
        raise idac.MeasurementError("no carry among the code pairs")
    least = {seed: min(idac.steps(currents, carry_pairs, 1.0).values()) for seed, currents in draws.items()}
    seed = min(sorted(least), key=least.get)
    return seed, least[seed]


def carry_sigma(draws, pairs, unit):
    """Largest sigma, in LSBs, of a unary carry's step over the draws {seed: {code: current}}."""
    unary = [(low, high) for low, high in idac.carries(pairs) if high % (1 << dco.BINARY) == 0]
    if not unary:
        raise idac.MeasurementError("no unary carry among the code pairs")
    steps = [idac.steps(currents, unary, unit) for currents in draws.values()]
    return max(idac.spread([found[pair] for found in steps])[1] for pair in unary)


def full_table(parts):
    """The 1024 currents from the runs' {code: current} parts, every code exactly once."""
    merged = {}
    for part in parts:
        for code, current in part.items():
            if code in merged:
                raise idac.MeasurementError(f"code {code} was measured twice")
            merged[code] = current
    missing = [code for code in range(dco.CODES) if code not in merged]
    if missing:
        raise idac.MeasurementError(f"no current for code {missing[0]}")
    return [float(merged[code]) for code in range(dco.CODES)]


# TDC thresholds

# The boundaries that the loop reads in lock and in its trim: both sides of codes -4 to +4
# (e = 8 - ones), so the ones-count levels 4 to 13. The sweep's 2.5 ps steps give each to
# +-1.25 ps; these are bisected further, every level in the same short run each round, to
# REFINE_WIDTH. A sweep's 2.5 ps bracket needs four halvings (0.16 ps); a level outside the sweep
# takes one run more to be bracketed, by REFINE_SPREAD probes a sweep step apart around its
# extrapolated estimate; the runs after those leave room for a probe that lands on a threshold, and the
# last runs cut a bracket in more parts where halving would not finish in time.
REFINED_LEVELS = range(tdc.ZERO_ONES - 4, tdc.ZERO_ONES + 6)
REFINE_WIDTH = 0.25e-12
REFINE_ROUNDS = 7
REFINE_SPREAD = 3


def tdc_thresholds(offsets, ones, delta, refined=None):
    """The 16 thresholds (REF-minus-DIV offset where the ones count first reaches 1 to 16) from a
    sweep's probes, and how many were extrapolated. A bracketed level is its bracket's midpoint,
    and a level in `refined` ({level: offset}) takes that value in its place; any other level is
    the nearest known one moved by Delta a level."""
    if not (np.isfinite(delta) and delta > 0):
        raise tdc.MeasurementError(f"Delta must be positive, got {delta!r}")
    found = {}
    for level in range(1, tdc.BITS + 1):
        try:
            found[level] = sum(tdc.boundary(offsets, ones, level)) / 2
        except tdc.NoBracket:
            pass
    for level, offset in (refined or {}).items():
        if not 1 <= level <= tdc.BITS or not np.isfinite(offset):
            raise tdc.MeasurementError(f"refined threshold {offset!r} for level {level!r}")
        found[level] = offset
    if not found:
        raise tdc.MeasurementError("the sweep brackets no threshold")
    thresholds = []
    for level in range(1, tdc.BITS + 1):
        nearest = min(found, key=lambda known: (abs(known - level), known))
        thresholds.append(found[nearest] + (level - nearest) * delta)
    if np.any(np.diff(thresholds) <= 0):
        raise tdc.MeasurementError("the TDC's thresholds do not rise with the ones count")
    return thresholds, tdc.BITS - len(found)


def refine_thresholds(probe, offsets, ones, delta, spacing, start=None, start_ones=None, levels=REFINED_LEVELS,
                      width=REFINE_WIDTH, rounds=REFINE_ROUNDS, spread=REFINE_SPREAD):
    """The 16 thresholds with `levels` bisected to `width` by probe(round, wanted) runs; the count
    extrapolated, the resolution (the widest refined bracket) and the search's counts.

    offsets and ones are a sweep's readings, which give the estimates and every level outside
    `levels`; start and start_ones, the readings that the bisection starts from (the sweep's own if
    not given). A level that they do not bracket starts from `spacing`-apart probes around its
    estimate. A level not bracketed within `width` after `rounds` runs fails."""
    estimates, _ = tdc_thresholds(offsets, ones, delta)
    if start is None:
        start, start_ones = offsets, ones
    brackets, used, read, unreadable = tdc.refine(
        probe, start, start_ones, {level: estimates[level - 1] for level in levels}, width, rounds, spacing, spread)
    refined = {level: (below + above) / 2 for level, (below, above) in brackets.items()}
    thresholds, extrapolated = tdc_thresholds(offsets, ones, delta, refined)
    resolution = max(above - below for below, above in brackets.values())
    return thresholds, extrapolated, resolution, {"rounds": used, "probes": read, "unreadable": unreadable}


# The TDC's mismatch: each draw puts delvtrand on every device of the TDC and REF buffer from
# a fixed seed, as the TDC bench does, and bisects the boundaries of codes -1 to +1, where the
# locked loop works. The cells are taken in the TDC bench's order, so seed k draws exactly the
# devices of that bench's draw k. A draw's first run probes each level a spacing either side of
# its nominal offset; a level that moved further is found by the next runs.
TDC_CELLS = ("tdc_sense", "tdc_hold", "tdc", "refbuf")
TDC_DRAWS = 8
DRAWN_LEVELS = range(tdc.ZERO_ONES - 1, tdc.ZERO_ONES + 3)
DRAW_SPACING = 1.5e-12
# Near a threshold a draw's port lag still moves by up to 0.12 ps from one run to the next
# (ss_hot), so a probe can land outside its bracket and a draw gets two more runs than the
# nominal search.
DRAW_ROUNDS = REFINE_ROUNDS + 2
# A draw's first run is programmed from the nominal TDC's port lag, and the REF buffer's mismatch
# moves the draw's own lag away from it (draw 8 at ss_hot: 1.08 ps with the logic's clock on ref),
# so its probes may land up to 2 ps from the offset asked. Each probe still counts at the offset
# read at the ports.
DRAW_TOLERANCE = 2e-12


def code_widths(thresholds, levels=REFINED_LEVELS):
    """{code e: width in seconds} of the codes between consecutive levels (e = 8 - ones)."""
    return {tdc.ZERO_ONES - level: thresholds[level] - thresholds[level - 1] for level in list(levels)[:-1]}


def tdc_transfer(folder, timer=None):
    """Delta, the 16 thresholds, the count extrapolated and the refined levels' resolution: the TDC
    bench's transfer sweep, then the levels of codes -4 to +4 bisected to REFINE_WIDTH, one short
    run a round, each starting from the sweep run's operating point with a warm-up cycle.

    The bisection reads every probe once it has settled (the TDC bench's SETTLED_AFTER_FALL), and
    starts from the sweep's cycles read again at that time, so that all its readings agree."""
    timed = timer.run if timer else (lambda name, work, *arguments: work(*arguments))
    bench = load_bench("tdc")
    runs = []

    # transfer() keeps its run to itself, so its run is wrapped here to keep it as well
    class Kept(bench.Run):
        def probes(self):
            runs.append(self)
            return super().probes()

    bench.Run = Kept
    header, netlist, _ = spice.environment()
    delta, *_ = timed("tdc_transfer", bench.transfer, header, netlist, folder)
    if len(runs) != 1:
        raise tdc.MeasurementError(f"the transfer sweep read {len(runs)} runs, not one")
    sweep = runs[0]
    # the sweep's own readings, as transfer() read them, give Delta's estimates and the levels outside
    read = sweep.readings()
    offsets = [offset for offset, count in read if count is not None]
    ones = [count for _, count in read if count is not None]
    settled = sweep.readings(bench.SETTLED_AFTER_FALL)
    changed = sum(before != after for (_, before), (_, after) in zip(read, settled))
    log(f"model: the sweep read again {bench.SETTLED_AFTER_FALL * 1e12:.0f} ps after REF's fall: {len(settled)} of "
        f"{len(sweep.offsets) - sweep.first} cycles inside the run, {changed} of them read otherwise")
    start = [(offset, count) for offset, count in settled if count is not None]
    guess = tdc.initial_solution((Path(folder) / "transfer.log").read_text())
    # (port offset, programmed offset) of every cycle so far. The port lags the programme by an
    # amount that moves with the offset itself (0.96 to 1.32 ps at ss_hot, the most near 25 ps),
    # so each probe is programmed by the cycle read nearest to it, not by a run's mean.
    cycles = [(sweep.port_offset(k)[0], sweep.offsets[k]) for k in range(len(sweep.offsets))]

    def programme(offset, known):
        port, programmed = min(known, key=lambda cycle: abs(cycle[0] - offset))
        return offset - (port - programmed)

    def prober(path, label, nodes, keep=False):
        # A draw's port lag differs from the nominal TDC's, and it moves by about 0.25 ps with the
        # probe before (a jump of 8 ps against the sweep's 2.5), so a draw programmes its probes
        # from its own last run once it has one.
        own = []

        def probe(round_, wanted):
            known = cycles if keep or not own else own
            program = [programme(offset, known) for offset in wanted]
            run = bench.Run(header, path, folder, f"{label}_round{round_}", program[:1] + program, bench.PROBE,
                            warmup=True, guess=nodes, read_after=bench.SETTLED_AFTER_FALL)
            read = [(run.port_offset(k)[0], run.offsets[k]) for k in range(len(run.offsets))]
            if keep:
                cycles.extend(read)
            else:
                own[:] = read
            found = run.readings()
            log(f"  {label} round {round_}: " + ", ".join(
                f"{offset * 1e12:.2f} ps {'-' if count is None else count}" for offset, count in found))
            return found
        return probe

    thresholds, extrapolated, resolution, counts = timed(
        "tdc_thresholds", refine_thresholds, prober(netlist, "thresholds", guess, keep=True), offsets, ones, delta,
        bench.SWEEP_STEP, [offset for offset, _ in start], [count for _, count in start])
    log(f"model: TDC levels {REFINED_LEVELS[0]} to {REFINED_LEVELS[-1]} bisected to {resolution * 1e12:.3f} ps in "
        f"{counts['rounds']} runs, {counts['probes']} probes, {counts['unreadable']} unreadable")

    # a draw's flattened netlist names the nodes of the operating point as the TDC bench does
    flat_guess = {tdc.flat_node(node): volts for node, volts in guess.items()}
    return delta, thresholds, extrapolated, resolution, lambda path, label: prober(path, label, flat_guess)


def tdc_draw(cells, sigma, seed, folder, prober, nominal):
    """({ones level: offset} of DRAWN_LEVELS, resolution) of the TDC with mismatch drawn from `seed`."""
    text, _ = tdc.with_mismatch(cells, sigma, seed)
    path = Path(folder) / f"tdc_draw{seed}.spice"
    path.write_text(text)
    estimates = {level: nominal[level - 1] for level in DRAWN_LEVELS}
    brackets, used, read, unreadable = tdc.refine(prober(path, f"tdc_draw{seed}"), [], [], estimates, REFINE_WIDTH,
                                                  DRAW_ROUNDS, DRAW_SPACING, REFINE_SPREAD, DRAW_TOLERANCE)
    log(f"model: TDC draw {seed}: {used} runs, {read} probes, {unreadable} unreadable")
    levels = {level: (below + above) / 2 for level, (below, above) in brackets.items()}
    return levels, max(above - below for below, above in brackets.values())


# Bench

def measure(folder, header, netlist, vdd, timer):
    """Every measurement of the fit file, over at most JOBS ngspice runs at a time."""
    idac_bench = load_bench("idac")
    pairs = idac_bench.PAIRS
    draw_codes = sorted({code for pair in pairs for code in pair})
    sigma = spice.parameter("vt_sigma")
    seeds = int(spice.parameter("mismatch_seeds"))
    cells = subcircuits(netlist.read_text(), ["bias", "idac"])
    parts = [list(range(first, first + dco.CODES // JOBS)) for first in range(0, dco.CODES, dco.CODES // JOBS)]

    # jobs start in the order given, the draws first since the worst draw's run waits for them
    pool = ThreadPoolExecutor(JOBS)
    try:
        draws = {seed: pool.submit(timer.run, f"idac_seed{seed}", idac_run, header, cells, folder, vdd,
                                   f"model_seed{seed}", draw_codes, sigma, seed)
                 for seed in range(1, seeds + 1)}
        transfer = pool.submit(tdc_transfer, folder, timer)
        nominal = [pool.submit(timer.run, f"idac_nominal_{codes[0]}", idac_run, header, cells, folder, vdd,
                               f"model_nominal{codes[0]}", codes) for codes in parts]
        tuning = [pool.submit(timer.run, f"tuning_bands_{group[0]}_{group[-1]}", tuning_run, group, folder,
                              f"tuning{group[0]}") for group in tuning_groups()]
        drawn = {seed: job.result() for seed, job in draws.items()}
        seed, _ = worst_draw(drawn, pairs)
        worst = [pool.submit(timer.run, f"idac_worst_{codes[0]}", idac_run, header, cells, folder, vdd,
                             f"model_worst{codes[0]}", codes, sigma, seed) for codes in parts]
        delta, thresholds, extrapolated, resolution, prober = transfer.result()
        tdc_cells = subcircuits(netlist.read_text(), TDC_CELLS)
        tdc_draws = {seed: pool.submit(timer.run, f"tdc_draw{seed}", tdc_draw, tdc_cells, sigma, seed, folder,
                                       prober, thresholds) for seed in range(1, TDC_DRAWS + 1)}
        readings, drifts = [], []
        for job in tuning:
            found, drift = job.result()
            readings += found
            drifts += drift
        nominal_a = full_table([job.result() for job in nominal])
        worst_a = full_table([job.result() for job in worst])
        tdc_found = {seed: job.result() for seed, job in tdc_draws.items()}
    finally:
        # a failed job stops the jobs that have not started, so the bench fails without waiting for them
        pool.shutdown(wait=True, cancel_futures=True)

    bands, proportional = tuning_tables(readings)
    unit = idac.lsb(dict(enumerate(nominal_a)))
    worst_steps = idac.steps(dict(enumerate(worst_a)), idac.carries(pairs), unit)
    sigma_lsb = carry_sigma(drawn, pairs, unit)
    read = [abs(drift) for drift in drifts if drift is not None]
    log(f"model: {len(readings)} tuning windows, largest drift within a read window "
        f"{max(read, default=float('nan')):.0f} ppm, {len(drifts) - len(read)} windows too short to split")
    return {
        "bands": bands,
        "proportional": proportional,
        "idac": {"vring": VRING, "nominal_a": nominal_a, "worst_a": worst_a, "worst_seed": seed,
                 "worst_carry_lsb": min(worst_steps.values()), "carry_sigma_lsb": sigma_lsb},
        "tdc": {"delta_s": delta, "thresholds_s": thresholds, "extrapolated": extrapolated,
                "resolution_s": resolution,
                "draws": {"levels": list(DRAWN_LEVELS), "resolution_s": max(found for _, found in tdc_found.values()),
                          "seeds": sorted(tdc_found),
                          "offsets_s": [[levels[level] for level in DRAWN_LEVELS]
                                        for _, (levels, _) in sorted(tdc_found.items())]}},
    }


# Noise estimate

OFFSET = 1e6
DAC_GROUPS = devnoise.DAC_GROUPS
# floor of a group's current density, so that its table has a logarithm
TINY = 1e-40


def noise_runs(found, header, netlist, folder, timer, kick_step):
    """The lock points, and at each the ISF run, the ring nodes' and the integral DAC's noise;
    the edge sources once. Every ISF run starts first."""
    points = jitter.lock_points(found)
    pool = ThreadPoolExecutor(JOBS)
    try:
        kicked = {point.ratio: pool.submit(timer.run, f"isf_n{point.ratio}", isf.run, header, netlist, folder,
                                           f"isf_n{point.ratio}", point.band, point.word, point.frequency_hz, kick_step)
                  for point in points}
        edge_job = pool.submit(timer.run, "edge_noise", devnoise.edges, header, netlist, folder, "edge_noise")
        sensitivity, nodes, dacs = {}, {}, {}
        for point in points:
            found_isf = sensitivity[point.ratio] = kicked[point.ratio].result()
            samples = [{"phase": sample.phase, "n1": sample.n1, "n2": sample.n2, "n3": sample.n3, "vring": sample.vring}
                       for sample in found_isf.samples]
            vring = float(np.mean([sample.vring for sample in found_isf.samples]))
            nodes[point.ratio] = pool.submit(timer.run, f"ring_noise_n{point.ratio}", devnoise.ring_nodes, header, netlist,
                                             folder, f"ring_noise_n{point.ratio}", point.band, point.word, samples,
                                             found_isf.frequency_hz, found_isf.voltages)
            dacs[point.ratio] = pool.submit(timer.run, f"dac_noise_n{point.ratio}", devnoise.integral_dac, header, netlist,
                                            folder, f"dac_noise_n{point.ratio}", point.band, point.word, vring,
                                            found_isf.average)
        edge_noise, _ = edge_job.result()
        nodes = {ratio: job.result() for ratio, job in nodes.items()}
        dacs = {ratio: job.result() for ratio, job in dacs.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return points, sensitivity, nodes, dacs, edge_noise


def sensitivities(found_isf, phases):
    """h of n1, n2, n3 and vring at the given phases, n2's and n3's from n1's through their lags."""
    return np.array([isf.at(found_isf, (phases - lag) % 1.0) for lag in (0.0, *found_isf.node_lags)]
                    + [isf.at(found_isf, phases, "vring")])


def ring_sources(found_isf, ring_noise):
    """{group: phasenoise.Ring} of the ring's devices, each weighted by its own nodes'
    sensitivities at the bias points: n2's and n3's read from n1's through their measured lags,
    vring's from its own kicks."""
    h = sensitivities(found_isf, ring_noise.phases)
    sources = {}
    for group in sorted(set(ring_noise.groups)):
        chosen = [d for d, own in enumerate(ring_noise.groups) if own == group]
        sources[group] = phasenoise.device_source(h, ring_noise.white[:, chosen], ring_noise.flicker[:, chosen],
                                                  ring_noise.white_correlation[chosen],
                                                  ring_noise.flicker_correlation[chosen])
    return sources


def weighting_check(found_isf, ring_noise):
    """The ring's devices in all, weighted three ways: device by device with vring's side (the
    estimate), without it, and with each block's power summed at n1 to n3 before weighting (how
    the first estimate took them)."""
    phases = ring_noise.phases
    h = sensitivities(found_isf, phases)
    estimate = phasenoise.device_source(h, ring_noise.white, ring_noise.flicker, ring_noise.white_correlation,
                                        ring_noise.flicker_correlation)
    nodes_only = phasenoise.device_source(h * np.array([[1.0], [1.0], [1.0], [0.0]]), ring_noise.white,
                                          ring_noise.flicker, ring_noise.white_correlation, ring_noise.flicker_correlation)
    blocks = sorted(set(ring_noise.groups))
    summed = {kind: np.zeros((len(phases), 3 * len(blocks), 4)) for kind in ("white", "flicker")}
    for b, block in enumerate(blocks):
        chosen = [d for d, own in enumerate(ring_noise.groups) if own == block]
        for node in range(3):
            for kind in summed:
                summed[kind][:, 3 * b + node, node] = getattr(ring_noise, kind)[:, chosen, node].sum(axis=1)
    one_node = np.tile(np.eye(4)[:3], (len(blocks), 1))
    grouped = phasenoise.device_source(h, summed["white"], summed["flicker"], one_node)
    return {"device by device with vring": estimate, "device by device at n1 to n3": nodes_only,
            "by block at n1 to n3": grouped}


def estimate_point(found, point, found_isf, node_noise, dac_noise, edge_noise, vdd):
    """One lock point's estimate, with its frequency-domain and time-domain jitter."""
    free = ring_sources(found_isf, node_noise)
    hz_per_amp = jitter.hz_per_amp(found, point)
    grid, groups = dac_noise["spectrum"]
    shaped = {group: (grid, phasenoise.current_spectrum(hz_per_amp, grid, np.maximum(groups[group], TINY)))
              for group in DAC_GROUPS}
    white_time = {"ref_buffer": edge_noise["ref_buffer"], "tdc_first_tap": edge_noise["tdc_first_tap"],
                  "divider": math.hypot(edge_noise["restorer"], edge_noise["prescaler"])}
    g_p, g_i = jitter.plant_gains(found, point)
    estimate = jitter.Estimate(point, free, white_time, edge_noise["restorer"], g_p, g_i, shaped)
    estimate.ring_power_w = vdd * fit.currents(found)[point.word]
    estimate.limit_cycles = jitter.limit_cycles(found, point)
    jitter.frequency_domain(estimate, found.delta_s / math.sqrt(12))
    jitter.time_domain(found, estimate)
    return estimate


def report_point(estimate, found_isf, dac_noise, hz_per_amp):
    """Print one lock point's sources, phase noise and jitter; return its figures."""
    point, ratio = estimate.point, estimate.point.ratio
    tag = f"n{ratio}"
    ring = estimate.ring
    level = float(phasenoise.phase_noise_dbc(ring, np.array([OFFSET]))[0])
    merit = phasenoise.figure_of_merit(level, OFFSET, found_isf.frequency_hz, estimate.ring_power_w)
    shaped = sum(10 ** (float(value[0]) / 10) for name, value in estimate.free_running_dbc(np.array([OFFSET])).items()
                 if name in estimate.shaped)
    whole = 10 * math.log10(10 ** (level / 10) + shaped)
    print(f"# noise estimate, N {ratio} band {point.band} word {point.word} (kp {point.kp}, ki {point.ki}): "
          f"ring {found_isf.frequency_hz / 1e9:.4f} GHz, ISF rms {isf.rms(found_isf):.4g} and mean {isf.mean(found_isf):.4g} rad/C, "
          f"three nodes within {found_isf.node_spread * 100:.1f}% of the rms, node lags {found_isf.node_lags[0]:.3f} and "
          f"{found_isf.node_lags[1]:.3f}")
    print(f"# N {ratio}: vring ISF mean {isf.mean(found_isf, 'vring'):.4g} and rms {isf.rms(found_isf, 'vring'):.4g} rad/C "
          f"({found_isf.vring_charge * 1e15:.1f} fC kicks, signals within {found_isf.vring_spread * 100:.1f}% of the rms), "
          f"2 pi K_I {2 * math.pi * hz_per_amp:.4g} rad/C; shift at twice the charge over the shift at once "
          + ", ".join(f"{value:.3f}" for value in found_isf.vring_linearity))
    size = isf.rms(found_isf)
    steep = [f"{ratio_:.3f} at phase {phase:.2f} (h {float(isf.at(found_isf, [phase % 1.0])[0]) / size:+.2f} of its rms)"
             for ratio_, phase in zip(found_isf.linearity, found_isf.doubled_phases)]
    print(f"# N {ratio}: shift at twice the charge over the shift at once: " + ", ".join(steep)
          + f" ({found_isf.charge * 1e15:.2f} fC kicks)")
    for name, source in estimate.free_running.items():
        at = float(phasenoise.phase_noise_dbc(source, np.array([OFFSET]))[0])
        print(f"# N {ratio} source {name:13s}: white {source.white:.4g} rad^2 Hz, flicker {source.flicker:.4g} rad^2 Hz^2, "
              f"{at:.1f} dBc/Hz at 1 MHz free running, {estimate.jitter[name] * 1e15:.1f} fs in the loop")
    levels = estimate.free_running_dbc(np.array([OFFSET]))
    for group in DAC_GROUPS:
        source, pole = dac_noise[group], dac_noise["pole_hz"][group]
        where = f"below its pole at {pole / 1e6:.4g} MHz" if pole < devnoise.HIGHEST / 10 else "with no pole below 10 GHz"
        print(f"# N {ratio} integral DAC part {group:12s}: white {source.white:.4g} A^2/Hz {where}, "
              f"flicker {source.flicker:.4g} A^2, through {hz_per_amp / 1e9:.4g} GHz/A "
              f"{float(levels[group][0]):.1f} dBc/Hz at 1 MHz free running, {estimate.jitter[group] * 1e15:.1f} fs in the loop")
    for name, sigma in estimate.white_time.items():
        print(f"# N {ratio} edge source {name:13s}: {sigma * 1e15:.1f} fs a sample, {estimate.jitter[name] * 1e15:.1f} fs in the loop")
    print(f"# N {ratio} output restorer: {estimate.output_sigma * 1e15:.1f} fs an edge, {estimate.jitter['output'] * 1e15:.1f} fs")
    print(f"# N {ratio} TDC quantization {estimate.jitter['quantization'] * 1e15:.1f} fs, limit cycles of the noiseless "
          f"model {estimate.limit_cycles * 1e15:.1f} fs, loop gains G_P {estimate.g_p:.4f} G_I {estimate.g_i:.5f}")
    gap = jitter.gap_pct(estimate.frequency_domain, estimate.time_domain)
    print(f"# N {ratio} jitter 10 kHz to 125 MHz (estimate): {estimate.frequency_domain * 1e12:.3f} ps through the linear "
          f"loop, {estimate.time_domain * 1e12:.3f} ps edge by edge, {gap:.1f}% apart")
    return {
        f"ring_pn_1mhz_dbc_{tag}": level,
        f"ring_fom_db_{tag}": merit,
        f"oscillator_pn_1mhz_dbc_{tag}": whole,
        f"ring_power_mw_{tag}": estimate.ring_power_w * 1e3,
        f"isf_rms_{tag}": isf.rms(found_isf),
        f"isf_vring_mean_{tag}": isf.mean(found_isf, "vring"),
        f"isf_node_spread_pct_{tag}": found_isf.node_spread * 100,
        f"jitter_linear_ps_{tag}": estimate.frequency_domain * 1e12,
        f"jitter_edges_ps_{tag}": estimate.time_domain * 1e12,
        f"jitter_gap_pct_{tag}": gap,
    }


def noise_estimate(found, header, netlist, folder, timer, vdd, corner, kick_step):
    """The noise estimate at every lock point: its figures and the model's noise inputs at each
    ({N: model.Noise}), and a record of each point's spectra."""
    points, sensitivity, nodes, dacs, edge_noise = noise_runs(found, header, netlist, folder, timer, kick_step)
    print(f"# kick transients at a maximum step of {kick_step * 1e12:g} ps")
    print("# edge sources (white, a sample): " + ", ".join(
        f"{name} {edge_noise[name] * 1e15:.1f} fs" for name in ("ref_buffer", "tdc_first_tap", "restorer", "prescaler")))
    figures, estimates = {}, []
    for point in points:
        found_isf = sensitivity[point.ratio]
        estimate = estimate_point(found, point, found_isf, nodes[point.ratio], dacs[point.ratio], edge_noise, vdd)
        figures |= report_point(estimate, found_isf, dacs[point.ratio], jitter.hz_per_amp(found, point))
        checks = weighting_check(found_isf, nodes[point.ratio])
        print(f"# N {point.ratio} ring devices in all, white and flicker (rad^2 Hz, rad^2 Hz^2): " + "; ".join(
            f"{name} {ring.white:.4g} and {ring.flicker:.4g}" for name, ring in checks.items()))
        print(f"# N {point.ratio} frozen points: the ring's {devnoise.SAMPLES} and the integral DAC's found their "
              f"operating points, bias lines ({', '.join(devnoise.CHECKED)}) within "
              f"{nodes[point.ratio].start_gap * 1e3:.2f} and {dacs[point.ratio]['start_gap'] * 1e3:.2f} mV of the transient's")
        figures[f"frozen_start_gap_mv_n{point.ratio}"] = max(nodes[point.ratio].start_gap, dacs[point.ratio]["start_gap"]) * 1e3
        estimates.append(estimate)
        write_spectra(Path(folder) / f"noise_n{point.ratio}.json", corner, estimate)

    worst = max(estimates, key=lambda estimate: max(estimate.frequency_domain, estimate.time_domain))
    print(f"# jitter (estimate) is the larger of the two figures at N = {worst.point.ratio}; budget by group there: "
          + ", ".join(f"{group} {value * 1e12:.3f} ps" for group, value in worst.budget().items()))
    figures["jitter_ps"] = max(worst.frequency_domain, worst.time_domain) * 1e12
    return figures, {estimate.point.ratio: estimate.model_noise() for estimate in estimates}


def run_name(corner):
    """This run for a plot's caption: the bench, corner, date, commit and SPICE tree."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit, tree = git("rev-parse", "--short", "HEAD"), git("rev-parse", "--short", "HEAD:spice")
    changed = " with uncommitted changes" if git("status", "--porcelain") else ""
    where = f"commit {commit}{changed}, SPICE tree {tree}" if commit else "outside a git checkout"
    return f"model bench at {corner}, {time.strftime('%Y-%m-%d')}, {where}"


def write_spectra(path, corner, estimate):
    """The spectra of one lock point for the phase-noise plot."""
    f0 = estimate.point.frequency_hz
    record = {
        "corner": corner, "ratio": estimate.point.ratio, "f0_hz": f0,
        "frequencies_hz": jitter.FREQUENCIES.tolist(),
        "sources": {name: density.tolist() for name, density in estimate.spectra.items()},
        "free_running": {name: level.tolist() for name, level in estimate.free_running_dbc(jitter.FREQUENCIES).items()},
        "limit_cycles_s": estimate.limit_cycles,
        "model_noise": dataclasses.asdict(estimate.model_noise()),
        "run": run_name(corner),
    }
    path.write_text(json.dumps(record) + "\n")


def write_fit(path, corner, vdd, temp, measured):
    record = {"made_by": fit.MADE_BY, "corner": corner, "vdd": vdd, "temp": temp} | measured
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def ring_for(found, draw):
    """Band -> the model's ring in that band, with the integral DAC's steps of `draw`."""
    return lambda band: jitter.oscillator(found, band, draw)


def run_model(found):
    """Bandwidth and peaking of the trimmed loop at every N, with the integral DAC's steps as
    measured and with the worst mismatch draw's, and an MSB change at 3 sigma of a unary carry's
    error while the loop tracks at 6 GHz.

    A trim that fails leaves its N with no trimmed loop, so the rows get no figure and the bench
    fails after printing everything else.
    """
    converter = model.Converter(fit.thresholds(found))
    middle = fit.mid_code_hz(found)
    results, failures = [], []
    for draw in ("nominal", "worst"):
        ring = ring_for(found, draw)
        for ratio in model.RATIOS:
            band = model.band_search(middle, ratio * model.F_REF)
            try:
                found_loop = response.trimmed_loop(ring(band), converter, ratio, band)
            except model.TrimError as problem:
                print(f"# {draw:7s} N {ratio:2d} band {band:2d}: the trim fails: {problem}")
                failures.append(f"N = {ratio} with the {draw} DAC steps")
                continue
            trim = found_loop.trim
            print(f"# {draw:7s} N {ratio:2d} band {band:2d} word {found_loop.word:7.2f}: "
                  f"g_p {trim.g_p:.5f} g_i {trim.g_i:.4f} (steps {trim.steps[0]}, {trim.steps[1]}), kp {trim.kp_code} "
                  f"ki {trim.ki_code}; {found_loop.bandwidth_hz / 1e6:.3f} MHz, {found_loop.peaking_db:.2f} dB; "
                  f"linear {found_loop.linear_bandwidth_hz / 1e6:.3f} MHz, {found_loop.linear_peaking_db:.2f} dB; "
                  f"Kp g_p(+-8) {found_loop.gain_ratio:.3f} of target"
                  + ("; a DAC moves DIV the wrong way" if trim.wrong_way else ""))
            results.append((draw, found_loop))

    # an MSB change at 6 GHz, the unary carry nearest the lock word off by 3 sigma either way
    locked = next((found_loop for draw, found_loop in results if draw == "nominal" and found_loop.ratio == 24), None)
    figures = {"carry_3sigma_lsb": 3 * found.carry_sigma_lsb}
    if locked is not None:
        unit = 1 << dco.BINARY
        boundary = int(np.clip(round(locked.word / unit) * unit, unit, dco.CODES - unit))
        error = 3 * found.carry_sigma_lsb
        peaks = [response.msb_crossing(ring_for(found, "nominal")(locked.band), converter, 24, locked.trim, boundary,
                                       sign * error)[0] for sign in (1, -1)]
        print(f"# MSB change at code {boundary} with the carry {error:.1f} LSB high and low (3 sigma): "
              f"largest |e| {peaks[0]} and {peaks[1]}")
        figures["msb_change_peak_code"] = max(peaks)

    for draw in ("nominal", "worst"):
        own = [found_loop for kind, found_loop in results if kind == draw]
        if own:
            low, high, peak = response.worst(own)
            figures[f"{draw}_bandwidth_min_mhz"] = low.bandwidth_hz / 1e6
            figures[f"{draw}_bandwidth_max_mhz"] = high.bandwidth_hz / 1e6
            figures[f"{draw}_peaking_db"] = peak.peaking_db
    if results:
        figures["bandwidth_linear_gap_pct"] = response.linear_gap_pct([found_loop for _, found_loop in results])
    if failures:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        raise model.TrimError("no trimmed loop, so no bandwidth or peaking, at " + "; ".join(failures))

    low, high, peak = response.worst([found_loop for _, found_loop in results])
    for name, chosen in (("least bandwidth", low), ("greatest bandwidth", high), ("greatest peaking", peak)):
        draw = next(draw for draw, found_loop in results if found_loop is chosen)
        print(f"# the model's own trim, {name}: N = {chosen.ratio}, {draw} DAC steps")
    figures |= {"own_trim_bandwidth_min_mhz": low.bandwidth_hz / 1e6, "own_trim_bandwidth_max_mhz": high.bandwidth_hz / 1e6,
                "own_trim_peaking_db": peak.peaking_db}
    return figures


def describe(ratio, own):
    """One N's seeds in a line."""
    locked = [result for result in own if result.start.cycles is not None]
    retried = sum(result.start.attempts > 0 for result in own)
    line = f"# N {ratio:2d}: {len(locked)} of {len(own)} seeds locked ({retried} after a failed attempt)"
    if locked:
        def span(values, scale, digits):
            return f"{min(values) * scale:.{digits}f} to {max(values) * scale:.{digits}f}"
        line += (f" in {span([result.start.microseconds for result in locked], 1, 2)} us, "
                 f"kp {span([result.start.kp for result in locked], 1, 0)}, ki {span([result.start.ki for result in locked], 1, 0)}")
        measured = [result for result in locked if result.problem is None]
        if measured:
            line += (f"; {span([result.bandwidth_hz for result in measured], 1e-6, 3)} MHz and "
                     f"{span([result.peaking_db for result in measured], 1, 2)} dB measured, "
                     f"{span([result.linear_bandwidth_hz for result in measured], 1e-6, 3)} MHz and "
                     f"{span([result.linear_peaking_db for result in measured], 1, 2)} dB linear at the true gains")
    return line


def seeded_rows(found, noises, count=seeds.SEEDS):
    """Bandwidth, peaking and cold start from seeded cold starts through the logic's own
    sequence under the noise estimate's noise, each followed by the locked loop's response with
    the Kp and Ki it ended on, and the linear loop at the plant's true gains beside it.

    A start that never locks, or a locked loop with no response, leaves its rows unprinted, so
    they fail after everything else is printed.
    """
    drawn = fit.tdc_draws(found)
    nominal_step = seeds.local_step(fit.thresholds(found))
    for seed, thresholds in drawn:
        widths = code_widths(thresholds, DRAWN_LEVELS)
        print(f"# TDC draw {seed}: e = " + ", ".join(f"{code:+d} {width * 1e12:.2f}" for code, width in widths.items())
              + f" ps, local step {seeds.local_step(thresholds) / nominal_step:.3f} of nominal")
    steps = [seeds.local_step(thresholds) / nominal_step for _, thresholds in drawn]
    at = {ratio: jitter.noise_at(noises, ratio) for ratio in model.RATIOS}
    for ratio in model.RATIOS:
        noise = at[ratio]
        print(f"# noise at N {ratio}: ring {noise.ring_period_jitter * 1e15:.1f} fs a period and flicker "
              f"{noise.ring_flicker:.4g} rad^2 Hz^2, REF {noise.ref_jitter * 1e15:.1f} fs, thresholds "
              f"{noise.threshold_noise * 1e15:.1f} fs, integral DAC table of {len(noise.ring_shaped)} points")
    results = [seeds.run_case(found, case, at[case.ratio], drawn[case.tdc][1])
               for case in seeds.plan(count, tdc_draws=len(drawn))]
    for ratio in model.RATIOS:
        print(describe(ratio, [result for result in results if result.case.ratio == ratio]))

    unlocked = [result for result in results if result.start.cycles is None]
    broken = [result for result in results if result.start.cycles is not None and result.problem is not None]
    for result in unlocked + broken:
        case = result.case
        print(f"# seed {case.seed} (N {case.ratio}, residue {case.residue}, phase {case.phase}, {case.draw} DAC "
              f"steps, TDC draw {drawn[case.tdc][0]}): {result.problem}")
    locked = [result for result in results if result.start.cycles is not None]
    figures = {"seeds": len(results), "tdc_draws": len(drawn), "tdc_draw_resolution_ps": found.draw_resolution_s * 1e12,
               "tdc_local_step_min": min(steps), "tdc_local_step_max": max(steps),
               "cold_start_failures": len(unlocked), "response_failures": len(broken),
               "cal_fail_starts": sum(result.start.cal_fail for result in results),
               "retried_starts": sum(result.start.attempts > 0 for result in results)}

    # Bandwidth follows the trim's relative gain error, so each seed is taken relative to the
    # mean of its N and draw, and the residuals of all of them give one sigma. Peaking is taken
    # in dB against the same means. The lock time is one population over every N.
    if locked:
        times = [result.start.microseconds for result in locked]
        picked = seeds.pick(times, [0] * len(times), "high", relative=False)
        slowest = max(locked, key=lambda result: result.start.cycles)
        print(f"# slowest start: seed {slowest.case.seed}, N {slowest.case.ratio}, residue {slowest.case.residue}, "
              f"phase {slowest.case.phase}, {slowest.case.draw} DAC steps, TDC draw {drawn[slowest.case.tdc][0]}")
        figures |= {"lock_time_3sigma_us": picked.three_sigma, "lock_time_worst_us": picked.worst,
                    "lock_time_sigma_us": picked.sigma}
        if not unlocked:
            figures["lock_time_us"] = picked.row()

    measured = [result for result in locked if result.problem is None]
    if measured:
        # Kp times the plant's gain through p = +-8, over the trim's target, mean of each N
        ratios = {}
        for result in measured:
            ratios.setdefault(result.case.ratio, []).append(result.g_p / model.G)
        means = {ratio: float(np.mean(found_ratios)) for ratio, found_ratios in sorted(ratios.items())}
        print("# Kp g_p(+-8) over the target, mean by N: "
              + ", ".join(f"{ratio} {mean:.3f}" for ratio, mean in means.items()))
        figures |= {"proportional_gain_ratio_max": max(means.values()),
                    "proportional_gain_ratio_min": min(means.values())}
        groups = [(result.case.ratio, result.case.draw) for result in measured]
        rows = {}
        for kind, bandwidth, peaking in (("", "bandwidth_hz", "peaking_db"),
                                         ("linear_", "linear_bandwidth_hz", "linear_peaking_db")):
            widths = [getattr(result, bandwidth) / 1e6 for result in measured]
            peaks = [getattr(result, peaking) for result in measured]
            low = seeds.pick(widths, groups, "low", relative=True)
            high = seeds.pick(widths, groups, "high", relative=True)
            peak = seeds.pick(peaks, groups, "high", relative=False)
            for name, found_pick in (("bandwidth_min", low), ("bandwidth_max", high), ("peaking", peak)):
                unit = "db" if name == "peaking" else "mhz"
                figures[f"{name}_{kind}3sigma_{unit}"] = found_pick.three_sigma
                figures[f"{name}_{kind}worst_{unit}"] = found_pick.worst
                rows.setdefault(name, []).append(found_pick.row())
            figures[f"bandwidth_{kind}sigma_pct"] = high.sigma * 100
            figures[f"peaking_{kind}sigma_db"] = peak.sigma
        if not unlocked and not broken:
            figures |= {"bandwidth_min_mhz": min(rows["bandwidth_min"]), "bandwidth_max_mhz": max(rows["bandwidth_max"]),
                        "peaking_db": max(rows["peaking"])}
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", default="measure",
                        help="'measure' (the sign-off) or a fitted set of this corner to start from, by hand")
    parser.add_argument("--kick-step", type=float, default=isf.STEP,
                        help="maximum step in seconds of the ISF's kick transients")
    parser.add_argument("--noise", help="by hand: a folder of an earlier run's noise_n*.json records, which "
                                        "stand in for the noise estimate (no jitter figure then)")
    parser.add_argument("--seeds", type=int, default=seeds.SEEDS, help="seeded cold starts, by hand")
    arguments = parser.parse_args()
    if not 0.1e-12 <= arguments.kick_step <= 5e-12:
        parser.error(f"a kick step of {arguments.kick_step:g} s is outside 0.1 to 5 ps")
    spice.background()
    spice.account()
    wall = time.monotonic()
    timer = Timer()
    try:
        header, netlist, folder = spice.environment()
        vdd = spice.parameter("vdd")
        temp = spice.parameter("temp")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise spice.SimulationError("SIGNOFF_CORNER is not set")
        if arguments.fit == "measure":
            measured = measure(folder, header, netlist, vdd, timer)
            path = Path(folder) / FIT_NAME
            write_fit(path, corner, vdd, temp, measured)
        else:
            path = ROOT / arguments.fit
            log(f"model: blocks not measured, the fitted set {arguments.fit} stands in")
        found = fit.load(path)
        if found.corner != corner:
            raise ValueError(f"{path} was fitted at {found.corner}, not at {corner}")
    except (spice.SimulationError, ValueError) as problem:
        log(f"model: {problem}")
        return 1
    finally:
        for name, seconds in sorted(timer.seconds.items(), key=lambda item: -item[1]):
            if not name.startswith(("idac_seed", "tdc_draw")):
                log(f"model: {name} {seconds:.0f} s of ngspice")
        for kind, prefix in (("idac", "idac_seed"), ("TDC", "tdc_draw")):
            draws = [seconds for name, seconds in timer.seconds.items() if name.startswith(prefix)]
            if draws:
                log(f"model: {kind} draws, {len(draws)} of {min(draws):.0f} to {max(draws):.0f} s, {sum(draws):.0f} s in all")
        log(f"model: blocks measured in {(time.monotonic() - wall) / 60:.1f} minutes")

    low = fit.oscillator_table(found, dco.BANDS - 1)
    high = fit.oscillator_table(found, 0)
    middle = fit.mid_code_hz(found)
    print(f"delta_ps = {found.delta_s * 1e12:.4f}")
    print(f"tdc_extrapolated = {found.extrapolated}")
    widths = code_widths(found.thresholds_s)
    print("# TDC code widths, e = " + ", ".join(f"{code:+d} {width * 1e12:.2f}" for code, width in widths.items())
          + f" ps; ones levels {REFINED_LEVELS[0]} to {REFINED_LEVELS[-1]} at "
          + ", ".join(f"{found.thresholds_s[level - 1] * 1e12:.2f}" for level in REFINED_LEVELS) + " ps")
    if found.resolution_s is None:
        print(f"# TDC thresholds: {path.name} records no bisection, so the widths are the sweep's to 2.5 ps")
    else:
        print(f"tdc_threshold_resolution_ps = {found.resolution_s * 1e12:.4f}")
    print(f"tdc_width_min_ps = {min(widths.values()) * 1e12:.4f}")
    print(f"tdc_width_max_ps = {max(widths.values()) * 1e12:.4f}")
    print(f"band0_top_ghz = {high[-1] / 1e9:.5f}")
    print(f"band15_bottom_ghz = {low[0] / 1e9:.5f}")
    print(f"band0_mid_ghz = {middle[0] / 1e9:.5f}")
    print(f"band15_mid_ghz = {middle[-1] / 1e9:.5f}")
    print(f"proportional_band0_khz = {fit.proportional_hz(found, 0) / 1e3:.4f}")
    print(f"proportional_band15_khz = {fit.proportional_hz(found, dco.BANDS - 1) / 1e3:.4f}")
    if found.bits is not None:
        # each band's gain on the steps to +-32 and +-63 against its gain through +-8
        spans = []
        for band in range(dco.BANDS):
            ring = fit.ring(found, band)
            small = ring.small_signal_hz()
            wide = [ring.small_signal_hz(span) / small for span in (32, 63)]
            spans.append(wide)
            add, remove = fit.proportional_bits(found, band)
            weights = pdac.weights(add, remove)
            how = "read" if band in BIT_BANDS else f"shaped between bands {BIT_BANDS[0]} and {BIT_BANDS[1]}"
            print(f"# band {band:2d} ({how}): {-small / 1e3:.2f} kHz a code through +-8, steps to +-32 and +-63 at "
                  f"{wide[0]:.3f} and {wide[1]:.3f} of it; bit weights add "
                  + " ".join(f"{weight:.3f}" for weight in weights[0]) + ", remove "
                  + " ".join(f"{weight:.3f}" for weight in weights[1]))
        print(f"proportional_span_ratio_min = {min(min(wide) for wide in spans):.4f}")
        print(f"proportional_span_ratio_max = {max(max(wide) for wide in spans):.4f}")
    print(f"idac_lsb_ua = {(found.nominal_a[-1] - found.nominal_a[0]) / (dco.CODES - 1) * 1e6:.5f}")
    print(f"idac_worst_seed = {found.worst_seed}")
    print(f"idac_worst_carry_lsb = {found.worst_carry_lsb:.4f}")

    failed, noises = False, None
    noise_wall = time.monotonic()
    try:
        if arguments.noise:
            log(f"model: no noise estimate, the records in {arguments.noise} stand in")
            noises = dict(jitter.read_noise(Path(arguments.noise) / f"noise_n{ratio}.json") for ratio in jitter.RATIOS)
            failed = True
        else:
            estimated, noises = noise_estimate(found, header, netlist, folder, timer, vdd, corner, arguments.kick_step)
            for name, value in estimated.items():
                print(f"{name} = {value:.6g}")
    except (spice.SimulationError, ValueError) as problem:
        log(f"model: the noise estimate failed: {problem}")
        failed = True
    for name in sorted(timer.seconds):
        if name.startswith(("isf_", "ring_noise_", "dac_noise_", "edge_noise")):
            log(f"model: {name} {timer.seconds[name]:.0f} s of ngspice")
    log(f"model: noise estimate in {(time.monotonic() - noise_wall) / 60:.1f} minutes")

    began = time.process_time()
    try:
        figures = run_model(found)
    except (ValueError, model.TrimError) as problem:
        log(f"model: {problem}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"model: the model's own trim in {time.process_time() - began:.1f} CPU-s")

    # the rows need the noise, so without it they are not printed and fail
    if noises is None:
        log("model: no noise inputs, so no seeded cold starts")
        return 1
    began = time.process_time()
    try:
        figures = seeded_rows(found, noises, arguments.seeds)
    except ValueError as problem:
        log(f"model: {problem}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"model: {figures['seeds']} seeded cold starts and responses in {time.process_time() - began:.1f} CPU-s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
