#!/usr/bin/env bash
# The transistor lane: PRBS-7 from the RTL through the slice, pads, channel and far end in ngspice,
# the far-end bits compared with those sent, on the codes that the logic found on the link model at
# the same corner, and the model's eye on the same bits beside it. Command bench "lane" of
# signoff/tx.toml.
# POST_CODES="10 14 18 22" runs one lane for each post code, SWEEP_JOBS at a time (2), and prints each
# figure with the code appended (the post-code sweep); otherwise one lane runs at the trained code.
# SEQUENCE=FILE sends that bit sequence, repeated, in place of PRBS-7 and compares as many bits as it
# holds. LANE_PART=codes makes only the tables, training and codes; LANE_PART=lane runs the lane on
# those already in $SIGNOFF_DIR.
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
bin=$root/build/bin
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VS:?}" "${SIGNOFF_CSCALE:?}"
: "${SIGNOFF_CORNER:?}"
channel=${CHANNEL:-long}
case $channel in short|long) ;; *) echo "lane: unknown channel $channel" >&2; exit 1 ;; esac
for tool in tx_words tx_pwl tx_eye tx_energy tx_supply tx_vsstart tx_model sercheck tx_solver; do
  [ -x "$bin/$tool" ] || { echo "lane: $bin/$tool is missing (run make tools)" >&2; exit 1; }
done
source "$root/bench/lib/cpu.sh"

# levels above the leaf cells of $SIGNOFF_NETLIST, included by path
levels="tx_predrv tx_drvseg tx_drv tx_sertap tx_slice"

# timing at the line rate, RATE_GBPS 16 unless set
# The ck4 offset scales with the UI. The serialiser's phase window runs from -9 to 166 ps at ss and
# 16 Gb/s (runs/sertiming_ss.txt), and its late end lies three UI after a stream change, so at
# 20 Gb/s it shrinks to about -9 to 129 ps and 56 ps keeps about the share of it that 70 ps has at 16 Gb/s.
# At 20 Gb/s the long channel's eye is closed with FFE off, so the checker never locks from the reset
# post code. Cold training then starts with the top preset (23) written to the codes register.
rate=${RATE_GBPS:-16}
case $rate in
  16) ui=62.5e-12 period=500e-12 rate_ck4_offset=70e-12 start_post=0 ;;
  20) ui=50e-12 period=400e-12 rate_ck4_offset=56e-12 start_post=23 ;;
  *) echo "lane: RATE_GBPS must be 16 or 20, not '$rate'" >&2; exit 1 ;;
esac
launch=${LAUNCH:-200e-12}
ck4_offset=${CK4_OFFSET:-$rate_ck4_offset}
lead_in=16
compare=128
sequence=${SEQUENCE:-}
if [ -n "$sequence" ]; then
  [ -f "$sequence" ] && [ -r "$sequence" ] || { echo "lane: SEQUENCE $sequence cannot be read" >&2; exit 1; }
  sequence=$(realpath "$sequence")
  sequence_bits=$(tr -d ' \t\r\n' < "$sequence")
  [[ $sequence_bits =~ ^[01]+$ ]] || { echo "lane: SEQUENCE $sequence holds something other than bits" >&2; exit 1; }
  compare=${#sequence_bits}
fi
part=${LANE_PART:-all}
case $part in all|codes|lane) ;; *) echo "lane: LANE_PART must be codes or lane, not '$part'" >&2; exit 1 ;; esac
source "$root/bench/lib/solver.sh"
solver_settings
# the run ends once the last compared bit has crossed the slice and the channel (2.2 ns at ss, long)
latency_allowance=2.5e-9
tstop=$(awk -v l="$launch" -v n=$((lead_in + compare)) -v u="$ui" -v a="$latency_allowance" \
  'BEGIN { printf "%.4e", l + n * u + a }')
cycles=$(awk -v t="$tstop" -v l="$launch" -v p="$period" 'BEGIN { c = (t - l) / p; printf "%d", (c == int(c) ? c : int(c) + 1) + 1 }')

