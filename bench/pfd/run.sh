#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero when the cells use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup pfd strobe_pfd strobe_pump || die "set-up failed"
here=$root/bench/pfd
# The drivers are kit inverters; signoff's own netlist may already carry them.
if grep -qi '^\.subckt INVx2_ASAP7_75t_R ' "$cells"; then
    : >"$run_dir/kit.sp"
else
    bash "$root/bench/lib/kitcells.sh" INVx2_ASAP7_75t_R >"$run_dir/kit.sp"
fi

# One deck at one offset. The cold operating point can diverge, so a failed one is retried
# with a single gmin step and then with a 0.1 nS shunt on every node, which moves no result here.
simulate() {
    local name=$1 offset=$2 options log
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" \
        -e "s|@KIT@|$run_dir/kit.sp|" -e "s|@OFFSET@|$offset|" "$here/pfd.sp" >"$run_dir/$name.sp"
    log=$run_dir/$name.log
    for options in "" "noopiter gminsteps=1" "rshunt=1e10" "noopiter gminsteps=1 rshunt=1e10"; do
        sed "s|^\.options method=trap.*|.options method=trap $options|" "$run_dir/$name.sp" >"$run_dir/$name.run.sp"
        (cd "$run_dir" && /usr/bin/time -f %U -o "$name.cpu" ngspice -b "$name.run.sp" >"$log" 2>&1) || continue
        if ! grep -Eiq '^[[:space:]]*(error|fatal)|simulation\(s\) aborted|timestep too small|measure.*failed' "$log" \
            && grep -q '^end_v ' "$log"; then
            return 0
        fi
    done
    die "$name did not run cleanly, see $log"
}

figure() { awk -v key="$2" '$1 == key { print $3; exit }' "$run_dir/$1.log"; }

for point in "zero 0" "lead20 20p" "lag20 -20p" "lead2 2p" "lag2 -2p"; do
    set -- $point
    simulate "$1" "$2"
done

# FIGURES
awk -v z_up="$(figure zero up_ps)" -v z_dn="$(figure zero dn_ps)" \
    -v up_peak="$(figure zero up_peak)" -v dn_peak="$(figure zero dn_peak)" -v vdd="$(figure zero supply_v)" \
    -v a_up="$(figure lead20 up_ps)" -v a_dn="$(figure lead20 dn_ps)" \
    -v b_up="$(figure lag20 up_ps)" -v b_dn="$(figure lag20 dn_ps)" \
    -v c_up="$(figure lead2 up_ps)" -v c_dn="$(figure lead2 dn_ps)" \
    -v d_up="$(figure lag2 up_ps)" -v d_dn="$(figure lag2 dn_ps)" \
    -v s1="$(figure zero up_skew_rise)" -v s2="$(figure zero up_skew_fall)" \
    -v s3="$(figure zero dn_skew_rise)" -v s4="$(figure zero dn_skew_fall)" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN {
        printf "reset_ps = %.2f\n", 0.5e12 * (z_up + z_dn)
        printf "up_lead20_ps = %.2f\ndn_lead20_ps = %.2f\n", 1e12 * a_up, 1e12 * a_dn
        printf "up_lag20_ps = %.2f\ndn_lag20_ps = %.2f\n", 1e12 * b_up, 1e12 * b_dn
        # Width difference over offset near zero; 1 means no dead zone.
        printf "deadzone_gain = %.3f\n", ((c_up - c_dn) - (d_up - d_dn)) / 4e-12
        printf "difference_lead2_ps = %.2f\ndifference_lag2_ps = %.2f\n", 1e12 * (c_up - c_dn), 1e12 * (d_up - d_dn)
        printf "reset_peak_pct = %.1f\n", 100 * (up_peak < dn_peak ? up_peak : dn_peak) / vdd
        skew = abs(s1); if (abs(s2) > skew) skew = abs(s2); if (abs(s3) > skew) skew = abs(s3); if (abs(s4) > skew) skew = abs(s4)
        printf "up_skew_rise_ps = %.2f\nup_skew_fall_ps = %.2f\n", 1e12 * s1, 1e12 * s2
        printf "complement_skew_ps = %.2f\n", 1e12 * skew
    }'
echo "transistors = $(grep -c '^N' "$root/ip/strobe_pfd.sp")"
echo "cpu_s = $(cat "$run_dir/zero.cpu")"
