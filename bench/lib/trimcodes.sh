#!/usr/bin/env bash
# Prints "pu_code = N" and "pd_code = N", the trim codes that bring the driver's pull-up and
# pull-down to 50 ohm (dV/dI at vs/2) at the corner of $SIGNOFF_HEADER. Stands in for calibration.
# usage: trimcodes.sh [DIR]   (run folder, default $SIGNOFF_DIR/trimcodes)
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/trimcodes}
mkdir -p "$work"
target=50
make -s --no-print-directory -C "$root" build/bin/tx_drvmeas >&2

source "$root/bench/drvtrim/zout.sh"
kitcells

# two impedance runs at once; a side's impedance does not depend on the other side's code, so each
# run is filed under both of its codes
declare -A z_pu z_pd
pair() {
    zout "$1" "$2" > /dev/null &
    local first=$!
    zout "$3" "$4" > /dev/null &
    wait_both $first $!
    local file
    for file in "$work/zout_$1_$2/figures.txt" "$work/zout_$3_$4/figures.txt"; do
        local codes=${file%/figures.txt}
        codes=${codes##*/zout_}
        z_pu[${codes%_*}]=$(mean pullup_p_ohm pullup_n_ohm "$file")
        z_pd[${codes#*_}]=$(mean pulldown_p_ohm pulldown_n_ohm "$file")
    done
}

# conductance is close to linear in the code, so two runs place the code
pair 64 64 192 192
estimate() {
    awk -v a="$1" -v b="$2" -v t=$target 'BEGIN {
        c = int(64 + (1 / t - 1 / a) * 128 / (1 / b - 1 / a))
        print (c < 0) ? 0 : (c > 254) ? 254 : c
    }'
}
pu=$(estimate "${z_pu[64]}" "${z_pu[192]}")
pd=$(estimate "${z_pd[64]}" "${z_pd[192]}")

# then the bracket moves a code at a time until the impedance is at or above the target at the lower
# code and below it at the upper one, or the lower code reaches an end of the range
above() { awk -v z="$1" -v t=$target 'BEGIN { exit !(z >= t) }'; }
shift_code() {
    local code=$1 low=$2 high=$3
    if ! above "$low" && [ "$code" -gt 0 ]; then
        echo $((code - 1))
    elif above "$high" && [ "$code" -lt 254 ]; then
        echo $((code + 1))
    else
        echo "$code"
    fi
}
for step in 1 2 3 4 5 6 7 8 9 10; do
    if [ -z "${z_pu[$pu]:-}" ] || [ -z "${z_pu[$((pu + 1))]:-}" ] || [ -z "${z_pd[$pd]:-}" ] ||
        [ -z "${z_pd[$((pd + 1))]:-}" ]; then
        pair "$pu" "$pd" $((pu + 1)) $((pd + 1))
    fi
    echo "trimcodes: pu $pu: ${z_pu[$pu]} ohm, $((pu + 1)): ${z_pu[$((pu + 1))]} ohm;" \
        "pd $pd: ${z_pd[$pd]} ohm, $((pd + 1)): ${z_pd[$((pd + 1))]} ohm" >&2
    next_pu=$(shift_code "$pu" "${z_pu[$pu]}" "${z_pu[$((pu + 1))]}")
    next_pd=$(shift_code "$pd" "${z_pd[$pd]}" "${z_pd[$((pd + 1))]}")
    if [ "$next_pu" = "$pu" ] && [ "$next_pd" = "$pd" ]; then
        break
    fi
    pu=$next_pu pd=$next_pd
    [ "$step" -lt 10 ] || { echo "trimcodes: no bracket after $step steps" >&2; exit 1; }
done

# the nearer of the bracketing codes
nearer() {
    awk -v a="$2" -v b="$3" -v t=$target -v code="$1" 'BEGIN { print ((a - t) ^ 2 <= (b - t) ^ 2) ? code : code + 1 }'
}
echo "pu_code = $(nearer "$pu" "${z_pu[$pu]}" "${z_pu[$((pu + 1))]}")"
echo "pd_code = $(nearer "$pd" "${z_pd[$pd]}" "${z_pd[$((pd + 1))]}")"
