#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup gate strobe_gate
here=$root/bench/gate
measure=$tools/measure
[ -x "$measure" ] || die "missing $measure; run make tools first"
kit_cells INVx2_ASAP7_75t_R

# STIMULUS
# The period is rounded to a whole picosecond, so that every edge falls on the 1 ps grid. The
# sequence runs as four parts of about equal length, each from power-up, one ngspice each.
freq=${GATE_FREQ_GHZ:-6.4}
period=$(awk -v f="$freq" 'BEGIN { printf "%.0fe-12", 1e3 / f }')
parts=()
for part in 1 2 3 4; do
    mkdir -p "$run_dir/part$part"
    parts+=("$run_dir/part$part")
done
"$measure" gate-stimulus "$period" "${parts[@]}" >"$run_dir/stimulus.log" || die "no stimulus for a $period s period"

# RUNS
figures=()
for part in "${!parts[@]}"; do
    stop=$(value_in stimulus "stop_$((part + 1))_s")
    fill_deck "$here/gating.sp" "${parts[$part]}/gating.sp" -e "s|@STOP@|$stop|" -e "s|@PART@|${parts[$part]}|g"
    figures+=("${parts[$part]}/gating.raw" "${parts[$part]}/events.txt")
done
run_deck_parallel gating "${parts[@]}"

# FIGURES
"$measure" gate "$period" "${figures[@]}" || die "no gate figures, see the gating.log of each part"
"$measure" transistors "$cells" strobe_gate || die "no strobe_gate in $cells"
bench_totals
