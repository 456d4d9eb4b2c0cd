#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?run through signoff sim}"
: "${SIGNOFF_HEADER:?run through signoff sim}"
: "${SIGNOFF_NETLIST:?run through signoff sim}"
: "${SIGNOFF_VDD:?run through signoff sim}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$PWD
here=$root/bench/seredge
work=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
check=$root/build/bin/sercheck
make -s --no-print-directory build/bin/sercheck build/bin/tx_solver >&2
source "$root/bench/lib/cpu.sh"
bench/lib/kitcell.sh BUFx4_ASAP7_75t_L > "$work/kitcells.sp"

# times in ps at the sources: ck2i first rises at start, ck4p0 offset later, and the data change
# launch after each ck2i rise; the ck4 offset is the lane's at 16 Gb/s
start=200
offset=70
launch=60
ui=62.5
period=500

source "$root/bench/lib/solver.sh"
solver_settings

# Every stream carries a de Bruijn sequence of order 5, whose 32 bits hold each history of five bits
# once. Stream k takes word bits k and k+4, which makes serial bit n bit n/4 of stream n mod 4. The
# rotations give every window 18 to 20 edges, with each direction meeting the bit four UI earlier
# equal and unequal at least four times, and keep the streams out of step.
# The three lead-in words cover the start from zero bias and 16 bits of history.
sequence=00000100011001010011101011011111
rotations="0 24 31 20"
lead_words=3
measured=128
words=20
first=$((lead_words * 8))
delay_max=187.5

calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }
ps() { echo "$(calc "$1")e-12"; }

# serial bits of the main tap, the pattern cyclic over 128 UI; the post tap sends each one UI later
serial=$(awk -v s="$sequence" -v r="$rotations" -v n=$((words * 8)) '
    BEGIN {
        if (length(s) != 32) exit 1
        for (i = 0; i < 32; i++) {
            h = substr(s s, i + 1, 5)
            if (h in seen) exit 1
            seen[h] = 1
        }
        split(r, rot, " ")
        for (b = 0; b < n; b++) printf "%s", substr(s, (int(b / 4) + rot[b % 4 + 1]) % 32 + 1, 1)
    }') || { echo "seredge: the stream sequence is not a de Bruijn sequence of order 5" >&2; exit 1; }
main_bits=$serial
post_bits=${serial:127:1}${serial:0:${#serial}-1}

# data sources and kit buffers of one tap: tap name, serial bits; word w is bits 8w to 8w+7, bit 0 first;
# each change is a 10 ps benchedge step (bench/lib/rules.sp) centred on the launch
data_sources() {
    awk -v tap="$1" -v bits="$2" -v start="$start" -v launch="$launch" -v period="$period" -v vdd="$vdd" '
    BEGIN {
        n = length(bits) / 8
        for (b = 0; b < 8; b++) {
            net = tap b
            before = substr(bits, b + 1, 1)
            line = "b" net " src" net " 0 v=" vdd "*(" before
            for (w = 1; w < n; w++) {
                after = substr(bits, 8 * w + b + 1, 1)
                if (before == after) continue
                t = start + w * period + launch
                line = line sprintf("\n+ %sbenchedge(%.6ge-12,10p)", after > before ? "+" : "-", t - 5)
                before = after
            }
            print line ")"
            print "xb" net " 0 vddb src" net " " net " BUFx4_ASAP7_75t_L"
            print "cw" net " " net " 0 {0.15f*cscale*wl}"
        }
    }'
}

# the window of serial bit 0 opens at the ck4p0 edge after the ck2i fall that takes word 0
grid=$(calc "$start + $offset + $period / 2")
tstop=$(calc "$grid + ($first + $measured) * $ui + $delay_max")

dir=$work/run
mkdir -p "$dir"
ln -sf ../kitcells.sp "$dir/kitcells.sp"
sed -e "s|@ROOT@|$root|g" -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
    -e "s|@OFFSET@|$(ps "$offset")|g" -e "s|@LAUNCH@|$(ps "$launch")|" -e "s|@START@|$(ps "$start")|" \
    -e "s|@TSTOP@|$(ps "$tstop")|" -e "s|@STEP@|$solver_step|" -e "s|@OPTIONS@|$solver_options|" "$here/seredge.sp" |
    awk -v data="$(data_sources dm "$main_bits"; data_sources dp "$post_bits")" \
        '$0 == "@DATA@" { print data; next } { print }' > "$dir/deck.sp"
bench/lib/ngspice.sh "$dir" deck.sp "$(ps "$tstop")" >&2 || { echo "seredge: the simulation failed" >&2; exit 1; }
wave=$dir/wave.txt

# serial edges of both pairs against the grid
"$check" place --wave "$wave" --grid "$(ps "$grid")" --ui "$(ps "$ui")" --first "$first" --bits "$measured" \
    --delay-max "$(ps "$delay_max")" --pair "sm,v(dm),v(dmb),$main_bits" --pair "sp,v(dp),v(dpb),$post_bits" \
    --table "$work/edges.txt" > "$work/place.txt" || { echo "seredge: the serial edges could not be placed" >&2; exit 1; }
cat "$work/place.txt"

# clock buffer phase error against its own inputs; each window pulse rises after its own phase
# and falls after the phase before it, the edges of the ideal window that the deck writes
pick() { sed -n "s/^$1 = //p" "$2"; }
"$check" skew --wave "$wave" --vdd "$vdd" --from "$(ps "$start")" \
    --pair "ideal_win0,v(win0)" --pair "ideal_win1,v(win1)" \
    --pair "ideal_win2,v(win2)" --pair "ideal_win3,v(win3)" > "$work/skew_ck4.txt"
"$check" skew --wave "$wave" --vdd "$vdd" --from "$(ps "$start")" \
    --pair "v(ck2i),v(ck2i_t)" --pair "v(ck2i),!v(ck2i_c)" \
    --pair "v(ck2q),v(ck2q_t)" --pair "v(ck2q),!v(ck2q_c)" > "$work/skew_ck2.txt"
e4=$(pick phase_error_ps "$work/skew_ck4.txt")
e2=$(pick phase_error_ps "$work/skew_ck2.txt")
echo "phase_error_ps = $(calc "$e4 > $e2 ? $e4 : $e2")"

bench_cpu
"$root/build/bin/tx_solver" rusage --log "$dir/run.log" --span "$(ps "$tstop")" --ui "$(ps "$ui")"
echo "# solver: $solver_about"

echo "# serial bits from 0: the main tap $main_bits"
echo "# every stream a de Bruijn sequence of order 5 ($sequence) rotated by $rotations, the post tap one UI later"
echo "# edges into bits $first to $((first + measured - 1)) against a grid of $ui ps from $grid ps (ck4p0 source edge $((start + offset)) ps, ck4 offset $offset ps, data launch $launch ps)"
echo "# load: the driver's select stages of every segment at post code 0, serial nets 64 x 0.15 fF of wire each"
