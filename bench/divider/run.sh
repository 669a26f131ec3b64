#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# The kit-cell scan in bench_setup ends in a grep that fails when the cells use no kit cell.
set +o pipefail
bench_setup divider strobe_ring strobe_restorer strobe_ilfd strobe_tspc
set -o pipefail
here=$root/bench/divider
kit_cells INVx2_ASAP7_75t_R
# A run that stops on a collapsed time step is run again with a tighter charge tolerance. The
# steps collapse now and then above the upper lock edge, where the core quenches.
retry_options=("chgtol=1e-16")
measure=$tools/measure
[ -x "$measure" ] || die "missing $measure; run make tools first"

# SETTINGS
channels=(4.0e9 4.8e9 5.6e9 6.4e9)
moduli=(5 6 7 8)
reference_hz=400e6
count_cycles=64
free_limit=1.75
middle_code=4
middle=${MIDDLE:-lower}       # of an even passing run; the control logic keeps the lower
[ "$middle" = lower ] || [ "$middle" = upper ] || die "MIDDLE is lower or upper"
seeds=${SEEDS:-16}
kvco_share=4.5                # ring gain as a share of f per volt, for the first lock-point step
vmid=$(window vmid)
vdd=$(grep -o 'vdd=[0-9.]*' "$header" | head -n 1 | cut -d= -f2)
[ -n "$vmid" ] && [ -n "$vdd" ] || die "no VMID or vdd"
calc() { awk "BEGIN { print $* }"; }
level=$(calc "$vdd / 2")

# Lock edges as shares of twice the free-running frequency of the same code and VREG, from the
# ILFD bench at each corner (the band and code it keeps for 6.4 GHz, VMID). They place the
# first bracket only, which the edge search moves out when the edge lies beyond it.
case $corner in
    ss) upper_share=1.36 lower_share=0.56 ;;
    ff) upper_share=1.23 lower_share=0.50 ;;
    *) upper_share=1.30 lower_share=0.52 ;;
esac

: >"$run_dir/probes.txt"
: >"$run_dir/edges.txt"
: >"$run_dir/figures.txt"
: >"$run_dir/ranges.txt"
figure() { printf '%s = %s\n' "$1" "$2" | tee -a "$run_dir/figures.txt"; }
note() { echo "$*" | tee -a "$run_dir/figures.txt"; }

# DECKS AND RUNS
bits() { echo "alterparam ${1}0=$(($2 % 2))"; echo "alterparam ${1}1=$(($2 / 2 % 2))"; echo "alterparam ${1}2=$(($2 / 4))"; }
step_for() { awk -v f="$1" 'BEGIN { printf "%.3g\n", 1 / (64 * f) }'; }
ends() { "$measure" ends "$run_dir/$1.raw" "$2" >/dev/null || die "$1 stopped before $2 s"; }

read_value() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1")
    [ -n "$found" ] || die "no $2 in $1"
    echo "$found"
}

run_ring() {
    runs_file=$run_dir/$1.runs
    fill_deck "$here/ring.sp" "$run_dir/$1.sp"
    run_deck "$1"
}

# run_ilfd NAME SEED OUTPUT: seed 0 is the nominal part; OUTPUT is tspc or a clock load
run_ilfd() {
    local name=$1 seed=$2 output=$3 seedline="* nominal devices" mismatch=0 load
    if [ "$seed" != 0 ]; then
        seedline=".option seed=$seed"
        mismatch=1
    fi
    if [ "$output" = tspc ]; then
        load='Xtspc vdd 0 ilfd_out mod0 mod1 div strobe_tspc\nCdetector div 0 {2f*cscale} $ detector input\nCw_div div 0 {cwire_block*cscale}'
    else
        load='Cclock ilfd_out 0 {2f*cscale} $ clock input of strobe_tspc'
    fi
    runs_file=$run_dir/$name.runs
    fill_deck "$here/ilfd.sp" "$run_dir/$name.sp" -e "s|^@SEEDLINE@\$|$seedline|" -e "s|^\.param mismatch=@MISMATCH@\$|.param mismatch=$mismatch|" \
        -e "s|^@OUTPUT@\$|$load|"
    run_deck "$name"
}

