#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero for cells that use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup ldo strobe_ldo strobe_bias INVx2_ASAP7_75t_R || die "set-up failed"
here=$root/bench/ldo
kit_cells INVx2_ASAP7_75t_R
# A deck whose operating point fails is run again with 10 GOhm on every node, which draws 45 pA
# from VREG. A run that needed it is named in retries.log.
retry_options=("rshunt=1e10")

# CONTROL WINDOW
vlo=$(window vctrl_lo)
vmid=$(window vmid)
vhi=$(window vctrl_hi)
[ -n "$vlo" ] && [ -n "$vmid" ] && [ -n "$vhi" ] || die "no control window in ip/strobe_window.inc"

# RING LOAD
# The ring's current from VREG at the window ends and at VMID (make bench-ring). It moves by under
# 3% over the eight bands, so each point is loaded 10% below and above it.
case $corner in
    tt) ring_ma=(1.48 3.37 5.88) ;;
    ss) ring_ma=(1.33 2.67 4.42) ;;
    ff) ring_ma=(1.80 4.57 8.18) ;;
    # crossings of bench/crossings.txt, the mean over the eight bands of make bench-ring there
    ss_cold) ring_ma=(1.05 2.71 4.96) ;;
    ff_hot_low) ring_ma=(2.25 4.45 7.33) ;;
    ss_low_rc) ring_ma=(1.33 2.67 4.43) ;;
    ff_high_rc) ring_ma=(1.80 4.57 8.24) ;;
    *) die "no ring current for corner $corner" ;;
esac
points=()
index=0
for vctrl in "$vlo" "$vmid" "$vhi"; do
    for share in 0.9 1.1; do
        points+=("$vctrl $(awk -v i="${ring_ma[$index]}" -v k="$share" 'BEGIN { printf "%.4gm", i * k }')")
    done
    index=$((index + 1))
done
loop_point="$vmid ${ring_ma[1]}m"
full_load=$(awk -v i="${ring_ma[2]}" 'BEGIN { printf "%.4gm", 1.1 * i }')

# RUNS
# One block of control lines a point, from a template in which VC and LOAD stand for the point.
write_runs() {
    local template=$1 point
    shift
    : >"$run_dir/runs.txt"
    for point in "$@"; do
        set -- $point
        sed -e "s|VC|$1|g" -e "s|LOAD|$2|g" "$here/$template" >>"$run_dir/runs.txt"
    done
    runs_file=$run_dir/runs.txt
}

