.subckt tx_ckbuf vdd vss ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3

* The complement passes an always-on transmission gate where the true clock passes an inverter, so
* both reach their drivers after about one stage delay.

* ck2i true and complement
nck2iip ck2in ck2i vdd vdd pmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: FO3 into the 16-fin driver; 1 fin over the NMOS evens the true clock's rise and fall, tables/fo4_ss.csv
nck2iin ck2in ck2i vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: FO3 into the 16-fin driver, tables/fo4_ss.csv
nck2igp ck2ip vss ck2i vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: always on, sized so that the complement arrives with the true clock (6 fins were 2.6 ps early at ss)
nck2ign ck2ip vdd ck2i vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nck2igp
nck2itp ck2i_t ck2in vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: 100 gate fins of four latch-muxes, FO3, tables/fo4_ss.csv
nck2itn ck2i_t ck2in vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: 100 gate fins of four latch-muxes, FO3, tables/fo4_ss.csv
nck2icp ck2i_c ck2ip vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as the true driver
nck2icn ck2i_c ck2ip vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as the true driver
cck2in ck2in vss {0.15f*cscale*wl}
cck2ip ck2ip vss {0.15f*cscale*wl}

* ck2q true and complement
nck2qip ck2qn ck2q vdd vdd pmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as ck2i
nck2qin ck2qn ck2q vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as ck2i
nck2qgp ck2qp vss ck2q vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as ck2i
nck2qgn ck2qp vdd ck2q vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as ck2i
nck2qtp ck2q_t ck2qn vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
nck2qtn ck2q_t ck2qn vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
nck2qcp ck2q_c ck2qp vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
nck2qcn ck2q_c ck2qp vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins: as ck2i
cck2qn ck2qn vss {0.15f*cscale*wl}
cck2qp ck2qp vss {0.15f*cscale*wl}

* Window k is ck4 phase k high and phase k+3 high, formed once here for both taps and both
* polarities. Each pulse rises through its NAND's stack and falls through one PMOS, and the sizes
* set the two delays equal, so that the pulses meet at half supply with a fraction of a ps of overlap.
* window 0, ck4p0 and ck4p270
nw0na w0n ck4p0 w0x vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: two in series act as 3.5, FO3 into the 20-fin inverter; phase k on top, because phase k+3 has long been high when it rises, tables/fo4_ss.csv
nw0nb w0x ck4p270 vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as its stack partner
nw0pa w0n ck4p0 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: the pulse falls through this one device, sized with the stack for equal delays (4 fins gave 6 ps of difference at ss)
nw0pb w0n ck4p270 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as nw0pa
nw0op win0 w0n vdd vdd pmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: 36 gate fins of four branch gates and two wire loads, FO3, tables/fo4_ss.csv
nw0on win0 w0n vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as nw0op
cw0n w0n vss {0.15f*cscale*wl}
cw0x w0x vss {0.15f*cscale*wl}

* window 1, ck4p90 and ck4p0
nw1na w1n ck4p90 w1x vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as window 0
nw1nb w1x ck4p0 vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as window 0
nw1pa w1n ck4p90 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as window 0
nw1pb w1n ck4p0 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as window 0
nw1op win1 w1n vdd vdd pmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as window 0
nw1on win1 w1n vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as window 0
cw1n w1n vss {0.15f*cscale*wl}
cw1x w1x vss {0.15f*cscale*wl}

* window 2, ck4p180 and ck4p90
nw2na w2n ck4p180 w2x vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as window 0
nw2nb w2x ck4p90 vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as window 0
nw2pa w2n ck4p180 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as window 0
nw2pb w2n ck4p90 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as window 0
nw2op win2 w2n vdd vdd pmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as window 0
nw2on win2 w2n vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as window 0
cw2n w2n vss {0.15f*cscale*wl}
cw2x w2x vss {0.15f*cscale*wl}

* window 3, ck4p270 and ck4p180
nw3na w3n ck4p270 w3x vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as window 0
nw3nb w3x ck4p180 vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ 7 fins: as window 0
nw3pa w3n ck4p270 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as window 0
nw3pb w3n ck4p180 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as window 0
nw3op win3 w3n vdd vdd pmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as window 0
nw3on win3 w3n vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as window 0
cw3n w3n vss {0.15f*cscale*wl}
cw3x w3x vss {0.15f*cscale*wl}
.ends tx_ckbuf
