.subckt tx_predrv vdd vss dm dmb dp dpb post en_base
+ en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ pup_base pup0 pup1 pup2 pup3 pup4 pup5 pup6 pup7
+ pdp_base pdp0 pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7
+ pun_base pun0 pun1 pun2 pun3 pun4 pun5 pun6 pun7
+ pdn_base pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7
+ mult=1

* post select
nn_post post_b post vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
np_post post_b post vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
c_post_b post_b vss {0.15f*cscale*wl} m={mult}

* the static selects of the n stacks sit at vss and the post pair of the p stack at vdd, so
* on a unit that carries main data the stack nodes of the selected path stay at the rails
* segment bit, true
nn_t_dmb sel_t dmb t_sm vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
nn_t_sm t_sm post_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
nn_t_dp sel_t dp t_sp vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
nn_t_sp t_sp post vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
np_t_sp t_up post vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
np_t_dp t_up dp vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
np_t_sm sel_t post_b t_up vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
np_t_dmb sel_t dmb t_up vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
c_t_sm t_sm vss {0.15f*cscale*wl} m={mult}
c_t_sp t_sp vss {0.15f*cscale*wl} m={mult}
c_t_up t_up vss {0.15f*cscale*wl} m={mult}
c_sel_t sel_t vss {0.15f*cscale*wl} m={mult}
nn_t1 t1 sel_t vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 4 into the next stage and wire (tables/fo4_ss.csv)
np_t1 t1 sel_t vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 4 into the next stage and wire (tables/fo4_ss.csv)
c_t1 t1 vss {0.15f*cscale*wl} m={mult}
nn_t2 dt t1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} m={mult}  $ 6 fins: fan-out 3.5 into 52 fins of NAND inputs (tables/fo4_ss.csv)
np_t2 dt t1 vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} m={mult}  $ 8 fins: fan-out 3.5 into 52 fins of NAND inputs (tables/fo4_ss.csv)
c_dt dt vss {0.15f*cscale*wl} m={mult}

* segment bit, complement
nn_c_dm sel_c dm c_sm vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
nn_c_sm c_sm post_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
nn_c_dpb sel_c dpb c_sp vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
nn_c_sp c_sp post vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
np_c_sp c_up post vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
np_c_dpb c_up dpb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
np_c_sm sel_c post_b c_up vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: static, so the stack drives as 0.7 fin
np_c_dm sel_c dm c_up vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: dm, dmb, dp and dpb each carry 64 of these, 7 fF
c_c_sm c_sm vss {0.15f*cscale*wl} m={mult}
c_c_sp c_sp vss {0.15f*cscale*wl} m={mult}
c_c_up c_up vss {0.15f*cscale*wl} m={mult}
c_sel_c sel_c vss {0.15f*cscale*wl} m={mult}
nn_c1 c1 sel_c vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 4 into the next stage and wire (tables/fo4_ss.csv)
np_c1 c1 sel_c vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 4 into the next stage and wire (tables/fo4_ss.csv)
c_c1 c1 vss {0.15f*cscale*wl} m={mult}
nn_c2 dc c1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} m={mult}  $ 6 fins: fan-out 3.5 into 52 fins of NAND inputs (tables/fo4_ss.csv)
np_c2 dc c1 vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} m={mult}  $ 8 fins: fan-out 3.5 into 52 fins of NAND inputs (tables/fo4_ss.csv)
c_dc dc vss {0.15f*cscale*wl} m={mult}

