#!/usr/bin/env bash
# Prints one standard cell of the kit from its schematic (CDL) netlist in the form that ngspice's
# OSDI BSIM-CMG accepts: instance names start with N, the W parameter is dropped (the model takes
# nfin), and the ports follow the order of the kit's extracted .sp netlist (VSS VDD A Y for a buffer).
# The schematic view is used because the extracted view of BUFx4_ASAP7_75t_L ran 30 times slower
# in a clocked bench (31 s against 1 s for six clock buffers over 1 ns at tt).
# The schematic view carries no junctions, so each device gets the junction areas of the rule in
# bench/lib/rules.sp, which every deck that includes the cell must include first (at ff and -40 C
# a BUFx4 edge then takes 4.1 ps from 10 to 90% into a light load, against 3.5 ps without).
# usage: kitcell.sh CELL
set -euo pipefail
cell=$1
: "${PDK_ROOT:?PDK_ROOT is not set}"
cdl=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.cdl
extracted=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp
for lib in "$cdl" "$extracted"; do
  [ -f "$lib" ] || { echo "kitcell.sh: no library $lib" >&2; exit 1; }
done
key=$(tr '[:upper:]' '[:lower:]' <<<"$cell")

ports=$(awk -v key="$key" 'tolower($1) == ".subckt" && tolower($2) == key { $1 = ""; $2 = ""; print; exit }' "$extracted")
[ -n "$ports" ] || { echo "kitcell.sh: no cell $cell in $extracted" >&2; exit 1; }

body=$(awk -v key="$key" '
  tolower($1) == ".subckt" { keep = (tolower($2) == key); next }
  tolower($1) == ".ends" { if (keep) exit; next }
  keep { print }' "$cdl")
[ -n "$body" ] || { echo "kitcell.sh: no cell $cell in $cdl" >&2; exit 1; }

devices=$(sed -E 's/^[Mm]/N/; s/ [Ww]=[^ ]+//' <<<"$body" | awk '
  /^N/ {
    fins = ""
    for (i = 1; i <= NF; i++) if (tolower($i) ~ /^nfin=/) fins = substr($i, 6)
    if (fins == "") { print "kitcell.sh: device without nfin: " $0 > "/dev/stderr"; exit 1 }
    $0 = $0 sprintf(" asej={jarea(%s)} adej={jarea(%s)} psej={jperim(%s)} pdej={jperim(%s)}", fins, fins, fins, fins)
  }
  { print }')
echo ".subckt $cell$ports"
echo "$devices"
echo ".ends $cell"
