#!/usr/bin/env python3
"""Writes doc/ci-time-figures.rst: every figure of two sign-off runs side by side, each against
the tolerance that the CI-time work keeps it within.

    python3 doc/ci_time_figures.py BEFORE.csv AFTER.csv --before-run TEXT --after-run TEXT \
        --output doc/ci-time-figures.rst

BEFORE.csv and AFTER.csv are the values.csv files that ``signoff run`` writes under
build/signoff/hakea/spec/. A row judged in the run before must have a figure at each of its
conditions in the run after; a missing or unreadable figure stops the script.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

# Tolerance of each row's figure, after against before: ("equal", 0), ("abs", amount in the
# row's unit) or ("rel", percent of the figure before). A row not listed here stops the script.
TOLERANCES = {
    # oscillator bench: only the saved vectors changed
    "band_low": ("rel", 0.1), "band_high": ("rel", 0.1), "band_overlap": ("abs", 0.1),
    "prescaler_at_ring_top": ("equal", 0), "ring_buffer_duty": ("abs", 0.01),
    "ring_step_resolution": ("abs", 0.01), "ring_step_settle": ("abs", 0.005),
    # TDC bench: the offset search starts its operating points from the transfer run's
    "static_phase_error": ("abs", 0.05), "tdc_delta_low": ("abs", 0.01), "tdc_delta_high": ("abs", 0.01),
    "tdc_early_end": ("equal", 0), "tdc_late_end": ("equal", 0),
    # model bench: the integral DAC's operating points by gmin stepping moved a few codes
    "bandwidth_low": ("rel", 2.0), "bandwidth_high": ("rel", 2.0), "peaking": ("abs", 0.05),
    "cold_start": ("rel", 2.0),
    # loop bench: only the saved vectors changed
    "lock_typical": ("equal", 0), "lock_corners": ("equal", 0), "reference_spur": ("abs", 0.1),
    "power": ("rel", 0.1), "model_agreement": ("abs", 0.1), "sweep_frequency_gap": ("abs", 0.001),
    "sweep_slope_gap": ("abs", 0.01), "loop_count": ("equal", 0), "loop_correction_sign": ("equal", 0),
    # logic bench: unchanged
    "logic_bench": ("equal", 0), "logic_reset": ("equal", 0),
    # divider bench: the 3 GHz count at a 3 ps step
    "divider_counts": ("equal", 0), "divider_counts_3ghz": ("equal", 0), "prescaler_speed": ("rel", 0.1),
    "buffer_duty": ("abs", 0.01), "buffer_edge": ("abs", 0.05), "restore_load": ("abs", 0.001),
    # bias bench: a 500 ns start-up in place of 800 ns
    "bias_settle": ("abs", 0.5), "bias_settle_crossing": ("abs", 0.5),
    # integral DAC bench: operating points by gmin stepping
    "idac_carry_monotonic": ("abs", 0.001), "idac_unit_step_low": ("abs", 0.001),
    "idac_unit_step_high": ("abs", 0.001),
}

# Where each figure comes from: the loop model fitted at each corner to the schematic's block
# simulations, the logic's RTL, or the schematic itself (every row not named here).
MODEL_ROWS = {"bandwidth_low", "bandwidth_high", "peaking", "cold_start", "gain_bandwidth_low", "gain_peaking"}
LOGIC_ROWS = {"logic_bench", "logic_reset"}
BOTH_ROWS = {"model_agreement"}


def source(row):
    if row in MODEL_ROWS:
        return "model"
    if row in LOGIC_ROWS:
        return "logic"
    if row in BOTH_ROWS:
        return "model against schematic"
    return "schematic"


class FigureError(ValueError):
    pass


def read_values(path):
    """{(row, where): (value or None, unit)} from a sign-off values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise FigureError(f"cannot read {path}: {problem}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise FigureError(f"{path} has no row, where, value and unit columns")
    values = {}
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[key] is None for key in ("row", "where", "value", "unit")):
            raise FigureError(f"{path}:{number}: the line has the wrong number of fields")
        key = (record["row"], record["where"])
        if key in values:
            raise FigureError(f"{path}:{number}: {key} appears twice")
        raw = record["value"].strip()
        if raw == "":
            value = None
        else:
            try:
                value = float(raw)
            except ValueError:
                raise FigureError(f"{path}:{number}: value {raw!r} is not a number") from None
            if not math.isfinite(value):
                raise FigureError(f"{path}:{number}: value {raw!r} is not finite")
        values[key] = (value, record["unit"])
    if not values:
        raise FigureError(f"{path} holds no figure")
    return values


