* bank: binary-weighted band capacitors on the ring nodes
.subckt bank vdd vss n1 n2 n3 band3 band2 band1 band0
* The switches sit on the ground side, where they get the full gate drive. Between the ring
* node and its capacitor an NMOS sees only vdd - vring at the top of the swing, and at ss_hot
* band 8 and above then stopped the ring at the top code.
* A one-fin NMOS keeper, always on, holds each lower plate near ground while its switch is off.
* Left floating, that plate settled through the switch's leakage to where it dipped just below
* ground once a cycle, with a time constant near 25 ns at 125 C, and each code step moved that
* level: the ring drifted 870 ppm over 150 ns at ss_hot after the start. Held near vdd by a PMOS
* instead, the plate swung by the whole supply at each band change and the buffer's duty read
* 4.4% off at ss_hot, -40 C.
* node n1
Cb13 n1 x13 {320f*cap_scale}                      $ 8 times Cb10
Ns13 x13 band3 vss vss nmos_lvt l=20n nfin=384    $ 8 times Ns10, same time constant
Nk13 x13 vdd vss vss nmos_lvt l=20n nfin=1  $ 1 fin: about 7.5 kohm at ss_hot and 5.3 at tt, 2.6 ns with Cb13 and 8 times the 40 fF reactance at 6 GHz, so it adds little loss
Cb12 n1 x12 {160f*cap_scale}                      $ 4 times Cb10
Ns12 x12 band2 vss vss nmos_lvt l=20n nfin=192    $ 4 times Ns10, same time constant
Nk12 x12 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb11 n1 x11 {80f*cap_scale}                      $ 2 times Cb10
Ns11 x11 band1 vss vss nmos_lvt l=20n nfin=96     $ 2 times Ns10, same time constant
Nk11 x11 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb10 n1 x10 {40f*cap_scale}                       $ 40 fF: a top step near 22% at tt, with band 15 still 4.4 times slower than band 0
Ns10 x10 band0 vss vss nmos_lvt l=20n nfin=48     $ 48 fins: with 16, the switch resistance cut the phase lag of each stage and the ring stopped at ss_hot with res_scale 0.8 at the top code
Nk10 x10 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
* node n2
Cb23 n2 x23 {320f*cap_scale}                      $ 8 times Cb10
Ns23 x23 band3 vss vss nmos_lvt l=20n nfin=384    $ 8 times Ns10, same time constant
Nk23 x23 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb22 n2 x22 {160f*cap_scale}                      $ 4 times Cb10
Ns22 x22 band2 vss vss nmos_lvt l=20n nfin=192    $ 4 times Ns10, same time constant
Nk22 x22 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb21 n2 x21 {80f*cap_scale}                      $ 2 times Cb10
Ns21 x21 band1 vss vss nmos_lvt l=20n nfin=96     $ 2 times Ns10, same time constant
Nk21 x21 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb20 n2 x20 {40f*cap_scale}                       $ 1 times Cb10
Ns20 x20 band0 vss vss nmos_lvt l=20n nfin=48     $ 1 times Ns10, same time constant
Nk20 x20 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
* node n3
Cb33 n3 x33 {320f*cap_scale}                      $ 8 times Cb10
Ns33 x33 band3 vss vss nmos_lvt l=20n nfin=384    $ 8 times Ns10, same time constant
Nk33 x33 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb32 n3 x32 {160f*cap_scale}                      $ 4 times Cb10
Ns32 x32 band2 vss vss nmos_lvt l=20n nfin=192    $ 4 times Ns10, same time constant
Nk32 x32 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb31 n3 x31 {80f*cap_scale}                      $ 2 times Cb10
Ns31 x31 band1 vss vss nmos_lvt l=20n nfin=96     $ 2 times Ns10, same time constant
Nk31 x31 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cb30 n3 x30 {40f*cap_scale}                       $ 1 times Cb10
Ns30 x30 band0 vss vss nmos_lvt l=20n nfin=48     $ 1 times Ns10, same time constant
Nk30 x30 vdd vss vss nmos_lvt l=20n nfin=1  $ as Nk13
Cw1 x13 vss {wire_cap}
Cw2 x12 vss {wire_cap}
Cw3 x11 vss {wire_cap}
Cw4 x10 vss {wire_cap}
Cw5 x23 vss {wire_cap}
Cw6 x22 vss {wire_cap}
Cw7 x21 vss {wire_cap}
Cw8 x20 vss {wire_cap}
Cw9 x33 vss {wire_cap}
Cw10 x32 vss {wire_cap}
Cw11 x31 vss {wire_cap}
Cw12 x30 vss {wire_cap}
.ends bank
