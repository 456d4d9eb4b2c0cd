#!/usr/bin/env bash
# Runs one ngspice deck in its own folder on one thread and fails unless the analysis ran to its end.
# usage: ngspice.sh DIR DECK [TSTOP]
# With TSTOP (seconds), the deck must print "tran_end = <last time point>" and that time must reach TSTOP.
set -euo pipefail
dir=$1
deck=$2
tstop=${3:-}
: "${PDK_ROOT:?PDK_ROOT is not set}"
osdi=$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
[ -f "$osdi" ] || { echo "ngspice.sh: no OSDI model at $osdi" >&2; exit 1; }
[ -f "$dir/$deck" ] || { echo "ngspice.sh: no deck $dir/$deck" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice.sh: ngspice is not on PATH" >&2; exit 1; }

cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi $osdi
INIT

cd "$dir"
status=0
HOME=$PWD ngspice -b "$deck" > run.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
  echo "ngspice.sh: ngspice exited with $status on $dir/$deck (see run.log)" >&2
  tail -20 run.log >&2
  exit 1
fi

# an aborted analysis can still exit 0; singular-matrix warnings during gmin stepping are not failures
if grep -qiE 'timestep too small|simulation interrupted|simulation aborted|^error|no such vector|unknown subckt|fatal' run.log; then
  echo "ngspice.sh: $dir/$deck failed" >&2
  grep -iE 'timestep too small|interrupted|aborted|^error|no such vector|unknown subckt|fatal' run.log | head -10 >&2
  exit 1
fi

if [ -n "$tstop" ]; then
  last=$(sed -n 's/^tran_end *= *\([-0-9.eE+]*\).*/\1/p' run.log | tail -1)
  if [ -z "$last" ]; then
    echo "ngspice.sh: $dir/$deck printed no tran_end" >&2
    exit 1
  fi
  if ! awk -v a="$last" -v b="$tstop" 'BEGIN { exit !(a >= 0.999 * b) }'; then
    echo "ngspice.sh: $dir/$deck stopped at $last s, short of $tstop s" >&2
    exit 1
  fi
fi
