#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# The kit-cell scan in bench_setup ends in a grep that fails when the cells use no kit cell.
set +o pipefail
bench_setup ilfd strobe_ilfd strobe_restorer strobe_ring
set -o pipefail
here=$root/bench/ilfd
kit_cells INVx2_ASAP7_75t_R
# A run that stops on a collapsed time step is run again with a tighter charge tolerance. The
# steps collapse now and then above the upper lock edge, where the core quenches.
retry_options=("chgtol=1e-16")
measure=$tools/measure
[ -x "$measure" ] || die "missing $measure; run make tools first"
: >"$run_dir/probes.txt"

# SETTINGS
# CHANNEL picks the output channel (0 to 3). BAND, CODE and VREG, when given, replace the band
# found from the free-running sweep, the code kept at VMID and the lock-point VREG (VMID).
# FKEEP (GHz) is the ring frequency at VMID in that band, which the code search injects; it
# defaults to the channel frequency.
channel=${CHANNEL:-3}
fchannel=$(awk -v c="$channel" 'BEGIN { split("4.0 4.8 5.6 6.4", f, " "); print f[c + 1] }')
[ -n "$fchannel" ] || die "no channel $channel"
vmid=$(window vmid)
vdd=$(awk '$2 ~ /^vdd=/ { sub(/vdd=/, "", $2); print $2 }' "$header")
middle_code=4
middle=${MIDDLE:-lower}
[ "$middle" = lower ] || [ "$middle" = upper ] || die "MIDDLE is lower or upper"
calc() { awk "BEGIN { print $* }"; }
level=$(calc "$vdd / 2")
bits() { echo "alterparam ${1}0=$(($2 % 2))"; echo "alterparam ${1}1=$(($2 / 2 % 2))"; echo "alterparam ${1}2=$(($2 / 4))"; }

# Lock edges as shares of twice the free-running frequency, band 5, code 3, VMID, tt (this
# bench). They only place the first bracket, which the edge search moves out when it misses.
upper_share=1.30
lower_share=0.52

# RUNS
run() {
    runs_file=$run_dir/$1.runs
    fill_deck "$here/ilfd.sp" "$run_dir/$1.sp"
    run_deck "$1"
}

# One transient into TAG.raw
transient() {
    local tag=$1 stop=$2 step=$3
    cat <<EOF
reset
save v(ilfd_out) v(inj) v(xilfd.out2p) v(xilfd.out2n) i(Vreg) i(Vdd)
tran $step $stop
write $run_dir/$tag.raw v(ilfd_out) v(inj) v(xilfd.out2p) v(xilfd.out2n) i(Vreg) i(Vdd)
destroy all
EOF
}

ends() { "$measure" ends "$run_dir/$1.raw" "$2" >/dev/null || die "$1 stopped before $2 s"; }

# read_value FILE KEY: one "key = value" line that a tool printed, which must be there
read_value() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1")
    [ -n "$found" ] || die "no $2 in $1"
    echo "$found"
}

# A time step of 1/64 of the input period
step_for() { awk -v f="$1" 'BEGIN { printf "%.3g\n", 1 / (64 * f) }'; }

# LOCK PROBE
# Injects fin at the given band, code and VREG for 1 ns plus 40 input cycles and judges the last
# 24. The core locks within a few cycles, and just above the upper edge it takes some 20 cycles
# to stop, which the first 16 cycles leave out. Sets locked, fin_hz and fout_hz.
probe() {
    local tag=$1 fin=$2 band=$3 code=$4 vr=$5 stop from
    stop=$(calc "1e-9 + 40 / $fin")
    from=$(calc "$stop - 24 / $fin")
    {
        echo "alterparam fin=$fin"
        echo "alterparam drive=1"
        echo "alterparam enable=1"
        echo "alterparam sweep=0"
        echo "alterparam vr=$vr"
        bits b "$band"
        bits c "$code"
        transient "$tag" "$stop" "$(step_for "$fin")"
    } >"$run_dir/$tag.runs"
    run "$tag"
    ends "$tag" "$stop"
    "$measure" ilfd-lock "$run_dir/$tag.raw" inj ilfd_out xilfd.out2p xilfd.out2n "$level" "$from" "$stop" \
        >"$run_dir/$tag.lock" || die "no lock verdict for $tag"
    locked=$(read_value "$run_dir/$tag.lock" locked)
    fin_hz=$(read_value "$run_dir/$tag.lock" input_hz)
    fout_hz=$(read_value "$run_dir/$tag.lock" output_hz)
    echo "$tag $fin_hz $fout_hz $locked" >>"$run_dir/probes.txt"
}

