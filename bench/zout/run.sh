#!/usr/bin/env bash
# Pull-up and pull-down impedance (dV/dI at vs/2) of each side, nominal and under each mismatch case.
# Command bench "zout" of signoff/tx.toml.
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VS:?}" "${SIGNOFF_CORNER:?}"
root=$PWD
work=$SIGNOFF_DIR
meas=$root/build/bin/tx_drvmeas
make -s --no-print-directory build/bin/tx_drvmeas >&2
source "$root/bench/lib/drvfeed.sh"
source "$root/bench/lib/cpu.sh"

# the switch offsets of a case reach the driver through these parameters of tx_drv
sed -n '/^\.subckt tx_drv /,/^[^+]/p' "$root/cells/tx_drv.sp" | grep -q 'dvt_pup=' ||
  { echo "zout: tx_drv has no parameter dvt_pup, so no mismatch case can be applied" >&2; exit 1; }

# CASE: the trim codes of a case into pu_code and pd_code, from the logic's calibration on the
# case's own replica and comparator with the case's offsets (rep_* and cmp_* of offset), so that
# a replica's mismatch reaches the codes as on a part
declare -A offset
case_codes() {
  export DVT_PU1=${offset[rep_pu1]} DVT_PU2=${offset[rep_pu2]} DVT_PD=${offset[rep_pd]}
  export DVT_CMP_IN=${offset[cmp_in]} DVT_CMP_LOAD=${offset[cmp_load]}
  drive_codes "calibrate_$1"
  unset DVT_PU1 DVT_PU2 DVT_PD DVT_CMP_IN DVT_CMP_LOAD
}

# Each pad is forced through 1 ohm to vs/2 - 10 mV, vs/2 and vs/2 + 10 mV, each level held 445 ps
# before its sample, with data 1 (P pull-up and N pull-down on) and then data 0. vs is ideal here,
# because the bench network's 0.2 ohm would add to the pull-up and its ringing outlasts a hold.
levels="0 {vs/2-10m} 50p {vs/2-10m} 800p {vs/2-10m} 805p {vs/2} 1255p {vs/2} 1260p {vs/2+10m}
+ 1710p {vs/2+10m} 1715p {vs/2-10m} 2200p {vs/2-10m} 2205p {vs/2} 2650p {vs/2} 2655p {vs/2+10m}"
first=795e-12,1250e-12,1705e-12
second=2195e-12,2645e-12,3095e-12
tstop=3100e-12

zout_case() {
  local name=$1 dir=$work/$1 offsets params="" note=""
  local group volts
  mkdir -p "$dir"
  offsets=$("$meas" mismatch --case "$name")
  offset=()
  while read -r group volts; do
    offset[$group]=$volts
    case $group in
      pup|pdp|pun|pdn) params+=" dvt_$group=$volts" ;;
    esac
    note+=" $group $(awk -v v="$volts" 'BEGIN { printf "%.2f", v * 1e3 }') mV,"
  done <<< "$offsets"
  local group
  for group in rep_pu1 rep_pu2 rep_pd cmp_in cmp_load; do
    [ -n "${offset[$group]:-}" ] || { echo "zout: case $name has no offset for $group" >&2; exit 1; }
  done
  case_codes "$name"
  echo "# case $name: pu_code $pu_code, pd_code $pd_code from $codes_source, offsets${note%,}"
  if [ "$name" = nominal ]; then
    echo "pu_code = $pu_code"
    echo "pd_code = $pd_code"
  fi

  kit_cells "$dir"
  cat > "$dir/zout.sp" <<DECK
zout: case $name, corner $SIGNOFF_CORNER, pu $pu_code, pd $pd_code
$(fill_common)

* supplies ramp from power-up (uic): the driver's operating point takes thousands of Newton iterations
* chgtol as in the lane: with the default 1e-14 C, the data flip of a case at ff with rscale and
* cscale 1.2 stopped with a collapsed time step
.options method=gear chgtol=1e-16
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})

* data 1, then 0 from 1710 ps
vsrc_sm src_sm 0 pwl(0 0 50p {vdd} 1710p {vdd} 1720p 0)
vsrc_smb src_smb 0 pwl(0 0 1710p 0 1720p {vdd})
vsrc_sp src_sp 0 pwl(0 0 50p {vdd} 1710p {vdd} 1720p 0)
vsrc_spb src_spb 0 pwl(0 0 1710p 0 1720p {vdd})
$(serial_inputs)

xdrv vdd vs 0 txp txn sm smb sp spb 0 0 0 0 0 0
+$(rail_bits "$pu_code" 8)
+$(rail_bits "$pd_code" 8) tx_drv$params
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad

vforce force 0 pwl($levels)
rforcep force forcep 1
viforcep forcep txp 0
rforcen force forcen 1
viforcen forcen txn 0

.control
tran 1p $tstop 0 5p uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let vs = v(vs)
let v_txp = v(txp)
let v_txn = v(txn)
let i_txp = -i(viforcep)
let i_txn = -i(viforcen)
set wr_singlescale
set wr_vecnames
wrdata zout.txt vs v_txp v_txn i_txp i_txn
.endc
.end
DECK
  "$root/bench/lib/ngspice.sh" "$dir" zout.sp "$tstop" >&2
  "$meas" zcase --wave "$dir/zout.txt" --first "$first" --second "$second" --case "$name" --lookback 200e-12
}

# ZOUT_JOBS cases at a time (default 2), each one ngspice run at a time; the figures in the order
# of the cases. rd_plus has the comparator offsets of pn_minus and rd_minus those of pn_plus, so
# where the replica's tap is the same their comparator staircases are the same decks: the run
# order puts them after those cases, and calibration takes a deck already run from the bench's
# own folder (CAL_DECK_CACHE, bench/lib/calibrate.sh).
jobs=${ZOUT_JOBS:-2}
case $jobs in ''|*[!0-9]*|0) echo "zout: ZOUT_JOBS '$jobs' is not a count" >&2; exit 1 ;; esac
cases=(nominal pn_plus pn_minus rd_plus rd_minus seed1 seed2 seed3 seed4)
order=(nominal pn_plus pn_minus seed1 rd_plus rd_minus seed2 seed3 seed4)
[ "$(printf '%s\n' "${order[@]}" | sort)" = "$(printf '%s\n' "${cases[@]}" | sort)" ] ||
  { echo "zout: the run order does not hold every case once" >&2; exit 1; }
export CAL_DECK_CACHE=$work/staircases
status=0
for ((k = 0; k < ${#order[@]}; k += jobs)); do
  pids=()
  for name in "${order[@]:k:jobs}"; do
    mkdir -p "$work/$name"
    ( zout_case "$name" ) > "$work/$name.figures" 2> "$work/$name.log" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
done
for name in "${cases[@]}"; do
  cat "$work/$name.figures"
  if ! grep -q '^pulldown_ohm = ' "$work/$name.figures"; then
    echo "zout: case $name failed ($work/$name.log)" >&2
    tail -5 "$work/$name.log" >&2
    status=1
  fi
done
bench_cpu
exit $status
