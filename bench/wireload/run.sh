#!/usr/bin/env bash
# every transistor bench with its wire loads doubled (wl = 2), at the corners of its rows, each
# run recorded under runs/wireload/ with the command that made it, a failed run too
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
jobs=${WIRELOAD_JOBS:-5}
case $jobs in ''|*[!0-9]*|0) echo "wireload: WIRELOAD_JOBS '$jobs' is not a count" >&2; exit 1 ;; esac
only=${WIRELOAD_ONLY:-}
record=$root/runs/wireload
mkdir -p "$record" "$root/build"

# bench, corner and extra --at settings (- for none), the longest first. With --corner, signoff
# runs each row of a bench at that corner and at the row's own temperatures, so zout and wake at ss
# also run at -40 C for their crossed-corner rows; at tt and ff the temperature is pinned to the
# corner's own, which keeps those rows from adding a -40 C run that no row asks for.
runs="sertiming ss -
sertiming tt -
sertiming ff -
lane ss -
lane tt -
lane ff -
lane_worst ss -
zout ss -
zout tt temp=25
zout ff temp=-40
deemph ss -
wake ss -
model tt -
model ss -
model ff -
swing ss -
skew tt -
skew ss -
skew ff -
seredge tt -
seredge ss -
seredge ff -
replica tt -"

# record name of a run folder: ss_temp_-40.0_wl_2.0 -> ss_temp-40
folder_name() {
    local name=${1%_wl_2.0}
    name=${name/_temp_/_temp}
    echo "${name%.0}"
}

one() {
    local bench=$1 corner=$2 extra=$3 at=(--at wl=2) out status=0
    [ "$extra" = - ] || at=(--at "$extra" --at wl=2)
    out=$root/build/signoff/wireload_${bench}_$corner
    local command="signoff sim signoff/tx.toml $bench --corner $corner ${at[*]}" name
    # codes given for a design run are part of the command
    for name in POST_CODE PD_CODE PU_CODE; do
        [ -z "${!name:-}" ] || command="$name=${!name} $command"
    done
    echo "wireload: $command"

    # one ngspice run at a time inside each bench, two for the serialiser's 22 runs
    CHANNEL=long SERTIMING_JOBS=2 ZOUT_JOBS=1 signoff sim signoff/tx.toml "$bench" --corner "$corner" "${at[@]}" \
        --out "$out" > "$root/build/wireload_${bench}_$corner.log" 2>&1 || status=$?

    local dir found=0 name rows
    for dir in "$out/spec/$bench"/*/; do
        [ -d "$dir" ] || continue
        found=1
        name=${bench}_$(folder_name "$(basename "$dir")")
        # a temperature pinned to the corner's own names no crossed run
        [ "$extra" = - ] || name=${name%_temp${extra#temp=}}
        rows=$(grep -E '^row ' "$root/build/wireload_${bench}_$corner.log" || true)
        {
            echo "# command: make wireload ($command --out build/signoff/wireload_${bench}_$corner), signoff exit status $status"
            echo "# run $(basename "$dir"): every wire load doubled (wl = 2), schematic (transistors)"
            if [ -s "$dir/command.log" ]; then
                grep -E '^[a-z0-9_]+ = ' "$dir/command.log" || echo "# no figures in the bench's log"
                grep '^# ' "$dir/command.log" || true
            else
                echo "# no figures: the bench left no log"
            fi
            [ -z "$rows" ] || echo "$rows" | sed 's/^/# /'
        } > "$record/$name.txt"
    done
    [ $found = 1 ] || echo "# command: $command, signoff exit status $status; no run folder" > "$record/${bench}_$corner.txt"
}
export -f one folder_name
export root record

make -s --no-print-directory tools >&2

list=$(echo "$runs" | { if [ -n "$only" ]; then grep -E "$only"; else cat; fi; })
echo "$list" | xargs -P "$jobs" -L 1 bash -c 'one "$@"' one

# every run must have left figures; a row missed at wl = 2 is a recorded result, not a failure here
missing=0
for file in "$record"/*.txt; do
    grep -qE '^[a-z0-9_]+ = ' "$file" || { echo "wireload: no figures in $file" >&2; missing=1; }
done
exit $missing
