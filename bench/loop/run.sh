#!/usr/bin/env bash
# Closed loop at 6.4 GHz (channel 3, N = 16) from preset codes and voltages with a 100 ps phase error.
#
#   run.sh full        the whole transistor deck until the error has settled
#   run.sh fallback    settling run with behavioural oscillator and dividers fitted at this corner,
#                      then ten reference cycles on transistors alone, started in lock
#   run.sh preset      only the band and code that the loop would start from
#   run.sh bringup K   the transistor deck with blocks still behavioural: K = 1 ring, ILFD and TSPC;
#                      2 ILFD and TSPC; 3 TSPC
set -euo pipefail
mode=${1:-full}
step=${2:-0}
source "$(dirname "$0")/../lib/common.sh"
bench_setup loop

# SETTINGS
channel_ghz=6.4
ratio=16
modulus_code=3
pump_code=${PUMP_CODE:-4}
period=2.5e-9
warmup=6e-9                   # pump held off while the ring starts and the ILFD locks
settle=${SETTLE_NS:-260}e-9   # after the pump is enabled
window_cycles=16
window_ps=20
drift_ps=2
initial_lag_ps=100            # ref trails div at the detector when the pump is enabled
polarity_ps=60                # div must rise with ref's rising edge at the pin
half=$(awk -v v="$(grep -o 'vdd=[0-9.]*' "$header" | cut -d= -f2)" 'BEGIN { print v / 2 }')
vdd_volts=$(awk -v h="$half" 'BEGIN { print 2 * h }')

log() { printf '%s\n' "$*" >>"$run_dir/loop.log"; }
figure() { printf '%s = %s\n' "$1" "$2"; log "$1 = $2"; }
calc() { awk "BEGIN { print $* }"; }
value_of() { awk -v name="$1" '$1 == name { print $3 }' "$2"; }

# Runs one deck and adds its CPU seconds and time steps to the totals
cpu_total=0
steps_total=0
simulate() {
    local name=$1 stop=$2 started finished points
    started=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
    /usr/bin/time -f '%U %S' -o "$run_dir/$name.time" \
        bash -c 'source "$0"; bench_name=loop; run_ngspice "$1" "$2" "$3" "$4"' \
        "$root/bench/lib/common.sh" "$run_dir/$name.sp" "$run_dir/$name.log" "$run_dir/$name.raw" "$stop"
    points=$("$tools/measure" ends "$run_dir/$name.raw" "$stop" | awk '$1 == "points" { print $3 }')
    local seconds
    seconds=$(awk '{ print $1 + $2 }' "$run_dir/$name.time")
    cpu_total=$(calc "$cpu_total + $seconds")
    steps_total=$((steps_total + points))
    log "run $name: $points time steps, $seconds CPU seconds"
}

# DECK PIECES
deck_head() {
    local title=$1
    cat <<EOF
$title
.include $header
.include $root/ip/strobe_wires.inc
.include $root/ip/strobe_window.inc
.include $root/ip/strobe_devices.inc
.include $cells
EOF
}

# Static controls through 1 kOhm, as from a logic output. Driven straight from ideal sources, the
# tiny gate current of a control pin failed Newton's test at some ref edges and the step collapsed.
drive() {
    local node=$1 value=$2
    echo "v$node ${node}_source 0 $value"
    echo "r$node ${node}_source $node 1k"
}

bits() {
    local prefix=$1 value=$2 width=$3 bit
    for ((bit = 0; bit < width; bit++)); do
        drive "$prefix$bit" "{$(((value >> bit) & 1))*vdd}"
    done
}

controls() {
    local pump_on=$1
    bits band "$band" 3
    bits code "$code" 3
    bits mod "$modulus_code" 2
    bits icp "$pump_code" 4
    bits seg 15 4
    drive hold 0
    drive gate_en "{vdd}"
    drive gate_rst_n "{vdd}"
    if [ "$pump_on" = 1 ]; then
        drive pump_en "pwl(0 0 $warmup 0 $(calc "$warmup + 20e-12") {vdd})"
    else
        drive pump_en 0
    fi
}

