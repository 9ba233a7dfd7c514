#!/usr/bin/env python3
"""Prints the model bench's seeded rows at one corner from tests/cases, for attempt 5 of Trim under noise.

    python3 doc/trim_third_ramp.py ff_cold --trim third
    python3 doc/trim_third_ramp.py ff_cold --trim built
"""

import argparse
import importlib.util
import math
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import fit, seeds  # noqa: E402
from hakea.logic import top  # noqa: E402
from hakea.logic import trim as reference  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
STAGES = {"third": (0, 1), "third-proportional": (1,)}
STAGE_NAMES = ("integral", "proportional")
CAUSE_NAMES = {reference.STEEP: "STEEP", reference.FLAT: "FLAT", reference.WRONG_SIGN: "WRONG_SIGN"}

# Attempt 5 as edits to the trim's reference. Once a pair of ramps is complete, a third ramp runs in
# the first ramp's direction. Its slope replaces the first one, and the second ramp's slope is moved
# by half the change between the first and third, so a drift linear in time drops out of the slope
# difference and the drift is the one at the third ramp. A third ramp that crosses in fewer than
# LEAST_CYCLES, or runs out of time short of them, is dropped and the pair is used as built.
THIRD_RAMP = (
    ("NONE, SLOPE, SHIFT, GAIN_INTEGRAL, KI, GAIN_PROPORTIONAL, KP = range(7)",
     "NONE, SLOPE, SHIFT, GAIN_INTEGRAL, KI, GAIN_PROPORTIONAL, KP, THIRD_SLOPE = range(8)\n"
     "THIRD_STAGES = (0, 1)"),
    ("        self.job = NONE\n        self.divide = self.dividend = self.divisor = 0\n",
     "        self.job = NONE\n        self.third = 0\n        self.divide = self.dividend = self.divisor = 0\n"),
    ("            if job == SLOPE:\n",
     "            if job == THIRD_SLOPE:\n"
     "                slope = -quotient if r['negative'] else quotient\n"
     "                if r['pending_faster']:\n"
     "                    self.slope_slower = _wrap(r['slope_slower'] + ((slope - r['slope_faster']) >> 1), 22)\n"
     "                    self.slope_faster = slope\n"
     "                else:\n"
     "                    self.slope_faster = _wrap(r['slope_faster'] + ((slope - r['slope_slower']) >> 1), 22)\n"
     "                    self.slope_slower = slope\n"
     "            elif job == SLOPE:\n"),
    ("                elif r[\"count\"] >= LEAST_CYCLES:\n                    self._record(r, other_valid)\n",
     "                elif r[\"count\"] >= LEAST_CYCLES:\n                    self._record(r, other_valid, side)\n"),
    ("                elif not r[\"turned\"]:\n                    self.turned = 1\n                    self._turn(side)\n"
     "                else:\n                    self._fail(FLAT)\n",
     "                elif r['third']:\n                    self._drop_third()\n"
     "                elif not r[\"turned\"]:\n                    self.turned = 1\n                    self._turn(side)\n"
     "                else:\n                    self._fail(FLAT)\n"),
    ("                # arrived at an end\n                if not r[\"recording\"]",
     "                # arrived at an end\n                if r['third'] and r['count'] < LEAST_CYCLES:\n"
     "                    self._drop_third()\n"
     "                elif not r[\"recording\"]"),
    ("                else:\n                    self._record(r, other_valid)\n                    if not other_valid:\n",
     "                else:\n                    self._record(r, other_valid, side)\n                    if not other_valid:\n"),
    ("            self.saved = 0\n            double_faster",
     "            self.saved = self.third = 0\n            double_faster"),
    ("    def _record(self, r, complete):",
     "    def _drop_third(self):\n"
     "        self.third, self.state = 0, WAIT\n\n"
     "    def _record(self, r, complete, side):"),
    ("        self._divide(SLOPE, dividend, divisor)\n",
     "        self._divide(THIRD_SLOPE if r['third'] else SLOPE, dividend, divisor)\n"),
    ("        if complete:\n            self.state, self.saved = WAIT, 0",
     "        if complete and not r['third'] and r['proportional'] in THIRD_STAGES:\n"
     "            self.third, self.saved = 1, 0\n"
     "            self.state, self.origin, self.recording = MOVE, side, 1\n"
     "            self.faster = 1 - r['faster']\n"
     "            self._restart()\n"
     "        elif complete:\n            self.state, self.saved = WAIT, 0"),
)


