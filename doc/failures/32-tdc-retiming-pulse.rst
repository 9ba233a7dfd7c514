Retiming pulse too short
========================

**What failed.** The write pulse after REF's fall peaked at 0.46 V and did not write the latches.

**Cause.** It ended at r4, only a few gate delays after it began.

**Fix.** The pulse in ``spice/tdc.sp`` now ends at r6.