transient() {
    local tag=$1 stop=$2 step=$3 nodes=$4 start=${5:-}
    cat <<EOF
reset
save $nodes
tran $step $stop $start
write $run_dir/$tag.raw $nodes
destroy all
EOF
}
ring_nodes="v(ring_out) v(ilfd_out) v(xilfd.out2p) v(xilfd.out2n)"
ilfd_nodes="v(inj) v(ilfd_out) v(xilfd.out2p) v(xilfd.out2n)"

frequency_of() {
    "$measure" freq "$run_dir/$1.raw" "$2" "$level" "$3" "$4" | awk '$1 == "freq_hz" { print $3 }'
}

# LOCK PROBE
# probe TAG SEED FIN BAND CODE VREG [MODULUS]: fin for 1 ns plus 40 input cycles, judged on the
# last 24. The core locks within a few cycles, and just above the upper edge it takes some 20
# cycles to stop, which the first 16 leave out. With a modulus the TSPC follows, the window
# grows to two divided periods and eight input cycles, and the TSPC must count right in it.
# Sets locked, fin_hz and fout_hz.
probe() {
    local tag=$1 seed=$2 fin=$3 band=$4 code=$5 vr=$6 modulus=${7:-} judged=24 stop from output=clock nodes=$ilfd_nodes start=
    if [ -n "$modulus" ]; then
        judged=$((4 * modulus + 8))
        output=tspc
        nodes="$nodes v(div)"
        # With the TSPC in the deck the start point at ss had no solution (channels 1 and 2, at
        # the driver's inner nodes even with gmin steps and shunts), so these runs start with uic
        # from the .ic states, and the TSPC settles within the first 16 cycles.
        start=uic
    fi
    stop=$(calc "1e-9 + (16 + $judged) / $fin")
    from=$(calc "$stop - $judged / $fin")
    {
        echo "alterparam fin=$fin"
        echo "alterparam enable=1"
        echo "alterparam sweep=0"
        echo "alterparam vr=$vr"
        bits b "$band"
        bits c "$code"
        if [ -n "$modulus" ]; then
            echo "alterparam m0=$(((modulus - 5) % 2))"
            echo "alterparam m1=$(((modulus - 5) / 2))"
        fi
        transient "$tag" "$stop" "$(step_for "$fin")" "$nodes" "$start"
    } >"$run_dir/$tag.runs"
    run_ilfd "$tag" "$seed" "$output"
    ends "$tag" "$stop"
    "$measure" ilfd-lock "$run_dir/$tag.raw" inj ilfd_out xilfd.out2p xilfd.out2n "$level" "$from" "$stop" \
        ${modulus:+div "$modulus"} >"$run_dir/$tag.lock" || die "no lock verdict for $tag"
    locked=$(read_value "$run_dir/$tag.lock" locked)
    fin_hz=$(read_value "$run_dir/$tag.lock" input_hz)
    fout_hz=$(read_value "$run_dir/$tag.lock" output_hz)
    echo "$tag $fin_hz $fout_hz $locked" >>"$run_dir/probes.txt"
}

# EDGE SEARCH
# edge_search NAME SEED SIDE EXPECTED WIDTH TOLERANCE BAND CODE VREG: runs what the lock-edge
# tool asks for until it names the edge. Sets edge_hz and edge_method.
edge_search() {
    local name=$1 seed=$2 side=$3 expected=$4 width=$5 tolerance=$6 band=$7 code=$8 vr=$9
    local record=$run_dir/$1.record round answer kind frequency method
    : >"$record"
    for round in $(seq 1 12); do
        answer=$("$measure" lock-edge "$record" "$side" "$expected" "$width" "$tolerance") || die "no answer from the $name edge search"
        read -r kind frequency method _ <<<"$answer"
        if [ "$kind" = edge ]; then
            edge_hz=$frequency
            edge_method=$method
            echo "$name $side: $answer" >>"$run_dir/edges.txt"
            return 0
        fi
        probe "${name}_$round" "$seed" "$frequency" "$band" "$code" "$vr"
        echo "$fin_hz $fout_hz $locked $method" >>"$record"
    done
    die "the $name $side edge did not close in 12 runs"
}

