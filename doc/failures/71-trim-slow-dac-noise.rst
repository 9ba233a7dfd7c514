The integral DAC's noise moves the trim's ramp pairs
====================================================

**What failed.** At ff_cold the greatest bandwidth and the slowest cold start of the model bench's
468 seeded starts both come from the trim under the noise estimate's noise, at 5.100 MHz and
12.73 us. The start with the greatest bandwidth (seed 370, N = 17, residue -13.6%, nominal DAC
steps, TDC draw 2) trims Kp 201 and Ki 411, where the same start without noise trims Kp 154 and
runs at 3.92 MHz. Seven starts lose their first trim and lock only at the next attempt.

**Cause.** The trim takes each gain from one ramp each way, and the drift that moves the lock word
from the integral pair. A pair takes about 70 to 130 REF cycles in the starts we traced, and the
trim assumes the ring's frequency holds still over it. The integral DAC's noise through the
ring's gain (the shaped source of the noise estimate) moves the ring slowly, so the two ramps of a
pair see different frequencies, and the slope difference and the drift are off. Of the seven
failed first trims, six ended in the integral stage. In each, a ramp at two codes crossed in fewer
than 24 cycles and both steps were halved. The drift, which the DAC's noise moves from ramp to ramp,
then left one direction crawling while the other still crossed too fast, until the steps were down
to one code or half a code. Five of them gave up as flat with the phase held at one end, and one
(seed 442) crossed too fast even at half a code. The seventh (seed 16, the slowest start) failed in
the proportional stage, where the corrected lock word still left a drift that the proportional
ramp at 63 codes could not cross against.

The seeded starts through the logic's Python reference at d7fbf9e (fitted sets of ``tests/cases``,
SPICE tree 15b39d5, 2026-12-23) show the source. With the integral DAC's noise left out, no start
at ff_cold loses its first trim, the slowest locks in 7.41 us and the bandwidth runs 3.45 to
4.42 MHz. With the ring's flicker left out instead, three starts still lose their first trim.

**Fix.** Weighting the TDC's codes around zero does not help, because the draws do not set these
starts (the attempts record Trim under noise, attempt 4). The trim now runs a third ramp after each
pair, in the first ramp's direction on the same step, which takes a linear drift out of the gains
(attempt 5, kept at 8aff303 in the reference and the RTL). The seeded rows through the logic's
Python reference at 8aff303 (fitted sets of ``tests/cases``, SPICE tree 15b39d5, 2026-12-23) then
read 3.239 to 4.892 MHz and 1.625 dB at ff_cold, so ``bandwidth_high`` is met at every corner, and
the slowest cold start is 12.05 us. The third ramp leaves the six failed trims of the integral
stage as they were, because they end before a pair is complete, and two starts now fail in the
proportional stage after their third integral ramp was dropped. What is left for the cold start is
an integral stage whose choice of steps holds up under the drift. Open for ``cold_start``.
