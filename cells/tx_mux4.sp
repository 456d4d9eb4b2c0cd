.subckt tx_mux4 vdd vss s0 s1 s2 s3 s0b s1b s2b s3b ck0 ck90 ck180 ck270 out outb

* The four branches of each output share one node, so only the output inverter drives the
* pre-driver load. A p stack takes the opposite phases, ck180 standing for ck0 low.

* true branch 0, window ck0 high and ck90 low
nt0n3 mt ck0 t0n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: three in series act as 4, FO3 into the first buffer stage and four branch drains, tables/fo4_ss.csv
nt0n2 t0n2 ck270 t0n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as its stack partner
nt0n1 t0n1 s0 vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as its stack partner
nt0p3 mt ck180 t0p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: three in series act as 4, FO3 into the first buffer stage and four branch drains, tables/fo4_ss.csv
nt0p2 t0p2 ck90 t0p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as its stack partner
nt0p1 t0p1 s0 vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as its stack partner
ct0n2 t0n2 vss {0.15f*cscale*wl}
ct0n1 t0n1 vss {0.15f*cscale*wl}
ct0p2 t0p2 vss {0.15f*cscale*wl}
ct0p1 t0p1 vss {0.15f*cscale*wl}

* true branch 1, window ck90 high and ck180 low
nt1n3 mt ck90 t1n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt1n2 t1n2 ck0 t1n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt1n1 t1n1 s1 vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt1p3 mt ck270 t1p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt1p2 t1p2 ck180 t1p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt1p1 t1p1 s1 vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
ct1n2 t1n2 vss {0.15f*cscale*wl}
ct1n1 t1n1 vss {0.15f*cscale*wl}
ct1p2 t1p2 vss {0.15f*cscale*wl}
ct1p1 t1p1 vss {0.15f*cscale*wl}

* true branch 2, window ck180 high and ck270 low
nt2n3 mt ck180 t2n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt2n2 t2n2 ck90 t2n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt2n1 t2n1 s2 vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt2p3 mt ck0 t2p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt2p2 t2p2 ck270 t2p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt2p1 t2p1 s2 vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
ct2n2 t2n2 vss {0.15f*cscale*wl}
ct2n1 t2n1 vss {0.15f*cscale*wl}
ct2p2 t2p2 vss {0.15f*cscale*wl}
ct2p1 t2p1 vss {0.15f*cscale*wl}

* true branch 3, window ck270 high and ck0 low
nt3n3 mt ck270 t3n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt3n2 t3n2 ck180 t3n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt3n1 t3n1 s3 vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt3p3 mt ck90 t3p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt3p2 t3p2 ck0 t3p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nt3p1 t3p1 s3 vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
ct3n2 t3n2 vss {0.15f*cscale*wl}
ct3n1 t3n1 vss {0.15f*cscale*wl}
ct3p2 t3p2 vss {0.15f*cscale*wl}
ct3p1 t3p1 vss {0.15f*cscale*wl}

* complement branch 0, window ck0 high and ck90 low
nc0n3 mc ck0 c0n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc0n2 c0n2 ck270 c0n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc0n1 c0n1 s0b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc0p3 mc ck180 c0p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc0p2 c0p2 ck90 c0p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc0p1 c0p1 s0b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
cc0n2 c0n2 vss {0.15f*cscale*wl}
cc0n1 c0n1 vss {0.15f*cscale*wl}
cc0p2 c0p2 vss {0.15f*cscale*wl}
cc0p1 c0p1 vss {0.15f*cscale*wl}

* complement branch 1, window ck90 high and ck180 low
nc1n3 mc ck90 c1n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc1n2 c1n2 ck0 c1n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc1n1 c1n1 s1b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc1p3 mc ck270 c1p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc1p2 c1p2 ck180 c1p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc1p1 c1p1 s1b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
cc1n2 c1n2 vss {0.15f*cscale*wl}
cc1n1 c1n1 vss {0.15f*cscale*wl}
cc1p2 c1p2 vss {0.15f*cscale*wl}
cc1p1 c1p1 vss {0.15f*cscale*wl}

* complement branch 2, window ck180 high and ck270 low
nc2n3 mc ck180 c2n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc2n2 c2n2 ck90 c2n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc2n1 c2n1 s2b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc2p3 mc ck0 c2p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc2p2 c2p2 ck270 c2p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc2p1 c2p1 s2b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
cc2n2 c2n2 vss {0.15f*cscale*wl}
cc2n1 c2n1 vss {0.15f*cscale*wl}
cc2p2 c2p2 vss {0.15f*cscale*wl}
cc2p1 c2p1 vss {0.15f*cscale*wl}

* complement branch 3, window ck270 high and ck0 low
nc3n3 mc ck270 c3n2 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc3n2 c3n2 ck180 c3n1 vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc3n1 c3n1 s3b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc3p3 mc ck90 c3p2 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc3p2 c3p2 ck0 c3p1 vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
nc3p1 c3p1 s3b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: as branch 0
cc3n2 c3n2 vss {0.15f*cscale*wl}
cc3n1 c3n1 vss {0.15f*cscale*wl}
cc3p2 c3p2 vss {0.15f*cscale*wl}
cc3p1 c3p1 vss {0.15f*cscale*wl}

* merged nodes
cmt mt vss {0.15f*cscale*wl}
cmc mc vss {0.15f*cscale*wl}

* output buffers
* Each output is taken from the other polarity's merge node through two inverters, because one
* inverter sized for the serial net would load the merge node with about 100 gate fins.
nbtp bt mt vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 8 fins: FO5 into the 104-fin last stage with nbtn; n to p 1.6 puts the switching point low, because the merge node rises through three PMOS in series and falls fast
nbtn bt mt vss vss nmos_lvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)} $ 13 fins: as nbtp; the serial nets rise 2 to 4 ps after they fall at ss (12/10 fins gave 15 ps)
nbcp bc mc vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 8 fins: as nbtp
nbcn bc mc vss vss nmos_lvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)} $ 13 fins: as nbtn
cbt bt vss {0.15f*cscale*wl}
cbc bc vss {0.15f*cscale*wl}
noutp out bc vdd vdd pmos_lvt l=20n nfin=56 asej={jarea(56)} adej={jarea(56)} psej={jperim(56)} pdej={jperim(56)} $ 56 fins: as noutn, n to p 0.86 for equal edges, tables/gmid_pmos_lvt_ss.csv
noutn out bc vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ 48 fins: 64 pre-driver inputs (8 fF budget) and 64 x 0.15 fF of wire, up to 19.5 fF at ss, FO4, tables/fo4_ss.csv
noutbp outb bt vdd vdd pmos_lvt l=20n nfin=56 asej={jarea(56)} adej={jarea(56)} psej={jperim(56)} pdej={jperim(56)} $ 56 fins: as out
noutbn outb bt vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ 48 fins: as out
.ends tx_mux4
