#!/usr/bin/env bash
# Every table of the link model at the corner of $SIGNOFF_HEADER, into DIR: calibration first
# (bench/lib/calibrate.sh), then the driver and the slice at the calibrated codes, and the channels.
# Prints the codes and a few figures of the tables, and tables_cpu_s, the CPU time of the whole run.
# usage: [RATE_GBPS=16|20] tables.sh DIR
# The slice's edges and the Vs current are made at the rate's UI and say so ("rate 20 Gb/s"), so
# that the model refuses them at another rate. Calibration and the channels do not depend on it.
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_VS:?SIGNOFF_VS is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
: "${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
out=${1:?usage: tables.sh DIR}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/link
mkdir -p "$work"
linktable=$root/build/bin/tx_linktable
make -s --no-print-directory -C "$root" build/bin/tx_linktable build/bin/tx_model build/bin/tx_pwl build/bin/tx_solver >&2
source "$root/bench/lib/drvfeed.sh"
source "$root/bench/lib/slice.sh"
source "$root/bench/lib/solver.sh"
solver_settings

rate=${RATE_GBPS:-16}
slice_timing "$rate"

value_of() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -1)
    [ -n "$value" ] || { echo "tables: no $1 in $2" >&2; exit 1; }
    echo "$value"
}
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# the corner's passive scales, from the header that every deck includes
header_param() {
    local value
    value=$(sed -n "s/^\.param $1 *= *\([-+0-9.eE]*\) *\$/\1/p" "$SIGNOFF_HEADER" | tail -1)
    [ -n "$value" ] || { echo "tables: no .param $1 in $SIGNOFF_HEADER" >&2; exit 1; }
    echo "$value"
}
cscale=$(header_param cscale)
rscale=$(header_param rscale)

# TABLES_PART=slice runs the slice run alone on PU_CODE and PD_CODE, for trials of its solver
# settings (make convergence), and writes only its tables and figures
part=${TABLES_PART:-all}
case $part in all|slice) ;; *) echo "tables: TABLES_PART must be all or slice, not '$part'" >&2; exit 1 ;; esac
if [ "$part" = slice ]; then
    pu_code=${PU_CODE:-} pd_code=${PD_CODE:-}
    for code in "$pu_code" "$pd_code"; do
        [[ $code =~ ^[0-9]+$ ]] && [ "$code" -le 255 ] ||
            { echo "tables: TABLES_PART=slice needs PU_CODE and PD_CODE from 0 to 255" >&2; exit 1; }
    done
else
    "$root/bench/lib/calibrate.sh" "$out" --keep-on-fail > "$out/codes.txt"
    pu_code=$(value_of pu_code "$out/codes.txt")
    pd_code=$(value_of pd_code "$out/codes.txt")
fi

# TABLES_ON_CAL_FAIL=stop (the model bench) ends here when the logic's calibration on these tables
# does not end done, because no driver or link table follows from codes that failed; the marker
# tells the model that the folder holds calibration alone. Otherwise the codes that the logic kept
# are used.
case ${TABLES_ON_CAL_FAIL:-keep} in keep|stop) ;; *) echo "tables: TABLES_ON_CAL_FAIL must be keep or stop" >&2; exit 1 ;; esac
rm -f "$out/calibration_only.txt"
if [ "$part" = all ] && [ "${TABLES_ON_CAL_FAIL:-keep}" = stop ] && ! "$root/build/bin/tx_model" cal --tables "$out" > "$work/cal_check.txt"; then
    echo "# calibration on the replica and comparator tables did not end done ($work/cal_check.txt)" \
        > "$out/calibration_only.txt"
    echo "pu_code = $pu_code"
    echo "pd_code = $pd_code"
    echo "link_tables = 0"
    times > "$work/times.txt"
    awk 'NR == 2 { split($1, a, /[ms]/); split($2, b, /[ms]/); printf "tables_cpu_s = %.1f\n", 60 * (a[1] + b[1]) + a[2] + b[2] }' \
        "$work/times.txt"
    exit 0
fi

# PU PD RATE: every table's first line, "any" where a table holds for every code or rate
heading() {
    echo "corner $SIGNOFF_CORNER, temp $SIGNOFF_TEMP C, vdd $SIGNOFF_VDD V, vs $SIGNOFF_VS V, pu_code $1, pd_code $2, rate $3, schematic"
}
"$linktable" setup --vdd "$SIGNOFF_VDD" --vs "$SIGNOFF_VS" --cscale "$cscale" --rscale "$rscale" --pu "$pu_code" \
    --pd "$pd_code" --about "$(heading "$pu_code" "$pd_code" any)" --out "$out"