# ref through a source impedance with 20 ps edges, first rising edge at $1
reference() {
    echo "vref_source ref_source 0 pulse(0 {vdd} $1 20p 20p $(calc "$period / 2 - 20e-12") $period)"
    echo "rref_source ref_source ref 100"
}

# PRESET BAND AND LOCK VOLTAGE
# The ring on an ideal VREG at VMID in every band, then two points about the lock in the band
# nearest the channel. This is what the band search does with VCTRL held.
ring_deck() {
    local name=$1 band_value=$2 vreg=$3
    {
        deck_head "ring for the loop preset, band $band_value, vreg $vreg"
        echo "vsupply vdd 0 {vdd}"
        echo "vvreg vreg 0 $vreg"
        bits band "$band_value" 3
        echo "xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring"
        echo "cload ring_out 0 {8f*cscale}"
        echo ".options method=trap"
        echo ".save v(ring_out) i(vvreg)"
        echo ".tran 1p 4n 0 1p"
        echo ".end"
    } >"$run_dir/$name.sp"
    simulate "$name" 4e-9
    "$tools/measure" freq "$run_dir/$name.raw" ring_out "$half" 1.5e-9 4e-9 >"$run_dir/$name.freq"
    "$tools/measure" average "$run_dir/$name.raw" "i(vvreg)" 1.5e-9 4e-9 >"$run_dir/$name.current"
    echo "$(value_of freq_hz "$run_dir/$name.freq") $(value_of average "$run_dir/$name.current" | tr -d -)"
}

# The regulator and ring from VCTRL, as in the loop, so the fit carries the regulator's offset and
# the effect of its ripple on the ring. Returns frequency and the ring's share of the supply current.
regulated_ring_deck() {
    local name=$1 vctrl=$2
    {
        deck_head "regulator and ring for the loop preset, band $band, vctrl $vctrl"
        echo "vsupply vdd 0 {vdd}"
        echo "vvctrl vctrl 0 $vctrl"
        bits band "$band" 3
        bits seg 15 4
        echo "xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias"
        echo "rpump_load ibias_pump 0 40k"
        echo "xldo vdd 0 vctrl vreg ibias_amp seg0 seg1 seg2 seg3 strobe_ldo"
        echo "xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring"
        echo "cload ring_out 0 {8f*cscale}"
        echo ".ic v(xring.ring1)=0 v(xring.ring2)=$vctrl v(xring.ring3)=$(calc "$vctrl / 2")"
        echo ".options method=trap"
        echo ".save v(ring_out) v(vreg)"
        echo ".tran 1p 9n 0 1p"
        echo ".end"
    } >"$run_dir/$name.sp"
    simulate "$name" 9e-9
    "$tools/measure" freq "$run_dir/$name.raw" ring_out "$half" 3e-9 9e-9 >"$run_dir/$name.freq"
    "$tools/measure" average "$run_dir/$name.raw" vreg 3e-9 9e-9 >"$run_dir/$name.vreg"
    echo "$(value_of freq_hz "$run_dir/$name.freq") $(value_of average "$run_dir/$name.vreg")"
}

