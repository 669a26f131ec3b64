# Blind time of the detector, sourced by the benches that need it after common.sh's bench_setup
# and kit_cells, which set blind_half to half the supply. An edge of the probed input that comes
# less than the blind time after the other input's edge that starts a reset is lost, because its
# flop has not recovered from the reset.

# blind_probe SIDE GAP_PS: sets probe_set to 0 or 1 as the probed input's edge at that gap sets its
# flop. SIDE is ref (output up) or div (output dn). The flop counts as set when its output spends
# over half of the 250 ps that follow the probe edge's first 100 ps above half the supply.
blind_probe() {
    local side=$1 gap=$2 other output name stop from to width
    [ "$side" = ref ] && { other=div; output=up; } || { other=ref; output=dn; }
    name=blind_${side}_$gap
    stop=$(awk -v g="$gap" 'BEGIN { printf "%.6gp", 1300 + g + 413.7 }')
    runs_file=$run_dir/$name.runs
    printf '%s\n' "alterparam gap=${gap}p" reset "save v(up) v(dn)" "tran 1p $stop 0 5p" "write $run_dir/$name.raw v(up) v(dn)" >"$runs_file"
    fill_deck "$root/bench/pfd/recovery.sp" "$run_dir/$name.sp" -e "s|@PROBED@|$side|" -e "s|@OTHER@|$other|"
    runs_file=
    run_deck "$name"
    from=$(awk -v g="$gap" 'BEGIN { print (1300 + g + 100) * 1e-12 }')
    to=$(awk -v g="$gap" 'BEGIN { print (1300 + g + 350) * 1e-12 }')
    width=$("$tools/measure" width "$run_dir/$name.raw" "v($output)" "$blind_half" "$from" "$to" | awk '$1 == "width_s" { print $3 }')
    [ -n "$width" ] || die "no width of $output in $name"
    probe_set=$(awk -v w="$width" 'BEGIN { print (w > 125e-12) ? 1 : 0 }')
}

# blind_search SIDE: the blind time in ps, halved down to 2.5 ps between 30 and 330 ps, into
# blind_SIDE.out. A probe at 30 ps must be lost and one at 330 ps must set.
blind_search() {
    local side=$1 low=30 high=330 middle
    blind_probe "$side" "$low"
    [ "$probe_set" = 0 ] || die "an edge of $side $low ps after the reset's start already sets its flop"
    blind_probe "$side" "$high"
    [ "$probe_set" = 1 ] || die "an edge of $side $high ps after the reset's start still does not set its flop"
    while awk -v a="$low" -v b="$high" 'BEGIN { exit !(b - a > 2.5) }'; do
        middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.4g", (a + b) / 2 }')
        blind_probe "$side" "$middle"
        if [ "$probe_set" = 1 ]; then high=$middle; else low=$middle; fi
    done
    awk -v a="$low" -v b="$high" 'BEGIN { printf "%.2f\n", (a + b) / 2 }' >"$run_dir/blind_$side.out"
}
