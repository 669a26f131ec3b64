#!/usr/bin/env bash
# Closed loop at channel CHANNEL (0 to 3, 3 unless set: 6.4 GHz, N = 16) from preset codes and
# voltages with a 100 ps phase error.
#
#   run.sh full        the whole transistor deck until the error has settled
#   run.sh fallback    settling run with behavioural oscillator and dividers fitted at this corner,
#                      then ten reference cycles on transistors alone, started in lock (channel 3)
#   run.sh preset      only the band and code that the loop would start from
#   run.sh power       the ten transistor cycles alone, for their counts and supply power
#   run.sh bringup K   the transistor deck with blocks still behavioural: K = 1 ring, ILFD and TSPC;
#                      2 ILFD and TSPC; 3 TSPC
set -euo pipefail
mode=${1:-full}
step=${2:-0}
source "$(dirname "$0")/../lib/common.sh"
bench_setup loop
source "$root/bench/lib/preset.sh"
source "$root/bench/model/charge.sh"
source "$root/bench/pfd/blind.sh"
model=$root/build/model/strobe_model
[ -x "$tools/measure" ] || die "missing $tools/measure; run make tools first"

# SETTINGS
channel=${CHANNEL:-3}
[[ $channel =~ ^[0-3]$ ]] || die "CHANNEL is 0, 1, 2 or 3, not '$channel'"
channels_ghz=(4.0 4.8 5.6 6.4)
channel_ghz=${channels_ghz[$channel]}
ratio=$((10 + 2 * channel))
modulus_code=$channel
pump_code=${PUMP_CODE:-$(icp_reset_codes | awk -v channel="$channel" '{ print $(channel + 1) }')} # the channel's ICP reset value
period=2.5e-9
release=0.5e-9                # gate reset, held low for the operating point
warmup=6e-9                   # pump held off while the ring starts and the ILFD locks
settle=${SETTLE_NS:-400}e-9   # after the pump is enabled; 1.7 times R C1, for the overshoot's slow return at ss
window_cycles=16
window_ps=20
drift_ps=2
initial_lag_ps=100            # div leads ref at the detector when the pump is enabled
polarity_ps=60                # div must rise with ref's rising edge at the pin
supply=$(preset_supply)
half=$(awk -v v="$supply" 'BEGIN { print v / 2 }')

log() { printf '%s\n' "$*" >>"$run_dir/loop.log"; }
figure() { printf '%s = %s\n' "$1" "$2"; log "$1 = $2"; }
calc() { awk "BEGIN { print $* }"; }
value_of() {
    local found
    found=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$2")
    [ -n "$found" ] || die "no $1 in $2"
    echo "$found"
}
average_of() { "$tools/measure" average "$run_dir/$1.raw" "$2" "$3" "$4" | awk '$1 == "average" { print $3 }'; }

# One deck through run_deck, which counts it; its raw file must reach the stop time
simulate() {
    local name=$1 stop=$2 points
    run_deck "$name"
    points=$("$tools/measure" ends "$run_dir/$name.raw" "$stop" | awk '$1 == "points" { print $3 }') \
        || die "$name stopped before $stop s, see $run_dir/$name.log"
    log "run $name: $points time steps, $last_cpu CPU seconds"
}

