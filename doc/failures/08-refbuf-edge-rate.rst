Slow refbuf edges
=================

**What failed.** The first draft of refbuf gave edges of 24 to 40 ps into its 12 fF load.

**Cause.** Its devices were too small for the TDC's clock inputs and the logic clock.

**Fix.** In ``spice/refbuf.sp`` the input inverter is now 6 PMOS and 4 NMOS fins and the
driver 24 PMOS and 18 NMOS fins.
