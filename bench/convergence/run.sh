#!/usr/bin/env bash
# Convergence runs of the solver settings (bench/lib/solver.sh) at one corner: the lane at the
# corner's codes and the tables' slice run, once for each variant of variants.txt, each against the
# reference variant that the list names for it. Records go to runs/lane_convergence_CORNER_NAME.txt,
# runs/slice_convergence_CORNER_NAME.txt and runs/convergence_CORNER.txt.
# usage: run.sh CORNER, from the project's root (make convergence CORNER=ss)
# CONVERGENCE_VARIANTS names another list, CONVERGENCE_JOBS (3) the runs side by side. A variant
# whose folder already holds both results is not run again, so that a sweep can be extended.
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
bin=$root/build/bin
corner=${1:?usage: run.sh CORNER}
case $corner in tt|ss|ff) ;; *) echo "convergence: unknown corner '$corner'" >&2; exit 1 ;; esac
variants=${CONVERGENCE_VARIANTS:-$root/bench/convergence/variants.txt}
jobs=${CONVERGENCE_JOBS:-3}
[[ $jobs =~ ^[1-3]$ ]] || { echo "convergence: CONVERGENCE_JOBS must be 1 to 3" >&2; exit 1; }
[ -r "$variants" ] || { echo "convergence: cannot read $variants" >&2; exit 1; }
work=$root/build/convergence_$corner
mkdir -p "$work" "$root/runs"
source "$root/bench/lib/solver.sh"

# variants: a name, the variant that it is compared with, and every setting, so that a record does
# not depend on the defaults of the day
names=()
declare -A settings against
while read -r name reference rest; do
    [ -n "$name" ] && [ "${name:0:1}" != "#" ] || continue
    [[ $name =~ ^[a-z0-9_]+$ ]] || { echo "convergence: variant name '$name' is not lower case, digits and _" >&2; exit 1; }
    [ -z "${settings[$name]+set}" ] || { echo "convergence: variant $name is listed twice" >&2; exit 1; }
    [[ $reference =~ ^[a-z0-9_]+$ ]] || { echo "convergence: variant $name names no reference" >&2; exit 1; }
    for key in MAX_STEP METHOD TRTOL RELTOL VNTOL ABSTOL; do
        [ "$(tr ' ' '\n' <<< "$rest" | grep -c "^$key=")" = 1 ] ||
            { echo "convergence: variant $name must give $key once" >&2; exit 1; }
    done
    for setting in $rest; do
        [[ $setting =~ ^(MAX_STEP|METHOD|TRTOL|RELTOL|VNTOL|ABSTOL)=[^=]+$ ]] ||
            { echo "convergence: variant $name: '$setting' is not one of MAX_STEP, METHOD, TRTOL, RELTOL, VNTOL, ABSTOL=value" >&2; exit 1; }
    done
    ( unset MAX_STEP METHOD TRTOL RELTOL VNTOL ABSTOL; export $rest; solver_settings ) ||
        { echo "convergence: variant $name has a setting out of range" >&2; exit 1; }
    names+=("$name")
    settings[$name]=$rest
    against[$name]=$reference
done < "$variants"
for name in "${names[@]}"; do
    [ -n "${settings[${against[$name]}]+set}" ] || { echo "convergence: variant $name's reference ${against[$name]} is not listed" >&2; exit 1; }
done

# tables, training and codes once, through signoff so that the corner's header and cells are its own
codes=$work/codes/spec/lane/$corner
if [ ! -s "$codes/codes.txt" ]; then
    LANE_PART=codes CHANNEL=long signoff sim signoff/tx.toml lane --corner "$corner" --out "$work/codes" \
        > "$work/codes.log" 2>&1 || true
    [ -s "$codes/codes.txt" ] && [ -s "$codes/train_status.txt" ] ||
        { echo "convergence: the codes run gave no codes ($work/codes.log)" >&2; exit 1; }
fi
pick() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "convergence: no number $1 in $2" >&2; exit 1; }
    echo "$value"
}
header_value() {
    local value
    value=$(sed -n "s/^$1 *\([-+0-9.eE]*\) *\$/\1/p" "$codes/header.spice" | tail -1)
    [ -n "$value" ] || { echo "convergence: no '$1' in $codes/header.spice" >&2; exit 1; }
    echo "$value"
}
pu_code=$(pick pu_code "$codes/codes.txt")
pd_code=$(pick pd_code "$codes/codes.txt")
post_code=$(pick trained_post_code "$codes/codes.txt")
corner_env=(PDK_ROOT=${PDK_ROOT:-/opt/pdk} SIGNOFF_CORNER=$corner SIGNOFF_HEADER=$codes/header.spice
    SIGNOFF_NETLIST=$codes/cells.spice SIGNOFF_VDD=$(header_value .param\ vdd=) SIGNOFF_VS=$(header_value .param\ vs=)
    SIGNOFF_CSCALE=$(header_value .param\ cscale=) SIGNOFF_RSCALE=$(header_value .param\ rscale=)
    SIGNOFF_TEMP=$(header_value .temp))

