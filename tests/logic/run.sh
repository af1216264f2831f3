#!/usr/bin/env bash
# Decimator bench and reset test
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
logic=$root/tests/logic
model=(plusargs integrator sampler comparator modulator_model)
model=("${model[@]/#/$root/model/}")
model=("${model[@]/%/.sv}")
mkdir -p "$work"

# Pass the model its nominal stimulus set and the bench's own settings as plusargs
plusargs=()
for parameters in "$root/model/nominal.txt" "$logic/model_parameters.txt"; do
  [ -f "$parameters" ] || { echo "logic: missing $parameters"; exit 1; }
  while IFS= read -r line || [ -n "$line" ]; do
    case $line in ''|'#'*) continue ;; esac
    plusargs+=("+$line")
  done < "$parameters"
done

# Run one simulation and print its single figure
simulate() {
  local name=$1 figure=$2
  shift 2
  echo "logic: compiling the $name"
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 \
    || { cat "$work/$name.compile.log"; echo "logic: the $name does not compile"; return 1; }
  echo "logic: running the $name"
  local status=0
  vvp -n "$work/$name.vvp" "${plusargs[@]}" > "$work/$name.log" 2>&1 || status=$?
  grep -v "^$figure = " "$work/$name.log" || true
  if [ $status -ne 0 ] || grep -qE '^(ERROR|FATAL)|\$fatal' "$work/$name.log"; then
    echo "logic: the $name failed to run"
    return 1
  fi
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log" || true)
  if [ "$lines" -ne 1 ]; then
    echo "logic: the $name printed $lines values of $figure"
    return 1
  fi
  grep -E "^$figure = [0-9]+$" "$work/$name.log"
}

simulate bench bench_failures "$root/rtl/decimator.sv" "${model[@]}" "$logic/decimator_bench.sv"
simulate reset reset_unknowns "$root/rtl/decimator.sv" "$logic/decimator_reset.sv"
