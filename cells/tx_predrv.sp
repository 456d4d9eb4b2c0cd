.subckt tx_predrv vdd vss dm dmb dp dpb post en_base
+ en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ pup_base pup0 pup1 pup2 pup3 pup4 pup5 pup6 pup7
+ pdp_base pdp0 pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7
+ pun_base pun0 pun1 pun2 pun3 pun4 pun5 pun6 pun7
+ pdn_base pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7
+ fu_base=1 fu0=1 fu1=1 fu2=1 fu3=1 fu4=1 fu5=1 fu6=1 fu7=1
+ fd_base=1 fd0=1 fd1=1 fd2=1 fd3=1 fd4=1 fd5=1 fd6=1 fd7=1

* sizes from the leg fins. The leg inverter drives its gate and wire (2.5 fins) at fan-out 2.2 in a
* pull-up and 1.8 in a pull-down, whose gate also carries its inner node's Miller charge, for edges
* under 15 ps at ss (tables/fo4_ss.csv). The NAND (logical effort 1.5) and the data and pre inverters
* work at effort 4, the tri-state at about half that. Their loads count 6 fins of wire and drains, the
* tri-state's 12 with its inner nodes, so that small segments keep the main segment's delay at every
* corner.
.param iu_base={ceil((fu_base+2.5)/4.4)} iu0={ceil((fu0+2.5)/4.4)} iu1={ceil((fu1+2.5)/4.4)} iu2={ceil((fu2+2.5)/4.4)} iu3={ceil((fu3+2.5)/4.4)}
.param iu4={ceil((fu4+2.5)/4.4)} iu5={ceil((fu5+2.5)/4.4)} iu6={ceil((fu6+2.5)/4.4)} iu7={ceil((fu7+2.5)/4.4)}
.param id_base={ceil((fd_base+2.5)/3.6)} id0={ceil((fd0+2.5)/3.6)} id1={ceil((fd1+2.5)/3.6)} id2={ceil((fd2+2.5)/3.6)} id3={ceil((fd3+2.5)/3.6)}
.param id4={ceil((fd4+2.5)/3.6)} id5={ceil((fd5+2.5)/3.6)} id6={ceil((fd6+2.5)/3.6)} id7={ceil((fd7+2.5)/3.6)}
.param ku_base={max(1, nint((2*iu_base+6)/8))} ku0={max(1, nint((2*iu0+6)/8))} ku1={max(1, nint((2*iu1+6)/8))} ku2={max(1, nint((2*iu2+6)/8))} ku3={max(1, nint((2*iu3+6)/8))}
.param ku4={max(1, nint((2*iu4+6)/8))} ku5={max(1, nint((2*iu5+6)/8))} ku6={max(1, nint((2*iu6+6)/8))} ku7={max(1, nint((2*iu7+6)/8))}
.param kd_base={max(1, nint((2*id_base+6)/8))} kd0={max(1, nint((2*id0+6)/8))} kd1={max(1, nint((2*id1+6)/8))} kd2={max(1, nint((2*id2+6)/8))} kd3={max(1, nint((2*id3+6)/8))}
.param kd4={max(1, nint((2*id4+6)/8))} kd5={max(1, nint((2*id5+6)/8))} kd6={max(1, nint((2*id6+6)/8))} kd7={max(1, nint((2*id7+6)/8))}
* each data node drives 18 NAND inputs of 3k fins
.param nand_load={3*(ku_base+ku0+ku1+ku2+ku3+ku4+ku5+ku6+ku7+kd_base+kd0+kd1+kd2+kd3+kd4+kd5+kd6+kd7)}
.param n_data={max(1, nint((nand_load+6)/8))} n_pre={max(1, nint((2*n_data+6)/8))} n_sel={max(1, nint((2*n_pre+12)/4))}

* post select
nn_post post_b post vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
np_post post_b post vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
c_post_b post_b vss {0.15f*cscale*wl}

* two equal tri-state branches onto each select node, main data and post data, with the select
* devices next to the output, so the segment's delay does not depend on which branch it selects
* true data
np_tm_d tm_up dmb vdd vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
np_tm_s sel_t post tm_up vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_tm_s sel_t post_b tm_dn vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_tm_d tm_dn dmb vss vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
c_tm_up tm_up vss {0.15f*cscale*wl}
c_tm_dn tm_dn vss {0.15f*cscale*wl}
np_tp_d tp_up dp vdd vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
np_tp_s sel_t post_b tp_up vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_tp_s sel_t post tp_dn vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_tp_d tp_dn dp vss vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
c_tp_up tp_up vss {0.15f*cscale*wl}
c_tp_dn tp_dn vss {0.15f*cscale*wl}
c_sel_t sel_t vss {0.15f*cscale*wl}
nn_t1 t1 sel_t vss vss nmos_lvt l=20n nfin={n_pre} asej={jarea(n_pre)} adej={jarea(n_pre)} psej={jperim(n_pre)} pdej={jperim(n_pre)}  $ fan-out 4 (tables/fo4_ss.csv)
np_t1 t1 sel_t vdd vdd pmos_lvt l=20n nfin={n_pre} asej={jarea(n_pre)} adej={jarea(n_pre)} psej={jperim(n_pre)} pdej={jperim(n_pre)}  $ fan-out 4 (tables/fo4_ss.csv)
c_t1 t1 vss {0.15f*cscale*wl}
nn_t2 dt t1 vss vss nmos_lvt l=20n nfin={n_data} asej={jarea(n_data)} adej={jarea(n_data)} psej={jperim(n_data)} pdej={jperim(n_data)}  $ fan-out 4 into the NAND inputs (tables/fo4_ss.csv)
np_t2 dt t1 vdd vdd pmos_lvt l=20n nfin={n_data} asej={jarea(n_data)} adej={jarea(n_data)} psej={jperim(n_data)} pdej={jperim(n_data)}  $ fan-out 4 into the NAND inputs (tables/fo4_ss.csv)
c_dt dt vss {0.15f*cscale*wl}

* complement data
np_cm_d cm_up dm vdd vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
np_cm_s sel_c post cm_up vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_cm_s sel_c post_b cm_dn vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_cm_d cm_dn dm vss vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
c_cm_up cm_up vss {0.15f*cscale*wl}
c_cm_dn cm_dn vss {0.15f*cscale*wl}
np_cp_d cp_up dpb vdd vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
np_cp_s sel_c post_b cp_up vdd pmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_cp_s sel_c post cp_dn vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ as the data device
nn_cp_d cp_dn dpb vss vss nmos_lvt l=20n nfin={n_sel} asej={jarea(n_sel)} adej={jarea(n_sel)} psej={jperim(n_sel)} pdej={jperim(n_sel)}  $ effort 2 into the select node, six of these on each serial net
c_cp_up cp_up vss {0.15f*cscale*wl}
c_cp_dn cp_dn vss {0.15f*cscale*wl}
c_sel_c sel_c vss {0.15f*cscale*wl}
nn_c1 c1 sel_c vss vss nmos_lvt l=20n nfin={n_pre} asej={jarea(n_pre)} adej={jarea(n_pre)} psej={jperim(n_pre)} pdej={jperim(n_pre)}  $ fan-out 4 (tables/fo4_ss.csv)
np_c1 c1 sel_c vdd vdd pmos_lvt l=20n nfin={n_pre} asej={jarea(n_pre)} adej={jarea(n_pre)} psej={jperim(n_pre)} pdej={jperim(n_pre)}  $ fan-out 4 (tables/fo4_ss.csv)
c_c1 c1 vss {0.15f*cscale*wl}
nn_c2 dc c1 vss vss nmos_lvt l=20n nfin={n_data} asej={jarea(n_data)} adej={jarea(n_data)} psej={jperim(n_data)} pdej={jperim(n_data)}  $ fan-out 4 into the NAND inputs (tables/fo4_ss.csv)
np_c2 dc c1 vdd vdd pmos_lvt l=20n nfin={n_data} asej={jarea(n_data)} adej={jarea(n_data)} psej={jperim(n_data)} pdej={jperim(n_data)}  $ fan-out 4 into the NAND inputs (tables/fo4_ss.csv)
c_dc dc vss {0.15f*cscale*wl}

