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
[ -x "$model" ] || die "missing $model; run make model first"
fit=$root/tests/cases/fit_$corner.txt
[ -f "$fit" ] || die "no committed fit $fit; make fits writes it"

# LOCK POINTS
analysis=$run_dir/analysis.out
"$model" "$fit" analysis >"$analysis" || die "the model's analysis failed, see $analysis"
temperature=$(awk '$1 == ".temp" { print $2 }' "$header")
[ -n "$temperature" ] || die "the corner header sets no temperature"
{
    echo "# Noise spectra at $corner for the model's jitter, written by bench/noise/run.sh"
    echo "noise_frequency_hz = 1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8"
    echo "noise_temp_c = $temperature"
} >"$run_dir/noise.txt"

# SOURCES
source "$root/bench/noise/oscillators.sh"
oscillator_noise
[ "${1:-}" = linearity ] && osc_linearity
circuits=$root/bench/noise/circuits.sh
if [ -f "$circuits" ]; then
    source "$circuits"
    circuit_noise
fi
bench_totals

# JITTER
[ -f "$circuits" ] || die "no $circuits, so the noise file lacks the circuit keys and the model's jitter is not run"
"$model" "$fit" jitter "$run_dir/noise.txt" >"$run_dir/jitter.out" || die "the model's jitter failed, see $run_dir/jitter.out"
cat "$run_dir/jitter.out"
