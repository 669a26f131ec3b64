# Shared set-up for the bench scripts, sourced, never run.
#
# Under signoff the corner's header, the cells and the run folder come from SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR. Run by hand or by make, the same files are made here from
# the locked corner table, ip/ and the kit, in build/bench/BENCH/CORNER.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
tools=$root/build/tools

die() { echo "$bench_name: $*" >&2; exit 1; }

# CORNER HEADER
# A name from the locked limits, or else one of the crossings in bench/crossings.txt, which are
# run outside signoff only.
corner_header() {
    local corner=$1
    locked_corner_header "$corner" || crossing_header "$corner"
}

crossing_header() {
    awk -v want="$1" -v pdk="$PDK_ROOT" '
    /^#/ || NF == 0 { next }
    NF != 6 { print "bench/crossings.txt: line " NR " holds " NF " fields" > "/dev/stderr"; exit 2 }
    $1 == want {
        printf ".include %s/asap7/models/ngspice/7nm_%s.pm\n.option seed=1\n.temp %s\n.param vdd=%s\n", pdk, toupper($2), $4, $3
        printf ".param rscale=%s\n.param cscale=%s\n", $5, $6
        found = 1
        exit
    }
    END { if (!found) exit 1 }
    ' "$root/bench/crossings.txt"
}

