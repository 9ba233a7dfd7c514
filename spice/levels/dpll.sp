* dpll: the whole analog loop around the co-simulated logic
.subckt dpll vdd vss ref_in en band3 band2 band1 band0 m2 m1 m0 s1 s0
+ i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16
+ i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0
+ i_b4 i_b3 i_b2 i_b1 i_b0 p6 p5 p4 p3 p2 p1 p0
+ ref div q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead out
Xdco vdd vss en band3 band2 band1 band0
+ i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16
+ i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0
+ i_b4 i_b3 i_b2 i_b1 i_b0 p6 p5 p4 p3 p2 p1 p0 clk_div clk_out dco
Xdivider vdd vss clk_div m2 m1 m0 s1 s0 div divider
Xbuffer vdd vss clk_out out buffer
Xrefbuf vdd vss ref_in ref refbuf
Xtdc vdd vss ref div q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead tdc
.ends dpll
