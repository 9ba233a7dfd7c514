* bank: binary-weighted band capacitors on the ring nodes
.subckt bank vss n1 n2 n3 band3 band2 band1 band0
* The switches sit on the ground side, where they get the full gate drive. Between the ring
* node and its capacitor an NMOS sees only vdd - vring at the top of the swing, and at ss_hot
* band 8 and above then stopped the ring at the top code.
* node n1
Cb13 n1 x13 {320f*cap_scale}                      $ 8 times Cb10
Ns13 x13 band3 vss vss nmos_lvt l=20n nfin=384    $ 8 times Ns10, same time constant
Cb12 n1 x12 {160f*cap_scale}                      $ 4 times Cb10
Ns12 x12 band2 vss vss nmos_lvt l=20n nfin=192    $ 4 times Ns10, same time constant
Cb11 n1 x11 {80f*cap_scale}                      $ 2 times Cb10
Ns11 x11 band1 vss vss nmos_lvt l=20n nfin=96     $ 2 times Ns10, same time constant
Cb10 n1 x10 {40f*cap_scale}                       $ 40 fF: a top step near 22% at tt, with band 15 still 4.4 times slower than band 0
Ns10 x10 band0 vss vss nmos_lvt l=20n nfin=48     $ 48 fins: with 16, the switch resistance cut the phase lag of each stage and the ring stopped at ss_hot with res_scale 0.8 at the top code
* node n2
Cb23 n2 x23 {320f*cap_scale}                      $ 8 times Cb10
Ns23 x23 band3 vss vss nmos_lvt l=20n nfin=384    $ 8 times Ns10, same time constant
Cb22 n2 x22 {160f*cap_scale}                      $ 4 times Cb10
Ns22 x22 band2 vss vss nmos_lvt l=20n nfin=192    $ 4 times Ns10, same time constant
Cb21 n2 x21 {80f*cap_scale}                      $ 2 times Cb10
Ns21 x21 band1 vss vss nmos_lvt l=20n nfin=96     $ 2 times Ns10, same time constant
Cb20 n2 x20 {40f*cap_scale}                       $ 1 times Cb10
Ns20 x20 band0 vss vss nmos_lvt l=20n nfin=48     $ 1 times Ns10, same time constant
* node n3
Cb33 n3 x33 {320f*cap_scale}                      $ 8 times Cb10
Ns33 x33 band3 vss vss nmos_lvt l=20n nfin=384    $ 8 times Ns10, same time constant
Cb32 n3 x32 {160f*cap_scale}                      $ 4 times Cb10
Ns32 x32 band2 vss vss nmos_lvt l=20n nfin=192    $ 4 times Ns10, same time constant
Cb31 n3 x31 {80f*cap_scale}                      $ 2 times Cb10
Ns31 x31 band1 vss vss nmos_lvt l=20n nfin=96     $ 2 times Ns10, same time constant
Cb30 n3 x30 {40f*cap_scale}                       $ 1 times Cb10
Ns30 x30 band0 vss vss nmos_lvt l=20n nfin=48     $ 1 times Ns10, same time constant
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
