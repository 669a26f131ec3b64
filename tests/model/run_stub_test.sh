#!/usr/bin/env bash
set -euo pipefail
model=$1
cases=$2
failures=0

expect() {
    local name=$1 low=$2 high=$3 output=$4 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' <<<"$output")
    if [ -z "$value" ] || ! awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "FAIL $name = '${value}' outside [$low, $high]"
        failures=$((failures + 1))
    fi
}

# 999 ref periods from the edge that meets power-good to the thousandth
out=$("$model" "$cases/model_fit_tt.txt" lock)
expect ch0_lock_us 2.4974 2.4976 "$out"
expect ch3_lock_us 2.4974 2.4976 "$out"
expect lock_us 2.4974 2.4976 "$out"
expect ch0_band 0 0 "$out"
expect ch1_band 2 2 "$out"
expect ch3_band 5 5 "$out"
expect ch0_ring_ghz 3.99 4.01 "$out"
expect ch1_ring_ghz 4.79 4.81 "$out"
expect ch2_ring_ghz 5.59 5.61 "$out"
expect ch3_ring_ghz 6.39 6.41 "$out"

# no lock inside the limit must fail
status=0
"$model" "$cases/model_fit_tt.txt" lock --channel 3 --limit-us 1 >/dev/null 2>&1 || status=$?
[ "$status" -eq 1 ] || { echo "FAIL a run that never locks gave status $status"; failures=$((failures + 1)); }

MODEL_WITH_RTL=1 "$(dirname "$0")/run_cli_tests.sh" "$model" "$cases" || failures=$((failures + 1))

if [ "$failures" -ne 0 ]; then
    echo "run_stub_test: $failures failed"
    exit 1
fi
echo "run_stub_test: Verilated wrapper passed"
