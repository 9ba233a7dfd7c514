Integral DAC cascode gate tail
==============================

**What failed.** In the first open-loop run of the whole loop at tt (band 2, integral code 665),
DIV's period moved by about 42 ps over some 8 ns after the ring started, while the cascode gate
``pc`` fell by 5 mV. The oscillator sweep, read 0.7 to 2.7 ns after the start, read the ring
1.3% off and its code slope 15% low.

**Cause.** ``pc`` was a 1-fin PMOS diode at 12 uA holding 1 pF, a time constant near 8 ns. The
512-fin cascode couples every vring step onto it, and the run started from an operating point
with vring at 0.52 V, 140 mV above its running level.

**Fix.** ``spice/idac.sp`` now biases ``pc`` with a 3-fin diode at 36 uA, the same current
density and so the same voltage, and holds it with 0.1 pF. The osc bench steps the integral
code by 512 and by 32 codes and changes the band, through the loop's supply network, and prints
how far the ring is from its final frequency one reference cycle after each step. Note that
these steps move vring by 17 mV at most, so the old bias also stays well inside the 2% limit
there (0.28% at tt against 0.06%). Only a start from an operating point far from the running
level shows the old tail.
