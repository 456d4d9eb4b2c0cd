replica: the driver's whole pull-up and pull-down at equal codes

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include @CELLS@/tx_drv.sp
.include @CELLS@/tx_drvseg.sp
.include @CELLS@/tx_predrv.sp
.include kitcells.sp

* supplies ramp in a transient, because the driver's operating point is slow to find; a 10 ps step
* ceiling stopped at dm with a collapsed time step
.options method=gear

vdd vdd 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})
vbench bench 0 pwl(0 0 50p {vdd})

* data 1: P pull-up and N pull-down on, FFE off
vdata data 0 pwl(0 0 50p {vdd})
vdatab datab 0 0
xbuf_dm 0 bench data dm BUFx4_ASAP7_75t_L
xbuf_dmb 0 bench datab dmb BUFx4_ASAP7_75t_L
xbuf_dp 0 bench data dp BUFx4_ASAP7_75t_L
xbuf_dpb 0 bench datab dpb BUFx4_ASAP7_75t_L

* the serial nets run past 64 pre-driver inputs
cw_dm dm 0 {0.15f*cscale*wl} m=64
cw_dmb dmb 0 {0.15f*cscale*wl} m=64
cw_dp dp 0 {0.15f*cscale*wl} m=64
cw_dpb dpb 0 {0.15f*cscale*wl} m=64

* the code of each window on the pull-up and pull-down bits alike
@CODES@

xdrv vdd vs 0 txp txn dm dmb dp dpb 0 0 0 0 0 0
+ c0 c1 c2 c3 c4 c5 c6 c7
+ c0 c1 c2 c3 c4 c5 c6 c7 tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad

* both pads forced through 1 ohm to vs/2-10m, vs/2 and vs/2+10m in each window
vforce force 0 pwl(@FORCE@)
rforcep force forcep 1
viforcep forcep txp 0
rforcen force forcen 1
viforcen forcen txn 0

.control
tran 1p @TSTOP@ 0 5p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let v_txp = v(txp)
let v_txn = v(txn)
let i_up = -i(viforcep)
let i_down = i(viforcen)
set wr_singlescale
set wr_vecnames
wrdata track.txt v_txp v_txn i_up i_down
.endc
.end