# PRESET BAND AND LOCK VOLTAGE
# The band search's choice with VCTRL held, then the lock point through the regulator and ring.
# preset_points keeps the three regulated runs as "vctrl vreg frequency", by VREG.
preset() {
    local tag=${channel_ghz//./p} name
    preset_lock "$channel_ghz"
    preset_ring_load
    band=$preset_band_value
    vctrl_lock=$preset_vctrl
    preset_points=$(for name in a b c; do
        echo "$(awk 'NR == 1 { print $NF }' "$run_dir/preset_${tag}_fit_$name.sp") $(preset_value average "$run_dir/preset_${tag}_fit_$name.vreg") $(preset_value freq_hz "$run_dir/preset_${tag}_fit_$name.freq")"
    done | sort -g -k2)
    # VREG at the lock on the line through the two runs nearest it, as preset_lock takes VCTRL
    lock_vreg=$(awk -v f="${channel_ghz}e9" -v a="${preset_fit_a%% *}" -v b="${preset_fit_b%% *}" '
        $1 == a { va = $2; fa = $3 } $1 == b { vb = $2; fb = $3 }
        END { if (fa != fb && va != "" && vb != "") printf "%.6f\n", va + (vb - va) * (f - fa) / (fb - fa) }' <<<"$preset_points")
    [ -n "$lock_vreg" ] || die "no VREG for the preset runs nearest $channel_ghz GHz"
    ring_slope=$(awk -v a="${preset_fit_a%% *}" -v b="${preset_fit_b%% *}" '
        $1 == a { va = $2; fa = $3 } $1 == b { vb = $2; fb = $3 }
        END { if (va != vb && va != "" && vb != "") printf "%.6g\n", (fb - fa) / (vb - va) }' <<<"$preset_points")
    [ -n "$ring_slope" ] || die "no ring slope against VREG from the preset runs nearest $channel_ghz GHz"
    behavioural_line
    log "band $band: lock at VCTRL $vctrl_lock V, VREG $lock_vreg V; behavioural ring $ring_freq_a Hz at VREG $ring_vreg_a V, $ring_freq_b Hz at $ring_vreg_b V"
}

# The behavioural ring must run at the transistor ring's frequency for the same VCTRL. Its load is
# a resistor, with which the regulator's offset differs from the running ring's by some 0.3 mV, or
# 10 MHz, so the line through the preset's two runs nearest the lock is moved by the offset that
# one operating point of the regulator into those resistors gives.
behavioural_line() {
    local values=$run_dir/regulator_load.values vctrl frequency offset line=
    runs_file=$run_dir/regulator_load.runs
    {
        echo "echo \"* regulator into the behavioural loads\" > $values"
        echo "alterparam control=$vctrl_lock"
        echo "alterparam rring=$(calc "1 / (1 / $preset_ring_ohm + 1 / 3000)")"
        echo "reset"
        echo "op"
        values_line vreg "v(vreg)" "$values"
    } >"$runs_file"
    fill_deck "$root/bench/loop/fit_regulator.sp" "$run_dir/regulator_load.sp"
    run_deck regulator_load
    runs_file=
    offset=$(calc "$(fit_value regulator_load vreg) - $vctrl_lock")
    for point in "$preset_fit_a" "$preset_fit_b"; do
        read -r vctrl frequency <<<"$point"
        line="$line $(calc "$vctrl + $offset") $frequency"
    done
    read -r ring_vreg_a ring_freq_a ring_vreg_b ring_freq_b <<<"$line"
}

# PRESET ILFD CODE
# Free-running ILFD at the lock VREG in the chosen band, every code at once; the code nearest half
# the channel is kept.
pick_code() {
    local best_error=1e30 candidate frequency error name vreg parts=()
    ilfd_vreg=$lock_vreg
    vreg=$ilfd_vreg
    for candidate in 0 1 2 3 4 5 6 7; do
        name=ilfd_code$candidate
        {
            preset_head "free-running ILFD, band $band, code $candidate"
            echo "vsupply vdd 0 {vdd}"
            echo "vvreg vreg 0 $vreg"
            echo "vinj inj 0 0"
            preset_drive inj_en 0
            preset_bits band "$band" 3
            preset_bits code "$candidate" 3
            echo "xilfd vdd vreg 0 inj inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd"
            echo "cload ilfd_out 0 {4f*cscale}"
            echo ".ic v(xilfd.out1p)=$vreg v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3"
            echo ".options method=trap"
            echo ".control"
            echo "save v(ilfd_out)"
            echo "tran 1p 6n 0 1p"
            echo "write $name.raw v(ilfd_out)"
            echo ".endc"
            echo ".end"
        } >"$run_dir/$name.sp"
        parts+=("simulate $name 6e-9")
    done
    parallel_parts "${parts[@]}"
    for candidate in 0 1 2 3 4 5 6 7; do
        name=ilfd_code$candidate
        "$tools/measure" freq "$run_dir/$name.raw" ilfd_out "$half" 2e-9 6e-9 >"$run_dir/$name.freq" \
            || die "no ILFD frequency at code $candidate"
        frequency=$(value_of freq_hz "$run_dir/$name.freq")
        log "ILFD code $candidate free-running: $(calc "$frequency / 1e9") GHz"
        error=$(calc "($frequency - ${channel_ghz}e9 / 2)^2")
        if awk -v a="$error" -v b="$best_error" 'BEGIN { exit !(a < b) }'; then
            best_error=$error
            code=$candidate
        fi
    done
}

# LOOP DECK
# Blocks named in $2 are swapped for their behavioural models in a copy of the loop top.
loop_top() {
    local top=$1 behavioural=$2 block
    cp "$root/ip/strobe_pll.sp" "$top"
    for block in $behavioural; do
        sed -i -E "s/ strobe_${block}\$/ loop_${block}_model/" "$top"
    done
    sed -i -E "s/ loop_ring_model\$/ loop_ring_model vreg_a=$ring_vreg_a freq_a=$ring_freq_a vreg_b=$ring_vreg_b freq_b=$ring_freq_b rload=$preset_ring_ohm/" "$top"
}

# Static controls through 1 kOhm, as from a logic output. The gate's reset is low at the operating
# point, so the kit flip-flops start from a defined state.
controls() {
    local pump_on=$1
    preset_bits band "$band" 3
    preset_bits code "$code" 3
    preset_bits mod "$modulus_code" 2
    preset_bits icp "$pump_code" 4
    preset_bits seg 15 4
    preset_drive hold 0
    preset_drive inj_en "{vdd}"
    preset_drive gate_en "{vdd}"
    preset_drive gate_rst_n "pwl(0 0 $release 0 $(calc "$release + 20e-12") {vdd})"
    if [ "$pump_on" = 1 ]; then
        preset_drive pump_en "pwl(0 0 $warmup 0 $(calc "$warmup + 20e-12") {vdd})"
    else
        preset_drive pump_en 0
    fi
}

# ref through a source impedance with 20 ps edges, first rising edge at $1
reference() {
    echo "vref_source ref_source 0 pulse(0 {vdd} $1 20p 20p $(calc "$period / 2 - 20e-12") $period)"
    echo "rref_source ref_source ref 100"
}

# Nodes held for the operating point and let go at the start. VCTRL and C1 sit at the preset. The
# ring and ILFD cores are held apart, so both start at once instead of waiting to leave their
# balance points, and their restored outputs are held low: left alone, each restorer biases its
# output near vdd/2, where the TSPC and the gate's flip-flops have no steady state.
start_nodes() {
    echo ".ic v(xpll.vctrl)=$vctrl_lock v(xpll.xfilter.inner)=$vctrl_lock"
    case " $1 " in
        *" ring "*) ;;
        *) echo ".ic v(xpll.xring.ring1)=0 v(xpll.xring.ring2)=$lock_vreg v(xpll.xring.ring3)=$(calc "$lock_vreg / 2") v(xpll.ring_out)=0" ;;
    esac
    case " $1 " in
        *" ilfd "*) ;;
        *) echo ".ic v(xpll.xilfd.out1p)=$lock_vreg v(xpll.xilfd.out1n)=0 v(xpll.xilfd.out2p)=0.1 v(xpll.xilfd.out2n)=0.3 v(xpll.ilfd_out)=0" ;;
    esac
}