# free_sweep DECK TAG BAND VREG RING_HZ: adds a run to the deck, injection off and the code
# counting up. Each segment settles 0.4 ns and then holds three periods of 0.3 times the ring
# frequency, below code 0 of any band whose centre lies within 30% of half the ring's.
free_sweep() {
    local deck=$1 tag=$2 band=$3 vr=$4 ring=$5 seg stop
    seg=$(calc "0.4e-9 + 3 / (0.3 * $ring)")
    stop=$(calc "1e-9 + 8 * $seg")
    {
        echo "alterparam enable=0"
        echo "alterparam sweep=1"
        echo "alterparam vr=$vr"
        echo "alterparam lead=1n"
        echo "alterparam seg=$seg"
        bits b "$band"
        transient "$tag" "$stop" 3p "$ilfd_nodes"
    } >>"$run_dir/$deck.runs"
    echo "$tag $seg $stop" >>"$run_dir/$deck.segments"
}

# free_frequencies DECK: free_hz_CODE lines of each sweep into TAG.free; a core that stops or a
# restorer that passes the ring clock with injection off fails the bench.
free_frequencies() {
    local tag seg stop windows code
    while read -r tag seg stop; do
        ends "$tag" "$stop"
        windows=()
        for code in 0 1 2 3 4 5 6 7; do
            windows+=("$(calc "1e-9 + $code * $seg + 0.4e-9")" "$(calc "1e-9 + ($code + 1) * $seg")")
        done
        "$measure" ilfd-free "$run_dir/$tag.raw" ilfd_out xilfd.out2p xilfd.out2n "$level" "${windows[@]}" >"$run_dir/$tag.free" \
            || die "$tag does not run free with injection off"
    done <"$run_dir/$1.segments"
}

free_hz() { read_value "$run_dir/$1.free" "free_hz_$2"; }

# Smallest and largest step of one code, as a share of the lower frequency of the two
steps() {
    local tag=$1 code
    for code in 0 1 2 3 4 5 6 7; do free_hz "$tag" "$code"; done | awk '
        NR > 1 { step = 100 * ($1 - last) / last; if (NR == 2 || step < lo) lo = step; if (NR == 2 || step > hi) hi = step }
        { last = $1 }
        END { printf "%.3f %.3f\n", lo, hi }'
}

range_pct() { calc "200 * ($2 - $1) / ($2 + $1)"; }

# RING AT VMID, EVERY BAND
# The ring clocks the ILFD as in the loop, so it carries the ILFD's own inj load. The frequency
# is taken from 1 ns on, after the band plates have settled.
: >"$run_dir/ring_vmid.runs"
for band in 0 1 2 3 4 5 6 7; do
    {
        echo "alterparam vr=$vmid"
        echo "alterparam enable=1"
        echo "alterparam sweep=0"
        bits b "$band"
        bits c "$middle_code"
        transient "ring_vmid_b$band" 3e-9 2p "$ring_nodes"
    } >>"$run_dir/ring_vmid.runs"
done
run_ring ring_vmid
declare -a ring_vmid
for band in 0 1 2 3 4 5 6 7; do
    ends "ring_vmid_b$band" 3e-9
    ring_vmid[band]=$(frequency_of "ring_vmid_b$band" ring_out 1e-9 3e-9)
    [ -n "${ring_vmid[band]}" ] || die "no ring frequency in band $band"
    figure "ring_b${band}_vmid_ghz" "$(calc "${ring_vmid[band]} / 1e9")"
done

# CHANNEL BANDS
# Each channel takes the band that the control logic's search picks on the counts of the ring
# at VMID.
declare -a band_of model_band_of vreg_a vreg_b freq_a freq_b vlock
for index in 0 1 2 3; do
    "$measure" band-search "${channels[index]}" "${ring_vmid[@]}" >"$run_dir/search_ch$index.txt" \
        || die "no band search for channel $index"
    band_of[index]=$(read_value "$run_dir/search_ch$index.txt" band)
    note "channel $index counts bands $(sed -n 's/^path = //p' "$run_dir/search_ch$index.txt")"
    reads=$(sed -n 's/^read_bands = //p' "$run_dir/search_ch$index.txt")
    [ "$reads" = "${band_of[index]}" ] || note "channel $index: a read one count off can give bands $reads"
done

