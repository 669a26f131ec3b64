#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup pump strobe_bias strobe_pfd strobe_pump strobe_ldo strobe_ring strobe_restorer
source "$root/bench/lib/preset.sh"
here=$root/bench/pump
kit_cells INVx2_ASAP7_75t_R

# SETTINGS
seeds=${SEEDS:-16}
channel_ghz=6.4
code=8
period=2.5e-9
edge=200e-12
cycles=3                      # charge of the third cycle, which the second matches within 0.2 ps
settle_cycles=8               # nominal lock point, to show that the state has settled
sweep_cycles=2                # gain sweep: an offset common to every point leaves its slopes alone
step_ps=20                    # second run of a point, on the side where the error lies
supply=$(preset_supply)
# Op retries: KLU, then a 10 GOhm shunt on every node (50 pA on vctrl, 0.01 ps)
retry_options=("klu" "rshunt=1e10" "klu rshunt=1e10")

calc() { awk "BEGIN { print $* }"; }
seconds() { awk -v t="$1" 'BEGIN { printf "%.6g", t }'; }

# FIGURES OF A DECK
# Control lines write their figures to NAME.values, because ngspice's notes on stderr can land in
# the middle of a line of the log.
values_file() { values=$1.values; echo "echo \"* $1\" > $values"; }
figure_in() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3; exit }' "$run_dir/$1.values" 2>/dev/null)
    [ -n "$found" ] || die "$1 gave no $2, see $run_dir/$1.log"
    echo "$found"
}

# LOCK POINT OF THE 6.4 GHZ CHANNEL
preset_lock "$channel_ghz"
points="lo:$(window vctrl_lo) mid:$(window vmid) hi:$(window vctrl_hi) lock:$preset_vctrl"
echo "lock_band = $preset_band_value"
echo "lock_vctrl_v = $preset_vctrl"
echo "lock_kvco_ghz_per_v = $(calc "$preset_kvco / 1e9")"
point_value() { local point; for point in $points; do [ "${point%%:*}" = "$1" ] && echo "${point#*:}"; done; }

# DECKS
# spe_deck NAME SEED ENABLE NODESET: one seed (0 for nominal devices) with the runs in $runs_file,
# written by write_spe_deck and then run
write_spe_deck() {
    local name=$1 seed=$2 enable=$3 nodeset=$4 seedline="* nominal devices" mismatch=0
    [ "$seed" -gt 0 ] && { seedline=".option seed=$seed"; mismatch=1; }
    fill_deck "$here/spe.sp" "$run_dir/$name.sp" -e "s|@SEEDLINE@|$seedline|" -e "s|@MISMATCH@|$mismatch|" \
        -e "s|@ENABLE@|$enable|" -e "s|@NODESET@|$nodeset|"
}
spe_deck() { write_spe_deck "$@"; run_deck "$1"; }

# run_in_turn NAME...: decks one after the other, as one of the parts that run at once
run_in_turn() {
    local name
    for name in "$@"; do run_deck "$name"; done
}

# Window of cycle K, counted from 1, from 40 ps before its ref edge to 40 ps before the next
cycle_start() { seconds "$(calc "$edge - 40e-12 + ($1 - 1) * $period")"; }
cycle_end() { seconds "$(calc "$edge - 40e-12 + $1 * $period")"; }
stop_after() { seconds "$(calc "$edge + $1 * $period - 20e-12")"; }

# A run, and the charge into the filter over its last two cycles
charges() {
    local last=$1
    echo "tran 1p $(stop_after "$last") 0 20p"
    echo "meas tran qa integ i(vsense) from=$(cycle_start $((last - 1))) to=$(cycle_end $((last - 1)))"
    echo "meas tran qb integ i(vsense) from=$(cycle_start "$last") to=$(cycle_end "$last")"
}

# The charge is linear in the offset on each side of zero, with a different slope on each, so
# the second run stays on the side that the first run's charge points to. The first run also
# gives the replica node against vctrl over the last idle time, with the buffer carrying the
# difference of the up and down currents.
spe_point() {
    local tag=$1 control=$2 last=$3 quiet_from quiet_to
    quiet_from=$(seconds "$(calc "$edge + ($last - 1) * $period + 0.5e-9")")
    quiet_to=$(seconds "$(calc "$edge + $last * $period - 0.2e-9")")
    cat <<EOF
alterparam control=$control
alterparam offset=0
reset
$(charges "$last")
meas tran dump_mean avg v(xpump.dump) from=$quiet_from to=$quiet_to
meas tran ctrl_mean avg v(vctrl) from=$quiet_from to=$quiet_to
let deviation = 1000*(dump_mean-ctrl_mean)
echo "dev_${tag}_mv = \$&deviation" >> $values
set first_a = "\$&qa"
set first_b = "\$&qb"
if qb > 0
  alterparam offset=-${step_ps}p
  set side = -$step_ps
else
  alterparam offset=${step_ps}p
  set side = $step_ps
end
reset
$(charges "$last")
let error = (\$side)*(\$first_b)/((\$first_b)-qb)
let error_before = (\$side)*(\$first_a)/((\$first_a)-qa)
echo "spe_${tag}_ps = \$&error" >> $values
echo "spe_${tag}_before_ps = \$&error_before" >> $values
EOF
}

