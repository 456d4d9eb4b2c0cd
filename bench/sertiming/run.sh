#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?run through signoff sim}"
: "${SIGNOFF_HEADER:?run through signoff sim}"
: "${SIGNOFF_NETLIST:?run through signoff sim}"
: "${SIGNOFF_VDD:?run through signoff sim}"
: "${SIGNOFF_CSCALE:?run through signoff sim}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$PWD
here=$root/bench/sertiming
work=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
check=$root/build/bin/sercheck
make -s --no-print-directory build/bin/sercheck >&2
source "$root/bench/lib/cpu.sh"
source "$root/bench/lib/solver.sh"
solver_settings
bench/lib/kitcell.sh BUFx4_ASAP7_75t_L > "$work/kitcells.sp"

# every run of the bench includes the same copy of the driver and the levels under it, taken once here
for level in tx_drv tx_drvseg tx_predrv; do cp "$root/cells/$level.sp" "$work/$level.sp"; done

# Six words, bit 0 first. From the second word on, every UI position meets 00, 01, 10 and 11 from
# the UI before it and has an isolated 0 and 1, and every stream changes both ways at both clock edges.
words=(01000001 11111000 00010101 01011110 10101011 10000010)

# times in ps; offset is ck4p0 after ck2i and launch is the data edge after ck2i, both at the sources
start=200
nominal_offset=80
nominal_launch=60
phase_reach=100
launch_reach=200
halvings=4

# every run loads the taps with tx_drv; SERTIMING_LOAD=standin gives the sweeps the stand-in,
# which costs a quarter of the CPU time and is pessimistic on the pulse
sweep_load=$here/load_drv.sp
case ${SERTIMING_LOAD:-drv} in
    drv) ;;
    standin) sweep_load=$here/load_standin.sp ;;
    *) echo "sertiming: SERTIMING_LOAD must be drv or standin" >&2; exit 1 ;;
esac
jobs=${SERTIMING_JOBS:-2}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "sertiming: SERTIMING_JOBS must be a positive count" >&2; exit 1; }

calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }
ps() { echo "$(calc "$1")e-12"; }

# data sources and kit buffers for one tap: tap name, launch, words; each change is a 10 ps
# benchedge step (bench/lib/rules.sp) centred on the launch
data_sources() {
    awk -v tap="$1" -v launch="$2" -v words="$3" -v start="$start" -v vdd="$vdd" '
    BEGIN {
        n = split(words, w, " ")
        for (b = 0; b < 8; b++) {
            net = tap b
            line = "b" net " src" net " 0 v=" vdd "*(" substr(w[1], b + 1, 1)
            for (i = 2; i <= n; i++) {
                before = substr(w[i - 1], b + 1, 1); after = substr(w[i], b + 1, 1)
                if (before == after) continue
                t = start + (i - 1) * 500 + launch
                line = line sprintf("\n+ %sbenchedge(%.6ge-12,10p)", after > before ? "+" : "-", t - 5)
            }
            print line ")"
            print "xb" net " 0 vddb src" net " " net " BUFx4_ASAP7_75t_L"
            print "cw" net " " net " 0 {0.15f*cscale*wl}"
        }
    }'
}

