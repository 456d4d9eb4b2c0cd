# Shared by the calibration benches (replica, cmp, calcheck). The caller sets root and work and
# exports the SIGNOFF_ variables.

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_VS:?SIGNOFF_VS is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"

calmeas=$root/build/bin/tx_calmeas

fill() {
    sed -e "s|@RULES@|$root/bench/lib/rules.sp|" -e "s|@HEADER@|$SIGNOFF_HEADER|" \
        -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@CELLS@|$root/cells|" \
        -e "s|@VDD@|$SIGNOFF_VDD|g" -e "s|@VS@|$SIGNOFF_VS|g" "$@"
}

# the kit's buffer and flop, which bench/lib/kitcell.sh gives the project's junction rule
kitcells() {
    local cell
    for cell in BUFx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L; do
        "$root/bench/lib/kitcell.sh" $cell
    done
}

# NAME FILE: the value printed as "NAME = value" in FILE
figure() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -1)
    [ -n "$value" ] || { echo "cal: no $1 in $2" >&2; exit 1; }
    echo "$value"
}

# VALUE: a code as eight rail ties, LSB first
rail_bits() {
    local value=$1 bit out=""
    for bit in 0 1 2 3 4 5 6 7; do
        if (( (value >> bit) & 1 )); then out+=" vdd"; else out+=" 0"; fi
    done
    echo "$out"
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

legs="base b0 b1 b2 b3 b4 b5 b6 b7 half"

# current of every replica leg against its node voltage, each read in its own resistor with the node
# forced: legs/legs_zq.txt (PU1) and legs/legs_ri.txt (PU2 and PD), with the tap and vs
leg_tables() {
    local saves="" lets_zq="" lets_ri="" names_zq="" names_ri="" group leg line step
    step=$(calc "$SIGNOFF_VS / 128")
    for group in up1 up2 dn; do
        for leg in $legs; do
            saves+=" @r.xrep.r_${group}_$leg[i]"
            line="let ${group}_$leg = @r.xrep.r_${group}_$leg[i]\\n"
            if [ $group = up1 ]; then
                lets_zq+=$line names_zq+=" ${group}_$leg"
            else
                lets_ri+=$line names_ri+=" ${group}_$leg"
            fi
        done
    done
    mkdir -p "$work/legs"
    fill -e "s|@SAVES@|$saves|" -e "s|@STEP@|$step|g" -e "s|@LETS_ZQ@|$lets_zq|" -e "s|@LETS_RI@|$lets_ri|" \
        -e "s|@NAMES_ZQ@|$names_zq|" -e "s|@NAMES_RI@|$names_ri|" "$root/bench/cal/legs.sp" > "$work/legs/legs.sp"
    "$root/bench/lib/ngspice.sh" "$work/legs" legs.sp >&2
}
