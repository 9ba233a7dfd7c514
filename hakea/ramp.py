"""The locked loop through a temperature ramp, the ring drifting as the osc bench reads it at both ends."""

import argparse
import bisect
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Optional

import numba
import numpy as np

from hakea import coldstart
from hakea import fit as fitting
from hakea.logic import sequencer as steps
from hakea.logic.count import prescaler_gray
from hakea.logic.lock_detect import END_CODE, LOSS_CYCLES, WORD_HIGH, WORD_LOW
from hakea.logic.top import DpllLogic
from hakea.loopmath import loop_core, tdc_decode
from hakea.plant import COUNT_MODULUS, F_REF, P_CODES, PERIOD, Plant, _whole

MADE_BY = "hakea/ramp.py"
BANDS = fitting.BANDS
CODES = fitting.CODES
MID_CODE = fitting.MID_CODE
HEADER = ["band", "code_0_ghz", "code_1023_ghz"]
COLD = -40.0
HOT = 125.0

# The specification gives no rate, so we take 10 C per ms, a fast die. The ring then moves by one
# integral LSB in about 25 us, far slower than the loop settles.
RATE = 10.0
DWELL = 2048
RELOCK_CYCLES = 4 * coldstart.MOST_CYCLES

# results of the tracking kernel
REACHED_END = 0
WORD_AT_END = 1
ERROR_AT_END = 2
CAUSES = {WORD_AT_END: "integral word in its end zone", ERROR_AT_END: "TDC at its end code"}


class DriftError(ValueError):
    """Osc bench readings that are missing, garbled or inconsistent."""


# Osc bench readings

def read_bands(path):
    """(code 0 Hz, code 1023 Hz) of the 16 bands in an osc bench's osc_bands.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise DriftError(f"{path}: cannot read the osc bench's bands ({problem.strerror or problem})") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != HEADER:
        raise DriftError(f"{path}: the first line must be {','.join(HEADER)}")
    if len(rows) != BANDS + 1:
        raise DriftError(f"{path}: holds {len(rows) - 1} bands, not {BANDS}")
    low, high = [], []
    for number, row in enumerate(rows[1:]):
        if len(row) != 3 or row[0] != str(number):
            raise DriftError(f"{path}: line {number + 2} is not band {number} with two frequencies")
        try:
            values = [float(item) * 1e9 for item in row[1:]]
        except ValueError:
            raise DriftError(f"{path}: line {number + 2} holds a frequency that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise DriftError(f"{path}: line {number + 2} holds a frequency that is not positive")
        if values[1] <= values[0]:
            raise DriftError(f"{path}: band {number} does not rise from code 0 to code {CODES - 1}")
        low.append(values[0])
        high.append(values[1])
    return low, high


def condition_folder(run):
    """The one condition folder of an osc run made with a single temperature, supply and resistor scale."""
    found = sorted(Path(run).glob("spec/osc/*/osc_bands.csv"))
    if len(found) != 1:
        raise DriftError(f"{run}: needs exactly one osc condition with its osc_bands.csv, found {len(found)}")
    return found[0].parent


def condition(folder):
    """(corner, temperature, vdd, res_scale) from an osc condition folder's name."""
    match = re.fullmatch(r"(\w+?)_res_scale_([\d.]+)_temp_(-?[\d.]+)_vdd_([\d.]+)", Path(folder).name)
    if not match:
        raise DriftError(f"{folder}: not an osc condition folder")
    corner, res_scale, temp, vdd = match.groups()
    return corner, float(temp), float(vdd), float(res_scale)


