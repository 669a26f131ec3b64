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

# DETECTOR ON STEADY CURRENTS
# div at 0.8 times ref: up from 0 to 1 ns and from 2.5 to 6 ns, each plus the 30 ps reset, against
# two down pulses of the reset alone, over 7.5 ns; then div at 1.2 times ref, which pumps down
printf '0\n2.5e-9\n5.0e-9\n' >"$scratch/ref.txt"
printf '1.0e-9\n6.0e-9\n' >"$scratch/div.txt"
steady=(--up-ua 10 --down-ua 8 --reset-ps 30 --blind-ref-ps 30 --blind-div-ps 30)
out=$("$model" detector --ref "$scratch/ref.txt" --div "$scratch/div.txt" "${steady[@]}" --from 0 --to 7.5e-9)
expect mean_ua 6.0159 6.0161 "$out"
expect resets 2 2 "$out"
awk 'BEGIN { for (k = 0; k < 20; k++) printf "%.6e\n", 0.3e-9 + k * 2.5e-9 }' >"$scratch/ref_fast.txt"
awk 'BEGIN { for (k = 0; k < 24; k++) printf "%.6e\n", 0.1e-9 + k * 2.5e-9 / 1.2 }' >"$scratch/div_fast.txt"
out=$("$model" detector --ref "$scratch/ref_fast.txt" --div "$scratch/div_fast.txt" "${steady[@]}" --from 0.3e-9 --to 37.8e-9)
expect mean_ua -4.617 -4.615 "$out"
out=$("$model" detector --ref "$scratch/ref.txt" --div /dev/null "${steady[@]}" --from 0 --to 7.5e-9)
expect mean_ua 10 10 "$out"
printf '0\n2.5e-9\n' >"$scratch/ref_two.txt"
printf '1.0e-9\n1.06e-9\n' >"$scratch/div_late.txt"
out=$("$model" detector --ref "$scratch/ref_two.txt" --div "$scratch/div_late.txt" --up-ua 10 --down-ua 8 --reset-ps 30 \
    --blind-ref-ps 100 --blind-div-ps 100 --from 0 --to 2.5e-9)
expect down_pulses 1 1 "$out"
expect mean_ua 4.0239 4.0241 "$out"
expect near_blind 0 0 "$out"
out=$("$model" detector --ref "$scratch/ref_two.txt" --div "$scratch/div_late.txt" --up-ua 10 --down-ua 8 --reset-ps 30 \
    --blind-ref-ps 60 --blind-div-ps 60 --margin-ps 5 --from 0 --to 2.5e-9)
expect near_blind 1 1 "$out"
expect_failure 2 "margin" "$model" detector --ref "$scratch/ref_two.txt" --div "$scratch/div_late.txt" --up-ua 10 --down-ua 8 \
    --reset-ps 30 --blind-ref-ps 60 --blind-div-ps 60 --margin-ps -1 --from 0 --to 2.5e-9
printf '1.0e-9\n6.0e-9 ns\n' >"$scratch/garbled.txt"
expect_failure 1 "garbled.txt:2" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/garbled.txt" "${steady[@]}" --from 0 --to 7.5e-9
printf '6.0e-9\n1.0e-9\n' >"$scratch/backwards.txt"
expect_failure 1 "do not rise" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/backwards.txt" "${steady[@]}" --from 0 --to 7.5e-9
expect_failure 1 "cannot open" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/no_such.txt" "${steady[@]}" --from 0 --to 7.5e-9
expect_failure 2 "edge files" "$model" detector --ref "$scratch/ref.txt" "${steady[@]}" --from 0 --to 7.5e-9
expect_failure 2 "down-ua" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/div.txt" --up-ua 10 --reset-ps 30 --from 0 --to 7.5e-9
expect_failure 2 "blind" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/div.txt" --up-ua 10 --down-ua 8 --reset-ps 30 \
    --blind-ref-ps 30 --from 0 --to 7.5e-9
expect_failure 2 "blind" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/div.txt" --up-ua 10 --down-ua 8 --reset-ps 30 \
    --blind-ref-ps 20 --blind-div-ps 30 --from 0 --to 7.5e-9
expect_failure 2 "window" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/div.txt" "${steady[@]}" --from 7.5e-9 --to 0
expect_failure 2 "unknown option" "$model" detector --ref "$scratch/ref.txt" --div "$scratch/div.txt" "${steady[@]}" --from 0 --to 7.5e-9 --fit x
expect_failure 1 "neither edge file" "$model" detector --ref /dev/null --div /dev/null "${steady[@]}" --from 0 --to 7.5e-9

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
