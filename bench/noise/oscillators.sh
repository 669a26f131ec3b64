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

# KICKS AT THE OSCILLATOR'S OWN PERIOD
# The kicks are set from the run itself. Its transient stops at PLACE, a few cycles in, and runs
# NAME.place, whose osc_place takes the period and the last rising edge of SIGNAL so far and
# writes the kicks, SPACING cycles apart, and the time to stop, SPACING plus two cycles after the
# last kick. The transient then goes on with them. Kicks placed from an estimated period drift in
# phase over the hundred cycles of a run. With the ILFD's estimate 0.6% off (ff, doubled wire
# loads) they left 0.254 of its cycle without a point.
#
# osc_kicks NAME SIGNAL LEVEL FROM PLACE LIMIT STEP SPACING COUNT CHARGE VECTORS NODE... writes
# NAME.inc and NAME.place and prints the transient's control lines. The kicks go in turn over the
# nodes. LEVEL mean takes the mean of SIGNAL from FROM to PLACE. The run never goes past LIMIT.
osc_kicks() {
    local name=$1 signal=$2 level=$3 from=$4 place=$5 limit=$6 step=$7 spacing=$8 count=$9 charge=${10} vectors=${11}
    shift 11
    local nodes=("$@") hold kick
    hold=$(osc_calc "$place + 10 * $step")
    rm -f "$run_dir/$name.kicks" "$run_dir/$name.level" "$run_dir/$name.kick"

    # Each 2 ps triangle is two sources. Ikick ramps from the kick's start to twice its peak at its
    # end and Iturn from its peak down to minus that, and then both fall back to zero together.
    # ngspice sets a breakpoint at the first corner of a PWL from any breakpoint before it, but at
    # a later corner only from a step that landed exactly on the corner before. One step landed
    # 1.3e-17 s short of a peak (ss, doubled wire loads), and a single PWL of all the kicks lost
    # every corner after it. The sources wait at HOLD until they are altered, from the loaded
    # vectors, since $&kick0 would give the times to six digits.
    {
        echo ".options reltol=1e-5"
        for ((kick = 0; kick < count; kick++)); do
            echo "Ikick$kick 0 ${nodes[kick % ${#nodes[@]}]} pwl($hold 0)"
            echo "Iturn$kick 0 ${nodes[kick % ${#nodes[@]}]} pwl($hold 0)"
        done
    } >"$run_dir/$name.inc"
    printf '%s\n' "set -euo pipefail" "source $root/bench/lib/common.sh" "source $root/bench/noise/oscillators.sh" \
        "bench_name=$bench_name run_dir=$run_dir" \
        "osc_place $name $signal $level $from $place $limit $hold $spacing $count $charge $*" >"$run_dir/$name.place"

    printf '%s\n' "stop when time > $place" "tran $step $limit 0 $step" "write $run_dir/${name}_start.raw $vectors" \
        "shell bash $run_dir/$name.place" "load $run_dir/$name.kick"
    for ((kick = 0; kick < count; kick++)); do
        printf '%s\n' "alter @ikick$kick[pwl] = kick$kick" "alter @iturn$kick[pwl] = turn$kick"
    done
    printf '%s\n' "delete all" "let finish = until[0]" "stop when time > \$&finish" destroy resume "write $run_dir/$name.raw $vectors"
}

