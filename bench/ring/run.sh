#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup ring strobe_ring strobe_restorer
here=$root/bench/ring
cpu_total=0

# CONTROL WINDOW
window() { awk -v name="$1" '$1 == ".param" { split($2, kv, "="); if (kv[1] == name) print kv[2] }' "$root/ip/strobe_window.inc"; }
vlo=$(window vctrl_lo)
vmid=$(window vmid_nom)
vhi=$(window vctrl_hi)
vregs=$(printf '%s\n' 0.30 0.35 0.40 0.45 0.50 0.55 0.60 "$vlo" "$vmid" "$vhi" | awk '{ printf "%.3f\n", $1 }' | sort -un)

# DECK AND RUN
make_deck() {
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@ROOT@|$root|" \
        -e "/@RUNS@/{r $run_dir/$2.runs" -e "d}" "$here/$1.sp" >"$run_dir/$2.sp"
}

simulate() {
    local name=$1 expected=$2 seconds
    seconds=$( { TIMEFORMAT=%U; time ngspice -b "$run_dir/$name.sp" >"$run_dir/$name.log" 2>&1; } 2>&1 ) \
        || die "ngspice failed on $name.sp, see $run_dir/$name.log"
    if grep -Eq 'Error|ERROR|Fatal|aborted|Timestep too small|out of interval' "$run_dir/$name.log"; then
        die "ngspice reported an error or a missed measure in $name.sp, see $run_dir/$name.log"
    fi
    grep '^point ' "$run_dir/$name.log" | awk -v n="$expected" -v deck="$name" '
        NF != 7 || $4 + 0 <= 0 { bad = 1 }
        { count++ }
        END { if (bad || count != n) { print "bench ring: " deck " gave " count + 0 " of " n " points, or an empty one" > "/dev/stderr"; exit 1 } }
    ' || exit 1
    grep '^point ' "$run_dir/$name.log" | cut -d' ' -f2- >"$run_dir/$name.txt"
    cpu_total=$(awk -v a="$cpu_total" -v b="$seconds" 'BEGIN { print a + b }')
    last_cpu=$seconds
}

# One transient a point, 0.3 ns plus 5 periods of a floor under band 0 at ss, with the frequency
# taken over the last 3 of 4 periods. The vdd current is read from the restorer's PMOS devices,
# because the floating band plates settle for several ns after the start and their charge on vdd,
# which is zero in steady state, would swamp it.
ring_point() {
    awk -v band="$1" -v vreg="$2" 'BEGIN {
        printf "alterparam vr=%s\nalterparam b0=%d\nalterparam b1=%d\nalterparam b2=%d\nreset\n", vreg, band % 2, int(band / 2) % 2, int(band / 4)
        print "save v(ring_out) v(vdd) i(Vreg) @n.xring.xrestore.np1[ids] @n.xring.xrestore.np2[ids]"
        printf "tran 1p %.4g\n", 0.3e-9 + 5 / (9.35e9 * (vreg - 0.2))
        print "let vhalf = v(vdd)[0] / 2"
        print "meas tran rise1 when v(ring_out)=vhalf rise=2 td=0.3n"
        print "meas tran rise4 when v(ring_out)=vhalf rise=5 td=0.3n"
        print "meas tran fall1 when v(ring_out)=vhalf fall=1 td=$&rise1"
        print "meas tran ivreg avg i(Vreg) from=$&rise1 to=$&rise4"
        print "meas tran ipull avg @n.xring.xrestore.np1[ids] from=$&rise1 to=$&rise4"
        print "meas tran idrive avg @n.xring.xrestore.np2[ids] from=$&rise1 to=$&rise4"
        print "let freq = 3 / (rise4 - rise1) / 1e9"
        print "let ivreg_ma = -ivreg * 1e3"
        print "let ivdd_ua = -(ipull + idrive) * 1e6"
        print "let duty = 300 * (fall1 - rise1) / (rise4 - rise1)"
        printf "echo point %d %s $&freq $&ivreg_ma $&ivdd_ua $&duty\n", band, vreg
        print "destroy all"
    }'
}

# TUNING GRID
: >"$run_dir/grid.runs"
points=0
for band in 0 1 2 3 4 5 6 7; do
    for vreg in $vregs; do
        ring_point "$band" "$vreg" >>"$run_dir/grid.runs"
        points=$((points + 1))
    done
done
make_deck ring grid
simulate grid "$points"
cpu_point=$(awk -v a="$last_cpu" -v n="$points" 'BEGIN { printf "%.2f", a / n }')
{
    echo "band,vreg_v,freq_ghz"
    awk '$2 + 0 >= 0.2999 && $2 + 0 <= 0.6001 && int($2 * 1000 + 0.5) % 50 == 0 { printf "%d,%.2f,%.4f\n", $1, $2, $3 }' "$run_dir/grid.txt"
} >"$run_dir/tuning.csv"

