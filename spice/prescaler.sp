* prescaler: TSPC divide by 4 or 5
.subckt prescaler vdd vss clk mc out
* first flop, q1 = nor(q2, q3)
Np11 n11 q2 vdd vdd pmos_lvt l=20n nfin=2       $ three in series: 2 fins still settle a1 inside half a 12 GHz cycle
Np12 n12 q3 n11 vdd pmos_lvt l=20n nfin=2       $ as Np11
Np13 a1 clk n12 vdd pmos_lvt l=20n nfin=2       $ clock gate next to a1, so n11 and n12 cannot share charge into a1 while the clock is high
Nn11 a1 q2 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: the pull-down has no series device
Nn12 a1 q3 vss vss nmos_lvt l=20n nfin=1        $ as Nn11
Np14 b1 clk vdd vdd pmos_lvt l=20n nfin=2       $ precharge
Nn13 b1 a1 x1 vss nmos_lvt l=20n nfin=2         $ evaluate, two in series
Nn14 x1 clk vss vss nmos_lvt l=20n nfin=2       $ as Nn13
Np15 q1 b1 vdd vdd pmos_lvt l=20n nfin=2        $ output stage
Nn15 q1 clk y1 vss nmos_lvt l=20n nfin=2        $ two in series
Nn16 y1 b1 vss vss nmos_lvt l=20n nfin=2        $ as Nn15

* second flop, q2b = not q1
Np21 n21 q1 vdd vdd pmos_lvt l=20n nfin=2       $ two in series
Np22 a2 clk n21 vdd pmos_lvt l=20n nfin=2       $ clock gate next to a2, as in the first flop
Nn21 a2 q1 vss vss nmos_lvt l=20n nfin=1        $ single pull-down
Np23 b2 clk vdd vdd pmos_lvt l=20n nfin=2       $ precharge
Nn22 b2 a2 x2 vss nmos_lvt l=20n nfin=2         $ evaluate, two in series
Nn23 x2 clk vss vss nmos_lvt l=20n nfin=2       $ as Nn22
Np24 q2b b2 vdd vdd pmos_lvt l=20n nfin=2       $ output stage
Nn24 q2b clk y2 vss nmos_lvt l=20n nfin=2       $ two in series
Nn25 y2 b2 vss vss nmos_lvt l=20n nfin=2        $ as Nn24
Np26 q2 q2b vdd vdd pmos_lvt l=20n nfin=2       $ restores the true q2 for the first and third flops
Nn26 q2 q2b vss vss nmos_lvt l=20n nfin=2       $ as Np26

* third flop, q3 = mc and q2
Np31 n31 mcb vdd vdd pmos_lvt l=20n nfin=2      $ three in series, as in the first flop
Np32 n32 q2b n31 vdd pmos_lvt l=20n nfin=2      $ as Np31
Np33 a3 clk n32 vdd pmos_lvt l=20n nfin=2       $ clock gate next to a3, as in the first flop
Nn31 a3 mcb vss vss nmos_lvt l=20n nfin=1       $ holds q3 low while dividing by 4
Nn32 a3 q2b vss vss nmos_lvt l=20n nfin=1       $ single pull-down
Np34 b3 clk vdd vdd pmos_lvt l=20n nfin=2       $ precharge
Nn33 b3 a3 x3 vss nmos_lvt l=20n nfin=2         $ evaluate, two in series
Nn34 x3 clk vss vss nmos_lvt l=20n nfin=2       $ as Nn33
Np35 q3 b3 vdd vdd pmos_lvt l=20n nfin=2        $ output stage
Nn35 q3 clk y3 vss nmos_lvt l=20n nfin=2        $ two in series
Nn36 y3 b3 vss vss nmos_lvt l=20n nfin=2        $ as Nn35

* modulus control and output
* out rises as q2 falls, on the input edge at which the third flop takes mc. The counters switch
* mc just after it, so mc has a whole prescaler cycle to settle before it is taken again.
Np41 mcb mc vdd vdd pmos_lvt l=20n nfin=1       $ 1 fin: mc has a whole prescaler cycle to settle
Nn41 mcb mc vss vss nmos_lvt l=20n nfin=1       $ as Np41
Np42 out q2 vdd vdd pmos_lvt l=20n nfin=3       $ drives the counters' clock gates
Nn42 out q2 vss vss nmos_lvt l=20n nfin=3       $ as Np42

Cw1 n11 vss {wire_cap}
Cw2 n12 vss {wire_cap}
Cw3 a1 vss {wire_cap}
Cw4 b1 vss {wire_cap}
Cw5 x1 vss {wire_cap}
Cw6 q1 vss {wire_cap}
Cw7 y1 vss {wire_cap}
Cw8 n21 vss {wire_cap}
Cw9 a2 vss {wire_cap}
Cw10 b2 vss {wire_cap}
Cw11 x2 vss {wire_cap}
Cw12 q2b vss {wire_cap}
Cw13 y2 vss {wire_cap}
Cw14 q2 vss {wire_cap}
Cw15 n31 vss {wire_cap}
Cw16 n32 vss {wire_cap}
Cw17 a3 vss {wire_cap}
Cw18 b3 vss {wire_cap}
Cw19 x3 vss {wire_cap}
Cw20 q3 vss {wire_cap}
Cw21 y3 vss {wire_cap}
Cw22 mcb vss {wire_cap}
Cw23 out vss {wire_cap}
.ends prescaler
