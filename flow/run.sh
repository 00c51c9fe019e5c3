#!/bin/bash
# flow/run.sh [WORK]: rtl/tupclk_counter.sv through the kit's stock OpenROAD
# flow ($FLOW_HOME, ORFS, platform sky130hd), with flow/config.mk and
# flow/constraint.sdc: synthesis (Yosys, read_slang), floorplan, placement,
# clock trees, routing and the final report with OpenRCX parasitics, timed
# at the slow and fast corners with a 5% derate (the SDC).
# WORK (default build/flow) holds logs/, objects/, reports/ and results/;
# the flow runs from it, never inside $FLOW_HOME. One thread (NUM_CORES=1).
# The flow's `make lvs` fails as installed, so it is left out (layout DRC
# and LVS of the IP are Magic's and Netgen's); so is `make drc` (KLayout):
# the routing DRC and antenna figures are the router's and check_antennas'.
# Prints the flow's wall time; exits non-zero if any step fails.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
case "$work/" in
    "$(realpath "$FLOW_HOME")"/*) echo "flow/run.sh: $work is inside \$FLOW_HOME" >&2; exit 2 ;;
esac
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
cd "$work"
t0=$(date +%s)
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" TUPCLK_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=1 \
    synth floorplan place cts route finish
echo "flow/run.sh: wall time $(( $(date +%s) - t0 )) s, NUM_CORES=1"
