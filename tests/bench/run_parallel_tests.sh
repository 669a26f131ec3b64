#!/usr/bin/env bash
# Parts of a bench that run at once must hand back every count and fail the bench when one fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
failures=0
checks=0

fail() { echo "FAIL $*"; failures=$((failures + 1)); }
check() { checks=$((checks + 1)); "$@" || fail "${check_name:-check}"; }

# in_bench NAME COMMANDS: COMMANDS in a bench of its own at tt, with the wire-scale deck filled
# three times (one, two and broken) in its run folder
in_bench() {
    local name=$1
    shift
    (
        export CORNER=tt
        unset WSCALE
        source "$root/bench/lib/common.sh"
        bench_setup "parallel_test_$name" strobe_bias >/dev/null || die "set-up failed"
        fill_deck "$root/tests/cases/wire_scale.sp" "$run_dir/one.sp"
        fill_deck "$root/tests/cases/wire_scale.sp" "$run_dir/two.sp"
        fill_deck "$root/tests/cases/wire_scale.sp" "$run_dir/broken.sp" -e 's/^op$/op\nlet missing = no_such_vector/'
        eval "$*"
    )
}

# COUNTS FROM DECKS AT ONCE
check_name="two decks at once give two runs and a CPU time"
output=$(in_bench counts 'run_decks one two; bench_totals; value_in one cwire_block_ff; value_in two cwire_block_ff' 2>&1) || output="exit $?: $output"
check awk '$1 == "runs" && $3 == 2 { runs = 1 } $1 == "cpu_s" && $3 >= 0 { cpu = 1 } /^2$/ { values++ }
    END { exit !(runs && cpu && values == 2) }' <<<"$output"

# COUNTS ADD TO THE BENCH'S OWN
check_name="parts add their runs to the runs made before them"
output=$(in_bench sum 'run_deck one; run_decks two; bench_totals' 2>&1) || output="exit $?: $output"
check awk '$1 == "runs" && $3 == 2 { found = 1 } END { exit !found }' <<<"$output"

# A FAILED PART
status=0
output=$(in_bench failed 'run_decks one broken two; echo reached' 2>&1) || status=$?
check_name="a failed deck among parts fails the bench"
check test "$status" -ne 0
check_name="nothing after the failed parts runs"
check bash -c '! grep -q "^reached$" <<<"$1"' _ "$output"
status=0
output=$(in_bench failed_wait 'run_decks broken two' 2>&1) || status=$?
check_name="a failed part fails with a non-zero status"
check test "$status" -ne 0
check_name="the part that failed is named"
check grep -q 'parts failed: run_deck broken' <<<"$output"
check_name="the other part ran to its end before the bench stopped"
check grep -q 'cwire_block_ff' "$root/build/bench/parallel_test_failed_wait/tt/two.log"

# RESULTS THROUGH FILES, VARIABLES LOST
check_name="a part's file reaches the bench and its variables do not"
output=$(in_bench files 'part() { echo "$1" >"$run_dir/$1.txt"; leaked=$1; }; parallel_parts "part a" "part b"; cat "$run_dir/a.txt" "$run_dir/b.txt"; echo "leaked=${leaked:-none}"' 2>&1) \
    || output="exit $?: $output"
check grep -qx 'a' <<<"$output"
check grep -qx 'b' <<<"$output"
check grep -qx 'leaked=none' <<<"$output"

# NO PARTS
status=0
in_bench none 'parallel_parts' >/dev/null 2>&1 || status=$?
check_name="parallel_parts with no parts fails"
check test "$status" -ne 0

rm -rf "$root"/build/bench/parallel_test_*
echo "parallel tests: $checks checks, $failures failed"
[ "$failures" -eq 0 ]
