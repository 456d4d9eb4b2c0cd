* a positive dvt_pu1, dvt_pu2 or dvt_pd lowers the threshold of every switch of that group (delvtrand)
.subckt tx_replica vdd vs vss zq ri rep_out rep_tap rep_en rep_mode
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu_half pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd_half
+ dvt_pu1=0 dvt_pu2=0 dvt_pd=0

* mode and enables: up1 in PU calibration, up2 and dn in PD calibration
np_mode_b mode_b rep_mode vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_mode_b mode_b rep_mode vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
c_mode_b mode_b vss {0.15f*cscale*wl}
np_en_up1_a en_up1_b rep_en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
np_en_up1_b en_up1_b mode_b vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_en_up1_a en_up1_b rep_en en_up1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_en_up1_b en_up1_s mode_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
np_en_up1 en_up1 en_up1_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the base gate of 517 fins and the code gates settle within 1 ns
nn_en_up1 en_up1 en_up1_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_en_up1
c_en_up1_s en_up1_s vss {0.15f*cscale*wl}
c_en_up1_b en_up1_b vss {0.15f*cscale*wl}
c_en_up1 en_up1 vss {0.15f*cscale*wl} m=10
np_en_dn_a en_dn_b rep_en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
np_en_dn_b en_dn_b rep_mode vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_en_dn_a en_dn_b rep_en en_dn_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_en_dn_b en_dn_s rep_mode vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
np_en_dn en_dn en_dn_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the base gate of 876 fins and the code gates settle within 1 ns
nn_en_dn en_dn en_dn_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_en_dn
c_en_dn_s en_dn_s vss {0.15f*cscale*wl}
c_en_dn_b en_dn_b vss {0.15f*cscale*wl}
c_en_dn en_dn vss {0.15f*cscale*wl} m=19
np_en_b en_b rep_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: divider switch and tap gate
nn_en_b en_b rep_en vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: divider switch and tap gate
np_en_all en_all en_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the 256-fin divider switch settles within 1 ns
nn_en_all en_all en_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_en_all
c_en_b en_b vss {0.15f*cscale*wl}
c_en_all en_all vss {0.15f*cscale*wl}

* legs by the driver's rule (tx_drvseg) at 64 units: 0.126 (pull-up) or 0.0875 (pull-down) fins
* a LSB keep the switch at 15% or less of the leg at mid-swing at ss, and each resistor takes the
* leg's share of 464k less the switch's incremental resistance at tt, 3.05k or 5.39k a fin