# post words for the nominal run: the main bits one UI later
delayed() {
    local serial
    serial=$(printf '%s' "$@")
    serial="0${serial:0:${#serial}-1}"
    local out=() i
    for ((i = 0; i < ${#serial}; i += 8)); do out+=("${serial:i:8}"); done
    echo "${out[*]}"
}

# one simulation: name, offset, launch, load file, main words, post words
simulate() {
    local name=$1 offset=$2 launch=$3 load=$4 main=$5 post=$6
    local dir=$work/$name
    mkdir -p "$dir"
    local count
    count=$(wc -w <<<"$main")
    local tstop
    tstop=$(calc "$start + ($count - 1) * 500 + 1000 + $offset")
    local efrom eto
    efrom=$(calc "$start + 750")
    eto=$(calc "$efrom + 2000")
    ln -sf ../kitcells.sp "$dir/kitcells.sp"
    {
        sed -e "s|@ROOT@|$root|g" -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
            -e "s|@OFFSET@|$(ps "$offset")|g" -e "s|@LAUNCH@|$(ps "$launch")|" -e "s|@START@|$(ps "$start")|" \
            -e "s|@TSTOP@|$(ps "$tstop")|" -e "s|@EFROM@|$(ps "$efrom")|" -e "s|@ETO@|$(ps "$eto")|" \
            -e "s|@STEP@|$solver_step|" -e "s|@OPTIONS@|$solver_options|" "$here/sertiming.sp"
    } | awk -v data="$(data_sources dm "$launch" "$main"; data_sources dp "$launch" "$post")" \
            -v load="$(sed -e "s|@ROOT@|$root|g" -e "s|@WORK@|$work|g" "$load")" \
            '$0 == "@DATA@" { print data; next } $0 == "@LOAD@" { print load; next } { print }' > "$dir/deck.sp"
    bench/lib/ngspice.sh "$dir" deck.sp "$(ps "$tstop")" >&2
}

# bit check of one tap from its second word on: name, net, offset, expected words
check_tap() {
    local name=$1 net=$2 offset=$3
    shift 3
    local expected
    expected=$(printf '%s' "$@")
    local status=0
    "$check" bits --wave "$work/$name/wave.txt" --vdd "$vdd" --from "$(ps "$start + 625 + $offset")" \
        --clock "v(win0)" --pos "v($net)" --neg "v(${net}b)" --pattern "$expected" \
        > "$work/$name/bits_$net.txt" || status=$?
    [ $status -le 1 ] || { echo "sertiming: bit check of $name could not run" >&2; return 2; }
    return $status
}

# one sweep point: kind (phase or launch) and value; prints pass or fail
trial() {
    local kind=$1 value=$2 offset=$nominal_offset launch=$nominal_launch
    [ "$kind" = phase ] && offset=$value || launch=$value
    local name=${kind}_$value
    simulate "$name" "$offset" "$launch" "$sweep_load" "${words[*]:0:4}" "${words[*]:3:3}"
    local main=0 post=0
    check_tap "$name" dm "$offset" "${words[@]:1:3}" || main=$?
    check_tap "$name" dp "$offset" "${words[@]:4:2}" || post=$?
    [ $main -le 1 ] && [ $post -le 1 ] || return 2
    if [ $main -eq 0 ] && [ $post -eq 0 ]; then echo pass; else echo fail; fi
}

# halve the bracket between a passing and a failing value; prints the last passing value
edge() {
    local kind=$1 good=$2 bad=$3 result middle i
    result=$(trial "$kind" "$bad") || return 2
    if [ "$result" = pass ]; then
        echo "sertiming: $kind $bad still passes, the range reaches the end of the sweep" >&2
        echo "$bad"
        return 0
    fi
    for ((i = 0; i < halvings; i++)); do
        middle=$(calc "($good + $bad) / 2")
        result=$(trial "$kind" "$middle") || return 2
        if [ "$result" = pass ]; then good=$middle; else bad=$middle; fi
    done
    echo "$good"
}

# tasks run SERTIMING_JOBS at a time
pool() {
    local running=0 failed=0 task
    for task in "$@"; do
        if [ $running -ge "$jobs" ]; then
            wait -n || failed=1
            running=$((running - 1))
        fi
        $task &
        running=$((running + 1))
    done
    while [ $running -gt 0 ]; do
        wait -n || failed=1
        running=$((running - 1))
    done
    return $failed
}

# the driver's serial inputs alone, each edge's charge through an ammeter
input_stop=800
input_run() {
    local dir=$work/input
    mkdir -p "$dir"
    ln -sf ../kitcells.sp "$dir/kitcells.sp"
    sed -e "s|@ROOT@|$root|g" -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
        -e "s|@TSTOP@|$(ps "$input_stop")|" "$here/input.sp" |
        awk -v load="$(sed -e "s|@ROOT@|$root|g" -e "s|@WORK@|$work|g" "$here/load_drv.sp")" '$0 == "@LOAD@" { print load; next } { print }' \
        > "$dir/deck.sp"
    bench/lib/ngspice.sh "$dir" deck.sp "$(ps "$input_stop")" >&2
}

nominal_run() {
    simulate nominal "$nominal_offset" "$nominal_launch" "$here/load_drv.sp" "${words[*]}" "$(delayed "${words[@]}")"
}
phase_low() { edge phase "$nominal_offset" "$(calc "$nominal_offset - $phase_reach")" > "$work/phase_low.txt"; }
phase_high() { edge phase "$nominal_offset" "$(calc "$nominal_offset + $phase_reach")" > "$work/phase_high.txt"; }
launch_low() { edge launch "$nominal_launch" "$(calc "$nominal_launch - $launch_reach")" > "$work/launch_low.txt"; }
launch_high() { edge launch "$nominal_launch" "$(calc "$nominal_launch + $launch_reach")" > "$work/launch_high.txt"; }

figure() { printf '%s = %s\n' "$1" "$2"; }
pick() { sed -n "s/^$1 = //p" "$2"; }

# SERTIMING_SWEEPS=no runs the nominal phase (and the input charge run) alone, for a quick look at
# the windows at a new corner
sweeps=${SERTIMING_SWEEPS:-yes}
case $sweeps in
    yes) tasks=(nominal_run input_run phase_low phase_high launch_low launch_high) ;;
    no) tasks=(nominal_run input_run) ;;
    *) echo "sertiming: SERTIMING_SWEEPS must be yes or no, not '$sweeps'" >&2; exit 1 ;;
