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
expect cycles_min 15.999 16.001 "$out"
expect locked 0 0 "$out"
expect locked 1 1 "$("$measure" lock "$work/known.raw" ref div out 0.35 16 16 30 2)"
expect locked 0 0 "$("$measure" lock "$work/known.raw" ref div out 0.35 16 15 30 2)"
expect phase_error_min_ps -25.1 -24.9 "$("$measure" lock "$work/known.raw" div ref out 0.35 16 16 30 2)"

# CONTROL RIPPLE AND ITS SPUR: 0.4 mV on 20 GHz/V at 400 MHz is -40 dBc
out=$("$measure" spur "$work/known.raw" ctrl 400e6 1e-9 45e-9 20e9)
expect ripple_mv 0.3999 0.4001 "$out"
expect drift_mv_per_us 86.9 87.0 "$out"
expect periods 17 17 "$out"
expect spur_dbc -40.01 -39.99 "$out"
expect spur_rejection_db 39.99 40.01 "$out"
fails "a spur window under two periods" spur "$work/known.raw" ctrl 400e6 1e-9 5e-9 20e9
fails "a spur without gain" spur "$work/known.raw" ctrl 400e6 1e-9 45e-9 0

# RUNS THAT MUST FAIL
checks=$((checks + 1))
"$measure" ends "$work/known.raw" 46e-9 >/dev/null || { echo "FAIL a whole run read as cut short"; failures=$((failures + 1)); }
fails "a run short of its stop time" ends "$work/known.raw" 50e-9
head -c 3000 "$work/known.raw" >"$work/cut.raw"
fails "a cut raw file" freq "$work/cut.raw" out 0.35 0 1e-9
fails "an unknown signal" freq "$work/known.raw" nosuch 0.35 0 1e-9
fails "initial conditions for no node" ic "$work/known.raw" nosuch
fails "a lock window longer than the run" lock "$work/known.raw" ref div out 0.35 40 16 20 2

# DETECTOR PEAKS AND CHARGE GAIN
out=$("$measure" peak "$work/known.raw" div high 0.7 1e-9 2.4e-9 0.95)
expect peak_pct 99.99 100.01 "$out"
expect dwell_s 1.2409e-9 1.2411e-9 "$out"
out=$("$measure" peak "$work/known.raw" div low 0.7 1.1e-9 2.4e-9 0.95)
expect peak_pct 99.99 100.01 "$out"
expect dwell_s 115.4e-12 115.6e-12 "$out"
printf '%s\n' "# offset charge" "-20e-12 -300e-18" "0 0" "5e-12 20e-18" "20e-12 300e-18" >"$work/charges.txt"
out=$("$measure" charge-gain "$work/charges.txt")
expect end_slope_a 14.99e-6 15.01e-6 "$out"
expect min_slope_a 3.99e-6 4.01e-6 "$out"
expect linearity 0.2666 0.2667 "$out"
fails "a peak share of one" peak "$work/known.raw" div high 0.7 1e-9 2.4e-9 1
fails "a swing of no kind" peak "$work/known.raw" div sideways 0.7 1e-9 2.4e-9 0.95
printf '%s\n' "0 0" "5e-12 20e-18" >"$work/charges.txt"
fails "a charge gain from two offsets" charge-gain "$work/charges.txt"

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
out=$("$measure" gate 156.25e-12 "$work/known_gate.raw" "$work/events.txt" 2>/dev/null)
expect min_pulse_pct 29.95 30.05 "$out"
expect delay_ps 19.9 20.1 "$out"
expect ck_duty_pct 49.9 50.1 "$out"
expect gate_errors 1 1 "$out"
out=$("$measure" gate 156.25e-12 "$work/known_gate.raw" "$work/events.txt" "$work/known_gate.raw" "$work/events.txt" 2>/dev/null)
expect min_pulse_pct 29.95 30.05 "$out"
expect gate_errors 2 2 "$out"

