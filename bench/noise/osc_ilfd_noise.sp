ILFD core held at points of its cycle, noise current into out1p and out2p
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* KLU gives wrong .noise results, so this deck keeps the default solver
.options sparse

* SUPPLIES, BAND, CODE AND ENABLE
Vdd vdd 0 {vdd}
Vreg vreg 0 dc 0 ac 1
Vband0 band0 0 @BAND0@
Vband1 band1 0 @BAND1@
Vband2 band2 0 @BAND2@
Vcode0 code0 0 @CODE0@
Vcode1 code1 0 @CODE1@
Vcode2 code2 0 @CODE2@
Vinj inj 0 0
Vinj_en inj_en 0 0

* CORE, EVERY OUTPUT HELD
* The tail nodes are left free, so a tail device's noise splits between the stage's outputs as
* it does in the running core.
Xilfd vdd vreg 0 inj inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd
Vhold1p xilfd.out1p 0 0
Vhold1n xilfd.out1n 0 0
Vhold2p xilfd.out2p 0 0
Vhold2n xilfd.out2n 0 0
Hsense1 sense1 0 Vhold1p 1
Hsense2 sense2 0 Vhold2p 1

* LOAD
Ctspc ilfd_out 0 {2f*cscale} $ clock input of the TSPC

.control
@RUNS@
.endc
.end
