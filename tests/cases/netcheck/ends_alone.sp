* a subcircuit closed twice
.subckt chain vdd vss a y
nn1 y a vss vss nmos_lvt l=20n nfin=2
np1 y a vdd vdd pmos_lvt l=20n nfin=2
.ends chain
.ends chain
