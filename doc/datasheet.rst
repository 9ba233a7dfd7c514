hakea-dpll datasheet
====================

hakea-dpll is a dual-path digital PLL that clocks a time-interleaved ADC. It multiplies a
250 MHz reference by any integer N from 12 to 24, for an output of 3.0 to 6.0 GHz. It is built on
the ASAP7 predictive FinFET models with low-threshold devices, at 0.7 V ±5% and -40 to 125 °C.
Every analog block is a hand-written SPICE subcircuit and the design is pre-layout, so every
figure in this datasheet comes from the schematic.

Design
------

REF enters through refbuf, which clocks the TDC and the loop logic. The ring's output is
restored to full swing and divided by the 4/5 prescaler and the swallow counters, which give DIV
one rising edge every N ring cycles. The TDC runs DIV down 16 inverter taps of Δ (about 7 ps at
tt), samples them with sense-amplifier flops on REF's rising edge, and retimes the thermometer
word q15..q0 and the lead/lag bit on REF's falling edge. The logic decodes the word into a signed
error e and runs a filter Kp + Ki/(1 - z^-1). Kp·e goes to the proportional DAC, which switches
small loads on the ring's nodes, and the integral word goes through a first-order sigma-delta to
the integral DAC, which sets the ring's supply current. TDC sample n sets both DAC codes at REF
rise n+1.

The oscillator is a three-stage current-starved ring fed at vring by the integral DAC. A 4-bit
bank of switched capacitors on the ring's nodes selects the band. A constant-gm bias sets the
integral DAC's mirror gate through an RC filter (5 kΩ and 100 pF) that keeps its noise out of
the ring. Two AC-coupled restorers take ring nodes n1 and n2 to full swing. One clocks the
prescaler and the other drives the buffer into the converter's 20 fF sampling switch. A third
restorer sits on n3 as a dummy, so the three nodes see the same load.

Inside the TDC's range the error is 8 minus the number of ones. Outside it, e saturates at ±8
with its sign taken from lead, which gives the sign anywhere in the reference period, so a cycle
slip still pulls the loop the right way.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - ×1.0
     - ×1.0
   * - ss_hot
     - ss
     - 0.665 V
     - 125 °C
     - ×1.2
     - ×1.1
   * - ff_cold
     - ff
     - 0.735 V
     - -40 °C
     - ×0.8
     - ×0.9

Mismatch is a threshold offset of 15 mV one sigma on every device, drawn from fixed seeds. Every
local net carries 0.15 fF of wire load. Resistors and capacitors are ideal, because ASAP7 has
none, and are scaled as in the table. The band rows also run each corner at -40 and 125 °C, at
0.665 and 0.735 V, and with resistors ×0.8 and ×1.2.

Ports
-----

Bus bits are separate ports, MSB first. Supplies are vdd and vss, and logic-level signals swing
from vss to vdd.

bias
~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - en
     - in
     - Low during the bias wait, high in operation
   * - pbias
     - out
     - Filtered PMOS mirror gate for the integral DAC
   * - nbias
     - out
     - NMOS gate of the core, not used by another block

idac
~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - pbias
     - in
     - Mirror gate from bias
   * - i_u30 ... i_u0
     - in
     - Unary cells of 32 LSBs each, thermometer-decoded in the logic, 1 turns a cell on
   * - i_b4 ... i_b0
     - in
     - Binary cells, i_b0 the LSB
   * - vring
     - out
     - Ring supply current

ring
~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vring
     - in
     - Current-starved supply from the integral DAC
   * - vss
     - supply
     - Ground
   * - n1, n2, n3
     - out
     - Ring nodes, swinging from vss to vring

bank
~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd
     - supply
     - Gate of the keepers that hold each off capacitor's lower plate near ground
   * - vss
     - supply
     - Ground, the return of the band switches and keepers
   * - n1, n2, n3
     - inout
     - Ring nodes
   * - band3 ... band0
     - in
     - Band code, band0 the LSB

pdac
~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply for the sign rail and the load switches, and ground
   * - n1, n2, n3
     - inout
     - Ring nodes. Added load sits on n1 and removed load on n2, and n3 is not connected inside
   * - p6
     - in
     - Sign
   * - p5 ... p0
     - in
     - Magnitude, p0 the LSB

restore
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - in
     - in
     - Ring node, AC coupled through 2 fF
   * - out
     - out
     - Full-swing clock

buffer
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - in
     - in
     - Clock from a restorer
   * - out
     - out
     - Output clock into the converter's 20 fF sampling switch

refbuf
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - ref_in
     - in
     - 250 MHz reference from a 50 Ω line
   * - ref
     - out
     - REF to the TDC and the logic clock; drives the TDC and 10 fF of the logic's clock tree and wire

prescaler
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - clk
     - in
     - Ring clock from a restorer
   * - mc
     - in
     - Modulus control from the counters
   * - out
     - out
     - One rising edge every 4 or 5 clk cycles, the counters' clock

counters
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - clk
     - in
     - Prescaler output
   * - m2, m1, m0
     - in
     - Program count M, 3 to 6
   * - s1, s0
     - in
     - Swallow count S, 0 to 3
   * - mc
     - out
     - Modulus control to the prescaler
   * - div
     - out
     - DIV, one rising edge every N ring cycles

tdc
~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Supply and ground
   * - ref
     - in
     - REF from refbuf
   * - div
     - in
     - DIV from the counters
   * - q15 ... q0
     - out
     - Thermometer word, retimed on REF's falling edge and held for a REF cycle; each drives 2 fF,
       the logic's input buffer (0.53 fF) and 1.5 fF of wire, which the flow's constraints set
   * - lead
     - out
     - Lead/lag bit, retimed with q; drives 2 fF, as q

Levels
~~~~~~

