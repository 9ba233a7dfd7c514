* buffer: clock driver into the converter's sampling switch
.subckt buffer vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=10        $ 10 fins: fan-out of 2 on the restore output, P a little wider so mid rises as fast as it falls
Nn1 mid in vss vss nmos_lvt l=20n nfin=8         $ 8 fins: fan-out of 5 onto the output stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=48       $ 48 fins: 20-80% rise near 12 ps into 20 fF at ss_hot
Nn2 out mid vss vss nmos_lvt l=20n nfin=40       $ 40 fins: fall matched to the rise, the NMOS is the stronger
Cw1 mid vss {wire_cap}
Cw2 out vss {wire_cap}
.ends buffer
