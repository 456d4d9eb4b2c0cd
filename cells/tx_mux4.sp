.subckt tx_mux4 vdd vss s0 s1 s2 s3 s0b s1b s2b s3b win0 win1 win2 win3 out outb

* Every node is driven in every state, so no branch carries charge from an earlier window. The
* true and complement trees are the same circuit, so a differential crossing averages the same two
* paths in both directions. The pair and merge gates are folded (each stack twice, in both orders),
* so that every window sees the same stack positions.

* true branch 0, s0 in window 0
* The stream device sits next to the output and the window device next to vss, so the stack
* node holds nothing of the stream when the window opens. The 1-fin PMOS keeps that node at vdd
* while the window is closed, so a stream that rises then finds no charge to share.
nta0ns ta0 s0 tm0 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: two in series act as 3, so the branch falls ahead of the PMOS rise of the branch before it (make before break), 12 gate fins of the pair gate, tables/fo4_ss.csv
nta0nw tm0 win0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as its stack partner
nta0pw ta0 win0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: rises behind the next branch's fall, 12 gate fins of the pair gate, tables/fo4_ss.csv
nta0ps ta0 s0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the window PMOS
nta0pm tm0 win0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: holds the stack node only
cta0 ta0 vss {0.15f*cscale*wl}
ctm0 tm0 vss {0.15f*cscale*wl}

* true branch 1, s1 in window 1
nta1ns ta1 s1 tm1 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as branch 0
nta1nw tm1 win1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as branch 0
nta1pw ta1 win1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as branch 0
nta1ps ta1 s1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as branch 0
nta1pm tm1 win1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as branch 0
cta1 ta1 vss {0.15f*cscale*wl}
ctm1 tm1 vss {0.15f*cscale*wl}

* true branch 2, s2 in window 2
nta2ns ta2 s2 tm2 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as branch 0
nta2nw tm2 win2 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as branch 0
nta2pw ta2 win2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as branch 0
nta2ps ta2 s2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as branch 0
nta2pm tm2 win2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as branch 0
cta2 ta2 vss {0.15f*cscale*wl}
ctm2 tm2 vss {0.15f*cscale*wl}

* true branch 3, s3 in window 3
nta3ns ta3 s3 tm3 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as branch 0
nta3nw tm3 win3 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as branch 0
nta3pw ta3 win3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as branch 0
nta3ps ta3 s3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as branch 0
nta3pm tm3 win3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as branch 0
cta3 ta3 vss {0.15f*cscale*wl}
ctm3 tm3 vss {0.15f*cscale*wl}

* true pair gate, windows 0 and 1
ntc01n1 tc01 ta0 tc01x vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: two stacks of two act as 4, 15 gate fins of the merge gate, FO4, tables/fo4_ss.csv
ntc01n2 tc01x ta1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as its stack partner
ntc01n3 tc01 ta1 tc01y vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: the same stack in the other order
ntc01n4 tc01y ta0 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as its stack partner
ntc01p1 tc01 ta0 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: 15 gate fins of the merge gate, FO4, tables/fo4_ss.csv
ntc01p2 tc01 ta1 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as ntc01p1
ctc01 tc01 vss {0.15f*cscale*wl}
ctc01x tc01x vss {0.15f*cscale*wl}
ctc01y tc01y vss {0.15f*cscale*wl}

* true pair gate, windows 2 and 3
ntc23n1 tc23 ta2 tc23x vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ntc23n2 tc23x ta3 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ntc23n3 tc23 ta3 tc23y vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ntc23n4 tc23y ta2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ntc23p1 tc23 ta2 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ntc23p2 tc23 ta3 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ctc23 tc23 vss {0.15f*cscale*wl}
ctc23x tc23x vss {0.15f*cscale*wl}
ctc23y tc23y vss {0.15f*cscale*wl}

* true merge gate
nton1 to tc01 vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: 21 gate fins of the first output stage, FO4, tables/fo4_ss.csv
nton2 to tc23 vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as nton1
ntop1 to tc23 tox vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: two stacks of two act as 5, 21 gate fins of the first output stage, FO4, tables/fo4_ss.csv
ntop2 tox tc01 vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as its stack partner
ntop3 to tc01 toy vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: the same stack in the other order
ntop4 toy tc23 vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as its stack partner
cto to vss {0.15f*cscale*wl}
ctox tox vss {0.15f*cscale*wl}
ctoy toy vss {0.15f*cscale*wl}

