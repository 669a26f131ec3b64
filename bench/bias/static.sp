strobe_bias operating point and quasi-static supply ramp
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY
.csparam supply_v={vdd}
.csparam r_scale={rscale}
vsupply vdd 0 {vdd}

* BLOCK
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}

* REFERENCE DEVICE ON THE AMPLIFIER LINE
* Its drain sits at vdd/2, a typical drain level of the mirrors that copy it.
vhalf half 0 {vdd/2}
Nreference half ibias_amp amp_meter 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
vamp amp_meter 0 0

* PUMP INPUT
vpump ibias_pump pump_diode 0
Npump pump_diode pump_diode 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}

.control
op
let amp_ua = i(vamp)*1e6
let pump_ua = i(vpump)*1e6
let pump_scaled_ua = pump_ua*r_scale
let pump_dev_pct = (pump_scaled_ua/10 - 1)*100
let vmid_v = v(vmid)
let ibias_amp_v = v(ibias_amp)
let power_uw = -i(vsupply)*supply_v*1e6
echo "ibias_amp_ua = $&amp_ua"
echo "ibias_amp_v = $&ibias_amp_v"
echo "ibias_pump_ua = $&pump_ua"
echo "ibias_pump_rscaled_ua = $&pump_scaled_ua"
echo "ibias_pump_dev_pct = $&pump_dev_pct"
echo "vmid_v = $&vmid_v"
echo "bias_power_uw = $&power_uw"
let half_amp = amp_ua*0.5e-6
set half_amp = $&half_amp
set amp_ua = $&amp_ua

* quasi-static ramp from 0 V: the sweep follows the circuit's own branch up
dc vsupply 0 $&supply_v 0.005
let ramp_amp = i(vamp)
let ramp_final_ua = ramp_amp[length(ramp_amp)-1]*1e6
let ramp_ratio = ramp_final_ua/$amp_ua
meas dc start_vdd when i(vamp)=$half_amp rise=1
echo "ramp_final_ua = $&ramp_final_ua"
echo "ramp_ratio = $&ramp_ratio"
echo "ramp_start_vdd = $&start_vdd"
.endc
.end
