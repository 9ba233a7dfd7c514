* bias: constant-gm reference with a filtered mirror gate
.subckt bias vdd vss en pbias nbias
* beta multiplier
Nn1 nbias nbias vss vss nmos_lvt l=20n nfin=1   $ 1 fin at 38 uA: this dense, the current moves about 5% from -40 to 125 C (20 uA moved 50%)
Nn2 pg nbias s2 vss nmos_lvt l=20n nfin=8       $ 8 times Nn1
Rb s2 vss {5k*res_scale}                        $ 5 kohm: sets 38 uA at tt
Np3 nbias pg vdd vdd pmos_lvt l=20n nfin=4      $ 4 fins: about 10 uA a fin, the density the idac copies
Np4 pg pg vdd vdd pmos_lvt l=20n nfin=4         $ as Np3
Cn nbias vss {1p*cap_scale}                      $ 1 pF: holds nbias while the 320-fin copy switches

* start-up
Rs vdd st {20k*res_scale}                       $ 20 kohm: Ns1 can only pull st down once nbias nears its running level
Ns1 st nbias vss vss nmos_lvt l=20n nfin=1      $ 1 fin, the size of Nn1: the low-current state near 3 uA cannot switch the start-up off
Ns2 pg st nbias vss nmos_lvt l=20n nfin=1       $ draws current through Np4 while the core is off

* mirror gate filter
Rf pg pf {5k*res_scale}                         $ 5 kohm with Cf: 0.3 MHz corner on the bias noise
Cf pbias vdd {100p*cap_scale}                   $ 100 pF, to vdd so the idac gate follows supply steps

* bypass while en is low
* The core alone would take about 1 us to pull Cf down through Rf, and it starves while it does.
* So en low opens the filter and a copy of the core branch at 40 times its current drives pbias.
Npi enb en vdd vdd pmos_lvt l=20n nfin=1        $ static enable inverter
Nni enb en vss vss nmos_lvt l=20n nfin=1        $ as Npi
Nnf pf en pbias vss nmos_lvt l=20n nfin=16      $ 16 fins: about 0.8 kohm at ss_hot, small beside Rf, so leakage into pbias moves it little (2 fins were 5 kohm)
Npf pf enb pbias vdd pmos_lvt l=20n nfin=2      $ as Nnf, passes the gate level while pbias is still near vdd
Npo bd po vdd vdd pmos_lvt l=20n nfin=160       $ 40 times Np4 at the same density, 1.2 to 2.1 mA at the corners, so Cf settles with a tail of 8 to 15 ns
Nnk bd nk sr vss nmos_lvt l=20n nfin=320        $ 40 times Nn2: the copy repeats the core branch, drains and all
Rk sr vss {125*res_scale}                       $ a fortieth of Rb

* The diode loop of Npo is closed by an NMOS alone. While Cf is pulled down bd sits low, so the
* switch has its full gate drive, and with en high it leaks almost nothing into pbias. A PMOS here
* leaked from bd at vdd and held pbias 0.6 mV off at ss_hot.
Nnb bd enb pbias vss nmos_lvt l=20n nfin=96     $ 96 fins: with 24, pbias took 200 ns to settle at ss_hot

* While en is low the copy's gates follow pbias and nbias. Once en is high the copy is held off
* with every node at a rail. Left on with its gate at pbias, the 160-fin Npo made the
* oscillator's operating point fail at ff_cold, -40 C, 0.665 V and R x1.2.
Nng po enb pbias vss nmos_lvt l=20n nfin=2      $ passes pbias to the copy's gate
Nph po enb vdd vdd pmos_lvt l=20n nfin=8        $ 8 fins: holds the copy's gate at vdd through the solver's gmin steps (1 fin lost the osc bench's operating point at tt)
Nbh bd enb vdd vdd pmos_lvt l=20n nfin=8        $ as Nph, for bd
Nnn nk enb nbias vss nmos_lvt l=20n nfin=2      $ passes nbias to the copy
Npn nk en nbias vdd pmos_lvt l=20n nfin=2       $ as Nnn
Nnz nk en vss vss nmos_lvt l=20n nfin=2         $ holds the copy's NMOS gate at vss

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
Cw11 po vss {wire_cap}
.ends bias
