#!/usr/bin/env bash
# the transistor lane at ss with the words arriving at the earliest and at the latest time that the
# logic's routed layout gives for dm and dp, each run recorded under runs/ with its command, a
# failed run too
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
corner=ss
flow=$root/runs/flow.txt
nominal=$root/runs/lane_${corner}_long.txt

pick() {
    local name=$1 file=$2 value
    [ -f "$file" ] || { echo "lane-window: $file is missing" >&2; exit 1; }
    value=$(sed -n "s/^$name = //p" "$file")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "lane-window: no number $name in $file" >&2; exit 1; }
    echo "$value"
}

# The flow gives the arrival at the logic's ports after the ck2i rising edge at its clock port, and
# the lane measures it at the slice's pins after the ck2i rising edge there. The bench's kit buffers
# add their own delays between the sources and the pins, so the launch at the sources is moved from
# the nominal lane's by the difference between the target and the nominal lane's own arrival.
early=$(pick output_arrival_min_ps "$flow")
late=$(pick output_arrival_max_ps "$flow")
nominal_arrival=$(pick word_arrival_ps "$nominal")
nominal_launch=$(pick launch_ps "$nominal")

one() {
    local end=$1 target=$2 launch out status=0 dir
    launch=$(awk -v l="$nominal_launch" -v t="$target" -v a="$nominal_arrival" 'BEGIN { printf "%.1f", l + t - a }')
    out=$root/build/signoff/lane_window_$end
    dir=$out/spec/lane/$corner
    echo "lane-window: $end arrival $target ps, launch at the sources $launch ps"
    CHANNEL=long LAUNCH=${launch}e-12 signoff sim signoff/tx.toml lane --corner "$corner" --out "$out" \
        > "$root/build/lane_window_$end.log" 2>&1 || status=$?
    [ -s "$dir/figures.txt" ] || { echo "lane-window: the $end lane gave no figures ($root/build/lane_window_$end.log)" >&2; return 1; }
    {
        echo "# command: make lane-window (LAUNCH=${launch}e-12 signoff sim signoff/tx.toml lane --corner $corner), signoff exit status $status"
        echo "# corner $corner, long channel, schematic (transistors); the words launched so that they reach the slice's pins at the $end arrival of the logic's dm and dp outputs"
        echo "# target from runs/flow.txt (routed layout of the logic, extracted parasitics), nominal arrival and launch from runs/lane_${corner}_long.txt"
        echo "target_arrival_ps = $target"
        cat "$dir/figures.txt"
    } > "$root/runs/lane_window_${corner}_$end.txt"
    grep -E '^(target_arrival_ps|word_arrival_ps|launch_ps|bits|errors|eye_height_mv|eye_width_ui) = ' "$root/runs/lane_window_${corner}_$end.txt"

    # The lane's own rows decide. signoff also judges the model's agreement, which is open at ss
    # whatever the launch, so its exit status is recorded and not taken.
    awk '$1 == "bits" { bits = $3 } $1 == "errors" { errors = $3 }
        END { exit !(bits != "" && errors != "" && bits >= 127 && errors == 0) }' "$dir/figures.txt" || {
        echo "lane-window: the $end lane made errors or compared too few bits" >&2
        return 1
    }
}

mkdir -p "$root/build"
status=0
one early "$early" > "$root/build/lane_window_early.out" 2>&1 &
first=$!
one late "$late" > "$root/build/lane_window_late.out" 2>&1 &
second=$!
wait "$first" || status=1
wait "$second" || status=1
cat "$root/build/lane_window_early.out" "$root/build/lane_window_late.out"
exit $status
