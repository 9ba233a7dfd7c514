#!/usr/bin/env python3
"""Closed loop on transistors at N = 24: preset, gains from the oscillator sweep and the TDC, then the 30 ps phase step."""

import argparse
import importlib.util
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import agreement, dco, edges, loopdeck, loopfit, model, spice  # noqa: E402
from hakea.bias import window_mean  # noqa: E402
from hakea.loopdeck import PERIOD  # noqa: E402

TARGET_HZ = 6e9
G = 0.072
RATIO = 64
RATIO_N = 24
START = 1e-9               # first REF edge of the free-running part
FREE_CYCLES = 2            # REF edges before the one placed on DIV's edge
STEP = 30e-12
SPUR_CYCLES = 24
TRANSISTOR_CYCLES = 40
TRANSISTOR_STEP_CYCLE = 0  # the step lands on the first aligned edge

# prerun: the preset code, then the code SLOPE_CODES higher
SLOPE_CODES = 16
# DIV's first edge comes about 0.02% late while the divider's nodes settle, so it is left out
PRERUN_SWITCH = 21.5e-9
PRERUN_FIRST = (8e-9, 21e-9)
PRERUN_SECOND = (25.6e-9, 40e-9)
PRERUN_STOP = 40.5e-9
# When the preset may lie within CARRY_MARGIN codes of a unary carry, the prerun reads a third
# window at the code across that carry, so that the preset sees the carry's own step. At ff_cold
# the ring ran about two codes slow of a preset read across the carry at 544 (L3).
CARRY_MARGIN = 4
PRERUN_CARRY_SWITCH = 40.5e-9
PRERUN_THIRD = (44.6e-9, 59e-9)
PRERUN_CARRY_STOP = 59.5e-9
PROPORTIONAL_SPAN = 32
# The running supply current is read over the third and fourth free REF periods, where the
# supply network's ringing from the start has decayed (about 2 ns).
SUPPLY_PERIODS = 2
SWEEP_SETTLE = 4e-9
SWEEP_READ = 2e-9
# The sweep's first setting is held this much longer, because it starts from the rest state and
# not from a code change. There the off band capacitors' lower plates sit at 0 V, and at ss_hot
# they reach their running level with a time constant near 1.5 ns, so a reading 4 ns after the
# start put the ring 374 ppm fast and the slope 7% low (failure note 58).
SWEEP_START = 6e-9
# Every run of the whole loop, and the sweep that is held against them. At tt the closed loop at
# 2 ps read the same codes as at 1 ps to within a cycle, with half the points, and ran 160 ppm slow,
# which the prerun and the sweep share.
STEP_MAX = 2e-12
PBIAS = loopdeck.PBIAS

# open-loop gain ramps and the settling run, outside CI
RAMP_CYCLES = 27           # one to let the step land, 26 fitted
RAMP_TRAVEL = 0.35         # aimed ramp in TDC LSBs a cycle
RAMP_STEP = 2e-12
LOOP_CYCLES = 40
STEP_CYCLE = 4             # the settling run's step


def unary_block(code):
    """The block of 32 integral codes, between two unary carries, that holds a whole code."""
    return int(code) >> dco.BINARY


def slope_pair(code):
    """The lower of the two codes, SLOPE_CODES apart, that the sweep and the prerun read the
    slope between: both between the same two unary carries as `code`, with `code` as near the
    middle as that allows. A slope read across a carry misses the carry's own error (L3): at
    ff_cold the preset came out below the carry at 544 that the prerun, at 544 and 560, had not
    seen, and the ring ran two codes slow of it."""
    code = float(code)
    if not 0 <= code <= dco.CODES - 1:
        raise ValueError(f"integral code {code!r} is outside the integral DAC")
    block = unary_block(np.floor(code)) << dco.BINARY
    low = int(round(code)) - SLOPE_CODES // 2
    return int(np.clip(low, block, block + (1 << dco.BINARY) - 1 - SLOPE_CODES))


def carry_code(estimate, word):
    """The code just across the unary carry that the preset `estimate` lies within CARRY_MARGIN
    codes of, on the far side from the slope codes `word` and word + SLOPE_CODES; None if the
    preset is that far from every carry."""
    unit = 1 << dco.BINARY
    nearest = int(round(estimate / unit)) * unit
    if abs(estimate - nearest) >= CARRY_MARGIN or not 0 < nearest < dco.CODES:
        return None
    across = nearest if word < nearest else nearest - 1
    return None if word <= across <= word + SLOPE_CODES else across


def free_edges(count):
    return [START + k * PERIOD for k in range(count)]


def aligned_edges(division, count, offset=0.0):
    """REF edges at the pad: DIV's predicted edges less the REF buffer's delay, plus an offset."""
    return [division["edge"] + k * division["period"] - division["refbuf"] + offset for k in range(count)]


def rusage(log):
    found = {}
    for key, name in (("Transient timepoints", "points"), ("Transient iterations", "iterations"),
                      ("Transient analysis time", "seconds")):
        match = re.search(rf"{key}\s*=\s*([\d.eE+-]+)", log)
        if not match:
            raise spice.SimulationError(f"the run printed no '{key}'")
        found[name] = float(match[1])
    return found


