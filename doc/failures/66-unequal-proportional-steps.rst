Unequal proportional steps weigh the two banks unequally
=========================================================

**What failed.** At ss_hot, N = 12, the noiseless cold start with the band rescaled to +7.6 and
+13.6% trims Kp to 255 and 244, where the ring's own gains ask for about 202 and 191. The loop
then runs at 1.26 to 1.28 times its target gain, 4.82 to 4.89 MHz in the linear loop at the
plant's true gains (the cold start through the logic's Python reference on the ss_hot fitted set
of ``tests/cases``, by hand at 8c655b9). Under noise the same starts reach 5.08 MHz at worst
and 5.5 MHz at three sigma.

**Cause.** The trim takes the proportional gain as the slope difference of its two ramps over
the sum of their steps. That is the mean of the add and remove banks only when the two steps
are equal. Here the steps end at 32 codes removing load and 63 codes adding it (the faster step
was halved after crossing too fast), so the estimate leans two to one on the add bank. The
fitted set at ss_hot has the two banks of band 6 at 13.6 and 64.7 kHz a code, a split that the
model bench's reading of the proportional DAC exaggerates (``proportional_split_drift`` in
``signoff/pending``), and the estimate came out 21% below the banks' mean that the loop sees in
lock.

With the TDC's thresholds bisected (failure note 64) the greatest bandwidth at ss_hot fell to
4.44 MHz (model bench by hand at 3039a6c, SPICE tree 15b39d5, blocks measured at the corner), inside the row. The lean on one
bank is still there.

**Fix.** None yet. With the proportional steps held equal (tried in the Python reference only,
``doc/attempts/trim-under-noise.rst``, attempt 3) the same starts trim G_P within 3% of its
target and the greatest bandwidth at ss_hot fell to 4.48 MHz under noise, but more starts lost
their first trim, so it was not kept. The fitted banks also need their own reading.
