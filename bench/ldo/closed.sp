strobe_ldo closed-loop response from VCTRL to VREG
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY AND CONTROL
.param vc=0.45 iload=2m
.csparam window_lo={vctrl_lo}
.csparam window_mid={vmid_nom}
.csparam window_hi={vctrl_hi}
vsupply vdd 0 {vdd}
vctrl vctrl 0 dc {vc} ac 1
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS
Xbias vdd 0 ibias ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Cw_ibias ibias 0 {cwire_block*cscale}

* BLOCK
Xldo vdd 0 vctrl vreg ibias vdd vdd vdd vdd strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* LOAD
Rload vreg 0 {vc/iload}
Cload vreg 0 0.5p

.control
set bw_min = 1e15
set bw_max = 0
set peak_max = -100
set windows = ( $&window_lo $&window_mid $&window_hi )
foreach vc_now $windows
  foreach load 0.5m 1m 2m 4m
    alterparam vc = $vc_now
    alterparam iload = $load
    reset
    ac dec 50 1e5 1e11
    let response_db = db(v(vreg))
    let low_db = response_db[0]
    let peak = vecmax(response_db) - low_db
    let corner_db = low_db - 3
    meas ac corner when response_db=corner_db fall=1
    if corner < $bw_min
      set bw_min = $&corner
      set bw_case = "$vc_now V $load A"
    end
    if corner > $bw_max
      set bw_max = $&corner
    end
    if peak > $peak_max
      set peak_max = $&peak
    end
    destroy all
  end
end
let bw_min_mhz = $bw_min/1e6
let bw_max_mhz = $bw_max/1e6
echo "bandwidth_mhz = $&bw_min_mhz"
echo "bandwidth_max_mhz = $&bw_max_mhz"
echo "peaking_db = $peak_max"
echo "lowest bandwidth at $bw_case"
.endc
.end