# one variant's lane (on the codes run's tables and training) and slice run, each on one thread
lane_task() {
    local name=$1 dir=$work/$1/lane
    rm -rf "$dir"
    mkdir -p "$dir"
    ln -s "$codes/tables" "$dir/tables"
    cp "$codes/tables.txt" "$codes/train.txt" "$codes/train_status.txt" "$dir/"
    env -u MAX_STEP -u METHOD -u TRTOL -u RELTOL -u VNTOL -u ABSTOL "${corner_env[@]}" ${settings[$name]} \
        SIGNOFF_DIR="$dir" LANE_PART=lane CHANNEL=long RATE_GBPS=16 "$root/bench/lane.sh" > "$dir/lane.txt" 2> "$dir/lane.log"
}
slice_task() {
    local name=$1 dir=$work/$1/slice
    rm -rf "$dir"
    mkdir -p "$dir"
    env -u MAX_STEP -u METHOD -u TRTOL -u RELTOL -u VNTOL -u ABSTOL "${corner_env[@]}" ${settings[$name]} \
        TABLES_PART=slice PU_CODE="$pu_code" PD_CODE="$pd_code" RATE_GBPS=16 \
        "$root/bench/lib/tables.sh" "$dir" > "$dir/slice.txt" 2> "$dir/slice.log"
}

tasks=()
for name in "${names[@]}"; do
    [ -s "$work/$name/lane/lane.txt" ] && grep -q '^cpu_per_ui_s = ' "$work/$name/lane/lane.txt" || tasks+=("lane_task $name")
    [ -s "$work/$name/slice/slice.txt" ] && grep -q '^slice_points_per_ui = ' "$work/$name/slice/slice.txt" || tasks+=("slice_task $name")
done
running=0 failed=0
for task in "${tasks[@]}"; do
    if [ $running -ge "$jobs" ]; then
        wait -n || failed=1
        running=$((running - 1))
    fi
    echo "convergence: $task"
    $task &
    running=$((running + 1))
done
while [ $running -gt 0 ]; do
    wait -n || failed=1
    running=$((running - 1))
done
[ $failed = 0 ] || { echo "convergence: a run failed (lane.log or slice.log under $work)" >&2; exit 1; }

# each variant against its reference
command="make convergence CORNER=$corner"
summary=$root/runs/convergence_$corner.txt
{
    echo "# generated by $command"
    echo "# corner $corner, schematic (transistors), long channel, trim codes $pu_code and $pd_code and post code $post_code"
    echo "# from the codes run's calibration and training; each variant against the reference that bench/convergence/variants.txt names"
    echo "# variant | settings | reference | eye_height_mv | eye_width_ui | eye height, width and edge table against the reference | lane points_per_ui | lane iterations_per_point | lane_cpu_s | cpu_per_ui_s | slice points_per_ui | slice iterations_per_point | slice_cpu_s | within_rule"
} > "$summary"
for name in "${names[@]}"; do
    lane=$work/$name/lane/lane.txt slice=$work/$name/slice/slice.txt reference=$work/${against[$name]}
    "$bin/tx_linktable" compare-slice --reference "$reference/slice" --trial "$work/$name/slice" > "$work/$name/slice_difference.txt"
    "$bin/tx_solver" compare --reference "$reference/lane/lane.txt" --trial "$lane" --slice "$work/$name/slice_difference.txt" \
        > "$work/$name/difference.txt"
    about=$(sed -n 's/^# solver: //p' "$lane")
    {
        echo "# generated by $command, variant $name (${settings[$name]})"
        echo "# corner $corner, schematic (transistors), long channel, lane on the codes run's tables and training (LANE_PART=lane)"
        echo "# solver: $about"
        echo "# against the variant ${against[$name]} (${settings[${against[$name]}]})"
        cat "$work/$name/difference.txt"
        grep -E '^[a-z0-9_]+ = ' "$lane"
    } > "$root/runs/lane_convergence_${corner}_$name.txt"
    {
        echo "# generated by $command, variant $name (${settings[$name]})"
        echo "# corner $corner, schematic (transistors), the tables' slice run (TABLES_PART=slice) at codes $pu_code and $pd_code"
        echo "# solver: $about"
        echo "# tables against those of the variant ${against[$name]} (${settings[${against[$name]}]})"
        cat "$work/$name/slice_difference.txt"
        cat "$slice"
    } > "$root/runs/slice_convergence_${corner}_$name.txt"
    d=$work/$name/difference.txt
    printf '%s | %s | %s | %s | %s | %s mV, %s UI, %s ps | %.2f | %.3f | %s | %.3f | %.2f | %.3f | %s | %s\n' "$name" \
        "$(tr ' ' ',' <<< "${settings[$name]}")" "${against[$name]}" \
        "$(pick eye_height_mv "$lane")" "$(pick eye_width_ui "$lane")" \
        "$(pick eye_height_difference_mv "$d")" "$(pick eye_width_difference_ui "$d")" "$(pick edge_table_difference_ps "$d")" \
        "$(pick points_per_ui "$lane")" "$(pick iterations_per_point "$lane")" "$(pick lane_cpu_s "$lane")" \
        "$(pick cpu_per_ui_s "$lane")" "$(pick slice_points_per_ui "$slice")" "$(pick slice_iterations_per_point "$slice")" \
        "$(pick slice_cpu_s "$slice")" "$(pick within_rule "$d")" >> "$summary"
done
cat "$summary"
