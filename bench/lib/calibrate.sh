#!/usr/bin/env bash
# Calibration at the corner of $SIGNOFF_HEADER: the replica's leg tables and the comparator's
# decisions from ngspice, then the logic's SAR on them in the link model. Writes replica_iv.txt,
# replica_setup.txt and comparator.txt into DIR and prints "pu_code = N", "pd_code = N" and its own
# CPU as "cal_cpu_s = N", which it also adds to the bench's calibration log (bench/lib/cpu.sh).
# Mismatch in volts from DVT_PU1, DVT_PU2, DVT_PD (replica groups) and DVT_CMP_IN, DVT_CMP_LOAD
# (comparator pairs), each 0 when unset.
# usage: calibrate.sh DIR
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_VS:?SIGNOFF_VS is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
: "${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
out=${1:?usage: calibrate.sh DIR [--keep-on-fail]}
keep_on_fail=0
case ${2:-} in
    '') ;;
    --keep-on-fail) keep_on_fail=1 ;;
    *) echo "calibrate: unknown option '$2'" >&2; exit 1 ;;
esac
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
mkdir -p "$out/cal"
out=$(cd "$out" && pwd)
work=$out/cal
export SIGNOFF_DIR=${SIGNOFF_DIR:-$out}
source "$root/bench/cal/lib.sh"
source "$root/bench/lib/cpu.sh"
make -s --no-print-directory -C "$root" build/bin/tx_calmeas build/bin/tx_linktable build/bin/tx_model >&2
linktable=$root/build/bin/tx_linktable

for name in DVT_PU1 DVT_PU2 DVT_PD DVT_CMP_IN DVT_CMP_LOAD; do
    value=${!name:-0}
    awk -v v="$value" 'BEGIN { exit !(v ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ && v + 0 > -0.1 && v + 0 < 0.1) }' ||
        { echo "calibrate: $name '$value' is not an offset in volts" >&2; exit 1; }
    printf -v "$name" '%s' "$value"
done
# calibration tables hold for every code and rate; the mismatch case goes on their second line
about="corner $SIGNOFF_CORNER, temp $SIGNOFF_TEMP C, vdd $SIGNOFF_VDD V, vs $SIGNOFF_VS V, pu_code any, pd_code any"
about+=", rate any, schematic"
note="offsets pu1 $DVT_PU1 pu2 $DVT_PU2 pd $DVT_PD cmp_in $DVT_CMP_IN cmp_load $DVT_CMP_LOAD V"

# replica legs, each current read in its own resistor with the node forced from 0 to vs, one deck
# for each calibration mode
leg_tables " dvt_pu1=$DVT_PU1 dvt_pu2=$DVT_PU2 dvt_pd=$DVT_PD"
"$linktable" replica --zq "$work/legs/legs_zq.txt" --ri "$work/legs/legs_ri.txt" --r-ext 50 --about "$about" \
    --note "$note" --out "$out" > "$work/replica.txt"
tap=$(figure tap_v "$work/replica.txt")

# comparator: the plus input at the tap plus the level, the minus input at the tap, as the replica
# drives them at a null
kitcells > "$work/kitcells.sp"
flop_options() {
    echo --clock ck --qn qn --vdd "$SIGNOFF_VDD" --from $first_read --delay 0.5e-9 --invert "$1"
}

# The first level is also decided once in a lead-in cycle that is not read. At ss (-40 C) the first
# decision after power-up read 0.2 mV away from the threshold that the following decisions held, so
# a staircase that began near the threshold showed none.
first_read=3.5e-9

# DIR SWAP LEVELS...: one staircase, level k decided in ck500 cycle k + 1. At ff (-40 C) a
# decision can stop ngspice with a collapsed time step, ngspice naming ck, in mismatch cases, and
# which decision stops depends on the exact time points, not on the level. Such a staircase runs
# once more with a 2 ps step ceiling in place of 5 ps.
staircase() {
    local dir=$1 swap=$2
    shift 2
    mkdir -p "$dir"
    if staircase_run "$dir" "$swap" 5p "$@" 2> "$dir/first_try.log"; then
        return
    fi
    mv "$dir/run.log" "$dir/first_try_run.log"
    echo "calibrate: staircase $dir stopped (first_try.log), run again with a 2 ps step ceiling" >&2
    staircase_run "$dir" "$swap" 2p "$@"
}

