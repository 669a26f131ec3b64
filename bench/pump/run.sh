#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero when the cells use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup pump strobe_pfd strobe_pump || die "set-up failed"
here=$root/bench/pump
# The drivers are kit inverters; signoff's own netlist may already carry them.
if grep -qi '^\.subckt INVx2_ASAP7_75t_R ' "$cells"; then
    : >"$run_dir/kit.sp"
else
    bash "$root/bench/lib/kitcells.sh" INVx2_ASAP7_75t_R >"$run_dir/kit.sp"
fi
seeds=${SEEDS:-16}
spe_code=7
points="lo:vctrl_lo mid:vmid_nom hi:vctrl_hi"

# One deck. The cold operating point can diverge, so a failed one is retried with a single
# gmin step and then with a 0.1 nS shunt on every node, which moves no figure here.
simulate() {
    local deck=$1 name=$2 options log
    shift 2
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" -e "s|@KIT@|$run_dir/kit.sp|" \
        "$@" "$here/$deck.sp" >"$run_dir/$name.sp"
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

# Sed arguments that set the four code bits of a deck.
code_bits() {
    local bit
    for bit in 0 1 2 3; do printf -- '-e s|@BIT%d@|%d| ' "$bit" $((($1 >> bit) & 1)); done
}

# CURRENTS
for code in 6 7 15; do
    for point in $points; do
        label=${point%%:*}
        simulate currents "current_${code}_$label" -e "s|@VCTRL@|${point#*:}|" $(code_bits "$code")
        printf 'iup_c%s_%s_ua = %.3f\n' "$code" "$label" "$(figure "current_${code}_$label" up_ua)"
        printf 'idn_c%s_%s_ua = %.3f\n' "$code" "$label" "$(figure "current_${code}_$label" dn_ua)"
    done
done | tee "$run_dir/currents.out"
awk '
    function abs(x) { return x < 0 ? -x : x }
    $1 ~ /^iup_/ { key = substr($1, 5); up[key] = $3 }
    $1 ~ /^idn_/ { key = substr($1, 5); dn[key] = $3 }
    END {
        for (key in up) { m = 200 * abs(up[key] - dn[key]) / (up[key] + dn[key]); if (m > worst) worst = m }
        printf "match_pct = %.2f\n", worst
    }' "$run_dir/currents.out"

# STATIC PHASE ERROR
# Two offsets a point; the charge is linear between them, so the zero crossing is the error.
phase_error() {
    local tag=$1 seedline=$2 mismatch=$3 point label
    for point in $points; do
        label=${point%%:*}
        for side in lag:-20p lead:20p; do
            simulate spe "spe_${tag}_${label}_${side%%:*}" -e "s|@SEEDLINE@|$seedline|" -e "s|@MISMATCH@|$mismatch|" \
                -e "s|@VCTRL@|{${point#*:}}|" -e "s|@OFFSET@|${side#*:}|" -e "s|@ENABLE@|1|" $(code_bits $spe_code)
        done
        awk -v q1="$(figure "spe_${tag}_${label}_lag" charge_ac)" -v q2="$(figure "spe_${tag}_${label}_lead" charge_ac)" \
            -v name="spe_${tag}_${label}_ps" 'BEGIN { printf "%s = %.2f\n", name, -20 - q1 * 40 / (q2 - q1) }'
    done
}
phase_error nominal "* nominal devices" 0 | tee "$run_dir/spe.out"
for seed in $(seq 1 "$seeds"); do
    phase_error "seed$seed" ".option seed=$seed" 1 >>"$run_dir/spe.out"
done
awk '
    function abs(x) { return x < 0 ? -x : x }
    $1 ~ /^spe_nominal_/ { if (abs($3) > nominal) nominal = abs($3) }
    $1 ~ /^spe_seed/ { n++; if (n == 1 || $3 < low) low = $3; if (n == 1 || $3 > high) high = $3 }
    { if (abs($3) > worst) worst = abs($3) }
    END {
        printf "spe_nominal_ps = %.2f\n", nominal
        if (n > 0) printf "spe_seed_min_ps = %.2f\nspe_seed_max_ps = %.2f\n", low, high
        printf "spe_seeds = %d\n", n / 3
        printf "spe_ps = %.2f\n", worst
    }' "$run_dir/spe.out"

# HOLD
# With en low the edges still arrive, 100 ps apart; the pump must neither pump nor leak.
simulate spe hold -e "s|@SEEDLINE@|* nominal devices|" -e "s|@MISMATCH@|0|" -e "s|@VCTRL@|{vmid_nom}|" \
    -e "s|@OFFSET@|100p|" -e "s|@ENABLE@|0|" $(code_bits $spe_code)
printf 'hold_charge_ac = %.2f\n' "$(figure hold charge_ac)"
awk -v i="$(figure hold idle_a)" 'BEGIN { printf "hold_leak_na = %.3f\n", 1e9 * i }'

echo "transistors_pump = $(grep -c '^N' "$root/ip/strobe_pump.sp")"
echo "transistors_pfd = $(grep -c '^N' "$root/ip/strobe_pfd.sp")"
echo "cpu_run_s = $(cat "$run_dir/spe_nominal_mid_lead.cpu")"
cat "$run_dir"/*.cpu | awk '{ s += $1 } END { printf "cpu_total_s = %.1f\n", s }'
