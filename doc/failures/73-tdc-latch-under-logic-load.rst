The TDC's retiming latch lost its word under the logic's input load
===================================================================

**What failed.** With the logic's input on its outputs, the TDC stopped following the phase.
The tdc_word bench moves DIV from cycle to cycle at 250 MHz under the flow's port buffer
(BUFx2_ASAP7_75t_R from the kit's extracted netlist) and 1.5 fF of wire on each of q15..q0 and
``lead``, with 10 fF of the logic's clock on ``ref``. Run by hand on the circuit of 1158fcf
(SPICE tree 15b39d5), in its first form (65 cycles, its ladder of offsets without the steps
inside +-32 ps), it read 30 wrong words at ff_cold: from the first word of 16 ones on, no tap
could be written back to 0, so every later cycle read 16 ones with ``lead`` 1 whatever DIV did.
The write pulse ended 14.6 ps after the amplifiers had begun to precharge
(``write_to_precharge_ps`` = -14.6). With a 0.15 fF wire in place of the 1.5 fF, the same
circuit read 20 wrong words at ff_cold and none at tt. The tdc bench loaded the outputs with the
0.15 fF wire alone, and the transistor loop run read them through bridges that load nothing, so
neither had seen it.

**Cause.** The write pulse ended two gates after r6 fell (pb, pulse), and the amplifiers'
precharge began two gates after r6 fell too (r7, clk), so nothing ordered the end of the write
against the precharge. Once the precharge came first, set and reset were both high on a
half-written latch, which then returned to its old state. The latch's own node was the output,
so the logic's load slowed the write that the race left no time for.

**Fix.** In ``spice/tdc.sp``, clk is a three-input NAND of r7, c4 (r7 four gates later) and pe3
(the write pulse inverted through three gates): it still rises with REF through r7, but it falls,
and the amplifiers precharge, only after the pulse itself has ended, however slowly its 34 feet
let it fall. c4 keeps clk high while pe3 falls at the pulse's start. ``tdc_hold`` drives q from
an inverter on its internal node, so the load hangs on that inverter, never on the node that the
write pulls over. The tdc_word bench keeps the case as the rows ``tdc_word``,
``tdc_word_edge_codes``, ``tdc_write_margin`` and ``tdc_word_valid``, and the tdc bench, the
loop bench and the noise estimate's REF edge now carry the same loads. Because the precharge now
starts after the pulse, the tdc bench's sweep and probes run at a 360 ps period in place of 230
ps, so that REF's low phase holds both. The 10 fF on ``ref`` and the new clock gate had moved the zero code by 2.9 ps
at tt (nominal offset -4.37 ps against -1.50 ps), so the sampling edge was centred again (Nnr7 7 fins), and the step was lifted for
ff_cold (failure note 74). The loaded decks stalled in ngspice ("timestep too small" on ``ref``,
``q0`` or a DAC code source while nothing switched), and a charge tolerance of 1e-17 C (chgtol)
runs the tdc bench's decks through. In the loop decks it first ran the tt prerun through, and the
loop's operating point at rest at tt then also needed 1 Tohm from every node to ground (rshunt),
as the tdc bench has always had. The charge tolerance nearly tripled the loop's transistor run
(232,374 points and 66.7 minutes at ss_hot against 86,856 and 23.6), which took the sign-off past
its time, so the loop decks now carry the shunt alone. With it the loop bench ran through at tt,
ss_hot and ff_cold by hand at ba8e61d with the shunt in place of both (SPICE tree 42dd21c,
2026-12-24), its transistor runs taking 30.9, 25.5 and 32.5 minutes.
