* restore: ring node to full-swing clock
.subckt restore vdd vss in out
* coupling and self-bias
C1 in x {2f*cap_scale}                          $ 2 fF: keeps 85% of the ring swing at x while the ring sees about 0.3 fF
R1 y x {2meg*res_scale}                         $ 2 Mohm: with the inverter gain the high-pass corner sits near 0.3 GHz
Np1 y x vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: light load on x, trip point near vdd/2
Nn1 y x vss vss nmos_lvt l=20n nfin=2           $ matched to Np1 for a mid-rail trip point
* output stage
Np2 out y vdd vdd pmos_lvt l=20n nfin=4         $ fan-out of 2: sharp edges into the prescaler clock
Nn2 out y vss vss nmos_lvt l=20n nfin=4         $ equal fins keep rise and fall matched
Cw1 x vss {wire_cap}
Cw2 y vss {wire_cap}
Cw3 out vss {wire_cap}
.ends restore