* a NAND2 and an inverter for every leg: a leg whose code bit is 0 holds its gate at vss and does
* not switch. An enable switch in series with the leg would add to the switch share instead.
* P pull-up gates
nn_pup_base_d pup_base_b dt pup_base_s vss nmos_lvt l=20n nfin={2*ku_base} asej={jarea(2*ku_base)} adej={jarea(2*ku_base)} psej={jperim(2*ku_base)} pdej={jperim(2*ku_base)}  $ fan-out 2.7 into the leg inverter
nn_pup_base_e pup_base_s en_base vss vss nmos_lvt l=20n nfin={2*ku_base} asej={jarea(2*ku_base)} adej={jarea(2*ku_base)} psej={jperim(2*ku_base)} pdej={jperim(2*ku_base)}  $ in series with the data device
np_pup_base_d pup_base_b dt vdd vdd pmos_lvt l=20n nfin={ku_base} asej={jarea(ku_base)} adej={jarea(ku_base)} psej={jperim(ku_base)} pdej={jperim(ku_base)}  $ fan-out 2.7 into the leg inverter
np_pup_base_e pup_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup_base pup_base pup_base_b vss vss nmos_lvt l=20n nfin={iu_base} asej={jarea(iu_base)} adej={jarea(iu_base)} psej={jperim(iu_base)} pdej={jperim(iu_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup_base pup_base pup_base_b vdd vdd pmos_lvt l=20n nfin={iu_base} asej={jarea(iu_base)} adej={jarea(iu_base)} psej={jperim(iu_base)} pdej={jperim(iu_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup_base_s pup_base_s vss {0.15f*cscale*wl}
c_pup_base_b pup_base_b vss {0.15f*cscale*wl}
nn_pup0_d pup0_b dt pup0_s vss nmos_lvt l=20n nfin={2*ku0} asej={jarea(2*ku0)} adej={jarea(2*ku0)} psej={jperim(2*ku0)} pdej={jperim(2*ku0)}  $ fan-out 2.7 into the leg inverter
nn_pup0_e pup0_s en_pu0 vss vss nmos_lvt l=20n nfin={2*ku0} asej={jarea(2*ku0)} adej={jarea(2*ku0)} psej={jperim(2*ku0)} pdej={jperim(2*ku0)}  $ in series with the data device
np_pup0_d pup0_b dt vdd vdd pmos_lvt l=20n nfin={ku0} asej={jarea(ku0)} adej={jarea(ku0)} psej={jperim(ku0)} pdej={jperim(ku0)}  $ fan-out 2.7 into the leg inverter
np_pup0_e pup0_b en_pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup0 pup0 pup0_b vss vss nmos_lvt l=20n nfin={iu0} asej={jarea(iu0)} adej={jarea(iu0)} psej={jperim(iu0)} pdej={jperim(iu0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup0 pup0 pup0_b vdd vdd pmos_lvt l=20n nfin={iu0} asej={jarea(iu0)} adej={jarea(iu0)} psej={jperim(iu0)} pdej={jperim(iu0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup0_s pup0_s vss {0.15f*cscale*wl}
c_pup0_b pup0_b vss {0.15f*cscale*wl}
nn_pup1_d pup1_b dt pup1_s vss nmos_lvt l=20n nfin={2*ku1} asej={jarea(2*ku1)} adej={jarea(2*ku1)} psej={jperim(2*ku1)} pdej={jperim(2*ku1)}  $ fan-out 2.7 into the leg inverter
nn_pup1_e pup1_s en_pu1 vss vss nmos_lvt l=20n nfin={2*ku1} asej={jarea(2*ku1)} adej={jarea(2*ku1)} psej={jperim(2*ku1)} pdej={jperim(2*ku1)}  $ in series with the data device
np_pup1_d pup1_b dt vdd vdd pmos_lvt l=20n nfin={ku1} asej={jarea(ku1)} adej={jarea(ku1)} psej={jperim(ku1)} pdej={jperim(ku1)}  $ fan-out 2.7 into the leg inverter
np_pup1_e pup1_b en_pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup1 pup1 pup1_b vss vss nmos_lvt l=20n nfin={iu1} asej={jarea(iu1)} adej={jarea(iu1)} psej={jperim(iu1)} pdej={jperim(iu1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup1 pup1 pup1_b vdd vdd pmos_lvt l=20n nfin={iu1} asej={jarea(iu1)} adej={jarea(iu1)} psej={jperim(iu1)} pdej={jperim(iu1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup1_s pup1_s vss {0.15f*cscale*wl}
c_pup1_b pup1_b vss {0.15f*cscale*wl}
nn_pup2_d pup2_b dt pup2_s vss nmos_lvt l=20n nfin={2*ku2} asej={jarea(2*ku2)} adej={jarea(2*ku2)} psej={jperim(2*ku2)} pdej={jperim(2*ku2)}  $ fan-out 2.7 into the leg inverter
nn_pup2_e pup2_s en_pu2 vss vss nmos_lvt l=20n nfin={2*ku2} asej={jarea(2*ku2)} adej={jarea(2*ku2)} psej={jperim(2*ku2)} pdej={jperim(2*ku2)}  $ in series with the data device
np_pup2_d pup2_b dt vdd vdd pmos_lvt l=20n nfin={ku2} asej={jarea(ku2)} adej={jarea(ku2)} psej={jperim(ku2)} pdej={jperim(ku2)}  $ fan-out 2.7 into the leg inverter
np_pup2_e pup2_b en_pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup2 pup2 pup2_b vss vss nmos_lvt l=20n nfin={iu2} asej={jarea(iu2)} adej={jarea(iu2)} psej={jperim(iu2)} pdej={jperim(iu2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup2 pup2 pup2_b vdd vdd pmos_lvt l=20n nfin={iu2} asej={jarea(iu2)} adej={jarea(iu2)} psej={jperim(iu2)} pdej={jperim(iu2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup2_s pup2_s vss {0.15f*cscale*wl}
c_pup2_b pup2_b vss {0.15f*cscale*wl}
nn_pup3_d pup3_b dt pup3_s vss nmos_lvt l=20n nfin={2*ku3} asej={jarea(2*ku3)} adej={jarea(2*ku3)} psej={jperim(2*ku3)} pdej={jperim(2*ku3)}  $ fan-out 2.7 into the leg inverter
nn_pup3_e pup3_s en_pu3 vss vss nmos_lvt l=20n nfin={2*ku3} asej={jarea(2*ku3)} adej={jarea(2*ku3)} psej={jperim(2*ku3)} pdej={jperim(2*ku3)}  $ in series with the data device
np_pup3_d pup3_b dt vdd vdd pmos_lvt l=20n nfin={ku3} asej={jarea(ku3)} adej={jarea(ku3)} psej={jperim(ku3)} pdej={jperim(ku3)}  $ fan-out 2.7 into the leg inverter
np_pup3_e pup3_b en_pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup3 pup3 pup3_b vss vss nmos_lvt l=20n nfin={iu3} asej={jarea(iu3)} adej={jarea(iu3)} psej={jperim(iu3)} pdej={jperim(iu3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup3 pup3 pup3_b vdd vdd pmos_lvt l=20n nfin={iu3} asej={jarea(iu3)} adej={jarea(iu3)} psej={jperim(iu3)} pdej={jperim(iu3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup3_s pup3_s vss {0.15f*cscale*wl}
c_pup3_b pup3_b vss {0.15f*cscale*wl}
nn_pup4_d pup4_b dt pup4_s vss nmos_lvt l=20n nfin={2*ku4} asej={jarea(2*ku4)} adej={jarea(2*ku4)} psej={jperim(2*ku4)} pdej={jperim(2*ku4)}  $ fan-out 2.7 into the leg inverter
nn_pup4_e pup4_s en_pu4 vss vss nmos_lvt l=20n nfin={2*ku4} asej={jarea(2*ku4)} adej={jarea(2*ku4)} psej={jperim(2*ku4)} pdej={jperim(2*ku4)}  $ in series with the data device
np_pup4_d pup4_b dt vdd vdd pmos_lvt l=20n nfin={ku4} asej={jarea(ku4)} adej={jarea(ku4)} psej={jperim(ku4)} pdej={jperim(ku4)}  $ fan-out 2.7 into the leg inverter
np_pup4_e pup4_b en_pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup4 pup4 pup4_b vss vss nmos_lvt l=20n nfin={iu4} asej={jarea(iu4)} adej={jarea(iu4)} psej={jperim(iu4)} pdej={jperim(iu4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup4 pup4 pup4_b vdd vdd pmos_lvt l=20n nfin={iu4} asej={jarea(iu4)} adej={jarea(iu4)} psej={jperim(iu4)} pdej={jperim(iu4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup4_s pup4_s vss {0.15f*cscale*wl}
c_pup4_b pup4_b vss {0.15f*cscale*wl}
nn_pup5_d pup5_b dt pup5_s vss nmos_lvt l=20n nfin={2*ku5} asej={jarea(2*ku5)} adej={jarea(2*ku5)} psej={jperim(2*ku5)} pdej={jperim(2*ku5)}  $ fan-out 2.7 into the leg inverter
nn_pup5_e pup5_s en_pu5 vss vss nmos_lvt l=20n nfin={2*ku5} asej={jarea(2*ku5)} adej={jarea(2*ku5)} psej={jperim(2*ku5)} pdej={jperim(2*ku5)}  $ in series with the data device
np_pup5_d pup5_b dt vdd vdd pmos_lvt l=20n nfin={ku5} asej={jarea(ku5)} adej={jarea(ku5)} psej={jperim(ku5)} pdej={jperim(ku5)}  $ fan-out 2.7 into the leg inverter
np_pup5_e pup5_b en_pu5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup5 pup5 pup5_b vss vss nmos_lvt l=20n nfin={iu5} asej={jarea(iu5)} adej={jarea(iu5)} psej={jperim(iu5)} pdej={jperim(iu5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup5 pup5 pup5_b vdd vdd pmos_lvt l=20n nfin={iu5} asej={jarea(iu5)} adej={jarea(iu5)} psej={jperim(iu5)} pdej={jperim(iu5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup5_s pup5_s vss {0.15f*cscale*wl}
c_pup5_b pup5_b vss {0.15f*cscale*wl}
nn_pup6_d pup6_b dt pup6_s vss nmos_lvt l=20n nfin={2*ku6} asej={jarea(2*ku6)} adej={jarea(2*ku6)} psej={jperim(2*ku6)} pdej={jperim(2*ku6)}  $ fan-out 2.7 into the leg inverter
nn_pup6_e pup6_s en_pu6 vss vss nmos_lvt l=20n nfin={2*ku6} asej={jarea(2*ku6)} adej={jarea(2*ku6)} psej={jperim(2*ku6)} pdej={jperim(2*ku6)}  $ in series with the data device
np_pup6_d pup6_b dt vdd vdd pmos_lvt l=20n nfin={ku6} asej={jarea(ku6)} adej={jarea(ku6)} psej={jperim(ku6)} pdej={jperim(ku6)}  $ fan-out 2.7 into the leg inverter
np_pup6_e pup6_b en_pu6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup6 pup6 pup6_b vss vss nmos_lvt l=20n nfin={iu6} asej={jarea(iu6)} adej={jarea(iu6)} psej={jperim(iu6)} pdej={jperim(iu6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup6 pup6 pup6_b vdd vdd pmos_lvt l=20n nfin={iu6} asej={jarea(iu6)} adej={jarea(iu6)} psej={jperim(iu6)} pdej={jperim(iu6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup6_s pup6_s vss {0.15f*cscale*wl}
c_pup6_b pup6_b vss {0.15f*cscale*wl}
nn_pup7_d pup7_b dt pup7_s vss nmos_lvt l=20n nfin={2*ku7} asej={jarea(2*ku7)} adej={jarea(2*ku7)} psej={jperim(2*ku7)} pdej={jperim(2*ku7)}  $ fan-out 2.7 into the leg inverter
nn_pup7_e pup7_s en_pu7 vss vss nmos_lvt l=20n nfin={2*ku7} asej={jarea(2*ku7)} adej={jarea(2*ku7)} psej={jperim(2*ku7)} pdej={jperim(2*ku7)}  $ in series with the data device
np_pup7_d pup7_b dt vdd vdd pmos_lvt l=20n nfin={ku7} asej={jarea(ku7)} adej={jarea(ku7)} psej={jperim(ku7)} pdej={jperim(ku7)}  $ fan-out 2.7 into the leg inverter
np_pup7_e pup7_b en_pu7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pup7 pup7 pup7_b vss vss nmos_lvt l=20n nfin={iu7} asej={jarea(iu7)} adej={jarea(iu7)} psej={jperim(iu7)} pdej={jperim(iu7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pup7 pup7 pup7_b vdd vdd pmos_lvt l=20n nfin={iu7} asej={jarea(iu7)} adej={jarea(iu7)} psej={jperim(iu7)} pdej={jperim(iu7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pup7_s pup7_s vss {0.15f*cscale*wl}
c_pup7_b pup7_b vss {0.15f*cscale*wl}

* P pull-down gates
nn_pdp_base_d pdp_base_b dc pdp_base_s vss nmos_lvt l=20n nfin={2*kd_base} asej={jarea(2*kd_base)} adej={jarea(2*kd_base)} psej={jperim(2*kd_base)} pdej={jperim(2*kd_base)}  $ fan-out 2.7 into the leg inverter
nn_pdp_base_e pdp_base_s en_base vss vss nmos_lvt l=20n nfin={2*kd_base} asej={jarea(2*kd_base)} adej={jarea(2*kd_base)} psej={jperim(2*kd_base)} pdej={jperim(2*kd_base)}  $ in series with the data device
np_pdp_base_d pdp_base_b dc vdd vdd pmos_lvt l=20n nfin={kd_base} asej={jarea(kd_base)} adej={jarea(kd_base)} psej={jperim(kd_base)} pdej={jperim(kd_base)}  $ fan-out 2.7 into the leg inverter
np_pdp_base_e pdp_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp_base pdp_base pdp_base_b vss vss nmos_lvt l=20n nfin={id_base} asej={jarea(id_base)} adej={jarea(id_base)} psej={jperim(id_base)} pdej={jperim(id_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp_base pdp_base pdp_base_b vdd vdd pmos_lvt l=20n nfin={id_base} asej={jarea(id_base)} adej={jarea(id_base)} psej={jperim(id_base)} pdej={jperim(id_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp_base_s pdp_base_s vss {0.15f*cscale*wl}
c_pdp_base_b pdp_base_b vss {0.15f*cscale*wl}
nn_pdp0_d pdp0_b dc pdp0_s vss nmos_lvt l=20n nfin={2*kd0} asej={jarea(2*kd0)} adej={jarea(2*kd0)} psej={jperim(2*kd0)} pdej={jperim(2*kd0)}  $ fan-out 2.7 into the leg inverter
nn_pdp0_e pdp0_s en_pd0 vss vss nmos_lvt l=20n nfin={2*kd0} asej={jarea(2*kd0)} adej={jarea(2*kd0)} psej={jperim(2*kd0)} pdej={jperim(2*kd0)}  $ in series with the data device
np_pdp0_d pdp0_b dc vdd vdd pmos_lvt l=20n nfin={kd0} asej={jarea(kd0)} adej={jarea(kd0)} psej={jperim(kd0)} pdej={jperim(kd0)}  $ fan-out 2.7 into the leg inverter
np_pdp0_e pdp0_b en_pd0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp0 pdp0 pdp0_b vss vss nmos_lvt l=20n nfin={id0} asej={jarea(id0)} adej={jarea(id0)} psej={jperim(id0)} pdej={jperim(id0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp0 pdp0 pdp0_b vdd vdd pmos_lvt l=20n nfin={id0} asej={jarea(id0)} adej={jarea(id0)} psej={jperim(id0)} pdej={jperim(id0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp0_s pdp0_s vss {0.15f*cscale*wl}
c_pdp0_b pdp0_b vss {0.15f*cscale*wl}
nn_pdp1_d pdp1_b dc pdp1_s vss nmos_lvt l=20n nfin={2*kd1} asej={jarea(2*kd1)} adej={jarea(2*kd1)} psej={jperim(2*kd1)} pdej={jperim(2*kd1)}  $ fan-out 2.7 into the leg inverter
nn_pdp1_e pdp1_s en_pd1 vss vss nmos_lvt l=20n nfin={2*kd1} asej={jarea(2*kd1)} adej={jarea(2*kd1)} psej={jperim(2*kd1)} pdej={jperim(2*kd1)}  $ in series with the data device
np_pdp1_d pdp1_b dc vdd vdd pmos_lvt l=20n nfin={kd1} asej={jarea(kd1)} adej={jarea(kd1)} psej={jperim(kd1)} pdej={jperim(kd1)}  $ fan-out 2.7 into the leg inverter
np_pdp1_e pdp1_b en_pd1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp1 pdp1 pdp1_b vss vss nmos_lvt l=20n nfin={id1} asej={jarea(id1)} adej={jarea(id1)} psej={jperim(id1)} pdej={jperim(id1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp1 pdp1 pdp1_b vdd vdd pmos_lvt l=20n nfin={id1} asej={jarea(id1)} adej={jarea(id1)} psej={jperim(id1)} pdej={jperim(id1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp1_s pdp1_s vss {0.15f*cscale*wl}
c_pdp1_b pdp1_b vss {0.15f*cscale*wl}
nn_pdp2_d pdp2_b dc pdp2_s vss nmos_lvt l=20n nfin={2*kd2} asej={jarea(2*kd2)} adej={jarea(2*kd2)} psej={jperim(2*kd2)} pdej={jperim(2*kd2)}  $ fan-out 2.7 into the leg inverter
nn_pdp2_e pdp2_s en_pd2 vss vss nmos_lvt l=20n nfin={2*kd2} asej={jarea(2*kd2)} adej={jarea(2*kd2)} psej={jperim(2*kd2)} pdej={jperim(2*kd2)}  $ in series with the data device
np_pdp2_d pdp2_b dc vdd vdd pmos_lvt l=20n nfin={kd2} asej={jarea(kd2)} adej={jarea(kd2)} psej={jperim(kd2)} pdej={jperim(kd2)}  $ fan-out 2.7 into the leg inverter
np_pdp2_e pdp2_b en_pd2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp2 pdp2 pdp2_b vss vss nmos_lvt l=20n nfin={id2} asej={jarea(id2)} adej={jarea(id2)} psej={jperim(id2)} pdej={jperim(id2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp2 pdp2 pdp2_b vdd vdd pmos_lvt l=20n nfin={id2} asej={jarea(id2)} adej={jarea(id2)} psej={jperim(id2)} pdej={jperim(id2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp2_s pdp2_s vss {0.15f*cscale*wl}
c_pdp2_b pdp2_b vss {0.15f*cscale*wl}
nn_pdp3_d pdp3_b dc pdp3_s vss nmos_lvt l=20n nfin={2*kd3} asej={jarea(2*kd3)} adej={jarea(2*kd3)} psej={jperim(2*kd3)} pdej={jperim(2*kd3)}  $ fan-out 2.7 into the leg inverter
nn_pdp3_e pdp3_s en_pd3 vss vss nmos_lvt l=20n nfin={2*kd3} asej={jarea(2*kd3)} adej={jarea(2*kd3)} psej={jperim(2*kd3)} pdej={jperim(2*kd3)}  $ in series with the data device
np_pdp3_d pdp3_b dc vdd vdd pmos_lvt l=20n nfin={kd3} asej={jarea(kd3)} adej={jarea(kd3)} psej={jperim(kd3)} pdej={jperim(kd3)}  $ fan-out 2.7 into the leg inverter
np_pdp3_e pdp3_b en_pd3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp3 pdp3 pdp3_b vss vss nmos_lvt l=20n nfin={id3} asej={jarea(id3)} adej={jarea(id3)} psej={jperim(id3)} pdej={jperim(id3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp3 pdp3 pdp3_b vdd vdd pmos_lvt l=20n nfin={id3} asej={jarea(id3)} adej={jarea(id3)} psej={jperim(id3)} pdej={jperim(id3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp3_s pdp3_s vss {0.15f*cscale*wl}
c_pdp3_b pdp3_b vss {0.15f*cscale*wl}
nn_pdp4_d pdp4_b dc pdp4_s vss nmos_lvt l=20n nfin={2*kd4} asej={jarea(2*kd4)} adej={jarea(2*kd4)} psej={jperim(2*kd4)} pdej={jperim(2*kd4)}  $ fan-out 2.7 into the leg inverter
nn_pdp4_e pdp4_s en_pd4 vss vss nmos_lvt l=20n nfin={2*kd4} asej={jarea(2*kd4)} adej={jarea(2*kd4)} psej={jperim(2*kd4)} pdej={jperim(2*kd4)}  $ in series with the data device
np_pdp4_d pdp4_b dc vdd vdd pmos_lvt l=20n nfin={kd4} asej={jarea(kd4)} adej={jarea(kd4)} psej={jperim(kd4)} pdej={jperim(kd4)}  $ fan-out 2.7 into the leg inverter
np_pdp4_e pdp4_b en_pd4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp4 pdp4 pdp4_b vss vss nmos_lvt l=20n nfin={id4} asej={jarea(id4)} adej={jarea(id4)} psej={jperim(id4)} pdej={jperim(id4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp4 pdp4 pdp4_b vdd vdd pmos_lvt l=20n nfin={id4} asej={jarea(id4)} adej={jarea(id4)} psej={jperim(id4)} pdej={jperim(id4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp4_s pdp4_s vss {0.15f*cscale*wl}
c_pdp4_b pdp4_b vss {0.15f*cscale*wl}
nn_pdp5_d pdp5_b dc pdp5_s vss nmos_lvt l=20n nfin={2*kd5} asej={jarea(2*kd5)} adej={jarea(2*kd5)} psej={jperim(2*kd5)} pdej={jperim(2*kd5)}  $ fan-out 2.7 into the leg inverter
nn_pdp5_e pdp5_s en_pd5 vss vss nmos_lvt l=20n nfin={2*kd5} asej={jarea(2*kd5)} adej={jarea(2*kd5)} psej={jperim(2*kd5)} pdej={jperim(2*kd5)}  $ in series with the data device
np_pdp5_d pdp5_b dc vdd vdd pmos_lvt l=20n nfin={kd5} asej={jarea(kd5)} adej={jarea(kd5)} psej={jperim(kd5)} pdej={jperim(kd5)}  $ fan-out 2.7 into the leg inverter
np_pdp5_e pdp5_b en_pd5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp5 pdp5 pdp5_b vss vss nmos_lvt l=20n nfin={id5} asej={jarea(id5)} adej={jarea(id5)} psej={jperim(id5)} pdej={jperim(id5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp5 pdp5 pdp5_b vdd vdd pmos_lvt l=20n nfin={id5} asej={jarea(id5)} adej={jarea(id5)} psej={jperim(id5)} pdej={jperim(id5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp5_s pdp5_s vss {0.15f*cscale*wl}
c_pdp5_b pdp5_b vss {0.15f*cscale*wl}
nn_pdp6_d pdp6_b dc pdp6_s vss nmos_lvt l=20n nfin={2*kd6} asej={jarea(2*kd6)} adej={jarea(2*kd6)} psej={jperim(2*kd6)} pdej={jperim(2*kd6)}  $ fan-out 2.7 into the leg inverter
nn_pdp6_e pdp6_s en_pd6 vss vss nmos_lvt l=20n nfin={2*kd6} asej={jarea(2*kd6)} adej={jarea(2*kd6)} psej={jperim(2*kd6)} pdej={jperim(2*kd6)}  $ in series with the data device
np_pdp6_d pdp6_b dc vdd vdd pmos_lvt l=20n nfin={kd6} asej={jarea(kd6)} adej={jarea(kd6)} psej={jperim(kd6)} pdej={jperim(kd6)}  $ fan-out 2.7 into the leg inverter
np_pdp6_e pdp6_b en_pd6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp6 pdp6 pdp6_b vss vss nmos_lvt l=20n nfin={id6} asej={jarea(id6)} adej={jarea(id6)} psej={jperim(id6)} pdej={jperim(id6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp6 pdp6 pdp6_b vdd vdd pmos_lvt l=20n nfin={id6} asej={jarea(id6)} adej={jarea(id6)} psej={jperim(id6)} pdej={jperim(id6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp6_s pdp6_s vss {0.15f*cscale*wl}
c_pdp6_b pdp6_b vss {0.15f*cscale*wl}
nn_pdp7_d pdp7_b dc pdp7_s vss nmos_lvt l=20n nfin={2*kd7} asej={jarea(2*kd7)} adej={jarea(2*kd7)} psej={jperim(2*kd7)} pdej={jperim(2*kd7)}  $ fan-out 2.7 into the leg inverter
nn_pdp7_e pdp7_s en_pd7 vss vss nmos_lvt l=20n nfin={2*kd7} asej={jarea(2*kd7)} adej={jarea(2*kd7)} psej={jperim(2*kd7)} pdej={jperim(2*kd7)}  $ in series with the data device
np_pdp7_d pdp7_b dc vdd vdd pmos_lvt l=20n nfin={kd7} asej={jarea(kd7)} adej={jarea(kd7)} psej={jperim(kd7)} pdej={jperim(kd7)}  $ fan-out 2.7 into the leg inverter
np_pdp7_e pdp7_b en_pd7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdp7 pdp7 pdp7_b vss vss nmos_lvt l=20n nfin={id7} asej={jarea(id7)} adej={jarea(id7)} psej={jperim(id7)} pdej={jperim(id7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdp7 pdp7 pdp7_b vdd vdd pmos_lvt l=20n nfin={id7} asej={jarea(id7)} adej={jarea(id7)} psej={jperim(id7)} pdej={jperim(id7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdp7_s pdp7_s vss {0.15f*cscale*wl}
c_pdp7_b pdp7_b vss {0.15f*cscale*wl}

* N pull-up gates
nn_pun_base_d pun_base_b dc pun_base_s vss nmos_lvt l=20n nfin={2*ku_base} asej={jarea(2*ku_base)} adej={jarea(2*ku_base)} psej={jperim(2*ku_base)} pdej={jperim(2*ku_base)}  $ fan-out 2.7 into the leg inverter
nn_pun_base_e pun_base_s en_base vss vss nmos_lvt l=20n nfin={2*ku_base} asej={jarea(2*ku_base)} adej={jarea(2*ku_base)} psej={jperim(2*ku_base)} pdej={jperim(2*ku_base)}  $ in series with the data device
np_pun_base_d pun_base_b dc vdd vdd pmos_lvt l=20n nfin={ku_base} asej={jarea(ku_base)} adej={jarea(ku_base)} psej={jperim(ku_base)} pdej={jperim(ku_base)}  $ fan-out 2.7 into the leg inverter
np_pun_base_e pun_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun_base pun_base pun_base_b vss vss nmos_lvt l=20n nfin={iu_base} asej={jarea(iu_base)} adej={jarea(iu_base)} psej={jperim(iu_base)} pdej={jperim(iu_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun_base pun_base pun_base_b vdd vdd pmos_lvt l=20n nfin={iu_base} asej={jarea(iu_base)} adej={jarea(iu_base)} psej={jperim(iu_base)} pdej={jperim(iu_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun_base_s pun_base_s vss {0.15f*cscale*wl}
c_pun_base_b pun_base_b vss {0.15f*cscale*wl}
nn_pun0_d pun0_b dc pun0_s vss nmos_lvt l=20n nfin={2*ku0} asej={jarea(2*ku0)} adej={jarea(2*ku0)} psej={jperim(2*ku0)} pdej={jperim(2*ku0)}  $ fan-out 2.7 into the leg inverter
nn_pun0_e pun0_s en_pu0 vss vss nmos_lvt l=20n nfin={2*ku0} asej={jarea(2*ku0)} adej={jarea(2*ku0)} psej={jperim(2*ku0)} pdej={jperim(2*ku0)}  $ in series with the data device
np_pun0_d pun0_b dc vdd vdd pmos_lvt l=20n nfin={ku0} asej={jarea(ku0)} adej={jarea(ku0)} psej={jperim(ku0)} pdej={jperim(ku0)}  $ fan-out 2.7 into the leg inverter
np_pun0_e pun0_b en_pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun0 pun0 pun0_b vss vss nmos_lvt l=20n nfin={iu0} asej={jarea(iu0)} adej={jarea(iu0)} psej={jperim(iu0)} pdej={jperim(iu0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun0 pun0 pun0_b vdd vdd pmos_lvt l=20n nfin={iu0} asej={jarea(iu0)} adej={jarea(iu0)} psej={jperim(iu0)} pdej={jperim(iu0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun0_s pun0_s vss {0.15f*cscale*wl}
c_pun0_b pun0_b vss {0.15f*cscale*wl}
nn_pun1_d pun1_b dc pun1_s vss nmos_lvt l=20n nfin={2*ku1} asej={jarea(2*ku1)} adej={jarea(2*ku1)} psej={jperim(2*ku1)} pdej={jperim(2*ku1)}  $ fan-out 2.7 into the leg inverter
nn_pun1_e pun1_s en_pu1 vss vss nmos_lvt l=20n nfin={2*ku1} asej={jarea(2*ku1)} adej={jarea(2*ku1)} psej={jperim(2*ku1)} pdej={jperim(2*ku1)}  $ in series with the data device
np_pun1_d pun1_b dc vdd vdd pmos_lvt l=20n nfin={ku1} asej={jarea(ku1)} adej={jarea(ku1)} psej={jperim(ku1)} pdej={jperim(ku1)}  $ fan-out 2.7 into the leg inverter
np_pun1_e pun1_b en_pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun1 pun1 pun1_b vss vss nmos_lvt l=20n nfin={iu1} asej={jarea(iu1)} adej={jarea(iu1)} psej={jperim(iu1)} pdej={jperim(iu1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun1 pun1 pun1_b vdd vdd pmos_lvt l=20n nfin={iu1} asej={jarea(iu1)} adej={jarea(iu1)} psej={jperim(iu1)} pdej={jperim(iu1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun1_s pun1_s vss {0.15f*cscale*wl}
c_pun1_b pun1_b vss {0.15f*cscale*wl}
nn_pun2_d pun2_b dc pun2_s vss nmos_lvt l=20n nfin={2*ku2} asej={jarea(2*ku2)} adej={jarea(2*ku2)} psej={jperim(2*ku2)} pdej={jperim(2*ku2)}  $ fan-out 2.7 into the leg inverter
nn_pun2_e pun2_s en_pu2 vss vss nmos_lvt l=20n nfin={2*ku2} asej={jarea(2*ku2)} adej={jarea(2*ku2)} psej={jperim(2*ku2)} pdej={jperim(2*ku2)}  $ in series with the data device
np_pun2_d pun2_b dc vdd vdd pmos_lvt l=20n nfin={ku2} asej={jarea(ku2)} adej={jarea(ku2)} psej={jperim(ku2)} pdej={jperim(ku2)}  $ fan-out 2.7 into the leg inverter
np_pun2_e pun2_b en_pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun2 pun2 pun2_b vss vss nmos_lvt l=20n nfin={iu2} asej={jarea(iu2)} adej={jarea(iu2)} psej={jperim(iu2)} pdej={jperim(iu2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun2 pun2 pun2_b vdd vdd pmos_lvt l=20n nfin={iu2} asej={jarea(iu2)} adej={jarea(iu2)} psej={jperim(iu2)} pdej={jperim(iu2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun2_s pun2_s vss {0.15f*cscale*wl}
c_pun2_b pun2_b vss {0.15f*cscale*wl}
nn_pun3_d pun3_b dc pun3_s vss nmos_lvt l=20n nfin={2*ku3} asej={jarea(2*ku3)} adej={jarea(2*ku3)} psej={jperim(2*ku3)} pdej={jperim(2*ku3)}  $ fan-out 2.7 into the leg inverter
nn_pun3_e pun3_s en_pu3 vss vss nmos_lvt l=20n nfin={2*ku3} asej={jarea(2*ku3)} adej={jarea(2*ku3)} psej={jperim(2*ku3)} pdej={jperim(2*ku3)}  $ in series with the data device
np_pun3_d pun3_b dc vdd vdd pmos_lvt l=20n nfin={ku3} asej={jarea(ku3)} adej={jarea(ku3)} psej={jperim(ku3)} pdej={jperim(ku3)}  $ fan-out 2.7 into the leg inverter
np_pun3_e pun3_b en_pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun3 pun3 pun3_b vss vss nmos_lvt l=20n nfin={iu3} asej={jarea(iu3)} adej={jarea(iu3)} psej={jperim(iu3)} pdej={jperim(iu3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun3 pun3 pun3_b vdd vdd pmos_lvt l=20n nfin={iu3} asej={jarea(iu3)} adej={jarea(iu3)} psej={jperim(iu3)} pdej={jperim(iu3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun3_s pun3_s vss {0.15f*cscale*wl}
c_pun3_b pun3_b vss {0.15f*cscale*wl}
nn_pun4_d pun4_b dc pun4_s vss nmos_lvt l=20n nfin={2*ku4} asej={jarea(2*ku4)} adej={jarea(2*ku4)} psej={jperim(2*ku4)} pdej={jperim(2*ku4)}  $ fan-out 2.7 into the leg inverter
nn_pun4_e pun4_s en_pu4 vss vss nmos_lvt l=20n nfin={2*ku4} asej={jarea(2*ku4)} adej={jarea(2*ku4)} psej={jperim(2*ku4)} pdej={jperim(2*ku4)}  $ in series with the data device
np_pun4_d pun4_b dc vdd vdd pmos_lvt l=20n nfin={ku4} asej={jarea(ku4)} adej={jarea(ku4)} psej={jperim(ku4)} pdej={jperim(ku4)}  $ fan-out 2.7 into the leg inverter
np_pun4_e pun4_b en_pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun4 pun4 pun4_b vss vss nmos_lvt l=20n nfin={iu4} asej={jarea(iu4)} adej={jarea(iu4)} psej={jperim(iu4)} pdej={jperim(iu4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun4 pun4 pun4_b vdd vdd pmos_lvt l=20n nfin={iu4} asej={jarea(iu4)} adej={jarea(iu4)} psej={jperim(iu4)} pdej={jperim(iu4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun4_s pun4_s vss {0.15f*cscale*wl}
c_pun4_b pun4_b vss {0.15f*cscale*wl}
nn_pun5_d pun5_b dc pun5_s vss nmos_lvt l=20n nfin={2*ku5} asej={jarea(2*ku5)} adej={jarea(2*ku5)} psej={jperim(2*ku5)} pdej={jperim(2*ku5)}  $ fan-out 2.7 into the leg inverter
nn_pun5_e pun5_s en_pu5 vss vss nmos_lvt l=20n nfin={2*ku5} asej={jarea(2*ku5)} adej={jarea(2*ku5)} psej={jperim(2*ku5)} pdej={jperim(2*ku5)}  $ in series with the data device
np_pun5_d pun5_b dc vdd vdd pmos_lvt l=20n nfin={ku5} asej={jarea(ku5)} adej={jarea(ku5)} psej={jperim(ku5)} pdej={jperim(ku5)}  $ fan-out 2.7 into the leg inverter
np_pun5_e pun5_b en_pu5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun5 pun5 pun5_b vss vss nmos_lvt l=20n nfin={iu5} asej={jarea(iu5)} adej={jarea(iu5)} psej={jperim(iu5)} pdej={jperim(iu5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun5 pun5 pun5_b vdd vdd pmos_lvt l=20n nfin={iu5} asej={jarea(iu5)} adej={jarea(iu5)} psej={jperim(iu5)} pdej={jperim(iu5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun5_s pun5_s vss {0.15f*cscale*wl}
c_pun5_b pun5_b vss {0.15f*cscale*wl}
nn_pun6_d pun6_b dc pun6_s vss nmos_lvt l=20n nfin={2*ku6} asej={jarea(2*ku6)} adej={jarea(2*ku6)} psej={jperim(2*ku6)} pdej={jperim(2*ku6)}  $ fan-out 2.7 into the leg inverter
nn_pun6_e pun6_s en_pu6 vss vss nmos_lvt l=20n nfin={2*ku6} asej={jarea(2*ku6)} adej={jarea(2*ku6)} psej={jperim(2*ku6)} pdej={jperim(2*ku6)}  $ in series with the data device
np_pun6_d pun6_b dc vdd vdd pmos_lvt l=20n nfin={ku6} asej={jarea(ku6)} adej={jarea(ku6)} psej={jperim(ku6)} pdej={jperim(ku6)}  $ fan-out 2.7 into the leg inverter
np_pun6_e pun6_b en_pu6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun6 pun6 pun6_b vss vss nmos_lvt l=20n nfin={iu6} asej={jarea(iu6)} adej={jarea(iu6)} psej={jperim(iu6)} pdej={jperim(iu6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun6 pun6 pun6_b vdd vdd pmos_lvt l=20n nfin={iu6} asej={jarea(iu6)} adej={jarea(iu6)} psej={jperim(iu6)} pdej={jperim(iu6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun6_s pun6_s vss {0.15f*cscale*wl}
c_pun6_b pun6_b vss {0.15f*cscale*wl}
nn_pun7_d pun7_b dc pun7_s vss nmos_lvt l=20n nfin={2*ku7} asej={jarea(2*ku7)} adej={jarea(2*ku7)} psej={jperim(2*ku7)} pdej={jperim(2*ku7)}  $ fan-out 2.7 into the leg inverter
nn_pun7_e pun7_s en_pu7 vss vss nmos_lvt l=20n nfin={2*ku7} asej={jarea(2*ku7)} adej={jarea(2*ku7)} psej={jperim(2*ku7)} pdej={jperim(2*ku7)}  $ in series with the data device
np_pun7_d pun7_b dc vdd vdd pmos_lvt l=20n nfin={ku7} asej={jarea(ku7)} adej={jarea(ku7)} psej={jperim(ku7)} pdej={jperim(ku7)}  $ fan-out 2.7 into the leg inverter
np_pun7_e pun7_b en_pu7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pun7 pun7 pun7_b vss vss nmos_lvt l=20n nfin={iu7} asej={jarea(iu7)} adej={jarea(iu7)} psej={jperim(iu7)} pdej={jperim(iu7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pun7 pun7 pun7_b vdd vdd pmos_lvt l=20n nfin={iu7} asej={jarea(iu7)} adej={jarea(iu7)} psej={jperim(iu7)} pdej={jperim(iu7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pun7_s pun7_s vss {0.15f*cscale*wl}
c_pun7_b pun7_b vss {0.15f*cscale*wl}

* N pull-down gates
nn_pdn_base_d pdn_base_b dt pdn_base_s vss nmos_lvt l=20n nfin={2*kd_base} asej={jarea(2*kd_base)} adej={jarea(2*kd_base)} psej={jperim(2*kd_base)} pdej={jperim(2*kd_base)}  $ fan-out 2.7 into the leg inverter
nn_pdn_base_e pdn_base_s en_base vss vss nmos_lvt l=20n nfin={2*kd_base} asej={jarea(2*kd_base)} adej={jarea(2*kd_base)} psej={jperim(2*kd_base)} pdej={jperim(2*kd_base)}  $ in series with the data device
np_pdn_base_d pdn_base_b dt vdd vdd pmos_lvt l=20n nfin={kd_base} asej={jarea(kd_base)} adej={jarea(kd_base)} psej={jperim(kd_base)} pdej={jperim(kd_base)}  $ fan-out 2.7 into the leg inverter
np_pdn_base_e pdn_base_b en_base vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn_base pdn_base pdn_base_b vss vss nmos_lvt l=20n nfin={id_base} asej={jarea(id_base)} adej={jarea(id_base)} psej={jperim(id_base)} pdej={jperim(id_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn_base pdn_base pdn_base_b vdd vdd pmos_lvt l=20n nfin={id_base} asej={jarea(id_base)} adej={jarea(id_base)} psej={jperim(id_base)} pdej={jperim(id_base)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn_base_s pdn_base_s vss {0.15f*cscale*wl}
c_pdn_base_b pdn_base_b vss {0.15f*cscale*wl}
nn_pdn0_d pdn0_b dt pdn0_s vss nmos_lvt l=20n nfin={2*kd0} asej={jarea(2*kd0)} adej={jarea(2*kd0)} psej={jperim(2*kd0)} pdej={jperim(2*kd0)}  $ fan-out 2.7 into the leg inverter
nn_pdn0_e pdn0_s en_pd0 vss vss nmos_lvt l=20n nfin={2*kd0} asej={jarea(2*kd0)} adej={jarea(2*kd0)} psej={jperim(2*kd0)} pdej={jperim(2*kd0)}  $ in series with the data device
np_pdn0_d pdn0_b dt vdd vdd pmos_lvt l=20n nfin={kd0} asej={jarea(kd0)} adej={jarea(kd0)} psej={jperim(kd0)} pdej={jperim(kd0)}  $ fan-out 2.7 into the leg inverter
np_pdn0_e pdn0_b en_pd0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn0 pdn0 pdn0_b vss vss nmos_lvt l=20n nfin={id0} asej={jarea(id0)} adej={jarea(id0)} psej={jperim(id0)} pdej={jperim(id0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn0 pdn0 pdn0_b vdd vdd pmos_lvt l=20n nfin={id0} asej={jarea(id0)} adej={jarea(id0)} psej={jperim(id0)} pdej={jperim(id0)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn0_s pdn0_s vss {0.15f*cscale*wl}
c_pdn0_b pdn0_b vss {0.15f*cscale*wl}
nn_pdn1_d pdn1_b dt pdn1_s vss nmos_lvt l=20n nfin={2*kd1} asej={jarea(2*kd1)} adej={jarea(2*kd1)} psej={jperim(2*kd1)} pdej={jperim(2*kd1)}  $ fan-out 2.7 into the leg inverter
nn_pdn1_e pdn1_s en_pd1 vss vss nmos_lvt l=20n nfin={2*kd1} asej={jarea(2*kd1)} adej={jarea(2*kd1)} psej={jperim(2*kd1)} pdej={jperim(2*kd1)}  $ in series with the data device
np_pdn1_d pdn1_b dt vdd vdd pmos_lvt l=20n nfin={kd1} asej={jarea(kd1)} adej={jarea(kd1)} psej={jperim(kd1)} pdej={jperim(kd1)}  $ fan-out 2.7 into the leg inverter
np_pdn1_e pdn1_b en_pd1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn1 pdn1 pdn1_b vss vss nmos_lvt l=20n nfin={id1} asej={jarea(id1)} adej={jarea(id1)} psej={jperim(id1)} pdej={jperim(id1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn1 pdn1 pdn1_b vdd vdd pmos_lvt l=20n nfin={id1} asej={jarea(id1)} adej={jarea(id1)} psej={jperim(id1)} pdej={jperim(id1)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn1_s pdn1_s vss {0.15f*cscale*wl}
c_pdn1_b pdn1_b vss {0.15f*cscale*wl}
nn_pdn2_d pdn2_b dt pdn2_s vss nmos_lvt l=20n nfin={2*kd2} asej={jarea(2*kd2)} adej={jarea(2*kd2)} psej={jperim(2*kd2)} pdej={jperim(2*kd2)}  $ fan-out 2.7 into the leg inverter
nn_pdn2_e pdn2_s en_pd2 vss vss nmos_lvt l=20n nfin={2*kd2} asej={jarea(2*kd2)} adej={jarea(2*kd2)} psej={jperim(2*kd2)} pdej={jperim(2*kd2)}  $ in series with the data device
np_pdn2_d pdn2_b dt vdd vdd pmos_lvt l=20n nfin={kd2} asej={jarea(kd2)} adej={jarea(kd2)} psej={jperim(kd2)} pdej={jperim(kd2)}  $ fan-out 2.7 into the leg inverter
np_pdn2_e pdn2_b en_pd2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn2 pdn2 pdn2_b vss vss nmos_lvt l=20n nfin={id2} asej={jarea(id2)} adej={jarea(id2)} psej={jperim(id2)} pdej={jperim(id2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn2 pdn2 pdn2_b vdd vdd pmos_lvt l=20n nfin={id2} asej={jarea(id2)} adej={jarea(id2)} psej={jperim(id2)} pdej={jperim(id2)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn2_s pdn2_s vss {0.15f*cscale*wl}
c_pdn2_b pdn2_b vss {0.15f*cscale*wl}
nn_pdn3_d pdn3_b dt pdn3_s vss nmos_lvt l=20n nfin={2*kd3} asej={jarea(2*kd3)} adej={jarea(2*kd3)} psej={jperim(2*kd3)} pdej={jperim(2*kd3)}  $ fan-out 2.7 into the leg inverter
nn_pdn3_e pdn3_s en_pd3 vss vss nmos_lvt l=20n nfin={2*kd3} asej={jarea(2*kd3)} adej={jarea(2*kd3)} psej={jperim(2*kd3)} pdej={jperim(2*kd3)}  $ in series with the data device
np_pdn3_d pdn3_b dt vdd vdd pmos_lvt l=20n nfin={kd3} asej={jarea(kd3)} adej={jarea(kd3)} psej={jperim(kd3)} pdej={jperim(kd3)}  $ fan-out 2.7 into the leg inverter
np_pdn3_e pdn3_b en_pd3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn3 pdn3 pdn3_b vss vss nmos_lvt l=20n nfin={id3} asej={jarea(id3)} adej={jarea(id3)} psej={jperim(id3)} pdej={jperim(id3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn3 pdn3 pdn3_b vdd vdd pmos_lvt l=20n nfin={id3} asej={jarea(id3)} adej={jarea(id3)} psej={jperim(id3)} pdej={jperim(id3)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn3_s pdn3_s vss {0.15f*cscale*wl}
c_pdn3_b pdn3_b vss {0.15f*cscale*wl}
nn_pdn4_d pdn4_b dt pdn4_s vss nmos_lvt l=20n nfin={2*kd4} asej={jarea(2*kd4)} adej={jarea(2*kd4)} psej={jperim(2*kd4)} pdej={jperim(2*kd4)}  $ fan-out 2.7 into the leg inverter
nn_pdn4_e pdn4_s en_pd4 vss vss nmos_lvt l=20n nfin={2*kd4} asej={jarea(2*kd4)} adej={jarea(2*kd4)} psej={jperim(2*kd4)} pdej={jperim(2*kd4)}  $ in series with the data device
np_pdn4_d pdn4_b dt vdd vdd pmos_lvt l=20n nfin={kd4} asej={jarea(kd4)} adej={jarea(kd4)} psej={jperim(kd4)} pdej={jperim(kd4)}  $ fan-out 2.7 into the leg inverter
np_pdn4_e pdn4_b en_pd4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn4 pdn4 pdn4_b vss vss nmos_lvt l=20n nfin={id4} asej={jarea(id4)} adej={jarea(id4)} psej={jperim(id4)} pdej={jperim(id4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn4 pdn4 pdn4_b vdd vdd pmos_lvt l=20n nfin={id4} asej={jarea(id4)} adej={jarea(id4)} psej={jperim(id4)} pdej={jperim(id4)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn4_s pdn4_s vss {0.15f*cscale*wl}
c_pdn4_b pdn4_b vss {0.15f*cscale*wl}
nn_pdn5_d pdn5_b dt pdn5_s vss nmos_lvt l=20n nfin={2*kd5} asej={jarea(2*kd5)} adej={jarea(2*kd5)} psej={jperim(2*kd5)} pdej={jperim(2*kd5)}  $ fan-out 2.7 into the leg inverter
nn_pdn5_e pdn5_s en_pd5 vss vss nmos_lvt l=20n nfin={2*kd5} asej={jarea(2*kd5)} adej={jarea(2*kd5)} psej={jperim(2*kd5)} pdej={jperim(2*kd5)}  $ in series with the data device
np_pdn5_d pdn5_b dt vdd vdd pmos_lvt l=20n nfin={kd5} asej={jarea(kd5)} adej={jarea(kd5)} psej={jperim(kd5)} pdej={jperim(kd5)}  $ fan-out 2.7 into the leg inverter
np_pdn5_e pdn5_b en_pd5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn5 pdn5 pdn5_b vss vss nmos_lvt l=20n nfin={id5} asej={jarea(id5)} adej={jarea(id5)} psej={jperim(id5)} pdej={jperim(id5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn5 pdn5 pdn5_b vdd vdd pmos_lvt l=20n nfin={id5} asej={jarea(id5)} adej={jarea(id5)} psej={jperim(id5)} pdej={jperim(id5)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn5_s pdn5_s vss {0.15f*cscale*wl}
c_pdn5_b pdn5_b vss {0.15f*cscale*wl}
nn_pdn6_d pdn6_b dt pdn6_s vss nmos_lvt l=20n nfin={2*kd6} asej={jarea(2*kd6)} adej={jarea(2*kd6)} psej={jperim(2*kd6)} pdej={jperim(2*kd6)}  $ fan-out 2.7 into the leg inverter
nn_pdn6_e pdn6_s en_pd6 vss vss nmos_lvt l=20n nfin={2*kd6} asej={jarea(2*kd6)} adej={jarea(2*kd6)} psej={jperim(2*kd6)} pdej={jperim(2*kd6)}  $ in series with the data device
np_pdn6_d pdn6_b dt vdd vdd pmos_lvt l=20n nfin={kd6} asej={jarea(kd6)} adej={jarea(kd6)} psej={jperim(kd6)} pdej={jperim(kd6)}  $ fan-out 2.7 into the leg inverter
np_pdn6_e pdn6_b en_pd6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn6 pdn6 pdn6_b vss vss nmos_lvt l=20n nfin={id6} asej={jarea(id6)} adej={jarea(id6)} psej={jperim(id6)} pdej={jperim(id6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn6 pdn6 pdn6_b vdd vdd pmos_lvt l=20n nfin={id6} asej={jarea(id6)} adej={jarea(id6)} psej={jperim(id6)} pdej={jperim(id6)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn6_s pdn6_s vss {0.15f*cscale*wl}
c_pdn6_b pdn6_b vss {0.15f*cscale*wl}
nn_pdn7_d pdn7_b dt pdn7_s vss nmos_lvt l=20n nfin={2*kd7} asej={jarea(2*kd7)} adej={jarea(2*kd7)} psej={jperim(2*kd7)} pdej={jperim(2*kd7)}  $ fan-out 2.7 into the leg inverter
nn_pdn7_e pdn7_s en_pd7 vss vss nmos_lvt l=20n nfin={2*kd7} asej={jarea(2*kd7)} adej={jarea(2*kd7)} psej={jperim(2*kd7)} pdej={jperim(2*kd7)}  $ in series with the data device
np_pdn7_d pdn7_b dt vdd vdd pmos_lvt l=20n nfin={kd7} asej={jarea(kd7)} adej={jarea(kd7)} psej={jperim(kd7)} pdej={jperim(kd7)}  $ fan-out 2.7 into the leg inverter
np_pdn7_e pdn7_b en_pd7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ static
nn_pdn7 pdn7 pdn7_b vss vss nmos_lvt l=20n nfin={id7} asej={jarea(id7)} adej={jarea(id7)} psej={jperim(id7)} pdej={jperim(id7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
np_pdn7 pdn7 pdn7_b vdd vdd pmos_lvt l=20n nfin={id7} asej={jarea(id7)} adej={jarea(id7)} psej={jperim(id7)} pdej={jperim(id7)}  $ fan-out 2.2 (pull-up) or 1.8 (pull-down) into the leg gate
c_pdn7_s pdn7_s vss {0.15f*cscale*wl}
c_pdn7_b pdn7_b vss {0.15f*cscale*wl}

.ends tx_predrv
