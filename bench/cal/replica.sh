#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
work=$SIGNOFF_DIR
bench=$root/bench/cal
source "$bench/lib.sh"
source "$root/bench/lib/cpu.sh"
make -s --no-print-directory build/bin/tx_calmeas build/bin/tx_modeltable >&2
table=$root/build/bin/tx_modeltable

kitcells > "$work/kitcells.sp"
codes_compared="0 40 81 160 255"

leg_tables

# zq against the PU code with the 50 ohm resistor, then ri against the PD code with PU2 at the PU
# code found, both by KCL on the leg tables; calcheck checks the decisions either side in a transient
"$calmeas" solve --sweep "$work/legs/legs_zq.txt" --group up1 --ohms 50 --out "$work/pu_sweep.txt"
"$calmeas" null --sweep "$work/pu_sweep.txt" --node node --tap tap > "$work/pu_null.txt"
pu_code=$(figure code "$work/pu_null.txt")
"$calmeas" solve --sweep "$work/legs/legs_ri.txt" --group up2 --code "$pu_code" --down-sweep "$work/legs/legs_ri.txt" \
    --down-group dn --out "$work/pd_sweep.txt"
"$calmeas" null --sweep "$work/pd_sweep.txt" --node node --tap tap > "$work/pd_null.txt"

# the driver at each compared code: 600 ps at vs/2-10m (the code changes at its start), then 450 ps
# at vs/2 and at vs/2+10m, each sampled 5 ps before its end
start=800e-12
period=1500e-12
codes_pwl="" force="0 0 50p $(calc "$SIGNOFF_VS / 2 - 0.01")"
for bit in 0 1 2 3 4 5 6 7; do
    pwl="0 0" k=0 last=0
    for code in $codes_compared; do
        level=0; (( (code >> bit) & 1 )) && level=$SIGNOFF_VDD
        t=$(calc "($start + $k * $period) * 1e12")
        pwl+=" ${t}p $last $(calc "$t + 10")p $level"
        last=$level k=$((k + 1))
    done
    codes_pwl+="vcode$bit code${bit}_src 0 pwl($pwl)\nxbcode$bit 0 bench code${bit}_src c$bit BUFx4_ASAP7_75t_L\n"
done
k=0
low=$(calc "$SIGNOFF_VS / 2 - 0.01") mid=$(calc "$SIGNOFF_VS / 2") high=$(calc "$SIGNOFF_VS / 2 + 0.01")
for code in $codes_compared; do
    t=$(calc "($start + $k * $period) * 1e12")
    force+=" $(calc "$t + 600")p $low $(calc "$t + 605")p $mid $(calc "$t + 1050")p $mid $(calc "$t + 1055")p $high"
    force+=" $(calc "$t + 1500")p $high $(calc "$t + 1505")p $low"
    k=$((k + 1))
done
count=$(wc -w <<<"$codes_compared")
tstop=$(calc "$start + $count * $period")
mkdir -p "$work/track"
cp "$work/kitcells.sp" "$work/track/"
fill -e "s|@CODES@|$codes_pwl|" -e "s|@FORCE@|$force|" -e "s|@TSTOP@|$tstop|" "$bench/track.sp" > "$work/track/track.sp"
"$root/bench/lib/ngspice.sh" "$work/track" track.sp "$tstop" >&2

"$calmeas" track --sweep-up "$work/legs/legs_zq.txt" --sweep-down "$work/legs/legs_ri.txt" --wave "$work/track/track.txt" --codes "${codes_compared// /,}" \
    --start "$start" --period "$period" --offsets 595e-12,1045e-12,1495e-12 --vs "$SIGNOFF_VS" \
    --up up1 --down dn --pad-up v_txp --current-up i_up --pad-down v_txn --current-down i_down \
    > "$work/track.txt"

# pull-up offset and impedance at code 81, dV/dI over vs/2 +-10 mV as the driver benches
"$calmeas" zout --sweep "$work/legs/legs_zq.txt" --group up1 --side pullup --code 81 --at "$mid" --span 0.01 \
    --vs "$SIGNOFF_VS" > "$work/pu_c81.txt"
"$calmeas" zout --sweep "$work/legs/legs_ri.txt" --group dn --side pulldown --code 81 --at "$mid" --span 0.01 \
    --vs "$SIGNOFF_VS" > "$work/pd_c81.txt"