# EDGE SEARCH
# Runs what the lock-edge tool asks for until it names the edge. Sets edge_hz and edge_method.
edge_search() {
    local name=$1 side=$2 expected=$3 band=$4 code=$5 vr=$6 record=$run_dir/$1.record round answer kind frequency method
    : >"$record"
    for round in $(seq 1 12); do
        answer=$("$measure" lock-edge "$record" "$side" "$expected" 0.04 0.01) || die "no answer from the $name edge search"
        read -r kind frequency method _ <<<"$answer"
        if [ "$kind" = edge ]; then
            edge_hz=$frequency
            edge_method=$method
            echo "$name: $answer" >>"$run_dir/edges.txt"
            return 0
        fi
        probe "${name}_$round" "$frequency" "$band" "$code" "$vr"
        echo "$fin_hz $fout_hz $locked $method" >>"$record"
    done
    die "the $name edge did not close in 12 runs"
}

# FREE-RUNNING SWEEP, INJECTION OFF
# The code counts up from 0 to 7 in each band. The slowest setting (band 0, code 0) sets the
# segment, so that each holds 0.4 ns of settling and at least three periods.
{
    echo "alterparam drive=1"
    echo "alterparam enable=0"
    echo "alterparam sweep=0"
    echo "alterparam vr=$vmid"
    bits b 0
    bits c 0
    transient slowest 4e-9 2.5p
} >"$run_dir/slowest.runs"
run slowest
ends slowest 4e-9
fslow=$("$measure" ilfd-free "$run_dir/slowest.raw" ilfd_out xilfd.out2p xilfd.out2n "$level" 1e-9 4e-9 \
    | awk '$1 == "free_hz_0" { print $3 }')
[ -n "$fslow" ] || die "no free-running frequency in slowest"
seg=$(calc "0.4e-9 + 3.6 / $fslow")
lead=1e-9
settle=0.4e-9
stop=$(calc "$lead + 8 * $seg")
windows() {
    local from=$1 code
    for code in 0 1 2 3 4 5 6 7; do printf '%s %s ' "$(calc "$lead + $code * $seg + $from")" "$(calc "$lead + ($code + 1) * $seg")"; done
}
: >"$run_dir/free.runs"
for band in 0 1 2 3 4 5 6 7; do
    {
        echo "alterparam drive=1"
        echo "alterparam enable=0"
        echo "alterparam sweep=1"
        echo "alterparam vr=$vmid"
        echo "alterparam lead=$lead"
        echo "alterparam seg=$seg"
        bits b "$band"
        transient "free_b$band" "$stop" 2.5p
    } >>"$run_dir/free.runs"
done
run free
cpu_free_band=$(calc "$last_cpu / 8")
: >"$run_dir/free.txt"
for band in 0 1 2 3 4 5 6 7; do
    ends "free_b$band" "$stop"
    # shellcheck disable=SC2046
    "$measure" ilfd-free "$run_dir/free_b$band.raw" ilfd_out xilfd.out2p xilfd.out2n "$level" $(windows "$settle") \
        >"$run_dir/free_b$band.free" || die "band $band does not run free with injection off"
    for code in 0 1 2 3 4 5 6 7; do
        echo "$band $code $(read_value "$run_dir/free_b$band.free" "free_hz_$code")" >>"$run_dir/free.txt"
    done
