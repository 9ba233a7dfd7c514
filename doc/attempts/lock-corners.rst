Transistor loop settling at ss_hot and ff_cold
==============================================

The row ``lock_corners`` holds the whole transistor loop's settling count after the 30 ps
reference step within 32 cycles at every corner; ``lock_typical`` holds it at tt. Each attempt
below is a run of the loop bench (``signoff sim signoff/hakea.toml loop --corner C``, 40 cycles,
schematic) on 2026-12-20; the first is the sign-off run of that day.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_hot
     - ff_cold
     - tt
   * - 1
     - The sign-off run: prerun at the preset's code and 16 codes up, operating point with the
       ring's nodes held at 0 V, band capacitors' lower plates floating when off
     - not settled (42): code -2 for 22 cycles, then -3
     - not settled (42): code up to +7, +6 at the end
     - 7
   * - 2
     - Code slopes read between two codes with no unary carry between them, a third prerun
       window across a carry within four codes of the preset, the operating point with the
       ring's nodes held at their running mean, and a one-fin PMOS to vdd on each band
       capacitor's lower plate while its switch is off
     - 8 (spur -73.3 dBc, 0.94 mW)
     - 9 (spur -78.5 dBc, 1.90 mW)
     - not run
   * - 3
     - As 2, with a one-fin NMOS keeper to ground, always on, in place of each PMOS
     - 7 (spur -74.6 dBc, 0.93 mW)
     - 9 (spur -73.4 dBc, 1.91 mW)
     - 7 (spur -69.0 dBc, 1.44 mW)

Attempt 2 settled at both corners, which shows that the two faults of attempt 1 were the
preset across a unary carry at ff_cold (failure note 47) and the band capacitors' floating
plates at ss_hot (failure note 46). The PMOS pull-up was not kept, because each band change
then swung a plate by the whole supply through it and the osc bench read the buffer's duty 4.4%
off after band changes at ss_hot. Attempt 3 is the design as it stands: the row is met at every
corner, with no count or sign error. The prerun's third window was not needed in attempts 2 or
3, since the rest sweep put 6 GHz more than four codes from every carry. In both attempts the
step read -3 to -5 codes and the code stayed within one LSB from cycle 7 to 9 to the end.

Each run's analysis stopped on a time point that ngspice wrote twice, before any figure was
printed; the loop bench now keeps the later of the two, as the oscillator sweep already did,
and the figures above are that analysis run again on each run's own files, with no simulation
rerun. The tt run of attempt 3 drew ``doc/plots/lock_tt.png``.