# START POINT
# The pump's nodes at the window ends with nominal devices, as guesses linear in control for every
# later deck. With them the operating point needs no gmin search, which saves a third of the time.
{
    for point in lo hi; do
        echo "alterparam control=$(point_value "$point")"
        echo "reset"
        echo "tran 1p 1p 0 1p"
        echo "write start_$point.raw all"
    done
} >"$run_dir/start.runs"
runs_file=$run_dir/start.runs spe_deck start 0 "{vdd}" "$here/guess.inc"
for point in lo hi; do
    "$tools/measure" ic "$run_dir/start_$point.raw" xpump. xbias. xdetector. ibias_pump ibias_amp vmid \
        >"$run_dir/start_$point.ic" || die "no start point at $point"
done
awk -v lo="$(point_value lo)" -v hi="$(point_value hi)" '
    { split($2, kv, "="); node = kv[1]; sub(/^v\(/, "", node); sub(/\)$/, "", node) }
    FNR == NR { low[node] = kv[2]; next }
    node in low {
        printf ".nodeset v(%s)={%.9g+%.9g*(control-%s)}\n", node, low[node], (kv[2] - low[node]) / (hi - lo), lo
        count++
    }
    END { if (count < 20) exit 1 }' "$run_dir/start_lo.ic" "$run_dir/start_hi.ic" >"$run_dir/nodeset.inc" \
    || die "the start points at the window ends do not match"
nodeset=$run_dir/nodeset.inc

# CURRENTS
# Each side steered alone into a fixed vctrl, the other into dump: every code at VMID, and code 8
# at each point, where the two states also give the buffer's output resistance.
state() {
    if [ "$1" = up ]; then
        printf 'alter vup dc = %s\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = %s\n' "$supply" "$supply"
    else
        printf 'alter vup dc = 0\nalter vupb dc = %s\nalter vdn dc = %s\nalter vdnb dc = 0\n' "$supply" "$supply"
    fi
}
set_code() {
    local bit
    for bit in 0 1 2 3; do printf 'alter vcode%d dc = %s\n' "$bit" "$(calc "$((($1 >> bit) & 1)) * $supply")"; done
}
current_lines() {
    local side=$1 name=$2
    state "$side"
    echo "op"
    if [ "$side" = up ]; then echo "let current = 1e6*i(vcontrol)"; else echo "let current = -1e6*i(vcontrol)"; fi
    echo "echo \"i${side}_${name}_ua = \$&current\" >> $values"
}
{
    values_file currents
    echo "alterparam control=$(point_value mid)"
    echo "reset"
    for value in $(seq 0 15); do
        set_code "$value"
        current_lines up "c$value"
        current_lines dn "c$value"
    done
    for point in $points; do
        echo "alterparam control=${point#*:}"
        echo "reset"
        set_code "$code"
        for side in up dn; do
            current_lines "$side" "${point%%:*}"
            echo "let deviation = 1000*(v(xpump.dump)-v(vctrl))"
            echo "echo \"dev_${side}_${point%%:*}_mv = \$&deviation\" >> $values"
        done
    done
} >"$run_dir/currents.runs"
runs_file=$run_dir/currents.runs fill_deck "$here/currents.sp" "$run_dir/currents.sp"
run_deck currents
for value in $(seq 0 15); do
    up=$(figure_in currents "iup_c${value}_ua")
    dn=$(figure_in currents "idn_c${value}_ua")
    printf 'iup_c%d_ua = %.3f\nidn_c%d_ua = %.3f\n' "$value" "$up" "$value" "$dn"
done
worst_rout=0
for point in $points; do
    tag=${point%%:*}
    up=$(figure_in currents "iup_${tag}_ua")
    dn=$(figure_in currents "idn_${tag}_ua")
    sourcing=$(figure_in currents "dev_up_${tag}_mv")
    sinking=$(figure_in currents "dev_dn_${tag}_mv")
    rout=$(calc "1000 * ($sinking - $sourcing) / ($up + $dn)")
    printf 'iup_%s_ua = %.3f\nidn_%s_ua = %.3f\nreplica_rout_%s_ohm = %.1f\n' "$tag" "$up" "$tag" "$dn" "$tag" "$rout"
    worst_rout=$(calc "($rout > $worst_rout) ? $rout : $worst_rout")
