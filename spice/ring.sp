* ring: three current-starved inverters on vring
.subckt ring vring vss n1 n2 n3
Np1 n2 n1 vring vring pmos_lvt l=20n nfin=512   $ 512 fins: under 5 uA a fin at the top code, so vring stays near 0.45 V at ss_hot and the idac keeps its headroom
Nn1 n2 n1 vss vss nmos_lvt l=20n nfin=512       $ equal fins, ASAP7 P and N currents are close
Np2 n3 n2 vring vring pmos_lvt l=20n nfin=512   $ as Np1
Nn2 n3 n2 vss vss nmos_lvt l=20n nfin=512       $ as Nn1
Np3 n1 n3 vring vring pmos_lvt l=20n nfin=512   $ as Np1
Nn3 n1 n3 vss vss nmos_lvt l=20n nfin=512       $ as Nn1
Cv vring vss {2p*cap_scale}                     $ 2 pF: smooths the ring's supply current, and a code step still settles in about 0.1 ns
Cn1 n1 vss {105f*cap_scale}                      $ 105 fF: puts band 0 at the top code near 10 GHz at tt and 7.5 GHz at ss_hot
Cn2 n2 vss {105f*cap_scale}                      $ as Cn1
Cn3 n3 vss {105f*cap_scale}                      $ as Cn1
Cw1 n1 vss {wire_cap}
Cw2 n2 vss {wire_cap}
Cw3 n3 vss {wire_cap}
.ends ring
