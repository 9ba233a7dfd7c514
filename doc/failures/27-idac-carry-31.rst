Integral DAC not monotonic at its binary-to-unary carry
=======================================================

**What failed.** The step from code 31 to 32 lost 0.33% of frequency.

**Cause.** The unary cells lose about 20% of their current at their low drain voltage, so 32 binary LSBs were worth more than one unary cell.

**Fix.** The binary reference in ``spice/idac.sp`` is scaled to 22 fins.