# Every run starts from its own operating point with the nodes above held, and no uic. At ff the
# kit flip-flops of the gate find no operating point on their own, even held in reset, so a deck
# that fails is run again with 10 GOhm on every node. That draws 45 pA from VCTRL, which moves the
# settled error by 0.01 ps.
retry_options=("rshunt=1e10")
loop_deck() {
    local name=$1 stop=$2 ref_start=$3 pump_on=$4 behavioural=$5 top=$run_dir/strobe_pll_$1.sp
    local vectors="v(ref) v(xpll.ref_buf) v(xpll.div) v(ck_out) v(xpll.vctrl) v(xpll.vreg) v(xpll.up) v(xpll.dn) i(vsupply)"
    loop_top "$top" "$behavioural"
    {
        preset_head "nova-strobe loop, $name"
        echo ".include $root/bench/loop/behavioural.sp"
        echo ".include $top"
        echo "vsupply vdd 0 {vdd}"
        reference "$ref_start"
        controls "$pump_on"
        echo "xpll vdd 0 ref ck_out band0 band1 band2 code0 code1 code2 inj_en mod0 mod1 icp0 icp1 icp2 icp3"
        echo "+ pump_en hold seg0 seg1 seg2 seg3 gate_en gate_rst_n strobe_pll"
        echo "cload ck_out 0 50f"
        start_nodes "$behavioural"
        echo ".options method=trap"
        echo ".control"
        echo "save $vectors"
        echo "tran 1p $stop 0 1p"
        echo "write $name.raw $vectors"
        echo ".endc"
        echo ".end"
    } >"$run_dir/$name.sp"
    simulate "$name" "$stop"
}

# First rising edge of ref at the pin. After the pump is enabled, ref at the detector trails the
# divided edge of the warm-up run by the initial error. Its first edge comes just after the first
# divided edge, so the detector starts in the state that reads a 100 ps lag rather than a lead of
# a period less 100 ps; that start would send VCTRL the wrong way for a whole period of slips.
aligned_start() {
    local warm=$1 edges first_div enable_div buffer
    edges=$("$tools/measure" edges "$run_dir/$warm.raw" xpll.div "$half" rising)
    first_div=$(head -n 1 <<<"$edges")
    enable_div=$(awk -v after="$warmup" -v period="$period" '$1 > after + 0.3 * period { print; exit }' <<<"$edges")
    [ -n "$first_div" ] && [ -n "$enable_div" ] || die "no divided edge after the warm-up in $warm"
    buffer=$("$tools/measure" lock "$run_dir/$warm.raw" ref xpll.ref_buf xpll.ref_buf "$half" 2 1 1000 1000 \
        | awk '$1 == "phase_error_last_ps" { print $3 * 1e-12 }')
    [ -n "$buffer" ] || die "no reference buffer delay in $warm"
    awk -v edge="$enable_div" -v first="$first_div" -v lag="${initial_lag_ps}e-12" -v buffer="$buffer" -v period="$period" \
        'BEGIN { start = edge + lag - buffer; while (start - period > first + 0.5 * lag) start -= period; printf "%.0fe-12\n", start * 1e12 }'
}

# Lock at the detector over the last window, and the polarity at the pin
check_lock() {
    local name=$1
    "$tools/measure" lock "$run_dir/$name.raw" xpll.ref_buf xpll.div ck_out "$half" "$window_cycles" "$ratio" \
        "$window_ps" "$drift_ps" >"$run_dir/$name.lock" || die "no lock window in $name"
    "$tools/measure" lock "$run_dir/$name.raw" ref xpll.div ck_out "$half" "$window_cycles" "$ratio" \
        "$polarity_ps" 1000 >"$run_dir/$name.pin" || die "no pin window in $name"
    sed 's/^/detector: /' "$run_dir/$name.lock" >>"$run_dir/loop.log"
    sed 's/^/pin: /' "$run_dir/$name.pin" >>"$run_dir/loop.log"
}

# Counts over the transistor run's ten cycles. Its tolerances are opened so that only the counts
# are judged, and its locked line means nothing.
transistor_counts() {
    "$tools/measure" lock "$run_dir/transistor.raw" xpll.ref_buf xpll.div ck_out "$half" 10 "$ratio" 1000 1000 \
        >"$run_dir/transistor.lock" || die "no counts in the transistor run"
    grep -v '^locked ' "$run_dir/transistor.lock" | sed 's/^/transistor: /' >>"$run_dir/loop.log"
    count_min=$(value_of count_min "$run_dir/transistor.lock")
    count_max=$(value_of count_max "$run_dir/transistor.lock")
}

