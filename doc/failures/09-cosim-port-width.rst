Wide output port through ivlng
==============================

**What failed.** With the logic's 43 outputs in one vector, the co-simulation through ngspice's
Icarus bridge (ivlng) hung and then read every output bit as 0.

**Cause.** ivlng holds each port in 32 bits and silently drives 0 on a wider one.

**Fix.** The wrapper in ``rtl/loop_cosim.sv`` splits its outputs into a 31-bit and a 12-bit
port. d_cosim numbers the bits of all ports in order, so ``benches/behavioural/logic.inc`` and
the loop decks still list all 43 nodes in one list.
