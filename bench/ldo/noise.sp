strobe_ldo output noise of the closed regulator
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* KLU gives wrong .noise results, so this deck keeps the default solver
.options sparse

* SUPPLY AND CONTROL
.param vc=0.45 iload=2m
vsupply vdd 0 {vdd}
vctrl vctrl 0 dc {vc} ac 0
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS
Xbias vdd 0 ibias ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Cw_ibias ibias 0 {cwire_block*cscale}

* BLOCK
Xldo vdd 0 vctrl vreg ibias vdd vdd vdd vdd strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* LOAD
* The ring's own noise belongs to the ring, so the resistor that stands for its current is quiet.
Rload vreg 0 {vc/iload} noisy=0
Cload vreg 0 0.5p

.control
@RUNS@
.endc
.end
