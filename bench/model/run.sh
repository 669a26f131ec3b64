#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan ends in a grep that fails when no cell uses a kit cell.
set +o pipefail
bench_setup model
set -o pipefail
here=$root/bench/model
source "$here/charge.sh"
model=$root/build/model/strobe_model
model_rtl=$root/build/model/rtl/strobe_model_rtl
for program in "$tools/measure" "$model" "$model_rtl"; do
    [ -x "$program" ] || die "missing $program; run make tools model model-rtl first"
done
kit_cells INVx2_ASAP7_75t_R
# An operating point that fails is tried again with KLU, which moves no figure here, and then with
# a 10 GOhm shunt on every node, which the detector and pump's deck needs at ff.
retry_options=("klu" "rshunt=1e10")
table=$run_dir/measured.txt
fit=$run_dir/fit.txt
: >"$table"

# SETTINGS
header_param() { grep -o "$1=[-0-9.eE+]*" "$header" | head -n 1 | cut -d= -f2; }
vlo=$(window vctrl_lo)
vhi=$(window vctrl_hi)
vdd=$(header_param vdd)
rscale=$(header_param rscale)
cscale=$(header_param cscale)
[ -n "$vlo" ] && [ -n "$vhi" ] || die "no control window in ip/strobe_window.inc"
[ -n "$vdd" ] && [ -n "$rscale" ] && [ -n "$cscale" ] || die "the corner header sets no vdd, rscale or cscale"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
echo "corner $corner $rscale $cscale $vdd" >>"$table"
read -r -a icp_codes <<<"$(icp_reset_codes)" # each channel runs its ICP register's reset value
calc() { awk "BEGIN { print $* }"; }

# MEASUREMENTS
# Each prints one figure of the measure command, which must give it.
figure_of() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }'; }
frequency() {
    "$tools/measure" freq "$1" "$2" "$half" "$3" "$4" | figure_of freq_hz || die "no frequency of $2 in $1 from $3 to $4"
}
mean() {
    "$tools/measure" average "$1" "$2" "$3" "$4" | figure_of average || die "no average of $2 in $1 from $3 to $4"
}
# A figure that failed to come leaves an empty field, which stops the bench here.
record() {
    local field
    for field in "$@"; do [ -n "$field" ] || die "an empty field in the $1 record"; done
    echo "$*" >>"$table"
}

# Free-running output of the ILFD over one window, which fails on a stopped core or a pass-through
free_running() {
    "$tools/measure" ilfd-free "$1" ilfd_out "$core_p" "$core_n" "$half" "$2" "$3" | figure_of free_hz_0 \
        || die "no free-running ILFD in $1 from $2 to $3"
}

bits() {
    local prefix=$1 value=$2 count=${3:-3} bit
    for ((bit = 0; bit < count; bit++)); do echo "alterparam $prefix$bit=$(((value >> bit) & 1))"; done
}

# One transient of a deck, whose vectors go to NAME.raw. STEP is the step, or the step and the
# largest step.
transient() {
    local name=$1 stop=$2 step largest vectors=$4
    read -r step largest <<<"$3"
    shift 4
    printf '%s\n' "$@" reset "save $vectors" "tran $step $stop 0 ${largest:-$step}" "write $run_dir/$name.raw $vectors" "destroy all"
}
core_p=xilfd.out2p
core_n=xilfd.out2n
regulated_vectors="v(ring_out) v(ilfd_out) v(vreg) v(vctrl) v($core_p) v($core_n)"
ilfd_vectors="v(inj) v(ilfd_out) v($core_p) v($core_n)"

# FILTER
# Leakage with VCTRL forced at VMID and hold low, then the precharge from empty capacitors. The
# held level is where the follower leaves VCTRL, which is what calibration runs at.
vmid=$(window vmid)
runs_file=$run_dir/filter.runs
{
    transient leakage 2n 10p "i(vforce)" "alterparam level=$vmid" "alterparam forcing=1m" "alterparam start=$vmid" "alterparam held=0"
    transient precharge 400n 100p "v(vctrl) v(vmid)" "alterparam forcing=1e15" "alterparam start=0" "alterparam held=1" "alterparam hold_at=1n"
} >"$runs_file"
fill_deck "$here/filter.sp" "$run_dir/filter.sp"
run_deck filter
held=$(mean "$run_dir/precharge.raw" vctrl 380e-9 400e-9)