def gap_pct(measured, reference):
    """Distance of `measured` from `reference` in percent of `reference`, never negative."""
    measured, reference = float(measured), float(reference)
    if not (np.isfinite(measured) and np.isfinite(reference)) or reference == 0:
        raise ValueError(f"cannot compare {measured!r} with {reference!r}")
    return abs(measured / reference - 1) * 100


def running_current(traces, start, stop):
    """The loop's mean supply current between start and stop (A, drawn from the source)."""
    if "isupply" not in traces:
        raise ValueError("the run wrote no supply current")
    drawn = -window_mean(*traces["isupply"], start, stop)
    if not drawn > 0:
        raise ValueError(f"the loop draws {drawn!r} A from its supply: wrong sign or no run")
    return drawn


def supply_reading(folder, band, word, vdd, initial):
    """The loop's running supply current and its mean vdd - pbias, open loop at `word` with the
    prerun's REF edges.

    The operating point holds the ring's nodes still and draws a different current from the running
    loop (55 to 222 uA more at the corners), so the on-chip supply and pbias start off their
    running levels. The difference is read here, so that the next operating point can be solved
    at the running supply.
    """
    ref = free_edges(FREE_CYCLES + 2)
    start = ref[FREE_CYCLES]
    stop = start + SUPPLY_PERIODS * PERIOD
    text = loopdeck.deck("dpll open loop at the slope codes, running supply current", vdd=vdd, band=band,
                         ref_edges=ref, stop=stop + 0.5e-9, initial=initial, integral=[(0, word)],
                         proportional=[(0, 0)], data="supply.txt", max_step=STEP_MAX)
    log = spice.run(text, folder, "supply", minutes=20)
    spice.need(spice.values(log), "loop_run_done")
    traces = loopdeck.read(folder / "supply.txt")
    gate = float(np.mean(bias_levels(traces, np.arange(SUPPLY_PERIODS + 1) * PERIOD + start)))
    return running_current(traces, start, stop), gate, rusage(log)


def bias_levels(traces, edges):
    """vdd - pbias, the integral DAC's gate drive held on the bias filter, as its mean over each
    period between consecutive edges (V)."""
    for name in ("vdd", PBIAS):
        if name not in traces:
            raise ValueError(f"the run wrote no trace of {name}")
    time_axis, supply = traces["vdd"]
    bias_time, pbias = traces[PBIAS]
    if not (np.all(np.isfinite(pbias)) and np.all(np.diff(bias_time) >= 0)):
        raise ValueError("the trace of pbias is garbled")
    gate = supply - np.interp(time_axis, bias_time, pbias)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError("the bias levels need at least two periods between increasing edges")
    return np.array([window_mean(time_axis, gate, first, second) for first, second in zip(edges[:-1], edges[1:])])


def pbias_drift(traces, edges):
    """The largest departure of any period's gate drive (vdd - pbias) from the first period's,
    signed (V)."""
    departures = bias_levels(traces, edges)
    departures = departures - departures[0]
    return float(departures[np.argmax(np.abs(departures))])


def prerun(folder, band, word, vdd, initial, carry=None):
    """Open loop at the preset code, then SLOPE_CODES higher, and with `carry` at that code across
    a unary carry: the ring's frequency at each from DIV's period, the first DIV edge to align on
    and the REF buffer's delay.

    The free-running REF edges of this run are the same in every later run, so the ring and
    divider reach the aligned edge in the same state.
    """
    # REF stops after the edges that the later runs share. With REF running on, its falling edge
    # 2 ns after the code step stalled the solver at tt with 2 ps steps (time step too small).
    ref = free_edges(FREE_CYCLES + 2)
    integral = [(0, word), (PRERUN_SWITCH, word + SLOPE_CODES)]
    windows = [PRERUN_FIRST, PRERUN_SECOND]
    stop = PRERUN_STOP
    if carry is not None:
        integral.append((PRERUN_CARRY_SWITCH, carry))
        windows.append(PRERUN_THIRD)
        stop = PRERUN_CARRY_STOP
    text = loopdeck.deck("dpll open loop at the preset, then code steps", vdd=vdd, band=band, ref_edges=ref,
                         stop=stop, initial=initial, integral=integral, proportional=[(0, 0)],
                         data="prerun.txt", max_step=STEP_MAX)
    log = spice.run(text, folder, "prerun", minutes=40)
    spice.need(spice.values(log), "loop_run_done")
    traces = loopdeck.read(folder / "prerun.txt")
    div = edges.crossings(*traces["div"], vdd / 2, 0.1 * vdd)
    first, second, *third = (RATIO_N * dco.frequency(div, *window) for window in windows)
    # a miscount by one cycle is 4% off; the sweep's preset alone leaves under 2%
    if abs(first / TARGET_HZ - 1) > 0.02:
        raise spice.SimulationError(f"the ring runs at {first / 1e9:.4f} GHz, not within 2% of 6 GHz: wrong count or preset")
    pad = edges.crossings(*traces["ref_in"], vdd / 2, 0.1 * vdd)
    inner = edges.crossings(*traces["ref"], vdd / 2, 0.1 * vdd)
    delays = [inner[inner > t][0] - t for t in pad if np.any(inner > t)]
    if not delays:
        raise spice.SimulationError("no REF edge crossed the REF buffer")
    refbuf = float(np.median(delays))
    # first DIV edge that leaves room after the last free-running REF edge
    later = div[(div - refbuf > ref[FREE_CYCLES - 1] + 0.75 * PERIOD) & (div < PRERUN_SWITCH)]
    if later.size == 0:
        raise spice.SimulationError("no DIV edge to align on before the prerun's code step")
    found = dict(edge=float(later[0]), refbuf=refbuf, hz=first, slope=(second - first) / SLOPE_CODES)
    low, high = PRERUN_FIRST
    found["gate"] = bias_levels(traces, np.arange(low, high, PERIOD))
    if carry is not None:
        found["carry"] = (carry, third[0])
    return found, rusage(log)


