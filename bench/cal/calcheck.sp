calcheck: replica and comparator deciding as the logic drives them

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include kitcells.sp

* supplies ramp from zero, because the replica's operating point is slow to find
.options method=gear

vdd vdd 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})
vbench bench 0 pwl(0 0 50p {vdd})

* ck500 rises at 2 ns + k 2 ns; the comparator decides while it is low
vck ck_src 0 pulse({vdd} 0 1n 10p 10p 990p 2n)
xbck 0 bench ck_src ck BUFx4_ASAP7_75t_L

* controls from the logic, launched 30 ps after the rising edge of their cycle
@CONTROLS@

xrep vdd vs 0 zq ri rep_out rep_tap rep_en rep_mode
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu_half
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd_half tx_replica
xcmp vdd 0 rep_out rep_tap ck cmp_en cmp_swap out tx_cmp
xflop 0 bench ck out qn DFFHQNx1_ASAP7_75t_L

* external resistor, a bench part of exactly 50 ohm, and the zq pad
rext zq 0 50
xpad zq 0 tx_pad

.control
tran 1p @TSTOP@ 0 5p uic
let tend = time[length(time)-1]
echo "tran_end = $&tend"
let ck = v(ck)
let qn = v(qn)
let zq = v(zq)
let ri = v(ri)
let tap = v(xrep.tap)
set wr_singlescale
set wr_vecnames
wrdata calcheck.txt ck qn zq ri tap
.endc
.end