# The band that the logic picks in the loop model on the committed fit of this corner. That fit
# was made at wscale 1 and the corner's own supply, so another wire scale or supply is only noted.
fit=$root/tests/cases/fit_$corner.txt
if [ -f "$fit" ]; then
    model_rtl=$root/build/model/rtl/strobe_model_rtl
    [ -x "$model_rtl" ] || die "missing $model_rtl; run make model-rtl first"
    fit_vdd=$(read_value "$fit" vdd_v)
    /usr/bin/time -f '%U %S' -o "$run_dir/model_lock.cpu" "$model_rtl" "$fit" lock --channel all \
        >"$run_dir/model_lock.txt" 2>"$run_dir/model_lock.err" \
        || note "the model does not lock every channel on $fit, see $run_dir/model_lock.err"
    cpu_total=$(awk -v a="$cpu_total" 'END { printf "%.2f", a + $1 + $2 }' "$run_dir/model_lock.cpu")
    for index in 0 1 2 3; do model_band_of[index]=$(read_value "$run_dir/model_lock.txt" "ch${index}_band"); done
    awk -v a="$fit_vdd" -v b="$vdd" 'BEGIN { exit !(a == b) }' || note "the model's bands come from a fit at vdd $fit_vdd V"
    [ "$wscale" = 1 ] || note "the model's bands come from a fit at wscale 1"
else
    note "no committed fit at corner $corner, so no model band"
fi

# LOCK POINTS
# The lock-point VREG comes from two secant steps on the ring in each channel's band.
for round in a b; do
    : >"$run_dir/ring_lock_$round.runs"
    for index in 0 1 2 3; do
        band=${band_of[index]}
        if [ $round = a ]; then
            vreg_a[index]=$(calc "$vmid + (${channels[index]} - ${ring_vmid[band]}) / ($kvco_share * ${ring_vmid[band]})")
            vr=${vreg_a[index]}
        else
            vreg_b[index]=$(calc "${vreg_a[index]} + (${channels[index]} - ${freq_a[index]}) * (${vreg_a[index]} - $vmid) / (${freq_a[index]} - ${ring_vmid[band]})")
            vr=${vreg_b[index]}
        fi
        {
            echo "alterparam vr=$vr"
            echo "alterparam enable=1"
            echo "alterparam sweep=0"
            bits b "$band"
            bits c "$middle_code"
            transient "ring_lock_${round}_ch$index" 3e-9 2p "$ring_nodes"
        } >>"$run_dir/ring_lock_$round.runs"
    done
    run_ring "ring_lock_$round"
    for index in 0 1 2 3; do
        ends "ring_lock_${round}_ch$index" 3e-9
        value=$(frequency_of "ring_lock_${round}_ch$index" ring_out 1e-9 3e-9)
        [ -n "$value" ] || die "no ring frequency in ring_lock_${round}_ch$index"
        if [ $round = a ]; then freq_a[index]=$value; else freq_b[index]=$value; fi
    done
done
for index in 0 1 2 3; do
    vlock[index]=$(calc "${vreg_b[index]} + (${channels[index]} - ${freq_b[index]}) * (${vreg_b[index]} - ${vreg_a[index]}) / (${freq_b[index]} - ${freq_a[index]})")
    figure "band_ch$index" "${band_of[index]}"
    [ -z "${model_band_of[index]:-}" ] || figure "model_band_ch$index" "${model_band_of[index]}"
    figure "vreg_ch${index}_v" "$(calc "${vlock[index]}")"
    figure "ring_ch${index}_secant_error_pct" "$(calc "100 * (${freq_b[index]} - ${channels[index]}) / ${channels[index]}")"
done

# FREE-RUNNING SWEEPS, INJECTION OFF
# Every band at VMID, and each channel's band at its lock point.
: >"$run_dir/free_vmid.runs"
: >"$run_dir/free_vmid.segments"
for band in 0 1 2 3 4 5 6 7; do free_sweep free_vmid "free_vmid_b$band" "$band" "$vmid" "${ring_vmid[band]}"; done
run_ilfd free_vmid 0 clock
free_frequencies free_vmid
: >"$run_dir/free_lock.runs"
: >"$run_dir/free_lock.segments"
for index in 0 1 2 3; do free_sweep free_lock "free_lock_ch$index" "${band_of[index]}" "${vlock[index]}" "${channels[index]}"; done
run_ilfd free_lock 0 clock
free_frequencies free_lock
: >"$run_dir/steps.txt"
for band in 0 1 2 3 4 5 6 7; do
    spread=$(steps "free_vmid_b$band")
    read -r low high <<<"$spread"
    figure "step_b${band}_vmid_min_pct" "$low"
    figure "step_b${band}_vmid_max_pct" "$high"
    echo "$low $high" >>"$run_dir/steps.txt"
