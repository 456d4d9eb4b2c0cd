#!/usr/bin/env bash
# usage: spice_check.sh DIR
# Runs 16 RTL words through tx_pwl and the kit input buffers in ngspice, compares every buffer
# output at the middle of each word with the words file, and checks that the first rising and
# falling edge of dm0's source cross the middle of vdd at the middle of their 10 ps edge.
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
* every node settles long before the first sample at 1.25 ns. The sources set no breakpoints,
* so a 1 ps ceiling places the edges' crossings.
.control
tran 10p 9.5n 0 1p uic
let tend = time[length(time)-1]
echo "tran_end = \$&tend"
meas tran dm0_rise when v(dm0_src)=$(awk -v v=$vdd 'BEGIN { print v / 2 }') rise=1
meas tran dm0_fall when v(dm0_src)=$(awk -v v=$vdd 'BEGIN { print v / 2 }') fall=1
linearize$nodes
wrdata levels.txt$nodes
.endc
.end
DECK

"$root/bench/lib/ngspice.sh" "$dir" check.sp 9.5e-9

# dm0's first rise and fall, at the launch of the words that change it and half the 10 ps edge later
awk -v runlog="$dir/run.log" '
  function hex(text,   value, i) {
    value = 0
    for (i = 1; i <= length(text); i++) value = value * 16 + index("0123456789abcdef", substr(tolower(text), i, 1)) - 1
    return value
  }
  $1 == "#" { next }
  { bit = hex($2) % 2 }
  bit && rise == "" { rise = 1e-9 + $1 * 0.5e-9 + 5e-12 }
  !bit && rise != "" && fall == "" { fall = 1e-9 + $1 * 0.5e-9 + 5e-12 }
  END {
    while ((getline line < runlog) > 0) {
      split(line, field, /[ \t=]+/)
      if (field[1] == "dm0_rise") got_rise = field[2]
      if (field[1] == "dm0_fall") got_fall = field[2]
    }
    if (rise == "" || fall == "") { print "spice_check: dm0 has no rise and fall in the words" > "/dev/stderr"; exit 1 }
    if (got_rise == "" || got_fall == "") { print "spice_check: ngspice measured no edge of dm0 (run.log)" > "/dev/stderr"; exit 1 }
    d1 = got_rise - rise; d2 = got_fall - fall
    if (d1 < -0.05e-12 || d1 > 0.05e-12 || d2 < -0.05e-12 || d2 > 0.05e-12) {
      printf "spice_check: dm0 crosses at %g and %g s, expected %g and %g\n", got_rise, got_fall, rise, fall > "/dev/stderr"
      exit 1
    }
    printf "spice_check: dm0 source crosses mid-rail within 0.05 ps of %g and %g s\n", rise, fall
  }' "$dir/prbs7.words"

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
