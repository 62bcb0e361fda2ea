#!/bin/bash
# Sequencer self-checking testbench in Icarus
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD_DIR:-$root/build/rtl}
mkdir -p "$build"

echo "run_sequencer: building"
iverilog -g2012 -Wall -s sequencer_tb -o "$build/sequencer_tb.vvp" \
  "$root/rtl/coeta_sequencer.sv" "$root/tests/rtl/sequencer_tb.sv" || { echo "run_sequencer: build failed"; exit 2; }

echo "run_sequencer: simulating"
log=$(vvp -n "$build/sequencer_tb.vvp") || { echo "$log"; echo "run_sequencer: simulation failed"; exit 2; }
echo "$log"

count=$(echo "$log" | sed -n 's/^failures = \([0-9]\+\)$/\1/p')
if [ -z "$count" ]; then
  echo "run_sequencer: no failures figure"
  exit 2
fi
[ "$count" -eq 0 ] || exit 1
