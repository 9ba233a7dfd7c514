"""The model bench's fit file: loading with checks, and the oscillator and TDC tables built from it."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hakea import model

BANDS = 16
CODES = 1024
THRESHOLDS = 16
MADE_BY = "benches/model.py"
MID_CODE = 512


class FitError(ValueError):
    """A fit file that is missing, unreadable or inconsistent."""


@dataclass(frozen=True)
class Fit:
    path: Path
    corner: str
    vdd: float
    temp: float
    codes: tuple       # per band, the measured integral codes (int array)
    hz: tuple          # per band, the ring frequency at those codes
    proportional: np.ndarray
    add: np.ndarray    # per band, the add bank's Hz per code (p > 0)
    remove: np.ndarray  # per band, the remove bank's Hz per code (p < 0)
    vring: float
    nominal_a: np.ndarray
    worst_a: np.ndarray
    worst_seed: int
    worst_carry_lsb: float
    carry_sigma_lsb: float
    delta_s: float
    thresholds_s: np.ndarray
    extrapolated: int
    resolution_s: float = None  # the widest bisected threshold bracket; None in a fit made before it
    draws: tuple = None         # the TDC's mismatch draws as (seed, {ones level: offset}); None in a fit made before them
    draw_resolution_s: float = None
    bits: tuple = None          # per band, (add bank, remove bank) Hz of p = +-2**k, k = 0..5; None where read at +-32 alone


# Checks

class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, problem):
        raise FitError(f"{self.path}: {key}: {problem}")

    def get(self, record, key, where):
        if not isinstance(record, dict):
            self.fail(where, "is not an object")
        if key not in record:
            self.fail(f"{where}.{key}" if where else key, "missing")
        return record[key]

    def number(self, value, key, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"{value!r} is not a finite number")
        if positive and not value > 0:
            self.fail(key, f"{value!r} is not positive")
        return float(value)

    def whole(self, value, key, low, high):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            self.fail(key, f"{value!r} is not a whole number from {low} to {high}")
        return value

    def numbers(self, value, key, length=None, least=1):
        if not isinstance(value, list):
            self.fail(key, "is not a list")
        if length is not None and len(value) != length:
            self.fail(key, f"holds {len(value)} values, not {length}")
        if len(value) < least:
            self.fail(key, f"holds {len(value)} values, at least {least} needed")
        return np.array([self.number(item, f"{key}[{k}]") for k, item in enumerate(value)])

    def increasing(self, values, key):
        falls = np.nonzero(np.diff(values) <= 0)[0]
        if falls.size:
            k = int(falls[0])
            self.fail(key, f"does not increase at index {k + 1} ({values[k]:.6g} then {values[k + 1]:.6g})")
        return values

    def table(self, value, key):
        if not isinstance(value, list):
            self.fail(key, "is not a list")
        if len(value) != BANDS:
            self.fail(key, f"holds {len(value)} entries, not {BANDS}")
        for number, entry in enumerate(value):
            band = self.get(entry, "band", f"{key}[{number}]")
            if band != number or isinstance(band, bool):
                self.fail(f"{key}[{number}].band", f"is {band!r}, expected {number}")
        return value


def load(path):
    """The fit file at `path`, checked. Anything missing or inconsistent raises FitError."""
    path = Path(path)
    reader = _Reader(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such fit file")
    except OSError as problem:
        raise FitError(f"{path}: cannot read the fit file ({problem.strerror})")
    if not text.strip():
        raise FitError(f"{path}: the fit file is empty")
    try:
        record = json.loads(text)
    except json.JSONDecodeError as problem:
        raise FitError(f"{path}: not valid JSON at line {problem.lineno}, column {problem.colno}: {problem.msg}")
    if not isinstance(record, dict):
        raise FitError(f"{path}: the fit file does not hold a JSON object")

    made_by = reader.get(record, "made_by", "")
    if made_by != MADE_BY:
        reader.fail("made_by", f"is {made_by!r}, not {MADE_BY!r}")
    corner = reader.get(record, "corner", "")
    if not isinstance(corner, str) or not corner:
        reader.fail("corner", f"{corner!r} is not a corner name")
    vdd = reader.number(reader.get(record, "vdd", ""), "vdd", positive=True)
    temp = reader.number(reader.get(record, "temp", ""), "temp")

    # tuning curves
    codes, hz = [], []
    for number, entry in enumerate(reader.table(reader.get(record, "bands", ""), "bands")):
        where = f"bands[{number}]"
        found = reader.get(entry, "codes", where)
        if not isinstance(found, list) or len(found) < 2:
            reader.fail(f"{where}.codes", "needs a list of at least two codes")
        band_codes = np.array([reader.whole(code, f"{where}.codes[{k}]", 0, CODES - 1) for k, code in enumerate(found)])
        reader.increasing(band_codes, f"{where}.codes")
        band_hz = reader.numbers(reader.get(entry, "hz", where), f"{where}.hz", length=len(band_codes))
        if np.any(band_hz <= 0):
            reader.fail(f"{where}.hz", "holds a frequency that is not positive")
        reader.increasing(band_hz, f"{where}.hz")
        codes.append(band_codes)
        hz.append(band_hz)

    proportional, add, remove, bits = [], [], [], []
    for number, entry in enumerate(reader.table(reader.get(record, "proportional", ""), "proportional")):
        where = f"proportional[{number}]"
        reader.whole(reader.get(entry, "code", where), f"{where}.code", 0, CODES - 1)
        # The sign is kept as measured: a DAC wired the wrong way is a circuit's fault for the
        # model to show, not a garbled file.
        proportional.append(reader.number(reader.get(entry, "hz_per_code", where), f"{where}.hz_per_code"))
        add.append(reader.number(reader.get(entry, "add_hz_per_code", where), f"{where}.add_hz_per_code"))
        remove.append(reader.number(reader.get(entry, "remove_hz_per_code", where), f"{where}.remove_hz_per_code"))
        if "bits" in entry:
            found = reader.get(entry, "bits", where)
            bits.append(tuple(reader.numbers(reader.get(found, bank, f"{where}.bits"), f"{where}.bits.{bank}",
                                             length=model.P_BITS) for bank in ("add_hz", "remove_hz")))
    if bits and len(bits) != len(proportional):
        reader.fail("proportional", f"{len(bits)} of {len(proportional)} bands hold their bits")

    # integral DAC
    idac = reader.get(record, "idac", "")
    vring = reader.number(reader.get(idac, "vring", "idac"), "idac.vring", positive=True)
    nominal = reader.numbers(reader.get(idac, "nominal_a", "idac"), "idac.nominal_a", length=CODES)
    worst = reader.numbers(reader.get(idac, "worst_a", "idac"), "idac.worst_a", length=CODES)
    for key, currents in (("idac.nominal_a", nominal), ("idac.worst_a", worst)):
        if not currents[-1] > currents[0]:
            reader.fail(key, f"does not rise from code 0 to {CODES - 1}")
    for number, band_codes in enumerate(codes):
        reader.increasing(nominal[band_codes], f"idac.nominal_a at the codes of bands[{number}]")
    worst_seed = reader.whole(reader.get(idac, "worst_seed", "idac"), "idac.worst_seed", 1, 1 << 31)
    worst_carry = reader.number(reader.get(idac, "worst_carry_lsb", "idac"), "idac.worst_carry_lsb")
    carry_sigma = reader.number(reader.get(idac, "carry_sigma_lsb", "idac"), "idac.carry_sigma_lsb", positive=True)

    # TDC
    tdc = reader.get(record, "tdc", "")
    delta = reader.number(reader.get(tdc, "delta_s", "tdc"), "tdc.delta_s", positive=True)
    thresholds = reader.increasing(reader.numbers(reader.get(tdc, "thresholds_s", "tdc"), "tdc.thresholds_s",
                                                  length=THRESHOLDS), "tdc.thresholds_s")
    extrapolated = reader.whole(reader.get(tdc, "extrapolated", "tdc"), "tdc.extrapolated", 0, THRESHOLDS)
    resolution = None
    if "resolution_s" in tdc:
        resolution = reader.number(tdc["resolution_s"], "tdc.resolution_s", positive=True)
    draws, draw_resolution = None, None
    if "draws" in tdc:
        draws, draw_resolution = _draws(reader, tdc["draws"])

    return Fit(path, corner, vdd, temp, tuple(codes), tuple(hz), np.array(proportional), np.array(add),
               np.array(remove), vring, nominal, worst, worst_seed, worst_carry, carry_sigma, delta, thresholds,
               extrapolated, resolution, draws, draw_resolution, tuple(bits) if bits else None)


def _draws(reader, record):
    levels = [reader.whole(level, f"tdc.draws.levels[{k}]", 1, THRESHOLDS)
              for k, level in enumerate(reader.get(record, "levels", "tdc.draws"))]
    reader.increasing(np.array(levels), "tdc.draws.levels")
    if not levels:
        reader.fail("tdc.draws.levels", "is empty")
    resolution = reader.number(reader.get(record, "resolution_s", "tdc.draws"), "tdc.draws.resolution_s", positive=True)
    seeds = reader.get(record, "seeds", "tdc.draws")
    offsets = reader.get(record, "offsets_s", "tdc.draws")
    if not isinstance(seeds, list) or not seeds:
        reader.fail("tdc.draws.seeds", "needs a list of at least one seed")
    if not isinstance(offsets, list) or len(offsets) != len(seeds):
        reader.fail("tdc.draws.offsets_s", f"needs one list of offsets a seed ({len(seeds)})")
    found = []
    for k, (seed, row) in enumerate(zip(seeds, offsets)):
        seed = reader.whole(seed, f"tdc.draws.seeds[{k}]", 1, 1 << 31)
        values = reader.increasing(reader.numbers(row, f"tdc.draws.offsets_s[{k}]", length=len(levels)),
                                   f"tdc.draws.offsets_s[{k}]")
        found.append((seed, dict(zip(levels, (float(value) for value in values)))))
    if len({seed for seed, _ in found}) != len(found):
        reader.fail("tdc.draws.seeds", "holds a seed twice")
    return tuple(found), resolution


# Tables

def _band(fit, band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band must be a whole number 0 to {BANDS - 1}, got {band!r}")
    return int(band)


def _linear(x, points, values):
    """Piecewise-linear through (points, values), carried on linearly past both ends."""
    found = np.interp(x, points, values)
    low, high = x < points[0], x > points[-1]
    found[low] = values[0] + (x[low] - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    found[high] = values[-1] + (x[high] - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return found


def currents(fit, draw="nominal"):
    """The integral DAC's current at every code. The worst draw is mapped affinely onto the nominal
    ends, so it keeps its own local steps while the tuning curve's ends stay where they were measured."""
    if draw == "nominal":
        return fit.nominal_a.copy()
    if draw != "worst":
        raise ValueError(f"draw must be 'nominal' or 'worst', got {draw!r}")
    nominal, worst = fit.nominal_a, fit.worst_a
    scale = (nominal[-1] - nominal[0]) / (worst[-1] - worst[0])
    return nominal[0] + (worst - worst[0]) * scale


