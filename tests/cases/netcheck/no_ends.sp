* a subcircuit that is never closed
.subckt chain vdd vss a y
nn1 m1 a vss vss nmos_lvt l=20n nfin=2
np1 m1 a vdd vdd pmos_lvt l=20n nfin=2
nn2 y m1 vss vss nmos_lvt l=20n nfin=2
np2 y m1 vdd vdd pmos_lvt l=20n nfin=2
cm1 m1 vss {0.15f*cscale*wl}
