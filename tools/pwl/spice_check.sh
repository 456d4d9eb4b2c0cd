#!/usr/bin/env bash
# usage: spice_check.sh DIR
# Runs 16 RTL words through tx_pwl and the kit input buffers in ngspice and compares every
# buffer output at the middle of each word with the words file.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=$1
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cycles=16
vdd=0.7

"$root/build/bin/tx_words" --cycles $cycles --poly 7 --out "$dir/prbs7.words" >/dev/null
"$root/build/bin/tx_pwl" --in "$dir/prbs7.words" --out "$dir/words.sp" --vdd $vdd --launch 1n
"$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L > "$dir/kitcells.sp"

nodes=""
loads=""
for set in dm dp; do
  for bit in 0 1 2 3 4 5 6 7; do
    nodes="$nodes v($set$bit)"
    loads="${loads}c_$set$bit $set$bit vssb 1f
"
  done
done

cat > "$dir/check.sp" <<DECK
* tx_pwl words through the kit input buffers
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include $root/bench/lib/rules.sp
.include kitcells.sp
.include words.sp
.temp 25
vvddb vddb 0 $vdd
vvssb vssb 0 0

* each buffer drives about the input of a latch-mux; an unloaded output of the kit's
* schematic view has no capacitance and stops the transient
$loads
* uic skips the operating point, which can take the kit buffer 300k Newton iterations, and
* every node settles long before the first sample at 1.25 ns. tmax is set because the default
* (tstop/50) has stalled this deck on a PWL edge.
.control
tran 10p 9.5n 0 10p uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
linearize$nodes
wrdata levels.txt$nodes
.endc
.end
DECK

"$root/bench/lib/ngspice.sh" "$dir" check.sp 9.5e-9

# word n is sampled at 1.25 ns + n * 0.5 ns, in the middle of its 500 ps
[ -s "$dir/levels.txt" ] || { echo "spice_check: no levels.txt from ngspice" >&2; exit 1; }
awk -v vdd=$vdd -v cycles=$cycles '
  function hex(text,   value, i) {
    value = 0
    for (i = 1; i <= length(text); i++) value = value * 16 + index("0123456789abcdef", substr(tolower(text), i, 1)) - 1
    return value
  }
  FNR == NR {
    if ($1 == "#") next
    word[$1, 0] = $2; word[$1, 1] = $3; words++
    next
  }
  {
    n = ($1 - 1.25e-9) / 0.5e-9
    k = int(n + 0.5)
    if (k < 0 || k >= words || (n - k) * 0.5e-9 > 1e-12 || (k - n) * 0.5e-9 > 1e-12) next
    sampled[k] = 1
    for (signal = 0; signal < 16; signal++) {
      set = int(signal / 8); bit = signal % 8
      value = hex(word[k, set])
      expected = int(value / 2 ^ bit) % 2
      got = $(2 * signal + 2) > vdd / 2 ? 1 : 0
      if (got != expected) {
        printf "spice_check: word %d %s%d reads %d, expected %d\n", k, set ? "dp" : "dm", bit, got, expected > "/dev/stderr"
        failures++
      }
    }
  }
  END {
    for (k = 0; k < cycles; k++) if (!(k in sampled)) { print "spice_check: word " k " was not sampled" > "/dev/stderr"; failures++ }
    if (words != cycles || failures) { print "spice_check: " failures + 0 " wrong levels in " words " words" > "/dev/stderr"; exit 1 }
    print "spice_check: " words " words, 16 buffer outputs each, all levels match"
  }' "$dir/prbs7.words" "$dir/levels.txt"
