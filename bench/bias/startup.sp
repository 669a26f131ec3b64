strobe_bias start-up from a fast supply step
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY
.csparam supply_v={vdd}
.csparam r_scale={rscale}
vsupply vdd 0 pwl(0 0 1n {vdd})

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

.options method=trap
.tran 1p 80n
.control
run
meas tran amp_end find i(vamp) at=80n
meas tran pump_end find i(vpump) at=80n
let amp_mark = 0.9*amp_end
let pump_mark = 0.9*pump_end
set amp_mark = $&amp_mark
set pump_mark = $&pump_mark
meas tran amp_settled when i(vamp)=$amp_mark rise=1
meas tran pump_settled when i(vpump)=$pump_mark rise=1
let start_amp_ns = amp_settled*1e9
let start_pump_ns = pump_settled*1e9
let start_amp_ua = amp_end*1e6
let start_pump_ua = pump_end*1e6
echo "start_amp_ns = $&start_amp_ns"
echo "start_pump_ns = $&start_pump_ns"
echo "start_amp_end_ua = $&start_amp_ua"
echo "start_pump_end_ua = $&start_pump_ua"
.endc
.end
