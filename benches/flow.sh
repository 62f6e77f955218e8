#!/usr/bin/env bash
set -euo pipefail

bench=flow
source benches/bench_common.sh
run=${SIGNOFF_DIR:-$root/build/flow/run}
mkdir -p "$run"
cd "$run"
trap print_cpu EXIT

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME"
[ -d "${PDK_ROOT:-}" ] || fail "no PDK_ROOT"

# STOCK FLOW
# Everything the flow writes stays under $run/orfs. Its `make lvs` fails as installed and is
# not run; the project's sign-off checks (signoff run) are the ones that count.
design=$root/flow/pll_ctrl
work=$run/orfs
rm -rf "$work"
orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work")
logs=$work/logs/sky130hd/pll_ctrl/base
results=$work/results/sky130hd/pll_ctrl/base
"${orfs[@]}" "$logs/6_report.log" > orfs.log 2>&1 || fail "the flow stopped (see $run/orfs.log)"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
stage_cpu "the flow"

# CORNERS
# Each corner in a session of its own, on the flow's final parasitics, with the Liberty that
# config.mk gives the flow.
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > corner_libs.txt 2>&1 ||
    fail "config.mk names no corner Liberty (see $run/corner_libs.txt)"
figures=(python3 "$root/tools/flow_figures.py" --route "$logs/5_2_route.json")
for corner in slow fast; do
    key=$(tr a-z A-Z <<< "$corner")_LIB_FILES
    lib=$(sed -n "s/^$key: //p" corner_libs.txt)
    [ -f "$lib" ] || fail "no Liberty for the $corner corner (see $run/corner_libs.txt)"
    FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
        FLOW_SDC=$design/constraint.sdc \
        openroad -threads 1 -no_init -exit "$design/final_sta.tcl" > "sta_$corner.log" 2>&1 ||
        fail "the $corner corner's timing stopped (see $run/sta_$corner.log)"
    figures+=(--corner "$corner" "sta_$corner.log")
done

# FIGURES
"${figures[@]}" > figures.txt 2> figures.err || fail "$(cat figures.err)"
cat figures.err >&2
cat figures.txt