Three levels connect the blocks. Their ports repeat those of the blocks above.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Level
     - Contents
     - Ports
   * - dco
     - bias, idac, ring, bank, pdac and three restorers
     - vdd vss en band3..band0 i_u30..i_u0 i_b4..i_b0 p6..p0, and clk_div (to the prescaler) and
       clk_out (to the buffer)
   * - divider
     - prescaler and counters
     - vdd vss clk m2..m0 s1 s0 div
   * - dpll
     - dco, divider, buffer, refbuf and tdc
     - vdd vss ref_in en band3..band0 m2..m0 s1 s0 and the DAC codes in, ref div q15..q0 lead
       out to the logic, and out (the buffer's output)

Codes and signs
---------------

A positive e (DIV late) speeds the ring up through both DACs. The two DACs act in opposite
senses, so the logic gives each its own sign.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Signal
     - Coding
     - Effect
   * - idac
     - Word w = 32 × (unary count) + binary, 0 to 1023
     - A larger word gives more current and a faster ring
   * - band
     - Bit 1 connects that bit's capacitor
     - Band 0 is the fastest, band 15 the slowest
   * - pdac
     - Sign-magnitude, p6 the sign and p5..p0 the magnitude. Zero of either sign adds no load
     - p6 = 0 adds load and slows the ring, p6 = 1 removes load and speeds it
   * - mc
     - 1 divides by 5, 0 by 4
     -
   * - m, s
     - N = 4M + S, M from 3 to 6, S from 0 to 3
     - div rises once every N ring cycles
   * - q[i]
     - 1 when DIV's rising edge had passed tap i at REF's rising edge
     - Zero error reads 8 ones (q7..q0 = 1, q15..q8 = 0)
   * - e
     - 8 minus the number of ones, trusted only when q0 = 1 and q15 = 0
     - A late DIV gives a positive e
   * - lead
     - 1 when DIV rose while REF was low
     - Out of range, lead = 1 gives e = -8 and lead = 0 gives e = +8

Deviations from the plan
------------------------

The built blocks differ from the ports and structure of the plan (hakea-dpll architecture,
Blocks) in these points.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Deviation
     - Reason
   * - pdac
     - Has a vdd port
     - Its sign inverter, sign rail and the remove cells' NAND gates need the supply.
   * - bank
     - Has a vdd port
     - Its keepers' gates need the supply. Left floating, an off capacitor's lower plate drifted
       with the switch's leakage at 125 °C and moved the ring by 870 ppm over 150 ns (failure note 46,
       a run by hand at ss_hot, schematic; commit and SPICE tree not recorded; written down with a076050).
   * - logic wrapper
     - The co-simulated wrapper has one 19-bit input vector and two output vectors, 31 bits
       (i_u) and 12 bits (i_b and p)
     - ngspice's Icarus bridge carries at most 32 bits a port and drives 0 on a wider one.
   * - tdc
     - lead comes from a sense-amplifier flop clocked by DIV, which records whether DIV rose
       while REF was low, in place of a latch set by the first edge with a delayed reset
     - Every DIV edge rewrites the flop, so it needs no reset.
   * - bias
     - Runs at 38 µA in place of 20 µA. With en low the filter resistor is opened, and a copy
       of the core branch at 20 times its current drives the mirror gate
     - The 20 µA core moved by 50% over temperature. Through the filter resistor the core alone
       would take about 1 µs to pull the 100 pF capacitor down, and it sat in a low-current state
       while doing so.
   * - ring
     - Single devices of 512 fins, not stacked
     - There is no headroom for a stack at ss_hot.
   * - idac
     - Each switched cell is a resistor from vdd to the cascode's source through a PMOS switch in
       deep triode, rather than a current cell on pbias. The base leg stays a current cell on
       pbias. MSB changes need no hysteresis
     - With one 15 mV threshold draw on every device, a current cell of any practical size moves
       by a sixth to a half of its own current, and a carry's sigma was 12 to 20 LSB. Resistors
       carry no mismatch here, and each cell scales its switch's fins with its weight and its
       resistor with the inverse, so a switch's offset moves its cell by about 0.1%. Every step,
       carries included, is then 0.77 to 1.29 LSB at three sigma in the draw's own LSB, so an
       MSB change is as small as any other step.
   * - gain_trim
     - Uses a ramp from 0.25 LSB a cycle up to the steepest that still gives 24 cycles inside the
       TDC's range (about 0.67), and a ramp from 0.125 LSB a cycle when the DAC has no larger
       step, where the plan fails the trim outside 0.25 to 0.5. Each DAC gets one up and one down
       ramp and then a third ramp in the first direction on the same step
     - With the floor at 0.25, a proportional DAC with g_P near 0.004 at its full range (0.25 LSB
       a cycle) failed about half its trims (the trim's Python reference on synthetic plants, runs
       by hand of 2026-12-21, which read no SPICE; commit not recorded; written down
       with ba927a1). Under the noise estimate's noise, a second pair a DAC narrowed the
       bandwidth's spread but took the cold start past 10 us at three sigma. The integral DAC's
       slow noise moves the ring between the ramps of a pair, and the third ramp takes a drift
       linear in time out of the gains, which brings ff_cold's greatest bandwidth inside 5 MHz for
       about 0.5 us of cold start at three sigma (the attempts record Trim under noise).

Block results
-------------

Every figure below comes from a run outside signoff on 2026-12-20, at one corner, of the bench
named under each heading.

Oscillator
~~~~~~~~~~

From the osc bench (``make osc CORNER=X``), with the ring loaded by its restorers, the prescaler
and the buffer. The ff_cold row was measured before the last small changes, which move the
top-code frequencies by about 0.2%. The crossings were run with the same bench, and their
prescaler and duty figures are not listed.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lowest (GHz)
     - Highest (GHz)
     - Band overlap
     - Prescaler errors
     - Duty error
   * - tt
     - 1.494
     - 9.494
     - 44.6%
     - 0
     - 0.87%
   * - ss_hot
     - 1.169
     - 7.457
     - 36.7%
     - 0
     - 1.34%
   * - ff_cold
     - 2.052
     - 12.593
     - 50.8%
     - 0
     - 0.87%
   * - ss, -40 °C
     - 0.930
     - 6.457
     - 42.6%
     -
     -
   * - ff, 125 °C
     - 2.557
     - 14.281
     - 46.5%
     -
     -

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - ff_cold over ss_hot at fixed codes
     - 1.58 to 1.87
   * - Drift at tt from 25 °C to -40 °C
     - -8.2% to -5.2%
   * - Drift at tt from 25 °C to 125 °C
     - +9.4% to +15.7%
   * - Band 0 over band 15 in frequency
     - 4.41 (tt), 4.62 (ss_hot), 4.15 (ff_cold)
   * - Top band step at tt
     - 21.5%