# codes
# Every code enters here. The model's tables come from ngspice at this corner (bench/lib/tables.sh,
# calibration on the replica and comparator first), and the logic's cold training on the model's
# lane gives the trim codes and the post code. PU_CODE with PD_CODE, and POST_CODE or POST_CODES,
# stand in for them in design runs. The tables are made in either case, for the model's eye.
lane_codes() {
  tables=$SIGNOFF_DIR/tables
  local status=0
  if [ "$part" = lane ]; then
    [ -d "$tables" ] && [ -s "$SIGNOFF_DIR/tables.txt" ] && [ -s "$SIGNOFF_DIR/train.txt" ] &&
      [ -s "$SIGNOFF_DIR/train_status.txt" ] ||
      { echo "lane: LANE_PART=lane needs the tables and training of LANE_PART=codes in $SIGNOFF_DIR" >&2; exit 1; }
    status=$(cat "$SIGNOFF_DIR/train_status.txt")
  else
    RATE_GBPS=$rate "$root/bench/lib/tables.sh" "$tables" > "$SIGNOFF_DIR/tables.txt"
    "$bin/tx_model" train --channel "$channel" --tables "$tables" --rate-gbps "$rate" --start-post-code $start_post \
      > "$SIGNOFF_DIR/train.txt" || status=$?
    [ "$part" = all ] || echo "$status" > "$SIGNOFF_DIR/train_status.txt"
  fi
  # a design run that gives every code still runs when training fails, and says so
  if [ $status != 0 ]; then
    if [ -n "${PU_CODE:-}" ] && [ -n "${PD_CODE:-}" ] && [ -n "${POST_CODE:-}${POST_CODES:-}" ]; then
      echo "# cold or warm training on the model did not end done (train.txt); every code is given"
    else
      echo "lane: cold or warm training on the model did not end done (train.txt)" >&2
      exit 1
    fi
  fi
  local name
  for name in pu_code pd_code post_code_cold_$channel best_post_code_$channel; do
    grep -q "^$name = [0-9]*\$" "$SIGNOFF_DIR/train.txt" || { echo "lane: no $name from training (train.txt)" >&2; exit 1; }
  done
  trained_pu=$(sed -n 's/^pu_code = //p' "$SIGNOFF_DIR/train.txt")
  trained_pd=$(sed -n 's/^pd_code = //p' "$SIGNOFF_DIR/train.txt")
  trained_post=$(sed -n "s/^post_code_cold_$channel = //p" "$SIGNOFF_DIR/train.txt")
  best_post=$(sed -n "s/^best_post_code_$channel = //p" "$SIGNOFF_DIR/train.txt")

  if [ -n "${PU_CODE:-}" ] && [ -n "${PD_CODE:-}" ]; then
    pu_code=$PU_CODE
    pd_code=$PD_CODE
    trim_source="PU_CODE and PD_CODE"
  elif [ -n "${PU_CODE:-}${PD_CODE:-}" ]; then
    echo "lane: PU_CODE and PD_CODE go together" >&2
    exit 1
  else
    pu_code=$trained_pu
    pd_code=$trained_pd
    trim_source="calibration on the model"
  fi
  local code
  for code in "$pu_code" "$pd_code"; do
    case $code in ''|*[!0-9]*) echo "lane: trim code '$code' is not a number" >&2; exit 1 ;; esac
    [ "$code" -le 255 ] || { echo "lane: trim code $code outside 0 to 255" >&2; exit 1; }
  done
  if [ -n "${POST_CODES:-}" ]; then
    post_codes=($POST_CODES)
    post_source="POST_CODES"
  elif [ -n "${POST_CODE:-}" ]; then
    post_codes=($POST_CODE)
    post_source="POST_CODE"
  else
    post_codes=($trained_post)
    post_source="cold training on the model"
  fi
  [ ${#post_codes[@]} -ge 1 ] && [ ${#post_codes[@]} -le 12 ] || { echo "lane: one to 12 post codes" >&2; exit 1; }
  for code in "${post_codes[@]}"; do
    case $code in ''|*[!0-9]*) echo "lane: post code '$code' is not a number" >&2; exit 1 ;; esac
    [ "$code" -le 23 ] || { echo "lane: post code $code outside 0 to 23" >&2; exit 1; }
  done
}

