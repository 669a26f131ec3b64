strobe_ldo loop gain, loop broken at the amplifier's feedback input
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY AND CONTROL
.param vc=0.45 iload=2m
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
Xamp vdd 0 vctrl feedback gate ibias vdd strobe_ldo_amp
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
@RUNS@
.endc
.end