# DIR SWAP CEILING LEVELS...: the staircase's deck and run
staircase_run() {
    local dir=$1 swap=$2 ceiling=$3 p m k=0 level last t tstop swap_level=0 levels
    shift 3
    levels=$(echo "$@" | tr ' ' ',')
    set -- "$1" "$@"
    last=$1
    p="0 $(calc "$tap + $1")" m="0 $tap"
    for level in "$@"; do
        if [ $k -gt 0 ]; then
            t=$(calc "2000 * $k + 20")
            p+=" ${t}p $(calc "$tap + $last") $(calc "$t + 10")p $(calc "$tap + $level")"
        fi
        last=$level k=$((k + 1))
    done
    tstop=$(calc "2e-9 * $# + 1.2e-9")
    [ "$swap" = 1 ] && swap_level=$SIGNOFF_VDD
    mkdir -p "$dir"
    cp "$work/kitcells.sp" "$dir/"
    cat > "$dir/cmp.sp" <<DECK
calibrate: comparator decisions on a staircase, swap $swap, corner $SIGNOFF_CORNER

.include $root/bench/lib/rules.sp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include kitcells.sp

* Supplies ramp from power-up (uic), and the trapezoidal rule integrates: at ff (-40 C) gear
* stopped with a collapsed time step in decisions near balance, and the operating point of some
* staircases failed.
.options method=trap
vcmp vddc 0 pwl(0 0 50p {vdd})
vbench bench 0 pwl(0 0 50p {vdd})

* ck500 falls at 1 ns + k 2 ns to start decision k, which the flop samples at the next rising edge
vck ck_src 0 pulse({vdd} 0 1n 10p 10p 990p 2n)
xbck 0 bench ck_src ck BUFx4_ASAP7_75t_L
xben 0 bench bench en BUFx4_ASAP7_75t_L
vswap swap_src 0 $swap_level
xbswap 0 bench swap_src swap BUFx4_ASAP7_75t_L

* level k from 20 ps after rising edge k, each input through the replica's source resistance
vinp inp_src 0 pwl($p)
vinm inm_src 0 pwl($m)
rinp inp_src inp 5.5k
rinm inm_src inm 5.5k

xcmp vddc 0 inp inm ck en swap out tx_cmp dvt_in=$DVT_CMP_IN dvt_load=$DVT_CMP_LOAD

* the logic's flop
xflop 0 bench ck out qn DFFHQNx1_ASAP7_75t_L

* bench wires; without the one on ck the run at ff (-40 C) stopped with a collapsed time step at a
* decision near balance
$(for net in ck en swap inp inm out qn; do echo "cw_$net $net 0 {0.15f*cscale*wl}"; done)

.control
tran 1p $tstop 0 $ceiling uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let ck = v(ck)
let qn = v(qn)
set wr_singlescale
set wr_vecnames
wrdata cmp.txt ck qn
.endc
.end
DECK
    if ! cached_staircase "$dir"; then
        "$root/bench/lib/ngspice.sh" "$dir" cmp.sp "$tstop" >&2 || return 1
        store_staircase "$dir"
    fi
    echo "$levels" > "$dir/levels.txt"
}

# With CAL_DECK_CACHE set to a folder of one bench run, a staircase whose deck and included files
# are the same as one already run there takes that run's waveform and log: two mismatch cases with
# the same comparator offsets and replica tap give the same decks, and ngspice on one thread gives
# the same result for the same deck. The key is the checksum of the deck and of every file it
# includes.
deck_key() {
    cat "$1/cmp.sp" "$1/kitcells.sp" "$root/bench/lib/rules.sp" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" |
        sha256sum | cut -d' ' -f1
}

cached_staircase() {
    local dir=$1 key
    [ -n "${CAL_DECK_CACHE:-}" ] || return 1
    key=$(deck_key "$dir")
    [ -s "$CAL_DECK_CACHE/$key/cmp.txt" ] && [ -s "$CAL_DECK_CACHE/$key/run.log" ] || return 1
    cp "$CAL_DECK_CACHE/$key/cmp.txt" "$CAL_DECK_CACHE/$key/run.log" "$dir/"
    echo "$CAL_DECK_CACHE/$key" > "$dir/cached_from.txt"
}

store_staircase() {
    local dir=$1 key tmp
    [ -n "${CAL_DECK_CACHE:-}" ] || return 0
    key=$(deck_key "$dir")
    mkdir -p "$CAL_DECK_CACHE"
    tmp=$(mktemp -d "$CAL_DECK_CACHE/.store.XXXXXX")
    cp "$dir/cmp.txt" "$dir/run.log" "$tmp/"
    # the first of two runs of one deck to finish keeps its place
    mv -T "$tmp" "$CAL_DECK_CACHE/$key" 2>/dev/null || rm -rf "$tmp"
}

