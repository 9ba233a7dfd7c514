* bias: constant-gm reference with a filtered mirror gate
.subckt bias vdd vss en pbias nbias
* beta multiplier
Nn1 nbias nbias vss vss nmos_lvt l=20n nfin=1   $ 1 fin at 38 uA: this dense, the current moves about 5% from -40 to 125 C (20 uA moved 50%)
Nn2 pg nbias s2 vss nmos_lvt l=20n nfin=8       $ 8 times Nn1
Rb s2 vss {5k*res_scale}                        $ 5 kohm: sets 38 uA at tt
Np3 nbias pg vdd vdd pmos_lvt l=20n nfin=4      $ 4 fins: about 10 uA a fin, the density the idac copies
Np4 pg pg vdd vdd pmos_lvt l=20n nfin=4         $ as Np3
Cn nbias vss {1p*cap_scale}                      $ 1 pF: holds nbias while the 160-fin copy switches

* start-up
Rs vdd st {20k*res_scale}                       $ 20 kohm: Ns1 can only pull st down once nbias nears its running level
Ns1 st nbias vss vss nmos_lvt l=20n nfin=1      $ 1 fin, the size of Nn1: the low-current state near 3 uA cannot switch the start-up off
Ns2 pg st nbias vss nmos_lvt l=20n nfin=1       $ draws current through Np4 while the core is off

* mirror gate filter
Rf pg pf {5k*res_scale}                         $ 5 kohm with Cf: 0.3 MHz corner on the bias noise
Cf pbias vdd {100p*cap_scale}                   $ 100 pF, to vdd so the idac gate follows supply steps

* bypass while en is low
* The core alone would take about 1 us to pull Cf down, and while Cf discharges through Rf it
* starves the core, which then sits in a low-current state. So en low opens Rf from pbias and a
* copy of Np4 at 20 times the current drives pbias to the core's gate voltage instead.
Npi enb en vdd vdd pmos_lvt l=20n nfin=1        $ static enable inverter
Nni enb en vss vss nmos_lvt l=20n nfin=1        $ as Npi
Nnf pf en pbias vss nmos_lvt l=20n nfin=2       $ closes the filter once en is high
Npf pf enb pbias vdd pmos_lvt l=20n nfin=2      $ as Nnf, passes the 0.45 V gate level at every corner
Npo bd pbias vdd vdd pmos_lvt l=20n nfin=80     $ 80 fins: 20 times Np4 at the same density, about 0.75 mA
Nno bd enb pbias vss nmos_lvt l=20n nfin=8      $ closes the diode loop of Npo while en is low, near its final level
Npq bd en pbias vdd pmos_lvt l=20n nfin=8       $ as Nno, and carries the 0.75 mA pull-down while pbias is still near vdd
Nnk bd nk sr vss nmos_lvt l=20n nfin=160        $ 20 times Nn2: the copy repeats the core branch, drains and all
Rk sr vss {250*res_scale}                       $ a twentieth of Rb
Nnn nk enb nbias vss nmos_lvt l=20n nfin=2      $ passes nbias to the copy while en is low
Npn nk en nbias vdd pmos_lvt l=20n nfin=2       $ as Nnn
Nnz nk en vss vss nmos_lvt l=20n nfin=2         $ holds the copy off once en is high, with no node left floating

Cw1 nbias vss {wire_cap}
Cw2 pg vss {wire_cap}
Cw3 s2 vss {wire_cap}
Cw4 st vss {wire_cap}
Cw5 pbias vss {wire_cap}
Cw6 enb vss {wire_cap}
Cw7 bd vss {wire_cap}
Cw8 sr vss {wire_cap}
Cw9 pf vss {wire_cap}
Cw10 nk vss {wire_cap}
.ends bias
