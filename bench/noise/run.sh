#!/usr/bin/env bash
# Noise spectra for the model on the committed fit of the corner, then the model's jitter.
# bash bench/noise/run.sh linearity adds the ring's kick linearity runs at 6.4 GHz.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan ends in a grep that fails when no cell uses a kit cell.
set +o pipefail
bench_setup noise
set -o pipefail
model=$root/build/model/strobe_model
for program in "$tools/measure" "$model"; do
    [ -x "$program" ] || die "missing $program; run make tools model first"
done

# LOCK POINTS FROM THE COMMITTED FIT
fit=$root/tests/cases/fit_$corner.txt
[ -f "$fit" ] || die "no committed fit $fit; run make fits"
analysis=$run_dir/analysis.out
"$model" "$fit" analysis >"$analysis" || die "the model's analysis failed, see $analysis"
echo "# Noise spectra at $corner for the model's jitter, written by bench/noise/run.sh" >"$run_dir/noise.txt"

# SOURCES
# The circuit noise writes the grid and the temperature first.
source "$root/bench/noise/circuits.sh"
source "$root/bench/noise/oscillators.sh"
circuit_noise
oscillator_noise
[ "${1:-}" = linearity ] && osc_linearity
bench_totals

# JITTER
"$model" "$fit" jitter "$run_dir/noise.txt" >"$run_dir/jitter.out" || die "the model's jitter estimate failed, see $run_dir/jitter.out"
cat "$run_dir/jitter.out"
