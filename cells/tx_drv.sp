.subckt tx_drvseg vdd vs vss txp txn dm dmb dp dpb post en_base
+ en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ units=1 dvt_pup=0 dvt_pdp=0 dvt_pun=0 dvt_pdn=0

* leg weights in LSB of 1/(464k) per unit: base 64, bit b 2^b
* switch fins for 15% or less of the leg at mid-swing at ss, where one fin is 11.1k in a pull-up
* and 7.3k in a pull-down (tables/gmid_nmos_lvt_ss.csv), so 0.126 and 0.0875 fins per LSB
.param fu_base={ceil(0.126*64*units)} fu0={ceil(0.126*1*units)} fu1={ceil(0.126*2*units)} fu2={ceil(0.126*4*units)} fu3={ceil(0.126*8*units)}
.param fu4={ceil(0.126*16*units)} fu5={ceil(0.126*32*units)} fu6={ceil(0.126*64*units)} fu7={ceil(0.126*128*units)}
.param fd_base={ceil(0.0875*64*units)} fd0={ceil(0.0875*1*units)} fd1={ceil(0.0875*2*units)} fd2={ceil(0.0875*4*units)} fd3={ceil(0.0875*8*units)}
.param fd4={ceil(0.0875*16*units)} fd5={ceil(0.0875*32*units)} fd6={ceil(0.0875*64*units)} fd7={ceil(0.0875*128*units)}

* pre-driver
x_pre vdd vss dm dmb dp dpb post en_base
+ en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ pup_base pup0 pup1 pup2 pup3 pup4 pup5 pup6 pup7
+ pdp_base pdp0 pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7
+ pun_base pun0 pun1 pun2 pun3 pun4 pun5 pun6 pun7
+ pdn_base pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7
+ tx_predrv fu_base={fu_base} fu0={fu0} fu1={fu1} fu2={fu2} fu3={fu3} fu4={fu4} fu5={fu5} fu6={fu6} fu7={fu7}
+ fd_base={fd_base} fd0={fd0} fd1={fd1} fd2={fd2} fd3={fd3} fd4={fd4} fd5={fd5} fd6={fd6} fd7={fd7}

