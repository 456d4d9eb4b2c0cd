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
np_en_up1 en_up1 en_up1_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the PU1 base gate and the code gates settle within 1 ns
nn_en_up1 en_up1 en_up1_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: as np_en_up1
c_en_up1_s en_up1_s vss {0.15f*cscale*wl}
c_en_up1_b en_up1_b vss {0.15f*cscale*wl}
c_en_up1 en_up1 vss {0.15f*cscale*wl} m=10
np_en_dn_a en_dn_b rep_en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
np_en_dn_b en_dn_b rep_mode vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_en_dn_a en_dn_b rep_en en_dn_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
nn_en_dn_b en_dn_s rep_mode vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static
np_en_dn en_dn en_dn_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: the PU2 and PD base gates and the code gates settle within 1 ns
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

* legs by the driver's rules (bench/lib/rules.sp) at 64 units, with a half-weight leg
.param fu_base={legfins_pu(64*64)} ru_base={legres_pu(64*64)} fd_base={legfins_pd(64*64)} rd_base={legres_pd(64*64)}
.param fu0={legfins_pu(1*64)} ru0={legres_pu(1*64)} fd0={legfins_pd(1*64)} rd0={legres_pd(1*64)}
.param fu1={legfins_pu(2*64)} ru1={legres_pu(2*64)} fd1={legfins_pd(2*64)} rd1={legres_pd(2*64)}
.param fu2={legfins_pu(4*64)} ru2={legres_pu(4*64)} fd2={legfins_pd(4*64)} rd2={legres_pd(4*64)}
.param fu3={legfins_pu(8*64)} ru3={legres_pu(8*64)} fd3={legfins_pd(8*64)} rd3={legres_pd(8*64)}
.param fu4={legfins_pu(16*64)} ru4={legres_pu(16*64)} fd4={legfins_pd(16*64)} rd4={legres_pd(16*64)}
.param fu5={legfins_pu(32*64)} ru5={legres_pu(32*64)} fd5={legfins_pd(32*64)} rd5={legres_pd(32*64)}
.param fu6={legfins_pu(64*64)} ru6={legres_pu(64*64)} fd6={legfins_pd(64*64)} rd6={legres_pd(64*64)}
.param fu7={legfins_pu(128*64)} ru7={legres_pu(128*64)} fd7={legfins_pd(128*64)} rd7={legres_pd(128*64)}
.param fu_half={legfins_pu(32)} ru_half={legres_pu(32)} fd_half={legfins_pd(32)} rd_half={legres_pd(32)}

