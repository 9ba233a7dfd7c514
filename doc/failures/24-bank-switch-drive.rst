Band switches stopped the ring
==============================

**What failed.** At ss_hot and the top integral code the ring stopped in bands 8 and up, and later, with the switches at ground, in bands 7 to 12 at ss_hot with R x0.8 or 0.735 V.

**Cause.** Switches between the ring node and the capacitor had too little gate drive. Once moved to the ground side, 16 to 128 fins left enough resistance to cut each stage's phase lag.

**Fix.** ``spice/bank.sp`` switches each capacitor at its ground side with 48, 96, 192 and 384 fins.
