# Sourced after bench_setup, whose cells must include strobe_bias, strobe_ldo, strobe_ring and
# strobe_restorer.

preset_calc() { awk "BEGIN { print $* }"; }
preset_value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$2"; }

# Static controls through 1 kOhm, as from a logic output
preset_drive() { printf 'v%s %s_source 0 %s\nr%s %s_source %s 1k\n' "$1" "$1" "$2" "$1" "$1" "$1"; }

preset_bits() {
    local prefix=$1 value=$2 width=$3 bit
    for ((bit = 0; bit < width; bit++)); do
        preset_drive "$prefix$bit" "{$(((value >> bit) & 1))*vdd}"
    done
}

preset_head() {
    cat <<EOF
$1
.include $header
.include $wires
.include $root/ip/strobe_window.inc
.include $root/ip/strobe_devices.inc
.include $cells
EOF
}

# One deck through run_deck, then its raw file must reach the stop time
preset_run() {
    local name=$1 stop=$2
    run_deck "$name"
    [ -s "$run_dir/$name.raw" ] || die "$name wrote no raw file, see $run_dir/$name.log"
    "$tools/measure" ends "$run_dir/$name.raw" "$stop" >/dev/null || die "$name stopped before $stop s, see $run_dir/$name.log"
}

# RING ON AN IDEAL VREG
# preset_ring_deck NAME BAND VREG: prints the frequency and the ring's supply current
preset_ring_deck() {
    local name=$1 band=$2 vreg=$3 half
    {
        preset_head "ring for the preset, band $band, vreg $vreg"
        echo "vsupply vdd 0 {vdd}"
        echo "vvreg vreg 0 $vreg"
        preset_bits band "$band" 3
        echo "xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring"
        echo "cload ring_out 0 {8f*cscale}"
        echo ".options method=trap"
        echo ".control"
        echo "save v(ring_out) i(vvreg)"
        echo "tran 1p 4n 0 1p"
        echo "write $name.raw v(ring_out) i(vvreg)"
        echo ".endc"
        echo ".end"
    } >"$run_dir/$name.sp"
    preset_run "$name" 4e-9
    half=$(preset_calc "$(preset_supply) / 2")
    "$tools/measure" freq "$run_dir/$name.raw" ring_out "$half" 1.5e-9 4e-9 >"$run_dir/$name.freq" || die "no ring frequency in $name"
    "$tools/measure" average "$run_dir/$name.raw" "i(vvreg)" 1.5e-9 4e-9 >"$run_dir/$name.current" || die "no ring current in $name"
    echo "$(preset_value freq_hz "$run_dir/$name.freq") $(preset_value average "$run_dir/$name.current" | tr -d -)"
}

# REGULATOR AND RING FROM VCTRL
# preset_regulated_deck NAME BAND VCTRL: prints the frequency and the average VREG. The fit
# carries the regulator's offset and the effect of its ripple on the ring.
preset_regulated_deck() {
    local name=$1 band=$2 vctrl=$3 half
    {
        preset_head "regulator and ring for the preset, band $band, vctrl $vctrl"
        echo "vsupply vdd 0 {vdd}"
        echo "vvctrl vctrl 0 $vctrl"
        preset_bits band "$band" 3
        preset_bits seg 15 4
        echo "xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias"
        echo "rpump_load ibias_pump 0 40k"
        echo "xldo vdd 0 vctrl vreg ibias_amp seg0 seg1 seg2 seg3 strobe_ldo"
        echo "xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring"
        echo "cload ring_out 0 {8f*cscale}"
        echo ".ic v(xring.ring1)=0 v(xring.ring2)=$vctrl v(xring.ring3)=$(preset_calc "$vctrl / 2")"
        echo ".options method=trap"
        echo ".control"
        echo "save v(ring_out) v(vreg)"
        echo "tran 1p 9n 0 1p"
        echo "write $name.raw v(ring_out) v(vreg)"
        echo ".endc"
        echo ".end"
    } >"$run_dir/$name.sp"
    preset_run "$name" 9e-9
    half=$(preset_calc "$(preset_supply) / 2")
    "$tools/measure" freq "$run_dir/$name.raw" ring_out "$half" 3e-9 9e-9 >"$run_dir/$name.freq" || die "no ring frequency in $name"
    "$tools/measure" average "$run_dir/$name.raw" vreg 3e-9 9e-9 >"$run_dir/$name.vreg" || die "no VREG average in $name"
    echo "$(preset_value freq_hz "$run_dir/$name.freq") $(preset_value average "$run_dir/$name.vreg")"
}

