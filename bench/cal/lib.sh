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

# MODE (pu or pd): nodesets at the replica's logic levels in that calibration mode, with rep_en
# and every code bit high
replica_nodesets() {
    local up={vdd} down=0 k line
    [ "$1" = pd ] && up=0 down={vdd}
    echo ".nodeset v(xrep.mode_b)=$up v(xrep.en_up1_b)=$down v(xrep.en_up1)=$up"
    echo ".nodeset v(xrep.en_dn_b)=$up v(xrep.en_dn)=$down v(xrep.en_b)=0 v(xrep.en_all)={vdd}"
    for k in $legs; do
        [ $k = base ] && continue
        line=".nodeset v(xrep.g_up1_${k}_b)=$down v(xrep.g_up1_$k)=$up v(xrep.g_dn_${k}_b)=$up v(xrep.g_dn_$k)=$down"
        [ $k = half ] || line+=" v(xrep.g_up2_${k}_b)=$up v(xrep.g_up2_$k)=$down"
        echo "$line"
    done
}

# [OFFSETS]: current of every replica leg against its node voltage, each read in its own resistor
# with the node forced, into legs/legs_zq.txt (PU1) and legs/legs_ri.txt (PU2 and PD) with the tap
# and vs. OFFSETS are instance parameters of tx_replica (" dvt_pu1=...").
# Each mode sweeps in a deck of its own, from nodesets at its own logic levels. The off switches'
# stack and drain nodes carry only femtoamperes at -40 C, and Newton iteration from zero bias failed
# the PU sweep's operating point at ff with rscale and cscale 1.2 (seed1 offsets), while nodesets
# of the PU levels in one deck for both sweeps failed the PD sweep at ff (rd_plus).
leg_tables() {
    local offsets=${1:-} step mode groups group leg saves lets names level source table
    step=$(calc "$SIGNOFF_VS / 128")
    for mode in pu pd; do
        if [ $mode = pu ]; then
            groups=up1 level=0 source=vzq table=../legs_zq.txt
        else
            groups="up2 dn" level=$SIGNOFF_VDD source=vri table=../legs_ri.txt
        fi
        saves="" lets="" names=""
        for group in $groups; do
            for leg in $legs; do
                saves+=" @r.xrep.r_${group}_$leg[i]"
                lets+="let ${group}_$leg = @r.xrep.r_${group}_$leg[i]\\n"
                names+=" ${group}_$leg"
            done
        done
        mkdir -p "$work/legs/$mode"
        replica_nodesets $mode > "$work/legs/$mode/nodesets.sp"
        fill -e "s|@MODE@|${mode^^}|" -e "s|@MODE_LEVEL@|$level|" -e "s|@SOURCE@|$source|" -e "s|@TABLE@|$table|" \
            -e "s|@OFFSETS@|$offsets|" -e "s|@SAVES@|$saves|" -e "s|@STEP@|$step|" -e "s|@LETS@|$lets|" \
            -e "s|@NAMES@|$names|" "$root/bench/cal/legs.sp" > "$work/legs/$mode/legs.sp"
        "$root/bench/lib/ngspice.sh" "$work/legs/$mode" legs.sp >&2
    done
}
