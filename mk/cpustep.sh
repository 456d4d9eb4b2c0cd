#!/usr/bin/env bash
# Runs one step of the check and writes the CPU of this shell and its children, as times prints
# it, with the wall time and the host's cores, into build/cpu/STEP.txt. The file is written when
# the step fails too, and the step's exit status is kept.
# usage: mk/cpustep.sh STEP COMMAND...
set -uo pipefail

step=${1:-}
[[ $step =~ ^[a-z][a-z0-9_]*$ ]] && [ $# -ge 2 ] || { echo "usage: mk/cpustep.sh STEP COMMAND..." >&2; exit 2; }
shift
folder=$(dirname "$0")/../build/cpu
mkdir -p "$folder"
rm -f "$folder/$step.txt"

start=$EPOCHREALTIME
"$@"
status=$?

{
  times
  echo "wall_s = $(awk -v a="$start" -v b="$EPOCHREALTIME" 'BEGIN { printf "%.1f", b - a }')"
  echo "cores = $(nproc)"
} > "$folder/$step.txt"
exit $status
