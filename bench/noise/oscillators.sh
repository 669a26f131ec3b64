# Ring and ILFD noise for the model's noise file, sourced after bench_setup, never run.
#
# The ASAP7 cards carry no noise parameters, so every figure here comes from BSIM-CMG's default
# thermal and flicker noise. ngspice has no periodic noise analysis and its devices are silent in
# transient, so phase noise is an estimate: the ISF from charge kicks in a noiseless transient,
# and .noise of the oscillator held at points of its cycle.

# SETTINGS
osc_kicks_ring=20       # on ring1
osc_kicks_ilfd=16       # alternately on out1p and out2p
osc_spacing=3.618034    # cycles between kicks on the ring; the golden share spreads their phases
osc_spacing_ilfd=6.309017 # each node's own kicks then step by the golden share
osc_skip=2              # edges left out after a kick while the amplitude settles
osc_skip_ilfd=3
osc_phases=12           # bias points over the cycle for .noise
osc_charge=1e-15        # C a kick on the ring, checked against -1 and 2 fC by osc_linearity
osc_charge_ilfd=2e-17   # C a kick on the ILFD; 1 fC there moved its edges by 14 ps rms, far from linear
osc_ring_start=2.5e-9   # the regulator settles from its start-up
osc_ilfd_start=12e-9    # the free core's period falls by 1.4% over its first 15 ns (ss, 3.2 GHz)
osc_noise_from=1e5      # .noise band for the white and flicker fit
osc_noise_to=1e9

osc_value() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1")
    [ -n "$found" ] || die "no $2 in $1"
    echo "$found"
}

osc_calc() { awk "BEGIN { printf \"%.9g\", $* }"; }

osc_bits() {
    local prefix=$1 value=$2 bit
    for bit in 0 1 2; do echo "alterparam $prefix$bit=$(((value >> bit) & 1))"; done
}

# osc_kicks NAME FIRST PERIOD SPACING COUNT CHARGE NODE... writes NAME.kicks (time, charge, label) and
# NAME.inc (the current pulses, 2 ps triangles, one source a node, in turn over the nodes)
osc_kicks() {
    local name=$1 first=$2 period=$3 spacing=$4 count=$5 charge=$6
    shift 6
    awk -v first="$first" -v period="$period" -v count="$count" -v charge="$charge" -v spacing="$spacing" \
        -v nodes="$*" -v kicks="$run_dir/$name.kicks" '
        BEGIN {
            n = split(nodes, node, " ")
            for (k = 0; k < count; k++) {
                t = first + k * spacing * period
                t = sprintf("%.4e", t) + 0
                j = k % n + 1
                printf "%.6e %.6e %s\n", t, charge, node[j] >kicks
                points[j] = points[j] sprintf(" %.6e 0 %.6e %.6e %.6e 0", t - 1e-12, t, charge / 1e-12, t + 1e-12)
            }
            print ".options reltol=1e-5"
            for (j = 1; j <= n; j++) {
                label = node[j]; sub(/.*\./, "", label)
                printf "Ikick_%s 0 %s pwl(0 0%s)\n", label, node[j], points[j]
            }
        }' >"$run_dir/$name.inc"
    sed -i 's/ x[a-z]*\./ /' "$run_dir/$name.kicks"
}

