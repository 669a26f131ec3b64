#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero for cells that use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup bias strobe_bias || die "set-up failed"
here=$root/bench/bias

# The figures a deck echoed; measure results, which ngspice prints with wide spacing, stay out
figures_of() { grep -E '^[a-z_][a-z_0-9]* = [-+0-9.eE]+$' "$run_dir/$1.log" || true; }

# OPERATING POINT AND START-UP
for deck in static startup; do
    fill_deck "$here/$deck.sp" "$run_dir/$deck.sp"
    run_deck "$deck"
    figures_of "$deck"
done

# MISMATCH SEEDS
for seed in $(seq 1 16); do
    fill_deck "$here/seeds.sp" "$run_dir/seed_$seed.sp" -e "s|@SEED@|$seed|"
    run_deck "seed_$seed"
    figures_of "seed_$seed"
done >"$run_dir/seeds.out"
awk '
    $1 == "seed_amp_ua" { amp[++na] = $3 }
    $1 == "seed_pump_ua" { pump[++np] = $3 }
    function spread(v, n, label,    i, sum, sq, lo, hi, mean) {
        lo = hi = v[1]
        for (i = 1; i <= n; i++) { sum += v[i]; sq += v[i] * v[i]; if (v[i] < lo) lo = v[i]; if (v[i] > hi) hi = v[i] }
        mean = sum / n
        printf "%s_seed_sigma_pct = %.2f\n", label, 100 * sqrt(sq / n - mean * mean) / mean
        printf "%s_seed_min_ua = %.3f\n%s_seed_max_ua = %.3f\n", label, lo, label, hi
    }
    END {
        if (na != 16 || np != 16) { print "bias: a seed run gave no figure" > "/dev/stderr"; exit 1 }
        spread(amp, na, "ibias_amp"); spread(pump, np, "ibias_pump")
    }' "$run_dir/seeds.out" || exit 1

echo "transistors = $(grep -c '^N' "$root/ip/strobe_bias.sp")"
bench_totals
