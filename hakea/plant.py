"""Ring, divider, prescaler count and TDC around the loop logic, one REF period at a time, from a fitted set."""

import bisect
import math
import numbers
from pathlib import Path

from hakea import fit as fitting
from hakea.logic.count import COUNT_MASK, gray

F_REF = 250e6
PERIOD = 1 / F_REF
RATIOS = range(12, 25)
CODES = 1024
MID_CODE = 512
P_CODES = 128
COUNT_MODULUS = COUNT_MASK + 1
DRAWS = ("nominal", "worst")


def prescaler_edges(ratio):
    """Ring cycles from a DIV edge to each prescaler edge of its period. N = 4M + S: the first S
    prescaler cycles are 5 ring cycles long, the other M - S are 4, and the last edge is DIV's."""
    pulses, long = divmod(ratio, 4)
    return tuple(5 * min(i, long) + 4 * max(i - long, 0) for i in range(1, pulses + 1))


def _whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, got {value!r}")
    return int(value)


def _finite(value, name):
    if isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


class Plant:
    """The analog side of the loop as hakea.model runs it, stepped by the logic one REF period at
    a time.

    REF rise k is at k*T. DIV edge 0 is start_phase after REF rise 0 (negative: before it) and
    DIV edge j falls where the ring has run j*N cycles since. The ring runs through every period
    at the frequency of the codes in force, which before REF rise 0 are those of the first cycle.
    There is no noise yet, so every edge falls exactly where the tables put it.
    """

    def __init__(self, fit, ratio, start_phase, draw="nominal"):
        if isinstance(fit, (str, Path)):
            fit = fitting.load(fit)
        if not isinstance(fit, fitting.Fit):
            raise ValueError(f"fit must be a fitted set or the path of its file, got {type(fit).__name__}")
        self.fit = fit
        self.ratio = _whole(ratio, "ratio", RATIOS.start, RATIOS.stop - 1)
        self.start_phase = _finite(start_phase, "start_phase")
        if abs(self.start_phase) >= PERIOD / 2:
            raise ValueError(f"start_phase must be within half a REF period, got {self.start_phase!r}")
        if draw not in DRAWS:
            raise ValueError(f"draw must be one of {DRAWS}, got {draw!r}")
        self.draw = draw

        # tables
        self._fitted = [[float(hz) for hz in fitting.oscillator_table(fit, band, draw)] for band in range(fitting.BANDS)]
        self._fitted_banks = [fitting.proportional_banks(fit, band) for band in range(fitting.BANDS)]
        self._tables = [list(table) for table in self._fitted]
        self._banks = list(self._fitted_banks)
        self._thresholds = [float(threshold) for threshold in fitting.thresholds(fit)]
        self._prescaler = prescaler_edges(self.ratio)[:-1]
        self._pulses = len(self._prescaler) + 1

        # state at REF rise k: the last DIV edge at or before it, and the ring's phase and the time since that edge
        self.cycles = 0
        self._edge = None
        self._phase = 0.0
        self._since = 0.0

    def set_residue(self, band, residue):
        """Scales a band so that mid code runs at N * f_ref * (1 + residue). Its proportional
        banks scale with it, as a ring's gains follow its frequency. The scale is taken from the
        fitted table every time, so calls do not compound."""
        band = _whole(band, "band", 0, fitting.BANDS - 1)
        residue = _finite(residue, "residue")
        if residue <= -1:
            raise ValueError(f"residue must be above -1, got {residue!r}")
        target = self.ratio * F_REF * (1 + residue)
        scale = target / self._fitted[band][MID_CODE]
        table = [hz * scale for hz in self._fitted[band]]
        table[MID_CODE] = target
        self._tables[band] = table
        add, remove = self._fitted_banks[band]
        self._banks[band] = (add * scale, remove * scale)

    def ref_time(self, k=None):
        """Time of REF rise k, by default of the rise whose sample the next cycle() returns."""
        return (self.cycles if k is None else k) * PERIOD

    def frequency(self, band, word, p):
        """The ring's frequency in Hz with these codes: the band's table at the integral word, plus
        the gain of the proportional bank that the sign of p selects (p[6] set removes load)."""
        band = _whole(band, "band", 0, fitting.BANDS - 1)
        word = _whole(word, "word", 0, CODES - 1)
        p = _whole(p, "p", 0, P_CODES - 1)
        add, remove = self._banks[band]
        magnitude = p & 63
        if p & 64:
            hz = self._tables[band][word] - remove * magnitude
        else:
            hz = self._tables[band][word] + add * magnitude
        if not hz > 0:
            raise ValueError(f"the ring stops at band {band}, word {word}, p {p}")
        return hz

    def cycle(self, band, word, p):
        """TDC sample k and the prescaler count at REF rise k+1, with band, word and p in force
        from REF rise k to k+1.

        The sample compares REF rise k with the nearer of the DIV edges either side of it, so a
        cycle slip shows up as a change of edge. When the next edge comes after REF rise k+1, its
        time is extrapolated at this period's frequency, which only matters for which edge is nearer.
        """
        frequency = self.frequency(band, word, p)
        ratio = self.ratio
        if self._edge is None:
            edge, self._phase = divmod(-frequency * self.start_phase, ratio)
            self._edge = int(edge)
            self._since = self._phase / frequency

        # sample k
        behind = self._since
        ahead = (ratio - self._phase) / frequency
        if behind <= ahead:
            tau, edge = behind, self._edge
        else:
            tau, edge = -ahead, self._edge + 1
        ones = bisect.bisect_right(self._thresholds, tau)

        # ring and divider to REF rise k+1
        end = self._phase + frequency / F_REF
        passed, phase = divmod(end, ratio)
        if passed:
            self._edge += int(passed)
            self._phase = phase
            self._since = self._phase / frequency
        else:
            self._phase = end
            self._since += PERIOD
        self.cycles += 1

        # prescaler count at REF rise k+1
        count = self._edge * self._pulses + bisect.bisect_right(self._prescaler, self._phase)
        count %= COUNT_MODULUS
        return {"q": (1 << ones) - 1, "lead": 1 if tau > 0 else 0, "count_gray": gray(count), "count": count,
                "tau": tau, "ones": ones, "edge": edge, "frequency": frequency}
