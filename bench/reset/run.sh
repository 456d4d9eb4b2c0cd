#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "reset: $tool is not on PATH" >&2; exit 1; }
done

sources=(rtl/tx_prbs.sv rtl/tx_ser.sv rtl/tx_regs.sv rtl/tx_zcal.sv rtl/tx_ffe.sv rtl/tx_train.sv
         rtl/tx_top.sv bench/reset/tb_reset.sv)
for source in "${sources[@]}"; do
  [ -f "$root/$source" ] || { echo "reset: missing $source" >&2; exit 1; }
done

if ! iverilog -g2012 -o "$work/tb_reset" -s tb_reset "${sources[@]/#/$root/}" > "$work/compile.log" 2>&1; then
  sed 's/^/reset: /' "$work/compile.log" >&2
  exit 1
fi

vvp -n "$work/tb_reset" > "$work/run.log" 2>&1 || { sed 's/^/reset: /' "$work/run.log" >&2; exit 1; }

grep -q '^output bits checked: 103 ' "$work/run.log" || { echo "reset: the bench did not check every output bit" >&2; exit 1; }
figure=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/run.log") || {
  echo "reset: no reset_unknown_outputs in $work/run.log" >&2
  exit 1
}
echo "$figure"