done
for index in 0 1 2 3; do
    spread=$(steps "free_lock_ch$index")
    read -r low high <<<"$spread"
    figure "step_ch${index}_min_pct" "$low"
    figure "step_ch${index}_max_pct" "$high"
    echo "$low $high" >>"$run_dir/steps.txt"
done

# KEPT CODE
# As calibration does it at VMID: the ring clocks the ILFD while the code counts up, each code
# settling 1 ns and then holding six output periods. A code passes when the 64-cycle counts at
# it and both neighbours span at most one count and its count is below 1.75 times the count at
# the middle code with injection off. The middle of the longest passing run is kept.
declare -a kept
declare -A accept_seg
: >"$run_dir/accept.runs"
for band in $(printf '%s\n' "${band_of[@]}" | sort -un); do
    seg=$(calc "1e-9 + 12 / ${ring_vmid[band]}")
    accept_seg[$band]=$seg
    {
        echo "alterparam vr=$vmid"
        echo "alterparam enable=1"
        echo "alterparam sweep=1"
        echo "alterparam lead=1n"
        echo "alterparam seg=$seg"
        bits b "$band"
        transient "accept_b$band" "$(calc "1e-9 + 8 * $seg")" "$(step_for "${ring_vmid[band]}")" "$ring_nodes"
    } >>"$run_dir/accept.runs"
done
run_ring accept
for index in 0 1 2 3; do
    band=${band_of[index]}
    seg=${accept_seg[$band]}
    ends "accept_b$band" "$(calc "1e-9 + 8 * $seg")"
    windows=()
    for code in 0 1 2 3 4 5 6 7; do
        windows+=("$(calc "2e-9 + $code * $seg")" "$(calc "1e-9 + ($code + 1) * $seg")")
    done
    "$measure" ilfd-rate "$run_dir/accept_b$band.raw" ilfd_out "$level" "${windows[@]}" >"$run_dir/accept_b$band.rate" \
        || die "no output rate in accept_b$band"
    outputs=()
    for code in 0 1 2 3 4 5 6 7; do outputs+=("$(read_value "$run_dir/accept_b$band.rate" "rate_hz_$code")"); done
    free=$(free_hz "free_vmid_b$band" "$middle_code")
    "$measure" code-keep "$middle" "$free" "${moduli[index]}" "$reference_hz" "$count_cycles" \
        "$free_limit" "${outputs[@]}" >"$run_dir/accept_ch$index.txt" || die "no code acceptance for channel $index"
    kept[index]=$(read_value "$run_dir/accept_ch$index.txt" kept_code)
    passing=$(awk '$1 ~ /^passes_/ && $3 == 1 { n++ } END { print n + 0 }' "$run_dir/accept_ch$index.txt")
    figure "code_ch$index" "${kept[index]}"
    figure "passing_codes_ch$index" "$passing"
    [ "${kept[index]}" -ge 0 ] || die "cal_fail: no code passes in band $band at VMID for channel $index"
done

# FIVE PERCENT EITHER SIDE
# The lower edge lies near half the channel and runs into a zone where the core locks one to
# one, so it is never searched where a run can confirm the side instead. Near the upper edge a
# seed can drop out at one input and lock again just above it, which the edge search alone would
# step over, so the upper side is confirmed by one run too.
# below_channel NAME SEED BAND CODE VREG FCH: one run 5% below the channel. Sets below (0 or 1)
# and down, the distance in percent to the lower edge when that run does not hold, 0 when a
# hole lies inside a wider range.
below_channel() {
    local name=$1 seed=$2 band=$3 code=$4 vr=$5 fch=$6
    probe "minus5_$name" "$seed" "$(calc "0.95 * $fch")" "$band" "$code" "$vr"
    below=$locked
    down=
    [ "$below" = 1 ] && return 0
    edge_search "low_$name" "$seed" lower "$(calc "0.95 * $fch")" 0.02 0.01 "$band" "$code" "$vr"
    down=$(awk -v f="$fch" -v lo="$edge_hz" 'BEGIN { d = 100 * (f - lo) / f; print d < 5 ? d : 0 }')
    note "lower edge of $name set by $edge_method"
}

