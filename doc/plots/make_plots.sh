#!/usr/bin/env bash
# Draws the committed plots from bench results. First run make bench-ring CORNER=tt, make loop
# CORNER=tt (the settle and transistor runs) and make loop MODE=full CORNER=tt (the full run).
# The phase-noise plot is drawn only when asked for (noise), after make model and make
# bench-model CORNER=ss.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/tools/measure
out=$root/doc/plots
work=$root/build/plots
mkdir -p "$work"

# ARGUMENT: ring, loop, both (ring and loop, the default) or noise
which=${1:-both}
case $which in ring | loop | both | noise) ;; *) echo "make_plots: draw ring, loop, both or noise" >&2; exit 1 ;; esac

# RING TUNING CURVES
if [ "$which" = ring ] || [ "$which" = both ]; then
# RING_TUNING and RING_RUN take the tuning file of another run of the ring bench at tt and its name.
tuning=${RING_TUNING:-$root/build/bench/ring/tt/tuning.csv}
ring_run=${RING_RUN:-make bench-ring CORNER=tt}
[ -s "$tuning" ] || { echo "make_plots: no $tuning; run make bench-ring CORNER=tt" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$out/ring_tuning_tt.png"
set datafile separator ","
set title "Ring tuning at tt, schematic ($ring_run)" noenhanced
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
if [ "$which" = loop ] || [ "$which" = both ]; then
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
# PHASE NOISE AT 6.4 GHZ, SS
# The model bench's noise and fit files by default. The noise driver's run names its own with
# NOISE_FILE, NOISE_FIT and NOISE_RUN, and NOISE_PLOT moves the picture (for a trial drawing).
if [ "$which" = noise ]; then
model=$root/build/model/strobe_model
noise_file=${NOISE_FILE:-$root/build/bench/model/ss/noise.txt}
noise_fit=${NOISE_FIT:-$root/build/bench/model/ss/fit.txt}
noise_run=${NOISE_RUN:-make bench-model CORNER=ss}
noise_plot=${NOISE_PLOT:-$out/phase_noise_ss.png}
[ -x "$model" ] || { echo "make_plots: no $model; run make model" >&2; exit 1; }
for file in "$noise_file" "$noise_fit"; do
    [ -s "$file" ] || { echo "make_plots: no $file; run make bench-model CORNER=ss" >&2; exit 1; }
done
spectrum=$work/phase_noise_ss.csv
"$model" "$noise_fit" spectrum "$noise_file" --channel 3 >"$spectrum" || { echo "make_plots: the model's spectrum failed" >&2; exit 1; }
jitter=$("$model" "$noise_fit" jitter "$noise_file" | awk '$1 == "ch3_jitter_ps" { printf "%.2f", $3 }')
[ -n "$jitter" ] || { echo "make_plots: the model printed no ch3_jitter_ps" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 760,520 font ",10"
set output "$noise_plot"
set datafile separator ","
set title "Phase noise at 6.4 GHz, ss, model (estimate, BSIM-CMG default noise parameters)\n$noise_run: $jitter ps rms from 1 to 200 MHz" noenhanced
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xrange [1e6:2e8]
set format x "10^{%T}"
set grid
set key outside right top
names = "ring ILFD TSPC detector pump VREG resistor buffer reference"
colours = "#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #17becf"
plot for [column=2:10] "$spectrum" using 1:column skip 1 with lines linewidth 1.5 linecolor rgb word(colours, column - 1) \
         title word(names, column - 1), \
     "$spectrum" using 1:11 skip 1 with lines linewidth 3 linecolor "black" title "total"
PLOT
fi

echo "plots written to $out"
