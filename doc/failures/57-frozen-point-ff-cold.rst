A frozen bias point at ff_cold without an operating point
=========================================================

**What failed.** With the kick transients at a 2 ps maximum step, in the clean-clone run of
1a8786d (2026-12-22), the model bench at ff_cold stopped in its noise estimate: the ring's
frozen-point deck at N = 12 found no operating point at some of its 16 bias points ("trouble with
node nbias"), so the bench gave no bandwidth, peaking or jitter there.

**Cause.** The bias points are read from the kick transient, and at 2 ps they land a little
apart from the 1 ps run's. At one of them the frozen deck's gmin stepping from the bias's
running levels did not reach the beta multiplier's running state, and source stepping failed too.

**Fix.** Not made yet. The kick transients stay at 1 ps, where every frozen point of the three
corners converged in the run of 424c26a and in the runs by hand. The frozen decks need a start
that holds at any bias point (for example the transient's own node voltages as nodesets) before
the step can move to 2 ps.
