Divider testbench: the ring on VREG clocks strobe_ilfd, as in the loop
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

.param vr={vmid} b0=0 b1=0 b2=0 c0=0 c1=0 c2=1 enable=1
.param sweep=0 lead=1n seg=2n edge=10p

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}

* CONTROLS
* Through 1 kOhm, as from a logic output. With sweep=1 the code bits count up from 0 to 7, one
* step every seg after lead.
Vband0 band0_source 0 {b0*vdd}
Vband1 band1_source 0 {b1*vdd}
Vband2 band2_source 0 {b2*vdd}
Vcode0 code0_source 0 pulse({(1-sweep)*c0*vdd} {(sweep+(1-sweep)*c0)*vdd} {lead+seg} {edge} {edge} {seg-edge} {2*seg})
Vcode1 code1_source 0 pulse({(1-sweep)*c1*vdd} {(sweep+(1-sweep)*c1)*vdd} {lead+2*seg} {edge} {edge} {2*seg-edge} {4*seg})
Vcode2 code2_source 0 pulse({(1-sweep)*c2*vdd} {(sweep+(1-sweep)*c2)*vdd} {lead+4*seg} {edge} {edge} {4*seg-edge} {8*seg})
Venable inj_en_source 0 {enable*vdd}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Renable inj_en_source inj_en 1k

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
* Ring and core start apart from their balanced points, and ring3 and the restorers at their
* means, so that nothing builds up from noise.
.ic v(xring.ring1)=0 v(xring.ring2)={vr} v(xring.ring3)={vr/2}
.ic v(xilfd.out1p)={vr} v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3
.ic v(xilfd.xrestore.x)={vdd/2} v(xilfd.xrestore.y)={vdd/2}

.options method=trap
.control
@RUNS@
.endc
.end