* PU1, vs to the zq pad
r_up1_base vs up1_base_mid {ru_base*rscale}
nn_up1_base up1_base_mid en_up1 zq vss nmos_lvt l=20n nfin={fu_base} delvtrand={dvt_pu1} asej={jarea(fu_base)} adej={jarea(fu_base)} psej={jperim(fu_base)} pdej={jperim(fu_base)}  $ base at 64 units, by the driver's rule
c_up1_base_mid up1_base_mid vss {0.15f*cscale*wl}
np_g_up1_b0_a g_up1_b0_b pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b0_b g_up1_b0_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b0_a g_up1_b0_b pu0 g_up1_b0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b0_b g_up1_b0_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b0 g_up1_b0 g_up1_b0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up1_b0 g_up1_b0 g_up1_b0_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up1_b0_s g_up1_b0_s vss {0.15f*cscale*wl}
c_g_up1_b0_b g_up1_b0_b vss {0.15f*cscale*wl}
c_g_up1_b0 g_up1_b0 vss {0.15f*cscale*wl}
r_up1_b0 vs up1_b0_mid {ru0*rscale}
nn_up1_b0 up1_b0_mid g_up1_b0 zq vss nmos_lvt l=20n nfin={fu0} delvtrand={dvt_pu1} asej={jarea(fu0)} adej={jarea(fu0)} psej={jperim(fu0)} pdej={jperim(fu0)}  $ bit 0 at 64 units, by the driver's rule
c_up1_b0_mid up1_b0_mid vss {0.15f*cscale*wl}
np_g_up1_b1_a g_up1_b1_b pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b1_b g_up1_b1_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b1_a g_up1_b1_b pu1 g_up1_b1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b1_b g_up1_b1_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b1 g_up1_b1 g_up1_b1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up1_b1 g_up1_b1 g_up1_b1_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up1_b1_s g_up1_b1_s vss {0.15f*cscale*wl}
c_g_up1_b1_b g_up1_b1_b vss {0.15f*cscale*wl}
c_g_up1_b1 g_up1_b1 vss {0.15f*cscale*wl}
r_up1_b1 vs up1_b1_mid {ru1*rscale}
nn_up1_b1 up1_b1_mid g_up1_b1 zq vss nmos_lvt l=20n nfin={fu1} delvtrand={dvt_pu1} asej={jarea(fu1)} adej={jarea(fu1)} psej={jperim(fu1)} pdej={jperim(fu1)}  $ bit 1 at 64 units, by the driver's rule
c_up1_b1_mid up1_b1_mid vss {0.15f*cscale*wl}
np_g_up1_b2_a g_up1_b2_b pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b2_b g_up1_b2_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b2_a g_up1_b2_b pu2 g_up1_b2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b2_b g_up1_b2_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b2 g_up1_b2 g_up1_b2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up1_b2 g_up1_b2 g_up1_b2_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up1_b2_s g_up1_b2_s vss {0.15f*cscale*wl}
c_g_up1_b2_b g_up1_b2_b vss {0.15f*cscale*wl}
c_g_up1_b2 g_up1_b2 vss {0.15f*cscale*wl}
r_up1_b2 vs up1_b2_mid {ru2*rscale}
nn_up1_b2 up1_b2_mid g_up1_b2 zq vss nmos_lvt l=20n nfin={fu2} delvtrand={dvt_pu1} asej={jarea(fu2)} adej={jarea(fu2)} psej={jperim(fu2)} pdej={jperim(fu2)}  $ bit 2 at 64 units, by the driver's rule
c_up1_b2_mid up1_b2_mid vss {0.15f*cscale*wl}
np_g_up1_b3_a g_up1_b3_b pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b3_b g_up1_b3_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b3_a g_up1_b3_b pu3 g_up1_b3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b3_b g_up1_b3_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b3 g_up1_b3 g_up1_b3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up1_b3 g_up1_b3 g_up1_b3_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up1_b3_s g_up1_b3_s vss {0.15f*cscale*wl}
c_g_up1_b3_b g_up1_b3_b vss {0.15f*cscale*wl}
c_g_up1_b3 g_up1_b3 vss {0.15f*cscale*wl}
r_up1_b3 vs up1_b3_mid {ru3*rscale}
nn_up1_b3 up1_b3_mid g_up1_b3 zq vss nmos_lvt l=20n nfin={fu3} delvtrand={dvt_pu1} asej={jarea(fu3)} adej={jarea(fu3)} psej={jperim(fu3)} pdej={jperim(fu3)}  $ bit 3 at 64 units, by the driver's rule
c_up1_b3_mid up1_b3_mid vss {0.15f*cscale*wl}
np_g_up1_b4_a g_up1_b4_b pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b4_b g_up1_b4_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b4_a g_up1_b4_b pu4 g_up1_b4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_b4_b g_up1_b4_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_b4 g_up1_b4 g_up1_b4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up1_b4 g_up1_b4 g_up1_b4_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up1_b4_s g_up1_b4_s vss {0.15f*cscale*wl}
c_g_up1_b4_b g_up1_b4_b vss {0.15f*cscale*wl}
c_g_up1_b4 g_up1_b4 vss {0.15f*cscale*wl}
r_up1_b4 vs up1_b4_mid {ru4*rscale}
nn_up1_b4 up1_b4_mid g_up1_b4 zq vss nmos_lvt l=20n nfin={fu4} delvtrand={dvt_pu1} asej={jarea(fu4)} adej={jarea(fu4)} psej={jperim(fu4)} pdej={jperim(fu4)}  $ bit 4 at 64 units, by the driver's rule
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
r_up1_b5 vs up1_b5_mid {ru5*rscale}
nn_up1_b5 up1_b5_mid g_up1_b5 zq vss nmos_lvt l=20n nfin={fu5} delvtrand={dvt_pu1} asej={jarea(fu5)} adej={jarea(fu5)} psej={jperim(fu5)} pdej={jperim(fu5)}  $ bit 5 at 64 units, by the driver's rule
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
r_up1_b6 vs up1_b6_mid {ru6*rscale}
nn_up1_b6 up1_b6_mid g_up1_b6 zq vss nmos_lvt l=20n nfin={fu6} delvtrand={dvt_pu1} asej={jarea(fu6)} adej={jarea(fu6)} psej={jperim(fu6)} pdej={jperim(fu6)}  $ bit 6 at 64 units, by the driver's rule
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
r_up1_b7 vs up1_b7_mid {ru7*rscale}
nn_up1_b7 up1_b7_mid g_up1_b7 zq vss nmos_lvt l=20n nfin={fu7} delvtrand={dvt_pu1} asej={jarea(fu7)} adej={jarea(fu7)} psej={jperim(fu7)} pdej={jperim(fu7)}  $ bit 7 at 64 units, by the driver's rule
c_up1_b7_mid up1_b7_mid vss {0.15f*cscale*wl}
np_g_up1_half_a g_up1_half_b pu_half vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_half_b g_up1_half_b en_up1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_half_a g_up1_half_b pu_half g_up1_half_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up1_half_b g_up1_half_s en_up1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up1_half g_up1_half g_up1_half_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up1_half g_up1_half g_up1_half_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up1_half_s g_up1_half_s vss {0.15f*cscale*wl}
c_g_up1_half_b g_up1_half_b vss {0.15f*cscale*wl}
c_g_up1_half g_up1_half vss {0.15f*cscale*wl}
r_up1_half vs up1_half_mid {ru_half*rscale}
nn_up1_half up1_half_mid g_up1_half zq vss nmos_lvt l=20n nfin={fu_half} delvtrand={dvt_pu1} asej={jarea(fu_half)} adej={jarea(fu_half)} psej={jperim(fu_half)} pdej={jperim(fu_half)}  $ half leg at 64 units, by the driver's rule
c_up1_half_mid up1_half_mid vss {0.15f*cscale*wl}
c_zq zq vss {0.15f*cscale*wl} m=10