def within(row, before, after):
    """(difference text, tolerance text, True if `after` is within the row's tolerance of `before`)."""
    if row not in TOLERANCES:
        raise FigureError(f"row {row!r} has no tolerance")
    kind, amount = TOLERANCES[row]
    difference = after - before
    if kind == "equal":
        return f"{difference:+.6g}", "equal", difference == 0
    if kind == "abs":
        return f"{difference:+.6g}", f"±{amount:g}", abs(difference) <= amount
    if kind == "rel":
        if before == 0:
            raise FigureError(f"row {row!r} has a relative tolerance and a figure of 0 before")
        percent = difference / abs(before) * 100
        return f"{percent:+.4g}%", f"±{amount:g}%", abs(percent) <= amount
    raise FigureError(f"row {row!r} has an unknown tolerance kind {kind!r}")


def compare(before, after):
    """Lines (row, where, unit, before, after, difference, tolerance, verdict, source) for every
    figure of the run before, then the rows that only the run after has."""
    lines = []
    for (row, where), (old, unit) in sorted(before.items()):
        if (row, where) not in after:
            raise FigureError(f"{row} at {where} has a figure before and none after")
        new, _ = after[row, where]
        if old is None and new is None:
            lines.append((row, where, unit, "", "", "", "", "not measured in either", source(row)))
            continue
        if old is None or new is None:
            raise FigureError(f"{row} at {where} is measured in one run only ({old!r}, {new!r})")
        difference, tolerance, kept = within(row, old, new)
        lines.append((row, where, unit, f"{old:.6g}", f"{new:.6g}", difference, tolerance,
                      "within" if kept else "OUTSIDE", source(row)))
    for (row, where) in sorted(set(after) - set(before)):
        new, unit = after[row, where]
        lines.append((row, where, unit, "", "" if new is None else f"{new:.6g}", "", "", "new in the run after",
                      source(row)))
    return lines


def render(lines, before_run, after_run):
    measured = [line for line in lines if line[7] in ("within", "OUTSIDE")]
    outside = [line for line in measured if line[7] == "OUTSIDE"]
    out = [
        "..",
        "   Generated by doc/ci_time_figures.py from the values.csv of the two runs below; do not edit.",
        "",
        "Figures of the sign-off before and after the CI-time work",
        "=========================================================",
        "",
        f"Before: {before_run}",
        "",
        f"After: {after_run}",
        "",
        f"{len(measured) - len(outside)} of {len(measured)} figures measured in both runs are within "
        f"their tolerances; {len(outside)} {'is' if len(outside) == 1 else 'are'} outside.",
        "",
        "The last column says where each figure comes from: the loop model fitted at each corner to the",
        "schematic's block simulations, the logic's RTL, or the schematic's own simulation.",
        "",
        ".. csv-table::",
        '   :header: "Row", "Where", "Unit", "Before", "After", "After less before", "Tolerance", "Verdict", "From"',
        "",
    ]
    for line in lines:
        out.append("   " + ", ".join('"' + str(field).replace('"', "'") + '"' for field in line))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--before-run", required=True, help="which run made BEFORE.csv")
    parser.add_argument("--after-run", required=True, help="which run made AFTER.csv")
    parser.add_argument("--output", required=True)
    options = parser.parse_args(argv)
    try:
        lines = compare(read_values(options.before), read_values(options.after))
    except FigureError as problem:
        print(f"ci_time_figures: {problem}", file=sys.stderr)
        return 1
    Path(options.output).write_text(render(lines, options.before_run, options.after_run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
