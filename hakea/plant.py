"""Ring, divider, prescaler count and TDC around the loop logic, one REF period at a time, from a fitted set."""

import bisect
import math
import numbers
from pathlib import Path

from hakea import fit as fitting
from hakea import model
from hakea.logic.count import COUNT_MASK, prescaler_gray

F_REF = 250e6
PERIOD = 1 / F_REF
RATIOS = range(12, 25)
CODES = 1024
MID_CODE = 512
P_CODES = 128
COUNT_MODULUS = COUNT_MASK + 1
DRAWS = ("nominal", "worst")
NOISE_BLOCK = 1024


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

    REF rise k is at k*T plus its jitter, and DIV edge 0 is start_phase after REF rise 0
    (negative: before it). DIV edge j falls where the ring has run j*N cycles since. The ring
    runs through every period at the frequency of the codes in force, which before REF rise 0
    are those of the first cycle.

    Noise has the meaning it has in hakea.model.run and comes from the same draws: each REF edge
    moves by its jitter, each TDC threshold by its own noise at each sample, and after each ring
    period the ring's phase stands still for that period's jitter, which moves every later edge.
    It is drawn from `seed` in blocks of NOISE_BLOCK REF cycles as the run goes on, so a shaped
    source holds nothing below about 250 kHz, as in a model run of that length. With noise None
    every edge falls exactly where the tables put it.
    """

    def __init__(self, fit, ratio, start_phase, draw="nominal", noise=None, seed=0, thresholds=None):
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
        if noise is not None and not isinstance(noise, model.Noise):
            raise ValueError(f"noise must be a model.Noise or None, got {type(noise).__name__}")
        self.noise = noise
        self.seed = _whole(seed, "seed", 0, 2 ** 63 - 1)

        # tables
        self._fitted = [[float(hz) for hz in fitting.oscillator_table(fit, band, draw)] for band in range(fitting.BANDS)]
        self._fitted_rings = [fitting.ring(fit, band, draw) for band in range(fitting.BANDS)]
        self._fitted_banks = [(ring.proportional_hz, ring.removal_hz) for ring in self._fitted_rings]
        self._tables = [list(table) for table in self._fitted]
        self._rings = list(self._fitted_rings)
        if thresholds is None:
            thresholds = fitting.thresholds(fit)
        thresholds = [float(threshold) for threshold in thresholds]
        if (len(thresholds) != fitting.THRESHOLDS or not all(math.isfinite(value) for value in thresholds)
                or any(after <= before for before, after in zip(thresholds, thresholds[1:]))):
            raise ValueError(f"the TDC needs {fitting.THRESHOLDS} finite, rising thresholds")
        self._thresholds = thresholds
        self._prescaler = prescaler_edges(self.ratio)[:-1]
        self._pulses = len(self._prescaler) + 1

        # noise drawn so far: REF edge offsets, threshold noise by sample, ring period jitter
        self._ref, self._threshold_noise, self._ring, self._blocks = [], [], [], 0

        # state at REF rise k: the last DIV edge at or before it, the ring's phase and the time
        # since that edge, the stall still to run after it, and the next ring period's jitter
        self.cycles = 0
        self._edge = None
        self._phase = 0.0
        self._since = 0.0
        self._stall = 0.0
        self._period = 0

    def _more_noise(self):
        # a power of two keeps the shaped sources' FFTs short, and twice N a cycle is more than
        # any band runs
        periods = 1 << (2 * self.ratio * NOISE_BLOCK - 1).bit_length()
        ref, threshold_noise, ring = model.draw(self.noise, self.ratio, NOISE_BLOCK, periods, (self.seed, self._blocks))
        self._ref += ref.tolist()
        self._threshold_noise += list(threshold_noise)
        self._ring += ring.tolist()
        self._blocks += 1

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
        ring = self._fitted_rings[band]
        self._rings[band] = model.Oscillator(table, ring.proportional_hz * scale, ring.removal_hz * scale,
                                             ring.table * scale)

    def ref_time(self, k=None):
        """Time of REF rise k, by default of the rise whose sample the next cycle() returns."""
        k = self.cycles if k is None else k
        if self.noise is None:
            return k * PERIOD
        while k >= len(self._ref):
            self._more_noise()
        return k * PERIOD + self._ref[k]

    def frequency(self, band, word, p):
        """The ring's frequency in Hz with these codes: the band's table at the integral word, plus
        the proportional DAC's offset at p in the bank that its sign selects (p[6] set removes load)."""
        band = _whole(band, "band", 0, fitting.BANDS - 1)
        word = _whole(word, "word", 0, CODES - 1)
        p = _whole(p, "p", 0, P_CODES - 1)
        magnitude = p & 63
        signed = -magnitude if p & 64 else magnitude
        hz = self._tables[band][word] + float(self._rings[band].table[model.P_MAGNITUDE + signed])
        if not hz > 0:
            raise ValueError(f"the ring stops at band {band}, word {word}, p {p}")
        return hz

    def gains(self, band, integral):
        """The ring's true gains where the loop rests: Hz per integral LSB between the two codes
        that the integral register (10.16) dithers on, and the proportional DAC's Hz per code
        through p = +-8, both positive and with any residue applied."""
        band = _whole(band, "band", 0, fitting.BANDS - 1)
        word = min(_whole(integral, "integral", 0, (CODES << 16) - 1) >> 16, CODES - 2)
        table = self._tables[band]
        return table[word + 1] - table[word], abs(self._rings[band].small_signal_hz())

    def oscillator(self, band):
        """The model's ring in a band as this plant has it, residue included."""
        band = _whole(band, "band", 0, fitting.BANDS - 1)
        return self._rings[band]

    def _jitter(self, count):
        """The next `count` ring periods' jitter, summed."""
        if self.noise is None or count <= 0:
            return 0.0
        while self._period + count > len(self._ring):
            self._more_noise()
        return math.fsum(self._ring[self._period:self._period + count])

    def cycle(self, band, word, p):
        """TDC sample k and the prescaler count at REF rise k+1, with band, word and p in force
        from REF rise k to k+1.

        The sample compares REF rise k with the nearer of the DIV edges either side of it, so a
        cycle slip shows up as a change of edge. When the next edge comes after REF rise k+1, its
        time is extrapolated at this period's frequency, which only matters for which edge is nearer.
        """
        frequency = self.frequency(band, word, p)
        ratio = self.ratio
        k = self.cycles
        noisy = self.noise is not None
        while noisy and k + 1 >= len(self._ref):
            self._more_noise()
        if self._edge is None:
            edge, self._phase = divmod(-frequency * self.start_phase, ratio)
            self._edge = int(edge)
            self._since = self._phase / frequency

        # sample k
        behind = self._since
        ahead = (ratio - self._phase) / frequency + self._stall + self._jitter(ratio - 1 - int(self._phase))
        if behind <= ahead:
            tau, edge = behind, self._edge
        else:
            tau, edge = -ahead, self._edge + 1
        if not noisy:
            ones = bisect.bisect_right(self._thresholds, tau)
            q = (1 << ones) - 1
        else:
            bits = [threshold + noise <= tau for threshold, noise in zip(self._thresholds, self._threshold_noise[k])]
            q = sum(1 << j for j, bit in enumerate(bits) if bit)
            ones = sum(bits)

        # ring and divider to REF rise k+1, the phase standing still after each ring period
        length = PERIOD
        end = self._phase + frequency / F_REF
        if noisy:
            moved = self._ref[k + 1] - self._ref[k]
            length += moved
            end += frequency * (moved - self._stall)
            self._stall = 0.0
            since_edge = 0.0
            following = int(self._phase) + 1
            while end >= following:
                if self._period >= len(self._ring):
                    self._more_noise()
                stall = self._ring[self._period]
                self._period += 1
                end -= frequency * stall
                if following % ratio == 0:
                    since_edge = 0.0
                since_edge += stall
                if end < following:
                    # this period's stall runs on past REF rise k+1
                    self._stall = (following - end) / frequency
                    end = following
                    break
                following += 1
        passed, phase = divmod(end, ratio)
        if passed:
            self._edge += int(passed)
            self._phase = phase
            self._since = self._phase / frequency
            if noisy:
                self._since += since_edge - self._stall
        else:
            self._phase = end
            self._since += length
        self.cycles += 1

        # prescaler count at REF rise k+1
        count = self._edge * self._pulses + bisect.bisect_right(self._prescaler, self._phase)
        count %= COUNT_MODULUS
        return {"q": q, "lead": 1 if tau > 0 else 0, "count_gray": prescaler_gray(count), "count": count,
                "tau": tau, "ones": ones, "edge": edge, "frequency": frequency}
