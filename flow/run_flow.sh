#!/bin/bash
# Coeta sequencer through the stock flow
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
design=$work/results/sky130hd/coeta_sequencer/base
reports=$work/reports/sky130hd/coeta_sequencer/base
ff_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# Yosys's abc hangs when TMPDIR is long and TERM is unset
export TMPDIR=/tmp
export COETA_ROOT=$root

for tool in make yosys openroad python3; do
  command -v $tool > /dev/null || { echo "run_flow: $tool is not on PATH"; exit 2; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: FLOW_HOME does not hold the flow"; exit 2; }

# Start from an empty work folder so that no old report is read
echo "run_flow: stock flow in $work"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1; then
  tail -40 flow.log
  echo "run_flow: the flow failed, log in $work/flow.log"
  exit 2
fi
echo "run_flow: flow done"

# Report the routed design
echo "run_flow: timing, antennas and power of the routed design"
if ! RESULTS_DIR=$design openroad -exit -no_init "$root/flow/report.tcl" > report.log 2>&1; then
  tail -20 report.log
  echo "run_flow: the report session failed"
  exit 2
fi

python3 "$root/flow/flow_report.py" \
  --session "$work/report.log" \
  --drc "$reports/5_route_drc.rpt" \
  --metrics "$work/logs/sky130hd/coeta_sequencer/base/6_report.json" \
  --def "$design/6_final.def" \
  --ff-lib "$ff_lib"
