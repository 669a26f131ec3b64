#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero for cells that use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup bias strobe_bias || die "set-up failed"
here=$root/bench/bias

# One deck: fill in the corner's files and the seed, run, and fail on any error or failed measure.
simulate() {
    local deck=$1 name=$2 seed=${3:-1}
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" -e "s|@SEED@|$seed|" \
        "$here/$deck.sp" >"$run_dir/$name.sp"
    (cd "$run_dir" && /usr/bin/time -f %U -o "$name.cpu" ngspice -b "$name.sp" >"$name.log" 2>&1) \
        || die "ngspice failed on $name, see $run_dir/$name.log"
    if grep -Eiq '^[[:space:]]*(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|measure.*failed|no such vector' "$run_dir/$name.log"; then
        die "$name did not run cleanly, see $run_dir/$name.log"
    fi
    grep -E '^[a-z_0-9]+ = ' "$run_dir/$name.log" || true
}

simulate static static
echo "static_cpu_s = $(cat "$run_dir/static.cpu")"
simulate startup startup
echo "startup_cpu_s = $(cat "$run_dir/startup.cpu")"

# MISMATCH SEEDS
for seed in $(seq 1 16); do
    simulate seeds "seed_$seed" "$seed" >"$run_dir/seed_$seed.out"
done
cat "$run_dir"/seed_*.out | awk '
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
    }'
echo "transistors = $(grep -c '^N' "$root/ip/strobe_bias.sp")"
