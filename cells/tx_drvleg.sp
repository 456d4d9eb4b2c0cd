* the switch goes on the pad side of a pull-up and the vss side of a pull-down, so its source is
* never above the pad and its overdrive does not lose the resistor's drop; dvt is the switch's
* threshold mismatch (delvtrand, a positive value lowers the threshold)
.subckt tx_drvleg top bot g vss fins=1 r=1k mult=1 dvt=0
rleg top mid {r*rscale} m={mult}
nsw mid g bot vss nmos_lvt l=20n nfin={fins} asej={jarea(fins)} adej={jarea(fins)} psej={jperim(fins)} pdej={jperim(fins)} m={mult} delvtrand={dvt}
cmid mid vss {0.15f*cscale*wl} m={mult}
.ends tx_drvleg
