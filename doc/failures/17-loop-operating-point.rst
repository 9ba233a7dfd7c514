No operating point for the whole loop
=====================================

**What failed.** ngspice found no operating point for the whole loop on transistors.

**Cause.** The TSPC counters have no stable state with the prescaler clock at mid-rail.

**Fix.** ``operating_point`` in ``hakea/loopdeck.py`` finds the operating point with the
divider left out and DIV held low, and each run of ``benches/loop.py`` starts from it with uic.
The divider's own nodes start at 0 V and settle within a few prescaler cycles.
