#!/usr/bin/env python3
"""Closed loop on transistors at N = 24: preset, open-loop gain ramps, then the 30 ps phase step."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import dco, edges, loopdeck, loopfit, spice  # noqa: E402
from hakea.loopdeck import PERIOD  # noqa: E402

TARGET_HZ = 6e9
G = 0.072
RATIO = 64
START = 1e-9               # first REF edge of the free-running part
FREE_CYCLES = 2            # REF edges before the one placed on DIV's edge
RAMP_CYCLES = 27           # one to let the step land, 26 fitted
RAMP_TRAVEL = 0.35         # aimed ramp in TDC LSBs a cycle
RAMP_STEP = 2e-12          # open-loop ramps only; every closed-loop run keeps 1 ps
LOOP_CYCLES = 40           # settling run
STEP_CYCLE = 4             # the 30 ps step lands on this cycle of the settling run
TRANSISTOR_STEP_CYCLE = 2  # and on this one of the transistor run
TRANSISTOR_CYCLES = 28     # the step, then 26 cycles: the spur takes the last 24
STEP = 30e-12
SPUR_CYCLES = 24
PRESET_RUNS = 3
# Used only to aim the ramps so that they stay inside the TDC's range; the gains come from the fit.
DELTA_GUESS = {"tt": 6.9e-12, "ss": 10e-12, "ff": 5.2e-12}

RATIO_N = 24


def free_edges(count):
    return [START + k * PERIOD for k in range(count)]


def aligned_edges(division, count, offset=0.0):
    """REF edges at the pad: DIV's predicted edges less the REF buffer's delay, plus an offset."""
    first, period, refbuf = division
    return [first + k * period - refbuf + offset for k in range(count)]


def rusage(log):
    found = {}
    for key, name in (("Transient timepoints", "points"), ("Transient iterations", "iterations"),
                      ("Transient analysis time", "seconds")):
        match = re.search(rf"{key}\s*=\s*([\d.eE+-]+)", log)
        if not match:
            raise spice.SimulationError(f"the run printed no '{key}'")
        found[name] = float(match[1])
    return found


def prerun(folder, band, word, vdd, initial):
    """Open loop at the preset codes: DIV's first edge to align on, its period and the REF buffer's delay.

    The free-running REF edges of this run are the same in every later run, so the ring and
    divider reach the aligned edge in the same state.
    """
    ref = free_edges(FREE_CYCLES + 2)
    stop = ref[-1] + PERIOD
    text = loopdeck.deck("dpll open loop at the preset", vdd=vdd, band=band, ref_edges=ref, stop=stop,
                         initial=initial, integral=[(0, word)], proportional=[(0, 0)],
                         data="prerun.txt", max_step=RAMP_STEP)
    log = spice.run(text, folder, "prerun", minutes=30)
    spice.need(spice.values(log), "loop_run_done")
    traces = loopdeck.read(folder / "prerun.txt")
    div = edges.crossings(*traces["div"], vdd / 2, 0.1 * vdd)
    div = div[div > PERIOD]
    if div.size < 3:
        raise spice.SimulationError(f"{div.size} DIV edges after {PERIOD * 1e9:.0f} ns of the open-loop run, 3 needed")
    period = float(np.mean(np.diff(div)))
    # a miscount by one cycle is 4% off; the preset alone leaves under 2%
    if abs(period / PERIOD - 1) > 0.02:
        raise spice.SimulationError(f"DIV period {period * 1e9:.4f} ns is not within 2% of 4 ns: wrong count or preset")
    pad = edges.crossings(*traces["ref_in"], vdd / 2, 0.1 * vdd)
    inner = edges.crossings(*traces["ref"], vdd / 2, 0.1 * vdd)
    delays = [inner[inner > t][0] - t for t in pad if np.any(inner > t)]
    if not delays:
        raise spice.SimulationError("no REF edge crossed the REF buffer")
    refbuf = float(np.median(delays))
    # first DIV edge that leaves room after the last free-running REF edge
    later = div[div - refbuf > ref[FREE_CYCLES - 1] + 0.75 * PERIOD]
    if later.size == 0:
        raise spice.SimulationError("the open-loop run ended before a DIV edge to align on")
    return (float(later[0]), period, refbuf), rusage(log)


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


def in_range(errors, first=1):
    """(first, last) of the longest stretch of codes inside the TDC's range, from `first` on."""
    best, start = (first, first - 1), None
    for k in range(first, len(errors) + 1):
        inside = k < len(errors) and abs(errors[k]) < 8
        if inside and start is None:
            start = k
        elif not inside and start is not None:
            if k - start > best[1] - best[0] + 1:
                best = (start, k - 1)
            start = None
    return best


