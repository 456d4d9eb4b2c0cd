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
