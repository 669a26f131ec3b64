#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib/common.sh"
# pairs: the edge pairs and the held state. pullin: the detector's mean current with div off
# frequency, on transistors and on the model's detector.
mode=${1:-pairs}
case $mode in
    pairs | pullin) ;;
    *) echo "pfd: no mode '$mode' (pairs or pullin)" >&2; exit 2 ;;
esac
bench_setup pfd strobe_bias strobe_pfd strobe_pump strobe_tspc
here=$root/bench/pfd
source "$root/bench/model/charge.sh"
kit_cells INVx2_ASAP7_75t_R
# A failed operating point is retried with a single gmin step and then with a 0.1 nS shunt on
# every node, which moves no result here.
retry_options=("noopiter gminsteps=1" "rshunt=1e10" "noopiter gminsteps=1 rshunt=1e10")
period=2.5e-9
read -r -a icp_codes <<<"$(icp_reset_codes)"
calc() { awk "BEGIN { printf \"%.12g\\n\", $* }"; }
bits() {
    local prefix=$1 value=$2 count=$3 bit
    for ((bit = 0; bit < count; bit++)); do echo "alterparam $prefix$bit=$(((value >> bit) & 1))"; done
}

# case_deck NAME CODE MODULUS REF_FIRST CLOCK_FIRST CLOCK_PERIOD STOP: cases.sp with one transient,
# as NAME.sp. A first edge later than the run holds that input still. Each case is a deck of its
# own, since a run that follows others in one deck can stop on a time step that it passes alone.
case_vectors="v(ref_buf) v(div) v(up) v(dn) i(vsense)"
case_deck() {
    local name=$1 code=$2 modulus=$3 ref_first=$4 clock_first=$5 clock_period=$6 stop=$7
    runs_file=$run_dir/$name.runs
    {
        bits i "$code" 4
        bits m $((modulus - 5)) 2
        printf '%s\n' "alterparam ref_first=$ref_first" "alterparam clock_first=$clock_first" "alterparam clock_period=$clock_period" \
            reset "save $case_vectors" "tran 1p $stop 0 10p" "write $run_dir/$name.raw $case_vectors"
    } >"$runs_file"
    fill_deck "$here/cases.sp" "$run_dir/$name.sp"
    runs_file=
}

# case_edges NAME SIGNAL: rising edges of SIGNAL at half the supply, one a line, in NAME_SIGNAL.edges
case_edges() {
    "$tools/measure" edges "$run_dir/$1.raw" "v($2)" "$half" rising >"$run_dir/$1_$2.edges" || die "no $2 edges in $1"
}

# nth_edge NAME SIGNAL K: the K-th rising edge, counted from 0
nth_edge() {
    local edge
    edge=$(sed -n "$(($3 + 1))p" "$run_dir/$1_$2.edges")
    [ -n "$edge" ] || die "$1 has fewer than $(($3 + 1)) $2 edges"
    echo "$edge"
}

mean_current() {
    "$tools/measure" average "$run_dir/$1.raw" "i(vsense)" "$2" "$3" | awk '$1 == "average" { print 1e6 * $3 }'
}

if [ "$mode" = pullin ]; then
    source "$here/pullin.sh"
    exit 0
fi

# EDGE PAIRS
# Each point is its own deck.
points=("zero 0" "lead20 20p" "lag20 -20p" "lead5 5p" "lag5 -5p" "lead2 2p" "lag2 -2p")
names=()
for point in "${points[@]}"; do
    set -- $point
    fill_deck "$here/pfd.sp" "$run_dir/$1.sp" -e "s|@OFFSET@|$2|" -e "s|@NAME@|$1|"
    names+=("$1")
done
run_in_turn() {
    local name
    for name in "$@"; do run_deck "$name"; done
}

# HELD STATE
# Code 8 and modulus 8. div is held still while ref runs for the up side, and ref while div runs at
# 400 MHz for the down side. The window is four whole cycles from the third edge.
case_deck hold_up 8 8 200p 1 312.5p 19n
case_deck hold_down 8 8 1 200p 312.5p 19n

parallel_parts "run_in_turn zero lead5 lag5 lead2" "run_in_turn lead20 lag20 lag2" "run_in_turn hold_up hold_down"
for name in "${names[@]}"; do value_in "$name" end_v >/dev/null; done

