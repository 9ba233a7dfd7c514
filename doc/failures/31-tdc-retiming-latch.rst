Retiming latch collapsed and disturbed the amplifiers
=====================================================

**What failed.** A shared write foot shorted q to qb while both amplifier outputs were precharged (outputs at 0.34 V). A pass-gate latch stuck the codes, and the latch's state gave about 1 ps of hysteresis through the amplifier's load.

**Cause.** The shared foot conducted on both sides, the pass gates loaded the amplifier's outputs, and the stored state changed the load on the output node.

**Fix.** ``tdc_hold`` in ``spice/tdc.sp`` has a foot on each side, gate inputs, and the data device next to vss.
