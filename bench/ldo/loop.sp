strobe_ldo loop gain, loop broken at the amplifier's feedback input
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
vctrl vctrl 0 {vc}
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS
Xbias vdd 0 ibias ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Cw_ibias ibias 0 {cwire_block*cscale}

* BLOCK, OPENED
* The two halves of strobe_ldo with its own gate wire. The inductor closes the loop at DC
* and opens it at AC, where the capacitor drives the feedback input from the test source.
Xamp vdd 0 vctrl feedback gate ibias strobe_ldo_amp
Xpass vdd 0 gate vreg vdd vdd vdd vdd strobe_ldo_pass
Cw_gate gate 0 {cwire_local*cscale}
Cw_vreg vreg 0 {cwire_block*cscale}
Lbreak vreg feedback 1g
Cbreak feedback test 1g
vtest test 0 dc 0 ac 1

* LOAD
Rload vreg 0 {vc/iload}
Cload vreg 0 0.5p

.control
set pm_min = 1000
set ugf_min = 1e15
set ugf_max = 0
set windows = ( $&window_lo $&window_mid $&window_hi )
foreach vc_now $windows
  foreach load 0.5m 1m 2m 4m
    alterparam vc = $vc_now
    alterparam iload = $load
    reset
    ac dec 50 1e5 1e11
    let loop_gain = -v(vreg)/v(feedback)
    let loop_db = db(loop_gain)
    let loop_deg = 180*cph(loop_gain)/pi
    meas ac crossing_first when loop_db=0 fall=1
    meas ac crossing_last when loop_db=0 fall=last
    meas ac phase_first find loop_deg at=crossing_first
    meas ac phase_last find loop_deg at=crossing_last
    let margin = 180 + min(phase_first, phase_last)
    if margin < $pm_min
      set pm_min = $&margin
      set pm_case = "$vc_now V $load A"
    end
    if crossing_first < $ugf_min
      set ugf_min = $&crossing_first
    end
    if crossing_last > $ugf_max
      set ugf_max = $&crossing_last
    end
    destroy all
  end
end
let ugf_min_mhz = $ugf_min/1e6
let ugf_max_mhz = $ugf_max/1e6
echo "phase_margin_deg = $pm_min"
echo "loop_crossing_min_mhz = $&ugf_min_mhz"
echo "loop_crossing_max_mhz = $&ugf_max_mhz"
echo "worst phase margin at $pm_case"
.endc
.end
