"""Bit-exact reference of rtl/gain_trim.sv and rtl/divider_seq.sv."""

# states
IDLE, MOVE, WAIT, DECIDE, CORRECT, FINISH = range(6)

# divider jobs
NONE, SLOPE, SHIFT, GAIN_INTEGRAL, KI, GAIN_PROPORTIONAL, KP, THIRD_SLOPE = range(8)

# end of the TDC's range a move started from
NOWHERE, TOP, BOTTOM = range(3)

# how far a step may still grow: freely, only when the phase crawls, or not at all
FREE, HELD, STEEP_CAP = range(3)

# fail causes
STEEP = 1
FLAT = 2
WRONG_SIGN = 3

# cycle and move limits
SETTLE_CYCLES = 3
RAMP_CYCLES = 96
LEAST_CYCLES = 24
MOVE_LIMIT = 7

# A step is given up as too flat when it moves the phase fewer than FLAT_CODES in FLAT_CYCLES
FLAT_CYCLES = 24
FLAT_CODES = 7
CRAWL_CODES = 3
PAIR_CODES = 13
PAIR_PRODUCT = 360

# formats: slopes in 2^-20 LSB a cycle, gains in 2^-16, steps in half codes, lock word shifts in
# 2^-10 codes
SLOPE_FRACTION = 20
ENOUGH = 1 << (SLOPE_FRACTION - 1)
FLOOR = 1 << (SLOPE_FRACTION - 2)
WORD_TOP = 1023
INTEGRAL_STEP = 2
PROPORTIONAL_LIMIT = 126
SHIFT_TOP = 4095
DRIFT_TOP = (1 << 30) - 1

# Kp*16 = 1.152/g_p and Ki*65536 = 73.728/g_i, with 1.152 = 144/125 and 73.728 = 9216/125
KP_NUMERATOR = 2 * 144 << 16
KI_NUMERATOR = 2 * 9216 << 16

DIVIDEND_BITS = 42
DIVISOR_BITS = 24
QUOTIENT_BITS = 21
DIVIDER_STAGES = 3

INPUTS = {"start": 1, "error": 5, "word0": 10, "fraction0": 16}
OUTPUTS = ("busy", "done", "fail", "hold_word", "hold_p", "kp_code", "ki_code", "g_p", "g_i", "fail_cause")


def _check(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} = {value!r} is outside {low}..{high}")
    return value


def _wrap(value, bits):
    """Two's complement value of the low `bits` bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class SequentialDivider:
    """Restoring divider, DIVIDER_STAGES quotient bits a clock: floor(dividend / divisor), all ones
    when the quotient does not fit."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.busy = 0
        self.done = 0
        self.quotient = 0
        self.remainder = 0
        self.low = 0
        self.divisor = 0
        self.overflow = 0
        self.count = 0
        return self.outputs()

    def outputs(self):
        return {"busy": self.busy, "done": self.done, "quotient": self.quotient}

    def clock(self, start, dividend, divisor, rst_n=1):
        if not rst_n:
            return self.reset()
        self.done = 0
        if start and not self.busy:
            high = (dividend & ((1 << DIVIDEND_BITS) - 1)) >> QUOTIENT_BITS
            divisor &= (1 << DIVISOR_BITS) - 1
            self.remainder = high & ((1 << DIVISOR_BITS) - 1)
            self.low = dividend & ((1 << QUOTIENT_BITS) - 1)
            self.divisor = divisor
            self.overflow = int(high >= divisor)
            self.count = QUOTIENT_BITS // DIVIDER_STAGES
            self.busy = 1
        elif self.busy:
            if not self.overflow:
                for _ in range(DIVIDER_STAGES):
                    trial = (self.remainder << 1) | (self.low >> (QUOTIENT_BITS - 1))
                    bit = int(trial >= self.divisor)
                    self.remainder = (trial - self.divisor if bit else trial) & ((1 << DIVISOR_BITS) - 1)
                    self.low = ((self.low << 1) | bit) & ((1 << QUOTIENT_BITS) - 1)
            self.count -= 1
            if self.count == 0:
                self.busy = 0
                self.done = 1
                self.quotient = (1 << QUOTIENT_BITS) - 1 if self.overflow else self.low
        return self.outputs()