# above_channel NAME SEED BAND CODE VREG FCH: one run 5% above the channel. Sets above (0 or 1)
# and up, the distance in percent to the first input above the channel that does not hold when
# that run fails, 0 when the search finds the edge beyond it.
above_channel() {
    local name=$1 seed=$2 band=$3 code=$4 vr=$5 fch=$6
    probe "plus5_$name" "$seed" "$(calc "1.05 * $fch")" "$band" "$code" "$vr"
    above=$locked
    up=
    [ "$above" = 1 ] && return 0
    edge_search "gap_$name" "$seed" upper "$(calc "1.025 * $fch")" 0.02 0.01 "$band" "$code" "$vr"
    up=$(awk -v f="$fch" -v hi="$edge_hz" 'BEGIN { d = 100 * (hi - f) / f; print d < 5 ? d : 0 }')
    note "upper gap of $name set by $edge_method"
}

# side_hold EDGE_HZ FCH: the hold from the searched upper edge and the runs either side, which
# must have set down, up, below and above
side_hold() {
    awk -v f="$2" -v hi="$1" -v down="$down" -v up="$up" 'BEGIN {
        hold = 100 * (hi - f) / f
        if (down != "" && down < hold) hold = down
        if (up != "" && up < hold) hold = up
        print hold
    }'
}

# range_floor NAME CENTRE BAND CODE VREG: the lower end of the lock range, from one run 6%
# inside the expected lower edge, so the range given is a lower bound. Only when that run fails
# is the edge searched, to 2%. Sets floor_hz.
range_floor() {
    local name=$1 centre=$2 band=$3 code=$4 vr=$5 inside
    inside=$(calc "1.06 * $centre * $lower_share")
    probe "floor_$name" 0 "$inside" "$band" "$code" "$vr"
    floor_hz=$inside
    [ "$locked" = 1 ] && return 0
    edge_search "floor_$name" 0 lower "$(calc "$centre * $lower_share")" 0.04 0.02 "$band" "$code" "$vr"
    floor_hz=$edge_hz
    note "lower edge of $name set by $edge_method"
}

# HOLD AT THE LOCK POINT
# The kept code at the lock-point VREG: the channel with the TSPC counting, the upper edge
# bracketed 4% about the expected one and halved to 1%, and one run 5% either side of the channel.
declare -a high_of hold_of
for index in 0 1 2 3; do
    band=${band_of[index]} code=${kept[index]} vr=${vlock[index]} fch=${channels[index]}
    free=$(free_hz "free_lock_ch$index" "$code")
    centre=$(calc "2 * $free")
    probe "channel_ch$index" 0 "$fch" "$band" "$code" "$vr" "${moduli[index]}"
    figure "channel_ch${index}_locked" "$locked"
    figure "channel_ch${index}_div_count" "$(read_value "$run_dir/channel_ch$index.lock" div_count_min)"
    [ "$locked" = 1 ] || die "the kept code $code of band $band does not hold channel $index at $vr V"
    edge_search "high_ch$index" 0 upper "$(calc "$centre * $upper_share")" 0.04 0.01 "$band" "$code" "$vr"
    high_of[index]=$edge_hz
    note "upper edge of channel $index set by $edge_method"
    below_channel "ch$index" 0 "$band" "$code" "$vr" "$fch"
    above_channel "ch$index" 0 "$band" "$code" "$vr" "$fch"
    figure "minus5_ch${index}_locked" "$below"
    figure "plus5_ch${index}_locked" "$above"
    hold_of[index]=$(side_hold "${high_of[index]}" "$fch")
    range_floor "ch$index" "$centre" "$band" "$code" "$vr"
    figure "high_ch${index}_ghz" "$(calc "${high_of[index]} / 1e9")"
    figure "hold_ch${index}_pct" "${hold_of[index]}"
    figure "range_ch${index}_pct" "$(range_pct "$floor_hz" "${high_of[index]}")"
    range_pct "$floor_hz" "${high_of[index]}" >>"$run_dir/ranges.txt"