# static codes, tied to the rails as register outputs would hold them
level() { if [ "$1" -ne 0 ]; then echo vdd; else echo 0; fi; }
bits_of() {
  local value=$1 width=$2 i out=""
  for ((i = 0; i < width; i++)); do out+=" $(level $(( (value >> i) & 1 )))"; done
  echo "$out"
}
post_segments() {
  # segments of 1, 2, 4, 8 and 8 units: the first 8 joins from k = 8, the second from k = 16
  local k=$1 low b3=0 b4=0
  (( k >= 16 )) && b4=1
  (( k >= 8 )) && b3=1
  low=$(( k - 8 * b3 - 8 * b4 ))
  echo "$(bits_of "$low" 3) $(level $b3) $(level $b4)"
}
driver_controls() {
  echo "0 $(post_segments "$1") $(bits_of "$pu_code" 8) $(bits_of "$pd_code" 8)"
}

# the slice with its bench clocks and data through kit buffers and its static controls; the caller
# adds vs, the load on the pads and the analysis
slice_deck() {
  local post=$1 data=$2
  cat <<DECK
.include $root/bench/lib/rules.sp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$(for cell in $levels; do echo ".include $root/cells/$cell.sp"; done)
.include $root/bench/lib/clocks.sp
.include kitcells.sp
.include $data

* the IP's vdd apart from the bench buffers', a source for each block's share
vddck vddck 0 {vdd}
vddser vddser 0 {vdd}
vddpre vdd 0 {vdd}
vddb vddb 0 {vdd}
vssb vssb 0 0

* solver: $solver_about
$solver_options

* bench wires to the slice inputs
$(for net in dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270; do echo "cw_$net $net 0 {0.15f*cscale*wl}"; done)

* clocks
xclk vddb vssb ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 bench_clocks ck4offset=$ck4_offset period=$period

* slice
xslice vddck vddser vdd vsx 0 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 $(driver_controls "$post") txp txn tx_slice
DECK
}

