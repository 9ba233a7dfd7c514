#!/usr/bin/env python3
"""Gain bench: the trimmed loop's bandwidth and peaking at 6 GHz through the model, from the band
that band search picks, its proportional DAC's steps and the TDC's thresholds at this corner.
With --codes it reads the proportional DAC bit by bit in that band instead."""

import argparse
import importlib.util
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakea import dco, model, pdac, proportional, response, spice  # noqa: E402

RATIO = 24
RECORD_NAME = "gain_inputs.json"
CODES_RECORD_NAME = "gain_codes.json"
# 6 GHz lies in bands 1 to 4 over the three corners, so the eight fastest bands bracket it with
# room to spare. The bench fails if it lies below them.
READ_BANDS = 8
# The band reading only has to rank the bands around 6 GHz, so its windows are the osc bench's
# short ones, and the first waits out the restorers' self-bias as in the osc bench's plan.
READING_SETTLE = 5e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# Band search

def reading_plan():
    plan = [dco.window_for(band, model.MID_CODE) for band in range(READ_BANDS - 1, -1, -1)]
    plan[0].length += READING_SETTLE
    plan[0].settle += READING_SETTLE
    return plan


def mid_table(results):
    """Mid-code frequencies of bands 0 to READ_BANDS - 1 from the reading's windows, each band exactly once."""
    found = {}
    for result in results:
        window, hz = result["window"], result["hz"]
        if window.code != model.MID_CODE or window.pcode != 0:
            raise ValueError(f"band {window.band} was read at code {window.code}, p {window.pcode}, not at mid code")
        if window.band in found:
            raise ValueError(f"band {window.band} was read twice")
        if not (isinstance(hz, (int, float, np.floating)) and math.isfinite(hz) and hz > 0):
            raise ValueError(f"band {window.band} read {hz!r} Hz")
        found[window.band] = float(hz)
    unread = [band for band in range(READ_BANDS) if band not in found]
    if unread:
        raise ValueError(f"no reading for band {unread[0]}")
    extra = sorted(set(found) - set(range(READ_BANDS)))
    if extra:
        raise ValueError(f"band {extra[0]} is not one of the bands read")
    return np.array([found[band] for band in range(READ_BANDS)])


def pick_band(mids, ratio=RATIO):
    """The band that the logic's band search ends on for N = ratio, from the fastest bands'
    mid-code frequencies. With the bands' frequencies falling, the search ends on the nearer of
    the two bands that bracket the target, so the slower bands need no reading as long as the
    target lies above the slowest band read."""
    mids = np.asarray(mids, dtype=float)
    target = ratio * model.F_REF
    if mids.ndim != 1 or mids.size < 2 or not np.all(np.isfinite(mids)) or np.any(mids <= 0):
        raise ValueError("the band reading needs at least two positive frequencies")
    if np.any(np.diff(mids) >= 0):
        raise ValueError("the bands' mid-code frequencies do not fall from band 0")
    if mids[-1] >= target:
        raise ValueError(f"{target / 1e9:.3f} GHz lies below band {mids.size - 1}, the slowest band read")
    above = np.flatnonzero(mids >= target)
    if above.size == 0:
        return 0
    band = int(above[-1])
    if abs(mids[band + 1] - target) < abs(mids[band] - target):
        band += 1
    return band


def read_bands(folder, max_step):
    return mid_table(dco.simulate(reading_plan(), folder, "bands", max_step=max_step))


# One band's tuning curve and proportional steps

def band_table(readings, band, bench):
    """The band's tuning curve and its proportional DAC's steps from its tuning run's readings
    [(band, code, pcode, hz)] in time order, reduced as the model bench reduces each of its 16 bands."""
    codes = tuple(bench.TUNING_CODES)
    middle = bench.PROPORTIONAL_CODE
    table, sequence = {}, []
    for found_band, code, pcode, hz in readings:
        if found_band != band:
            raise ValueError(f"a reading in band {found_band} among band {band}'s")
        if not (isinstance(hz, (int, float, np.floating)) and math.isfinite(hz) and hz > 0):
            raise ValueError(f"band {band}, code {code}, p {pcode} read {hz!r} Hz")
        if code == middle:
            sequence.append((pcode, float(hz)))
        elif pcode != 0 or code not in codes:
            raise ValueError(f"a reading at code {code}, p {pcode} that the plan does not hold")
        else:
            table.setdefault(code, []).append(float(hz))
    for code in codes:
        if code != middle and len(table.get(code, [])) != 1:
            raise ValueError(f"band {band} has {len(table.get(code, []))} readings at code {code}, p 0, not 1")
    if not sequence:
        raise ValueError(f"band {band} has no readings at code {middle}")
    try:
        found = pdac.steps([pcode for pcode, _ in sequence], [hz for _, hz in sequence])
        entry = bench.proportional_entry(band, found, None)
    except pdac.ReadingError as problem:
        raise ValueError(f"band {band}: {problem}") from None
    hz = [sequence[0][1] if code == middle else table[code][0] for code in codes]
    if codes[0] != 0 or codes[-1] != dco.CODES - 1:
        raise ValueError(f"the tuning codes {codes} do not span the integral DAC")
    if np.any(np.diff(hz) <= 0):
        raise ValueError(f"band {band} does not speed up with the integral code")
    return entry | {"codes": list(codes), "hz": hz, "rest_hz": sequence[0][1]}


