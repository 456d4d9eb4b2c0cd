#!/usr/bin/env bash
# The logic's self-checking bench: the Verilated tx_top with its calibration and training loops
# closed around the link model in its ideal-block mode, then the reset test in Icarus, whose
# figure the specification reads from this bench. Command bench "logic" of signoff/tx.toml.
set -euo pipefail

root=$PWD
bin=$root/build/bin
: "${SIGNOFF_DIR:?}"
[ -x "$bin/tx_model" ] || { echo "logic: $bin/tx_model is missing (run make tools)" >&2; exit 1; }
[ -x "$root/bench/reset/run.sh" ] || { echo "logic: bench/reset/run.sh is missing" >&2; exit 1; }
source "$root/bench/lib/cpu.sh"

cd "$SIGNOFF_DIR"
"$bin/tx_model" logic > logic.txt
cat logic.txt
grep -q '^failures = [0-9]*$' logic.txt && grep -q '^cases = [0-9]*$' logic.txt

# reset test
mkdir -p reset
cd "$root"
SIGNOFF_DIR=$SIGNOFF_DIR/reset bench/reset/run.sh
bench_cpu