* legs: the resistor takes the leg's share of 464k/(units*weight) at tt less the switch's
* incremental resistance there, 3.05k (pull-up) or 5.39k (pull-down) for one fin
* P pull-up
x_pup_base vs txp pup_base vss tx_drvleg fins={fu_base} r={464k/(64*units)-3.05k/fu_base} dvt={dvt_pup}
x_pup0 vs txp pup0 vss tx_drvleg fins={fu0} r={464k/(1*units)-3.05k/fu0} dvt={dvt_pup}
x_pup1 vs txp pup1 vss tx_drvleg fins={fu1} r={464k/(2*units)-3.05k/fu1} dvt={dvt_pup}
x_pup2 vs txp pup2 vss tx_drvleg fins={fu2} r={464k/(4*units)-3.05k/fu2} dvt={dvt_pup}
x_pup3 vs txp pup3 vss tx_drvleg fins={fu3} r={464k/(8*units)-3.05k/fu3} dvt={dvt_pup}
x_pup4 vs txp pup4 vss tx_drvleg fins={fu4} r={464k/(16*units)-3.05k/fu4} dvt={dvt_pup}
x_pup5 vs txp pup5 vss tx_drvleg fins={fu5} r={464k/(32*units)-3.05k/fu5} dvt={dvt_pup}
x_pup6 vs txp pup6 vss tx_drvleg fins={fu6} r={464k/(64*units)-3.05k/fu6} dvt={dvt_pup}
x_pup7 vs txp pup7 vss tx_drvleg fins={fu7} r={464k/(128*units)-3.05k/fu7} dvt={dvt_pup}
c_pup_base pup_base vss {0.15f*cscale*wl}
c_pup0 pup0 vss {0.15f*cscale*wl}
c_pup1 pup1 vss {0.15f*cscale*wl}
c_pup2 pup2 vss {0.15f*cscale*wl}
c_pup3 pup3 vss {0.15f*cscale*wl}
c_pup4 pup4 vss {0.15f*cscale*wl}
c_pup5 pup5 vss {0.15f*cscale*wl}
c_pup6 pup6 vss {0.15f*cscale*wl}
c_pup7 pup7 vss {0.15f*cscale*wl}
* P pull-down
x_pdp_base txp vss pdp_base vss tx_drvleg fins={fd_base} r={464k/(64*units)-5.39k/fd_base} dvt={dvt_pdp}
x_pdp0 txp vss pdp0 vss tx_drvleg fins={fd0} r={464k/(1*units)-5.39k/fd0} dvt={dvt_pdp}
x_pdp1 txp vss pdp1 vss tx_drvleg fins={fd1} r={464k/(2*units)-5.39k/fd1} dvt={dvt_pdp}
x_pdp2 txp vss pdp2 vss tx_drvleg fins={fd2} r={464k/(4*units)-5.39k/fd2} dvt={dvt_pdp}
x_pdp3 txp vss pdp3 vss tx_drvleg fins={fd3} r={464k/(8*units)-5.39k/fd3} dvt={dvt_pdp}
x_pdp4 txp vss pdp4 vss tx_drvleg fins={fd4} r={464k/(16*units)-5.39k/fd4} dvt={dvt_pdp}
x_pdp5 txp vss pdp5 vss tx_drvleg fins={fd5} r={464k/(32*units)-5.39k/fd5} dvt={dvt_pdp}
x_pdp6 txp vss pdp6 vss tx_drvleg fins={fd6} r={464k/(64*units)-5.39k/fd6} dvt={dvt_pdp}
x_pdp7 txp vss pdp7 vss tx_drvleg fins={fd7} r={464k/(128*units)-5.39k/fd7} dvt={dvt_pdp}
c_pdp_base pdp_base vss {0.15f*cscale*wl}
c_pdp0 pdp0 vss {0.15f*cscale*wl}
c_pdp1 pdp1 vss {0.15f*cscale*wl}
c_pdp2 pdp2 vss {0.15f*cscale*wl}
c_pdp3 pdp3 vss {0.15f*cscale*wl}
c_pdp4 pdp4 vss {0.15f*cscale*wl}
c_pdp5 pdp5 vss {0.15f*cscale*wl}
c_pdp6 pdp6 vss {0.15f*cscale*wl}
c_pdp7 pdp7 vss {0.15f*cscale*wl}
* N pull-up
x_pun_base vs txn pun_base vss tx_drvleg fins={fu_base} r={464k/(64*units)-3.05k/fu_base} dvt={dvt_pun}
x_pun0 vs txn pun0 vss tx_drvleg fins={fu0} r={464k/(1*units)-3.05k/fu0} dvt={dvt_pun}
x_pun1 vs txn pun1 vss tx_drvleg fins={fu1} r={464k/(2*units)-3.05k/fu1} dvt={dvt_pun}
x_pun2 vs txn pun2 vss tx_drvleg fins={fu2} r={464k/(4*units)-3.05k/fu2} dvt={dvt_pun}
x_pun3 vs txn pun3 vss tx_drvleg fins={fu3} r={464k/(8*units)-3.05k/fu3} dvt={dvt_pun}
x_pun4 vs txn pun4 vss tx_drvleg fins={fu4} r={464k/(16*units)-3.05k/fu4} dvt={dvt_pun}
x_pun5 vs txn pun5 vss tx_drvleg fins={fu5} r={464k/(32*units)-3.05k/fu5} dvt={dvt_pun}
x_pun6 vs txn pun6 vss tx_drvleg fins={fu6} r={464k/(64*units)-3.05k/fu6} dvt={dvt_pun}
x_pun7 vs txn pun7 vss tx_drvleg fins={fu7} r={464k/(128*units)-3.05k/fu7} dvt={dvt_pun}
c_pun_base pun_base vss {0.15f*cscale*wl}
c_pun0 pun0 vss {0.15f*cscale*wl}
c_pun1 pun1 vss {0.15f*cscale*wl}
c_pun2 pun2 vss {0.15f*cscale*wl}
c_pun3 pun3 vss {0.15f*cscale*wl}
c_pun4 pun4 vss {0.15f*cscale*wl}
c_pun5 pun5 vss {0.15f*cscale*wl}
c_pun6 pun6 vss {0.15f*cscale*wl}
c_pun7 pun7 vss {0.15f*cscale*wl}
* N pull-down
x_pdn_base txn vss pdn_base vss tx_drvleg fins={fd_base} r={464k/(64*units)-5.39k/fd_base} dvt={dvt_pdn}
x_pdn0 txn vss pdn0 vss tx_drvleg fins={fd0} r={464k/(1*units)-5.39k/fd0} dvt={dvt_pdn}
x_pdn1 txn vss pdn1 vss tx_drvleg fins={fd1} r={464k/(2*units)-5.39k/fd1} dvt={dvt_pdn}
x_pdn2 txn vss pdn2 vss tx_drvleg fins={fd2} r={464k/(4*units)-5.39k/fd2} dvt={dvt_pdn}
x_pdn3 txn vss pdn3 vss tx_drvleg fins={fd3} r={464k/(8*units)-5.39k/fd3} dvt={dvt_pdn}
x_pdn4 txn vss pdn4 vss tx_drvleg fins={fd4} r={464k/(16*units)-5.39k/fd4} dvt={dvt_pdn}
x_pdn5 txn vss pdn5 vss tx_drvleg fins={fd5} r={464k/(32*units)-5.39k/fd5} dvt={dvt_pdn}
x_pdn6 txn vss pdn6 vss tx_drvleg fins={fd6} r={464k/(64*units)-5.39k/fd6} dvt={dvt_pdn}
x_pdn7 txn vss pdn7 vss tx_drvleg fins={fd7} r={464k/(128*units)-5.39k/fd7} dvt={dvt_pdn}
c_pdn_base pdn_base vss {0.15f*cscale*wl}
c_pdn0 pdn0 vss {0.15f*cscale*wl}
c_pdn1 pdn1 vss {0.15f*cscale*wl}
c_pdn2 pdn2 vss {0.15f*cscale*wl}
c_pdn3 pdn3 vss {0.15f*cscale*wl}
c_pdn4 pdn4 vss {0.15f*cscale*wl}
c_pdn5 pdn5 vss {0.15f*cscale*wl}
c_pdn6 pdn6 vss {0.15f*cscale*wl}
c_pdn7 pdn7 vss {0.15f*cscale*wl}
.ends tx_drvseg

