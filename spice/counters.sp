* counters: program and swallow counts for N = 4M + S
.subckt counters vdd vss clk m2 m1 m0 s1 s0 mc div
* The program count is a Johnson code (p1 p2 p3) reloaded from m2..m0 in its end state 001, so div
* rises on a change of p2 alone. Each next state comes from a static gate ahead of a plain TSPC flop,
* because logic stacked inside the flop's first stage shared charge into its floating node and
* flipped a bit while the clock was high.

* p1, stored inverted: p1b = t m2 m1 + tb p3
Nn16 d1 t w11 vss nmos_lvt l=20n nfin=1         $ static gate, minimum size
Nn17 w11 m2 w12 vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Nn18 w12 m1 vss vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Nn19 d1 tb w13 vss nmos_lvt l=20n nfin=1        $ static gate, minimum size
Nn10 w13 p3 vss vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Np15 z11 t vdd vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np16 z11 m2 vdd vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np17 z11 m1 vdd vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np18 d1 tb z11 vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np19 d1 p3 z11 vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np11 n1 d1 vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: counters run at a quarter of the ring's rate
Np12 a1 clk n1 vdd pmos_lvt l=20n nfin=1        $ clock gate next to a1
Nn11 a1 d1 vss vss nmos_lvt l=20n nfin=1         $ single pull-down, no inner node to share charge
Np13 b1 clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge
Nn12 b1 a1 x1 vss nmos_lvt l=20n nfin=1         $ evaluate
Nn13 x1 clk vss vss nmos_lvt l=20n nfin=1         $ evaluate
Np14 p1b b1 vdd vdd pmos_lvt l=20n nfin=1        $ output stage
Nn14 p1b clk y1 vss nmos_lvt l=20n nfin=1        $ output stage
Nn15 y1 b1 vss vss nmos_lvt l=20n nfin=1         $ output stage

* p2, stored inverted: p2b = t m2 (m1 + m0) + tb p1b
Nn26 d2 t w21 vss nmos_lvt l=20n nfin=1         $ static gate, minimum size
Nn27 w21 m2 w22 vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Nn28 w22 m1 vss vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Nn29 w22 m0 vss vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Nn20 d2 tb w23 vss nmos_lvt l=20n nfin=1        $ static gate, minimum size
Nn2a w23 p1b vss vss nmos_lvt l=20n nfin=1      $ static gate, minimum size
Np25 z21 t vdd vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np26 z21 m2 vdd vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np27 z22 m1 vdd vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np28 z21 m0 z22 vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np29 d2 tb z21 vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np20 d2 p1b z21 vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np21 n2 d2 vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: counters run at a quarter of the ring's rate
Np22 a2 clk n2 vdd pmos_lvt l=20n nfin=1        $ clock gate next to a2
Nn21 a2 d2 vss vss nmos_lvt l=20n nfin=1         $ single pull-down, no inner node to share charge
Np23 b2 clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge
Nn22 b2 a2 x2 vss nmos_lvt l=20n nfin=1         $ evaluate
Nn23 x2 clk vss vss nmos_lvt l=20n nfin=1         $ evaluate
Np24 p2b b2 vdd vdd pmos_lvt l=20n nfin=1        $ output stage
Nn24 p2b clk y2 vss nmos_lvt l=20n nfin=1        $ output stage
Nn25 y2 b2 vss vss nmos_lvt l=20n nfin=1         $ output stage

* p3, stored inverted: p3b = t m2 + tb p2b
Nn36 d3 t w31 vss nmos_lvt l=20n nfin=1         $ static gate, minimum size
Nn37 w31 m2 vss vss nmos_lvt l=20n nfin=1       $ static gate, minimum size
Nn38 d3 tb w32 vss nmos_lvt l=20n nfin=1        $ static gate, minimum size
Nn39 w32 p2b vss vss nmos_lvt l=20n nfin=1      $ static gate, minimum size
Np35 z31 t vdd vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np36 z31 m2 vdd vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np37 d3 tb z31 vdd pmos_lvt l=20n nfin=1        $ static gate, minimum size
Np38 d3 p2b z31 vdd pmos_lvt l=20n nfin=1       $ static gate, minimum size
Np31 n3 d3 vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: counters run at a quarter of the ring's rate
Np32 a3 clk n3 vdd pmos_lvt l=20n nfin=1        $ clock gate next to a3
Nn31 a3 d3 vss vss nmos_lvt l=20n nfin=1         $ single pull-down, no inner node to share charge
Np33 b3 clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge
Nn32 b3 a3 x3 vss nmos_lvt l=20n nfin=1         $ evaluate
Nn33 x3 clk vss vss nmos_lvt l=20n nfin=1         $ evaluate
Np34 p3b b3 vdd vdd pmos_lvt l=20n nfin=1        $ output stage
Nn34 p3b clk y3 vss nmos_lvt l=20n nfin=1        $ output stage
Nn35 y3 b3 vss vss nmos_lvt l=20n nfin=1         $ output stage
Np39 p3 p3b vdd vdd pmos_lvt l=20n nfin=1       $ minimum inverter
Nn30 p3 p3b vss vss nmos_lvt l=20n nfin=1       $ minimum inverter