def oscillator_table(fit, band, draw="nominal"):
    """Ring frequency in Hz at every integral code of a band, with p = 0.

    The band's measured frequencies are placed at the nominal DAC current of their codes, and
    each code is read at its own current, so the DAC's carries show up in the table.
    """
    band = _band(fit, band)
    codes = fit.codes[band]
    return _linear(currents(fit, draw), fit.nominal_a[codes], fit.hz[band])


def proportional_hz(fit, band):
    """Hz per signed proportional code at mid integral code (negative: p > 0 adds load)."""
    return float(fit.proportional[_band(fit, band)])


def proportional_banks(fit, band):
    """(add bank, remove bank) in Hz per signed proportional code at mid integral code."""
    band = _band(fit, band)
    return float(fit.add[band]), float(fit.remove[band])


def proportional_bits(fit, band):
    """(add bank, remove bank): the Hz step of p = +2**k and of p = -2**k for k = 0..5, or None
    in a fit whose proportional DAC was read at +-32 alone."""
    band = _band(fit, band)
    if fit.bits is None:
        return None
    add, remove = fit.bits[band]
    return add.copy(), remove.copy()


def ring(fit, band, draw="nominal"):
    """The model's ring in a band: the tuning table of `draw`, the proportional banks, and the
    proportional DAC code by code where its bits were read."""
    bits = proportional_bits(fit, band)
    table = None if bits is None else model.proportional_table(*bits)
    return model.Oscillator(oscillator_table(fit, band, draw), *proportional_banks(fit, band), table)


