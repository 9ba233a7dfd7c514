The trim fails under noise and the start tries again
=====================================================

**What failed.** With the noise estimate's noise in the cold-start plant, some starts lose their
first trim and lock only after a second or third attempt through band search, well past the
10 us of ``cold_start``. In the model bench run by hand at 8c655b9 (fitted sets of
``tests/cases``, SPICE tree 15b39d5, 468 seeded starts a corner) the slowest start took
13.89 us at ss_hot (seed 352, N = 12, no residue, worst DAC draw) and 15.74 us at ff_cold
(seed 432, N = 14, residue +3%, worst DAC draw). Two starts at ss_hot and six at ff_cold
needed more than one attempt, none at tt. The noiseless grid of 432 starts had never needed a
second attempt.

**Cause.** The proportional ramps run with the lock word that the integral pair corrected for
its drift. Under noise that correction is off by a fraction of an integral LSB, and where the
proportional DAC is weak against the integral one the ramps cannot cross the TDC's range
against what is left. At ss_hot, N = 12 (band 6), the proportional DAC moves the ring
39 kHz a code against 1.08 MHz an integral LSB, so its full ±63 codes cover ±2.3 LSB. In seed
352 the phase sat at one end for most of each 96-cycle window, and the trim gave up after its
seven moves (cause FLAT, 1,309 cycles after the trim began). At ff_cold, N = 14 (band 10, worst
draw) the integral ramps at a one-code step crossed the range too fast in one direction and
crawled in the other, so the first trim failed on the integral DAC and the second on the
proportional one. Both seeds then locked at the next attempt.

With the TDC's thresholds bisected (failure note 64) the model bench measuring its blocks at
3039a6c (2026-12-23, SPICE tree 15b39d5) had no such start at ss_hot and three at ff_cold, the slowest 11.65 us (seed
421, N = 16, residue +1%, nominal DAC steps), with 7.64 us at three sigma.

**Fix.** None yet. Averaging two ramp pairs a DAC did not remove the failed attempts and made
the ordinary starts longer (``doc/attempts/trim-under-noise.rst``). The row stays open.
