Top band step too large
=======================

**What failed.** With the stronger switches the top step grew to 30% and the overlap of adjacent bands fell to 10% at ss_hot, against 25%.

**Cause.** The switches' own capacitance added to the larger bands, and the integral span was too small for the step.

**Fix.** A 40 fF bank LSB in ``spice/bank.sp``, 5-fin unary cells in ``spice/idac.sp`` and 105 fF on each ring node in ``spice/ring.sp``.
