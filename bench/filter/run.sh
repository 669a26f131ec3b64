#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# bench_setup's kit-cell scan returns nonzero for cells that use no kit cell, so errexit is
# held off for that call only; its own checks still exit through die.
bench_setup filter strobe_filter INVx2_ASAP7_75t_R || die "set-up failed"
here=$root/bench/filter
kit_cells INVx2_ASAP7_75t_R

# The figures a deck echoed; measure results, which ngspice prints with wide spacing, stay out
figures_of() { grep -E '^[a-z_][a-z_0-9]* = [-+0-9.eE]+$' "$run_dir/$1.log" || true; }

: >"$run_dir/figures.txt"
for deck in ${FILTER_DECKS:-leakage injection precharge}; do
    fill_deck "$here/$deck.sp" "$run_dir/$deck.sp"
    run_deck "$deck"
    figures_of "$deck" | tee -a "$run_dir/figures.txt"
done
awk '$1 ~ /^leakage_(lo|mid|hi)_na$/ { v = $3 < 0 ? -$3 : $3; if (v >= worst) { worst = v; value = $3 } ; n++ }
     END { if (n != 3) exit 1; printf "leakage_na = %s\n", value }' "$run_dir/figures.txt" || die "leakage.log lacks a window point"

echo "transistors = $(grep -c '^N' "$root/ip/strobe_filter.sp")"
bench_totals
