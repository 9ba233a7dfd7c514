The TDC step fell under 5 ps at ff_cold once the sweep's period was lengthened
==============================================================================

**What failed.** After the retiming mend of failure note 73, the tdc bench's transfer sweep runs
at a 360 ps period in place of 230 ps, so that REF's low phase holds the write pulse and the
precharge that now follows it. On the circuit of cb05e72 (SPICE tree 867b733) it read
Delta = 4.998 ps at ff_cold, under the 5 ps of the row ``tdc_delta_low``, with 6.965 ps at tt;
the loop bench's own transfer at ff_cold read the same 4.998 ps. The same lines had read
5.15 ps at ff_cold at the 230 ps period.

**Cause.** Nothing in the delay lines had changed, so the step moved with the sweep's timing. At
230 ps, DIV's falling edge from the cycle before, the write pulse and the amplifiers' precharge
all came within about 110 ps of the next rising edge, and at 360 ps within about 240 ps. Which of
them moved the step was not isolated in a run of its own; the 4 ns period of the chip is nearer
the 360 ps sweep in this respect.

**Fix.** Every tap node of both lines carries a second 1-fin NMOS gate that stays off (source and
drain at vdd), its overlap and fringe capacitance alone, about +7% on the tap delay, beside the
1-fin gate load that turns on. The sampling edge was centred again (Nnr7 7 fins, Nnr8 10 fins).
By hand at cead76f (SPICE tree 42dd21c) the transfer read Delta = 5.448, 7.144 and 9.716 ps at
ff_cold, tt and ss_hot, with nominal offsets +0.06, +0.17 and +0.47 ps. A single off gate on
one line only would have added about half as much, but it would have skewed the two lines
against each other, which the amplifiers compare tap by tap.
