Integral DAC at code 0 until REF's first edge
=============================================

**What failed.** The first 40-cycle transistor run at tt read the TDC's late end code in every
cycle. DIV came 242 ps after the REF edge placed on it, and closed in by only 3 to 4 ps a cycle.

**Cause.** The DAC registers in the co-simulated logic take the preset on REF's first rising
edge, 1 ns into the run. Until then the output bridges drove every DAC bit low, so the ring ran
at integral code 0 for a nanosecond and DIV fell behind the prerun's edges.

**Fix.** ``rtl/loop_cosim.sv``, the simulation wrapper, drives the preset's whole code until the
first clock edge, as the registers hold it once reset is clocked in. The DAC word now reaches
the preset 28 ps into the run, the delay of the co-simulation and its output bridges.
