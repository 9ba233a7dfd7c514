Restore feedback resistor too small
===================================

**What failed.** With R1 at 50 kohm, node x of the restore swung only 0.17 V at 3 GHz.

**Cause.** R1 closes a loop around the first inverter, so the resistance seen from x is R1
divided by the inverter's gain. With the 2 fF coupling capacitor this put the high-pass corner
near 9 GHz, above the whole band.

**Fix.** R1 is now 2 Mohm in ``spice/restore.sp``, which moves the corner near 0.3 GHz.