# osc_place NAME SIGNAL LEVEL FROM PLACE LIMIT HOLD SPACING COUNT CHARGE NODE..., from
# NAME.place: NAME.kicks (time of the peak, charge, label), NAME.level and NAME.kick, the PWL of
# every source and the stop time (until) as an ngspice raw file. The first kick peaks 1.25 cycles
# after the last edge.
osc_place() {
    local name=$1 signal=$2 level=$3 from=$4 place=$5 limit=$6 hold=$7 spacing=$8 count=$9 charge=${10}
    shift 10
    local raw=$run_dir/${name}_start.raw period edge
    if [ "$level" = mean ]; then
        level=$("$tools/measure" average "$raw" "$signal" "$from" "$place" | awk '$1 == "average" { print $3 }')
        [ -n "$level" ] || die "no mean of $signal ahead of the kicks of $name"
    fi
    period=$("$tools/measure" freq "$raw" "$signal" "$level" "$from" "$place" | awk '$1 == "freq_hz" && $3 > 0 { printf "%.9g", 1 / $3 }')
    edge=$("$tools/measure" edges "$raw" "$signal" "$level" rising | awk -v to="$place" '$1 <= to { last = $1 } END { print last }')
    [ -n "$period" ] && [ -n "$edge" ] || die "no period or edge of $signal ahead of the kicks of $name"

    awk -v edge="$edge" -v period="$period" -v spacing="$spacing" -v count="$count" -v charge="$charge" -v hold="$hold" \
        -v limit="$limit" -v nodes="$*" -v base="$run_dir/$name" -v bench="$bench_name" '
        function fail(text) { print bench ": " text >"/dev/stderr"; failed = 1; exit 1 }
        BEGIN {
            n = split(nodes, node, " ")
            width = 1e-12
            peak = charge / width
            for (k = 0; k < count; k++) {
                t = edge + (1.25 + k * spacing) * period
                label = node[k % n + 1]
                sub(/.*\./, "", label)
                printf "%.9e %.6e %s\n", t, charge, label >(base ".kicks")
                split(sprintf("%.9e 0 %.9e %.9e %.9e 0", t - width, t + width, 2 * peak, t + 2 * width), kick, " ")
                split(sprintf("%.9e 0 %.9e %.9e %.9e 0", t, t + width, -2 * peak, t + 2 * width), turn, " ")
                for (i = 1; i <= 6; i++) { value[2 * k, i] = kick[i]; value[2 * k + 1, i] = turn[i] }
            }
            if (edge + 1.25 * period - width <= hold) fail("the first kick of " base " comes before the transient goes on")
            until = t + (spacing + 2) * period
            if (until > limit) fail("the kicks of " base " need the run to go on to " until " s, past " limit " s")
            for (i = 1; i <= 6; i++) value[2 * count, i] = sprintf("%.9e", until)
            file = base ".kick"
            printf "Title: kicks\nDate: none\nPlotname: kicks\nFlags: real\nNo. Variables: %d\nNo. Points: 6\nVariables:\n", 2 * count + 1 >file
            for (k = 0; k < count; k++) printf "\t%d\tkick%d\tnotype\n\t%d\tturn%d\tnotype\n", 2 * k, k, 2 * k + 1, k >file
            printf "\t%d\tuntil\tnotype\nValues:\n", 2 * count >file
            for (i = 1; i <= 6; i++)
                for (j = 0; j <= 2 * count; j++) printf "%s\t%s\n", j == 0 ? " " (i - 1) : "", value[j, i] >file
            close(file)
        }
        END { if (failed) exit 1 }'
    echo "$level" >"$run_dir/$name.level"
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
    local name=osc_ring_ch$channel$suffix band code vctrl frequency period step place limit end
    band=$(osc_value "$analysis" "ch${channel}_band")
    code=$(osc_value "$analysis" "ch${channel}_code")
    vctrl=$(osc_value "$analysis" "ch${channel}_vctrl_v")
    frequency=$(osc_calc "(10 + 2 * $channel) * 400e6")
    period=$(osc_calc "1 / $frequency")
    step=$(osc_calc "$period / 200")
    place=$(osc_calc "$osc_ring_start + 4 * $period")
    limit=$(osc_calc "$place + 1.25 * ($osc_kicks_ring * $osc_spacing + 3) * $period")

    local vectors="v(ring_out) v(vreg) v(xring.ring1) v(xring.ring2) v(xring.ring3)" level
    runs_file=$run_dir/$name.runs
    {
        osc_bits b "$band"
        osc_bits c "$code"
        for level in 1 2 3 4 5 6; do echo "alterparam v$level=$vctrl"; done
        printf '%s\n' "alterparam injection=1" reset "save $vectors"
        osc_kicks "$name" ring_out "$half" "$osc_ring_start" "$place" "$limit" "$step" "$osc_spacing" "$osc_kicks_ring" \
            "$charge" "$vectors" xring.ring1
    } >"$runs_file"
    fill_deck "$root/bench/model/regulated.sp" "$run_dir/$name.sp" -e "/^\.control\$/i .include $run_dir/$name.inc"
    # The regulator's filtered tail node can leave this start singular (ff, channel 2). A retry
    # with 1 TOhm from every node, under 1 pA, starts it and moves no edge.
    retry_options=("rshunt=1e12")
    run_deck "$name"
    retry_options=()
    "$tools/measure" isf "$run_dir/$name.raw" ring_out "$half" "$osc_ring_start" "$osc_skip" "$run_dir/$name.kicks" \
        "$run_dir/$name.isf" >"$run_dir/$name.out" || die "no ISF from $name"
    [ -n "$suffix" ] && return 0

    "$tools/measure" cycle-points "$run_dir/$name.raw" ring_out "$half" "$osc_ring_start" "$place" "$osc_phases" \
        xring.ring1 xring.ring2 xring.ring3 vreg >"$run_dir/$name.points" || die "no bias points from $name"
    # Mean VREG up to the last kick, since ngspice gives the stop time to six digits
    end=$(awk 'END { print $1 }' "$run_dir/$name.kicks")
    osc_vreg[$channel]=$("$tools/measure" average "$run_dir/$name.raw" vreg "$osc_ring_start" "$end" | awk '$1 == "average" { print $3 }')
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
    local channel=$1 name=osc_ilfd_ch$1 band code vreg estimate period step place limit
    band=$(osc_value "$analysis" "ch${channel}_band")
    code=$(osc_value "$analysis" "ch${channel}_code")
    vreg=${osc_vreg[$channel]}

    # Free-running frequency as the model takes it, only for the step, the placing time and the
    # run's limit: the code's table value moved with VREG as code 4 of the band moves in its
    # tracking curve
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
    place=$(osc_calc "$osc_ilfd_start + 4 * $period")
    limit=$(osc_calc "$place + 1.25 * ($osc_kicks_ilfd * $osc_spacing_ilfd + 3) * $period")

    local vectors="v(ilfd_out) v(xilfd.out1p) v(xilfd.out1n) v(xilfd.out2p) v(xilfd.out2n)"
    runs_file=$run_dir/$name.runs
    {
        osc_bits b "$band"
        osc_bits c "$code"
        printf '%s\n' "alterparam injection=0" "alterparam drive=0" "alterparam vr=$vreg" reset "save $vectors"
        osc_kicks "$name" xilfd.out2p mean "$osc_ilfd_start" "$place" "$limit" "$step" "$osc_spacing_ilfd" "$osc_kicks_ilfd" \
            "$osc_charge_ilfd" "$vectors" xilfd.out1p xilfd.out2p
    } >"$runs_file"
    fill_deck "$root/bench/model/ilfd.sp" "$run_dir/$name.sp" -e "/^\.control\$/i .include $run_dir/$name.inc"
    run_deck "$name"

    # The core's own edges set the phase. The restorer's AC-coupled input takes nanoseconds to
    # recover from a kick, which moved the ilfd_out edges by 30 fs rms about their fit, against
    # 7 fs for out2p crossing its mean.
    local level
    read -r level <"$run_dir/$name.level" && [ -n "$level" ] || die "no mean of out2p from the kick placement of $name"
    "$tools/measure" isf "$run_dir/$name.raw" xilfd.out2p "$level" "$osc_ilfd_start" "$osc_skip_ilfd" "$run_dir/$name.kicks" \
        "$run_dir/$name.isf" >"$run_dir/$name.out" || die "no ISF from $name"
    osc_free[$channel]=$(osc_value "$run_dir/$name.out" period_s)
    osc_free[$channel]=$(osc_calc "1 / ${osc_free[$channel]}")
    "$tools/measure" cycle-points "$run_dir/$name.raw" xilfd.out2p "$level" "$osc_ilfd_start" "$place" "$osc_phases" \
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
        echo "ring_ch${channel}_isf_largest_gap = $(osc_value "$run_dir/osc_ring_ch$channel.out" isf_ring1_largest_gap)"
        pn=$run_dir/osc_ilfd_ch$channel.pn
        for name in pn_1mhz_dbc pn_10mhz_dbc pn_100mhz_dbc jitter_free_ps jitter_ps; do
            echo "ilfd_ch${channel}_$name = $(osc_value "$pn" "$name")"
        done
        echo "ilfd_ch${channel}_free_ghz = $(osc_calc "${osc_free[$channel]} / 1e9")"
        echo "ilfd_ch${channel}_corner_mhz = $(osc_calc "${osc_corner[$channel]} / 1e6")"
        for name in out1p out2p; do
            echo "ilfd_ch${channel}_isf_${name}_largest_gap = $(osc_value "$run_dir/osc_ilfd_ch$channel.out" "isf_${name}_largest_gap")"
        done
    done
}
