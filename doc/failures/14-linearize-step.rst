linearize takes no step
=======================

**What failed.** The behavioural loop deck gave ``linearize`` a step, which ngspice does not
take.

**Cause.** ngspice's ``linearize`` takes only vector names. It resamples onto the step (tstep)
of the transient run before it.

**Fix.** ``benches/loop_behavioural.py`` runs ``tran 5p ... 0 0.5p`` before ``linearize``, so
the data are resampled every 5 ps while the 0.5 ps maximum step keeps the solver's own steps
short.
