# Sourced by a bench that has run bench_setup; circuit_noise appends to $noise_file (by default $run_dir/noise.txt).
#
# Every density here is an estimate from .noise with BSIM-CMG's default noise parameters, since the
# ASAP7 cards carry none. An edge's timing noise is the noise at its switching node over the slew
# there. The edge samples that noise once a period, so below the node's bandwidth the density is
# S_v / slew^2, and the broadband part above half the edge rate aliases into a flat floor. Dynamic
# nodes (the flip-flop inputs and the TSPC's clock stage) integrate their discharge current's noise
# over the time from the input edge instead. Noise faster than the edge itself averages out during
# the crossing, so a node's noise counts up to the edge's own bandwidth.

circuit_noise() {
    local here=$root/bench/noise out=${noise_file:-$run_dir/noise.txt}
    local measure=$tools/measure channel
    [ -x "$measure" ] || die "missing $measure; run make tools first"
    [ -f "${analysis:-}" ] || die "no analysis output for the lock points"
    [ -f "${fit:-}" ] || die "no fit file"
    kit_cells INVx2_ASAP7_75t_R
    # No deck here is retried, because KLU breaks .noise and a failed operating point at ff costs
    # minutes.
    local saved_retries=("${retry_options[@]}")
    retry_options=()

    # SETTINGS
    noise_key() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$2" \
        || die "no $1 in $2"; }
    noise_grid_of() { awk '$1 == "density" && $2 == "=" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; found = 1 } END { exit !found }' "$1" \
        || die "no density in $1"; }
    noise_figure() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" \
        || die "no $1 in $2"; }
    local supply temperature rscale half lock_vctrl reset_ps
    supply=$(grep -o 'vdd=[-0-9.eE+]*' "$header" | head -n 1 | cut -d= -f2)
    temperature=$(awk '$1 == ".temp" { print $2; exit }' "$header")
    rscale=$(grep -o 'rscale=[-0-9.eE+]*' "$header" | head -n 1 | cut -d= -f2)
    [ -n "$supply" ] && [ -n "$temperature" ] && [ -n "$rscale" ] || die "the corner header sets no vdd, temperature or rscale"
    half=$(awk -v v="$supply" 'BEGIN { print v / 2 }')
    lock_vctrl=$(noise_key ch3_vctrl_v "$analysis")
    reset_ps=$(noise_key pfd_reset_ps "$fit")
    local reference_rate=400e6
    local outputs=(4.0e9 4.8e9 5.6e9 6.4e9)
    local mod0=(0 1 0 1) mod1=(0 0 1 1)
    local span
    span=$(awk -v v="$supply" 'BEGIN { print 0.1 * v }')

    {
        echo "# Circuit noise at $corner, estimates from .noise with BSIM-CMG default noise parameters"
        echo "noise_frequency_hz = 1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8"
        echo "noise_temp_c = $temperature"
    } >>"$out"

    # PUMP
    # On-state noise with both sides on, scaled by the share of the reference period that the
    # detector's reset pulse keeps them on.
    fill_deck "$here/noise_pump.sp" "$run_dir/noise_pump.sp" -e "s|@VCTRL@|$lock_vctrl|"
    run_deck noise_pump
    local share
    share=$(awk -v r="$reset_ps" 'BEGIN { print r * 1e-12 / 2.5e-9 }')
    "$measure" noise-grid "$run_dir/noise_pump.raw" 1 >"$run_dir/noise_pump.on" || die "no pump noise grid"
    "$measure" noise-grid "$run_dir/noise_pump.raw" "$share" >"$run_dir/noise_pump.out" || die "no pump noise grid"
    echo "pump_a2_per_hz = $(noise_grid_of "$run_dir/noise_pump.out")" >>"$out"
    echo "# pump: on-state current noise at 10 MHz, estimate with BSIM-CMG default noise parameters, on for $reset_ps ps of 2.5 ns"
    echo "pump_on_10mhz_pa_rthz = $(awk -v d="$(noise_figure root_density_10mhz "$run_dir/noise_pump.on")" 'BEGIN { printf "%.3f", d * 1e12 }')"

    # DETECTOR
    fill_deck "$here/noise_detector.sp" "$run_dir/noise_detector.sp"
    run_deck noise_detector
    fill_deck "$here/noise_detector_edges.sp" "$run_dir/noise_detector_edges.sp" -e "s|@VCTRL@|$lock_vctrl|"
    run_deck noise_detector_edges
    local edges=$run_dir/noise_detector_edges.raw from=2.8e-9 to=3.2e-9
    local first_slew second_slew up_delay dn_delay
    first_slew=$("$measure" slew "$edges" ref_n "$half" "$span" falling $from $to | noise_figure slew_v_per_s /dev/stdin)
    second_slew=$("$measure" slew "$edges" ref_buf "$half" "$span" rising $from $to | noise_figure slew_v_per_s /dev/stdin)
    up_delay=$("$measure" delay "$edges" ref_buf rising xpfd.up_second falling "$half" $from $to | noise_figure delay_s /dev/stdin)
    dn_delay=$("$measure" delay "$edges" div rising xpfd.dn_second falling "$half" $from $to | noise_figure delay_s /dev/stdin)
    "$measure" edge-noise "$reference_rate" \
        voltage "$run_dir/noise_detector_first.raw" "$first_slew" "$supply" \
        voltage "$run_dir/noise_detector_second.raw" "$second_slew" "$supply" \
        current "$run_dir/noise_detector_up.raw" "$up_delay" "$(value_in noise_detector up_current_a)" \
        current "$run_dir/noise_detector_dn.raw" "$dn_delay" "$(value_in noise_detector dn_current_a)" \
        >"$run_dir/noise_detector.out" || die "no detector edge noise"
    echo "detector_s2_per_hz = $(noise_grid_of "$run_dir/noise_detector.out")" >>"$out"
    echo "# detector: rms timing noise of one ref edge, estimate with BSIM-CMG default noise parameters"
    echo "detector_rms_fs = $(awk -v s="$(noise_figure rms_s "$run_dir/noise_detector.out")" 'BEGIN { printf "%.1f", s * 1e15 }')"

    # TSPC
    # The .noise runs hold DC points, so they serve every channel; the edges come from a run at
    # each channel's ILFD output frequency and modulus.
    fill_deck "$here/noise_tspc.sp" "$run_dir/noise_tspc.sp"
    run_deck noise_tspc
    local clock_current input stop slew delay
    clock_current=$(value_in noise_tspc clock_current_a)
    for channel in 0 1 2 3; do
        input=$(awk -v f="${outputs[$channel]}" 'BEGIN { print f / 2 }')
        fill_deck "$here/noise_tspc_edges.sp" "$run_dir/noise_tspc_ch$channel.sp" -e "s|@FIN@|$input|" \
            -e "s|@M0@|${mod0[$channel]}|" -e "s|@M1@|${mod1[$channel]}|" -e "s|@STOP@|4n|" -e "s|@NAME@|noise_tspc_ch$channel|"
        run_deck "noise_tspc_ch$channel"
        slew=$("$measure" slew "$run_dir/noise_tspc_ch$channel.raw" div "$half" "$span" rising 1.5e-9 4e-9 | noise_figure slew_v_per_s /dev/stdin)
        delay=$("$measure" delay "$run_dir/noise_tspc_ch$channel.raw" ck rising xtspc.q2 falling "$half" 1.5e-9 4e-9 | noise_figure delay_s /dev/stdin)
        "$measure" edge-noise "$reference_rate" current "$run_dir/noise_tspc_clock.raw" "$delay" "$clock_current" \
            voltage "$run_dir/noise_tspc_out.raw" "$slew" "$supply" >"$run_dir/noise_tspc_ch$channel.out" || die "no TSPC edge noise at channel $channel"
        echo "tspc_ch${channel}_s2_per_hz = $(noise_grid_of "$run_dir/noise_tspc_ch$channel.out")" >>"$out"
        echo "# tspc: rms timing noise of one div edge at channel $channel, estimate with BSIM-CMG default noise parameters"
        echo "tspc_ch${channel}_rms_fs = $(awk -v s="$(noise_figure rms_s "$run_dir/noise_tspc_ch$channel.out")" 'BEGIN { printf "%.1f", s * 1e15 }')"
    done

    # GATE AND OUTPUT BUFFER
    # ck_out's rising edge comes through gated_n falling, drive1 rising and drive2 falling, and every
    # ck_out edge samples the noise, so the edge rate is the channel's output frequency.
    fill_deck "$here/noise_buffer.sp" "$run_dir/noise_buffer.sp"
    run_deck noise_buffer
    local terms stage node sense
    for channel in 0 1 2 3; do
        fill_deck "$here/noise_buffer_edges.sp" "$run_dir/noise_buffer_ch$channel.sp" -e "s|@FOUT@|${outputs[$channel]}|" \
            -e "s|@STOP@|1.6n|" -e "s|@NAME@|noise_buffer_ch$channel|"
        run_deck "noise_buffer_ch$channel"
        terms=()
        for stage in nand:xgate.gated_n:falling first:xgate.drive1:rising second:xgate.drive2:falling last:ck_out:rising; do
            IFS=: read -r name node sense <<<"$stage"
            slew=$("$measure" slew "$run_dir/noise_buffer_ch$channel.raw" "$node" "$half" "$span" "$sense" 1.1e-9 1.5e-9 \
                | noise_figure slew_v_per_s /dev/stdin)
            terms+=(voltage "$run_dir/noise_buffer_$name.raw" "$slew" "$supply")
        done
        "$measure" edge-noise "${outputs[$channel]}" "${terms[@]}" >"$run_dir/noise_buffer_ch$channel.out" \
            || die "no buffer edge noise at channel $channel"
        echo "buffer_ch${channel}_s2_per_hz = $(noise_grid_of "$run_dir/noise_buffer_ch$channel.out")" >>"$out"
        echo "# buffer: rms timing noise of one ck_out edge at channel $channel, estimate with BSIM-CMG default noise parameters"
        echo "buffer_ch${channel}_rms_fs = $(awk -v s="$(noise_figure rms_s "$run_dir/noise_buffer_ch$channel.out")" 'BEGIN { printf "%.1f", s * 1e15 }')"
    done

    # REGULATOR
    # The ldo bench's own decks, loaded as that bench loads its points: the ring's current at the
    # window ends and VMID (make bench-ring), here interpolated to the 6.4 GHz lock point's VCTRL.
    local ring_ma vlo vmid vhi load
    ring_ma=$(sed -n "s/^ *$corner) ring_ma=(\([0-9. ]*\)).*/\1/p" "$root/bench/ldo/run.sh")
    [ -n "$ring_ma" ] || die "no ring current for corner $corner in bench/ldo/run.sh"
    vlo=$(window vctrl_lo)
    vmid=$(window vmid)
    vhi=$(window vctrl_hi)
    awk -v lo="$vlo" -v mid="$vmid" -v hi="$vhi" 'BEGIN { exit !(lo + 0 < mid + 0 && mid + 0 < hi + 0) }' \
        || die "no control window from ip/strobe_window.inc: '$vlo' '$vmid' '$vhi'"
    load=$(awk -v v="$lock_vctrl" -v lo="$vlo" -v mid="$vmid" -v hi="$vhi" -v list="$ring_ma" 'BEGIN {
        split(list, i, " ")
        if (v <= mid) value = i[1] + (i[2] - i[1]) * (v - lo) / (mid - lo)
        else value = i[2] + (i[3] - i[2]) * (v - mid) / (hi - mid)
        printf "%.4gm", value }')
    {
        echo "alterparam vc = $lock_vctrl"
        echo "alterparam iload = $load"
        echo "reset"
        echo "noise v(vreg) vctrl dec 20 1e6 1e9"
        echo "setplot previous"
        echo "write $run_dir/noise_vreg.raw onoise_spectrum"
        echo "destroy all"
    } >"$run_dir/noise_vreg.runs"
    runs_file=$run_dir/noise_vreg.runs fill_deck "$root/bench/ldo/noise.sp" "$run_dir/noise_vreg.sp"
    run_deck noise_vreg
    "$measure" noise-grid "$run_dir/noise_vreg.raw" 1 >"$run_dir/noise_vreg.out" || die "no VREG noise grid"
    echo "vreg_v2_per_hz = $(noise_grid_of "$run_dir/noise_vreg.out")" >>"$out"
    echo "# vreg: noise at 10 MHz at VCTRL $lock_vctrl V and $load A, estimate with BSIM-CMG default noise parameters"
    echo "vreg_10mhz_nv_rthz = $(awk -v d="$(noise_figure root_density_10mhz "$run_dir/noise_vreg.out")" 'BEGIN { printf "%.3f", d * 1e9 }')"
    sed -e "s|VC|$lock_vctrl|g" -e "s|LOAD|$load|g" "$root/bench/ldo/closed.runs" >"$run_dir/noise_rejection.runs"
    runs_file=$run_dir/noise_rejection.runs fill_deck "$root/bench/ldo/closed.sp" "$run_dir/noise_rejection.sp" -e "s|@FULL@|$load|g"
    run_deck noise_rejection
    local rejection
    rejection=$(awk '$1 == "point" { print $6; found = 1 } END { exit !found }' "$run_dir/noise_rejection.log") \
        || die "the closed regulator printed no point, see $run_dir/noise_rejection.log"
    echo "vreg_supply_rejection_10mhz_db = $rejection" >>"$out"
    echo "vreg_supply_rejection_10mhz_db = $rejection"

    # FILTER RESISTOR
    local drawn
    drawn=$(noise_key filter_r_ohm "$fit")
    "$measure" thermal-noise "$(awk -v r="$drawn" -v k="$rscale" 'BEGIN { print r * k }')" "$temperature" \
        >"$run_dir/noise_resistor.out" || die "no resistor noise"
    echo "resistor_v2_per_hz = $(noise_grid_of "$run_dir/noise_resistor.out")" >>"$out"
    echo "resistor_nv_rthz = $(awk -v d="$(noise_figure root_density "$run_dir/noise_resistor.out")" 'BEGIN { printf "%.3f", d * 1e9 }')"

    # REFERENCE
    # Assumed, not simulated: a plain crystal-based 400 MHz clock with a white phase-noise floor of
    # -150 dBc/Hz, taken as timing noise 2 10^(L/10) / (2 pi 400 MHz)^2.
    "$measure" reference-noise -150 "$reference_rate" >"$run_dir/noise_reference.out" || die "no reference noise"
    echo "reference_s2_per_hz = $(noise_grid_of "$run_dir/noise_reference.out")" >>"$out"
    echo "# reference: assumed white floor of -150 dBc/Hz at 400 MHz, not simulated"
    echo "reference_rms_to_200mhz_fs = $(awk -v s="$(noise_figure rms_to_nyquist_s "$run_dir/noise_reference.out")" 'BEGIN { printf "%.1f", s * 1e15 }')"
    retry_options=("${saved_retries[@]}")
}
