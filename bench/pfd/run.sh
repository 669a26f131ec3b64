#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup pfd strobe_pfd strobe_pump
here=$root/bench/pfd
kit_cells INVx2_ASAP7_75t_R
# A failed operating point is retried with a single gmin step and then with a 0.1 nS shunt on
# every node, which moves no result here.
retry_options=("noopiter gminsteps=1" "rshunt=1e10" "noopiter gminsteps=1 rshunt=1e10")

# RUNS
# Each point is its own deck, and two decks run at once.
points=("zero 0" "lead20 20p" "lag20 -20p" "lead5 5p" "lag5 -5p" "lead2 2p" "lag2 -2p")
names=()
for point in "${points[@]}"; do
    set -- $point
    fill_deck "$here/pfd.sp" "$run_dir/$1.sp" -e "s|@OFFSET@|$2|" -e "s|@NAME@|$1|"
    names+=("$1")
done
run_in_turn() {
    local name
    for name in "$@"; do run_deck "$name"; done
}
parallel_parts "run_in_turn zero lead5 lag5 lead2" "run_in_turn lead20 lag20 lag2"
for name in "${names[@]}"; do value_in "$name" end_v >/dev/null; done

# FIGURES
# A pulse is its time above half the supply, so one that never gets there reads 0 ps. up and dn
# trail upb and dnb by one light stage by design, so every skew is negative.
supply=$(value_in zero supply_v)
half=$(awk -v v="$supply" 'BEGIN { print v / 2 }')
width_of() {
    "$tools/measure" width "$run_dir/$1.raw" "$2" "$half" 0 400e-12 | awk '$1 == "width_s" { print $3 }'
}
skew_of() {
    "$tools/measure" delay "$run_dir/zero.raw" "$1" "$2" "$3" "$4" "$half" 0 400e-12 | awk '$1 == "delay_s" { print -$3 }'
}
arguments=()
for name in zero lead20 lag20 lead2 lag2; do
    for side in up dn; do
        width=$(width_of "$name" "v($side)")
        [ -n "$width" ] || die "no width of $side in $name"
        arguments+=(-v "${name}_${side}_ps=$width")
    done
done
for side in up dn; do
    rise=$(skew_of "v(${side}b)" falling "v($side)" rising)
    fall=$(skew_of "v(${side}b)" rising "v($side)" falling)
    [ -n "$rise" ] && [ -n "$fall" ] || die "no skew of $side against ${side}b in zero"
    arguments+=(-v "zero_${side}_skew_rise=$rise" -v "zero_${side}_skew_fall=$fall")
done
awk "${arguments[@]}" '
    BEGIN {
        printf "reset_ps = %.2f\n", 0.5e12 * (zero_up_ps + zero_dn_ps)
        printf "up_lead20_ps = %.2f\ndn_lead20_ps = %.2f\n", 1e12 * lead20_up_ps, 1e12 * lead20_dn_ps
        printf "up_lag20_ps = %.2f\ndn_lag20_ps = %.2f\n", 1e12 * lag20_up_ps, 1e12 * lag20_dn_ps
        # Width difference over offset near zero; 1 means no dead zone.
        printf "deadzone_gain = %.3f\n", ((lead2_up_ps - lead2_dn_ps) - (lag2_up_ps - lag2_dn_ps)) / 4e-12
        printf "difference_lead2_ps = %.2f\ndifference_lag2_ps = %.2f\n", 1e12 * (lead2_up_ps - lead2_dn_ps), 1e12 * (lag2_up_ps - lag2_dn_ps)
        printf "up_skew_rise_ps = %.2f\nup_skew_fall_ps = %.2f\n", 1e12 * zero_up_skew_rise, 1e12 * zero_up_skew_fall
        printf "dn_skew_rise_ps = %.2f\ndn_skew_fall_ps = %.2f\n", 1e12 * zero_dn_skew_rise, 1e12 * zero_dn_skew_fall
    }'

# OUTPUT PEAKS
: >"$run_dir/peaks.out"
for name in zero lead5 lag5; do
    detector_peaks "$run_dir/$name.raw" "$name" "$supply" 90e-12 400e-12
done
detector_peak_figures 12
echo "transistors = $(grep -c '^N' "$root/ip/strobe_pfd.sp")"
bench_totals
