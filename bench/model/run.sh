#!/usr/bin/env bash
# Command bench "model" of signoff/tx.toml: the link model's tables from ngspice at the corner, then
# cold and warm training on both channels and a PRBS-31 run on the long channel in the model, the
# seed sweep and the wake sweep.
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VS:?}" "${SIGNOFF_CORNER:?}"
root=$PWD
make -s --no-print-directory build/bin/tx_model >&2
source "$root/bench/lib/cpu.sh"

TABLES_ON_CAL_FAIL=stop "$root/bench/lib/tables.sh" "$SIGNOFF_DIR/tables" > "$SIGNOFF_DIR/tables.txt"

# the codes are the model's own, from its cold training on the same tables
grep -vE '^(pu_code|pd_code|link_tables) = ' "$SIGNOFF_DIR/tables.txt"
# with the wake sweep, 1000 noise seeds of cold training, idle and a warm run on the short
# channel (about 45 CPU s)
status=0
"$root/build/bin/tx_model" bench --wake-seeds 1000 --tables "$SIGNOFF_DIR/tables" > "$SIGNOFF_DIR/model.txt" || status=$?
cat "$SIGNOFF_DIR/model.txt"
[ $status = 0 ] || echo "model: a training or PRBS run did not end as it should (status $status)" >&2
bench_cpu
exit $status