* PU2, vs to ri, at the PU code with its half leg off
r_up2_base vs up2_base_mid {ru_base*rscale}
nn_up2_base up2_base_mid en_dn ri vss nmos_lvt l=20n nfin={fu_base} delvtrand={dvt_pu2} asej={jarea(fu_base)} adej={jarea(fu_base)} psej={jperim(fu_base)} pdej={jperim(fu_base)}  $ base at 64 units, by the driver's rule
c_up2_base_mid up2_base_mid vss {0.15f*cscale*wl}
np_g_up2_b0_a g_up2_b0_b pu0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b0_b g_up2_b0_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b0_a g_up2_b0_b pu0 g_up2_b0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b0_b g_up2_b0_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b0 g_up2_b0 g_up2_b0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up2_b0 g_up2_b0 g_up2_b0_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up2_b0_s g_up2_b0_s vss {0.15f*cscale*wl}
c_g_up2_b0_b g_up2_b0_b vss {0.15f*cscale*wl}
c_g_up2_b0 g_up2_b0 vss {0.15f*cscale*wl}
r_up2_b0 vs up2_b0_mid {ru0*rscale}
nn_up2_b0 up2_b0_mid g_up2_b0 ri vss nmos_lvt l=20n nfin={fu0} delvtrand={dvt_pu2} asej={jarea(fu0)} adej={jarea(fu0)} psej={jperim(fu0)} pdej={jperim(fu0)}  $ bit 0 at 64 units, by the driver's rule
c_up2_b0_mid up2_b0_mid vss {0.15f*cscale*wl}
np_g_up2_b1_a g_up2_b1_b pu1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b1_b g_up2_b1_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b1_a g_up2_b1_b pu1 g_up2_b1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b1_b g_up2_b1_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b1 g_up2_b1 g_up2_b1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up2_b1 g_up2_b1 g_up2_b1_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up2_b1_s g_up2_b1_s vss {0.15f*cscale*wl}
c_g_up2_b1_b g_up2_b1_b vss {0.15f*cscale*wl}
c_g_up2_b1 g_up2_b1 vss {0.15f*cscale*wl}
r_up2_b1 vs up2_b1_mid {ru1*rscale}
nn_up2_b1 up2_b1_mid g_up2_b1 ri vss nmos_lvt l=20n nfin={fu1} delvtrand={dvt_pu2} asej={jarea(fu1)} adej={jarea(fu1)} psej={jperim(fu1)} pdej={jperim(fu1)}  $ bit 1 at 64 units, by the driver's rule
c_up2_b1_mid up2_b1_mid vss {0.15f*cscale*wl}
np_g_up2_b2_a g_up2_b2_b pu2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b2_b g_up2_b2_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b2_a g_up2_b2_b pu2 g_up2_b2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b2_b g_up2_b2_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b2 g_up2_b2 g_up2_b2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up2_b2 g_up2_b2 g_up2_b2_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up2_b2_s g_up2_b2_s vss {0.15f*cscale*wl}
c_g_up2_b2_b g_up2_b2_b vss {0.15f*cscale*wl}
c_g_up2_b2 g_up2_b2 vss {0.15f*cscale*wl}
r_up2_b2 vs up2_b2_mid {ru2*rscale}
nn_up2_b2 up2_b2_mid g_up2_b2 ri vss nmos_lvt l=20n nfin={fu2} delvtrand={dvt_pu2} asej={jarea(fu2)} adej={jarea(fu2)} psej={jperim(fu2)} pdej={jperim(fu2)}  $ bit 2 at 64 units, by the driver's rule
c_up2_b2_mid up2_b2_mid vss {0.15f*cscale*wl}
np_g_up2_b3_a g_up2_b3_b pu3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b3_b g_up2_b3_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b3_a g_up2_b3_b pu3 g_up2_b3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b3_b g_up2_b3_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b3 g_up2_b3 g_up2_b3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up2_b3 g_up2_b3 g_up2_b3_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up2_b3_s g_up2_b3_s vss {0.15f*cscale*wl}
c_g_up2_b3_b g_up2_b3_b vss {0.15f*cscale*wl}
c_g_up2_b3 g_up2_b3 vss {0.15f*cscale*wl}
r_up2_b3 vs up2_b3_mid {ru3*rscale}
nn_up2_b3 up2_b3_mid g_up2_b3 ri vss nmos_lvt l=20n nfin={fu3} delvtrand={dvt_pu2} asej={jarea(fu3)} adej={jarea(fu3)} psej={jperim(fu3)} pdej={jperim(fu3)}  $ bit 3 at 64 units, by the driver's rule
c_up2_b3_mid up2_b3_mid vss {0.15f*cscale*wl}
np_g_up2_b4_a g_up2_b4_b pu4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b4_b g_up2_b4_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b4_a g_up2_b4_b pu4 g_up2_b4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_up2_b4_b g_up2_b4_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_up2_b4 g_up2_b4 g_up2_b4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_up2_b4 g_up2_b4 g_up2_b4_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_up2_b4_s g_up2_b4_s vss {0.15f*cscale*wl}
c_g_up2_b4_b g_up2_b4_b vss {0.15f*cscale*wl}
c_g_up2_b4 g_up2_b4 vss {0.15f*cscale*wl}
r_up2_b4 vs up2_b4_mid {ru4*rscale}
nn_up2_b4 up2_b4_mid g_up2_b4 ri vss nmos_lvt l=20n nfin={fu4} delvtrand={dvt_pu2} asej={jarea(fu4)} adej={jarea(fu4)} psej={jperim(fu4)} pdej={jperim(fu4)}  $ bit 4 at 64 units, by the driver's rule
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
r_up2_b5 vs up2_b5_mid {ru5*rscale}
nn_up2_b5 up2_b5_mid g_up2_b5 ri vss nmos_lvt l=20n nfin={fu5} delvtrand={dvt_pu2} asej={jarea(fu5)} adej={jarea(fu5)} psej={jperim(fu5)} pdej={jperim(fu5)}  $ bit 5 at 64 units, by the driver's rule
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
r_up2_b6 vs up2_b6_mid {ru6*rscale}
nn_up2_b6 up2_b6_mid g_up2_b6 ri vss nmos_lvt l=20n nfin={fu6} delvtrand={dvt_pu2} asej={jarea(fu6)} adej={jarea(fu6)} psej={jperim(fu6)} pdej={jperim(fu6)}  $ bit 6 at 64 units, by the driver's rule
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
r_up2_b7 vs up2_b7_mid {ru7*rscale}
nn_up2_b7 up2_b7_mid g_up2_b7 ri vss nmos_lvt l=20n nfin={fu7} delvtrand={dvt_pu2} asej={jarea(fu7)} adej={jarea(fu7)} psej={jperim(fu7)} pdej={jperim(fu7)}  $ bit 7 at 64 units, by the driver's rule
c_up2_b7_mid up2_b7_mid vss {0.15f*cscale*wl}
r_up2_half vs up2_half_mid {ru_half*rscale}
nn_up2_half up2_half_mid vss ri vss nmos_lvt l=20n nfin={fu_half} delvtrand={dvt_pu2} asej={jarea(fu_half)} adej={jarea(fu_half)} psej={jperim(fu_half)} pdej={jperim(fu_half)}  $ half leg, held off: its junctions and leakage match the PU1 half leg
c_up2_half_mid up2_half_mid vss {0.15f*cscale*wl}