The drift misses the ±8% that the plan sets for the ring at fixed codes, by a little at -40 °C
and by up to 7.7 points at 125 °C.

The band capacitors' keepers (failure note 46) came after the runs in the tables above. The osc
bench run through ``signoff sim signoff/hakea.toml osc`` at all 24 conditions of the osc rows
with the keepers in place (2026-12-20, schematic; commit and SPICE tree not recorded; written down with
a076050) gave a lowest frequency of at most 2.563 GHz
(ff_cold, 125 °C, 0.735 V, R ×0.8), a highest of at least 6.495 GHz (ss_hot, -40 °C, 0.665 V,
R ×1.2), a band overlap of at least 34.6% (ss_hot, 125 °C, 0.665 V, R ×0.8), no prescaler error
at the top band and a duty error of at most 2.39%.

The osc bench also steps the ring near 6 GHz through the loop's supply network (1 nH and 1 ohm
to 200 pF): a 512-code integral step, a band change, a 32-code step and a +10 mV supply step. In
the sign-off run of 2026-12-20 (commit and SPICE tree not recorded; written down with b9c3caf), over the 23 conditions that ran, the ring was within 1.90% of each
step from its final frequency one reference cycle after it (at most 2% allowed, worst at ff_cold,
125 °C, 0.665 V, R ×1.2), and its supply pushing, read 30 ns after the supply step, was 0.40 to
0.98% per 10 mV. With the keepers, in the runs by hand at all 24 conditions named above, the
ring was within 1.94% one reference cycle after each step (worst at the same condition), and the
supply pushing was again 0.40 to 0.98% per 10 mV. That reading is taken well inside the bias filter's 0.5 µs time constant, so it
leaves out the bias core's own, slower response to the supply.

The integral DAC of resistor cells came after all of the above. The osc bench run by hand through
``signoff sim signoff/hakea.toml osc`` at all 24 conditions with it (2026-12-21, schematic; commit and SPICE tree not recorded; written down with
9ac92a1) gave
a lowest frequency of at most 2.579 GHz (ff_cold, 125 °C, 0.735 V, R ×0.8), a highest of at
least 6.638 GHz (ss_hot, -40 °C, 0.665 V, R ×1.2), a band overlap of at least 42.8%, no
prescaler error at the top band (up to 15.1 GHz at ff_cold, 125 °C, 0.735 V, R ×0.8), a duty
error of at most 2.50%, the ring within 0.36% of each step one reference cycle after it, and a
supply pushing of 0.28 to 1.27% per 10 mV.

DACs and bias
~~~~~~~~~~~~~

From DAC sweeps at tt, and at ss_hot where named, which have no command bench in the
repository, the proportional DAC's rows from the model bench's reading of each bit between two
readings at p = 0 (Loop model), and from the bias bench run through ``signoff sim signoff/hakea.toml bias`` at each
corner and at -40 °C, 0.665 V and R ×1.2 (2026-12-20, schematic; commit and SPICE tree not recorded; written down with
2e52c84).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - pdac gain through p = ±8 at word 512, band 2 and band 10 (schematic, read by the model
       bench in the sign-off run of d080ee9)
     - 153.0 and 30.4 kHz a code at tt, 138.9 and 26.7 at ss_hot, 181.2 and 38.4 at ff_cold
   * - pdac steps to ±32 and ±63 over the gain through ±8, every band (same run)
     - 0.979 to 1.002 at tt, 0.954 to 0.992 at ss_hot, 0.972 to 0.990 at ff_cold
   * - pdac bits 2 to 5 of both banks over their binary share of bit 3, bands 2 and 10 (same run)
     - 0.943 to 1.060 at tt, 0.917 to 1.163 at ss_hot, 0.943 to 1.020 at ff_cold
   * - pdac bits 0 and 1, the same
     - 0.858 to 1.151 at tt, 0.925 to 1.299 at ss_hot, 0.889 to 1.123 at ff_cold
   * - idac frequency ratio, code 1023 over code 0
     - 1.46 at tt (±18.8%), 1.41 at ss_hot
   * - idac LSB
     - 0.037% on average, 0.043 to 0.051% at the bottom of the range
   * - idac largest step error
     - +3.5 LSB, from code 31 to 32
   * - idac current against vring
     - -1.7% to -2.5% at tt, -4.7% to -6.4% at ss_hot
   * - Bias mirror gate within 1 mV of its final value, from supply-up
     - 86 ns at tt, 117 ns at ss_hot, 57 ns at ff_cold. At -40 °C, 0.665 V and R ×1.2: 100 ns
       (tt), 123 ns (ss_hot), 85 ns (ff_cold)

The idac figures in this table are of the earlier DAC of current cells. The DAC of resistor
cells, in the idac bench run by hand at each corner on 2026-12-21 (32 draws; commit and SPICE tree not recorded; written down with
9ac92a1), has an LSB of
0.85 µA at tt, 0.73 µA at ss_hot and 0.97 µA at ff_cold, code 1023 over code 0 of 1.71, 1.81 and
1.62 in current, a least carry of 0.36, 0.49 and 0.27 LSB at three sigma, and every measured step
within 0.77 to 1.29 LSB at three sigma in each draw's own LSB. The draws' LSB spreads by 14 to 23%
(one sigma), because the voltage across the cells is the difference of two gate-source voltages,
each with its own offset. The trim measures that gain, so it does not reach the loop. The bias
bench with this DAC settled the mirror gate in 86, 129 and 57 ns, and in at most 123 ns at
-40 °C, 0.665 V and R ×1.2.

