#!/usr/bin/env python3
"""Prints the model bench's seeded rows at one corner from tests/cases, for attempt 5 of Trim under noise.

    python3 doc/trim_third_ramp.py ff_cold --trim built
    python3 doc/trim_third_ramp.py ff_cold --trim pair
"""

import argparse
import importlib.util
import math
import statistics
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import fit, seeds  # noqa: E402
from hakea.logic import top  # noqa: E402
from hakea.logic import trim as reference  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
STAGE_NAMES = ("integral", "proportional")
CAUSE_NAMES = {reference.STEEP: "STEEP", reference.FLAT: "FLAT", reference.WRONG_SIGN: "WRONG_SIGN"}

# The trim as built runs a third ramp after each pair on both DACs. These edits to its reference
# give the two trims it was weighed against: the pair alone, as the trim was before the third ramp,
# and the third ramp on the proportional DAC only.
THIRD_RAMP_START = """        if complete and not r["third"]:
            self._begin_third(r, side)
        elif complete:
"""
EDITS = {
    "pair": ((THIRD_RAMP_START, "        if complete:\n"),),
    "proportional": ((THIRD_RAMP_START, THIRD_RAMP_START.replace('not r["third"]', 'not r["third"] and r["proportional"]')),),
}


class AttemptError(ValueError):
    """A trim whose source no longer takes the edits."""


def edited_trim(name):
    """GainTrim of the reference with the named edits."""
    source = (ROOT / "hakea" / "logic" / "trim.py").read_text()
    for old, new in EDITS[name]:
        if source.count(old) != 1:
            raise AttemptError(f"the trim's reference holds {source.count(old)} copies of {old.splitlines()[0].strip()!r}, not one")
        source = source.replace(old, new)
    module = types.ModuleType(f"trim_{name}")
    exec(compile(source, f"trim_{name}", "exec"), module.__dict__)
    return module.GainTrim


def watched(trim_class, failures, lengths):
    """trim_class that appends (stage, cause) to `failures` at every failed trim, and the REF
    cycles from start to done of every trim to `lengths`."""
    class Watched(trim_class):
        def reset(self):
            self.length = 0
            return super().reset()

        def clock(self, *arguments, **named):
            outputs = super().clock(*arguments, **named)
            self.length = self.length + 1 if outputs["busy"] or outputs["done"] else 0
            if outputs["done"]:
                lengths.append(self.length)
                if outputs["fail"]:
                    failures.append((self.proportional, outputs["fail_cause"]))
            return outputs
    return Watched


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--trim", choices=("built", *EDITS), default="built",
                        help="the trim as built, with its third ramp on both DACs, or the pair alone, or the third "
                             "ramp on the proportional DAC only")
    parser.add_argument("--seeds", type=int, default=seeds.SEEDS)
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    arguments = parser.parse_args()

    # Each start that needed a second attempt is listed with the stage and cause of its first failure
    failures = []
    lengths = []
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
        trim_class = reference.GainTrim if arguments.trim == "built" else edited_trim(arguments.trim)
        top.GainTrim = watched(trim_class, failures, lengths)
        seeds.run_case = listed
        spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        figures = bench.seeded_rows(found, noises, arguments.seeds)
    except (AttemptError, fit.FitError, ValueError) as problem:
        print(f"trim_third_ramp: {problem}", file=sys.stderr)
        return 1
    if lengths:
        print(f"# {len(lengths)} trims, REF cycles from start to done: median {statistics.median(lengths):g}, "
              f"at most {max(lengths)}")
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
