#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup gate strobe_gate
here=$root/bench/gate
bash "$root/bench/lib/kitcells.sh" INVx2_ASAP7_75t_R >"$run_dir/kit.sp"

# STIMULUS
freq=${GATE_FREQ_GHZ:-6.4}
period=$(awk -v f="$freq" 'BEGIN { printf "%.0fe-12", 1e3 / f }')
awk -v T="$period" -v list="$run_dir/events.txt" -f "$here/events.awk" >"$run_dir/stim.sp"
stop=$(awk '$2 == "end" { print $1 }' "$run_dir/events.txt")

# RUN
sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" -e "s|@KIT@|$run_dir/kit.sp|" \
    -e "s|@STIM@|$run_dir/stim.sp|" -e "s|@STOP@|$stop|" -e "s|@DATA@|$run_dir/gating.dat|" \
    "$here/gating.sp" >"$run_dir/gating.sp"
seconds=$( { TIMEFORMAT=%U; time ngspice -b "$run_dir/gating.sp" >"$run_dir/gating.log" 2>&1; } 2>&1 ) \
    || die "ngspice failed, see $run_dir/gating.log"
if grep -Eq 'Error|ERROR|Fatal|aborted|Timestep too small' "$run_dir/gating.log"; then
    die "ngspice reported an error, see $run_dir/gating.log"
fi
awk -v stop="$stop" 'END { if ($1 < 0.999 * stop) exit 1 }' "$run_dir/gating.dat" \
    || die "the run stopped before $stop s, see $run_dir/gating.log"

# FIGURES
awk -v T="$period" -f "$here/pulses.awk" "$run_dir/events.txt" "$run_dir/gating.dat"
# kit cells count with their transistors
awk '
    $1 == ".subckt" { cell = $2; next }
    $1 == ".ends" { cell = ""; next }
    cell != "" && /^N/ { own[cell]++ }
    cell == "strobe_gate" && /^X/ { used[$NF]++ }
    END { n = own["strobe_gate"]; for (c in used) n += used[c] * own[c]; print "transistors = " n }
' "$cells"
echo "cpu_s = $seconds"