def collect(cold_run, hot_run, commit, spice_tree, date):
    """The drift record of two osc runs of one corner, supply and resistor scale at the two temperature ends."""
    ends = []
    settings = set()
    for run in (cold_run, hot_run):
        folder = condition_folder(run)
        corner, temp, vdd, res_scale = condition(folder)
        settings.add((corner, vdd, res_scale))
        low, high = read_bands(folder / "osc_bands.csv")
        ends.append({"temp": temp, "run": str(run), "low_hz": low, "high_hz": high})
    if len(settings) != 1:
        raise DriftError("the two runs differ in corner, supply or resistor scale")
    corner, vdd, res_scale = settings.pop()
    if [end["temp"] for end in ends] != [COLD, HOT]:
        raise DriftError(f"the runs must be at {COLD:g} and {HOT:g} C, got {[end['temp'] for end in ends]}")
    return {"made_by": MADE_BY, "generator": "python3 -m hakea.ramp collect", "corner": corner, "vdd": vdd,
            "res_scale": res_scale, "commit": commit, "spice_tree": spice_tree, "date": date, "ends": ends}


@dataclass(frozen=True)
class Drift:
    """Each band's frequency at integral codes 0 and 1023, at the cold and the hot end."""
    corner: str
    vdd: float
    res_scale: float
    temps: tuple
    low: np.ndarray   # (2, 16) Hz at code 0, cold then hot
    high: np.ndarray  # (2, 16) Hz at code 1023
    source: dict

    def reading(self, temp):
        """(code 0, code 1023) Hz of every band at `temp`, linear in temperature between the ends."""
        share = (self.check(temp) - self.temps[0]) / (self.temps[1] - self.temps[0])
        return self.low[0] + share * (self.low[1] - self.low[0]), self.high[0] + share * (self.high[1] - self.high[0])

    def drift_pct(self, temp, reference):
        """Each band's change in % at codes 0 and 1023 from `reference` to `temp`, as (16, 2)."""
        now, then = np.array(self.reading(temp)), np.array(self.reading(reference))
        return (100 * (now / then - 1)).T

    def check(self, temp):
        """`temp` as a float, when it lies within the readings."""
        temp = float(temp)
        if not self.temps[0] <= temp <= self.temps[1]:
            raise DriftError(f"{temp:g} C lies outside the osc readings' {self.temps[0]:g} to {self.temps[1]:g} C")
        return temp


