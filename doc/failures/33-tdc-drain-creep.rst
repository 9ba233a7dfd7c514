Sense amplifier thresholds moved with REF's low time
====================================================

**What failed.** Thresholds moved 4 ps between a 0.1 ns and a 2 ns REF low phase.

**Cause.** The input pair's drains crept up during precharge.

**Fix.** ``spice/tdc.sp`` precharges the drains through PMOS devices (17 more devices).
