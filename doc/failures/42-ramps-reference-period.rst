Gain ramps aimed at a drift that was not there
==============================================

**What failed.** The first ``make ramps`` at tt stopped with no ramp inside the TDC's range for
24 cycles. The integral DAC's up ramp started at -7 and fell to the end code at once.

**Cause.** The ramps placed REF at the ring's own period from the prerun (1,845 ppm slow) while
they aimed each ramp for a drift of 1.07 LSB a cycle against a 4 ns REF. REF tracked the ring, so
the drift was near zero and every start point was wrong by several codes.

**Fix.** ``benches/loop.py`` runs the ramps at the whole code nearest the preset, with REF at
4 ns and the first DIV edge moved by the prerun's slope. The drift left is at most half an
integral code, about 0.09 LSB a cycle.
