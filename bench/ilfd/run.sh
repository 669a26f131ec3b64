#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# The kit-cell scan in bench_setup ends in a grep that fails when the cells use no kit cell.
set +o pipefail
bench_setup ilfd strobe_ilfd strobe_restorer
set -o pipefail
here=$root/bench/ilfd
bash "$root/bench/lib/kitcells.sh" INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R >"$run_dir/kit.sp"
cpu_total=0
runs_total=0
: >"$run_dir/probes.txt"

# SETTINGS
# CHANNEL picks the output channel (0 to 3). BAND, CODE and VREG, when given, replace the band
# found from the free-running sweep, the code kept at VMID and the lock-point VREG (VMID).
# FKEEP (GHz) is the ring frequency at VMID in that band, which the code search injects; it
# defaults to the channel frequency.
channel=${CHANNEL:-3}
fchannel=$(awk -v c="$channel" 'BEGIN { split("4.0 4.8 5.6 6.4", f, " "); print f[c + 1] }')
[ -n "$fchannel" ] || die "no channel $channel"
vmid=$(awk '$1 == ".param" { split($2, kv, "="); if (kv[1] == "vmid_nom") print kv[2] }' "$root/ip/strobe_window.inc")
vdd=$(awk '$2 ~ /^vdd=/ { sub(/vdd=/, "", $2); print $2 }' "$header")
calc() { awk "BEGIN { print $* }"; }
bits() { echo "alterparam ${1}0=$(($2 % 2))"; echo "alterparam ${1}1=$(($2 / 2 % 2))"; echo "alterparam ${1}2=$(($2 / 4))"; }

# DECK AND RUN
simulate() {
    local name=$1 seconds
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" -e "s|@KIT@|$run_dir/kit.sp|" \
        -e "/@RUNS@/{r $run_dir/$name.runs" -e "d}" "$here/ilfd.sp" >"$run_dir/$name.sp"
    seconds=$( { TIMEFORMAT=%U; time ngspice -b "$run_dir/$name.sp" >"$run_dir/$name.log" 2>&1; } 2>&1 ) \
        || die "ngspice failed on $name.sp, see $run_dir/$name.log"
    if grep -Eq 'Error|ERROR|Fatal|aborted|Timestep too small|failed' "$run_dir/$name.log"; then
        die "ngspice reported an error or a missed measure in $name.sp, see $run_dir/$name.log"
    fi
    cpu_total=$(calc "$cpu_total + $seconds")
    runs_total=$((runs_total + $(grep -c '^tran ' "$run_dir/$name.runs")))
    last_cpu=$seconds
}

# One transient, written to TAG.txt, with the mean supply currents from t_from on echoed as
# "current TAG IVREG_UA IVDD_UA".
transient() {
    local tag=$1 stop=$2 from=$3
    cat <<EOF
reset
save v(ilfd_out) v(inj) v(xilfd.out2p) v(xilfd.out2n) i(Vreg) i(Vdd)
tran 1p $stop
wrdata $run_dir/$tag.txt v(ilfd_out) v(inj) v(xilfd.out2p) v(xilfd.out2n)
meas tran ivreg avg i(Vreg) from=$from to=$stop
meas tran ivdd avg i(Vdd) from=$from to=$stop
let ivreg_ua = -ivreg * 1e6
let ivdd_ua = -ivdd * 1e6
echo current $tag \$&ivreg_ua \$&ivdd_ua
destroy all
EOF
}

# checks that a data file reached its stop time
reached() {
    awk -v stop="$2" 'END { if ($1 < 0.999 * stop) exit 1 }' "$run_dir/$1.txt" \
        || die "$1 stopped before $2 s"
}

# LOCK PROBE
# Injects fin into the given band and code at vr for 2 ns plus 48 input cycles, and judges the
# last 32 input cycles. Sets locked, fout (GHz), ratio (fin/fout) and drift (input periods).
probe() {
    local tag=$1 fin=$2 band=$3 code=$4 vr=$5 stop t0
    stop=$(calc "2e-9 + 48 / $fin")
    t0=$(calc "$stop - 32 / $fin")
    {
        echo "alterparam fin=$fin"
        echo "alterparam drive=1"
        echo "alterparam sweep=0"
        echo "alterparam vr=$vr"
        bits b "$band"
        bits c "$code"
        transient "$tag" "$stop" "$t0"
    } >"$run_dir/$tag.runs"
    simulate "$tag"
    reached "$tag" "$stop"
    awk -v mode=lock -v level="$(calc "$vdd / 2")" -v t0="$t0" -v tol=0.03 -f "$here/edges.awk" "$run_dir/$tag.txt" \
        >"$run_dir/$tag.lock" || die "no edges to judge in $tag"
    read -r _ locked fout ratio drift _ <"$run_dir/$tag.lock"
    echo "$tag $fin $locked $fout $ratio $drift" >>"$run_dir/probes.txt"
}