# Every driver deck starts from the state of one power-up transient (data 0, post code 0, pads
# held at a quarter and three quarters of vs), given to its operating point as nodesets. Found
# from nothing, that operating point takes about 1700 Newton iterations (30 s at tt); from the
# nodesets it takes a few. At 400 ps the trim code steps to 255 and the pads to 0, the state at
# the start of the leg tables' sweep.
code_pwl() {
    local level
    level=$(level_of $(( ($1 >> $2) & 1 )))
    echo "pwl(0 0 50p $level 400p $level 410p {vdd})"
}

# the driver with its serial inputs from sources src_*, its post selects through kit buffers from
# sources src_post0..4, codes on nets pu0..7 and pd0..7, awake
driver_block() {
    local bit
    serial_inputs
    for bit in 0 1 2 3 4; do
        echo "xbuf_post$bit 0 vddb src_post$bit post$bit BUFx4_ASAP7_75t_L"
        echo "cw_post$bit post$bit 0 {0.15f*cscale*wl}"
    done
    cat <<DECK

xdrv vdd vs 0 txp txn sm smb sp spb 0 post0 post1 post2 post3 post4
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 tx_drv
DECK
}

# post code 0
post_zero() {
    local bit
    for bit in 0 1 2 3 4; do echo "vsrc_post$bit src_post$bit 0 0"; done
}

# codes as static levels, as the logic's registers hold them
level_of() { if [ "$1" = 1 ]; then echo "{vdd}"; else echo 0; fi; }
static_codes() {
    local bit
    for bit in 0 1 2 3 4 5 6 7; do
        echo "vpu$bit pu$bit 0 $(level_of $(( ($1 >> bit) & 1 )))"
        echo "vpd$bit pd$bit 0 $(level_of $(( ($2 >> bit) & 1 )))"
    done
}

powerup() {
    local dir=$work/powerup
    mkdir -p "$dir"
    kit_cells "$dir"
    cat > "$dir/powerup.sp" <<DECK
tables: driver power-up at pu $pu_code, pd $pd_code, then every trim leg on, corner $SIGNOFF_CORNER
$(fill_common)

.options method=gear
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
vvs vs 0 pwl(0 0 50p {vs})
vsrc_sm src_sm 0 0
vsrc_smb src_smb 0 pwl(0 0 50p {vdd})
vsrc_sp src_sp 0 0
vsrc_spb src_spb 0 pwl(0 0 50p {vdd})
$(post_zero)
$(for bit in 0 1 2 3 4 5 6 7; do
    echo "vpu$bit pu$bit 0 $(code_pwl "$pu_code" $bit)"
    echo "vpd$bit pd$bit 0 $(code_pwl "$pd_code" $bit)"
  done)
$(driver_block)
vpadp txp 0 pwl(0 0 50p {0.25*vs} 400p {0.25*vs} 450p 0)
vpadn txn 0 pwl(0 0 50p {0.75*vs} 400p {0.75*vs} 450p 0)

.control
tran 1p 800p 0 5p uic
set wr_singlescale
set wr_vecnames
wrdata powerup.txt all
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
.endc
.end
DECK
    "$root/bench/lib/ngspice.sh" "$dir" powerup.sp 800e-12 >&2
    "$linktable" nodeset --wave "$dir/powerup.txt" --at 395e-12 --out "$work/nodeset_codes.sp"
    "$linktable" nodeset --wave "$dir/powerup.txt" --at 795e-12 --out "$work/nodeset_all_legs.sp"
}

# the driver's own capacitance on each pad as the swing bench takes it: AC at 6 GHz with the pads
# held, data 0 (N pull-up and P pull-down on)
capacitance() {
    local dir=$work/cap
    mkdir -p "$dir"
    kit_cells "$dir"
    cat > "$dir/cap.sp" <<DECK
tables: driver's own pad capacitance, pu $pu_code, pd $pd_code, corner $SIGNOFF_CORNER
$(fill_common)
.include $work/nodeset_codes.sp

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvs vs 0 {vs}
vsrc_sm src_sm 0 0
vsrc_smb src_smb 0 {vdd}
vsrc_sp src_sp 0 0
vsrc_spb src_spb 0 {vdd}
$(post_zero)
$(static_codes "$pu_code" "$pd_code")
$(driver_block)

* each pad held at its level into 100 ohm, without the pad capacitor
vpadp txp 0 dc {0.25*vs} ac 1
vpadn txn 0 dc {0.75*vs} ac 1

.control
ac lin 3 5e9 7e9
let pullup_im = imag(-i(vpadn))
let pulldown_im = imag(-i(vpadp))
set wr_singlescale
set wr_vecnames
wrdata cap.txt pullup_im pulldown_im
.endc
.end
DECK
    "$root/bench/lib/ngspice.sh" "$dir" cap.sp >&2
    "$linktable" driver-cap --ac "$dir/cap.txt" --frequency 6e9 --pullup pullup_im --pulldown pulldown_im \
        --about "$(heading "$pu_code" "$pd_code" any)" --out "$out" > "$dir/figures.txt"
}