def ring_table(entry):
    """The ring's Hz at every integral code, straight between the measured codes. The integral
    DAC's currents are not measured here, so its local steps and carries are left out."""
    return np.interp(np.arange(dco.CODES), entry["codes"], entry["hz"])


# Proportional DAC at single codes

# Every bit of both banks, and the codes on either side of bit 5's carry and at full scale
CODES_ORDER = (1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 31, -31, 32, -32, 63, -63)
# A code is 25 ppm at 6 GHz. Each reading is a tapered mean of every period in a 9 ns window,
# about 50 periods, and the p = 0 readings on both sides of it cancel the ring's drift. At
# ff_cold the period wanders by a few fs at about 300 MHz, and the plain mean of 6 ns windows
# left the rest readings 1.2 ppm apart (one sigma) where the tapered mean left 0.5.
CODES_READ = 9e-9
# At tt the first rest after the model bench's 10 ns still read 10 ppm slow of the later ones,
# which agreed within 0.5 ppm from 25 ns on, so the first window waits 30 ns.
CODES_FIRST_SETTLE = 30e-9


def codes_plan(band, bench):
    """Windows at the middle integral code of `band`: p = 0, then each of CODES_ORDER with a
    p = 0 reading after it."""
    middle = bench.PROPORTIONAL_CODE
    settle = bench.PROPORTIONAL_SETTLE
    windows = [dco.Window(band, middle, 0, 0, CODES_FIRST_SETTLE + CODES_READ, CODES_FIRST_SETTLE)]
    for pcode in CODES_ORDER:
        for held in (pcode, 0):
            windows.append(dco.Window(band, middle, held, 0, settle + CODES_READ, settle))
    return windows


def codes_run(band, folder, bench, name="codes"):
    """The readings [(p, Hz)] in the order they were taken and each read window's drift in ppm
    (None where a half window holds too few edges)."""
    windows = codes_plan(band, bench)
    dco.simulate(windows, folder, name, max_step=bench.MAX_STEP)
    _, phases = dco.ring_phases(spice.wrdata(Path(folder) / f"{name}.txt"))
    readings, drifts = [], []
    for window in windows:
        readings.append((window.pcode, dco.tapered_frequency(phases, window.start + window.settle, window.stop)))
        try:
            drifts.append(bench.drift_ppm(phases, window))
        except ValueError:
            drifts.append(None)
    return readings, drifts


def rest_spread_ppm(readings):
    """Standard deviation in ppm of the p = 0 readings about a straight line through them in
    reading order: what drift and reading noise leave after the rest is taken on both sides."""
    rest = [(number, hz) for number, (pcode, hz) in enumerate(readings) if pcode == 0]
    if len(rest) < 3:
        raise ValueError("fewer than three p = 0 readings")
    order, hz = np.array(rest, dtype=float).T
    line = np.polyval(np.polyfit(order, hz, 1), order)
    return float(np.std(hz - line, ddof=2) / np.mean(hz) * 1e6)


class Spent(dict):
    """ngspice CPU seconds of each run made through run(), by name."""

    def run(self, name, work, *arguments):
        began = spice.cpu_seconds()[1]
        try:
            return work(*arguments)
        finally:
            self[name] = spice.cpu_seconds()[1] - began

    def line(self):
        return "gain: ngspice CPU " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in self.items())


def measure_codes(folder):
    bench = model_bench()
    spent = Spent()
    try:
        mids = spent.run("band reading", read_bands, folder, bench.MAX_STEP)
        band = pick_band(mids)
        readings, drifts = spent.run("codes", codes_run, band, folder, bench)
    finally:
        log(spent.line())
    read = [abs(drift) for drift in drifts if drift is not None]
    log(f"gain: band {band}, mid code read at {mids[band] / 1e9:.4f} GHz in the band reading; "
        f"largest drift within a read window {max(read, default=float('nan')):.1f} ppm")
    return {"mid_hz": list(mids), "band": band, "code": bench.PROPORTIONAL_CODE, "readings": readings,
            "drift_ppm": max(read, default=float("nan")), "rest_spread_ppm": rest_spread_ppm(readings)}


