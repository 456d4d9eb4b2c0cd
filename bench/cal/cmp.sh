#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
work=$SIGNOFF_DIR
bench=$root/bench/cal
source "$bench/lib.sh"
source "$root/bench/lib/cpu.sh"
make -s --no-print-directory build/bin/tx_calmeas >&2
kitcells > "$work/kitcells.sp"

mid=$(calc "$SIGNOFF_VS / 2")
read_delay=0.5e-9

# DIR DVT_IN DVT_LOAD SWAP LEVELS...: one run, level k (volts, plus less minus) decided in cycle k
decide() {
    local dir=$work/$1 dvt_in=$2 dvt_load=$3 swap=$4 p m k=0 level last t tstop
    shift 4
    local count=$#
    last=$1
    p="0 $(calc "$mid + $1 / 2")" m="0 $(calc "$mid - $1 / 2")"
    for level in "$@"; do
        if [ $k -gt 0 ]; then
            t=$(calc "(2000 * $k + 20)")
            p+=" ${t}p $(calc "$mid + $last / 2") $(calc "$t + 10")p $(calc "$mid + $level / 2")"
            m+=" ${t}p $(calc "$mid - $last / 2") $(calc "$t + 10")p $(calc "$mid - $level / 2")"
        fi
        last=$level k=$((k + 1))
    done
    tstop=$(calc "2e-9 * $count + 1.2e-9")
    mkdir -p "$dir"
    cp "$work/kitcells.sp" "$dir/"
    local swap_level=0
    [ "$swap" = 1 ] && swap_level=$SIGNOFF_VDD
    fill -e "s|@SWAP@|$swap_level|" -e "s|@PWL_P@|$p|" -e "s|@PWL_M@|$m|" -e "s|@DVT_IN@|$dvt_in|" \
        -e "s|@DVT_LOAD@|$dvt_load|" -e "s|@TSTOP@|$tstop|" "$bench/cmp.sp" > "$dir/cmp.sp"
    "$root/bench/lib/ngspice.sh" "$dir" cmp.sp "$tstop" >&2
    echo "$@" | tr ' ' ',' > "$dir/levels.txt"
}

# flop options for the runs of decide; swapped, a 1 means the minus input won
flop() {
    echo --clock ck --qn qn --vdd "$SIGNOFF_VDD" --from 1.5e-9 --delay $read_delay --invert "$1"
}

# NAME DVT_IN DVT_LOAD SWAP LOW HIGH: the threshold from staircases of 17 levels, each over the last
# bracket widened by one step either side, because a level on the threshold may go either way with
# the decisions before it; down to steps of 60 uV, below which the decisions of a staircase no longer
# change once (10 uV steps at tt)
search() {
    local name=$1 low=$5 high=$6 stage=1 step levels bracket
    while :; do
        step=$(calc "($high - $low) / 16")
        levels=$(awk -v a="$low" -v s="$step" 'BEGIN { for (k = 0; k <= 16; ++k) printf "%.9g ", a + s * k }')
        decide "${name}_$stage" "$2" "$3" "$4" $levels
        bracket=$work/${name}_$stage/bracket.txt
        "$calmeas" stair --wave "$work/${name}_$stage/cmp.txt" $(flop "$4") \
            --levels "$(cat "$work/${name}_$stage/levels.txt")" > "$bracket"
        if awk -v s="$step" 'BEGIN { exit !(s < 60e-6) }'; then
            calc "($(figure below "$bracket") + $(figure above "$bracket")) / 2"
            return
        fi
        low=$(calc "$(figure below "$bracket") - $step")
        high=$(calc "$(figure above "$bracket") + $step")
        stage=$((stage + 1))
    done
}

# input offset (volts) of each case and swap state; the pairs at +-12.5 mV in both signs
declare -A offset
for case in nominal:0:0 pp:0.0125:0.0125 pn:0.0125:-0.0125 np:-0.0125:0.0125 nn:-0.0125:-0.0125; do
    IFS=: read -r name dvt_in dvt_load <<<"$case"
    # shifted by 1 uV, so that no level sits at exact balance, where a matched comparator stays
    # metastable with no noise to resolve it
    offset[$name,0]=$(search "${name}_s0" "$dvt_in" "$dvt_load" 0 -0.063999 0.064001)
    # swapped, the offset changes sign; 12 mV either side leaves room for what the swap does not cancel
    offset[$name,1]=$(search "${name}_s1" "$dvt_in" "$dvt_load" 1 "$(calc "0 - (${offset[$name,0]}) - 0.012")" \
        "$(calc "0 - (${offset[$name,0]}) + 0.012")")
done

# resolution about each nominal threshold: +a, -a, -a, +a from 2 mV down to 62.5 uV
amplitudes="0.002 0.001 0.0005 0.00025 0.000125 0.0000625"
for swap in 0 1; do
    threshold=${offset[nominal,$swap]}
    levels=""
    for a in $amplitudes; do
        for sign in 1 -1 -1 1; do levels+=" $(calc "$threshold + $sign * $a")"; done
    done
    decide "resolution_s$swap" 0 0 $swap $levels
    "$calmeas" resolve --wave "$work/resolution_s$swap/cmp.txt" $(flop $swap) --threshold "$threshold" \
        --levels "$(cat "$work/resolution_s$swap/levels.txt")" > "$work/resolution_s$swap/figures.txt"
    "$calmeas" cycle --wave "$work/resolution_s$swap/cmp.txt" --supply icmp --volts "$SIGNOFF_VDD" --clock ck \
        --o1 o1 --o2 o2 --vdd "$SIGNOFF_VDD" --from 0.5e-9 --count 24 > "$work/resolution_s$swap/cycle.txt"
done

# figures
cases=()
for name in nominal pp pn np nn; do cases+=(--case "$name,${offset[$name,0]},${offset[$name,1]}"); done
"$calmeas" offsets --prefix cmp "${cases[@]}"
"$calmeas" worst --name cmp_resolution_mv --scale 1000 --value "$(figure resolution "$work/resolution_s0/figures.txt")" \
    --value "$(figure resolution "$work/resolution_s1/figures.txt")"
echo "cmp_energy_fj = $(calc "$(figure energy_per_decision "$work/resolution_s0/cycle.txt") * 1e15")"
"$calmeas" worst --name cmp_decision_ps --scale 1e12 --value "$(figure slowest_decision "$work/resolution_s0/cycle.txt")" \
    --value "$(figure slowest_decision "$work/resolution_s1/cycle.txt")"
bench_cpu