simulate() {
    local name=$1 template=$2
    shift 2
    write_runs "$template" "$@"
    fill_deck "$here/$name.sp" "$run_dir/$name.sp" -e "s|@FULL@|$full_load|g"
    runs_file=
    run_deck "$name"
    grep -q '^point ' "$run_dir/$name.log" || die "$name printed no point, see $run_dir/$name.log"
    [ "$(grep -c '^point ' "$run_dir/$name.log")" -eq $# ] || die "$name printed too few points, see $run_dir/$name.log"
}

# The figures a deck echoed; measure results, which ngspice prints with wide spacing, stay out
figures_of() { grep -E '^[a-z_][a-z_0-9]* = [-+0-9.eE]+$' "$run_dir/$1.log" || true; }

# Worst of one column over the points (min, max or largest magnitude), with its point
worst() {
    local name=$1 column=$2 sense=$3 figure=$4
    awk -v c="$column" -v sense="$sense" -v figure="$figure" '
        function size(x) { return sense == "abs" ? (x < 0 ? -x : x) : x }
        $1 == "point" {
            value = $c + 0
            if (n++ == 0 || (sense == "min" && value < best) || (sense != "min" && size(value) > size(best))) { best = value; at = $2 " V, " $3 "A" }
        }
        END {
            if (n == 0) exit 1
            printf "%s = %.4g\n", figure, best
            printf "# %s at VCTRL %s\n", figure, at
        }' "$run_dir/$name.log" || die "no points in $name.log"
}

# OFFSET, DROPOUT, QUIESCENT CURRENT
simulate static static.runs "${points[@]}"
worst static 4 abs offset_max_mv
figures_of static
awk '$1 == "point" && $2 + 0 == '"$vmid"' { printf "amplifier_ua = %.1f\n", $5; exit }' "$run_dir/static.log"

# LOOP GAIN
simulate loop loop.runs "${points[@]}"
worst loop 5 min phase_margin_deg
worst loop 4 min crossing_min_mhz
worst loop 4 max crossing_max_mhz
worst loop 6 min loop_gain_db

# CLOSED LOOP AND SUPPLY REJECTION
simulate closed closed.runs "${points[@]}"
worst closed 4 min bandwidth_mhz
worst closed 4 max bandwidth_max_mhz
worst closed 5 max peaking_db
worst closed 6 min supply_rejection_10mhz_db

# NOISE
# The ASAP7 model cards carry no noise parameters, so BSIM-CMG's defaults set the thermal and
# flicker noise of every device here.
simulate noise noise.runs "$loop_point" "${points[@]}"
awk '$1 == "point" { printf "noise_1mhz_nv = %.3f\nnoise_10mhz_nv = %.3f\nnoise_100mhz_nv = %.3f\nnoise_200mhz_nv = %.3f\n", $4, $5, $6, $7; exit }' \
    "$run_dir/noise.log"
nominal=$(worst noise 8 max noise_nominal_max_nv)
echo "$nominal"
echo "# noise: estimate from BSIM-CMG default noise parameters (the ASAP7 cards have none), .noise of the closed regulator"
echo "# noise: the loop's point is VCTRL $vmid V at ${ring_ma[1]} mA; noise_nominal_max_nv is the largest from 1 to 200 MHz over all points"

# MISMATCH
# Sixteen fixed seeds at the loop's point. The line's threshold error moves the tail currents by
# up to 40% at ff, and a seed's offset in the second stage unbalances the first, which passes what
# the tail filter leaves of the line's noise. Both move the noise with the seed.
for seed in $(seq 1 16); do
    write_runs seeds.runs "$loop_point"
    fill_deck "$here/seeds.sp" "$run_dir/seed_$seed.sp" -e "s|@SEED@|$seed|"
    runs_file=
    run_deck "seed_$seed"
    grep '^point ' "$run_dir/seed_$seed.log" | sed "s/^point /seed $seed /"
done >"$run_dir/seeds.txt"
seeds=$(awk '$1 == "seed" { n++; o = $5 < 0 ? -$5 : $5; if (o > offset) { offset = o; signed = $5 }; if ($6 > noise) { noise = $6; worst = $2 } }
     END { if (n != 16) exit 1; printf "seed_offset_max_mv = %.3f\nseed_noise_max_nv = %.3f\n# seed_noise_max_nv at seed %d\n", signed, noise, worst }' "$run_dir/seeds.txt") \
    || die "a seed run gave no point, see $run_dir/seeds.txt"
echo "$seeds"

# The row takes the worse of the nominal sweep and the seeds
printf '%s\n' "$nominal" "$seeds" | awk '$2 == "=" && ($1 == "noise_nominal_max_nv" || $1 == "seed_noise_max_nv") { n++; if ($3 + 0 > most) most = $3 + 0 }
    END { if (n != 2) exit 1; printf "noise_max_nv = %.4g\n", most }' || die "no nominal or seed noise figure"

# LOAD STEP AND SOFT START
for deck in step softstart; do
    fill_deck "$here/$deck.sp" "$run_dir/$deck.sp"
    run_deck "$deck"
    figures_of "$deck"
done

# POWER-UP
# Bias and regulator from a supply step with power-good at once, through the soft start. The line
# carries the tail filter's capacitor until the last segment opens the bypass, and whatever the
# line still lacks then stays on the tails for about 60 us.
fill_deck "$here/powerup.sp" "$run_dir/powerup.sp" -e "s|@LOAD@|${ring_ma[1]}m|"
run_deck powerup
raw=$run_dir/powerup.raw
"$tools/measure" ends "$raw" 330e-9 >/dev/null || die "powerup stopped early, see $run_dir/powerup.log"
value_of() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }'; }
line_end=$("$tools/measure" average "$raw" "i(vline)" 300e-9 330e-9 | value_of average) || die "no line current in powerup"
line_start=$("$tools/measure" edges "$raw" "i(vline)" "$(awk -v i="$line_end" 'BEGIN { print 0.9 * i }')" rising | awk 'NR == 1')
[ -n "$line_start" ] || die "the line current never reached 90% in powerup"
held=$("$tools/measure" average "$raw" tail_error 300e-9 330e-9 | value_of average) || die "no tail error in powerup"
vreg_end=$("$tools/measure" average "$raw" "v(vreg)" 300e-9 330e-9 | value_of average) || die "no VREG in powerup"
# VREG's last crossing of either edge of a 5 mV band about its end value, from reset release at 1 ns
vreg_in=$(for level in $(awk -v v="$vreg_end" 'BEGIN { print v - 0.005, v + 0.005 }'); do
    for sense in rising falling; do "$tools/measure" edges "$raw" "v(vreg)" "$level" "$sense"; done
done | sort -g | tail -n 1)
[ -n "$vreg_in" ] || die "VREG never crossed its band in powerup"
awk -v line="$line_start" -v held="$held" -v vreg="$vreg_in" -v end="$vreg_end" 'BEGIN {
    printf "powerup_line_ns = %.4g\npowerup_tail_held_mv = %.4g\npowerup_vreg_settle_ns = %.4g\npowerup_vreg_v = %.5g\n",
        line * 1e9, held * 1e3, (vreg - 1e-9) * 1e9, end }'

echo "transistors = $(grep -c '^N' "$root/ip/strobe_ldo.sp")"
bench_totals
