#!/usr/bin/env bash
# Command bench "flow" of signoff/tx.toml: the logic through the stock OpenROAD flow, then each
# Liberty corner timed alone on the routed database and its extracted parasitics.
set -euo pipefail

root=$PWD
: "${SIGNOFF_DIR:?}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
report=$root/build/bin/tx_flowreport
[ -x "$report" ] || { echo "flow: $report is missing (run make tools)" >&2; exit 1; }
for tool in openroad make; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
source "$root/bench/lib/cpu.sh"
python=${PYTHON_EXE:-python3}

cd "$SIGNOFF_DIR"
run=$SIGNOFF_DIR/run
if ! "$root/flow/run.sh" "$run" > flow.log 2>&1; then
  echo "flow: the OpenROAD flow failed, see $SIGNOFF_DIR/flow.log" >&2
  tail -20 flow.log >&2
  exit 1
fi
results=$run/results/asap7/tx_top/base
logs=$run/logs/asap7/tx_top/base

# one corner at a time
flow_variable() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "print-$1" \
    | sed -n "s/^$1: //p"
}
for corner in slow fast; do
  libs=$(flow_variable "${corner^^}_LIB_FILES")
  [ -n "$libs" ] || { echo "flow: no Liberty files for the $corner corner" >&2; exit 1; }
  if ! TX_ODB=$results/6_final.odb TX_SPEF=$results/6_final.spef TX_SDC=$root/flow/tx_top.sdc \
      TX_LIBS=$libs TX_REPORT=$SIGNOFF_DIR/sta_$corner.rpt \
      openroad -no_init -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1; then
    echo "flow: timing at the $corner corner failed, see $SIGNOFF_DIR/sta_$corner.log" >&2
    exit 1
  fi
done

"$report" --slow sta_slow.rpt --fast sta_fast.rpt --route "$logs/5_2_route.log"

# picture of the routed block
"$python" "$root/flow/layout.py" "$results/6_final.gds" "$FLOW_HOME/platforms/asap7/KLayout/asap7.lyp" \
  flow_layout.png > layout.log 2>&1 \
  || { echo "flow: the layout picture failed, see $SIGNOFF_DIR/layout.log" >&2; exit 1; }
bench_cpu