.subckt tx_drv vdd vs vss txp txn dm dmb dp dpb idle post0 post1 post2 post3 post4
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ dvt_pup=0 dvt_pdp=0 dvt_pun=0 dvt_pdn=0

* enables, high while the driver is active
nn_idle idle_b idle vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}  $ 6 fins: 16 enable gates and the base buffer
np_idle idle_b idle vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}  $ 8 fins: 16 enable gates and the base buffer
c_idle_b idle_b vss {0.15f*cscale*wl}
nn_en_base1 en_base_b idle_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ 4 fins: fan-out 4 (tables/fo4_ss.csv)
np_en_base1 en_base_b idle_b vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}  $ 6 fins: fan-out 4 (tables/fo4_ss.csv)
c_en_base_b en_base_b vss {0.15f*cscale*wl}
nn_en_base en_base en_base_b vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of the base legs settle in 0.2 ns on wake
np_en_base en_base en_base_b vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}  $ 24 fins: NAND enables of the base legs settle in 0.2 ns on wake
* the enable nets run past all six segments
c_en_base en_base vss {0.15f*cscale*wl} m=6
nn_en_pu0_b_c en_pu0_b pu0 en_pu0_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu0_b_i en_pu0_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu0_b_c en_pu0_b pu0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu0_b_i en_pu0_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu0 en_pu0 en_pu0_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu0 en_pu0 en_pu0_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu0_b_s en_pu0_b_s vss {0.15f*cscale*wl}
c_en_pu0_b en_pu0_b vss {0.15f*cscale*wl}
c_en_pu0 en_pu0 vss {0.15f*cscale*wl} m=6
nn_en_pu1_b_c en_pu1_b pu1 en_pu1_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu1_b_i en_pu1_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu1_b_c en_pu1_b pu1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu1_b_i en_pu1_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu1 en_pu1 en_pu1_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu1 en_pu1 en_pu1_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu1_b_s en_pu1_b_s vss {0.15f*cscale*wl}
c_en_pu1_b en_pu1_b vss {0.15f*cscale*wl}
c_en_pu1 en_pu1 vss {0.15f*cscale*wl} m=6
nn_en_pu2_b_c en_pu2_b pu2 en_pu2_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu2_b_i en_pu2_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu2_b_c en_pu2_b pu2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu2_b_i en_pu2_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu2 en_pu2 en_pu2_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu2 en_pu2 en_pu2_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu2_b_s en_pu2_b_s vss {0.15f*cscale*wl}
c_en_pu2_b en_pu2_b vss {0.15f*cscale*wl}
c_en_pu2 en_pu2 vss {0.15f*cscale*wl} m=6
nn_en_pu3_b_c en_pu3_b pu3 en_pu3_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu3_b_i en_pu3_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu3_b_c en_pu3_b pu3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu3_b_i en_pu3_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu3 en_pu3 en_pu3_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu3 en_pu3 en_pu3_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu3_b_s en_pu3_b_s vss {0.15f*cscale*wl}
c_en_pu3_b en_pu3_b vss {0.15f*cscale*wl}
c_en_pu3 en_pu3 vss {0.15f*cscale*wl} m=6
nn_en_pu4_b_c en_pu4_b pu4 en_pu4_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu4_b_i en_pu4_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu4_b_c en_pu4_b pu4 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu4_b_i en_pu4_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu4 en_pu4 en_pu4_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu4 en_pu4 en_pu4_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu4_b_s en_pu4_b_s vss {0.15f*cscale*wl}
c_en_pu4_b en_pu4_b vss {0.15f*cscale*wl}
c_en_pu4 en_pu4 vss {0.15f*cscale*wl} m=6
nn_en_pu5_b_c en_pu5_b pu5 en_pu5_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu5_b_i en_pu5_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu5_b_c en_pu5_b pu5 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu5_b_i en_pu5_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu5 en_pu5 en_pu5_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu5 en_pu5 en_pu5_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu5_b_s en_pu5_b_s vss {0.15f*cscale*wl}
c_en_pu5_b en_pu5_b vss {0.15f*cscale*wl}
c_en_pu5 en_pu5 vss {0.15f*cscale*wl} m=6
nn_en_pu6_b_c en_pu6_b pu6 en_pu6_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu6_b_i en_pu6_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu6_b_c en_pu6_b pu6 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu6_b_i en_pu6_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu6 en_pu6 en_pu6_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu6 en_pu6 en_pu6_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu6_b_s en_pu6_b_s vss {0.15f*cscale*wl}
c_en_pu6_b en_pu6_b vss {0.15f*cscale*wl}
c_en_pu6 en_pu6 vss {0.15f*cscale*wl} m=6
nn_en_pu7_b_c en_pu7_b pu7 en_pu7_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu7_b_i en_pu7_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu7_b_c en_pu7_b pu7 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pu7_b_i en_pu7_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pu7 en_pu7 en_pu7_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pu7 en_pu7 en_pu7_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pu7_b_s en_pu7_b_s vss {0.15f*cscale*wl}
c_en_pu7_b en_pu7_b vss {0.15f*cscale*wl}
c_en_pu7 en_pu7 vss {0.15f*cscale*wl} m=6
nn_en_pd0_b_c en_pd0_b pd0 en_pd0_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd0_b_i en_pd0_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd0_b_c en_pd0_b pd0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd0_b_i en_pd0_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd0 en_pd0 en_pd0_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd0 en_pd0 en_pd0_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd0_b_s en_pd0_b_s vss {0.15f*cscale*wl}
c_en_pd0_b en_pd0_b vss {0.15f*cscale*wl}
c_en_pd0 en_pd0 vss {0.15f*cscale*wl} m=6
nn_en_pd1_b_c en_pd1_b pd1 en_pd1_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd1_b_i en_pd1_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd1_b_c en_pd1_b pd1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd1_b_i en_pd1_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd1 en_pd1 en_pd1_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd1 en_pd1 en_pd1_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd1_b_s en_pd1_b_s vss {0.15f*cscale*wl}
c_en_pd1_b en_pd1_b vss {0.15f*cscale*wl}
c_en_pd1 en_pd1 vss {0.15f*cscale*wl} m=6
nn_en_pd2_b_c en_pd2_b pd2 en_pd2_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd2_b_i en_pd2_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd2_b_c en_pd2_b pd2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd2_b_i en_pd2_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd2 en_pd2 en_pd2_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd2 en_pd2 en_pd2_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd2_b_s en_pd2_b_s vss {0.15f*cscale*wl}
c_en_pd2_b en_pd2_b vss {0.15f*cscale*wl}
c_en_pd2 en_pd2 vss {0.15f*cscale*wl} m=6
nn_en_pd3_b_c en_pd3_b pd3 en_pd3_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd3_b_i en_pd3_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd3_b_c en_pd3_b pd3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd3_b_i en_pd3_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd3 en_pd3 en_pd3_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd3 en_pd3 en_pd3_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd3_b_s en_pd3_b_s vss {0.15f*cscale*wl}
c_en_pd3_b en_pd3_b vss {0.15f*cscale*wl}
c_en_pd3 en_pd3 vss {0.15f*cscale*wl} m=6
nn_en_pd4_b_c en_pd4_b pd4 en_pd4_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd4_b_i en_pd4_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd4_b_c en_pd4_b pd4 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd4_b_i en_pd4_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd4 en_pd4 en_pd4_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd4 en_pd4 en_pd4_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd4_b_s en_pd4_b_s vss {0.15f*cscale*wl}
c_en_pd4_b en_pd4_b vss {0.15f*cscale*wl}
c_en_pd4 en_pd4 vss {0.15f*cscale*wl} m=6
nn_en_pd5_b_c en_pd5_b pd5 en_pd5_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd5_b_i en_pd5_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd5_b_c en_pd5_b pd5 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd5_b_i en_pd5_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd5 en_pd5 en_pd5_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd5 en_pd5 en_pd5_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd5_b_s en_pd5_b_s vss {0.15f*cscale*wl}
c_en_pd5_b en_pd5_b vss {0.15f*cscale*wl}
c_en_pd5 en_pd5 vss {0.15f*cscale*wl} m=6
nn_en_pd6_b_c en_pd6_b pd6 en_pd6_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd6_b_i en_pd6_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd6_b_c en_pd6_b pd6 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd6_b_i en_pd6_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd6 en_pd6 en_pd6_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd6 en_pd6 en_pd6_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd6_b_s en_pd6_b_s vss {0.15f*cscale*wl}
c_en_pd6_b en_pd6_b vss {0.15f*cscale*wl}
c_en_pd6 en_pd6 vss {0.15f*cscale*wl} m=6
nn_en_pd7_b_c en_pd7_b pd7 en_pd7_b_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd7_b_i en_pd7_b_s idle_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd7_b_c en_pd7_b pd7 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
np_en_pd7_b_i en_pd7_b idle_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ 2 fins: static
nn_en_pd7 en_pd7 en_pd7_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}  $ 12 fins: NAND enables of its legs settle in 0.2 ns on wake
np_en_pd7 en_pd7 en_pd7_b vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}  $ 16 fins: NAND enables of its legs settle in 0.2 ns on wake
c_en_pd7_b_s en_pd7_b_s vss {0.15f*cscale*wl}
c_en_pd7_b en_pd7_b vss {0.15f*cscale*wl}
c_en_pd7 en_pd7 vss {0.15f*cscale*wl} m=6

