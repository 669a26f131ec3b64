Divider testbench: restored ring clock into strobe_ilfd at a lock-point VREG
* The seed option must come before the corner header, whose own seed would otherwise win.
@SEEDLINE@
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.param mismatch=@MISMATCH@
.include @CELLS@
.include @KIT@

.param fin=6.4g enable=1 vr={vmid} b0=0 b1=0 b2=0 c0=0 c1=0 c2=1 m0=1 m1=1
.param sweep=0 lead=1n seg=2n edge=10p

* SUPPLIES
Vdrive vdrive 0 {vdd}
Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}

* RING CLOCK
* A kit inverter stands for the ring's restorer, with 20 ps edges at its input.
Vsource source 0 pulse({vdd} 0 0 20p 20p {0.5/fin-20p} {1/fin})
Xdriver 0 vdrive source inj INVx2_ASAP7_75t_R

* CONTROLS
* With sweep=1 the code bits count up from 0 to 7, one step every seg after lead.
Venable inj_en 0 {enable*vdd}
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vband2 band2 0 {b2*vdd}
Vcode0 code0 0 pulse({(1-sweep)*c0*vdd} {(sweep+(1-sweep)*c0)*vdd} {lead+seg} {edge} {edge} {seg-edge} {2*seg})
Vcode1 code1 0 pulse({(1-sweep)*c1*vdd} {(sweep+(1-sweep)*c1)*vdd} {lead+2*seg} {edge} {edge} {2*seg-edge} {4*seg})
Vcode2 code2 0 pulse({(1-sweep)*c2*vdd} {(sweep+(1-sweep)*c2)*vdd} {lead+4*seg} {edge} {edge} {4*seg-edge} {8*seg})
Vmod0 mod0 0 {m0*vdd}
Vmod1 mod1 0 {m1*vdd}

* DIVIDER
Xilfd vdd vreg 0 inj inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd
@OUTPUT@

* WIRES
Cw_inj inj 0 {cwire_block*cscale}
Cw_inj_en inj_en 0 {cwire_block*cscale}
Cw_vreg vreg 0 {cwire_block*cscale}
Cw_ilfd_out ilfd_out 0 {cwire_block*cscale}
Cw_band0 band0 0 {cwire_block*cscale}
Cw_band1 band1 0 {cwire_block*cscale}
Cw_band2 band2 0 {cwire_block*cscale}
Cw_code0 code0 0 {cwire_block*cscale}
Cw_code1 code1 0 {cwire_block*cscale}
Cw_code2 code2 0 {cwire_block*cscale}
Cw_mod0 mod0 0 {cwire_block*cscale}
Cw_mod1 mod1 0 {cwire_block*cscale}

* START STATE
.ic v(xilfd.out1p)={vr} v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3
.ic v(xilfd.xrestore.x)={vdd/2} v(xilfd.xrestore.y)={vdd/2}

.options method=trap
.control
@RUNS@
.endc
.end
