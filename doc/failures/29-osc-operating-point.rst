Oscillator sweep found no operating point
=========================================

**What failed.** The osc bench's operating point failed at ff_cold, and at ss_hot at -40 C, and the prescaler alone failed at -40 C with 4 ps steps.

**Cause.** Open band switches and the prescaler's dynamic nodes left floating nodes, and forcing n2 at start-up left no solution at ss_hot, -40 C.

**Fix.** ``hakea/dco.py`` gives the sweep ``rshunt=1e9`` and nodesets, forces only n1, and steps at 3 ps with one retry at 2 ps.
