#!/usr/bin/env bash
# SAR control place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work="$root/build/flow"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/sar_control/base"
reports="$work/reports/ihp-sg13g2/sar_control/base"
mkdir -p "$work"

# Run the stock flow
echo "running the flow in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$(nproc)" > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
}
echo "flow finished"

# Write the timing script
# Timing reads the routed database with its extracted parasitics at both corners and the derates of the SDC.
cat > "$work/report.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
source $platform/setRC.tcl
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
foreach corner {slow fast} {
  puts "\$corner: setup [format %.3f [worst_slack -max -corner \$corner]] ns, hold [format %.3f [worst_slack -min -corner \$corner]] ns"
}
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
TCL

# Report timing
echo "timing the routed block"
openroad -no_init -exit "$work/report.tcl" > "$work/timing.log" 2>&1 || {
  tail -n 30 "$work/timing.log" >&2
  echo "error: timing failed, see $work/timing.log" >&2
  exit 1
}
setup=$(sed -n 's/^setup_slack_ns = \(.*\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^hold_slack_ns = \(.*\)$/\1/p' "$work/timing.log")
grep -E "^(slow|fast): " "$work/timing.log"
if [[ -z "$setup" || -z "$hold" ]]; then
  echo "error: no slack in $work/timing.log" >&2
  exit 1
fi

# Count routing violations
drc="$reports/5_route_drc.rpt"
if [[ ! -f "$drc" ]]; then
  echo "error: no routing report $drc" >&2
  exit 1
fi
violations=$(grep -c "violation type" "$drc" || true)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