expect transistors 11 11 "$("$measure" transistors "$root/tests/cases/known_cells.sp" top)"
mkdir -p "$work/gate1" "$work/gate2" "$work/gate3" "$work/gate4"
out=$("$measure" gate-stimulus 156e-12 "$work/gate1")
expect stop_1_s 180.59e-9 180.60e-9 "$out"
expect channel_changes 16 16 "channel_changes = $(grep -c ' change$' "$work/gate1/events.txt")"
expect sources 3 3 "sources = $(grep -c '^V' "$work/gate1/stim.sp")"
out=$("$measure" gate-stimulus 156e-12 "$work/gate1" "$work/gate2" "$work/gate3" "$work/gate4")
expect stop_4_s 40e-9 60e-9 "$out"
expect channel_changes 16 16 "channel_changes = $(cat "$work"/gate?/events.txt | grep -c ' change$')"
expect sources 12 12 "sources = $(cat "$work"/gate?/stim.sp | grep -c '^V')"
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
# Channel 0 at ss: the ring at VMID in bands 0 to 7 against 4 GHz
ring_vmid=(2.50e9 2.81e9 3.13e9 3.50e9 3.869e9 4.281e9 4.775e9 5.313e9)
out=$("$measure" band-search 4.0e9 "${ring_vmid[@]}")
expect band 4 4 "$out"
expect count_b5 68.49 68.5 "$out"
checks=$((checks + 1))
grep -qx 'path = 4 6 5 4' <<<"$out" || { echo "FAIL the search's path: $(grep '^path' <<<"$out")"; failures=$((failures + 1)); }
expect band 6 6 "$("$measure" band-search 4.8e9 "${ring_vmid[@]}")"
fails "a band search over seven bands" band-search 4.0e9 "${ring_vmid[@]:1}"
fails "a band search with a garbled frequency" band-search 4.0e9 "${ring_vmid[@]:1}" 5.3e9x

fails "a grid without points" ring-bands "$work/empty.csv" 0.35 0.55
fails "a grid with one band" ring-bands "$work/grid.csv" 0.45 0.45
printf '5 sideways 3.2 12e-9 %s\n' "$work/known_divider.raw" >"$work/bad.list"
fails "a sweep that is neither up nor down" tspc "$work/bad.list"
printf '5 up 3.2 12e-9 %s\n' "$work/known_divider.raw" >"$work/bad.list"
fails "a modulus without its down sweep" tspc "$work/bad.list"
printf '5 up 3.2 30e-9 %s\n5 down 3.2 30e-9 %s\n' "$work/known_divider.raw" "$work/known_divider.raw" >"$work/bad.list"
fails "a divider run that stops inside its steady stretch" tspc "$work/bad.list"
printf '1e-9 idle\n2e-9 on\n8e-9 off\n20e-9 end\n' >"$work/late_events.txt"
fails "a gate run that stops before its last event" gate 156.25e-12 "$work/known_gate.raw" "$work/late_events.txt"
printf '1e-9 idle\n2e-9 on\n' >"$work/late_events.txt"
fails "a gate event list without its end" gate 156.25e-12 "$work/known_gate.raw" "$work/late_events.txt"
fails "a gate run without its period" gate "$work/known_gate.raw" "$work/events.txt"
fails "a gate period of zero" gate 0 "$work/known_gate.raw" "$work/events.txt"
fails "a gate run without its events" gate 156.25e-12 "$work/known_gate.raw" "$work/events.txt" "$work/known_gate.raw"
fails "a gate stimulus without a folder" gate-stimulus 156e-12
fails "a gate stimulus into a missing folder" gate-stimulus 156e-12 "$work/absent"
fails "a cell missing from the netlist" transistors "$root/tests/cases/known_cells.sp" nokit_cell
fails "a sweep ratio below 1" sweep-stimulus "$work/sweep.stim" 3.2 16 0.9 46 10
fails "a noise grid from a transient" noise-grid "$work/known.raw" 1
fails "a noise grid scaled by zero" noise-grid "$work/known_noise.raw" 0
fails "an edge without its swing" edge-noise 400e6 voltage "$work/known_noise.raw" 1e10
fails "an edge noise term of no kind" edge-noise 400e6 sideways "$work/known_noise.raw" 1e10 0.7
fails "an edge rate below the grid" edge-noise 100e6 voltage "$work/known_noise.raw" 1e10 0.7
fails "a slew on a missing signal" slew "$work/known.raw" nosuch 0.35 0.1 rising 0 40e-9
fails "a delay after no cause" delay "$work/known.raw" out rising ref rising 0.35 0 0.1e-9

# MARGINS AGAINST THE PROJECT'S LIMITS
# same() compares one line of output with the line wanted
same() {
    checks=$((checks + 1))
    grep -qxF "$2" <<<"$3" || { echo "FAIL $1: no line '$2'"; failures=$((failures + 1)); }
}
config=("$root/signoff/nova_strobe.limits.toml" "$root/signoff/nova_strobe.toml")
printf 'row,where,value,unit,netlist\nstatic_phase_error,tt,16,ps,schematic\nring_high,tt,7,GHz,schematic\nring_high,ss,6.5,GHz,schematic\n' \
    >"$work/one.csv"
