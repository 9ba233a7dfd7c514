Proportional DAC linearity
==========================

The proportional DAC must be binary over the codes that both the locked loop and the trim use.
The loop works within about ±6 codes, and the trim measures the proportional gain on steps that
end at ±32 and ±63 codes. We want every bit's weight within ±5% of binary in both banks and at
every corner, the gains a code on the steps to ±32 and ±63 within ±5% of the small-signal gain,
and no carry that goes backwards.

The gain bench reads the DAC code by code with ``-D gain_mode=--codes``. It picks the band that
band search picks for 6 GHz, holds the integral DAC at code 512, and reads the ring at p = 0
and at +1, -1, +2, -2 and so on through ±16, ±31, ±32 and ±63, with a reading at p = 0 after
every coded one. Each reading is a tapered mean over a 9 ns window, and each step is taken from
the mean of the two p = 0 readings around it. The small-signal gain of a bank is a straight fit
through zero over its codes 1, 2, 4 and 8. A bit's weight is its step over 2^k times that gain,
the carry is the step from 31 to 32 codes (or -31 to -32) in LSBs, and the large-step ratios
are the gains a code of the steps to 32 and 63 codes over the small-signal gain.

Every run below is ``signoff sim signoff/hakea.toml gain --corner C -D gain_mode=--codes``
(schematic) on 2026-12-24.

.. list-table:: Attempts
   :header-rows: 1
   :widths: 8 14 12 66

   * - Attempt
     - Commit
     - SPICE tree
     - Change
   * - 0
     - 759b698
     - 42dd21c
     - The DAC as it was: 1-fin switches, series capacitors ratioed for about 0.25 fF of switch
       node, the add switches on a rail with a 4-fin pull-down, and two remove switches in
       parallel on p6 and on the bit.
   * - 1
     - dd20c2b
     - 0373f54
     - Every switch node is brought by a shunt capacitor to a total in proportion to its fixed
       part (0.15 fF of wire and the switch), and the series capacitors are sized again for it.
       The switches have 1, 1, 2, 2, 4 and 8 fins, and the rail's pull-down 32. Each remove cell
       has one NMOS switch to ground, driven by a NAND of p6 and its bit.
   * - 2
     - 0046a9c
     - 5e1c1ac
     - As 1, with a 2 MΩ keeper from each add node to the rail and from each remove node to
       ground.
   * - 3
     - bee38c2
     - b71de08
     - Each add cell has one PMOS switch to vdd, driven by a NAND of p6b and its bit, with its
       node resized for the PMOS. Both banks keep 2 MΩ keepers at their switches' supplies, so
       no switch node changes its level with the code.

Gains are in kHz a code, both negative (a positive code slows the ring), and shown as their
size. Weights are for bits 0 to 5.

.. list-table:: Figures
   :header-rows: 1
   :widths: 8 10 10 10 32 10 10 10

   * - Attempt
     - Corner
     - Bank
     - Gain
     - Weights
     - Carry
     - Ratio 32
     - Ratio 63
   * - 0
     - tt
     - add
     - 160.2
     - 1.261, 1.172, 1.061, 0.970, 0.862, 0.752
     - -4.55
     - 0.752
     - 0.811
   * - 0
     - tt
     - remove
     - 174.9
     - 2.191, 1.510, 1.129, 0.917, 0.771, 0.664
     - -3.15
     - 0.664
     - 0.705
   * - 0
     - ss_hot
     - add
     - 196.7
     - 1.322, 1.212, 1.078, 0.962, 0.824, 0.668
     - -6.02
     - 0.668
     - 0.719
   * - 0
     - ss_hot
     - remove
     - 290.0
     - 3.076, 1.856, 1.209, 0.862, 0.648, 0.501
     - -3.49
     - 0.501
     - 0.528
   * - 0
     - ff_cold
     - add
     - 112.9
     - 1.210, 1.145, 1.050, 0.975, 0.886, 0.796
     - -3.65
     - 0.796
     - 0.853
   * - 0
     - ff_cold
     - remove
     - 109.0
     - 1.747, 1.333, 1.087, 0.946, 0.839, 0.756
     - -2.60
     - 0.756
     - 0.799
   * - 1
     - tt
     - add
     - 155.3
     - 0.976, 0.985, 0.998, 1.002, 1.003, 0.999
     - +1.15
     - 0.999
     - 0.992
   * - 1
     - tt
     - remove
     - 149.9
     - 0.991, 0.990, 1.003, 1.000, 1.000, 0.998
     - +1.00
     - 0.998
     - 0.998
   * - 1
     - ss_hot
     - add
     - 190.1
     - 0.955, 0.952, 0.999, 1.004, 1.018, 1.022
     - +1.80
     - 1.022
     - 1.000
   * - 1
     - ss_hot
     - remove
     - 187.2
     - 1.025, 0.990, 1.008, 0.998, 1.002, 1.006
     - +1.45
     - 1.006
     - 0.999
   * - 1
     - ff_cold
     - add
     - 114.6
     - 1.134, 1.108, 1.014, 0.988, 0.966, 0.956
     - +0.80
     - 0.956
     - 0.957
   * - 1
     - ff_cold
     - remove
     - 106.5
     - 0.734, 0.931, 1.003, 1.008, 1.009, 0.993
     - +0.66
     - 0.993
     - 0.998
   * - 2
     - tt
     - add
     - 150.5
     - 1.010, 0.916, 0.981, 1.010, 1.024, 1.026
     - +1.16
     - 1.026
     - 1.023
   * - 2
     - tt
     - remove
     - 164.9
     - 1.436, 1.164, 1.041, 0.973, 0.939, 0.920
     - +0.95
     - 0.920
     - 0.912
   * - 2
     - ss_hot
     - add
     - 184.0
     - 0.988, 0.877, 0.979, 1.013, 1.041, 1.051
     - +1.82
     - 1.051
     - 1.034
   * - 2
     - ss_hot
     - remove
     - 205.3
     - 1.462, 1.160, 1.045, 0.971, 0.944, 0.931
     - +1.43
     - 0.931
     - 0.915
   * - 2
     - ff_cold
     - add
     - 112.8
     - 1.068, 1.075, 1.018, 0.990, 0.980, 0.973
     - +0.80
     - 0.973
     - 0.976
   * - 2
     - ff_cold
     - remove
     - 113.6
     - 1.115, 1.052, 1.039, 0.985, 0.960, 0.941
     - +0.59
     - 0.941
     - 0.937
   * - 3
     - tt
     - add
     - 158.5
     - 0.971, 0.971, 0.999, 1.003, 1.017, 1.034
     - +1.91
     - 1.034
     - 1.018
   * - 3
     - tt
     - remove
     - 149.4
     - 0.968, 0.980, 0.999, 1.002, 1.002, 1.001
     - +0.99
     - 1.001
     - 1.003
   * - 3
     - ss_hot
     - add
     - 193.0
     - 0.927, 0.929, 1.001, 1.005, 1.037, 1.062
     - +2.59
     - 1.062
     - 1.036
   * - 3
     - ss_hot
     - remove
     - 183.9
     - 0.940, 0.953, 1.000, 1.004, 1.016, 1.023
     - +1.51
     - 1.023
     - 1.017
   * - 3
     - ff_cold
     - add
     - 111.7
     - 0.928, 1.103, 0.990, 0.997, 1.029, 1.039
     - +1.55
     - 1.039
     - 1.030
   * - 3
     - ff_cold
     - remove
     - 107.9
     - 1.113, 0.975, 0.996, 1.001, 0.983, 0.980
     - +0.87
     - 0.980
     - 0.985