* idle keeper, a weak leg pair on each pad that holds it near vs/2 while every leg is off
x_keep_pup vs txp idle vss tx_drvleg fins=12 r=4.3k  $ 12 fins, 4.7k: 36 uA at ss, twenty times the 1.7 uA that the off legs of a pad leak (1820 pull-down fins at 0.95 nA, tables/gmid_nmos_lvt_ss.csv)
x_keep_pdp txp vss idle vss tx_drvleg fins=9 r=4.4k  $ 9 fins, 4.7k: 36 uA at ss, twenty times the 1.7 uA that the off legs of a pad leak (1820 pull-down fins at 0.95 nA, tables/gmid_nmos_lvt_ss.csv)
x_keep_pun vs txn idle vss tx_drvleg fins=12 r=4.3k  $ 12 fins, 4.7k: 36 uA at ss, twenty times the 1.7 uA that the off legs of a pad leak (1820 pull-down fins at 0.95 nA, tables/gmid_nmos_lvt_ss.csv)
x_keep_pdn txn vss idle vss tx_drvleg fins=9 r=4.4k  $ 9 fins, 4.7k: 36 uA at ss, twenty times the 1.7 uA that the off legs of a pad leak (1820 pull-down fins at 0.95 nA, tables/gmid_nmos_lvt_ss.csv)