def line_at(found, word, code):
    """The ring's frequency at a code on the prerun's line through the slope codes."""
    return found["hz"] + found["slope"] * (code - word)


def frequency_at(found, word, code):
    """The ring's frequency at a whole code from the prerun: the line through the slope codes, and
    across a carry that the prerun read, the same slope through the code it read there."""
    if "carry" in found:
        across, hz = found["carry"]
        if (code >= across) if across > word else (code <= across):
            return hz + found["slope"] * (code - across)
    return line_at(found, word, code)


def preset(found, word):
    """Integral preset with its fraction, and the first DIV edge moved to the preset's whole code.

    The fraction lies between the two whole codes whose frequencies enclose the target, so a
    preset next to a carry that the prerun read dithers across that carry's own step. The logic
    holds the whole part of the preset in reset and dithers the fraction after it, so the ring
    runs at the whole code until the release.
    """
    if found["slope"] <= 0:
        raise spice.SimulationError(f"the prerun's slope is {found['slope']:.4g} Hz a code: the integral DAC must speed the ring")
    guess = int(np.floor(word + (TARGET_HZ - found["hz"]) / found["slope"]))
    for code in range(guess - 2 * CARRY_MARGIN, guess + 2 * CARRY_MARGIN + 1):
        low, high = frequency_at(found, word, code), frequency_at(found, word, code + 1)
        if low <= TARGET_HZ < high:
            value = code + (TARGET_HZ - low) / (high - low)
            break
    else:
        raise spice.SimulationError("no two neighbouring codes enclose 6 GHz in the prerun's reading")
    return value, at_code(found, word, int(np.floor(value)))


def at_code(found, word, code):
    """The prerun's reading moved from `word` to a run held at `code` from the start: the ring's
    frequency there, and the first DIV edge scaled with the period, because DIV's
    phase grows from the ring's start. REF keeps its own period."""
    if not 0 <= code < dco.CODES - 1:
        raise spice.SimulationError(f"integral code {code} is outside the integral DAC")
    hz = frequency_at(found, word, code)
    return dict(found, hz=hz, edge=found["edge"] * found["hz"] / hz, period=PERIOD)


def ramp(folder, name, band, word, division, vdd, initial, dac, step, offset):
    """Open loop: step one DAC just after the aligned edge and read the TDC's code every cycle."""
    aligned = aligned_edges(division, RAMP_CYCLES + 1, offset)
    ref = free_edges(FREE_CYCLES) + aligned
    change = aligned[0] + 0.1 * PERIOD
    stop = aligned[-1] + 0.9 * PERIOD
    integral = [(0, word)] + ([(change, word + step)] if dac == "integral" else [])
    proportional = [(0, 0)] + ([(change, step)] if dac == "proportional" else [])
    text = loopdeck.deck(f"dpll open loop, {dac} DAC stepped by {step}", vdd=vdd, band=band, ref_edges=ref,
                         stop=stop, initial=initial, integral=integral,
                         proportional=proportional, data=f"{name}.txt", max_step=RAMP_STEP)
    log = spice.run(text, folder, name, minutes=60)
    spice.need(spice.values(log), "loop_run_done")
    rows = loopdeck.codes_at(loopdeck.read(folder / f"{name}.txt"), aligned[1:], vdd)
    return [row["error"] for row in rows], rusage(log)


def calibrate(folder, band, word, division, vdd, initial, oscillator, delta):
    """g_I and g_P in TDC LSBs per cycle per code, from open-loop ramps.

    The integral DAC is stepped up and down: the difference of the two slopes is its gain, and
    their mean is the preset's own drift, which is taken off the proportional ramp's slope. The
    ramps are aimed with the sweep's gains and the measured Delta so that they cross the TDC's
    range near its middle.
    """
    drift = (RATIO_N / division["hz"] - PERIOD) / delta
    runs = []
    for dac, signs in (("integral", (1, -1)), ("proportional", (1,))):
        # a faster ring brings DIV earlier, so e falls
        per_code = -oscillator[dac] / TARGET_HZ * PERIOD / delta
        step = max(1, round(RAMP_TRAVEL / abs(per_code)))
        if dac == "proportional":
            step = min(step, 63)
        for sign in signs:
            code = sign * step
            expected = drift + per_code * code
            start_error = float(np.clip(-expected * (RAMP_CYCLES - 1) / 2, -6.5, 6.5))
            runs.append((dac, code, -start_error * delta))
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = [pool.submit(ramp, folder, f"ramp_{dac}_{'up' if code > 0 else 'down'}", band, word, division,
                               vdd, initial, dac, code, offset) for dac, code, offset in runs]
        results = [future.result() for future in futures]
    slopes, fitted = [], []
    for (dac, code, _), (errors, usage) in zip(runs, results):
        first, last = loopfit.in_range(errors, first=1)
        fit = loopfit.ramp_gain(errors, first, last, code)
        slopes.append(fit.gain * code)
        fitted.append((dac, code, fit, errors, usage))
    (_, up, *_), (_, down, *_), (_, proportional, *_) = fitted
    own_drift = (slopes[0] + slopes[1]) / 2
    gains = {"integral": (slopes[0] - slopes[1]) / (up - down),
             "proportional": (slopes[2] - own_drift) / proportional}
    for dac, wanted in (("integral", -1), ("proportional", 1)):
        if gains[dac] * wanted <= 0:
            raise spice.SimulationError(f"the {dac} DAC moves DIV the wrong way: {gains[dac]:+.5f} LSB a cycle a code")
    return {dac: abs(gain) for dac, gain in gains.items()}, fitted, own_drift