# BAND FIGURES
awk -v lo="$vlo" -v hi="$vhi" '
    { f[$1, sprintf("%.3f", $2)] = $3 }
    END {
        l = sprintf("%.3f", lo); h = sprintf("%.3f", hi)
        fmin = 1e9; fmax = 0; worst = 1e9
        for (b = 0; b < 8; b++) {
            if (f[b, l] < fmin) fmin = f[b, l]
            if (f[b, h] > fmax) fmax = f[b, h]
        }
        for (b = 0; b < 7; b++) {
            top = f[b, h] < f[b + 1, h] ? f[b, h] : f[b + 1, h]
            bottom = f[b, l] > f[b + 1, l] ? f[b, l] : f[b + 1, l]
            span = f[b, h] - f[b, l]
            if (f[b + 1, h] - f[b + 1, l] < span) span = f[b + 1, h] - f[b + 1, l]
            share = 100 * (top - bottom) / span
            if (share < worst) worst = share
        }
        printf "fmin_ghz = %.4f\nfmax_ghz = %.4f\noverlap_pct = %.2f\n", fmin, fmax, worst
    }' "$run_dir/grid.txt"

# CHANNELS
# Each channel takes the band whose crossing lies nearest VMID, found on the grid,
# then three runs about that crossing give Kvco, the current and the duty.
awk -v mid="$vmid" '
    { n[$1]++; v[$1, n[$1]] = $2; f[$1, n[$1]] = $3 }
    END {
        split("4.0 4.8 5.6 6.4", target, " ")
        for (c = 1; c <= 4; c++) {
            best = 1e9
            for (b = 0; b < 8; b++)
                for (i = 1; i < n[b]; i++)
                    if (f[b, i] <= target[c] && f[b, i + 1] > target[c]) {
                        x = v[b, i] + (target[c] - f[b, i]) * (v[b, i + 1] - v[b, i]) / (f[b, i + 1] - f[b, i])
                        if ((x - mid) ^ 2 < best) { best = (x - mid) ^ 2; band = b; cross = x }
                    }
            if (best == 1e9) { print "bench ring: no band reaches " target[c] " GHz" > "/dev/stderr"; exit 1 }
            printf "%s %d %.4f\n", target[c], band, cross
        }
    }' "$run_dir/grid.txt" >"$run_dir/channels.txt"

: >"$run_dir/lock.runs"
while read -r target band cross; do
    for step in -0.01 0 0.01; do
        ring_point "$band" "$(awk -v x="$cross" -v s="$step" 'BEGIN { printf "%.4f", x + s }')" >>"$run_dir/lock.runs"
    done
done <"$run_dir/channels.txt"
make_deck ring lock
simulate lock 12

paste -d' ' <(awk '{ for (i = 0; i < 3; i++) print $1 }' "$run_dir/channels.txt") "$run_dir/lock.txt" | awk '
    { row = (NR - 1) % 3; target = $1; band = $2; v[row] = $3; f[row] = $4; ivreg[row] = $5; ivdd[row] = $6; duty[row] = $7 }
    row == 2 {
        kvco = (f[2] - f[0]) / (v[2] - v[0])
        lock = v[1] + (target - f[1]) / kvco
        share = (lock - v[0]) / (v[2] - v[0])
        name = sprintf("%.1f", target); sub(/\./, "g", name)
        printf "band_%s = %d\nvreg_%s_v = %.4f\nkvco_%s_ghz_per_v = %.2f\n", name, band, name, lock, name, kvco
        printf "ivreg_%s_ma = %.3f\nivdd_%s_ua = %.2f\nduty_%s_pct = %.2f\n", name, ivreg[0] + share * (ivreg[2] - ivreg[0]), name, ivdd[0] + share * (ivdd[2] - ivdd[0]), name, duty[1]
    }'

# RESTORER ON A VREG-LEVEL SINE
restorer_point() {
    awk -v freq="$1" -v vreg="$2" 'BEGIN {
        period = 1 / freq
        printf "alterparam vr=%s\nalterparam freq=%s\nreset\n", vreg, freq
        printf "tran 1p %.4g\n", 1e-9 + 4 * period
        print "let vhalf = v(vdd)[0] / 2"
        print "meas tran rise1 when v(out)=vhalf rise=1 td=1n"
        print "meas tran fall1 when v(out)=vhalf fall=1 td=$&rise1"
        print "meas tran rise2 when v(out)=vhalf rise=2 td=1n"
        printf "meas tran low min v(out) from=1n to=%.4g\n", 1e-9 + 4 * period
        printf "meas tran high max v(out) from=1n to=%.4g\n", 1e-9 + 4 * period
        print "let duty = 100 * (fall1 - rise1) / (rise2 - rise1)"
        printf "meas tran ivdd avg i(Vdd) from=1n to=%.4g\n", 1e-9 + 4 * period
        print "let swing = 100 * (high - low) / v(vdd)[0]"
        print "let ivdd_ua = -ivdd * 1e6"
        printf "echo point %s %s $&duty $&swing $&ivdd_ua 0\n", freq, vreg
        print "destroy all"
    }'
}
{
    restorer_point 1.6e9 "$vlo"
    restorer_point 2.0e9 "$vmid"
    restorer_point 6.4e9 "$vmid"
} >"$run_dir/restorer.runs"
make_deck restorer restorer
simulate restorer 3
awk '{ name = sprintf("%.1f", $1 / 1e9); sub(/\./, "g", name)
       printf "restorer_duty_%s_pct = %.2f\nrestorer_swing_%s_pct = %.1f\nrestorer_ivdd_%s_ua = %.2f\n", name, $3, name, $4, name, $5 }' "$run_dir/restorer.txt"

echo "cpu_point_s = $cpu_point"
echo "cpu_s = $cpu_total"
