The TDC word's half-cycle path and the counter's increment miss setup at the slow corner
========================================================================================

**What failed.** The first run of the logic through the stock OpenROAD flow on ASAP7 (flow bench
run by hand at 2d7f73d, 2026-12-23, SPICE tree 15b39d5 unread by the flow) routed with no violation and met hold, but its worst setup
slack was -2.012 ns at the slow corner and -0.030 ns at the fast corner, both with the 5% derate.
At the slow corner the integral DAC's unary registers come last: their data arrive 4.07 ns after
REF's falling edge and are needed 2.06 ns after it. At the fast corner the same paths meet with
18 ps to spare. The prescaler-cycle counter misses its 333 ps period by 0.416 ns at the slow
corner and by 0.030 ns at the fast one, which sets the fast corner's figure.

**Cause.** The TDC retimes its word on REF's falling edge and the DAC codes are registered at
the next rising edge, so the whole of `loop_core` lies in half a reference period: the
thermometer decode, Kp and Ki times the error, the 26-bit integral with its rounding and
saturation, the sigma-delta's add, and the unary decode of the word's five MSBs. On the
platform's SS library that chain is about twice as long as the half period. The flow's repair
took back about 0.3 ns of it (the synthesised netlist alone missed by 2.32 ns), with its effort
bounded to keep the run short. The counter's next value is a 12-bit increment,
which synthesis builds as a ripple of half adders, about 0.6 ns at the slow corner.

**Fix.** None yet. The latency from sample n to REF rise n+1 is part of the loop's design
(design review R4), so the TDC word cannot simply be registered on the rising edge: one more
cycle of delay would move the bandwidth and peaking rows. The half-cycle chain must become
shorter, for example by computing the filter's next values for all 17 error codes in the cycle
before and keeping only a selection by the decoded code after the falling edge. The counter
needs a faster increment (a carry look-ahead, or a counter split in two with a registered
carry). The row ``logic_setup_slack`` stays open with its figure in ``signoff/pending``.