* every leg has its own NAND2 and inverter, so a trim leg whose code bit is 0 holds its gate
* at vss and its final stage does not switch. An enable switch in series with the leg would
* instead add to the switch share that sets the calibration error.
* P pull-up gates
nn_pup_base_d pup_base_b dt pup_base_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pup_base_e pup_base_s en_base vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pup_base_d pup_base_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pup_base_e pup_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup_base pup_base pup_base_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
np_pup_base pup_base pup_base_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
c_pup_base_s pup_base_s vss {0.15f*cscale*wl} m={mult}
c_pup_base_b pup_base_b vss {0.15f*cscale*wl} m={mult}
nn_pup0_d pup0_b dt pup0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pup0_e pup0_s en_pu0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pup0_d pup0_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pup0_e pup0_b en_pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup0 pup0 pup0_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pup0 pup0 pup0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pup0_s pup0_s vss {0.15f*cscale*wl} m={mult}
c_pup0_b pup0_b vss {0.15f*cscale*wl} m={mult}
nn_pup1_d pup1_b dt pup1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pup1_e pup1_s en_pu1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pup1_d pup1_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pup1_e pup1_b en_pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup1 pup1 pup1_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pup1 pup1 pup1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pup1_s pup1_s vss {0.15f*cscale*wl} m={mult}
c_pup1_b pup1_b vss {0.15f*cscale*wl} m={mult}
nn_pup2_d pup2_b dt pup2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pup2_e pup2_s en_pu2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pup2_d pup2_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pup2_e pup2_b en_pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup2 pup2 pup2_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pup2 pup2 pup2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pup2_s pup2_s vss {0.15f*cscale*wl} m={mult}
c_pup2_b pup2_b vss {0.15f*cscale*wl} m={mult}
nn_pup3_d pup3_b dt pup3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pup3_e pup3_s en_pu3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pup3_d pup3_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pup3_e pup3_b en_pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup3 pup3 pup3_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
np_pup3 pup3 pup3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
c_pup3_s pup3_s vss {0.15f*cscale*wl} m={mult}
c_pup3_b pup3_b vss {0.15f*cscale*wl} m={mult}
nn_pup4_d pup4_b dt pup4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pup4_e pup4_s en_pu4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pup4_d pup4_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pup4_e pup4_b en_pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup4 pup4 pup4_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.9 into the 3-fin leg gate and wire (tables/fo4_ss.csv)
np_pup4 pup4 pup4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the 3-fin leg gate and wire (tables/fo4_ss.csv)
c_pup4_s pup4_s vss {0.15f*cscale*wl} m={mult}
c_pup4_b pup4_b vss {0.15f*cscale*wl} m={mult}
nn_pup5_d pup5_b dt pup5_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pup5_e pup5_s en_pu5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pup5_d pup5_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pup5_e pup5_b en_pu5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup5 pup5 pup5_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.6 into the 5-fin leg gate and wire (tables/fo4_ss.csv)
np_pup5 pup5 pup5_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 1.6 into the 5-fin leg gate and wire (tables/fo4_ss.csv)
c_pup5_s pup5_s vss {0.15f*cscale*wl} m={mult}
c_pup5_b pup5_b vss {0.15f*cscale*wl} m={mult}
nn_pup6_d pup6_b dt pup6_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pup6_e pup6_s en_pu6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pup6_d pup6_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pup6_e pup6_b en_pu6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup6 pup6 pup6_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
np_pup6 pup6 pup6_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
c_pup6_s pup6_s vss {0.15f*cscale*wl} m={mult}
c_pup6_b pup6_b vss {0.15f*cscale*wl} m={mult}
nn_pup7_d pup7_b dt pup7_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.9 into the leg inverter
nn_pup7_e pup7_s en_pu7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pup7_d pup7_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.9 into the leg inverter
np_pup7_e pup7_b en_pu7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pup7 pup7 pup7_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} m={mult}  $ 4 fins: fan-out 2.7 into the 20-fin leg gate and wire (tables/fo4_ss.csv)
np_pup7 pup7 pup7_b vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} m={mult}  $ 5 fins: fan-out 2.7 into the 20-fin leg gate and wire (tables/fo4_ss.csv)
c_pup7_s pup7_s vss {0.15f*cscale*wl} m={mult}
c_pup7_b pup7_b vss {0.15f*cscale*wl} m={mult}

