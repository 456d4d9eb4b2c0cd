.subckt tx_lmux2 vdd vss a b ck ckb q qb

* latch a, open while ck is high
nap1 ap1 a vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nap2 an ckb ap1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: data arrives a half period early, 55 uA at ss is ample, tables/gmid_pmos_lvt_ss.csv
nan2 an ck an1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: data arrives a half period early, 65 uA at ss is ample, tables/gmid_nmos_lvt_ss.csv
nan1 an1 a vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nalp al an vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: keeper and 8 mux gate fins, FO3, tables/fo4_ss.csv
naln al an vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as nalp
nakp1 akp al vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nakp2 an ck akp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nakn2 an ckb akn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nakn1 akn al vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
cap1 ap1 vss {0.15f*cscale*wl}
can1 an1 vss {0.15f*cscale*wl}
can an vss {0.15f*cscale*wl}
cal al vss {0.15f*cscale*wl}
cakp akp vss {0.15f*cscale*wl}
cakn akn vss {0.15f*cscale*wl}

* latch b first stage, open while ck is high
nbp1 bp1 b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nbp2 bn ckb bp1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nbn2 bn ck bn1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nbn1 bn1 b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nblp bl bn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as nalp
nbln bl bn vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as nalp
nbkp1 bkp bl vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nbkp2 bn ck bkp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nbkn2 bn ckb bkn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nbkn1 bkn bl vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
cbp1 bp1 vss {0.15f*cscale*wl}
cbn1 bn1 vss {0.15f*cscale*wl}
cbn bn vss {0.15f*cscale*wl}
cbl bl vss {0.15f*cscale*wl}
cbkp bkp vss {0.15f*cscale*wl}
cbkn bkn vss {0.15f*cscale*wl}

* latch b second stage, open while ck is low
nb2p1 b2p1 bl vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nb2p2 b2n ck b2p1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nb2n2 b2n ckb b2n1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nb2n1 b2n1 bl vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the input device beside it
nb2lp b2l b2n vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as nalp
nb2ln b2l b2n vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as nalp
nb2kp1 b2kp b2l vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nb2kp2 b2n ckb b2kp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nb2kn2 b2n ck b2kn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
nb2kn1 b2kn b2l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper, holds the node only
cb2p1 b2p1 vss {0.15f*cscale*wl}
cb2n1 b2n1 vss {0.15f*cscale*wl}
cb2n b2n vss {0.15f*cscale*wl}
cb2l b2l vss {0.15f*cscale*wl}
cb2kp b2kp vss {0.15f*cscale*wl}
cb2kn b2kn vss {0.15f*cscale*wl}

* true mux, a while ck is low and b while ck is high
nmtp1 mtp al vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmtp2 mtp ckb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmtp3 mt b2l mtp vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmtp4 mt ck mtp vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmtn1 mt ckb mtn1 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: clock path, two in series act as 2, FO4 into the 12-fin output inverter, tables/fo4_ss.csv
nmtn2 mtn1 al vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmtn3 mt ck mtn2 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmtn4 mtn2 b2l vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
cmtp mtp vss {0.15f*cscale*wl}
cmtn1 mtn1 vss {0.15f*cscale*wl}
cmtn2 mtn2 vss {0.15f*cscale*wl}
cmt mt vss {0.15f*cscale*wl}

* complement mux
nmcp1 mcp an vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcp2 mcp ckb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcp3 mc b2n mcp vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcp4 mc ck mcp vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcn1 mc ckb mcn1 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcn2 mcn1 an vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcn3 mc ck mcn2 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
nmcn4 mcn2 b2n vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as nmtn1
cmcp mcp vss {0.15f*cscale*wl}
cmcn1 mcn1 vss {0.15f*cscale*wl}
cmcn2 mcn2 vss {0.15f*cscale*wl}
cmc mc vss {0.15f*cscale*wl}

* outputs
nqp q mt vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: 24 gate fins of the 4:1 mux and the tap wire, FO3, tables/fo4_ss.csv
nqn q mt vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as nqp
nqbp qb mc vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as nqp
nqbn qb mc vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as nqp
.ends tx_lmux2
