#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"

root=$PWD
work=$SIGNOFF_DIR
check=$root/build/bin/tx_drvcheck
make -s --no-print-directory build/bin/tx_drvcheck >&2
source "$root/bench/drvtrim/zout.sh"
source "$root/bench/lib/cpu.sh"

# codes: the logic's calibration on this corner's replica and comparator, or PU_CODE and PD_CODE
# for a design run
if [ -n "${PU_CODE:-}" ] && [ -n "${PD_CODE:-}" ]; then
    pu_code=$PU_CODE pd_code=$PD_CODE
    echo "# codes from PU_CODE and PD_CODE, not from calibration"
else
    "$root/bench/lib/calibrate.sh" "$work/calibrate" > "$work/codes.txt"
    pu_code=$(figure pu_code "$work/codes.txt")
    pd_code=$(figure pd_code "$work/codes.txt")
    echo "# codes from calibration: the logic's SAR on the replica and comparator at this corner"
fi

# events 250 ps apart from 800 ps, (main, post) from (0, 0): main up, post up, main down, post down,
# post up, main up, post down, main down
start=800 spacing=250 window=240e-12
main_edges="1 0 3 0 0 6 0 8"
post_edges="0 2 0 4 5 0 7 0"
pwl() {
    local edges=$1 invert=$2
    awk -v edges="$edges" -v start=$start -v spacing=$spacing -v invert="$invert" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        n = split(edges, e, " ")
        bit = 0
        level = invert ? vdd : 0
        printf "0 0 50p %s", level
        for (k = 1; k <= n; ++k) {
            if (e[k] == 0) continue
            t = start + (k - 1) * spacing
            bit = !bit
            next_level = (bit != invert) ? vdd : 0
            printf " %gp %s %gp %s", t, level, t + 10, next_level
            level = next_level
        }
    }'
}
tstop=$(awk -v s=$start -v p=$spacing 'BEGIN { printf "%gp", s + 8 * p + 50 }')

# gates of each segment, averaged with the weight of each leg that the codes turn on
weight() { if [ "$1" = base ]; then echo 64; else echo $((1 << $1)); fi; }
saves="" gates="" names=""
for segment in main post0 post1 post2 post3 post4; do
    sum="" total=0
    for leg in $(legs "$pu_code"); do
        node=xdrv.x_$segment.pup${leg/base/_base}
        saves+=" v($node)"
        sum+="+$(weight "$leg")*v($node)"
        total=$((total + $(weight "$leg")))
    done
    for leg in $(legs "$pd_code"); do
        node=xdrv.x_$segment.pdp${leg/base/_base}
        saves+=" v($node)"
        sum+="+$(weight "$leg")*($SIGNOFF_VDD-v($node))"
        total=$((total + $(weight "$leg")))
    done
    gates+="let gate_$segment = (${sum#+})/$total\n"
    names+=" gate_$segment"
done

"$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > "$work/kitcells.sp"
fill -e "s|@PU@|$(ties "$pu_code")|" -e "s|@PD@|$(ties "$pd_code")|" \
    -e "s|@PWL_M@|$(pwl "$main_edges" 0)|" -e "s|@PWL_MB@|$(pwl "$main_edges" 1)|" \
    -e "s|@PWL_P@|$(pwl "$post_edges" 0)|" -e "s|@PWL_PB@|$(pwl "$post_edges" 1)|" -e "s|@TSTOP@|$tstop|" \
    -e "s|@SAVES@|$saves|" -e "s|@GATES@|$gates|" -e "s|@GATENAMES@|$names|" \
    "$root/bench/skew/skew.sp" > "$work/skew.sp"
"$root/bench/lib/ngspice.sh" "$work" skew.sp "${tstop%p}e-12" >&2

# at the pads, the whole post tap against the main tap; at the gates, each post segment
from=$(awk -v s=$start 'BEGIN { printf "%g", (s - 100) * 1e-12 }')
skew() {
    "$check" skew --wave "$work/skew.txt" --main-in in_main --post-in in_post --level 0 --from "$from" \
        --window $window "$@"
}
skew --main-out vdiff --post-out vdiff
for segment in post0 post1 post2 post3 post4; do
    skew --main-out gate_main --post-out gate_$segment --name gate_skew_$segment | grep "^gate_skew_${segment}_ps = "
done
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"
bench_cpu
