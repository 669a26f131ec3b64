# Pull-in part of bench/pfd/run.sh, sourced by it with its settings and functions.
model=$root/build/model/strobe_model
[ -x "$model" ] || die "missing $model; run make model first"

# CASES
# div at each ratio to ref, as DIV_EDGES REF_EDGES in one beat, so that a window of REF_EDGES ref
# cycles holds whole beats. Each channel runs its TSPC modulus and its ICP register's reset value.
# A run stops 0.7 ns after the window's last ref edge, at an odd time, because a source's corner
# that falls on the stop time within rounding ends the run on a time step too small.
ratios=("7 8" "9 10" "19 20" "21 20" "11 10" "9 8" "6 5" "3 2" "17 10")
lead_cycles=2
run_in_turn() {
    local name
    for name in "$@"; do run_deck "$name"; done
}
steady_mean() {
    "$tools/measure" average "$run_dir/steady_$1_ch$2.raw" "i(vcontrol)" 50e-12 100e-12 | awk '$1 == "average" { print 1e6 * $3 }'
}
# A start that fails is tried again as the edge pairs' are, then a transient that stops on its time
# step with KLU and with a tighter truncation tolerance. retries.log names the options that ran.
retry_options=("noopiter gminsteps=1" "rshunt=1e10" "klu" "trtol=1")
parts=()
for channel in 0 1 2 3; do
    modulus=$((channel + 5))
    names=()
    for ratio in "${ratios[@]}"; do
        read -r div_edges ref_edges <<<"$ratio"
        clock_period=$(calc "$period * $ref_edges / ($div_edges * $modulus)")
        stop=$(calc "913.7e-12 + ($lead_cycles + $ref_edges) * $period")
        case_deck "ch${channel}_${div_edges}_$ref_edges" "${icp_codes[$channel]}" "$modulus" 200p 300p "$clock_period" "$stop"
        names+=("ch${channel}_${div_edges}_$ref_edges")
    done
    parts+=("run_in_turn ${names[*]}")
done

# STEADY CURRENTS AND RESET
# Each channel's code with one side steered into VCTRL at VMID, as the model bench measures the
# pump, and the aligned edge pair for the reset pulse.
vmid=$(window vmid)
runs_file=$run_dir/steady.runs
for channel in 0 1 2 3; do
    for side in up down; do
        bits i "${icp_codes[$channel]}" 4
        printf '%s\n' "alterparam control=$vmid" "alterparam upward=$([ "$side" = up ] && echo 1 || echo 0)" reset \
            "save i(vcontrol)" "tran 10p 100p 0 10p" "write $run_dir/steady_${side}_ch$channel.raw i(vcontrol)" "destroy all"
    done
done >"$runs_file"
fill_deck "$root/bench/model/pump.sp" "$run_dir/steady.sp"
runs_file=
fill_deck "$here/pfd.sp" "$run_dir/zero.sp" -e "s|@OFFSET@|0|" -e "s|@NAME@|zero|"
parts+=("run_in_turn steady zero")

# BLIND TIMES
source "$here/blind.sh"
blind_half=$(awk -v v="$(window vdd)" 'BEGIN { print v / 2 }')
parts+=("blind_search ref" "blind_search div")
parallel_parts "${parts[@]}"
value_in zero end_v >/dev/null
blind_ref_ps=$(cat "$run_dir/blind_ref.out")
blind_div_ps=$(cat "$run_dir/blind_div.out")
[ -n "$blind_ref_ps" ] && [ -n "$blind_div_ps" ] || die "no blind times"

