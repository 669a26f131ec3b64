strobe_bias with threshold mismatch, one seed
* The seed option must come before the corner header, whose own seed would otherwise win.
.option seed=@SEED@
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.param mismatch=1
.include @CELLS@

* SUPPLY
vsupply vdd 0 {vdd}

* BLOCK
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}

* LOADS
vhalf half 0 {vdd/2}
Nreference half ibias_amp amp_meter 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
vamp amp_meter 0 0
vpump ibias_pump pump_diode 0
Npump pump_diode pump_diode 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}

.control
op
let amp_ua = i(vamp)*1e6
let pump_ua = i(vpump)*1e6
echo "seed_amp_ua = $&amp_ua"
echo "seed_pump_ua = $&pump_ua"
.endc
.end
