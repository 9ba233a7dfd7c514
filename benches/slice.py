#!/usr/bin/env python3
"""Times a 2 ns slice of the closed loop on transistors at one corner, to project the 40-cycle run."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hakea import dco, loopdeck, loopfit, spice  # noqa: E402

SLICE = 2e-9
FULL = (loop.FREE_CYCLES + loop.LOOP_CYCLES + 1) * loopdeck.PERIOD


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    if "SIGNOFF_DIR" not in os.environ:
        spice.standalone(Path("/tmp/hakea/slice") / options.corner, options.corner)
    _, _, folder = spice.environment()
    vdd = spice.parameter("vdd")

    band, word, _ = dco.find_setting(loop.TARGET_HZ, folder, tolerance=2e-3, tries=4)
    initial = loopdeck.operating_point(folder, band, word, vdd)
    gains = loopfit.gains(0.03, 0.3)
    logic = loopdeck.compile_logic(folder, gains.kp_code, gains.ki_code, word)

    # REF's first edge and the logic's reset fall inside the slice, so it holds bridge events too
    ref = [0.5e-9, 0.5e-9 + loopdeck.PERIOD]
    text = loopdeck.deck("dpll closed loop, 2 ns slice", vdd=vdd, band=band, ref_edges=ref, stop=SLICE,
                         initial=initial, logic=logic, reset_release=1.5e-9, data="slice.txt")
    log = spice.run(text, folder, "slice", minutes=30)
    usage = loop.rusage(log)
    per_point = usage["seconds"] / usage["points"]
    print(f"slice_points = {usage['points']:.0f}")
    print(f"slice_iterations = {usage['iterations']:.0f}")
    print(f"slice_seconds = {usage['seconds']:.1f}")
    print(f"seconds_per_point = {per_point:.4f}")
    print(f"iterations_per_point = {usage['iterations'] / usage['points']:.2f}")
    print(f"projected_minutes = {usage['seconds'] * FULL / SLICE / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"slice: {error}", file=sys.stderr)
        sys.exit(1)