pick_band() {
    local best_error=1e30 candidate frequency error current_a current_b
    for candidate in 0 1 2 3 4 5 6 7; do
        read -r frequency _ < <(ring_deck "ring_band$candidate" "$candidate" 0.45)
        log "band $candidate at VREG 0.45 V: $(calc "$frequency / 1e9") GHz"
        error=$(calc "($frequency - ${channel_ghz}e9)^2")
        if awk -v a="$error" -v b="$best_error" 'BEGIN { exit !(a < b) }'; then
            best_error=$error
            band=$candidate
        fi
    done
    read -r _ current_a < <(ring_deck ring_load_a "$band" 0.42)
    read -r _ current_b < <(ring_deck ring_load_b "$band" 0.48)
    ring_load=$(calc "0.45 / (($current_a + $current_b) / 2)")

    # Secant on VCTRL through the regulator, then a line through the two points nearest the lock
    local vctrl_a=0.43 vctrl_b=0.47 vctrl_c freq_c vreg_unused
    read -r freq_a vreg_unused < <(regulated_ring_deck ring_fit_a "$vctrl_a")
    read -r freq_b vreg_unused < <(regulated_ring_deck ring_fit_b "$vctrl_b")
    vctrl_c=$(calc "$vctrl_a + (${channel_ghz}e9 - $freq_a) * ($vctrl_b - $vctrl_a) / ($freq_b - $freq_a)")
    read -r freq_c vreg_unused < <(regulated_ring_deck ring_fit_c "$vctrl_c")
    if awk -v f="$freq_c" -v target="${channel_ghz}e9" 'BEGIN { exit !(f < target) }'; then
        kvco=$(calc "($freq_b - $freq_c) / ($vctrl_b - $vctrl_c)")
    else
        kvco=$(calc "($freq_c - $freq_a) / ($vctrl_c - $vctrl_a)")
    fi
    vreg_lock=$(calc "$vctrl_c + (${channel_ghz}e9 - $freq_c) / $kvco")
    log "band $band: $freq_a Hz at $vctrl_a V, $freq_c Hz at $vctrl_c V, $freq_b Hz at $vctrl_b V; lock near $vreg_lock V"

    # The behavioural ring takes the local line through the lock, with VREG standing for VCTRL
    model_vreg_a=$(calc "$vreg_lock - 0.02")
    model_vreg_b=$(calc "$vreg_lock + 0.02")
    freq_a_model=$(calc "${channel_ghz}e9 - 0.02 * $kvco")
    freq_b_model=$(calc "${channel_ghz}e9 + 0.02 * $kvco")
}

# PRESET ILFD CODE
# Free-running ILFD at the lock VREG in the chosen band; the code nearest half the channel is kept.
pick_code() {
    local best_error=1e30 candidate frequency error name
    for candidate in 0 1 2 3 4 5 6 7; do
        name=ilfd_code$candidate
        {
            deck_head "free-running ILFD, band $band, code $candidate"
            echo "vsupply vdd 0 {vdd}"
            echo "vvreg vreg 0 $vreg_lock"
            echo "vinj inj 0 0"
            bits band "$band" 3
            bits code "$candidate" 3
            echo "xilfd vdd vreg 0 inj vdd band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd"
            echo "cload ilfd_out 0 {4f*cscale}"
            echo ".ic v(xilfd.out1p)=$vreg_lock v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3"
            echo ".options method=trap"
            echo ".save v(ilfd_out)"
            echo ".tran 1p 6n 0 1p"
            echo ".end"
        } >"$run_dir/$name.sp"
        simulate "$name" 6e-9
        frequency=$("$tools/measure" freq "$run_dir/$name.raw" ilfd_out "$half" 2e-9 6e-9 | awk '$1 == "freq_hz" { print $3 }')
        log "ILFD code $candidate free-running: $(calc "$frequency / 1e9") GHz"
        error=$(calc "($frequency - ${channel_ghz}e9 / 2)^2")
        if awk -v a="$error" -v b="$best_error" 'BEGIN { exit !(a < b) }'; then
            best_error=$error
            code=$candidate
        fi
    done
}

# LOOP DECK
# Blocks named in $1 are swapped for their behavioural models in a copy of the loop top.
loop_top() {
    local top=$1 behavioural=$2 block
    cp "$root/ip/strobe_pll.sp" "$top"
    for block in $behavioural; do
        sed -i -E "s/ strobe_${block}\$/ loop_${block}_model/" "$top"
    done
    sed -i -E "s/ loop_ring_model\$/ loop_ring_model vreg_a=$model_vreg_a freq_a=$freq_a_model vreg_b=$model_vreg_b freq_b=$freq_b_model rload=$ring_load/" "$top"
}

loop_body() {
    local top=$1 ref_start=$2 pump_on=$3
    echo ".include $root/bench/loop/behavioural.sp"
    echo ".include $top"
    echo "vsupply vdd 0 {vdd}"
    reference "$ref_start"
    controls "$pump_on"
    echo "xpll vdd 0 ref ck_out band0 band1 band2 code0 code1 code2 vdd mod0 mod1 icp0 icp1 icp2 icp3"
    echo "+ pump_en hold seg0 seg1 seg2 seg3 gate_en gate_rst_n strobe_pll"
    echo "cload ck_out 0 50f"
    echo ".ic v(xpll.vctrl)=$vreg_lock"
}

