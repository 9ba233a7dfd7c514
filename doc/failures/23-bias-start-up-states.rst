Bias stuck in a low-current state
=================================

**What failed.** The first bias core settled at 3 uA, and after a first mend at 11 uA, in place of about 38 uA.

**Cause.** A weak start-up pull-up switched off too early. Shorting the filter resistor during the bias wait then put the 100 pF capacitor on the core's own gate and starved it, and a copy of the core at 20 times its current came out 45% low because its drain sat at another voltage.

**Fix.** ``spice/bias.sp`` has a 20 kohm start-up with a 1-fin device, opens the filter resistor while ``en`` is low, and copies the whole core branch (160 fins, Rb/20) to drive the mirror gate.
