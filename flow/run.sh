#!/usr/bin/env bash
# Decimator flow on sky130hd
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
copy=$work/decimator_flow
results=$copy/results/sky130hd/decimator/base
logs=$copy/logs/sky130hd/decimator/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Choose the corner libraries
# At 1.6 V the cells are slower cold than hot, and at 1.95 V they are faster
# cold, so both corners take the -40 C library.
export SLOW_LIBERTY=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIBERTY=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Copy the design out of the project
echo "flow: working in $copy"
rm -rf "$copy"
mkdir -p "$copy"
cp "$root/rtl/decimator.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/slack.tcl" "$copy/"

# Run the stock flow to the final layout
# abc hangs where TMPDIR is long, so it gets /tmp.
echo "flow: make -f \$FLOW_HOME/Makefile on 2 cores, log in $copy/flow.log"
start=$(date +%s)
if ! (cd "$copy" && TMPDIR=/tmp NUM_CORES=2 FLOW_COPY="$copy" \
      make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$copy/config.mk" > flow.log 2>&1); then
  tail -n 30 "$copy/flow.log"
  echo "flow: the stock flow failed"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Count the violations left after detailed route
report=$copy/reports/sky130hd/decimator/base/5_route_drc.rpt
metrics=$logs/5_2_route.json
# The report is empty when the route is clean, so it only has to exist.
[ -f "$report" ] || { echo "flow: missing $report"; exit 1; }
for file in "$metrics" "$results/6_final.v" "$results/6_final.spef"; do
  [ -s "$file" ] || { echo "flow: missing $file"; exit 1; }
done
from_metrics=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics")
from_report=$(grep -c 'violation type' "$report" || true)
if [ "$from_metrics" != "$from_report" ]; then
  echo "flow: the route log counts $from_metrics violations and its report $from_report"
  exit 1
fi
echo "route_violations = $from_report"

# Time each corner with its own Liberty alone
for corner in slow fast; do
  case $corner in
    slow) liberty=$SLOW_LIBERTY ;;
    fast) liberty=$FAST_LIBERTY ;;
  esac
  echo "flow: timing the $corner corner with $(basename "$liberty")"
  CORNER_LIBERTY=$liberty RESULTS=$results FLOW_COPY=$copy \
    sta -no_init -no_splash -exit "$copy/slack.tcl" > "$copy/slack_$corner.log" 2>&1 \
    || { cat "$copy/slack_$corner.log"; echo "flow: timing failed at the $corner corner"; exit 1; }
  if grep -qi 'error' "$copy/slack_$corner.log"; then
    cat "$copy/slack_$corner.log"
    echo "flow: timing reported an error at the $corner corner"
    exit 1
  fi
  setup=$(awk '/^worst slack max / {print $4}' "$copy/slack_$corner.log")
  hold=$(awk '/^worst slack min / {print $4}' "$copy/slack_$corner.log")
  number='^-?[0-9]+(\.[0-9]+)?$'
  if ! [[ $setup =~ $number && $hold =~ $number ]]; then
    cat "$copy/slack_$corner.log"
    echo "flow: no slack found at the $corner corner"
    exit 1
  fi
  echo "setup_slack_${corner}_ns = $setup"
  echo "hold_slack_${corner}_ns = $hold"
done
