#!/usr/bin/env bash
# Values of the control window must follow the corner's supply, and a value that cannot be read must stop the bench.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$root/build/tests/window
mkdir -p "$scratch/ip"
failures=0
checks=0

fail() { echo "FAIL $*"; failures=$((failures + 1)); }

# value_at CORNER NAME [WINDOW_FILE]: window NAME under the corner's header, from the project's
# window file or a stand-in for it
value_at() {
    local corner=$1 name=$2 file=${3:-}
    (
        source "$root/bench/lib/common.sh"
        bench_name=window_test
        header=$scratch/$corner.spice
        corner_header "$corner" >"$header" || die "no corner $corner"
        if [ -n "$file" ]; then
            cp "$file" "$scratch/ip/strobe_window.inc"
            root=$scratch
        fi
        window "$name"
    )
}

# expect CORNER NAME VALUE
expect() {
    local value
    checks=$((checks + 1))
    value=$(value_at "$1" "$2" 2>&1) || { fail "window $2 at $1 did not run: $value"; return; }
    [ "$value" = "$3" ] || fail "window $2 at $1 gave '$value', expected $3"
}

# refused WHAT WINDOW_LINES: a window file of those lines must give no value and fail
refused() {
    local what=$1 output
    printf '%s\n' "${@:2}" >"$scratch/case.inc"
    checks=$((checks + 1))
    if output=$(value_at tt vmid "$scratch/case.inc" 2>/dev/null); then
        fail "$what was read as '$output'"
    elif [ -n "$output" ]; then
        fail "$what printed '$output' and failed"
    fi
}

# VMID AT EVERY CORNER
expect tt vmid 0.45
expect ss vmid 0.4275
expect ff vmid 0.4725
expect ff_hot_low vmid 0.4275
expect ss vctrl_lo 0.35
expect ff vctrl_hi 0.55

# EXPRESSIONS
printf '%s\n' '.param a=0.1 b = {2*(a+0.05)}' '.param c={ -b/4 + vdd*0 } $ trailing comment' >"$scratch/sums.inc"
checks=$((checks + 1))
[ "$(value_at tt c "$scratch/sums.inc" 2>&1)" = "-0.075" ] || fail "nested names, parentheses and signs"

printf '%s\n' '.param shape=agauss(0, 1, 3)' '.param vmid = {vdd*9/14}' >"$scratch/other.inc"
checks=$((checks + 1))
[ "$(value_at ss vmid "$scratch/other.inc" 2>&1)" = "0.4275" ] || fail "a line that cannot be read stops a name it does not hold"

# VALUES THAT MUST FAIL
refused "a missing name" '.param vctrl_lo=0.35'
refused "an unclosed brace" '.param vmid = {vdd*9/14'
refused "an unclosed parenthesis" '.param vmid = {vdd*(9/14}'
refused "a name that refers to itself" '.param vmid = {vmid}'
refused "a unit suffix" '.param vmid=450m'
refused "an unknown name" '.param vmid = {vbias*9/14}'
refused "a division by zero" '.param vmid = {vdd/(1-1)}'
refused "a word left over" '.param vmid = {vdd 9}'
refused "a name without a value" '.param vmid='
checks=$((checks + 1))
if (source "$root/bench/lib/common.sh"; bench_name=window_test; header=; window vmid) >/dev/null 2>&1; then
    fail "a window value was read before any corner header"
fi
grep -v 'vdd' "$scratch/tt.spice" >"$scratch/no_vdd.spice"
checks=$((checks + 1))
if (source "$root/bench/lib/common.sh"; bench_name=window_test; header=$scratch/no_vdd.spice; window vmid) >/dev/null 2>&1; then
    fail "VMID was read from a header without vdd"
fi

echo "window tests: $checks checks, $failures failed"
[ "$failures" -eq 0 ]