# The lane starts at power-up (uic), since the operating point of the whole lane failed at ff and
# takes over a minute elsewhere. So that neither the Vs network nor the channel rings through the
# compared bits, both start where operation would take them. A short run of the slice alone, with
# the lane's codes, clocks and start, into 100 ohm from an ideal vs, sends one byte in every word,
# so that the serial stream repeats 11101000, which holds every three-bit history once (the driver
# remembers about one bit, as PRBS-7 does). It gives the mean Vs current of the post code, the pad
# common mode, and the current that the slice draws while it starts (its serialiser outputs begin
# equal, which turns on both legs of every unit). The channel and far end start at rest at that
# common mode (an operating point gives every node, inductor and line), and the bench inductor and
# bypass start in the state from which the network, carrying that start-up current, reaches the
# mean current in operation.
# LANE_START=zero starts as the first lane did (everything at zero but the bypass, the inductor at
# the FFE-off current vs/200), for comparison.
lane_start() {
  local dir=$1 post=$2
  mkdir -p "$dir"
  cd "$dir"

  if [ "${LANE_START:-}" = zero ]; then
    : > start_ic.sp
    : > start_alter.txt
    awk -v vs="$SIGNOFF_VS" 'BEGIN { printf "lvs vsb vsl 1n ic=%.6e\n.ic v(vsx)=%s\n", vs / 200, vs }' > start_vs.sp
    awk -v vs="$SIGNOFF_VS" 'BEGIN { printf "vs_start_ma = %.6g\n", vs / 200 * 1e3 }' > start.txt
    return
  fi
  [ -z "${LANE_START:-}" ] || { echo "lane: LANE_START may only be zero" >&2; exit 1; }

  # slice alone: the start-up up to 550 ps, then the pattern, measured over a period at the pads
  # one word period of the pattern, so that the mean holds whole repeats of the byte at either rate
  local settled=550e-12 from=900e-12 end byte=23
  end=$(awk -v f="$from" -v p="$period" 'BEGIN { printf "%.4e", f + p }')
  mkdir -p slice
  cd slice
  "$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > kitcells.sp
  {
    echo "* byte $byte in every word from the launch, the post set one bit later"
    local k tap bit
    for k in 0 1 2 3 4 5 6 7; do
      for tap in m p; do
        if [ $tap = m ]; then bit=$(( (byte >> k) & 1 )); else bit=$(( ((byte << 1) >> k) & 1 )); fi
        if [ $bit -eq 1 ]; then
          echo "b_d$tap$k d$tap${k}_src vssb v={vdd}*benchedge($launch,10p)"
        else
          echo "v_d$tap$k d$tap${k}_src vssb 0"
        fi
        echo "x_d$tap$k vssb vddb d$tap${k}_src d$tap$k BUFx4_ASAP7_75t_L"
      done
    done
  } > data.sp
  {
    echo "* espalier-tx lane start, slice into 100 ohm, post code $post, corner $SIGNOFF_CORNER"
    slice_deck "$post" data.sp
    cat <<DECK

* ideal vs with the bypass charged, and the channel's differential impedance
vsb vsx 0 {vs}
.ic v(vsx)=$SIGNOFF_VS
rload txp txn 100

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p $end 0 $solver_step uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
wrdata slice.txt v(txp) v(txn) i(vsb)
.endc
.end
DECK
  } > slice.sp
  "$root/bench/lib/ngspice.sh" "$dir/slice" slice.sp "$end"
  cd "$dir"

  local txp txn current
  txp=$("$bin/tx_supply" --wave slice/slice.txt --node 'v(txp)' --from $from --to $end | sed -n 's/^mean_mv = //p')
  txn=$("$bin/tx_supply" --wave slice/slice.txt --node 'v(txn)' --from $from --to $end | sed -n 's/^mean_mv = //p')
  current=$("$bin/tx_supply" --wave slice/slice.txt --source 'i(vsb)' --from $from --to $end |
    sed -n 's/^current_ma = //p')
  for value in "$txp" "$txn" "$current"; do
    [ -n "$value" ] || { echo "lane: the slice run gave no pad level or Vs current ($dir)" >&2; exit 1; }
  done
  local common
  common=$(awk -v p="$txp" -v n="$txn" 'BEGIN { printf "%.6e", (p + n) / 2e3 }')

  # channel and far end at rest at the common mode
  mkdir -p network
  cat > network/network.sp <<DECK
* espalier-tx lane start, channel and far end at the slice's common mode
.include $SIGNOFF_HEADER
.include $root/bench/lib/rules.sp
.include $root/bench/channel/$channel.sp
.include $root/bench/farend.sp
vtxp txp 0 $common
vtxn txn 0 $common
xch txp txn rxp rxn 0 chan_$channel
xfe rxp rxn 0 farend
.control
op
print all > network.txt
.endc
.end
DECK
  "$root/bench/lib/ngspice.sh" "$dir/network" network.sp
  [ -s network/network.txt ] || { echo "lane: the network operating point printed nothing ($dir)" >&2; exit 1; }

  # node voltages as .ic lines, inductor currents and line states as alter commands; a lossless line
  # at rest has equal port voltages, the mean of its two internal nodes
  awk -v ics=start_ic.sp -v alters=start_alter.txt '
    $2 != "=" { next }
    $1 ~ /^l\..*#branch$/ { name = $1; sub(/#branch$/, "", name); print "alter @" name "[ic]=" $3 > alters; next }
    $1 ~ /^t\..*#(i1|i2|int1|int2)$/ { split($1, part, "#"); line[part[1]] = 1; value[part[1], part[2]] = $3; next }
    $1 ~ /^v[^.]*#branch$/ { next }
    $1 ~ /#/ { bad = bad " " $1; next }
    { print ".ic v(" $1 ")=" $3 > ics; nodes++ }
    END {
      for (name in line) {
        v = (value[name, "int1"] + value[name, "int2"]) / 2
        print "alter @" name "[v1]=" v > alters
        print "alter @" name "[v2]=" v > alters
        print "alter @" name "[i1]=" value[name, "i1"] > alters
        print "alter @" name "[i2]=" value[name, "i2"] > alters
      }
      if (bad != "") { print "lane: unknown vectors in the network operating point:" bad > "/dev/stderr"; exit 1 }
      if (nodes == 0) { print "lane: no node voltages in the network operating point" > "/dev/stderr"; exit 1 }
    }' network/network.txt
  touch start_alter.txt

  # Vs network: the bench's 1 nH and 0.2 ohm onto the slice's 200 pF bypass
  "$bin/tx_vsstart" --vs "$SIGNOFF_VS" --inductance 1e-9 --resistance 0.2 \
    --capacitance "$(awk -v c="$SIGNOFF_CSCALE" 'BEGIN { print 200e-12 * c }')" \
    --mean "$(awk -v m="$current" 'BEGIN { print m * 1e-3 }')" --wave slice/slice.txt --source 'i(vsb)' \
    --end $settled > vsstart.txt
  local inductor bypass
  inductor=$(sed -n 's/^inductor_ma = //p' vsstart.txt)
  bypass=$(sed -n 's/^bypass_v = //p' vsstart.txt)
  [ -n "$inductor" ] && [ -n "$bypass" ] || { echo "lane: no Vs start state ($dir)" >&2; exit 1; }
  echo "lvs vsb vsl 1n ic=${inductor}m" > start_vs.sp
  echo ".ic v(vsx)=$bypass" >> start_vs.sp
  echo "vs_start_ma = $current" > start.txt
}

