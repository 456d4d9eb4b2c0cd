skew: main tap against post tap, every post segment selected

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include @CELLS@/tx_drv.sp
.include @CELLS@/tx_drvseg.sp
.include @CELLS@/tx_predrv.sp
.include kitcells.sp

.options method=gear

vdd vdd 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})
vbench bench 0 pwl(0 0 50p {vdd})

* main and post data, each edge alone with the other tap low and high, through kit buffers
vdata_m data_m 0 pwl(@PWL_M@)
vdata_mb data_mb 0 pwl(@PWL_MB@)
vdata_p data_p 0 pwl(@PWL_P@)
vdata_pb data_pb 0 pwl(@PWL_PB@)
xbuf_dm 0 bench data_m dm BUFx4_ASAP7_75t_L
xbuf_dmb 0 bench data_mb dmb BUFx4_ASAP7_75t_L
xbuf_dp 0 bench data_p dp BUFx4_ASAP7_75t_L
xbuf_dpb 0 bench data_pb dpb BUFx4_ASAP7_75t_L

* the serial nets run past 64 pre-driver inputs
cw_dm dm 0 {64*0.15f*cscale*wl}
cw_dmb dmb 0 {64*0.15f*cscale*wl}
cw_dp dp 0 {64*0.15f*cscale*wl}
cw_dpb dpb 0 {64*0.15f*cscale*wl}

* post code 23
xdrv vdd vs 0 txp txn dm dmb dp dpb 0 vdd vdd vdd vdd vdd
+ @PU@
+ @PD@ tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rload txp txn 100

.control
save v(txp) v(txn) v(dm) v(dmb) v(dp) v(dpb) @SAVES@
tran 0.5p @TSTOP@ 0 1p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let vdiff = v(txp) - v(txn)
let in_main = v(dm) - v(dmb)
let in_post = v(dp) - v(dpb)
@GATES@
set wr_singlescale
set wr_vecnames
wrdata skew.txt vdiff in_main in_post @GATENAMES@
.endc
.end
