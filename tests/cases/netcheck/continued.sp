* ports, nodes and parameters on continuation lines, and inline comments that name nets
.subckt chain vdd vss
+ a y size=2
nn1 m1 a vss vss nmos_lvt l=20n nfin={size} $ drives ghost1
np1 m1 a vdd vdd
+ pmos_lvt l=20n nfin={size}  $ as nn1
* a comment between a line and its continuation
+ asej={jarea(size)}
nn2 y m1 vss vss nmos_lvt l=20n nfin=2
np2 y m1 vdd vdd pmos_lvt l=20n nfin=2
xload y vss
+ m1 loadcell mult = 3
xspare y vss m1 loadcell $ spare on ghost2
cm1 m1 vss {2*0.15f*cscale*wl} $ past both loads
.ends chain

.subckt loadcell a vss b mult=1
rload a mid {1k*rscale} m={mult}
rback mid b {1k*rscale} m={mult}
cmid mid vss {0.15f*cscale*wl} m={mult}
.ends loadcell
