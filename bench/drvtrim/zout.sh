# Impedance runs of the driver, sourced by bench/drvtrim/run.sh and bench/lib/trimcodes.sh.
# The caller sets root (the project) and work (its run folder) and exports the SIGNOFF_ variables.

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

kitcells() {
    if [ ! -f "$work/kitcells.sp" ]; then
        "$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > "$work/kitcells.tmp"
        mv "$work/kitcells.tmp" "$work/kitcells.sp"
    fi
}

# impedance run at one pull-up and pull-down code, figures on stdout; a code pair runs once a folder
zout() {
    local pu=$1 pd=$2 dir=$work/zout_$1_$2 mids="" names="" segment leg
    if [ -f "$dir/figures.txt" ]; then
        cat "$dir/figures.txt"
        return
    fi
    mkdir -p "$dir"
    cp "$work/kitcells.sp" "$dir/"
    for segment in main post0 post1 post2 post3 post4; do
        for leg in $(legs "$pu"); do
            mids+="let mid_pu_${segment}_$leg = v(xdrv.x_$segment.x_pup${leg/base/_base}.mid)\n"
            names+=" mid_pu_${segment}_$leg"
        done
        for leg in $(legs "$pd"); do
            mids+="let mid_pd_${segment}_$leg = v(xdrv.x_$segment.x_pdp${leg/base/_base}.mid)\n"
            names+=" mid_pd_${segment}_$leg"
        done
    done
    fill -e "s|@PU@|$(ties "$pu")|" -e "s|@PD@|$(ties "$pd")|" -e "s|@MIDS@|$mids|" -e "s|@MIDNAMES@|$names|" \
        "$root/bench/drvtrim/zout.sp" > "$dir/zout.sp"
    "$root/bench/lib/ngspice.sh" "$dir" zout.sp 2920e-12 >&2
    "$root/build/bin/tx_drvmeas" zout --wave "$dir/zout.txt" --first 800e-12,1205e-12,1615e-12 \
        --second 2100e-12,2505e-12,2915e-12 > "$dir/figures.tmp"
    mv "$dir/figures.tmp" "$dir/figures.txt"
    cat "$dir/figures.txt"
}

figure() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2")
    [ -n "$value" ] || { echo "zout: no $1 in $2" >&2; exit 1; }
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
