* three inverters in series, every inner net with its wire load
.subckt chain vdd vss a y
nn1 m1 a vss vss nmos_lvt l=20n nfin=2
np1 m1 a vdd vdd pmos_lvt l=20n nfin=2
nn2 m2 m1 vss vss nmos_lvt l=20n nfin=2
np2 m2 m1 vdd vdd pmos_lvt l=20n nfin=2
nn3 y m2 vss vss nmos_lvt l=20n nfin=2
np3 y m2 vdd vdd pmos_lvt l=20n nfin=2
cm1 m1 vss {0.15f*cscale*wl}
cm2 m2 vss {0.15f*cscale*wl}
.ends chain
