"""Bit-exact references of the frequency-count path: prescaler_counter, count_sync, freq_count, band_search and freq_lock."""

COUNT_BITS = 12
COUNT_MASK = (1 << COUNT_BITS) - 1
PRESCALER_BITS = 4
PRESCALER_MASK = (1 << PRESCALER_BITS) - 1
SETTLE = 4
WINDOW = 64


def _check(name, value, low, high):
    if not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} = {value!r} is outside {low}..{high}")
    return value


def gray(value):
    _check("value", value, 0, COUNT_MASK)
    return value ^ (value >> 1)


def prescaler_gray(count):
    """The prescaler counter's Gray output after `count` prescaler cycles since its reset."""
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"count = {count!r} is not a count of cycles")
    return gray(count & PRESCALER_MASK)


def ungray(code):
    value = _check("code", code, 0, COUNT_MASK)
    shifted = code >> 1
    while shifted:
        value ^= shifted
        shifted >>= 1
    return value


class PrescalerCounter:
    """Gray-coded count of prescaler cycles modulo 16, one call of clock() per prescaler rising edge."""

    OUTPUTS = ("count_gray",)

    def __init__(self):
        self.reset()

    def reset(self):
        self.count = 0
        self.count_gray = 0
        return self.outputs()

    def outputs(self):
        return {"count_gray": self.count_gray}

    def clock(self):
        self.count = (self.count + 1) & PRESCALER_MASK
        self.count_gray = gray(self.count)
        return self.outputs()


class CountSync:
    """Two synchronising flops on the Gray count modulo 16, then the registered 12-bit count, which
    takes the new low bits and carries into the high ones when they fall below the old."""

    OUTPUTS = ("count",)

    def __init__(self):
        self.reset()

    def reset(self):
        self.capture = 0
        self.stable = 0
        self.count = 0
        return self.outputs()

    def outputs(self):
        return {"count": self.count}

    def clock(self, count_gray, rst_n=1):
        _check("count_gray", count_gray, 0, PRESCALER_MASK)
        _check("rst_n", rst_n, 0, 1)
        if not rst_n:
            return self.reset()
        low = ungray(self.stable)
        high = (self.count >> PRESCALER_BITS) + int(low < (self.count & PRESCALER_MASK))
        self.count = (high << PRESCALER_BITS | low) & COUNT_MASK
        self.stable = self.capture
        self.capture = count_gray
        return self.outputs()


class FreqCount:
    """Prescaler cycles over 64 REF cycles, taken SETTLE edges after start, against the target."""

    OUTPUTS = ("busy", "done", "measured", "faster", "distance")

    def __init__(self):
        self.reset()

    def reset(self):
        self.busy = 0
        self.done = 0
        self.timer = 0
        self.first = 0
        self.measured = 0
        self.faster = 0
        self.distance = 0
        return self.outputs()

    def outputs(self):
        return {name: getattr(self, name) for name in self.OUTPUTS}

    def clock(self, start, count, target, rst_n=1):
        _check("start", start, 0, 1)
        _check("count", count, 0, COUNT_MASK)
        _check("target", target, 0, 511)
        _check("rst_n", rst_n, 0, 1)
        if not rst_n:
            return self.reset()

        self.done = 0
        if start:
            self.busy = 1
            self.timer = 0
        elif self.busy:
            timer = self.timer
            self.timer = (timer + 1) & 0x7F
            if timer == SETTLE - 1:
                self.first = count
            if timer == SETTLE + WINDOW - 1:
                difference = (count - self.first) & COUNT_MASK
                self.busy = 0
                self.done = 1
                self.measured = difference
                self.faster = int(difference >= target)
                self.distance = difference - target if self.faster else target - difference
        return self.outputs()


class _BinarySearch:
    """Search over BITS bits by frequency count, ending on the nearer of the two bracketing codes."""

    BITS = 4
    CODE = "code"
    OUTPUTS = ()

    def __init__(self):
        self.reset()

    def reset(self):
        self.measure_start = 0
        self.code = 1 << (self.BITS - 1)
        self.busy = 0
        self.done = 0
        self._clear()
        self.step = 0
        return self.outputs()

    def _clear(self):
        self.low = 0
        self.low_measured = 0
        self.low_distance = 0
        self.upper = 1 << self.BITS
        self.upper_distance = 0

    def outputs(self):
        return {name: self.code if name == self.CODE else getattr(self, name) for name in self.OUTPUTS}

    def _keeps_low(self, faster, distance):
        raise NotImplementedError

    def _finish(self, target, distance):
        pass

    def clock(self, start, target, measure_done, measure_faster, measure_distance, rst_n=1):
        _check("start", start, 0, 1)
        _check("target", target, 0, 511)
        _check("measure_done", measure_done, 0, 1)
        _check("measure_faster", measure_faster, 0, 1)
        _check("measure_distance", measure_distance, 0, COUNT_MASK)
        _check("rst_n", rst_n, 0, 1)
        if not rst_n:
            return self.reset()

        if start:
            self.measure_start = 1
            self.code = 1 << (self.BITS - 1)
            self.busy = 1
            self.done = 0
            self._clear()
            self.step = 1 << (self.BITS - 1)
            return self.outputs()

        result = self.busy and not self.measure_start and measure_done
        self.measure_start = 0
        self.done = 0
        if not result:
            return self.outputs()

        # trial outcome, code 0 always as low
        if self._keeps_low(measure_faster, measure_distance) or self.step == 0:
            self.low, self.low_measured, self.low_distance = self.code, 1, measure_distance
        else:
            self.upper, self.upper_distance = self.code, measure_distance
        self.step >>= 1

        # next trial or the nearer code
        if self.step or not self.low_measured:
            self.code = self.low | self.step
            self.measure_start = 1
        else:
            take_upper = self.upper < (1 << self.BITS) and self.upper_distance < self.low_distance
            self.code = self.upper if take_upper else self.low
            self.busy = 0
            self.done = 1
            self._finish(target, self.upper_distance if take_upper else self.low_distance)
        return self.outputs()


class BandSearch(_BinarySearch):
    """Band search: low is the slowest band at or above target, upper the fastest below it."""

    BITS = 4
    CODE = "band"
    OUTPUTS = ("measure_start", "band", "busy", "done")

    def _keeps_low(self, faster, distance):
        return faster


class FreqLock(_BinarySearch):
    """Unary-code search: low is the highest code not faster than target, upper the lowest faster."""

    BITS = 5
    CODE = "u"
    OUTPUTS = ("measure_start", "u", "busy", "done", "distance", "out_of_range")

    def reset(self):
        self.distance = 0
        self.out_of_range = 0
        return super().reset()

    def _keeps_low(self, faster, distance):
        return not faster or distance == 0

    def _finish(self, target, distance):
        self.distance = distance
        self.out_of_range = int(distance * 32 > target)
