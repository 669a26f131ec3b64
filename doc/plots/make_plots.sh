#!/usr/bin/env bash
# Draws the committed plots from bench results: make bench-ring and make loop at tt come first.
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
raw=$root/build/bench/loop/tt/$run.raw
[ -s "$raw" ] || { echo "make_plots: no $raw; run make loop CORNER=tt" >&2; exit 1; }
"$measure" sample "$raw" xpll.vctrl 1e-9 >"$work/vctrl.csv"
"$measure" phases "$raw" xpll.ref_buf xpll.div 0.35 12e-9 >"$work/phase.csv"
gnuplot <<PLOT
set terminal pngcairo size 720,560 font ",10"
set output "$out/lock_transient_tt.png"
set datafile separator ","
set multiplot layout 2,1 title "Loop at 6.4 GHz, tt, schematic ($run run of the loop bench)"
set grid
set ylabel "VCTRL (V)"
unset xlabel
plot "$work/vctrl.csv" using (\$1 * 1e9):2 skip 1 with lines notitle
set ylabel "phase error (ps)"
set xlabel "time (ns)"
set yrange [-130:40]
plot "$work/phase.csv" using (\$1 * 1e9):2 skip 1 with linespoints pointtype 7 pointsize 0.4 notitle
unset multiplot
PLOT
echo "plots written to $out"
