"""Bit-exact reference of rtl/lock_detect.sv."""

QUIET_LIMIT = 2
END_CODE = 8
LOCK_CYCLES = 64
LOSS_CYCLES = 16
WORD_LOW = 20
WORD_HIGH = 1003

INPUTS = {"enable": 1, "error": 5, "word": 10}
OUTPUTS = ("locked", "lost")


def _check(name, value, low, high):
    if not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} = {value!r} is outside {low}..{high}")
    return value


class LockDetect:
    """Lock and loss-of-lock detector, one call of clock() per REF rising edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.locked = 0
        self.lost = 0
        self.quiet_run = 0
        self.end_run = 0
        return self.outputs()

    def outputs(self):
        return {"locked": self.locked, "lost": self.lost}

    def clock(self, enable, error, word, rst_n=1):
        """Outputs after the edge, from the inputs just before it (error signed, -16..15)."""
        _check("enable", enable, 0, 1)
        _check("error", error, -16, 15)
        _check("word", word, 0, 1023)
        _check("rst_n", rst_n, 0, 1)
        if not rst_n or not enable:
            return self.reset()

        magnitude = abs(error)
        quiet = magnitude <= QUIET_LIMIT
        at_end = magnitude >= END_CODE
        excursion = word <= WORD_LOW or word >= WORD_HIGH

        if self.locked:
            self.quiet_run = 0
            if excursion or (at_end and self.end_run == LOSS_CYCLES - 1):
                self.locked, self.lost, self.end_run = 0, 1, 0
            else:
                self.lost = 0
                self.end_run = self.end_run + 1 if at_end else 0
        else:
            self.lost = 0
            self.end_run = 0
            if not quiet or excursion:
                self.quiet_run = 0
            elif self.quiet_run == LOCK_CYCLES - 1:
                self.locked, self.quiet_run = 1, 0
            else:
                self.quiet_run += 1
        return self.outputs()
