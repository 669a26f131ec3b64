ring oscillator over band and VREG
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

.param vr={vmid} b0=0 b1=0 b2=0

* SUPPLIES AND BAND BITS
Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vband2 band2 0 {b2*vdd}

* RING
Xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring

* LOAD
Cload ring_out 0 {6f*cscale} $ output gate clock input, ILFD injection switch and capacitor

* WIRES
Cw_vreg vreg 0 {cwire_block*cscale}
Cw_band0 band0 0 {cwire_block*cscale}
Cw_band1 band1 0 {cwire_block*cscale}
Cw_band2 band2 0 {cwire_block*cscale}
Cw_ring_out ring_out 0 {cwire_block*cscale}

* START
* ring3 starts at its mean, so the restorer's coupling capacitor needs no settling.
.ic v(xring.ring1)=0 v(xring.ring2)={vr} v(xring.ring3)={vr/2}

.options method=trap
.control
@RUNS@
.endc
.end
