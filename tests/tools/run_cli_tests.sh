#!/usr/bin/env bash
# Runs the measure command on waveforms of known clocks that ngspice makes from tests/cases.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/tools/measure
work=$root/build/tests/cli
mkdir -p "$work"
failures=0
checks=0

expect() {
    local name=$1 low=$2 high=$3 output=$4 value
    checks=$((checks + 1))
    value=$(awk -v name="$name" '$1 == name { print $3 }' <<<"$output")
    if [ -z "$value" ] || ! awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "FAIL $name = '${value}' outside [$low, $high]"
        failures=$((failures + 1))
    fi
}

fails() {
    local what=$1
    shift
    checks=$((checks + 1))
    if "$measure" "$@" >/dev/null 2>&1; then echo "FAIL $what passed"; failures=$((failures + 1)); fi
}

ngspice -b "$root/tests/cases/known_clocks.sp" -r "$work/known.raw" >"$work/known.log" 2>&1
grep -q "No. of Data Rows" "$work/known.log" || { echo "FAIL ngspice made no data, see $work/known.log"; exit 1; }

# CLOCKS OF KNOWN FREQUENCY, DUTY AND PHASE
expect freq_hz 6.3999e9 6.4001e9 "$("$measure" freq "$work/known.raw" out 0.35 2e-9 40e-9)"
expect freq_hz 399.99e6 400.01e6 "$("$measure" freq "$work/known.raw" ref 0.35 0 46e-9)"
out=$("$measure" duty "$work/known.raw" out 0.35 2e-9 40e-9)
expect high_min 0.295 0.305 "$out"
expect low_min 0.695 0.705 "$out"
expect average 0.99e-3 1.01e-3 "$("$measure" average "$work/known.raw" "i(vsupply)" 1e-9 45e-9 | sed 's/-//')"

# EDGE LISTS AND SAMPLES
edges=$("$measure" edges "$work/known.raw" div 0.35 rising)
expect first 1.0299e-9 1.0301e-9 "first = $(head -n 1 <<<"$edges")"
expect rising_edges 18 18 "rising_edges = $(wc -l <<<"$edges")"
expect first_fall 2.2799e-9 2.2801e-9 "first_fall = $("$measure" edges "$work/known.raw" div 0.35 falling | head -n 1)"
expect last_sample 0.99e-3 1.01e-3 "last_sample = $("$measure" sample "$work/known.raw" "i(vsupply)" 5e-9 | tail -n 1 | cut -d, -f2 | tr -d -)"

expect phase_rows 14 14 "phase_rows = $("$measure" phases "$work/known.raw" ref div 0.35 10e-9 | tail -n +2 | wc -l)"
expect phase_value 24.9 25.1 "phase_value = $("$measure" phases "$work/known.raw" ref div 0.35 10e-9 | tail -n 1 | cut -d, -f2)"

ic=$("$measure" ic "$work/known.raw" sup)
checks=$((checks + 1))
[ "$ic" = ".ic v(supply)=0.7" ] || { echo "FAIL initial condition line '$ic'"; failures=$((failures + 1)); }

# LOCK VERDICT ON BOTH SIDES OF THE WINDOW
out=$("$measure" lock "$work/known.raw" ref div out 0.35 16 16 20 2)
expect phase_error_max_ps 24.9 25.1 "$out"
expect count_min 16 16 "$out"
expect locked 0 0 "$out"
expect locked 1 1 "$("$measure" lock "$work/known.raw" ref div out 0.35 16 16 30 2)"
expect locked 0 0 "$("$measure" lock "$work/known.raw" ref div out 0.35 16 15 30 2)"
expect phase_error_min_ps -25.1 -24.9 "$("$measure" lock "$work/known.raw" div ref out 0.35 16 16 30 2)"