class AttemptError(ValueError):
    """A trim whose source no longer takes the edits."""


def third_ramp_trim(stages=STAGES["third"]):
    """GainTrim of the reference with attempt 5's edits, the third ramp in the given stages (0 for
    the integral DAC, 1 for the proportional one)."""
    source = (ROOT / "hakea" / "logic" / "trim.py").read_text()
    for old, new in THIRD_RAMP:
        if source.count(old) != 1:
            raise AttemptError(f"the trim's reference holds {source.count(old)} copies of {old.splitlines()[0].strip()!r}, not one")
        source = source.replace(old, new)
    source = source.replace("THIRD_STAGES = (0, 1)", f"THIRD_STAGES = {tuple(stages)!r}")
    module = types.ModuleType("trim_third_ramp")
    exec(compile(source, "trim_third_ramp", "exec"), module.__dict__)
    return module.GainTrim


def watched(trim_class, failures):
    """trim_class that appends (stage, cause) to `failures` at every failed trim."""
    class Watched(trim_class):
        def clock(self, *arguments, **named):
            outputs = super().clock(*arguments, **named)
            if outputs["done"] and outputs["fail"]:
                failures.append((self.proportional, outputs["fail_cause"]))
            return outputs
    return Watched


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--trim", choices=("built", *STAGES), default="built",
                        help="the trim as built, or with a third ramp on both DACs or on the proportional DAC only")
    parser.add_argument("--seeds", type=int, default=seeds.SEEDS)
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    arguments = parser.parse_args()

    # Each start that needed a second attempt is listed with the stage and cause of its first failure
    failures = []
    run_case = seeds.run_case
    draw_names = {}

    def listed(found, case, noise, thresholds, *rest):
        failures.clear()
        result = run_case(found, case, noise, thresholds, *rest)
        if result.start.attempts:
            stage, cause = failures[0] if failures else (None, None)
            where = f"{STAGE_NAMES[stage]} stage, {CAUSE_NAMES.get(cause, cause)}" if failures else "no failed trim seen"
            time = "never" if result.start.cycles is None else f"{result.start.microseconds:.2f} us"
            print(f"# retried: seed {case.seed}, N {case.ratio}, residue {case.residue}, {case.draw} DAC steps, "
                  f"TDC draw {draw_names[case.tdc]}, locked {time}, first trim failed in the {where}")
        return result

    try:
        found = fit.load(Path(arguments.cases) / f"fit_{arguments.corner}.json")
        draw_names.update((index, seed) for index, (seed, _) in enumerate(fit.tdc_draws(found)))
        spec = importlib.util.spec_from_file_location("tdc_step_cost", ROOT / "doc" / "tdc_step_cost.py")
        cost = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cost)
        points = cost.read_noise_case(Path(arguments.cases) / f"noise_{arguments.corner}.json", arguments.corner)
        noises = {ratio: point.noise for ratio, point in points.items()}
        trim_class = reference.GainTrim if arguments.trim == "built" else third_ramp_trim(STAGES[arguments.trim])
        top.GainTrim = watched(trim_class, failures)
        seeds.run_case = listed
        spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        figures = bench.seeded_rows(found, noises, arguments.seeds)
    except (AttemptError, fit.FitError, ValueError) as problem:
        print(f"trim_third_ramp: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    missing = [name for name in ("lock_time_us", "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db")
               if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        print(f"trim_third_ramp: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