done

# LOCK RANGE AT VMID, EVERY BAND
# The middle code's upper edge is only bracketed, 4% either side of the expected one, and its
# locked end taken, so with the lower side's floor each range is a lower bound.
for band in 0 1 2 3 4 5 6 7; do
    free=$(free_hz "free_vmid_b$band" "$middle_code")
    centre=$(calc "2 * $free")
    edge_search "high_b$band" 0 upper "$(calc "$centre * $upper_share")" 0.04 0.09 "$band" "$middle_code" "$vmid"
    high=$edge_hz
    note "upper edge of band $band at VMID set by $edge_method"
    range_floor "b$band" "$centre" "$band" "$middle_code" "$vmid"
    figure "range_b${band}_vmid_pct" "$(range_pct "$floor_hz" "$high")"
    range_pct "$floor_hz" "$high" >>"$run_dir/ranges.txt"
done

# SEEDS AT THE WORST CHANNEL
# The kept code over fixed seeds: the channel itself, one run 5% either side of it, and the upper
# edge bracketed 4% about the nominal edge and halved to 1%. A seed that does not hold the
# channel holds nothing.
worst=$(for index in 0 1 2 3; do echo "$index ${hold_of[index]}"; done | awk 'NR == 1 || $2 < best { best = $2; pick = $1 } END { print pick }')
band=${band_of[worst]} code=${kept[worst]} vr=${vlock[worst]} fch=${channels[worst]}
: >"$run_dir/seeds.txt"
for seed in $(seq 1 "$seeds"); do
    probe "channel_seed$seed" "$seed" "$fch" "$band" "$code" "$vr"
    if [ "$locked" != 1 ]; then
        note "seed $seed does not hold channel $worst"
        echo "$seed 0 0" >>"$run_dir/seeds.txt"
        continue
    fi
    below_channel "seed$seed" "$seed" "$band" "$code" "$vr" "$fch"
    above_channel "seed$seed" "$seed" "$band" "$code" "$vr" "$fch"
    [ "$below" = 1 ] || note "seed $seed does not hold 5% below channel $worst"
    [ "$above" = 1 ] || note "seed $seed does not hold 5% above channel $worst"
    edge_search "high_seed$seed" "$seed" upper "${high_of[worst]}" 0.04 0.01 "$band" "$code" "$vr"
    echo "$seed $edge_hz $(side_hold "$edge_hz" "$fch")" >>"$run_dir/seeds.txt"
done
figure worst_channel "$worst"
if [ "$seeds" -gt 0 ]; then
    figure seed_high_min_ghz "$(awk 'NR == 1 || $2 < v { v = $2 } END { print v / 1e9 }' "$run_dir/seeds.txt")"
    figure seed_high_max_ghz "$(awk 'NR == 1 || $2 > v { v = $2 } END { print v / 1e9 }' "$run_dir/seeds.txt")"
    figure seed_hold_pct "$(awk 'NR == 1 || $3 < v { v = $3 } END { print v }' "$run_dir/seeds.txt")"
fi

# ROWS
figure hold_pct "$( { for index in 0 1 2 3; do echo "${hold_of[index]}"; done; awk '{ print $3 }' "$run_dir/seeds.txt"; } \
    | awk 'NR == 1 || $1 < v { v = $1 } END { printf "%.3f\n", v }')"
figure step_min_pct "$(awk 'NR == 1 || $1 < v { v = $1 } END { printf "%.3f\n", v }' "$run_dir/steps.txt")"
figure step_max_pct "$(awk 'NR == 1 || $2 > v { v = $2 } END { printf "%.3f\n", v }' "$run_dir/steps.txt")"
figure range_min_pct "$(awk 'NR == 1 || $1 < v { v = $1 } END { printf "%.3f\n", v }' "$run_dir/ranges.txt")"
figure step_share "$(awk -v step="$(awk 'NR == 1 || $2 > v { v = $2 } END { print v }' "$run_dir/steps.txt")" \
    'NR == 1 || $1 < v { v = $1 } END { printf "%.4f\n", step / v }' "$run_dir/ranges.txt")"
bench_totals | tee -a "$run_dir/figures.txt"
