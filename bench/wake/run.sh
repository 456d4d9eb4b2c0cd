#!/usr/bin/env bash
# Wake from electrical idle with the codes held and data running, and the pads' common-mode offset
# while idle. Command bench "wake" of signoff/tx.toml.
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
times > "$work/times_codes.txt"
echo "# codes from $codes_source"
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"

# the largest post code draws the largest Vs current step on wake and has the smallest settled bits
post_code=23
echo "post_code = $post_code"

# Two runs, each from power-up (uic). The first holds idle, from the pads at vs/2 and the bypass at
# vs, and gives the pads' idle offset with data running once the keeper has settled them. The second
# starts with the pads, the bypass and the bench inductor where the first left them, and wakes. A
# transient from the operating point stopped on a collapsed time step at the wake at ss, and the
# operating point itself failed at ss (-40 C).
pattern=111101011001000
data_start=100e-12
horizon=4e-9
period=$(awk -v n=${#pattern} -v u=$ui 'BEGIN { printf "%.6g", n * u }')

# Power-up leaves the pads up to 70 mV below vs/2, and the keeper settles their common mode with a
# time constant of about 1 ns (2.35 kohm on 0.4 pF). The offset is read after eight of those, over
# one period of the Vs network's 356 MHz ring. The data hold their first bit until 1 ns before the
# window and run from there to its end.
idle_from=8e-9
idle_stop=10.8e-9
idle_data_start=7e-9
idle_periods=$(awk -v s=$idle_data_start -v e=$idle_stop -v p="$period" \
  'BEGIN { n = int((e - s) / p); if (s + n * p < e) ++n; print n + 1 }')

# Step ceilings. The settle and the offset need no fine steps: 5 ps in place of 2 ps moved the
# wake's settling by 1.0 ps at ss and 0.6 ps at ss (-40 C), and 10 or 20 ps in the idle run moved
# the offset by under 3 uV. At ss (-40 C) a 20 ps ceiling stopped the idle run in the supply ramp,
# and 10 ps the wake run 0.5 ns after the wake, each with a collapsed step.
idle_ceiling=10p
wake_ceiling=5p

# six bits of idle after power-up; the final period starts at least the horizon after the wake
wake_at=$(awk -v s=$data_start -v u=$ui 'BEGIN { printf "%.6g", s + 6 * u + 0.5e-12 }')
periods=$(awk -v s=$data_start -v w="$wake_at" -v h=$horizon -v p="$period" \
  'BEGIN { n = int((w + h - s) / p); if (s + n * p < w + h) ++n; print n + 1 }')
tstop=$(awk -v s=$data_start -v n="$periods" -v p="$period" -v u=$ui 'BEGIN { printf "%.6g", s + n * p + 2 * u }')
wake_ps=$(awk -v w="$wake_at" 'BEGIN { printf "%.6g", w * 1e12 }')

# TITLE IDLE_PWL SUPPLIES INDUCTOR_IC DATA_START REPEATS: the driver with data running from
# DATA_START for REPEATS patterns and idle from IDLE_PWL
deck() {
  cat <<DECK
$1: post code $post_code, corner $SIGNOFF_CORNER, pu $pu_code, pd $pd_code
$(fill_common)

.options method=gear
$3

* vs through the bench's 1 nH and 0.2 ohm onto the slice's bypass
vsb vsb 0 {vs}
lvs vsb vsl 1n$4
rvs vsl vs 0.2
cbypass vs 0 {200p*cscale}

* main data and the previous bit
vsrc_sm src_sm 0 pwl($(pattern_pwl $pattern "$5" "$6" 0 0))
vsrc_smb src_smb 0 pwl($(pattern_pwl $pattern "$5" "$6" 0 1))
vsrc_sp src_sp 0 pwl($(pattern_pwl $pattern "$5" "$6" $ui 0))
vsrc_spb src_spb 0 pwl($(pattern_pwl $pattern "$5" "$6" $ui 1))
$(serial_inputs)

* idle through a kit buffer
vsrc_idle src_idle 0 pwl($2)
xbuf_idle 0 vddb src_idle idle BUFx4_ASAP7_75t_L

xdrv vdd vs 0 txp txn sm smb sp spb idle$(post_ties $post_code)
+$(rail_bits "$pu_code" 8)
+$(rail_bits "$pd_code" 8) tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rload txp txn 100
DECK
}

kit_cells "$work"

half_vs=$(awk -v v="$SIGNOFF_VS" 'BEGIN { printf "%.6g", v / 2 }')
{ deck "wake idle" "0 {vdd}" "* supplies ramp from power-up, the pads at vs/2 and the bypass at vs
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
.ic v(txp)=$half_vs v(txn)=$half_vs v(vs)=$SIGNOFF_VS" "" $idle_data_start "$idle_periods"
  cat <<DECK

.control
save v(txp) v(txn) v(vs) i(lvs)
tran 0.5p $idle_stop 0 $idle_ceiling uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let v_txp = v(txp)
let v_txn = v(txn)
let vs = v(vs)
let i_lvs = i(lvs)
set wr_singlescale
set wr_vecnames
wrdata idle.txt v_txp v_txn vs i_lvs
.endc
.end
DECK
} > "$work/idle.sp"
"$root/bench/lib/ngspice.sh" "$work" idle.sp "$idle_stop" >&2
"$meas" idle --wave "$work/idle.txt" --from "$idle_from" --to "$idle_stop" --drift 0.1e-3
read -r pad_p pad_n vs_idle ivs < <(tail -1 "$work/idle.txt" | awk '{ print $2, $3, $4, $5 }')

{ deck "wake" "0 {vdd} ${wake_ps}p {vdd} $(awk -v w="$wake_ps" 'BEGIN { printf "%.6g", w + 10 }')p 0" \
    "* supplies ramp from power-up, the pads and vs where idle holds them
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
.ic v(txp)=$pad_p v(txn)=$pad_n v(vs)=$vs_idle" " ic=$ivs" $data_start "$periods"
  cat <<DECK

.control
save v(txp) v(txn) v(vs) v(idle)
tran 0.5p $tstop 0 $wake_ceiling uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let vdiff = v(txp) - v(txn)
let vs = v(vs)
let v_idle = v(idle)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdiff vs v_idle
.endc
.end
DECK
} > "$work/wake.sp"
"$root/bench/lib/ngspice.sh" "$work" wake.sp "$tstop" >&2
"$meas" wake --wave "$work/wake.txt" --pattern $pattern --start $data_start --ui $ui --vdd "$SIGNOFF_VDD" \
  --tolerance 0.1 --horizon $horizon
codes_cpu_s=$(cpu_seconds "$work/times_codes.txt")
echo "codes_cpu_s = $codes_cpu_s"
bench_cpu
