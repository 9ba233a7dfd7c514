#!/usr/bin/env python3
"""Writes doc/tdc-step-figures.rst, the jitter and range of the loop at the TDC steps of three tap lines.

    python3 doc/tdc_step_cost.py --output doc/tdc-step-figures.rst
"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import coldstart, edges, fit, jitter, model, phasenoise  # noqa: E402
from hakea.logic import sequencer  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
LIMIT_PS = 5.0
STRETCH_PS = 4.0
HIGH_PS = 9.0
LOW_PS = 5.0
END_CODE = 8
QUIET_CODES = 2
STEP_NEED_PS = 30.0 + 8.0
AGREEMENT = 0.01

# cold starts a case: every residue of the design review's start-up cases at four start phases
START_PHASES = (0, 4, 8, 12)
START_SEED = 7


class CostError(ValueError):
    """A case file that is missing or garbled, or a figure that does not reproduce the bench."""


# Cases

@dataclasses.dataclass(frozen=True)
class PointNoise:
    """One lock point's noise inputs from the bench, with the bench's own figures there."""
    ratio: int
    noise: model.Noise
    output_sigma: float
    limit_cycles: float
    bench_linear: float
    bench_edges: float


def read_noise_case(path, corner):
    """{N: PointNoise} from a noise case written by tests/cases/copy_noise.py."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise CostError(f"no noise case {path}") from None
    except (OSError, ValueError) as problem:
        raise CostError(f"{path} is not a noise case: {problem}") from None
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise CostError(f"{path} does not hold corner {corner}")
    found = {}
    try:
        for entry in record["points"]:
            inputs = dict(entry["model_noise"])
            inputs["ring_shaped"] = tuple(tuple(pair) for pair in inputs.get("ring_shaped", ()))
            values = [float(entry[key]) for key in ("output_sigma_s", "limit_cycles_s", "bench_linear_s", "bench_edges_s")]
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise CostError(f"{path}: N = {entry['ratio']} holds a figure that is not positive")
            found[entry["ratio"]] = PointNoise(entry["ratio"], model.Noise(**inputs), *values)
    except (KeyError, TypeError, ValueError) as problem:
        if isinstance(problem, CostError):
            raise
        raise CostError(f"{path} is not a noise case: {problem!r}") from None
    if sorted(found) != sorted(jitter.RATIOS):
        raise CostError(f"{path} holds N = {sorted(found)}, not {list(jitter.RATIOS)}")
    return found


def scaled(found, step):
    """The fitted set with its TDC's mean step at `step` seconds: every threshold moved away from
    code zero's centre by the same factor, so the zero code's offset stays where it was measured."""
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
        raise CostError(f"a TDC step must be positive, got {step!r}")
    factor = step / found.delta_s
    thresholds = np.asarray(found.thresholds_s, dtype=float)
    centre = (thresholds[7] + thresholds[8]) / 2
    moved = centre + (thresholds - centre) * factor
    if np.any(np.abs(moved) >= model.PERIOD / 4):
        raise CostError(f"a {step * 1e12:.2f} ps step puts a threshold outside a quarter period")
    return dataclasses.replace(found, delta_s=step, thresholds_s=moved, draws=None)


def cases(steps):
    """The steps at each corner in each case: as measured, the same line 9/Delta(ss_hot) faster at
    every corner, and a line with a spread of 9/5 that meets both rows, each corner kept at its
    place between the ends in log(Delta)."""
    low, high = steps["ff_cold"], steps["ss_hot"]
    faster = {corner: step * HIGH_PS * 1e-12 / high for corner, step in steps.items()}
    spread = HIGH_PS / LOW_PS
    narrower = {corner: LOW_PS * 1e-12 * spread ** (math.log(step / low) / math.log(high / low))
                for corner, step in steps.items()}
    return {"as measured": dict(steps), "same line, faster": faster, "spread 1.8": narrower}


# Jitter

