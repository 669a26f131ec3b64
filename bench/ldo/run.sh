#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero for cells that use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup ldo strobe_ldo strobe_bias || die "set-up failed"
here=$root/bench/ldo
# the kit inverter that drives the digital pins, unless the cells already carry it
if grep -q '^\.subckt INVx2_ASAP7_75t_R ' "$cells"; then
    echo "* INVx2_ASAP7_75t_R is in the cell netlist" >"$run_dir/kit.sp"
else
    bash "$root/bench/lib/kitcells.sh" INVx2_ASAP7_75t_R >"$run_dir/kit.sp"
fi

# One deck: fill in the corner's files, run, and fail on any error or failed measure.
simulate() {
    local name=$1
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@KIT@|$run_dir/kit.sp|" -e "s|@ROOT@|$root|" \
        "$here/$name.sp" >"$run_dir/$name.sp"
    (cd "$run_dir" && /usr/bin/time -f %U -o "$name.cpu" ngspice -b "$name.sp" >"$name.log" 2>&1) \
        || die "ngspice failed on $name, see $run_dir/$name.log"
    if grep -Eiq '^[[:space:]]*(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|measure.*failed|no such vector' "$run_dir/$name.log"; then
        die "$name did not run cleanly, see $run_dir/$name.log"
    fi
    grep -E '^[a-z_0-9]+ = ' "$run_dir/$name.log"
    echo "${name}_cpu_s = $(cat "$run_dir/$name.cpu")"
}

for deck in ${LDO_DECKS:-static loop closed step softstart}; do
    simulate "$deck"
done
echo "transistors = $(grep -c '^N' "$root/ip/strobe_ldo.sp")"