# RUNS THAT MUST FAIL
checks=$((checks + 1))
"$measure" ends "$work/known.raw" 46e-9 >/dev/null || { echo "FAIL a whole run read as cut short"; failures=$((failures + 1)); }
fails "a run short of its stop time" ends "$work/known.raw" 50e-9
head -c 3000 "$work/known.raw" >"$work/cut.raw"
fails "a cut raw file" freq "$work/cut.raw" out 0.35 0 1e-9
fails "an unknown signal" freq "$work/known.raw" nosuch 0.35 0 1e-9
fails "initial conditions for no node" ic "$work/known.raw" nosuch
fails "a lock window longer than the run" lock "$work/known.raw" ref div out 0.35 40 16 20 2

# BENCH MEASUREMENTS ON KNOWN WAVEFORMS
for case in ring divider gate; do
    (cd "$work" && ngspice -b "$root/tests/cases/known_$case.sp" >"known_$case.log" 2>&1)
    [ -s "$work/known_$case.raw" ] || { echo "FAIL ngspice made no known_$case.raw, see $work/known_$case.log"; exit 1; }
done

echo "0 0.45 $work/known_ring.raw" >"$work/grid.list"
"$measure" ring-grid "$work/grid.list" >"$work/grid.csv"
row=$(tail -n 1 "$work/grid.csv")
for pair in freq:3:5.0 ivreg:4:2.0 ivdd:5:30 duty:6:40; do
    IFS=: read -r name column value <<<"$pair"
    expect "ring_$name" "$(awk -v v="$value" 'BEGIN { print v * 0.999 }')" "$(awk -v v="$value" 'BEGIN { print v * 1.001 }')" \
        "ring_$name = $(cut -d, -f"$column" <<<"$row")"
done
echo "1e9 $work/known_ring.raw" >"$work/restorer.list"
out=$("$measure" restorer "$work/restorer.list")
expect restorer_duty_1g0_pct 39.9 40.1 "$out"
expect restorer_swing_1g0_pct 99.9 100.1 "$out"
expect restorer_ivdd_1g0_ua 9.99 10.01 "$out"

printf '5 up 3.2 12e-9 %s\n5 down 3.2 12e-9 %s\n' "$work/known_divider.raw" "$work/known_divider.raw" >"$work/sweeps.list"
out=$("$measure" tspc "$work/sweeps.list")
expect count_errors_5 0 0 "$out"
expect fmax_5_ghz 3.2 3.2 "$out"
expect fmax_5_is_sweep_end 1 1 "$out"
expect duty_5_pct 39.9 40.1 "$out"
expect power_5_uw 699 701 "$out"
expect rise_5_ps 7.9 8.1 "$out"

printf '1e-9 idle\n2e-9 on\n8e-9 off\n12e-9 end\n' >"$work/events.txt"
out=$("$measure" gate "$work/known_gate.raw" "$work/events.txt" 156.25e-12 2>/dev/null)
expect min_pulse_pct 29.95 30.05 "$out"
expect delay_ps 19.9 20.1 "$out"
expect ck_duty_pct 49.9 50.1 "$out"
expect gate_errors 1 1 "$out"

expect transistors 11 11 "$("$measure" transistors "$root/tests/cases/known_cells.sp" top)"
out=$("$measure" gate-stimulus 156e-12 "$work/stim.sp" "$work/gate_events.txt")
expect channel_changes 16 16 "channel_changes = $(grep -c ' change$' "$work/gate_events.txt")"
expect sources 3 3 "sources = $(grep -c '^V' "$work/stim.sp")"
expect settle_s 14.874e-9 14.876e-9 "$("$measure" sweep-stimulus "$work/sweep.stim" 3.2 16 1.012 46 10)"

