#!/usr/bin/env bash
set -uo pipefail
bench=$1
cases=$2
scratch=$(dirname "$bench")/scratch
mkdir -p "$scratch"
fit=$cases/model_fit_tt.txt
window=ip/strobe_window.inc
failures=0

fail() {
    echo "FAIL $*"
    failures=$((failures + 1))
}

# run_bench STATUS ARGUMENT...: the bench must exit with STATUS
run_bench() {
    local want=$1 got=0
    shift
    "$bench" "$@" >"$scratch/out.txt" 2>"$scratch/err.txt" || got=$?
    [ "$got" -eq "$want" ] || fail "'$*' gave status $got, expected $want: $(head -c 300 "$scratch/err.txt")"
}

# verdict NAME PASS|FAIL: the last run listed the case with that verdict
verdict() {
    grep -Eq "^CASE $1 +$2 " "$scratch/out.txt" || fail "case $1 is not listed as $2: $(grep "^CASE $1 " "$scratch/out.txt")"
}

# The stand-in locks every channel 1000 cycles after pg and never raises cal_fail, so the cases
# that need calibration to fail must fail, and so must a case left without its ss fit.
run_bench 1 --window "$window" --only free_running_refused,pass_through_all_codes_ch3,no_code_passes_ch0,loss_in_channel_change_ss "$fit"
verdict free_running_refused FAIL
verdict pass_through_all_codes_ch3 FAIL
verdict no_code_passes_ch0 FAIL
verdict loss_in_channel_change_ss FAIL
grep -q 'no fit of corner ss' "$scratch/out.txt" || fail "the missing ss fit is not named"
grep -q '^bench cases: 4, failed: 4$' "$scratch/out.txt" || fail "summary: $(grep '^bench cases' "$scratch/out.txt")"

# BAD INPUTS
head -c 2000 "$fit" >"$scratch/truncated.txt"
run_bench 2 --window "$window" "$scratch/truncated.txt"
grep -q 'truncated' "$scratch/err.txt" || fail "a cut fit is not named as truncated"
sed 's/^pump_offset_ps = .*/pump_offset_ps = 8.5x/' "$fit" >"$scratch/garbled.txt"
run_bench 2 --window "$window" "$scratch/garbled.txt"
grep -q 'pump_offset_ps' "$scratch/err.txt" || fail "a garbled value is not named"
run_bench 2 --window "$window" "$fit" "$fit"
run_bench 2 "$fit"
run_bench 2 --window "$scratch/no_window.inc" "$fit"
grep -v vctrl_hi "$window" >"$scratch/half_window.inc"
run_bench 2 --window "$scratch/half_window.inc" "$fit"
run_bench 2 --window "$window" --depth 3 "$fit"

status=0
bash bench/logic/run.sh "$cases/no_such_fit.txt" >/dev/null 2>"$scratch/err.txt" || status=$?
[ "$status" -ne 0 ] && grep -q 'no fit' "$scratch/err.txt" || fail "bench/logic/run.sh ran without its fit (status $status)"

if [ "$failures" -ne 0 ]; then
    echo "run_bench_test: $failures failed"
    exit 1
fi
echo "run_bench_test: the logic bench flags what it must"
