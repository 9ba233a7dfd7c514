Counters one count short for S = 2
==================================

**What failed.** With S = 2 the counters dropped one count, so N = 14, 18 and 22 came out
one short.

**Cause.** The next-state logic was built into the TSPC first stage as stacked NMOS with inner
nodes. When t rose while the clock was high, charge stored on an inner node lifted the low
floating node to 0.26 V. That slowly discharged the precharged node and flipped p1.

**Fix.** In ``spice/counters.sp`` each next state now comes from a static gate ahead of a
plain TSPC flop, whose first stage has a single NMOS pull-down. The counters grew from 77 to
81 devices.
