replica: current of every leg against its node voltage, @MODE@ calibration

.include @RULES@
.include @HEADER@
.include @NETLIST@
.include nodesets.sp

* a sweep step may need more than the default 50 iterations at -40 C
.options itl2=500

vdd vdd 0 {vdd}
vvs vs 0 {vs}
vmode mode 0 @MODE_LEVEL@

* every leg of the mode on; PU2's half leg is held off inside the cell
xrep vdd vs 0 zq ri rep_out rep_tap vdd mode
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd tx_replica@OFFSETS@

* the node of each group forced from 0 to vs
vzq zq 0 0
vri ri 0 0

.control
save @SAVES@ v(xrep.tap) v(vs)
dc @SOURCE@ 0 @VS@ @STEP@
@LETS@
let tap = v(xrep.tap)
let vs = v(vs)
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ @NAMES@ tap vs
.endc
.end
