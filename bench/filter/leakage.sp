strobe_filter leakage into VCTRL with hold low, and the held level with hold high
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* SUPPLY
.param level={vmid} forcing=1m
.csparam window_lo={vctrl_lo}
.csparam window_mid={vmid}
.csparam window_hi={vctrl_hi}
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
vstep step 0 {vdd}
Xdrive 0 vdd step hold INVx2_ASAP7_75t_R
Cw_hold hold 0 {cwire_block*cscale}

* BLOCK
* VCTRL is held by a source; its current is what the filter leaks into the pump node.
* For the held level the source is cut off by a huge series resistor.
vfilter vdd filter_supply 0
Xfilter filter_supply 0 vctrl vmid hold ibias strobe_filter
Cw_vctrl vctrl 0 {cwire_block*cscale}
Rforce vctrl forced {forcing}
vforce forced 0 {level}

.control
* hold low: leakage at the ends and middle of the window, positive into VCTRL
alterparam level = $&window_lo
reset
op
let leak_na = i(vforce)*1e9
echo "leakage_lo_na = $&leak_na"
destroy all

alterparam level = $&window_mid
reset
op
let leak_na = i(vforce)*1e9
echo "leakage_mid_na = $&leak_na"
let lock_ua = i(vfilter)*1e6
echo "lock_supply_ua = $&lock_ua"
destroy all

alterparam level = $&window_hi
reset
op
let leak_na = i(vforce)*1e9
echo "leakage_hi_na = $&leak_na"
destroy all

* hold high, VCTRL free: the level that the follower holds
alterparam forcing = 1e15
reset
alter vstep dc = 0
op
let held_mv = (v(vctrl) - v(vmid))*1000
let vmid_v = v(vmid)
let follower_ua = i(vfilter)*1e6
echo "follower_offset_mv = $&held_mv"
echo "vmid_v = $&vmid_v"
echo "hold_supply_ua = $&follower_ua"
.endc
.end
