#!/usr/bin/env python3
"""Oscillator bench: band coverage and overlap, prescaler count and buffer duty at one condition."""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hakea import dco, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS),
                        help="corner for a run by hand, used only when SIGNOFF_DIR is unset")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--res-scale", type=float)
    parser.add_argument("--folder", default="/tmp/hakea/dco/osc", help="run folder for a run by hand")
    options = parser.parse_args()

    if "SIGNOFF_DIR" not in os.environ:
        overrides = {name: value for name, value in
                     (("temp", options.temp), ("vdd", options.vdd), ("res_scale", options.res_scale))
                     if value is not None}
        spice.standalone(options.folder, options.corner, **overrides)
    _, _, folder = spice.environment()

    plan = dco.osc_plan()
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        results = dco.simulate(plan, folder, "osc")
        figures, bands = dco.summary(results)
    except (spice.SimulationError, ValueError) as problem:
        print(f"osc: {problem}", file=sys.stderr)
        return 1
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began

    with open(Path(folder) / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code_0_ghz", "code_1023_ghz"])
        for band, (low, high) in enumerate(bands):
            writer.writerow([band, f"{low / 1e9:.4f}", f"{high / 1e9:.4f}"])
    print(f"osc: {len(plan)} windows, {seconds:.0f} s of ngspice CPU time", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
