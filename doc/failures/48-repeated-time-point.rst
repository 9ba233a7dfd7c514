Loop analysis stopped on a repeated time point
==============================================

**What failed.** The loop bench runs by hand on 2026-12-20 (commit and SPICE tree not recorded; written down with ef55e29; schematic) at tt, ss_hot and ff_cold
finished their 40-cycle transistor runs, but each bench stopped before printing a figure:
"time must increase strictly", at a time point near 15 ns that the trace held twice.

**Cause.** ngspice writes some breakpoints twice, at the same time. The oscillator sweep already
kept the later of the two samples, but the loop's traces went to the edge finder as written,
and it refuses a time that does not increase.

**Fix.** The loop's traces keep the later sample of a repeated time and refuse a time that goes
back; one helper in ``hakea/edges.py`` now serves the oscillator sweep and the loop alike. The
three runs' figures came from the analysis run again on each run's own files, with no
simulation rerun, and the sign-off run of the same design repeated them exactly.
