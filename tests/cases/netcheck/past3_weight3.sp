* a net that runs past three instances of one unit, loaded with weight 3
.subckt unit vdd vss in out
nn out in vss vss nmos_lvt l=20n nfin=1
np out in vdd vdd pmos_lvt l=20n nfin=1
.ends unit

.subckt row vdd vss in out0 out1 out2
nn bus in vss vss nmos_lvt l=20n nfin=4
np bus in vdd vdd pmos_lvt l=20n nfin=4
xu0 vdd vss bus out0 unit
xu1 vdd vss bus out1 unit
xu2 vdd vss bus out2 unit
cbus bus vss {0.15f*cscale*wl} m=3
.ends row
