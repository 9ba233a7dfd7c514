The TDC word's half-cycle path and the counter's increment miss setup at the slow corner
========================================================================================

**What failed.** The first run of the logic through the stock OpenROAD flow on ASAP7 (flow bench
run by hand at 2d7f73d, 2026-12-23, SPICE tree 15b39d5 unread by the flow) routed with no violation and met hold, but its worst setup
slack was -2.012 ns at the slow corner and -0.030 ns at the fast corner, both with the 5% derate.
At the slow corner the integral DAC's unary registers come last: their data arrive 4.07 ns after
REF's falling edge and are needed 2.06 ns after it. At the fast corner the same paths meet with
18 ps to spare. The prescaler-cycle counter misses its 333 ps period by 0.416 ns at the slow
corner and by 0.030 ns at the fast one, which sets the fast corner's figure.

**Cause.** The TDC retimes its word on REF's falling edge and the DAC codes are registered at
the next rising edge, so the whole of `loop_core` lies in half a reference period: the
thermometer decode, Kp and Ki times the error, the 26-bit integral with its rounding and
saturation, the sigma-delta's add, and the unary decode of the word's five MSBs. On the
platform's SS library that chain is about twice as long as the half period. The flow's repair
took back about 0.3 ns of it (the synthesised netlist alone missed by 2.32 ns), with its effort
bounded to keep the run short. The counter's next value is a 12-bit increment,
which synthesis builds as a ripple of half adders, about 0.6 ns at the slow corner.

**Fix.** The latency from sample n to REF rise n+1 stays as it is (design review R4), and every
register holds the value it held before at every edge. Since the error takes only 17 values and
all else that the filter and the trim read is registered, ``loop_core`` computes p, the integral
word, the sigma-delta's accumulator and its word for every code on full-cycle paths, and after the
falling edge only decodes the code one-hot and picks one of the 17. The one-hot code comes from
the taps sorted by a Batcher network of AND and OR pairs, ten gates deep, rather than from the
adder tree that counts them. The trim picks its end test, step growth and ramp sums the same way
and computes its dithered hold word for each of the nine offsets its next state can hold. With the
candidates in parallel, three full-cycle paths had to be shortened too. The filter's level is one
saturated three-term sum, the sigma-delta runs beside its two end values, and the trim's divider
takes its three bits a clock in one radix-8 step. The prescaler counter counts 4 Gray bits with a
parity flop, and ``count_sync`` extends them to the 12-bit count by each REF cycle's difference
modulo 16, which holds because the prescaler gives at most 13 cycles between two readings.
Synthesis maps 22,719 cells where it mapped 11,748. The flow bench run by hand at b9b182c
(2026-12-23, SPICE tree 15b39d5, which the flow does not read) meets setup with 0.028 ns at the
slow corner and 0.194 ns at the fast one, with hold at 0.020 ns and no routing violation. The
attempts are on the attempts page "Logic timing on ASAP7".
