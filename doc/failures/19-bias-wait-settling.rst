Bias mirror gate outside the bias wait
======================================

**What failed.** The bias bench showed the mirror gate 1103 ns (tt) and 5861 ns (ss_hot) from
supply-up to within 1 mV of its final value, against the 0.25 us bias wait.

**Cause.** The 20 times copy that drives the filter capacitor while ``en`` is low was still
settling when ``en`` rose, with a C/gm tail of about 35 ns, and at ss_hot its 8-fin switch also
limited the current. At ss_hot the final level also sits 1.3 mV from the core's gate, because
leakage into pbias flows through Rf and the filter switch, so any copy of the core lands outside
the band and creeps back with the filter's 1.2 us.

**Fix.** The attempt recorded here did not hold, and note 37 has the fix that did. A 40 times copy, a 32-fin pull-down switch and a small offset on the
copy's gate (Nnz's leakage through a 150 kohm resistor, which tracks the leakage with
temperature) settled it in 110, 164 and 65 ns at tt, ss_hot and ff_cold, with the level for
``en`` high moved by 2 uV at most. In the sign-off run it broke the oscillator's operating point
at ff_cold, -40 C, 0.665 V and R x1.2 (no convergence at xdco.nbias), so ``spice/bias.sp`` was
taken back to the earlier copy and the row ``bias_settle`` stays open.
