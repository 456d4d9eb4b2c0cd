#!/usr/bin/env bash
# The transistor lane: PRBS-7 from the RTL through the slice, pads, channel and far end in ngspice,
# the far-end bits compared with those sent. Command bench "lane" of signoff/tx.toml.
# POST_CODES="10 14 18 22" runs one lane for each post code, SWEEP_JOBS at a time (2), and prints each
# figure with the code appended (the post-code sweep); otherwise one lane runs at POST_CODE.
set -euo pipefail

root=$PWD
bin=$root/build/bin
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VS:?}" "${SIGNOFF_CORNER:?}"
channel=${CHANNEL:-long}
case $channel in short|long) ;; *) echo "lane: unknown channel $channel" >&2; exit 1 ;; esac
for tool in tx_words tx_pwl tx_eye tx_energy; do
  [ -x "$bin/$tool" ] || { echo "lane: $bin/$tool is missing (run make tools)" >&2; exit 1; }
done

# codes
# trim codes that give 50 ohm (dV/dI at mid-swing) at tt: runs/drvtrim_tt.txt
pu_code=${PU_CODE:-80}
pd_code=${PD_CODE:-81}
# post code from the short sweep at tt: runs/lane_post_sweep_tt.txt
post_code=${POST_CODE:-22}

# timing
ui=62.5e-12
period=500e-12
launch=${LAUNCH:-200e-12}
ck4_offset=${CK4_OFFSET:-70e-12}
cycles=${CYCLES:-25}
lead_in=16
compare=128
tstop=$(awk -v c="$cycles" -v p="$period" -v l="$launch" 'BEGIN { printf "%.4e", l + (c + 1) * p }')

# static codes, tied to the rails as register outputs would hold them
level() { if [ "$1" -ne 0 ]; then echo vdd; else echo 0; fi; }
bits_of() {
  local value=$1 width=$2 i out=""
  for ((i = 0; i < width; i++)); do out+=" $(level $(( (value >> i) & 1 )))"; done
  echo "$out"
}
post_segments() {
  # segments of 1, 2, 4, 8 and 8 units: the second 8 joins from k = 16
  local k=$1 low b3 b4
  b4=0; b3=0; low=$k
  if [ "$k" -ge 16 ]; then b4=1; b3=1; low=$((k - 16)); elif [ "$k" -ge 8 ]; then b3=1; low=$((k - 8)); fi
  echo "$(bits_of "$low" 3) $(level $b3) $(level $b4)"
}

