#!/usr/bin/env python3
"""Prints the model bench's seeded rows at one corner from tests/cases, for attempt 4 of Trim under noise.

    python3 doc/trim_local_step.py ff_cold --trim local
    python3 doc/trim_local_step.py ff_cold --trim built --leave-out flicker --leave-out dac
"""

import argparse
import dataclasses
import importlib.util
import math
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import fit, jitter, seeds  # noqa: E402
from hakea.logic import top  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
SLOW_SOURCES = {"flicker": "ring_flicker", "dac": "ring_shaped"}
SLOW_SOURCES_OFF = {"flicker": 0.0, "dac": ()}

# Attempt 4 as edits to the trim's reference. Every ramp that crosses the whole range also counts
# its samples at codes -1 to +1, and both gains are moved from the range's mean step to the step
# there by the pooled counts before Kp and Ki are divided out.
LOCAL_STEP = (
    ("NONE, SLOPE, SHIFT, GAIN_INTEGRAL, KI, GAIN_PROPORTIONAL, KP = range(7)",
     "NONE, SLOPE, SHIFT, GAIN_INTEGRAL, KI, GAIN_PROPORTIONAL, KP, LOCAL_PROPORTIONAL, LOCAL_INTEGRAL = range(9)\n"
     "RANGE_PER_CENTRE = 5\nCENTRE_CODE = 1"),
    ("def kp_operands(gain):",
     "def local_operands(gain, full, centre):\n"
     "    return 2 * gain * full + RANGE_PER_CENTRE * centre, 2 * RANGE_PER_CENTRE * centre\n\n\n"
     "def kp_operands(gain):"),
    ("        self.divider.reset()\n        return self.outputs()",
     "        self.centre = self.pool_full = self.pool_centre = 0\n"
     "        self.divider.reset()\n        return self.outputs()"),
    ("                self.g_i = gain\n                self._divide(KI, *ki_operands(gain))",
     "                self.g_i = gain"),
    ("                self.g_p = gain\n                self._divide(KP, *kp_operands(gain))\n"
     "            elif job == KP:\n                self.kp_code = min(quotient, 0xFF)",
     "                self.g_p = gain\n"
     "                if r['pool_centre']:\n"
     "                    self._divide(LOCAL_PROPORTIONAL, *local_operands(gain, r['pool_full'], r['pool_centre']))\n"
     "                else:\n"
     "                    self._divide(KP, *kp_operands(gain))\n"
     "            elif job == LOCAL_PROPORTIONAL:\n"
     "                self.g_p = gain\n"
     "                self._divide(KP, *kp_operands(gain))\n"
     "            elif job == KP:\n"
     "                self.kp_code = min(quotient, 0xFF)\n"
     "                if r['pool_centre']:\n"
     "                    self._divide(LOCAL_INTEGRAL, *local_operands(r['g_i'], r['pool_full'], r['pool_centre']))\n"
     "                else:\n"
     "                    self._divide(KI, *ki_operands(r['g_i']))\n"
     "            elif job == LOCAL_INTEGRAL:\n"
     "                self.g_i = gain\n"
     "                self._divide(KI, *ki_operands(gain))"),
    ("                self.proportional = self.saved = 0\n",
     "                self.proportional = self.saved = 0\n                self.pool_full = self.pool_centre = 0\n"),
    ("                    self.count = self.sum_e = self.sum_ke = 0\n                else:\n",
     "                    self.count = self.sum_e = self.sum_ke = self.centre = 0\n                else:\n"
     "                    self.centre = r['centre'] + int(abs(e) <= CENTRE_CODE)\n"),
    ("                else:\n                    self._record(r, other_valid)\n",
     "                else:\n                    self.pool_full = r['pool_full'] + r['count']\n"
     "                    self.pool_centre = r['pool_centre'] + r['centre']\n"
     "                    self._record(r, other_valid)\n"),
    ("        self.counter = self.count = self.sum_e = self.sum_ke = 0\n",
     "        self.counter = self.count = self.sum_e = self.sum_ke = self.centre = 0\n"),
)


class AttemptError(ValueError):
    """A trim whose source no longer takes the edits."""


def local_trim():
    """GainTrim of the reference with attempt 4's edits."""
    source = (ROOT / "hakea" / "logic" / "trim.py").read_text()
    for old, new in LOCAL_STEP:
        if source.count(old) != 1:
            raise AttemptError(f"the trim's reference holds {source.count(old)} copies of {old.splitlines()[0].strip()!r}, not one")
        source = source.replace(old, new)
    module = types.ModuleType("trim_local_step")
    exec(compile(source, "trim_local_step", "exec"), module.__dict__)
    return module.GainTrim


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--trim", choices=("built", "local"), default="built",
                        help="the trim as built, or with its gains moved to codes -1 to +1")
    parser.add_argument("--leave-out", action="append", choices=sorted(SLOW_SOURCES), default=[],
                        help="a slow noise source to leave out, for diagnosis only")
    parser.add_argument("--seeds", type=int, default=seeds.SEEDS)
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    arguments = parser.parse_args()
    try:
        found = fit.load(Path(arguments.cases) / f"fit_{arguments.corner}.json")
        spec = importlib.util.spec_from_file_location("tdc_step_cost", ROOT / "doc" / "tdc_step_cost.py")
        cost = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cost)
        points = cost.read_noise_case(Path(arguments.cases) / f"noise_{arguments.corner}.json", arguments.corner)
        noises = {ratio: point.noise for ratio, point in points.items()}
        if arguments.trim == "local":
            top.GainTrim = local_trim()
        if arguments.leave_out:
            at = jitter.noise_at
            quiet = {SLOW_SOURCES[name]: SLOW_SOURCES_OFF[name] for name in arguments.leave_out}
            jitter.noise_at = lambda found_noises, ratio: dataclasses.replace(at(found_noises, ratio), **quiet)
        spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        figures = bench.seeded_rows(found, noises, arguments.seeds)
    except (AttemptError, fit.FitError, ValueError) as problem:
        print(f"trim_local_step: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    missing = [name for name in ("lock_time_us", "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db")
               if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        print(f"trim_local_step: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