Divider and buffer
~~~~~~~~~~~~~~~~~~

From the divider bench (``make divider CORNER=X``). Count errors are 0 for every N from 12 to 24
at 6 and 3 GHz, at all three corners and at both crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Prescaler correct up to
     - Buffer duty error
     - Buffer 20-80% edge
   * - tt
     - at least 32 GHz
     - 0.72%
     - 8.1 ps
   * - ss_hot
     - 27.0 GHz
     - 0.87%
     - 12.9 ps
   * - ff_cold
     - at least 32 GHz
     - 0.49%
     - 5.4 ps

One restorer loads its ring node with 0.29 fF.

TDC
~~~

Every TDC figure below is from the sign-off run of 29905aa (``.ci/run`` in a fresh clone,
2026-12-24, SPICE tree 42dd21c): Δ and the nominal offset from the tdc bench's transfer, the
static error over 32 mismatch draws, untrimmed, as the spread of the zero-code centre at three
sigma against a limit of 10 ps (mean 0.30, 0.43 and 0.00 ps, sigma 1.00, 1.65 and 0.83 ps at tt,
ss_hot and ff_cold), the end codes from the tdc_ends bench and the word cycle by cycle at 250 MHz
from the tdc_word bench. Every bench loads q15..q0 and ``lead`` with the logic's input port (the
kit's BUFx2 and 1.5 fF of wire) and ``ref`` with 10 fF of the logic's clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Δ (ps)
     - Nominal offset (ps)
     - Static error, 3σ (ps)
     - early_lead, late_lead
     - Wrong words
     - Valid after REF falls (ps)
     - Write to precharge (ps)
     - Power (µW)
   * - tt
     - 7.14
     - +0.17
     - 3.31
     - 1, 0
     - 0 of 93
     - 67.9
     - 18.0
     - 12.2
   * - ss_hot
     - 9.72
     - +0.47
     - 5.39
     - 1, 0
     - 0 of 93
     - 88.8
     - 23.8
     - 10.7
   * - ff_cold
     - 5.45
     - +0.06
     - 2.48
     - 1, 0
     - 0 of 93
     - 52.0
     - 13.8
     - 15.1

The word bench reads the codes just inside both ends (1 and 15 ones) at every corner. Its valid
time is the latest output change after REF's fall, which the logic's constraints allow up to
150 ps, and the write-to-precharge time runs from the retiming pulse at 10% of vdd to clk at
90%, when the amplifiers begin to precharge. The power is the TDC's own supply at 250 MHz with its
outputs loaded, the word cycles included. At the crossings, by hand at 21901bf (SPICE tree
42dd21c, 2026-12-24), the word bench read no wrong word at ss, -40 °C and 0.665 V (valid 79.3 ps,
write to precharge 21.9 ps, 10.0 µW) nor at ff, 125 °C and 0.665 V (64.5 ps, 17.0 ps, 13.4 µW).

Δ at ss_hot is above the 9 ps of the tdc_delta_high row, which stands open. What it costs in
jitter and range is worked out in the attempt "TDC step at ss_hot".

Device counts
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - FinFETs
   * - bias
     - 19
   * - idac
     - 114 (and 36 resistors)
   * - ring
     - 6
   * - bank
     - 24
   * - pdac
     - 40
   * - restore
     - 4 each, three used
   * - buffer
     - 4
   * - refbuf
     - 4
   * - prescaler
     - 37
   * - counters
     - 81
   * - tdc
     - 533

The loop holds 874 FinFETs in all, and the prescaler and counters together make the divider's 118.

Review items
------------

Two findings of the second design review were checked by their own benches.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Item
     - Status
   * - S1
     - Closed. With the integral DAC's cells made of resistors and switches, the least carry is
       0.27 to 0.49 LSB at three sigma (row ``idac_carry_monotonic``), every step lies within
       0.77 to 1.29 LSB in the draw's own LSB (rows ``idac_unit_step_low`` and
       ``idac_unit_step_high``), and the model trims at every N with the worst draw.
   * - S2
     - Closed. A 40 times copy of the core branch with an NMOS-only bypass switch settles the
       mirror gate within 1 mV in 57 to 117 ns at the corners and 85 to 123 ns at -40 °C,
       0.665 V and R ×1.2 (rows ``bias_settle`` and ``bias_settle_crossing``).

Start-up and control
--------------------

The loop logic (``rtl/dpll_logic.sv``) runs on REF and brings the loop from reset to lock with
no help from the host. After reset it holds the bias filter bypassed for the bias wait, then
searches the band and the integral DAC's unary code by counting prescaler cycles over 64 REF
cycles, closes the loop in gear, trims both loop gains and tracks. The prescaler's cycle count
runs in the prescaler's own clock (``rtl/prescaler_counter.sv``) as a 4-bit Gray count, crosses
into REF and passes two flops, and ``count_sync`` extends it to 12 bits by each REF cycle's step
modulo 16 (at most 13 prescaler cycles fall between two readings). Every output to the analog side (``band``, ``i_u``, ``i_b``, ``p``, ``m``,
``s``, ``bias_en``) and ``locked`` comes straight from a flip-flop, with no gate between its Q and
the port, so no choice between registers can glitch a DAC switch; ``band``, ``p`` and ``locked``
are loaded from the next values of the registers they choose between, with no added cycle
(failure note 63). The register map is in ``doc/registers.rst``.

The cycle counts below are those of the logic's Icarus tests for the searches. For the trim they
are those of every trim in the 468 seeded cold starts a corner through the logic's Python
reference under the noise estimate's noise (run by hand at eb58d53 on 2026-12-24 on the fitted
sets and noise records of the sign-off run of d080ee9, SPICE tree 0373f54).

