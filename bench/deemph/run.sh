#!/usr/bin/env bash
# De-emphasis at mid-bit over post codes 0 to 23, in one run whose post code steps up one code
# a pattern window. Command bench "deemph" of signoff/tx.toml.
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VS:?}" "${SIGNOFF_CORNER:?}"
root=$PWD
work=$SIGNOFF_DIR
meas=$root/build/bin/tx_drvmeas
make -s --no-print-directory build/bin/tx_drvmeas >&2
source "$root/bench/lib/drvfeed.sh"
source "$root/bench/lib/cpu.sh"

drive_codes
echo "# codes from $codes_source"
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"

# Each window is one period of the pattern at one post code. The code steps at the window's
# start, three bits before the rising change, so the bits before it show the step settled.
window=000111111000000
first_code=0
last_code=23
lead_in=1
data_start=100e-12
windows=$(( last_code - first_code + 1 + lead_in ))
window_time=$(awk -v n=${#window} -v u=$ui 'BEGIN { printf "%.6g", n * u }')
start=$(awk -v s=$data_start -v l=$lead_in -v w="$window_time" 'BEGIN { printf "%.6g", s + l * w }')
tstop=$(awk -v s=$data_start -v n=$windows -v w="$window_time" -v u=$ui 'BEGIN { printf "%.6g", s + n * w + 2 * u }')

# post0 to post4 through kit buffers, stepping at each window's start
post_pwl() {
  local bit=$1 w code level last=-1 t out=""
  for ((w = 0; w < windows; w++)); do
    code=$(( w < lead_in ? first_code : first_code + w - lead_in ))
    level=$(post_bits $code | cut -d' ' -f$((bit + 1)))
    [ "$level" = "$last" ] && continue
    if [ "$last" = -1 ]; then
      out="0 $([ "$level" = 1 ] && echo "{vdd}" || echo 0)"
    else
      t=$(awk -v s=$data_start -v w=$w -v l="$window_time" 'BEGIN { printf "%.6g", (s + w * l) * 1e12 }')
      out+=" ${t}p $([ "$last" = 1 ] && echo "{vdd}" || echo 0)"
      out+=" $(awk -v t="$t" 'BEGIN { printf "%.6g", t + 10 }')p $([ "$level" = 1 ] && echo "{vdd}" || echo 0)"
    fi
    last=$level
  done
  echo "$out"
}

# the bench inductor starts at the mean Vs current of the first code; two changes a window
ivs=$(mean_vs_current $first_code "$(awk -v n=${#window} 'BEGIN { print 2 / n }')")

kit_cells "$work"
cat > "$work/deemph.sp" <<DECK
deemph: post codes $first_code to $last_code, corner $SIGNOFF_CORNER, pu $pu_code, pd $pd_code
$(fill_common)

* supplies ramp from power-up (uic): the driver's operating point takes thousands of Newton iterations
.options method=gear
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})

* vs through the bench's 1 nH and 0.2 ohm onto the slice's bypass
vsb vsb 0 {vs}
lvs vsb vsl 1n ic=$ivs
rvs vsl vs 0.2
cbypass vs 0 {200p*cscale}
.ic v(vs)={vs}

* main data and the previous bit
vsrc_sm src_sm 0 pwl($(pattern_pwl $window $data_start $windows 0 0))
vsrc_smb src_smb 0 pwl($(pattern_pwl $window $data_start $windows 0 1))
vsrc_sp src_sp 0 pwl($(pattern_pwl $window $data_start $windows $ui 0))
vsrc_spb src_spb 0 pwl($(pattern_pwl $window $data_start $windows $ui 1))
$(serial_inputs)

$(for bit in 0 1 2 3 4; do
  echo "vsrc_post$bit src_post$bit 0 pwl($(post_pwl $bit))"
  echo "xbuf_post$bit 0 vddb src_post$bit post$bit BUFx4_ASAP7_75t_L"
done)

xdrv vdd vs 0 txp txn sm smb sp spb 0 post0 post1 post2 post3 post4
+$(rail_bits "$pu_code" 8)
+$(rail_bits "$pd_code" 8) tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rload txp txn 100

.control
save v(txp) v(txn) v(vs)
tran 0.5p $tstop 0 2p uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let vdiff = v(txp) - v(txn)
let vs = v(vs)
set wr_singlescale
set wr_vecnames
wrdata deemph.txt vdiff vs
.endc
.end
DECK

"$root/bench/lib/ngspice.sh" "$work" deemph.sp "$tstop" >&2
"$meas" deemph --wave "$work/deemph.txt" --column vdiff --pattern $window --start "$start" --ui $ui \
  --codes $first_code-$last_code
bench_cpu