# one lane in its own folder: folder, post code, suffix for the figures
run_lane() {
  local dir=$1 post=$2 suffix=$3
  mkdir -p "$dir"
  cd "$dir"

  "$bin/tx_words" --cycles "$cycles" --poly 7 --out words.txt --bits bits.txt > words.log
  "$bin/tx_pwl" --in words.txt --vdd "$SIGNOFF_VDD" --launch "$launch" --period "$period" --edge 10e-12 --out data.sp
  "$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > kitcells.sp

  # static current of the driver into 100 ohm: vs over 50 + 100 + 50 ohm
  local ivs
  ivs=$(awk -v v="$SIGNOFF_VS" 'BEGIN { printf "%.4e", v / 200 }')

  cat > lane.sp <<DECK
* espalier-tx lane, PRBS-7, $channel channel, corner $SIGNOFF_CORNER, post code $post
.include $root/bench/lib/rules.sp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/cells/tx_drv.sp
.include $root/cells/tx_sertap.sp
.include $root/cells/tx_slice.sp
.include $root/bench/channel/$channel.sp
.include $root/bench/farend.sp
.include $root/bench/lib/clocks.sp
.include kitcells.sp
.include data.sp

* supplies: the IP's vdd apart from the bench buffers', vs through the bench's 1 nH and 0.2 ohm
vddip vdd 0 {vdd}
vddb vddb 0 {vdd}
vssb vssb 0 0
vsb vsb 0 {vs}
lvs vsb vsl 1n ic=$ivs
rvs vsl vsx 0.2

* the run starts at power-up (uic), with the vs bypass charged and the bench inductor carrying
* the static driver current, so that the vs network does not ring through the compared bits; the
* operating point of the whole lane failed at ff
.ic v(vsx)=$SIGNOFF_VS

* gear integration: the trapezoidal rule stopped at ff with a collapsed time step on a data input;
* the 1 ps step ceiling: with 4 ps, gear too stopped at ff (-40 C) at 1.48 ns, while the same deck ran at 27 C
.options method=gear

* bench wires to the slice inputs
$(for net in dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270; do echo "cw_$net $net 0 {0.15f*cscale*wl}"; done)

* clocks
xclk vddb vssb ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 bench_clocks ck4offset=$ck4_offset

* slice
xslice vdd vsx 0 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 0 $(post_segments "$post")
+ $(bits_of "$pu_code" 8)
+ $(bits_of "$pd_code" 8) txp txn tx_slice

* channel and far end
xch txp txn rxp rxn 0 chan_$channel
xfe rxp rxn 0 farend

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p $tstop 0 1p uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
wrdata wave.txt v(rxp) v(rxn) v(txp) v(txn) i(vddip) i(vsb) v(vsx)
.endc
.end
DECK

  "$root/bench/lib/ngspice.sh" "$dir" lane.sp "$tstop"

  # compare and energy
  local from to
  from=$(awk -v l="$launch" -v n="$lead_in" -v u="$ui" 'BEGIN { printf "%.6e", l + n * u }')
  to=$(awk -v l="$launch" -v n="$lead_in" -v m="$compare" -v u="$ui" 'BEGIN { printf "%.6e", l + (n + m) * u }')
  {
    "$bin/tx_eye" --wave wave.txt --pos 'v(rxp)' --neg 'v(rxn)' --bits bits.txt --ui "$ui" --t0 "$launch" \
      --lead-in "$lead_in" --max-latency 5e-9 --eye-data eye.txt
    "$bin/tx_energy" --wave wave.txt --supply "i(vddip)=$SIGNOFF_VDD" --supply "i(vsb)=$SIGNOFF_VS" \
      --from "$from" --to "$to" --bits "$compare"
    echo "post_code = $post"
  } | sed "s/^\([a-z_0-9]*\) = /\1$suffix = /" > figures.txt
}

if [ -z "${POST_CODES:-}" ]; then
  case $post_code in ''|*[!0-9]*) echo "lane: post code '$post_code' is not a number" >&2; exit 1 ;; esac
  [ "$post_code" -le 22 ] || { echo "lane: post code $post_code outside 0 to 22" >&2; exit 1; }
  run_lane "$SIGNOFF_DIR" "$post_code" ""
  cat "$SIGNOFF_DIR/figures.txt"
  echo "pu_code = $pu_code"
  echo "pd_code = $pd_code"
  exit 0
fi

# post-code sweep
codes=($POST_CODES)
jobs=${SWEEP_JOBS:-2}
case $jobs in [1-8]) ;; *) echo "lane: SWEEP_JOBS must be 1 to 8" >&2; exit 1 ;; esac
[ ${#codes[@]} -le 12 ] || { echo "lane: at most 12 post codes in a sweep" >&2; exit 1; }
for k in "${codes[@]}"; do
  case $k in ''|*[!0-9]*) echo "lane: post code '$k' is not a number" >&2; exit 1 ;; esac
  [ "$k" -le 22 ] || { echo "lane: post code $k outside 0 to 22" >&2; exit 1; }
done
status=0
for ((i = 0; i < ${#codes[@]}; i += jobs)); do
  pids=()
  for k in "${codes[@]:i:jobs}"; do
    ( run_lane "$SIGNOFF_DIR/post$k" "$k" "_k$k" ) > "$SIGNOFF_DIR/post$k.log" 2>&1 &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
done
for k in "${codes[@]}"; do
  if [ -f "$SIGNOFF_DIR/post$k/figures.txt" ]; then cat "$SIGNOFF_DIR/post$k/figures.txt"
  else echo "lane: the lane at post code $k failed (post$k.log)" >&2; tail -5 "$SIGNOFF_DIR/post$k.log" >&2; fi
done
exit $status
