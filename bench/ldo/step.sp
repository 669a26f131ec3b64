strobe_ldo load step from 0.5 to 4 mA
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vctrl vctrl 0 {vmid}
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS LINE
* A 10 uA reference into the convention's device stands in for strobe_bias to save run time.
ibias vdd ibias 10u
Nbias ibias ibias 0 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Cw_ibias ibias 0 {cwire_block*cscale}

* BLOCK
Xldo vdd 0 vctrl vreg ibias vdd vdd vdd vdd strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* LOAD
* 0.5 mA in the resistor, 3.5 mA more from 5 to 15 ns with 100 ps edges
Rload vreg 0 {vmid/0.5m}
Cload vreg 0 0.5p
istep vreg 0 pulse(0 3.5m 5n 100p 100p 10n 100n)

.options method=trap
.tran 1p 25n
.control
run
meas tran before avg v(vreg) from=4n to=5n
meas tran loaded avg v(vreg) from=14n to=15n
meas tran droop min v(vreg) from=5n to=8n
meas tran rise max v(vreg) from=15n to=18n
meas tran after avg v(vreg) from=24n to=25n
let droop_mv = (before - droop)*1000
let overshoot_mv = (rise - after)*1000
let load_regulation_mv = (before - loaded)*1000
let band_lo = loaded - 0.005
let band_hi = loaded + 0.005
meas tran leave_band when v(vreg)=$&band_lo fall=1 from=5n
meas tran back_in when v(vreg)=$&band_lo rise=last from=5n to=15n
let settle_ns = (back_in - 5n)*1e9
echo "step_droop_mv = $&droop_mv"
echo "step_overshoot_mv = $&overshoot_mv"
echo "step_settle_ns = $&settle_ns"
echo "load_regulation_mv = $&load_regulation_mv"
.endc
.end