# FIGURES
# The model's detector takes the rising edges at the detector's pins, the steady currents of the
# channel's code, the reset pulse and the blind times, and both means are taken over the same
# whole beats.
supply=$(value_in zero supply_v)
half=$(awk -v v="$supply" 'BEGIN { print v / 2 }')
reset_ps=$(
    for side in up dn; do
        "$tools/measure" width "$run_dir/zero.raw" "v($side)" "$half" 0 400e-12 | awk '$1 == "width_s" { print 1e12 * $3 }'
    done | awk '{ sum += $1; count++ } END { if (count == 2 && sum > 0) printf "%.3f", sum / 2 }'
)
[ -n "$reset_ps" ] || die "no reset pulse in the aligned pair"
printf 'reset_ps = %s\nblind_ref_ps = %s\nblind_div_ps = %s\n' "$reset_ps" "$blind_ref_ps" "$blind_div_ps"
: >"$run_dir/pullin.out"
# case_compare NAME: the window of whole beats, the transistors' mean current, and the model's
# detector on the same edges, as "FROM TO TRANSISTORS MODEL NEAR"
case_compare() {
    local name=$1 from to transistors
    case_edges "$name" ref_buf
    case_edges "$name" div
    from=$(nth_edge "$name" ref_buf "$lead_cycles")
    to=$(nth_edge "$name" ref_buf $((lead_cycles + ref_edges)))
    transistors=$(mean_current "$name" "$from" "$to")
    [ -n "$transistors" ] || die "no mean current in $name"
    "$model" detector --ref "$run_dir/${name}_ref_buf.edges" --div "$run_dir/${name}_div.edges" --up-ua "$up_ua" \
        --down-ua "$down_ua" --reset-ps "$reset_ps" --blind-ref-ps "$blind_ref_ps" --blind-div-ps "$blind_div_ps" \
        --margin-ps "$blind_margin_ps" --from "$from" --to "$to" >"$run_dir/${name}_model.out" \
        || die "the model's detector failed on $name, see $run_dir/${name}_model.out"
    echo "$from $to $transistors $(awk '$1 == "mean_ua" { m = $3 } $1 == "near_blind" { n = $3 } END { print m, n }' "$run_dir/${name}_model.out")"
}
# An edge within 5 ps of its blind time after a reset's start is set late or lost on the
# transistors by a fraction of a ps (at tt an edge 106 to 107 ps after the ref edge went either
# way with the blind time at 108.5 ps, found to 2.5 ps), which no blind time can resolve. Such a
# case runs again with div moved by half, then a quarter and three quarters of the step between
# its phases against ref, which keeps the ratio and the whole beats. The move is chosen before any
# comparison is made, and the bench prints it.
blind_margin_ps=5
for channel in 0 1 2 3; do
    up_ua=$(steady_mean up "$channel")
    down_ua=$(steady_mean down "$channel" | awk '{ print -$1 }')
    awk -v u="$up_ua" -v d="$down_ua" 'BEGIN { exit !(u > 0 && d > 0) }' || die "steady currents of '$up_ua' and '$down_ua' uA on channel $channel"
    printf 'ch%d_up_ua = %.3f\nch%d_down_ua = %.3f\n' "$channel" "$up_ua" "$channel" "$down_ua"
    modulus=$((channel + 5))
    for ratio in "${ratios[@]}"; do
        read -r div_edges ref_edges <<<"$ratio"
        name=ch${channel}_${div_edges}_$ref_edges
        moved=
        for move in 0 0.5 0.25 0.75; do
            if [ "$move" != 0 ]; then
                clock_period=$(calc "$period * $ref_edges / ($div_edges * $modulus)")
                stop=$(calc "913.7e-12 + ($lead_cycles + $ref_edges) * $period")
                clock_first=$(calc "300e-12 + $move * $period / $div_edges")
                case_deck "$name" "${icp_codes[$channel]}" "$modulus" 200p "$clock_first" "$clock_period" "$stop"
                run_deck "$name"
            fi
            read -r from to transistors model_mean near <<<"$(case_compare "$name")"
            [ -n "$near" ] || die "the model's detector gave no figures for $name"
            if [ "$near" = 0 ]; then moved=$move; break; fi
        done
        [ -n "$moved" ] || die "$name keeps an edge within ${blind_margin_ps} ps of its blind time at every move"
        # A transistor mean under 1 pA counts as 1 pA, so that the error stays a number
        awk -v n="$name" -v p="$div_edges" -v q="$ref_edges" -v t="$transistors" -v l="$model_mean" -v m="$moved" 'BEGIN {
            floor = 1e-6
            error = 100 * (l - t) / (t < 0 ? (-t > floor ? -t : floor) : (t > floor ? t : floor))
            printf "%s_ratio = %.4f\n%s_move = %s\n%s_ua = %.4f\n%s_model_ua = %.4f\n%s_error_pct = %.2f\n", n, p / q, n, m, n, t, n, l, n, error
        }' >>"$run_dir/pullin.out"
    done
done
cat "$run_dir/pullin.out"

# The worst case, and the cases whose mean current has the wrong sign against the model's
awk '$1 ~ /_error_pct$/ { e = $3 < 0 ? -$3 : $3; if (count++ == 0 || e > worst) worst = e }
    $1 ~ /_ua$/ && $1 !~ /_model_ua$/ { name = $1; sub(/_ua$/, "", name); transistors[name] = $3 }
    $1 ~ /_model_ua$/ { name = $1; sub(/_model_ua$/, "", name); model[name] = $3 }
    END {
        if (count != 36) exit 1
        for (name in model) if (transistors[name] * model[name] <= 0) wrong++
        printf "pullin_error_pct = %.2f\npullin_sign_misses = %d\n", worst, wrong
    }' "$run_dir/pullin.out" || die "not every pull-in case gave a figure"
bench_totals
