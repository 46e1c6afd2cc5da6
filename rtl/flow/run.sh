#!/bin/sh
# Sequencer through the stock flow to a routed, filled layout, then timed at each corner alone
set -eu
flow=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$flow/../.." && pwd)

for tool in make openroad yosys klayout python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "flow: $tool is not installed" >&2
        exit 1
    fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "flow: the sky130A kit is not under PDK_ROOT" >&2
    exit 1
fi

# work folder
# Every ORFS work path follows WORK_HOME, so nothing is written under FLOW_HOME.
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@")
}

# RTL to GDS
start=$(date +%s)
if ! orfs >"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: the stock flow failed; its log is $out/flow.log" >&2
    exit 1
fi
echo "flow: RTL to GDS in $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/meesa_seq/base
reports=$work/reports/sky130hd/meesa_seq/base
logs=$work/logs/sky130hd/meesa_seq/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: the flow left no $file" >&2
        exit 1
    fi
done

# each corner alone
corners=""
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
        echo "flow: no Liberty for the $corner corner ($variable)" >&2
        exit 1
    fi
    report=$out/timing_$corner.rpt
    rm -f "$report"
    if ! TIMING_LIBERTY=$liberty TIMING_RESULTS=$results TIMING_SDC=$flow/meesa_seq.sdc \
        TIMING_REPORT=$report openroad -exit -no_init -threads 2 "$flow/corner_timing.tcl" \
        >"$out/timing_$corner.log" 2>&1; then
        tail -n 30 "$out/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
    corners="$corners --corner $corner $report"
done

# figures
# shellcheck disable=SC2086
python3 "$flow/flow_figures.py" $corners --drc "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log"
