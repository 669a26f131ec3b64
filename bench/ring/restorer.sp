restorer driven from a VREG-level clock
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

.param vr={vmid} freq=2g

* SUPPLY AND SOURCE
* A sine from 0 to VREG stands for the ILFD output, the slowest edges the restorer meets.
Vdd vdd 0 {vdd}
Vsrc source 0 sin({vr/2} {vr/2} {freq})
Rsource source in 1k

* RESTORER
Xrestore vdd 0 in out strobe_restorer

* LOAD
Cload out 0 {6f*cscale} $ same load as ring_out

* WIRES
Cw_in in 0 {cwire_block*cscale}
Cw_out out 0 {cwire_block*cscale}

.options method=trap
.control
@RUNS@
.endc
.end
