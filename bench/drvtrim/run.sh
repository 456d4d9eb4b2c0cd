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

target=50
ui=62.5e-12
pattern_start=900e-12
pattern=100001010001111001000101100111010100111110100001

bench/lib/kitcell.sh BUFx4_ASAP7_75t_L > "$work/kitcells.sp"

# a code as eight ties, LSB first
ties() {
    local code=$1 out="" bit
    for bit in 0 1 2 3 4 5 6 7; do
        if (( (code >> bit) & 1 )); then out+="vdd "; else out+="0 "; fi
    done
    echo "$out"
}

# legs that a code turns on: base first, then the set bits
legs() {
    local code=$1 bit
    echo base
    for bit in 0 1 2 3 4 5 6 7; do
        if (( (code >> bit) & 1 )); then echo "$bit"; fi
    done
}

fill() {
    sed -e "s|@RULES@|$root/bench/lib/rules.sp|" -e "s|@HEADER@|$SIGNOFF_HEADER|" \
        -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@CELLS@|$root/cells|" "$@"
}

# impedance run at one pull-up and pull-down code, figures on stdout
zout() {
    local pu=$1 pd=$2 dir=$work/zout_$1_$2 mids="" names="" leg
    if [ -f "$dir/figures.txt" ]; then
        cat "$dir/figures.txt"
        return
    fi
    mkdir -p "$dir"
    cp "$work/kitcells.sp" "$dir/"
    for leg in $(legs "$pu"); do
        mids+="let mid_pu_$leg = v(xdrv.x_pup${leg/base/_base}_main.mid)\n"
        names+=" mid_pu_$leg"
    done
    for leg in $(legs "$pd"); do
        mids+="let mid_pd_$leg = v(xdrv.x_pdp${leg/base/_base}_main.mid)\n"
        names+=" mid_pd_$leg"
    done
    fill -e "s|@PU@|$(ties "$pu")|" -e "s|@PD@|$(ties "$pd")|" -e "s|@MIDS@|$mids|" -e "s|@MIDNAMES@|$names|" \
        "$bench/zout.sp" > "$dir/zout.sp"
    "$root/bench/lib/ngspice.sh" "$dir" zout.sp 1840e-12 >&2
    "$meas" zout --wave "$dir/zout.txt" --first 798e-12,863e-12,938e-12 --second 1698e-12,1763e-12,1838e-12 \
        > "$dir/figures.txt"
    cat "$dir/figures.txt"
}

figure() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2")
    [ -n "$value" ] || { echo "drvtrim: no $1 in $2" >&2; exit 1; }
    echo "$value"
}

mean() {
    local a b
    a=$(figure "$1" "$3")
    b=$(figure "$2" "$3")
    awk -v a="$a" -v b="$b" 'BEGIN { printf "%.6g", (a + b) / 2 }'
}

# both background jobs run to their end before a failure stops the script
wait_both() {
    local status=0
    wait "$1" || status=1
    wait "$2" || status=1
    return $status
}

# bisection: the largest code whose impedance is still at or above the target, for both legs at once
pu_low=0 pu_high=255 pd_low=0 pd_high=255
for step in 1 2 3 4 5 6 7 8; do
    pu=$(( (pu_low + pu_high + 1) / 2 ))
    pd=$(( (pd_low + pd_high + 1) / 2 ))
    zout "$pu" "$pd" > /dev/null
    file=$work/zout_${pu}_${pd}/figures.txt
    zpu=$(mean pullup_p_ohm pullup_n_ohm "$file")
    zpd=$(mean pulldown_p_ohm pulldown_n_ohm "$file")
    echo "drvtrim: step $step, pu $pu: $zpu ohm, pd $pd: $zpd ohm" >&2
    if awk -v z="$zpu" -v t=$target 'BEGIN { exit !(z >= t) }'; then pu_low=$pu; else pu_high=$((pu - 1)); fi
    if awk -v z="$zpd" -v t=$target 'BEGIN { exit !(z >= t) }'; then pd_low=$pd; else pd_high=$((pd - 1)); fi
done

# the nearer of the bracketing codes
pu_next=$(( pu_low < 255 ? pu_low + 1 : 255 ))
pd_next=$(( pd_low < 255 ? pd_low + 1 : 255 ))
zout "$pu_low" "$pd_low" > /dev/null &
first=$!
zout "$pu_next" "$pd_next" > /dev/null &
wait_both $first $!
low_run=$work/zout_${pu_low}_${pd_low}/figures.txt
next_run=$work/zout_${pu_next}_${pd_next}/figures.txt
nearer() {
    local a b
    a=$(mean "$3" "$4" "$low_run")
    b=$(mean "$3" "$4" "$next_run")
    awk -v a="$a" -v b="$b" -v t=$target -v low="$1" -v upper="$2" \
        'BEGIN { print ((a - t) ^ 2 <= (b - t) ^ 2) ? low : upper }'
}
pu_code=$(nearer "$pu_low" "$pu_next" pullup_p_ohm pullup_n_ohm)
pd_code=$(nearer "$pd_low" "$pd_next" pulldown_p_ohm pulldown_n_ohm)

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
    for segment in main post4; do
        for group in pup pdp pun pdn; do
            case $group in pu*) code=$pu_code ;; *) code=$pd_code ;; esac
            for leg in $(legs "$code"); do
                node=$group${leg/base/_base}_$segment
                saves+=" v(xdrv.$node)"
                gates+="let $node = v(xdrv.$node)\n"
                names+=" $node"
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

# FFE off, and post code 22 on segments post1 to post4 (2 + 4 + 8 + 8 units)
transient tran_k0 "0 0 0 0 0" > "$work/gates.txt" &
first=$!
transient tran_k22 "0 vdd vdd vdd vdd" > /dev/null &
wait_both $first $!

gate_args=()
for node in $(cat "$work/gates.txt"); do gate_args+=(--gate "$node"); done
inputs=(--input v_dm:i_dm --input v_dmb:i_dmb --input v_dp:i_dp --input v_dpb:i_dpb)

for run in k0 k22; do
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
