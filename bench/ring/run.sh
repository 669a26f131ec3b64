#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup ring strobe_ring strobe_restorer
here=$root/bench/ring
measure=$tools/measure
[ -x "$measure" ] || die "missing $measure; run make tools first"

# CONTROL WINDOW
vlo=$(window vctrl_lo)
vmid=$(window vmid)
vhi=$(window vctrl_hi)
vregs=$(printf '%s\n' 0.30 0.35 0.40 0.45 0.50 0.55 0.60 "$vlo" "$vmid" "$vhi" | awk '{ printf "%.3f\n", $1 }' | sort -un)
channels=(4.0 4.8 5.6 6.4)

# One transient a point, 0.3 ns plus 5 periods of a floor under band 0 at ss. The vdd current is
# read from the restorer's PMOS devices, because the floating band plates settle for several ns
# after the start and their charge on vdd, which is zero in steady state, would swamp it.
ring_point() {
    local band=$1 vreg=$2 raw=$3
    cat <<RUNS
alterparam vr=$vreg
alterparam b0=$((band % 2))
alterparam b1=$((band / 2 % 2))
alterparam b2=$((band / 4))
reset
save v(ring_out) v(vdd) i(Vreg) @n.xring.xrestore.np1[ids] @n.xring.xrestore.np2[ids]
tran 1p $(awk -v v="$vreg" 'BEGIN { printf "%.4g", 0.3e-9 + 5 / (9.35e9 * (v - 0.2)) }')
let ipull = @n.xring.xrestore.np1[ids]
let idrive = @n.xring.xrestore.np2[ids]
write $raw v(ring_out) v(vdd) i(Vreg) ipull idrive
destroy all
RUNS
}

# TUNING GRID
runs_file=$run_dir/grid.runs
: >"$runs_file"
: >"$run_dir/grid.list"
points=0
for band in 0 1 2 3 4 5 6 7; do
    for vreg in $vregs; do
        raw=$run_dir/grid_${band}_$vreg.raw
        ring_point "$band" "$vreg" "$raw" >>"$runs_file"
        echo "$band $vreg $raw" >>"$run_dir/grid.list"
        points=$((points + 1))
    done
done
fill_deck "$here/ring.sp" "$run_dir/grid.sp"
run_deck grid
cpu_point=$(awk -v a="$last_cpu" -v n="$points" 'BEGIN { printf "%.2f", a / n }')
"$measure" ring-grid "$run_dir/grid.list" >"$run_dir/tuning.csv" || die "no tuning grid, see $run_dir/grid.log"

# BAND FIGURES
"$measure" ring-bands "$run_dir/tuning.csv" "$vlo" "$vhi" || die "no band figures"

# CHANNELS
# Each channel takes the band that the control logic's search picks on the grid's frequencies
# at VMID, then three runs about its crossing give Kvco, the current and the duty.
"$measure" ring-channels "$run_dir/tuning.csv" "$vmid" "${channels[@]}" >"$run_dir/channels.csv" || die "a channel has no band"
runs_file=$run_dir/lock.runs
: >"$runs_file"
: >"$run_dir/lock.list"
while IFS=, read -r channel band cross; do
    for step in -0.01 0 0.01; do
        vreg=$(awk -v x="$cross" -v s="$step" 'BEGIN { printf "%.4f", x + s }')
        raw=$run_dir/lock_${channel}_$vreg.raw
        ring_point "$band" "$vreg" "$raw" >>"$runs_file"
        echo "$channel $band $vreg $raw" >>"$run_dir/lock.list"
    done
done < <(tail -n +2 "$run_dir/channels.csv")
fill_deck "$here/ring.sp" "$run_dir/lock.sp"
run_deck lock
"$measure" ring-lock "$run_dir/lock.list" || die "no channel figures, see $run_dir/lock.log"

# RESTORER ON A VREG-LEVEL SINE
restorer_point() {
    local freq=$1 vreg=$2 raw=$3
    cat <<RUNS
alterparam vr=$vreg
alterparam freq=$freq
reset
tran 1p $(awk -v f="$freq" 'BEGIN { printf "%.4g", 1e-9 + 4 / f }')
write $raw v(out) v(vdd) i(Vdd)
destroy all
RUNS
}
runs_file=$run_dir/restorer.runs
: >"$runs_file"
: >"$run_dir/restorer.list"
for point in 1.6e9:$vlo 2.0e9:$vmid 6.4e9:$vmid; do
    freq=${point%%:*}
    restorer_point "$freq" "${point#*:}" "$run_dir/restorer_$freq.raw" >>"$runs_file"
    echo "$freq $run_dir/restorer_$freq.raw" >>"$run_dir/restorer.list"
done
fill_deck "$here/restorer.sp" "$run_dir/restorer.sp"
run_deck restorer
"$measure" restorer "$run_dir/restorer.list" || die "no restorer figures, see $run_dir/restorer.log"

echo "cpu_point_s = $cpu_point"
bench_totals
