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

# the nulls, found as the replica bench finds them
leg_tables
"$calmeas" solve --sweep "$work/legs/legs_zq.txt" --group up1 --ohms 50 --out "$work/pu_sweep.txt"
"$calmeas" null --sweep "$work/pu_sweep.txt" --node node --tap tap > "$work/pu_null.txt"
pu=$(figure code "$work/pu_null.txt")
"$calmeas" solve --sweep "$work/legs/legs_ri.txt" --group up2 --code "$pu" --down-sweep "$work/legs/legs_ri.txt" \
    --down-group dn --out "$work/pd_sweep.txt"
"$calmeas" null --sweep "$work/pd_sweep.txt" --node node --tap tap > "$work/pd_null.txt"
pd=$(figure code "$work/pd_null.txt")
for code in "$pu" "$pd"; do
    [ "$code" -ge 1 ] && [ "$code" -le 254 ] || { echo "calcheck: null code $code has no neighbour" >&2; exit 1; }
done

# decisions in the order of the logic: name, mode, PU code, PD code, swap, cycles, expected decision.
# A code or mode change gets the 32 cycles that the logic allows; a swap alone is decided two cycles
# later, less than the logic allows, since only the comparator's own inputs move. A decision of 1
# means zq or ri above the tap, inverted when swapped; the PU is too weak below the tap, the PD above
schedule="pu_first 0 128 0 0 32 1
pu_low 0 $((pu - 1)) 0 0 32 0
pu_low_swap 0 $((pu - 1)) 0 1 2 1
pu_high 0 $((pu + 1)) 0 0 32 1
pu_high_swap 0 $((pu + 1)) 0 1 2 0
pd_first 1 $pu 128 0 32 0
pd_low 1 $pu $((pd - 1)) 0 32 1
pd_low_swap 1 $pu $((pd - 1)) 1 2 0
pd_high 1 $pu $((pd + 1)) 0 32 0
pd_high_swap 1 $pu $((pd + 1)) 1 2 1"
first=2e-9
cycle=2e-9

names=() modes=() pus=() pds=() swaps=() windows=() expect=() starts=()
start=$first
while read -r name mode pu_code pd_code swap cycles decision; do
    names+=("$name") modes+=("$mode") pus+=("$pu_code") pds+=("$pd_code") swaps+=("$swap")
    windows+=("$cycles") expect+=("$decision") starts+=("$start")
    start=$(calc "$start + $cycles * $cycle")
