A frozen bias point at ff_cold without an operating point
=========================================================

**What failed.** With the kick transients at a 2 ps maximum step, in the clean-clone run of
1a8786d (2026-12-22), the model bench at ff_cold stopped in its noise estimate: the ring's
frozen-point deck at N = 12 found no operating point at some of its 16 bias points ("trouble with
node nbias"), so the bench gave no bandwidth, peaking or jitter there.

**Cause.** The bias points are read from the kick transient, and at 2 ps they land a little
apart from the 1 ps run's. At one of them the frozen deck's gmin stepping from the bias's
running levels did not reach the beta multiplier's running state, and source stepping failed too.

**Fix.** The kick transient now writes every node of the oscillator up to its first kick, and
each frozen deck (one a bias point for the ring, one for the integral DAC, one a stage for the
edges) sets every node it does not hold to the transient's own voltage at that instant with
``.nodeset`` (the DAC's deck to the cycle's average). The operating point then starts at the
running state, bias core and filter included. Each deck also compares its operating point on
nbias, pbias and the cascode gate with the transient's. In runs by hand of the model bench at the
three corners from the committed fitted sets (2026-12-22, commit 8077aef, SPICE tree 15b39d5)
every frozen point of N = 12, 18 and 24 converged at 1 ps and at 2 ps, within 2.0 mV of the
transient on those lines, and the kicks moved to 2 ps.