done

# STEP FIGURES
# The step is the move of one code as a share of the lower frequency of the two.
{
    echo "band,code,freq_ghz"
    awk '{ printf "%d,%d,%.4f\n", $1, $2, $3 / 1e9 }' "$run_dir/free.txt"
} >"$run_dir/free.csv"
awk -v middle="$middle_code" '
    { f[$1, $2] = $3 / 1e9 }
    END {
        lo = 1e9; hi = -1e9
        for (b = 0; b < 8; b++) {
            for (c = 0; c < 7; c++) {
                step = 100 * (f[b, c + 1] - f[b, c]) / f[b, c]
                if (step < lo) lo = step
                if (step > hi) hi = step
            }
            printf "free_b%d_code0_ghz = %.4f\nfree_b%d_code%d_ghz = %.4f\nfree_b%d_code7_ghz = %.4f\n", b, f[b, 0], b, middle, f[b, middle], b, f[b, 7]
        }
        printf "step_pct_min = %.2f\nstep_pct_max = %.2f\n", lo, hi
    }' "$run_dir/free.txt"

# INJECTION ON AT EVERY CODE
# In each band the code counts up with the ring clock at three multiples of the middle code's
# free-running frequency: 2 (every code divides), 2.6 (above most codes' upper edges) and 3.2
# (near division by four). Each output is given as a share of that free-running frequency,
# which calibration counts with injection off and against which it refuses a count at 1.75 times
# or more. Each segment settles for 1 ns after its step.
seg_on=$(calc "$seg + 0.6e-9")
stop_on=$(calc "$lead + 8 * $seg_on")
points="centre:2 above:2.6 far:3.2"
: >"$run_dir/on.runs"
for band in 0 1 2 3 4 5 6 7; do
    free_middle=$(awk -v b="$band" -v c="$middle_code" '$1 == b && $2 == c { print $3 }' "$run_dir/free.txt")
    for point in $points; do
        fin=$(calc "${point#*:} * $free_middle")
        {
            echo "alterparam fin=$fin"
            echo "alterparam drive=1"
            echo "alterparam enable=1"
            echo "alterparam sweep=1"
            echo "alterparam vr=$vmid"
            echo "alterparam lead=$lead"
            echo "alterparam seg=$seg_on"
            bits b "$band"
            transient "on_${point%%:*}_b$band" "$stop_on" "$(step_for "$fin")"
        } >>"$run_dir/on.runs"
    done
done
run on
: >"$run_dir/on.txt"
for band in 0 1 2 3 4 5 6 7; do
    free_middle=$(awk -v b="$band" -v c="$middle_code" '$1 == b && $2 == c { print $3 }' "$run_dir/free.txt")
    for point in $points; do
        point=${point%%:*}
        ends "on_${point}_b$band" "$stop_on"
        windows=()
        for code in 0 1 2 3 4 5 6 7; do
            windows+=("$(calc "$lead + $code * $seg_on + 1e-9")" "$(calc "$lead + ($code + 1) * $seg_on")")
        done
        "$measure" ilfd-rate "$run_dir/on_${point}_b$band.raw" ilfd_out "$level" "${windows[@]}" >"$run_dir/on_${point}_b$band.rate" \
            || die "no output rate in on_${point}_b$band"
        for code in 0 1 2 3 4 5 6 7; do
            frequency=$(read_value "$run_dir/on_${point}_b$band.rate" "rate_hz_$code")
            echo "$point $band $code $frequency $(calc "$frequency / $free_middle")" >>"$run_dir/on.txt"
        done
    done