window_power() {
    local name=$1 stop=$2 cycles=$3 current
    current=$(average_of "$name" "i(vsupply)" "$(calc "$stop - $cycles * $period")" "$stop")
    [ -n "$current" ] || die "no supply current in $name"
    calc "-($current) * $supply * 1e3"
}

# Phase error at the detector at every ref edge from the pump's enable on
trajectory() {
    "$tools/measure" phases "$run_dir/$1.raw" xpll.ref_buf xpll.div "$half" "$warmup" >"$run_dir/$1.phases" \
        || die "no phase errors in $1"
}

# Warm-up run to place ref, then the run with the pump enabled at the end of the warm-up
settled_run() {
    local name=$1 behavioural=$2 stop=$3 start
    loop_deck "${name}_warm" "$(calc "$warmup + 2 * $period")" 1e-9 0 "$behavioural"
    start=$(aligned_start "${name}_warm")
    log "run $name: ref starts at $start s, pump enabled at $warmup s, stop at $stop s"
    loop_deck "$name" "$stop" "$start" 1 "$behavioural"
    trajectory "$name"
}

# REFERENCE SPUR
# spur RUN FROM TO: the ripple at the reference on VCTRL and on VREG over whole periods, less the
# line through the period averages, as narrowband FM on ck_out through Kvco and the ring's slope
spur() {
    local name=$1 from=$2 to=$3
    "$tools/measure" spur "$run_dir/$name.raw" xpll.vctrl "$(calc "1 / $period")" "$from" "$to" "$preset_kvco" \
        >"$run_dir/$name.spur" || die "no VCTRL ripple in $name"
    "$tools/measure" spur "$run_dir/$name.raw" xpll.vreg "$(calc "1 / $period")" "$from" "$to" "$ring_slope" \
        >"$run_dir/$name.vreg_spur" || die "no VREG ripple in $name"
    sed "s/^/spur from VCTRL in $name: /" "$run_dir/$name.spur" >>"$run_dir/loop.log"
    sed "s/^/spur from VREG in $name: /" "$run_dir/$name.vreg_spur" >>"$run_dir/loop.log"
}

# MODEL FIT
# A fit of this corner for the 6.4 GHz channel. The step runs in the preset band and code, so the
# ring, ILFD and regulator are measured there alone, and the other bands repeat the preset band's
# rows. Keys that such a step never reads are measured where a run is cheap and marked otherwise.
fit_value() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3; exit }' "$run_dir/$1.values" 2>/dev/null)
    [ -n "$found" ] || die "$1 gave no $2, see $run_dir/$1.log"
    echo "$found"
}
values_line() { echo "echo \"$1 = \$&$2\" >> $3"; }

# Every pump code steered up and then down into VCTRL held at the lock, as the pump bench does
fit_pump_runs() {
    local values=$run_dir/fit_pump.values value bit
    echo "echo \"* pump\" > $values"
    echo "alterparam control=$vctrl_lock"
    echo "reset"
    for value in $(seq 1 15); do
        for bit in 0 1 2 3; do printf 'alter vcode%d dc = %s\n' "$bit" "$(calc "$((((value >> bit) & 1))) * $supply")"; done
        printf 'alter vup dc = %s\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = %s\nop\n' "$supply" "$supply"
        echo "let current = 1e6*i(vcontrol)"
        values_line "up$value" current "$values"
        [ "$value" = 1 ] && values_line vmid "v(vmid)" "$values"
        printf 'alter vup dc = 0\nalter vupb dc = %s\nalter vdn dc = %s\nalter vdnb dc = 0\nop\n' "$supply" "$supply"
        echo "let current = -1e6*i(vcontrol)"
        values_line "down$value" current "$values"
    done
}

# Segments one to three at VMID and all four with VCTRL at the supply into the ring's resistance,
# then the closed-loop response from VCTRL at the lock
fit_regulator_runs() {
    local values=$run_dir/fit_regulator.values count
    echo "echo \"* regulator\" > $values"
    echo "alterparam rring=$preset_ring_ohm"
    for count in 1 2 3; do
        echo "alterparam control=0.45"
        echo "alterparam s0=1"
        echo "alterparam s1=$((count > 1 ? 1 : 0))"
        echo "alterparam s2=$((count > 2 ? 1 : 0))"
        echo "alterparam s3=0"
        echo "reset"
        echo "op"
        values_line "ceiling$count" "v(vreg)" "$values"
    done
    echo "alterparam s1=1"
    echo "alterparam s2=1"
    echo "alterparam s3=1"
    echo "alterparam control=$supply"
    echo "reset"
    echo "op"
    values_line full "v(vreg)" "$values"
    echo "alterparam control=$vctrl_lock"
    echo "reset"
    echo "ac dec 40 1e6 1e11"
    echo "let response_db = db(v(vreg))"
    echo "let corner_db = response_db[0] - 3"
    echo "meas ac corner when response_db=corner_db fall=1"
    echo "let corner_mhz = corner/1e6"
    values_line bandwidth_mhz corner_mhz "$values"
}

