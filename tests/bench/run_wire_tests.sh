#!/usr/bin/env bash
# The wire scale must reach every deck that a bench writes, through fill_deck and preset_head alike.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
failures=0
checks=0

fail() { echo "FAIL $*"; failures=$((failures + 1)); }

# run_case NAME WSCALE|unset: one deck from the template and one from preset_head, in a bench of
# their own, printing the wire capacitors (fF) of both
run_case() {
    local name=$1 scale=$2
    (
        [ "$scale" = unset ] && unset WSCALE || export WSCALE=$scale
        export CORNER=tt
        source "$root/bench/lib/common.sh"
        bench_setup "wire_test_$name" strobe_bias >/dev/null || die "set-up failed"
        source "$root/bench/lib/preset.sh"
        fill_deck "$root/tests/cases/wire_scale.sp" "$run_dir/template.sp"
        run_deck template
        {
            preset_head "wire loads through preset_head"
            sed -n '/^vsupply/,$p' "$root/tests/cases/wire_scale.sp"
        } >"$run_dir/preset.sp"
        run_deck preset
        echo "template $(value_in template cwire_local_ff) $(value_in template cwire_block_ff)"
        echo "preset $(value_in preset cwire_local_ff) $(value_in preset cwire_block_ff)"
    )
}

# expect_loads NAME WSCALE|unset LOCAL_FF BLOCK_FF
expect_loads() {
    local name=$1 scale=$2 local_ff=$3 block_ff=$4 output deck
    output=$(run_case "$name" "$scale" 2>&1) || { fail "WSCALE=$scale did not run: $output"; return; }
    for deck in template preset; do
        checks=$((checks + 1))
        awk -v deck="$deck" -v l="$local_ff" -v b="$block_ff" '
            $1 == deck { found = 1; if ($2 < l * 0.999 || $2 > l * 1.001 || $3 < b * 0.999 || $3 > b * 1.001) exit 1 }
            END { if (!found) exit 1 }' <<<"$output" \
            || fail "WSCALE=$scale, $deck deck: wanted $local_ff and $block_ff fF, got '$(grep "^$deck" <<<"$output" || true)'"
    done
}

# expect_refusal NAME WSCALE: the bench must stop in its set-up
expect_refusal() {
    checks=$((checks + 1))
    if run_case "$1" "$2" >/dev/null 2>&1; then fail "WSCALE='$2' was taken"; fi
}

# SCALE REACHES THE DECKS
expect_loads default unset 0.15 2
expect_loads double 2 0.3 4
expect_loads fraction 0.5 0.075 1

# SCALES THAT ARE NOT POSITIVE NUMBERS
expect_refusal zero 0
expect_refusal negative -1
expect_refusal word two
expect_refusal empty ""

# A DECK THAT READS IP/ DIRECTLY
checks=$((checks + 1))
if (
    export WSCALE=2 CORNER=tt
    source "$root/bench/lib/common.sh"
    bench_setup wire_test_direct strobe_bias >/dev/null || die "set-up failed"
    fill_deck "$root/tests/cases/wire_scale.sp" "$run_dir/direct.sp" -e "s|$wires|$root/ip/strobe_wires.inc|"
    run_deck direct
) >/dev/null 2>&1; then
    fail "a deck that includes ip/strobe_wires.inc itself was run"
fi

# EVERY BENCH FILE NAMES THE INCLUDE AS FILL_DECK OR PRESET_HEAD REWRITES IT
while IFS= read -r line; do
    checks=$((checks + 1))
    fail "wire loads not from the run folder: $line"
done < <(grep -rn 'strobe_wires' "$root/bench" | grep -v -e '@ROOT@/ip/strobe_wires\.inc' -e 'lib/common\.sh:' || true)
checks=$((checks + 1))
grep -q '^\.include \$wires$' "$root/bench/lib/preset.sh" || fail "preset_head does not include \$wires"

rm -rf "$root"/build/bench/wire_test_*
echo "wire tests: $checks checks, $failures failed"
[ "$failures" -eq 0 ]