def linear_estimate(point, noise, g_p, g_i, step, limit_cycles):
    """The noise estimate's linear loop figure at these gains, its sources rebuilt from the
    model's noise inputs."""
    f0 = point.frequency_hz
    ring = phasenoise.Ring(2 * f0 ** 3 * noise.noise.ring_period_jitter ** 2, noise.noise.ring_flicker)
    estimate = jitter.Estimate(point, {"ring": ring},
                               {"ref_buffer": noise.noise.ref_jitter, "divider": 0.0,
                                "tdc_first_tap": noise.noise.threshold_noise},
                               noise.output_sigma, g_p, g_i)
    if noise.noise.ring_shaped:
        table = np.array(noise.noise.ring_shaped)
        estimate.shaped = {"idac": (table[:, 0], table[:, 1])}
    estimate.limit_cycles = limit_cycles
    jitter.frequency_domain(estimate, step / math.sqrt(12))
    return estimate


def locked(found, point, noise, seed=jitter.TIME_SEED, cycles=jitter.TIME_CYCLES):
    """The edge-by-edge model locked at the point, as the noise estimate runs it: its ring edges
    after the settle and the TDC's errors and tau over the same cycles."""
    converter = model.Converter(fit.thresholds(found))
    logic = model.Logic(point.kp, point.ki, point.word << 16)
    result = model.run(jitter.oscillator(found, point.band), converter, logic, point.ratio, cycles,
                       start_offset=converter.offset_for(0), noise=noise, seed=seed, out_edges=True)
    settle = jitter.TIME_SETTLE
    return result.edges[settle * point.ratio:], result.error[settle:], result.tau[settle:] - converter.centre


def lock_window(errors, phases, step):
    """Share of locked samples outside the lock detector's |e| <= 2, samples at an end code, the
    largest |e|, and the rms and largest phase error in seconds from code zero's centre."""
    errors = np.asarray(errors)
    phases = np.asarray(phases, dtype=float)
    if errors.size == 0 or errors.size != phases.size or not np.all(np.isfinite(phases)):
        raise CostError("a locked run needs as many finite phase errors as TDC errors")
    return {"outside_window": float(np.mean(np.abs(errors) > QUIET_CODES)),
            "at_end": int(np.sum(np.abs(errors) >= END_CODE)),
            "largest_code": int(np.max(np.abs(errors))),
            "phase_rms": float(np.sqrt(np.mean(phases ** 2))),
            "phase_peak": float(np.max(np.abs(phases))),
            "window": QUIET_CODES * step}


def point_jitter(found, point, noise, step):
    g_p, g_i = jitter.plant_gains(found, point)
    limit = jitter.limit_cycles(found, point)
    estimate = linear_estimate(point, noise, g_p, g_i, step, limit)
    ring_edges, errors, phases = locked(found, point, noise.noise)
    loop = edges.integrated_jitter(ring_edges, jitter.LOW, jitter.HIGH)
    output = math.sqrt(2 * noise.output_sigma ** 2 / point.frequency_hz * (jitter.HIGH - jitter.LOW))
    return {"ratio": point.ratio, "kp": point.kp, "ki": point.ki, "g_p": g_p, "g_i": g_i,
            "quantization": estimate.jitter["quantization"], "limit_cycles": limit,
            "linear": estimate.frequency_domain, "edges": math.hypot(loop, output),
            "lock": lock_window(errors, phases, step)}


def check_bench(corner, figures, noises):
    """Stops unless the figures at the measured step reproduce the bench's within AGREEMENT."""
    for found in figures:
        bench = noises[found["ratio"]]
        for name, ours, theirs in (("limit cycles", found["limit_cycles"], bench.limit_cycles),
                                   ("linear loop", found["linear"], bench.bench_linear),
                                   ("edge by edge", found["edges"], bench.bench_edges)):
            if abs(ours / theirs - 1) > AGREEMENT:
                raise CostError(f"{corner}, N = {found['ratio']}: the {name} figure {ours * 1e12:.4f} ps is not the "
                                f"bench's {theirs * 1e12:.4f} ps")


