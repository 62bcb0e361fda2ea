#!/usr/bin/env bash
# Coeta tool check
set -u
missing=0

# Commands
for tool in ngspice iverilog vvp signoff magic netgen klayout; do
  if path=$(command -v "$tool"); then
    echo "tools: $tool at $path"
  else
    echo "tools: missing $tool"
    missing=1
  fi
done

# ngspice with d_cosim
if command -v ngspice >/dev/null; then
  version=$(ngspice --version 2>/dev/null | sed -n 's/.*ngspice-\([0-9]*\).*/\1/p' | head -n 1)
  echo "tools: ngspice version ${version:-unknown}"
  if [ -z "$version" ] || [ "$version" -lt 45 ]; then
    echo "tools: ngspice 45 or newer is needed for d_cosim"
    missing=1
  fi
fi

# Kit
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "tools: PDK_ROOT does not hold sky130A"
  missing=1
else
  echo "tools: kit at $PDK_ROOT/sky130A"
fi

# Python packages of the venv
python -c "import numpy, matplotlib" 2>/dev/null || { echo "tools: numpy or matplotlib missing from the venv"; missing=1; }

[ "$missing" -eq 0 ] && echo "tools: all present" || echo "tools: stopping before any simulation"
exit "$missing"