# RING AND REGULATOR
# Five VCTRL steps across the window in every band, the ILFD at code 4 with injection off beside
# it. Band 7 takes a sixth step with VCTRL at the supply, where VREG is the supply less the
# dropout at the ring's heaviest load. Each step leaves the regulator three time constants at ss
# to settle. With injection off the ILFD cannot pass the ring through, so its plain frequency
# serves, and the first step is the longest because the ILFD runs near 0.9 GHz there at ss.
first=5e-9
dwell=3.5e-9
settle=1.5e-9
read -r -a vctrl_points <<<"$(awk -v lo="$vlo" -v hi="$vhi" 'BEGIN { for (i = 0; i < 5; i++) printf "%.4f ", lo + i * (hi - lo) / 4 }')"
for band in 0 1 2 3 4 5 6 7; do
    steps=5
    top=${vctrl_points[4]}
    [ "$band" = 7 ] && { steps=6; top=$vdd; }
    runs_file=$run_dir/sweep_b$band.runs
    transient "sweep_b$band" "$(calc "$first + ($steps - 1) * $dwell")" 2p "$regulated_vectors" "$(bits b "$band")" "$(bits c 4)" \
        "alterparam v1=${vctrl_points[0]}" "alterparam v2=${vctrl_points[1]}" "alterparam v3=${vctrl_points[2]}" \
        "alterparam v4=${vctrl_points[3]}" "alterparam v5=${vctrl_points[4]}" "alterparam v6=$top" \
        "alterparam first=$first" "alterparam dwell=$dwell" >"$runs_file"
    fill_deck "$here/regulated.sp" "$run_dir/sweep_b$band.sp"
done

# PUMP CURRENTS
# Each side steered alone into VCTRL held at VMID, the other into dump, as the pump bench does.
# Code 0 turns every unit off, so its current is zero by construction and is not run.
runs_file=$run_dir/pump.runs
: >"$runs_file"
for code in $(seq 1 15); do
    for side in up down; do
        transient "pump_${side}_c$code" 100p 10p "i(vcontrol)" "$(bits i "$code" 4)" "alterparam control=$vmid" \
            "alterparam upward=$([ "$side" = up ] && echo 1 || echo 0)" >>"$runs_file"
    done
done
fill_deck "$here/pump.sp" "$run_dir/pump.sp"

# DETECTOR RESET
# ref and div together for two whole periods; both pulses last the reset delay.
runs_file=$run_dir/reset.runs
transient reset 5.3n 2p "v(up) v(dn)" "$(bits i "${icp_codes[3]}" 4)" "alterparam offset=0" "alterparam control=$vmid" >"$runs_file"
fill_deck "$here/detector.sp" "$run_dir/reset.sp"

# SOFT START
# The segments come on one at a time in band 0 and code 0 with VCTRL held, as after reset. Each
# ceiling is VREG over the last 2 ns before the next segment.
runs_file=$run_dir/softstart.runs
transient softstart 18.5n 2p "$regulated_vectors" "$(bits b 0)" "$(bits c 0)" "alterparam soft=1" \
    "alterparam on0=0.5n" "alterparam on1=5n" "alterparam on2=9.5n" "alterparam on3=14n" \
    "alterparam v1=$held" "alterparam v2=$held" "alterparam v3=$held" "alterparam v4=$held" "alterparam v5=$held" \
    "alterparam v6=$held" >"$runs_file"
fill_deck "$here/regulated.sp" "$run_dir/softstart.sp"

# DETECTOR BLIND TIMES
# The detector on its pump at VMID, an edge of each input at a gap after the other input's edge
# that starts a reset, halved down to the gap at which it sets its flop again.
source "$root/bench/pfd/blind.sh"
blind_half=$half

# The eight bands, the soft start, the pump and the detector run at once.
parallel_parts "run_deck sweep_b0" "run_deck sweep_b1" "run_deck sweep_b2" "run_deck sweep_b3" "run_deck sweep_b4" \
    "run_deck sweep_b5" "run_deck sweep_b6" "run_deck sweep_b7" "run_deck softstart" "run_deck pump" "run_deck reset" \
    "blind_search ref" "blind_search div"
