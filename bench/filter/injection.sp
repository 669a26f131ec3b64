strobe_filter VCTRL step when the hold switches open
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS AND VMID
* The divider and the 10 uA line of strobe_bias, rebuilt from ideal parts
Rtop vdd vmid {250k*rscale}
Rbottom vmid 0 {450k*rscale}
Cw_vmid vmid 0 {cwire_block*cscale}
ibias vdd ibias 10u
Nbias ibias ibias 0 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Cw_ibias ibias 0 {cwire_block*cscale}

* HOLD
* High from the operating point, released at 2 ns
vstep step 0 pulse(0 {vdd} 2n 20p 20p 1u 2u)
Xdrive 0 vdd step hold INVx2_ASAP7_75t_R
Cw_hold hold 0 {cwire_block*cscale}

* BLOCK
Xfilter vdd 0 vctrl vmid hold ibias strobe_filter
Cw_vctrl vctrl 0 {cwire_block*cscale}

.options method=trap
.tran 2p 60n
.control
run
meas tran before avg v(vctrl) from=1.5n to=2n
meas tran peak_high max v(vctrl) from=2n to=3n
meas tran peak_low min v(vctrl) from=2n to=3n
meas tran after avg v(vctrl) from=55n to=60n
let injection_mv = (after - before)*1000
let kick_up_mv = (peak_high - before)*1000
let kick_down_mv = (peak_low - before)*1000
echo "injection_mv = $&injection_mv"
echo "injection_peak_up_mv = $&kick_up_mv"
echo "injection_peak_down_mv = $&kick_down_mv"
.endc
.end