* end state 001 gives the reload and div
Np51 tb p2b vdd vdd pmos_lvt l=20n nfin=1       $ nand of p2b and p3
Np52 tb p3 vdd vdd pmos_lvt l=20n nfin=1        $ nand of p2b and p3
Nn51 tb p2b v51 vss nmos_lvt l=20n nfin=2       $ 2 fins: two in series, sets the edge that starts div
Nn52 v51 p3 vss vss nmos_lvt l=20n nfin=2       $ as Nn51
Np53 t tb vdd vdd pmos_lvt l=20n nfin=1         $ reload select for the three flops
Nn53 t tb vss vss nmos_lvt l=20n nfin=1         $ reload select for the three flops
Np54 div tb vdd vdd pmos_lvt l=20n nfin=4       $ own driver for the TDC delay line, kept off the reload net
Nn54 div tb vss vss nmos_lvt l=20n nfin=4       $ as Np54

* modulus control, mc = p3 (s1 s0 + s1 p1b + s0 p2b)
* The swallow count has no flops of its own. mc is decoded from the Johnson state and is high in the
* last S states of each program count, which every M from 3 to 6 passes through.
Nn62 mcb p3 v61 vss nmos_lvt l=20n nfin=1       $ settles within one prescaler cycle
Nn63 v61 s1 v62 vss nmos_lvt l=20n nfin=1       $ s1 branch
Nn64 v62 s0 vss vss nmos_lvt l=20n nfin=1       $ s1 branch
Nn65 v62 p1b vss vss nmos_lvt l=20n nfin=1      $ s1 branch
Nn66 v61 s0 v63 vss nmos_lvt l=20n nfin=1       $ s0 branch
Nn67 v63 p2b vss vss nmos_lvt l=20n nfin=1      $ s0 branch
Np62 mcb p3 vdd vdd pmos_lvt l=20n nfin=1       $ dual of the pull-down
Np63 u61 s1 vdd vdd pmos_lvt l=20n nfin=1       $ dual of the pull-down
Np64 u62 s0 vdd vdd pmos_lvt l=20n nfin=1       $ dual of the pull-down
Np65 u61 p1b u62 vdd pmos_lvt l=20n nfin=1      $ dual of the pull-down
Np66 mcb s0 u61 vdd pmos_lvt l=20n nfin=1       $ dual of the pull-down
Np67 mcb p2b u61 vdd pmos_lvt l=20n nfin=1      $ dual of the pull-down
Np68 mc mcb vdd vdd pmos_lvt l=20n nfin=1       $ drives the prescaler's static mc input
Nn68 mc mcb vss vss nmos_lvt l=20n nfin=1       $ as Np68

Cw1 d1 vss {wire_cap}
Cw2 t vss {wire_cap}
Cw3 w11 vss {wire_cap}
Cw4 w12 vss {wire_cap}
Cw5 tb vss {wire_cap}
Cw6 w13 vss {wire_cap}
Cw7 p3 vss {wire_cap}
Cw8 z11 vss {wire_cap}
Cw9 n1 vss {wire_cap}
Cw10 a1 vss {wire_cap}
Cw11 b1 vss {wire_cap}
Cw12 x1 vss {wire_cap}
Cw13 p1b vss {wire_cap}
Cw14 y1 vss {wire_cap}
Cw15 d2 vss {wire_cap}
Cw16 w21 vss {wire_cap}
Cw17 w22 vss {wire_cap}
Cw18 w23 vss {wire_cap}
Cw19 z21 vss {wire_cap}
Cw20 z22 vss {wire_cap}
Cw21 n2 vss {wire_cap}
Cw22 a2 vss {wire_cap}
Cw23 b2 vss {wire_cap}
Cw24 x2 vss {wire_cap}
Cw25 p2b vss {wire_cap}
Cw26 y2 vss {wire_cap}
Cw27 d3 vss {wire_cap}
Cw28 w31 vss {wire_cap}
Cw29 w32 vss {wire_cap}
Cw30 z31 vss {wire_cap}
Cw31 n3 vss {wire_cap}
Cw32 a3 vss {wire_cap}
Cw33 b3 vss {wire_cap}
Cw34 x3 vss {wire_cap}
Cw35 p3b vss {wire_cap}
Cw36 y3 vss {wire_cap}
Cw37 v51 vss {wire_cap}
Cw38 div vss {wire_cap}
Cw39 mcb vss {wire_cap}
Cw40 v61 vss {wire_cap}
Cw41 v62 vss {wire_cap}
Cw42 v63 vss {wire_cap}
Cw43 u61 vss {wire_cap}
Cw44 u62 vss {wire_cap}
Cw45 mc vss {wire_cap}
.ends counters
