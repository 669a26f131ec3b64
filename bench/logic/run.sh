#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_name=logic
cd "$root"

# The fits that make fits commits, once there is one, and the hand-made tt fit before that
fits=("$@")
if [ ${#fits[@]} -eq 0 ]; then
    if [ -f tests/cases/fit_tt.txt ]; then
        fits=(tests/cases/fit_tt.txt tests/cases/fit_ss.txt tests/cases/fit_ff.txt)
    else
        fits=(tests/cases/model_fit_tt.txt)
    fi
fi
for fit in "${fits[@]}"; do [ -f "$fit" ] || die "no fit $fit"; done
echo "fits: ${fits[*]}"
# No deck runs here, so the wire scale reaches the logic only through the fits.
echo "# wire loads at wscale ${WSCALE:-1}: none in this bench, whose model runs on the committed fits"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    run_dir=$SIGNOFF_DIR
else
    run_dir=$root/build/bench/logic
    rm -rf "$run_dir"
    mkdir -p "$run_dir"
fi

# BUILD
make -s logic-bench >"$run_dir/build.log" 2>&1 || die "the bench did not build, see $run_dir/build.log"
program=$root/build/logic/strobe_logic_bench
[ -x "$program" ] || die "no $program after the build"

# ICARUS RESET TEST
cases=0
failures=0
status=0
/usr/bin/time -f '%U %S' -o "$run_dir/reset.cpu" make -s rtl-reset >"$run_dir/reset.log" 2>&1 || status=$?
cases=$((cases + 1))
if [ $status -eq 0 ] && grep -q '^RESET TEST PASS' "$run_dir/reset.log"; then
    printf 'CASE %-34s PASS  %s\n' rtl_reset_icarus "$(grep '^RESET TEST PASS' "$run_dir/reset.log" | sed 's/^RESET TEST PASS: //')"
else
    failures=$((failures + 1))
    reason=$(grep -E 'FAIL|not found' "$run_dir/reset.log" | head -n 1 || true)
    printf 'CASE %-34s FAIL  %s\n' rtl_reset_icarus "${reason:-exit status $status}, see $run_dir/reset.log"
fi

# CASES AROUND THE MODEL
# Exit status 1 only says that a case failed, and anything above it is a crash or a bad input.
status=0
/usr/bin/time -f '%U %S' -o "$run_dir/cases.cpu" "$program" --window ip/strobe_window.inc "${fits[@]}" \
    >"$run_dir/cases.log" 2>"$run_dir/cases.err" || status=$?
grep -v '^runs = ' "$run_dir/cases.log" || true
[ $status -le 1 ] || die "the cases stopped with status $status: $(head -c 400 "$run_dir/cases.err")"
listed=$(grep -c '^CASE ' "$run_dir/cases.log" || true)
failed=$(grep -c '^CASE .* FAIL ' "$run_dir/cases.log" || true)
summary=$(sed -n 's/^bench cases: \([0-9]*\), failed: \([0-9]*\)$/\1 \2/p' "$run_dir/cases.log")
[ "$summary" = "$listed $failed" ] || die "the case list does not match its summary, see $run_dir/cases.log"
[ $status -eq $((failed > 0)) ] || die "exit status $status does not match $failed failed cases"
runs=$(awk '$1 == "runs" && $2 == "=" { print $3 }' "$run_dir/cases.log")
[ -n "$runs" ] || die "the cases printed no run count"
cases=$((cases + listed))
failures=$((failures + failed))

# TOTALS
cpu=$(cat "$run_dir/reset.cpu" "$run_dir/cases.cpu" | awk '{ total += $1 + $2 } END { printf "%.2f", total }')
echo "failures = $failures"
echo "cases = $cases"
echo "runs = $((runs + 1))"
echo "cpu_s = $cpu"