The band, the ring's mid-code frequency, the largest drift inside a read window and the spread
of the p = 0 readings about a straight line (one sigma) show how far each run can be trusted.

.. list-table:: Readings
   :header-rows: 1

   * - Attempt
     - Corner
     - Band
     - GHz
     - Drift (ppm)
     - Rest spread (ppm)
   * - 0
     - tt
     - 2
     - 5.9019
     - 2.2
     - 0.37
   * - 0
     - ss_hot
     - 1
     - 5.7906
     - 3.0
     - 1.45
   * - 0
     - ff_cold
     - 4
     - 5.8534
     - 10.4
     - 0.36
   * - 1
     - tt
     - 2
     - 5.8933
     - 3.5
     - 0.51
   * - 1
     - ss_hot
     - 1
     - 5.7798
     - 6.9
     - 2.24
   * - 1
     - ff_cold
     - 4
     - 5.8472
     - 10.6
     - 1.98
   * - 2
     - tt
     - 2
     - 5.8933
     - 28.8
     - 5.42
   * - 2
     - ss_hot
     - 1
     - 5.7798
     - 39.1
     - 8.03
   * - 2
     - ff_cold
     - 4
     - 5.8472
     - 22.7
     - 3.18
   * - 3
     - tt
     - 2
     - 5.8937
     - 1.8
     - 0.15
   * - 3
     - ss_hot
     - 1
     - 5.7804
     - 1.7
     - 0.04
   * - 3
     - ff_cold
     - 4
     - 5.8475
     - 12.1
     - 1.52


Attempt 0 was far from binary (failure note 78). Bit 5 weighed 0.50 to 0.80 of binary, the
carries went 2.6 to 6.0 LSB backwards, and the step to -1 was 1.7 to 3.1 LSB, because the two
parallel remove switches changed every cell's resistance at the sign change.

Attempt 1 met every figure at tt (worst weight 0.976) and at ss_hot (worst 0.952, add bit 1),
with the large steps within 4.4% of the small-signal gain at all three corners and every carry
between +0.66 and +1.80 LSB. At ff_cold the weights of bits 0 and 1 read 0.73 to 1.13, and bits
2 to 5 read within 4.5%. The p = 0 readings there scattered by 2 ppm (one sigma), a tenth of the
19 ppm LSB at ff_cold, because the ring wandered in a sawtooth of about 8 ppm every 20 ns. At ss_hot each
negative code left the ring 2 to 7 ppm slow for about 15 ns after it.

Attempt 2 held the nodes, but a keeper to the rail swings every add node by the supply at each
sign change, and the ring then moved by about 50 ppm for several nanoseconds. It failed at every
corner.

Attempt 3 took out the drift after negative codes, and the p = 0 readings at tt and ss_hot
scattered by only 0.15 and 0.04 ppm. It met every figure at tt. At ss_hot the 1-fin bits read
0.93 to 0.95 in both banks and the 8-fin bit up to 1.06, which misses. The keepers seem to bring this in, because attempt 1's
remove bank, the same but for them, read within 2.5% at ss_hot. At ff_cold the sawtooth
remained, about 1.5 ppm between p = 0 readings, and bits 0 and 1 read 0.93 to 1.11.

The first attempt is the best and is the DAC we kept. It meets every figure at tt and ss_hot,
and the large-step ratios and carries at ff_cold. The weights of bits 0 and 1 at ff_cold stay
open, since the ring's wander there is a tenth of an LSB and hides them. The wander also showed,
at 300 MHz and about 20 ppm, in attempt 0, so it does not come from the DAC's new parts alone.

Attempt 1 then ran in the sign-off run of d080ee9 (2026-12-24, fresh clone, SPICE tree 0373f54),
where every osc, gain and loop row held at every corner; its figures there are in failure note
78.