# one lane in its own folder: folder, post code, suffix for the figures
run_lane() {
  local dir=$1 post=$2 suffix=$3
  mkdir -p "$dir"
  lane_start "$dir/start" "$post"
  cd "$dir"

  local words_source=(--poly 7) pattern_name="PRBS-7" eye_bits=bits.txt
  if [ -n "$sequence" ]; then
    words_source=(--pattern "$sequence")
    pattern_name="sequence $(basename "$sequence") of $compare bits"
  fi
  "$bin/tx_words" --cycles "$cycles" "${words_source[@]}" --out words.txt --bits bits.txt > words.log
  # the eye tool compares every bit after the lead-in that the run holds, so a sequence's bits stop
  # after its own length
  if [ -n "$sequence" ]; then
    eye_bits=compared_bits.txt
    awk -v n=$((lead_in + compare)) '{ sent = sent $0 } END { if (length(sent) < n) exit 1; print substr(sent, 1, n) }' \
      bits.txt > "$eye_bits" || { echo "lane: tx_words wrote fewer than $((lead_in + compare)) bits ($dir)" >&2; exit 1; }
  fi
  "$bin/tx_pwl" --in words.txt --vdd "$SIGNOFF_VDD" --launch "$launch" --period "$period" --edge 10e-12 --out data.sp
  "$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > kitcells.sp

  {
    echo "* espalier-tx lane, $pattern_name, $channel channel, corner $SIGNOFF_CORNER, post code $post"
    slice_deck "$post" data.sp
    cat <<DECK
.include $root/bench/channel/$channel.sp
.include $root/bench/farend.sp

* vs through the bench's 1 nH and 0.2 ohm
vsb vsb 0 {vs}
.include start/start_vs.sp
rvs vsl vsx 0.2

* channel and far end, from rest
xch txp txn rxp rxn 0 chan_$channel
xfe rxp rxn 0 farend
.include start/start_ic.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
$(cat start/start_alter.txt)
tran 0.5p $tstop 0 $solver_step uic
rusage all
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
wrdata wave.txt v(rxp) v(rxn) v(txp) v(txn) i(vddck) i(vddser) i(vddpre) i(vsb) v(vsx)
wrdata arrival.txt v(ck2i) $(for net in dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7; do echo -n "v($net) "; done)
.endc
.end
DECK
  } > lane.sp

  "$root/bench/lib/ngspice.sh" "$dir" lane.sp "$tstop"
  "$bin/tx_solver" rusage --log run.log --span "$tstop" --ui "$ui" > effort.txt

  # far-end eye; the near-end latency places the compared bits at the slice for the Vs figures
  "$bin/tx_eye" --wave wave.txt --pos 'v(rxp)' --neg 'v(rxn)' --bits "$eye_bits" --ui "$ui" --t0 "$launch" \
    --lead-in "$lead_in" --max-latency 5e-9 --eye-data eye.txt > eye_far.txt
  "$bin/tx_eye" --wave wave.txt --pos 'v(txp)' --neg 'v(txn)' --bits "$eye_bits" --ui "$ui" --t0 "$launch" \
    --lead-in "$lead_in" --max-latency 2e-9 > eye_near.txt
  local near bits from to slice_from slice_to

  # word arrival at the slice's pins after the ck2i rising edge there, over the compared words
  "$bin/sercheck" arrival --wave arrival.txt --vdd "$SIGNOFF_VDD" \
    --from "$(awk -v l="$launch" -v n="$lead_in" -v u="$ui" 'BEGIN { printf "%.6e", l + n * u }')" \
    --clock 'v(ck2i)' --period "$period" \
    $(for net in dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7; do echo -n "--signal v($net) "; done) |
    sed 's/^arrival_ps = /word_arrival_ps = /' > arrival_figure.txt
  grep -q '^word_arrival_ps = ' arrival_figure.txt || { echo "lane: no word arrival from sercheck ($dir)" >&2; exit 1; }
  near=$(sed -n 's/^latency_ps = //p' eye_near.txt)
  bits=$(sed -n 's/^bits = //p' eye_far.txt)
  [ -n "$near" ] && [ -n "$bits" ] || { echo "lane: no latency or bit count from the eye tool ($dir)" >&2; exit 1; }
  from=$(awk -v l="$launch" -v n="$lead_in" -v u="$ui" 'BEGIN { printf "%.6e", l + n * u }')
  to=$(awk -v l="$launch" -v n="$lead_in" -v m="$compare" -v u="$ui" 'BEGIN { printf "%.6e", l + (n + m) * u }')
  slice_from=$(awk -v l="$launch" -v n="$lead_in" -v u="$ui" -v d="$near" 'BEGIN { printf "%.6e", l + (n - 0.5) * u + d * 1e-12 }')
  slice_to=$(awk -v l="$launch" -v n="$lead_in" -v m="$bits" -v u="$ui" -v d="$near" \
    'BEGIN { printf "%.6e", l + (n + m - 0.5) * u + d * 1e-12 }')

  {
    cat eye_far.txt
    "$bin/tx_energy" --wave wave.txt --supply "i(vddck)=$SIGNOFF_VDD" --supply "i(vddser)=$SIGNOFF_VDD" \
      --supply "i(vddpre)=$SIGNOFF_VDD" --supply "i(vsb)=$SIGNOFF_VS" \
      --from "$from" --to "$to" --bits "$compare"
    "$bin/tx_supply" --wave wave.txt --node 'v(vsx)' --source 'i(vsb)' --from "$slice_from" --to "$slice_to" |
      sed 's/^/vs_/'
    cat start/start.txt
    cat arrival_figure.txt
    cat effort.txt
    echo "launch_ps = $(awk -v l="$launch" 'BEGIN { printf "%.1f", l * 1e12 }')"
    echo "post_code = $post"
    [ -z "$sequence" ] || echo "sequence_bits = $compare"
    model_eye "$post"
  } | sed "s/^\([a-z_0-9]*\) = /\1$suffix = /" > figures.txt
}

