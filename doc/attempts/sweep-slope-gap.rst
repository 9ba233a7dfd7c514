Sweep's code slope against the prerun at ss_hot
===============================================

The row ``sweep_slope_gap`` holds the oscillator sweep's integral code slope (read from the loop's
rest state through the loop's supply network) within 5% of the slope that the loop's own prerun
reads from DIV's period over the same 16 codes. It is met at tt and ff_cold and missed at ss_hot,
where the sweep reads a smaller step than the prerun. The prerun reads 4 to 18 ns after its code
step and the sweep a reference cycle after each change, so part of the step at 125 °C settles
more slowly than a reference cycle. Each attempt below is a run of the loop bench by hand at
ss_hot on 2026-12-20 (``signoff sim signoff/hakea.toml loop --corner ss_hot -D loop_cycles=N``,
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

Attempt 3 shows that the binary reference gate is not the slow part. The osc bench found the
ring still 0.3% of a 32-code step from its final value 20 ns after the step at 125 °C, while the
cascode gate and vring settle within a nanosecond. The next candidate is the band capacitors
whose switches are off: their floating plates settle to the ring's swing through junction and
channel leakage, which is fastest at 125 °C, and a code step changes that swing.