def transistor_loop(folder, band, division, vdd, initial, logic, cycles=TRANSISTOR_CYCLES, step=STEP):
    """Every block on transistors with the co-simulated logic, out of reset in lock, then the step."""
    aligned = aligned_edges(division, cycles + 1)
    aligned = [t + (step if k >= TRANSISTOR_STEP_CYCLE else 0.0) for k, t in enumerate(aligned)]
    ref = free_edges(FREE_CYCLES) + aligned
    # The first aligned sample is the first one the filter may take.
    release = aligned[0] + 0.5 * PERIOD
    stop = aligned[-1] + 0.9 * PERIOD
    text = loopdeck.deck("dpll closed loop on transistors, 30 ps reference step", vdd=vdd, band=band, ref_edges=ref,
                         stop=stop, initial=initial, logic=logic, reset_release=release, data="transistor.txt",
                         max_step=STEP_MAX)
    began = time.monotonic()
    log = spice.run(text, folder, "transistor", minutes=120)
    spice.need(spice.values(log), "loop_run_done")
    return loopdeck.read(folder / "transistor.txt"), aligned, rusage(log), time.monotonic() - began


def settling_loop(folder, word, division, vdd, fitted, logic, cycles=LOOP_CYCLES, step=STEP):
    """Behavioural ring and divider fitted at the corner, REF buffer and TDC on transistors."""
    refbuf = division["refbuf"]
    aligned = [(k + 0.25) * PERIOD - refbuf + (step if k >= STEP_CYCLE else 0.0) for k in range(cycles + 1)]
    release = aligned[0] + 0.5 * PERIOD
    stop = aligned[-1] + 0.9 * PERIOD
    text, probes = loopdeck.settling_deck("dpll settling run, behavioural ring and divider, 30 ps reference step",
                                          vdd=vdd, ref_edges=aligned, stop=stop, fitted=fitted, word=word,
                                          logic=logic, reset_release=release)
    began = time.monotonic()
    log = spice.run(text, folder, "settle", minutes=120)
    spice.need(spice.values(log), "loop_run_done")
    return loopdeck.read(folder / "settle.txt", probes), aligned, rusage(log), time.monotonic() - began


def sweep_windows(band, word, proportional=True):
    """The sweep's held settings: the slope codes, then the proportional span around `word`. Each
    is read over SWEEP_READ, a reference cycle after its code change, and the first SWEEP_START
    later still."""
    settings = [(word, 0), (word + SLOPE_CODES, 0)]
    if proportional:
        settings += [(word, -PROPORTIONAL_SPAN), (word, PROPORTIONAL_SPAN)]
    windows = []
    for code, pcode in settings:
        settle = SWEEP_SETTLE + (SWEEP_START if not windows else 0.0)
        windows.append(dco.Window(band, code, pcode, 0, settle + SWEEP_READ, settle))
    return windows


def oscillator_sweep(band, word, folder, rest, name="gains", proportional=True):
    """The ring at the preset, and Hz per positive code of each DAC there (the proportional one is
    negative), from one sweep fed through the loop's supply network. The integral slope is read
    between the codes that the prerun steps between.

    The sweep starts from the loop's rest state. pbias sits on 100 pF behind 5 kohm, so it keeps
    its starting level through any run here, and from the sweep's own operating point it started
    0.44 mV away, which read the ring 0.26% fast at tt. Each setting is read after a reference
    cycle, because at ss_hot the ring was still 7% short of a 16-code step after 0.7 ns. The step
    is the transistor run's own, because the ring read 370 ppm slower at 3 ps than at 1 ps at tt.
    """
    windows = sweep_windows(band, word, proportional)
    results = dco.simulate(windows, folder, name, max_step=STEP_MAX, network=True, rest=rest)
    found = [result["hz"] for result in results]
    swept = {"hz": found[0], "integral": (found[1] - found[0]) / SLOPE_CODES, "level": results[0]["level"]}
    if proportional:
        swept["proportional"] = (found[3] - found[2]) / (2 * PROPORTIONAL_SPAN)
        # each bank on its own, for the model: the add bank's steps are the larger
        swept["add"] = (found[3] - found[0]) / PROPORTIONAL_SPAN
        swept["remove"] = (found[0] - found[2]) / PROPORTIONAL_SPAN
    return swept


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def tdc_transfer(folder):
    """The TDC's step Delta and its 16 thresholds at this corner, from the TDC bench's transfer sweep
    with the levels of codes -4 to +4 bisected, as the model bench measures them."""
    delta, thresholds, *_ = model_bench().tdc_transfer(folder)
    return delta, np.asarray(thresholds, dtype=float)


