drvtrim: pull-up and pull-down impedance at mid-swing

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include @CELLS@/tx_drv.sp
.include @CELLS@/tx_drvseg.sp
.include @CELLS@/tx_predrv.sp
.include kitcells.sp

* the supplies ramp up in a transient, and the pads are stepped through vs/2-10m, vs/2 and vs/2+10m,
* each level held 400 ps before it is sampled, so that the inner nodes of the weak trim legs settle.
* With a 10 ps step ceiling the run stopped at ff (-40 C) with a collapsed time step at dm.
.options method=gear

vdd vdd 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})
vbench bench 0 pwl(0 0 50p {vdd})

* data 1 (P pull-up, N pull-down on), then 0 from 1650p
vdata data 0 pwl(0 0 50p {vdd} 1650p {vdd} 1660p 0)
vdatab datab 0 pwl(0 0 1650p 0 1660p {vdd})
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

* pads forced through 1 ohm, so the pad voltage is read at the pad
vforce force 0 pwl(0 0 50p {vs/2-10m} 800p {vs/2-10m} 805p {vs/2} 1210p {vs/2} 1215p {vs/2+10m}
+ 1620p {vs/2+10m} 1625p {vs/2-10m} 2100p {vs/2-10m} 2105p {vs/2} 2510p {vs/2} 2515p {vs/2+10m})
rforcep force forcep 1
viforcep forcep txp 0
rforcen force forcen 1
viforcen forcen txn 0

.control
tran 1p 2920p 0 5p uic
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
