#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# The kit-cell scan in bench_setup ends in a grep that fails when the cell uses no kit cell.
set +o pipefail
bench_setup tspc strobe_tspc
set -o pipefail
here=$root/bench/tspc
bash "$root/bench/lib/kitcells.sh" INVx2_ASAP7_75t_R >"$run_dir/kit.sp"
cpu_total=0

# SWEEP LIMITS
# Each run holds 3.2 GHz for the count check, then sweeps up by 1.2% a cycle or down by 15% a
# cycle and holds the end frequency for one more div period.
fnom=3.2
ftop=16
fbottom=0.5

simulate() {
    local name=$1 seconds
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" -e "s|@KIT@|$run_dir/kit.sp|" \
        -e "s|@STIM@|$run_dir/$name.stim|" -e "s|@STOP@|$2|" -e "s|@DATA@|$run_dir/$name.dat|" \
        "$here/divider.sp" >"$run_dir/$name.sp"
    seconds=$( { TIMEFORMAT=%U; time ngspice -b "$run_dir/$name.sp" >"$run_dir/$name.log" 2>&1; } 2>&1 ) \
        || die "ngspice failed on $name.sp, see $run_dir/$name.log"
    if grep -Eq 'Error|ERROR|Fatal|aborted|Timestep too small' "$run_dir/$name.log"; then
        die "ngspice reported an error in $name.sp, see $run_dir/$name.log"
    fi
    awk -v stop="$2" 'END { if ($1 < 0.999 * stop) exit 1 }' "$run_dir/$name.dat" \
        || die "$name.sp stopped before $2 s, see $run_dir/$name.log"
    cpu_total=$(awk -v a="$cpu_total" -v b="$seconds" 'BEGIN { print a + b }')
    last_cpu=$seconds
}

# RUNS
for mod in 0 1 2 3; do
    n=$((mod + 5))
    for dir in up down; do
        name=m${n}_$dir
        if [ "$dir" = up ]; then
            awk -v mod=$mod -v f0=$fnom -v f1=$ftop -v r=1.012 -v n0=$((5 * n + 6)) -v n1=$((n + 2)) \
                -f "$here/sweep.awk" >"$run_dir/$name.stim"
        else
            awk -v mod=$mod -v f0=$fnom -v f1=$fbottom -v r=1.15 -v n0=$((5 * n + 6)) -v n1=$((n + 2)) \
                -f "$here/sweep.awk" >"$run_dir/$name.stim"
        fi
        read -r stop settle < <(awk '$2 == "stop" { print $3, $5 }' "$run_dir/$name.stim")
        simulate "$name" "$stop"
        [ "$name" = m8_up ] && cpu_run=$last_cpu
        skip=$(awk -v n=$n -v f=$fnom 'BEGIN { print 0.5e-9 + 2 * n / f * 1e-9 }')
        awk -v n=$n -v f0=$fnom -v settle="$settle" -v skip="$skip" -v up=$([ "$dir" = up ] && echo 1 || echo 0) -f "$here/count.awk" \
            "$run_dir/$name.dat" >"$run_dir/$name.txt"
    done
done

# FIGURES
for mod in 0 1 2 3; do
    n=$((mod + 5))
    paste "$run_dir/m${n}_up.txt" "$run_dir/m${n}_down.txt" | awk -v n=$n '{
        printf "count_errors_%d = %d\n", n, $1 + $8
        printf "fmax_%d_ghz = %.2f\nfmin_%d_ghz = %.2f\n", n, $2, n, $9
        if ($3 == 0) printf "fmax_%d_is_sweep_end = 1\n", n
        if ($10 == 0) printf "fmin_%d_is_sweep_end = 1\n", n
        printf "duty_%d_pct = %.1f\nripple_%d_pct = %.2f\nrise_%d_ps = %.1f\npower_%d_uw = %.2f\n", n, $4, n, $6, n, $7, n, $5
    }'
done | tee "$run_dir/figures.txt"
awk -F' = ' '
    /^count_errors/ { errors += $2 }
    /^fmax_[0-9]_ghz/ { if (fmax == "" || $2 + 0 < fmax) fmax = $2 + 0 }
    /^fmin_[0-9]_ghz/ { if (fmin == "" || $2 + 0 > fmin) fmin = $2 + 0 }
    /^ripple/ { if ($2 + 0 > ripple) ripple = $2 + 0 }
    /^rise/ { if ($2 + 0 > rise) rise = $2 + 0 }
    END { printf "count_errors = %d\nfmax_ghz = %.2f\nfmin_ghz = %.2f\nripple_pct = %.2f\nrise_ps = %.1f\n", errors, fmax, fmin, ripple, rise }' "$run_dir/figures.txt"
echo "transistors = $(grep -c '^N' "$root/ip/strobe_tspc.sp")"
echo "cpu_run_s = $cpu_run"
echo "cpu_s = $cpu_total"
