#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
bench_setup tspc strobe_tspc
here=$root/bench/tspc
measure=$tools/measure
[ -x "$measure" ] || die "missing $measure; run make tools first"
kit_cells INVx2_ASAP7_75t_R

# SWEEP LIMITS
# Each run holds 3.2 GHz for the count check, then sweeps up by 1.2% a cycle or down by 15% a
# cycle and holds the end frequency for one more div period.
fnom=3.2
ftop=16
fbottom=0.5

# RUNS
: >"$run_dir/sweeps.list"
for mod in 0 1 2 3; do
    n=$((mod + 5))
    for dir in up down; do
        name=m${n}_$dir
        if [ "$dir" = up ]; then
            limits=("$ftop" 1.012)
        else
            limits=("$fbottom" 1.15)
        fi
        "$measure" sweep-stimulus "$run_dir/$name.stim" "$fnom" "${limits[@]}" $((5 * n + 6)) $((n + 2)) \
            >"$run_dir/$name.stimulus.log" || die "no sweep for $name"
        stop=$(value_in "$name.stimulus" stop_s)
        settle=$(value_in "$name.stimulus" settle_s)
        fill_deck "$here/divider.sp" "$run_dir/$name.sp" -e "s|@NAME@|$name|g" -e "s|@STOP@|$stop|" \
            -e "s|@M0@|$((mod % 2))|" -e "s|@M1@|$((mod / 2))|"
        run_deck "$name"
        if [ "$name" = m8_up ]; then cpu_run=$last_cpu; fi
        echo "$n $dir $fnom $settle $run_dir/$name.raw" >>"$run_dir/sweeps.list"
    done
done

# FIGURES
"$measure" tspc "$run_dir/sweeps.list" >"$run_dir/figures.txt" || die "no divider figures"
cat "$run_dir/figures.txt"
"$measure" transistors "$cells" strobe_tspc || die "no strobe_tspc in $cells"
echo "cpu_run_s = $cpu_run"
bench_totals