# Leakage from VCTRL held at the lock with hold low, then the precharge from an empty filter
fit_filter_runs() {
    local values=$run_dir/fit_filter.values
    echo "echo \"* filter\" > $values"
    echo "alterparam control=$vctrl_lock"
    echo "alterparam forcing=1"
    echo "alterparam held=0"
    echo "reset"
    echo "op"
    echo "let leak = -1e9*i(vforce)"
    values_line leak_na leak "$values"
    echo "alterparam forcing=1e15"
    echo "alterparam held=1"
    echo "reset"
    echo "tran 100p 400n 0 100p"
    echo "meas tran held avg v(vctrl) from=380n to=400n"
    echo "let level = held - 5m"
    echo "meas tran within when v(vctrl)=level rise=1"
    echo "let tau = 1e9*(within - 1n)/ln(held/5m)"
    values_line held held "$values"
    values_line tau_ns tau "$values"
}

# Detector reset pulse: in lock one of up and dn lasts the reset delay alone, the other that plus
# the static error, so the shorter mean width over the settling run's last window is taken
reset_pulse() {
    local from to up down
    to=$(calc "$warmup + $settle")
    from=$(calc "$to - $window_cycles * $period")
    up=$("$tools/measure" duty "$run_dir/settle.raw" xpll.up "$half" "$from" "$to" | awk '$1 == "duty_mean" { print $3 }')
    down=$("$tools/measure" duty "$run_dir/settle.raw" xpll.dn "$half" "$from" "$to" | awk '$1 == "duty_mean" { print $3 }')
    [ -n "$up" ] && [ -n "$down" ] || die "no detector pulses in the settling run"
    awk -v u="$up" -v d="$down" -v t="$period" 'BEGIN { printf "%.3f\n", 1e12 * t * (u < d ? u : d) }'
}

# Drawn values of the filter, before the corner's scale
filter_value() {
    awk -v name="$1" '
        tolower($1) == ".subckt" { inside = (tolower($2) == "strobe_filter") }
        tolower($1) == ".ends" { inside = 0 }
        inside && $1 == name {
            value = $4; gsub(/[{}]/, "", value); split(value, part, "*")
            number = part[1] + 0; unit = tolower(part[1]); sub(/^[-+0-9.e]*/, "", unit)
            if (unit ~ /^k/) number *= 1e3; else if (unit ~ /^p/) number *= 1e-12; else if (unit ~ /^f/) number *= 1e-15
            print number; found = 1; exit
        }
        END { exit !found }' "$cells" || die "no $1 in strobe_filter"
}

# The pump, detector, regulator and filter runs of the fit, which need only the preset
fit_decks() {
    kit_cells INVx2_ASAP7_75t_R
    runs_file=$run_dir/fit_pump.runs
    fit_pump_runs >"$runs_file"
    fill_deck "$root/bench/pump/currents.sp" "$run_dir/fit_pump.sp"
    run_deck fit_pump
    charge_deck fit_charge "$pump_code" "$vctrl_lock"
    run_deck fit_charge
    runs_file=$run_dir/fit_regulator.runs
    fit_regulator_runs >"$runs_file"
    fill_deck "$root/bench/loop/fit_regulator.sp" "$run_dir/fit_regulator.sp"
    run_deck fit_regulator
    runs_file=$run_dir/fit_filter.runs
    fit_filter_runs >"$runs_file"
    fill_deck "$root/bench/loop/fit_filter.sp" "$run_dir/fit_filter.sp"
    run_deck fit_filter
    runs_file=
    blind_half=$half
    blind_search ref
    blind_search div
}

