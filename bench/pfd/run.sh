#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup pfd strobe_pfd strobe_pump
here=$root/bench/pfd
kit_cells INVx2_ASAP7_75t_R
# The cold operating point can diverge, so a failed one is retried with a single gmin step and
# then with a 0.1 nS shunt on every node, which moves no result here.
retry_options=("noopiter gminsteps=1" "rshunt=1e10" "noopiter gminsteps=1 rshunt=1e10")
# With ss devices at -40 C the transient's start fails even so, while an op of the same circuit
# converges by source stepping, so that op is the start.
start_fallback=start_from_op

for point in "zero 0" "lead20 20p" "lag20 -20p" "lead2 2p" "lag2 -2p"; do
    set -- $point
    fill_deck "$here/pfd.sp" "$run_dir/$1.sp" -e "s|@OFFSET@|$2|"
    run_deck "$1"
    value_in "$1" end_v >/dev/null
done

# FIGURES
# dn is one stage behind dnb by design, so its skews are negative.
keys="up_ps dn_ps up_peak dn_peak supply_v up_skew_rise up_skew_fall dn_skew_rise dn_skew_fall"
arguments=()
for name in zero lead20 lag20 lead2 lag2; do
    for key in $keys; do arguments+=(-v "${name}_$key=$(value_in "$name" "$key")"); done
done
awk "${arguments[@]}" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN {
        printf "reset_ps = %.2f\n", 0.5e12 * (zero_up_ps + zero_dn_ps)
        printf "up_lead20_ps = %.2f\ndn_lead20_ps = %.2f\n", 1e12 * lead20_up_ps, 1e12 * lead20_dn_ps
        printf "up_lag20_ps = %.2f\ndn_lag20_ps = %.2f\n", 1e12 * lag20_up_ps, 1e12 * lag20_dn_ps
        # Width difference over offset near zero; 1 means no dead zone.
        printf "deadzone_gain = %.3f\n", ((lead2_up_ps - lead2_dn_ps) - (lag2_up_ps - lag2_dn_ps)) / 4e-12
        printf "difference_lead2_ps = %.2f\ndifference_lag2_ps = %.2f\n", 1e12 * (lead2_up_ps - lead2_dn_ps), 1e12 * (lag2_up_ps - lag2_dn_ps)
        low = zero_up_peak < zero_dn_peak ? zero_up_peak : zero_dn_peak
        printf "reset_peak_pct = %.1f\n", 100 * low / zero_supply_v
        printf "up_skew_rise_ps = %.2f\nup_skew_fall_ps = %.2f\n", 1e12 * zero_up_skew_rise, 1e12 * zero_up_skew_fall
        printf "dn_skew_rise_ps = %.2f\ndn_skew_fall_ps = %.2f\n", 1e12 * zero_dn_skew_rise, 1e12 * zero_dn_skew_fall
        # The pump gains the upb lag at the end of an up pulse and the dnb lead at the start of a
        # down pulse, so these two should cancel.
        printf "skew_balance_ps = %.2f\n", 1e12 * (zero_up_skew_fall + zero_dn_skew_rise)
    }'
echo "transistors = $(grep -c '^N' "$root/ip/strobe_pfd.sp")"
bench_totals