* PU1, vs to the zq pad
r_up1_base vs up1_base_mid {107.38*rscale}
nn_up1_base up1_base_mid en_up1 zq vss nmos_lvt l=20n nfin=517 delvtrand={dvt_pu1} asej={jarea(517)} adej={jarea(517)} psej={jperim(517)} pdej={jperim(517)}  $ base, 517 fins for 4096 LSB at 15% (ss); 113.28 less 5.8994 of switch at tt
c_up1_base_mid up1_base_mid vss {0.15f*cscale*wl}
np_g_up1_b0_a g_up1_b0_b pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b0_b g_up1_b0_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b0_a g_up1_b0_b pu0 g_up1_b0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b0_b g_up1_b0_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b0 g_up1_b0 g_up1_b0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 9 switch fins settle well inside a decision of 64 ns
nn_g_up1_b0 g_up1_b0 g_up1_b0_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 9 switch fins settle well inside a decision of 64 ns
c_g_up1_b0_s g_up1_b0_s vss {0.15f*cscale*wl}
c_g_up1_b0_b g_up1_b0_b vss {0.15f*cscale*wl}
c_g_up1_b0 g_up1_b0 vss {0.15f*cscale*wl}
r_up1_b0 vs up1_b0_mid {6.9111k*rscale}
nn_up1_b0 up1_b0_mid g_up1_b0 zq vss nmos_lvt l=20n nfin=9 delvtrand={dvt_pu1} asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}  $ bit 0, 9 fins for 64 LSB at 15% (ss); 7.25k less 338.89 of switch at tt
c_up1_b0_mid up1_b0_mid vss {0.15f*cscale*wl}
np_g_up1_b1_a g_up1_b1_b pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b1_b g_up1_b1_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b1_a g_up1_b1_b pu1 g_up1_b1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b1_b g_up1_b1_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b1 g_up1_b1 g_up1_b1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 17 switch fins settle well inside a decision of 64 ns
nn_g_up1_b1 g_up1_b1 g_up1_b1_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 17 switch fins settle well inside a decision of 64 ns
c_g_up1_b1_s g_up1_b1_s vss {0.15f*cscale*wl}
c_g_up1_b1_b g_up1_b1_b vss {0.15f*cscale*wl}
c_g_up1_b1 g_up1_b1 vss {0.15f*cscale*wl}
r_up1_b1 vs up1_b1_mid {3.4456k*rscale}
nn_up1_b1 up1_b1_mid g_up1_b1 zq vss nmos_lvt l=20n nfin=17 delvtrand={dvt_pu1} asej={jarea(17)} adej={jarea(17)} psej={jperim(17)} pdej={jperim(17)}  $ bit 1, 17 fins for 128 LSB at 15% (ss); 3.625k less 179.41 of switch at tt
c_up1_b1_mid up1_b1_mid vss {0.15f*cscale*wl}
np_g_up1_b2_a g_up1_b2_b pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b2_b g_up1_b2_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b2_a g_up1_b2_b pu2 g_up1_b2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b2_b g_up1_b2_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b2 g_up1_b2 g_up1_b2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 33 switch fins settle well inside a decision of 64 ns
nn_g_up1_b2 g_up1_b2 g_up1_b2_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 33 switch fins settle well inside a decision of 64 ns
c_g_up1_b2_s g_up1_b2_s vss {0.15f*cscale*wl}
c_g_up1_b2_b g_up1_b2_b vss {0.15f*cscale*wl}
c_g_up1_b2 g_up1_b2 vss {0.15f*cscale*wl}
r_up1_b2 vs up1_b2_mid {1.7201k*rscale}
nn_up1_b2 up1_b2_mid g_up1_b2 zq vss nmos_lvt l=20n nfin=33 delvtrand={dvt_pu1} asej={jarea(33)} adej={jarea(33)} psej={jperim(33)} pdej={jperim(33)}  $ bit 2, 33 fins for 256 LSB at 15% (ss); 1.8125k less 92.424 of switch at tt
c_up1_b2_mid up1_b2_mid vss {0.15f*cscale*wl}
np_g_up1_b3_a g_up1_b3_b pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b3_b g_up1_b3_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b3_a g_up1_b3_b pu3 g_up1_b3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b3_b g_up1_b3_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b3 g_up1_b3 g_up1_b3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 65 switch fins settle well inside a decision of 64 ns
nn_g_up1_b3 g_up1_b3 g_up1_b3_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 65 switch fins settle well inside a decision of 64 ns
c_g_up1_b3_s g_up1_b3_s vss {0.15f*cscale*wl}
c_g_up1_b3_b g_up1_b3_b vss {0.15f*cscale*wl}
c_g_up1_b3 g_up1_b3 vss {0.15f*cscale*wl}
r_up1_b3 vs up1_b3_mid {859.33*rscale}
nn_up1_b3 up1_b3_mid g_up1_b3 zq vss nmos_lvt l=20n nfin=65 delvtrand={dvt_pu1} asej={jarea(65)} adej={jarea(65)} psej={jperim(65)} pdej={jperim(65)}  $ bit 3, 65 fins for 512 LSB at 15% (ss); 906.25 less 46.923 of switch at tt
c_up1_b3_mid up1_b3_mid vss {0.15f*cscale*wl}
np_g_up1_b4_a g_up1_b4_b pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b4_b g_up1_b4_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b4_a g_up1_b4_b pu4 g_up1_b4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b4_b g_up1_b4_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b4 g_up1_b4 g_up1_b4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 130 switch fins settle well inside a decision of 64 ns
nn_g_up1_b4 g_up1_b4 g_up1_b4_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 130 switch fins settle well inside a decision of 64 ns
c_g_up1_b4_s g_up1_b4_s vss {0.15f*cscale*wl}
c_g_up1_b4_b g_up1_b4_b vss {0.15f*cscale*wl}
c_g_up1_b4 g_up1_b4 vss {0.15f*cscale*wl}
r_up1_b4 vs up1_b4_mid {429.66*rscale}
nn_up1_b4 up1_b4_mid g_up1_b4 zq vss nmos_lvt l=20n nfin=130 delvtrand={dvt_pu1} asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)}  $ bit 4, 130 fins for 1024 LSB at 15% (ss); 453.12 less 23.462 of switch at tt
c_up1_b4_mid up1_b4_mid vss {0.15f*cscale*wl}
np_g_up1_b5_a g_up1_b5_b pu5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b5_b g_up1_b5_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b5_a g_up1_b5_b pu5 g_up1_b5_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b5_b g_up1_b5_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b5 g_up1_b5 g_up1_b5_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 259 switch fins settle well inside a decision of 64 ns
nn_g_up1_b5 g_up1_b5 g_up1_b5_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 259 switch fins settle well inside a decision of 64 ns
c_g_up1_b5_s g_up1_b5_s vss {0.15f*cscale*wl}
c_g_up1_b5_b g_up1_b5_b vss {0.15f*cscale*wl}
c_g_up1_b5 g_up1_b5 vss {0.15f*cscale*wl}
r_up1_b5 vs up1_b5_mid {214.79*rscale}
nn_up1_b5 up1_b5_mid g_up1_b5 zq vss nmos_lvt l=20n nfin=259 delvtrand={dvt_pu1} asej={jarea(259)} adej={jarea(259)} psej={jperim(259)} pdej={jperim(259)}  $ bit 5, 259 fins for 2048 LSB at 15% (ss); 226.56 less 11.776 of switch at tt
c_up1_b5_mid up1_b5_mid vss {0.15f*cscale*wl}
np_g_up1_b6_a g_up1_b6_b pu6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b6_b g_up1_b6_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b6_a g_up1_b6_b pu6 g_up1_b6_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b6_b g_up1_b6_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b6 g_up1_b6 g_up1_b6_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 517 switch fins settle well inside a decision of 64 ns
nn_g_up1_b6 g_up1_b6 g_up1_b6_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 517 switch fins settle well inside a decision of 64 ns
c_g_up1_b6_s g_up1_b6_s vss {0.15f*cscale*wl}
c_g_up1_b6_b g_up1_b6_b vss {0.15f*cscale*wl}
c_g_up1_b6 g_up1_b6 vss {0.15f*cscale*wl}
r_up1_b6 vs up1_b6_mid {107.38*rscale}
nn_up1_b6 up1_b6_mid g_up1_b6 zq vss nmos_lvt l=20n nfin=517 delvtrand={dvt_pu1} asej={jarea(517)} adej={jarea(517)} psej={jperim(517)} pdej={jperim(517)}  $ bit 6, 517 fins for 4096 LSB at 15% (ss); 113.28 less 5.8994 of switch at tt
c_up1_b6_mid up1_b6_mid vss {0.15f*cscale*wl}
np_g_up1_b7_a g_up1_b7_b pu7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b7_b g_up1_b7_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b7_a g_up1_b7_b pu7 g_up1_b7_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b7_b g_up1_b7_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b7 g_up1_b7 g_up1_b7_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 1033 switch fins settle well inside a decision of 64 ns
nn_g_up1_b7 g_up1_b7 g_up1_b7_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 1033 switch fins settle well inside a decision of 64 ns
c_g_up1_b7_s g_up1_b7_s vss {0.15f*cscale*wl}
c_g_up1_b7_b g_up1_b7_b vss {0.15f*cscale*wl}
c_g_up1_b7 g_up1_b7 vss {0.15f*cscale*wl}
r_up1_b7 vs up1_b7_mid {53.688*rscale}
nn_up1_b7 up1_b7_mid g_up1_b7 zq vss nmos_lvt l=20n nfin=1033 delvtrand={dvt_pu1} asej={jarea(1033)} adej={jarea(1033)} psej={jperim(1033)} pdej={jperim(1033)}  $ bit 7, 1033 fins for 8192 LSB at 15% (ss); 56.641 less 2.9526 of switch at tt
c_up1_b7_mid up1_b7_mid vss {0.15f*cscale*wl}
np_g_up1_half_a g_up1_half_b pu_half vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_half_b g_up1_half_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_half_a g_up1_half_b pu_half g_up1_half_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_half_b g_up1_half_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_half g_up1_half g_up1_half_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 5 switch fins settle well inside a decision of 64 ns
nn_g_up1_half g_up1_half g_up1_half_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 5 switch fins settle well inside a decision of 64 ns
c_g_up1_half_s g_up1_half_s vss {0.15f*cscale*wl}
c_g_up1_half_b g_up1_half_b vss {0.15f*cscale*wl}
c_g_up1_half g_up1_half vss {0.15f*cscale*wl}
r_up1_half vs up1_half_mid {13.89k*rscale}
nn_up1_half up1_half_mid g_up1_half zq vss nmos_lvt l=20n nfin=5 delvtrand={dvt_pu1} asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}  $ half leg, 5 fins for 32 LSB at 15% (ss); 14.5k less 610 of switch at tt
c_up1_half_mid up1_half_mid vss {0.15f*cscale*wl}
c_zq zq vss {0.15f*cscale*wl} m=10