def dac_currents(folder, codes, vdd):
    """The integral DAC's current at each code, from DC operating points with vring held, as the
    model bench measures it."""
    bench = model_bench()
    header, netlist, _ = spice.environment()
    cells = bench.subcircuits(netlist.read_text(), ["bias", "idac"])
    return bench.idac_run(header, cells, folder, vdd, "dac_steps", sorted(codes))


def model_table(measured, word, currents):
    """The model's ring at every integral code: the prerun's reading, and inside the slope codes'
    unary block the DAC's own steps, placed by each code's current on the prerun's two readings."""
    table = np.array([frequency_at(measured, word, code) for code in range(dco.CODES)])
    top = word + SLOPE_CODES
    per_amp = (line_at(measured, word, top) - measured["hz"]) / (currents[top] - currents[word])
    for code, current in currents.items():
        if unary_block(code) == unary_block(word):
            table[code] = measured["hz"] + per_amp * (current - currents[word])
    return table


def loop_gains(oscillator, delta):
    """g_I and g_P in TDC LSBs per reference cycle per code: each DAC's fractional frequency step
    moves DIV by that share of the reference period, read in steps of Delta."""
    return {dac: abs(oscillator[dac]) / TARGET_HZ * PERIOD / delta for dac in ("integral", "proportional")}


def settling(traces, aligned, vdd, step_cycle):
    rows = loopdeck.codes_at(traces, aligned, vdd)
    if len(rows) < len(aligned) - 1:
        raise spice.SimulationError(f"the run holds {len(rows)} TDC samples, not {len(aligned) - 1}")
    return rows, loopfit.settle_cycles([row["error"] for row in rows], step_cycle)


def transistor_figures(traces, aligned, vdd):
    """Spur, power, the divider's count and the sign of the correction from the transistor run."""
    rows, settle = settling(traces, aligned, vdd, TRANSISTOR_STEP_CYCLE)
    out = edges.crossings(*traces["out"], vdd / 2, 0.1 * vdd)
    out = out[out <= aligned[-1]]
    spur = edges.spur_dbc(out, loopdeck.F_REF, SPUR_CYCLES, loopdeck.F_REF)
    spur2 = edges.spur_dbc(out, 2 * loopdeck.F_REF, SPUR_CYCLES, loopdeck.F_REF)
    time_axis, current = traces["isupply"]
    power = loopfit.power_mw(time_axis, -current, vdd, start=aligned[0], stop=aligned[-1])

    # N = 24 output cycles between DIV's edges
    div = edges.crossings(*traces["div"], vdd / 2, 0.1 * vdd)
    div = div[(div > aligned[0] - PERIOD / 2) & (div <= aligned[-1])]
    counts = [int(np.sum((out > first) & (out <= second))) for first, second in zip(div[:-1], div[1:])]
    if len(counts) < SPUR_CYCLES:
        raise spice.SimulationError(f"{len(counts)} DIV periods in the transistor run, {SPUR_CYCLES} needed")
    count_errors = sum(count != 24 for count in counts)

    # The step puts REF 30 ps late, so DIV reads early (e < 0). Sample k sets p at REF rise k + 1,
    # and p must then have the opposite sign of that sample: load added (p > 0) for e < 0. The
    # integral word is not checked cycle by cycle, because the sigma-delta dithers it.
    sign_errors = correction_sign_errors(rows)
    return rows, dict(spur_dbc=spur, spur_2f_dbc=spur2, power_mw=power, count_errors=count_errors,
                      sign_errors=sign_errors, settle_cycles=settle)


def resting_phase(traces, aligned, vdd):
    """REF's and DIV's edges at the TDC for each aligned REF edge, and tau = REF minus DIV."""
    ref = edges.crossings(*traces["ref"], vdd / 2, 0.1 * vdd)
    div = edges.crossings(*traces["div"], vdd / 2, 0.1 * vdd)
    times = []
    for pad in aligned:
        after = ref[ref > pad]
        if after.size == 0 or div.size == 0:
            break
        nearest = div[np.argmin(np.abs(div - after[0]))]
        times.append((after[0], nearest))
    if len(times) < 2:
        raise spice.SimulationError("the transistor run has no REF and DIV edges to compare")
    ref_times, div_times = (np.array(column) for column in zip(*times))
    return ref_times, div_times, ref_times - div_times


