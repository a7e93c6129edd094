#!/usr/bin/env bash
# Logic testbenches
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/logic"
mkdir -p "$build"

# Read one figure from a log
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2" | tail -n 1)
  if [[ -z "$value" ]]; then
    echo "error: no '$1' line in $2" >&2
    exit 1
  fi
  echo "$value"
}

# Compile and run each bench
for bench in tb_sar_control tb_reset; do
  echo "compiling $bench"
  iverilog -g2012 -o "$build/$bench.vvp" "$root/rtl/sar_control.sv" "$root/tests/logic/sar_reference.sv" \
    "$root/tests/logic/$bench.sv"
  echo "running $bench, log in $build/$bench.log"
  vvp -n "$build/$bench.vvp" > "$build/$bench.log"
done

# Compile and run the bench around the converter model
echo "compiling tb_converter"
iverilog -g2012 -o "$build/tb_converter.vvp" "$root/rtl/sar_control.sv" "$root/model/eggzero_model.sv" \
  "$root/tests/logic/sar_reference.sv" "$root/tests/logic/tb_converter.sv"
echo "running tb_converter, log in $build/tb_converter.log"
vvp -n "$build/tb_converter.vvp" "+params=$root/tests/cases/model/ideal.params" > "$build/tb_converter.log"

# Print figures
# Wrong known values after reset count as logic failures, so reset_unknowns counts only X and Z.
# tb_sar_control runs around a behavioural comparator, so its count is rtl_failures, and
# failures is the count of the bench around the converter model.
rtl_failures=$(figure failures "$build/tb_sar_control.log")
reset_failures=$(figure reset_failures "$build/tb_reset.log")
reset_unknowns=$(figure reset_unknowns "$build/tb_reset.log")
failures=$(figure failures "$build/tb_converter.log")
echo "rtl_failures = $((rtl_failures + reset_failures))"
echo "reset_unknowns = $reset_unknowns"
echo "failures = $failures"
