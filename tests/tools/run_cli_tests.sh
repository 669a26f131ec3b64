#!/usr/bin/env bash
# Runs the measure command on waveforms of known clocks that ngspice makes from tests/cases.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/tools/measure
work=$root/build/tests/cli
mkdir -p "$work"
failures=0

expect() {
    local name=$1 low=$2 high=$3 output=$4 value
    value=$(awk -v name="$name" '$1 == name { print $3 }' <<<"$output")
    if [ -z "$value" ] || ! awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "FAIL $name = '${value}' outside [$low, $high]"
        failures=$((failures + 1))
    fi
}

ngspice -b "$root/tests/cases/known_clocks.sp" -r "$work/known.raw" >"$work/known.log" 2>&1
grep -q "No. of Data Rows" "$work/known.log" || { echo "FAIL ngspice made no data, see $work/known.log"; exit 1; }

# CLOCKS OF KNOWN FREQUENCY, DUTY AND PHASE
expect freq_hz 6.3999e9 6.4001e9 "$("$measure" freq "$work/known.raw" out 0.35 2e-9 40e-9)"
expect freq_hz 399.99e6 400.01e6 "$("$measure" freq "$work/known.raw" ref 0.35 0 46e-9)"
out=$("$measure" duty "$work/known.raw" out 0.35 2e-9 40e-9)
expect high_min 0.295 0.305 "$out"
expect low_min 0.695 0.705 "$out"
expect average 0.99e-3 1.01e-3 "$("$measure" average "$work/known.raw" "i(vsupply)" 1e-9 45e-9 | sed 's/-//')"

# EDGE LISTS AND SAMPLES
edges=$("$measure" edges "$work/known.raw" div 0.35 rising)
expect first 1.0299e-9 1.0301e-9 "first = $(head -n 1 <<<"$edges")"
expect rising_edges 18 18 "rising_edges = $(wc -l <<<"$edges")"
expect first_fall 2.2799e-9 2.2801e-9 "first_fall = $("$measure" edges "$work/known.raw" div 0.35 falling | head -n 1)"
expect last_sample 0.99e-3 1.01e-3 "last_sample = $("$measure" sample "$work/known.raw" "i(vsupply)" 5e-9 | tail -n 1 | cut -d, -f2 | tr -d -)"

expect phase_rows 14 14 "phase_rows = $("$measure" phases "$work/known.raw" ref div 0.35 10e-9 | tail -n +2 | wc -l)"
expect phase_value 24.9 25.1 "phase_value = $("$measure" phases "$work/known.raw" ref div 0.35 10e-9 | tail -n 1 | cut -d, -f2)"

ic=$("$measure" ic "$work/known.raw" sup)
[ "$ic" = ".ic v(supply)=0.7" ] || { echo "FAIL initial condition line '$ic'"; failures=$((failures + 1)); }

# LOCK VERDICT ON BOTH SIDES OF THE WINDOW
out=$("$measure" lock "$work/known.raw" ref div out 0.35 16 16 20 2)
expect phase_error_max_ps 24.9 25.1 "$out"
expect count_min 16 16 "$out"
expect locked 0 0 "$out"
expect locked 1 1 "$("$measure" lock "$work/known.raw" ref div out 0.35 16 16 30 2)"
expect locked 0 0 "$("$measure" lock "$work/known.raw" ref div out 0.35 16 15 30 2)"
expect phase_error_min_ps -25.1 -24.9 "$("$measure" lock "$work/known.raw" div ref out 0.35 16 16 30 2)"

# RUNS THAT MUST FAIL
"$measure" ends "$work/known.raw" 46e-9 >/dev/null || { echo "FAIL a whole run read as cut short"; failures=$((failures + 1)); }
if "$measure" ends "$work/known.raw" 50e-9 >/dev/null; then echo "FAIL a run short of its stop time passed"; failures=$((failures + 1)); fi
head -c 3000 "$work/known.raw" >"$work/cut.raw"
if "$measure" freq "$work/cut.raw" out 0.35 0 1e-9 >/dev/null 2>&1; then echo "FAIL a cut raw file was read"; failures=$((failures + 1)); fi
if "$measure" freq "$work/known.raw" nosuch 0.35 0 1e-9 >/dev/null 2>&1; then echo "FAIL an unknown signal was measured"; failures=$((failures + 1)); fi
if "$measure" ic "$work/known.raw" nosuch >/dev/null 2>&1; then echo "FAIL initial conditions for no node"; failures=$((failures + 1)); fi
if "$measure" lock "$work/known.raw" ref div out 0.35 40 16 20 2 >/dev/null 2>&1; then echo "FAIL a lock window longer than the run"; failures=$((failures + 1)); fi

echo "command tests: $failures failed"
[ "$failures" -eq 0 ]
