* pdac: sign-magnitude proportional DAC of switched loads
.subckt pdac vdd vss n1 n2 n3 p6 p5 p4 p3 p2 p1 p0
* sign rail
Npi p6b p6 vdd vdd pmos_lvt l=20n nfin=1          $ sign inverter, static between updates
Nni p6b p6 vss vss nmos_lvt l=20n nfin=1          $ as Npi
Npr rail p6b vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: drives only the remove bank's six NAND inputs
Nnr rail p6b vss vss nmos_lvt l=20n nfin=1        $ as Npr
* Each cell is a series capacitor from its ring node to a switch node, and one switch that ties
* that node to a supply. A NAND of the bit and the sign turns the switch off, so a cell's switch
* conducts only in its own sign and its node stays at one level in every state. Positive codes
* add load on n1: an add cell connects when its bit is high and p6b (the inverse of p6) is high.
* Negative codes remove load from n2: a remove cell disconnects when its bit and the sign rail
* are both high. With both switches of a cell in parallel, one on the sign and one on the bit,
* every cell's resistance doubled at the sign change, a jump of 1.6 LSBs at tt.
* A bit's load step is C^2 / (C + Coff), where Coff is its switch node's own capacitance, and
* the fixed 0.15 fF of wire on every node made the large bits light. A shunt capacitor brings
* each node to the same share of fixed capacitance, so cap_scale moves every bit alike, and the
* switches grow with their series capacitors, so their on-resistance costs every bit about the
* same. A keeper far above the node's reactance holds each off node at its switch's supply:
* floating, the nodes followed leakage and gate current and the ring wandered by several ppm.
* add bank on n1, cells tied to vdd
Ca5 n1 xa5 {0.844f*cap_scale}                     $ 32 LSBs against the switch and wire alone, which set the share for the others
Nma5 xa5 ga5 vdd vdd pmos_lvt l=20n nfin=8        $ 8 fins: R times C near the 1-fin LSB's, under 0.06 rad at 6 GHz at ss_hot
Rka5 xa5 vdd {2meg*res_scale}                     $ 2 Mohm: over 50 times the node's reactance at 6 GHz, and 1.5 to 2 ns with it
Npc5 ga5 p6b vdd vdd pmos_lvt l=20n nfin=1        $ NAND of p6b and p5 on the switch's gate, 1 fin: static between updates
Npd5 ga5 p5 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nnc5 ga5 p6b ma5 vss nmos_lvt l=20n nfin=1        $ as Npc5
Nnd5 ma5 p5 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Ca4 n1 xa4 {0.524f*cap_scale}                     $ 16 LSBs
Csa4 xa4 vss {0.126f*cap_scale}                   $ wire and switch 25% of the node's capacitance, as on xa5
Nma4 xa4 ga4 vdd vdd pmos_lvt l=20n nfin=4        $ 4 fins, as Nma5
Rka4 xa4 vdd {2meg*res_scale}                     $ as Rka5
Npc4 ga4 p6b vdd vdd pmos_lvt l=20n nfin=1        $ as Npc5
Npd4 ga4 p4 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nnc4 ga4 p6b ma4 vss nmos_lvt l=20n nfin=1        $ as Npc5
Nnd4 ma4 p4 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Ca3 n1 xa3 {0.343f*cap_scale}                     $ 8 LSBs
Csa3 xa3 vss {0.21f*cap_scale}                    $ as Csa4
Nma3 xa3 ga3 vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins, as Nma5
Rka3 xa3 vdd {2meg*res_scale}                     $ as Rka5
Npc3 ga3 p6b vdd vdd pmos_lvt l=20n nfin=1        $ as Npc5
Npd3 ga3 p3 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nnc3 ga3 p6b ma3 vss nmos_lvt l=20n nfin=1        $ as Npc5
Nnd3 ma3 p3 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Ca2 n1 xa2 {0.242f*cap_scale}                     $ 4 LSBs
Csa2 xa2 vss {0.311f*cap_scale}                   $ as Csa4
Nma2 xa2 ga2 vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins, as Nma5
Rka2 xa2 vdd {2meg*res_scale}                     $ as Rka5
Npc2 ga2 p6b vdd vdd pmos_lvt l=20n nfin=1        $ as Npc5
Npd2 ga2 p2 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nnc2 ga2 p6b ma2 vss nmos_lvt l=20n nfin=1        $ as Npc5
Nnd2 ma2 p2 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Ca1 n1 xa1 {0.164f*cap_scale}                     $ 2 LSBs
Csa1 xa1 vss {0.34f*cap_scale}                    $ as Csa4
Nma1 xa1 ga1 vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin, as Nma5
Rka1 xa1 vdd {2meg*res_scale}                     $ as Rka5
Npc1 ga1 p6b vdd vdd pmos_lvt l=20n nfin=1        $ as Npc5
Npd1 ga1 p1 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nnc1 ga1 p6b ma1 vss nmos_lvt l=20n nfin=1        $ as Npc5
Nnd1 ma1 p1 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Ca0 n1 xa0 {0.116f*cap_scale}                     $ 1 LSB, about 26 ppm at 6 GHz at tt
Csa0 xa0 vss {0.389f*cap_scale}                   $ as Csa4
Nma0 xa0 ga0 vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin, as Nma5
Rka0 xa0 vdd {2meg*res_scale}                     $ as Rka5
Npc0 ga0 p6b vdd vdd pmos_lvt l=20n nfin=1        $ as Npc5
Npd0 ga0 p0 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nnc0 ga0 p6b ma0 vss nmos_lvt l=20n nfin=1        $ as Npc5
Nnd0 ma0 p0 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
* remove bank on n2, cells tied to ground
Cr5 n2 xr5 {0.782f*cap_scale}                     $ 32 LSBs, sized as Ca5 for n2, which moves the ring 4% more a fF
Nmr5 xr5 gr5 vss vss nmos_lvt l=20n nfin=8        $ as Nma5
Rkr5 xr5 vss {2meg*res_scale}                     $ as Rka5
Npa5 gr5 rail vdd vdd pmos_lvt l=20n nfin=1       $ as Npc5, of the rail and the bit
Npb5 gr5 p5 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nna5 gr5 rail mr5 vss nmos_lvt l=20n nfin=1       $ as Npc5
Nnb5 mr5 p5 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Cr4 n2 xr4 {0.506f*cap_scale}                     $ 16 LSBs
Csr4 xr4 vss {0.149f*cap_scale}                   $ wire and switch 21% of the node's capacitance, as on xr5
Nmr4 xr4 gr4 vss vss nmos_lvt l=20n nfin=4        $ as Nma4
Rkr4 xr4 vss {2meg*res_scale}                     $ as Rka5
Npa4 gr4 rail vdd vdd pmos_lvt l=20n nfin=1       $ as Npc5, of the rail and the bit
Npb4 gr4 p4 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nna4 gr4 rail mr4 vss nmos_lvt l=20n nfin=1       $ as Npc5
Nnb4 mr4 p4 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Cr3 n2 xr3 {0.341f*cap_scale}                     $ 8 LSBs
Csr3 xr3 vss {0.251f*cap_scale}                   $ as Csr4
Nmr3 xr3 gr3 vss vss nmos_lvt l=20n nfin=2        $ as Nma3
Rkr3 xr3 vss {2meg*res_scale}                     $ as Rka5
Npa3 gr3 rail vdd vdd pmos_lvt l=20n nfin=1       $ as Npc5, of the rail and the bit
Npb3 gr3 p3 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nna3 gr3 rail mr3 vss nmos_lvt l=20n nfin=1       $ as Npc5
Nnb3 mr3 p3 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Cr2 n2 xr2 {0.241f*cap_scale}                     $ 4 LSBs
Csr2 xr2 vss {0.351f*cap_scale}                   $ as Csr4
Nmr2 xr2 gr2 vss vss nmos_lvt l=20n nfin=2        $ as Nma2
Rkr2 xr2 vss {2meg*res_scale}                     $ as Rka5
Npa2 gr2 rail vdd vdd pmos_lvt l=20n nfin=1       $ as Npc5, of the rail and the bit
Npb2 gr2 p2 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nna2 gr2 rail mr2 vss nmos_lvt l=20n nfin=1       $ as Npc5
Nnb2 mr2 p2 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Cr1 n2 xr1 {0.166f*cap_scale}                     $ 2 LSBs
Csr1 xr1 vss {0.394f*cap_scale}                   $ as Csr4
Nmr1 xr1 gr1 vss vss nmos_lvt l=20n nfin=1        $ as Nma1
Rkr1 xr1 vss {2meg*res_scale}                     $ as Rka5
Npa1 gr1 rail vdd vdd pmos_lvt l=20n nfin=1       $ as Npc5, of the rail and the bit
Npb1 gr1 p1 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nna1 gr1 rail mr1 vss nmos_lvt l=20n nfin=1       $ as Npc5
Nnb1 mr1 p1 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
Cr0 n2 xr0 {0.117f*cap_scale}                     $ 1 LSB
Csr0 xr0 vss {0.443f*cap_scale}                   $ as Csr4
Nmr0 xr0 gr0 vss vss nmos_lvt l=20n nfin=1        $ as Nma0
Rkr0 xr0 vss {2meg*res_scale}                     $ as Rka5
Npa0 gr0 rail vdd vdd pmos_lvt l=20n nfin=1       $ as Npc5, of the rail and the bit
Npb0 gr0 p0 vdd vdd pmos_lvt l=20n nfin=1         $ as Npc5
Nna0 gr0 rail mr0 vss nmos_lvt l=20n nfin=1       $ as Npc5
Nnb0 mr0 p0 vss vss nmos_lvt l=20n nfin=1         $ as Npc5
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
Cw15 ga5 vss {wire_cap}
Cw16 ga4 vss {wire_cap}
Cw17 ga3 vss {wire_cap}
Cw18 ga2 vss {wire_cap}
Cw19 ga1 vss {wire_cap}
Cw20 ga0 vss {wire_cap}
Cw21 ma5 vss {wire_cap}
Cw22 ma4 vss {wire_cap}
Cw23 ma3 vss {wire_cap}
Cw24 ma2 vss {wire_cap}
Cw25 ma1 vss {wire_cap}
Cw26 ma0 vss {wire_cap}
Cw27 gr5 vss {wire_cap}
Cw28 gr4 vss {wire_cap}
Cw29 gr3 vss {wire_cap}
Cw30 gr2 vss {wire_cap}
Cw31 gr1 vss {wire_cap}
Cw32 gr0 vss {wire_cap}
Cw33 mr5 vss {wire_cap}
Cw34 mr4 vss {wire_cap}
Cw35 mr3 vss {wire_cap}
Cw36 mr2 vss {wire_cap}
Cw37 mr1 vss {wire_cap}
Cw38 mr0 vss {wire_cap}
.ends pdac