make_fit() {
    local out=$1 points grid ring free up down value name
    [ -x "$model" ] || die "missing $model; run make model first"

    # Ring and regulator line from the preset's three runs through the regulator
    points=$preset_points
    grid=$(awk '{ printf "%s%.5f", (NR > 1 ? " " : ""), $2 }' <<<"$points")
    ring=$(awk '{ printf "%s%.5f", (NR > 1 ? " " : ""), $3 / 1e9 }' <<<"$points")
    read -r reg_gain reg_offset < <(awk '{ n++; sx += $1; sy += $2; sxx += $1 * $1; sxy += $1 * $2 }
        END { g = (n * sxy - sx * sy) / (n * sxx - sx * sx); printf "%.6f %.4f\n", g, 1e3 * (sy - g * sx) / n }' <<<"$points")

    # ILFD of the preset band at the lock VREG, from the code choice. Its lock range here is the
    # ILFD bench's at 6.4 GHz (3.11 to 7.75 GHz in at tt), which the step never leaves.
    free=$(for value in 0 1 2 3 4 5 6 7; do awk -v f="$(value_of freq_hz "$run_dir/ilfd_code$value.freq")" 'BEGIN { printf "%.5f ", f / 1e9 }'; done)
    free=${free% }
    # The ILFD's code 4 against VREG follows the ring's curve, scaled to its free-running output at
    # the lock VREG, where the ring runs at the channel. The ILFD bench's tracking runs give the ring
    # over twice the free-running output within 0.95 to 0.98 from 0.35 to 0.55 V at ff, and the
    # step never leaves the lock range, so the curve only places the free-running output.
    track=$(awk -v free="$free" -v ring="$ring" -v channel="$channel_ghz" 'BEGIN {
        split(free, f, " "); n = split(ring, r, " ")
        for (i = 1; i <= n; i++) printf "%.5f%s", r[i] * f[5] / channel, i < n ? " " : "\n"
    }')

    figure fit_up_steady_ua "$(fit_value fit_pump "up$pump_code")"
    figure fit_down_steady_ua "$(fit_value fit_pump "down$pump_code")"
    # Code 0 turns every unit off, so it is not run.
    up="0 $(for value in $(seq 1 15); do printf '%.4f ' "$(fit_value fit_pump "up$value")"; done)"
    down="0 $(for value in $(seq 1 15); do printf '%.4f ' "$(fit_value fit_pump "down$value")"; done)"
    leak=$(fit_value fit_filter leak_na)
    if awk -v l="$leak" 'BEGIN { exit !(l < 0) }'; then
        log "fit: VCTRL is fed $leak nA with hold low, which the model cannot take; the fit draws none"
        leak=0
    fi
    reset_ps=$(reset_pulse)

    # The pump's charge law at the lock, as the model bench fits it. Only channel 3 is run, so the
    # other channels repeat its runs.
    for value in 0 1 2 3; do charge_records fit_charge "$value" "$pump_code"; done >"$run_dir/fit_charge.table"
    "$tools/measure" pump-charge "$run_dir/fit_charge.table" "$run_dir/fit_charge.keys" "$(calc "$leak * 1e-9")" \
        >"$run_dir/fit_charge.out" || die "no charge law from $run_dir/fit_charge.table"
    for name in gain_ua gain_up_ua gain_down_ua wide_up_ua wide_down_ua residual_ac; do
        figure "fit_pump_$name" "$(value_of "ch3_pump_$name" "$run_dir/fit_charge.out")"
    done
    figure fit_static_error_ps "$(value_of static_error_ps "$run_dir/fit_charge.out")"

    {
        echo "# Loop model at $corner for the 6.4 GHz channel, from the loop bench's own runs."
        echo "# Only band $band and code $code are measured; a step with its band and code given reads no other."
        echo
        echo "# CORNER"
        echo "corner = $corner"
        echo "rscale = $(grep -o 'rscale=[0-9.]*' "$header" | head -n 1 | cut -d= -f2)"
        echo "cscale = $(grep -o 'cscale=[0-9.]*' "$header" | head -n 1 | cut -d= -f2)"
        echo "vdd_v = $supply"
        echo
        echo "# RING"
        echo "# Band $band through the regulator at three VCTRL points; the other bands repeat it."
        echo "ring_vreg_v = $grid"
        for value in 0 1 2 3 4 5 6 7; do echo "ring_band${value}_ghz = $ring"; done
        echo
        echo "# REGULATOR"
        echo "# Ceilings at VMID and the dropout with VCTRL at the supply, both into the ring's resistance"
        echo "reg_gain_v_per_v = $reg_gain"
        echo "reg_offset_mv = $reg_offset"
        echo "reg_bandwidth_mhz = $(fit_value fit_regulator bandwidth_mhz)"
        echo "reg_ceiling_v = $(fit_value fit_regulator ceiling1) $(fit_value fit_regulator ceiling2) $(fit_value fit_regulator ceiling3)"
        echo "reg_dropout_mv = $(calc "1e3 * ($supply - $(fit_value fit_regulator full))")"
        echo
        echo "# ILFD"
        echo "# Band $band free-running at the lock VREG; the other bands repeat it. Lock edges and the pull"
        echo "# below the range are the ILFD bench's band 5 code 3 figures at tt, never reached in a step."
        echo "ilfd_vreg_v = $ilfd_vreg"
        for value in 0 1 2 3 4 5 6 7; do
            echo "ilfd_band${value}_free_ghz = $free"
            echo "ilfd_band${value}_track_ghz = $track"
            echo "ilfd_band${value}_lock_low_frac = 0.5003 0.5003 0.5003 0.5003 0.5003 0.5003 0.5003 0.5003"
            echo "ilfd_band${value}_lock_high_frac = 1.2455 1.2455 1.2455 1.2455 1.2455 1.2455 1.2455 1.2455"
        done
        echo "ilfd_below_pull_frac = 0.361"
        echo
        echo "# DETECTOR AND PUMP"
        echo "# Reset pulse from the settling run, blind times, steady currents and the charge law at the lock"
        echo "pfd_reset_ps = $reset_ps"
        echo "pfd_blind_ps = $(cat "$run_dir/blind_ref.out") $(cat "$run_dir/blind_div.out")"
        echo "pump_up_ua = ${up% }"
        echo "pump_down_ua = ${down% }"
        cat "$run_dir/fit_charge.keys"
        echo
        echo "# FILTER"
        echo "filter_r_ohm = $(filter_value Rzero)"
        echo "filter_c1_pf = $(calc "$(filter_value C1) * 1e12")"
        echo "filter_c2_pf = $(calc "$(filter_value C2) * 1e12")"
        echo "filter_leak_na = $leak"
        echo "filter_vmid_v = $(fit_value fit_pump vmid)"
        echo "filter_precharge_tau_ns = $(fit_value fit_filter tau_ns)"
    } >"$out"
}

# MODEL
# The loop model from the same band, code, VCTRL and first error as a transistor run, compared
# edge by edge with that run's trajectory
model_fit() {
    fit=$run_dir/fit.txt
    make_fit "$fit"
}

# model_step RUN [CYCLES]: with CYCLES, the model alone runs on to model_RUN_long.phases
model_step() {
    local name=$1 cycles first vctrl
    cycles=$(($(wc -l <"$run_dir/$name.phases") - 1))
    first=$(awk -F, 'NR == 2 { print $2 }' "$run_dir/$name.phases")
    vctrl=$(average_of "$name" xpll.vctrl "$(calc "$warmup - 1e-9")" "$warmup")
    [ -n "$vctrl" ] || die "no VCTRL at the pump's enable in $name"
    if [ -n "${2:-}" ]; then
        "$model" "$fit" step --channel 3 --band "$band" --code "$code" --vctrl "$vctrl" --error-ps "$first" \
            --cycles "$2" --icp "$pump_code" >"$run_dir/model_${name}_long.phases" || die "the model's long step failed for $name"
        return 0
    fi
    "$model" "$fit" step --channel 3 --band "$band" --code "$code" --vctrl "$vctrl" --error-ps "$first" \
        --cycles "$cycles" --icp "$pump_code" >"$run_dir/model_$name.phases" || die "the model's step failed for $name"
    "$tools/measure" trajectory "$run_dir/model_$name.phases" "$run_dir/$name.phases" "$initial_lag_ps" \
        >"$run_dir/model_$name.diff" || die "no trajectory comparison for $name"
    sed "s/^/model against $name: /" "$run_dir/model_$name.diff" >>"$run_dir/loop.log"
    value_of worst_diff_pct "$run_dir/model_$name.diff"
}

# MAIN
# The fallback's model fit and step are of the 6.4 GHz channel alone
[ "$mode" != fallback ] || [ "$channel" = 3 ] || die "fallback runs channel 3 alone, not channel $channel"
log "loop bench at $corner, mode $mode $step"
preset
pick_code
figure preset_band "$band"
figure preset_code "$code"
figure preset_vctrl_v "$vctrl_lock"
figure kvco_ghz_per_v "$(calc "$preset_kvco / 1e9")"
figure pump_code "$pump_code"

case $mode in
    preset)
        bench_totals
        exit 0
        ;;
    power)
        # The fallback's ten transistor cycles alone, with power over the last four
        stop=$(calc "$warmup + 10.4 * $period")
        settled_run transistor "" "$stop"
        transistor_counts
        figure channel "$channel"
        figure channel_ghz "$channel_ghz"
        figure ratio "$ratio"
        figure transistor_count_min "$count_min"
        figure transistor_count_max "$count_max"
        figure power_mw "$(window_power transistor "$stop" 4)"
        echo "run: transistor at $corner, channel $channel, gives the counts and power_mw; log in $run_dir/loop.log"
        bench_totals
        awk -v lo="$count_min" -v hi="$count_max" -v n="$ratio" 'BEGIN { exit !(lo == n && hi == n) }' \
            || die "counts of $count_min to $count_max per reference cycle, not $ratio, so power_mw is not channel $channel's"
        exit 0
        ;;
    full)
        settled_run full "" "$(calc "$warmup + $settle")"
        check_lock full
        run=full
        locked=$(value_of locked "$run_dir/full.lock")
        power=$(window_power full "$(calc "$warmup + $settle")" "$window_cycles")
        ;;
    fallback)
        # Settling run: transistor detector, pump, filter, bias and regulator around the
        # behavioural oscillator, dividers and gate, fitted above at this corner. Beside it, ten
        # reference cycles on transistors alone from the same start: the count must be 16 in
        # every cycle, VCTRL must fall and the error must shrink. The model fit's block runs go
        # alongside.
        stop=$(calc "$warmup + 10.4 * $period")
        settle_chain() { settled_run settle "ring ilfd tspc gate" "$(calc "$warmup + $settle")"; }
        transistor_chain() { settled_run transistor "" "$stop"; }
        parallel_parts settle_chain transistor_chain fit_decks
        check_lock settle
        settle_locked=$(value_of locked "$run_dir/settle.lock")

        transistor_counts
        first_error=$(awk -F, 'NR == 2 { print $2 }' "$run_dir/transistor.phases")
        last_error=$(awk -F, 'END { print $2 }' "$run_dir/transistor.phases")
        vctrl_start=$(average_of transistor xpll.vctrl "$(calc "$warmup - 1e-9")" "$warmup")
        vctrl_end=$(average_of transistor xpll.vctrl "$(calc "$stop - $period")" "$stop")
        count_ok=$(awk -v lo="$count_min" -v hi="$count_max" -v n="$ratio" 'BEGIN { print (lo == n && hi == n) ? 1 : 0 }')
        sign_ok=$(awk -v a="$vctrl_start" -v b="$vctrl_end" -v e0="$first_error" -v e1="$last_error" \
            'BEGIN { print ((e0 < 0 && b < a) || (e0 > 0 && b > a)) && (e1 * e1 < e0 * e0) ? 1 : 0 }')
        figure transistor_count_min "$count_min"
        figure transistor_count_max "$count_max"
        figure transistor_error_first_ps "$first_error"
        figure transistor_error_last_ps "$last_error"
        figure transistor_vctrl_step_mv "$(calc "($vctrl_end - $vctrl_start) * 1e3")"
        # The ten cycles are the step response, so their ripple carries the correction of the error
        # and is no figure of lock. It is kept beside the lock figure for comparison.
        spur transistor "$(calc "$stop - 2 * $period")" "$stop"
        figure transistor_spur_rejection_db "$(value_of spur_rejection_db "$run_dir/transistor.spur")"
        power=$(window_power transistor "$stop" 4)
        echo "run: transistor at $corner gives the transistor_ figures and power_mw"
        run=settle
        locked=0
        [ "$settle_locked" = 1 ] && [ "$count_ok" = 1 ] && [ "$sign_ok" = 1 ] && locked=1
        log "fallback: settling run locked $settle_locked, transistor count $count_ok, correction sign $sign_ok"

        model_fit
        settle_step=$(model_step settle)
        transistor_step=$(model_step transistor)
        figure step_error_settle_pct "$settle_step"
        figure step_error_transistor_pct "$transistor_step"

        # At the settling run's end the loop still follows the filter zero's slow tail, so the
        # model shows where that run goes: its error over the same window, and after 2000 edges
        model_step settle 2000
        "$tools/measure" settled "$run_dir/model_settle.phases" "$window_cycles" >"$run_dir/model_settle.settled" \
            || die "no window error in the model's step"
        "$tools/measure" settled "$run_dir/model_settle_long.phases" "$window_cycles" >"$run_dir/model_settle_long.settled" \
            || die "no settled error in the model's long step"
        figure model_window_error_ps "$(value_of settled_error_ps "$run_dir/model_settle.settled")"
        figure model_settled_error_ps "$(value_of settled_error_ps "$run_dir/model_settle_long.settled")"
        step_error=$(calc "($settle_step > $transistor_step) ? $settle_step : $transistor_step")
        step_runs="settle and transistor"
        ;;
    bringup)
        case $step in
            1) swapped="ring ilfd tspc" ;;
            2) swapped="ilfd tspc" ;;
            3) swapped="tspc" ;;
            *) die "bring-up step is 1, 2 or 3" ;;
        esac
        settled_run "bringup$step" "$swapped" "$(calc "$warmup + $settle")"
        check_lock "bringup$step"
        run=bringup$step
        locked=$(value_of locked "$run_dir/bringup$step.lock")
        power=$(window_power "bringup$step" "$(calc "$warmup + $settle")" "$window_cycles")
        ;;
    *)
        die "mode is full, fallback, preset, power or bringup"
        ;;
