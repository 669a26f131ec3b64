ILFD on its rail, injected from a clock through kit inverters or running free
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param vr={vmid} fin=6.4g drive=0 injection=0 b0=0 b1=0 b2=0 c0=0 c1=0 c2=0
.param sweep=0 lead=1n seg=2n edge=15p

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}

* RING CLOCK
* A kit inverter stands for the ring's restorer, with 20 ps edges at its input, as in the ILFD
* bench. drive=0 holds inj low.
Vclock clock 0 pulse({vdd} {(1-drive)*vdd} 0 20p 20p {0.5/fin-20p} {1/fin})
Xdriver 0 vdd clock inj INVx2_ASAP7_75t_R

* BAND, CODE AND ENABLE
* With sweep=1 the code counts up from 0 to 7, one step every seg after lead.
Vband0 band0_source 0 {b0*vdd}
Vband1 band1_source 0 {b1*vdd}
Vband2 band2_source 0 {b2*vdd}
Vcode0 code0_source 0 pulse({(1-sweep)*c0*vdd} {(sweep+(1-sweep)*c0)*vdd} {lead+seg} {edge} {edge} {seg-edge} {2*seg})
Vcode1 code1_source 0 pulse({(1-sweep)*c1*vdd} {(sweep+(1-sweep)*c1)*vdd} {lead+2*seg} {edge} {edge} {2*seg-edge} {4*seg})
Vcode2 code2_source 0 pulse({(1-sweep)*c2*vdd} {(sweep+(1-sweep)*c2)*vdd} {lead+4*seg} {edge} {edge} {4*seg-edge} {8*seg})
Vinj_en inj_en_source 0 {injection*vdd}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rinj_en inj_en_source inj_en 1k

* BLOCK AND LOAD
Xilfd vdd vreg 0 inj inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd
Ctspc ilfd_out 0 {2f*cscale} $ clock input of the TSPC

* WIRES
Cw_inj inj 0 {cwire_block*cscale}
Cw_vreg vreg 0 {cwire_block*cscale}
Cw_ilfd_out ilfd_out 0 {cwire_block*cscale}
Cw_band0 band0 0 {cwire_block*cscale}
Cw_band1 band1 0 {cwire_block*cscale}
Cw_band2 band2 0 {cwire_block*cscale}
Cw_code0 code0 0 {cwire_block*cscale}
Cw_code1 code1 0 {cwire_block*cscale}
Cw_code2 code2 0 {cwire_block*cscale}
Cw_inj_en inj_en 0 {cwire_block*cscale}

* START
* The core starts away from its balance point and the restorer at its trip point.
.ic v(xilfd.out1p)={vr} v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3
.ic v(xilfd.xrestore.x)={vdd/2} v(xilfd.xrestore.y)={vdd/2}

.options method=trap
.control
@RUNS@
.endc
.end
