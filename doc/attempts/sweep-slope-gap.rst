Sweep's code slope against the prerun at ss_hot
===============================================

The row ``sweep_slope_gap`` holds the oscillator sweep's integral code slope (read from the loop's
rest state through the loop's supply network) within 5% of the slope that the loop's own prerun
reads from DIV's period over the same 16 codes. It is met at tt and ff_cold and missed at ss_hot,
where in attempts 1, 2, 3 and 5 the sweep read a smaller step than the prerun. The prerun reads 4 to 18 ns after its code
step and the sweep a reference cycle after each change, so part of the step at 125 °C settles
more slowly than a reference cycle. Each attempt below is a run of the loop bench by hand at
ss_hot on 2026-12-20 (commit and SPICE tree not recorded; written down with ad95eb0) (``signoff sim signoff/hakea.toml loop --corner ss_hot -D loop_cycles=N``,
schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Sweep slope
     - Prerun slope
     - Gap
   * - 1
     - Sweep read 0.7 to 2.7 ns after each change, prerun and sweep at their own steps
       (3 ps and 2 ps), codes 257 and 273
     - 2.1917 MHz a code
     - 2.3661 MHz a code
     - 7.37%
   * - 2
     - Sweep read 4 to 6 ns after each change, sweep and prerun at 1 ps, codes 259 and 275
     - 2.2445 MHz a code
     - 2.3655 MHz a code
     - 5.11%
   * - 3
     - As 2, with the binary cells' reference gate made three times stronger at the same
       density and its capacitor cut from 1 pF to 0.2 pF (not kept)
     - 2.2241 MHz a code
     - 2.3645 MHz a code
     - 5.94%
   * - 4
     - Codes 239 and 255, read between two codes with no carry between them; the ring's nodes
       held at their running mean for the operating point; a one-fin PMOS to vdd on each band
       capacitor's lower plate while its switch is off (not kept)
     - 2.3081 MHz a code
     - 2.2549 MHz a code
     - 2.36%
   * - 5
     - As 4, with a one-fin NMOS keeper to ground, always on, in place of each PMOS (kept);
       codes 226 and 242
     - 2.0654 MHz a code
     - 2.2565 MHz a code
     - 8.47%

Attempt 3 shows that the binary reference gate is not the slow part. A copy of the sweep deck
held at one setting for 150 ns then found the ring drifting 870 ppm while the floating lower
plates of the off band capacitors settled through the switches' leakage (failure note 46).
Attempts 4 and 5 give those plates a DC path. Held near vdd (attempt 4) the off switch stays
reverse biased and the row is met, and the loop settled at ss_hot and ff_cold, but each band
change then swung a plate by the whole supply through the PMOS, about 4 ns a time constant for
the largest capacitor, and the osc bench read the buffer's duty 4.4% off after band changes at
ss_hot. Held near ground (attempt 5, kept) band changes are clean and every osc row is met, but
the plates dip 116 mV below ground once a cycle at ss_hot, the off switch conducts for part of
it, and part of a code step settles over several nanoseconds, after the sweep's reading. The
next candidate is a PMOS pull-up sized in proportion to each capacitor (one fin for 40 fF, four
for 320 fF), which keeps the switch reverse biased and settles a band change within a reference
cycle, at four times the loss of the keepers on the largest capacitor.

Attempts 4 and 5 are runs of the whole loop bench by hand at ss_hot on 2026-12-20 (commit and SPICE tree not recorded; written down with a076050)
(``signoff sim signoff/hakea.toml loop --corner ss_hot``, 40 cycles, schematic).

A sixth run met the row at every corner. With the integral DAC of resistor cells and its
2048-fin cascode (``doc/attempts/idac-carries.rst``, attempt 3), the loop bench run by hand at
each corner on 2026-12-21 (commit and SPICE tree not recorded; written down with 9ac92a1) read gaps of 1.80% at tt, 1.52% at ss_hot (codes 616 and 632) and
0.57% at ff_cold, with the band capacitors' NMOS keepers of attempt 5 unchanged.

The row was missed again after the integral DAC's cascode gate was run at eight times its current
to cut its noise (failure note 55). In the sign-off run of 424c26a (2026-12-22, ``.ci/run`` in a
fresh clone) the sweep read 1.9093 MHz a code against the prerun's 2.0553 at ss_hot (codes 618
and 634), a gap of 7.11%, where the run of ae107f1 had read 2.0926 against 2.0601 (1.58%). tt read
2.55% and ff_cold 0.73%. The prerun's slope moved by 0.2%, so the change is in what the sweep
reads a reference cycle after each code step, and the row is listed in ``signoff/pending`` until
its next attempt.


Attempt 7 looked for the node that holds the late share, in a copy of the loop bench's sweep deck
at ss_hot (band 1, codes 618 and 634) with vsum, pc, nd, pbias, vring, the on-chip supply and the
band capacitors' lower plates probed, run by hand on 2026-12-22 at b86871d (SPICE tree 15b39d5).
Held at code 618 for 24 ns and then at 634 for 16 ns, it showed that the late share is not in the
code step but in the sweep's first reading, which follows the start from the rest state and no
code change. The rest state's operating point stops the ring, so the keepers hold the off
capacitors' plates at 0 V, and running they rise to 31 to 52 mV with a time constant near 1.5 ns
while the ring slows. vsum, pc, nd, pbias, vring and the supply settle within 2 ns. The same deck
with the cascode gate as it was before failure note 55 (a copy only, started from its own rest
state) shows why the row was met before: pc started 69 mV above its running level and slowed the
ring early, which by chance more than offset the plates.

.. list-table::
   :header-rows: 1

   * - Copy of the sweep deck at ss_hot
     - Gate at eight times its current
     - Gate as before failure note 55
   * - First setting over 4 to 6 ns, against its level at 21 to 24 ns
     - +374 ppm
     - -111 ppm
   * - First setting over 10 to 12 ns
     - +5 ppm
     - +6 ppm
   * - Code step one reference cycle after the change, off its final frequency
     - 0.13% of the step
     - 0.21% of the step
   * - Slope as the sweep reads it
     - 1.9078 MHz a code
     - 2.0900 MHz a code
   * - Slope between the settled levels
     - 2.0492 MHz a code
     - 2.0501 MHz a code

The sweep now holds its first setting 6 ns longer and reads it 10 to 12 ns after the start, and
every code change is still read a reference cycle after it (failure note 58). No circuit changed.
The loop bench then ran by hand at each corner (``signoff sim signoff/hakea.toml loop --corner
C``, 40 cycles, schematic, 2026-12-22) at commit 075b8bb, SPICE tree 15b39d5:

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope codes
     - Sweep slope
     - Prerun slope
     - Gap
   * - tt
     - 559 and 575
     - 2.2314 MHz a code
     - 2.2355 MHz a code
     - 0.185%
   * - ss_hot
     - 614 and 630
     - 2.0496 MHz a code
     - 2.0591 MHz a code
     - 0.463%
   * - ff_cold
     - 591 and 607
     - 2.0914 MHz a code
     - 2.0970 MHz a code
     - 0.264%

The row is met at every corner. The sweep's slope now sets Ki about 7% lower at ss_hot (0.008224
against 0.008835), and every other row of the loop bench is met at each corner in these runs
except ``model_agreement`` at tt and ss_hot (``doc/attempts/model-agreement.rst``).
