strobe_ldo offset, dropout and quiescent current
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY AND CONTROL
.param vc=0.45 iload=2m
.csparam window_mid={vmid}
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
* A resistor sized for the ring's current at VCTRL, and a current sink for the dropout point
Rload vreg 0 {vc/iload}
Cload vreg 0 0.5p
iextra vreg 0 0

.control
@RUNS@

* every segment disabled: VREG must collapse
alterparam vc = $&window_mid
alterparam iload = 0.5m
reset
alter vsegments dc = 0
op
let off_mv = v(vreg)*1000
echo "vreg_all_off_mv = $&off_mv"
destroy all

* dropout: 0.665 V supply, VCTRL at the rail so that the amplifier drives the pass gates fully,
* and the ring's full current at the window top
alterparam iload = 1n
reset
alter vsupply dc = 0.665
alter vctrl dc = 0.665
alter iextra dc = @FULL@
op
let dropout_mv = (0.665 - v(vreg))*1000
let gate_v = v(xldo.gate)
echo "dropout_mv = $&dropout_mv"
echo "dropout_gate_v = $&gate_v"
.endc
.end