def load(path):
    """The drift record at `path`, checked. Anything missing or inconsistent raises DriftError."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as problem:
        raise DriftError(f"{path}: cannot read the drift record ({problem.strerror or problem})") from None
    except json.JSONDecodeError as problem:
        raise DriftError(f"{path}: not valid JSON ({problem.msg})") from None
    if not isinstance(record, dict) or record.get("made_by") != MADE_BY:
        raise DriftError(f"{path}: not a drift record made by {MADE_BY}")
    ends = record.get("ends")
    if not isinstance(ends, list) or len(ends) != 2:
        raise DriftError(f"{path}: needs readings at exactly two temperatures")
    try:
        corner, vdd, res_scale = str(record["corner"]), float(record["vdd"]), float(record["res_scale"])
        temps = tuple(float(end["temp"]) for end in ends)
        low = np.array([[float(value) for value in end["low_hz"]] for end in ends])
        high = np.array([[float(value) for value in end["high_hz"]] for end in ends])
    except (KeyError, TypeError, ValueError) as problem:
        raise DriftError(f"{path}: garbled drift record ({problem!r})") from None
    if temps != (COLD, HOT):
        raise DriftError(f"{path}: the readings must be at {COLD:g} and {HOT:g} C, got {temps}")
    if low.shape != (2, BANDS) or high.shape != (2, BANDS):
        raise DriftError(f"{path}: every end needs {BANDS} bands at both codes")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0) and np.all(high > low)):
        raise DriftError(f"{path}: every frequency must be positive and rise from code 0 to code {CODES - 1}")
    return Drift(corner, vdd, res_scale, temps, low, high, record)


# Scaled tables, shared by the logic's reference path and the kernel so that both round alike

@numba.njit(cache=False)
def _reading(temp, cold_temp, hot_temp, cold_hz, hot_hz):
    return cold_hz + (temp - cold_temp) / (hot_temp - cold_temp) * (hot_hz - cold_hz)


@numba.njit(cache=False)
def _ratios(temp, temps, low, high, low_reference, high_reference, band):
    low_ratio = _reading(temp, temps[0], temps[1], low[0, band], low[1, band]) / low_reference[band]
    high_ratio = _reading(temp, temps[0], temps[1], high[0, band], high[1, band]) / high_reference[band]
    return low_ratio, high_ratio


@numba.njit(cache=False)
def _tables(temp, temps, low, high, low_reference, high_reference, base, position, banks):
    tables = np.empty_like(base)
    scaled = np.empty_like(banks)
    for band in range(base.shape[0]):
        low_ratio, high_ratio = _ratios(temp, temps, low, high, low_reference, high_reference, band)
        for code in range(base.shape[1]):
            tables[band, code] = base[band, code] * (low_ratio + position[code] * (high_ratio - low_ratio))
        middle = low_ratio + position[MID_CODE] * (high_ratio - low_ratio)
        scaled[band, 0] = banks[band, 0] * middle
        scaled[band, 1] = banks[band, 1] * middle
    return tables, scaled


@numba.njit(cache=False)
def _point(temp, temps, low, high, low_reference, high_reference, base, position, banks, band, code):
    low_ratio, high_ratio = _ratios(temp, temps, low, high, low_reference, high_reference, band)
    middle = low_ratio + position[MID_CODE] * (high_ratio - low_ratio)
    return (base[band, code] * (low_ratio + position[code] * (high_ratio - low_ratio)), banks[band, 0] * middle,
            banks[band, 1] * middle)


@numba.njit(cache=False)
def _temperature(cycle, marks, temps):
    if cycle >= marks[-1]:
        return temps[-1]
    segment = 0
    while marks[segment + 1] <= cycle:
        segment += 1
    span = marks[segment + 1] - marks[segment]
    return temps[segment] + (cycle - marks[segment]) * (temps[segment + 1] - temps[segment]) / span


@numba.njit(cache=False)
def _divmod(value, divisor):
    # Python's float divmod for positive operands, so the kernel's DIV edges land as the plant's do
    remainder = np.fmod(value, divisor)
    quotient = (value - remainder) / divisor
    whole = math.floor(quotient)
    if quotient - whole > 0.5:
        whole += 1.0
    return whole, remainder


@numba.njit(cache=False)
def _track(start, stop, marks, temps, ends, low, high, low_reference, high_reference, base, position, banks, band,
           thresholds, ratio, kp, ki, integral, accumulator, end_run, ones, lead, edge, phase, since):
    """The locked loop from REF rise `start`, the sample of cycle start-1 in hand, until REF rise
    `stop` or the rise at which lock detection would declare lock lost, which is left unclocked."""
    word_low, word_high = integral >> 16, integral >> 16
    cause = REACHED_END
    cycle = start
    while cycle < stop:
        # logic at REF rise `cycle`
        q0 = ones >= 1
        q15 = ones >= thresholds.size
        error = tdc_decode(ones, q0, q15, lead)
        whole = integral >> 16
        if whole <= WORD_LOW or whole >= WORD_HIGH:
            cause = WORD_AT_END
            break
        at_end = abs(error) >= END_CODE
        if at_end and end_run == LOSS_CYCLES - 1:
            cause = ERROR_AT_END
            break
        end_run = end_run + 1 if at_end else 0
        _, p_signed, integral, _, word, accumulator = loop_core(True, ones, q0, q15, lead, kp, ki, 0, False,
                                                                integral, accumulator)
        whole = integral >> 16
        word_low = min(word_low, whole)
        word_high = max(word_high, whole)

        # ring and divider to the next rise
        temp = _temperature(cycle, marks, temps)
        low_ratio, high_ratio = _ratios(temp, ends, low, high, low_reference, high_reference, band)
        hz = base[word] * (low_ratio + position[word] * (high_ratio - low_ratio))
        middle = low_ratio + position[MID_CODE] * (high_ratio - low_ratio)
        if p_signed < 0:
            frequency = hz - banks[1] * middle * (-p_signed)
        else:
            frequency = hz + banks[0] * middle * p_signed
        if not frequency > 0:
            raise ValueError("the ring stopped")
        ahead = (ratio - phase) / frequency
        tau = since if since <= ahead else -ahead
        ones = 0
        for threshold in thresholds:
            if threshold <= tau:
                ones += 1
        lead = tau > 0
        passed, remainder = _divmod(phase + frequency / F_REF, float(ratio))
        if passed != 0:
            edge += int(passed)
            phase = remainder
            since = phase / frequency
        else:
            phase = phase + frequency / F_REF
            since += PERIOD
        cycle += 1
    return cause, cycle, integral, accumulator, end_run, ones, lead, edge, phase, since, word_low, word_high


# Plant with the bands drifting

class DriftingPlant(Plant):
    """The fitted plant with every band's table scaled to a temperature. A code's ratio to the
    fit's own temperature is linear in temperature at codes 0 and 1023, through the osc bench's
    readings at the two ends, and between those codes linear in the integral DAC's nominal
    current. The proportional banks scale as mid code does."""

    def __init__(self, found, drift, ratio, start_phase, temp):
        super().__init__(found, ratio, start_phase)
        if not isinstance(drift, Drift):
            raise DriftError(f"drift must be a Drift, got {type(drift).__name__}")
        self.drift = drift
        reference = drift.check(self.fit.temp)
        currents = fitting.currents(self.fit)
        self.position = (currents - currents[0]) / (currents[-1] - currents[0])
        self.base = np.array(self._fitted)
        self.base_banks = np.array(self._fitted_banks)
        self.ends = np.array(drift.temps)
        self.low_reference = np.array([_reading(reference, *drift.temps, *drift.low[:, band]) for band in range(BANDS)])
        self.high_reference = np.array([_reading(reference, *drift.temps, *drift.high[:, band])
                                        for band in range(BANDS)])
        self.set_temperature(temp)

    def set_temperature(self, temp):
        self.temp = self.drift.check(temp)
        self._stale = True

    def frequency(self, band, word, p):
        """As the fitted plant's, at the temperature last set."""
        hz, add, remove = _point(self.temp, self.ends, self.drift.low, self.drift.high, self.low_reference,
                                 self.high_reference, self.base, self.position, self.base_banks,
                                 _whole(band, "band", 0, BANDS - 1), _whole(word, "word", 0, CODES - 1))
        p = _whole(p, "p", 0, P_CODES - 1)
        magnitude = p & 63
        hz = hz - remove * magnitude if p & 64 else hz + add * magnitude
        if not hz > 0:
            raise ValueError(f"the ring stops at band {band}, word {word}, p {p}")
        return hz

    def gains(self, band, integral):
        self._refresh()
        return super().gains(band, integral)

    def oscillator(self, band):
        self._refresh()
        return super().oscillator(band)

    def _refresh(self):
        if self._stale:
            tables, banks = _tables(self.temp, self.ends, self.drift.low, self.drift.high, self.low_reference,
                                    self.high_reference, self.base, self.position, self.base_banks)
            self._tables = tables.tolist()
            self._banks = [tuple(pair) for pair in banks.tolist()]
            self._stale = False

    def count_gray(self):
        count = self._edge * self._pulses + bisect.bisect_right(self._prescaler, self._phase)
        return prescaler_gray(count % COUNT_MODULUS)