# The model takes the precharge as exponential, with the time to come within 5 mV of the level.
within=$("$tools/measure" edges "$run_dir/precharge.raw" vctrl "$(calc "$held - 0.005")" rising | head -n 1)
[ -n "$within" ] || die "VCTRL never came within 5 mV of its held level"
record held "$held"
record precharge 1e-9 "$within"
record leakage "$(mean "$run_dir/leakage.raw" "i(vforce)" 1e-9 2e-9)"
for band in 0 1 2 3 4 5 6 7; do
    raw=$run_dir/sweep_b$band.raw
    for point in 1 2 3 4 5; do
        to=$(calc "$first + ($point - 1) * $dwell")
        from=$(calc "$to - $dwell + $settle")
        [ "$point" = 1 ] && from=2e-9
        record sweep "$band" "$(mean "$raw" vctrl "$from" "$to")" "$(mean "$raw" vreg "$from" "$to")" \
            "$(frequency "$raw" ring_out "$from" "$to")" "$(frequency "$raw" ilfd_out "$from" "$to")"
    done
done
record dropout "$(mean "$run_dir/sweep_b7.raw" vreg "$(calc "$first + 4 * $dwell + $settle")" "$(calc "$first + 5 * $dwell")")"

# ILFD FREE-RUNNING
# Every code in turn with injection off and the ring clock still on inj, as in the free count, on a
# rail at the held VCTRL level. Each code holds
# 0.3 ns of settling and three and a half periods of code 0, which runs near 0.85 times code 4,
# so that its window has three core edges. A free period is measured, not a phase, so 4 ps steps
# serve.
lead=1e-9
code_settle=0.3e-9
: >"$run_dir/codes.seg"
for band in 0 1 2 3 4 5 6 7; do
    ring=$(awk -v b="$band" '$1 == "sweep" && $2 == b { n++; if (n == 3) print $5 }' "$table")
    middle=$(awk -v b="$band" '$1 == "sweep" && $2 == b { n++; if (n == 3) print $6 }' "$table")
    seg=$(calc "$code_settle + 4.2 / $middle")
    echo "$band $seg" >>"$run_dir/codes.seg"
    runs_file=$run_dir/codes_b$band.runs
    transient "codes_b$band" "$(calc "$lead + 8 * $seg")" 4p "$ilfd_vectors" "$(bits b "$band")" "alterparam sweep=1" \
        "alterparam drive=1" "alterparam fin=$ring" "alterparam injection=0" "alterparam vr=$held" "alterparam lead=$lead" \
        "alterparam seg=$seg" >"$runs_file"
    fill_deck "$here/ilfd.sp" "$run_dir/codes_b$band.sp"
done
run_decks codes_b0 codes_b1 codes_b2 codes_b3 codes_b4 codes_b5 codes_b6 codes_b7
record rail "$held"
while read -r band seg; do
    raw=$run_dir/codes_b$band.raw
    for code in 0 1 2 3 4 5 6 7; do
        record free "$band" "$code" "$(free_running "$raw" "$(calc "$lead + $code * $seg + $code_settle")" "$(calc "$lead + ($code + 1) * $seg")")"
    done
done <"$run_dir/codes.seg"

record ceiling "$(mean "$run_dir/softstart.raw" vreg 3e-9 5e-9)" "$(mean "$run_dir/softstart.raw" vreg 7.5e-9 9.5e-9)" \
    "$(mean "$run_dir/softstart.raw" vreg 12e-9 14e-9)"

for code in $(seq 1 15); do
    record pump "$code" "$(mean "$run_dir/pump_up_c$code.raw" "i(vcontrol)" 50e-12 100e-12)" \
        "$(mean "$run_dir/pump_down_c$code.raw" "i(vcontrol)" 50e-12 100e-12)"
done

