#!/usr/bin/env bash
# The transistor lane at 20 Gb/s on the long channel, for the stretch rows prbs_20g_*. Command bench
# "lane20" of signoff/tx.toml. The circuits are those of the 16 Gb/s lane, with its clocks at 2.5
# and 5 GHz (bench/lane.sh at RATE_GBPS=20) and the model's tables and training at 20 Gb/s.
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
: "${SIGNOFF_DIR:?}"
source "$root/bench/lib/cpu.sh"
lane_out=$SIGNOFF_DIR/lane20_lane.txt
RATE_GBPS=20 CHANNEL=long POST_CODES= "$root/bench/lane.sh" > "$lane_out"

train_figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$SIGNOFF_DIR/train.txt")
  [ -n "$value" ] || { echo "lane20: no $1 in train.txt" >&2; exit 1; }
  echo "model_$1 = $value"
}

{
  echo "# 20 Gb/s, long channel: UI 50 ps, ck2i and ck2q at 2.5 GHz, ck4 phases at 5 GHz, schematic (transistors)"
  echo "# trim codes from the logic's calibration on the replica and comparator tables of this corner, which do not"
  echo "# depend on the rate; post code from the logic's cold training on the model at 20 Gb/s"
  grep -vE '^(bench_cpu_s|cal_cpu_s|cal_runs) = ' "$lane_out"
  echo "# training on the model at 20 Gb/s, its times counted in ck500 at 625 MHz (1.6 ns a cycle)"
  train_figure train_cold_long_us
  train_figure train_warm_long_us
  train_figure post_code_cold_long
  bench_cpu
} > "$SIGNOFF_DIR/lane20_figures.txt"
cat "$SIGNOFF_DIR/lane20_figures.txt"