# each leg group's current against the pad voltage, every trim leg on: the N pull-up and the P
# pull-down, both pads swept together, each current read in its leg's resistor
leg_tables() {
    local dir=$work/iv lets="" names="" saves="" side group segment sum column leg
    mkdir -p "$dir"
    kit_cells "$dir"
    for side in pu pd; do
        for group in base 0 1 2 3 4 5 6 7; do
            column=${side}_b$group
            [ $group = base ] && column=${side}_base
            sum=""
            for segment in main post0 post1 post2 post3 post4; do
                leg=pdp
                [ $side = pu ] && leg=pun
                sum+="+@r.xdrv.x_$segment.x_$leg${group/base/_base}.rleg[i]"
                saves+=" @r.xdrv.x_$segment.x_$leg${group/base/_base}.rleg[i]"
            done
            lets+="let $column = ${sum#+}"$'\n'
            names+=" $column"
        done
    done
    cat > "$dir/iv.sp" <<DECK
tables: driver leg groups against pad voltage, every trim leg on, corner $SIGNOFF_CORNER
$(fill_common)
.include $work/nodeset_all_legs.sp

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvs vs 0 {vs}
vsrc_sm src_sm 0 0
vsrc_smb src_smb 0 {vdd}
vsrc_sp src_sp 0 0
vsrc_spb src_spb 0 {vdd}
$(post_zero)
$(static_codes 255 255)
$(driver_block)

vsweep pad 0 0
vpadp pad txp 0
vpadn pad txn 0

.control
save$saves
dc vsweep 0 $SIGNOFF_VS $(calc "$SIGNOFF_VS / 90")
$lets
set wr_singlescale
set wr_vecnames
wrdata iv.txt$names
.endc
.end
DECK
    "$root/bench/lib/ngspice.sh" "$dir" iv.sp >&2
    "$linktable" driver-iv --sweep "$dir/iv.txt" --units 64 --about "$(heading any any any)" --out "$out"
}

# The slice's steps and edges: the slice at post code 0 into the pads and 100 ohm from an ideal vs,
# from power-up (uic) two lead words and then the pattern twice, one period of 32 UI holding every
# five-bit history once and an edge in every cell of the edge table. The edges are placed on the
# grid of the words' launch, and the steps are fitted on the first period. The pads cross about
# 155 ps after the window opens at ss; the search for that delay goes up to 250 ps at either rate.
slice_lead=16

slice_run() {
    local dir=$work/slice pattern grid delay_max tstop words
    mkdir -p "$dir"
    "$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > "$dir/kitcells.sp"
    pattern=$("$linktable" pattern)
    grid=$(slice_grid)
    delay_max=250e-12
    tstop=$(calc "$grid + ($slice_lead + 64) * $ui + $delay_max")
    words=$(( (slice_lead + 64) / 8 + 1 ))
    "$linktable" slice-words --pattern "$pattern" --lead $slice_lead --words $words --out "$dir/words.txt"
    "$root/build/bin/tx_pwl" --in "$dir/words.txt" --vdd "$SIGNOFF_VDD" --launch $slice_start --period "$period" \
        --edge 10e-12 --out "$dir/data.sp"
    {
        echo "tables: slice into the pads and 100 ohm, post code 0, pu $pu_code, pd $pd_code, corner $SIGNOFF_CORNER"
        slice_deck 0 "$pu_code" "$pd_code" data.sp
        cat <<DECK

vsb vsx 0 {vs}
rload txp txn 100

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p $tstop 0 $solver_step uic
rusage all
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
wrdata slice.txt v(txp) v(txn)
.endc
.end
DECK
    } > "$dir/slice.sp"
    local TIMEFORMAT='%U %S'
    { time "$root/bench/lib/ngspice.sh" "$dir" slice.sp "$tstop" >&3 2>&3; } 3>&2 2> "$dir/cpu.txt"

    # the options are kept beside the deck for a rerun at another step ceiling (make tables-convergence)
    local options=(--pos 'v(txp)' --neg 'v(txn)' --pattern "$pattern" --lead $slice_lead --grid "$grid" --ui $ui
        --delay-max "$delay_max" --about "$(heading "$pu_code" "$pd_code" "$rate Gb/s")")
    printf '%s\n' "${options[@]}" > "$dir/edges_options.txt"
    "$linktable" slice-edges --wave "$dir/slice.txt" "${options[@]}" --out "$out" > "$dir/figures.txt"
    awk '{ printf "slice_cpu_s = %.1f\n", $1 + $2 }' "$dir/cpu.txt" >> "$dir/figures.txt"
    "$root/build/bin/tx_solver" rusage --log "$dir/run.log" --span "$tstop" --ui "$ui" | sed 's/^/slice_/' >> "$dir/figures.txt"
}