.. list-table::
   :header-rows: 1
   :widths: 16 52 32

   * - State
     - What it does
     - REF cycles
   * - BIAS_WAIT
     - ``bias_en`` low bypasses the bias filter's resistor. The bias bench settles the mirror
       gate within 1 mV in 57 to 129 ns at every corner
     - BIAS_WAIT register, 64 (256 ns) after reset
   * - BAND_SEARCH
     - Binary search over the 4 band bits with the integral DAC at 512, each trial counted over
       64 cycles after 4 cycles of settling, ending on the nearer of the two bands that bracket
       N × f_ref
     - 282, at most 352
   * - FREQ_LOCK
     - The same search over the 5 unary bits of the integral DAC. A search that ends on unary
       code 0 or 31 moves the band one step and searches again
     - 352, at most 422 a search
   * - ACQUIRE
     - Loop closed with Kp ×4 and Ki ×16 and the KP and KI registers, until 16 cycles in a row
       with ``|e|`` ≤ 2
     - at most 512
   * - TRIM
     - Loop open, lock word held through the trim's own dither. Each DAC is stepped up, down
       and up again around it (or down, up and down), a line is fitted to each ramp of the TDC
       across its range, and Kp and Ki are set for G = 0.072 and Ki/Kp = 1/64. The third ramp
       runs up to 96 cycles like the others and is used only with at least 24 samples in range,
       otherwise the first two are used alone
     - median 405.5, 480 and 467 at tt, ss_hot and ff_cold, at most 1,163, with a count limit on
       every wait
   * - TRACK
     - Loop closed with the trimmed gains. Lock is declared after 64 cycles in a row with
       ``|e|`` ≤ 2
     - at least 64, at most 1024 to lock

Loss of lock (16 end codes in a row, or the integral word within 2% of an end) and a new N
restart at band search. A frequency out of range, an acquire time-out, a failed trim or no lock
within 1024 cycles of TRACK is a failed attempt, and three in a row park both DACs at mid code
with ``cal_fail`` set and the cause in STATUS. A lock clears the count.

The model bench runs this sequence through the logic's Python reference, closed around the
plant fitted at its corner (``hakea/coldstart.py``), from reset to the lock flag, with the noise
estimate's noise in the plant (Loop model, below). It makes 468 starts a corner, one a seed: 36
at each N from 12 to 24, with the band that band search chose rescaled so that its mid code sits
-13.6% to +13.6% from N × f_ref (or not rescaled), 16 start phases of DIV against REF, and the
integral DAC's nominal steps and the worst draw's in turn. The ``cold_start`` row is the larger
of three sigma of the lock time and the slowest start, and a start that never locks fails it.

.. list-table:: Seeded cold starts (model, on the schematic's blocks: model bench at each corner in the sign-off run of d080ee9, fresh clone, 2026-12-24, SPICE tree 0373f54)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Reset to lock, three sigma
     - 6.97 us
     - 7.39 us
     - 7.84 us
   * - Slowest start
     - 7.06 us, N = 14, no residue
     - 11.24 us, N = 22, residue -1%
     - 11.61 us, N = 13, residue -1%
   * - Starts after a failed attempt, starts that never locked
     - 0, 0
     - 1, 0
     - 2, 0

At ss_hot one start and at ff_cold two lose their first trim under noise and lock at the next
attempt, and they set the slowest start and miss the ``cold_start`` row (failure note 65). With
the proportional DAC before it was resized, the same bench at 3039a6c (by hand, SPICE tree
15b39d5) had three such starts at ff_cold and none at ss_hot. Before the TDC's thresholds were bisected
(failure note 64), the same bench on the fitted sets of 8c655b9 had two such starts at ss_hot
and six at ff_cold, the slowest 13.89 and 15.74 us. The noiseless grid that the bench ran
before (N = 12, 18 and 24, every residue and phase, 432 starts) locked every start on its first
attempt, in at most 7.12, 8.42 and 7.90 us.

The logic bench (``benches/logic.py``) runs the RTL under cocotb and Icarus around the same
plants, fitted at all three corners, and scores every output of the RTL against the Python
reference every cycle. Its 55 cases are cold starts at each corner, N = 12, 18 and 24, residues
of -13.6 and +13.6% and two start phases; a ring that cannot reach the target (``cal_fail``,
cause 0, no lock); loss of lock and relock; N written while locked and during acquire; RESTART
during frequency lock and trim; overrides and trim bypass; the band drifting until the integral
word reaches either end, and the word held at both ends; trims on plants with known gains, with
up and down steps 15% apart and with unequal integral steps; the latency from a TDC word to the
DAC codes; and the signs of both paths. A reset test fails on any unknown output of the whole
logic after reset.

Loop model
----------

The loop model (``hakea/model.py``, with the logic's arithmetic in ``hakea/loopmath.py``) runs
the loop one reference edge at a time. Between REF rises the ring's frequency is constant: the
band's table of frequency against integral word, plus p times the add bank's or the remove
bank's Hz per code. DIV is every N ring cycles, integrated exactly across the REF rises where the
codes change. The TDC reads tau = REF minus DIV against 16 measured thresholds, with the lead/lag
end codes outside them. The logic is the RTL's arithmetic bit for bit (tdc_decode, loop_filter
with its word widths and gear, sigma_delta with its clamp) and its latency, so sample n sets both
DACs at REF rise n+1. A test holds the Python logic against Icarus on the same 1,006-cycle error
sequence, gear on and off, and another against the behavioural ngspice loop cycle for cycle.
The model's noise inputs come from the noise estimate below: the ring's white and flicker
period jitter, the integral DAC's current noise with its own spectrum, white jitter on REF and on
each TDC threshold, and white noise on the on-chip supply through the ring's pushing. The
estimate has no supply source of its own, so that input stays at zero in the bench. Between the
estimate's lock points (N = 12, 18 and 24) every input is interpolated in log frequency,
geometrically, with the ring's white noise carried as its phase-noise coefficient. The
coefficients follow the ring's frequency and current smoothly (its flicker rises 4.7 to 6.2
times from N = 12 to 24), and the nearest lock point would give N = 15 at tt 1.7 times too
little flicker.