# The model's eye on the lane's own bits and codes, over the bits that the eye tool compared and
# by its rules, and its Vs ripple over the same bits.
model_eye() {
  local post=$1 bits lane_height
  bits=$(sed -n 's/^bits = //p' eye_far.txt)
  lane_height=$(sed -n 's/^eye_height_mv = //p' eye_far.txt)
  "$bin/tx_model" lane --tables "$tables" --rate-gbps "$rate" --channel "$channel" --bits bits.txt \
    --lead-in "$lead_in" --compare "$bits" --pu-code "$pu_code" --pd-code "$pd_code" --post-code "$post" > model_eye.txt
  local name value
  for name in eye_height_mv eye_width_ui vs_ripple_mv errors; do
    value=$(sed -n "s/^$name = //p" model_eye.txt)
    [ -n "$value" ] || { echo "lane: the model printed no $name (model_eye.txt)" >&2; exit 1; }
    echo "model_$name = $value"
  done
  awk -v lane="$lane_height" -v model="$(sed -n 's/^eye_height_mv = //p' model_eye.txt)" 'BEGIN {
    if (lane == 0) { print "lane: a zero eye height leaves no model error" > "/dev/stderr"; exit 1 }
    d = model - lane
    printf "eye_height_error_pct = %.4g\n", 100 * (d < 0 ? -d : d) / (lane < 0 ? -lane : lane) }'
}