# Range

def slips(trace):
    """Cycle slips in a cold start's trace: changes of the DIV edge that a sample reads against
    the REF cycle it is taken in."""
    offsets = [sample.edge - sample.cycle for sample in trace]
    return sum(1 for before, after in zip(offsets, offsets[1:]) if after != before)


def start_range(trace, centre, states):
    """Phase error in the cold start's samples in `states`: the largest |tau| from code zero's
    centre, the samples at an end code, the cycle slips, and the samples in all."""
    chosen = [sample for sample in trace if sample.state in states]
    if not chosen:
        raise CostError(f"a cold start's trace holds no sample in states {sorted(states)}")
    return {"peak": max(abs(sample.tau - centre) for sample in chosen),
            "at_end": sum(1 for sample in chosen if sample.ones in (0, model.TAPS)),
            "slips": slips(chosen),
            "samples": len(chosen)}


def cold_starts(found, noises):
    """Acquire and track of seeded cold starts, the noise estimate's noise on: the worst start's
    phase error, samples at an end code and length in each state, the slips of all starts, the
    starts that needed a second attempt and the slowest lock."""
    centre = model.Converter(fit.thresholds(found)).centre
    worst = {"acquire": {}, "track": {}}
    slowest, retried, count = 0, 0, 0
    for ratio in jitter.RATIOS:
        for residue in coldstart.RESIDUES:
            for phase in START_PHASES:
                trace = []
                start = coldstart.cold_start(found, ratio, residue, phase, noise=noises[ratio].noise,
                                             seed=START_SEED + count, trace=trace)
                count += 1
                if start.cycles is None:
                    raise CostError(f"N = {ratio}, residue {residue}, phase {phase}: the cold start never locked")
                slowest = max(slowest, start.cycles)
                retried += start.attempts > 0
                for name, states in (("acquire", {sequencer.ACQUIRE}), ("track", {sequencer.TRACK})):
                    for key, value in start_range(trace, centre, states).items():
                        before = worst[name].get(key, 0)
                        worst[name][key] = before + value if key == "slips" else max(before, value)
    return {"starts": count, "retried": retried, "slowest_us": slowest * model.PERIOD * 1e6, **worst}


# Report

def corner_case(found, noises, step):
    moved = scaled(found, step)
    points = jitter.lock_points(moved)
    figures = [point_jitter(moved, point, noises[point.ratio], step) for point in points]
    return moved, figures


def row_figure(figures):
    worst = max(figures, key=lambda found: max(found["linear"], found["edges"]))
    return worst, max(worst["linear"], worst["edges"])