def thresholds(fit):
    """REF-minus-DIV offsets in seconds at which the TDC's ones count first reaches 1 to 16."""
    return fit.thresholds_s.copy()


def drawn_thresholds(nominal, measured):
    """The 16 thresholds of a mismatch draw: the levels in `measured` ({ones level: offset}) as
    measured, and every other level moved by the same amount as the nearest measured one, so the
    codes outside keep their nominal widths."""
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (THRESHOLDS,) or not np.all(np.isfinite(nominal)):
        raise ValueError(f"the nominal thresholds must be {THRESHOLDS} finite values")
    if not measured:
        raise ValueError("a draw needs at least one measured level")
    for level, offset in measured.items():
        if isinstance(level, bool) or not isinstance(level, (int, np.integer)) or not 1 <= level <= THRESHOLDS:
            raise ValueError(f"level {level!r} is not from 1 to {THRESHOLDS}")
        if not math.isfinite(offset):
            raise ValueError(f"level {level} has no finite offset")
    drawn = []
    for level in range(1, THRESHOLDS + 1):
        nearest = min(measured, key=lambda known: (abs(known - level), known))
        drawn.append(nominal[level - 1] + measured[nearest] - nominal[nearest - 1])
    drawn = np.array(drawn)
    if np.any(np.diff(drawn) <= 0):
        raise ValueError("the drawn thresholds do not rise with the ones count")
    return drawn


def tdc_draws(fit):
    """[(seed, 16 thresholds)] of the fit's TDC mismatch draws."""
    if not fit.draws:
        raise FitError(f"{fit.path}: the fit holds no TDC mismatch draws")
    return [(seed, drawn_thresholds(fit.thresholds_s, measured)) for seed, measured in fit.draws]


def mid_code_hz(fit):
    """Each band's frequency at integral code 512."""
    return np.array([oscillator_table(fit, band)[MID_CODE] for band in range(BANDS)])