# The ring and ILFD nodes start apart, so both run at once instead of from their balance points
ring_start() {
    case " $1 " in
        *" ring "*) ;;
        *) echo ".ic v(xpll.xring.ring1)=0 v(xpll.xring.ring2)=$vreg_lock v(xpll.xring.ring3)=$(calc "$vreg_lock / 2")" ;;
    esac
    case " $1 " in
        *" ilfd "*) ;;
        *) echo ".ic v(xpll.xilfd.out1p)=$vreg_lock v(xpll.xilfd.out1n)=0 v(xpll.xilfd.out2p)=0.1 v(xpll.xilfd.out2n)=0.3" ;;
    esac
}

# Operating point of the analog blocks at the preset VCTRL, taken as the first point of a short
# transient because .ic holds nodes only there. The kit flip-flops of the gate have
# no reliable operating point, and a transient started from one they do find needs some 20
# Newton iterations a step, so the gate is behavioural here and every loop run starts with uic
# from these voltages, the logic from zero.
# A third argument lets the caller take a failed start point: it then returns 1.
start_point() {
    local name=$1 behavioural=$2 may_fail=${3:-} top=$run_dir/strobe_pll_$1.sp
    loop_top "$top" "$behavioural gate"
    {
        deck_head "operating point for the loop, $name"
        loop_body "$top" 1e-9 0
        echo ".ic v(xpll.xfilter.inner)=$vreg_lock"
        ring_start "$behavioural"
        echo "*OPTIONS*"
        echo ".tran 1p 2p"
        echo ".end"
    } >"$run_dir/$name.base"
    # The operating point of the whole loop can hit a singular matrix (the filter's inner node at
    # ss and ff). As in the pump bench, a failed one is retried with a single gmin step, then with
    # a 1 TOhm shunt on every node (0.5 pA at 0.5 V, against nA of leakage on VCTRL). Only this
    # start point takes them; every loop run starts from its voltages with uic and no such option.
    local options served=
    for options in "" "noopiter gminsteps=1" "rshunt=1e12" "noopiter gminsteps=1 rshunt=1e12"; do
        if [ -n "$options" ]; then
            sed "s|^\*OPTIONS\*\$|.options $options|" "$run_dir/$name.base" >"$run_dir/$name.sp"
        else
            sed '/^\*OPTIONS\*$/d' "$run_dir/$name.base" >"$run_dir/$name.sp"
        fi
        if ngspice -b "$run_dir/$name.sp" -r "$run_dir/$name.raw" >"$run_dir/$name.log" 2>&1 \
            && ! grep -Eq '^[[:space:]]*(Error|ERROR|Fatal)|aborted' "$run_dir/$name.log"; then
            served=1
            break
        fi
    done
    if [ -z "$served" ]; then
        [ -n "$may_fail" ] && { log "run $name: no operating point with any option set"; return 1; }
        die "ngspice failed on $name.sp with every option set, see $run_dir/$name.log"
    fi
    log "run $name: operating point with options '${options}'"
    "$tools/measure" ic "$run_dir/$name.raw" xpll.xbias. xpll.xfilter. xpll.xpump. xpll.xldo. \
        xpll.ibias_amp xpll.ibias_pump xpll.vmid xpll.vreg >"$run_dir/$name.ic" || die "no operating point in $name.raw"
}

