#!/usr/bin/env bash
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
: >"$run_dir/noise.txt"

# SOURCES
source "$root/bench/noise/circuits.sh"
circuit_noise
if [ -f "$root/bench/noise/oscillators.sh" ]; then
    source "$root/bench/noise/oscillators.sh"
fi
if declare -F oscillator_noise >/dev/null; then
    oscillator_noise
else
    echo "# bench/noise/oscillators.sh defines no oscillator_noise, so the ring and ILFD keys are missing and the jitter command will fail"
fi

bench_totals

# JITTER
"$model" "$fit" jitter "$run_dir/noise.txt" >"$run_dir/jitter.out" || die "the model's jitter estimate failed, see $run_dir/jitter.out"
cat "$run_dir/jitter.out"
