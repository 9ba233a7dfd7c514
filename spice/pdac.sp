* pdac: sign-magnitude proportional DAC of switched loads
.subckt pdac vdd vss n1 n2 n3 p6 p5 p4 p3 p2 p1 p0
* sign rail
Npi p6b p6 vdd vdd pmos_lvt l=20n nfin=1          $ sign inverter, static between updates
Nni p6b p6 vss vss nmos_lvt l=20n nfin=1          $ as Npi
Npr rail p6b vdd vdd pmos_lvt l=20n nfin=4        $ 4 fins: the rail carries the switched loads' ring current
Nnr rail p6b vss vss nmos_lvt l=20n nfin=4        $ as Npr
* Positive codes add load on n1. Each magnitude switch returns to the sign rail, which is low
* for a positive code and at vdd for a negative one, where the switch cannot turn on. With a
* sign switch in series instead, the node between the two switches changed the load of every
* bit when the sign flipped, a jump of about 16 LSBs at zero.
Ca5 n1 xa5 {0.662f*cap_scale}                     $ 32 LSBs of load between the switch states
Nma5 xa5 p5 rail vss nmos_lvt l=20n nfin=1        $ 1 fin: its own capacitance is what the series capacitor hides
Ca4 n1 xa4 {0.408f*cap_scale}                     $ 16 LSBs of load between the switch states
Nma4 xa4 p4 rail vss nmos_lvt l=20n nfin=1        $ as Nma5
Ca3 n1 xa3 {0.261f*cap_scale}                     $ 8 LSBs of load between the switch states
Nma3 xa3 p3 rail vss nmos_lvt l=20n nfin=1        $ as Nma5
Ca2 n1 xa2 {0.17f*cap_scale}                      $ 4 LSBs of load between the switch states
Nma2 xa2 p2 rail vss nmos_lvt l=20n nfin=1        $ as Nma5
Ca1 n1 xa1 {0.115f*cap_scale}                     $ 2 LSBs of load between the switch states
Nma1 xa1 p1 rail vss nmos_lvt l=20n nfin=1        $ as Nma5
Ca0 n1 xa0 {0.0784f*cap_scale}                    $ 1 LSB, about 25 ppm at 6 GHz, against about 0.25 fF at xa0
Nma0 xa0 p0 rail vss nmos_lvt l=20n nfin=1        $ as Nma5
* negative codes remove load from n2: either switch low ties the capacitor to vdd
Cr5 n2 xr5 {0.599f*cap_scale}                     $ 32 LSBs: smaller than Ca5, because a floating add-bank node pumps below ground and loads n1 a little when off
Nsr5 xr5 p6 vdd vdd pmos_lvt l=20n nfin=1         $ 1 fin, as Nma5
Nmr5 xr5 p5 vdd vdd pmos_lvt l=20n nfin=1         $ magnitude switch
Cr4 n2 xr4 {0.369f*cap_scale}                     $ 16 LSBs
Nsr4 xr4 p6 vdd vdd pmos_lvt l=20n nfin=1         $ as Nsr5
Nmr4 xr4 p4 vdd vdd pmos_lvt l=20n nfin=1         $ as Nmr5
Cr3 n2 xr3 {0.236f*cap_scale}                     $ 8 LSBs
Nsr3 xr3 p6 vdd vdd pmos_lvt l=20n nfin=1         $ as Nsr5
Nmr3 xr3 p3 vdd vdd pmos_lvt l=20n nfin=1         $ as Nmr5
Cr2 n2 xr2 {0.154f*cap_scale}                     $ 4 LSBs
Nsr2 xr2 p6 vdd vdd pmos_lvt l=20n nfin=1         $ as Nsr5
Nmr2 xr2 p2 vdd vdd pmos_lvt l=20n nfin=1         $ as Nmr5
Cr1 n2 xr1 {0.104f*cap_scale}                     $ 2 LSBs
Nsr1 xr1 p6 vdd vdd pmos_lvt l=20n nfin=1         $ as Nsr5
Nmr1 xr1 p1 vdd vdd pmos_lvt l=20n nfin=1         $ as Nmr5
Cr0 n2 xr0 {0.0709f*cap_scale}                    $ 1 LSB
Nsr0 xr0 p6 vdd vdd pmos_lvt l=20n nfin=1         $ as Nsr5
Nmr0 xr0 p0 vdd vdd pmos_lvt l=20n nfin=1         $ as Nmr5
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
.ends pdac