loop_deck() {
    local name=$1 stop=$2 ref_start=$3 pump_on=$4 behavioural=$5 start=$6 top=$run_dir/strobe_pll_$1.sp
    loop_top "$top" "$behavioural"
    {
        deck_head "nova-strobe loop, $name"
        loop_body "$top" "$ref_start" "$pump_on"
        echo ".include $run_dir/$start.ic"
        ring_start "$behavioural"
        echo ".options method=trap"
        echo ".save v(ref) v(xpll.ref_buf) v(xpll.div) v(ck_out) v(xpll.vctrl) v(xpll.vreg) i(vsupply)"
        echo ".tran 1p $stop 0 1p uic"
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
    [ -n "$enable_div" ] || die "no divided edge after the warm-up in $warm"
    buffer=$("$tools/measure" lock "$run_dir/$warm.raw" ref xpll.ref_buf xpll.ref_buf "$half" 2 1 1000 1000 \
        | awk '$1 == "phase_error_last_ps" { print $3 * 1e-12 }')
    awk -v edge="$enable_div" -v first="$first_div" -v lag="${initial_lag_ps}e-12" -v buffer="$buffer" -v period="$period" \
        'BEGIN { start = edge + lag - buffer; while (start - period > first + 0.5 * lag) start -= period; printf "%.0fe-12\n", start * 1e12 }'
}

# Lock at the detector over the last window, and the polarity at the pin
check_lock() {
    local name=$1
    "$tools/measure" lock "$run_dir/$name.raw" xpll.ref_buf xpll.div ck_out "$half" "$window_cycles" "$ratio" \
        "$window_ps" "$drift_ps" >"$run_dir/$name.lock"
    "$tools/measure" lock "$run_dir/$name.raw" ref xpll.div ck_out "$half" "$window_cycles" "$ratio" \
        "$polarity_ps" 1000 >"$run_dir/$name.pin"
    sed 's/^/detector: /' "$run_dir/$name.lock" >>"$run_dir/loop.log"
    sed 's/^/pin: /' "$run_dir/$name.pin" >>"$run_dir/loop.log"
}

window_power() {
    local name=$1 stop=$2 cycles=${3:-$window_cycles} current
    current=$("$tools/measure" average "$run_dir/$name.raw" "i(vsupply)" "$(calc "$stop - $cycles * $period")" "$stop" \
        | awk '$1 == "average" { print -$3 }')
    calc "$current * $vdd_volts * 1e3"
}

settled_run() {
    local name=$1 behavioural=$2 stop start
    stop=$(calc "$warmup + $settle")
    start_point "${name}_start" "$behavioural"
    loop_deck "${name}_warm" "$(calc "$warmup + 2 * $period")" 1e-9 0 "$behavioural" "${name}_start"
    start=$(aligned_start "${name}_warm")
    log "run $name: ref starts at $start s, pump enabled at $warmup s, stop at $stop s"
    loop_deck "$name" "$stop" "$start" 1 "$behavioural" "${name}_start"
    check_lock "$name"
    power=$(window_power "$name" "$stop")
}

# MAIN
log "loop bench at $corner, mode $mode $step"
pick_band
pick_code
figure preset_band "$band"
figure preset_code "$code"
figure preset_vctrl_v "$vreg_lock"
figure kvco_ghz_per_v "$(calc "$kvco / 1e9")"
figure pump_code "$pump_code"

case $mode in
    preset)
        exit 0
        ;;
    full)
        settled_run full ""
        run=full
        locked=$(value_of locked "$run_dir/full.lock")
        ;;
    fallback)
        # Settling run: transistor detector, pump, filter, bias and regulator around the
        # behavioural oscillator, dividers and gate, fitted above at this corner
        settled_run settle "ring ilfd tspc gate"
        settle_locked=$(value_of locked "$run_dir/settle.lock")

        # Ten reference cycles on transistors alone, started at the lock voltage with div
        # leading by the initial error: the count must be 16 in every cycle, VCTRL must fall
        # and the error must shrink.
        settle=$(calc "10.4 * $period")
        stop=$(calc "$warmup + $settle")
        # At ff no option set gives the whole transistor deck an operating point (a singular
        # matrix at the filter's short switch). The bias, filter, pump and regulator are the same
        # blocks in the settling deck, whose start point then serves; the 6 ns warm-up with the
        # pump off lets the regulator take the transistor ring's load before ref starts.
        if ! start_point transistor_start "" may_fail; then
            cp "$run_dir/settle_start.ic" "$run_dir/transistor_start.ic"
            log "run transistor_start: the settling run's start point serves"
        fi
        loop_deck transistor_warm "$(calc "$warmup + 2 * $period")" 1e-9 0 "" transistor_start
        start=$(aligned_start transistor_warm)
        log "run transistor: ref starts at $start s, pump enabled at $warmup s, stop at $stop s"
        loop_deck transistor "$stop" "$start" 1 "" transistor_start
        "$tools/measure" lock "$run_dir/transistor.raw" xpll.ref_buf xpll.div ck_out "$half" 10 "$ratio" 1000 1000 \
            >"$run_dir/transistor.lock"
        # Its tolerances are opened so that only the counts are judged; its locked line means nothing.
        grep -v '^locked ' "$run_dir/transistor.lock" | sed 's/^/transistor: /' >>"$run_dir/loop.log"
        "$tools/measure" phases "$run_dir/transistor.raw" xpll.ref_buf xpll.div "$half" "$warmup" >"$run_dir/transistor.phases"
        first_error=$(awk -F, 'NR == 2 { print $2 }' "$run_dir/transistor.phases")
        last_error=$(awk -F, 'END { print $2 }' "$run_dir/transistor.phases")
        vctrl_start=$("$tools/measure" average "$run_dir/transistor.raw" xpll.vctrl "$(calc "$warmup - 1e-9")" "$warmup" | awk '$1 == "average" { print $3 }')
        vctrl_end=$("$tools/measure" average "$run_dir/transistor.raw" xpll.vctrl "$(calc "$stop - $period")" "$stop" | awk '$1 == "average" { print $3 }')
        count_ok=$(awk -v lo="$(value_of count_min "$run_dir/transistor.lock")" -v hi="$(value_of count_max "$run_dir/transistor.lock")" \
            -v n="$ratio" 'BEGIN { print (lo == n && hi == n) ? 1 : 0 }')
        sign_ok=$(awk -v a="$vctrl_start" -v b="$vctrl_end" -v e0="$first_error" -v e1="$last_error" \
            'BEGIN { print ((e0 < 0 && b < a) || (e0 > 0 && b > a)) && (e1 * e1 < e0 * e0) ? 1 : 0 }')
        figure transistor_count_min "$(value_of count_min "$run_dir/transistor.lock")"
        figure transistor_count_max "$(value_of count_max "$run_dir/transistor.lock")"
        figure transistor_error_first_ps "$first_error"
        figure transistor_error_last_ps "$last_error"
        figure transistor_vctrl_step_mv "$(calc "($vctrl_end - $vctrl_start) * 1e3")"
        power=$(window_power transistor "$stop" 4)
        echo "run: transistor at $corner gives the transistor_ figures and power_mw"
        run=settle
        locked=0
        [ "$settle_locked" = 1 ] && [ "$count_ok" = 1 ] && [ "$sign_ok" = 1 ] && locked=1
        log "fallback: settling run locked $settle_locked, transistor count $count_ok, correction sign $sign_ok"
        ;;
    bringup)
        case $step in
            1) swapped="ring ilfd tspc" ;;
            2) swapped="ilfd tspc" ;;
            3) swapped="tspc" ;;
            *) die "bring-up step is 1, 2 or 3" ;;
        esac
        settled_run "bringup$step" "$swapped"
        run=bringup$step
        locked=$(value_of locked "$run_dir/bringup$step.lock")
        ;;
    *)
        die "mode is full, fallback or bringup"
        ;;
esac

pin_ok=$(awk -v lo="$(value_of phase_error_min_ps "$run_dir/$run.pin")" -v hi="$(value_of phase_error_max_ps "$run_dir/$run.pin")" \
    -v limit="$polarity_ps" 'BEGIN { print (lo >= -limit && hi <= limit) ? 1 : 0 }')
[ "$pin_ok" = 1 ] || locked=0
figure phase_error_max_ps "$(value_of phase_error_max_ps "$run_dir/$run.lock")"
figure phase_error_min_ps "$(value_of phase_error_min_ps "$run_dir/$run.lock")"
figure drift_ps "$(value_of drift_ps "$run_dir/$run.lock")"
figure count_min "$(value_of count_min "$run_dir/$run.lock")"
figure count_max "$(value_of count_max "$run_dir/$run.lock")"
figure pin_to_div_ps "$(value_of phase_error_last_ps "$run_dir/$run.pin")"
figure polarity_ok "$pin_ok"
figure locked "$locked"
figure power_mw "$power"
figure cpu_s "$cpu_total"
figure timesteps "$steps_total"
echo "run: $run at $corner gives the phase, count and polarity figures; log in $run_dir/loop.log"
