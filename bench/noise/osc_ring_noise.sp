ring held at points of its cycle, noise current into ring1
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* KLU gives wrong .noise results, so this deck keeps the default solver
.options sparse

* SUPPLIES AND BAND
Vdd vdd 0 {vdd}
Vreg vreg 0 dc 0 ac 1
Vband0 band0 0 @BAND0@
Vband1 band1 0 @BAND1@
Vband2 band2 0 @BAND2@

* RING, EVERY NODE HELD
* With every node held, the noise current of the stage that drives ring1 (and of ring1's band
* bank) flows into Vhold1 alone, and Hsense gives it as 1 V per A.
Xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring
Vhold1 xring.ring1 0 0
Vhold2 xring.ring2 0 0
Vhold3 xring.ring3 0 0
Hsense sense 0 Vhold1 1

* LOAD
Cgate ring_out 0 {2f*cscale} $ clock input of the output gate

.control
@RUNS@
.endc
.end
