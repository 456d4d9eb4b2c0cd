serialiser timing, switched capacitance of the driver's serial inputs
.include @ROOT@/bench/lib/rules.sp
.include @HEADER@
.include @NETLIST@
.include kitcells.sp

* one rise and one fall on each serial input through kit buffers, the post inputs one UI after the main
vbench vddb 0 {vdd}
vsdm sdm 0 pwl(0 0 395p 0 405p {vdd} 595p {vdd} 605p 0)
vsdmb sdmb 0 pwl(0 {vdd} 395p {vdd} 405p 0 595p 0 605p {vdd})
vsdp sdp 0 pwl(0 0 457.5p 0 467.5p {vdd} 657.5p {vdd} 667.5p 0)
vsdpb sdpb 0 pwl(0 {vdd} 457.5p {vdd} 467.5p 0 657.5p 0 667.5p {vdd})
xbdm 0 vddb sdm bdm BUFx4_ASAP7_75t_L
xbdmb 0 vddb sdmb bdmb BUFx4_ASAP7_75t_L
xbdp 0 vddb sdp bdp BUFx4_ASAP7_75t_L
xbdpb 0 vddb sdpb bdpb BUFx4_ASAP7_75t_L
vidm bdm dm 0
vidmb bdmb dmb 0
vidp bdp dp 0
vidpb bdpb dpb 0

* the driver
@LOAD@

.options abstol=1e-11

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p @TSTOP@ uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
wrdata wave.txt v(dm) v(dmb) v(dp) v(dpb) i(vidm) i(vidmb) i(vidp) i(vidpb)
.endc
.end