def slope_operands(count, sum_e, sum_ke):
    """(negative, dividend, divisor) that give round(|slope| * 2^20) for a ramp of `count` codes
    with sums e and k*e, k from 0: slope = (12*sum_ke - 6*(count-1)*sum_e) / (count^3 - count)."""
    numerator = _wrap(12 * sum_ke - 6 * (count - 1) * sum_e, 22)
    denominator = (count * count * count - count) & ((1 << 21) - 1)
    magnitude = abs(numerator)
    dividend = ((magnitude << (SLOPE_FRACTION + 1)) + denominator) & ((1 << DIVIDEND_BITS) - 1)
    return int(numerator < 0), dividend, denominator << 1


def gain_operands(difference, total):
    """round(difference / (8 * total)): a slope difference over the span between the two steps,
    `total` half codes, from 2^-20 to 2^-16."""
    return ((difference << 1) + (total << 3)) & ((1 << DIVIDEND_BITS) - 1), total << 4


def drift_sum(slope_slower, slope_faster, step_faster, step_slower):
    """The drift times the span of the two steps: slope_slower * step_faster + slope_faster *
    step_slower, in 2^-20 LSB a cycle times half codes."""
    return slope_slower * step_faster + slope_faster * step_slower


def moved_slope(second, first, third):
    """The second ramp's slope moved by half the change from the first to the third, where a drift
    linear in time has taken it by the third ramp."""
    return _wrap(second + ((third - first) >> 1), 22)


def shift_operands(drift, difference):
    """(negative, dividend, divisor) that give round(|drift / g| * 2^10), the move of the lock word
    in codes that cancels the drift, from drift_sum and the slope difference."""
    magnitude = min(abs(drift), DRIFT_TOP)
    return int(drift < 0), (magnitude << 11) + (difference << 1), difference << 2


def kp_operands(gain):
    return KP_NUMERATOR + 125 * gain, 250 * gain


def ki_operands(gain):
    return KI_NUMERATOR + 125 * gain, 250 * gain


def step_limit(word0):
    """Largest integral step in half codes that keeps every dithered code inside 0..1023, a power
    of two so that every integral step is one."""
    room = 2 * word0 if word0 < 512 else 2 * (1022 - word0) if word0 < WORD_TOP else 0
    return 1 << (room.bit_length() - 1) if room else 0


def first_proportional_step(total):
    """16 times the mean of the two integral steps that worked, as the proportional LSB is
    designed as 1/16 of the integral one."""
    return min(total << 3, PROPORTIONAL_LIMIT)


def halved(step, proportional):
    """Half a step, kept to whole codes on the proportional DAC."""
    return ((step >> 1) + 1) & ~1 if proportional else step >> 1


