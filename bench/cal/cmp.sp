comparator: one decision a ck500 cycle on a list of input levels

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include kitcells.sp

* Supplies ramp from power-up (uic) under the trapezoidal rule, as in calibration: at ss (-40 C)
* the operating point of a staircase failed with the inputs near balance, and at ff (-40 C,
* rscale 1.2) a staircase stopped on a collapsed step.
.options method=trap
vcmp vddc 0 pwl(0 0 50p {vdd})
vbench bench 0 pwl(0 0 50p {vdd})

* ck500 falls at 1 ns + k 2 ns to start decision k, which the flop samples at the next rising edge
vck ck_src 0 pulse({vdd} 0 1n 10p 10p 990p 2n)
xbck 0 bench ck_src ck BUFx4_ASAP7_75t_L
xben 0 bench bench en BUFx4_ASAP7_75t_L
vswap swap_src 0 @SWAP@
xbswap 0 bench swap_src swap BUFx4_ASAP7_75t_L

* level k between the inputs from 20 ps after rising edge k, about vs/2; each input through the
* source resistance of the replica's outputs
vinp inp_src 0 pwl(@PWL_P@)
vinm inm_src 0 pwl(@PWL_M@)
rinp inp_src inp 5.5k
rinm inm_src inm 5.5k

xcmp vddc 0 inp inm ck en swap out tx_cmp dvt_in=@DVT_IN@ dvt_load=@DVT_LOAD@

* the logic's flop
xflop 0 bench ck out qn DFFHQNx1_ASAP7_75t_L

* bench wires
cw_ck ck 0 {0.15f*cscale*wl}
cw_en en 0 {0.15f*cscale*wl}
cw_swap swap 0 {0.15f*cscale*wl}
cw_inp inp 0 {0.15f*cscale*wl}
cw_inm inm 0 {0.15f*cscale*wl}
cw_out out 0 {0.15f*cscale*wl}
cw_qn qn 0 {0.15f*cscale*wl}

.control
tran 1p @TSTOP@ 0 5p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let ck = v(ck)
let qn = v(qn)
let o1 = v(xcmp.o1)
let o2 = v(xcmp.o2)
let icmp = i(vcmp)
set wr_singlescale
set wr_vecnames
wrdata cmp.txt ck qn o1 o2 icmp
.endc
.end