locked_corner_header() {
    local corner=$1
    awk -v want="$corner" -v pdk="$PDK_ROOT" '
    function flush() {
        if (name != want) return
        printf ".include %s/asap7/models/ngspice/7nm_%s.pm\n.option seed=1\n.temp %s\n.param vdd=%s\n", pdk, toupper(process), temp, vdd
        n = split(params, part, ",")
        for (i = 1; i <= n; i++) { gsub(/[ {}]/, "", part[i]); if (part[i] != "") printf ".param %s\n", part[i] }
        done = 1
    }
    /^\[\[corner\]\]/ { flush(); name = ""; process = ""; temp = ""; vdd = ""; params = ""; next }
    /^\[/ { flush(); name = ""; next }
    /^name *=/ { name = $0; sub(/^name *= *"/, "", name); sub(/".*/, "", name) }
    /^process *=/ { process = $0; sub(/^process *= *"/, "", process); sub(/".*/, "", process) }
    /^vdd *=/ { vdd = $3 }
    /^temp *=/ { temp = $3 }
    /^params *=/ { params = $0; sub(/^params *= */, "", params) }
    END { flush(); if (!done) exit 1 }
    ' "$root/signoff/nova_strobe.limits.toml"
}

# LEAF CELLS, AS SIGNOFF LISTS THEM
leaf_cells() {
    sed -n '/^\[library\]/,/^\[/p' "$root/signoff/nova_strobe.toml" | awk '/^cells *=/,/\]/' \
        | grep -o '"[^"]*"' | tr -d '"'
}

standalone_netlist() {
    local out=$1 cell kit=() own=() wanted=()
    shift
    if [ $# -gt 0 ]; then wanted=("$@"); else wanted=($(leaf_cells)); fi
    for cell in "${wanted[@]}"; do
        case $cell in
            *_ASAP7_75t_*) kit+=("$cell") ;;
            *) own+=("$root/ip/$cell.sp") ;;
        esac
    done
    [ ${#own[@]} -gt 0 ] || die "no cells to simulate"
    for cell in "${own[@]}"; do [ -f "$cell" ] || die "no netlist $cell"; done
    # kit cells that our own cells instantiate
    kit+=($(grep -ohE '\b[A-Za-z0-9]+_ASAP7_75t_R\b' "${own[@]}" | grep -v '^PM_' | sort -u || true))
    [ ${#kit[@]} -eq 0 ] || kit=($(printf '%s\n' "${kit[@]}" | sort -u))
    {
        echo "* leaf cells of nova-strobe, assembled for a run outside signoff"
        cat "${own[@]}"
        [ ${#kit[@]} -eq 0 ] || "$root/bench/lib/kitcells.sh" "${kit[@]}"
    } >"$out"
}

# RUN FOLDER, HEADER AND CELLS
# bench_setup NAME [CELL...]: without cells, outside signoff, every leaf cell is simulated. RUN_TAG
# gives runs of one bench at one corner folders of their own, since each run empties its folder.
bench_setup() {
    bench_name=$1
    shift
    if [ -n "${SIGNOFF_HEADER:-}" ]; then
        corner=$SIGNOFF_CORNER
        run_dir=$SIGNOFF_DIR
        header=$SIGNOFF_HEADER
        cells=$SIGNOFF_NETLIST
    else
        corner=${CORNER:-tt}
        run_dir=$root/build/bench/$bench_name/$corner${RUN_TAG:+-$RUN_TAG}
        rm -rf "$run_dir"
        mkdir -p "$run_dir"
        header=$run_dir/header.spice
        cells=$run_dir/cells.spice
        corner_header "$corner" >"$header" || die "no corner $corner in the locked limits"
        standalone_netlist "$cells" "$@"
        # Benches and tests that start at once share this file, so it is replaced whole
        mkdir -p "$root/build/spice"
        printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
            "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" >"$root/build/spice/.spiceinit.$BASHPID"
        mv -f "$root/build/spice/.spiceinit.$BASHPID" "$root/build/spice/.spiceinit"
        export SPICE_USERINIT_DIR=$root/build/spice
    fi
    wire_loads
}

# WIRE LOADS
# Every deck takes the run folder's copy of ip/strobe_wires.inc, whose wscale line carries WSCALE
# (1 unless set), so the doubled-load run reaches the decks that fill_deck does not write.
wire_loads() {
    wscale=${WSCALE-1}
    [[ $wscale =~ ^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] && awk -v s="$wscale" 'BEGIN { exit !(s > 0) }' \
        || die "WSCALE must be a positive number, not '$wscale'"
    wires=$run_dir/strobe_wires.inc
    [ "$(grep -c '^\.param wscale=1$' "$root/ip/strobe_wires.inc")" -eq 1 ] \
        || die "ip/strobe_wires.inc must set wscale=1 on exactly one line"
    sed "s/^\.param wscale=1\$/.param wscale=$wscale/" "$root/ip/strobe_wires.inc" >"$wires"
    echo "# wire loads at wscale $wscale"
}

# CONTROL WINDOW
# window NAME: a parameter of ip/strobe_window.inc as a number. An expression is evaluated with
# the parameters of the bench's corner header, so VMID follows the corner's own supply.
window() {
    local name=$1 value
    [ -n "${header:-}" ] && [ -f "$header" ] || die "window $name: no corner header, so bench_setup must run first"
    value=$(awk -v want="$name" '
    function fail(message) { print "window " want ": " message > "/dev/stderr"; failed = 1; exit 1 }

    # PARAMETER LINES
    # name=value words, spaces allowed about the equals sign, a value in braces taken whole. A
    # line is read only as far as it can be, and a value that cannot be read is kept as it is,
    # so the error comes only when a bench asks for that name.
    function read_params(line,    rest, key, value, close_at) {
        sub(/[ \t]\$.*/, "", line)
        sub(/;.*/, "", line)
        rest = line
        sub(/^[ \t]*\.[Pp][Aa][Rr][Aa][Mm]/, "", rest)
        while (match(rest, /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*/)) {
            key = substr(rest, RSTART, RLENGTH)
            gsub(/[ \t=]/, "", key)
            rest = substr(rest, RLENGTH + 1)
            if (substr(rest, 1, 1) == "{") {
                close_at = index(rest, "}")
                if (close_at == 0) {
                    expression[tolower(key)] = rest
                    return
                }
                value = substr(rest, 2, close_at - 2)
                rest = substr(rest, close_at + 1)
            } else {
                match(rest, /^[^ \t]*/)
                value = substr(rest, 1, RLENGTH)
                rest = substr(rest, RLENGTH + 1)
            }
            expression[tolower(key)] = value
        }
    }

    # EXPRESSIONS
    # Numbers, names, + - * / and parentheses. Each name is evaluated in its own turn, so the
    # tokens of the expression that refers to it are kept aside meanwhile.
    function resolve(key,    saved_text, saved_at, result) {
        key = tolower(key)
        if (!(key in expression)) fail("no parameter " key)
        if (key in busy) fail(key " refers to itself")
        busy[key] = 1
        saved_text = text
        saved_at = at
        text = expression[key]
        at = 1
        result = sum()
        skip()
        if (at <= length(text)) fail("cannot read \"" text "\"")
        text = saved_text
        at = saved_at
        delete busy[key]
        return result
    }
    function skip() { while (substr(text, at, 1) ~ /[ \t]/) at++ }
    function sum(    value, operator) {
        value = product()
        for (;;) {
            skip()
            operator = substr(text, at, 1)
            if (operator != "+" && operator != "-") return value
            at++
            value = operator == "+" ? value + product() : value - product()
        }
    }
    function product(    value, operator, divisor) {
        value = unary()
        for (;;) {
            skip()
            operator = substr(text, at, 1)
            if (operator != "*" && operator != "/") return value
            at++
            if (operator == "*") value *= unary()
            else {
                divisor = unary()
                if (divisor == 0) fail("division by zero in \"" text "\"")
                value /= divisor
            }
        }
    }
    function unary() {
        skip()
        if (substr(text, at, 1) == "-") { at++; return -unary() }
        if (substr(text, at, 1) == "+") { at++; return unary() }
        return primary()
    }
    function primary(    rest, value) {
        skip()
        rest = substr(text, at)
        if (substr(rest, 1, 1) == "(") {
            at++
            value = sum()
            skip()
            if (substr(text, at, 1) != ")") fail("a missing parenthesis in \"" text "\"")
            at++
            return value
        }
        if (match(rest, /^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?/)) {
            at += RLENGTH
            if (substr(text, at, 1) ~ /[A-Za-z_]/) fail("a number with a unit suffix in \"" text "\"")
            return substr(rest, 1, RLENGTH) + 0
        }
        if (match(rest, /^[A-Za-z_][A-Za-z0-9_]*/)) {
            at += RLENGTH
            return resolve(substr(rest, 1, RLENGTH))
        }
        fail("cannot read \"" text "\"")
    }

    tolower($1) == ".param" { read_params($0) }
    END {
        if (failed) exit 1
        printf "%.6g\n", resolve(want)
    }
    ' "$header" "$root/ip/strobe_window.inc") && [ -n "$value" ] || die "no value of $name from ip/strobe_window.inc at this corner"
    echo "$value"
}

# ONE NGSPICE RUN
# Fails on an error line, an aborted analysis or a raw file that ends before the stop time,
# because an aborted transient can still exit 0.
run_ngspice() {
    local deck=$1 log=$2 raw=$3 stop=$4
    ngspice -b "$deck" -r "$raw" >"$log" 2>&1 || die "ngspice failed on $deck, see $log"
    if grep -Eq '^[[:space:]]*(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|interrupted due to error' "$log"; then
        die "ngspice reported an error on $deck, see $log"
    fi
    [ -s "$raw" ] || die "ngspice wrote no raw file for $deck"
    [ -x "$tools/measure" ] || die "missing $tools/measure; run make tools first"
    "$tools/measure" ends "$raw" "$stop" >/dev/null || die "$deck stopped before $stop s, see $log"
}


# KIT CELLS FOR THE BENCH'S OWN DRIVERS
# kit_cells CELL...: writes $run_dir/kit.sp with the named kit cells that the cell netlist does not
# carry already, since signoff's own netlist may hold some of them.
kit_cells() {
    local wanted=() cell
    for cell in "$@"; do
        grep -qi "^\.subckt $cell " "$cells" || wanted+=("$cell")
    done
    # Parts that run at once may each call this, so the file is replaced whole, never rewritten
    # in place under a running deck.
    local staged=$run_dir/kit.sp.$BASHPID
    if [ ${#wanted[@]} -eq 0 ]; then
        echo "* kit cells are in the cell netlist" >"$staged"
    else
        bash "$root/bench/lib/kitcells.sh" "${wanted[@]}" >"$staged" || die "kit cells ${wanted[*]} not found"
    fi
    mv -f "$staged" "$run_dir/kit.sp"
}

# DECKS
# fill_deck TEMPLATE OUT [SED-ARGUMENT...]: the corner's header, the cells, the project root, the
# kit cells and the run folder go in for @HEADER@, @CELLS@, @ROOT@, @KIT@ and @RUN@, and the run's
# wire loads for @ROOT@/ip/strobe_wires.inc. A line that reads @RUNS@ takes the file given as
# runs_file, for decks with a control section.
fill_deck() {
    local template=$1 out=$2
    shift 2
    [ -f "$template" ] || die "no deck template $template"
    local insert=()
    [ -n "${runs_file:-}" ] && insert=(-e "/^@RUNS@\$/{r $runs_file" -e "d}")
    sed -e "s|@HEADER@|$header|g" -e "s|@CELLS@|$cells|g" -e "s|@ROOT@/ip/strobe_wires\.inc|$wires|g" -e "s|@ROOT@|$root|g" \
        -e "s|@KIT@|$run_dir/kit.sp|g" -e "s|@RUN@|$run_dir|g" "${insert[@]}" "$@" "$template" >"$out"
    if grep -q '@[A-Z0-9_]*@' "$out"; then
        die "$out keeps a placeholder: $(grep -o '@[A-Z0-9_]*@' "$out" | sort -u | tr '\n' ' ')"
    fi
}

# RUNS, WITH THEIR COUNT AND CPU TIME
# run_deck NAME: runs $run_dir/NAME.sp in the run folder, log in NAME.log. A deck whose
# operating point fails is retried with each option set of retry_options in turn (empty: no
# retry), so a bench that allows it says so where it sets them. If the operating point still
# fails, the function named in start_fallback (empty: none) may rewrite the deck, which then
# runs once more. Every analysis line of the deck counts as a run, and the user and system time
# of every attempt counts.
runs_total=0
cpu_total=0
retry_options=()
start_fallback=
analysis_pattern='^[[:space:]]*\.?(tran|ac|dc|op|noise)([[:space:]]|$)'
failure_pattern='^[[:space:]]*(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|measure.*failed|no such vector'
op_failure_pattern='operating point could not be simulated|transient op failed'

# run_attempt NAME DECK: one ngspice run of DECK in the run folder, counted
run_attempt() {
    local name=$1 deck=$2 seconds analyses status=0
    analyses=$(grep -Eic "$analysis_pattern" "$deck" || true)
    # Progress goes to stderr. Inside a part of parallel_parts the count is that part's own.
    echo "$bench_name: starting $name after $runs_total runs" >&2
    (cd "$run_dir" && /usr/bin/time -f '%U %S' -o "$name.cpu" ngspice -b "$deck" >"$name.log" 2>&1) || status=$?
    seconds=$(awk 'END { print $1 + $2 }' "$run_dir/$name.cpu" 2>/dev/null || echo 0)
    cpu_total=$(awk -v a="$cpu_total" -v b="$seconds" 'BEGIN { printf "%.2f", a + b }')
    [ $status -eq 0 ] && ! grep -Eiq "$failure_pattern" "$run_dir/$name.log" || return 1
    runs_total=$((runs_total + analyses))
    last_cpu=$seconds
}

run_deck() {
    local name=$1 options deck=$run_dir/$1.sp log=$run_dir/$1.log attempt=$run_dir/$1.run.sp analyses
    [ -f "$deck" ] || die "no deck $deck"
    ! grep -q "$root/ip/strobe_wires\.inc" "$deck" || die "$deck takes the wire loads from ip/, not from $wires"
    # grep -c exits 1 on a count of 0, which would end the bench here without a word
    analyses=$(grep -Eic "$analysis_pattern" "$deck" || true)
    [ "$analyses" -gt 0 ] || die "$deck holds no analysis"
    local tries=0
    for options in "" "${retry_options[@]}"; do
        if [ -n "$options" ]; then
            sed "1a .options $options" "$deck" >"$attempt"
        else
            cp "$deck" "$attempt"
        fi
        if run_attempt "$name" "$attempt"; then
            [ -n "$options" ] && echo "$name: ran with .options $options" >>"$run_dir/retries.log"
            return 0
        fi
        # A failed attempt's log is kept beside the deck, since the next attempt writes NAME.log
        tries=$((tries + 1))
        cp "$log" "$run_dir/$name.failed$tries.log" 2>/dev/null || true
    done
    if [ -n "$start_fallback" ] && grep -Eiq "$op_failure_pattern" "$log"; then
        "$start_fallback" "$name"
        cp "$deck" "$attempt"
        if run_attempt "$name" "$attempt"; then
            echo "$name: ran from the start that $start_fallback gave" >>"$run_dir/retries.log"
            return 0
        fi
    fi
    die "$name did not run cleanly with any option set, see $log"
}

# start_from_op NAME: a start_fallback for a deck without a control section. The deck's circuit
# alone gets an op, whose source stepping can converge where the transient's own start does not
# (ss devices at -40 C), and every node of it then goes into the deck as an .ic. No node is left
# free, so the transient begins at that operating point and not at a partly settled state.
start_from_op() {
    local name=$1 deck=$run_dir/$1.sp
    grep -qi '^[[:space:]]*\.control' "$deck" && die "start_from_op cannot rewrite $deck, which has a control section"
    sed -E -e '/^[[:space:]]*\.(tran|meas|measure)([[:space:]]|$)/Id' \
        -e "s|^\.end\$|.control\nop\nwrnodev $run_dir/$name.ic\n.endc\n.end|" "$deck" >"$run_dir/$name.op.sp"
    rm -f "$run_dir/$name.ic"
    run_attempt "$name.op" "$run_dir/$name.op.sp" || die "$name.op found no operating point either, see $run_dir/$name.op.log"
    [ -s "$run_dir/$name.ic" ] || die "$name.op wrote no $run_dir/$name.ic"
    sed -i "s|^\.end\$|.include $run_dir/$name.ic\n.end|" "$deck"
    echo "$name: started from the op of $run_dir/$name.op.sp" >>"$run_dir/retries.log"
}

# PARALLEL RUNS
# run_deck_parallel NAME FOLDER...: run_deck NAME in every folder at once, through parallel_parts
# below, with the bench's totals taking every part's count and CPU seconds. A part that fails
# fails the bench once every part has stopped.
deck_in() { run_dir=$1; run_deck "$2"; }
run_deck_parallel() {
    local name=$1 folder parts=()
    shift
    [ $# -gt 0 ] || die "no folders to run $name in"
    for folder in "$@"; do parts+=("deck_in $folder $name"); done
    parallel_parts "${parts[@]}"
}

# parallel_parts PART...: each PART is a command line of a shell function, such as "edge_chain
# lower", run at once in its own subshell. Shell variables set by a part are lost, so a part hands
# its results on through files. Counts and CPU seconds come back through the part's totals file.
# BENCH_PARTS caps the parts that run at once (unset: all), for benches that share a few cores.
parallel_parts() {
    local part label pids=() labels=() failed=() index runs seconds words limit=${BENCH_PARTS:-0} next=0
    [ $# -gt 0 ] || die "no parts to run"
    [[ $limit =~ ^[0-9]+$ ]] || die "BENCH_PARTS must be a whole number, not '$limit'"
    for part in "$@"; do
        # The oldest part is waited for first, so a slot may stay idle while a later part ends early
        if [ "$limit" -gt 0 ] && [ $((${#pids[@]} - next)) -ge "$limit" ]; then
            wait "${pids[$next]}" || failed+=("${@:next+1:1}")
            next=$((next + 1))
        fi
        label=part_${part//[^A-Za-z0-9_]/_}
        rm -f "$run_dir/$label.totals"
        (
            runs_total=0
            cpu_total=0
            trap 'echo "$runs_total $cpu_total" >"'"$run_dir/$label"'.totals"' EXIT
            read -r -a words <<<"$part"
            "${words[@]}"
        ) &
        pids+=($!)
        labels+=("$label")
    done
    for ((index = next; index < ${#pids[@]}; index++)); do
        wait "${pids[$index]}" || failed+=("${@:index+1:1}")
    done
    for label in "${labels[@]}"; do
        read -r runs seconds <"$run_dir/$label.totals" || die "no run totals for $label"
        runs_total=$((runs_total + runs))
        cpu_total=$(awk -v a="$cpu_total" -v b="$seconds" 'BEGIN { printf "%.2f", a + b }')
    done
    [ ${#failed[@]} -eq 0 ] || die "parts failed: ${failed[*]}"
}

# run_decks NAME...: run_deck of every named deck of the run folder at once
run_decks() {
    local name parts=()
    for name in "$@"; do parts+=("run_deck $name"); done
    parallel_parts "${parts[@]}"
}

# DETECTOR OUTPUT PEAKS
# detector_peaks RAW TAG SUPPLY FROM TO: each of up, upb, dn and dnb over [FROM, TO] as a share of
# the supply, upb and dnb measured down from it, with the time each spends beyond 95% of it as the
# spare, appended to peaks.out of the run folder
detector_peaks() {
    local raw=$1 tag=$2 supply=$3 from=$4 to=$5 output signal
    for output in up:high upb:low dn:high dnb:low; do
        signal=${output%%:*}
        "$tools/measure" peak "$raw" "$signal" "${output#*:}" "$supply" "$from" "$to" 0.95 \
            >"$run_dir/peak_${signal}_$tag.out" || die "no peak of $signal in $raw"
        awk -v signal="$signal" -v tag="$tag" '
            $1 == "peak_pct" { printf "%s_peak_%s_pct = %.2f\n", signal, tag, $3 }
            $1 == "dwell_s" { printf "%s_spare_%s_ps = %.2f\n", signal, tag, 1e12 * $3 }' \
            "$run_dir/peak_${signal}_$tag.out" >>"$run_dir/peaks.out"
    done
}

# detector_peak_figures COUNT: every line of peaks.out, then the smallest peak and spare, of which
# there must be COUNT each
detector_peak_figures() {
    cat "$run_dir/peaks.out"
    awk -v want="$1" -v bench="$bench_name" '
    $1 ~ /_peak_/ { if (peaks++ == 0 || $3 < low) low = $3 }
    $1 ~ /_spare_/ { if (spares++ == 0 || $3 < spare) spare = $3 }
    END {
        if (peaks != want || spares != want) { print bench ": " peaks " peaks and " spares " spares, expected " want " of each" > "/dev/stderr"; exit 1 }
        printf "peak_pct = %.2f\npeak_spare_ps = %.2f\n", low, spare
    }' "$run_dir/peaks.out"
}

# values_of NAME: the "name = number" lines that a deck printed
values_of() { grep -E '^[a-z_][a-z_0-9]* += +[-+0-9.eE]+[[:space:]]*$' "$run_dir/$1.log" || true; }

# value_in NAME KEY: one printed value, which must be there
value_in() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$run_dir/$1.log")
    [ -n "$found" ] || die "$1 printed no $2, see $run_dir/$1.log"
    echo "$found"
}

# bench_totals: the bench's run count and CPU time, as figures
bench_totals() {
    echo "runs = $runs_total"
    echo "cpu_s = $cpu_total"
}