# FREE-RUNNING SWEEP
# Inj is held low. The slowest setting (band 0, code 0) sets the code segment, so that every
# segment holds 0.4 ns of settling and at least three periods.
{
    echo "alterparam drive=0"
    echo "alterparam sweep=0"
    echo "alterparam vr=$vmid"
    bits b 0
    bits c 0
    transient slowest 4e-9 1e-9
} >"$run_dir/slowest.runs"
simulate slowest
reached slowest 4e-9
fslow=$(awk -v mode=free -v level="$(calc "$vdd / 2")" -v lead=-1e-9 -v seg=5e-9 -v settle=2e-9 -v codes=1 -f "$here/edges.awk" \
    "$run_dir/slowest.txt" | awk '$2 == 0 { print $3 }')
seg=$(calc "0.4e-9 + 3.6 / ($fslow * 1e9)")
lead=1e-9
settle=0.4e-9
stop=$(calc "$lead + 8 * $seg")
: >"$run_dir/free.runs"
for band in 0 1 2 3 4 5 6 7; do
    {
        echo "alterparam drive=0"
        echo "alterparam sweep=1"
        echo "alterparam vr=$vmid"
        echo "alterparam lead=$lead"
        echo "alterparam seg=$seg"
        bits b "$band"
        transient "free_b$band" "$stop" "$lead"
    } >>"$run_dir/free.runs"
done
simulate free
cpu_free_band=$(calc "$last_cpu / 8")
: >"$run_dir/free.txt"
for band in 0 1 2 3 4 5 6 7; do
    reached "free_b$band" "$stop"
    awk -v mode=free -v level="$(calc "$vdd / 2")" -v lead="$lead" -v seg="$seg" -v settle="$settle" \
        -f "$here/edges.awk" "$run_dir/free_b$band.txt" | awk -v b=$band '{ print b, $2, $3 }' >>"$run_dir/free.txt"
done

# STEP FIGURES
# The step is the move of one code as a share of the lower frequency of the two.
{
    echo "band,code,freq_ghz"
    awk '{ printf "%d,%d,%.4f\n", $1, $2, $3 }' "$run_dir/free.txt"
} >"$run_dir/free.csv"
awk '
    { f[$1, $2] = $3 }
    END {
        lo = 1e9; hi = -1e9
        for (b = 0; b < 8; b++) {
            for (c = 0; c < 7; c++) {
                step = 100 * (f[b, c + 1] - f[b, c]) / f[b, c]
                if (step < lo) lo = step
                if (step > hi) hi = step
            }
            printf "free_b%d_code0_ghz = %.4f\nfree_b%d_code7_ghz = %.4f\n", b, f[b, 0], b, f[b, 7]
        }
        printf "step_pct_min = %.2f\nstep_pct_max = %.2f\n", lo, hi
    }' "$run_dir/free.txt"