esac

pin_ok=$(awk -v lo="$(value_of phase_error_min_ps "$run_dir/$run.pin")" -v hi="$(value_of phase_error_max_ps "$run_dir/$run.pin")" \
    -v limit="$polarity_ps" 'BEGIN { print (lo >= -limit && hi <= limit) ? 1 : 0 }')
[ "$pin_ok" = 1 ] || locked=0
"$tools/measure" settled "$run_dir/$run.phases" "$window_cycles" >"$run_dir/$run.settled" || die "no settled error in $run"
figure phase_error_max_ps "$(value_of phase_error_max_ps "$run_dir/$run.lock")"
figure phase_error_min_ps "$(value_of phase_error_min_ps "$run_dir/$run.lock")"
figure settled_error_ps "$(value_of settled_error_ps "$run_dir/$run.settled")"
figure drift_ps "$(value_of drift_ps "$run_dir/$run.lock")"
figure count_min "$(value_of count_min "$run_dir/$run.lock")"
figure count_max "$(value_of count_max "$run_dir/$run.lock")"
figure pin_to_div_ps "$(value_of phase_error_last_ps "$run_dir/$run.pin")"
figure polarity_ok "$pin_ok"
figure locked "$locked"
figure power_mw "$power"
echo "run: $run at $corner gives the phase, count, polarity and lock figures; log in $run_dir/loop.log"