up_duty=$("$tools/measure" duty "$run_dir/reset.raw" up "$half" 0.1e-9 5.3e-9 | figure_of duty_mean) || die "no up pulses in the reset run"
down_duty=$("$tools/measure" duty "$run_dir/reset.raw" dn "$half" 0.1e-9 5.3e-9 | figure_of duty_mean) || die "no down pulses in the reset run"
record reset "$up_duty" "$down_duty"
record blind "$(awk '{ print $1 * 1e-12 }' "$run_dir/blind_ref.out")" "$(awk '{ print $1 * 1e-12 }' "$run_dir/blind_div.out")"

# LOCK EDGES
# Code 4 of four bands, injected through the kit driver on the held rail. Each run lasts 1 ns and
# 40 input cycles, at 64 steps an input cycle, and is judged over its last 24 cycles, as in the
# ILFD bench. The search is measure lock-edge, which brackets the edge, then halves the bracket
# or places runs about the locking-range paper's two-run estimate until locked and unlocked runs
# lie within 1%. The first band is bracketed 4% either side of 0.5 and 1.3 times twice its free
# frequency, near where the lower edge meets the one-to-one lock and where the upper edge lies at
# tt, and each later band 2% either side of the last band's edges.
edge_bands="0 3 5 7"
edge_code=4
edge_runs=12
low_share=0.5
high_share=1.3
probe() {
    local name=$1 band=$2 input=$3 stop
    stop=$(calc "1e-9 + 40 / $input")
    runs_file=$run_dir/$name.runs
    transient "$name" "$stop" "$(calc "1 / (64 * $input)")" "$ilfd_vectors" "$(bits b "$band")" "$(bits c "$edge_code")" \
        "alterparam sweep=0" "alterparam drive=1" "alterparam injection=1" "alterparam vr=$held" "alterparam fin=$input" >"$runs_file"
    fill_deck "$here/ilfd.sp" "$run_dir/$name.sp"
    run_deck "$name"
    "$tools/measure" ends "$run_dir/$name.raw" "$stop" >/dev/null || die "$name stopped before $stop s"
    "$tools/measure" ilfd-lock "$run_dir/$name.raw" inj ilfd_out "$core_p" "$core_n" "$half" "$(calc "$stop - 24 / $input")" "$stop" \
        >"$run_dir/$name.lock" || die "no lock verdict for $name"
}
edge_search() {
    local band=$1 side=$2 share=$3 width=$4 free expected record=$run_dir/edge_b$1_$2.txt step run=0 method input=
    free=$(awk -v b="$band" -v c="$edge_code" '$1 == "free" && $2 == b && $3 == c { print $4 }' "$table")
    expected=$(calc "2 * $share * $free")
    : >"$record"
    while :; do
        read -r step input method _ < <("$tools/measure" lock-edge "$record" "$side" "$expected" "$width" 0.01) \
            || die "no step from the edge search in $record"
        [ "$step" = edge ] && break
        [ "$step" = probe ] || die "the edge search gave '$step' for $record"
        run=$((run + 1))
        [ "$run" -le "$edge_runs" ] || die "the $side edge of band $band took over $edge_runs runs, see $record"
        probe "edge_b${band}_${side}$run" "$band" "$input"
        echo "$input $(figure_of output_hz <"$run_dir/edge_b${band}_${side}$run.lock") $(figure_of locked <"$run_dir/edge_b${band}_${side}$run.lock") $method" >>"$record"
    done
    edge_found=$input
}
# The lower and upper edges are two chains that run at once, since each band's bracket follows
# only the same side of the band before.
edge_chain() {
    local side=$1 share=$2 width=0.04 band free
    for band in $edge_bands; do
        edge_search "$band" "$side" "$share" "$width"
        echo "$edge_found" >"$run_dir/edge_b${band}_$side.found"
        width=0.02
        free=$(awk -v b="$band" -v c="$edge_code" '$1 == "free" && $2 == b && $3 == c { print $4 }' "$table")
        share=$(calc "$edge_found / (2 * $free)")
    done
}
parallel_parts "edge_chain lower $low_share" "edge_chain upper $high_share"
for band in $edge_bands; do
    low=$(cat "$run_dir/edge_b${band}_lower.found") && high=$(cat "$run_dir/edge_b${band}_upper.found") \
        || die "no edges of band $band"
    record edges "$band" "$edge_code" "$low" "$high"
done