printf 'row,where,value,unit,netlist\nring_high,tt,6.2,GHz,schematic\nstatic_phase_error,tt,31,ps,schematic\n' >"$work/two.csv"
out=$("$measure" wire-margins "$work/one.csv" "$work/two.csv" "${config[@]}")
same "an upper bound missed at 2x" "static_phase_error,tt,ps,at most 30,16,14,31,-1,-15,missed" "$out"
same "a lower bound missed at 2x" "ring_high,tt,GHz,at least 6.4,7,0.6,6.2,-0.2,-0.8,missed" "$out"
same "a corner missing at 2x" "ring_high,ss,GHz,at least 6.4,6.5,0.1,,,,not measured" "$out"
same "a row measured at neither" "jitter,,ps rms,at most 4,,,,,,not measured" "$out"
printf 'row,where,value,unit,netlist\nnokit_row,tt,1,,schematic\n' >"$work/stray.csv"
fails "a row without a limit" wire-margins "$work/one.csv" "$work/stray.csv" "${config[@]}"
fails "a missing values table" wire-margins "$work/one.csv" "$work/absent.csv" "${config[@]}"

printf '# wire loads at wscale 1\nfmin_ghz = 1.5\nfmax_ghz = 6.3\ncpu_s = 40\n' >"$work/ring.log"
out=$("$measure" judge ring "$work/ring.log" "${config[@]}")
same "a met upper bound" "ring_low,fmin_ghz,GHz,at most 4,1.5,2.5,met" "$out"
same "a missed lower bound" "ring_high,fmax_ghz,GHz,at least 6.4,6.3,-0.1,missed" "$out"
same "a figure the bench did not print" "band_overlap,overlap_pct,%,at least 20,,,not measured" "$out"
same "a whole run" "worked" "$("$measure" worked 0 "$work/ring.log")"
same "a failed run" "failed: exit status 3" "$("$measure" worked 3 "$work/ring.log")"
printf 'gate_errors = 2\ncpu_s = 500\n' >"$work/gate.log"
same "a run with errors" "failed: gate_errors = 2" "$("$measure" worked 0 "$work/gate.log")"
fails "a status that is not a number" worked ok "$work/ring.log"
fails "a missing bench log" judge ring "$work/absent.log" "${config[@]}"

# PUMP CHARGE LAW
# A straight pump of 16 uA up and 20 uA down with 40 aC ahead aligned puts the zero 2 ps behind.
# Channel 2 runs at code 7 and pumps half as hard.
for channel in 0 1 2 3; do
    for error in -100 -40 -20 -10 -5 0 5 10 20 40 100; do
        awk -v c="$channel" -v e="$error" 'BEGIN {
            s = c == 2 ? 0.5 : 1; q = s * (40e-18 + (e > 0 ? 16e-6 : 20e-6) * e * 1e-12)
            printf "charge %d %d %de-12 %.12g\n", c, c == 2 ? 7 : 8, e, q / 2.5e-9 }'
    done
done >"$work/charge.table"
out=$("$measure" pump-charge "$work/charge.table" "$work/charge.keys" 0)
expect ch3_pump_gain_ua 17.99 18.01 "$out"
expect ch2_pump_gain_down_ua 9.99 10.01 "$out"
expect ch2_pump_code 7 7 "$out"
expect static_error_ps -2.001 -1.999 "$out"
expect offset_ps -1e-9 1e-9 "$out"
same "codes in the keys" "pump_gain_code = 8 8 7 8" "$(grep '^pump_gain_code' "$work/charge.keys")"
expect pump_wide_up_ua 15.99 16.01 "$(grep '^pump_wide_up_ua' "$work/charge.keys")"
expect offset_ps -0.1251 -0.1249 "$("$measure" pump-charge "$work/charge.table" "$work/charge.keys" 1e-9)"
grep -v '^charge 1 ' "$work/charge.table" >"$work/three.table"
fails "a table without channel 1" pump-charge "$work/three.table" "$work/charge.keys" 0
sed 's/^charge 0 8 5e-12 /charge 0 8 5e-12x /' "$work/charge.table" >"$work/garbled.table"
fails "a garbled charge" pump-charge "$work/garbled.table" "$work/charge.keys" 0
{ cat "$work/charge.table"; echo "pole 5e8"; } >"$work/other.table"
fails "a record that is no charge" pump-charge "$work/other.table" "$work/charge.keys" 0
fails "a table that is not there" pump-charge "$work/absent.table" "$work/charge.keys" 0

echo "command tests: $checks checks, $failures failed"
[ "$failures" -eq 0 ]