mkdir -p "$SIGNOFF_DIR"
lane_codes
{
  echo "# trim codes from $trim_source, post code from $post_source"
  echo "pu_code = $pu_code"
  echo "pd_code = $pd_code"
  echo "trained_pu_code = $trained_pu"
  echo "trained_pd_code = $trained_pd"
  echo "trained_post_code = $trained_post"
  echo "model_best_post_code = $best_post"
  grep '^tables_cpu_s = ' "$SIGNOFF_DIR/tables.txt"
} > "$SIGNOFF_DIR/codes.txt"

if [ "$part" = codes ]; then
  cat "$SIGNOFF_DIR/codes.txt"
  echo "post_code = ${post_codes[0]}"
  exit 0
fi

# CPU of the whole bench and of the lane after the tables, every process on one thread.
# LANE_PART=lane made no tables.
cpu_figures() {
  local tables=0
  [ "$part" = lane ] || tables=$(sed -n 's/^tables_cpu_s = //p' "$SIGNOFF_DIR/tables.txt")
  bench_cpu
  [ -z "$tables" ] || awk -v total="$bench_cpu_s" -v tables="$tables" 'BEGIN { printf "lane_cpu_s = %.1f\n", total - tables }'
}

# CPU a simulated UI (the run's stop time over the UI) and a compared bit
lane_cost() {
  local cpu bits
  cpu=$(sed -n 's/^lane_cpu_s = //p' "$SIGNOFF_DIR/figures.txt")
  bits=$(sed -n 's/^bits = //p' "$SIGNOFF_DIR/figures.txt")
  "$bin/tx_solver" cost --cpu "$cpu" --span "$tstop" --ui "$ui" --bits "$bits"
}

if [ -z "${POST_CODES:-}" ]; then
  run_lane "$SIGNOFF_DIR" "${post_codes[0]}" ""
  cat "$SIGNOFF_DIR/codes.txt" >> "$SIGNOFF_DIR/figures.txt"
  cpu_figures >> "$SIGNOFF_DIR/figures.txt"
  lane_cost >> "$SIGNOFF_DIR/figures.txt"
  echo "# solver: $solver_about" >> "$SIGNOFF_DIR/figures.txt"
  cat "$SIGNOFF_DIR/figures.txt"
  exit 0
fi

# post-code sweep
jobs=${SWEEP_JOBS:-2}
case $jobs in [1-8]) ;; *) echo "lane: SWEEP_JOBS must be 1 to 8" >&2; exit 1 ;; esac
status=0
for ((i = 0; i < ${#post_codes[@]}; i += jobs)); do
  pids=()
  for k in "${post_codes[@]:i:jobs}"; do
    ( run_lane "$SIGNOFF_DIR/post$k" "$k" "_k$k" ) > "$SIGNOFF_DIR/post$k.log" 2>&1 &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
done
for k in "${post_codes[@]}"; do
  if [ -f "$SIGNOFF_DIR/post$k/figures.txt" ]; then cat "$SIGNOFF_DIR/post$k/figures.txt"
  else echo "lane: the lane at post code $k failed (post$k.log)" >&2; tail -5 "$SIGNOFF_DIR/post$k.log" >&2; fi
done
cat "$SIGNOFF_DIR/codes.txt"
cpu_figures
exit $status
