.subckt tx_ckbuf vdd vss ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 ck2i_t ck2i_c ck2q_t ck2q_c ck4p0_t ck4p90_t ck4p180_t ck4p270_t

* The complement passes an always-on transmission gate where the true clock passes an inverter, so
* both reach their drivers after about one stage delay.

* ck2i true and complement
nck2iip ck2in ck2i vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: FO3 into the 16-fin driver, tables/fo4_ss.csv
nck2iin ck2in ck2i vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: FO3 into the 16-fin driver, tables/fo4_ss.csv
nck2igp ck2ip vss ck2i vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: always on, its delay matches the 6-fin inverter beside it
nck2ign ck2ip vdd ck2i vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: always on, its delay matches the 6-fin inverter beside it
nck2itp ck2i_t ck2in vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: 100 gate fins of four latch-muxes, FO3, tables/fo4_ss.csv
nck2itn ck2i_t ck2in vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: 100 gate fins of four latch-muxes, FO3, tables/fo4_ss.csv
nck2icp ck2i_c ck2ip vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as the true driver
nck2icn ck2i_c ck2ip vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as the true driver
cck2in ck2in vss {0.15f*cscale*wl}
cck2ip ck2ip vss {0.15f*cscale*wl}

* ck2q true and complement
nck2qip ck2qn ck2q vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck2i
nck2qin ck2qn ck2q vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck2i
nck2qgp ck2qp vss ck2q vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck2i
nck2qgn ck2qp vdd ck2q vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck2i
nck2qtp ck2q_t ck2qn vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
nck2qtn ck2q_t ck2qn vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
nck2qcp ck2q_c ck2qp vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
nck2qcn ck2q_c ck2qp vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
cck2qn ck2qn vss {0.15f*cscale*wl}
cck2qp ck2qp vss {0.15f*cscale*wl}

* ck4p0
nck4p0ip ck4p0n ck4p0 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: FO3 into the 20-fin driver, tables/fo4_ss.csv
nck4p0in ck4p0n ck4p0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: FO3 into the 20-fin driver, tables/fo4_ss.csv
nck4p0tp ck4p0_t ck4p0n vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: 192 gate fins of both 4:1 muxes, FO5, tables/fo4_ss.csv
nck4p0tn ck4p0_t ck4p0n vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: 192 gate fins of both 4:1 muxes, FO5, tables/fo4_ss.csv
cck4p0n ck4p0n vss {0.15f*cscale*wl}

* ck4p90
nck4p90ip ck4p90n ck4p90 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck4p0
nck4p90in ck4p90n ck4p90 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck4p0
nck4p90tp ck4p90_t ck4p90n vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: as ck4p0
nck4p90tn ck4p90_t ck4p90n vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: as ck4p0
cck4p90n ck4p90n vss {0.15f*cscale*wl}

* ck4p180
nck4p180ip ck4p180n ck4p180 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck4p0
nck4p180in ck4p180n ck4p180 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck4p0
nck4p180tp ck4p180_t ck4p180n vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: as ck4p0
nck4p180tn ck4p180_t ck4p180n vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: as ck4p0
cck4p180n ck4p180n vss {0.15f*cscale*wl}

* ck4p270
nck4p270ip ck4p270n ck4p270 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck4p0
nck4p270in ck4p270n ck4p270 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck4p0
nck4p270tp ck4p270_t ck4p270n vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: as ck4p0
nck4p270tn ck4p270_t ck4p270n vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 20 fins: as ck4p0
cck4p270n ck4p270n vss {0.15f*cscale*wl}
.ends tx_ckbuf
