Proportional DAC jumped at zero
===============================

**What failed.** The proportional DAC moved the frequency by about 16 LSBs between codes -1 and +1.

**Cause.** A sign switch in series with each magnitude switch left a node between them whose load on every bit changed when the sign flipped.

**Fix.** ``spice/pdac.sp`` ties each bank's switches to a sign rail in place of the series switch.
