#!/usr/bin/env bash
# The transistor lane on the link model's worst-case sequence for the long channel at 16 Gb/s, with
# the model's eye on the same bits beside it. Command bench "lane_worst" of signoff/tx.toml. The
# tables and training are made once (bench/lane.sh, LANE_PART=codes), the model writes its sequence
# on the trained post code, and the lane sends it on the same tables (LANE_PART=lane).
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
root=$PWD
bin=$root/build/bin
[ -x "$bin/tx_model" ] || { echo "lane_worst: $bin/tx_model is missing (run make tools)" >&2; exit 1; }
[ -z "${POST_CODES:-}" ] || { echo "lane_worst: POST_CODES has no place here, give POST_CODE" >&2; exit 1; }
[ -z "${SEQUENCE:-}" ] || { echo "lane_worst: the sequence is the model's own, so SEQUENCE has no place here" >&2; exit 1; }
source "$root/bench/lib/cpu.sh"
out=$SIGNOFF_DIR

figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$2")
  [[ $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || { echo "lane_worst: no number for $1 in $2" >&2; exit 1; }
  echo "$value"
}

# tables, training and codes
CHANNEL=long RATE_GBPS=16 LANE_PART=codes "$root/bench/lane.sh" > "$out/codes_part.txt"
post=$(figure post_code "$out/codes_part.txt")

# worst-case sequence
"$bin/tx_model" worst --tables "$out/tables" --channel long --rate-gbps 16 --post-code "$post" \
  --out "$out/worst.txt" > "$out/worst_model.txt"
[ -s "$out/worst.txt" ] || { echo "lane_worst: the model wrote no sequence (worst.txt)" >&2; exit 1; }
awk '/^worst_[a-z0-9_]+ = / {
    if ($3 !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ || NF != 3) { bad = bad " " $1; next }
    print; found++ }
  END { if (bad != "" || !found) exit 1 }' "$out/worst_model.txt" > "$out/worst_figures.txt" ||
  { echo "lane_worst: the model printed no worst_* figure, or one that is not a number (worst_model.txt)" >&2; exit 1; }

# the lane on it
CHANNEL=long RATE_GBPS=16 LANE_PART=lane SEQUENCE="$out/worst.txt" "$root/bench/lane.sh" > "$out/lane_part.txt"
lane_post=$(figure post_code "$out/lane_part.txt")
[ "$lane_post" = "$post" ] || { echo "lane_worst: the lane ran at post code $lane_post, the sequence is for $post" >&2; exit 1; }
bits=$(figure bits "$out/lane_part.txt")
length=$(figure sequence_bits "$out/lane_part.txt")

{
  echo "# corner $SIGNOFF_CORNER, long channel, 16 Gb/s, the link model's worst-case sequence of $length bits, schematic (transistors)"
  echo "# model_* figures come from the link model on the same bits and codes, worst_* from the model's sequence writer"
  for name in bits errors eye_height_mv eye_width_ui model_eye_height_mv model_eye_width_ui model_errors \
    eye_height_error_pct pu_code pd_code post_code trained_post_code sequence_bits; do
    value=$(figure "$name" "$out/lane_part.txt")
    echo "$name = $value"
  done
  # 1 only when the lane compared every bit of the sequence
  echo "bits_all = $([ "$bits" = "$length" ] && echo 1 || echo 0)"
  cat "$out/worst_figures.txt"
  value=$(figure tables_cpu_s "$out/codes_part.txt")
  echo "tables_cpu_s = $value"
  value=$(figure lane_cpu_s "$out/lane_part.txt")
  echo "lane_cpu_s = $value"
  bench_cpu
} > "$out/figures.txt"
cat "$out/figures.txt"
