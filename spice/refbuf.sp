* refbuf: reference receiver and clock driver
.subckt refbuf vdd vss ref_in ref
* input inverter, a light load on the 50 ohm line
Np1 a ref_in vdd vdd pmos_lvt l=20n nfin=6   $ 6 fins: well under 1 fF on the line, fan-out of 4 to the driver
Nn1 a ref_in vss vss nmos_lvt l=20n nfin=4   $ 4 fins: trip point at mid-rail with the wider PMOS
* driver for the TDC clock inputs and the logic clock
Np2 ref a vdd vdd pmos_lvt l=20n nfin=24     $ 24 fins: 20-80% edge near 15 ps into 12 fF at ss_hot
Nn2 ref a vss vss nmos_lvt l=20n nfin=18     $ 18 fins: fall matched to the rise
Cw1 a vss {wire_cap}
Cw2 ref vss {wire_cap}
.ends refbuf
