* Co-simulated loop logic (rtl/loop_cosim.sv) between analog nodes
* The deck defines the d_cosim model loop_logic_cosim, which names the compiled .vvp. The input
* list follows the wrapper's input vector from its MSB: REF, rst_n, lead, q15 ... q0.

.subckt loop_logic vdd vss ref rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead
+ i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16 i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0 i_b4 i_b3 i_b2 i_b1 i_b0 p6 p5 p4 p3 p2 p1 p0

* logic inputs at half supply
ain [ref rst_n lead q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [d_ref d_rst_n d_lead d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* filter, 20 ps clock to output set by the model's delay
alogic [d_ref d_rst_n d_lead d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_i_u30 d_i_u29 d_i_u28 d_i_u27 d_i_u26 d_i_u25 d_i_u24 d_i_u23 d_i_u22 d_i_u21 d_i_u20 d_i_u19 d_i_u18 d_i_u17 d_i_u16 d_i_u15 d_i_u14 d_i_u13 d_i_u12 d_i_u11 d_i_u10 d_i_u9 d_i_u8 d_i_u7 d_i_u6 d_i_u5 d_i_u4 d_i_u3 d_i_u2 d_i_u1 d_i_u0 d_i_b4 d_i_b3 d_i_b2 d_i_b1 d_i_b0 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] loop_logic_cosim

* output cells, 15 ps edges through 50 ohm. Driven straight onto the DAC gates, a bridge's
* branch stalled the solver at ff_cold (time step too small).
aout [d_i_u30 d_i_u29 d_i_u28 d_i_u27 d_i_u26 d_i_u25 d_i_u24 d_i_u23 d_i_u22 d_i_u21 d_i_u20 d_i_u19 d_i_u18 d_i_u17 d_i_u16 d_i_u15 d_i_u14 d_i_u13 d_i_u12 d_i_u11 d_i_u10 d_i_u9 d_i_u8 d_i_u7 d_i_u6 d_i_u5 d_i_u4 d_i_u3 d_i_u2 d_i_u1 d_i_u0 d_i_b4 d_i_b3 d_i_b2 d_i_b1 d_i_b0 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [o_i_u30 o_i_u29 o_i_u28 o_i_u27 o_i_u26 o_i_u25 o_i_u24 o_i_u23 o_i_u22 o_i_u21 o_i_u20 o_i_u19 o_i_u18 o_i_u17 o_i_u16 o_i_u15 o_i_u14 o_i_u13 o_i_u12 o_i_u11 o_i_u10 o_i_u9 o_i_u8 o_i_u7 o_i_u6 o_i_u5 o_i_u4 o_i_u3 o_i_u2 o_i_u1 o_i_u0 o_i_b4 o_i_b3 o_i_b2 o_i_b1 o_i_b0 o_p6 o_p5 o_p4 o_p3 o_p2 o_p1 o_p0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p

Ro_i_u30 o_i_u30 i_u30 50
Ro_i_u29 o_i_u29 i_u29 50
Ro_i_u28 o_i_u28 i_u28 50
Ro_i_u27 o_i_u27 i_u27 50
Ro_i_u26 o_i_u26 i_u26 50
Ro_i_u25 o_i_u25 i_u25 50
Ro_i_u24 o_i_u24 i_u24 50
Ro_i_u23 o_i_u23 i_u23 50
Ro_i_u22 o_i_u22 i_u22 50
Ro_i_u21 o_i_u21 i_u21 50
Ro_i_u20 o_i_u20 i_u20 50
Ro_i_u19 o_i_u19 i_u19 50
Ro_i_u18 o_i_u18 i_u18 50
Ro_i_u17 o_i_u17 i_u17 50
Ro_i_u16 o_i_u16 i_u16 50
Ro_i_u15 o_i_u15 i_u15 50
Ro_i_u14 o_i_u14 i_u14 50
Ro_i_u13 o_i_u13 i_u13 50
Ro_i_u12 o_i_u12 i_u12 50
Ro_i_u11 o_i_u11 i_u11 50
Ro_i_u10 o_i_u10 i_u10 50
Ro_i_u9 o_i_u9 i_u9 50
Ro_i_u8 o_i_u8 i_u8 50
Ro_i_u7 o_i_u7 i_u7 50
Ro_i_u6 o_i_u6 i_u6 50
Ro_i_u5 o_i_u5 i_u5 50
Ro_i_u4 o_i_u4 i_u4 50
Ro_i_u3 o_i_u3 i_u3 50
Ro_i_u2 o_i_u2 i_u2 50
Ro_i_u1 o_i_u1 i_u1 50
Ro_i_u0 o_i_u0 i_u0 50
Ro_i_b4 o_i_b4 i_b4 50
Ro_i_b3 o_i_b3 i_b3 50
Ro_i_b2 o_i_b2 i_b2 50
Ro_i_b1 o_i_b1 i_b1 50
Ro_i_b0 o_i_b0 i_b0 50
Ro_p6 o_p6 p6 50
Ro_p5 o_p5 p5 50
Ro_p4 o_p4 p4 50
Ro_p3 o_p3 p3 50
Ro_p2 o_p2 p2 50
Ro_p1 o_p1 p1 50
Ro_p0 o_p0 p0 50

.ends loop_logic