def model_agreement(traces, rows, aligned, vdd, ring, thresholds, gains, value):
    """The model run with the loop's own preset, gains and TDC, against the transistor run.

    The model's ring is the prerun's line at the preset (with the sweep's proportional step), its
    TDC the transfer's thresholds moved to where the transistor run's own readings put them, and
    its first DIV edge and REF edges those of the transistor run. Both trajectories are the total
    frequency word (R9); the transistor's integral word is rebuilt from its errors with the
    logic's arithmetic, which the co-simulated RTL shares.
    """
    ref_times, div_times, tau = resting_phase(traces, aligned, vdd)
    count = min(len(rows), tau.size)
    ones = np.array([row["ones"] for row in rows[:count]])
    spacing = thresholds - (thresholds[7] + thresholds[8]) / 2
    shift, misreads = agreement.tdc_offset(tau[:count], ones, spacing)
    preset_word = round(value * 2 ** 16)
    logic = model.Logic(gains.kp_code, gains.ki_code, preset_word)
    cycles = count
    reference = ref_times[:cycles] - ref_times[0] - np.arange(cycles) * PERIOD
    start = float(div_times[0] - ref_times[0])

    errors = [row["error"] for row in rows[:count]]
    integral, rebuilt_p = agreement.registers(errors, preset_word, gains.kp_code, gains.ki_code)
    measured_p = np.array([row["p"] for row in rows[:count]])
    p_mismatches = int(np.count_nonzero(np.round(measured_p) != rebuilt_p))
    transistor_word = agreement.frequency_word(integral, measured_p, ring["integral"], ring["proportional"])

    def figure(offset=0.0, moved=0.0, edges_out=False):
        converter = model.Converter(spacing + shift + moved)
        result = model.run(ring["oscillator"], converter, logic, RATIO_N, cycles, start_offset=start + offset,
                           ref_offset=reference, out_edges=edges_out)
        word = agreement.frequency_word(result.integral, result.p, ring["integral"], ring["proportional"])
        return agreement.trajectory_error_pct(word, transistor_word), result

    error, result = figure(edges_out=True)
    step = model.Converter(spacing).step
    variants = [figure(offset=sign * step / 2)[0] for sign in (-1, 1)]
    variants += [figure(moved=sign * 2e-12)[0] for sign in (-1, 1)]
    out = result.edges[result.edges <= result.ref[-1]]
    return dict(trajectory_error_pct=error,
                trajectory_sensitivity_pct=max(abs(variant - error) for variant in variants),
                model_spur_dbc=edges.spur_dbc(out, loopdeck.F_REF, SPUR_CYCLES, loopdeck.F_REF),
                model_settle_cycles=loopfit.settle_cycles(result.error, TRANSISTOR_STEP_CYCLE),
                tdc_shift_ps=shift * 1e12, tdc_misreads=misreads, p_mismatches=p_mismatches,
                model_errors=result.error, model_rows=model_rows(result))


def model_rows(result):
    """The model run's e, signed p and DAC word a cycle, in the transistor rows' form."""
    return [{"error": int(e), "p": float(p), "word": float(word)}
            for e, p, word in zip(result.error, result.p, result.word)]


def correction_sign_errors(rows, step_cycle=TRANSISTOR_STEP_CYCLE):
    """The step's first code read with the wrong sign, and each later cycle whose proportional
    code does not oppose the code that the TDC read one cycle before."""
    errors = int(rows[step_cycle]["error"] >= 0)
    for before, now in zip(rows[step_cycle:-1], rows[step_cycle + 1:]):
        if before["error"] != 0 and now["p"] * before["error"] >= 0:
            errors += 1
    return errors