# CHANNEL BAND
# Without BAND, the channel takes the band whose centre (the mean of codes 3 and 4) lies
# nearest half the channel frequency.
band=${BAND:-$(awk -v half="$(calc "$fchannel / 2")" '
    $2 == 3 || $2 == 4 { centre[$1] += $3 / 2 }
    END { best = 1e9; for (b = 0; b < 8; b++) { d = (centre[b] - half) ^ 2; if (d < best) { best = d; pick = b } }; print pick }
' "$run_dir/free.txt")}
vlock=${VREG:-$vmid}

# KEPT CODE
# As in calibration: every code is tried at VMID with FKEEP injected, and the
# middle of the longest run of locked codes is kept (the lower middle when the run is even).
if [ -n "${CODE:-}" ]; then
    code=$CODE
else
    : >"$run_dir/codes.txt"
    for c in 0 1 2 3 4 5 6 7; do
        probe "keep_c$c" "${FKEEP:-$fchannel}e9" "$band" "$c" "$vmid"
        echo "$c $locked" >>"$run_dir/codes.txt"
    done
    code=$(awk '
        { ok[$1] = $2 }
        END {
            best = 0
            for (c = 0; c < 8; c++) {
                if (!ok[c]) { run = 0; continue }
                run++
                if (run > best) { best = run; top = c }
            }
            if (!best) exit 1
            print top - best + 1 + int((best - 1) / 2)
        }' "$run_dir/codes.txt") || die "no code locks at ${FKEEP:-$fchannel} GHz in band $band"
fi

# LOCK RANGE
# Two unlocked runs on each side place the edge where fin/fout, extrapolated on a straight line,
# reaches 2 (the locking-range paper, section IV, equations 10 and 11). That estimate is run, and
# the gap between the nearest locked and unlocked runs is then halved until it is under 1%.
# Above the upper edge the core stops, because the switch holds the injected pair equal and the
# ring rests in a common-mode state, and far below the lower edge it follows the input one to one.
# Neither gives a usable fin/fout, so the gap is then halved from the start.
{
    echo "alterparam drive=0"
    echo "alterparam sweep=0"
    echo "alterparam vr=$vlock"
    bits b "$band"
    bits c "$code"
    transient centre 5e-9 2e-9
} >"$run_dir/centre.runs"
simulate centre
reached centre 5e-9
fcentre=$(awk -v mode=free -v level="$(calc "$vdd / 2")" -v lead=-2e-9 -v seg=7e-9 -v settle=4e-9 -v codes=1 -f "$here/edges.awk" \
    "$run_dir/centre.txt" | awk '$2 == 0 { print $3 * 1e9 }')

# Sets edge_found to the locked frequency of the final pair.
edge() {
    local side=$1 sign near far i f1 f2 r1 r2 l1 l2 good bad estimate= try
    sign=$([ "$side" = low ] && echo -1 || echo 1)
    good=${fchannel}e9
    i=0
    for near in 0.16 0.30 0.45 0.60 0.72; do
        i=$((i + 1))
        far=$(calc "$near + 0.08")
        f1=$(calc "2 * $fcentre * (1 + $sign * $near)")
        f2=$(calc "2 * $fcentre * (1 + $sign * $far)")
        probe "${side}_near$i" "$f1" "$band" "$code" "$vlock"
        l1=$locked r1=$ratio
        [ "$l1" = 1 ] && { good=$f1; continue; }
        probe "${side}_far$i" "$f2" "$band" "$code" "$vlock"
        l2=$locked r2=$ratio
        [ "$l2" = 0 ] && break
        good=$f2
    done
    [ "$l1" = 0 ] && [ "$l2" = 0 ] || die "the $side edge lies beyond the probed range"
    bad=$f1
    if awk -v a="$r1" -v b="$r2" 'BEGIN { exit !(a > 1.2 && b > 1.2 && (a - b) ^ 2 > 1e-6) }'; then
        estimate=$(calc "$f1 + (2 - $r1) * ($f1 - $f2) / ($r1 - $r2)")
        echo "estimate $side $estimate from $f1 $r1 $f2 $r2" >>"$run_dir/edges.txt"
    else
        echo "no estimate $side from $f1 ($r1) and $f2 ($r2)" >>"$run_dir/edges.txt"
    fi
    i=0
    while awk -v g="$good" -v b="$bad" 'BEGIN { exit !((g > b ? g / b : b / g) > 1.01) }'; do
        i=$((i + 1))
        [ "$i" -le 10 ] || die "the $side edge did not close"
        try=$(awk -v e="${estimate:-0}" -v g="$good" -v b="$bad" 'BEGIN {
            lo = g < b ? g : b; hi = g < b ? b : g
            print (e > lo && e < hi) ? e : sqrt(g * b) }')
        estimate=
        probe "${side}_edge$i" "$try" "$band" "$code" "$vlock"
        if [ "$locked" = 1 ]; then good=$try; else bad=$try; fi
        echo "pair $side $good $bad" >>"$run_dir/edges.txt"
    done
    edge_found=$good
}
probe channel "${fchannel}e9" "$band" "$code" "$vlock"
[ "$locked" = 1 ] || die "code $code of band $band does not hold the channel at $vlock V"
cpu_run=$last_cpu
read -r ivreg ivdd < <(awk '$1 == "current" && $2 == "channel" { print $3, $4 }' "$run_dir/channel.log")
: >"$run_dir/edges.txt"
edge low
low=$edge_found
edge high
high=$edge_found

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
echo "cpu_probe_s = $cpu_run"
echo "cpu_free_band_s = $cpu_free_band"
echo "runs = $runs_total"
echo "cpu_s = $cpu_total"
