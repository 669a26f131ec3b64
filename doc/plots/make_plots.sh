#!/usr/bin/env bash
# Draws the committed plots from bench results. First run make bench-ring CORNER=tt, make loop
# CORNER=tt (the settle run) and make loop MODE=full CORNER=tt SETTLE_NS=460 (the full run).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/tools/measure
out=$root/doc/plots
work=$root/build/plots
mkdir -p "$work"
run=${LOOP_RUN:-full}

# RING TUNING CURVES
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

# LOCK TRANSIENT
# One curve for each loop run named in LOOP_RUNS (make loop CORNER=tt leaves settle, and
# make loop MODE=full CORNER=tt leaves full).
runs=${LOOP_RUNS:-settle full}
vplot= pplot=
for run in $runs; do
    raw=$root/build/bench/loop/tt/$run.raw
    [ -s "$raw" ] || { echo "make_plots: no $raw; run make loop CORNER=tt (MODE=full for the full run)" >&2; exit 1; }
    "$measure" sample "$raw" xpll.vctrl 1e-9 >"$work/vctrl_$run.csv"
    "$measure" phases "$raw" xpll.ref_buf xpll.div 0.35 6e-9 >"$work/phase_$run.csv"
    case $run in
        settle) label="fallback settling run (behavioural oscillator and dividers)" ;;
        full) label="full run (whole transistor deck)" ;;
        *) label="$run run" ;;
    esac
    vplot="$vplot${vplot:+, }\"$work/vctrl_$run.csv\" using (\$1 * 1e9):2 skip 1 with lines title \"$label\""
    pplot="$pplot${pplot:+, }\"$work/phase_$run.csv\" using (\$1 * 1e9):2 skip 1 with linespoints pointtype 7 pointsize 0.3 title \"$label\""
done
gnuplot <<PLOT
set terminal pngcairo size 760,600 font ",10"
set output "$out/lock_transient_tt.png"
set datafile separator ","
set multiplot layout 2,1 title "Loop at 6.4 GHz, tt, schematic: 100 ps step at the pump's enable (6 ns)"
set grid
set key right bottom
set ylabel "VCTRL (V)"
unset xlabel
plot $vplot
set ylabel "phase error at the detector (ps)"
set xlabel "time (ns)"
set yrange [-130:40]
plot $pplot
unset multiplot
PLOT
echo "plots written to $out"
