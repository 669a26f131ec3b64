strobe_ldo closed-loop response from VCTRL and from the supply to VREG
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* SUPPLY AND CONTROL
.param vc=0.45 iload=2m
vsupply vdd 0 dc {vdd} ac 0
vctrl vctrl 0 dc {vc} ac 1
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS
Xbias vdd 0 ibias ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Cw_ibias ibias 0 {cwire_block*cscale}

* BLOCK
Xldo vdd 0 vctrl vreg ibias vdd vdd vdd vdd strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* LOAD
Rload vreg 0 {vc/iload}
Cload vreg 0 0.5p

.control
@RUNS@
.endc
.end