def ps(value, digits=3):
    return f"{value * 1e12:.{digits}f}"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write(path, results, started):
    lines = ["TDC step figures", "================", "",
             "Written by doc/tdc_step_cost.py from tests/cases/fit_C.json and tests/cases/noise_C.json; "
             "estimate, Python model only.", ""]
    jitter_rows, point_rows, range_rows, start_rows = [], [], [], []
    for (case, corner), (step, figures) in results.items():
        worst, figure = row_figure(figures)
        jitter_rows.append([case, corner, ps(step, 2), worst["ratio"], f"{worst['quantization'] * 1e15:.0f}",
                            f"{worst['limit_cycles'] * 1e15:.0f}", ps(worst["linear"]), ps(worst["edges"]), ps(figure),
                            f"{LIMIT_PS - figure * 1e12:.2f}", f"{STRETCH_PS - figure * 1e12:.2f}"])
        for found in figures:
            point_rows.append([case, corner, found["ratio"], f"{found['kp']} and {found['ki']}",
                               f"{found['g_p']:.4f}", f"{found['quantization'] * 1e15:.0f}",
                               f"{found['limit_cycles'] * 1e15:.0f}", ps(found["linear"]), ps(found["edges"])])
        lock = [found["lock"] for found in figures]
        range_rows.append([case, corner, ps(step, 2), ps(END_CODE * step, 1), f"{END_CODE * step * 1e12 - STEP_NEED_PS:+.1f}",
                           ps(QUIET_CODES * step, 1), ps(max(entry["phase_rms"] for entry in lock), 2),
                           ps(max(entry["phase_peak"] for entry in lock), 1),
                           max(entry["largest_code"] for entry in lock),
                           f"{100 * max(entry['outside_window'] for entry in lock):.3f}",
                           sum(entry["at_end"] for entry in lock)])
    for (case, corner), found in started.items():
        step = results[case, corner][0]
        start_rows.append([case, corner, found["starts"], found["retried"], f"{found['slowest_us']:.2f}",
                           found["acquire"]["samples"], found["acquire"]["at_end"], found["acquire"]["slips"],
                           f"{found['track']['peak'] * 1e12:.1f} ({found['track']['peak'] / step:.1f})",
                           found["track"]["at_end"], found["track"]["slips"]])
    lines += table("Jitter 10 kHz to 125 MHz at the worst N (estimate, ps, with quantization and limit cycles in fs)",
                   ["Case", "Corner", "Delta", "N", "Quantization", "Limit cycles", "Linear loop", "Edge by edge",
                    "Row figure", "Margin to 5 ps", "Margin to 4 ps"], jitter_rows)
    lines += table("Each lock point (estimate)",
                   ["Case", "Corner", "N", "Kp and Ki", "G_P", "Quantization (fs)", "Limit cycles (fs)",
                    "Linear loop (ps)", "Edge by edge (ps)"], point_rows)
    lines += table("Range and lock detection, locked with the estimate's noise over 50,500 cycles at each N (ps)",
                   ["Case", "Corner", "Delta", "Range +-8 Delta", "Range less 38 ps", "Lock window +-2 Delta",
                    "Phase error rms", "Phase error peak", "Largest abs(e)", "Samples outside the window (%)",
                    "Samples at an end code"], range_rows)
    lines += table("Seeded cold starts with the estimate's noise: the worst start's figures and the slips of all "
                   "starts (track's largest phase error in ps, in codes in parentheses)",
                   ["Case", "Corner", "Starts", "Second attempts", "Slowest lock (us)", "Acquire cycles",
                    "Acquire at an end code", "Acquire slips", "Track peak", "Track at an end code",
                    "Track slips"], start_rows)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=str(ROOT / "doc" / "tdc-step-figures.rst"))
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--no-starts", action="store_true", help="leave out the seeded cold starts")
    arguments = parser.parse_args()
    try:
        fitted = {corner: fit.load(Path(arguments.cases) / f"fit_{corner}.json") for corner in CORNERS}
        noises = {corner: read_noise_case(Path(arguments.cases) / f"noise_{corner}.json", corner) for corner in CORNERS}
        results, started, done = {}, {}, {}
        for case, steps in cases({corner: found.delta_s for corner, found in fitted.items()}).items():
            for corner in CORNERS:
                # two cases can share a step (9 ps at ss_hot), which is run once
                key = (corner, round(steps[corner] * 1e15))
                if key not in done:
                    moved, figures = corner_case(fitted[corner], noises[corner], steps[corner])
                    starts = None if arguments.no_starts else cold_starts(moved, noises[corner])
                    done[key] = (figures, starts)
                figures, starts = done[key]
                if case == "as measured":
                    check_bench(corner, figures, noises[corner])
                results[case, corner] = (steps[corner], figures)
                worst, figure = row_figure(figures)
                print(f"{case}, {corner}: Delta {ps(steps[corner], 2)} ps, jitter {ps(figure)} ps at N = {worst['ratio']}",
                      flush=True)
                if starts is not None:
                    started[case, corner] = starts
    except (CostError, fit.FitError, ValueError) as problem:
        print(f"tdc_step_cost: {problem}", file=sys.stderr)
        return 1
    write(arguments.output, results, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
