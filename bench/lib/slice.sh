# The slice alone as the transistor lane drives it: bench clocks and data words through kit buffers,
# static codes, awake. Sourced by a bench script that sets root.

# levels above the leaf cells, included by path
slice_levels="tx_predrv tx_drvseg tx_drv tx_sertap tx_slice"

# every bench that runs the slice lists these leaf cells, so that they come from $SIGNOFF_NETLIST
slice_leaves="tx_ckbuf tx_lmux2 tx_mux4 tx_ffesel tx_leggate tx_drvleg tx_pad"

# RATE: ui, period (ck2i) and the ck4 offset, as the transistor lane has them
slice_timing() {
    case $1 in
        16) ui=62.5e-12 period=500e-12 ck4_offset=70e-12 ;;
        20) ui=50e-12 period=400e-12 ck4_offset=56e-12 ;;
        *) echo "slice: the rate must be 16 or 20 Gb/s, not '$1'" >&2; return 1 ;;
    esac
}

# clocks start and data words launch at the same time, and the window of word 0's bit 0 opens
# at the ck4p0 edge after the ck2i fall that takes the word
slice_start=200e-12
slice_grid() {
    awk -v s=$slice_start -v o="$ck4_offset" -v p="$period" 'BEGIN { printf "%.6e", s + o + p / 2 }'
}

slice_rail() { if [ "$1" -ne 0 ]; then echo vdd; else echo 0; fi; }
slice_bits() {
    local value=$1 width=$2 i out=""
    for ((i = 0; i < width; i++)); do out+=" $(slice_rail $(( (value >> i) & 1 )))"; done
    echo "$out"
}

# POST PU PD: idle, post segment selects (1, 2, 4, 8 and 8 units, the second 8 from code 16) and
# the trim codes as register outputs hold them
slice_controls() {
    local k=$1 low b3=0 b4=0
    (( k >= 16 )) && b4=1
    (( k >= 8 )) && b3=1
    low=$(( k - 8 * b3 - 8 * b4 ))
    echo "0 $(slice_bits "$low" 3) $(slice_rail $b3) $(slice_rail $b4) $(slice_bits "$2" 8) $(slice_bits "$3" 8)"
}

# POST PU PD DATA: the deck's body with the options of bench/lib/solver.sh (solver_settings first);
# the caller adds vs, the load and the analysis at solver_step, and puts kitcells.sp
# (BUFx4_ASAP7_75t_L) beside the deck
slice_deck() {
    local post=$1 pu=$2 pd=$3 data=$4 cell net
    echo ".include $root/bench/lib/rules.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    for cell in $slice_leaves; do
        grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" ||
            { echo "slice: $SIGNOFF_NETLIST holds no $cell; list it in the bench's cells" >&2; return 1; }
    done
    for cell in $slice_levels; do echo ".include $root/cells/$cell.sp"; done
    cat <<DECK
.include $root/bench/lib/clocks.sp
.include kitcells.sp
.include $data

* the IP's vdd apart from the bench buffers', a source for each block's share
vddck vddck 0 {vdd}
vddser vddser 0 {vdd}
vddpre vdd 0 {vdd}
vddb vddb 0 {vdd}
vssb vssb 0 0

* solver: $solver_about
$solver_options

* bench wires to the slice inputs
$(for net in dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270; do
    echo "cw_$net $net 0 {0.15f*cscale*wl}"
  done)

xclk vddb vssb ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 bench_clocks start=$slice_start ck4offset=$ck4_offset period=$period

xslice vddck vddser vdd vsx 0 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 $(slice_controls "$post" "$pu" "$pd") txp txn tx_slice
DECK
}