esac
pool "${tasks[@]}" || { echo "sertiming: a simulation failed" >&2; exit 1; }

# nominal run on the real driver
nominal=nominal
wave=$work/$nominal/wave.txt
status=0
check_tap $nominal dm "$nominal_offset" "${words[@]:1}" || status=$?
[ $status -le 1 ] || exit 1
nominal_ok=$status
status=0
check_tap $nominal dp "$nominal_offset" $(delayed "${words[@]}" | cut -d' ' -f2-) || status=$?
[ $status -le 1 ] || exit 1
[ $status -eq 0 ] || nominal_ok=1
for net in dm dp; do grep -v '^first_ui_ps' "$work/$nominal/bits_$net.txt" | sed "s/^/${net}_/"; done
[ $nominal_ok -eq 0 ] || { echo "sertiming: bit errors at the nominal phase" >&2; exit 1; }
pulse=$(calc "$(pick pulse_pct "$work/$nominal/bits_dm.txt") < $(pick pulse_pct "$work/$nominal/bits_dp.txt") ? \
    $(pick pulse_pct "$work/$nominal/bits_dm.txt") : $(pick pulse_pct "$work/$nominal/bits_dp.txt")")
figure pulse_pct "$pulse"

# from the launch of the second word at its source to its first bit crossing at the tap output
bits_dm=$work/$nominal/bits_dm.txt
figure latency_ps "$(calc "$(pick first_ui_ps "$bits_dm") + $(pick sample_phase_ui "$bits_dm") * 62.5 - ($start + 500 + $nominal_launch)")"

# serial net edges, 10 to 90%, worst of both taps
"$check" edges --wave "$wave" --vdd "$vdd" --from "$(ps "$start + 700")" \
    --signal "v(dm)" --signal "v(dmb)" --signal "v(dp)" --signal "v(dpb)" > "$work/edges.txt"
figure serial_rise_ps "$(pick rise_ps "$work/edges.txt")"
figure serial_fall_ps "$(pick fall_ps "$work/edges.txt")"
figure serial_runts "$(pick runts "$work/edges.txt")"
"$check" duty --wave "$wave" --vdd "$vdd" --from "$(ps "$start + 700")" --ui 62.5e-12 \
    --signal "v(dm)" --signal "v(dmb)" --signal "v(dp)" --signal "v(dpb)" > "$work/duty.txt"
figure serial_duty_distortion_ps "$(pick duty_distortion_ps "$work/duty.txt")"

# switched capacitance of the driver's serial inputs, and with the serial net's wire
worst=0
for net in dm dmb dp dpb; do
    "$check" charge --wave "$work/input/wave.txt" --vdd "$vdd" --from "$(ps 300)" \
        --voltage "v($net)" --current "i(vi$net)" --window 62.5e-12 > "$work/input_$net.txt"
    worst=$(calc "$(pick cap_ff "$work/input_$net.txt") > $worst ? $(pick cap_ff "$work/input_$net.txt") : $worst")
done
figure predriver_cin_ff "$worst"
figure serial_load_ff "$(calc "$worst + 64 * 0.15 * $SIGNOFF_CSCALE")"

# setup and hold at the 4:1 mux inputs, worst of both taps
from=$(ps "$start + 700")
for k in 0 1 2 3; do
    "$check" margins --wave "$wave" --vdd "$vdd" --from "$from" --window "v(win$k)" \
        --stream "v(xmain.s$k)" --stream "v(xmain.s${k}b)" --stream "v(xpost.s$k)" --stream "v(xpost.s${k}b)" \
        > "$work/margins_w$k.txt"
    figure "setup_w${k}_ps" "$(pick setup_ps "$work/margins_w$k.txt")"
    figure "hold_w${k}_ps" "$(pick hold_ps "$work/margins_w$k.txt")"
done

