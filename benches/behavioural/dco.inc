* Behavioural DCO and divide-by-N, phase integrated against the reference
* f = f0 (1 + integral_gain (w - word0)) (1 - proportional_gain p), where w is the integral
* DAC word and p the signed proportional code. The capacitor holds DIV's lead over the
* reference in ps, and integrates only while run is high, so a deck can hold the phase while
* the logic leaves reset.

.subckt dco_behavioural vdd vss i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16 i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0 i_b4 i_b3 i_b2 i_b1 i_b0 p6 p5 p4 p3 p2 p1 p0 run div
+ params: f0=6g integral_gain=5e-4 proportional_gain=30e-6 word0=512 ratio=24 fref=250meg sharpness=20

* DAC codes from the bit levels
bword word vss v = (32*(v(i_u0) + v(i_u1) + v(i_u2) + v(i_u3) + v(i_u4) + v(i_u5) + v(i_u6) + v(i_u7) + v(i_u8) + v(i_u9) + v(i_u10) + v(i_u11) + v(i_u12) + v(i_u13) + v(i_u14) + v(i_u15) + v(i_u16) + v(i_u17) + v(i_u18) + v(i_u19) + v(i_u20) + v(i_u21) + v(i_u22) + v(i_u23) + v(i_u24) + v(i_u25) + v(i_u26) + v(i_u27) + v(i_u28) + v(i_u29) + v(i_u30)) + 1*v(i_b0) + 2*v(i_b1) + 4*v(i_b2) + 8*v(i_b3) + 16*v(i_b4))/{vdd}
bproportional proportional vss v = (1 - 2*v(p6)/{vdd})*(1*v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4) + 32*v(p5))/{vdd}
* frequency deviation from f0 in ppm, to keep node voltages near unity
bdeviation deviation vss v = 1e6*((1 + {integral_gain}*(v(word) - {word0}))*(1 - {proportional_gain}*v(proportional)) - 1)

* DIV's lead in ps: dV/dt = 1e12 (f/(N fref) - 1) on 1 pF
badvance vss advance i = (v(run) > {vdd/2} ? {f0}*(1 + 1e-6*v(deviation))/({ratio}*{fref}) - 1 : 0)
cadvance advance vss 1p
radvance advance vss 1e15

* DIV rises when the divided phase crosses a whole cycle, a quarter period after t = 0
bdiv div vss v = {vdd/2}*(1 + tanh({sharpness}*sin(2*pi*({fref}*time - 0.25 + v(advance)*1e-12*{fref}))))

.ends dco_behavioural
