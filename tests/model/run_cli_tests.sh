#!/usr/bin/env bash
set -euo pipefail
model=$1
cases=$2
fit=$cases/model_fit_tt.txt
failures=0

expect() {
    local name=$1 low=$2 high=$3 output=$4 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' <<<"$output")
    if [ -z "$value" ] || ! awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "FAIL $name = '${value}' outside [$low, $high]"
        failures=$((failures + 1))
    fi
}

# expect_failure STATUS TEXT COMMAND...: the command must exit with STATUS and say TEXT on stderr
expect_failure() {
    local status=$1 text=$2 got=0 message
    shift 2
    message=$("$@" 2>&1 >/dev/null) || got=$?
    if [ "$got" -ne "$status" ] || ! grep -q -- "$text" <<<"$message"; then
        echo "FAIL '$*' gave status $got and '$message'"
        failures=$((failures + 1))
    fi
}

# FIGURES OF THE HAND-MADE FIT
out=$("$model" "$fit" analysis)
expect ch3_band 5 5 "$out"
expect ch3_kvco_ghz_per_v 27.3 27.5 "$out"
expect ch0_kvco_ghz_per_v 18.6 18.8 "$out"
expect bw_min_mhz 9.7 9.9 "$out"
expect bw_max_mhz 10.7 10.9 "$out"
expect peaking_db 0.7 0.9 "$out"
expect bw_min_mhz 14 16 "$("$model" "$fit" analysis --icp 12)"

# PUMP CODES
# A copy that pumps twice as hard reaches code 8's bandwidth at code 4, so the codes inside the
# limits on both are fewer than on either, whichever fit comes first.
out=$("$model" "$fit" codes)
expect tt_ch3_icp8_bw_mhz 9.77 9.79 "$out"
expect tt_ch0_icp15_bw_mhz 19.7 19.9 "$out"
expect ch3_icp_low 4 4 "$out"
expect ch3_icp_high 14 14 "$out"
expect ch0_icp_high 13 13 "$out"
expect ch0_icp_fit 8 8 "$out"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
awk '/^pump_(gain|wide)_(up|down)_ua =/ { for (i = 3; i <= NF; i++) $i *= 2 } { print }' "$fit" >"$scratch/double.txt"
for order in "$fit $scratch/double.txt" "$scratch/double.txt $fit"; do
    read -r first second <<<"$order"
    out=$("$model" "$first" codes --with "$second")
    expect ch3_icp_low 4 4 "$out"
    expect ch3_icp_high 7 7 "$out"
    expect ch0_icp_high 6 6 "$out"
    expect ch0_icp_best 5 5 "$out"
    expect ch0_icp_best_spare_pct 31.7 31.9 "$out"
done
out=$("$model" "$fit" codes --low-mhz 100 --high-mhz 200)
expect ch2_icp_low -1 -1 "$out"
expect ch2_icp_best -1 -1 "$out"

steps=$("$model" "$fit" step --cycles 50)
[ "$(head -n 1 <<<"$steps")" = "time_s,phase_error_ps" ] || { echo "FAIL step header"; failures=$((failures + 1)); }
expect rows 50 50 "rows = $(tail -n +2 <<<"$steps" | wc -l)"
expect first_error -100.01 -99.99 "first_error = $(sed -n 2p <<<"$steps" | cut -d, -f2)"
expect last_error -20 20 "last_error = $(tail -n 1 <<<"$steps" | cut -d, -f2)"

out=$("$model" "$fit" check)
expect check_first_event_ps -10.01 -9.99 "$out"
expect check_worst_diff_pct 0 20 "$out"

# JITTER BUDGET OF THE EXAMPLE NOISE FILE
# The windows are loose, since make fits rewrites the ss fit. The in-band level falls as its pump
# gain rises (-97.2 dBc/Hz at 1 MHz on the charge-law fit).
noise=$cases/noise_example.txt
out=$("$model" "$cases/fit_ss.txt" jitter "$noise")
expect jitter_ps 2.5 4 "$out"
expect jitter_resistor_ps 1.5 2.5 "$out"
expect jitter_vreg_ps 1.2 2 "$out"
expect jitter_buffer_ps 0.315 0.316 "$out"
expect ch3_jitter_ring_ps 1.2 2.4 "$out"
expect jitter_channel 0 3 "$out"
expect ripple_jitter_ps 50 400 "$out"
grep -q '^# .*BSIM-CMG' <<<"$out" || { echo "FAIL the jitter output does not name its noise parameters"; failures=$((failures + 1)); }

spectrum=$("$model" "$cases/fit_ss.txt" spectrum "$noise" --channel 3)
[ "$(head -n 1 <<<"$spectrum" | cut -d, -f1,11)" = "frequency_hz,total_dbc_per_hz" ] || { echo "FAIL spectrum header"; failures=$((failures + 1)); }
expect rows 47 47 "rows = $(tail -n +2 <<<"$spectrum" | wc -l)"
expect total_at_1mhz -100 -90 "total_at_1mhz = $(sed -n 2p <<<"$spectrum" | cut -d, -f11)"

# BAD COMMAND LINES AND INPUTS
expect_failure 2 "unknown command" "$model" "$fit" bandwidth
expect_failure 2 "fit file and a command" "$model" "$fit"
expect_failure 2 "unknown option" "$model" "$fit" analysis --icq 8
expect_failure 2 "channel" "$model" "$fit" step --channel 4
expect_failure 2 "icp" "$model" "$fit" analysis --icp 1,2
expect_failure 2 "range" "$model" "$fit" codes --low-mhz 20 --high-mhz 10
expect_failure 2 "commas" "$model" "$fit" codes --with "$fit,"
expect_failure 1 "cannot open" "$model" "$fit" codes --with "$cases/no_such_fit.txt"
expect_failure 1 "cannot open" "$model" "$cases/no_such_fit.txt" analysis
expect_failure 2 "needs a noise file" "$model" "$fit" jitter
expect_failure 2 "needs a noise file" "$model" "$fit" spectrum --channel 3
expect_failure 1 "cannot open" "$model" "$fit" jitter "$cases/no_such_noise.txt"
expect_failure 1 "4kTR" "$model" "$fit" jitter "$noise"
expect_failure 2 "unknown option" "$model" "$cases/fit_ss.txt" jitter "$noise" --channel 3
if [ -z "${MODEL_WITH_RTL:-}" ]; then
    expect_failure 1 "make model-rtl" "$model" "$fit" lock
fi

if [ "$failures" -ne 0 ]; then
    echo "run_cli_tests: $failures failed"
    exit 1
fi
echo "run_cli_tests: model command passed"
