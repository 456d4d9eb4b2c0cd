* transmitter slice: clock buffers, main and post serialiser taps, driver, pads and vs bypass
.subckt tx_slice vddck vddser vdd vs vss
+ dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 idle post0 post1 post2 post3 post4
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 txp txn

* clocks
xckbuf vddck vss ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 tx_ckbuf

* main tap and post tap
xmain vddser vss vddser dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 sm smb tx_sertap
xpost vddser vss vddser dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 sp spb tx_sertap

* driver and pads
xdrv vdd vs vss txp txn sm smb sp spb idle post0 post1 post2 post3 post4
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 tx_drv
xpadp txp vss tx_pad
xpadn txn vss tx_pad

* vs bypass
cbypass vs vss {200p*cscale}

* clock nets between blocks: each 2 GHz net runs past two latch-muxes in each tap, each window
* pulse past the 4:1 mux of each tap
cw_ck2i_t ck2i_t vss {0.15f*cscale*wl} m=4
cw_ck2i_c ck2i_c vss {0.15f*cscale*wl} m=4
cw_ck2q_t ck2q_t vss {0.15f*cscale*wl} m=4
cw_ck2q_c ck2q_c vss {0.15f*cscale*wl} m=4
cw_win0 win0 vss {0.15f*cscale*wl} m=2
cw_win1 win1 vss {0.15f*cscale*wl} m=2
cw_win2 win2 vss {0.15f*cscale*wl} m=2
cw_win3 win3 vss {0.15f*cscale*wl} m=2

* the serial nets run past all 64 pre-driver units
cw_sm sm vss {0.15f*cscale*wl} m=64
cw_smb smb vss {0.15f*cscale*wl} m=64
cw_sp sp vss {0.15f*cscale*wl} m=64
cw_spb spb vss {0.15f*cscale*wl} m=64
.ends tx_slice
