swing: static levels and edges into 100 ohm, FFE off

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

* data 1, 0 from 700p, 1 from 1400p
vdata data 0 pwl(0 0 50p {vdd} 700p {vdd} 710p 0 1400p 0 1410p {vdd})
vdatab datab 0 pwl(0 0 700p 0 710p {vdd} 1400p {vdd} 1410p 0)
xbuf_dm 0 bench data dm BUFx4_ASAP7_75t_L
xbuf_dmb 0 bench datab dmb BUFx4_ASAP7_75t_L
xbuf_dp 0 bench data dp BUFx4_ASAP7_75t_L
xbuf_dpb 0 bench datab dpb BUFx4_ASAP7_75t_L

* the serial nets run past 64 pre-driver inputs
cw_dm dm 0 {64*0.15f*cscale*wl}
cw_dmb dmb 0 {64*0.15f*cscale*wl}
cw_dp dp 0 {64*0.15f*cscale*wl}
cw_dpb dpb 0 {64*0.15f*cscale*wl}

xdrv vdd vs 0 txp txn dm dmb dp dpb 0 0 0 0 0 0
+ @PU@
+ @PD@ tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rload txp txn 100

.control
tran 0.5p 2100p 0 2p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let vdiff = v(txp) - v(txn)
set wr_singlescale
set wr_vecnames
wrdata swing.txt vdiff
.endc
.end