The model bench (``benches/model.py``) measures at its corner the tuning curves of all 16 bands
(integral codes 0, 256, 512, 768 and 1023), the proportional DAC at integral code 512 of each band,
the integral DAC's current at every code (nominal, and the mismatch draw with the lowest carry of
the idac bench's 32), and the TDC's transfer, with the thresholds of codes -4 to +4 bisected to
0.25 ps after the sweep (failure note 64). It writes ``model_fit.json``, which
``hakea/fit.py`` reads back with checks on every key, and builds each band's table by reading
every code at its own DAC current, so the DAC's carries are in it. The proportional DAC is read
bit by bit in bands 2 and 10, which span the bands that the loop uses from 3 to 6 GHz at the three
corners: every bit of each bank alone, each reading between two at p = 0 so that a linear drift
drops out. Every other band is read at p = ±32 alone, and its bits take the shape of the two read
bands (each bit's step over bit 5's), straight between them by band number. The model's ring
takes any code as the sum of its bits' steps, so the locked loop works at the DAC's gain through
p = ±8, where the trim's ramps read it at steps of 32 and 63. At each N it then runs band
search on the bands' frequencies at code 512, finds the lock word, trims with a simpler trim of
the model's own (the integral word held, each DAC stepped up and down around the lock word, lines fitted to the
TDC's ramps, Kp and Ki set for G = 0.072 and Ki/Kp = 1/64) and reads the closed loop's response
to a REF phase modulation of three TDC steps from 0.5 to 20 MHz. The linear z-domain loop with
the same gains is printed beside it. This is the model's own trim, noiseless, and it is printed
for comparison only (``own_trim_*``).

The rows come from the chip's trim instead. Each seeded cold start above ends with the Kp and Ki
registers that ``gain_trim`` set, and the locked loop's response is read with those codes at the
start's integral register, under the same seed's noise. Each modulated run has a twin on the same
noise record with REF unmodulated, and the sine is fitted to the difference of their DIV edges,
so the noise still dithers the TDC but its own wander drops out of the reading. Beside it the
linear loop runs at the plant's true gains where the start locked: the ring's Hz per integral LSB
between the two codes the integral register sits on, the proportional DAC's Hz a code through
p = ±8, and the mean width of codes -1 to +1 of the TDC that the start ran on, with the same Kp and Ki.

The TDC's mismatch is drawn by the model bench itself. Eight draws from seeds 1 to 8 put the TDC
bench's mismatch on every device of the TDC and the REF buffer (seed k is that bench's draw k),
and each bisects the boundaries of codes -1 to +1 to 0.25 ps (failure note 67). The codes outside
move with their nearest measured boundary. Seed s of the cold starts runs on draw (s - 1) mod 8,
so every N meets all eight. At tt the draws' local step around code zero runs 0.90 to 1.06 of the
nominal one, and code zero alone is 4.3 to 7.2 ps wide against 5.5 ps nominal. For example, G_P = G_I × 64 =
0.072 gives 3.93 MHz and 1.20 dB in the linear loop.

Bandwidth is taken relative to the mean of the seeds of its N and DAC draw, because the trim's
error is a relative gain error, and peaking in dB against the same means. The residuals of all
26 groups give one pooled sigma. Each of ``bandwidth_low``, ``bandwidth_high`` and ``peaking``
takes the worst of four figures: three sigma beyond the furthest group mean and the worst seed,
measured and linear. The bench prints all four.

.. list-table:: Rows from 468 seeded cold starts a corner on eight TDC draws (model, on the schematic's blocks: model bench at each corner in the sign-off run of d080ee9, fresh clone, 2026-12-24, SPICE tree 0373f54)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Least bandwidth, measured: 3σ and worst
     - 3.42 and 3.52 MHz
     - 3.48 and 3.53 MHz
     - 3.34 and 3.40 MHz
   * - Least bandwidth, linear: 3σ and worst
     - 3.23 and 3.46 MHz
     - 3.27 and 3.45 MHz
     - 3.21 and 3.26 MHz
   * - Greatest bandwidth, measured: 3σ and worst
     - 4.48 and 4.41 MHz
     - 4.52 and 4.42 MHz
     - 4.65 and 4.72 MHz
   * - Greatest bandwidth, linear: 3σ and worst
     - 4.49 and 4.41 MHz
     - 4.51 and 4.40 MHz
     - 4.65 and 4.55 MHz
   * - Peaking, measured: 3σ and worst
     - 1.61 and 1.56 dB
     - 1.60 and 1.62 dB
     - 1.60 and 1.72 dB
   * - Peaking, linear: 3σ and worst
     - 1.48 and 1.47 dB
     - 1.41 and 1.39 dB
     - 1.54 and 1.65 dB
   * - Bandwidth's sigma, measured and linear
     - 3.8 and 4.5%
     - 3.8 and 4.6%
     - 4.8 and 5.4%
   * - Kp times the DAC's gain through p = ±8 over the trim's target, lowest and highest mean of an N
     - 0.962 and 0.990
     - 0.976 and 1.005
     - 0.983 and 1.022

The last line is the rows ``proportional_gain_low`` and ``proportional_gain_high`` (0.8 to 1.2),
which hold the gain that the trim sets against the gain that the locked loop works at.

.. list-table:: The model's own trim, noiseless (model bench at each corner in the sign-off run of d080ee9, on the schematic's blocks)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Bandwidth after trim, N = 12 to 24, both draws
     - 3.94 to 4.17 MHz
     - 3.97 to 4.17 MHz
     - 3.97 to 4.19 MHz
   * - Peaking after trim, both draws
     - 0.76 dB
     - 0.82 dB
     - 1.01 dB
   * - Linear loop with the same gains
     - 3.91 to 3.95 MHz, 1.2 dB
     - 3.91 to 3.95 MHz, 1.2 dB
     - 3.91 to 3.94 MHz, 1.2 dB
   * - Unary carry, 3σ of its error
     - 0.64 LSB
     - 0.42 LSB
     - 0.75 LSB
   * - Largest ``|e|`` through an MSB change at 6 GHz with that error
     - 1
     - 1
     - 2

