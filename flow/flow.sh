#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    stock OpenROAD flow and timing of the encoder
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ]      || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow in \$FLOW_HOME"
for tool in make yosys openroad klayout python3 awk; do
    [[ -n "$(command -v "$tool")" ]] || fail "$tool not found"
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts from an empty work folder, so make reuses no stage of an
# earlier run. The timing script's period must not reach the flow's SDC.
work=$out/orfs
rm -rf "$work" "$out/timing"
mkdir -p "$work" "$out/timing"
unset ENCODER_PERIOD_NS

# yosys-abc writes its scratch files to TMPDIR
export TMPDIR=/tmp

# The stock flow's stages run one after another: a parallel make that calls
# this script must not hand its job server on to the flow's make.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# The routed netlist of the kit's cells (6_final.cdl) is the ramp bench's
# encoder, whose supply power it measures on transistors.
results=$work/results/ihp-sg13g2/tdc_encoder/base
start=$SECONDS
if ! (cd "$out" && "${orfs[@]}" finish "$results/6_final.cdl") > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow stopped, see $out/flow.log"
fi

reports=$work/reports/ihp-sg13g2/tdc_encoder/base
logs=$work/logs/ihp-sg13g2/tdc_encoder/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.cdl" \
            "$reports/5_route_drc.rpt" "$logs/5_2_route.json" "$logs/6_report.json"; do
    [ -f "$file" ] || fail "the flow left no ${file#"$work"/}"
done

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

# The detailed router writes an empty report when it ends clean. Its count
# must agree with the metrics of the same step.
report=$reports/5_route_drc.rpt
violations=$(grep -c '^violation type:' "$report" || true)
if [ -s "$report" ] && [ "$violations" -eq 0 ]; then
    fail "no violation could be read from $report"
fi

metric() {
    python3 - "$1" "$2" <<'EOF'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, (int, float)):
    sys.exit(f"flow: no metric {sys.argv[2]} in {sys.argv[1]}")
print(value)
EOF
}

counted=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
[ "$counted" = "$violations" ] ||
    fail "the router's report holds $violations violations, its metrics $counted"

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

library() {
    local line
    line=$(cd "$out" && "${orfs[@]}" "print-$1" | grep "^$1: ") ||
        fail "the flow gives no $1"
    line=${line#"$1: "}
    [ -f "$line" ] || fail "$1 is not one readable file: $line"
    echo "$line"
}

slow_lib=$(library SLOW_LIB_FILES)
fast_lib=$(library FAST_LIB_FILES)

# tag, Liberty, period in ns, scope
timing() {
    if ! env TIMING_TAG="$1" TIMING_LIBERTY="$2" ENCODER_PERIOD_NS="$3" TIMING_SCOPE="$4" \
             TIMING_RESULTS="$results" TIMING_REPORTS="$out/timing" \
             TIMING_SDC="$root/flow/constraint.sdc" \
             openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" \
             > "$out/timing/$1.log" 2>&1; then
        tail -n 20 "$out/timing/$1.log" >&2
        fail "timing at $1 stopped, see $out/timing/$1.log"
    fi
}

# One corner is loaded at a time
timing slow     "$slow_lib" 4.0 all
timing fast     "$fast_lib" 4.0 all
timing slow_500 "$slow_lib" 2.0 registers

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

figure() {
    local value
    value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$out/timing/$1.log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no single figure $2 in timing/$1.log"
    echo "$value"
}

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a < b ? a : b) }'
}

decimal() {
    awk -v x="$1" 'BEGIN { printf "%.4f", x }'
}

setup_slow=$(figure slow setup_slack)
setup_fast=$(figure fast setup_slack)
hold_slow=$(figure slow hold_slack)
hold_fast=$(figure fast hold_slack)
setup_500=$(figure slow_500 setup_slack)
internal_500=$(figure slow_500 setup_slack_internal)
output_500=$(figure slow_500 setup_slack_output)
electrical_slow=$(figure slow electrical_violations)
electrical_fast=$(figure fast electrical_violations)
cells=$(figure slow cell_count)
registers=$(figure slow register_count)
cell_area=$(figure slow cell_area_um2)
core_area=$(figure slow core_area_um2)
setup=$(worst "$setup_slow" "$setup_fast")
hold=$(worst "$hold_slow" "$hold_fast")
flow_setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
flow_hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
flow_setup=$(decimal "$flow_setup")
flow_hold=$(decimal "$flow_hold")
minutes=$(awk -v s=$((SECONDS - start)) 'BEGIN { printf "%.1f", s / 60 }')

awk '/^note: / && !seen[$0]++' "$out/timing/slow.log" "$out/timing/fast.log" "$out/timing/slow_500.log"
echo "note: setup at 500 MHz covers register and output paths at the slow corner"
echo "note: flow and timing took $minutes minutes"

cat <<EOF
route_violations = $violations
setup_slack_ns = $setup
hold_slack_ns = $hold
setup_slack_slow_ns = $setup_slow
setup_slack_fast_ns = $setup_fast
hold_slack_slow_ns = $hold_slow
hold_slack_fast_ns = $hold_fast
setup_slack_500_ns = $setup_500
setup_slack_500_internal_ns = $internal_500
setup_slack_500_output_ns = $output_500
electrical_violations = $((electrical_slow + electrical_fast))
flow_setup_slack_ns = $flow_setup
flow_hold_slack_ns = $flow_hold
cell_count = $cells
register_count = $registers
cell_area_um2 = $cell_area
core_area_um2 = $core_area
EOF
