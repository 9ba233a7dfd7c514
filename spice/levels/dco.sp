* dco: bias, integral DAC, ring, band bank, proportional DAC and the ring's restorers
.subckt dco vdd vss en band3 band2 band1 band0
+ i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16
+ i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0
+ i_b4 i_b3 i_b2 i_b1 i_b0 p6 p5 p4 p3 p2 p1 p0 clk_div clk_out
Xbias vdd vss en pbias nbias bias
Xidac vdd vss pbias
+ i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16
+ i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0
+ i_b4 i_b3 i_b2 i_b1 i_b0 vring idac
Xring vring vss n1 n2 n3 ring
Xbank vdd vss n1 n2 n3 band3 band2 band1 band0 bank
Xpdac vdd vss n1 n2 n3 p6 p5 p4 p3 p2 p1 p0 pdac
* restorers: n1 to the prescaler, n2 to the output buffer, a matching dummy on n3
Xdiv vdd vss n1 clk_div restore
Xout vdd vss n2 clk_out restore
Xdummy vdd vss n3 spare restore
.ends dco
