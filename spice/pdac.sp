* pdac: sign-magnitude proportional DAC of switched loads
.subckt pdac vdd vss n1 n2 n3 p6 p5 p4 p3 p2 p1 p0
* sign rail
Npi p6b p6 vdd vdd pmos_lvt l=20n nfin=1          $ sign inverter, static between updates
Nni p6b p6 vss vss nmos_lvt l=20n nfin=1          $ as Npi
Npr rail p6b vdd vdd pmos_lvt l=20n nfin=4        $ 4 fins: holds the rail at vdd for negative codes, where the add bank carries no ring current
Nnr rail p6b vss vss nmos_lvt l=20n nfin=32       $ 32 fins: every add switch's ring current returns through it, and at code 63 it leaves 0.1% of compression at ss_hot
* Positive codes add load on n1. Each magnitude switch returns to the sign rail, which is low
* for a positive code and at vdd for a negative one, where the switch cannot turn on. With a
* sign switch in series instead, the node between the two switches changed the load of every
* bit when the sign flipped, a jump of about 16 LSBs at zero.
* A bit's load step is C^2 / (C + Coff), where Coff is its switch node's own capacitance, and
* the fixed 0.15 fF of wire on every node made the large bits light. A shunt capacitor brings
* each node to the same share of wire, so cap_scale moves every bit alike, and the switches
* grow with their series capacitors, so their on-resistance costs every bit about the same.
Ca5 n1 xa5 {0.809f*cap_scale}                     $ 32 LSBs against the switch and wire alone, which set the share for the others
Nma5 xa5 p5 rail vss nmos_lvt l=20n nfin=8        $ 8 fins: R times C near the 1-fin LSB's, under 0.06 rad at 6 GHz at ss_hot
Ca4 n1 xa4 {0.524f*cap_scale}                     $ 16 LSBs
Csa4 xa4 vss {0.154f*cap_scale}                   $ wire and switch 21% of the node's capacitance, as on xa5
Nma4 xa4 p4 rail vss nmos_lvt l=20n nfin=4        $ 4 fins, as Nma5
Ca3 n1 xa3 {0.353f*cap_scale}                     $ 8 LSBs
Csa3 xa3 vss {0.26f*cap_scale}                    $ as Csa4
Nma3 xa3 p3 rail vss nmos_lvt l=20n nfin=2        $ 2 fins, as Nma5
Ca2 n1 xa2 {0.249f*cap_scale}                     $ 4 LSBs
Csa2 xa2 vss {0.363f*cap_scale}                   $ as Csa4
Nma2 xa2 p2 rail vss nmos_lvt l=20n nfin=2        $ 2 fins, as Nma5
Ca1 n1 xa1 {0.172f*cap_scale}                     $ 2 LSBs
Csa1 xa1 vss {0.408f*cap_scale}                   $ as Csa4
Nma1 xa1 p1 rail vss nmos_lvt l=20n nfin=1        $ 1 fin, as Nma5
Ca0 n1 xa0 {0.121f*cap_scale}                     $ 1 LSB, about 26 ppm at 6 GHz at tt
Csa0 xa0 vss {0.458f*cap_scale}                   $ as Csa4
Nma0 xa0 p0 rail vss nmos_lvt l=20n nfin=1        $ as Nma1
* Negative codes remove load from n2. A cell's one switch opens only when p6 and its bit are
* both high, so a connected cell sees the same on-resistance at either sign. With a switch on p6
* and one on the bit in parallel, every cell's resistance doubled at the sign change, a jump of
* 1.6 LSBs at tt and 4 at ss_hot.
Cr5 n2 xr5 {0.782f*cap_scale}                     $ 32 LSBs, sized as Ca5 for n2, which moves the ring 4% more a fF
Nmr5 xr5 g5 vss vss nmos_lvt l=20n nfin=8         $ as Nma5
Npa5 g5 p6 vdd vdd pmos_lvt l=20n nfin=1          $ NAND of p6 and p5 on the switch's gate, 1 fin: static between updates
Npb5 g5 p5 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Nna5 g5 p6 m5 vss nmos_lvt l=20n nfin=1           $ as Npa5
Nnb5 m5 p5 vss vss nmos_lvt l=20n nfin=1          $ as Npa5
Cr4 n2 xr4 {0.506f*cap_scale}                     $ 16 LSBs
Csr4 xr4 vss {0.149f*cap_scale}                   $ as Csa4
Nmr4 xr4 g4 vss vss nmos_lvt l=20n nfin=4         $ as Nma4
Npa4 g4 p6 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Npb4 g4 p4 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Nna4 g4 p6 m4 vss nmos_lvt l=20n nfin=1           $ as Npa5
Nnb4 m4 p4 vss vss nmos_lvt l=20n nfin=1          $ as Npa5
Cr3 n2 xr3 {0.341f*cap_scale}                     $ 8 LSBs
Csr3 xr3 vss {0.251f*cap_scale}                   $ as Csa4
Nmr3 xr3 g3 vss vss nmos_lvt l=20n nfin=2         $ as Nma3
Npa3 g3 p6 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Npb3 g3 p3 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Nna3 g3 p6 m3 vss nmos_lvt l=20n nfin=1           $ as Npa5
Nnb3 m3 p3 vss vss nmos_lvt l=20n nfin=1          $ as Npa5
Cr2 n2 xr2 {0.241f*cap_scale}                     $ 4 LSBs
Csr2 xr2 vss {0.351f*cap_scale}                   $ as Csa4
Nmr2 xr2 g2 vss vss nmos_lvt l=20n nfin=2         $ as Nma2
Npa2 g2 p6 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Npb2 g2 p2 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Nna2 g2 p6 m2 vss nmos_lvt l=20n nfin=1           $ as Npa5
Nnb2 m2 p2 vss vss nmos_lvt l=20n nfin=1          $ as Npa5
Cr1 n2 xr1 {0.166f*cap_scale}                     $ 2 LSBs
Csr1 xr1 vss {0.394f*cap_scale}                   $ as Csa4
Nmr1 xr1 g1 vss vss nmos_lvt l=20n nfin=1         $ as Nma1
Npa1 g1 p6 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Npb1 g1 p1 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Nna1 g1 p6 m1 vss nmos_lvt l=20n nfin=1           $ as Npa5
Nnb1 m1 p1 vss vss nmos_lvt l=20n nfin=1          $ as Npa5
Cr0 n2 xr0 {0.117f*cap_scale}                     $ 1 LSB
Csr0 xr0 vss {0.443f*cap_scale}                   $ as Csa4
Nmr0 xr0 g0 vss vss nmos_lvt l=20n nfin=1         $ as Nma0
Npa0 g0 p6 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Npb0 g0 p0 vdd vdd pmos_lvt l=20n nfin=1          $ as Npa5
Nna0 g0 p6 m0 vss nmos_lvt l=20n nfin=1           $ as Npa5
Nnb0 m0 p0 vss vss nmos_lvt l=20n nfin=1          $ as Npa5
Cw1 p6b vss {wire_cap}
Cw2 rail vss {wire_cap}
Cw3 xa5 vss {wire_cap}
Cw4 xa4 vss {wire_cap}
Cw5 xa3 vss {wire_cap}
Cw6 xa2 vss {wire_cap}
Cw7 xa1 vss {wire_cap}
Cw8 xa0 vss {wire_cap}
Cw9 xr5 vss {wire_cap}
Cw10 xr4 vss {wire_cap}
Cw11 xr3 vss {wire_cap}
Cw12 xr2 vss {wire_cap}
Cw13 xr1 vss {wire_cap}
Cw14 xr0 vss {wire_cap}
Cw15 g5 vss {wire_cap}
Cw16 g4 vss {wire_cap}
Cw17 g3 vss {wire_cap}
Cw18 g2 vss {wire_cap}
Cw19 g1 vss {wire_cap}
Cw20 g0 vss {wire_cap}
Cw21 m5 vss {wire_cap}
Cw22 m4 vss {wire_cap}
Cw23 m3 vss {wire_cap}
Cw24 m2 vss {wire_cap}
Cw25 m1 vss {wire_cap}
Cw26 m0 vss {wire_cap}
.ends pdac
