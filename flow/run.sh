#!/usr/bin/env bash
# hyarin_ctrl through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# Refuse a run folder in the tracked tree, because the flow writes a GDS and large databases
run=$(realpath -m "$1")
case "$run/" in
    "$root"/build/*) ;;
    "$root"/*)
        echo "run.sh: $run lies in the tracked tree; use build/ or a folder outside it" >&2
        exit 2
        ;;
esac
mkdir -p "$run"

# Start from an empty work area
work=$run/work
rm -rf "$work"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" FLOW_HOME="$FLOW_HOME"
      WORK_HOME="$work"
      OBJECTS_DIR="$work/objects" LOG_DIR="$work/logs" REPORTS_DIR="$work/reports"
      RESULTS_DIR="$work/results")

# Run synthesis through routing and finishing
echo "run.sh: stock flow in $work"
"${flow[@]}" finish > "$run/flow.log" 2>&1 || {
    echo "run.sh: the flow failed, last lines of $run/flow.log:" >&2
    tail -20 "$run/flow.log" >&2
    exit 1
}
for file in 6_final.odb 6_final.spef 6_final.gds; do
    if [ ! -s "$work/results/$file" ]; then
        echo "run.sh: the flow left no $file" >&2
        exit 1
    fi
done

# Time the routed design, one corner a session, on the kit's own library lists
library_list() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
time_corner() {
    local corner=$1 libraries=$2
    if [ -z "$libraries" ]; then
        echo "run.sh: no libraries for the $corner corner" >&2
        exit 1
    fi
    echo "run.sh: timing at the $corner corner"
    HYARIN_CORNER=$corner HYARIN_LIBS=$libraries HYARIN_RESULTS=$work/results \
        HYARIN_SDC=$here/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$here/time_corner.tcl" \
        > "$run/timing_$corner.log" 2>&1 || {
            echo "run.sh: timing at the $corner corner failed, see $run/timing_$corner.log" >&2
            exit 1
        }
}
time_corner slow "$(library_list WC_NLDM_LIB_FILES)"
time_corner fast "$(library_list BC_NLDM_LIB_FILES)"

# Gather the flow's own routing and antenna reports
cp "$work/reports/5_route_drc.rpt" "$run/route_drc.rpt"
cp "$work/reports/drt_antennas.log" "$run/antennas.log"
cp "$work/reports/synth_stat.txt" "$run/synth_stat.txt"
cp "$work/logs/5_2_route.log" "$run/route.log"
cp "$work/logs/6_report.log" "$run/final_report.log"
echo "run.sh: done"
