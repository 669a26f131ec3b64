#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
orfs=(make -s -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/asap7/strobe_ctrl/base
logs=$work/logs/asap7/strobe_ctrl/base

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# STOCK FLOW
if ! "${orfs[@]}" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.def 6_final.gds; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ROUTING
# The count is the detailed router's own metric after its last iteration.
[ -f "$work/reports/asap7/strobe_ctrl/base/5_route_drc.rpt" ] || { echo "flow: the router wrote no DRC report" >&2; exit 1; }
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json" 2>/dev/null || true)
[[ $violations =~ ^[0-9]+$ ]] || { echo "flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }
echo "route_violations = $violations"

# SIGN-OFF TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    libs=$("${orfs[@]}" "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [ -n "$libs" ] || { echo "flow: no Liberty files for the $corner corner" >&2; exit 1; }
    if ! STROBE_CORNER=$corner STROBE_LIBS=$libs STROBE_ODB=$results/6_final.odb STROBE_SPEF=$results/6_final.spef \
        STROBE_SDC=$root/flow/strobe_ctrl.sdc \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner_timing.tcl" > "timing_$corner.log" 2>&1; then
        tail -n 20 "timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
    if grep -E '^Warning: There (is|are) ' "timing_$corner.log" >&2; then
        echo "flow: check_setup found unconstrained parts at the $corner corner" >&2
        exit 1
    fi
    grep -E '^(run: |(setup|hold)_slack_|derate_pct_)' "timing_$corner.log"
done

# The applied derate is the smaller of the two corners' readings.
awk -F' = ' '/^derate_pct_/ { value = $2 + 0; if (!found || value < least) least = value; found++ }
    END { if (found != 2) exit 1; printf "derate_pct = %.2f\n", least }' timing_slow.log timing_fast.log \
    || { echo "flow: a corner gave no derate reading" >&2; exit 1; }

echo "run: ORFS asap7 on strobe_ctrl in $work, timed at slow and fast from 6_final.odb and 6_final.spef"
