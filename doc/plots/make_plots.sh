#!/usr/bin/env bash
# Draws the committed plots from bench results. First run make bench-ring CORNER=tt, make loop
# CORNER=tt (the settle and transistor runs) and make loop MODE=full CORNER=tt (the full run).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/tools/measure
out=$root/doc/plots
work=$root/build/plots
mkdir -p "$work"

# ARGUMENT: ring, loop or both (the default)
which=${1:-both}
case $which in ring | loop | both) ;; *) echo "make_plots: draw ring, loop or both" >&2; exit 1 ;; esac

# RING TUNING CURVES
if [ "$which" != loop ]; then
tuning=$root/build/bench/ring/tt/tuning.csv
[ -s "$tuning" ] || { echo "make_plots: no $tuning; run make bench-ring CORNER=tt" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$out/ring_tuning_tt.png"
set datafile separator ","
set title "Ring tuning at tt, schematic (make bench-ring CORNER=tt)"
set xlabel "VCTRL (V), applied as VREG; the regulator holds VREG within 1.6 mV of VCTRL (make bench-ldo)"
set ylabel "frequency (GHz)"
set key left top
set grid
set arrow from 0.35, graph 0 to 0.35, graph 1 nohead dashtype 2
set arrow from 0.55, graph 0 to 0.55, graph 1 nohead dashtype 2
plot for [band=0:7] "$tuning" using (\$1 == band ? \$2 : 1/0):3 skip 1 with linespoints title sprintf("band %d", band)
PLOT
fi

# LOCK TRANSIENT
# The loop runs at tt named in LOOP_RUNS, from LOOP_DIR, with the model's step beside each run
# that has one. make loop CORNER=tt leaves settle and transistor, and make loop MODE=full
# CORNER=tt leaves full.
if [ "$which" != ring ]; then
loop_dir=${LOOP_DIR:-$root/build/bench/loop/tt}
runs=${LOOP_RUNS:-settle transistor full}
vplot= pplot=
for run in $runs; do
    raw=$loop_dir/$run.raw
    [ -s "$raw" ] || { echo "make_plots: no $raw; run make loop CORNER=tt (MODE=full for the full run)" >&2; exit 1; }
    "$measure" sample "$raw" xpll.vctrl 1e-9 >"$work/vctrl_$run.csv"
    "$measure" phases "$raw" xpll.ref_buf xpll.div 0.35 6e-9 >"$work/phase_$run.csv"
    case $run in
        settle) label="settling run (behavioural oscillator and dividers)" ;;
        transistor) label="ten cycles on transistors" ;;
        full) label="whole transistor deck" ;;
        *) label="$run run" ;;
    esac
    vplot="$vplot${vplot:+, }\"$work/vctrl_$run.csv\" using (\$1 * 1e9):(\$2 * 1e3) skip 1 with lines title \"$label\""
    pplot="$pplot${pplot:+, }\"$work/phase_$run.csv\" using (\$1 * 1e9):2 skip 1 with linespoints pointtype 7 pointsize 0.3 title \"$label\""
    # The model's step starts at its own time, so its first edge is put on the run's first edge.
    model=$loop_dir/model_$run.phases
    if [ -s "$model" ]; then
        shift_s=$(awk -F, 'FNR == 2 { if (NR == FNR) run = $1; else print run - $1 }' "$work/phase_$run.csv" "$model")
        pplot="$pplot, \"$model\" using ((\$1 + $shift_s) * 1e9):2 skip 1 with lines dashtype 2 title \"model, from the $run run's start\""
    fi
done
gnuplot <<PLOT
set terminal pngcairo size 760,600 font ",10"
set output "$out/lock_transient_tt.png"
set datafile separator ","
set multiplot layout 2,1 title "Loop at 6.4 GHz, tt, schematic: 100 ps step at the pump's enable (6 ns)"
set grid
set key right bottom
set ylabel "VCTRL (mV)"
unset xlabel
plot $vplot
set ylabel "phase error at the detector (ps)"
set xlabel "time (ns)"
set yrange [-130:40]
plot $pplot
unset multiplot
PLOT
fi
echo "plots written to $out"
