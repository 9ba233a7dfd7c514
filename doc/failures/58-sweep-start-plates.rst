The sweep's first reading inside the start from the rest state
==============================================================

**What failed.** ``sweep_slope_gap`` read 7.11% at ss_hot in the sign-off run of 424c26a, and
7.106% in the loop bench run by hand at b86871d (SPICE tree 15b39d5, schematic, 2026-12-22): the
oscillator sweep gave 1.9093 MHz a code between codes 618 and 634 of band 1, the prerun 2.0553.

**Cause.** The sweep's first setting follows no code change. It is read 4 to 6 ns after the run
starts from the loop's rest state, whose operating point stops the ring, so the keepers hold the
off band capacitors' lower plates at 0 V there. Running, the ring's swing pumps each plate a
little above ground (52, 40 and 31 mV for the 320, 160 and 80 fF plates of band 1 at ss_hot),
and the ring slows as they rise, with a time constant near 1.5 ns. A copy of the sweep deck that
held code 618 for 24 ns and then code 634 for 16 ns (run by hand on 2026-12-22 at b86871d, SPICE
tree 15b39d5) read the first setting 374 ppm fast over 4 to 6 ns, which is 1.1 codes and 6.9% of
the 16-code step. Over 10 to 12 ns it read 5 ppm fast. The code step itself was 0.13% of the step
from its final frequency one reference cycle after the change, and the settled slope was
2.0492 MHz a code, 0.3% from the prerun's. The integral DAC's nodes (vsum, pc and nd), pbias,
vring and the on-chip supply all reached their running levels within 2 ns of the start.

The cascode gate's change of note 55 only uncovered this. With the old gate (a copy with its four
devices at an eighth of their fins, started from its own rest state) pc rose 69 mV
above its running level as the ring started and came back with a time constant near 0.8 ns. That
slowed the ring early and, by chance, more than offset the plates: the first reading came out
111 ppm slow and the sweep read 2.0900 MHz a code (2.0926 in the sign-off run of ae107f1), with
a settled slope of 2.0501. At eight times the current pc moves 5 mV at the start and settles
within 0.5 ns, so the plates' share is read alone.

**Fix.** The loop bench's sweep holds its first setting 6 ns longer and reads it 10 to 12 ns
after the start. Every code change is still read a reference cycle after it. No circuit changed
(SPICE tree 15b39d5 as before), so the cascode gate's noise is that of note 55. The loop bench
run by hand at each corner with the change (commit 075b8bb) read gaps of 0.19% at tt, 0.46% at
ss_hot (2.0496 MHz a code against the prerun's 2.0591, codes 614 and 630) and 0.26% at ff_cold.
