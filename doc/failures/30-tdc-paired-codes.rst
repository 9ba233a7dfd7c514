TDC codes came in pairs
=======================

**What failed.** Comparing each tap with its neighbour, and later each tap with a mid-supply reference, made adjacent codes pair up. With keepers added the decisions stuck.

**Cause.** The sense amplifier's aperture depends on the input common mode, and rising and falling taps had different apertures. The keepers swamped the weak input from the reference.

**Fix.** ``spice/tdc.sp`` runs a complementary pair of lines and compares a[k] with b[k] at the same stage, with no reference and no keepers.
