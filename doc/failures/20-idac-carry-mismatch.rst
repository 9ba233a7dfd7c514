Integral DAC carries under mismatch
===================================

**What failed.** The idac bench, over 32 mismatch draws, found the carry from code 31 to 32
at -3.1 +- 17.2 LSB at tt, so the DAC is non-monotonic at three sigma by about 50 LSB at every
corner. The plan's review had estimated 5.5 LSB of sigma.

**Cause.** The five binary cells hang on their own reference chain, so its mismatch scales all
31 binary LSBs together against a unary cell. The few-fin binary devices also move far more than
15%, since 15 mV of threshold is a larger share of their small overdrive.

**Fix.** Not made yet. The row ``idac_carry_monotonic`` stays open. The fix belongs with the
gain trim: a unary LSB section that overlaps one MSB, MSB changes with hysteresis, and a trim on
the mean of several LSB steps.
