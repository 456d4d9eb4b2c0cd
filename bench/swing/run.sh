#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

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

kitcells
for deck in swing ac; do
    mkdir -p "$work/$deck"
    cp "$work/kitcells.sp" "$work/$deck/"
    fill -e "s|@PU@|$(ties "$pu_code")|" -e "s|@PD@|$(ties "$pd_code")|" "$root/bench/swing/$deck.sp" \
        > "$work/$deck/$deck.sp"
done
"$root/bench/lib/ngspice.sh" "$work/swing" swing.sp 2100e-12 >&2 &
first=$!
"$root/bench/lib/ngspice.sh" "$work/ac" ac.sp >&2 &
wait_both $first $!

"$check" swing --wave "$work/swing/swing.txt" --column vdiff --high 690e-12 --low 1390e-12 --again 2090e-12
"$check" cpad --ac "$work/ac/ac.txt" --frequency 6e9 --pad cpad_pu_ff=pullup_im --pad cpad_pd_ff=pulldown_im
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"
bench_cpu