* segments: main (41 units) and post (1, 2, 4, 8 and 8 units)
x_main vdd vs vss txp txn dm dmb dp dpb vss en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ tx_drvseg units=41 dvt_pup={dvt_pup} dvt_pdp={dvt_pdp} dvt_pun={dvt_pun} dvt_pdn={dvt_pdn}
x_post0 vdd vs vss txp txn dm dmb dp dpb post0 en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ tx_drvseg units=1 dvt_pup={dvt_pup} dvt_pdp={dvt_pdp} dvt_pun={dvt_pun} dvt_pdn={dvt_pdn}
x_post1 vdd vs vss txp txn dm dmb dp dpb post1 en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ tx_drvseg units=2 dvt_pup={dvt_pup} dvt_pdp={dvt_pdp} dvt_pun={dvt_pun} dvt_pdn={dvt_pdn}
x_post2 vdd vs vss txp txn dm dmb dp dpb post2 en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ tx_drvseg units=4 dvt_pup={dvt_pup} dvt_pdp={dvt_pdp} dvt_pun={dvt_pun} dvt_pdn={dvt_pdn}
x_post3 vdd vs vss txp txn dm dmb dp dpb post3 en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ tx_drvseg units=8 dvt_pup={dvt_pup} dvt_pdp={dvt_pdp} dvt_pun={dvt_pun} dvt_pdn={dvt_pdn}
x_post4 vdd vs vss txp txn dm dmb dp dpb post4 en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ tx_drvseg units=8 dvt_pup={dvt_pup} dvt_pdp={dvt_pdp} dvt_pun={dvt_pun} dvt_pdn={dvt_pdn}
.ends tx_drv
