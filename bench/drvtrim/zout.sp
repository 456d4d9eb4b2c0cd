drvtrim: pull-up and pull-down impedance at mid-swing

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include @CELLS@/tx_drv.sp
.include kitcells.sp

* the driver's operating point takes over 2000 Newton iterations, so the supplies ramp up in a
* transient and the pads are stepped through vs/2-10m, vs/2 and vs/2+10m once the enables settle
.options method=gear

vdd vdd 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})
vbench bench 0 pwl(0 0 50p {vdd})

* data 1 (P pull-up, N pull-down on), then 0 from 940p
vdata data 0 pwl(0 0 50p {vdd} 940p {vdd} 950p 0)
vdatab datab 0 pwl(0 0 940p 0 950p {vdd})
xbuf_dm 0 bench data dm BUFx4_ASAP7_75t_L
xbuf_dmb 0 bench datab dmb BUFx4_ASAP7_75t_L
xbuf_dp 0 bench data dp BUFx4_ASAP7_75t_L
xbuf_dpb 0 bench datab dpb BUFx4_ASAP7_75t_L

xdrv vdd vs 0 txp txn dm dmb dp dpb 0 0 0 0 0 0
+ @PU@
+ @PD@ tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad

* pads forced through 1 ohm, so the pad voltage is read at the pad; the inner nodes of the
* small trim legs that have just turned off settle through their resistors for about 100 ps
vforce force 0 pwl(0 0 50p {vs/2-10m} 800p {vs/2-10m} 805p {vs/2} 865p {vs/2} 870p {vs/2+10m}
+ 940p {vs/2+10m} 945p {vs/2-10m} 1700p {vs/2-10m} 1705p {vs/2} 1765p {vs/2} 1770p {vs/2+10m})
rforcep force forcep 1
viforcep forcep txp 0
rforcen force forcen 1
viforcen forcen txn 0

.control
tran 1p 1840p 0 10p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let vs = v(vs)
let v_txp = v(txp)
let v_txn = v(txn)
let i_txp = -i(viforcep)
let i_txn = -i(viforcen)
@MIDS@
set wr_singlescale
set wr_vecnames
wrdata zout.txt vs v_txp v_txn i_txp i_txn @MIDNAMES@
.endc
.end
