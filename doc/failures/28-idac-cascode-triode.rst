Integral DAC cascode in triode
==============================

**What failed.** The shared cascode's gate sat at 0.09 V, which put the cascode in triode.

**Cause.** Its reference device had 8 fins, too strong for its current.

**Fix.** The reference in ``spice/idac.sp`` has 3 fins, which puts the gate at about 0.23 V.
