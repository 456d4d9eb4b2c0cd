serialiser edges, ck4 offset @OFFSET@ s, data launch @LAUNCH@ s
.include @ROOT@/bench/lib/rules.sp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tx_sertap.sp
.include kitcells.sp
.include @ROOT@/bench/lib/clocks.sp

* supplies
vbench vddb 0 {vdd}
vckbuf vddck 0 {vdd}
vlmux vddl 0 {vdd}
vmux vddm 0 {vdd}
vdrv vddd 0 {vdd}

* clocks
xclocks vddb 0 ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 bench_clocks start=@START@ ck4offset=@OFFSET@
xckbuf vddck 0 ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 tx_ckbuf

* clock nets to the taps, loaded as in tx_slice
cwck2i_t ck2i_t 0 {0.15f*cscale*wl} m=4
cwck2i_c ck2i_c 0 {0.15f*cscale*wl} m=4
cwck2q_t ck2q_t 0 {0.15f*cscale*wl} m=4
cwck2q_c ck2q_c 0 {0.15f*cscale*wl} m=4
cwwin0 win0 0 {0.15f*cscale*wl} m=2
cwwin1 win1 0 {0.15f*cscale*wl} m=2
cwwin2 win2 0 {0.15f*cscale*wl} m=2
cwwin3 win3 0 {0.15f*cscale*wl} m=2

* data words
@DATA@

* taps
xmain vddl 0 vddm dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 dm dmb tx_sertap
xpost vddl 0 vddm dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ ck2i_t ck2i_c ck2q_t ck2q_c win0 win1 win2 win3 dp dpb tx_sertap

* serial nets, each past the 64 pre-driver units as in tx_slice
cwdm dm 0 {0.15f*cscale*wl} m=64
cwdmb dmb 0 {0.15f*cscale*wl} m=64
cwdp dp 0 {0.15f*cscale*wl} m=64
cwdpb dpb 0 {0.15f*cscale*wl} m=64

* The serial nets' next stage: the driver's select stages, as many to each segment as tx_drvseg
* gives it, with their data nets' wire, at post code 0. The leg gates behind them are left out,
* because with them no figure moved by more than 0.07 ps, at four times the CPU (runs/seredge_load_tt.txt).
.subckt seredge_select vdd vss dm dmb dp dpb units=1
x_sel vdd vss dm dmb dp dpb vss dt dc tx_ffesel mult={selstages(units)}
c_dt dt vss {2*0.15f*cscale*wl} m={selstages(units)}
c_dc dc vss {2*0.15f*cscale*wl} m={selstages(units)}
.ends seredge_select
xsel_main vddd 0 dm dmb dp dpb seredge_select units=41
xsel_post0 vddd 0 dm dmb dp dpb seredge_select units=1
xsel_post1 vddd 0 dm dmb dp dpb seredge_select units=2
xsel_post2 vddd 0 dm dmb dp dpb seredge_select units=4
xsel_post3 vddd 0 dm dmb dp dpb seredge_select units=8
xsel_post4 vddd 0 dm dmb dp dpb seredge_select units=8

* solver settings of bench/lib/solver.sh; the run starts from zero bias with uic because the latch
* loops stall the operating point
@OPTIONS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p @TSTOP@ 0 @STEP@ uic
rusage all
let tend = time[length(time)-1]
echo "tran_end = $&tend"
* ideal window k, phase k and phase k+3 both high at the clock buffer's inputs
let ideal_win0 = (v(ck4p0) + v(ck4p270) - abs(v(ck4p0) - v(ck4p270))) / 2
let ideal_win1 = (v(ck4p90) + v(ck4p0) - abs(v(ck4p90) - v(ck4p0))) / 2
let ideal_win2 = (v(ck4p180) + v(ck4p90) - abs(v(ck4p180) - v(ck4p90))) / 2
let ideal_win3 = (v(ck4p270) + v(ck4p180) - abs(v(ck4p270) - v(ck4p180))) / 2
wrdata wave.txt v(dm) v(dmb) v(dp) v(dpb) v(ck2i) v(ck2q) v(ck4p0) v(ck4p90) v(ck4p180) v(ck4p270)
+ v(ck2i_t) v(ck2i_c) v(ck2q_t) v(ck2q_c) v(win0) v(win1) v(win2) v(win3)
+ ideal_win0 ideal_win1 ideal_win2 ideal_win3
.endc
.end
