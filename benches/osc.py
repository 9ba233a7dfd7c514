#!/usr/bin/env python3
"""Oscillator bench: bands, prescaler count, buffer duty, and the ring after code, band and supply steps."""

import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hakea import dco, jitter, model, spice  # noqa: E402


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    spice.background()
    spice.account()
    try:
        _, _, folder = spice.environment()
    except spice.SimulationError as problem:
        print(f"osc: {problem}", file=sys.stderr)
        return 1

    plan = dco.osc_plan()
    began = cpu_seconds()
    try:
        results = dco.simulate(plan, folder, "osc")
        figures, bands = dco.summary(results)
        swept = cpu_seconds()

        # steps near the loop's 6 GHz, at the setting this condition's own sweep gives
        band, code = dco.step_setting(bands)
        stepped, rows = dco.simulate_steps(band, code, folder, "steps")
    except (spice.SimulationError, ValueError) as problem:
        print(f"osc: {problem}", file=sys.stderr)
        return 1
    figures |= stepped
    ended = cpu_seconds()

    # Supply noise, as guidance for the integrator: 1 mV rms of white noise on the on-chip supply
    # up to 125 MHz, through this pushing and the loop at the gains its trim aims at.
    final = rows[-1][-1]
    hz_per_volt = stepped["supply_pushing_pct_per_10mv"] / 100 * final / dco.SUPPLY_STEP
    figures["supply_jitter_ps_per_mv"] = 1e12 * jitter.supply_jitter_per_mv(
        model.G, model.G / model.INTEGRAL_RATIO, final, hz_per_volt)

    with open(Path(folder) / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code_0_ghz", "code_1023_ghz"])
        for number, (low, high) in enumerate(bands):
            writer.writerow([number, f"{low / 1e9:.4f}", f"{high / 1e9:.4f}"])
    with open(Path(folder) / "osc_steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "band", "code", "before_ghz", "after_one_cycle_ghz", "final_ghz"])
        for name, number, setting, *readings in rows:
            writer.writerow([name, number, setting, *(f"{hz / 1e9:.6f}" for hz in readings)])
    print(f"osc: {len(plan)} windows in {swept - began:.0f} s and steps at band {band} code {code} "
          f"in {ended - swept:.0f} s of ngspice CPU time", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
