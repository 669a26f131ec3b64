strobe_filter precharge from empty capacitors
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS AND VMID
* The divider and the 10 uA line of strobe_bias, rebuilt from ideal parts to save run time
Rtop vdd vmid {250k*rscale}
Rbottom vmid 0 {450k*rscale}
Cw_vmid vmid 0 {cwire_block*cscale}
ibias vdd ibias 10u
Nbias ibias ibias 0 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Cw_ibias ibias 0 {cwire_block*cscale}

* HOLD
vstep step 0 pulse({vdd} 0 1n 20p 20p 1u 2u)
Xdrive 0 vdd step hold INVx2_ASAP7_75t_R
Cw_hold hold 0 {cwire_block*cscale}

* BLOCK
Xfilter vdd 0 vctrl vmid hold ibias strobe_filter
Cw_vctrl vctrl 0 {cwire_block*cscale}
.ic v(vctrl)=0 v(xfilter.inner)=0

.options method=trap
.tran 10p 400n
.control
run
let error = v(vctrl) - v(vmid)
let error_mv = abs(error)*1000
meas tran last_out when error_mv=5 fall=last
meas tran at_20mv when error_mv=20 fall=last
meas tran final_error avg error from=390n to=400n
meas tran half when v(vctrl)=0.225 rise=1
meas tran peak_supply min i(vsupply) from=1n to=400n
let settle_ns = last_out*1e9 - 1
let final_mv = final_error*1000
let half_ns = half*1e9 - 1
let tau_ns = (last_out - at_20mv)*1e9/log(4)
echo "precharge_settle_ns = $&settle_ns"
echo "precharge_half_ns = $&half_ns"
echo "precharge_error_mv = $&final_mv"
echo "precharge_tau_ns = $&tau_ns"
let peak_ma = -peak_supply*1000
echo "precharge_peak_supply_ma = $&peak_ma"
.endc
.end
