ILFD tracking testbench: strobe_ring and strobe_ilfd on one VREG, injection off
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

.param vr=0.45 b0=0 b1=0 b2=0 c0=0 c1=0 c2=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}

* CONTROLS
* Through 1 kOhm, as from a logic output. inj_en is held low, so the ring clock reaches the
* ILFD's enable gate but the core runs free.
Vband0 band0_source 0 {b0*vdd}
Vband1 band1_source 0 {b1*vdd}
Vband2 band2_source 0 {b2*vdd}
Vcode0 code0_source 0 {c0*vdd}
Vcode1 code1_source 0 {c1*vdd}
Vcode2 code2_source 0 {c2*vdd}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Renable inj_en 0 1k

* RING AND DIVIDER
Xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring
Xilfd vdd vreg 0 ring_out inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd
Cgate ring_out 0 {2f*cscale} $ clock input of strobe_gate
Cclock ilfd_out 0 {2f*cscale} $ clock input of strobe_tspc

* WIRES
Cw_vreg vreg 0 {cwire_block*cscale}
Cw_ring_out ring_out 0 {cwire_block*cscale}
Cw_ilfd_out ilfd_out 0 {cwire_block*cscale}
Cw_inj_en inj_en 0 {cwire_block*cscale}
Cw_band0 band0 0 {cwire_block*cscale}
Cw_band1 band1 0 {cwire_block*cscale}
Cw_band2 band2 0 {cwire_block*cscale}
Cw_code0 code0 0 {cwire_block*cscale}
Cw_code1 code1 0 {cwire_block*cscale}
Cw_code2 code2 0 {cwire_block*cscale}

* START STATE
.ic v(xring.ring1)=0 v(xring.ring2)={vr} v(xring.ring3)={vr/2}
.ic v(xilfd.out1p)={vr} v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3
.ic v(xilfd.xrestore.x)={vdd/2} v(xilfd.xrestore.y)={vdd/2}

.options method=trap
.control
@RUNS@
.endc
.end
