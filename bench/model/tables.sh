#!/usr/bin/env bash
# Command bench "tables" of signoff/tx.toml, which no row reads: the link model's tables at the
# corner into $SIGNOFF_DIR/tables, for make model and make train.
set -euo pipefail
: "${SIGNOFF_DIR:?}"
root=$PWD
source "$root/bench/lib/cpu.sh"
"$root/bench/lib/tables.sh" "$SIGNOFF_DIR/tables"
bench_cpu
