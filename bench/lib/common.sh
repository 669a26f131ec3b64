# Shared set-up for the bench scripts, sourced, never run.
#
# Under signoff the corner's header, the cells and the run folder come from SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR. Run by hand or by make, the same files are made here from
# the locked corner table, ip/ and the kit, in build/bench/BENCH/CORNER.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
tools=$root/build/tools

die() { echo "$bench_name: $*" >&2; exit 1; }

# CORNER HEADER
corner_header() {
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
# bench_setup NAME [CELL...]: without cells, outside signoff, every leaf cell is simulated.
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
        run_dir=$root/build/bench/$bench_name/$corner
        rm -rf "$run_dir"
        mkdir -p "$run_dir"
        header=$run_dir/header.spice
        cells=$run_dir/cells.spice
        corner_header "$corner" >"$header" || die "no corner $corner in the locked limits"
        standalone_netlist "$cells" "$@"
        mkdir -p "$root/build/spice"
        printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
            "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" >"$root/build/spice/.spiceinit"
        export SPICE_USERINIT_DIR=$root/build/spice
    fi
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