# CHANNEL: the far end's response to a 1 V differential step at the pads, from an ideal source of
# 2 V through 50 ohm a side (the calibrated driver's resistance) into the channel and the far end.
# Each pad carries the near end's capacitance, the pad (tx_pad) and the driver's own capacitance
# (the mean of its pull-up-on and pull-down-on values in driver_cap.txt), so that the wave that
# the far end reflects is reflected again at the near end, as it is at the driver. A current
# source gives that capacitance the charge of the source's 1 ps ramp, so the wave launched into
# the channel is the ideal source's: the slice's pad steps, taken into the pads and 100 ohm,
# already carry the near end's own pole, and the model convolves them with this step.
channel_run() {
    local channel=$1 dir=$work/channel_$1 tstop near_cap
    case $channel in short) tstop=2.7e-9 ;; long) tstop=5.2e-9 ;; esac
    mkdir -p "$dir"
    near_cap=$(awk '!/^#/ && NF == 2 && $1 + 0 == $1 { print ($1 + $2) / 2; found = 1 }
        END { if (!found) exit 1 }' "$out/driver_cap.txt") ||
        { echo "tables: no capacitance row in $out/driver_cap.txt" >&2; exit 1; }
    cat > "$dir/channel.sp" <<DECK
tables: far-end step response, $channel channel, ideal source with the near-end capacitance, corner $SIGNOFF_CORNER
.include $root/bench/lib/rules.sp
.include $SIGNOFF_HEADER
.include $root/bench/channel/$channel.sp
.include $root/bench/farend.sp
.include $root/cells/tx_pad.sp

* the driver's own capacitance on each pad, from driver_cap.txt
.param cdrv = $near_cap
.param cnear = {200f*cscale + cdrv}

.options method=gear
vsrcp srcp 0 pwl(0 0 1p 1)
vsrcn srcn 0 pwl(0 0 1p -1)
rsrcp srcp txp 50
rsrcn srcn txn 50
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
cdrvp txp 0 {cdrv}
cdrvn txn 0 {cdrv}
* the charge of the 0.5 V ramp of each pad on the near-end capacitance, over the same 1 ps
icompp 0 txp pwl(0 0 0.001p {0.5*cnear/1p} 1p {0.5*cnear/1p} 1.001p 0)
icompn txn 0 pwl(0 0 0.001p {0.5*cnear/1p} 1p {0.5*cnear/1p} 1.001p 0)
xch txp txn rxp rxn 0 chan_$channel
xfe rxp rxn 0 farend

.control
tran 1p $tstop 0 1p
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let vdiff = v(rxp) - v(rxn)
let vpads = v(txp) - v(txn)
set wr_singlescale
set wr_vecnames
wrdata channel.txt vdiff vpads
.endc
.end
DECK
    "$root/bench/lib/ngspice.sh" "$dir" channel.sp "$tstop" >&2
    "$linktable" channel --wave "$dir/channel.txt" --output vdiff --pads vpads --launch-until 500e-12 --pad-step 1 \
        --step 1e-12 --stop "$tstop" --channel "$channel" --about "$(heading "$pu_code" "$pd_code" any)" \
        --out "$out" > "$dir/figures.txt"
}