# The ramp

@dataclass(frozen=True)
class Loss:
    """A loss of lock: the REF rise at which `locked` fell, the temperature and the leg of the
    ramp (out or back), what lock detection saw, and the band and integral word there. relock is
    the REF rise of the next lock, None when the logic did not lock again."""
    cycle: int
    temp: float
    leg: str
    cause: str
    band: int
    word: int
    relock: Optional[int] = None
    relock_band: Optional[int] = None
    relock_word: Optional[int] = None


@dataclass(frozen=True)
class Ramp:
    """One run: locked at `start` C from power-up, held for DWELL cycles, ramped to `turn` C and
    back at `rate` C per ms, and held again. word_low and word_high are the integral word's
    extremes over the locked stretch from the first lock to the first loss (or the end)."""
    ratio: int
    start: float
    turn: float
    rate: float
    cycles: int
    lock_cycles: Optional[int]
    band: Optional[int]
    word: Optional[int]
    word_low: Optional[int]
    word_high: Optional[int]
    losses: tuple
    parked: bool

    @property
    def held(self):
        return self.lock_cycles is not None and not self.losses and not self.parked


def profile(start, turn, rate, locked_at, dwell=DWELL):
    """(REF rise, temperature) marks: `start` until the lock plus dwell, a linear ramp to `turn` at
    `rate` C per ms, a linear ramp back, and a dwell."""
    if not rate > 0:
        raise ValueError(f"the rate must be positive, got {rate!r}")
    ramp = max(1, round(abs(turn - start) / rate * 1e-3 / PERIOD))
    begin = locked_at + dwell
    marks = np.array([0, begin, begin + ramp, begin + 2 * ramp, begin + 2 * ramp + dwell], dtype=np.int64)
    temps = np.array([start, start, turn, start, start], dtype=float)
    return marks, temps