* PU2, vs to ri, at the PU code with its half leg off
r_up2_base vs up2_base_mid {107.38*rscale}
nn_up2_base up2_base_mid en_dn ri vss nmos_lvt l=20n nfin=517 delvtrand={dvt_pu2} asej={jarea(517)} adej={jarea(517)} psej={jperim(517)} pdej={jperim(517)}  $ base, 517 fins for 4096 LSB at 15% (ss); 113.28 less 5.8994 of switch at tt
c_up2_base_mid up2_base_mid vss {0.15f*cscale*wl}
np_g_up2_b0_a g_up2_b0_b pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b0_b g_up2_b0_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b0_a g_up2_b0_b pu0 g_up2_b0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b0_b g_up2_b0_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b0 g_up2_b0 g_up2_b0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 9 switch fins settle well inside a decision of 64 ns
nn_g_up2_b0 g_up2_b0 g_up2_b0_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 9 switch fins settle well inside a decision of 64 ns
c_g_up2_b0_s g_up2_b0_s vss {0.15f*cscale*wl}
c_g_up2_b0_b g_up2_b0_b vss {0.15f*cscale*wl}
c_g_up2_b0 g_up2_b0 vss {0.15f*cscale*wl}
r_up2_b0 vs up2_b0_mid {6.9111k*rscale}
nn_up2_b0 up2_b0_mid g_up2_b0 ri vss nmos_lvt l=20n nfin=9 delvtrand={dvt_pu2} asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}  $ bit 0, 9 fins for 64 LSB at 15% (ss); 7.25k less 338.89 of switch at tt
c_up2_b0_mid up2_b0_mid vss {0.15f*cscale*wl}
np_g_up2_b1_a g_up2_b1_b pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b1_b g_up2_b1_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b1_a g_up2_b1_b pu1 g_up2_b1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b1_b g_up2_b1_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b1 g_up2_b1 g_up2_b1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 17 switch fins settle well inside a decision of 64 ns
nn_g_up2_b1 g_up2_b1 g_up2_b1_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 17 switch fins settle well inside a decision of 64 ns
c_g_up2_b1_s g_up2_b1_s vss {0.15f*cscale*wl}
c_g_up2_b1_b g_up2_b1_b vss {0.15f*cscale*wl}
c_g_up2_b1 g_up2_b1 vss {0.15f*cscale*wl}
r_up2_b1 vs up2_b1_mid {3.4456k*rscale}
nn_up2_b1 up2_b1_mid g_up2_b1 ri vss nmos_lvt l=20n nfin=17 delvtrand={dvt_pu2} asej={jarea(17)} adej={jarea(17)} psej={jperim(17)} pdej={jperim(17)}  $ bit 1, 17 fins for 128 LSB at 15% (ss); 3.625k less 179.41 of switch at tt
c_up2_b1_mid up2_b1_mid vss {0.15f*cscale*wl}
np_g_up2_b2_a g_up2_b2_b pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b2_b g_up2_b2_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b2_a g_up2_b2_b pu2 g_up2_b2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b2_b g_up2_b2_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b2 g_up2_b2 g_up2_b2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 33 switch fins settle well inside a decision of 64 ns
nn_g_up2_b2 g_up2_b2 g_up2_b2_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 33 switch fins settle well inside a decision of 64 ns
c_g_up2_b2_s g_up2_b2_s vss {0.15f*cscale*wl}
c_g_up2_b2_b g_up2_b2_b vss {0.15f*cscale*wl}
c_g_up2_b2 g_up2_b2 vss {0.15f*cscale*wl}
r_up2_b2 vs up2_b2_mid {1.7201k*rscale}
nn_up2_b2 up2_b2_mid g_up2_b2 ri vss nmos_lvt l=20n nfin=33 delvtrand={dvt_pu2} asej={jarea(33)} adej={jarea(33)} psej={jperim(33)} pdej={jperim(33)}  $ bit 2, 33 fins for 256 LSB at 15% (ss); 1.8125k less 92.424 of switch at tt
c_up2_b2_mid up2_b2_mid vss {0.15f*cscale*wl}
np_g_up2_b3_a g_up2_b3_b pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b3_b g_up2_b3_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b3_a g_up2_b3_b pu3 g_up2_b3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b3_b g_up2_b3_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b3 g_up2_b3 g_up2_b3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 65 switch fins settle well inside a decision of 64 ns
nn_g_up2_b3 g_up2_b3 g_up2_b3_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 65 switch fins settle well inside a decision of 64 ns
c_g_up2_b3_s g_up2_b3_s vss {0.15f*cscale*wl}
c_g_up2_b3_b g_up2_b3_b vss {0.15f*cscale*wl}
c_g_up2_b3 g_up2_b3 vss {0.15f*cscale*wl}
r_up2_b3 vs up2_b3_mid {859.33*rscale}
nn_up2_b3 up2_b3_mid g_up2_b3 ri vss nmos_lvt l=20n nfin=65 delvtrand={dvt_pu2} asej={jarea(65)} adej={jarea(65)} psej={jperim(65)} pdej={jperim(65)}  $ bit 3, 65 fins for 512 LSB at 15% (ss); 906.25 less 46.923 of switch at tt
c_up2_b3_mid up2_b3_mid vss {0.15f*cscale*wl}
np_g_up2_b4_a g_up2_b4_b pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b4_b g_up2_b4_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b4_a g_up2_b4_b pu4 g_up2_b4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b4_b g_up2_b4_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b4 g_up2_b4 g_up2_b4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 130 switch fins settle well inside a decision of 64 ns
nn_g_up2_b4 g_up2_b4 g_up2_b4_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 130 switch fins settle well inside a decision of 64 ns
c_g_up2_b4_s g_up2_b4_s vss {0.15f*cscale*wl}
c_g_up2_b4_b g_up2_b4_b vss {0.15f*cscale*wl}
c_g_up2_b4 g_up2_b4 vss {0.15f*cscale*wl}
r_up2_b4 vs up2_b4_mid {429.66*rscale}
nn_up2_b4 up2_b4_mid g_up2_b4 ri vss nmos_lvt l=20n nfin=130 delvtrand={dvt_pu2} asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)}  $ bit 4, 130 fins for 1024 LSB at 15% (ss); 453.12 less 23.462 of switch at tt
c_up2_b4_mid up2_b4_mid vss {0.15f*cscale*wl}
np_g_up2_b5_a g_up2_b5_b pu5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b5_b g_up2_b5_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b5_a g_up2_b5_b pu5 g_up2_b5_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b5_b g_up2_b5_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b5 g_up2_b5 g_up2_b5_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 259 switch fins settle well inside a decision of 64 ns
nn_g_up2_b5 g_up2_b5 g_up2_b5_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 259 switch fins settle well inside a decision of 64 ns
c_g_up2_b5_s g_up2_b5_s vss {0.15f*cscale*wl}
c_g_up2_b5_b g_up2_b5_b vss {0.15f*cscale*wl}
c_g_up2_b5 g_up2_b5 vss {0.15f*cscale*wl}
r_up2_b5 vs up2_b5_mid {214.79*rscale}
nn_up2_b5 up2_b5_mid g_up2_b5 ri vss nmos_lvt l=20n nfin=259 delvtrand={dvt_pu2} asej={jarea(259)} adej={jarea(259)} psej={jperim(259)} pdej={jperim(259)}  $ bit 5, 259 fins for 2048 LSB at 15% (ss); 226.56 less 11.776 of switch at tt
c_up2_b5_mid up2_b5_mid vss {0.15f*cscale*wl}
np_g_up2_b6_a g_up2_b6_b pu6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b6_b g_up2_b6_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b6_a g_up2_b6_b pu6 g_up2_b6_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b6_b g_up2_b6_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b6 g_up2_b6 g_up2_b6_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 517 switch fins settle well inside a decision of 64 ns
nn_g_up2_b6 g_up2_b6 g_up2_b6_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 517 switch fins settle well inside a decision of 64 ns
c_g_up2_b6_s g_up2_b6_s vss {0.15f*cscale*wl}
c_g_up2_b6_b g_up2_b6_b vss {0.15f*cscale*wl}
c_g_up2_b6 g_up2_b6 vss {0.15f*cscale*wl}
r_up2_b6 vs up2_b6_mid {107.38*rscale}
nn_up2_b6 up2_b6_mid g_up2_b6 ri vss nmos_lvt l=20n nfin=517 delvtrand={dvt_pu2} asej={jarea(517)} adej={jarea(517)} psej={jperim(517)} pdej={jperim(517)}  $ bit 6, 517 fins for 4096 LSB at 15% (ss); 113.28 less 5.8994 of switch at tt
c_up2_b6_mid up2_b6_mid vss {0.15f*cscale*wl}
np_g_up2_b7_a g_up2_b7_b pu7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b7_b g_up2_b7_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b7_a g_up2_b7_b pu7 g_up2_b7_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b7_b g_up2_b7_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b7 g_up2_b7 g_up2_b7_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 1033 switch fins settle well inside a decision of 64 ns
nn_g_up2_b7 g_up2_b7 g_up2_b7_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 1033 switch fins settle well inside a decision of 64 ns
c_g_up2_b7_s g_up2_b7_s vss {0.15f*cscale*wl}
c_g_up2_b7_b g_up2_b7_b vss {0.15f*cscale*wl}
c_g_up2_b7 g_up2_b7 vss {0.15f*cscale*wl}
r_up2_b7 vs up2_b7_mid {53.688*rscale}
nn_up2_b7 up2_b7_mid g_up2_b7 ri vss nmos_lvt l=20n nfin=1033 delvtrand={dvt_pu2} asej={jarea(1033)} adej={jarea(1033)} psej={jperim(1033)} pdej={jperim(1033)}  $ bit 7, 1033 fins for 8192 LSB at 15% (ss); 56.641 less 2.9526 of switch at tt
c_up2_b7_mid up2_b7_mid vss {0.15f*cscale*wl}
r_up2_half vs up2_half_mid {13.89k*rscale}
nn_up2_half up2_half_mid vss ri vss nmos_lvt l=20n nfin=5 delvtrand={dvt_pu2} asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}  $ half leg, 5 fins, held off: its junctions and leakage match the PU1 half leg
c_up2_half_mid up2_half_mid vss {0.15f*cscale*wl}