* N pull-down gates
nn_pdn_base_d pdn_base_b dt pdn_base_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pdn_base_e pdn_base_s en_base vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdn_base_d pdn_base_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pdn_base_e pdn_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn_base pdn_base pdn_base_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn_base pdn_base pdn_base_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn_base_s pdn_base_s vss {0.15f*cscale*wl} m={mult}
c_pdn_base_b pdn_base_b vss {0.15f*cscale*wl} m={mult}
nn_pdn0_d pdn0_b dt pdn0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdn0_e pdn0_s en_pd0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdn0_d pdn0_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdn0_e pdn0_b en_pd0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn0 pdn0 pdn0_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn0 pdn0 pdn0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn0_s pdn0_s vss {0.15f*cscale*wl} m={mult}
c_pdn0_b pdn0_b vss {0.15f*cscale*wl} m={mult}
nn_pdn1_d pdn1_b dt pdn1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdn1_e pdn1_s en_pd1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdn1_d pdn1_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdn1_e pdn1_b en_pd1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn1 pdn1 pdn1_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn1 pdn1 pdn1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn1_s pdn1_s vss {0.15f*cscale*wl} m={mult}
c_pdn1_b pdn1_b vss {0.15f*cscale*wl} m={mult}
nn_pdn2_d pdn2_b dt pdn2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdn2_e pdn2_s en_pd2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdn2_d pdn2_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdn2_e pdn2_b en_pd2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn2 pdn2 pdn2_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn2 pdn2 pdn2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn2_s pdn2_s vss {0.15f*cscale*wl} m={mult}
c_pdn2_b pdn2_b vss {0.15f*cscale*wl} m={mult}
nn_pdn3_d pdn3_b dt pdn3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdn3_e pdn3_s en_pd3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdn3_d pdn3_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdn3_e pdn3_b en_pd3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn3 pdn3 pdn3_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn3 pdn3 pdn3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn3_s pdn3_s vss {0.15f*cscale*wl} m={mult}
c_pdn3_b pdn3_b vss {0.15f*cscale*wl} m={mult}
nn_pdn4_d pdn4_b dt pdn4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdn4_e pdn4_s en_pd4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdn4_d pdn4_b dt vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdn4_e pdn4_b en_pd4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn4 pdn4 pdn4_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn4 pdn4 pdn4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn4_s pdn4_s vss {0.15f*cscale*wl} m={mult}
c_pdn4_b pdn4_b vss {0.15f*cscale*wl} m={mult}
nn_pdn5_d pdn5_b dt pdn5_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pdn5_e pdn5_s en_pd5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdn5_d pdn5_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pdn5_e pdn5_b en_pd5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn5 pdn5 pdn5_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.4 into the 4-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn5 pdn5 pdn5_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 1.4 into the 4-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn5_s pdn5_s vss {0.15f*cscale*wl} m={mult}
c_pdn5_b pdn5_b vss {0.15f*cscale*wl} m={mult}
nn_pdn6_d pdn6_b dt pdn6_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pdn6_e pdn6_s en_pd6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdn6_d pdn6_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pdn6_e pdn6_b en_pd6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn6 pdn6 pdn6_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn6 pdn6 pdn6_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn6_s pdn6_s vss {0.15f*cscale*wl} m={mult}
c_pdn6_b pdn6_b vss {0.15f*cscale*wl} m={mult}
nn_pdn7_d pdn7_b dt pdn7_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.4 into the leg inverter
nn_pdn7_e pdn7_s en_pd7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdn7_d pdn7_b dt vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.4 into the leg inverter
np_pdn7_e pdn7_b en_pd7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdn7 pdn7 pdn7_b vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.6 into the 14-fin leg gate and wire (tables/fo4_ss.csv)
np_pdn7 pdn7 pdn7_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} m={mult}  $ 4 fins: fan-out 2.6 into the 14-fin leg gate and wire (tables/fo4_ss.csv)
c_pdn7_s pdn7_s vss {0.15f*cscale*wl} m={mult}
c_pdn7_b pdn7_b vss {0.15f*cscale*wl} m={mult}