# PULL BELOW THE RANGE
# Outside its range the divider beats, and its mean output moves further from half the input
# towards its free-running frequency the further the input lies from the edge. The model takes one
# share, and the bench takes it from one run 7% below the lower edge of band 5, where the first
# ILFD bench measured it, rather than from the search's runs within 1% of the edge.
low=$(awk '$1 == "edges" && $2 == 5 { print $4 }' "$table")
probe below 5 "$(calc "0.93 * $low")"
[ "$(figure_of locked <"$run_dir/below.lock")" = 0 ] || die "the divider holds lock 7% below its lower edge, see $run_dir/below.lock"
record below 5 "$edge_code" "$(figure_of input_hz <"$run_dir/below.lock")" "$(figure_of output_hz <"$run_dir/below.lock")"

# FILTER VALUES
# R, C1 and C2 as drawn, before the corner's scale
filter_value() {
    awk -v name="$1" '
        function number(text,   value, unit) {
            value = text + 0
            unit = tolower(text); sub(/^[-+0-9.e]*/, "", unit)
            if (unit ~ /^meg/) return value * 1e6
            if (unit ~ /^f/) return value * 1e-15
            if (unit ~ /^p/) return value * 1e-12
            if (unit ~ /^n/) return value * 1e-9
            if (unit ~ /^u/) return value * 1e-6
            if (unit ~ /^m/) return value * 1e-3
            if (unit ~ /^k/) return value * 1e3
            if (unit ~ /^g/) return value * 1e9
            return value
        }
        tolower($1) == ".subckt" { inside = (tolower($2) == "strobe_filter") }
        tolower($1) == ".ends" { inside = 0 }
        inside && $1 == name { value = $4; gsub(/[{}]/, "", value); split(value, part, "*"); print number(part[1]); found = 1; exit }
        END { exit !found }' "$cells" || die "no $1 in strobe_filter"
}
record values "$(filter_value Rzero)" "$(filter_value C1)" "$(filter_value C2)"

model_figure() { figure_of "$1" <"$2" || die "the model printed no $1 in $2"; }

# LOCK POINTS
# The regulator's pole and the pump's charge are measured where the model puts each lock, so the
# fit is first written without them.
"$tools/measure" loop-fit "$table" "$run_dir/provisional.txt" provisional >/dev/null || die "no provisional fit from $table"
"$model" "$run_dir/provisional.txt" analysis >"$run_dir/provisional.out" || die "the model cannot place the lock points, see $run_dir/provisional.out"
lock_band=$(model_figure ch3_band "$run_dir/provisional.out")
lock_code=$(model_figure ch3_code "$run_dir/provisional.out")
lock_vctrl=$(model_figure ch3_vctrl_v "$run_dir/provisional.out")

# REGULATOR POLE
# A 5 mV tone at 200 MHz on VCTRL at the 6.4 GHz lock, the ring running and the ILFD injected as
# in lock. The phase of VREG against VCTRL over four periods gives the single pole.
tone_frequency=200e6
runs_file=$run_dir/tone.runs
transient tone 22n 2p "$regulated_vectors" "$(bits b "$lock_band")" "$(bits c "$lock_code")" "alterparam injection=1" \
    "alterparam v1=$lock_vctrl" "alterparam v2=$lock_vctrl" "alterparam v3=$lock_vctrl" "alterparam v4=$lock_vctrl" \
    "alterparam v5=$lock_vctrl" "alterparam v6=$lock_vctrl" "alterparam tone=5m" "alterparam ftone=$tone_frequency" >"$runs_file"
fill_deck "$here/regulated.sp" "$run_dir/tone.sp"

# PUMP CHARGE
# Net charge of a settled cycle against div-less-ref error at each channel's lock VCTRL and ICP
# reset code. The fit takes each channel's charge law from them, and the zero of the 6.4 GHz
# channel's law is the transistors' settled error. They run beside the tone.
for channel in 0 1 2 3; do
    charge_deck "charge_ch$channel" "${icp_codes[$channel]}" "$(model_figure "ch${channel}_vctrl_v" "$run_dir/provisional.out")"
