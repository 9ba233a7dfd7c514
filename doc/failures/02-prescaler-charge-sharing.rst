Prescaler divided by 3 and 4
============================

**What failed.** The prescaler divided by 3 with mc = 0 and by 4 with mc = 1, one less than
the intended 4 and 5.

**Cause.** The clock PMOS sat at the supply end of each first-stage stack. While the clock was
high, the node between it and the data PMOS shared its charge into the floating first-stage
node, which rose from 0 to 0.25 V. The precharged node then drooped over about 150 ps.

**Fix.** In ``spice/prescaler.sp`` the clock PMOS now sits next to the output node of every
first stage, so the inner stack nodes are cut off from it while the clock is high.
