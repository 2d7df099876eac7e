#!/usr/bin/env bash
# Decimator through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cores=2

say() { echo "flow: $*" >&2; }
fail() { echo "flow: FAIL: $*" >&2; exit 1; }

# Check the tools and the kit
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile under $FLOW_HOME"
[[ -f $root/rtl/decimator.sv ]] || fail "missing file: $root/rtl/decimator.sv"

# Start from an empty work area
work=$out/orfs
rm -rf "$work" "$out/figures.txt"
mkdir -p "$work"
results=$work/results/sky130hd/decimator/base
reports=$work/reports/sky130hd/decimator/base
logs=$work/logs/sky130hd/decimator/base

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      DECIMATOR_ROOT="$root" DECIMATOR_SDC="$root/flow/decimator.sdc"
      NUM_CORES=$cores)

# Take the corners' Liberty from config.mk
cd "$work"
setting() {
    "${orfs[@]}" "print-$1" 2>/dev/null | sed -n "s/^$1: //p"
}
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
[[ -n $slow_lib && -n $fast_lib ]] || fail "config.mk names no SLOW_LIB_FILES or FAST_LIB_FILES"
for lib in $slow_lib $fast_lib; do
    [[ -f $lib ]] || fail "missing Liberty: $lib"
done

# Run each stage, its log beside the figures
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    say "$stage"
    if ! "${orfs[@]}" "$stage" >"$out/$stage.log" 2>&1; then
        tail -n 30 "$out/$stage.log" >&2
        fail "stage $stage failed, see $out/$stage.log"
    fi
done
say "stages took $((SECONDS - start)) s"

# Time the routed design at both corners
[[ -f $results/6_final.odb ]] || fail "no 6_final.odb"
say "timing at slow and fast"
if ! FLOW_RESULTS=$results FLOW_OUT=$out SLOW_LIB=$slow_lib FAST_LIB=$fast_lib \
        DECIMATOR_SDC="$root/flow/decimator.sdc" \
        openroad -no_init -no_splash -threads $cores -exit "$root/flow/report.tcl" \
        >"$out/report.log" 2>&1; then
    tail -n 30 "$out/report.log" >&2
    fail "timing report failed, see $out/report.log"
fi
grep -q "^\[ERROR" "$out/report.log" && fail "errors in $out/report.log"

# Read one figure from the timing report
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
figure() {
    local value
    value=$(awk -v key="$1" '$1 == key { print $2 }' "$out/figures.txt")
    [[ $value =~ $number ]] || fail "no number for $1 in figures.txt: '$value'"
    echo "$value"
}
setup_slow=$(figure setup_slack_slow_ns)
setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns)
hold_fast=$(figure hold_slack_fast_ns)
cells=$(figure cells)
area=$(figure cell_area_um2)
registers=$(figure registers)
die=$(awk '$1 == "die_um" { print $2 }' "$out/figures.txt")

# Count the detailed-route violations, in the report and in the metrics
drc_report=$reports/5_route_drc.rpt
drc_metrics=$logs/5_2_route.json
[[ -f $drc_report ]] || fail "no detailed-route report $drc_report"
[[ -f $drc_metrics ]] || fail "no detailed-route metrics $drc_metrics"
violations=$(grep -c "^violation type:" "$drc_report" || true)
counted=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$drc_metrics") \
    || fail "no drc_errors in $drc_metrics"
[[ $counted =~ ^[0-9]+$ ]] || fail "drc_errors in $drc_metrics is '$counted'"
[[ $violations == "$counted" ]] || fail "route report counts $violations violations, metrics $counted"

# Take the worse corner for each check
worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
say "$cells cells ($registers registers), $area um2 on a die of $die um, done in $((SECONDS - start)) s"
echo "route_violations = $violations"
echo "setup_slack_ns = $(worse "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worse "$hold_slow" "$hold_fast")"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "cells = $cells"
echo "cell_area_um2 = $area"