* P pull-down gates
nn_pdp_base_d pdp_base_b dc pdp_base_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pdp_base_e pdp_base_s en_base vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdp_base_d pdp_base_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pdp_base_e pdp_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp_base pdp_base pdp_base_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp_base pdp_base pdp_base_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp_base_s pdp_base_s vss {0.15f*cscale*wl} m={mult}
c_pdp_base_b pdp_base_b vss {0.15f*cscale*wl} m={mult}
nn_pdp0_d pdp0_b dc pdp0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdp0_e pdp0_s en_pd0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdp0_d pdp0_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdp0_e pdp0_b en_pd0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp0 pdp0 pdp0_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp0 pdp0 pdp0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp0_s pdp0_s vss {0.15f*cscale*wl} m={mult}
c_pdp0_b pdp0_b vss {0.15f*cscale*wl} m={mult}
nn_pdp1_d pdp1_b dc pdp1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdp1_e pdp1_s en_pd1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdp1_d pdp1_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdp1_e pdp1_b en_pd1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp1 pdp1 pdp1_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp1 pdp1 pdp1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp1_s pdp1_s vss {0.15f*cscale*wl} m={mult}
c_pdp1_b pdp1_b vss {0.15f*cscale*wl} m={mult}
nn_pdp2_d pdp2_b dc pdp2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdp2_e pdp2_s en_pd2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdp2_d pdp2_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdp2_e pdp2_b en_pd2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp2 pdp2 pdp2_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp2 pdp2 pdp2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp2_s pdp2_s vss {0.15f*cscale*wl} m={mult}
c_pdp2_b pdp2_b vss {0.15f*cscale*wl} m={mult}
nn_pdp3_d pdp3_b dc pdp3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdp3_e pdp3_s en_pd3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdp3_d pdp3_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdp3_e pdp3_b en_pd3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp3 pdp3 pdp3_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp3 pdp3 pdp3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp3_s pdp3_s vss {0.15f*cscale*wl} m={mult}
c_pdp3_b pdp3_b vss {0.15f*cscale*wl} m={mult}
nn_pdp4_d pdp4_b dc pdp4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pdp4_e pdp4_s en_pd4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pdp4_d pdp4_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pdp4_e pdp4_b en_pd4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp4 pdp4 pdp4_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp4 pdp4 pdp4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp4_s pdp4_s vss {0.15f*cscale*wl} m={mult}
c_pdp4_b pdp4_b vss {0.15f*cscale*wl} m={mult}
nn_pdp5_d pdp5_b dc pdp5_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pdp5_e pdp5_s en_pd5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdp5_d pdp5_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pdp5_e pdp5_b en_pd5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp5 pdp5 pdp5_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.4 into the 4-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp5 pdp5 pdp5_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 1.4 into the 4-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp5_s pdp5_s vss {0.15f*cscale*wl} m={mult}
c_pdp5_b pdp5_b vss {0.15f*cscale*wl} m={mult}
nn_pdp6_d pdp6_b dc pdp6_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pdp6_e pdp6_s en_pd6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdp6_d pdp6_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pdp6_e pdp6_b en_pd6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp6 pdp6 pdp6_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp6 pdp6 pdp6_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.0 into the 7-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp6_s pdp6_s vss {0.15f*cscale*wl} m={mult}
c_pdp6_b pdp6_b vss {0.15f*cscale*wl} m={mult}
nn_pdp7_d pdp7_b dc pdp7_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.4 into the leg inverter
nn_pdp7_e pdp7_s en_pd7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pdp7_d pdp7_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.4 into the leg inverter
np_pdp7_e pdp7_b en_pd7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pdp7 pdp7 pdp7_b vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.6 into the 14-fin leg gate and wire (tables/fo4_ss.csv)
np_pdp7 pdp7 pdp7_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} m={mult}  $ 4 fins: fan-out 2.6 into the 14-fin leg gate and wire (tables/fo4_ss.csv)
c_pdp7_s pdp7_s vss {0.15f*cscale*wl} m={mult}
c_pdp7_b pdp7_b vss {0.15f*cscale*wl} m={mult}

