* One stage of the FFE select and data path, sized for 28 fins of NAND input on each data net. A
* segment is mult stages, as many as its leg gates' load needs, so that every node of a small
* segment sees the main segment's load and wire in proportion at any wire load. Each local net
* carries one wire load a stage.
.subckt tx_ffesel vdd vss dm dmb dp dpb post dt dc mult=1

* post select
np_post post_b post vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ static
nn_post post_b post vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ static
c_post_b post_b vss {0.15f*cscale*wl} m={mult}

* input inverters, one a serial net, then a transmission gate each onto the select node. The
* inverters of the branch not selected still switch, but no stack node is left floating.
np_in_xm xm dmb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
nn_in_xm xm dmb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
np_in_xp xp dp vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
nn_in_xp xp dp vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
np_in_xmb xmb dm vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
nn_in_xmb xmb dm vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
np_in_xpb xpb dpb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
nn_in_xpb xpb dpb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: the least load on the serial net
c_xm xm vss {0.15f*cscale*wl} m={mult}
c_xp xp vss {0.15f*cscale*wl} m={mult}
c_xmb xmb vss {0.15f*cscale*wl} m={mult}
c_xpb xpb vss {0.15f*cscale*wl} m={mult}

nn_tg_xm xm post_b sel_t vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
np_tg_xm xm post sel_t vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
nn_tg_xp xp post sel_t vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
np_tg_xp xp post_b sel_t vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
nn_tg_xmb xmb post_b sel_c vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
np_tg_xmb xmb post sel_c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
nn_tg_xpb xpb post sel_c vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
np_tg_xpb xpb post_b sel_c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static gate, as the inverter before it
c_sel_t sel_t vss {0.15f*cscale*wl} m={mult}
c_sel_c sel_c vss {0.15f*cscale*wl} m={mult}

* data inverters
np_t1 t1 sel_t vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 5 into the data inverter and its wire (tables/fo4_ss.csv)
nn_t1 t1 sel_t vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 5 into the data inverter and its wire (tables/fo4_ss.csv)
np_c1 c1 sel_c vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 5 into the data inverter and its wire (tables/fo4_ss.csv)
nn_c1 c1 sel_c vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 5 into the data inverter and its wire (tables/fo4_ss.csv)
c_t1 t1 vss {0.15f*cscale*wl} m={mult}
c_c1 c1 vss {0.15f*cscale*wl} m={mult}
np_dt dt t1 vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: the leg gates rise and fall together, within 0.5 ps at tt (skew bench)
nn_dt dt t1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} m={mult}  $ 4 fins: fan-out 5 into 28 fins of NAND input and two wire loads (tables/fo4_ss.csv)
np_dc dc c1 vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: the leg gates rise and fall together, within 0.5 ps at tt (skew bench)
nn_dc dc c1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} m={mult}  $ 4 fins: fan-out 5 into 28 fins of NAND input and two wire loads (tables/fo4_ss.csv)
.ends tx_ffesel