done <<<"$schedule"
count=${#names[@]}
tstop=$(calc "$start + 1e-9")

# NAME VALUES...: a control from the logic through a kit buffer, one value a window, launched 30 ps
# after the window's first rising edge
control() {
    local name=$1 pwl="0 0" last=0 j=0 value t
    shift
    for value in "$@"; do
        t=$(calc "${starts[$j]} * 1e12 + 30")
        [ "$value" = 1 ] && value=$SIGNOFF_VDD
        pwl+=" ${t}p $last $(calc "$t + 10")p $value"
        last=$value j=$((j + 1))
    done
    echo "v$name ${name}_src 0 pwl($pwl)\\nxb$name 0 bench ${name}_src $name BUFx4_ASAP7_75t_L\\n"
}
bit_values() {
    local bit=$1 code
    shift
    for code in "$@"; do echo $(( (code >> bit) & 1 )); done
}
controls=$(control rep_en $(printf '1 %.0s' "${names[@]}"))
controls+=$(control rep_mode "${modes[@]}")
controls+=$(control cmp_swap "${swaps[@]}")
controls+=$(control pu_half $(printf '0 %.0s' "${names[@]}"))
controls+=$(control pd_half $(printf '0 %.0s' "${names[@]}"))
for bit in 0 1 2 3 4 5 6 7; do
    controls+=$(control pu$bit $(bit_values $bit "${pus[@]}"))
    controls+=$(control pd$bit $(bit_values $bit "${pds[@]}"))
done

# cmp_en for the last cycle of each window; the flop samples the decision at the edge that ends it
en="0 0"
evaluate=()
for ((j = 0; j < count; j++)); do
    end=$(calc "${starts[$j]} + ${windows[$j]} * $cycle")
    t=$(calc "($end - $cycle) * 1e12 + 30")
    en+=" ${t}p 0 $(calc "$t + 10")p $SIGNOFF_VDD $(calc "$t + 2000")p $SIGNOFF_VDD $(calc "$t + 2010")p 0"
    evaluate+=("$(calc "$end - 1e-9 - 10e-12")")
done
controls+="vcmp_en cmp_en_src 0 pwl($en)\\nxbcmp_en 0 bench cmp_en_src cmp_en BUFx4_ASAP7_75t_L\\n"

mkdir -p "$work/tran"
cp "$work/kitcells.sp" "$work/tran/"
fill -e "s|@CONTROLS@|$controls|" -e "s|@TSTOP@|$tstop|" "$bench/calcheck.sp" > "$work/tran/calcheck.sp"
"$root/bench/lib/ngspice.sh" "$work/tran" calcheck.sp "$tstop" >&2
wave=$work/tran/calcheck.txt

# decisions, read 0.5 ns after the edge that ends each window
list() { local IFS=,; echo "$*"; }
"$calmeas" verdicts --wave "$wave" --clock ck --qn qn --vdd "$SIGNOFF_VDD" --from "$(calc "$first - 0.5e-9")" \
    --delay 0.5e-9 --windows "$(list "${windows[@]}")" --expect "$(list "${expect[@]}")" \
    --names "$(list "${names[@]}")" > "$work/verdicts.txt"

# settling after each code or mode change, to 50 uV of the level at which the comparator starts its
# decision; that level against the KCL tables; the input that the comparator saw
pu_settle=() pd_settle=() pu_times=() pd_times=() pu_codes=() pd_codes=()
for ((j = 1; j < count; j++)); do
    [ "${windows[$j]}" = 32 ] || continue
    column=zq
    [ "${modes[$j]}" = 1 ] && column=ri
    "$calmeas" settle --wave "$wave" --column $column --from "${starts[$j]}" --to "${evaluate[$j]}" \
        --tolerance 50e-6 > "$work/settle_$j.txt"
    if [ $column = zq ]; then
        pu_settle+=(--value "$(figure settle "$work/settle_$j.txt")") pu_times+=("${evaluate[$j]}")
        pu_codes+=("${pus[$j]}")
    else
        pd_settle+=(--value "$(figure settle "$work/settle_$j.txt")") pd_times+=("${evaluate[$j]}")
        pd_codes+=("${pds[$j]}")
    fi
done

echo "pu_code = $pu"
echo "pd_code = $pd"
grep -E '^(decision_|wrong)' "$work/verdicts.txt" | sed 's/^wrong/cal_wrong_decisions/'
"$calmeas" worst --name zq_settle_ns --scale 1e9 "${pu_settle[@]}"
"$calmeas" worst --name ri_settle_ns --scale 1e9 "${pd_settle[@]}"
"$calmeas" agree --wave "$wave" --column zq --times "$(list "${pu_times[@]}")" --sweep "$work/pu_sweep.txt" \
    --codes "$(list "${pu_codes[@]}")" | sed 's/^worst_error = /zq_kcl_error_v = /'
"$calmeas" agree --wave "$wave" --column ri --times "$(list "${pd_times[@]}")" --sweep "$work/pd_sweep.txt" \
    --codes "$(list "${pd_codes[@]}")" | sed 's/^worst_error = /ri_kcl_error_v = /'
input_names=()
for name in "${names[@]}"; do input_names+=("input_${name}_mv"); done
"$calmeas" difference --wave "$wave" --plus zq --minus tap --times "$(list "${evaluate[@]:0:5}")" \
    --names "$(list "${input_names[@]:0:5}")" --scale 1000
"$calmeas" difference --wave "$wave" --plus ri --minus tap --times "$(list "${evaluate[@]:5}")" \
    --names "$(list "${input_names[@]:5}")" --scale 1000
bench_cpu
