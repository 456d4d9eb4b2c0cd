* a positive dvt_in or dvt_load strengthens the side of g1, so it shifts the offset the same way
.subckt tx_cmp vdd vss inp inm ck en swap out dvt_in=0 dvt_load=0

* clock gate, evaluate while ck is low and en high, so the decision is held when ck rises
np_ckn ckn ck vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: one NAND input
nn_ckn ckn ck vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: one NAND input
np_rst_a rst ckn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: rst drives the tail and the four reset gates, well under one fan-out of 4 (tables/fo4_ss.csv)
np_rst_b rst en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: as np_rst_a
nn_rst_a rst ckn rst_s vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: two in series, the falling rst starts evaluation
nn_rst_b rst_s en vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as nn_rst_a
c_ckn ckn vss {0.15f*cscale*wl}
c_rst rst vss {0.15f*cscale*wl}
c_rst_s rst_s vss {0.15f*cscale*wl}

* swap select
np_swapb swapb swap vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_swapb swapb swap vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
c_swapb swapb vss {0.15f*cscale*wl}

* input swap, inp to g1 and inm to g2 unless swapped
nn_s1p g1 swapb inp vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: about 3 kohm at 0.21 V and ss, so g1 settles with a 0.2 ns time constant
np_s1p g1 swap inp vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: completes the gate towards vs
nn_s1m g1 swap inm vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as nn_s1p
np_s1m g1 swapb inm vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_s1p
nn_s2m g2 swapb inm vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as nn_s1p
np_s2m g2 swap inm vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_s1p
nn_s2p g2 swap inp vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as nn_s1p
np_s2p g2 swapb inp vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_s1p
c_inp inp vss {0.15f*cscale*wl}
c_inm inm vss {0.15f*cscale*wl}

* the gate capacitors turn the kickback of the pair into a common step of about 15 mV that settles
* through equal source resistances on both inputs (the replica gives each about 5.5 kohm)
c_g1 g1 vss {20f*cscale}
c_g2 g2 vss {20f*cscale}

* strongarm, outputs low in reset
np_tail tail rst vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins against a 32-fin pair, so the pair runs near weak inversion at 0.21 V of input, ss (tables/gmid_pmos_lvt_ss.csv)
np_in1 x1 g1 tail vdd pmos_lvt l=20n nfin=32 delvtrand={dvt_in} asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}  $ 32 fins: its gain before the latch engages divides the 25 mV of a latch pair to about 9 mV at the input, ss
np_in2 x2 g2 tail vdd pmos_lvt l=20n nfin=32 delvtrand={-dvt_in} asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}  $ 32 fins: pair of np_in1
np_lat1 o1 o2 x1 vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_load} asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: small latch pairs add the least of their mismatch and still regenerate in 150 ps at ss
np_lat2 o2 o1 x2 vdd pmos_lvt l=20n nfin=2 delvtrand={-dvt_load} asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: pair of np_lat1
nn_lat1 o1 o2 vss vss nmos_lvt l=20n nfin=2 delvtrand={-dvt_load} asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: loads of the pair, regenerate with np_lat1
nn_lat2 o2 o1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_load} asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: pair of nn_lat1
nn_rst_x1 x1 rst vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: clears x1 in well under the 1 ns reset half cycle
nn_rst_x2 x2 rst vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: as nn_rst_x1
nn_rst_o1 o1 rst vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: as nn_rst_x1
nn_rst_o2 o2 rst vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: as nn_rst_x1
c_g1w g1 vss {0.15f*cscale*wl}
c_g2w g2 vss {0.15f*cscale*wl}
c_tail tail vss {0.15f*cscale*wl}
c_x1 x1 vss {0.15f*cscale*wl}
c_x2 x2 vss {0.15f*cscale*wl}
c_o1 o1 vss {0.15f*cscale*wl}
c_o2 o2 vss {0.15f*cscale*wl}

* output latch, set by o2 and reset by o1, holds the decision through reset
np_nor1_a q_s o1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: two in series against the 1-fin pull-downs
np_nor1_b q qb q_s vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: as np_nor1_a
nn_nor1_a q o1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: equal load on o1 and o2
nn_nor1_b q qb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static hold
np_nor2_a qb_s o2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: as np_nor1_a
np_nor2_b qb q qb_s vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: as np_nor1_a
nn_nor2_a qb o2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: as nn_nor1_a
nn_nor2_b qb q vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static hold
np_out out qb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: one flip-flop input and its wire
nn_out out qb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: as np_out
c_q_s q_s vss {0.15f*cscale*wl}
c_qb_s qb_s vss {0.15f*cscale*wl}
c_q q vss {0.15f*cscale*wl}
c_qb qb vss {0.15f*cscale*wl}
c_out out vss {0.15f*cscale*wl}

.ends tx_cmp