def plot(runs, path, corner):
    """Lock transients, each run given as (rows, step cycle, label)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(5.5, 5.2), sharex=True)
    for (series, step_cycle, label), style in zip(runs, ("-", "--")):
        cycles = np.arange(len(series)) - step_cycle
        axes[0].step(cycles, [row["error"] for row in series], style, where="post", label=label)
        axes[1].step(cycles, [row["p"] for row in series], style, where="post")
        axes[2].step(cycles, [row["word"] - series[0]["word"] for row in series], style, where="post")
    axes[0].set_ylabel("TDC error e")
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("p (signed)")
    axes[2].set_ylabel("integral word change")
    axes[2].set_xlabel("reference cycles from the 30 ps step")
    axes[0].set_title(f"hakea-dpll lock at {corner}, N = 24, 6 GHz, schematic", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.axvline(0, color="grey", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", choices=["lock", "ramps", "settle"], default="lock",
                        help="lock: the transistor run (CI); ramps: open-loop gain ramps; settle: behavioural settling run")
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES, help="reference cycles of the closed-loop run")
    options = parser.parse_args()
    spice.account()

    _, _, folder = spice.environment()
    vdd = spice.parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # preset and gains from the oscillator sweep and the TDC at this corner
    band, searched, _ = dco.find_setting(TARGET_HZ, folder, tolerance=2e-4, tries=10, network=True)
    # The setting search starts from its own operating point. One sweep from the loop's rest
    # state, between two codes with no carry between them, moves the code to the loop's own
    # 6 GHz, so that the prerun's fraction stays small.
    word = slope_pair(searched)
    initial = loopdeck.operating_point(folder, band, word, vdd)
    first = oscillator_sweep(band, word, folder, initial, name="rest", proportional=False)
    if first["level"] is None:
        raise spice.SimulationError("the rest sweep gave no level of the ring's nodes")
    estimate = float(np.clip(word + (TARGET_HZ - first["hz"]) / first["integral"], 0, dco.CODES - 1))
    moved = slope_pair(estimate)
    print(f"# setting search: band {band}, code {searched}; from the loop's rest state at codes {word} and "
          f"{word + SLOPE_CODES}, 6 GHz at code {estimate:.2f}, so the slope codes {moved} and {moved + SLOPE_CODES}; "
          f"ring nodes at {first['level']:.4f} V")
    # From here on every run starts with the ring's nodes held at their running level, so that the
    # off band capacitors start with their running charge.
    word = moved
    held = loopdeck.operating_point(folder, band, word, vdd, level=first["level"])
    # Every later run starts from an operating point at the running supply, so that pbias on its
    # 100 pF filter starts where the running loop holds it and does not relax through the runs.
    # pbias follows vdd through its filter capacitor as the run starts, so the supply's step
    # leaves vdd - pbias where it was, and what moves it is the start's own charge on the filter.
    running, gate, supply_usage = supply_reading(folder, band, word, vdd, held)
    excess = running - held["current"]
    injection = held["nodes"]["vdd"] - held["nodes"][PBIAS] - gate
    initial = loopdeck.operating_point(folder, band, word, vdd, level=first["level"], excess=excess,
                                       injection=injection)
    moves = {name: (initial["nodes"][name] - held["nodes"][name]) * 1e6 for name in ("vdd", PBIAS)}
    print(f"# running supply at code {word}: {running * 1e3:.4f} mA, {excess * 1e6:+.1f} uA over the operating point's "
          f"({supply_usage['seconds']:.0f} s), and the start moves vdd - pbias by {-injection * 1e6:+.1f} uV; "
          f"at the running supply, with pbias set for the start, the operating point moves vdd "
          f"{moves['vdd']:+.1f} uV and pbias {moves[PBIAS]:+.1f} uV")
    carry = carry_code(estimate, word)
    if carry is not None:
        print(f"# 6 GHz lies within {CARRY_MARGIN} codes of a unary carry: the prerun reads code {carry} across it too")
    # the sweep, the TDC and one prerun of the whole loop side by side
    block = unary_block(word) << dco.BINARY
    with ThreadPoolExecutor(3) as pool:
        sweep_job = pool.submit(oscillator_sweep, band, word, folder, initial)
        delta_job = pool.submit(tdc_transfer, folder)
        prerun_job = pool.submit(prerun, folder, band, word, vdd, initial, carry)
        oscillator, (delta, thresholds) = sweep_job.result(), delta_job.result()
        currents = dac_currents(folder, range(block, block + (1 << dco.BINARY)), vdd)
        measured, usage = prerun_job.result()
    found = loop_gains(oscillator, delta)
    gains = loopfit.gains(found["proportional"], found["integral"], G, RATIO)
    print(f"# preset: band {band}, integral code {word}, {oscillator['hz'] / 1e9:.5f} GHz in the oscillator sweep")
    print(f"# oscillator: {oscillator['integral'] / 1e6:.4f} MHz per integral code, "
          f"{oscillator['proportional'] / 1e3:.2f} kHz per proportional code")
    print(f"delta_ps = {delta * 1e12:.3f}")
    print(f"g_i = {found['integral']:.5f}")
    print(f"g_p = {found['proportional']:.6f}")
    print(f"kp = {gains.kp_held:.4f}")
    print(f"ki = {gains.ki_held:.6f}")

    # the prerun checks the sweep and gives the preset's fraction
    value, division = preset(measured, word)
    print(f"# prerun at codes {word} and {word + SLOPE_CODES}: {measured['hz'] / 1e9:.5f} GHz, "
          f"{measured['slope'] / 1e6:.4f} MHz a code, REF buffer {measured['refbuf'] * 1e12:.2f} ps, "
          f"{usage['points']:.0f} points, {usage['iterations']:.0f} iterations, {usage['seconds']:.0f} s")
    print(f"preset_error_ppm = {(measured['hz'] / TARGET_HZ - 1) * 1e6:.1f}")
    if carry is not None:
        across, hz = measured["carry"]
        line = line_at(measured, word, across)
        print(f"# code {across} across the carry: {hz / 1e9:.5f} GHz, {(hz - line) / measured['slope']:+.2f} codes "
              f"off the slope codes' line")
    print(f"# preset with its fraction: {value:.4f}")
    print(f"sweep_frequency_gap_pct = {gap_pct(oscillator['hz'], measured['hz']):.4f}")
    print(f"sweep_slope_gap_pct = {gap_pct(oscillator['integral'], measured['slope']):.3f}")
    start = int(np.floor(value))
    dithered = [start, start + 1] if value > start else [start]
    if carry is None and any(unary_block(code) != unary_block(word) for code in dithered):
        print(f"# the preset {value:.4f} lies across a unary carry from the slope codes {word} and "
              f"{word + SLOPE_CODES}, which the prerun did not read: the ring there is off its line by that carry's error")

    if options.run == "ramps":
        # at the whole code nearest the preset, so that the ring drifts by 0.1 LSB a cycle at most
        code = int(round(value))
        initial = loopdeck.operating_point(folder, band, code, vdd, level=first["level"], excess=excess,
                                           injection=injection)
        ramps, fitted, own_drift = calibrate(folder, band, code, at_code(measured, word, code), vdd, initial,
                                             oscillator, delta)
        for dac, code, fit, errors, usage in fitted:
            print(f"# ramp {dac} {code:+d}: {fit.gain * code:+.4f} LSB/cycle, residual {fit.residual:.3f}, "
                  f"{usage['seconds']:.0f} s, codes {' '.join(f'{e:+d}' for e in errors)}")
        print(f"# drift at the preset: {own_drift:+.4f} LSB/cycle")
        print(f"ramp_g_i = {ramps['integral']:.5f}")
        print(f"ramp_g_p = {ramps['proportional']:.6f}")
        for dac in ("integral", "proportional"):
            print(f"sweep_over_ramp_g_{dac[0]} = {found[dac] / ramps[dac]:.4f}")
        return

    logic = loopdeck.compile_logic(folder, gains.kp_code, gains.ki_code, value)
    if options.run == "settle":
        fitted_ring = {"f0": measured["hz"], "integral_gain": measured["slope"] / measured["hz"],
                       "proportional_gain": -oscillator["proportional"] / measured["hz"]}
        traces, aligned, usage, seconds = settling_loop(folder, word, division, vdd, fitted_ring,
                                                        logic, cycles=options.cycles)
        rows, settle = settling(traces, aligned, vdd, STEP_CYCLE)
        print(f"# run 'settle' (behavioural ring and divider fitted at {corner}, TDC on transistors): "
              f"{usage['points']:.0f} points, {seconds / 60:.1f} minutes")
        for k, row in enumerate(rows):
            print(f"#   {k - STEP_CYCLE:+3d} e {row['error']:+3d} p {row['p']:+6.1f} word {row['word']:8.2f}")
        print(f"behavioural_settle_cycles = {settle}")
        plot([(rows, STEP_CYCLE, "settling run, behavioural ring")], Path(folder) / f"settle_{corner}.png", corner)
        return

    # the transistor run starts from the rest state at the preset's whole code, as at_code() assumes
    if start != word:
        initial = loopdeck.operating_point(folder, band, start, vdd, level=first["level"], excess=excess,
                                           injection=injection)
    traces, aligned, usage, seconds = transistor_loop(folder, band, division, vdd, initial, logic, cycles=options.cycles)
    print(f"# run 'transistor' (every block on transistors at {corner}): {usage['points']:.0f} points, "
          f"{usage['iterations']:.0f} iterations, {seconds / 60:.1f} minutes")
    if options.cycles < TRANSISTOR_CYCLES:
        # a short run while iterating: codes only, since the spur window needs the whole run
        rows, settle = settling(traces, aligned, vdd, TRANSISTOR_STEP_CYCLE)
        for k, row in enumerate(rows):
            print(f"#   {k - TRANSISTOR_STEP_CYCLE:+3d} e {row['error']:+3d} p {row['p']:+6.1f} word {row['word']:8.2f}")
        print(f"short_run_settle_cycles = {settle}")
        return
    rows, figures = transistor_figures(traces, aligned, vdd)
    # A drift that cannot be read leaves its figure out, so its row fails.
    try:
        gate = bias_levels(traces, aligned)
        drift = pbias_drift(traces, aligned)
    except ValueError as problem:
        print(f"loop: pbias's drift was not read: {problem}", file=sys.stderr)
    else:
        print(f"# vdd - pbias: prerun {measured['gate'][0] * 1e3:.4f} mV, moving {(measured['gate'][-1] - measured['gate'][0]) * 1e6:+.2f} uV "
              f"over its first window; the transistor run starts {(gate[0] - measured['gate'][0]) * 1e6:+.2f} uV off it "
              f"and ends {(gate[-1] - gate[0]) * 1e6:+.2f} uV from its start")
        print(f"pbias_drift_uv = {abs(drift) * 1e6:.3f}")
    ring = {"oscillator": model.Oscillator(model_table(measured, word, currents), oscillator["add"], oscillator["remove"]),
            "integral": measured["slope"], "proportional": oscillator["proportional"]}
    # A comparison that fails leaves the model's figures out, so their rows fail, while the
    # transistor run's own figures still print.
    try:
        compared = model_agreement(traces, rows, aligned, vdd, ring, thresholds, gains, value)
    except (ValueError, spice.SimulationError) as problem:
        print(f"loop: the model comparison failed: {problem}", file=sys.stderr)
        compared = {"model_errors": [], "model_rows": []}
    model_errors = compared.pop("model_errors")
    model_series = compared.pop("model_rows")
    print("# cycle, then the transistor run's e, p and DAC word, and the model's e (same preset, gains and TDC)")
    for k, row in enumerate(rows):
        beside = f"{model_errors[k]:+3d}" if k < len(model_errors) else "  -"
        print(f"#   {k - TRANSISTOR_STEP_CYCLE:+3d} e {row['error']:+3d} p {row['p']:+6.1f} word {row['word']:8.2f}"
              f"   model e {beside}")
    # Six digits, so that a figure just past its limit does not print as the limit itself: at four,
    # a model agreement of 20.001% printed as 20 and its row read as met.
    print(f"settle_cycles = {figures.pop('settle_cycles')}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if compared:
        print(f"# model: the TDC's thresholds {compared.pop('tdc_shift_ps'):+.2f} ps from the transfer's centre, "
              f"{compared.pop('tdc_misreads')} of the run's readings misread there; {compared.pop('p_mismatches')} "
              "cycles where the rebuilt p differs from the run's")
    for name, value in compared.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_points = {usage['points']:.0f}")
    print(f"transistor_minutes = {seconds / 60:.2f}")
    runs = [(rows, TRANSISTOR_STEP_CYCLE, "transistor run")]
    if model_series:
        runs.append((model_series, TRANSISTOR_STEP_CYCLE, "model, same preset, gains and TDC"))
    plot(runs, Path(folder) / f"lock_{corner}.png", corner)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