def ramp(found, drift, ratio, start, turn, rate=RATE, phase=0, fast=True, dwell=DWELL):
    """Cold start at `start` C through the logic's own sequence, then the ramp of profile().
    fast=False clocks the logic's Python reference through the whole run, for checking the kernel."""
    if isinstance(found, (str, Path)):
        found = fitting.load(found)
    chosen = DriftingPlant(found, drift, ratio, coldstart.start_phase(phase), start)
    drift.check(turn)
    logic = DpllLogic()
    thresholds = np.array(chosen._thresholds)
    sample = {"q": 0, "lead": 0, "count_gray": 0}
    marks, temps = np.array([0, 1], dtype=np.int64), np.array([start, start], dtype=float)
    stop = coldstart.RESET_CYCLES + coldstart.MOST_CYCLES
    losses, first, stretch = [], None, None
    was_locked = False
    cycle = 0
    while cycle < stop:
        # logic's own sequence
        released = cycle - coldstart.RESET_CYCLES
        write = released == 0
        before = logic.integral >> 16
        outputs = logic.clock(q=sample["q"], lead=sample["lead"], count_gray=sample["count_gray"],
                              reg_address=coldstart.CONTROL, reg_write_data=ratio if write else 0,
                              reg_write=int(write), rst_n=int(released >= 0))
        if outputs["state"] == steps.PARKED:
            return _result(ratio, start, turn, rate, marks, first, stretch, losses, True)
        locked = released >= 0 and bool(outputs["locked"])
        whole = outputs["integral"] >> 16

        # lock, loss and relock
        if locked and not was_locked:
            if first is None:
                first = (released, outputs["band"], whole)
                stretch = [whole, whole]
                marks, temps = profile(start, turn, rate, cycle, dwell)
                stop = int(marks[-1])
            else:
                losses[-1] = replace(losses[-1], relock=cycle, relock_band=outputs["band"], relock_word=whole)
        elif was_locked and not locked:
            cause = CAUSES[WORD_AT_END] if before <= WORD_LOW or before >= WORD_HIGH else CAUSES[ERROR_AT_END]
            leg = "out" if cycle < marks[2] else "back"
            losses.append(Loss(cycle, float(_temperature(cycle, marks, temps)), leg, cause, outputs["band"], before))
        if locked and not losses:
            stretch = [min(stretch[0], whole), max(stretch[1], whole)]
        was_locked = locked
        if losses and losses[-1].relock is None and cycle - losses[-1].cycle > RELOCK_CYCLES:
            break

        # ring and divider to the next rise
        chosen.set_temperature(float(_temperature(cycle, marks, temps)))
        sample = chosen.cycle(outputs["band"], coldstart.dac_word(outputs), outputs["p"])
        cycle += 1
        if not (fast and locked):
            continue

        # locked: the kernel runs until the rise that would lose lock, and hands its state back
        band = outputs["band"]
        cause, cycle, integral, accumulator, end_run, ones, lead, edge, phase_now, since, low, high = _track(
            cycle, stop, marks, temps, chosen.ends, chosen.drift.low, chosen.drift.high, chosen.low_reference,
            chosen.high_reference, chosen.base[band], chosen.position, chosen.base_banks[band], band, thresholds,
            ratio, outputs["loop_kp"], outputs["loop_ki"], logic.integral, logic.accumulator,
            logic.detector.end_run, sample["ones"], sample["tau"] > 0, chosen._edge, chosen._phase, chosen._since)
        if not losses:
            stretch = [min(stretch[0], int(low)), max(stretch[1], int(high))]
        logic.integral, logic.accumulator, logic.detector.end_run = int(integral), int(accumulator), int(end_run)
        chosen._edge, chosen._phase, chosen._since, chosen.cycles = int(edge), float(phase_now), float(since), cycle
        sample = {"q": (1 << int(ones)) - 1, "lead": int(lead), "count_gray": chosen.count_gray(),
                  "ones": int(ones), "tau": 1.0 if lead else -1.0}
    return _result(ratio, start, turn, rate, marks, first, stretch, losses, False)


