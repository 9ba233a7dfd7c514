Sign-off run over the CI's time limit
=====================================

**What failed.** The landing run of commit 7e047e1 (``.ci/run`` on a clean clone) was stopped
at its 7,200 s limit. signoff had printed its rows, so the spec check had ended, and the run was
cut off before the verdict.

**Cause.** signoff queues the runs row by row, and the locked rows put the 24 osc runs, the three
TDC runs and the three model runs ahead of the loop bench, whose transistor runs set the wall
time. In the whole run of 1643f86 (nine jobs on eight cores, stopped 41 minutes in) the loop's
corners started about 25 minutes in. The runs by hand of 2026-12-21 put each corner near 70
minutes under the load of the niced runs beside it, and the sign-off run of a076050 had the
planted TDC fault rerun its bench after them for another 11 minutes. The estimate of 105 minutes
made from those runs was short of the landing machine's time.

**Fix.** The signoff target starts 34 jobs, so the loop's three corners start at once, and every
other bench runs at nice 19 on the cores that the loop leaves. Each ngspice run is stopped by
the CPU time it uses rather than by the wall clock, and the bench time-outs only catch a bench
that never ends. The TDC bench runs its mismatch draws three at a time, which shortens the fault
stage, where it runs alone. The whole loop's runs use a 2 ps maximum step, which halves their
points (86,933 against 173,226 in the transistor run at tt, ``signoff sim`` of the loop bench on
2026-12-21, schematic) and read the same codes. The sign-off run of cf79b9e took 80 minutes.