done
printf 'replica_rout_ohm = %.1f\n' "$worst_rout"

# STATIC PHASE ERROR DECKS
# Nominal devices at every point, the lock point over more cycles
{
    values_file spe_nominal
    for point in $points; do
        last=$cycles
        [ "${point%%:*}" = lock ] && last=$settle_cycles
        spe_point "${point%%:*}" "${point#*:}" "$last"
    done
} >"$run_dir/nominal.runs"
runs_file=$run_dir/nominal.runs write_spe_deck spe_nominal 0 "{vdd}" "$nodeset"

# GAIN SWEEP AT THE LOCK POINT
# Phase error from -20 to 20 ps in 2.5 ps steps, split over two decks. The runs at -5, 0 and 5 ps
# keep the detector's outputs for their peaks.
sweep_offsets=$(seq -f %g -20 2.5 20)
peak_offsets="-5 0 5"
offset_tag() { awk -v o="$1" 'BEGIN { printf "%s%g", o < 0 ? "m" : "p", o < 0 ? -o : o }' | tr . _; }
for half in 0 1; do
    {
        values_file "sweep$half"
        echo "alterparam control=$preset_vctrl"
        index=0
        for offset in $sweep_offsets; do
            index=$((index + 1))
            [ $((index % 2)) -eq "$half" ] || continue
            tag=$(offset_tag "$offset")
            echo "alterparam offset=${offset}p"
            echo "reset"
            charges "$sweep_cycles"
            echo "echo \"charge_$tag = \$&qb\" >> $values"
            case " $peak_offsets " in
                *" $offset "*) echo "write $run_dir/outputs_$tag.raw v(up) v(upb) v(dn) v(dnb)" ;;
            esac
        done
    } >"$run_dir/sweep$half.runs"
    runs_file=$run_dir/sweep$half.runs write_spe_deck "sweep$half" 0 "{vdd}" "$nodeset"
done

# SEEDED DECKS
# Window ends and VMID, with the lock point between them
for seed in $(seq 1 "$seeds"); do
    {
        values_file "spe_seed$seed"
        for point in $points; do
            [ "${point%%:*}" = lock ] || spe_point "${point%%:*}" "${point#*:}" "$cycles"
        done
    } >"$run_dir/seed$seed.runs"
    runs_file=$run_dir/seed$seed.runs write_spe_deck "spe_seed$seed" "$seed" "{vdd}" "$nodeset"
done

# HOLD AND RELEASE
# en low for three and a half cycles with the edges 100 ps apart, then high. In hold the pump must
# neither pump nor leak. At release the enable switches' inner nodes give up what they stored, and
# the first cycle after it must carry the settled charge.
{
    values_file hold
    echo "alterparam offset=100p"
    echo "alterparam release=$(seconds "$(calc "$edge + 3.5 * $period")")"
    echo "reset"
    echo "tran 1p $(stop_after 6) 0 20p"
    for cycle in 2 3 4 5 6; do
        echo "meas tran q$cycle integ i(vsense) from=$(cycle_start $cycle) to=$(cycle_end $cycle)"
    done
    echo 'let held = 1e18*(abs(q2)+abs(q3)+abs(abs(q2)-abs(q3)))/2'
    echo "let leak = 1e9*abs(q2+q3)/(2*$period)"
    echo 'let kick = 1e18*q4'
    echo 'let step = 100*(q5-q6)/q6'
    echo "echo \"hold_charge_ac = \$&held\" >> $values"
    echo "echo \"hold_leak_na = \$&leak\" >> $values"
    echo "echo \"release_charge_ac = \$&kick\" >> $values"
    echo "echo \"release_step_pct = \$&step\" >> $values"
} >"$run_dir/hold.runs"
runs_file=$run_dir/hold.runs write_spe_deck hold 0 "pwl(0 0 {release} 0 {release+20p} {vdd})" "$nodeset"

# RUNS
# Two parts of about the same CPU time, each running its decks in turn
first=(spe_nominal sweep0) second=(sweep1 hold)
for seed in $(seq 1 "$seeds"); do
    if [ $((seed % 2)) -eq 1 ]; then first+=("spe_seed$seed"); else second+=("spe_seed$seed"); fi
done
parallel_parts "run_in_turn ${first[*]}" "run_in_turn ${second[*]}"

# STATIC PHASE ERROR, NOMINAL
# Every point, and the lock point over more cycles
: >"$run_dir/spe.out"
for point in $points; do
    tag=${point%%:*}
    error=$(figure_in spe_nominal "spe_${tag}_ps")
    deviation=$(figure_in spe_nominal "dev_${tag}_mv")
    printf 'spe_nominal_%s_ps = %.2f\ndev_nominal_%s_mv = %.3f\n' "$tag" "$error" "$tag" "$deviation" >>"$run_dir/spe.out"