def _result(ratio, start, turn, rate, marks, first, stretch, losses, parked):
    lock_cycles, band, word = first if first is not None else (None, None, None)
    low, high = stretch if stretch is not None else (None, None)
    return Ramp(ratio, start, turn, rate, int(marks[-1]), lock_cycles, band, word, low, high, tuple(losses), parked)


# By hand

def describe(result):
    """One run in a line."""
    line = f"N {result.ratio:2d}, {result.start:g} to {result.turn:g} C and back: "
    if result.lock_cycles is None:
        return line + ("parked before lock" if result.parked else "no lock at the start temperature")
    line += (f"locked in band {result.band} at word {result.word}, word {result.word_low} to {result.word_high} "
             "while first locked; ")
    if result.held:
        return line + "lock held"
    for number, loss in enumerate(result.losses):
        line += (f"{'; ' if number else ''}lost at {loss.temp:.1f} C on the way {loss.leg} ({loss.cause}, "
                 f"band {loss.band}, word {loss.word})")
        if loss.relock is not None:
            line += (f", relocked in band {loss.relock_band} at word {loss.relock_word} "
                     f"after {loss.relock - loss.cycle} cycles")
        else:
            line += ", not relocked"
    return line + ("; parked" if result.parked else "")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakea.ramp")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect", help="a drift record from two osc runs at the temperature ends")
    gather.add_argument("cold")
    gather.add_argument("hot")
    gather.add_argument("--commit", required=True)
    gather.add_argument("--spice-tree", required=True)
    gather.add_argument("--date", required=True)
    gather.add_argument("--output", required=True)
    sweep = commands.add_parser("run", help="every ratio in both directions")
    sweep.add_argument("fit")
    sweep.add_argument("drift")
    sweep.add_argument("--rate", type=float, default=RATE)
    sweep.add_argument("--ratios", type=int, nargs="+", default=list(range(12, 25)))
    options = parser.parse_args(arguments)

    if options.command == "collect":
        record = collect(options.cold, options.hot, options.commit, options.spice_tree, options.date)
        lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in record.items() if key != "ends"]
        lines.append(' "ends": [\n' + ",\n".join(f"  {json.dumps(end)}" for end in record["ends"]) + "\n ]")
        Path(options.output).write_text("{\n" + ",\n".join(lines) + "\n}\n")
        load(options.output)
        return 0

    found = fitting.load(options.fit)
    drift = load(options.drift)
    print(f"# fit {found.corner} at {found.temp:g} C, drift {drift.corner} at {drift.vdd:g} V and "
          f"R x{drift.res_scale:g}, {options.rate:g} C per ms")
    for start, turn in ((COLD, HOT), (HOT, COLD)):
        for ratio in options.ratios:
            print(describe(ramp(found, drift, ratio, start, turn, rate=options.rate)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