class GainTrim:
    """Open-loop trim of both DAC gains, one call of clock() per REF rising edge."""

    def __init__(self):
        self.divider = SequentialDivider()
        self.reset()

    def reset(self):
        self.state = IDLE
        self.busy = self.done = self.fail = self.fail_cause = 0
        self.hold_word = self.hold_p = 0
        self.kp_code = self.ki_code = self.g_p = self.g_i = 0
        self.word = self.fraction = self.dither = 0
        self.limit = self.step_faster = self.step_slower = 0
        self.proportional = self.faster = self.recording = self.origin = self.third = 0
        self.counter = self.start_code = self.count = self.sum_e = self.sum_ke = 0
        self.cap_faster = self.cap_slower = self.valid_faster = self.valid_slower = 0
        self.count_faster = self.count_slower = 0
        self.turned = self.moves = 0
        self.saved = self.total = self.difference = 0
        self.slope_faster = self.slope_slower = self.negative = self.pending_faster = 0
        self.job = NONE
        self.divide = self.dividend = self.divisor = 0
        self.divider.reset()
        return self.outputs()

    def outputs(self):
        return {name: getattr(self, name) for name in OUTPUTS}

    @property
    def step(self):
        """Step of the move under way, in half codes."""
        return self.step_faster if self.faster else self.step_slower

    def clock(self, start, error, word0, fraction0, rst_n=1):
        """Outputs after the edge, from the inputs just before it (error signed, -16..15)."""
        _check("start", start, 0, 1)
        _check("error", error, -16, 15)
        _check("word0", word0, 0, WORD_TOP)
        _check("fraction0", fraction0, 0, 0xFFFF)
        _check("rst_n", rst_n, 0, 1)
        if not rst_n:
            return self.reset()

        old = dict(vars(self))
        old.pop("divider")
        divided = self.divider.outputs()
        self._next(old, divided, start, error, word0, fraction0)
        self.divider.clock(old["divide"], old["dividend"], old["divisor"])
        return self.outputs()

    # next state, from the registers `r` and the divider's outputs before the edge

    def _next(self, r, divided, start, e, word0, fraction0):
        side = TOP if e >= 8 else BOTTOM if e <= -8 else NOWHERE
        self.done = 0
        self.divide = 0

        # divider results
        if divided["done"]:
            quotient = divided["quotient"]
            gain = min(quotient, 0xFFFF)
            job = r["job"]
            self.job = NONE
            if job == SLOPE:
                slope = -quotient if r["negative"] else quotient
                if r["pending_faster"]:
                    self.slope_faster = slope
                else:
                    self.slope_slower = slope
            elif job == THIRD_SLOPE:
                slope = -quotient if r["negative"] else quotient
                if r["pending_faster"]:
                    self.slope_faster = slope
                    self.slope_slower = moved_slope(r["slope_slower"], r["slope_faster"], slope)
                else:
                    self.slope_slower = slope
                    self.slope_faster = moved_slope(r["slope_faster"], r["slope_slower"], slope)
            elif job == SHIFT:
                shift = min(quotient, SHIFT_TOP) << 6
                lock = (r["word"] << 16 | r["fraction"]) + (-shift if r["negative"] else shift)
                lock = min(max(lock, 0), (WORD_TOP << 16) | 0xFFFF)
                self.word, self.fraction = lock >> 16, lock & 0xFFFF
            elif job == GAIN_INTEGRAL:
                self.g_i = gain
                self._divide(KI, *ki_operands(gain))
            elif job == KI:
                self.ki_code = gain
            elif job == GAIN_PROPORTIONAL:
                self.g_p = gain
                self._divide(KP, *kp_operands(gain))
            elif job == KP:
                self.kp_code = min(quotient, 0xFF)

        # the move under way
        faster = r["faster"]
        step = r["step_faster"] if faster else r["step_slower"]
        cap = r["cap_faster"] if faster else r["cap_slower"]
        valid = r["valid_faster"] if faster else r["valid_slower"]
        other = r["step_slower"] if faster else r["step_faster"]
        other_cap = r["cap_slower"] if faster else r["cap_faster"]
        other_valid = r["valid_slower"] if faster else r["valid_faster"]
        other_count = r["count_slower"] if faster else r["count_faster"]

        state = r["state"]
        if state == IDLE:
            if start:
                limit = step_limit(word0)
                self.busy, self.fail, self.fail_cause = 1, 0, 0
                self.kp_code = self.ki_code = self.g_p = self.g_i = 0
                self.word, self.fraction, self.limit = word0, fraction0, limit
                self.proportional = self.saved = 0
                self._new_steps(INTEGRAL_STEP)
                if limit == 0:
                    self._fail(FLAT)
                else:
                    self._begin(e, side)

        elif state == MOVE:
            counter = r["counter"]
            if counter < SETTLE_CYCLES:
                self.counter = counter + 1
            elif counter == SETTLE_CYCLES + RAMP_CYCLES:
                # out of time
                if not r["recording"]:
                    self._turn(side)
                elif r["count"] >= LEAST_CYCLES:
                    self._record(r, other_valid, side)
                    if not other_valid:
                        # The ramp ran out of time short of the far end, so it carries on there
                        # unrecorded and the next ramp starts from an end.
                        self.recording = 0
                        self._restart()
                elif r["third"]:
                    self._drop_third()
                elif not r["turned"]:
                    self.turned = 1
                    self._turn(side)
                else:
                    self._fail(FLAT)
            elif side != NOWHERE and side != r["origin"]:
                # arrived at an end
                if r["third"] and r["count"] < LEAST_CYCLES:
                    self._drop_third()
                elif not r["recording"] or (r["origin"] == NOWHERE and r["count"] < LEAST_CYCLES):
                    self._turn(side)
                elif r["count"] < LEAST_CYCLES:
                    if r["saved"]:
                        self.state = DECIDE
                    elif step == (2 if r["proportional"] else 1):
                        self._fail(STEEP)
                    else:
                        self._new_step(faster, halved(step, r["proportional"]), STEEP_CAP)
                        if other >= step and other > (2 if r["proportional"] else 1):
                            self._new_step(1 - faster, halved(other, r["proportional"]),
                                           STEEP_CAP if other_cap == STEEP_CAP else HELD)
                        self._turn(side)
                else:
                    self._record(r, other_valid, side)
                    if not other_valid:
                        self._turn(side)
            else:
                if side != NOWHERE:
                    # The phase is still at, or flickering back to, the end it started from
                    self.count = self.sum_e = self.sum_ke = 0
                else:
                    self.sum_e = _wrap(r["sum_e"] + e, 11)
                    self.sum_ke = _wrap(r["sum_ke"] + r["count"] * e, 17)
                    self.count = r["count"] + 1
                if counter == SETTLE_CYCLES:
                    self.start_code = e
                self.counter = counter + 1

                # early look at the step
                if counter == SETTLE_CYCLES + FLAT_CYCLES and not valid:
                    travel = abs(e - r["start_code"])
                    if other_valid:
                        flat = PAIR_CODES - travel > 0 and other_count * (PAIR_CODES - travel) > PAIR_PRODUCT
                    else:
                        flat = travel < FLAT_CODES
                    grow = cap == FREE and flat or cap == HELD and travel < CRAWL_CODES
                    if grow and step < r["limit"]:
                        # The other step follows while both are free, to keep the two equal
                        self._new_step(faster, min(step << 1, r["limit"]), FREE)
                        if cap == FREE and other_cap == FREE and other < r["limit"]:
                            self._new_step(1 - faster, min(other << 1, r["limit"]), FREE)
                        self.recording = self.saved = 0
                        self._restart()
                    elif side != NOWHERE and not r["turned"]:
                        # Still at the end it started from with no larger step to try: the DAC
                        # may be the wrong way round, so we try the other direction before the
                        # phase runs far outside the range.
                        self.turned = 1
                        self._turn(side)

        elif state == WAIT:
            if self.job == NONE:
                self.state = DECIDE

        elif state == DECIDE:
            difference = _wrap(r["slope_slower"] - r["slope_faster"], 23)
            total = r["step_faster"] + r["step_slower"]
            if r["saved"]:
                difference, total = r["difference"], r["total"]
            self.saved = self.third = 0
            double_faster = r["cap_faster"] != STEEP_CAP and r["step_faster"] < r["limit"]
            double_slower = r["cap_slower"] != STEEP_CAP and r["step_slower"] < r["limit"]
            if abs(difference) < ENOUGH and not r["saved"] and double_faster and double_slower:
                self.saved, self.total, self.difference = 1, total, difference
                self._new_step(1, min(r["step_faster"] << 1, r["limit"]), FREE)
                self._new_step(0, min(r["step_slower"] << 1, r["limit"]), FREE)
                self._begin(e, side)
            elif abs(difference) < FLOOR:
                self._fail(FLAT)
            elif difference < 0:
                self._fail(WRONG_SIGN)
            elif r["proportional"]:
                self._divide(GAIN_PROPORTIONAL, *gain_operands(difference, total))
                self.state = FINISH
            elif r["saved"]:
                # slopes of a step given up, so the lock word is left as it is
                self._proportional(difference, total, e, side)
            else:
                # the RTL multiplies by these steps with shifts
                assert all(step & (step - 1) == 0 for step in (r["step_faster"], r["step_slower"]))
                self.total, self.difference = total, difference
                drift = drift_sum(r["slope_slower"], r["slope_faster"], r["step_faster"], r["step_slower"])
                self.negative, dividend, divisor = shift_operands(drift, difference)
                self._divide(SHIFT, dividend, divisor)
                self.state = CORRECT

        elif state == CORRECT:
            if self.job == NONE:
                self._proportional(r["difference"], r["total"], e, side)

        elif state == FINISH:
            if self.job == NONE:
                self.busy, self.done = 0, 1
                self.state = IDLE
                if r["fail"]:
                    self.kp_code = self.ki_code = 0

        # DAC settings
        if self.state == IDLE:
            self.hold_word, self.hold_p = word0, 0
        else:
            moving = self.state == MOVE
            offset = 0
            if moving and not self.proportional:
                offset = self.step_faster if self.faster else -self.step_slower
            target = (self.word << 16 | self.fraction) + (offset << 15)
            total = (0x8000 if state == IDLE else r["dither"]) + (target & 0xFFFF)
            self.dither = total & 0xFFFF
            self.hold_word = min((target >> 16) + (total >> 16), WORD_TOP)
            magnitude = self.step >> 1
            self.hold_p = (64 | magnitude if self.faster else magnitude) if moving and self.proportional else 0

    def _divide(self, job, dividend, divisor):
        assert self.job == NONE, "a division was started while another was running"
        self.job, self.divide, self.dividend, self.divisor = job, 1, dividend, divisor

    def _fail(self, cause):
        self.fail, self.fail_cause, self.state = 1, cause, FINISH

    def _new_steps(self, step):
        self.step_faster = self.step_slower = step
        self.cap_faster = self.cap_slower = self.valid_faster = self.valid_slower = 0
        self.turned = self.moves = 0

    def _new_step(self, faster, step, cap):
        if faster:
            self.step_faster, self.cap_faster, self.valid_faster = step, cap, 0
        else:
            self.step_slower, self.cap_slower, self.valid_slower = step, cap, 0
        self.turned = self.moves = 0

    def _restart(self):
        self.counter = self.count = self.sum_e = self.sum_ke = 0

    def _begin(self, error, side):
        """First move on new steps: a ramp away from the end the phase is at, or else a move to
        the nearer end."""
        self.state, self.origin = MOVE, side
        self.recording = int(side != NOWHERE)
        self.faster = int(side == TOP) if side != NOWHERE else int(error < 0)
        self._restart()

    def _proportional(self, difference, total, error, side):
        self._divide(GAIN_INTEGRAL, *gain_operands(difference, total))
        self.proportional, self.limit = 1, PROPORTIONAL_LIMIT
        self._new_steps(first_proportional_step(total))
        self._begin(error, side)

    def _turn(self, side):
        if self.moves == MOVE_LIMIT:
            self._fail(FLAT)
            return
        self.moves += 1
        self.state, self.origin, self.recording = MOVE, side, 1
        self.faster = 1 - self.faster
        self._restart()

    def _record(self, r, complete, side):
        """Divides out the slope of the ramp just made. A ramp that completes a pair is followed by
        the third ramp, and the trim waits for the third ramp's slope."""
        self.negative, dividend, divisor = slope_operands(r["count"], r["sum_e"], r["sum_ke"])
        self._divide(THIRD_SLOPE if r["third"] else SLOPE, dividend, divisor)
        self.pending_faster = r["faster"]
        if r["faster"]:
            self.valid_faster, self.count_faster = 1, r["count"]
        else:
            self.valid_slower, self.count_slower = 1, r["count"]
        if complete and not r["third"]:
            self._begin_third(r, side)
        elif complete:
            self.state, self.saved = WAIT, 0

    def _begin_third(self, r, side):
        """The third ramp, in the first ramp's direction on the same step."""
        self.third, self.saved = 1, 0
        self.state, self.origin, self.recording = MOVE, side, 1
        self.faster = 1 - r["faster"]
        self._restart()

    def _drop_third(self):
        """A third ramp too short to fit is dropped, and the pair is used as it is."""
        self.third, self.state = 0, WAIT
