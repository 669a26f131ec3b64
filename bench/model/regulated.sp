regulator, ring and ILFD from VCTRL, as the loop holds them
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param b0=0 b1=0 b2=0 c0=0 c1=0 c2=1 injection=0
.param v1={vmid} v2={vmid} v3={vmid} v4={vmid} v5={vmid} v6={vmid} first=5n dwell=3.5n
.param tone=0 ftone=200meg
.param sweep=0 lead=1n seg=2n
.param soft=0 on0=0.5n on1=5n on2=9.5n on3=14n
.param edge=20p

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROL VOLTAGE
* The first level holds for the start-up, each later one for a dwell, and a tone can ride on them.
Vsteps steps 0 pwl(0 {v1} {first} {v1} {first+edge} {v2} {first+dwell} {v2} {first+dwell+edge} {v3} {first+2*dwell} {v3}
+ {first+2*dwell+edge} {v4} {first+3*dwell} {v4} {first+3*dwell+edge} {v5} {first+4*dwell} {v5} {first+4*dwell+edge} {v6})
Vtone vctrl_source steps sin(0 {tone} {ftone})
Rvctrl vctrl_source vctrl 1k

* BIAS
* The pump's reference input is a diode of the bias line's own kind.
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}

* SEGMENTS
* With soft=1 the segments come on in turn through kit inverters, as the sequencer enables them.
Vsoft0 soft0 0 pulse({soft*vdd} 0 {on0} {edge} {edge} 1 2)
Vsoft1 soft1 0 pulse({soft*vdd} 0 {on1} {edge} {edge} 1 2)
Vsoft2 soft2 0 pulse({soft*vdd} 0 {on2} {edge} {edge} 1 2)
Vsoft3 soft3 0 pulse({soft*vdd} 0 {on3} {edge} {edge} 1 2)
Xseg0 0 vdd soft0 seg0 INVx2_ASAP7_75t_R
Xseg1 0 vdd soft1 seg1 INVx2_ASAP7_75t_R
Xseg2 0 vdd soft2 seg2 INVx2_ASAP7_75t_R
Xseg3 0 vdd soft3 seg3 INVx2_ASAP7_75t_R

* BAND, CODE AND INJECTION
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

* BLOCKS
Xldo vdd 0 vctrl vreg ibias_amp seg0 seg1 seg2 seg3 strobe_ldo
Xring vdd vreg 0 band0 band1 band2 ring_out strobe_ring
Xilfd vdd vreg 0 ring_out inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd

* LOADS
Cgate ring_out 0 {2f*cscale} $ clock input of the output gate
Ctspc ilfd_out 0 {2f*cscale} $ clock input of the TSPC

* WIRES
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vreg vreg 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}
Cw_ring_out ring_out 0 {cwire_block*cscale}
Cw_ilfd_out ilfd_out 0 {cwire_block*cscale}
Cw_soft0 soft0 0 {cwire_local*cscale}
Cw_soft1 soft1 0 {cwire_local*cscale}
Cw_soft2 soft2 0 {cwire_local*cscale}
Cw_soft3 soft3 0 {cwire_local*cscale}
Cw_seg0 seg0 0 {cwire_block*cscale}
Cw_seg1 seg1 0 {cwire_block*cscale}
Cw_seg2 seg2 0 {cwire_block*cscale}
Cw_seg3 seg3 0 {cwire_block*cscale}
Cw_band0 band0 0 {cwire_block*cscale}
Cw_band1 band1 0 {cwire_block*cscale}
Cw_band2 band2 0 {cwire_block*cscale}
Cw_code0 code0 0 {cwire_block*cscale}
Cw_code1 code1 0 {cwire_block*cscale}
Cw_code2 code2 0 {cwire_block*cscale}
Cw_inj_en inj_en 0 {cwire_block*cscale}

* START
* The ring and the ILFD core start with their nodes apart, and each restorer at its mean, so
* neither an oscillation nor a coupling capacitor has to build up.
.ic v(xring.ring1)=0 v(xring.ring2)={v1} v(xring.ring3)={v1/2}
.ic v(xilfd.out1p)={v1} v(xilfd.out1n)=0 v(xilfd.out2p)=0.1 v(xilfd.out2n)=0.3
.ic v(xilfd.xrestore.x)={vdd/2} v(xilfd.xrestore.y)={vdd/2}

* The bias has a second, dead state, so its operating point is started from the live one.
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15

.options method=trap
.control
@RUNS@
.endc
.end