# SWAP LOW HIGH: staircases of 17 levels from LOW to HIGH, each over the last bracket widened by a
# step either side, down to steps under 60 uV; the stages' folders are listed in runs_SWAP.txt.
# found is 0 when the first staircase holds no threshold.
search() {
    local swap=$1 low=$2 high=$3 stage=1 step levels dir
    found=1
    : > "$work/runs_$swap.txt"
    while :; do
        step=$(calc "($high - $low) / 16")
        levels=$(awk -v a="$low" -v s="$step" 'BEGIN { for (k = 0; k <= 16; ++k) printf "%.9g ", a + s * k }')
        dir=$work/cmp_s${swap}_$stage
        staircase "$dir" "$swap" $levels
        echo "$dir" >> "$work/runs_$swap.txt"
        if ! "$calmeas" stair --wave "$dir/cmp.txt" $(flop_options "$swap") --levels "$(cat "$dir/levels.txt")" \
            > "$dir/bracket.txt" 2> "$dir/bracket.log"; then
            [ $stage = 1 ] || { echo "calibrate: staircase $dir holds no threshold" >&2; exit 1; }
            found=0
            return
        fi
        awk -v s="$step" 'BEGIN { exit !(s < 60e-6) }' && return
        [ $stage -lt 8 ] || { echo "calibrate: no comparator threshold after $stage stages" >&2; exit 1; }
        low=$(calc "$(figure below "$dir/bracket.txt") - $step")
        high=$(calc "$(figure above "$dir/bracket.txt") + $step")
        stage=$((stage + 1))
    done
}

# The first staircase is shifted by 1 uV, so that no level sits at exactly zero: a matched
# comparator at exact balance stays metastable, and at ff (-40 C) ngspice then stopped with a
# collapsed time step. The swap exchanges the inputs ahead of the pair, so the swapped threshold lies within a few uV of
# the direct one mirrored; its search starts 1 mV either side of that, and from +-64 mV when the
# first staircase there holds no threshold.
search 0 -0.063999 0.064001
[ $found = 1 ] || { echo "calibrate: no direct comparator threshold within +-64 mV" >&2; exit 1; }
last=$(tail -1 "$work/runs_0.txt")
mirror=$(calc "0 - ($(figure below "$last/bracket.txt") + $(figure above "$last/bracket.txt")) / 2")
search 1 "$(calc "$mirror - 0.001")" "$(calc "$mirror + 0.001")"
if [ $found = 0 ]; then
    rm -rf "$work"/cmp_s1_*
    search 1 -0.063999 0.064001
    [ $found = 1 ] || { echo "calibrate: no swapped comparator threshold within +-64 mV" >&2; exit 1; }
fi
runs=()
for swap in 0 1; do
    while read -r dir; do runs+=(--run "$swap,$dir/levels.txt,$dir/cmp.txt"); done < "$work/runs_$swap.txt"
done
"$linktable" comparator "${runs[@]}" --vdd "$SIGNOFF_VDD" --from $first_read --delay 0.5e-9 --about "$about" \
    --note "$note" --out "$out" > "$work/comparator.txt"

# The logic's SAR on the tables. A cal_fail or a run that did not end ends the script, unless
# --keep-on-fail asks for the codes that the logic kept (the model's tables, whose own calibration
# then fails in the model's cold training).
if ! "$root/build/bin/tx_model" cal --tables "$out" > "$work/model_cal.txt"; then
    grep -E '^(# calibration|cal_fail|end_cal|pu_|pd_)' "$work/model_cal.txt" >&2 || true
    echo "calibrate: the logic's calibration did not end done ($(grep -m1 '^# calibration' "$work/model_cal.txt" |
        sed 's/^# //'), $work/model_cal.txt)" >&2
    [ $keep_on_fail = 1 ] || exit 1
    echo "calibrate: the codes that the logic kept are used" >&2
fi
pu_code=$(figure pu_code "$work/model_cal.txt")
pd_code=$(figure pd_code "$work/model_cal.txt")
echo "calibrate: $SIGNOFF_CORNER, pu $pu_code, pd $pd_code, comparator offset" \
    "$(figure comparator_offset_mv "$work/model_cal.txt") mV" >&2
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"
cal_cpu "$work/times.txt"
