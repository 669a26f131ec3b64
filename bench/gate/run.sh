#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup gate strobe_gate
here=$root/bench/gate
measure=$tools/measure
[ -x "$measure" ] || die "missing $measure; run make tools first"
kit_cells INVx2_ASAP7_75t_R

# STIMULUS
# The period is rounded to a whole picosecond, so that every edge falls on the 1 ps grid.
freq=${GATE_FREQ_GHZ:-6.4}
period=$(awk -v f="$freq" 'BEGIN { printf "%.0fe-12", 1e3 / f }')
"$measure" gate-stimulus "$period" "$run_dir/stim.sp" "$run_dir/events.txt" >"$run_dir/stimulus.log" \
    || die "no stimulus for a $period s period"
stop=$(value_in stimulus stop_s)

# RUN
fill_deck "$here/gating.sp" "$run_dir/gating.sp" -e "s|@STOP@|$stop|"
run_deck gating

# FIGURES
"$measure" gate "$run_dir/gating.raw" "$run_dir/events.txt" "$period" || die "no gate figures, see $run_dir/gating.log"
"$measure" transistors "$cells" strobe_gate || die "no strobe_gate in $cells"
bench_totals