# FIGURES
# A pulse is its time above half the supply, so one that never gets there reads 0 ps. up and dn
# trail upb and dnb by one light stage by design, so every skew is negative.
supply=$(value_in zero supply_v)
half=$(awk -v v="$supply" 'BEGIN { print v / 2 }')
width_of() {
    "$tools/measure" width "$run_dir/$1.raw" "$2" "$half" 0 400e-12 | awk '$1 == "width_s" { print $3 }'
}
skew_of() {
    "$tools/measure" delay "$run_dir/zero.raw" "$1" "$2" "$3" "$4" "$half" 0 400e-12 | awk '$1 == "delay_s" { print -$3 }'
}
arguments=()
for name in zero lead20 lag20 lead2 lag2; do
    for side in up dn; do
        width=$(width_of "$name" "v($side)")
        [ -n "$width" ] || die "no width of $side in $name"
        arguments+=(-v "${name}_${side}_ps=$width")
    done
done
for side in up dn; do
    rise=$(skew_of "v(${side}b)" falling "v($side)" rising)
    fall=$(skew_of "v(${side}b)" rising "v($side)" falling)
    [ -n "$rise" ] && [ -n "$fall" ] || die "no skew of $side against ${side}b in zero"
    arguments+=(-v "zero_${side}_skew_rise=$rise" -v "zero_${side}_skew_fall=$fall")
done
awk "${arguments[@]}" '
    BEGIN {
        printf "reset_ps = %.2f\n", 0.5e12 * (zero_up_ps + zero_dn_ps)
        printf "up_lead20_ps = %.2f\ndn_lead20_ps = %.2f\n", 1e12 * lead20_up_ps, 1e12 * lead20_dn_ps
        printf "up_lag20_ps = %.2f\ndn_lag20_ps = %.2f\n", 1e12 * lag20_up_ps, 1e12 * lag20_dn_ps
        # Width difference over offset near zero; 1 means no dead zone.
        printf "deadzone_gain = %.3f\n", ((lead2_up_ps - lead2_dn_ps) - (lag2_up_ps - lag2_dn_ps)) / 4e-12
        printf "difference_lead2_ps = %.2f\ndifference_lag2_ps = %.2f\n", 1e12 * (lead2_up_ps - lead2_dn_ps), 1e12 * (lag2_up_ps - lag2_dn_ps)
        printf "up_skew_rise_ps = %.2f\nup_skew_fall_ps = %.2f\n", 1e12 * zero_up_skew_rise, 1e12 * zero_up_skew_fall
        printf "dn_skew_rise_ps = %.2f\ndn_skew_fall_ps = %.2f\n", 1e12 * zero_dn_skew_rise, 1e12 * zero_dn_skew_fall
    }'

# OUTPUT PEAKS
: >"$run_dir/peaks.out"
for name in zero lead5 lag5; do
    detector_peaks "$run_dir/$name.raw" "$name" "$supply" 90e-12 400e-12
done
detector_peak_figures 12

# HELD STATE FIGURES
# The share of the window in which the running input's flop is set. A tri-state detector holds it
# set from the first edge until the other input's edge, so the share is 1.
hold_share() {
    local name=$1 input=$2 output=$3 from to width
    case_edges "$name" "$input"
    from=$(nth_edge "$name" "$input" 2)
    to=$(nth_edge "$name" "$input" 6)
    width=$("$tools/measure" width "$run_dir/$name.raw" "v($output)" "$half" "$from" "$to" | awk '$1 == "width_s" { print $3 }')
    [ -n "$width" ] || die "no time above half the supply of $output in $name"
    awk -v w="$width" -v a="$from" -v b="$to" 'BEGIN { printf "%.4f", w / (b - a) }'
    echo " $(mean_current "$name" "$from" "$to")"
}
read -r hold_up_share hold_up_ua <<<"$(hold_share hold_up ref_buf up)"
read -r hold_down_share hold_down_ua <<<"$(hold_share hold_down div dn)"
[ -n "$hold_up_ua" ] && [ -n "$hold_down_ua" ] || die "no mean current in the held-state runs"
printf 'hold_up_share = %s\nhold_up_ua = %.3f\nhold_down_share = %s\nhold_down_ua = %.3f\n' \
    "$hold_up_share" "$hold_up_ua" "$hold_down_share" "$hold_down_ua"
awk -v u="$hold_up_share" -v d="$hold_down_share" 'BEGIN { printf "hold_share = %.4f\n", u < d ? u : d }'
echo "transistors = $(grep -c '^N' "$root/ip/strobe_pfd.sp")"
bench_totals
