#!/usr/bin/env bash
# Controller from RTL to routed layout with the stock ORFS flow, then its slack, violations and routed netlist
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export TMPDIR=/tmp VOLCAS_ROOT=$root FLOW_WORK=$work
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# Four threads halve the wall time (pin access and detailed routing) at no more CPU time; more gain
# nothing on ~300 cells. Idle OpenMP threads sleep rather than spin.
cores=$(nproc)
threads=${FLOW_THREADS:-$(( cores < 4 ? cores : 4 ))}
export OMP_WAIT_POLICY=PASSIVE

run() {  # log, command...: a step's output goes to its log, whose tail shows on failure
    local log=$work/$1
    shift
    "$@" > "$log" 2>&1 || { tail -n 30 "$log"; echo "flow.sh: failed, see $log" >&2; exit 1; }
}
openroad_tcl() { openroad -exit -no_init -threads "$threads" "$@"; }

rm -rf "$work"
mkdir -p "$work"
run orfs.log make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish
for corner in slow fast; do
    FLOW_CORNER=$corner run "report_$corner.log" openroad_tcl "$root/flow/report.tcl"
done
run netlist.log openroad_tcl "$root/flow/netlist.tcl"
grep -h ' = \|spice:' "$work"/report_slow.txt "$work"/report_fast.txt "$work"/netlist.log
