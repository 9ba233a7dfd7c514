TDC step spread over corners
============================

**What failed.** A fixed trim capacitor on each tap spread Delta 2.1:1 between ss_hot and ff_cold. It is still 1.94:1, and Delta is 9.99 ps at ss_hot against 9 ps.

**Cause.** A fixed capacitor does not track the taps' own drive, and the drain precharge above raised the spread again.

**Fix.** 1-fin gate loads in ``spice/tdc.sp`` took the spread to 1.75:1 before the precharge. The 9 ps row stays open. What the 9.99 ps costs in jitter and range is worked out in the attempt "TDC step at ss_hot".
