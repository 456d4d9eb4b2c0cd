#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_VS:?SIGNOFF_VS is not set}"

root=$PWD
bench=$root/bench/drvtrim
work=$SIGNOFF_DIR
meas=$root/build/bin/tx_drvmeas
energy=$root/build/bin/tx_energy
make -s --no-print-directory build/bin/tx_drvmeas build/bin/tx_energy >&2
source "$root/bench/lib/cpu.sh"

target=50
ui=62.5e-12
pattern_start=900e-12
pattern=100001010001111001000101100111010100111110100001

source "$bench/zout.sh"
kitcells

# trim search, its impedance runs left in this folder
"$root/bench/lib/trimcodes.sh" "$work" > "$work/codes.txt"
pu_code=$(figure pu_code "$work/codes.txt")
pd_code=$(figure pd_code "$work/codes.txt")

final=$(zout "$pu_code" "$pd_code")
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"
echo "$final"

# every leg within 5% of the target, or the search has failed
echo "$final" > "$work/final.txt"
for name in pullup_p_ohm pullup_n_ohm pulldown_p_ohm pulldown_n_ohm; do
    value=$(figure "$name" "$work/final.txt")
    if ! awk -v z="$value" -v t=$target 'BEGIN { exit !(z >= 0.95 * t && z <= 1.05 * t) }'; then
        echo "drvtrim: $name is $value ohm at pu $pu_code, pd $pd_code, outside 5% of $target ohm" >&2
        exit 1
    fi
done

# pattern as PWL: settled 1 until 600p, settled 0 until the pattern, previous bit one UI later
pwl() {
    local shift=$1 invert=$2
    awk -v bits="$pattern" -v start="$pattern_start" -v ui=$ui -v shift="$shift" -v invert="$invert" \
        -v vdd="$SIGNOFF_VDD" 'BEGIN {
        edge = 10e-12
        level[0] = invert ? vdd : 0; level[1] = invert ? 0 : vdd
        printf "0 0 50p %s", level[1]
        printf " %.6gp %s %.6gp %s", (600e-12 + shift) * 1e12, level[1], (600e-12 + shift + edge) * 1e12, level[0]
        last = 0
        for (j = 1; j <= length(bits); ++j) {
            bit = substr(bits, j, 1) + 0
            if (bit == last) continue
            t = start + shift + (j - 1) * ui
            printf " %.6gp %s %.6gp %s", t * 1e12, level[last], (t + edge) * 1e12, level[bit]
            last = bit
        }
    }'
}

bits=${#pattern}
tstop=$(awk -v s=$pattern_start -v n="$bits" -v ui=$ui 'BEGIN { printf "%.6g", s + (n + 3) * ui }')
energy_from=$(awk -v s=$pattern_start -v ui=$ui 'BEGIN { printf "%.6g", s + 2 * ui }')
energy_to=$(awk -v s=$pattern_start -v n="$bits" -v ui=$ui 'BEGIN { printf "%.6g", s + (n + 2) * ui }')

transient() {
    local name=$1 post=$2 dir=$work/$1 saves="" gates="" names="" segment group leg code node
    mkdir -p "$dir"
    cp "$work/kitcells.sp" "$dir/"
    for segment in main post0 post1 post2 post3 post4; do
        for group in pup pdp pun pdn; do
            case $group in pu*) code=$pu_code ;; *) code=$pd_code ;; esac
            for leg in $(legs "$code"); do
                node=x_$segment.$group${leg/base/_base}
                saves+=" v(xdrv.$node)"
                gates+="let ${group}${leg/base/_base}_$segment = v(xdrv.$node)\n"
                names+=" ${group}${leg/base/_base}_$segment"
            done
        done
    done
    fill -e "s|@PU@|$(ties "$pu_code")|" -e "s|@PD@|$(ties "$pd_code")|" -e "s|@POST@|$post|" \
        -e "s|@PWL_M@|$(pwl 0 0)|" -e "s|@PWL_MB@|$(pwl 0 1)|" -e "s|@PWL_P@|$(pwl $ui 0)|" \
        -e "s|@PWL_PB@|$(pwl $ui 1)|" -e "s|@TSTOP@|$tstop|" -e "s|@SAVES@|$saves|" -e "s|@GATES@|$gates|" \
        -e "s|@GATENAMES@|$names|" "$bench/tran.sp" > "$dir/tran.sp"
    "$root/bench/lib/ngspice.sh" "$dir" tran.sp "$tstop" >&2
    echo "$names"
}

# FFE off, post code 22 on segments post1 to post4 (2 + 4 + 8 + 8 units) and 23 on all five
transient tran_k0 "0 0 0 0 0" > "$work/gates.txt" &
first=$!
transient tran_k22 "0 vdd vdd vdd vdd" > /dev/null &
wait_both $first $!
transient tran_k23 "vdd vdd vdd vdd vdd" > /dev/null

gate_args=()
for node in $(cat "$work/gates.txt"); do gate_args+=(--gate "$node"); done
inputs=(--input v_dm:i_dm --input v_dmb:i_dmb --input v_dp:i_dp --input v_dpb:i_dpb)

for run in k0 k22 k23; do
    wave=$work/tran_$run/tran.txt
    "$meas" tran --wave "$wave" --vdd "$SIGNOFF_VDD" --ui $ui --bits $pattern --from $pattern_start \
        --high 590e-12 --low 890e-12 --data v_dm "${gate_args[@]}" "${inputs[@]}" > "$work/tran_$run/figures.txt"
    "$energy" --wave "$wave" --supply "i(vdd)=$SIGNOFF_VDD" --supply "i(vvs)=$SIGNOFF_VS" \
        --from "$energy_from" --to "$energy_to" --bits "$bits" >> "$work/tran_$run/figures.txt"
done

# NAME FILE [FIGURE]: print FIGURE (default NAME) of FILE under NAME
report() {
    local value
    value=$(figure "${3:-$1}" "$2")
    echo "$1 = $value"
}

k0=$work/tran_k0/figures.txt
k22=$work/tran_k22/figures.txt
report vppd "$k0"
for name in bits bits_wrong delay_ps deemphasis_db gate_rise_ps gate_fall_ps input_cap_ff; do
    report ${name}_k0 "$k0" $name
done
report predriver_pj_per_bit_k0 "$k0" energy_vdd_pj_per_bit
report vs_pj_per_bit_k0 "$k0" energy_vvs_pj_per_bit
for name in bits_wrong deemphasis_db gate_rise_ps gate_fall_ps input_cap_ff; do
    report ${name}_k22 "$k22" $name
done
report predriver_pj_per_bit_k22 "$k22" energy_vdd_pj_per_bit
report vs_pj_per_bit_k22 "$k22" energy_vvs_pj_per_bit
k23=$work/tran_k23/figures.txt
for name in bits_wrong deemphasis_db; do
    report ${name}_k23 "$k23" $name
done
bench_cpu