Both draws means the integral DAC's nominal steps and the steps of the idac bench's draw with
the lowest carry. The model reads a bandwidth up to 6.4% above the linear loop's
(``bandwidth_linear_gap_pct``) and less peaking; its TDC is quantised at three steps of
modulation, which the linear loop does not have. With the
earlier DAC of current cells (carries 27 to 38 LSB off in the worst draw, and 4 LSB off even in
the nominal DAC at ff_cold) the trim failed wherever the lock word sat beside a carry, at 8 of 13
ratios at tt and all 13 at ff_cold, and an MSB change drove the TDC to its end code.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure here is an estimate from simulated sensitivities and device noise, on the schematic. The
model bench builds it at each corner at the lock points of N = 12, 18 and 24, where the chip's
own cold start (the logic's bit-exact reference) ends: its band, integral word and the Kp and Ki
that its trim sets.

- **Impulse sensitivity.** One transient a lock point, at a 2 ps maximum step, holds the
  oscillator's codes, with its restorers, prescaler and buffer as loads, and kicks n1 with 20
  triangular charges of 1 fC at 6 GHz (2 fC at 3 GHz) over 4 ps, one every 3.05 periods, so the
  kicks step through the cycle in twentieths, then 4 more at twice the charge. Ten kicks of 4 fC
  into vring follow, a tenth of a period apart in phase and 6.1 periods apart in time, and two at
  twice the charge. A charge on vring moves the ring until the supply has settled, three to four
  periods, so their shift is read from four periods on. Lines through the ring's edges on either
  side of each kick give the phase it left, read on all three phase signals. The first 5 ns start
  the ring, and 16 points of its last kick-free period give the bias points below, with every
  node's voltage there.
- **Ring's devices.** At each of the 16 bias points, sources hold n1, n2, n3 and vring at their
  voltages of that instant, every other node starts from the transient's voltage, and
  ``.noise`` reads each device's short-circuit noise current into every held node (no KLU, one
  thread). A fifth run reads the sum of the four, which gives the correlation between a device's
  two outputs: -1 for a PMOS, whose current leaves vring and enters its node, and in between for
  the proportional DAC, which reaches n1 and n2 through capacitance. The white density is read at
  the ring's frequency and the flicker coefficient from 10 kHz to 1 MHz. Each device is weighted
  by its own nodes' sensitivities at each bias point (n1's moved by the measured lag of n2 and
  n3, and vring's own), so a PMOS acts through h_node - h_vring. The rms over the cycle gives
  white noise, the mean gives flicker, and the devices add as powers (Hajimiri and Lee, "A
  general theory of phase noise in electrical oscillators", with the cyclostationary density
  folded into the sensitivity). The deck's 50 ohm control drives stand in for the logic's
  outputs and are left out.
- **Integral DAC and bias.** With vring held at its mean and every other node started from its
  average over the cycle, ``.noise`` reads the current into the ring's supply from the base leg,
  the cells, the cascode with its gate, the bias core and the bias filter's resistor, at ten
  points a decade. Each part's spectrum reaches the ring's phase through the ring's Hz per ampere
  at the lock word, with its own poles.
- **Edges.** The REF buffer (loaded by the TDC), the TDC's first tap, the restorer and the
  prescaler are each frozen at the instant their output crosses mid-rail in a short transient,
  every other node started from that instant, and give sigma_t = sqrt(S_i t_edge / 2) / I, with
  S_i the white noise current into the held output, I the current that charges it there and
  t_edge its 20 to 80% time.
- **Loop.** The linear z-domain loop at the plant's gains (the ring's local slope at the lock
  word, the mean of the proportional banks, the TDC's mean step) and the trim's registers takes
  each ring source through 1 - H and each edge source at the TDC through H. The TDC's
  quantization is Delta^2/12 a sample. The sigma-delta's and the proportional path's limit
  cycles come from the noiseless model locked for 208 us, through the product jitter code.
- **Edge by edge.** The model runs locked for 52,000 reference cycles (the first 1,500 dropped),
  with white and flicker period jitter on the ring, the integral DAC's shaped noise, white jitter
  on REF (REF buffer and divider) and on every TDC threshold, all drawn from fixed seeds, and its
  ring edges go through the product jitter code. The output restorer's white jitter is added.

The row takes the larger of the two loop figures at the worst N. The linear figure adds the
quantization and the noiseless limit cycles as if both were there in full, where in the edge
model the noise dithers the quantizer and the limit cycles partly break up, so it reads from 0.5%
below to 16% above the edge model.

.. list-table:: Ring phase noise at 1 MHz, free running (estimate on the schematic; model bench at each corner in the sign-off run of d080ee9, fresh clone, 2026-12-24, SPICE tree 0373f54, 2 ps kicks)
   :header-rows: 1

   * - Lock point
     - tt
     - ss_hot
     - ff_cold
   * - N = 12, 3.0 GHz: ring alone, dBc/Hz
     - -98.1
     - -95.9
     - -100.3
   * - N = 12: figure of merit with the ring's own power
     - -167.0 dB (1.17 mW)
     - -165.7 dB (0.95 mW)
     - -168.0 dB (1.55 mW)
   * - N = 12: with the bias and integral DAC
     - -84.6
     - -87.6
     - -82.6
   * - N = 18, 4.5 GHz: ring alone
     - -94.7
     - -92.4
     - -97.4
   * - N = 18: figure of merit
     - -167.1 dB
     - -165.3 dB
     - -168.4 dB
   * - N = 18: with the bias and integral DAC
     - -81.5
     - -84.1
     - -79.5
   * - N = 24, 6.0 GHz: ring alone
     - -92.2
     - -89.7
     - -94.4
   * - N = 24: figure of merit
     - -166.9 dB
     - -165.4 dB
     - -167.9 dB
   * - N = 24: with the bias and integral DAC
     - -79.1
     - -81.8
     - -77.0

