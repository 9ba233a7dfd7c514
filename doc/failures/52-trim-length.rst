Gain trim took most of the cold start
=====================================

**What failed.** The first cold starts through the logic's whole sequence (model, the tt fitted
set of tests/cases, runs by hand of 2026-12-21 (commit and SPICE tree not recorded; written down with a3a16e9)) locked in 2,850 to 3,230 REF cycles, 11.4 to
12.9 us against the specification's 10 us, and 2,070 to 2,220 of those cycles were the trim. At
N = 18 with a -13.6% residue the trim failed in the first two attempts, within about 60 cycles
each, and the third locked.

**Cause.** The trim started each DAC's step at 1 and doubled it only after full up and down
ramps at every step. The proportional DAC needs a step near 32, so five step sizes ran their
ramps to the 96-cycle limit without reaching 0.25 LSB a cycle. The trim also held only the whole
part of the lock word, so the lost fraction drifted the phase by up to half of g_I a cycle on top
of the step, and a step of one code at high g_I crossed the TDC's range in under 24 cycles.

**Fix.** The trim holds the lock word with its fraction through a dither of its own, starts the
proportional step at 16 times the integral one (the DACs' designed LSB ratio), and changes a step
by a factor of 2 as soon as its ramp is plainly too flat or too steep. The drift that the
integral ramps show moves the held word before the proportional ramps. The slowest of 432 starts
a corner then took 1,780 cycles at tt, 2,105 at ss_hot and 1,976 at ff_cold, the same in the
model bench of the sign-off run of cf79b9e.