* PD, ri to vss
r_dn_base ri dn_base_mid {rd_base*rscale}
nn_dn_base dn_base_mid en_dn vss vss nmos_lvt l=20n nfin={fd_base} delvtrand={dvt_pd} asej={jarea(fd_base)} adej={jarea(fd_base)} psej={jperim(fd_base)} pdej={jperim(fd_base)}  $ base at 64 units, by the driver's rule
c_dn_base_mid dn_base_mid vss {0.15f*cscale*wl}
np_g_dn_b0_a g_dn_b0_b pd0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b0_b g_dn_b0_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b0_a g_dn_b0_b pd0 g_dn_b0_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b0_b g_dn_b0_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b0 g_dn_b0 g_dn_b0_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_b0 g_dn_b0 g_dn_b0_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_b0_s g_dn_b0_s vss {0.15f*cscale*wl}
c_g_dn_b0_b g_dn_b0_b vss {0.15f*cscale*wl}
c_g_dn_b0 g_dn_b0 vss {0.15f*cscale*wl}
r_dn_b0 ri dn_b0_mid {rd0*rscale}
nn_dn_b0 dn_b0_mid g_dn_b0 vss vss nmos_lvt l=20n nfin={fd0} delvtrand={dvt_pd} asej={jarea(fd0)} adej={jarea(fd0)} psej={jperim(fd0)} pdej={jperim(fd0)}  $ bit 0 at 64 units, by the driver's rule
c_dn_b0_mid dn_b0_mid vss {0.15f*cscale*wl}
np_g_dn_b1_a g_dn_b1_b pd1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b1_b g_dn_b1_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b1_a g_dn_b1_b pd1 g_dn_b1_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b1_b g_dn_b1_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b1 g_dn_b1 g_dn_b1_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_b1 g_dn_b1 g_dn_b1_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_b1_s g_dn_b1_s vss {0.15f*cscale*wl}
c_g_dn_b1_b g_dn_b1_b vss {0.15f*cscale*wl}
c_g_dn_b1 g_dn_b1 vss {0.15f*cscale*wl}
r_dn_b1 ri dn_b1_mid {rd1*rscale}
nn_dn_b1 dn_b1_mid g_dn_b1 vss vss nmos_lvt l=20n nfin={fd1} delvtrand={dvt_pd} asej={jarea(fd1)} adej={jarea(fd1)} psej={jperim(fd1)} pdej={jperim(fd1)}  $ bit 1 at 64 units, by the driver's rule
c_dn_b1_mid dn_b1_mid vss {0.15f*cscale*wl}
np_g_dn_b2_a g_dn_b2_b pd2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b2_b g_dn_b2_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b2_a g_dn_b2_b pd2 g_dn_b2_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b2_b g_dn_b2_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b2 g_dn_b2 g_dn_b2_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_b2 g_dn_b2 g_dn_b2_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_b2_s g_dn_b2_s vss {0.15f*cscale*wl}
c_g_dn_b2_b g_dn_b2_b vss {0.15f*cscale*wl}
c_g_dn_b2 g_dn_b2 vss {0.15f*cscale*wl}
r_dn_b2 ri dn_b2_mid {rd2*rscale}
nn_dn_b2 dn_b2_mid g_dn_b2 vss vss nmos_lvt l=20n nfin={fd2} delvtrand={dvt_pd} asej={jarea(fd2)} adej={jarea(fd2)} psej={jperim(fd2)} pdej={jperim(fd2)}  $ bit 2 at 64 units, by the driver's rule
c_dn_b2_mid dn_b2_mid vss {0.15f*cscale*wl}
np_g_dn_b3_a g_dn_b3_b pd3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b3_b g_dn_b3_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b3_a g_dn_b3_b pd3 g_dn_b3_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b3_b g_dn_b3_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b3 g_dn_b3 g_dn_b3_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_b3 g_dn_b3 g_dn_b3_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_b3_s g_dn_b3_s vss {0.15f*cscale*wl}
c_g_dn_b3_b g_dn_b3_b vss {0.15f*cscale*wl}
c_g_dn_b3 g_dn_b3 vss {0.15f*cscale*wl}
r_dn_b3 ri dn_b3_mid {rd3*rscale}
nn_dn_b3 dn_b3_mid g_dn_b3 vss vss nmos_lvt l=20n nfin={fd3} delvtrand={dvt_pd} asej={jarea(fd3)} adej={jarea(fd3)} psej={jperim(fd3)} pdej={jperim(fd3)}  $ bit 3 at 64 units, by the driver's rule
c_dn_b3_mid dn_b3_mid vss {0.15f*cscale*wl}
np_g_dn_b4_a g_dn_b4_b pd4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b4_b g_dn_b4_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b4_a g_dn_b4_b pd4 g_dn_b4_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b4_b g_dn_b4_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b4 g_dn_b4 g_dn_b4_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_b4 g_dn_b4 g_dn_b4_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_b4_s g_dn_b4_s vss {0.15f*cscale*wl}
c_g_dn_b4_b g_dn_b4_b vss {0.15f*cscale*wl}
c_g_dn_b4 g_dn_b4 vss {0.15f*cscale*wl}
r_dn_b4 ri dn_b4_mid {rd4*rscale}
nn_dn_b4 dn_b4_mid g_dn_b4 vss vss nmos_lvt l=20n nfin={fd4} delvtrand={dvt_pd} asej={jarea(fd4)} adej={jarea(fd4)} psej={jperim(fd4)} pdej={jperim(fd4)}  $ bit 4 at 64 units, by the driver's rule
c_dn_b4_mid dn_b4_mid vss {0.15f*cscale*wl}
np_g_dn_b5_a g_dn_b5_b pd5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b5_b g_dn_b5_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b5_a g_dn_b5_b pd5 g_dn_b5_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_b5_b g_dn_b5_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_b5 g_dn_b5 g_dn_b5_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_b5 g_dn_b5 g_dn_b5_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_b5_s g_dn_b5_s vss {0.15f*cscale*wl}
c_g_dn_b5_b g_dn_b5_b vss {0.15f*cscale*wl}
c_g_dn_b5 g_dn_b5 vss {0.15f*cscale*wl}
r_dn_b5 ri dn_b5_mid {rd5*rscale}
nn_dn_b5 dn_b5_mid g_dn_b5 vss vss nmos_lvt l=20n nfin={fd5} delvtrand={dvt_pd} asej={jarea(fd5)} adej={jarea(fd5)} psej={jperim(fd5)} pdej={jperim(fd5)}  $ bit 5 at 64 units, by the driver's rule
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
r_dn_b6 ri dn_b6_mid {rd6*rscale}
nn_dn_b6 dn_b6_mid g_dn_b6 vss vss nmos_lvt l=20n nfin={fd6} delvtrand={dvt_pd} asej={jarea(fd6)} adej={jarea(fd6)} psej={jperim(fd6)} pdej={jperim(fd6)}  $ bit 6 at 64 units, by the driver's rule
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
r_dn_b7 ri dn_b7_mid {rd7*rscale}
nn_dn_b7 dn_b7_mid g_dn_b7 vss vss nmos_lvt l=20n nfin={fd7} delvtrand={dvt_pd} asej={jarea(fd7)} adej={jarea(fd7)} psej={jperim(fd7)} pdej={jperim(fd7)}  $ bit 7 at 64 units, by the driver's rule
c_dn_b7_mid dn_b7_mid vss {0.15f*cscale*wl}
np_g_dn_half_a g_dn_half_b pd_half vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_half_b g_dn_half_b en_dn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_half_a g_dn_half_b pd_half g_dn_half_s vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
nn_g_dn_half_b g_dn_half_s en_dn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ 1 fin: static code gate
np_g_dn_half g_dn_half g_dn_half_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
nn_g_dn_half g_dn_half g_dn_half_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: its leg's switch settles well inside a decision of 64 ns
c_g_dn_half_s g_dn_half_s vss {0.15f*cscale*wl}
c_g_dn_half_b g_dn_half_b vss {0.15f*cscale*wl}
c_g_dn_half g_dn_half vss {0.15f*cscale*wl}
r_dn_half ri dn_half_mid {rd_half*rscale}
nn_dn_half dn_half_mid g_dn_half vss vss nmos_lvt l=20n nfin={fd_half} delvtrand={dvt_pd} asej={jarea(fd_half)} adej={jarea(fd_half)} psej={jperim(fd_half)} pdej={jperim(fd_half)}  $ half leg at 64 units, by the driver's rule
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
