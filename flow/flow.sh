#!/bin/sh
# Solver through the stock OpenROAD flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SOLVER_FLOW_DIR:-$root/build/solver/flow}
cores=${NUM_CORES:-3}
mkdir -p "$work"

# Take the slow corner's delay-line window
window=$root/build/delay_line/slow/figures.json
SOLVER_T_CMP=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["t_cmp_ns"])' "$window")
SOLVER_T_UPD=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["t_upd_ns"])' "$window")
export SOLVER_ROOT="$root" SOLVER_T_CMP SOLVER_T_UPD
echo "flow: clk_cmp $SOLVER_T_CMP ns, clk_upd $SOLVER_T_UPD ns, $cores cores, in $work"

# Start afresh, because the flow's own make does not follow changes of the configuration
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# Run the flow to the final netlist and SPEF, then the kit's DRC
# The stock flow's make is run serially, its tools threaded by NUM_CORES, because its goals
# race under a parallel make, and a parent make -j would otherwise hand it its job server.
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish drc \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: failed, see $work/flow.log"; exit 1; }
echo "flow: done in $(( $(date +%s) - start )) s" | tee "$work/flow_time.txt"
