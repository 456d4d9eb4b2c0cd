drvtrim: pattern through the pre-driver into 100 ohm with pads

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

* current and previous bit, true and complement, through kit buffers
vdata_m data_m 0 pwl(@PWL_M@)
vdata_mb data_mb 0 pwl(@PWL_MB@)
vdata_p data_p 0 pwl(@PWL_P@)
vdata_pb data_pb 0 pwl(@PWL_PB@)
xbuf_dm 0 bench data_m buf_dm BUFx4_ASAP7_75t_L
xbuf_dmb 0 bench data_mb buf_dmb BUFx4_ASAP7_75t_L
xbuf_dp 0 bench data_p buf_dp BUFx4_ASAP7_75t_L
xbuf_dpb 0 bench data_pb buf_dpb BUFx4_ASAP7_75t_L
* the serial nets run past 64 pre-driver inputs; their wire is outside the input current
cw_dm buf_dm 0 {64*0.15f*cscale*wl}
cw_dmb buf_dmb 0 {64*0.15f*cscale*wl}
cw_dp buf_dp 0 {64*0.15f*cscale*wl}
cw_dpb buf_dpb 0 {64*0.15f*cscale*wl}
vidm buf_dm dm 0
vidmb buf_dmb dmb 0
vidp buf_dp dp 0
vidpb buf_dpb dpb 0

xdrv vdd vs 0 txp txn dm dmb dp dpb 0 @POST@
+ @PU@
+ @PD@ tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rload txp txn 100

.control
save v(txp) v(txn) v(dm) v(dmb) v(dp) v(dpb) i(vidm) i(vidmb) i(vidp) i(vidpb) i(vdd) i(vvs) @SAVES@
tran 0.5p @TSTOP@ 0 2p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let vdiff = v(txp) - v(txn)
let v_dm = v(dm)
let v_dmb = v(dmb)
let v_dp = v(dp)
let v_dpb = v(dpb)
let i_dm = i(vidm)
let i_dmb = i(vidmb)
let i_dp = i(vidp)
let i_dpb = i(vidpb)
@GATES@
set wr_singlescale
set wr_vecnames
wrdata tran.txt vdiff v_dm v_dmb v_dp v_dpb i_dm i_dmb i_dp i_dpb i(vdd) i(vvs) @GATENAMES@
.endc
.end