# NOISE OF A KNOWN RC
(cd "$work" && ngspice -b "$root/tests/cases/known_noise.sp" >known_noise.log 2>&1)
[ -s "$work/known_noise.raw" ] || { echo "FAIL ngspice made no known_noise.raw, see $work/known_noise.log"; exit 1; }
expect density_10mhz 1.645e-17 1.657e-17 "$("$measure" noise-grid "$work/known_noise.raw" 1)"
expect density_10mhz 3.29e-18 3.31e-18 "$("$measure" noise-grid "$work/known_noise.raw" 0.2)"
out=$("$measure" edge-noise 400e6 voltage "$work/known_noise.raw" 1e10 0.7)
expect rms_s 6.34e-15 6.43e-15 "$out"
expect density_10mhz 2.49e-37 2.53e-37 "$out"
expect density_10mhz 4.98e-37 5.06e-37 "$("$measure" edge-noise 400e6 voltage "$work/known_noise.raw" 1e10 0.7 voltage "$work/known_noise.raw" 1e10 0.7)"
expect root_density 4.07e-9 4.075e-9 "$("$measure" thermal-noise 1e3 27)"
expect density 3.16e-34 3.17e-34 "$("$measure" reference-noise -150 400e6)"

# BENCH INPUTS THAT MUST FAIL
fails "a missing run list" ring-grid "$work/absent.list"
echo "0 0.45" >"$work/short.list"
fails "a run list line without its raw file" ring-grid "$work/short.list"
echo "0 0.45 $work/absent.raw" >"$work/short.list"
fails "a run list naming a missing raw file" ring-grid "$work/short.list"
head -c 4000 "$work/known_ring.raw" >"$work/cut_ring.raw"
echo "0 0.45 $work/cut_ring.raw" >"$work/short.list"
fails "a cut ring raw file" ring-grid "$work/short.list"
head -n 1 "$work/grid.csv" >"$work/empty.csv"
fails "a grid without points" ring-bands "$work/empty.csv" 0.35 0.55
fails "a grid with one band" ring-bands "$work/grid.csv" 0.45 0.45
printf '5 sideways 3.2 12e-9 %s\n' "$work/known_divider.raw" >"$work/bad.list"
fails "a sweep that is neither up nor down" tspc "$work/bad.list"
printf '5 up 3.2 12e-9 %s\n' "$work/known_divider.raw" >"$work/bad.list"
fails "a modulus without its down sweep" tspc "$work/bad.list"
printf '5 up 3.2 30e-9 %s\n5 down 3.2 30e-9 %s\n' "$work/known_divider.raw" "$work/known_divider.raw" >"$work/bad.list"
fails "a divider run that stops inside its steady stretch" tspc "$work/bad.list"
printf '1e-9 idle\n2e-9 on\n8e-9 off\n20e-9 end\n' >"$work/late_events.txt"
fails "a gate run that stops before its last event" gate "$work/known_gate.raw" "$work/late_events.txt" 156.25e-12
printf '1e-9 idle\n2e-9 on\n' >"$work/late_events.txt"
fails "a gate event list without its end" gate "$work/known_gate.raw" "$work/late_events.txt" 156.25e-12
fails "a gate run without its period" gate "$work/known_gate.raw" "$work/events.txt"
fails "a gate period of zero" gate "$work/known_gate.raw" "$work/events.txt" 0
fails "a cell missing from the netlist" transistors "$root/tests/cases/known_cells.sp" nokit_cell
fails "a sweep ratio below 1" sweep-stimulus "$work/sweep.stim" 3.2 16 0.9 46 10
fails "a noise grid from a transient" noise-grid "$work/known.raw" 1
fails "a noise grid scaled by zero" noise-grid "$work/known_noise.raw" 0
fails "an edge without its swing" edge-noise 400e6 voltage "$work/known_noise.raw" 1e10
fails "an edge noise term of no kind" edge-noise 400e6 sideways "$work/known_noise.raw" 1e10 0.7
fails "an edge rate below the grid" edge-noise 100e6 voltage "$work/known_noise.raw" 1e10 0.7
fails "a slew on a missing signal" slew "$work/known.raw" nosuch 0.35 0.1 rising 0 40e-9
fails "a delay after no cause" delay "$work/known.raw" out rising ref rising 0.35 0 0.1e-9

echo "command tests: $checks checks, $failures failed"
[ "$failures" -eq 0 ]