done
cat "$run_dir/spe.out"
lock_error=$(figure_in spe_nominal spe_lock_ps)
lock_before=$(figure_in spe_nominal spe_lock_before_ps)
printf 'spe_lock_nominal_ps = %.2f\n' "$lock_error"
awk -v a="$lock_error" -v b="$lock_before" 'BEGIN { d = a - b; printf "spe_settle_ps = %.3f\n", d < 0 ? -d : d }'

# STATIC PHASE ERROR, SEEDS
for seed in $(seq 1 "$seeds"); do
    for point in $points; do
        tag=${point%%:*}
        [ "$tag" = lock ] && continue
        error=$(figure_in "spe_seed$seed" "spe_${tag}_ps")
        deviation=$(figure_in "spe_seed$seed" "dev_${tag}_mv")
        printf 'spe_seed%d_%s_ps = %.2f\ndev_seed%d_%s_mv = %.3f\n' "$seed" "$tag" "$error" "$seed" "$tag" "$deviation" >>"$run_dir/spe.out"
    done
done
awk -v seeds="$seeds" '
    function abs(x) { return x < 0 ? -x : x }
    $1 ~ /^spe_/ { if (abs($3) > worst) worst = abs($3) }
    $1 ~ /^spe_seed/ { if (n++ == 0 || $3 < low) low = $3; if (n == 1 || $3 > high) high = $3 }
    $1 ~ /^dev_/ { if (abs($3) > deviation) deviation = abs($3) }
    $1 ~ /^dev_nominal_/ { if (abs($3) > nominal) nominal = abs($3) }
    END {
        if (n != 3 * seeds) { print "pump: " n " seeded figures, expected " 3 * seeds > "/dev/stderr"; exit 1 }
        if (seeds > 0) printf "spe_seed_min_ps = %.2f\nspe_seed_max_ps = %.2f\n", low, high
        printf "spe_seeds = %d\nreplica_dev_nominal_mv = %.2f\nreplica_dev_mv = %.2f\nspe_ps = %.2f\n", seeds, nominal, deviation, worst
    }' "$run_dir/spe.out"

# GAIN AT THE LOCK POINT
# The smallest slope between neighbouring points against the end-to-end slope shows a dead zone.
tool_value() { awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1"; }
: >"$run_dir/charges.txt"
index=0
for offset in $sweep_offsets; do
    index=$((index + 1))
    echo "${offset}e-12 $(figure_in "sweep$((index % 2))" "charge_$(offset_tag "$offset")")" >>"$run_dir/charges.txt"
done
"$tools/measure" charge-gain "$run_dir/charges.txt" >"$run_dir/gain.out" || die "no charge gain from $run_dir/charges.txt"
awk -v lead="$(awk '$1 == "20e-12" { print $2 }' "$run_dir/charges.txt")" -v lag="$(awk '$1 == "-20e-12" { print $2 }' "$run_dir/charges.txt")" '
    $1 == "linearity" { printf "gain_linearity = %.3f\n", $3 }
    $1 == "end_slope_a" { printf "charge_slope_ua = %.3f\n", 1e6 * $3 }
    $1 == "min_slope_a" { printf "charge_slope_min_ua = %.3f\n", 1e6 * $3 }
    $1 == "min_slope_at_s" { printf "charge_slope_min_at_ps = %.2f\n", 1e12 * $3 }
    END { printf "charge_lead20_ac = %.1f\ncharge_lag20_ac = %.1f\n", 1e18 * lead, 1e18 * lag }' "$run_dir/gain.out"
[ -n "$(tool_value "$run_dir/gain.out" linearity)" ] || die "the charge gain printed no linearity"

# OUTPUT PEAKS
# Each output over the last cycle of its run
peak_from=$(cycle_start "$sweep_cycles")
peak_to=$(stop_after "$sweep_cycles")
: >"$run_dir/peaks.out"
for offset in $peak_offsets; do
    tag=$(offset_tag "$offset")
    detector_peaks "$run_dir/outputs_$tag.raw" "$tag" "$supply" "$peak_from" "$peak_to"
done
detector_peak_figures 12

# HOLD AND RELEASE FIGURES
for key in hold_charge_ac hold_leak_na release_charge_ac release_step_pct; do
    value=$(figure_in hold "$key")
    printf '%s = %.3f\n' "$key" "$value"
done

echo "transistors_pump = $(grep -c '^N' "$root/ip/strobe_pump.sp")"
echo "transistors_pfd = $(grep -c '^N' "$root/ip/strobe_pfd.sp")"
bench_totals
