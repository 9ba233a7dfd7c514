* divider: prescaler and counters
.subckt divider vdd vss clk m2 m1 m0 s1 s0 div
Xprescaler vdd vss clk mc pclk prescaler
Xcounters vdd vss pclk m2 m1 m0 s1 s0 mc div counters
.ends divider