def calibrate(folder, band, word, division, vdd, initial, oscillator, process):
    """g_I and g_P in TDC LSBs per cycle per code, from open-loop ramps.

    The integral DAC is stepped up and down: the difference of the two slopes is its gain, and
    their mean is the preset's own drift, which is taken off the proportional ramp's slope. The
    ramps are aimed with a guessed Delta so that they cross the TDC's range near its middle.
    """
    delta = DELTA_GUESS[process]
    drift = (division[1] - PERIOD) / delta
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
        first, last = in_range(errors)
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


def transistor_loop(folder, band, word, division, vdd, initial, logic, cycles=TRANSISTOR_CYCLES, step=STEP):
    """Every block on transistors with the co-simulated logic, out of reset in lock, then the step."""
    aligned = aligned_edges(division, cycles + 1)
    aligned = [t + (step if k >= TRANSISTOR_STEP_CYCLE else 0.0) for k, t in enumerate(aligned)]
    ref = free_edges(FREE_CYCLES) + aligned
    # The first aligned sample is the first one the filter may take.
    release = aligned[0] + 0.5 * PERIOD
    stop = aligned[-1] + 0.9 * PERIOD
    text = loopdeck.deck("dpll closed loop on transistors, 30 ps reference step", vdd=vdd, band=band, ref_edges=ref,
                         stop=stop, initial=initial, logic=logic, reset_release=release, data="transistor.txt")
    began = time.monotonic()
    log = spice.run(text, folder, "transistor", minutes=120)
    spice.need(spice.values(log), "loop_run_done")
    return loopdeck.read(folder / "transistor.txt"), aligned, rusage(log), time.monotonic() - began


def settling_loop(folder, word, division, vdd, fitted, logic, cycles=LOOP_CYCLES, step=STEP):
    """Behavioural ring and divider fitted at the corner, REF buffer and TDC on transistors."""
    refbuf = division[2]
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


def oscillator_gains(band, word, folder):
    """Hz per positive code of each DAC near the preset, from one short sweep (the proportional one is negative)."""
    span_i, span_p = 16, 32
    low, high = max(0, word - span_i), min(dco.CODES - 1, word + span_i)
    windows = [dco.Window(band, low, 0, 0, 2.7e-9, 0.7e-9), dco.Window(band, high, 0, 0, 2.7e-9, 0.7e-9),
               dco.Window(band, word, -span_p, 0, 2.7e-9, 0.7e-9), dco.Window(band, word, span_p, 0, 2.7e-9, 0.7e-9)]
    found = [result["hz"] for result in dco.simulate(windows, folder, "gains")]
    return {"integral": (found[1] - found[0]) / (high - low),
            "proportional": (found[3] - found[2]) / (2 * span_p)}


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

    # The step puts REF 30 ps late, so DIV reads early (e < 0). The loop must then add load (p > 0)
    # and lower the integral word until e is back.
    after = rows[TRANSISTOR_STEP_CYCLE + 1:TRANSISTOR_STEP_CYCLE + 4]
    sign_errors = int(rows[TRANSISTOR_STEP_CYCLE]["error"] >= 0) + sum(row["p"] <= 0 for row in after)
    sign_errors += int(rows[-1]["word"] >= rows[TRANSISTOR_STEP_CYCLE]["word"])
    return rows, dict(spur_dbc=spur, spur_2f_dbc=spur2, power_mw=power, count_errors=count_errors,
                      sign_errors=sign_errors, transistor_settle_cycles=settle)