# The corner's supply, from the header
preset_supply() {
    local supply
    supply=$(grep -io '^\.param vdd=[0-9.]*' "$header" | head -n 1 | cut -d= -f2)
    [ -n "$supply" ] || die "no vdd in $header"
    echo "$supply"
}

# BAND
# preset_band GHZ: the band whose ring on an ideal VREG of 0.45 V runs nearest GHZ, as the band
# search sees it with VCTRL held, in preset_band_value
preset_band() {
    local target=${1}e9 best=1e30 candidate frequency error tag=${1//./p}
    [ -x "$tools/measure" ] || die "missing $tools/measure; run make tools first"
    preset_band_value=
    for candidate in 0 1 2 3 4 5 6 7; do
        read -r frequency _ < <(preset_ring_deck "preset_${tag}_band$candidate" "$candidate" 0.45)
        [ -n "$frequency" ] || die "no frequency for band $candidate"
        error=$(preset_calc "($frequency - $target)^2")
        if awk -v a="$error" -v b="$best" 'BEGIN { exit !(a < b) }'; then
            best=$error
            preset_band_value=$candidate
        fi
    done
    [ -n "$preset_band_value" ] || die "no band found for $1 GHz"
}

# LOCK POINT
# preset_lock GHZ: preset_band, then a secant on VCTRL from 0.43 and 0.47 V through the regulator
# and ring, one more run there, and a line through the two runs nearest the lock. Sets
# preset_vctrl, preset_kvco (Hz/V) and the line's two points preset_fit_a and preset_fit_b
# ("vctrl frequency").
preset_lock() {
    local target=${1}e9 tag=${1//./p} vctrl_a=0.43 vctrl_b=0.47 vctrl_c freq_a freq_b freq_c
    preset_band "$1"
    read -r freq_a _ < <(preset_regulated_deck "preset_${tag}_fit_a" "$preset_band_value" "$vctrl_a")
    read -r freq_b _ < <(preset_regulated_deck "preset_${tag}_fit_b" "$preset_band_value" "$vctrl_b")
    vctrl_c=$(preset_calc "$vctrl_a + ($target - $freq_a) * ($vctrl_b - $vctrl_a) / ($freq_b - $freq_a)")
    read -r freq_c _ < <(preset_regulated_deck "preset_${tag}_fit_c" "$preset_band_value" "$vctrl_c")
    if awk -v f="$freq_c" -v t="$target" 'BEGIN { exit !(f < t) }'; then
        preset_kvco=$(preset_calc "($freq_b - $freq_c) / ($vctrl_b - $vctrl_c)")
        preset_fit_a="$vctrl_c $freq_c"
        preset_fit_b="$vctrl_b $freq_b"
    else
        preset_kvco=$(preset_calc "($freq_c - $freq_a) / ($vctrl_c - $vctrl_a)")
        preset_fit_a="$vctrl_a $freq_a"
        preset_fit_b="$vctrl_c $freq_c"
    fi
    preset_vctrl=$(preset_calc "$vctrl_c + ($target - $freq_c) / $preset_kvco")
}

# RING LOAD ON VREG
# preset_ring_load: the ring's resistance on VREG near 0.45 V in the chosen band, from runs at 0.42
# and 0.48 V, in preset_ring_ohm
preset_ring_load() {
    local current_a current_b
    [ -n "${preset_band_value:-}" ] || die "preset_ring_load needs preset_band first"
    read -r _ current_a < <(preset_ring_deck preset_ring_load_a "$preset_band_value" 0.42)
    read -r _ current_b < <(preset_ring_deck preset_ring_load_b "$preset_band_value" 0.48)
    preset_ring_ohm=$(preset_calc "0.45 / (($current_a + $current_b) / 2)")
}