done
# A share of 1.75 or more is what calibration refuses. Below that, division by two gives the
# input over twice the free-running frequency and division by four half that, and a frozen
# output (a stopped core before the restorer passes the input) reads 0.
awk '
    { n[$1]++; if (n[$1] == 1 || $5 < lo[$1]) lo[$1] = $5; if (n[$1] == 1 || $5 > hi[$1]) hi[$1] = $5; if ($5 >= 1.75) refused[$1]++; if ($4 == 0) frozen[$1]++ }
    END {
        split("centre above far", order, " ")
        for (i = 1; i <= 3; i++) {
            p = order[i]
            printf "share_%s_min = %.3f\nshare_%s_max = %.3f\n", p, lo[p], p, hi[p]
            printf "refused_%s_codes = %d\nfrozen_%s_codes = %d\n", p, refused[p], p, frozen[p]
        }
    }' "$run_dir/on.txt"

# CHANNEL BAND
# Without BAND, the channel takes the band whose centre (the mean of codes 3 and 4) lies
# nearest half the channel frequency.
band=${BAND:-$(awk -v half="$(calc "$fchannel * 1e9 / 2")" '
    $2 == 3 || $2 == 4 { centre[$1] += $3 / 2 }
    END { best = 1e30; for (b = 0; b < 8; b++) { d = (centre[b] - half) ^ 2; if (d < best) { best = d; pick = b } }; print pick }
' "$run_dir/free.txt")}
vlock=${VREG:-$vmid}

# KEPT CODE
# As in calibration: every code is tried at VMID with FKEEP injected, and the middle of the
# longest run of locked codes is kept, the lower middle of an even run unless MIDDLE=upper.
if [ -n "${CODE:-}" ]; then
    code=$CODE
else
    : >"$run_dir/codes.txt"
    for c in 0 1 2 3 4 5 6 7; do
        probe "keep_c$c" "${FKEEP:-$fchannel}e9" "$band" "$c" "$vmid"
        echo "$c $locked" >>"$run_dir/codes.txt"
    done
    code=$(awk -v upper="$([ "$middle" = upper ] && echo 1 || echo 0)" '
        { ok[$1] = $2 }
        END {
            best = 0
            for (c = 0; c < 8; c++) {
                if (!ok[c]) { run = 0; continue }
                run++
                if (run > best) { best = run; top = c }
            }
            if (!best) exit 1
            print top - best + 1 + int((best - 1 + upper) / 2)
        }' "$run_dir/codes.txt") || die "no code locks at ${FKEEP:-$fchannel} GHz in band $band"
fi

# LOCK RANGE
# Above the upper edge the core stops and the restorer passes the input through, and below the
# lower edge the core runs irregularly. The search says whether the two-run estimate or halving
# set each edge.
{
    echo "alterparam drive=1"
    echo "alterparam enable=0"
    echo "alterparam sweep=0"
    echo "alterparam vr=$vlock"
    bits b "$band"
    bits c "$code"
    transient centre 5e-9 2.5p
} >"$run_dir/centre.runs"
run centre
ends centre 5e-9
fcentre=$("$measure" ilfd-free "$run_dir/centre.raw" ilfd_out xilfd.out2p xilfd.out2n "$level" 2e-9 5e-9 \
    | awk '$1 == "free_hz_0" { print $3 }')
[ -n "$fcentre" ] || die "no free-running frequency at the channel's band and code"

probe channel "${fchannel}e9" "$band" "$code" "$vlock"
[ "$locked" = 1 ] || die "code $code of band $band does not hold the channel at $vlock V"
cpu_probe=$last_cpu
channel_stop=$(calc "1e-9 + 40 / ${fchannel}e9")
channel_from=$(calc "$channel_stop - 24 / ${fchannel}e9")
ivreg=$("$measure" average "$run_dir/channel.raw" "i(vreg)" "$channel_from" "$channel_stop" | awk '$1 == "average" { print -$3 * 1e6 }')
ivdd=$("$measure" average "$run_dir/channel.raw" "i(vdd)" "$channel_from" "$channel_stop" | awk '$1 == "average" { print -$3 * 1e6 }')
: >"$run_dir/edges.txt"
edge_search low lower "$(calc "2 * $fcentre * $lower_share")" "$band" "$code" "$vlock"
low=$edge_hz low_method=$edge_method
edge_search high upper "$(calc "2 * $fcentre * $upper_share")" "$band" "$code" "$vlock"
high=$edge_hz high_method=$edge_method

# FIGURES
# The lock range is given as a share of its centre, the currents and power in lock at the channel.
awk -v band="$band" -v code="$code" -v vr="$vlock" -v fc="$fchannel" -v free="$fcentre" -v low="$low" -v high="$high" \
    -v ivreg="$ivreg" -v ivdd="$ivdd" -v vdd="$vdd" 'BEGIN {
    printf "channel_band = %d\nchannel_code = %d\nchannel_vreg_v = %.4f\n", band, code, vr
    printf "free_ghz = %.4f\n", free / 1e9
    printf "lock_low_ghz = %.4f\nlock_high_ghz = %.4f\n", low / 1e9, high / 1e9
    printf "lock_range_pct = %.2f\n", 200 * (high - low) / (high + low)
    printf "hold_pct = %.2f\n", 100 * ((fc * 1e9 - low) < (high - fc * 1e9) ? (fc * 1e9 - low) : (high - fc * 1e9)) / (fc * 1e9)
    printf "ivreg_ua = %.2f\nivdd_ua = %.2f\n", ivreg, ivdd
    printf "power_uw = %.2f\n", ivreg * vr + ivdd * vdd
}'
echo "lower edge set by $low_method, upper edge by $high_method"

# TRACKING OVER VREG
# At the channel's band and code, the ring and the ILFD share one VREG with injection off, so one
# run gives the ring frequency and the ILFD's free-running frequency. The upper lock edge at each
# point is then searched with the kit driver, and set against both. The share of the ring is the
# hold that a channel locked at that VREG would have.
track_points="0.35 0.40 0.45 0.50 0.55"
: >"$run_dir/track.runs"
for vr in $track_points; do
    {
        echo "alterparam vr=$vr"
        bits b "$band"
        bits c "$code"
        echo "reset"
        echo "save v(ring_out) v(ilfd_out) v(xilfd.out2p) v(xilfd.out2n)"
        echo "tran 2p 5n"
        echo "write $run_dir/track_$vr.raw v(ring_out) v(ilfd_out) v(xilfd.out2p) v(xilfd.out2n)"
        echo "destroy all"
    } >>"$run_dir/track.runs"
done
runs_file=$run_dir/track.runs
fill_deck "$here/track.sp" "$run_dir/track.sp"
run_deck track
for vr in $track_points; do
    ends "track_$vr" 5e-9
    ring_hz=$("$measure" freq "$run_dir/track_$vr.raw" ring_out "$level" 2e-9 5e-9 | awk '$1 == "freq_hz" { print $3 }')
    [ -n "$ring_hz" ] || die "no ring frequency at VREG $vr"
    "$measure" ilfd-free "$run_dir/track_$vr.raw" ilfd_out xilfd.out2p xilfd.out2n "$level" 2e-9 5e-9 >"$run_dir/track_$vr.free" \
        || die "the ILFD does not run free at VREG $vr"
    free_hz=$(read_value "$run_dir/track_$vr.free" free_hz_0)
    edge_search "track_$vr" upper "$(calc "2 * $free_hz * $upper_share")" "$band" "$code" "$vr"
    awk -v vr="$vr" -v ring="$ring_hz" -v free="$free_hz" -v edge="$edge_hz" 'BEGIN {
        tag = sprintf("track_%03d", vr * 1000 + 0.5)
        printf "%s_ring_ghz = %.4f\n%s_free_ghz = %.4f\n", tag, ring / 1e9, tag, free / 1e9
        printf "%s_ratio = %.4f\n", tag, ring / (2 * free)
        printf "%s_upper_share = %.4f\n", tag, edge / (2 * free)
        printf "%s_ring_hold_pct = %.2f\n", tag, 100 * (edge / ring - 1)
    }'
done
echo "cpu_probe_s = $cpu_probe"
echo "cpu_free_band_s = $cpu_free_band"
bench_totals