done
run_decks tone charge_ch0 charge_ch1 charge_ch2 charge_ch3
"$tools/measure" transfer "$run_dir/tone.raw" vctrl vreg "$tone_frequency" 2e-9 22e-9 >"$run_dir/tone.out" \
    || die "no single pole from the tone run"
record pole "$(figure_of pole_hz <"$run_dir/tone.out")"

for channel in 0 1 2 3; do
    charge_records "charge_ch$channel" "$channel" "${icp_codes[$channel]}" >>"$table"
done
"$tools/measure" loop-fit "$table" "$fit" >"$run_dir/fit.out" || die "no fit from $table"

# PUMP CODES
# Every channel's bandwidth at every code on this fit, for choosing the ICP reset values
"$model" "$fit" codes >"$run_dir/codes.out" || die "the model's code table failed, see $run_dir/codes.out"

# MODEL
"$model" "$fit" analysis >"$run_dir/analysis.out" || die "the model's analysis failed, see $run_dir/analysis.out"
"$model_rtl" "$fit" lock >"$run_dir/lock.out" || die "a channel did not lock in the model, see $run_dir/lock.out"
"$model" "$fit" check --channel 3 >"$run_dir/check.out" || die "the model's step check failed, see $run_dir/check.out"

# JITTER BUDGET
# Every source at this corner and at each channel's lock point, through the fitted closed loop.
# The ring and the ILFD come from their impulse sensitivity and .noise over their cycle, the rest
# from .noise, all with BSIM-CMG's default noise parameters, since the ASAP7 cards have none.
analysis=$run_dir/analysis.out
echo "# Noise spectra at $corner for the model's jitter, written by bench/model/run.sh" >"$run_dir/noise.txt"
source "$root/bench/noise/oscillators.sh"
source "$root/bench/noise/circuits.sh"
# The circuits and the oscillators run at once, each into its own part of the noise file.
circuit_part() { noise_file=$run_dir/noise_circuits.txt; : >"$noise_file"; circuit_noise >"$run_dir/circuits.out"; }
oscillator_part() { noise_file=$run_dir/noise_oscillators.txt; : >"$noise_file"; oscillator_noise >"$run_dir/oscillators.out"; }
parallel_parts circuit_part oscillator_part
cat "$run_dir/noise_circuits.txt" "$run_dir/noise_oscillators.txt" >>"$run_dir/noise.txt"
"$model" "$fit" jitter "$run_dir/noise.txt" >"$run_dir/jitter.out" || die "the model's jitter failed, see $run_dir/jitter.out"

# FIGURES
cat "$run_dir/circuits.out" "$run_dir/oscillators.out"
grep -E '^(#|(ch[0-3]_)?(jitter|ripple)[a-z_]* = )' "$run_dir/jitter.out" || die "the model printed no jitter, see $run_dir/jitter.out"
for channel in 0 1 2 3; do
    for name in band code vctrl_v kvco_ghz_per_v icp icp_ua bw_mhz peaking_db; do
        echo "ch${channel}_$name = $(model_figure "ch${channel}_$name" "$run_dir/analysis.out")"
    done
    echo "ch${channel}_lock_us = $(model_figure "ch${channel}_lock_us" "$run_dir/lock.out")"
done
echo "bw_min_mhz = $(model_figure bw_min_mhz "$run_dir/analysis.out")"
echo "bw_max_mhz = $(model_figure bw_max_mhz "$run_dir/analysis.out")"
echo "peaking_db = $(model_figure peaking_db "$run_dir/analysis.out")"
grep -E '^ch[0-3]_pump_(gain|wide)[a-z_]* = ' "$run_dir/fit.out" || die "the fit printed no pump gain, see $run_dir/fit.out"
grep -E '^ch[0-3]_icp_(low|high|best)[a-z_]* = ' "$run_dir/codes.out" || die "the model printed no code range, see $run_dir/codes.out"
echo "lock_us = $(model_figure lock_us "$run_dir/lock.out")"
echo "check_diff_pct = $(model_figure check_worst_diff_pct "$run_dir/check.out")"
echo "static_error_ps = $(figure_of static_error_ps <"$run_dir/fit.out")"
echo "reg_pole_mhz = $(figure_of reg_pole_mhz <"$run_dir/fit.out")"
bench_totals
