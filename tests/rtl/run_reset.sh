#!/bin/bash
# Sequencer reset test in Icarus
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD_DIR:-$root/build/rtl}
mkdir -p "$build"

echo "run_reset: building"
iverilog -g2012 -Wall -s reset_tb -o "$build/reset_tb.vvp" \
  "$root/rtl/coeta_sequencer.sv" "$root/tests/rtl/reset_tb.sv" || { echo "run_reset: build failed"; exit 2; }

echo "run_reset: simulating"
log=$(vvp -n "$build/reset_tb.vvp") || { echo "$log"; echo "run_reset: simulation failed"; exit 2; }
echo "$log"

count=$(echo "$log" | sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p')
if [ -z "$count" ]; then
  echo "run_reset: no unknown_outputs figure"
  exit 2
fi
# With --figure the printed figure is the verdict, for signoff's row; otherwise a count
# above zero fails, as make test needs
[ "${1:-}" = "--figure" ] && exit 0
[ "$count" -eq 0 ] || exit 1
