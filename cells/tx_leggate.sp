* gate stage of one leg: a NAND with the leg's trim bit, then the inverter that drives the leg's
* gate. A leg whose bit is 0 holds its gate at vss; an enable switch in series with the leg would
* add to the switch share instead. Sizes from bench/lib/rules.sp (gateinv_pu, gatenand_pu and the
* pull-down forms); span is the wire load of each of its nets, one for each unit of leg width.
.subckt tx_leggate vdd vss d en g inv=1 nand=1 span=1
nn_d b d s vss nmos_lvt l=20n nfin={2*nand} asej={jarea(2*nand)} adej={jarea(2*nand)} psej={jperim(2*nand)} pdej={jperim(2*nand)}  $ effort 4 into the inverter
nn_e s en vss vss nmos_lvt l=20n nfin={2*nand} asej={jarea(2*nand)} adej={jarea(2*nand)} psej={jperim(2*nand)} pdej={jperim(2*nand)}  $ in series with the data device
np_d b d vdd vdd pmos_lvt l=20n nfin={nand} asej={jarea(nand)} adej={jarea(nand)} psej={jperim(nand)} pdej={jperim(nand)}  $ effort 4 into the inverter
np_e b en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_g g b vss vss nmos_lvt l=20n nfin={inv} asej={jarea(inv)} adej={jarea(inv)} psej={jperim(inv)} pdej={jperim(inv)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_g g b vdd vdd pmos_lvt l=20n nfin={inv} asej={jarea(inv)} adej={jarea(inv)} psej={jperim(inv)} pdej={jperim(inv)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_s s vss {0.15f*cscale*wl} m={span}
c_b b vss {0.15f*cscale*wl} m={span}
.ends tx_leggate