# Spur over the lock window
spur_to=$(calc "$warmup + $settle")
spur "$run" "$(calc "$spur_to - $window_cycles * $period")" "$spur_to"
figure spur_rejection_db "$(value_of spur_rejection_db "$run_dir/$run.spur")"
figure vreg_spur_rejection_db "$(value_of spur_rejection_db "$run_dir/$run.vreg_spur")"
figure spur_ripple_uv "$(calc "$(value_of ripple_mv "$run_dir/$run.spur") * 1e3")"
figure vreg_spur_ripple_uv "$(calc "$(value_of ripple_mv "$run_dir/$run.vreg_spur") * 1e3")"
figure ring_slope_ghz_per_v "$(calc "$ring_slope / 1e9")"
echo "run: spur_rejection_db and vreg_spur_rejection_db are estimates from the $run run at $corner, over the" \
    "$(value_of periods "$run_dir/$run.spur") reference periods of the lock window, $(value_of from_s "$run_dir/$run.spur") to $(value_of to_s "$run_dir/$run.spur") s: the ripple at" \
    "400 MHz on VCTRL through Kvco, and on VREG through the ring's slope, as narrowband FM"
if [ "$mode" = fallback ]; then
    echo "run: in the settle run the detector, pump, filter, bias and regulator are transistors and the oscillator" \
        "and dividers behavioural; transistor_spur_rejection_db is the transistor run's last two periods, still in its step response"
fi
if [ -n "${step_error:-}" ]; then
    figure step_error_pct "$step_error"
    echo "run: step_error_pct is the model's step against the $step_runs runs at $corner"
fi
bench_totals
