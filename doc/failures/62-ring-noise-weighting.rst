The ring's device noise weighted by block and without its supply
================================================================

**What failed.** The first noise estimate summed the noise power of every device of a block (the
ring's inverters, the band bank, the proportional DAC) at each held node and bias point, then
weighted the sum by the node's sensitivity, taking the cycle's mean of h times the square root
of K for flicker. It read the noise current into n1, n2 and n3 only.

**Cause.** A stage's NMOS and PMOS are independent and conduct on opposite edges, where h has
opposite signs, so a block's summed flicker cancels in that mean where the two devices add as
powers. A PMOS's current also leaves vring as it enters its node, and a charge taken from vring
slows the ring by vring's own sensitivity, which is close to 2 pi K_I. The ring sits on the
integral DAC's current, so a PMOS cannot change the ring's average current, and the two
effects nearly cancel at low frequencies.

**Fix.** Each device's noise is now read at every held node, vring included, with the
correlation between its two largest outputs from a fifth noise run of their sum, and weighted by
its own nodes' sensitivities. vring's sensitivity comes from twelve kicks of its own in the same
transient. On one run at tt, N = 12 (by hand, 2026-12-22, code of commit 8077aef, SPICE tree
15b39d5, 1 ps kicks) the ring's devices read 986 rad^2 Hz of white and 8.8e7 rad^2 Hz^2 of flicker
summed by block, 986 and 1.37e8 device by device at n1 to n3, and 240 and 6.3e6 with vring's side.
The model bench now prints the three for every lock point.
