# Errors of the runs (ps, div less ref). The near ones give the slope about zero that the locked
# loop sees, and the far ones the slope in a phase step.
charge_errors=(-100 -40 -20 -10 -5 0 5 10 20 40 100)
charge_period=2.5e-9

# ICP0 to ICP3 as the register block resets them
icp_reset_codes() {
    local codes
    codes=$(awk '$2 == "logic" && $4 ~ /^RESET_ICP[0-3]$/ && $5 == "=" {
            value = $6; sub(/;.*/, "", value); sub(/^[0-9]+.d/, "", value); code[substr($4, 10)] = value
        }
        END { for (i = 0; i < 4; i++) { if (!(i in code)) exit 1; printf "%s%s", code[i], i < 3 ? " " : "\n" } }' \
        "$root/rtl/strobe_pkg.sv") || die "rtl/strobe_pkg.sv sets no RESET_ICP0 to RESET_ICP3"
    echo "$codes"
}

# charge_deck NAME CODE VCTRL: one transient per error on the detector and pump into the loop
# filter held at VCTRL, in NAME.sp. The second cycle is measured, and the third matches it within
# 0.5 aC at every error.
charge_deck() {
    local name=$1 code=$2 vctrl=$3 error bit stop
    stop=$(awk -v t="$charge_period" 'BEGIN { print 200e-12 + 2 * t - 20e-12 }')
    runs_file=$run_dir/$name.runs
    for error in "${charge_errors[@]}"; do
        for bit in 0 1 2 3; do echo "alterparam i$bit=$(((code >> bit) & 1))"; done
        printf '%s\n' "alterparam offset=${error}p" "alterparam control=$vctrl" reset "save i(vsense)" \
            "tran 1p $stop 0 20p" "write $run_dir/${name}_e$error.raw i(vsense)" "destroy all"
    done >"$runs_file"
    fill_deck "$root/bench/model/detector.sp" "$run_dir/$name.sp"
    runs_file=
}

# charge_records NAME CHANNEL CODE: the runs of charge_deck as "charge CHANNEL CODE ERROR_S MEAN_A"
charge_records() {
    local name=$1 channel=$2 code=$3 error from to mean
    from=$(awk -v t="$charge_period" 'BEGIN { print 160e-12 + t }')
    to=$(awk -v t="$charge_period" 'BEGIN { print 160e-12 + 2 * t }')
    for error in "${charge_errors[@]}"; do
        mean=$("$tools/measure" average "$run_dir/${name}_e$error.raw" "i(vsense)" "$from" "$to" | awk '$1 == "average" { print $3 }')
        [ -n "$mean" ] || die "no charge in $run_dir/${name}_e$error.raw"
        echo "charge $channel $code ${error}e-12 $mean"
    done
}