* PD, ri to vss
r_dn_base ri dn_base_mid {98.267*rscale}
nn_dn_base dn_base_mid en_dn vss vss nmos_lvt l=20n nfin=359 delvtrand={dvt_pd} asej={jarea(359)} adej={jarea(359)} psej={jperim(359)} pdej={jperim(359)}  $ base, 359 fins for 4096 LSB at 15% (ss); 113.28 less 15.014 of switch at tt
c_dn_base_mid dn_base_mid vss {0.15f*cscale*wl}
np_g_dn_b0_a g_dn_b0_b pd0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b0_b g_dn_b0_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b0_a g_dn_b0_b pd0 g_dn_b0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b0_b g_dn_b0_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b0 g_dn_b0 g_dn_b0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 6 switch fins settle well inside a decision of 64 ns
nn_g_dn_b0 g_dn_b0 g_dn_b0_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 6 switch fins settle well inside a decision of 64 ns
c_g_dn_b0_s g_dn_b0_s vss {0.15f*cscale*wl}
c_g_dn_b0_b g_dn_b0_b vss {0.15f*cscale*wl}
c_g_dn_b0 g_dn_b0 vss {0.15f*cscale*wl}
r_dn_b0 ri dn_b0_mid {6.3517k*rscale}
nn_dn_b0 dn_b0_mid g_dn_b0 vss vss nmos_lvt l=20n nfin=6 delvtrand={dvt_pd} asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}  $ bit 0, 6 fins for 64 LSB at 15% (ss); 7.25k less 898.33 of switch at tt
c_dn_b0_mid dn_b0_mid vss {0.15f*cscale*wl}
np_g_dn_b1_a g_dn_b1_b pd1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b1_b g_dn_b1_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b1_a g_dn_b1_b pd1 g_dn_b1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b1_b g_dn_b1_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b1 g_dn_b1 g_dn_b1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 12 switch fins settle well inside a decision of 64 ns
nn_g_dn_b1 g_dn_b1 g_dn_b1_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 12 switch fins settle well inside a decision of 64 ns
c_g_dn_b1_s g_dn_b1_s vss {0.15f*cscale*wl}
c_g_dn_b1_b g_dn_b1_b vss {0.15f*cscale*wl}
c_g_dn_b1 g_dn_b1 vss {0.15f*cscale*wl}
r_dn_b1 ri dn_b1_mid {3.1758k*rscale}
nn_dn_b1 dn_b1_mid g_dn_b1 vss vss nmos_lvt l=20n nfin=12 delvtrand={dvt_pd} asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ bit 1, 12 fins for 128 LSB at 15% (ss); 3.625k less 449.17 of switch at tt
c_dn_b1_mid dn_b1_mid vss {0.15f*cscale*wl}
np_g_dn_b2_a g_dn_b2_b pd2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b2_b g_dn_b2_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b2_a g_dn_b2_b pd2 g_dn_b2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b2_b g_dn_b2_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b2 g_dn_b2 g_dn_b2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 23 switch fins settle well inside a decision of 64 ns
nn_g_dn_b2 g_dn_b2 g_dn_b2_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 23 switch fins settle well inside a decision of 64 ns
c_g_dn_b2_s g_dn_b2_s vss {0.15f*cscale*wl}
c_g_dn_b2_b g_dn_b2_b vss {0.15f*cscale*wl}
c_g_dn_b2 g_dn_b2 vss {0.15f*cscale*wl}
r_dn_b2 ri dn_b2_mid {1.5782k*rscale}
nn_dn_b2 dn_b2_mid g_dn_b2 vss vss nmos_lvt l=20n nfin=23 delvtrand={dvt_pd} asej={jarea(23)} adej={jarea(23)} psej={jperim(23)} pdej={jperim(23)}  $ bit 2, 23 fins for 256 LSB at 15% (ss); 1.8125k less 234.35 of switch at tt
c_dn_b2_mid dn_b2_mid vss {0.15f*cscale*wl}
np_g_dn_b3_a g_dn_b3_b pd3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b3_b g_dn_b3_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b3_a g_dn_b3_b pd3 g_dn_b3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b3_b g_dn_b3_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b3 g_dn_b3 g_dn_b3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 45 switch fins settle well inside a decision of 64 ns
nn_g_dn_b3 g_dn_b3 g_dn_b3_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 45 switch fins settle well inside a decision of 64 ns
c_g_dn_b3_s g_dn_b3_s vss {0.15f*cscale*wl}
c_g_dn_b3_b g_dn_b3_b vss {0.15f*cscale*wl}
c_g_dn_b3 g_dn_b3 vss {0.15f*cscale*wl}
r_dn_b3 ri dn_b3_mid {786.47*rscale}
nn_dn_b3 dn_b3_mid g_dn_b3 vss vss nmos_lvt l=20n nfin=45 delvtrand={dvt_pd} asej={jarea(45)} adej={jarea(45)} psej={jperim(45)} pdej={jperim(45)}  $ bit 3, 45 fins for 512 LSB at 15% (ss); 906.25 less 119.78 of switch at tt
c_dn_b3_mid dn_b3_mid vss {0.15f*cscale*wl}
np_g_dn_b4_a g_dn_b4_b pd4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b4_b g_dn_b4_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b4_a g_dn_b4_b pd4 g_dn_b4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b4_b g_dn_b4_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b4 g_dn_b4 g_dn_b4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 90 switch fins settle well inside a decision of 64 ns
nn_g_dn_b4 g_dn_b4 g_dn_b4_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 90 switch fins settle well inside a decision of 64 ns
c_g_dn_b4_s g_dn_b4_s vss {0.15f*cscale*wl}
c_g_dn_b4_b g_dn_b4_b vss {0.15f*cscale*wl}
c_g_dn_b4 g_dn_b4 vss {0.15f*cscale*wl}
r_dn_b4 ri dn_b4_mid {393.24*rscale}
nn_dn_b4 dn_b4_mid g_dn_b4 vss vss nmos_lvt l=20n nfin=90 delvtrand={dvt_pd} asej={jarea(90)} adej={jarea(90)} psej={jperim(90)} pdej={jperim(90)}  $ bit 4, 90 fins for 1024 LSB at 15% (ss); 453.12 less 59.889 of switch at tt
c_dn_b4_mid dn_b4_mid vss {0.15f*cscale*wl}
np_g_dn_b5_a g_dn_b5_b pd5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b5_b g_dn_b5_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b5_a g_dn_b5_b pd5 g_dn_b5_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b5_b g_dn_b5_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b5 g_dn_b5 g_dn_b5_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 180 switch fins settle well inside a decision of 64 ns
nn_g_dn_b5 g_dn_b5 g_dn_b5_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 180 switch fins settle well inside a decision of 64 ns
c_g_dn_b5_s g_dn_b5_s vss {0.15f*cscale*wl}
c_g_dn_b5_b g_dn_b5_b vss {0.15f*cscale*wl}
c_g_dn_b5 g_dn_b5 vss {0.15f*cscale*wl}
r_dn_b5 ri dn_b5_mid {196.62*rscale}
nn_dn_b5 dn_b5_mid g_dn_b5 vss vss nmos_lvt l=20n nfin=180 delvtrand={dvt_pd} asej={jarea(180)} adej={jarea(180)} psej={jperim(180)} pdej={jperim(180)}  $ bit 5, 180 fins for 2048 LSB at 15% (ss); 226.56 less 29.944 of switch at tt
c_dn_b5_mid dn_b5_mid vss {0.15f*cscale*wl}
np_g_dn_b6_a g_dn_b6_b pd6 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b6_b g_dn_b6_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b6_a g_dn_b6_b pd6 g_dn_b6_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b6_b g_dn_b6_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b6 g_dn_b6 g_dn_b6_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 359 switch fins settle well inside a decision of 64 ns
nn_g_dn_b6 g_dn_b6 g_dn_b6_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 359 switch fins settle well inside a decision of 64 ns
c_g_dn_b6_s g_dn_b6_s vss {0.15f*cscale*wl}
c_g_dn_b6_b g_dn_b6_b vss {0.15f*cscale*wl}
c_g_dn_b6 g_dn_b6 vss {0.15f*cscale*wl}
r_dn_b6 ri dn_b6_mid {98.267*rscale}
nn_dn_b6 dn_b6_mid g_dn_b6 vss vss nmos_lvt l=20n nfin=359 delvtrand={dvt_pd} asej={jarea(359)} adej={jarea(359)} psej={jperim(359)} pdej={jperim(359)}  $ bit 6, 359 fins for 4096 LSB at 15% (ss); 113.28 less 15.014 of switch at tt
c_dn_b6_mid dn_b6_mid vss {0.15f*cscale*wl}
np_g_dn_b7_a g_dn_b7_b pd7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b7_b g_dn_b7_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b7_a g_dn_b7_b pd7 g_dn_b7_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b7_b g_dn_b7_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b7 g_dn_b7 g_dn_b7_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 717 switch fins settle well inside a decision of 64 ns
nn_g_dn_b7 g_dn_b7 g_dn_b7_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: 717 switch fins settle well inside a decision of 64 ns
c_g_dn_b7_s g_dn_b7_s vss {0.15f*cscale*wl}
c_g_dn_b7_b g_dn_b7_b vss {0.15f*cscale*wl}
c_g_dn_b7 g_dn_b7 vss {0.15f*cscale*wl}
r_dn_b7 ri dn_b7_mid {49.123*rscale}
nn_dn_b7 dn_b7_mid g_dn_b7 vss vss nmos_lvt l=20n nfin=717 delvtrand={dvt_pd} asej={jarea(717)} adej={jarea(717)} psej={jperim(717)} pdej={jperim(717)}  $ bit 7, 717 fins for 8192 LSB at 15% (ss); 56.641 less 7.5174 of switch at tt
c_dn_b7_mid dn_b7_mid vss {0.15f*cscale*wl}
np_g_dn_half_a g_dn_half_b pd_half vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_half_b g_dn_half_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_half_a g_dn_half_b pd_half g_dn_half_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_half_b g_dn_half_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_half g_dn_half g_dn_half_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 3 switch fins settle well inside a decision of 64 ns
nn_g_dn_half g_dn_half g_dn_half_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: 3 switch fins settle well inside a decision of 64 ns
c_g_dn_half_s g_dn_half_s vss {0.15f*cscale*wl}
c_g_dn_half_b g_dn_half_b vss {0.15f*cscale*wl}
c_g_dn_half g_dn_half vss {0.15f*cscale*wl}
r_dn_half ri dn_half_mid {12.703k*rscale}
nn_dn_half dn_half_mid g_dn_half vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt_pd} asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}  $ half leg, 3 fins for 32 LSB at 15% (ss); 14.5k less 1.7967k of switch at tt
c_dn_half_mid dn_half_mid vss {0.15f*cscale*wl}
c_ri ri vss {0.15f*cscale*wl} m=20

