TDC bench convergence and timing
================================

**What failed.** ngspice stopped with ``timestep too small`` at ref_in with steps of 3 ps or more, one ff_cold draw found no operating point, and at ss_hot DIV's falling edge reached the taps before the amplifiers had decided.

**Cause.** 50 ohm into a bare gate, singular matrix rows at the gate loads' internal nodes, and a DIV pulse that was too short in the bench.

**Fix.** ``benches/tdc.py`` adds 20 fF of pad capacitance, steps at 2 ps, sets ``rshunt=1e12``, and lets DIV fall at a fixed time after REF rises.