# osc_noise_runs NAME SENSE POINTS SOURCES... writes NAME.runs: one .noise a bias point, each
# spectrum to NAME_pJ_SENSE.raw. POINTS holds "phase v1 v2 ..." lines for the sources in order.
osc_noise_runs() {
    local name=$1 points=$2 sense_list=$3 phase values plot=0 sense
    shift 3
    local sources=("$@")
    : >"$run_dir/$name.runs"
    local index=0
    while read -r phase values; do
        read -r -a level <<<"$values"
        [ ${#level[@]} -eq ${#sources[@]} ] || die "bias point $phase of $points has ${#level[@]} values for ${#sources[@]} sources"
        local source
        for source in "${!sources[@]}"; do echo "alter ${sources[$source]} dc = ${level[$source]}"; done >>"$run_dir/$name.runs"
        for sense in $sense_list; do
            plot=$((plot + 1))
            printf '%s\n' "noise v($sense) vreg dec 4 $osc_noise_from $osc_noise_to" "setplot noise$plot" \
                "write $run_dir/${name}_p${index}_$sense.raw onoise_spectrum" >>"$run_dir/$name.runs"
            plot=$((plot + 1))
        done
        index=$((index + 1))
    done <"$points"
}

# osc_noise_table NAME SENSE: phase, white and flicker of every bias point
osc_noise_table() {
    local name=$1 sense=$2 index=0 phase rest
    : >"$run_dir/${name}_$sense.noise"
    while read -r phase rest; do
        local fitted
        fitted=$("$tools/measure" noise-fit "$run_dir/${name}_p${index}_$sense.raw" "$osc_noise_from" "$osc_noise_to") \
            || die "no noise fit for point $index of $name"
        echo "$phase $(awk '$1 == "white_a2_per_hz" { w = $3 } $1 == "flicker_a2" { f = $3 } END { print w, f }' <<<"$fitted")" \
            >>"$run_dir/${name}_$sense.noise"
        index=$((index + 1))
    done <"$run_dir/$name.points"
}

# RING OF ONE CHANNEL
# The ring on VREG from the regulator at the channel's VCTRL, with the ILFD injected at its
# code, as in lock. Kicks of charge on ring1 at spread phases, 200 steps a cycle. By the ring's
# symmetry ring2 and ring3 carry the same ISF and the same noise, shifted by a third of a cycle,
# so the phase noise counts three nodes (ring3 also drives the restorer, about 1 fF more).
osc_ring() {
    local channel=$1 charge=${2:-$osc_charge} suffix=${3:-}
    local name=osc_ring_ch$channel$suffix band code vctrl frequency period step first stop
    band=$(osc_value "$analysis" "ch${channel}_band")
    code=$(osc_value "$analysis" "ch${channel}_code")
    vctrl=$(osc_value "$analysis" "ch${channel}_vctrl_v")
    frequency=$(osc_calc "(10 + 2 * $channel) * 400e6")
    period=$(osc_calc "1 / $frequency")
    step=$(osc_calc "$period / 200")
    first=$(osc_calc "$osc_ring_start + 4.5 * $period")
    stop=$(osc_calc "$first + ($osc_kicks_ring * $osc_spacing + 2) * $period")
    osc_kicks "$name" "$first" "$period" "$osc_spacing" "$osc_kicks_ring" "$charge" xring.ring1

    local vectors="v(ring_out) v(vreg) v(xring.ring1) v(xring.ring2) v(xring.ring3)" level
    runs_file=$run_dir/$name.runs
    {
        osc_bits b "$band"
        osc_bits c "$code"
        for level in 1 2 3 4 5 6; do echo "alterparam v$level=$vctrl"; done
        printf '%s\n' "alterparam injection=1" reset "save $vectors" "tran $step $stop 0 $step" "write $run_dir/$name.raw $vectors"
    } >"$runs_file"
    fill_deck "$root/bench/model/regulated.sp" "$run_dir/$name.sp" -e "/^\.control\$/i .include $run_dir/$name.inc"
    run_deck "$name"
    "$tools/measure" isf "$run_dir/$name.raw" ring_out "$half" "$osc_ring_start" "$osc_skip" "$run_dir/$name.kicks" \
        "$run_dir/$name.isf" >"$run_dir/$name.out" || die "no ISF from $name"
    [ -n "$suffix" ] && return 0

    "$tools/measure" cycle-points "$run_dir/$name.raw" ring_out "$half" "$osc_ring_start" "$first" "$osc_phases" \
        xring.ring1 xring.ring2 xring.ring3 vreg >"$run_dir/$name.points" || die "no bias points from $name"
    osc_vreg[$channel]=$("$tools/measure" average "$run_dir/$name.raw" vreg "$osc_ring_start" "$stop" | awk '$1 == "average" { print $3 }')
    [ -n "${osc_vreg[$channel]}" ] || die "no mean VREG in $name"

    # DEVICE NOISE OVER THE CYCLE
    local noise=osc_ring_noise_ch$channel
    osc_noise_runs "$noise" "$run_dir/$name.points" sense vhold1 vhold2 vhold3 vreg
    runs_file=$run_dir/$noise.runs
    fill_deck "$here/osc_ring_noise.sp" "$run_dir/$noise.sp" \
        -e "s|@BAND0@|{$(((band >> 0) & 1))*vdd}|" -e "s|@BAND1@|{$(((band >> 1) & 1))*vdd}|" -e "s|@BAND2@|{$(((band >> 2) & 1))*vdd}|"
    cp "$run_dir/$name.points" "$run_dir/$noise.points"
    run_deck "$noise"
    osc_noise_table "$noise" sense

    "$tools/measure" phase-noise "$frequency" 0 "$run_dir/$name.isf" ring1 "$run_dir/${noise}_sense.noise" 3 \
        >"$run_dir/$name.pn" || die "no phase noise for $name"
}

# ILFD OF ONE CHANNEL
# The core alone at the channel's band and code on the ring's mean VREG, injection off, running
# free, at 200 steps a cycle. Kicks alternate between out1p and out2p, the nodes of its two stages, whose loads differ
# (the trim and share capacitors sit on stage 1). Each stands for itself and its complement.
osc_ilfd() {
    local channel=$1 name=osc_ilfd_ch$1 band code vreg estimate period step first stop
    band=$(osc_value "$analysis" "ch${channel}_band")
    code=$(osc_value "$analysis" "ch${channel}_code")
    vreg=${osc_vreg[$channel]}

    # Free-running frequency as the model takes it, only to place the kicks: the code's table
    # value moved with VREG as code 4 of the band moves in its tracking curve
    estimate=$(awk -v band="$band" -v code="$code" -v vreg="$vreg" '
        $1 == "ring_vreg_v" { n = split($0, v, " "); for (i = 3; i <= n; i++) grid[i - 2] = v[i]; points = n - 2 }
        $1 == "ilfd_vreg_v" { rail = $3 }
        $1 == "ilfd_band" band "_free_ghz" { free = $(code + 3) }
        $1 == "ilfd_band" band "_track_ghz" { for (i = 3; i <= NF; i++) track[i - 2] = $i }
        function along(x,   i) {
            for (i = 1; i < points - 1 && x > grid[i + 1]; i++) {}
            return track[i] + (track[i + 1] - track[i]) * (x - grid[i]) / (grid[i + 1] - grid[i])
        }
        END { if (free == "" || rail == "" || points < 2) exit 1; printf "%.6e", free * 1e9 * along(vreg) / along(rail) }' "$fit") \
        || die "no ILFD table for band $band in $fit"
    period=$(osc_calc "1 / $estimate")
    # At 100 steps a cycle the steady periods scattered by 20 fs, 7% of the kicks' shifts
    step=$(osc_calc "$period / 200")
    first=$(osc_calc "$osc_ilfd_start + 4.5 * $period")
    stop=$(osc_calc "$first + ($osc_kicks_ilfd * $osc_spacing_ilfd + 2) * $period")
    osc_kicks "$name" "$first" "$period" "$osc_spacing_ilfd" "$osc_kicks_ilfd" "$osc_charge_ilfd" xilfd.out1p xilfd.out2p

    local vectors="v(ilfd_out) v(xilfd.out1p) v(xilfd.out1n) v(xilfd.out2p) v(xilfd.out2n)"
    runs_file=$run_dir/$name.runs
    {
        osc_bits b "$band"
        osc_bits c "$code"
        printf '%s\n' "alterparam injection=0" "alterparam drive=0" "alterparam vr=$vreg" reset "save $vectors" \
            "tran $step $stop 0 $step" "write $run_dir/$name.raw $vectors"
    } >"$runs_file"
    fill_deck "$root/bench/model/ilfd.sp" "$run_dir/$name.sp" -e "/^\.control\$/i .include $run_dir/$name.inc"
    run_deck "$name"

    # The core's own edges set the phase. The restorer's AC-coupled input takes nanoseconds to
    # recover from a kick, which moved the ilfd_out edges by 30 fs rms about their fit, against
    # 7 fs for out2p crossing its mean.
    local level
    level=$("$tools/measure" average "$run_dir/$name.raw" xilfd.out2p "$osc_ilfd_start" "$first" | awk '$1 == "average" { print $3 }')
    [ -n "$level" ] || die "no mean of out2p in $name"
    "$tools/measure" isf "$run_dir/$name.raw" xilfd.out2p "$level" "$osc_ilfd_start" "$osc_skip_ilfd" "$run_dir/$name.kicks" \
        "$run_dir/$name.isf" >"$run_dir/$name.out" || die "no ISF from $name"
    osc_free[$channel]=$(osc_value "$run_dir/$name.out" period_s)
    osc_free[$channel]=$(osc_calc "1 / ${osc_free[$channel]}")
    "$tools/measure" cycle-points "$run_dir/$name.raw" xilfd.out2p "$level" "$osc_ilfd_start" "$first" "$osc_phases" \
        xilfd.out1p xilfd.out1n xilfd.out2p xilfd.out2n >"$run_dir/$name.points" || die "no bias points from $name"
    sed -i "s/\$/ $vreg/" "$run_dir/$name.points"

    local noise=osc_ilfd_noise_ch$channel
    osc_noise_runs "$noise" "$run_dir/$name.points" "sense1 sense2" vhold1p vhold1n vhold2p vhold2n vreg
    runs_file=$run_dir/$noise.runs
    fill_deck "$here/osc_ilfd_noise.sp" "$run_dir/$noise.sp" \
        -e "s|@BAND0@|{$(((band >> 0) & 1))*vdd}|" -e "s|@BAND1@|{$(((band >> 1) & 1))*vdd}|" -e "s|@BAND2@|{$(((band >> 2) & 1))*vdd}|" \
        -e "s|@CODE0@|{$(((code >> 0) & 1))*vdd}|" -e "s|@CODE1@|{$(((code >> 1) & 1))*vdd}|" -e "s|@CODE2@|{$(((code >> 2) & 1))*vdd}|"
    cp "$run_dir/$name.points" "$run_dir/$noise.points"
    run_deck "$noise"
    osc_noise_table "$noise" sense1
    osc_noise_table "$noise" sense2

    # In lock the core's own noise is high-passed at the corner that its lock range sets
    local low high corner
    low=$(awk -v key="ilfd_band${band}_lock_low_frac" '$1 == key { print $(3 + code) }' code="$code" "$fit")
    high=$(awk -v key="ilfd_band${band}_lock_high_frac" '$1 == key { print $(3 + code) }' code="$code" "$fit")
    [ -n "$low" ] && [ -n "$high" ] || die "no lock fractions for band $band in $fit"
    corner=$("$tools/measure" lock-corner "${osc_free[$channel]}" "$(osc_calc "(5 + $channel) * 400e6")" "$low" "$high" \
        | awk '$1 == "corner_hz" { print $3 }')
    [ -n "$corner" ] || die "no lock corner for channel $channel"
    osc_corner[$channel]=$corner
    "$tools/measure" phase-noise "${osc_free[$channel]}" "$corner" \
        "$run_dir/$name.isf" out1p "$run_dir/${noise}_sense1.noise" 2 "$run_dir/$name.isf" out2p "$run_dir/${noise}_sense2.noise" 2 \
        >"$run_dir/$name.pn" || die "no phase noise for $name"
}

# LINEARITY
# The 6.4 GHz ring again with kicks of the other sign and of twice the charge, at the same times
osc_linearity() {
    osc_ring 3 "-$osc_charge" _negative
    osc_ring 3 "$(osc_calc "2 * $osc_charge")" _double
    local run
    for run in negative double; do
        "$tools/measure" isf-compare "$run_dir/osc_ring_ch3.isf" "$run_dir/osc_ring_ch3_$run.isf" ring1 \
            >"$run_dir/osc_linearity_$run.out" || die "no ISF comparison for the $run kicks"
        echo "ring_ch3_isf_${run}_diff_pct = $(osc_value "$run_dir/osc_linearity_$run.out" isf_difference_pct)"
    done
}

oscillator_noise() {
    local here=$root/bench/noise out=${noise_file:-$run_dir/noise.txt} channel
    # KLU gives wrong .noise results, so no deck here is retried with it
    local retry_options=()
    [ -f "${analysis:-}" ] || die "no model analysis for the oscillator noise"
    [ -f "${fit:-}" ] || die "no fit file for the oscillator noise"
    [ -x "$tools/measure" ] || die "missing $tools/measure; run make tools first"
    kit_cells INVx2_ASAP7_75t_R
    local vdd
    vdd=$(grep -o 'vdd=[-0-9.eE+]*' "$header" | head -n 1 | cut -d= -f2)
    [ -n "$vdd" ] || die "the corner header sets no vdd"
    half=$(osc_calc "$vdd / 2")
    osc_vreg=() osc_free=() osc_corner=()

    # The four channels run at once, one ngspice each. A channel's ILFD free frequency and lock
    # corner come back through a file, since each runs in its own subshell.
    local free corner
    osc_channel() {
        rm -f "$run_dir/osc_ch$1.lock"
        osc_ring "$1"
        osc_ilfd "$1"
        echo "${osc_free[$1]} ${osc_corner[$1]}" >"$run_dir/osc_ch$1.lock"
    }
    parallel_parts "osc_channel 0" "osc_channel 1" "osc_channel 2" "osc_channel 3"
    for channel in 0 1 2 3; do
        read -r free corner <"$run_dir/osc_ch$channel.lock" || die "no ILFD lock corner for channel $channel"
        osc_free[$channel]=$free
        osc_corner[$channel]=$corner
    done

    {
        echo "# oscillators: ISF from $osc_kicks_ring charge kicks of $osc_charge C (ring) and $osc_kicks_ilfd (ILFD) in noiseless"
        echo "# transients, device noise from .noise at $osc_phases points of the cycle with BSIM-CMG default noise parameters"
        echo "# (the ASAP7 cards have none): estimates"
        for channel in 0 1 2 3; do
            echo "ring_ch${channel}_rad2_per_hz = $(sed -n 's/^rad2_per_hz = //p' "$run_dir/osc_ring_ch$channel.pn")"
        done
        for channel in 0 1 2 3; do
            echo "ilfd_ch${channel}_s2_per_hz = $(sed -n 's/^s2_per_hz = //p' "$run_dir/osc_ilfd_ch$channel.pn")"
        done
    } >>"$out"

    echo "# ring and ILFD phase noise: estimates from the ISF and .noise with BSIM-CMG default noise parameters"
    for channel in 0 1 2 3; do
        local pn=$run_dir/osc_ring_ch$channel.pn name
        for name in pn_1mhz_dbc pn_10mhz_dbc pn_100mhz_dbc jitter_free_ps flicker_corner_hz; do
            echo "ring_ch${channel}_$name = $(osc_value "$pn" "$name")"
        done
        echo "ring_ch${channel}_isf_residual_fs = $(osc_value "$run_dir/osc_ring_ch$channel.out" residual_fs)"
        pn=$run_dir/osc_ilfd_ch$channel.pn
        for name in pn_1mhz_dbc pn_10mhz_dbc pn_100mhz_dbc jitter_free_ps jitter_ps; do
            echo "ilfd_ch${channel}_$name = $(osc_value "$pn" "$name")"
        done
        echo "ilfd_ch${channel}_free_ghz = $(osc_calc "${osc_free[$channel]} / 1e9")"
        echo "ilfd_ch${channel}_corner_mhz = $(osc_calc "${osc_corner[$channel]} / 1e6")"
    done
}
