Duty cycle read during restore settling
=======================================

**What failed.** The buffer's duty cycle read about -1.5% off in the divider bench.

**Cause.** The initial conditions left the restore's coupling capacitor with a charge that did
not match its running one. That charge recovers slowly through R1, so the restore was still
settling while the duty cycle was read.

**Fix.** In ``benches/divider.py`` each x node of the bench ring's restores now starts offset
by its ring node's start value, which matches the running charge, and duty and edges are
measured only after 3 ns.