* complement branch 0, s0b in window 0
nca0ns ca0 s0b cm0 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca0nw cm0 win0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca0pw ca0 win0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca0ps ca0 s0b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca0pm cm0 win0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as the true branch
cca0 ca0 vss {0.15f*cscale*wl}
ccm0 cm0 vss {0.15f*cscale*wl}

* complement branch 1, s1b in window 1
nca1ns ca1 s1b cm1 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca1nw cm1 win1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca1pw ca1 win1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca1ps ca1 s1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca1pm cm1 win1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as the true branch
cca1 ca1 vss {0.15f*cscale*wl}
ccm1 cm1 vss {0.15f*cscale*wl}

* complement branch 2, s2b in window 2
nca2ns ca2 s2b cm2 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca2nw cm2 win2 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca2pw ca2 win2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca2ps ca2 s2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca2pm cm2 win2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as the true branch
cca2 ca2 vss {0.15f*cscale*wl}
ccm2 cm2 vss {0.15f*cscale*wl}

* complement branch 3, s3b in window 3
nca3ns ca3 s3b cm3 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca3nw cm3 win3 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: as the true branch
nca3pw ca3 win3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca3ps ca3 s3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins: as the true branch
nca3pm cm3 win3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: as the true branch
cca3 ca3 vss {0.15f*cscale*wl}
ccm3 cm3 vss {0.15f*cscale*wl}

* complement pair gate, windows 0 and 1
ncc01n1 cc01 ca0 cc01x vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc01n2 cc01x ca1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc01n3 cc01 ca1 cc01y vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc01n4 cc01y ca0 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc01p1 cc01 ca0 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc01p2 cc01 ca1 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ccc01 cc01 vss {0.15f*cscale*wl}
ccc01x cc01x vss {0.15f*cscale*wl}
ccc01y cc01y vss {0.15f*cscale*wl}

* complement pair gate, windows 2 and 3
ncc23n1 cc23 ca2 cc23x vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc23n2 cc23x ca3 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc23n3 cc23 ca3 cc23y vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc23n4 cc23y ca2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc23p1 cc23 ca2 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ncc23p2 cc23 ca3 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: as the first pair gate
ccc23 cc23 vss {0.15f*cscale*wl}
ccc23x cc23x vss {0.15f*cscale*wl}
ccc23y cc23y vss {0.15f*cscale*wl}

* complement merge gate
ncon1 co cc01 vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as the true merge gate
ncon2 co cc23 vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as the true merge gate
ncop1 co cc23 cox vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as the true merge gate
ncop2 cox cc01 vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as the true merge gate
ncop3 co cc01 coy vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as the true merge gate
ncop4 coy cc23 vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ 5 fins: as the true merge gate
cco co vss {0.15f*cscale*wl}
ccox cox vss {0.15f*cscale*wl}
ccoy coy vss {0.15f*cscale*wl}

* output buffers
* Each merge node carries the inverse of its own tree's data, so out is taken from the complement
* tree and outb from the true tree, each through two inverters.
ntbp tb to vdd vdd pmos_lvt l=20n nfin=11 asej={jarea(11)} adej={jarea(11)} psej={jperim(11)} pdej={jperim(11)} $ 11 fins: FO5 into the 104-fin last stage with ntbn; 1 fin more than the NMOS sets the serial nets' rise against their fall, runs/sertiming_ss.txt
ntbn tb to vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as ntbp
ncbp cb co vdd vdd pmos_lvt l=20n nfin=11 asej={jarea(11)} adej={jarea(11)} psej={jperim(11)} pdej={jperim(11)} $ 11 fins: as ntbp
ncbn cb co vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 10 fins: as ntbn
ctb tb vss {0.15f*cscale*wl}
ccb cb vss {0.15f*cscale*wl}
noutp out cb vdd vdd pmos_lvt l=20n nfin=56 asej={jarea(56)} adej={jarea(56)} psej={jperim(56)} pdej={jperim(56)} $ 56 fins: as noutn, n to p 0.86 for equal edges, tables/gmid_pmos_lvt_ss.csv
noutn out cb vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ 48 fins: 64 pre-driver inputs (8 fF budget) and 64 x 0.15 fF of wire, up to 19.5 fF at ss, FO4, tables/fo4_ss.csv
noutbp outb tb vdd vdd pmos_lvt l=20n nfin=56 asej={jarea(56)} adej={jarea(56)} psej={jperim(56)} pdej={jperim(56)} $ 56 fins: as out
noutbn outb tb vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ 48 fins: as out
.ends tx_mux4
