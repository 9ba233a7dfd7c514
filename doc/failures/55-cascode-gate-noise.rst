Cascode gate noise set the loop's jitter
========================================

**What failed.** The first noise estimate (model bench by hand at each corner from the committed
fitted sets, 2026-12-22, SPICE tree 3a73f75, that is the integral DAC before the change below,
with the noise estimate's code of commit a7ce151 except for a supply step after the kicks that
the ISF run later dropped) put the loop's jitter at 5.79 ps at tt, 4.89 ps at ss_hot and 5.75 ps at
ff_cold against the 5 ps row. The ring's own devices gave 1.2 to 1.4 ps of it, and the integral
DAC's cascode gate 3.9 to 5.0 ps.

**Cause.** The integral DAC's cascode gate pc came from a 20 uA copy of the bias current through
a two-fin mirror into a three-fin diode at 36 uA. The noise of those four small devices,
flicker above all, sits on pc, the shared cascode's source follows it, and every resistor cell's
current moves with the cascode's source. Through the ring's 1.4 to 2.7 GHz per mA that current
noise reached the ring at 10 dB above the ring's own phase noise at 1 MHz, with a flicker corner
near 2 MHz, where the loop suppresses it least. The 0.1 pF on pc filters it only above 200 MHz.
The bias's own noise and the filter resistor's, behind the 5 kohm and 100 pF filter, roll off
above 0.2 MHz, and the loop holds them off.

**Fix.** The gate's four devices run at eight times their current and fins (160 uA copy, 288 uA
diode), at the same current densities, so pc stays near 0.23 V and its noise density falls
eightfold. The ring's supply draws 0.31 mW more. A filter on pc was not taken, because pc must
recover from the vring steps that the 2048-fin cascode couples onto it within a reference cycle.
