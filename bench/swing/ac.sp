swing: the driver's own capacitance on each pad, data 1

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include @CELLS@/tx_drv.sp
.include @CELLS@/tx_drvseg.sp
.include @CELLS@/tx_predrv.sp
.include kitcells.sp

* 1 Gohm from every node to ground: without it the operating point failed through gmin and source
* stepping at ss (-40 C) and at ff (rscale and cscale 1.2). It adds 1 nS to a pad that is held by
* a source, and nothing to the imaginary current that is read.
.options rshunt=1e9

vdd vdd 0 {vdd}
vvs vs 0 {vs}
vbench bench 0 {vdd}

* data 1: the P pull-up and the N pull-down on
vdata data 0 {vdd}
vdatab datab 0 0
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

* each pad held at its level into 100 ohm (3/4 and 1/4 of vs), without the pad capacitor
vpadp txp 0 dc {0.75*vs} ac 1
vpadn txn 0 dc {0.25*vs} ac 1

.control
ac lin 3 5e9 7e9
let pullup_im = imag(-i(vpadp))
let pulldown_im = imag(-i(vpadn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt pullup_im pulldown_im
.endc
.end