* code inputs run to two groups
c_pu0 pu0 vss {0.15f*cscale*wl} m=2
c_pu1 pu1 vss {0.15f*cscale*wl} m=2
c_pu2 pu2 vss {0.15f*cscale*wl} m=2
c_pu3 pu3 vss {0.15f*cscale*wl} m=2
c_pu4 pu4 vss {0.15f*cscale*wl} m=2
c_pu5 pu5 vss {0.15f*cscale*wl} m=2
c_pu6 pu6 vss {0.15f*cscale*wl} m=2
c_pu7 pu7 vss {0.15f*cscale*wl} m=2
c_pu_half pu_half vss {0.15f*cscale*wl}
c_pd0 pd0 vss {0.15f*cscale*wl}
c_pd1 pd1 vss {0.15f*cscale*wl}
c_pd2 pd2 vss {0.15f*cscale*wl}
c_pd3 pd3 vss {0.15f*cscale*wl}
c_pd4 pd4 vss {0.15f*cscale*wl}
c_pd5 pd5 vss {0.15f*cscale*wl}
c_pd6 pd6 vss {0.15f*cscale*wl}
c_pd7 pd7 vss {0.15f*cscale*wl}
c_pd_half pd_half vss {0.15f*cscale*wl}

* tap at (vs - Voff)/2, 0.4821 of vs, with Voff = 16.1 mV, the offset of PU1 at code 81 and tt
* (make replica CORNER=tt, runs/replica_tt.txt); the switch is about 0.4% of the lower arm, so its
* spread over the corners moves the tap by less than 0.1%
r_div_top vs tap {5.179k*rscale}
r_div_bot tap div_s {4.801k*rscale}
nn_div div_s en_all vss vss nmos_lvt l=20n nfin=256 asej={jarea(256)} adej={jarea(256)} psej={jperim(256)} pdej={jperim(256)}  $ 256 fins: about 20 ohm at ss against the lower arm
c_tap tap vss {0.15f*cscale*wl}
c_div_s div_s vss {0.15f*cscale*wl}

* comparator inputs; r_out matches the tap's source resistance, so that the comparator's kickback
* settles alike on both inputs
nn_sel_zq zq en_up1 sel vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: about 3 kohm at 0.21 V and ss
np_sel_zq zq en_up1_b sel vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: completes the gate towards vs
nn_sel_ri ri en_dn sel vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as nn_sel_zq
np_sel_ri ri en_dn_b sel vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_sel_zq
r_out sel rep_out {2.5k*rscale}
nn_sel_tap tap en_all rep_tap vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the same gate as nn_sel_zq
np_sel_tap tap en_b rep_tap vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the same gate as np_sel_zq
c_sel sel vss {0.15f*cscale*wl}
c_rep_out rep_out vss {0.15f*cscale*wl}
c_rep_tap rep_tap vss {0.15f*cscale*wl}

.ends tx_replica