# The Vs current: a pattern holding every 3-bit window once, repeated without a break into 100 ohm
# with the pads, vs ideal and its current read in its source. The post code steps every lead + 8
# bits over the codes simulated, and the last 8 bits of each step are measured; the table writer
# interpolates the other codes.
vs_pattern=00010111
vs_codes="0 8 16 23"
vs_lead=3
vs_current() {
    local dir=$work/vs data=100e-12 block count tstop periods
    mkdir -p "$dir"
    kit_cells "$dir"
    count=$(wc -w <<< "$vs_codes")
    block=$(( ${#vs_pattern} + vs_lead ))
    tstop=$(calc "$data + ($count * $block + 3) * $ui")
    periods=$(( (count * block) / ${#vs_pattern} + 2 ))
    post_source() {
        local bit=$1 k=0 code level last=-1 t out=""
        for code in $vs_codes; do
            level=$(post_bits "$code" | cut -d' ' -f$((bit + 1)))
            if [ "$last" = -1 ]; then
                out="0 $(level_of "$level")"
            elif [ "$level" != "$last" ]; then
                t=$(calc "($data + $k * $block * $ui) * 1e12")
                out+=" ${t}p $(level_of "$last") $(calc "$t + 10")p $(level_of "$level")"
            fi
            last=$level k=$((k + 1))
        done
        echo "$out"
    }
    cat > "$dir/vs.sp" <<DECK
tables: Vs current per pattern at post codes $vs_codes, pu $pu_code, pd $pd_code, corner $SIGNOFF_CORNER
$(fill_common)
.include $work/nodeset_codes.sp

.options method=gear
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvs vs 0 {vs}
vsrc_sm src_sm 0 pwl($(pattern_pwl $vs_pattern "$data" $periods 0 0))
vsrc_smb src_smb 0 pwl($(pattern_pwl $vs_pattern "$data" $periods 0 1))
vsrc_sp src_sp 0 pwl($(pattern_pwl $vs_pattern "$data" $periods "$ui" 0))
vsrc_spb src_spb 0 pwl($(pattern_pwl $vs_pattern "$data" $periods "$ui" 1))
$(for bit in 0 1 2 3 4; do echo "vsrc_post$bit src_post$bit 0 pwl($(post_source $bit))"; done)
$(static_codes "$pu_code" "$pd_code")
$(driver_block)
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rload txp txn 100

* a 2 ps step ceiling: with 5 ps the run stopped at ff (-40 C) on a collapsed time step after a
* post code step
.control
tran 1p $tstop 0 2p
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
let sm = v(sm)
let vdiff = v(txp) - v(txn)
let ivs = -i(vvs)
set wr_singlescale
set wr_vecnames
wrdata vs.txt sm vdiff ivs
.endc
.end
DECK
    "$root/bench/lib/ngspice.sh" "$dir" vs.sp "$tstop" >&2
    "$linktable" vs-current --wave "$dir/vs.txt" --input sm --pads vdiff --current ivs --pattern $vs_pattern \
        --codes "${vs_codes// /,}" --lead $vs_lead --ui $ui --vdd "$SIGNOFF_VDD" \
        --about "$(heading "$pu_code" "$pd_code" "$rate Gb/s")" \
        --out "$out" > "$dir/figures.txt"
}

# the runs that need the power-up state, one after another
driver_tables() {
    powerup
    vs_current
    capacitance
    leg_tables
}

channel_tables() {
    channel_run short
    channel_run long
}

# NAME ARGS... in the background, its output in its own log
start_job() {
    local name=$1
    shift
    "$@" > "$work/$name.log" 2>&1 &
    job_pids+=($!) job_names+=("$name")
}
finish_jobs() {
    local k failed=0
    for k in "${!job_pids[@]}"; do
        if ! wait "${job_pids[$k]}"; then
            failed=1
            echo "tables: ${job_names[$k]} failed ($work/${job_names[$k]}.log):" >&2
            tail -5 "$work/${job_names[$k]}.log" >&2
        fi
    done
    job_pids=() job_names=()
    [ $failed = 0 ] || exit 1
}

if [ "$part" = slice ]; then
    slice_run
    cat "$work/slice/figures.txt"
    exit 0
fi

# two ngspice runs at a time: the slice beside the driver's runs and the channels
job_pids=() job_names=()
start_job slice slice_run
start_job driver driver_tables
finish_jobs
channel_tables
times > "$work/times_tables.txt"

# every table read back by the model, which stops at a missing, short or garbled one
for channel in short long; do
    "$root/build/bin/tx_model" sweep --channel $channel --tables "$out" --rate-gbps "$rate" > "$work/sweep_$channel.txt"
done

echo "pu_code = $pu_code"
echo "pd_code = $pd_code"
grep -h ' = ' "$work/cap/figures.txt" "$work/slice/figures.txt" "$work/channel_short/figures.txt" \
    "$work/channel_long/figures.txt" "$work/vs/figures.txt"
for channel in short long; do
    echo "best_post_code_$channel = $(value_of best_post_code "$work/sweep_$channel.txt")"
done
times > "$work/times.txt"
awk 'NR == 2 { split($1, a, /[ms]/); split($2, b, /[ms]/); printf "tables_cpu_s = %.1f\n", 60 * (a[1] + b[1]) + a[2] + b[2] }' \
    "$work/times.txt"
