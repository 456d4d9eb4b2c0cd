# Stimulus for the driver's block benches (deemph, wake, zout): the driver fed as in the slice.
# Sourced by a bench script that sets root (the project) and work (its run folder).

ui=62.5e-12

# trim codes into pu_code and pd_code: PU_CODE and PD_CODE when both are set (a design run), else
# the logic's calibration on the corner's replica and comparator, with the mismatch of DVT_PU1,
# DVT_PU2, DVT_PD, DVT_CMP_IN and DVT_CMP_LOAD; FOLDER (default calibrate) holds its tables
drive_codes() {
  local folder=$work/${1:-calibrate}
  if [ -n "${PU_CODE:-}" ] && [ -n "${PD_CODE:-}" ]; then
    pu_code=$PU_CODE
    pd_code=$PD_CODE
    codes_source="PU_CODE and PD_CODE, not from calibration"
  else
    mkdir -p "$folder"
    "$root/bench/lib/calibrate.sh" "$folder" > "$folder/codes.txt"
    pu_code=$(sed -n 's/^pu_code = //p' "$folder/codes.txt")
    pd_code=$(sed -n 's/^pd_code = //p' "$folder/codes.txt")
    codes_source="calibration: the logic's SAR on the replica and comparator at this corner"
  fi
  local code
  for code in "$pu_code" "$pd_code"; do
    case $code in ''|*[!0-9]*) echo "drvfeed: trim code '$code' is not a number" >&2; exit 1 ;; esac
    [ "$code" -le 255 ] || { echo "drvfeed: trim code $code outside 0 to 255" >&2; exit 1; }
  done
}

# VALUE WIDTH: the bits of a code as rail ties, LSB first
rail_bits() {
  local value=$1 width=$2 i out=""
  for ((i = 0; i < width; i++)); do
    if (( (value >> i) & 1 )); then out+=" vdd"; else out+=" 0"; fi
  done
  echo "$out"
}

# K: post0 to post4 as 0s and 1s; segments of 1, 2, 4, 8 and 8 units, the second 8 from k = 16
post_bits() {
  local k=$1 low s8a=0 s8b=0
  case $k in ''|*[!0-9]*) echo "drvfeed: post code '$k' is not a number" >&2; exit 1 ;; esac
  [ "$k" -le 23 ] || { echo "drvfeed: post code $k outside 0 to 23" >&2; exit 1; }
  (( k >= 16 )) && s8b=1
  (( k >= 8 )) && s8a=1
  low=$(( k - 8 * s8a - 8 * s8b ))
  echo "$(( low & 1 )) $(( (low >> 1) & 1 )) $(( (low >> 2) & 1 )) $s8a $s8b"
}

# K: post0 to post4 as rail ties
post_ties() {
  local bit out=""
  for bit in $(post_bits "$1"); do
    if [ "$bit" -eq 1 ]; then out+=" vdd"; else out+=" 0"; fi
  done
  echo "$out"
}

# PATTERN START REPEATS SHIFT INVERT: PWL points of a bit pattern repeated from START (seconds),
# shifted by SHIFT and inverted when INVERT is 1, 10 ps edges, the first bit's level from time 0
pattern_pwl() {
  awk -v bits="$1" -v start="$2" -v repeats="$3" -v shift="$4" -v invert="$5" -v ui=$ui \
      -v vdd="$SIGNOFF_VDD" 'BEGIN {
    edge = 10e-12
    n = length(bits)
    last = substr(bits, 1, 1) + 0
    if (invert) last = 1 - last
    printf "0 %s", last ? vdd : 0
    for (r = 0; r < repeats; ++r)
      for (j = 1; j <= n; ++j) {
        bit = substr(bits, j, 1) + 0
        if (invert) bit = 1 - bit
        if (bit == last) continue
        t = start + shift + (r * n + j - 1) * ui
        printf " %.6gp %s %.6gp %s", t * 1e12, last ? vdd : 0, (t + edge) * 1e12, bit ? vdd : 0
        last = bit
      }
    printf "\n"
  }'
}

# K FRACTION: mean Vs current of an ideal 50 ohm driver into 100 ohm at post code K, with FRACTION of
# the bits transition bits; a settled bit has 64 - K units driving each pad up and K units down
mean_vs_current() {
  awk -v k="$1" -v f="$2" -v vs="$SIGNOFF_VS" 'BEGIN {
    g = 1 / (64 * 50)
    transition = vs / 200
    vp = vs * (64 - k) / 64; vn = vs * k / 64
    i = (vp - vn) / 200
    settled = g * ((64 - k) * (vs - (vp - 50 * i)) + k * (vs - (vn + 50 * i)))
    printf "%.4e", f * transition + (1 - f) * settled
  }'
}

# serial inputs as the 4:1 muxes drive them: kit buffers with real edges, and the wire past the
# 64 pre-driver inputs on each net; the sources src_sm, src_smb, src_sp and src_spb are the caller's
serial_inputs() {
  local net
  for net in sm smb sp spb; do
    echo "xbuf_$net 0 vddb src_$net $net $serial_buffer"
    echo "cw_$net $net 0 {0.15f*cscale*wl} m=64"
  done
}

# the 4:1 mux output stage has 20 fins a side; BUFx8 has 24
serial_buffer=BUFx8_ASAP7_75t_L

fill_common() {
  cat <<DECK
.include $root/bench/lib/rules.sp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/cells/tx_drv.sp
.include $root/cells/tx_drvseg.sp
.include $root/cells/tx_predrv.sp
.include kitcells.sp
DECK
}

kit_cells() {
  { "$root/bench/lib/kitcell.sh" BUFx4_ASAP7_75t_L
    [ "$serial_buffer" = BUFx4_ASAP7_75t_L ] || "$root/bench/lib/kitcell.sh" "$serial_buffer"
  } > "$1/kitcells.sp"
}
