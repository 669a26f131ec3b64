strobe_ldo offset, dropout and quiescent current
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

* BLOCK
vldo vdd ldo_supply 0
vsegments segments 0 {vdd}
Xldo ldo_supply 0 vctrl vreg ibias segments segments segments segments strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* LOAD
* A resistor sized for the wanted current at VCTRL, and a current sink for the dropout point
Rload vreg 0 {vc/iload}
Cload vreg 0 0.5p
iextra vreg 0 0

.control
set worst_offset = 0
set windows = ( $&window_lo $&window_mid $&window_hi )
set names = ( lo mid hi )
set index = 1
foreach vc_now $windows
  set point_offset = 0
  foreach load 0.5m 1m 2m 4m
    alterparam vc = $vc_now
    alterparam iload = $load
    reset
    op
    let offset = (v(vreg) - v(vctrl))*1000
    let size = abs(offset)
    if size > abs($point_offset)
      set point_offset = $&offset
    end
    if size > abs($worst_offset)
      set worst_offset = $&offset
    end
    destroy all
  end
  echo "offset_$names[$index]_mv = $point_offset"
  let next = $index + 1
  set index = $&next
end
echo "offset_max_mv = $worst_offset"

* quiescent current at mid window, 2 mA
alterparam vc = $&window_mid
alterparam iload = 2m
reset
op
let quiescent_ua = (i(vldo) - v(vreg)/@rload[resistance])*1e6
let input_na = -i(vctrl)*1e9
echo "quiescent_ua = $&quiescent_ua"
echo "vctrl_input_na = $&input_na"
destroy all

* every segment disabled: VREG must collapse
alterparam vc = $&window_mid
alterparam iload = 0.5m
reset
alter vsegments dc = 0
op
let off_mv = v(vreg)*1000
echo "vreg_all_off_mv = $&off_mv"
destroy all

* dropout: 0.665 V supply, VCTRL at the rail so the amplifier drives the pass gates fully, 4 mA
alterparam iload = 1n
reset
alter vsupply dc = 0.665
alter vctrl dc = 0.665
alter iextra dc = 4m
op
let dropout_mv = (0.665 - v(vreg))*1000
let gate_v = v(xldo.gate)
echo "dropout_mv = $&dropout_mv"
echo "dropout_gate_v = $&gate_v"
.endc
.end
