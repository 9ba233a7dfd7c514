TDC word one cycle late in the behavioural deck
===============================================

**What failed.** The TDC word reached the logic one cycle late in the behavioural loop deck.

**Cause.** XSPICE d_dff adds its own default rise and fall delay of 1 ns on top of clk_delay.

**Fix.** The flop model in ``benches/behavioural/tdc.inc`` now sets rise_delay and fall_delay
to 1 ps.