def plot(settle_rows, rows, path, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(5.5, 5.2), sharex=True)
    for series, step_cycle, label, style in ((settle_rows, STEP_CYCLE, "settling run", "-"),
                                             (rows, TRANSISTOR_STEP_CYCLE, "transistor run", "--")):
        cycles = np.arange(len(series)) - step_cycle
        axes[0].step(cycles, [row["error"] for row in series], style, where="post", label=label)
        axes[1].step(cycles, [row["p"] for row in series], style, where="post")
        axes[2].step(cycles, [row["word"] - series[0]["word"] for row in series], style, where="post")
    axes[0].set_ylabel("TDC error e")
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("p (signed)")
    axes[2].set_ylabel("integral word change")
    axes[2].set_xlabel("reference cycles from the 30 ps step")
    axes[0].set_title(f"hakea-dpll lock at {corner}, N = 24, 6 GHz", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.axvline(0, color="grey", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for runs outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--plot", help="write the lock transients to this PNG")
    options = parser.parse_args()

    if "SIGNOFF_DIR" not in os.environ:
        spice.standalone(options.folder or Path("/tmp/hakea/loop") / options.corner, options.corner)
    _, _, folder = spice.environment()
    vdd = spice.parameter("vdd")
    process = os.environ.get("SIGNOFF_PROCESS", options.corner[:2]).lower()
    corner = os.environ.get("SIGNOFF_CORNER", options.corner)

    # preset from the oscillator's own sweep, then trimmed on DIV's period in the loop itself
    band, word, found_hz = dco.find_setting(TARGET_HZ, folder, tolerance=2e-4, tries=10)
    oscillator = oscillator_gains(band, word, folder)
    print(f"# preset: band {band}, integral code {word}, {found_hz / 1e9:.5f} GHz in the oscillator sweep")
    print(f"# oscillator: {oscillator['integral'] / 1e6:.4f} MHz per integral code, "
          f"{oscillator['proportional'] / 1e3:.2f} kHz per proportional code")
    # Each prerun's ring frequency refines the code by a secant step; the sweep's slope starts it.
    slope = oscillator["integral"]
    tried = []
    for attempt in range(PRESET_RUNS):
        initial = loopdeck.operating_point(folder, band, word, vdd)
        division, usage = prerun(folder, band, word, vdd, initial)
        ring_hz = RATIO_N / division[1]
        print(f"# prerun at code {word}: ring {ring_hz / 1e9:.5f} GHz, REF buffer {division[2] * 1e12:.2f} ps, "
              f"{usage['points']:.0f} points, {usage['iterations']:.0f} iterations, {usage['seconds']:.0f} s")
        if tried and word != tried[-1][0]:
            slope = (ring_hz - tried[-1][1]) / (word - tried[-1][0])
        tried.append((word, ring_hz))
        correction = round((TARGET_HZ - ring_hz) / slope)
        if correction == 0 or attempt == PRESET_RUNS - 1:
            break
        word = int(np.clip(word + correction, 0, dco.CODES - 1))
    print(f"preset_error_ppm = {(ring_hz / TARGET_HZ - 1) * 1e6:.1f}")

    # open loop gains
    found, fitted, own_drift = calibrate(folder, band, word, division, vdd, initial, oscillator, process)
    for dac, code, fit, errors, usage in fitted:
        print(f"# ramp {dac} {code:+d}: {fit.gain * code:+.4f} LSB/cycle, residual {fit.residual:.3f}, "
              f"{usage['seconds']:.0f} s, codes {' '.join(f'{e:+d}' for e in errors)}")
    print(f"# drift at the preset: {own_drift:+.4f} LSB/cycle")
    gains = loopfit.gains(found["proportional"], found["integral"], G, RATIO)
    print(f"g_i = {found['integral']:.5f}")
    print(f"g_p = {found['proportional']:.6f}")
    print(f"kp = {gains.kp_held:.4f}")
    print(f"ki = {gains.ki_held:.6f}")
    logic = loopdeck.compile_logic(folder, gains.kp_code, gains.ki_code, word)

    # the two runs of the fallback, side by side
    fitted_ring = {"f0": ring_hz, "integral_gain": oscillator["integral"] / ring_hz,
                   "proportional_gain": -oscillator["proportional"] / ring_hz}
    with ThreadPoolExecutor(2) as pool:
        settle_job = pool.submit(settling_loop, folder, word, division, vdd, fitted_ring, logic)
        transistor_job = pool.submit(transistor_loop, folder, band, word, division, vdd, initial, logic)
        settle_traces, settle_edges, settle_usage, settle_seconds = settle_job.result()
        traces, aligned, usage, seconds = transistor_job.result()

    settle_rows, settle = settling(settle_traces, settle_edges, vdd, STEP_CYCLE)
    rows, figures = transistor_figures(traces, aligned, vdd)
    print(f"# run 'settle' (behavioural ring and divider fitted at {corner}, TDC on transistors): "
          f"{settle_usage['points']:.0f} points, {settle_seconds / 60:.1f} minutes")
    for k, row in enumerate(settle_rows):
        print(f"#   {k - STEP_CYCLE:+3d} e {row['error']:+3d} p {row['p']:+6.1f} word {row['word']:8.2f}")
    print(f"# run 'transistor' (every block on transistors at {corner}): {usage['points']:.0f} points, "
          f"{usage['iterations']:.0f} iterations, {seconds / 60:.1f} minutes")
    for k, row in enumerate(rows):
        print(f"#   {k - TRANSISTOR_STEP_CYCLE:+3d} e {row['error']:+3d} p {row['p']:+6.1f} word {row['word']:8.2f}")
    print(f"settle_cycles = {settle}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"settle_minutes = {settle_seconds / 60:.2f}")
    print(f"transistor_minutes = {seconds / 60:.2f}")
    if options.plot:
        plot(settle_rows, rows, options.plot, corner)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
