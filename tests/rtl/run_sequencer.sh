#!/bin/bash
# Sequencer self-checking testbench in Icarus, around the real-number model
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD_DIR:-$root/build/rtl}
model=$root/model/coeta_model.sv
params=$root/tests/cases/sequencer_params.txt
mkdir -p "$build"

# The model and its parameters are part of the bench, so neither may be missing
for file in "$model" "$params"; do
  [ -f "$file" ] || { echo "run_sequencer: no $file"; exit 2; }
done

echo "run_sequencer: building with $(basename "$model") and $(basename "$params")"
iverilog -g2012 -Wall -s sequencer_tb -o "$build/sequencer_tb.vvp" \
  "$root/rtl/coeta_sequencer.sv" "$model" "$root/tests/rtl/sequencer_tb.sv" \
  || { echo "run_sequencer: build failed"; exit 2; }

echo "run_sequencer: simulating"
log=$(vvp -n "$build/sequencer_tb.vvp" +coeta_params="$params") || { echo "$log"; echo "run_sequencer: simulation failed"; exit 2; }
echo "$log"

count=$(echo "$log" | sed -n 's/^failures = \([0-9]\+\)$/\1/p')
if [ -z "$count" ]; then
  echo "run_sequencer: no failures figure"
  exit 2
fi
# With --figure the printed figure is the verdict, for signoff's row; otherwise a count
# above zero fails, as make test needs
[ "${1:-}" = "--figure" ] && exit 0
[ "$count" -eq 0 ] || exit 1