# the same at the codes found, the impedance that calibration gives the driver at this corner
pd_code=$(figure code "$work/pd_null.txt")
"$calmeas" zout --sweep "$work/legs/legs_zq.txt" --group up1 --side pullup --code "$pu_code" --at "$mid" --span 0.01 \
    --vs "$SIGNOFF_VS" > "$work/pu_found.txt"
"$calmeas" zout --sweep "$work/legs/legs_ri.txt" --group dn --side pulldown --code "$pd_code" --at "$mid" \
    --span 0.01 --vs "$SIGNOFF_VS" > "$work/pd_found.txt"
tap=$(figure tap "$work/pu_null.txt")
"$calmeas" range --sweep "$work/legs/legs_zq.txt" --group up1 --tap "$tap" > "$work/range.txt"

# tables for the link model
corner="$SIGNOFF_CORNER (vdd $SIGNOFF_VDD V, vs $SIGNOFF_VS V, $SIGNOFF_TEMP C)"
for group in up1 up2 dn; do
    case $group in
        up1) what="replica PU1 leg-group I-V, vs to zq: current out of vs of each leg (A) against zq (V)"
             file=replica_pu1_iv.txt sweepfile=legs_zq.txt ;;
        up2) what="replica PU2 leg-group I-V, vs to ri, half leg held off: current out of vs of each leg (A) against ri (V)"
             file=replica_pu2_iv.txt sweepfile=legs_ri.txt ;;
        dn) what="replica PD leg-group I-V, ri to vss: current into vss of each leg (A) against ri (V)"
            file=replica_pd_iv.txt sweepfile=legs_ri.txt ;;
    esac
    columns=(--column v_node=v-sweep)
    for leg in $legs; do columns+=(--column "i_$leg=${group}_$leg"); done
    "$table" --sweep "$work/legs/$sweepfile" --out "$work/$file" --what "$what" --corner "$corner" "${columns[@]}"
done
"$table" --sweep "$work/pu_sweep.txt" --out "$work/replica_zq.txt" --corner "$corner" \
    --what "replica zq against the PU code, PU1 half leg off, 50 ohm external resistor, by KCL on the PU1 leg table: code, zq (V), divider tap (V), vs (V)" \
    --column code=code --column v_zq=node --column v_tap=tap --column v_vs=vs
"$table" --sweep "$work/pd_sweep.txt" --out "$work/replica_ri.txt" --corner "$corner" \
    --what "replica ri against the PD code, PU2 at code $pu_code with its half leg off, PD half leg off, by KCL on the leg tables: code, ri (V), divider tap (V), vs (V)" \
    --column code=code --column v_ri=node --column v_tap=tap --column v_vs=vs

# figures
report() {
    echo "$1 = $(figure "$3" "$2")"
}
report pu_null_code "$work/pu_null.txt" null_code
report pu_code "$work/pu_null.txt" code
report pd_null_code "$work/pd_null.txt" null_code
report pd_code "$work/pd_null.txt" code
report pu_crossings "$work/pu_null.txt" crossings
report pu_backward_steps "$work/pu_null.txt" backward_steps
report pd_crossings "$work/pd_null.txt" crossings
report pd_backward_steps "$work/pd_null.txt" backward_steps
echo "tap_v = $tap"
echo "tap_ratio = $(calc "$tap / $SIGNOFF_VS")"
echo "voff_mv = $(calc "$(figure offset_v "$work/pu_c81.txt") * 1000")"
report pu_c81_ohm "$work/pu_c81.txt" slope_ohm
report pu_c81_vi_ohm "$work/pu_c81.txt" ratio_ohm
report pd_c81_ohm "$work/pd_c81.txt" slope_ohm
report pd_c81_vi_ohm "$work/pd_c81.txt" ratio_ohm
report pu_found_ohm "$work/pu_found.txt" slope_ohm
report pu_found_vi_ohm "$work/pu_found.txt" ratio_ohm
report pd_found_ohm "$work/pd_found.txt" slope_ohm
report pd_found_vi_ohm "$work/pd_found.txt" ratio_ohm
report rext_min_ohm "$work/range.txt" rext_min_ohm
report rext_max_ohm "$work/range.txt" rext_max_ohm
grep -E '^(driver|replica|track)_' "$work/track.txt"
bench_cpu