# Loop

def band_ring(entry):
    """The model's ring in the chosen band, its proportional DAC code by code where its bits were read."""
    bits = entry.get("bits")
    table = None if bits is None else model.proportional_table(bits["add_hz"], bits["remove_hz"])
    return model.Oscillator(ring_table(entry), entry["add_hz_per_code"], entry["remove_hz_per_code"], table)


def trimmed(entry, thresholds, ratio=RATIO):
    return response.trimmed_loop(band_ring(entry), model.Converter(thresholds), ratio, entry["band"])


def figures(found):
    values = {"bandwidth_mhz": found.bandwidth_hz / 1e6, "peaking_db": found.peaking_db}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"the response gave {name} = {value!r}")
    return values


def describe(found):
    trim = found.trim
    return (f"# N {found.ratio} band {found.band} word {found.word:.2f}: g_p {trim.g_p:.5f} g_i {trim.g_i:.4f} "
            f"(steps {trim.steps[0]}, {trim.steps[1]}), kp {trim.kp_code} ki {trim.ki_code}; "
            f"linear {found.linear_bandwidth_hz / 1e6:.3f} MHz, {found.linear_peaking_db:.2f} dB"
            + ("; a DAC moves DIV the wrong way" if trim.wrong_way else ""))


# Bench

def measure(folder):
    """Mid-code readings, the chosen band's table and the TDC's thresholds, one ngspice run at a
    time so that each run's CPU time can be logged."""
    bench = model_bench()
    spent = Spent()
    try:
        mids = spent.run("band reading", read_bands, folder, bench.MAX_STEP)
        band = pick_band(mids)
        readings, drifts = spent.run("tuning", bench.tuning_run, [band], folder, "tuning", [band])
        entry = band_table(readings, band, bench)
        delta, thresholds, extrapolated, resolution, _ = spent.run("tdc transfer", bench.tdc_transfer, folder)
    finally:
        log(spent.line())

    read = [abs(drift) for drift in drifts if drift is not None]
    log(f"gain: band {band}, mid code read at {mids[band] / 1e9:.4f} GHz in the band reading and "
        f"{entry['rest_hz'] / 1e9:.4f} GHz in the tuning run; "
        f"largest drift within a read window {max(read, default=float('nan')):.0f} ppm")
    return {"mid_hz": list(mids), "band": entry, "tdc": {"delta_s": delta, "thresholds_s": list(thresholds),
                                                         "extrapolated": extrapolated, "resolution_s": resolution}}


def main_codes(folder, corner):
    measured = measure_codes(folder)
    record = {"corner": corner, "vdd": spice.parameter("vdd"), "temp": spice.parameter("temp")} | measured
    (Path(folder) / CODES_RECORD_NAME).write_text(json.dumps(record, indent=1) + "\n")
    rest = [hz for pcode, hz in measured["readings"] if pcode == 0]
    rows = [("band", measured["band"]), ("rest_ghz", float(np.mean(rest)) / 1e9),
            ("drift_ppm", measured["drift_ppm"]), ("rest_spread_ppm", measured["rest_spread_ppm"])]
    rows += proportional.lines(proportional.figures(proportional.steps(measured["readings"])))
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", action="store_true",
                        help="read the proportional DAC at single codes in the chosen band, and no loop")
    options = parser.parse_args()
    spice.background()
    spice.account()
    try:
        _, _, folder = spice.environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise spice.SimulationError("SIGNOFF_CORNER is not set")
        if options.codes:
            return main_codes(folder, corner)
        measured = measure(folder)
        record = {"corner": corner, "vdd": spice.parameter("vdd"), "temp": spice.parameter("temp")} | measured
        (Path(folder) / RECORD_NAME).write_text(json.dumps(record, indent=1) + "\n")
        entry = measured["band"]
        print(f"band = {entry['band']}")
        print(f"delta_ps = {measured['tdc']['delta_s'] * 1e12:.4f}")
        print(f"tdc_threshold_resolution_ps = {measured['tdc']['resolution_s'] * 1e12:.4f}")
        print(f"proportional_khz = {entry['hz_per_code'] / 1e3:.4f}")
        print(f"proportional_add_khz = {entry['add_hz_per_code'] / 1e3:.4f}")
        print(f"proportional_remove_khz = {entry['remove_hz_per_code'] / 1e3:.4f}")
        found = trimmed(entry, measured["tdc"]["thresholds_s"])
        print(f"proportional_small_khz = {-band_ring(entry).small_signal_hz() / 1e3:.4f}")
        print(describe(found))
        print(f"gain_ratio = {found.gain_ratio:.4f}")
        values = figures(found)
    except (spice.SimulationError, ValueError, model.TrimError) as problem:
        log(f"gain: {problem}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