# latch-mux clock to out, worst of both clock groups
worst=0
for group in "ck2i_t 0 1" "ck2q_t 2 3"; do
    set -- $group
    clock=$1
    shift
    signals=()
    for k in "$@"; do
        for tap in xmain xpost; do signals+=(--signal "v($tap.s$k)" --signal "v($tap.s${k}b)"); done
    done
    "$check" delay --wave "$wave" --vdd "$vdd" --from "$from" --clock "v($clock)" "${signals[@]}" > "$work/delay_$clock.txt"
    worst=$(calc "$(pick delay_max_ps "$work/delay_$clock.txt") > $worst ? $(pick delay_max_ps "$work/delay_$clock.txt") : $worst")
done
figure clk_to_out_ps "$worst"

# clock buffer phase error against its own inputs; each window pulse rises after its own phase
# and falls after the phase before it, the edges of the ideal window that the deck writes
"$check" skew --wave "$wave" --vdd "$vdd" --from "$(ps "$start")" \
    --pair "ideal_win0,v(win0)" --pair "ideal_win1,v(win1)" \
    --pair "ideal_win2,v(win2)" --pair "ideal_win3,v(win3)" > "$work/skew_ck4.txt"
"$check" skew --wave "$wave" --vdd "$vdd" --from "$(ps "$start")" \
    --pair "v(ck2i),v(ck2i_t)" --pair "v(ck2i),!v(ck2i_c)" \
    --pair "v(ck2q),v(ck2q_t)" --pair "v(ck2q),!v(ck2q_c)" > "$work/skew_ck2.txt"
e4=$(pick phase_error_ps "$work/skew_ck4.txt")
e2=$(pick phase_error_ps "$work/skew_ck2.txt")
figure phase_error_ps "$(calc "$e4 > $e2 ? $e4 : $e2")"

# energy per bit at 16 Gb/s over four 2 GHz cycles (32 UI of the line)
for block in ckbuf lmux mux; do
    q=$(sed -n "s/^q_$block *= *\([-0-9.eE+]*\).*/\1/p" "$work/$nominal/run.log")
    [ -n "$q" ] || { echo "sertiming: no charge measured for $block" >&2; exit 1; }
    name=$block
    [ $block = mux ] && name=mux4
    figure "energy_${name}_pj_per_bit" "$(calc "-($q) * $vdd / 32 * 1e12")"
done

if [ "$sweeps" = no ]; then
    echo "# nominal run alone: ck4 offset $nominal_offset ps and data launch $nominal_launch ps at the sources, load tx_drv, no sweeps"
    bench_cpu
    exit 0
fi

# the offset between the sources and the bench buffer outputs
"$check" arrival --wave "$wave" --vdd "$vdd" --from "$(ps "$start")" --clock "v(ck2i)" --period 250e-12 \
    --signal "v(ck4p0)" --rising 1 > "$work/offset.txt"
buffered_offset=$(calc "$(pick arrival_ps "$work/offset.txt") - $nominal_offset")

# ck4 phase sweep
figure phase_min_ps "$(calc "$(cat "$work/phase_low.txt") + $buffered_offset")"
figure phase_max_ps "$(calc "$(cat "$work/phase_high.txt") + $buffered_offset")"

# data launch sweep, arrival measured at the kit buffer outputs
for side in low high; do
    value=$(cat "$work/launch_$side.txt")
    run=$work/launch_$value
    [ -d "$run" ] || run=$work/$nominal
    "$check" arrival --wave "$run/wave.txt" --vdd "$vdd" --from "$(ps "$start")" \
        --clock "v(ck2i)" --period 500e-12 --signal "v(dm0)" --signal "v(dm1)" --signal "v(dm2)" --signal "v(dm3)" \
        --signal "v(dm4)" --signal "v(dm5)" --signal "v(dm6)" --signal "v(dm7)" > "$work/arrival_$side.txt"
done
figure dm_arrival_min_ps "$(pick arrival_ps "$work/arrival_low.txt")"
figure dm_arrival_max_ps "$(pick arrival_ps "$work/arrival_high.txt")"

echo "# bits 0, 1, 4 and 5 of a word are taken on the ck2i falling edge, bits 2, 3, 6 and 7 on the ck2q falling edge"
echo "# sweeps: ck4 offset $nominal_offset +- $phase_reach ps and data launch $nominal_launch +- $launch_reach ps at the sources, each side halved $halvings times"
echo "# sweep load: $(basename "$sweep_load"), nominal run on tx_drv, serial nets 64 x 0.15 fF of wire each"
bench_cpu
