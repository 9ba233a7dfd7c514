Integral DAC operating points left a few codes off
==================================================

**What failed.** The model bench's integral DAC table at tt (``signoff sim ... model --corner
tt``, 2026-12-21, commit d7c36bf, SPICE tree 3a73f75) read the worst draw's code 373 4.98 LSB away
from the same code run again at reltol 1e-6, and a handful of nominal codes 0.2 to 1.4 LSB off at
tt and ss_hot. Each wrong code bends the fitted ring's tuning curve there.

**Cause.** Every operating point of the deck starts from the bias's running levels by
``.nodeset``. From there plain Newton reaches NaN, runs out its 100 iterations and hands over to
gmin stepping from the state it left. Most codes still converged to the right answer. A few
converged to a point inside reltol of the wrong one, and the failed iterations took two thirds of
every point's CPU time.

**Fix.** The deck sets ``.options noopiter``, so each point goes straight to gmin stepping: 43
iterations instead of 144, and 0.07 s instead of 0.21 s. Every code that had been off agreed with
the reltol 1e-6 run within 2e-5 LSB afterwards.

The idac bench's deck starts the same way and failed plain Newton at every code too. With the same
option its run at tt (``signoff sim ... idac --corner tt``, 2026-12-21, commit 53f21b7 with and
without the option, SPICE tree 3a73f75) took 113 CPU-s against 313, and its three figures moved by
less than 1e-4 LSB (carry 0.361094 to 0.361091 LSB, lowest step 0.838757 to 0.838772, highest
1.18183 to 1.18192).
