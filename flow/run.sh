#!/usr/bin/env bash
# blendfold_logic from RTL to routed layout
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL
work=$PWD/build/flow
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")
logs=$work/logs/sky130hd/blendfold_logic/base
reports=$work/report

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$reports"

# Run the stock flow to the routed, filled design
echo "flow: synthesis to routing in $work"
"${orfs[@]}" finish >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: failed, see $work/flow.log"; exit 1; }

# Time each corner in its own session
for corner in slow fast; do
    echo "flow: timing at the $corner corner"
    "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner" \
        TIMING_CORNER=$corner TIMING_REPORT="$reports/$corner.rpt" >/dev/null \
        || { tail -40 "$logs/timing_$corner.log"; echo "flow: timing failed at the $corner corner"; exit 1; }
    cat "$reports/$corner.rpt"
done

# Take the router's last violation count
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [ -z "$violations" ]; then
    echo "flow: no violation count in $logs/5_2_route.log"
    exit 1
fi
echo "route_violations = $violations" >"$reports/route.rpt"
cat "$reports/route.rpt"
