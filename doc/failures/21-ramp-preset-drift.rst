Gain ramps run out of the TDC's range
=====================================

**What failed.** All four open-loop ramps of the first loop-bench run fell about 2 LSB a cycle
whichever way the DAC was stepped, and reached the end code within seven cycles, so no 24-cycle
fit was possible.

**Cause.** The preset left the ring 0.2% fast. The oscillator sweep reads about 1.3% higher
than the whole loop (its own supply and loads), and one correction with the sweep's slope
(1.62 MHz a code, against 1.90 MHz in the loop) did not close the gap.

**Fix.** ``benches/loop.py`` now refines the preset with up to three open-loop preruns of the
whole loop, each a secant step on the previous two. The residual is under 300 ppm at every
corner, and the ramps are fitted over their longest stretch inside the TDC's range.
