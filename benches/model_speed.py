#!/usr/bin/env python3
"""Time of 40 reference cycles in the loop model against the behavioural ngspice settling run."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import loopfit, model  # noqa: E402

CYCLES = 40
STEP_CYCLE = 4
STEP = 30e-12
RATIO = 24
REPEATS = 200

# the behavioural loop's own ring and TDC, when no settling log gives the corner's
DELTA = 6.5e-12
INTEGRAL_GAIN = 5e-4
PROPORTIONAL_GAIN = 30e-6

SETTLE_LINE = re.compile(r"^# run 'settle' .*: (\d+) points, ([\d.]+) minutes$", re.M)
FIGURE = r"^{} = ([-+\d.eE]+)$"


def settle_run(text):
    """(points, seconds) of the settling run from its command log."""
    found = SETTLE_LINE.findall(text)
    if len(found) != 1:
        raise ValueError("the log holds no single settling-run line ('# run 'settle' ...: N points, M minutes')")
    points, minutes = found[0]
    return int(points), float(minutes) * 60


def figure(text, name):
    found = re.findall(FIGURE.format(re.escape(name)), text, re.M)
    if len(found) != 1:
        raise ValueError(f"the log holds no single '{name} = number' line")
    return float(found[0])


def loop(delta, g_p, g_i):
    """The model at 6 GHz with these DAC gains (LSB per cycle per code), locked at code 512.3."""
    target = RATIO * model.F_REF
    hz_per_lsb = target * delta / model.PERIOD
    oscillator = model.Oscillator.linear(target - 0.3 * g_i * hz_per_lsb, g_i * hz_per_lsb, -g_p * hz_per_lsb)
    converter = model.Converter.uniform(delta)
    gains = loopfit.gains(g_p, g_i)
    logic = model.Logic(gains.kp_code, gains.ki_code, round(model.lock_word(oscillator, target) * 65536))
    return oscillator, converter, logic


def model_seconds(oscillator, converter, logic):
    """(first call with the kernel's compile, median of later calls) for one 40-cycle run."""
    step = np.where(np.arange(CYCLES) >= STEP_CYCLE, STEP, 0.0)
    times = []
    for _ in range(REPEATS + 1):
        began = time.perf_counter()
        result = model.run(oscillator, converter, logic, RATIO, CYCLES, start_offset=converter.offset_for(0),
                           ref_offset=step)
        times.append(time.perf_counter() - began)
    settle = loopfit.settle_cycles(result.error, STEP_CYCLE)
    return times[0], float(np.median(times[1:])), settle


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--settle-log", type=Path, help="command log of the loop bench's settling run")
    source.add_argument("--behavioural-log", type=Path,
                        help="output of benches/loop_behavioural.py, every block behavioural, no corner")
    source.add_argument("--model-only", action="store_true", help="time the model alone, with the behavioural loop's gains")
    options = parser.parse_args()

    if options.settle_log:
        text = options.settle_log.read_text()
        points, spice = settle_run(text)
        delta = figure(text, "delta_ps") * 1e-12
        g_p, g_i = figure(text, "g_p"), figure(text, "g_i")
    else:
        delta = DELTA
        g_p, g_i = PROPORTIONAL_GAIN * model.PERIOD / DELTA, INTEGRAL_GAIN * model.PERIOD / DELTA
        if options.behavioural_log:
            text = options.behavioural_log.read_text()
            points, spice = None, figure(text, "run_seconds")

    first, seconds, settle = model_seconds(*loop(delta, g_p, g_i))
    print(f"# model: Delta {delta * 1e12:.3f} ps, g_P {g_p:.5f}, g_I {g_i:.4f}, settles in {settle} cycles")
    print(f"model_first_run_seconds = {first:.3f}")
    print(f"model_seconds = {seconds:.3e}")
    if options.model_only:
        return
    if points is not None:
        print(f"# ngspice: {points} points in the settling run")
    print(f"spice_seconds = {spice:.0f}")
    print(f"model_speed_ratio = {spice / seconds:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"model_speed: {error}", file=sys.stderr)
        sys.exit(1)