The ring's own power is the integral DAC's current at the lock word from vdd. The ring's figure
of merit reads 5 to 6 dB better than in the first estimate, because a PMOS's noise now acts
through the difference of its node's and vring's sensitivities (failure note 62): the ring runs
on the integral DAC's current, which a PMOS cannot change, so most of the PMOS's share cancels.
The bias and integral DAC dominate the free-running ring at 1 MHz, most of it flicker of the bias
core behind the bias filter, whose 0.2 to 0.3 MHz pole and the loop's 3.5 to 4.1 MHz bandwidth
hold it off.

.. list-table:: Jitter budget by source, 10 kHz to 125 MHz, at the worst N (N = 18 at tt and ss_hot, N = 12 at ff_cold; estimate, same runs)
   :header-rows: 1

   * - Source
     - Plan
     - tt
     - ss_hot
     - ff_cold
   * - Ring (its inverters, band bank, proportional DAC, restorers' loads)
     - 3.0 ps
     - 0.71 ps
     - 0.92 ps
     - 0.56 ps
   * - Bias and integral DAC
     - 0.5 ps
     - 2.51 ps
     - 1.83 ps
     - 3.25 ps
   * - TDC quantization, Delta^2/12
     - 0.5 ps
     - 0.46 ps
     - 0.63 ps
     - 0.35 ps
   * - Sigma-delta and proportional limit cycles (noiseless model)
     - 0.6 and 0.6 ps
     - 1.56 ps
     - 2.15 ps
     - 0.99 ps
   * - REF buffer, TDC first tap, restorer and prescaler on DIV
     - 0.5 ps
     - 0.08 ps
     - 0.11 ps
     - 0.06 ps
   * - Output restorer
     - 
     - 0.07 ps
     - 0.09 ps
     - 0.06 ps
   * - Total through the linear loop
     - 3.3 ps
     - 3.07 ps
     - 3.04 ps
     - 3.47 ps
   * - Edge-by-edge model with the same noise
     - 
     - 2.65 ps
     - 2.98 ps
     - 3.15 ps
   * - Row ``jitter`` (the larger), limit 5 ps, stretch 4 ps
     - 
     - 3.07 ps
     - 3.04 ps
     - 3.47 ps

Against the plan, the bias and integral DAC take 1.8 to 3.3 ps where the plan gave them 0.5,
and the ring's own devices 0.56 to 0.92 ps of the 3.0 given. The plan's split assumed the bias
filter and the DAC quiet. The cascode gate's noise was cut eightfold to get here (failure note 55,
``doc/attempts/jitter.rst``), and the rest is the bias core's flicker near the filter's pole and
the cascode gate's remainder. The limit cycles read 1.0 to 2.1 ps against the plan's 0.85 ps
summed, from the noiseless model, which counts the quantizer's error once more beside Delta^2/12.

Each lock point's two figures (ps):

.. list-table::
   :header-rows: 1

   * - N
     - tt, linear and edges
     - ss_hot
     - ff_cold
   * - 12
     - 2.81 and 2.82
     - 3.03 and 3.02
     - 3.47 and 3.15
   * - 18
     - 3.07 and 2.65
     - 3.04 and 2.98
     - 3.28 and 3.09
   * - 24
     - 3.00 and 2.72
     - 3.04 and 2.98
     - 3.31 and 3.17

.. image:: plots/phase_noise_tt.png
   :alt: Output phase noise by source at tt, N = 24

What the estimate leaves out: the sense amplifiers' input pairs in the TDC (the first tap holds
the delay line's first stage only), the output buffer's own stages (the output restorer is in),
the reference clock's own jitter, which the integrator supplies, and flicker in the edge sources,
which per-edge jitter does not carry. The restorer's edge is read with a sine drive of the ring's
swing through 50 ohm in place of the ring. The impulse sensitivity is read on a ring 5 ns after
its start: in the sign-off run above its three phase signals agree within 0.6 to 16% of its rms,
and for the kicks into vring within 1.0%. The shift at twice the charge read 1.89 to 2.15 times
the single shift at 33 of the 36 doubled kicks into n1, and 2.69 to 3.57 at the other three,
which the bench prints beside the sensitivity at their phase, so that a kick near a zero of the
sensitivity shows as such. Into vring it read 1.96 to 2.05 at all 18. vring's sensitivity is
flat over the cycle (its rms within 0.1% of its mean) and within 6% of 2 pi K_I from the fitted
tuning curves. Against 1 ps kicks at every corner and lock point, 2 ps kicks read the ISF's rms
within 0.7%, vring's mean within 0.8% and the jitter row within 0.02% (model bench by hand at
8077aef, 2026-12-22, SPICE tree 15b39d5, before the proportional DAC was resized).

Supply noise
~~~~~~~~~~~~

The ring follows its supply through the integral DAC's cells (the osc bench's
``supply_pushing_pct_per_10mv``, 0.82% per 10 mV at ss_hot, 125 °C, 0.735 V, R ×0.8 in a run by
hand of 2026-12-22 at commit 979ae58, SPICE tree 15b39d5). Beside it the osc bench prints
``supply_jitter_ps_per_mv``: the loop's jitter from 10 kHz to 125 MHz for 1 mV rms of white noise
on the on-chip supply up to 125 MHz, through that pushing and the loop at the gains the trim aims
at (G = 0.072, Ki/Kp = 1/64). It read 9.2 ps per mV in that run, so the supply's noise in that
band must stay well under 0.3 mV rms to keep inside the jitter row. It is guidance for the
integrator and is not in the jitter row, which takes the supply as quiet.

The bench now reads the supply step 26 to 28 ns after it, where that run read it 30 to 32 ns
after. The ring creeps for the whole hold as the bias filter follows the supply, so the reading
grows with the hold, most at R ×0.8 and -40 °C. At ff_cold, -40 °C, 0.665 V, R ×0.8 it read
0.453% per 10 mV (5.05 ps per mV) after 28 ns and 0.466% (5.20 ps per mV) after 32 ns, in runs by
hand of 2026-12-22 on the code of b86871d (SPICE tree 15b39d5).

Closed loop
-----------

The closed-loop figures are in the README's results table, which names the run behind each one.
