* one serialiser tap, four latch-muxes into the pulsed 4:1 mux
* vddmux feeds the 4:1 mux alone, so that its energy can be measured apart from the latch-muxes
.subckt tx_sertap vdd vss vddmux d0 d1 d2 d3 d4 d5 d6 d7
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 out outb

* streams 0 and 1 on ck2i, 2 and 3 on ck2q
xlmux0 vdd vss d0 d4 ck2i_t ck2i_c s0 s0b tx_lmux2
xlmux1 vdd vss d1 d5 ck2i_t ck2i_c s1 s1b tx_lmux2
xlmux2 vdd vss d2 d6 ck2q_t ck2q_c s2 s2b tx_lmux2
xlmux3 vdd vss d3 d7 ck2q_t ck2q_c s3 s3b tx_lmux2
cs0 s0 vss {0.15f*cscale*wl}
cs1 s1 vss {0.15f*cscale*wl}
cs2 s2 vss {0.15f*cscale*wl}
cs3 s3 vss {0.15f*cscale*wl}
cs0b s0b vss {0.15f*cscale*wl}
cs1b s1b vss {0.15f*cscale*wl}
cs2b s2b vss {0.15f*cscale*wl}
cs3b s3b vss {0.15f*cscale*wl}

* window k serves stream k
xmux vddmux vss s0 s1 s2 s3 s0b s1b s2b s3b win0 win1 win2 win3 out outb tx_mux4
.ends tx_sertap