* N pull-up gates
nn_pun_base_d pun_base_b dc pun_base_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pun_base_e pun_base_s en_base vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pun_base_d pun_base_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pun_base_e pun_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun_base pun_base pun_base_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
np_pun_base pun_base pun_base_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
c_pun_base_s pun_base_s vss {0.15f*cscale*wl} m={mult}
c_pun_base_b pun_base_b vss {0.15f*cscale*wl} m={mult}
nn_pun0_d pun0_b dc pun0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pun0_e pun0_s en_pu0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pun0_d pun0_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pun0_e pun0_b en_pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun0 pun0 pun0_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pun0 pun0 pun0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pun0_s pun0_s vss {0.15f*cscale*wl} m={mult}
c_pun0_b pun0_b vss {0.15f*cscale*wl} m={mult}
nn_pun1_d pun1_b dc pun1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pun1_e pun1_s en_pu1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pun1_d pun1_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pun1_e pun1_b en_pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun1 pun1 pun1_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pun1 pun1 pun1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pun1_s pun1_s vss {0.15f*cscale*wl} m={mult}
c_pun1_b pun1_b vss {0.15f*cscale*wl} m={mult}
nn_pun2_d pun2_b dc pun2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pun2_e pun2_s en_pu2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pun2_d pun2_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pun2_e pun2_b en_pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun2 pun2 pun2_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
np_pun2 pun2 pun2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.2 into the 1-fin leg gate and wire (tables/fo4_ss.csv)
c_pun2_s pun2_s vss {0.15f*cscale*wl} m={mult}
c_pun2_b pun2_b vss {0.15f*cscale*wl} m={mult}
nn_pun3_d pun3_b dc pun3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pun3_e pun3_s en_pu3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pun3_d pun3_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pun3_e pun3_b en_pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun3 pun3 pun3_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
np_pun3 pun3 pun3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.6 into the 2-fin leg gate and wire (tables/fo4_ss.csv)
c_pun3_s pun3_s vss {0.15f*cscale*wl} m={mult}
c_pun3_b pun3_b vss {0.15f*cscale*wl} m={mult}
nn_pun4_d pun4_b dc pun4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
nn_pun4_e pun4_s en_pu4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: in series with the data device
np_pun4_d pun4_b dc vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 2.8 into the leg inverter
np_pun4_e pun4_b en_pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun4 pun4 pun4_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: fan-out 1.9 into the 3-fin leg gate and wire (tables/fo4_ss.csv)
np_pun4 pun4 pun4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the 3-fin leg gate and wire (tables/fo4_ss.csv)
c_pun4_s pun4_s vss {0.15f*cscale*wl} m={mult}
c_pun4_b pun4_b vss {0.15f*cscale*wl} m={mult}
nn_pun5_d pun5_b dc pun5_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pun5_e pun5_s en_pu5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pun5_d pun5_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pun5_e pun5_b en_pu5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun5 pun5 pun5_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.6 into the 5-fin leg gate and wire (tables/fo4_ss.csv)
np_pun5 pun5 pun5_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 1.6 into the 5-fin leg gate and wire (tables/fo4_ss.csv)
c_pun5_s pun5_s vss {0.15f*cscale*wl} m={mult}
c_pun5_b pun5_b vss {0.15f*cscale*wl} m={mult}
nn_pun6_d pun6_b dc pun6_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
nn_pun6_e pun6_s en_pu6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pun6_d pun6_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 1.9 into the leg inverter
np_pun6_e pun6_b en_pu6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun6 pun6 pun6_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
np_pun6 pun6 pun6_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} m={mult}  $ 3 fins: fan-out 2.7 into the 10-fin leg gate and wire (tables/fo4_ss.csv)
c_pun6_s pun6_s vss {0.15f*cscale*wl} m={mult}
c_pun6_b pun6_b vss {0.15f*cscale*wl} m={mult}
nn_pun7_d pun7_b dc pun7_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.9 into the leg inverter
nn_pun7_e pun7_s en_pu7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: in series with the data device
np_pun7_d pun7_b dc vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} m={mult}  $ 2 fins: fan-out 2.9 into the leg inverter
np_pun7_e pun7_b en_pu7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m={mult}  $ 1 fin: static
nn_pun7 pun7 pun7_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} m={mult}  $ 4 fins: fan-out 2.7 into the 20-fin leg gate and wire (tables/fo4_ss.csv)
np_pun7 pun7 pun7_b vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} m={mult}  $ 5 fins: fan-out 2.7 into the 20-fin leg gate and wire (tables/fo4_ss.csv)
c_pun7_s pun7_s vss {0.15f*cscale*wl} m={mult}
c_pun7_b pun7_b vss {0.15f*cscale*wl} m={mult}

.ends tx_predrv
